* Quadrature-input Miller divide-by-2
.subckt qdiv vdd vss ip in qp qn nbias vbias oip oin oqp oqn

* Couple ring phases onto the transconductor gates
* Metal3 plates sit on the ring side, which is the low-impedance side.
XCc_gip gip ip sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 210 fF, over four times the drawn gate net with its devices
XCc_gin gin in sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 210 fF, over four times the drawn gate net with its devices
XCc_gqp gqp qp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 210 fF, over four times the drawn gate net with its devices
XCc_gqn gqn qn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 210 fF, over four times the drawn gate net with its devices
XRb_gip gip vbias vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm, corner far below the ring band
XRb_gin gin vbias vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm, corner far below the ring band
XRb_gqp gqp vbias vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm, corner far below the ring band
XRb_gqn gqn vbias vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm, corner far below the ring band

* Load the I and Q outputs
XRl_oipa vdd oip vss sky130_fd_pr__res_high_po w=1.41 l=5.6 $ two in parallel, about 780 Ohm, long for matching
XRl_oipb vdd oip vss sky130_fd_pr__res_high_po w=1.41 l=5.6
XRl_oina vdd oin vss sky130_fd_pr__res_high_po w=1.41 l=5.6 $ two in parallel, about 780 Ohm, long for matching
XRl_oinb vdd oin vss sky130_fd_pr__res_high_po w=1.41 l=5.6
XRl_oqpa vdd oqp vss sky130_fd_pr__res_high_po w=1.41 l=5.6 $ two in parallel, about 780 Ohm, long for matching
XRl_oqpb vdd oqp vss sky130_fd_pr__res_high_po w=1.41 l=5.6
XRl_oqna vdd oqn vss sky130_fd_pr__res_high_po w=1.41 l=5.6 $ two in parallel, about 780 Ohm, long for matching
XRl_oqnb vdd oqn vss sky130_fd_pr__res_high_po w=1.41 l=5.6

* Mix I input with I output into I
XMq1a oip oip a1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ lvt for headroom, area for offset
XMq1b oin oin a1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMq1c oip oin b1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMq1d oin oip b1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6
XRsw1 a1 b1 vss sky130_fd_pr__res_high_po w=0.69 l=10 $ about 5.2 kOhm, so it shunts little of the steering; no DC, so narrow
XMg1p a1 gip s1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ four times the current density of the divbias replica
XMg1n b1 gin s1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRdeg1 s1p s1n vss sky130_fd_pr__res_high_po w=2.85 l=1.0 $ about 260 Ohm, light degeneration; split tails, so no DC drop
XMt1p s1p nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ four times the divbias diode
XMt1n s1n nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6

* Mix I input with swapped Q output into Q
XMq2a oqp oqn a2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ lvt for headroom, area for offset
XMq2b oqn oqp a2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMq2c oqp oqp b2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMq2d oqn oqn b2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6
XRsw2 a2 b2 vss sky130_fd_pr__res_high_po w=0.69 l=10 $ about 5.2 kOhm, so it shunts little of the steering; no DC, so narrow
XMg2p a2 gip s2p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ four times the current density of the divbias replica
XMg2n b2 gin s2n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRdeg2 s2p s2n vss sky130_fd_pr__res_high_po w=2.85 l=1.0 $ about 260 Ohm, light degeneration; split tails, so no DC drop
XMt2p s2p nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ four times the divbias diode
XMt2n s2n nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6

* Mix Q input with Q output into I
XMq3a oip oqp a3 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ lvt for headroom, area for offset
XMq3b oin oqn a3 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMq3c oip oqn b3 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMq3d oin oqp b3 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6
XRsw3 a3 b3 vss sky130_fd_pr__res_high_po w=0.69 l=10 $ about 5.2 kOhm, so it shunts little of the steering; no DC, so narrow
XMg3p a3 gqp s3p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ four times the current density of the divbias replica
XMg3n b3 gqn s3n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRdeg3 s3p s3n vss sky130_fd_pr__res_high_po w=2.85 l=1.0 $ about 260 Ohm, light degeneration; split tails, so no DC drop
XMt3p s3p nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ four times the divbias diode
XMt3n s3n nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6

* Mix Q input with I output into Q
XMq4a oqp oip a4 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ lvt for headroom, area for offset
XMq4b oqn oin a4 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMq4c oqp oin b4 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMq4d oqn oip b4 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6
XRsw4 a4 b4 vss sky130_fd_pr__res_high_po w=0.69 l=10 $ about 5.2 kOhm, so it shunts little of the steering; no DC, so narrow
XMg4p a4 gqp s4p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ four times the current density of the divbias replica
XMg4n b4 gqn s4n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRdeg4 s4p s4n vss sky130_fd_pr__res_high_po w=2.85 l=1.0 $ about 260 Ohm, light degeneration; split tails, so no DC drop
XMt4p s4p nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ four times the divbias diode
XMt4n s4n nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6

* Kick the I output once the bias rises
* A symmetric divider can rest in its balanced state, so a current pulse into oip picks a start.
XCkick nbias kick sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, differentiates the bias rise
XRkick_a kick kick_mid vss sky130_fd_pr__res_high_po w=0.35 l=45 $ about 100 kOhm in two segments, pulse of some tens of ns
XRkick_b kick_mid vss vss sky130_fd_pr__res_high_po w=0.35 l=45
XMkick oip kick vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt to turn on from the small pulse
XMkick_dummy oin vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the kick's drain load
XMkick_dummy_qp oqp vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gives Q the same drain load
XMkick_dummy_qn oqn vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends qdiv
