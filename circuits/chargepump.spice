* Current-steering charge pump
.subckt chargepump vdd vss up upb dn dnb trim0 trim1 trim2 preset tap_low tap_high en vctrl

* Invert the control inputs
XMen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpre_p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpre_n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Decode the trim into thermometer segments
* Segment k conducts for codes k and above. Segments 1 to 7 hold 1, 1, 1, 1, 2, 2 and 3 cells over a base of four,
* so codes 0 to 7 give 4, 5, 6, 7, 8, 10, 12 and 15 cells.
Xdec1 trim0 trim1 trim2 vss vss vdd vdd on1_b sky130_fd_sc_hd__nor3_1
Xdec2 trim1 trim2 vss vss vdd vdd on2_b sky130_fd_sc_hd__nor2_1
Xdec3 trim1 trim0 trim2 vss vss vdd vdd on3_b sky130_fd_sc_hd__a21oi_1
Xdec4 trim2 vss vss vdd vdd on4_b sky130_fd_sc_hd__inv_1
Xdec5 trim1 trim0 trim2 vss vss vdd vdd on5_b sky130_fd_sc_hd__o21ai_1
Xdec6 trim2 trim1 vss vss vdd vdd on6_b sky130_fd_sc_hd__nand2_1
Xdec7 trim2 trim1 trim0 vss vss vdd vdd on7_b sky130_fd_sc_hd__nand3_1
Xon1 on1_b vss vss vdd vdd on1 sky130_fd_sc_hd__inv_1
Xon2 on2_b vss vss vdd vdd on2 sky130_fd_sc_hd__inv_1
Xon3 on3_b vss vss vdd vdd on3 sky130_fd_sc_hd__inv_1
Xon4 on4_b vss vss vdd vdd on4 sky130_fd_sc_hd__inv_1
Xon5 on5_b vss vss vdd vdd on5 sky130_fd_sc_hd__inv_1
Xon6 on6_b vss vss vdd vdd on6 sky130_fd_sc_hd__inv_1
Xon7 on7_b vss vss vdd vdd on7 sky130_fd_sc_hd__inv_1

* Divide the supply for the references
* The clamp taps sit just outside the window over the whole supply range, so the clamps stay off at the window ends.
* The preset tap is 5/12 of vdd, the middle of the window to within 8 mV over the supply range. A search at
* mid-window leaves vctrl near the middle at lock, where the ring's gain spreads least over bands and corners.
XRl1 vdd ref_high vss sky130_fd_pr__res_high_po w=0.35 l=68.38 $ 46/120 of vdd
XRl2 ref_high ref_preset vss sky130_fd_pr__res_high_po w=0.35 l=35.215 $ 24/120 of vdd
XRl3 ref_preset ref_low vss sky130_fd_pr__res_high_po w=0.35 l=35.215 $ 24/120 of vdd
XRl4 ref_low vss vss sky130_fd_pr__res_high_po w=0.35 l=38.23 $ 26/120 of vdd

