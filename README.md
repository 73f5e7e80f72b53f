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

Every block is a hand-written ngspice subcircuit in circuits/, and circuits/lanepll.spice wires them. The controller (start-up, band search, trim table, lock detection, registers and the monitor's successive approximation) is specified in doc/controller.md and is not built yet, so the benches drive its outputs as sources with real edges.

## Results

Every figure below is from the schematic (no block is drawn yet), from one `signoff run` of signoff/lanepll.toml at the three sign-off corners, except the loop figures, which are from `signoff sim` runs of bench loop as committed (without device bypass) at each corner: typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 125 °C, high R and C) and fast (ff, 1.89 V, −40 °C, low R and C). The bench that prints each figure is named in the last column.

| Figure | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Lowest output frequency covered (MHz) | at most 300 | 130.3 | 128.9 | 168.2 | tuning |
| Highest output frequency covered (MHz) | at least 400 | 568.1 | 403.8 | 820.2 | tuning |
| Least overlap of adjacent bands (MHz) | at least 10 | 170.9 | 107.8 | 274.1 | tuning |
| Feedback frames of the wrong length | 0 | 0 | 0 | 0 | fbdiv |
| Phase step at the start of the loop run (ps) | at least 1000 | 1981 | 1981 | 1988 | loop |
| Largest phase error, last ten reference cycles (ps) | at most 100 | 35 | 309, missed | 15 | loop |
| Reference spur at the I output (dBc) | at most −32 | −65.8 | −43.3 | −57.7 | loop |
| Supply power in the loop (mW) | at most 40 at typical | 14.4 | 15.1 | 13.5 | loop |

The loop bench picks the band nearest 700 MHz at the preset, finds the locked vctrl from the ring's own tuning and sets the pump trim from the Kring it measures there. It then runs the whole transistor loop for 1.8 µs from those presets on channel N = 14, with the reference delayed so that the feedback leads it by 2 ns.

| Loop run | Typical | Slow | Fast |
|---|---|---|---|
| Band, trim | 2, 7 | 6, 7 | 0, 6 |
| vctrl preset (V) | 0.606 | 0.545 | 0.774 |
| Kring at lock (MHz/V) | 705 | 640 | 924 |
| First feedback edge after the releasing reference edge (ns) | 19.6 | 15.8 | 22.9 |
| CPU seconds, time points | 2363, 72774 | 2112, 70081 | 2813, 81799 |

The loop settles from the 2 ns step to 32 ps at typical and 15 ps at fast by the end of the 1.8 µs run. At slow it is still settling at the end of the run (309 ps over the last ten reference cycles, −180 ps at the end), so the row lock stays open. The loop deck runs without ngspice's device bypass, which made the oscillating ring draw a false 0.26 µA from vctrl and left the loop 875 ps off (doc/failures.md). The lock plot below is from the run with bypass.

![Output frequency of every band over the control window, typical, schematic](doc/tuning_typical.png)
![Phase error and vctrl of the transistor loop, typical, schematic](doc/lock_typical.png)

Both plots are made by doc/plots.py from the run folder of that sign-off run (build/signoff/lanepll).

Figures from the model, the qdiv bench, the monitor bench and the extracted divider are not available yet; signoff/pending lists each one with its reason.

## Getting started

The machine needs ngspice 45, g++ and make, the SKY130 PDK under $PDK_ROOT, and the sign-off command `signoff`, which the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

To build the measurement code and run the whole transistor loop at the typical corner (about 50 CPU-minutes), printing its figures:

    make loop

To build from source and run the unit tests and the whole sign-off:

    make check

One bench at one corner runs with `make tuning CORNER=slow` (likewise fbdiv and loop), and `make bringup STAGE=0` runs the loop with behavioural stand-ins (stages 0 to 4 swap in one transistor block after another).

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit per block, and the top level lanepll.spice |
| benches/ | The command benches of the sign-off (tuning.sh, fbdiv.sh, loop.sh) and the bring-up deck in dev/ |
| model/ | The C++ measurement code (lanemeasure) and its unit tests |
| signoff/ | lanepll.toml, the locked limits lanepll.limits.toml, and pending |
| tests/faults/ | Deliberate test-bug patches that the sign-off plants in a copy |
| doc/ | design_review.rst, failures.md and controller.md |

## References

- Fu Haipeng, Ren Junyan, Li Wei and Li Ning, "Harmonic-suppressed quadrature-input frequency divider for OFDM systems", Journal of Semiconductors 32(12), 2011, section 2, for the four Miller loops of qdiv.
- Tang Lu, Wang Zhigong, He Xiaohu, Li Zhiqun, Xu Yong, Li Wei and Guo Feng, "Low jitter, dual-modulus prescalers for RF receivers", Chinese Journal of Semiconductors 28(12), 2007, sections 2 to 4, for the prescaler and the program and swallow counters.
