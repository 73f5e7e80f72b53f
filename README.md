# erdmark-quad: quadrature lane clock PLL on SKY130

erdmark-quad is a transistor-level clock multiplier for the lanes of a multi-lane serial receiver. From a 25 MHz reference it delivers differential I and Q clocks at 300 to 400 MHz in 25 MHz steps to a clock spine, from a 1.8 V ± 5% supply over −40 to 125 °C. A four-stage replica-biased ring runs at twice the output frequency, and a quadrature-input Miller divide-by-2 halves it and sets the I/Q phase. An order detector on the spine and an exchange of the I and Q pairs keep I leading Q whichever way the ring runs, and four buffers drive the 200 fF spine lines, each loaded alike by the prescaler or a copy of its clocked devices. Feedback is taken from the I output through a TSPC 4/5 prescaler and program and swallow counters, and a tri-state PFD drives a current-steering charge pump into a second-order filter whose capacitors return to vdd. An XOR monitor, chopped between two pairs of the clocks, reads the quadrature error against a ratiometric ladder.

```
            +-----+ up/dn +------------+ vctrl +------------------+  p0/n0, p2/n2 +------+   +--------+
 ref ------>| pfd |------>| chargepump |---+-->| ring  band[2:0]  |---- (AC) ---->| qdiv |-->| clkbuf |x4 --> i_p i_n q_p q_n
 25 MHz     +-----+       | trim[2:0]  |   |   +------------------+               +------+   +--------+     (200 fF each)
               ^          +------------+ +------------+                              ^ nbias, vbias  | i_p
               |  fb                     | loopfilter |   +---------+                |               v
               |                         | C to vdd   |   | divbias |----------------+         +-----------+
               +-----------------------+ +------------+   +---------+        +---------+         | prescaler |
                                       +-------------------------------------| fbcount |<--------+-----------+
   i_p, q_p --> xoravg --> comparator <-- ladder[4:0]                        +---------+
```

Every analog block is a hand-written ngspice subcircuit in circuits/, and circuits/lanepll.spice wires them. The controller (rtl/, SystemVerilog, described in doc/controller.md) starts the blocks, searches the band from the pump's mid-window preset, counts the picked band's gain at two vctrl taps of the pump and picks the pump trim from it, detects lock, loss of lock and a lost reference, and reads the quadrature monitor. The loop model (model/) is an event-driven C++ simulator of the loop around the Verilated controller, whose parameters come from block runs at each corner.

## Results

Every figure below but the three rows of loop bandwidth and phase margin comes from one sign-off run, the `signoff run` of `make check` in a clean clone by .ci/run at commit a1d6f8e (run folder build/signoff/lanepll). Those three rows come from bench model in the run that their Source cell names (schematic blocks, divider extracted), which ran the circuits, controller and loop model described here. The sign-off corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 125 °C, high R and C) and fast (ff, 1.89 V, −40 °C, low R and C). Model figures come from the loop model with the block runs of the same bench at that corner. Schematic figures come from ngspice runs of the schematic with junction areas and wire estimates. The table is that of the schematic divider. The divider is now drawn, and every bench simulates its extraction. The clean-clone run of commit add96bf on the extracted divider gives at most 1.86° of I/Q error over its 60 divider runs and no channel missed by row cold_band, but it lost its model bench to the bench's time limit while monitor runs shared the machine (doc/failures.md, "Sign-off beside the monitor runs"), so this table has not been replaced yet. Rows marked "own row" are the project's own rows in signoff/lanepll.toml, and the others are the specification's. Bench loop starts from a 1.2 ns step and runs 1.0 µs after it, and bench temperature runs the eight bands at the preset and the window's fast end, picks each channel's band there and takes the picked bands to the other temperature extremes (doc/failures.md).

