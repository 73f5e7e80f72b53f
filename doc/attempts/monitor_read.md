# Monitor read: time step, chop balance and ladder settling

Standalone runs made while the monitor was redesigned, one ngspice run with one thread each, schematic. They are not
benches of the sign-off; bench monitor in signoff/lanepll.toml is the monitor's measurement. The decks are given here
so that each figure can be made again.

## Chopped XOR average and the time step

The deck drives i_p, i_n, q_p and q_n as bench monitor does (tanh of a sine, 200 Ω, 200 fF spine each), with Q
delayed by 90° + e, into xoravg and the comparator (clock held low, tap at 0.9 V). chop is low for 600 ns and high
for 600 ns, and the average is taken over the last 100 ns of each state. The reading is 90·(A − B)/vdd and the
pulse-width error 180·((A + B)/(2·vdd) − 0.5), in degrees.

```
.param fclk=400e6 err=4 sharpness=10
vsupply vdd 0 {vdd}
bi i_source 0 v = {vdd / 2} * (1 + tanh(sharpness * sin(2 * pi * fclk * time)))
bin in_source 0 v = {vdd / 2} * (1 - tanh(sharpness * sin(2 * pi * fclk * time)))
bq q_source 0 v = {vdd / 2} * (1 + tanh(sharpness * sin(2 * pi * fclk * time - (90 + err) * pi / 180)))
bqn qn_source 0 v = {vdd / 2} * (1 - tanh(sharpness * sin(2 * pi * fclk * time - (90 + err) * pi / 180)))
Ri i_source i_p 200
Rin in_source i_n 200
Rq q_source q_p 200
Rqn qn_source q_n 200
XCi i_p 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCin i_n 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCq q_p 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCqn q_n 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vchop chop_source 0 pulse(0 {vdd} 600n 100p 100p 1u 2u)
Rchop chop_source chop 1k
Xxor vdd 0 i_p i_n q_p q_n chop avg xoravg
vtap tap 0 0.9
vck ck 0 0
Xcmp vdd 0 ck avg tap cmp_out comparator
.control
tran 1n 1200n 0 40p
meas tran a avg v(avg) from=500n to=600n
meas tran b avg v(avg) from=1100n to=1200n
.endc
```

| Corner | Clock (MHz) | Step (ps) | Injected (deg) | Reading (deg) | Pulse-width error (deg) |
|---|---|---|---|---|---|
| typical | 400 | 50 | +4 / −4 | +4.27 / −3.68 | −0.06 / −0.12 |
| typical | 400 | 10 | +4 / −4 | +4.05 / −4.05 | +0.27 / +0.26 |
| typical | 400 | 20 | +4 / −4 | +4.06 / −4.05 | +0.23 / +0.25 |
| typical | 400 | 30 | +4 / −4 | +4.05 / −4.06 | +0.18 / +0.18 |
| typical | 400 | 40 | +4 / −4 / +8 / −8 | +4.01 / −4.03 / +8.16 / −8.13 | +0.08 / +0.10 / +0.05 / +0.04 |
| typical | 300 | 55 | +4 / −4 | +3.77 / −3.93 | +0.18 / +0.19 |
| typical | 300 | 40 | +8 / −8 | +8.10 / −8.13 | −0.22 / −0.19 |
| ss, 1.71 V, −40 °C, high R and C | 400 | 40 | +4 / −4 | +4.10 / −4.06 | +2.11 / +2.13 |
| ss, 1.71 V, −40 °C, high R and C | 400 | 30 | +8 / −8 | +8.21 / −8.17 | +2.20 / +2.20 |
| tt, 1.71 V, −40 °C | 400 | 30 | −8 | −8.12 | +1.19 |
| slow | 400 | 30 | +8 | +8.16 | +0.19 |
| fast | 400 | 40 | +8 / −8 | +7.41 / −7.83 | −0.66 / −0.72 |
| fast | 400 | 30 | +8 / −8 / +4 | +8.08 / −8.09 / +4.05 | −0.64 / −0.64 / −0.81 |
| fast | 400 | 25 | +8 / −8 / +4 | +8.08 / −8.21 / +4.10 | −0.46 / −0.50 / −0.51 |
| fast | 400 | 20 | +8 / −8 / +4 | +8.03 / −8.14 / +4.00 | −0.40 / −0.35 / −0.41 |

Device bypass was off, reltol was the default, and trtol was 7 (no XSPICE device in this deck). A reltol of 1e-4 or
3e-4, or trtol = 1, at 50 ps gave readings within 0.1° of the 10 ps run at about twice the CPU time.

## Ladder settling

The ladder and the comparator (average held at vdd/2, clock high in the second half of each 40 ns cycle, or held
low) are driven through 1 kΩ by a code that changes every 40 ns. The tap is read 20 ns after each change, where the
comparator fires, and 39.5 ns after it, and both are compared with (74 + code)/180 of vdd. The code sequence
31, 16, 24, 20, 22, 23, 0, 16, 8, 12, 10, 9, 16, 8, 4, 6, 7 holds two conversions' worth of successive
approximation steps and the step of a new conversion. The first four rows ran the earlier sequence
16, 8, 24, 0, 31, 16, 15, 16, 0, 31, whose steps inside a conversion are at most 16 codes.

| Switches | Tap cap | Corner | Sequence | Worst 20 ns value less the 39.5 ns value after a step inside a conversion (mV) |
|---|---|---|---|---|
| native 2/0.5 µm | 25 fF | slow | earlier | 2.7 (8 to 24) |
| native 4/0.5 µm | 25 fF | slow | earlier | 2.8 (8 to 24) |
| native 2/0.5 µm | none | slow | earlier | 1.1 (8 to 24) |
| native 4/0.5 µm | none | slow | earlier | 1.4 (8 to 24) |
| native 1/0.5 µm | none | slow | conversions | 0.5 |
| native 1/0.5 µm | none | ss, 1.71 V, −40 °C | conversions | 0.4 |
| native 1/0.5 µm | none | ff, 1.71 V, 125 °C | conversions | 0.1 |
| native 2/0.5 µm | none | slow | conversions | 1.4 |

With the comparator's clock held low the same runs at slow and at ss, 1.71 V, −40 °C gave the same taps within
0.01 mV. With the native 1/0.5 µm switches and codes 0, 16 and 31 held for 400 ns at ff, 1.71 V and 125 °C, the tap
differed from the selected ladder node by 5.7, 1.2 and 1.9 µV, which is the off switches' leakage.

## The monitor before the change

The same kind of standalone runs on the monitor of commit 1742814 (one XOR of i_p and q_p, averaged over 200 and
100 kΩ with 1 pF each, and the ladder of standard-threshold transmission gates with 0.2 pF on the tap), with the
drive of bench monitor at that commit (i_p and q_p only, each with its spine and a copy of the prescaler's clocked
devices) and the average started at half the supply:

| Run | ss, 1.71 V, −40 °C, high R and C | tt, 1.71 V, −40 °C | typical |
|---|---|---|---|
| Mean XOR error in quadrature at 400 MHz, average of 3.5 to 4 µs | +2.02° | +1.20° | +0.11° |
| Tap 160 ns, 1 µs and 2 µs after a code step from 24 to 20 (comparator idle), distance from its ideal value | 28.7, 5.6 and 0.7 mV | not run | 0.35, 0 and 0 mV |
