* Ratiometric reference ladder
.subckt ladder vdd vss code0 code1 code2 code3 code4 tap

* Drop 74 units to vss
* Each end is four segments of 74/4 units with their own contacts, so the ends keep a share of contact
* resistance close to the taps' own and the span tracks over corners and temperature.
XRlow1 vss low1 vss sky130_fd_pr__res_high_po w=2.82 l=77.4 $ 74/4 units of 490 Ohm
XRlow2 low1 low2 vss sky130_fd_pr__res_high_po w=2.82 l=77.4
XRlow3 low2 low3 vss sky130_fd_pr__res_high_po w=2.82 l=77.4
XRlow4 low3 tap0 vss sky130_fd_pr__res_high_po w=2.82 l=77.4

* Form the 10 mV taps
* Every tap is the same 490 Ohm unit, so the middle tap sees 22 kOhm and the ladder draws 20 uA.
XRstring0 tap0 tap1 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring1 tap1 tap2 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring2 tap2 tap3 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring3 tap3 tap4 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring4 tap4 tap5 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring5 tap5 tap6 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring6 tap6 tap7 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring7 tap7 tap8 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring8 tap8 tap9 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring9 tap9 tap10 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring10 tap10 tap11 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring11 tap11 tap12 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring12 tap12 tap13 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring13 tap13 tap14 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring14 tap14 tap15 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring15 tap15 tap16 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring16 tap16 tap17 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring17 tap17 tap18 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring18 tap18 tap19 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring19 tap19 tap20 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring20 tap20 tap21 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring21 tap21 tap22 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring22 tap22 tap23 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring23 tap23 tap24 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring24 tap24 tap25 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring25 tap25 tap26 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring26 tap26 tap27 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring27 tap27 tap28 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring28 tap28 tap29 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring29 tap29 tap30 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring30 tap30 tap31 vss sky130_fd_pr__res_high_po w=2.82 l=3
XRstring31 tap31 string_top vss sky130_fd_pr__res_high_po w=2.82 l=3

* Drop 74 units to vdd
XRhigh1 string_top high1 vss sky130_fd_pr__res_high_po w=2.82 l=77.4
XRhigh2 high1 high2 vss sky130_fd_pr__res_high_po w=2.82 l=77.4
XRhigh3 high2 high3 vss sky130_fd_pr__res_high_po w=2.82 l=77.4
XRhigh4 high3 vdd vss sky130_fd_pr__res_high_po w=2.82 l=77.4

* Invert the code bits
XMcode0_n code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode0_p code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode1_n code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode1_p code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode2_n code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode2_p code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode3_n code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode3_p code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode4_n code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode4_p code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Select the tap through a tree of native switches
* The taps sit at 0.70 to 1.10 V, where a standard or low-threshold switch is near threshold at 1.71 V and
* -40 C. The native device conducts there despite its body effect and turns off with its gate at vss. The tap
* settles within 0.5 mV in the 20 ns between a code and the comparator's clock, and carries no capacitor of its
* own, because the comparator's preamplifier keeps the kickback below 0.1 mV.