| Figure | Limit | Typical | Slow | Fast | Source | Bench |
|---|---|---|---|---|---|---|
| Lowest output frequency covered (MHz) | at most 300 | 109.5 | 95.0 | 140.3 | schematic | tuning |
| Highest output frequency covered (MHz) | at least 400 | 654.4 | 456.1 | 956.7 | schematic | tuning |
| Least overlap of adjacent bands (MHz) | at least 10 | 182.2 | 167.5 | 296.4 | schematic | tuning |
| Band 7 at vctrl 0.50 V, ring (MHz) | at least 820 (own row) | 1239 | 864 | 1826 | schematic | tuning |
| Channels whose searched band misses them in the window | 0 (own row) | 0 | 0 | 0 | schematic | tuning |
| Least distance of a lock point from the window's ends (mV) |  | 267 | 113 | 313 | schematic | tuning |
| Channels missed at the other temperature extreme | 0 (own row) | 0 | 0 | 0 | schematic | temperature |
| Least distance from the window's ends there (mV) |  | 251 | 55 | 205 | schematic | temperature |
| Feedback frames of the wrong length | 0 | 0 | 0 | 0 | schematic | fbdiv |
| Worst I/Q error over all samples, 300 and 400 MHz (°, runs) | at most 2.5 (stretch 1.5) | 1.80 (20) | 1.89 (20) | 1.86 (20) | schematic, ten mismatch samples | qdiv |
| Cases not giving I leading Q | 0 | 0 | 0 | 0 | schematic | qdiv |
| Order detector readings that disagree with the outputs | | 0 | 0 | 0 | schematic | qdiv |
| Duty cycle of i_p and q_p at the spine (%) | | 49.0 to 49.8 | 49.5 to 50.5 | 48.7 to 49.7 | schematic | qdiv |
| Least loop bandwidth after trim (MHz) | at least 1.0 | 1.26 | 1.38 | 1.31 | model, clean-clone .ci/run of commit b2513fc | model |
| Greatest loop bandwidth after trim (MHz) | at most 2.0 | 1.41 | 1.48 | 1.52 | model, clean-clone .ci/run of commit b2513fc | model |
| Least phase margin after trim (°) | at least 55 | 61.7 | 60.4 | 60.5 | model, clean-clone .ci/run of commit b2513fc | model |
| Integrated jitter, 10 kHz to 12.5 MHz (ps rms) | at most 15 at typical (stretch 10) | 11.6 | 13.8 | 12.8 | model estimate | model |
| Ring supply pushing at 10 MHz, pump and filter attached (MHz/V) |  | 68 | 55 | 74 | schematic | model |
| Supply jitter, 20 mV at 10 MHz (ps pk-pk) | at most 80 | 62 | 50 | 67 | model | model |
| Time interval error of the I output, 20 mV at 10 MHz (ps pk-pk) | at most 80 (own row) | 69 | 63 | 73 | schematic, clock path | ripple |
| The same without ripple (ps pk-pk) |  | 12.5 | 34.4 | 5.1 | schematic, clock path | ripple |
| Phase step at the start of the settling run (ps) | at least 1000 | 1897 | 1907 | 1903 | schematic, settling run | settle |
| Largest phase error, last ten reference cycles (ps) | at most 100 | 51.5 | 31.7 | 50.9 | schematic, settling run | settle |
| Model against the settling run (% of the step) | at most 20 | 7.0 | 7.1 | 6.8 | model and schematic | settle |
| Feedback frames of the wrong length, in lock | 0 | 0 | 0 | 0 | schematic, whole loop | settle |
| Corrections of the wrong sign, in lock | 0 | 0 | 0 | 0 | schematic, whole loop | settle |
| Reference spur at the I output (dBc) | at most −32 | -38.2 | -41.5 | -36.4 | schematic, whole loop | settle |
| Phase step at the start of the whole loop run (ps) | at least 1000 at typical | 1201 | – | – | schematic, whole loop | loop |
| Largest phase error of the whole loop, last ten cycles (ps) | at most 100 at typical | 39.3 | – | – | schematic, whole loop | loop |
| Model against the whole loop (% of the step) | at most 20 at typical | 2.4 | – | – | model and schematic | loop |
| Supply power in lock (mW) | at most 40 at typical | 17.5 | – | – | schematic, whole loop | loop |
| Logic bench failures, cases | 0, at least 10 | 0, 19 | | | model and controller | logic |

