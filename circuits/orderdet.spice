* Quadrature order detector
.subckt orderdet vdd vss i_p i_n q_p q_n qorder

* Sample Q on the rising edge of I
* Q is high there only when Q leads I. The sample is taken a quarter period from any Q edge.
Xsample i_p q_p vss vss vdd vdd sampled sky130_fd_sc_hd__dfxtp_1
Xdrive sampled vss vss vdd vdd qorder sky130_fd_sc_hd__buf_1

* Load every spine output alike
* Three more samplers, each clocked by the next output in the sequence, give each output one clock pin and one data pin.
Xload_q q_p i_n vss vss vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
Xload_in i_n q_n vss vss vdd vdd load_in sky130_fd_sc_hd__dfxtp_1
Xload_qn q_n i_p vss vss vdd vdd load_qn sky130_fd_sc_hd__dfxtp_1
.ends orderdet
