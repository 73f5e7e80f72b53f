* Quadrature lane clock PLL top level

* Divider path: divider, bias, order detector, pair exchange and output buffers
.subckt divpath vdd vss ip in qp qn div_en dbias0 dbias1 dbias2 qswap qorder vbias i_p i_n q_p q_n
Xbias vdd vss div_en dbias0 dbias1 dbias2 nbias vbias divbias
Xqdiv vdd vss ip in qp qn nbias vbias dip din dqp dqn qdiv
Xswap vdd vss qswap dip din dqp dqn oip oin oqp oqn qswap
Xbuf_ip vdd vss oip oin i_p clkbuf
Xbuf_in vdd vss oin oip i_n clkbuf
Xbuf_qp vdd vss oqp oqn q_p clkbuf
Xbuf_qn vdd vss oqn oqp q_n clkbuf
Xorder vdd vss i_p i_n q_p q_n qorder orderdet
.ends divpath

* Clock path: ring and divider path
.subckt clockpath vdd vss vctrl band0 band1 band2 ring_en div_en dbias0 dbias1 dbias2 qswap qorder i_p i_n q_p q_n
Xring vdd vss vctrl band0 band1 band2 ring_en p0 n0 p1 n1 p2 n2 p3 n3 ring
Xdiv vdd vss p0 n0 p2 n2 div_en dbias0 dbias1 dbias2 qswap qorder vbias i_p i_n q_p q_n divpath

* Load the unused ring phases as the divider loads p0 and p2
XCd_p1 p1 dp1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ same as the divider's coupling cap
XCd_n1 n1 dn1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCd_p3 p3 dp3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCd_n3 n3 dn3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMd_p1 vss dp1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 $ gate of a divider transconductor
XMd_n1 vss dn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMd_p3 vss dp3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMd_n3 vss dn3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XRd_p1 dp1 vbias vss sky130_fd_pr__res_high_po w=0.35 l=20
XRd_n1 dn1 vbias vss sky130_fd_pr__res_high_po w=0.35 l=20
XRd_p3 dp3 vbias vss sky130_fd_pr__res_high_po w=0.35 l=20
XRd_n3 dn3 vbias vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends clockpath

.subckt lanepll vdd vss ref ring_en div_en cp_en fb_rstn band0 band1 band2 trim0 trim1 trim2 preset tap_low tap_high
+ dbias0 dbias1 dbias2 qswap qorder m4 a0 a1 lad0 lad1 lad2 lad3 lad4 cmp_clk chop cmp_out i_p i_n q_p q_n fb vctrl
Xclock vdd vss vctrl band0 band1 band2 ring_en div_en dbias0 dbias1 dbias2 qswap qorder i_p i_n q_p q_n clockpath
Xload_in vdd vss i_n clockload
Xload_qp vdd vss q_p clockload
Xload_qn vdd vss q_n clockload

* Feedback divider
Xpre vdd vss i_p mc pout prescaler
Xcount vdd vss pout fb_rstn m4 a0 a1 mc fb fbcount

* Phase detector, pump and filter
Xpfd vdd vss ref fb up upb dn dnb pfd
Xpump vdd vss up upb dn dnb trim0 trim1 trim2 preset tap_low tap_high cp_en vctrl chargepump
Xfilter vdd vss vctrl loopfilter

* Quadrature monitor
Xxor vdd vss i_p i_n q_p q_n chop avg xoravg
Xladder vdd vss lad0 lad1 lad2 lad3 lad4 tap ladder
Xcmp vdd vss cmp_clk avg tap cmp_out comparator
.ends lanepll