A dash marks a figure that the bench does not give at that corner: bench loop runs at typical only. The I/Q figures count the rising and the falling differential crossings of the buffered outputs (i_p − i_n against q_p − q_n), with 5° of input skew of either sign and both input orders, each with the swap that the order detector's reading sets. The number of runs follows the worst I/Q error: ten mismatch samples at each of the two ring frequencies.

| I/Q phase at the spine (° of Q after I) | Typical | Slow | Fast |
|---|---|---|---|
| 300 MHz output | 88.84 to 91.76, worst error 1.76, 1 of 10 samples over 1.5 | 88.74 to 91.87, worst error 1.87, 1 of 10 samples over 1.5 | 88.90 to 91.57, worst error 1.57, 1 of 10 samples over 1.5 |
| 400 MHz output | 88.72 to 91.80, worst error 1.80, 1 of 10 samples over 1.5 | 88.50 to 91.89, worst error 1.89, 3 of 10 samples over 1.5 | 88.76 to 91.86, worst error 1.86, 1 of 10 samples over 1.5 |

Phase noise and jitter are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's phase noise is computed from its impulse sensitivity function (24 charge kicks in one transient) and the noise currents of .noise at 12 bias points of its cycle. The pump noise comes from .noise of the pump, the resistor's from 4kTR, and the reference is an assumed crystal (−150 dBc/Hz floor, −120 dBc/Hz at 1 kHz), not a measurement. The ripple run's time interval error is a deterministic response to the ripple in a noiseless transient, not random jitter.

The loop benches start from the controller's own choice. In bench model, bench settle and bench loop the Verilated controller searches the band in the loop model at the corner, with the pump's measured preset and gain taps, and takes the trim from the ring's gain that it counts at the two taps. Bench settle and bench loop then refine the vctrl preset by one short clock-path run. The band, trim and jitter rows below come from `signoff sim` runs of bench model on the circuits of this design (schematic, ring noise at typical only), the vctrl row from the earlier run of the table above.

| Loop run | Typical | Slow | Fast |
|---|---|---|---|
| Band, from the controller's search in the model | 3 | 7 | 0 |
| Trim, from the gain that the controller counts | 4 | 3 | 6 |
| vctrl preset after the clock-path refinement (V) | 0.749 | 0.659 | 0.822 |
| Jitter by source: ring, resistor, pump, reference (ps) | 8.0, 4.0, 7.0, 0.9 | not run | not run |

The settling run keeps the kit PFD, the transistor pump and the loop filter, and replaces the ring, divider, buffers and counters by a phase integrator fitted to the ring table of that corner. The in-lock run is the whole transistor loop (circuits/lanepll.spice), started with the feedback edges on the reference, then ten reference cycles with the reference 500 ps late for five and 500 ps early for five. The spur is read over those ten cycles, so the offsets' own pump pulses are in it.

![Output frequency of every band over the control window at each corner, schematic](doc/tuning.png)
![I/Q phase at the spine over ten mismatch samples at each corner and frequency, schematic](doc/iq_spread.png)
![Phase error and vctrl of the whole transistor loop, typical, schematic](doc/lock_typical.png)
![Settling runs against the loop model at every corner](doc/settle.png)
![Output phase noise by source, typical, model estimate](doc/noise_typical.png)

The plots are made by doc/plots.py from a sign-off run folder: lock_typical.png from the run of commit a1d6f8e, the other four from the run of commit 3aac679 (schematic, same circuits as commit a1d6f8e). doc/qdiv_layout.png is drawn by layout/png.py from the layout of commit 21a0636.

The monitor runs inside the sign-off: bench monitor reads five injected errors from −8 to +8° in 4° steps through the controller's own successive approximation at 300 and 400 MHz at every corner and at ss and tt at 1.71 V and −40 °C, and bench monitor_path reads the extracted divider path in both input orders at 400 MHz at every corner. In `signoff sim` runs of this design with nine errors in 2° steps (schematic, run folders build/sim/m4-typical, m4-slow and m4-fast, listed in doc/datasheet.md under Monitor, and the sf and fs runs of doc/crossings.md) every reading is within 0.5° of its error, the quantisation, at every corner and crossing, in 369 to 449 CPU seconds a run. The clean-clone .ci/run of commit 8c0abc1 ran the same decks with the same readings (schematic), in 491 to 548 CPU seconds a run at the corners, and took 56.1 minutes and 371.5 CPU-minutes in all. Figures from the controller's flow are not available yet, and doc/datasheet.md gives the drawn divider's own figures. signoff/pending lists each open item with its reason.

