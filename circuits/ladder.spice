* Ratiometric reference ladder
.subckt ladder vdd vss code0 code1 code2 code3 code4 tap

* Drop 74 units to vss
* Every segment is the same 970 Ohm unit, so the taps track over corners and temperature.
XRlow1 vss low1 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow2 low1 low2 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow3 low2 low3 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow4 low3 low4 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow5 low4 low5 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow6 low5 low6 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow7 low6 low7 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow8 low7 low8 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow9 low8 low9 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow10 low9 low10 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow11 low10 low11 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow12 low11 low12 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow13 low12 low13 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow14 low13 low14 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow15 low14 low15 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow16 low15 low16 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow17 low16 low17 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow18 low17 low18 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow19 low18 low19 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow20 low19 low20 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow21 low20 low21 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow22 low21 low22 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow23 low22 low23 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow24 low23 low24 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow25 low24 low25 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow26 low25 low26 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow27 low26 low27 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow28 low27 low28 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow29 low28 low29 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow30 low29 low30 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow31 low30 low31 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow32 low31 low32 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow33 low32 low33 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow34 low33 low34 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow35 low34 low35 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow36 low35 low36 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow37 low36 low37 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow38 low37 low38 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow39 low38 low39 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow40 low39 low40 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow41 low40 low41 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow42 low41 low42 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow43 low42 low43 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow44 low43 low44 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow45 low44 low45 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow46 low45 low46 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow47 low46 low47 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow48 low47 low48 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow49 low48 low49 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow50 low49 low50 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow51 low50 low51 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow52 low51 low52 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow53 low52 low53 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow54 low53 low54 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow55 low54 low55 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow56 low55 low56 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow57 low56 low57 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow58 low57 low58 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow59 low58 low59 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow60 low59 low60 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow61 low60 low61 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow62 low61 low62 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow63 low62 low63 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow64 low63 low64 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow65 low64 low65 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow66 low65 low66 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow67 low66 low67 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow68 low67 low68 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow69 low68 low69 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow70 low69 low70 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow71 low70 low71 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow72 low71 low72 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow73 low72 low73 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRlow74 low73 tap0 vss sky130_fd_pr__res_high_po w=1.41 l=3

* Form the 10 mV taps
XRstring0 tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring1 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring2 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring3 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring4 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring5 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring6 tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring7 tap7 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring8 tap8 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring9 tap9 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring10 tap10 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring11 tap11 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring12 tap12 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring13 tap13 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring14 tap14 tap15 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring15 tap15 tap16 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring16 tap16 tap17 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring17 tap17 tap18 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring18 tap18 tap19 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring19 tap19 tap20 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring20 tap20 tap21 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring21 tap21 tap22 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring22 tap22 tap23 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring23 tap23 tap24 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring24 tap24 tap25 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring25 tap25 tap26 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring26 tap26 tap27 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring27 tap27 tap28 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring28 tap28 tap29 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring29 tap29 tap30 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring30 tap30 tap31 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRstring31 tap31 string_top vss sky130_fd_pr__res_high_po w=1.41 l=3

