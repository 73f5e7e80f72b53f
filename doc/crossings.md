# Crossings

The three sign-off corners pair slow process with 125 °C and fast process with −40 °C, so two points inside the specification's ranges are never reached by them. At the cold crossing (ss, 1.71 V, −40 °C, high R and C) the thresholds of the ring's lvt loads rise, and the loads run at their least overdrive. At the hot crossing (ff, 1.71 V, 125 °C, low R and C) the devices are fast but the supply is low. You run a bench at a crossing with the corner and the `at` settings, for example:

    make ripple CORNER=slow AT="vdd=1.71 temp=-40"
    make ripple CORNER=fast AT="vdd=1.71 temp=125"

CI reads the cold crossing through the rows named `*_cold_crossing` in signoff/lanepll.toml: the pump's trim steps, the tuning rows, the band picked cold and read hot, the ripple run and the monitor. It also reads the monitor at tt, 1.71 V, −40 °C (row monitor_error_typical_cold). The settling run and the hot crossing are run outside CI and recorded here. Every figure is from ngspice runs of the schematic, with the extracted divider, through `signoff sim` one bench at a time.

## Cold crossing

The first column is the circuits of commit 46776a9, the second those of commit 46da163 (doc/failures.md gives each change). The rows of the second column that CI reads agree with its clean-clone run of commit 46da163 within 0.2 MHz.

| Bench | Figure | Limit | Before | After |
|---|---|---|---|---|
| pump | Trim step error (%) | at most 2 | 50.2 | 0.70 |
| tuning | Lowest output covered (MHz) | at most 300 | 58.7 | 59.7 |
| tuning | Highest output covered (MHz) | at least 400 | 423.0 | 475.5 |
| tuning | Least overlap of adjacent bands (MHz) | at least 10 | 208.6 | 214.8 |
| tuning | Band 7 at vctrl 0.50 V, ring (MHz) | at least 820 | 773.4 | 868.4 |
| tuning | Channels missed by the searched band | 0 | 0 | 0 |
| tuning | Least distance of a lock point from the window's ends (mV) | | 31.3 | 90.1 |
| tuning | Band 0, ring at 0.45 V and 0.96 V (MHz) | | 409.7 and 74.0 | 473.7 and 84.7 |
| tuning | Band 7, ring at 0.45 V and 0.96 V (MHz) | | 846.1 and 142.9 | 951.0 and 156.9 |
| temperature | Channels missed at 125 °C by the band picked at −40 °C | 0 | not run | 0 |
| ripple | Time interval error, 20 mV at 10 MHz (ps pk-pk) | at most 80 | 91.7 | 72.6 |
| ripple | Ring alone (ps pk-pk) and ring pushing (MHz/V) | | 93.7 and 90.4 | 67.3 and 72.3 |

The tuning figures before come from the bench with its longer probe (doc/failures.md, "Ring at the cold crossing"), because the bench of commit 46776a9 stopped at its probe there, and the slow-end figures before are the probe's. With the longer probe and settling every band rings steadily at all seven window points. The divider gives no output at half the ring at 0.96 V on bands 0, 1, 2 and 7 (85 to 157 MHz of ring), which the bench reads as outside the covered range. At the preset (0.7125 V) band 7 runs at 509 MHz, so the search climbs to band 7 for every channel and the channels lock between 0.540 V (400 MHz) and 0.658 V (300 MHz), where the ring's gain is about 1700 MHz/V.

### Settling run and loop at the cold crossing

Bench settle at the cold crossing, on the circuits of the second column (`make settle CORNER=slow AT="vdd=1.71 temp=-40"`). The model's search picks band 7 and trim 1 on N = 14, which lock at 0.599 V.

| Figure | Limit at the sign-off corners | Value |
|---|---|---|
| Phase step at the start of the settling run (ps) | at least 1000 | 1873 |
| Largest phase error, last ten reference cycles (ps) | at most 100 | 59.1 |
| Model against the settling run (% of the step) | at most 20 | 7.5 |
| Static offset, transistors and model (ps) | | 64.5 and 61.3 |
| Feedback frames of the wrong length, in lock | 0 | 0 |
| Corrections of the wrong sign, in lock | 0 | 1 (missed) |
| Reference spur at the I output (dBc) | at most −32 | −31.5 (missed) |

