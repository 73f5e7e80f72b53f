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

RESULTS_TABLE

Figures from the model, the qdiv bench, the monitor bench and the extracted divider are not available yet; signoff/pending lists each one with its reason.

## Getting started

The machine needs ngspice 45, g++ and make, the SKY130 PDK under $PDK_ROOT, and the sign-off command `signoff`, which the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

To build the measurement code and run the whole transistor loop at the typical corner (about 40 CPU-minutes), printing its figures:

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