* Bias the amplifier tails
XRb vdd nbias0 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ about 5 uA
XMb1 nbias0 nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 pbias0 nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3 pbias0 pbias0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Set the unit current in a constant-gm loop on the ring's load device
* The loop bandwidth is fc = Icp R Kring / (4 pi N). Kring follows the loads' k' over the stage capacitance, and this
* loop gives Iu near 1/(k' Rg^2), so k' leaves the product Icp Kring. Rg is part xhigh_po, whose resistance falls
* with temperature, which sets the rise of Iu from -40 to 125 C to the fall of Kring at a fixed band and frequency.
XMg1 g_gate g_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the ring's load device, lvt at L = 0.35
XMg2 g_n g_gate g_src g_src sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ eight times XMg1 in one device, as four copies tracked worse over process, body on its source as the ring's base loads
XRg1 vdd g_mid vss sky130_fd_pr__res_high_po w=0.35 l=70 $ rising with temperature
XRg2 g_mid g_src vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5 $ falling with temperature, sets the tracking
XMg3 g_n g_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg4 g_gate g_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_ggate g_gate vss 2f $ wire estimate
Cwire_gn g_n vss 2f $ wire estimate
Cwire_gsrc g_src vss 2f $ wire estimate

* Start the loop
* The loop also holds with no current. While g_n is low, a trickle from pbias0, which its resistor starts, lifts
* g_start and the kick device draws current from g_gate. Once the loop runs, g_n holds g_start near vss.
XMg_pull g_start pbias0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ under 0.1 uA
XMg_sense g_start g_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg_kick g_gate g_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_gstart g_start vss 2f $ wire estimate

* Mirror the unit current into the cells' gate
XMg_copy pbias g_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Iu, the cell current
XMp_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ one cell
Cwire_pbias pbias vss 5f $ wire estimate

* Filter the cells' gate
* Without it the noise of the diode, the copy and the constant-gm loop reached the output fifteen times over, and
* the pump's share of the jitter at typical rose from 8.6 to 18.8 ps. The corner sits below 100 kHz, far below the loop
* bandwidth, so only the cells' own noise is left in band. A trim change settles within a few microseconds.
XRp_filter pbias pbias_filtered vss sky130_fd_pr__res_high_po w=0.35 l=500 $ about 500 kOhm
XCp_filter pbias_filtered vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF on vdd, the cells' source

* Source the down current
* en opens only the branches into vctrl. The bias loops stay on, so the pump acts within a gate delay of en rising.
* Every source is a row of identical cells. The kit shifts a device's threshold with its total width, so segments of equal finger width but different nf mirrored up to 12% apart.
XMp_base1 psrc pbias_filtered vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ four cells, Icp = 4 Iu at code 0
XMp_base2 psrc pbias_filtered vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_base3 psrc pbias_filtered vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_base4 psrc pbias_filtered vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_s1 psrc pgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_s2 psrc pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_s3 psrc pgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_s4 psrc pgate4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_s5a psrc pgate5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_s5b psrc pgate5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_s6a psrc pgate6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_s6b psrc pgate6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_s7a psrc pgate7 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_s7b psrc pgate7 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_s7c psrc pgate7 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* Pass the filtered pbias to each segment through a transmission gate. pbias sits between 0.45 and 0.9 V over the corners, and at
* its low end (ss, 1.71 V, -40 C) the PMOS half barely conducts, so the NMOS half carries it there.
XMp_on1 pgate1 on1_b pbias_filtered vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on1_n pgate1 on1 pbias_filtered vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ at least 80 uS at pbias_filtered over the corners
XMp_off1 pgate1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on2 pgate2 on2_b pbias_filtered vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on2_n pgate2 on2 pbias_filtered vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_off2 pgate2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on3 pgate3 on3_b pbias_filtered vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on3_n pgate3 on3 pbias_filtered vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_off3 pgate3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on4 pgate4 on4_b pbias_filtered vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on4_n pgate4 on4 pbias_filtered vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_off4 pgate4 on4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on5 pgate5 on5_b pbias_filtered vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on5_n pgate5 on5 pbias_filtered vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_off5 pgate5 on5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on6 pgate6 on6_b pbias_filtered vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on6_n pgate6 on6 pbias_filtered vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_off6 pgate6 on6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on7 pgate7 on7_b pbias_filtered vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on7_n pgate7 on7 pbias_filtered vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_off7 pgate7 on7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_dn dn_on dnb psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps psrc in saturation at the top code
XMen_dn vctrl en_b dn_on vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ static while enabled, but its drop has no copy in the dump path, which leaves the settled loop about 50 ps off
XMsw_dnd vrep dn psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwire_psrc psrc vss 3f $ wire estimate

* Sink the up current
XMn_base1 nsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ base of four cells
XMn_base2 nsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_base3 nsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_base4 nsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_s1 nsrc ngate1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_s2 nsrc ngate2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_s3 nsrc ngate3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_s4 nsrc ngate4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_s5a nsrc ngate5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_s5b nsrc ngate5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_s6a nsrc ngate6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_s6b nsrc ngate6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_s7a nsrc ngate7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_s7b nsrc ngate7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_s7c nsrc ngate7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* Pass nbias to each segment. nbias sits below 0.8 V, where a PMOS half would barely conduct, so the NMOS pass is
* widened instead.
XMn_on1 ngate1 on1 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 49 uS at ss, 1.71 V, -40 C, where the body effect left a minimum pass 5 uS
XMn_off1 ngate1 on1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn_on2 ngate2 on2 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn_off2 ngate2 on2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn_on3 ngate3 on3 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn_off3 ngate3 on3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn_on4 ngate4 on4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn_off4 ngate4 on4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn_on5 ngate5 on5 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn_off5 ngate5 on5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn_on6 ngate6 on6 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn_off6 ngate6 on6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn_on7 ngate7 on7 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn_off7 ngate7 on7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_up up_on up nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps nsrc in saturation at the top code
XMen_up vctrl en up_on vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsw_upd vrep upb nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_nsrc nsrc vss 3f $ wire estimate

* Match the sink to the source at vctrl
XMx_p1 x_psrc pbias_filtered vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two cells
XMx_p2 x_psrc pbias_filtered vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMx_psw x_node vss x_psrc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMx_nsw x_node vdd x_nsrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx_n1 x_nsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMx_n2 x_nsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Filter vctrl into the amplifier. Pump pulses and clamp steps move vctrl by Icp*R within nanoseconds, and fed straight in they moved nbias through Cm, so at the low clamp the up current oscillated near 9 MHz.
* Returned to vss, the low-pass drew 5 uS from vctrl at 10 MHz, a third of what kept vctrl from following supply ripple.
XRm_in vctrl m_in vdd sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm, over an nwell on vdd like XR1 of the filter
XCm_in m_in vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF, 0.4 MHz low-pass, returned to vdd like the loop filter
XMm_tail m_src pbias0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMm1 m_mir x_node m_src vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMm2 nbias m_in m_src vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMm3 m_mir m_mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMm4 nbias m_mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCm nbias x_node sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Miller compensation, 1 pF
Cwire_nbias nbias vss 5f $ wire estimate
Cwire_x x_node vss 2f $ wire estimate

* Follow vctrl with the dump node
* The off branches dump into vrep, so the source drains stay at vctrl whichever way they are steered.
XMf_tail f_src pbias0 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=23.2 as=23.2 pd=163.2 ps=163.2 $ 100 uA, above the largest pump current of 86 uA
XMf1 f_mir vctrl f_src vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ scaled with the tail
XMf2 vrep vrep f_src vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMf3 f_mir f_mir vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMf4 vrep f_mir vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCf vrep vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.35 pF absorbs the switching charge

* Hold vctrl at the preset voltage
* The amplifier reads vctrl through the tap resistor, so with both taps off it holds vctrl at the preset tap.
XMs_tail s_tail pbias0 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 50 uA
XMs_ten s_src preset_b s_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs1 s_n1 tap_sense s_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for gm at the tail's 50 uA
XMs2 s_n2 ref_preset s_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMs3 s_n1 s_n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, so the mirrors' poles clear the loop's crossover
XMs4 s_n2 s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs5 s_p s_n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs6 s_p s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Repeat the branch devices, since the kit's threshold follows total width and a four-finger copy left the preset 13 mV low
* The output carries 32 times the branch current. After a tap change the filter's C1 charges through R for about
* 0.7 us, and vctrl lags by that current over the output's transconductance. At eight times the branch vctrl averaged
* 1.44 mV from its final value over the counting window after tap_low to tap_high at slow.
XMs_src1 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 times the branch, 0.8 mA only while preset is high
XMs_src2 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src3 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src4 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src5 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src6 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src7 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src8 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src9 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src10 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src11 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src12 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src13 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src14 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src15 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src16 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src17 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src18 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src19 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src20 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src21 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src22 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src23 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src24 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src25 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src26 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src27 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src28 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src29 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src30 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src31 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_src32 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_snk1 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32 times the branch
XMs_snk2 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk3 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk4 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk5 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk6 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk7 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk8 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk9 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk10 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk11 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk12 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk13 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk14 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk15 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk16 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk17 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk18 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk19 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk20 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk21 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk22 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk23 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk24 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk25 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk26 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk27 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk28 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk29 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk30 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk31 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs_snk32 s_sink s_n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Join the sinks to vctrl only while preset is high
* Their 32 drains and gate overlaps on vctrl held it toward vss against supply ripple while the loop ran. At the low
* tap at slow the switch drops 0.13 V, which leaves the sinks 0.16 V above their saturation voltage.
XMs_snk_switch vctrl preset s_sink vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two fingers on one drain at vctrl, an eighth of the sinks' drain area
* Add capacitance on vctrl while preset is high. With only C2 at high frequency, the output's transconductance put the
* hold loop's crossover near 200 MHz and vctrl rang for 100 ns after a tap change.
* The switch is wide because a 4/8 um switch left too much resistance in series with the capacitor at ss, 1.71 V,
* -40 C (R and C low), where the loop oscillated near 145 MHz at tap_high.
XMs_cap_n vctrl preset s_cap vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two fingers on one drain at vctrl, which halves its junction to vss there
XMs_cap_p vctrl preset_b s_cap vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XCs_hold s_cap vdd sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, metal3 plate on vdd like the filter's
XMs_off1 s_n1 preset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs_off2 s_n2 preset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs_off3 s_p preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Offset the held vctrl for the gain taps
* While preset is high, a unit cell's current It pushed into tap_sense (tap_low) or pulled from it (tap_high) flows
* through Rs to vctrl, and the amplifier holds tap_sense at the preset tap, so vctrl sits It Rs below or above it.
* The tap step dV = It Rt, with Rt = 2 Rs = eight units of the filter's zero resistor, so the measured gain counts
* carry Iu and R as the loop bandwidth does. A tap pin acts only while preset is high.
Xtap_low_b tap_low preset vss vss vdd vdd tap_low_b sky130_fd_sc_hd__nand2_1
Xtap_low tap_low_b vss vss vdd vdd tap_low_on sky130_fd_sc_hd__inv_1
Xtap_high_b tap_high preset vss vss vdd vdd tap_high_b sky130_fd_sc_hd__nand2_1
Xtap_high tap_high_b vss vss vdd vdd tap_high_on sky130_fd_sc_hd__inv_1
XMt_src t_src pbias_filtered vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ one cell, It = Iu
XMt_low_on t_src tap_low_b tap_sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt_low_off t_src tap_low_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps It while the tap is off
XMt_snk t_snk nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ one cell, It = Iu
XMt_high_on t_snk tap_high_on tap_sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt_high_off t_snk tap_high_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dumps It while the tap is off
XRs1 tap_sense tap_r1 vdd sky130_fd_pr__res_high_po w=1.41 l=37.87 $ a unit of the filter's zero resistor, on vdd like it
XRs2 tap_r1 tap_r2 vdd sky130_fd_pr__res_high_po w=1.41 l=37.87
XRs3 tap_r2 tap_r3 vdd sky130_fd_pr__res_high_po w=1.41 l=37.87
XRs4 tap_r3 vctrl vdd sky130_fd_pr__res_high_po w=1.41 l=37.87
Cwire_tsense tap_sense vss 3f $ wire estimate
Cwire_tsrc t_src vss 2f $ wire estimate
Cwire_tsnk t_snk vss 2f $ wire estimate

* Clamp the low end of the window
XMl_taila l_srca pbias0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMl_tailb l_srcb pbias0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRl_deg l_srca l_srcb vss sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 50 kOhm degeneration keeps the clamp loop slow
XMl1 l_mir ref_low l_srca vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl2 l_gate vctrl l_srcb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl3 l_mir l_mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl4 l_gate l_mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCl l_gate vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 $ 1.4 pF dominant pole below the filter's 9 MHz
XMl_drive l_p l_gate l_deg vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRl_drive l_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=14.11 $ 15 kOhm limits the clamp gain
XMl_diode l_p l_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl_out vctrl l_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ eight times the driver to hold 86 uA of pump current

* Clamp the high end of the window
XMh_taila h_srca nbias0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
XMh_tailb h_srcb nbias0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRh_deg h_srca h_srcb vss sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 50 kOhm degeneration keeps the clamp loop slow
XMh1 h_mir ref_high h_srca vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L of 4, short for a small gate on vctrl
XMh2 h_gate vctrl h_srcb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh3 h_mir h_mir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh4 h_gate h_mir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCh h_gate vdd sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 $ 1.4 pF dominant pole below the filter's 9 MHz
XMh_drive h_n h_gate h_deg vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRh_drive vdd h_deg vss sky130_fd_pr__res_high_po w=0.35 l=14.11 $ 15 kOhm limits the clamp gain
XMh_diode h_n h_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_out vctrl h_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ eight times the driver to hold 86 uA of pump current, vctrl on the four inner strips

* Catch vctrl beyond the tap within nanoseconds
* A stopped reference leaves dn held, and the pump's step over the filter resistor carries vctrl past the tap at about
* 16 V/us, far faster than the slow loop above can follow. This path sinks nothing until the pair's vctrl side carries
* 11/20 of its tail, about 15 mV beyond the tap at fast, and gives about 2 mS beyond that.
XCh_tap ref_high vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, else the pairs' gates kick the tap about 12 mV up as vctrl arrives, on vdd so that the pairs' sources follow ripple
XMh_fast_tail1 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twenty cells of nbias0, about 100 uA
XMh_fast_tail2 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail3 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail4 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail5 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail6 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail7 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail8 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail9 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail10 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail11 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail12 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail13 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail14 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail15 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail16 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail17 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail18 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail19 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tail20 h_fast_src nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_tap h_fast_side ref_high h_fast_src vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L of 64 for a sharp pair, short for a small gate on vctrl
XMh_fast_in h_fast_load vctrl h_fast_src vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMh_fast_side h_fast_side h_fast_side vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the drains of the pair, whose offset otherwise follows the drain voltage
XMh_fast_load h_fast_load h_fast_load vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMh_fast_copy h_fast_gate h_fast_load vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Subtract a fixed share of the tail, so that the output stays off inside the window
XMh_fast_sink1 h_fast_gate nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eleven cells against the tail's twenty
XMh_fast_sink2 h_fast_gate nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_sink3 h_fast_gate nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_sink4 h_fast_gate nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_sink5 h_fast_gate nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_sink6 h_fast_gate nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_sink7 h_fast_gate nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_sink8 h_fast_gate nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_sink9 h_fast_gate nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_sink10 h_fast_gate nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_sink11 h_fast_gate nbias0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_fast_diode h_fast_gate h_fast_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh_fast_out1 vctrl h_fast_gate h_fast_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ stacked with out2, about eight times the diode, two fingers on one drain to halve its junction leakage at 125 C
XMh_fast_out2 h_fast_mid h_fast_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hand the current over to the slow loop
* The fast path alone holds vctrl about 40 mV beyond the tap, where the slow pair feeds its 1.4 pF under 1 uA, so
* a copy of the fast current pulls h_gate down as well. It is off whenever the fast path is, so the slow loop's own
* gain and pole are unchanged at the clamp and inside the window.
XMh_fast_boost h_gate h_fast_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the diode
.ends chargepump
