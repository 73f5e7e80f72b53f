* Quadrature XOR average
.subckt xoravg vdd vss i q avg

* Buffer the I clock
XMi_inv_n i_b i vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi_inv_p i_b i vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMi_buf_n i_t i_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi_buf_p i_t i_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cwire_i_b i_b vss 2f $ wire estimate
Cwire_i_t i_t vss 2f $ wire estimate

* Buffer the Q clock
XMq_inv_n q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMq_inv_p q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMq_buf_n q_t q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMq_buf_p q_t q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cwire_q_b q_b vss 2f $ wire estimate
Cwire_q_t q_t vss 2f $ wire estimate

* Form XNOR
* The switching input of each stack sits next to the output for I leading Q.
XMxnor_n1 xnor i_t xnor_n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMxnor_n2 xnor_n1 q_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMxnor_n3 xnor i_b xnor_n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMxnor_n4 xnor_n2 q_t vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMxnor_p1 xnor q_t xnor_p1 vdd sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98 $ stack strength near the pull-down
XMxnor_p2 xnor_p1 i_t vdd vdd sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98
XMxnor_p3 xnor q_b xnor_p2 vdd sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98
XMxnor_p4 xnor_p2 i_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98
Cwire_xnor xnor vss 2f $ wire estimate

* Invert to XOR
* The pull-up and pull-down imbalance of this inverter opposes that of the XNOR stacks,
* so the reading holds over the corners.
XMinv_n xor xnor vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinv_p xor xnor vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ centres the reading over the corners
Cwire_xor xor vss 3f $ wire estimate

* Average over two RC poles
XR1 xor middle vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm swamps the driver resistance
XC1 middle vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XR2 middle avg vss sky130_fd_pr__res_high_po w=0.35 l=100
XC2 avg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ holds the average against comparator kickback
.ends xoravg