* Drop 74 units to vdd
XRhigh1 string_top high1 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh2 high1 high2 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh3 high2 high3 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh4 high3 high4 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh5 high4 high5 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh6 high5 high6 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh7 high6 high7 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh8 high7 high8 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh9 high8 high9 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh10 high9 high10 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh11 high10 high11 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh12 high11 high12 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh13 high12 high13 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh14 high13 high14 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh15 high14 high15 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh16 high15 high16 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh17 high16 high17 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh18 high17 high18 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh19 high18 high19 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh20 high19 high20 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh21 high20 high21 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh22 high21 high22 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh23 high22 high23 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh24 high23 high24 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh25 high24 high25 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh26 high25 high26 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh27 high26 high27 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh28 high27 high28 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh29 high28 high29 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh30 high29 high30 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh31 high30 high31 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh32 high31 high32 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh33 high32 high33 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh34 high33 high34 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh35 high34 high35 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh36 high35 high36 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh37 high36 high37 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh38 high37 high38 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh39 high38 high39 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh40 high39 high40 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh41 high40 high41 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh42 high41 high42 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh43 high42 high43 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh44 high43 high44 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh45 high44 high45 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh46 high45 high46 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh47 high46 high47 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh48 high47 high48 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh49 high48 high49 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh50 high49 high50 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh51 high50 high51 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh52 high51 high52 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh53 high52 high53 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh54 high53 high54 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh55 high54 high55 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh56 high55 high56 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh57 high56 high57 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh58 high57 high58 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh59 high58 high59 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh60 high59 high60 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh61 high60 high61 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh62 high61 high62 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh63 high62 high63 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh64 high63 high64 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh65 high64 high65 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh66 high65 high66 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh67 high66 high67 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh68 high67 high68 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh69 high68 high69 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh70 high69 high70 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh71 high70 high71 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh72 high71 high72 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh73 high72 high73 vss sky130_fd_pr__res_high_po w=1.41 l=3
XRhigh74 high73 vdd vss sky130_fd_pr__res_high_po w=1.41 l=3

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

* Select on code0
XMgate0_0_n tap0 code0_b select0_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_0_p tap0 code0 select0_0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_1_n tap1 code0 select0_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_1_p tap1 code0_b select0_0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_0 select0_0 vss 1f $ wire estimate
XMgate0_2_n tap2 code0_b select0_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_2_p tap2 code0 select0_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_3_n tap3 code0 select0_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_3_p tap3 code0_b select0_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_1 select0_1 vss 1f $ wire estimate
XMgate0_4_n tap4 code0_b select0_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_4_p tap4 code0 select0_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_5_n tap5 code0 select0_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_5_p tap5 code0_b select0_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_2 select0_2 vss 1f $ wire estimate
XMgate0_6_n tap6 code0_b select0_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_6_p tap6 code0 select0_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_7_n tap7 code0 select0_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_7_p tap7 code0_b select0_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_3 select0_3 vss 1f $ wire estimate
XMgate0_8_n tap8 code0_b select0_4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_8_p tap8 code0 select0_4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_9_n tap9 code0 select0_4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_9_p tap9 code0_b select0_4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_4 select0_4 vss 1f $ wire estimate
XMgate0_10_n tap10 code0_b select0_5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_10_p tap10 code0 select0_5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_11_n tap11 code0 select0_5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_11_p tap11 code0_b select0_5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_5 select0_5 vss 1f $ wire estimate
XMgate0_12_n tap12 code0_b select0_6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_12_p tap12 code0 select0_6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_13_n tap13 code0 select0_6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_13_p tap13 code0_b select0_6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_6 select0_6 vss 1f $ wire estimate
XMgate0_14_n tap14 code0_b select0_7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_14_p tap14 code0 select0_7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_15_n tap15 code0 select0_7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_15_p tap15 code0_b select0_7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_7 select0_7 vss 1f $ wire estimate
XMgate0_16_n tap16 code0_b select0_8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_16_p tap16 code0 select0_8 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_17_n tap17 code0 select0_8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_17_p tap17 code0_b select0_8 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_8 select0_8 vss 1f $ wire estimate
XMgate0_18_n tap18 code0_b select0_9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_18_p tap18 code0 select0_9 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_19_n tap19 code0 select0_9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_19_p tap19 code0_b select0_9 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_9 select0_9 vss 1f $ wire estimate
XMgate0_20_n tap20 code0_b select0_10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_20_p tap20 code0 select0_10 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_21_n tap21 code0 select0_10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_21_p tap21 code0_b select0_10 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_10 select0_10 vss 1f $ wire estimate
XMgate0_22_n tap22 code0_b select0_11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_22_p tap22 code0 select0_11 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_23_n tap23 code0 select0_11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_23_p tap23 code0_b select0_11 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_11 select0_11 vss 1f $ wire estimate
XMgate0_24_n tap24 code0_b select0_12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_24_p tap24 code0 select0_12 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_25_n tap25 code0 select0_12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_25_p tap25 code0_b select0_12 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_12 select0_12 vss 1f $ wire estimate
XMgate0_26_n tap26 code0_b select0_13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_26_p tap26 code0 select0_13 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_27_n tap27 code0 select0_13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_27_p tap27 code0_b select0_13 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_13 select0_13 vss 1f $ wire estimate
XMgate0_28_n tap28 code0_b select0_14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_28_p tap28 code0 select0_14 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_29_n tap29 code0 select0_14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_29_p tap29 code0_b select0_14 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_14 select0_14 vss 1f $ wire estimate
XMgate0_30_n tap30 code0_b select0_15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_30_p tap30 code0 select0_15 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_31_n tap31 code0 select0_15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate0_31_p tap31 code0_b select0_15 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select0_15 select0_15 vss 1f $ wire estimate

