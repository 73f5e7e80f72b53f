* Differential-to-CMOS clock buffer
.subckt clkbuf vdd vss inp inn out

* Filter the supply of every stage ahead of the spine driver
* Ripple on vdd moved the delay of the tails and of the self-biased inverters, so every stage but the spine driver
* runs from vquiet, a native follower whose gate sits behind an RC filter. A native cascode keeps the follower's drain
* quiet too, since one short-channel follower passes 14 to 61% of the ripple.
XRfilter vdd vfilter vss sky130_fd_pr__res_high_po w=0.35 l=400 $ about 370 kOhm, carries no DC current
XCfilter vfilter vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, corner near 0.5 MHz
XMcascode vdd vfilter vcascode vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6 $ shortest native, so its Vgs stays below the follower's
XMfollower vcascode vfilter vquiet vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.55 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ longer than the cascode, which leaves it 0.17 to 0.23 V of Vds
XCquiet vquiet vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds vquiet against the charge of each edge

* Bias both tails
XRb vquiet nb vss sky130_fd_pr__res_high_po w=1.41 l=50 $ 11 kOhm from vquiet, about 50 uA at typical
XMb nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ long and wide, so each buffer gets the same tail currents

* Preamplify the pair
XM1 d1 inp t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ area for offset, light on the divider outputs
XM2 d2 inn t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
XR1 vquiet d1 vss sky130_fd_pr__res_high_po w=1.41 l=16 $ 3.7 kOhm, delay set by matched R and C
XR2 vquiet d2 vss sky130_fd_pr__res_high_po w=1.41 l=16
XMt1 t1 nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ three bias units

* Amplify again to a large swing
XM3 e1 d1 t2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.6 ps=24.6
XM4 e2 d2 t2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.6 ps=24.6
XR3 vquiet e1 vss sky130_fd_pr__res_high_po w=1.41 l=16
XR4 vquiet e2 vss sky130_fd_pr__res_high_po w=1.41 l=16
XMt2 t2 nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ four bias units

* Couple each side onto a self-biased inverter
* Each feedback resistor holds its inverter's input at that inverter's own trip level, so inverter offset changes duty cycle rather than delay.
XCc e1 g sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, several times the inverter input
XRf s1 g vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 37 kOhm
XM5 s1 g vquiet vquiet sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt, since vquiet leaves standard devices almost no overdrive at ss and -40 C
XM6 s1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, as the pfet
XCcb e2 gb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRfb s1b gb vss sky130_fd_pr__res_high_po w=0.35 l=40
XM5b s1b gb vquiet vquiet sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM6b s1b gb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold the two sides complementary
XMx1 s1b s1 vquiet vquiet sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak against the coupled inverters
XMx2 s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx3 s1 s1b vquiet vquiet sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMx4 s1 s1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Load s1b as the next inverter loads s1
XMd7 vquiet s1b vquiet vquiet sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd8 vss s1b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sharpen the edges on vquiet
XM7 s2 s1 vquiet vquiet sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, as the coupled inverters
XM8 s2 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 s3 s2 vquiet vquiet sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt, width sets the duty at the spine
XM10 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* Drive the spine
* Only this stage runs from vdd, and its gates swing from vss to vquiet. Ripple then speeds the rising edge and slows
* the falling one, which largely cancel in the differential crossing.
XM11 out s3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.6 ps=96.6 $ hvt, as its gate rises only to vquiet, 0.3 to 0.37 V below vdd, when off
XM12 out s3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 200 fF and the prescaler

Cwire_vfilter vfilter vss 1f $ wire estimate
Cwire_vcascode vcascode vss 2f $ wire estimate
Cwire_vquiet vquiet vss 5f $ wire estimate
Cwire_d1 d1 vss 2f $ wire estimate
Cwire_d2 d2 vss 2f $ wire estimate
Cwire_e1 e1 vss 2f $ wire estimate
Cwire_e2 e2 vss 2f $ wire estimate
Cwire_g g vss 1f $ wire estimate
Cwire_gb gb vss 1f $ wire estimate
Cwire_s1 s1 vss 2f $ wire estimate
Cwire_s1b s1b vss 2f $ wire estimate
Cwire_s2 s2 vss 2f $ wire estimate
Cwire_s3 s3 vss 3f $ wire estimate
.ends clkbuf
