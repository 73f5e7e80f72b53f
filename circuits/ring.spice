* Replica-biased ring oscillator
.subckt ring vdd vss vctrl band0 band1 band2 en p0 n0 p1 n1 p2 n2 p3 n3

* Invert enable and band bits
XMinv_en_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv_en_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMinv_band0_p bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the wide load switches within a few ns
XMinv_band0_n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinv_band1_p bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinv_band1_n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinv_band2_p bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinv_band2_n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Build crossed stage 0
* Each tail is a base segment of 5 units and band segments of 1.2, 2.4 and 4.8 units, with the loads segmented
* alongside. The base loads go straight to vdd: a series switch with its gate at vss changes its drop with vdd,
* and that pushed the ring's frequency with the supply.
XMs0_pa n0 n3 s0_t vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ lvt and wide to lift the tail node, twice Lmin for flicker
XMs0_pb p0 p3 s0_t vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMs0_tsw0 s0_t en s0_tail_m0 vss sky130_fd_pr__nfet_01v8 w=41 l=0.15 ad=11.89 as=11.89 pd=82.58 ps=82.58 $ wide, so the drop leaves the source its headroom
XMs0_tcs0 s0_tail_m0 vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ wide to stay saturated as the tail node follows vdd, long for flicker
XMs0_tsw1 s0_t band0 s0_tail_m1 vss sky130_fd_pr__nfet_01v8 w=9.84 l=0.15 ad=2.854 as=2.854 pd=20.26 ps=20.26
XMs0_tcs1 s0_tail_m1 vbn vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.5 ad=5.568 as=5.568 pd=38.98 ps=38.98
XMs0_tsw2 s0_t band1 s0_tail_m2 vss sky130_fd_pr__nfet_01v8 w=19.68 l=0.15 ad=5.707 as=5.707 pd=39.94 ps=39.94
XMs0_tcs2 s0_tail_m2 vbn vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.5 ad=11.14 as=11.14 pd=77.38 ps=77.38
XMs0_tsw3 s0_t band2 s0_tail_m3 vss sky130_fd_pr__nfet_01v8 w=39.36 l=0.15 ad=11.41 as=11.41 pd=79.3 ps=79.3
XMs0_tcs3 s0_tail_m3 vbn vss vss sky130_fd_pr__nfet_01v8 w=76.8 l=0.5 ad=22.27 as=22.27 pd=154.2 ps=154.2
XMs0_dio_p00 p0 p0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Lmin, longer loads are too slow into 150 fF
XMs0_bias_p00 p0 vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs0_sw_p01 s0_p0_s1 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ wide to keep the drop small
XMs0_dio_p01 p0 p0 s0_p0_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs0_bias_p01 p0 vctrl s0_p0_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs0_sw_p02 s0_p0_s2 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34
XMs0_dio_p02 p0 p0 s0_p0_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs0_bias_p02 p0 vctrl s0_p0_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs0_sw_p03 s0_p0_s3 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=53.76 l=0.15 ad=15.59 as=15.59 pd=108.1 ps=108.1
XMs0_dio_p03 p0 p0 s0_p0_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMs0_bias_p03 p0 vctrl s0_p0_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMs0_dio_n00 n0 n0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs0_bias_n00 n0 vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs0_sw_n01 s0_n0_s1 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
XMs0_dio_n01 n0 n0 s0_n0_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs0_bias_n01 n0 vctrl s0_n0_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs0_sw_n02 s0_n0_s2 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34
XMs0_dio_n02 n0 n0 s0_n0_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs0_bias_n02 n0 vctrl s0_n0_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs0_sw_n03 s0_n0_s3 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=53.76 l=0.15 ad=15.59 as=15.59 pd=108.1 ps=108.1
XMs0_dio_n03 n0 n0 s0_n0_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMs0_bias_n03 n0 vctrl s0_n0_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
Cwire_s0_t s0_t vss 3f $ wire estimate
Cwire_p0 p0 vss 4f $ wire estimate
Cwire_n0 n0 vss 4f $ wire estimate

