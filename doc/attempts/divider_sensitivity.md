# Divider sensitivity

The sensitivity of the divider path is the least peak-to-peak differential swing at its input nodes (p0 − n0) at which the path, enabled while it is driven at that swing, divides and keeps dividing to the end of the run. The figures come from standalone decks of the path as bench qdiv holds it (divbias, qdiv, qswap, the four clock buffers, the order detector, the prescaler loads and the spine capacitors), with bias code 4. Sines in quadrature drive the path through the ring's 1 kΩ and 105 fF, with their tops at vdd as the ring's phases have them, and div_en rises 1 ns into the 160 ns run. A run divides when the divider's own output (dip − din) swings more than 0.1 V over the last 20 ns, no less than 0.95 of its swing over the 20 ns before, and both it and i_p − i_n cross at half the ring frequency. A start still growing by 1.2 times over the last 20 ns also counts, because the balanced state is then unstable. The drive amplitude is bisected in a fixed number of steps, and each figure is the swing at p0 − n0 of the least amplitude that divided. The corner headers are written from the kit's combined library as benches/crossing.sh writes them, and the sf corner has R and C low. The decks and their run folders (build/sens/runs/NAME) are exploratory and are not committed.

The aim is a sensitivity 3 dB below the ring's least swing, which comes at the window's slow end. The design review (R26 and R27) reads 1.25 V at fs, 1.71 V, 125 °C with R and C low, band 7 and vctrl 0.96 V, so the aim is 0.88 V. The clock-path runs at the end of this page read 1.13 V at band 4 and 1.28 V at band 7 with vctrl at 0.96 V, which puts the aim at 0.80 V near 700 MHz.

| Attempt | Change | Decks and bisection | Worst (V) |
|---|---|---|---|
| Before | Circuits of commit 9c9709a | runs before, before2 and before3, five steps from 0.2 to 1.0 of the bench's amplitude (0.025, about 40 mV) | 1.40 |
| 1 | Replica XMv of divbias 4 µm wide instead of 1 µm, so it runs at a quarter of the transconductors' current density and vbias sits 0.15 to 0.22 V lower | run a1, four steps from 0.3 to 0.7 (0.025) | 0.95 |
| 2 | As 1, with each quad-source resistor XRsw 0.69 µm wide (5.2 kΩ instead of 2.6 kΩ) and each split-tail resistor XRdeg 2.85 µm wide (257 Ω instead of 508 Ω), drawn in layout/qdiv.py | run a2, four steps from 0.3 to 0.7 (0.025) | 0.74 |

The sensitivity in V peak-to-peak differential, schematic divider, by corner and ring frequency:

| Corner | Ring (MHz) | Before | Attempt 1 | Attempt 2 |
|---|---|---|---|---|
| typical (tt, 1.8 V, 27 °C) | 500 | 0.52 | ≤ 0.62 | ≤ 0.61 |
| typical | 700 | 0.58 | ≤ 0.58 | ≤ 0.58 |
| typical | 900 | 0.63 | 0.59 | ≤ 0.55 |
| slow (ss, 1.71 V, 125 °C, R/C high) | 500 | 0.80 | 0.62 | ≤ 0.58 |
| slow | 700 | 0.91 | 0.71 | 0.58 |
| slow | 900 | 1.00 | 0.81 | 0.65 |
| fast (ff, 1.89 V, −40 °C, R/C low) | 500 | ≤ 0.45 | ≤ 0.65 | ≤ 0.65 |
| fast | 700 | 0.48 | ≤ 0.62 | ≤ 0.62 |
| fast | 900 | 0.55 | ≤ 0.59 | ≤ 0.59 |
| fs, 1.71 V, 125 °C, R/C low | 500 | 1.18 | 0.77 | ≤ 0.59 (a) |
| fs, 1.71 V, 125 °C, R/C low | 700 | 1.30 | 0.83 (b) | 0.65 |
| fs, 1.71 V, 125 °C, R/C low | 900 | 1.40 | 0.95 | 0.74 |
| ff, 1.71 V, 125 °C, R/C low | 500 | 0.95 | 0.73 | ≤ 0.59 |
| ff, 1.71 V, 125 °C, R/C low | 700 | 1.04 | 0.78 | 0.65 |
| ff, 1.71 V, 125 °C, R/C low | 900 | 1.15 | 0.87 | 0.70 |
| sf, 1.71 V, 125 °C, R/C low | 500 | 1.09 | 0.77 | 0.64 |
| sf, 1.71 V, 125 °C, R/C low | 700 | 1.17 | 0.83 | 0.65 |
| sf, 1.71 V, 125 °C, R/C low | 900 | 1.27 | 0.91 | 0.74 |
| ss, 1.71 V, −40 °C, R/C high | 500 | ≤ 0.40 | ≤ 0.58 | ≤ 0.58 |
| ss, 1.71 V, −40 °C, R/C high | 700 | 0.46 | ≤ 0.54 | ≤ 0.54 |
| ss, 1.71 V, −40 °C, R/C high | 900 | 0.50 | ≤ 0.50 | ≤ 0.50 |
| ss, 1.71 V, −40 °C, R/C low | 500 | 0.50 | ≤ 0.59 | ≤ 0.59 |
| ss, 1.71 V, −40 °C, R/C low | 700 | 0.52 | ≤ 0.56 | ≤ 0.56 |
| ss, 1.71 V, −40 °C, R/C low | 900 | 0.58 | 0.58 | ≤ 0.53 |