### Reference stop

Bench refstop runs the phase detector, the pump, the filter and the ring (band 1, trim 7) at fast, locked for 200 ns, and then stops the reference. The figures below come from `signoff sim signoff/lanepll.toml refstop --corner fast` on the circuits of this design (schematic, the bench holds no divider).

| Figure | Limit | Fast |
|---|---|---|
| Ring frequency over the last 50 ns (MHz) | at least 280 (own row) | 350.9 |
| Final vctrl beyond the window's slow end (mV) | at most 35.5 (own row) | 25.4 |
| Lowest ring frequency after the stop (MHz) | at least 280 (own row) | 322.3 |
| Highest vctrl after the stop (V) | | 1.188 |

A fast path of the high clamp catches vctrl within nanoseconds of passing the tap and hands the current to the slow loop about 80 ns after the stop, so the ring stays above the lowest band's frequency inside the window (doc/attempts/reference_stop.md). In the clean-clone .ci/run of commit e108de2 the logic bench's case reference_stopped_20us, the controller closed around the loop model, raised lol 0.66 µs into a 20 µs stop of the reference and locked again after it returned.

### Limits still missed

No binding row of the specification is missed at the sign-off corners. The trim now comes from the ring's gain counted at two taps of the pump, and the pump's unit follows that gain over temperature, so in `signoff sim` runs of bench model and bench drift (schematic) the bandwidth stays within 1.26 to 1.58 MHz with at least 59.7° of margin at the three corners, at ss, 1.71 V, −40 °C and at the crossings of signoff/crossings.toml, and within 1.21 to 1.67 MHz with at least 58.1° after a locked drift either way between −40 and 125 °C at ss, 1.71 V. At ss, 1.71 V, −40 °C bench settle meets the spur (−37.3 dBc) but misses its lock and sign rows, because the loop settles 141 ps from coincidence where the pump's cells carry least current (doc/attempts/cold_crossing_offset.md, pending). Row reference_stop_slowest is met since the high clamp gained a fast path (doc/attempts/reference_stop.md). Two stretch rows, which gate nothing, are missed, each after one attempt at this design. The integrated jitter is 11.4 ps at typical against the stretch 10 ps (`signoff sim` of bench model, schematic, model estimate; ring 8.0, resistor 4.0, pump 7.0, reference 0.9 ps). In the same run the I/Q error exceeds the stretch 1.5° in 7 of the 60 divider runs, with 1.86° at worst (extracted divider, schematic buffers).

## Getting started

The machine needs ngspice 45, g++, make, Verilator and Icarus Verilog, Magic, netgen and KLayout, a Python with the klayout module (named by PYTHON_EXE), the SKY130 PDK under $PDK_ROOT, and the sign-off command `signoff`, which the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

To build the model and the measurement code and run the unit tests and the controller's reset test in Icarus:

    make test

To build from source, run the tests and the whole sign-off:

    make check

### Run time

The clean-clone .ci/run of commit e108de2, on an eight-core machine with nothing else running, took 31.3 minutes and 194 CPU-minutes in all: 1.5 minutes to build and test, 25.1 minutes for the specification rows and 5.3 minutes for the faults. The specification's 30-minute aim is missed, because the whole transistor loop alone takes 23 CPU-minutes, starts first and ends last, and the faults then rerun their rows at every corner after it (the trim fault reruns bench model at three corners). Runs on earlier machines of the project took about three times the CPU seconds for the same benches (doc/failures.md, "Sign-off time, third try"), so a slower machine or one with fewer cores will take far longer.

