* Clocked comparator with preamplifier
.subckt comparator vdd vss clk inp inn out

* Bias the preamplifier tail
XRbias vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=119 $ about 9 uA
XMbias bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the bias current

* Amplify the input difference
XMpre_p pre_n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for the 0.74 V input floor
XMpre_n pre_p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for the 0.74 V input floor
XRload_p vdd pre_p vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kOhm for a gain near 6
XRload_n vdd pre_n vss sky130_fd_pr__res_high_po w=0.35 l=39
Cwire_pre_p pre_p vss 2f $ wire estimate
Cwire_pre_n pre_n vss 2f $ wire estimate
Cwire_tail tail vss 1f $ wire estimate

* Regenerate on the rising edge
XMsa_tail sa_tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsa_in_p drain_p pre_p sa_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsa_in_n drain_n pre_n sa_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsa_latn_p latch_n latch_p drain_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsa_latn_n latch_p latch_n drain_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsa_latp_p latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsa_latp_n latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Precharge while clk is low
XMpch_lat_p latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpch_lat_n latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpch_drain_p drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpch_drain_n drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_latch_p latch_p vss 1f $ wire estimate
Cwire_latch_n latch_n vss 1f $ wire estimate
Cwire_drain_p drain_p vss 1f $ wire estimate
Cwire_drain_n drain_n vss 1f $ wire estimate
Cwire_sa_tail sa_tail vss 1f $ wire estimate

* Isolate the latch outputs
* The set-reset gates load the latch by an amount that depends on their state, which
* would remember the last decision. These inverters keep the load fixed.
XMiso_set_n set latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMiso_set_p set latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMiso_reset_n reset latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMiso_reset_p reset latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Hold the decision
XMsr_held_p_pa stack_held_p reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMsr_held_p_pb held_p held_n stack_held_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMsr_held_p_na held_p reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsr_held_p_nb held_p held_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsr_held_n_pa stack_held_n set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMsr_held_n_pb held_n held_p stack_held_n vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMsr_held_n_na held_n set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsr_held_n_nb held_n held_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Buffer both held outputs
XMout_n out held_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMout_p out held_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMdummy_n dummy held_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdummy_p dummy held_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cwire_set set vss 1f $ wire estimate
Cwire_reset reset vss 1f $ wire estimate
Cwire_held_p held_p vss 1f $ wire estimate
Cwire_held_n held_n vss 1f $ wire estimate
.ends comparator