A figure marked ≤ is the least amplitude that the bisection tried, so the path may divide below it. (a) The start was still growing at the end of the run, and the least amplitude that had settled gave 0.64 V. (b) Also a growing start, and 0.87 V had settled. The Before figures at fast and 900 MHz and at the cold ss corners come from runs before2 and before3, which repeated those bisections on the circuits of commit 9c9709a, because run before read circuits that had been edited meanwhile.

## Cause

At fs, 1.71 V and 125 °C with R low, the constant-gm unit current of divbias rises to 17.5 µA against 10.6 µA at typical, so the loads drop 0.56 V and the quad sources sit at 0.43 V. The w = 1 replica, at the transconductors' own density plus 3 kΩ, set vbias to 1.15 V and put their sources at 0.21 V. Both the transconductors and the tails were then in triode, and the input steered too little of the tail current into the quads. A larger replica resistor lifts vbias and makes it worse: with XRv twice as long the path did not divide at the full drive at fs, 1.71 V, 125 °C and 700 MHz (run x-rv2).

The DC operating point of divbias and qdiv alone, with the inputs at their mean level and no drive (schematic):

| Corner | Design | vbias (V) | Quad sources (V) | Tail Vds (V) | Transconductor Vds / Vdsat (V) | Tail current (µA) | Supply current (mA) |
|---|---|---|---|---|---|---|---|
| typical | Before | 0.957 | 0.644 | 0.169 | 0.475 / 0.164 | 275 | 2.35 |
| typical | Attempt 2 | 0.811 | 0.777 | 0.082 | 0.695 / 0.146 | 194 | 1.70 |
| fs, 1.71 V, 125 °C, R/C low | Before | 1.148 | 0.426 | 0.208 | 0.218 / 0.266 | 393 | 3.37 |
| fs, 1.71 V, 125 °C, R/C low | Attempt 2 | 0.930 | 0.601 | 0.109 | 0.492 / 0.222 | 274 | 2.42 |

The tails now work close to triode at every corner, and the tail current follows vbias more than nbias. With no drive at all, the path of attempt 2 settles back to its balanced state after the start kick at typical, fast and ss, 1.71 V, −40 °C with R and C high (run zero-final), so the lighter degeneration does not make the divider oscillate on its own. The divider and its bias draw 1.70 mA at typical instead of 2.35 mA. The layout keeps its outline of 74.66 by 65.79 µm (4912 µm²).

## Clock path and extracted divider

Decks of the clock path (ring and divider path, schematic, benches/clockpath_bench.sp with vctrl, band and corner set) at fs, 1.71 V, 125 °C with R and C low, read over the last 20 ns of 200 ns (build/sens/ringpath). The ring ran within 2 MHz of the same frequency with either divider.

| Band, vctrl | Ring | Ring swing (V) | Before: divider output | Attempt 2: divider output |
|---|---|---|---|---|
| 7, 0.96 V | 862 MHz | 1.28 | none | 0.82 V at 431.5 MHz |
| 4, 0.96 V | 684 MHz | 1.13 | none | 0.84 V at 342.5 MHz |
| 1, 0.7125 V | 657 MHz | 1.35 | 0.59 V at 327.9 MHz | 0.98 V at 328.6 MHz |

The same sensitivity decks with the extracted divider (Magic, capacitance only) and the schematics of the rest of the path gave these figures, in V, with the same bisection as attempt 2 (runs orig-x, final-x and final-x700):

| Corner | Ring (MHz) | Before | Attempt 2 |
|---|---|---|---|
| fs, 1.71 V, 125 °C, R/C low | 700 | | 0.76 |
| fs, 1.71 V, 125 °C, R/C low | 900 | 1.57 (full drive only) | 0.83 (0.87 settled) |
| sf, 1.71 V, 125 °C, R/C low | 700 | | 0.76 |
| sf, 1.71 V, 125 °C, R/C low | 900 | | 0.83 |
| ff, 1.71 V, 125 °C, R/C low | 900 | | 0.79 |
| slow | 900 | | 0.77 |

The extracted divider of attempt 2 thus meets 0.88 V at 900 MHz, and 0.80 V at 700 MHz, where the ring swings least. With the resistors of the extracted netlist swapped by hand at fs, 1.71 V, 125 °C and 900 MHz, an 11 kΩ quad-source resistor (0.35 µm wide) gave 0.79 V, a 130 Ω split-tail resistor (5.73 µm wide) 0.79 V, and both together 0.75 V (runs x3b, x3a and x3c, one bisection each). The wider split-tail resistor does not fit between the tails as drawn, and neither change is taken.

## I/Q error

Bench qdiv at slow over its ten mismatch samples, both input orders and ±5° of skew, extracted divider (`make qdiv CORNER=slow`):

| Design | Worst I/Q error | Where | Sequence errors |
|---|---|---|---|
| Before | 1.94° | 800 MHz, sample 8 | 0 |
| Attempt 2 | 1.67° | 800 MHz, sample 5 | 0 |

The stretch row of 1.5° is still missed by three of the twenty runs, as before. At typical (`make qdiv CORNER=typical`), attempt 2 reads at most 1.52° (800 MHz, sample 5) with no sequence error, so the stretch row misses by that one run. The design before was not run at typical for this comparison.
