* Divider path stimulus: ring-like phases, controls and output loads

* Drive the phases as the ring delivers them
* The bench sets the common mode (middle) and the differential source's fundamental and third harmonic (first and
* third in volts, third_phase in degrees against three times the fundamental's phase) as .param, from a ring run.
.func drive(x) {first * cos(x) + third * cos(3 * x + third_phase * pi / 180)}

* Supply and controls
vsupply vdd 0 {vdd}
venable enable_source 0 pwl(0 0 1n 0 1.1n {vdd})
renable enable_source div_en 1k
vdbias2 dbias2_source 0 {vdd}
vdbias1 dbias1_source 0 0
vdbias0 dbias0_source 0 0
rdbias2 dbias2_source dbias2 1k
rdbias1 dbias1_source dbias1 1k
rdbias0 dbias0_source dbias0 1k
vqswap qswap_source 0 dc 0
rqswap qswap_source qswap 1k

* Ring phases through the ring's output resistance
* vshift holds the phase of Q after I in degrees, so a run can step from case to case.
vshift shift 0 dc 90
bp0 p0_source 0 v = middle + drive(2 * pi * fin * time) / 2
bn0 n0_source 0 v = middle - drive(2 * pi * fin * time) / 2
bp2 p2_source 0 v = middle + drive(2 * pi * fin * time - v(shift) * pi / 180) / 2
bn2 n2_source 0 v = middle - drive(2 * pi * fin * time - v(shift) * pi / 180) / 2
rp0 p0_source p0 1k $ ring swing over its stage tail current, 0.85 to 1.7 kOhm over the bands
rn0 n0_source n0 1k
rp2 p2_source p2 1k
rn2 n2_source n2 1k
XCp0 p0 vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ the ring's own 105 fF on each phase
XCn0 n0 vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCp2 p2 vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCn2 n2 vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

Xdut vdd 0 p0 n0 p2 n2 div_en dbias0 dbias1 dbias2 qswap qorder vbias i_p i_n q_p q_n divpath

* Spine and prescaler loads
XCspine_ip i_p 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCspine_in i_n 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCspine_qp q_p 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCspine_qn q_n 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xload_ip vdd 0 i_p clockload
Xload_in vdd 0 i_n clockload
Xload_qp vdd 0 q_p clockload
Xload_qn vdd 0 q_n clockload
