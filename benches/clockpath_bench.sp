* Clock path stimulus: supply, controls and output loads

* Supply and control voltage
vsupply vdd 0 {vdd}
vvctrl vctrl_source 0 dc 0.6
rvctrl vctrl_source vctrl 100
XCvctrl vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ stands for the filter's C2

* Band and bias codes through a source resistance
vband0 band0_source 0 dc 0
vband1 band1_source 0 dc 0
vband2 band2_source 0 dc 0
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
vdbias2 dbias2_source 0 {vdd}
vdbias1 dbias1_source 0 0
vdbias0 dbias0_source 0 0
rdbias2 dbias2_source dbias2 1k
rdbias1 dbias1_source dbias1 1k
rdbias0 dbias0_source dbias0 1k
vqswap qswap_source 0 0
rqswap qswap_source qswap 1k

* Enables rise with real edges, so the ring starts as it does in the loop
venable enable_source 0 pwl(0 0 1n 0 1.1n {vdd})
renable_ring enable_source ring_en 1k
renable_div enable_source div_en 1k

Xdut vdd 0 vctrl band0 band1 band2 ring_en div_en dbias0 dbias1 dbias2 qswap qorder i_p i_n q_p q_n clockpath

* Spine and prescaler loads
XCspine_ip i_p 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCspine_in i_n 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCspine_qp q_p 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCspine_qn q_n 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xload_ip vdd 0 i_p clockload
Xload_in vdd 0 i_n clockload
Xload_qp vdd 0 q_p clockload
Xload_qn vdd 0 q_n clockload
