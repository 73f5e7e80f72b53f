# erdmark-quad: quadrature lane clock PLL on SKY130

erdmark-quad is a transistor-level clock multiplier for the lanes of a multi-lane serial receiver. From a 25 MHz reference it delivers differential I and Q clocks at 300 to 400 MHz in 25 MHz steps to a clock spine, from a 1.8 V ± 5% supply over −40 to 125 °C. A four-stage replica-biased ring runs at twice the output frequency, and a quadrature-input Miller divide-by-2 halves it and sets the I/Q phase. Feedback is taken from the I output through a TSPC 4/5 prescaler and program and swallow counters, and a tri-state PFD drives a current-steering charge pump into a second-order filter whose capacitors return to vdd. An XOR monitor reads the quadrature error against a ratiometric ladder.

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

Every analog block is a hand-written ngspice subcircuit in circuits/, and circuits/lanepll.spice wires them. The controller (rtl/, SystemVerilog, described in doc/controller.md) starts the blocks, searches the band from the pump's mid-window preset, loads the pump trim of that band from its table, detects lock, loss of lock and a lost reference, and reads the quadrature monitor. The loop model (model/) is an event-driven C++ simulator of the loop around the Verilated controller, whose parameters come from block runs at each corner.

## Results

Every figure below comes from one sign-off run, the `signoff run` of `make check` in a clean clone by .ci/run at commit 1f2b5a4 (run folder build/signoff/lanepll). The sign-off corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 125 °C, high R and C) and fast (ff, 1.89 V, −40 °C, low R and C). Model figures come from the loop model with the block runs of the same bench at that corner. Schematic figures come from ngspice runs of the schematic with junction areas and wire estimates. No block is drawn yet, so no figure is extracted. The rows of bench settle come from `signoff sim signoff/lanepll.toml settle` at each corner with the bench of commit a02eb0d (its settling run drives an analog square oscillator in place of the earlier d_osc, whose edges drifted from its phase while vctrl moved). The tuning figures at fast are the exception: in that sign-off run the tuning bench at fast ran past its 30-minute limit under the load of the other benches and gave no figure, so they come from `signoff sim signoff/lanepll.toml tuning --corner fast` at commit 561413d, and the tuning bench now has an hour a corner.

| Figure | Limit | Typical | Slow | Fast | Source | Bench |
|---|---|---|---|---|---|---|
| Lowest output frequency covered (MHz) | at most 300 | 130.3 | 128.9 | 168.2 | schematic | tuning |
| Highest output frequency covered (MHz) | at least 400 | 568.1 | 403.8 | 820.2 | schematic | tuning |
| Least overlap of adjacent bands (MHz) | at least 10 | 170.9 | 107.8 | 274.1 | schematic | tuning |
| Feedback frames of the wrong length | 0 | 0 | 0 | 0 | schematic | fbdiv |
| Least loop bandwidth after trim (MHz) | at least 1.0 | 1.46 | 1.20 | 1.20 | model | model |
| Greatest loop bandwidth after trim (MHz) | at most 2.0 | 1.62 | 1.61 | 1.65 | model | model |
| Least phase margin after trim (°) | at least 55 | 60.1 | 58.9 | 59.8 | model | model |
| Integrated jitter, 10 kHz to 12.5 MHz (ps rms) | at most 15 at typical (stretch 10) | 10.7 | 10.6 | 12.5 | model estimate | model |
| Supply jitter, 20 mV at 10 MHz (ps pk-pk) | at most 80 | 121, missed | 219, missed | 117, missed | model | model |
| Phase step at the start of the settling run (ps) | at least 1000 | 1912 | 1933 | 1918 | schematic, settling run | settle |
| Largest phase error, last ten reference cycles (ps) | at most 100 | 40.6 | 7.6 | 56.2 | schematic, settling run | settle |
| Model against the settling run (% of the step) | at most 20 | 6.6 | 6.4 | 6.8 | model and schematic | settle |
| Feedback frames of the wrong length, in lock | 0 | 0 | 0 | 0 | schematic, whole loop | settle |
| Corrections of the wrong sign, in lock | 0 | 0 | 0 | 0 | schematic, whole loop | settle |
| Reference spur at the I output (dBc) | at most −32 | -37.8 | -41.8 | -40.4 | schematic, whole loop | settle |
| Phase step at the start of the whole loop run (ps) | at least 1000 at typical | 2000 | – | – | schematic, whole loop | loop |
| Largest phase error of the whole loop, last ten cycles (ps) | at most 100 at typical | 18.6 | – | – | schematic, whole loop | loop |
| Model against the whole loop (% of the step) | at most 20 at typical | 6.3 | – | – | model and schematic | loop |
| Supply power in lock (mW) | at most 40 at typical | 13.4 | – | – | schematic, whole loop | loop |
| Logic bench failures, cases | 0, at least 10 | 0, 19 | | | model and controller | logic |

A dash marks a figure that the bench does not give at that corner: bench loop runs at typical only.

Phase noise and jitter are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's phase noise is computed from its impulse sensitivity function (24 charge kicks in one transient) and the noise currents of .noise at 12 bias points of its cycle. The pump noise comes from .noise of the pump, the resistor's from 4kTR, and the reference is an assumed crystal (−150 dBc/Hz floor, −120 dBc/Hz at 1 kHz), not a measurement.