| Bench | Runs | CPU seconds (typical / slow / fast) | Wall seconds, longest run |
|---|---|---|---|
| loop | 1 | 1377 | 1506 |
| settle | 3 | 904 / 840 / 1009 | 1153 |
| model | 3 | 399 / 315 / 365 | 477 |
| tuning | 3 | 241 / 212 / 270 | 338 |
| qdiv | 60 | 733 / 695 / 776 (20 runs each) | 54 |
| fbdiv | 3 | 64 / 60 / 79 | 89 |
| temperature | 3 | 425 / 160 / 233 | 446 |
| ripple | 3 | 236 / 238 / 300 | 313 |
| pump | 3 | 26 / 22 / 28 | 32 |
| refstop | 1 | 125 (fast) | 127 |
| logic | 1 | 1 | 1 |

.ci/run prints these figures for every run, and the CPU time of the whole run at its end. Since that run, bench sensitivity has been added, a run of bench qdiv has gained two short ring runs, and signoff/crossings.toml runs tuning, sensitivity and five mismatch samples of qdiv beside the loop's configuration. The clean-clone .ci/run of commit fb341ab took 56.3 minutes and 402 CPU-minutes, with bench sensitivity at 690, 614 and 785 CPU seconds (typical, slow, fast) and 730, 1028 and 652 at fs_hot, sf_cold and ff_hot, and a qdiv run at 48 to 74 CPU seconds. Bench monitor_path gave no figure in that run (doc/failures.md, "Monitor path without a drive"), and its three runs, about 530 to 730 CPU seconds each in `make monitor_path` on the fix, come on top. Since then CI also runs bench drift at slow (block runs at 125 and −40 °C), bench model at fs_hot, sf_cold and ff_hot, and bench settle at ss, 1.71 V, −40 °C, and the pump's block runs grew with its taps and start-up check. The clean-clone .ci/run of commit a826d42 took 92.4 minutes and 650.9 CPU-minutes, and its loop configuration failed on row ripple_run, which the pump's rework had moved (doc/failures.md, "Supply ripple after the pump's rework"). After the mend of the pump's vctrl loads and the cuts of doc/failures.md, "Sign-off time, fourth try", the clean-clone .ci/run of commit b2513fc took 80.8 minutes and 584.8 CPU-minutes, still over the 75 minutes that CI must keep to: the specification rows of the loop's configuration took 70.5 minutes and its faults 8.9 (the trim fault reruns bench model at three corners), and the crossings' rows 65.9 minutes beside them. Its verdicts were SIGNOFF OPEN for the loop's configuration, where only the rows of signoff/pending failed, and SIGNOFF PASS for the crossings and the divider. The CPU seconds of that run, summed over the runs of each bench: settle 6238 (four runs), qdiv 3223 (60), monitor_path 2493 (3), monitor 2266 (8), loop 2087, model 2064 (3) and 2109 at the crossings, ripple 2006 (4), tuning 1798 (4) and 1263 at the crossings, sensitivity 1690 (3) and 1722 at the crossings, temperature 1479 (4), drift 783, and under 600 each for the rest. Bench tuning, which did not change, took 18% more CPU seconds than in the run of commit a826d42, so the CPU seconds of a run depend on how many runs share the machine. The benches were then cut again (doc/failures.md, "Sign-off time, fifth try"), and the clean-clone .ci/run of commit 71dcbb1 took 64.9 minutes (3895 s) and 491.3 CPU-minutes, within the 75 minutes: the loop configuration's specification rows took 60.4 minutes and its faults 3.4, its verdict was SIGNOFF OPEN with only the rows of signoff/pending failing (62 of 67 rows, faults 3 of 3), and the crossings and the divider gave SIGNOFF PASS.