Both misses come from the loop's gain there. Every channel locks on band 7, whose gain at the cold crossing is about 1700 MHz/V against about 1000 MHz/V at slow, and the controller loads band 7's trim from a table that cannot tell the two apart. The loop model, with the block runs of this settle run (`lanemodel analyse` on its model.params, with the ring's pushing of bench model at slow added), puts the bandwidth after trim at 2.22 to 2.86 MHz and the phase margin at 44.3 to 52.3° over the five channels, against the specification's 1.0 to 2.0 MHz and 55° at the sign-off corners. In the in-lock run one correction moved vctrl by 0.26 mV the wrong way. A trim taken from the gain measured during the search, rather than from a table per band, would hold the bandwidth at both temperature extremes. signoff/pending lists this under `cold_crossing_loop`.

## Hot crossing

| Bench | Figure | Limit | Value |
|---|---|---|---|
| pump | Trim step error (%) | at most 2 | 0.62 |
| tuning | Lowest output covered (MHz) | at most 300 | 232.7 |
| tuning | Highest output covered (MHz) | at least 400 | 760.1 |
| tuning | Least overlap of adjacent bands (MHz) | at least 10 | 94.6 |
| tuning | Band 7 at vctrl 0.50 V, ring (MHz) | at least 820 | 1462.4 |
| tuning | Channels missed by the searched band | 0 | 0 |
| tuning | Least distance of a lock point from the window's ends (mV) | | 180.6 |
| tuning | Band 0, ring at 0.45 V and 0.96 V (MHz) | | 697.3 and 378.7 |
| tuning | Band 7, ring at 0.45 V and 0.96 V (MHz) | | 1520.2 and 825.1 |
| ripple | Time interval error, 20 mV at 10 MHz (ps pk-pk) | at most 80 | 51.2 |
| ripple | Ring alone (ps pk-pk) and ring pushing (MHz/V) | | 46.7 and 50.2 |

At the hot crossing the divider gave no output at half the ring at five window points: band 0 at 0.858 and 0.96 V (443 and 379 MHz of ring) and band 3 at 0.45, 0.654 and 0.96 V (1102, 899 and 601 MHz), while band 3 divided at the points between them. The bands still cover 233 to 760 MHz without a gap, and a run of the same bench with the clock buffer of commit 46776a9 gave the same five points, so the buffer does not cause them. Whether the divider fails there or the bench's three-period windows read it wrongly, as at the window's slow end before (doc/failures.md, "Divider lock at the window's slow end"), has not been settled, and the divider's own bench has not been run at this crossing.

### Settling run and loop at the hot crossing

Bench settle at the hot crossing, on the same circuits (`make settle CORNER=fast AT="vdd=1.71 temp=125"`). The model's search picks band 2 and trim 0 on N = 14, which lock at 0.763 V.

| Figure | Limit at the sign-off corners | Value |
|---|---|---|
| Phase step at the start of the settling run (ps) | at least 1000 | 1944 |
| Largest phase error, last ten reference cycles (ps) | at most 100 | 24.5 |
| Model against the settling run (% of the step) | at most 20 | 4.6 |
| Static offset, transistors and model (ps) | | 27.1 and 21.8 |
| Feedback frames of the wrong length, in lock | 0 | 0 |
| Corrections of the wrong sign, in lock | 0 | 0 |
| Reference spur at the I output (dBc) | at most −32 | −46.7 |

## Monitor at the crossings

Bench monitor at 400 MHz reads nine injected errors from −8 to +8° through the controller's own successive approximation. The sign-off's corners and `at` settings cannot set the process to sf or fs, so `make monitor-crossings` runs the bench there through benches/crossing.sh, which writes the kit's corner header as the sign-off does and runs the bench's command with the same environment. Cold runs take high R and C, hot runs low R and C, as at the other crossings. The ss and tt runs are `signoff sim` runs (run folders build/sim/m4-slow and m4-typical), the others build/crossing/NAME/monitor-400e6, all on the circuits, controller and bench of commit af8c66c with the bench's largest step cut from 40 to 30 ps, which is the state of the commit after it, schematic.

| Crossing | Reading error (deg) | Pulse-width error cancelled (deg) | Worst analog half difference (deg) | Tap settling at a decision (mV) | CPU (s) |
|---|---|---|---|---|---|
| ss, 1.71 V, −40 °C (CI row) | 0.5 | +2.21 | 0.15 | 0.55 | 399 |
| tt, 1.71 V, −40 °C (CI row) | 0 | +1.18 | 0.14 | 0.35 | 400 |
| sf, 1.71 V, −40 °C | 0.5 | +1.04 | 0.07 | 0.48 | 459 |
| sf, 1.71 V, 125 °C | 0.5 | −1.00 | 0.13 | 0.26 | 434 |
| fs, 1.71 V, −40 °C | 0 | +1.54 | 0.05 | 0.53 | 433 |
| fs, 1.71 V, 125 °C | 0 | +0.48 | 0.15 | 0.31 | 427 |

The row limit is 2°. With the monitor of commit 1742814 the mean XOR error in quadrature at 400 MHz was +2.02° at ss, 1.71 V, −40 °C and +1.20° at tt there, and the tap was still 28.7 mV off 160 ns after a code step from 24 to 20 at ss, 1.71 V, −40 °C (standalone runs in doc/attempts/monitor_read.md, which agree with design review R18 and R19). The chop now cancels the gate's +2.2° there, and the tap is within 0.6 mV of its value at each decision, 20 ns after the code.

## Not run yet

The shortest benches of the divider and the feedback divider have not been run at either crossing, and no bench but the monitor has been run at sf and fs at 1.71 V at both temperature extremes. signoff/pending lists this under `crossings`.