* Select on code0
XMgate0_0 tap0 code0_b select0_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow: the tree's own charge, not its resistance, sets the settling
XMgate0_1 tap1 code0 select0_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_0 select0_0 vss 1f $ wire estimate
XMgate0_2 tap2 code0_b select0_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate0_3 tap3 code0 select0_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_1 select0_1 vss 1f $ wire estimate
XMgate0_4 tap4 code0_b select0_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate0_5 tap5 code0 select0_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_2 select0_2 vss 1f $ wire estimate
XMgate0_6 tap6 code0_b select0_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate0_7 tap7 code0 select0_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_3 select0_3 vss 1f $ wire estimate
XMgate0_8 tap8 code0_b select0_4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate0_9 tap9 code0 select0_4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_4 select0_4 vss 1f $ wire estimate
XMgate0_10 tap10 code0_b select0_5 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate0_11 tap11 code0 select0_5 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_5 select0_5 vss 1f $ wire estimate
XMgate0_12 tap12 code0_b select0_6 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate0_13 tap13 code0 select0_6 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_6 select0_6 vss 1f $ wire estimate
XMgate0_14 tap14 code0_b select0_7 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate0_15 tap15 code0 select0_7 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_7 select0_7 vss 1f $ wire estimate
XMgate0_16 tap16 code0_b select0_8 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate0_17 tap17 code0 select0_8 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_8 select0_8 vss 1f $ wire estimate
XMgate0_18 tap18 code0_b select0_9 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate0_19 tap19 code0 select0_9 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_9 select0_9 vss 1f $ wire estimate
XMgate0_20 tap20 code0_b select0_10 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate0_21 tap21 code0 select0_10 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_10 select0_10 vss 1f $ wire estimate
XMgate0_22 tap22 code0_b select0_11 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate0_23 tap23 code0 select0_11 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_11 select0_11 vss 1f $ wire estimate
XMgate0_24 tap24 code0_b select0_12 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate0_25 tap25 code0 select0_12 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_12 select0_12 vss 1f $ wire estimate
XMgate0_26 tap26 code0_b select0_13 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate0_27 tap27 code0 select0_13 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_13 select0_13 vss 1f $ wire estimate
XMgate0_28 tap28 code0_b select0_14 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate0_29 tap29 code0 select0_14 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_14 select0_14 vss 1f $ wire estimate
XMgate0_30 tap30 code0_b select0_15 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate0_31 tap31 code0 select0_15 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select0_15 select0_15 vss 1f $ wire estimate

* Select on code1
XMgate1_0 select0_0 code1_b select1_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate1_1 select0_1 code1 select1_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select1_0 select1_0 vss 1f $ wire estimate
XMgate1_2 select0_2 code1_b select1_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate1_3 select0_3 code1 select1_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select1_1 select1_1 vss 1f $ wire estimate
XMgate1_4 select0_4 code1_b select1_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate1_5 select0_5 code1 select1_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select1_2 select1_2 vss 1f $ wire estimate
XMgate1_6 select0_6 code1_b select1_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate1_7 select0_7 code1 select1_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select1_3 select1_3 vss 1f $ wire estimate
XMgate1_8 select0_8 code1_b select1_4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate1_9 select0_9 code1 select1_4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select1_4 select1_4 vss 1f $ wire estimate
XMgate1_10 select0_10 code1_b select1_5 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate1_11 select0_11 code1 select1_5 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select1_5 select1_5 vss 1f $ wire estimate
XMgate1_12 select0_12 code1_b select1_6 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate1_13 select0_13 code1 select1_6 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select1_6 select1_6 vss 1f $ wire estimate
XMgate1_14 select0_14 code1_b select1_7 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate1_15 select0_15 code1 select1_7 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select1_7 select1_7 vss 1f $ wire estimate

* Select on code2
XMgate2_0 select1_0 code2_b select2_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate2_1 select1_1 code2 select2_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select2_0 select2_0 vss 1f $ wire estimate
XMgate2_2 select1_2 code2_b select2_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate2_3 select1_3 code2 select2_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select2_1 select2_1 vss 1f $ wire estimate
XMgate2_4 select1_4 code2_b select2_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate2_5 select1_5 code2 select2_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select2_2 select2_2 vss 1f $ wire estimate
XMgate2_6 select1_6 code2_b select2_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate2_7 select1_7 code2 select2_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select2_3 select2_3 vss 1f $ wire estimate

* Select on code3
XMgate3_0 select2_0 code3_b select3_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate3_1 select2_1 code3 select3_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select3_0 select3_0 vss 1f $ wire estimate
XMgate3_2 select2_2 code3_b select3_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate3_3 select2_3 code3 select3_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_select3_1 select3_1 vss 1f $ wire estimate

* Select on code4
XMgate4_0 select3_0 code4_b tap vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate4_1 select3_1 code4 tap vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cwire_tap tap vss 5f $ wire estimate
.ends ladder
