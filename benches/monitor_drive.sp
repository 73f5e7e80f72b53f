* Monitor drive: I and Q with the spine and prescaler loads

* Supply
vsupply vdd 0 {vdd}

* Drive I and Q through the buffers' output resistance
* vshift, which comes with the deck, holds the delay of Q after I in degrees and steps between reads. The tanh of
* a sine gives source edges of about 90 ps with no breakpoints, and 200 Ohm into the load adds about 50 ps.
.param sharpness = 10
bi i_source 0 v = {vdd / 2} * (1 + tanh(sharpness * sin(2 * pi * fclk * time)))
bq q_source 0 v = {vdd / 2} * (1 + tanh(sharpness * sin(2 * pi * fclk * time - v(shift) * pi / 180)))
Ri i_source i_p 200 $ output resistance of a clock buffer
Rq q_source q_p 200

* Spine and prescaler loads
XCspine_ip i_p 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCspine_qp q_p 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xload_ip vdd 0 i_p clockload
Xload_qp vdd 0 q_p clockload
