* Current-steering charge pump
.subckt chargepump vdd vss up upb dn dnb trim0 trim1 trim2 preset en vctrl

* Invert the control inputs
XMen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpre_p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpre_n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt0_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt0_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt1_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt1_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt2_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt2_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* Force the preset tap (5/12 of vdd) across the unit resistor
XMr_tail r_src pbias0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA
XMr1 r_mir ref_preset r_src vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr2 r_gate r_sense r_src vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr3 r_mir r_mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr4 r_gate r_mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCr r_gate vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pF dominant pole
XMr_drive pbias r_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to lower the loop gain
XMp_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ one cell
XMr_copy r_sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRu r_sense vss vss sky130_fd_pr__res_high_po w=0.35 l=113.1 $ 114 kOhm, 6.6 uA a cell at 1.8 V
Cwire_rsense r_sense vss 2f $ wire estimate
Cwire_pbias pbias vss 5f $ wire estimate

* Source the down current
* en opens only the branches into vctrl. The bias loops stay on, so the pump acts within a gate delay of en rising.
* Every source is a row of identical cells. The kit shifts a device's threshold with its total width, so segments of equal finger width but different nf mirrored up to 12% apart.
XMp_base1 psrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ four cells of the preset tap over Ru, about 25 uA at 1.8 V
XMp_base2 psrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_base3 psrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_base4 psrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_t0 psrc pgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_t1a psrc pgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_t1b psrc pgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_t2a psrc pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_t2b psrc pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_t2c psrc pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMp_t2d psrc pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* Pass pbias to each segment through a transmission gate. pbias sits between 0.39 and 0.63 V, where the PMOS half
* barely conducts (at ss, 1.71 V, -40 C not at all), so the NMOS half carries it.
XMp_on0 pgate0 trim0_b pbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on0_n pgate0 trim0 pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ at least 80 uS at pbias over the corners
XMp_off0 pgate0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on1 pgate1 trim1_b pbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on1_n pgate1 trim1 pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_off1 pgate1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on2 pgate2 trim2_b pbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_on2_n pgate2 trim2 pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp_off2 pgate2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_dn dn_on dnb psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps psrc in saturation at 86 uA
XMen_dn vctrl en_b dn_on vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ static while enabled, but its drop has no copy in the dump path, which leaves the settled loop about 50 ps off
XMsw_dnd vrep dn psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwire_psrc psrc vss 3f $ wire estimate

* Sink the up current
XMn_base1 nsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ base of four cells
XMn_base2 nsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_base3 nsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_base4 nsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_t0 nsrc ngate0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_t1a nsrc ngate1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_t1b nsrc ngate1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_t2a nsrc ngate2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_t2b nsrc ngate2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_t2c nsrc ngate2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMn_t2d nsrc ngate2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* Pass nbias to each segment. nbias sits between 0.67 and 0.77 V, where a PMOS half would barely conduct, so the NMOS pass is
* widened instead.
XMn_on0 ngate0 trim0 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 49 uS at ss, 1.71 V, -40 C, where the body effect left a minimum pass 5 uS
XMn_off0 ngate0 trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn_on1 ngate1 trim1 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn_off1 ngate1 trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn_on2 ngate2 trim2 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn_off2 ngate2 trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_up up_on up nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps nsrc in saturation at 86 uA
XMen_up vctrl en up_on vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsw_upd vrep upb nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_nsrc nsrc vss 3f $ wire estimate

* Match the sink to the source at vctrl
XMx_p1 x_psrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two cells
XMx_p2 x_psrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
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
XMs_tail s_tail pbias0 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 40 uA
XMs_ten s_src preset_b s_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs1 s_n1 vctrl s_src vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs2 s_n2 ref_preset s_src vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs3 s_n1 s_n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs4 s_n2 s_n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs5 s_p s_n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs6 s_p s_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Repeat the branch devices, since the kit's threshold follows total width and a four-finger copy left the preset 13 mV low
XMs_src1 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the branch
XMs_src2 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs_src3 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs_src4 vctrl s_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs_snk1 vctrl s_n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the branch
XMs_snk2 vctrl s_n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_snk3 vctrl s_n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_snk4 vctrl s_n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs_off1 s_n1 preset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs_off2 s_n2 preset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs_off3 s_p preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
XMh1 h_mir ref_high h_srca vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh2 h_gate vctrl h_srcb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh3 h_mir h_mir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh4 h_gate h_mir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCh h_gate vdd sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 $ 1.4 pF dominant pole below the filter's 9 MHz
XMh_drive h_n h_gate h_deg vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRh_drive vdd h_deg vss sky130_fd_pr__res_high_po w=0.35 l=14.11 $ 15 kOhm limits the clamp gain
XMh_diode h_n h_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh_out vctrl h_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ eight times the driver to hold 86 uA of pump current

* Catch vctrl beyond the tap within nanoseconds
* A stopped reference leaves dn held, and the pump's step over the filter resistor carries vctrl past the tap at about
* 16 V/us, far faster than the slow loop above can follow. This path sinks nothing until the pair's vctrl side carries
* 11/20 of its tail, about 15 mV beyond the tap at fast, and gives about 2 mS beyond that.
XCh_tap ref_high vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, else the pairs' gates kick the tap about 12 mV up as vctrl arrives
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
XMh_fast_tap h_fast_side ref_high h_fast_src vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for a sharp pair
XMh_fast_in h_fast_load vctrl h_fast_src vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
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
