* Monitor drive: I and Q in both polarities with their spine loads

* Supply
vsupply vdd 0 {vdd}

* Drive the clocks through the buffers' output resistance
* vshift, which comes with the deck, holds the delay of Q after I in degrees and steps between reads. The tanh of
* a sine gives source edges of about 90 ps with no breakpoints, and 200 Ohm into the load adds about 50 ps.
.param sharpness = 10
bi i_source 0 v = {vdd / 2} * (1 + tanh(sharpness * sin(2 * pi * fclk * time)))
bin in_source 0 v = {vdd / 2} * (1 - tanh(sharpness * sin(2 * pi * fclk * time)))
bq q_source 0 v = {vdd / 2} * (1 + tanh(sharpness * sin(2 * pi * fclk * time - v(shift) * pi / 180)))
bqn qn_source 0 v = {vdd / 2} * (1 - tanh(sharpness * sin(2 * pi * fclk * time - v(shift) * pi / 180)))
Ri i_source i_p 200 $ output resistance of a clock buffer
Rin in_source i_n 200
Rq q_source q_p 200
Rqn qn_source q_n 200

* Spine loads
* The prescaler's gates on i_p and their copies on the other outputs (about 20 fF, a tenth of the spine) are left
* out, so that only the monitor's own devices are evaluated at the clock's time step. Bench monitor_path drives the
* monitor from the buffers with every load.
XCspine_ip i_p 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCspine_in i_n 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCspine_qp q_p 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCspine_qn q_n 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