One bench at one corner runs with `make settle CORNER=slow` (likewise tuning, temperature, fbdiv, ripple, pump, refstop, model and loop, and `make qdiv CORNER=slow` runs its ten mismatch samples), and `make logic` runs the controller's cases against the loop model. `make layout` draws the divider into build/gds/qdiv.gds, and `signoff run signoff/qdiv.toml` checks it alone (DRC, LVS, extraction and its I/Q row). `make monitor CORNER=slow` runs the monitor at both clocks and that corner's crossing rows, `make monitor_path CORNER=slow` the divider path read by the monitor, and `make monitor-crossings` the monitor at sf and fs at 1.71 V and both temperature extremes, which the sign-off's corners cannot hold. A crossing of the specification's supply and temperature ranges runs with AT, for example `make ripple CORNER=slow AT="vdd=1.71 temp=-40"`, and doc/crossings.md records the crossing runs. `make bringup STAGE=0` runs the loop with behavioural stand-ins (stages 0 to 4 swap in one transistor block after another). `make sensitivity CORNER=slow` runs the divider's sensitivity against the ring's own swing (row divider_margin). The process crossings sf and fs need corners of their own, because `--at` cannot set the process: signoff/crossings.toml holds fs_hot (fs, 1.71 V, 125 °C, low R and C), sf_cold (sf, 1.71 V, −40 °C, high R and C) and ff_hot (ff, 1.71 V, 125 °C, low R and C) with the tuning, sensitivity and I/Q rows, and `make check` runs it beside the other two configurations. `make crossings` runs the shortest bench of every block once at each of eleven crossings through benches/crossing.sh, which writes the kit's corner header and takes the drawn divider from its extraction (CROSSINGS and BENCHES pick some of them). `make startup` runs the clock path once from a supply ramp with the controller's own sequence, outside the sign-off.

The model can be run on its own from a parameter file that a bench wrote (SIGNOFF_DIR/model.params). Benches settle and loop add a `pump_charge TRIM VCTRL CHARGE` record to it, the net charge that the transistor detector and pump leave on vctrl in a cycle of coincident edges at the lock point, and the model drops that charge on the ripple capacitor at each detector reset:

| Command | Result |
|---|---|
| `build/bin/lanemodel search PARAMS --ratio N` | Band, trim, gain count and lock vctrl that the controller picks at that corner |
| `build/bin/lanemodel analyse PARAMS --temp C` | Bandwidth and phase margin on every channel, integrated jitter by source, supply jitter |
| `build/bin/lanemodel step PARAMS ...` | Settling from a phase step, one row per reference cycle, and the static phase offset (offset_ps) where the pump's currents, overlap, switching charge and leakage balance |
| `build/bin/lanemodel drift PICK_PARAMS RUN_PARAMS` | Bandwidth and phase margin on every channel with the band and trim picked on one parameter file and the blocks of another, as after a drift in lock |
| `build/bin/lanemodel logic tests/cases/logic` | The controller's cases closed around the model |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit per block, and the top level lanepll.spice |
| rtl/ | The controller, one module per file, and its Icarus reset test in rtl/tests/ |
| benches/ | The command benches of the sign-off (tuning.sh for benches tuning and temperature with the band sweep in sweep.sh, sensitivity.sh, fbdiv.sh, qdiv.sh, ripple.sh, model.sh for benches model, settle, loop and pump, refstop.sh for the reference-stop run, logic.sh), their block runs (pump.sh, ring.sh) and the bring-up deck in dev/, the crossing runs (crossing.sh, crossings.sh, with the corner header in kit.sh) and the start-up run (startup.sh) |
| model/ | The loop model (lanemodel), the measurement code (lanemeasure: measure, ringfit and tuning) and their unit tests |
| layout/ | The klayout.db script that draws qdiv (qdiv.py) and the one that takes its picture (png.py) |
| signoff/ | lanepll.toml, the drawn divider's qdiv.toml, the process crossings' crossings.toml, the locked limits lanepll.limits.toml and qdiv.limits.toml, and pending |
| tests/cases/ | Parameter files of the logic bench, with their generator |
| tests/faults/ | Deliberate test-bug patches that the sign-off plants in a copy |
| doc/ | datasheet.md with its table generator datasheet_table.py, controller.md, design_review.rst, failures.md and the plots |

## References

- Fu Haipeng, Ren Junyan, Li Wei and Li Ning, "Harmonic-suppressed quadrature-input frequency divider for OFDM systems", Journal of Semiconductors 32(12), 2011, section 2, for the four Miller loops of qdiv.
- Tang Lu, Wang Zhigong, He Xiaohu, Li Zhiqun, Xu Yong, Li Wei and Guo Feng, "Low jitter, dual-modulus prescalers for RF receivers", Chinese Journal of Semiconductors 28(12), 2007, sections 2 to 4, for the prescaler and the program and swallow counters.
