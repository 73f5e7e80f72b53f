# Static phase offset of the loop at ss, 1.71 V, −40 °C

Rows lock_cold_crossing and lock_sign_cold_crossing of bench settle miss at ss, 1.71 V, −40 °C, while the bandwidth, phase margin and spur rows there are met. The miss is the loop's static phase offset, not its dynamics.

## Cause

Bench settle measures the net charge that the transistor detector and pump leave on vctrl in a reference cycle of coincident edges. At ss, 1.71 V, −40 °C it is −1.89 fC at the lock point (trim 4, eight cells of about 2.0 µA), and a 50 ps feedback lead moves it by 0.67 fC, so the charge balances 141 ps away from coincidence. The settled loop sits there. The in-lock run then judges the corrections of its last cycles against an error of zero, and two corrections whose error lay between zero and the offset moved vctrl the way that the offset, not the error, asks for.

The charge scales with the number of cells that conduct, not with their current: doubling every cell in the same deck gave −3.32 fC and an offset of 128 ps. It comes with the drains of the conducting cells switching between vctrl and the dump node in the detector's 693 ps reset overlap. The previous pump, with cells of about 6 µA there, gave 64.5 ps at the same point. The unit that now follows the ring's gain is lowest at cold slow process (2.0 µA), and the trim from the measured gain takes the loop down to eight cells to hold 1.4 MHz against the ring's highest gain, so the offset grows there. At the sign-off corners the same runs give 74.6 ps (typical), 51.8 ps (slow) and 73.6 ps (fast), against 100 ps.

## Attempts

Each attempt was run as the settle bench's own pump charge deck (PFD, pump and a held vctrl, the run's 80 ps and 24 ps edges, 122 ns) on the netlist of the settle run at ss, 1.71 V, −40 °C (`signoff sim signoff/lanepll.toml settle --corner slow --at vdd=1.71 --at temp=-40`, schematic), with trim 4.

| Attempt | Change | Coincident charge (fC) | Offset (ps) |
|---|---|---|---|
| 1 | The pump as built (unit from the constant-gm loop, filtered cell gate) | −1.89 | 141 (bench settle: largest error of the last ten cycles 144.4 ps, 2 corrections of the wrong sign, spur −37.3 dBc) |
| 2 | Diode of half a cell, so each cell carries twice the unit | −2.27 | 83 |
| 3 | Diode of two thirds of a cell (w = 5.33 µm), 1.5 times the unit | −2.22 | 103 |

Attempt 2 would meet the 100 ps of row lock_cold_crossing only with 17 ps to spare, and with twice the unit a cell the controller would need about 3.3 cells at the slow corner, below the law's floor of four, so the lowest code would give about 20% too much bandwidth there. Neither attempt removes the charge itself, so the sign row would still see errors inside the offset. The remedy is a pump whose switched nodes do not swing in the reset overlap (a dump node that follows vctrl within millivolts while the switches change, or cells with less drain capacitance at the same noise), which has not been designed. The rows stay pending with the figures of attempt 1.

## Time step of the in-lock run

A correction judged by row lock_sign_cold_crossing moves vctrl by 0.27 to 0.37 mV, so the in-lock run's time step was checked at ss, 1.71 V, −40 °C. Bench settle ran there (`make settle CORNER=slow AT="vdd=1.71 temp=-40"`, schematic, ring table on the ring with its divider) with the whole loop at 75 and at 100 steps a cycle of the 700 MHz target instead of 50; nothing else changed.

| Steps a cycle | Corrections of the wrong sign | Error of the last cycle (ps) | Spur (dBc) | In-lock CPU (s) |
|---|---|---|---|---|
| 50 (clean-clone CI of commit b2513fc) | 2 | −76.9 | −37.3 | 700 |
| 75 | 1 | 71.9 | −39.5 | 818 |
| 100 | 1 | 118.8 | −40.5 | 1004 |

The error of the last cycle and the spur still move between 75 and 100 steps, so the in-lock run's figures are not settled in the time step at this crossing, and one correction of the wrong sign stays at the finest step tried. Row lock_cold_crossing reads the behavioural settling run, which these runs left unchanged (127.5 ps with this ring table). The bench keeps 50 steps a cycle, since the finer steps cost 17 to 43% more CPU in each of the four settle runs, and the rows stay pending.
