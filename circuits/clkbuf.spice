* Differential-to-CMOS clock buffer
.subckt clkbuf vdd vss inp inn out

* Bias both tails
XRb vdd nb vss sky130_fd_pr__res_high_po w=1.41 l=80 $ 18 kOhm, about 50 uA
XMb nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ long and wide, so each buffer gets the same tail currents

* Preamplify the pair
XM1 d1 inp t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ area for offset, light on the divider outputs
XM2 d2 inn t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
XR1 vdd d1 vss sky130_fd_pr__res_high_po w=1.41 l=16 $ 3.7 kOhm, delay set by matched R and C
XR2 vdd d2 vss sky130_fd_pr__res_high_po w=1.41 l=16
XMt1 t1 nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ three bias units

* Amplify again to a large swing
XM3 e1 d1 t2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.6 ps=24.6
XM4 e2 d2 t2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.6 ps=24.6
XR3 vdd e1 vss sky130_fd_pr__res_high_po w=1.41 l=16
XR4 vdd e2 vss sky130_fd_pr__res_high_po w=1.41 l=16
XMt2 t2 nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ four bias units

* Couple each side onto a self-biased inverter
* Each feedback resistor holds its inverter's input at that inverter's own trip level, so inverter offset changes duty cycle rather than delay.
XCc e2 g sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, several times the inverter input
XRf s1 g vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 37 kOhm
XM5 s1 g vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM6 s1 g vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCcb e1 gb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRfb s1b gb vss sky130_fd_pr__res_high_po w=0.35 l=40
XM5b s1b gb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM6b s1b gb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Hold the two sides complementary
XMx1 s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak against the coupled inverters
XMx2 s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx3 s1 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMx4 s1 s1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Load s1b as the chain loads s1
XMd7 vdd s1b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMd8 vss s1b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* Drive the spine
XM7 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XM8 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM9 out s2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 200 fF and the prescaler in about 50 ps
XM10 out s2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

Cwire_d1 d1 vss 2f $ wire estimate
Cwire_d2 d2 vss 2f $ wire estimate
Cwire_e1 e1 vss 2f $ wire estimate
Cwire_e2 e2 vss 2f $ wire estimate
Cwire_g g vss 1f $ wire estimate
Cwire_gb gb vss 1f $ wire estimate
Cwire_s1 s1 vss 2f $ wire estimate
Cwire_s1b s1b vss 2f $ wire estimate
Cwire_s2 s2 vss 3f $ wire estimate
.ends clkbuf
