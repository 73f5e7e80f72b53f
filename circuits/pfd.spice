* Tri-state phase-frequency detector
.subckt pfd vdd vss ref fb up upb dn dnb

* Tie the data inputs high
Xtie vss vss vdd vdd high nc_low sky130_fd_sc_hd__conb_1

* Capture the reference and feedback edges
Xffup ref high reset_n vss vss vdd vdd qup qupb sky130_fd_sc_hd__dfrbp_1
Xffdn fb high reset_n vss vss vdd vdd qdn qdnb sky130_fd_sc_hd__dfrbp_1

* Reset both after a delay to avoid a dead zone
Xand qup qdn vss vss vdd vdd both_n sky130_fd_sc_hd__nand2_1
Xdelay1 both_n vss vss vdd vdd delayed1 sky130_fd_sc_hd__clkdlybuf4s15_1
Xdelay2 delayed1 vss vss vdd vdd reset_n sky130_fd_sc_hd__clkdlybuf4s15_1
Cwire_reset reset_n vss 2f $ wire estimate

* Buffer true and complement outputs alike
Xbufup qup vss vss vdd vdd up sky130_fd_sc_hd__buf_2
Xbufupb qupb vss vss vdd vdd upb sky130_fd_sc_hd__buf_2
Xbufdn qdn vss vss vdd vdd dn sky130_fd_sc_hd__buf_2
Xbufdnb qdnb vss vss vdd vdd dnb sky130_fd_sc_hd__buf_2
Cwire_qup qup vss 1f $ wire estimate
Cwire_qupb qupb vss 1f $ wire estimate
Cwire_qdn qdn vss 1f $ wire estimate
Cwire_qdnb qdnb vss 1f $ wire estimate
.ends pfd
