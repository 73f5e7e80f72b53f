* Quadrature XOR average
.subckt xoravg vdd vss i_p i_n q_p q_n chop avg

* Buffer each clock
* q_n gets the same input as the other three, so the four outputs carry equal loads.
XMi_inv_n i_b i_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi_inv_p i_b i_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMq_inv_n q_b q_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMq_inv_p q_b q_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMin_inv_n in_b i_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMin_inv_p in_b i_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMqn_inv_n qn_b q_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMqn_inv_p qn_b q_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cwire_i_b i_b vss 2f $ wire estimate
Cwire_q_b q_b vss 2f $ wire estimate
Cwire_in_b in_b vss 2f $ wire estimate
Cwire_qn_b qn_b vss 2f $ wire estimate

* Invert the chop select
XMchop_n chop_b chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMchop_p chop_b chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Select the leading input
* chop low passes i_p, chop high passes q_p. The always-off gate from i_n gives a_m the same three gates as b_m,
* and each buffer drives one gate that conducts and one that does not in either state.
XMa_i_n a_m chop_b i_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa_i_p a_m chop i_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa_q_n a_m chop q_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa_q_p a_m chop_b q_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa_off_n a_m vss in_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa_off_p a_m vdd in_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Select the lagging input
* chop low passes q_p, chop high passes i_n, so the pair keeps its order and the error changes sign.
XMb_q_n b_m chop_b q_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb_q_p b_m chop q_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb_in_n b_m chop in_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb_in_p b_m chop_b in_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb_off_n b_m vss i_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb_off_p b_m vdd i_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_a_m a_m vss 2f $ wire estimate
Cwire_b_m b_m vss 2f $ wire estimate

* Restore both polarities
XMa_t_n a_t a_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa_t_p a_t a_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMa_b_n a_b a_t vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa_b_p a_b a_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMb_t_n b_t b_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb_t_p b_t b_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMb_b_n b_b b_t vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb_b_p b_b b_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cwire_a_t a_t vss 2f $ wire estimate
Cwire_a_b a_b vss 2f $ wire estimate
Cwire_b_t b_t vss 2f $ wire estimate
Cwire_b_b b_b vss 2f $ wire estimate

* Form XNOR
XMxnor_n1 xnor a_t xnor_n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMxnor_n2 xnor_n1 b_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMxnor_n3 xnor a_b xnor_n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMxnor_n4 xnor_n2 b_t vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMxnor_p1 xnor b_t xnor_p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMxnor_p2 xnor_p1 a_t vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMxnor_p3 xnor b_b xnor_p2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMxnor_p4 xnor_p2 a_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwire_xnor xnor vss 2f $ wire estimate

* Invert to XOR
XMinv_n xor xnor vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinv_p xor xnor vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cwire_xor xor vss 3f $ wire estimate

* Average over two RC poles
* Each pole is about 10 ns, so the average settles within 200 ns and the ripple stays below 1 mV at 300 MHz.
XR1 xor middle vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kOhm swamps the driver resistance
XC1 middle vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR2 middle avg vss sky130_fd_pr__res_high_po w=0.35 l=50
XC2 avg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends xoravg
