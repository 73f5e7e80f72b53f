* Loop stimulus: supply, reference and the controller's outputs

vsupply vdd 0 {vdd}
rref ref_source ref 200

* Hold the codes and enables that the controller would set
vring_en ring_en_source 0 pwl(0 0 1n 0 1.1n {vdd})
vdiv_en div_en_source 0 pwl(0 0 1n 0 1.1n {vdd})
* fb_rstn rises on the reference edge at 140 ns, as the controller releases it
vfb_rstn fb_rstn_source 0 pwl(0 0 140n 0 140.1n {vdd})
rring_en ring_en_source ring_en 1k
rdiv_en div_en_source div_en 1k
rfb_rstn fb_rstn_source fb_rstn 1k
vpreset preset_source 0 dc 0
rpreset preset_source preset 1k
vtap_low tap_low_source 0 dc 0
rtap_low tap_low_source tap_low 1k
vtap_high tap_high_source 0 dc 0
rtap_high tap_high_source tap_high 1k
vdbias2 dbias2_source 0 dc {vdd}
rdbias2 dbias2_source dbias2 1k
vdbias1 dbias1_source 0 dc 0
rdbias1 dbias1_source dbias1 1k
vdbias0 dbias0_source 0 dc 0
rdbias0 dbias0_source dbias0 1k
vqswap qswap_source 0 dc 0
rqswap qswap_source qswap 1k
vm4 m4_source 0 dc 0
rm4 m4_source m4 1k
va1 a1_source 0 dc {vdd}
ra1 a1_source a1 1k
va0 a0_source 0 dc 0
ra0 a0_source a0 1k
vlad4 lad4_source 0 dc {vdd}
rlad4 lad4_source lad4 1k
vlad3 lad3_source 0 dc 0
rlad3 lad3_source lad3 1k
vlad2 lad2_source 0 dc 0
rlad2 lad2_source lad2 1k
vlad1 lad1_source 0 dc 0
rlad1 lad1_source lad1 1k
vlad0 lad0_source 0 dc 0
rlad0 lad0_source lad0 1k
vcmp_clk cmp_clk_source 0 dc 0
rcmp_clk cmp_clk_source cmp_clk 1k
vchop chop_source 0 dc 0
rchop chop_source chop 1k

Xpll vdd 0 ref ring_en div_en cp_en fb_rstn band0 band1 band2 trim0 trim1 trim2 preset tap_low tap_high
+ dbias0 dbias1 dbias2 qswap qorder m4 a0 a1 lad0 lad1 lad2 lad3 lad4 cmp_clk chop cmp_out i_p i_n q_p q_n fb vctrl lanepll

* Spine loads
XCspine_ip i_p 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCspine_in i_n 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCspine_qp q_p 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCspine_qn q_n 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