* Build stage 1
XMs1_pa n1 p0 s1_t vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMs1_pb p1 n0 s1_t vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMs1_tsw0 s1_t en s1_tail_m0 vss sky130_fd_pr__nfet_01v8 w=41 l=0.15 ad=11.89 as=11.89 pd=82.58 ps=82.58
XMs1_tcs0 s1_tail_m0 vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMs1_tsw1 s1_t band0 s1_tail_m1 vss sky130_fd_pr__nfet_01v8 w=9.84 l=0.15 ad=2.854 as=2.854 pd=20.26 ps=20.26
XMs1_tcs1 s1_tail_m1 vbn vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.5 ad=5.568 as=5.568 pd=38.98 ps=38.98
XMs1_tsw2 s1_t band1 s1_tail_m2 vss sky130_fd_pr__nfet_01v8 w=19.68 l=0.15 ad=5.707 as=5.707 pd=39.94 ps=39.94
XMs1_tcs2 s1_tail_m2 vbn vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.5 ad=11.14 as=11.14 pd=77.38 ps=77.38
XMs1_tsw3 s1_t band2 s1_tail_m3 vss sky130_fd_pr__nfet_01v8 w=39.36 l=0.15 ad=11.41 as=11.41 pd=79.3 ps=79.3
XMs1_tcs3 s1_tail_m3 vbn vss vss sky130_fd_pr__nfet_01v8 w=76.8 l=0.5 ad=22.27 as=22.27 pd=154.2 ps=154.2
XMs1_dio_p10 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs1_bias_p10 p1 vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs1_sw_p11 s1_p1_s1 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
XMs1_dio_p11 p1 p1 s1_p1_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs1_bias_p11 p1 vctrl s1_p1_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs1_sw_p12 s1_p1_s2 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34
XMs1_dio_p12 p1 p1 s1_p1_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs1_bias_p12 p1 vctrl s1_p1_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs1_sw_p13 s1_p1_s3 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=53.76 l=0.15 ad=15.59 as=15.59 pd=108.1 ps=108.1
XMs1_dio_p13 p1 p1 s1_p1_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMs1_bias_p13 p1 vctrl s1_p1_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMs1_dio_n10 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs1_bias_n10 n1 vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs1_sw_n11 s1_n1_s1 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
XMs1_dio_n11 n1 n1 s1_n1_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs1_bias_n11 n1 vctrl s1_n1_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs1_sw_n12 s1_n1_s2 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34
XMs1_dio_n12 n1 n1 s1_n1_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs1_bias_n12 n1 vctrl s1_n1_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs1_sw_n13 s1_n1_s3 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=53.76 l=0.15 ad=15.59 as=15.59 pd=108.1 ps=108.1
XMs1_dio_n13 n1 n1 s1_n1_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMs1_bias_n13 n1 vctrl s1_n1_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMs1_kick n1 enk s1_t vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unbalances the stage while the tails come up
XMs1_kick_dummy p1 vss s1_t vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the kick device load
Cwire_s1_t s1_t vss 3f $ wire estimate
Cwire_p1 p1 vss 4f $ wire estimate
Cwire_n1 n1 vss 4f $ wire estimate