* Select on code1
XMgate1_0_n select0_0 code1_b select1_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_0_p select0_0 code1 select1_0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_1_n select0_1 code1 select1_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_1_p select0_1 code1_b select1_0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select1_0 select1_0 vss 1f $ wire estimate
XMgate1_2_n select0_2 code1_b select1_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_2_p select0_2 code1 select1_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_3_n select0_3 code1 select1_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_3_p select0_3 code1_b select1_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select1_1 select1_1 vss 1f $ wire estimate
XMgate1_4_n select0_4 code1_b select1_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_4_p select0_4 code1 select1_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_5_n select0_5 code1 select1_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_5_p select0_5 code1_b select1_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select1_2 select1_2 vss 1f $ wire estimate
XMgate1_6_n select0_6 code1_b select1_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_6_p select0_6 code1 select1_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_7_n select0_7 code1 select1_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_7_p select0_7 code1_b select1_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select1_3 select1_3 vss 1f $ wire estimate
XMgate1_8_n select0_8 code1_b select1_4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_8_p select0_8 code1 select1_4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_9_n select0_9 code1 select1_4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_9_p select0_9 code1_b select1_4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select1_4 select1_4 vss 1f $ wire estimate
XMgate1_10_n select0_10 code1_b select1_5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_10_p select0_10 code1 select1_5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_11_n select0_11 code1 select1_5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_11_p select0_11 code1_b select1_5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select1_5 select1_5 vss 1f $ wire estimate
XMgate1_12_n select0_12 code1_b select1_6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_12_p select0_12 code1 select1_6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_13_n select0_13 code1 select1_6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_13_p select0_13 code1_b select1_6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select1_6 select1_6 vss 1f $ wire estimate
XMgate1_14_n select0_14 code1_b select1_7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_14_p select0_14 code1 select1_7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_15_n select0_15 code1 select1_7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate1_15_p select0_15 code1_b select1_7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select1_7 select1_7 vss 1f $ wire estimate

* Select on code2
XMgate2_0_n select1_0 code2_b select2_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate2_0_p select1_0 code2 select2_0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate2_1_n select1_1 code2 select2_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate2_1_p select1_1 code2_b select2_0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select2_0 select2_0 vss 1f $ wire estimate
XMgate2_2_n select1_2 code2_b select2_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate2_2_p select1_2 code2 select2_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate2_3_n select1_3 code2 select2_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate2_3_p select1_3 code2_b select2_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select2_1 select2_1 vss 1f $ wire estimate
XMgate2_4_n select1_4 code2_b select2_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate2_4_p select1_4 code2 select2_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate2_5_n select1_5 code2 select2_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate2_5_p select1_5 code2_b select2_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select2_2 select2_2 vss 1f $ wire estimate
XMgate2_6_n select1_6 code2_b select2_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate2_6_p select1_6 code2 select2_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate2_7_n select1_7 code2 select2_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate2_7_p select1_7 code2_b select2_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select2_3 select2_3 vss 1f $ wire estimate

* Select on code3
XMgate3_0_n select2_0 code3_b select3_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate3_0_p select2_0 code3 select3_0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate3_1_n select2_1 code3 select3_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate3_1_p select2_1 code3_b select3_0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select3_0 select3_0 vss 1f $ wire estimate
XMgate3_2_n select2_2 code3_b select3_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate3_2_p select2_2 code3 select3_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate3_3_n select2_3 code3 select3_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate3_3_p select2_3 code3_b select3_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_select3_1 select3_1 vss 1f $ wire estimate

* Select on code4
XMgate4_0_n select3_0 code4_b tap vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate4_0_p select3_0 code4 tap vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate4_1_n select3_1 code4 tap vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgate4_1_p select3_1 code4_b tap vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Cwire_tap tap vss 5f $ wire estimate
XCtap tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ absorbs comparator kickback
.ends ladder
