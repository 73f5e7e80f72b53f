* Differential-to-CMOS clock buffer
.subckt clkbuf vdd vss inp inn out

* Couple the pair onto the amplifier's own trip level
XC1 inp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ ten times the gate load
XC2 inn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ ten times the gate load
XR1 gp trip vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 61 kOhm, corner near 25 MHz
XR2 gn trip vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 61 kOhm, corner near 25 MHz
XM13 trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same ratio as the amplifier
XM14 trip trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Sense the pair with a self-biased complementary amplifier
XM1 ptail bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 bias gn ptail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 amp gp ptail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 bias gn ntail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 amp gp ntail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 ntail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drive the spine through a tapered chain
XM7 s1 amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XM8 s1 amp vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ evens rise and fall delay
XM9 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM10 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM11 out s2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 200 fF spine in about 100 ps
XM12 out s2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

Cwire_amp amp vss 1f $ wire estimate
Cwire_s1 s1 vss 1f $ wire estimate
Cwire_s2 s2 vss 2f $ wire estimate
.ends clkbuf