* Build stage 2
XMs2_pa n2 p1 s2_t vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMs2_pb p2 n1 s2_t vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMs2_tsw0 s2_t en s2_tail_m0 vss sky130_fd_pr__nfet_01v8 w=41 l=0.15 ad=11.89 as=11.89 pd=82.58 ps=82.58
XMs2_tcs0 s2_tail_m0 vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMs2_tsw1 s2_t band0 s2_tail_m1 vss sky130_fd_pr__nfet_01v8 w=9.84 l=0.15 ad=2.854 as=2.854 pd=20.26 ps=20.26
XMs2_tcs1 s2_tail_m1 vbn vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.5 ad=5.568 as=5.568 pd=38.98 ps=38.98
XMs2_tsw2 s2_t band1 s2_tail_m2 vss sky130_fd_pr__nfet_01v8 w=19.68 l=0.15 ad=5.707 as=5.707 pd=39.94 ps=39.94
XMs2_tcs2 s2_tail_m2 vbn vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.5 ad=11.14 as=11.14 pd=77.38 ps=77.38
XMs2_tsw3 s2_t band2 s2_tail_m3 vss sky130_fd_pr__nfet_01v8 w=39.36 l=0.15 ad=11.41 as=11.41 pd=79.3 ps=79.3
XMs2_tcs3 s2_tail_m3 vbn vss vss sky130_fd_pr__nfet_01v8 w=76.8 l=0.5 ad=22.27 as=22.27 pd=154.2 ps=154.2
XMs2_dio_p20 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs2_bias_p20 p2 vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs2_sw_p21 s2_p2_s1 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
XMs2_dio_p21 p2 p2 s2_p2_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs2_bias_p21 p2 vctrl s2_p2_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs2_sw_p22 s2_p2_s2 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34
XMs2_dio_p22 p2 p2 s2_p2_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs2_bias_p22 p2 vctrl s2_p2_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs2_sw_p23 s2_p2_s3 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=53.76 l=0.15 ad=15.59 as=15.59 pd=108.1 ps=108.1
XMs2_dio_p23 p2 p2 s2_p2_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMs2_bias_p23 p2 vctrl s2_p2_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMs2_dio_n20 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs2_bias_n20 n2 vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs2_sw_n21 s2_n2_s1 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
XMs2_dio_n21 n2 n2 s2_n2_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs2_bias_n21 n2 vctrl s2_n2_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs2_sw_n22 s2_n2_s2 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34
XMs2_dio_n22 n2 n2 s2_n2_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs2_bias_n22 n2 vctrl s2_n2_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs2_sw_n23 s2_n2_s3 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=53.76 l=0.15 ad=15.59 as=15.59 pd=108.1 ps=108.1
XMs2_dio_n23 n2 n2 s2_n2_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMs2_bias_n23 n2 vctrl s2_n2_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
Cwire_s2_t s2_t vss 3f $ wire estimate
Cwire_p2 p2 vss 4f $ wire estimate
Cwire_n2 n2 vss 4f $ wire estimate

* Build stage 3
XMs3_pa n3 p2 s3_t vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMs3_pb p3 n2 s3_t vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMs3_tsw0 s3_t en s3_tail_m0 vss sky130_fd_pr__nfet_01v8 w=41 l=0.15 ad=11.89 as=11.89 pd=82.58 ps=82.58
XMs3_tcs0 s3_tail_m0 vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMs3_tsw1 s3_t band0 s3_tail_m1 vss sky130_fd_pr__nfet_01v8 w=9.84 l=0.15 ad=2.854 as=2.854 pd=20.26 ps=20.26
XMs3_tcs1 s3_tail_m1 vbn vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.5 ad=5.568 as=5.568 pd=38.98 ps=38.98
XMs3_tsw2 s3_t band1 s3_tail_m2 vss sky130_fd_pr__nfet_01v8 w=19.68 l=0.15 ad=5.707 as=5.707 pd=39.94 ps=39.94
XMs3_tcs2 s3_tail_m2 vbn vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.5 ad=11.14 as=11.14 pd=77.38 ps=77.38
XMs3_tsw3 s3_t band2 s3_tail_m3 vss sky130_fd_pr__nfet_01v8 w=39.36 l=0.15 ad=11.41 as=11.41 pd=79.3 ps=79.3
XMs3_tcs3 s3_tail_m3 vbn vss vss sky130_fd_pr__nfet_01v8 w=76.8 l=0.5 ad=22.27 as=22.27 pd=154.2 ps=154.2
XMs3_dio_p30 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs3_bias_p30 p3 vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs3_sw_p31 s3_p3_s1 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
XMs3_dio_p31 p3 p3 s3_p3_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs3_bias_p31 p3 vctrl s3_p3_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs3_sw_p32 s3_p3_s2 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34
XMs3_dio_p32 p3 p3 s3_p3_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs3_bias_p32 p3 vctrl s3_p3_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs3_sw_p33 s3_p3_s3 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=53.76 l=0.15 ad=15.59 as=15.59 pd=108.1 ps=108.1
XMs3_dio_p33 p3 p3 s3_p3_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMs3_bias_p33 p3 vctrl s3_p3_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMs3_dio_n30 n3 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs3_bias_n30 n3 vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs3_sw_n31 s3_n3_s1 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
XMs3_dio_n31 n3 n3 s3_n3_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs3_bias_n31 n3 vctrl s3_n3_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMs3_sw_n32 s3_n3_s2 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34
XMs3_dio_n32 n3 n3 s3_n3_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs3_bias_n32 n3 vctrl s3_n3_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMs3_sw_n33 s3_n3_s3 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=53.76 l=0.15 ad=15.59 as=15.59 pd=108.1 ps=108.1
XMs3_dio_n33 n3 n3 s3_n3_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMs3_bias_n33 n3 vctrl s3_n3_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
Cwire_s3_t s3_t vss 3f $ wire estimate
Cwire_p3 p3 vss 4f $ wire estimate
Cwire_n3 n3 vss 4f $ wire estimate