The loop benches start from the controller's own choice. In bench model, bench settle and bench loop the Verilated controller searches the band in the loop model at the corner, with the pump's measured preset tap, and loads the trim of that band from its reset table. Bench settle and bench loop then refine the vctrl preset by one short clock-path run.

| Loop run | Typical | Slow | Fast |
|---|---|---|---|
| Band, from the controller's search in the model | 4 | 7 | 0 |
| Trim, from the controller's table | 1 | 3 | 0 |
| vctrl preset after the clock-path refinement (V) | 0.753 | 0.606 | 0.776 |
| Jitter by source: ring, resistor, pump, reference (ps) | 7.4, 3.1, 7.0, 0.9 | 5.5, 3.4, 8.4, 0.8 | 10.9, 2.5, 5.5, 0.8 |
| Bench model CPU seconds | 566 | 511 | 599 |
| Bench settle CPU seconds: all, settling run, in-lock run | 1384, 148, 870 | 1227, 148, 743 | 1514, 164, 970 |
| Bench loop CPU seconds: all, whole-loop transient, model (search and step) | 3023, 2775, 1.6 | | |
| CPU of the whole-loop transient over that of the model's step from the same start | 443,387 | | |

The settling run keeps the kit PFD, the transistor pump and the loop filter, and replaces the ring, divider, buffers and counters by a phase integrator fitted to the ring table of that corner. The in-lock run is the whole transistor loop (circuits/lanepll.spice), started with the feedback edges on the reference, then ten reference cycles with the reference 500 ps late for five and 500 ps early for five. The spur is read over those ten cycles, so the offsets' own pump pulses are in it, and it is pessimistic against the −50 dBc of the whole loop's last microsecond in bench loop.

![Output frequency of every band over the control window, typical, schematic](doc/tuning_typical.png)
![Phase error and vctrl of the whole transistor loop, typical, schematic](doc/lock_typical.png)
![Settling runs against the loop model at every corner, from the sign-off run of commit 1f2b5a4 with the earlier d_osc oscillator](doc/settle.png)
![Output phase noise by source, typical, model estimate](doc/noise_typical.png)

The plots are made by doc/plots.py from the run folder of that sign-off run.

Figures from the qdiv bench, the monitor bench, the controller's flow and the extracted divider are not available yet. signoff/pending lists each open item with its reason, and the supply-jitter row is missed (see below).

### Limits still missed

The supply jitter misses its 80 ps limit at every corner, because the ring's frequency moves with vdd at 10 MHz (review finding R17). The ring's tails and replica are to be hardened against the supply next, so the row stays pending with its figure after one attempt.

## Getting started

The machine needs ngspice 45, g++, make, Verilator and Icarus Verilog, the SKY130 PDK under $PDK_ROOT, and the sign-off command `signoff`, which the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

To build the model and the measurement code and run the unit tests and the controller's reset test in Icarus:

    make test

To build from source, run the tests and the whole sign-off (about an hour on eight cores):

    make check

One bench at one corner runs with `make settle CORNER=slow` (likewise tuning, fbdiv, model and loop), and `make logic` runs the controller's cases against the loop model. `make bringup STAGE=0` runs the loop with behavioural stand-ins (stages 0 to 4 swap in one transistor block after another).

The model can be run on its own from a parameter file that a bench wrote (SIGNOFF_DIR/model.params):

| Command | Result |
|---|---|
| `build/bin/lanemodel search PARAMS --ratio N` | Band, trim and lock vctrl that the controller picks at that corner |
| `build/bin/lanemodel analyse PARAMS` | Bandwidth and phase margin on every channel, integrated jitter by source, supply jitter |
| `build/bin/lanemodel step PARAMS ...` | Settling from a phase step, one row per reference cycle |
| `build/bin/lanemodel trimtable PARAMS` | The trim per band that puts the crossover nearest 1.4 MHz |
| `build/bin/lanemodel logic tests/cases/logic` | The controller's cases closed around the model |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit per block, and the top level lanepll.spice |
| rtl/ | The controller, one module per file, and its Icarus reset test in rtl/tests/ |
| benches/ | The command benches of the sign-off (tuning.sh, fbdiv.sh, model.sh for benches model, settle and loop, logic.sh), their block runs (pump.sh, ring.sh) and the bring-up deck in dev/ |
| model/ | The loop model (lanemodel), the measurement code (lanemeasure) and their unit tests |
| signoff/ | lanepll.toml, the locked limits lanepll.limits.toml and qdiv.limits.toml, and pending |
| tests/cases/ | Parameter files of the logic bench, with their generator |
| tests/faults/ | Deliberate test-bug patches that the sign-off plants in a copy |
| doc/ | controller.md, design_review.rst, failures.md and the plots |

## References

- Fu Haipeng, Ren Junyan, Li Wei and Li Ning, "Harmonic-suppressed quadrature-input frequency divider for OFDM systems", Journal of Semiconductors 32(12), 2011, section 2, for the four Miller loops of qdiv.
- Tang Lu, Wang Zhigong, He Xiaohu, Li Zhiqun, Xu Yong, Li Wei and Guo Feng, "Low jitter, dual-modulus prescalers for RF receivers", Chinese Journal of Semiconductors 28(12), 2007, sections 2 to 4, for the prescaler and the program and swallow counters.