* Hold the start kick
* The kick device steers part of stage 1 tail current into n1 for about 20 ns after en rises,
* so the ring starts from a known imbalance instead of waiting for noise.
XRkick enb enk vss sky130_fd_pr__res_high_po w=0.35 l=90
XCkick enk vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Copy half cell as replica
XMrep_in vrep vdd rep_t vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ half scale replica
XMrep_tsw0 rep_t en rep_tail_m0 vss sky130_fd_pr__nfet_01v8 w=20.5 l=0.15 ad=5.945 as=5.945 pd=41.58 ps=41.58
XMrep_tcs0 rep_tail_m0 vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMrep_tsw1 rep_t band0 rep_tail_m1 vss sky130_fd_pr__nfet_01v8 w=4.92 l=0.15 ad=1.427 as=1.427 pd=10.42 ps=10.42
XMrep_tcs1 rep_tail_m1 vbn vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.5 ad=2.784 as=2.784 pd=19.78 ps=19.78
XMrep_tsw2 rep_t band1 rep_tail_m2 vss sky130_fd_pr__nfet_01v8 w=9.84 l=0.15 ad=2.854 as=2.854 pd=20.26 ps=20.26
XMrep_tcs2 rep_tail_m2 vbn vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.5 ad=5.568 as=5.568 pd=38.98 ps=38.98
XMrep_tsw3 rep_t band2 rep_tail_m3 vss sky130_fd_pr__nfet_01v8 w=19.68 l=0.15 ad=5.707 as=5.707 pd=39.94 ps=39.94
XMrep_tcs3 rep_tail_m3 vbn vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.5 ad=11.14 as=11.14 pd=77.38 ps=77.38
XMrep_dio_vrep0 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMrep_bias_vrep0 vrep vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMrep_sw_vrep1 rep_vrep_s1 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMrep_dio_vrep1 vrep vrep rep_vrep_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMrep_bias_vrep1 vrep vctrl rep_vrep_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMrep_sw_vrep2 rep_vrep_s2 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
XMrep_dio_vrep2 vrep vrep rep_vrep_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMrep_bias_vrep2 vrep vctrl rep_vrep_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMrep_sw_vrep3 rep_vrep_s3 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34
XMrep_dio_vrep3 vrep vrep rep_vrep_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMrep_bias_vrep3 vrep vctrl rep_vrep_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
Cwire_vrep vrep vss 2f $ wire estimate

* Servo tail bias to vctrl
XMamp_tail amp_s enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 125 uA, so vbn rises within the start kick
XMamp_inr amp_m vrep amp_s vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion for headroom at the window top
XMamp_inc vbn vctrl amp_s vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMamp_mir amp_m amp_m vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, so the inputs keep their headroom at the window's fast end
XMamp_out vbn amp_m vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbias_off vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_vbn vbn vss 20f $ wire estimate
Cwire_amp amp_s vss 2f $ wire estimate

* Load every phase to the stage capacitance the bands were sized for
* The divider's AC-coupled gates present only about 15 fF, so each output carries 105 fF of its own,
* returned to vdd like the loads. With 133 fF band 7 reached only 773 MHz at vctrl 0.5 V at ss, 1.71 V and -40 C.
XCload_p0 p0 vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 105 fF
XCload_n0 n0 vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 105 fF
XCload_p1 p1 vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 105 fF
XCload_n1 n1 vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 105 fF
XCload_p2 p2 vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 105 fF
XCload_n2 n2 vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 105 fF
XCload_p3 p3 vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 105 fF
XCload_n3 n3 vdd sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 105 fF
.ends ring
