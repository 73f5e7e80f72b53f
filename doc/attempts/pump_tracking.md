# Pump unit current against the ring's gain over temperature

The loop bandwidth is fc = Icp·R·Kring/(4π·N), and the controller picks the trim from the ring's gain measured at its two taps, so only the drift after lock is left to the circuit. Over a locked drift from −40 to 125 °C the band and trim stay, so the product of the pump's unit current Iu and the ring's gain Kring at a fixed band and frequency should stay flat. The pump now takes Iu from a constant-gm loop on the ring's load device (pfet_01v8_lvt, L = 0.35), whose current goes as 1/(k'·Rg²) while Kring goes as k' over the stage capacitance. Part of Rg is xhigh_po, whose resistance falls with temperature, and its share sets how much Iu rises from cold to hot.

## Results

Iu is the figure pump_unit_ua of bench pump (code-0 current over four cells at the preset, schematic, commit 1fd310b circuits). Kring is the chord gain at 700 MHz of ring from `benches/dev/ring_gain.sh` (ring alone with the clock path's dummy phase loads, vctrl stepped down the window in nine levels, schematic), on the band named, at the same process, supply and R and C level. The ratio is the value at 125 °C over the value at −40 °C.

| Process, supply | Iu at −40 °C (µA) | Iu at 125 °C (µA) | Iu ratio | Band | Kring at −40 °C (MHz/V) | Kring at 125 °C (MHz/V) | Kring ratio | Iu·Kring ratio |
|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, R and C high | 2.003 | 3.155 | 1.575 | 7 | 1828.2 | 1236.3 | 0.676 | 1.065 |
| tt, 1.8 V, R and C typical | 2.197 | 3.535 | 1.609 | 2 | 1384.1 | 855.0 | 0.618 | 0.994 |
| ff, 1.89 V, R and C low | 2.635 | 4.310 | 1.636 | 0 | 1161.6 | 689.1 | 0.593 | 0.970 |

The runs behind the table:

| Figure | Command | Run folder |
|---|---|---|
| Iu at ss | `make pump CORNER=slow` (slow and its row at 1.71 V, −40 °C) | build/sim/pump-slow |
| Iu at tt | `make pump CORNER=typical AT="temp=-40"` and `AT="temp=125"` | build/sim/pump-typical-temp-40, build/sim/pump-typical-temp125 |
| Iu at ff | `make pump CORNER=fast` and `make pump CORNER=fast AT="temp=125"` | build/sim/pump-fast, build/sim/pump-fast-temp125 |
| Kring | `bash benches/dev/ring_gain.sh HEADER TEMP VDD BAND 700e6 FOLDER`, HEADER from the bench pump run at that corner | build/ringgain2 |

With the previous pump, whose unit was the preset tap over a resistor, the code-0 current at ss, 1.71 V fell from 22.91 µA at −40 °C to 20.75 µA at 125 °C (bench pump at slow on commit f8f6409, schematic), a ratio of 0.906, so Iu·Kring fell to 0.61 of its cold value. The new unit holds it within 7% at the three processes. The ss row rises and the ff row falls, because the gain's temperature ratio grows from ss to ff while the loop's stays nearly the same. The ring's gain ratio depends on the band and the lock point (tt band 4 gives 0.635 and ff band 2 gives 0.599 in the first version of the same deck, which differed only in a 2 pF capacitor on vctrl), so the table reads one band per process, the one that meets 700 MHz nearest the preset.

## Unit current, taps and trim at the corners

Bench pump on the circuits of commit 25f92fd, schematic (`make pump CORNER=typical`, `slow`, `fast` and `make pump CORNER=fast AT="temp=125"`). The unit current does not depend on the hold amplifier, so the Iu figures above, from commit 1fd310b, hold for it.

| Run | pump_unit_ua | tap_low_v | tap_high_v | tap_step_v | tap_margin_mv | tap_settle_mv | trim_step_error_pct | preset_v |
|---|---|---|---|---|---|---|---|---|
| typical | 2.850 | 0.6448 | 0.8448 | 0.2000 | 194.8 | 0.177 | 0.808 | 0.74512 |
| slow | 3.155 | 0.5763 | 0.8398 | 0.2635 | 120.2 | 0.454 | 0.862 | 0.70838 |
| fast | 2.635 | 0.7051 | 0.8601 | 0.1550 | 255.1 | 0.064 | 0.792 | 0.78285 |
| ss, 1.71 V, −40 °C | 2.003 | 0.6289 | 0.7838 | 0.1549 | 176.2 | 0.211 | 0.848 | 0.70661 |
| ff, 1.89 V, 125 °C | 4.310 | 0.6477 | 0.9202 | 0.2725 | 197.7 | 0.172 | 4.211 | 0.78454 |

The previous pump held the preset at 0.74625, 0.70914, 0.78402, 0.70813, 0.70781 and 0.70728 V at typical, slow, fast and ss, tt and ff at 1.71 V, −40 °C (bench pump on commit f8f6409), so the preset moves by 0.76 to 1.52 mV. The trim steps miss 2% at ff, 1.89 V, 125 °C, which is neither a corner nor a crossing of the sign-off, at vctrl = 0.45 V only (doc/failures.md, "Pump trim steps at the window's slow end, hot").

`make crossings BENCHES=pump` on the same circuits (run folders build/crossing/NAME/pump, schematic) gives these figures at the eleven crossings, all at 1.71 V. The previous pump's preset was not run at these crossings, so no shift is given for them.

| ss-cold | 2.003 | 0.1549 | 176.2 | 0.211 | 0.848 | 0.0000 | 0.70661 | 152 |
| tt-cold | 1.734 | 0.1351 | 185.7 | 0.184 | 0.829 | 0.0000 | 0.70695 | 130 |
| sf-cold | 1.912 | 0.1489 | 180.1 | 0.195 | 0.823 | 0.0000 | 0.70564 | 156 |
| fs-cold | 1.678 | 0.1306 | 187.0 | 0.190 | 0.834 | 0.0000 | 0.70801 | 143 |
| ss-cold-rclow | 3.016 | 0.1745 | 167.4 | 0.082 | 0.881 | 0.0000 | 0.70484 | 131 |
| ss-hot | 4.778 | 0.2975 | 105.7 | 0.197 | 0.971 | 0.0000 | 0.70574 | 100 |
| tt-hot | 4.280 | 0.2682 | 119.7 | 0.190 | 0.873 | 0.0000 | 0.70651 | 109 |
| sf-hot | 4.180 | 0.2627 | 123.3 | 0.163 | 0.824 | 0.0000 | 0.70487 | 90 |
| fs-hot | 4.734 | 0.2875 | 111.0 | 0.363 | 0.941 | 0.0000 | 0.70532 | 85 |
| ff-hot | 4.026 | 0.2531 | 126.9 | 0.194 | 0.800 | 0.0000 | 0.70700 | 81 |
| ff-hot-rchigh | 2.696 | 0.2277 | 137.3 | 0.433 | 0.733 | 0.0000 | 0.70937 | 80 |

The design values are It = Iu (one cell of the same bias) and Rt = 72 kΩ (eight units of the filter's 9 kΩ resistor), which give GAIN_AIM = 726. At typical the measured step gives dV/(Iu·R) = 0.2000/(2.850 µA · 9 kΩ) = 7.80 instead of 8, which gives GAIN_AIM = 707, because the hold amplifier's finite transconductance and the cells' drain voltages add to It·Rt.

## Attempts

Each line is a design that was simulated and rejected, with the run that showed it (schematic, typical unless named).

- Unit from Rg in res_high_po alone, the 4:1 device as four copies of w = 0.42 µm: Iu ratio 1.53, 1.45 and 1.37 at ss, tt and ff (operating points of a prototype deck of the loop alone, not kept), too low at tt and ff.
- Rg of res_high_po with xhigh_po, the 4:1 device as four copies of w = 0.42 µm: Iu ratio 1.61, 1.53 and 1.45 at ss, tt and ff, falling from ss to ff against the gain's rising ratio. One device of eight times the width, with Rg = 70 µm of res_high_po and 2.5 µm of xhigh_po, gives the table above.
- A blend with the previous supply-over-resistor unit was not needed, since it would lower the ratio that the constant-gm loop already brings near the gain's.
- Tap resistor Rs of three filter units (Rt = 54 kΩ): tap step 0.141 V at typical, below the 0.1·vdd aimed at, so Rs is four units.
- Hold amplifier at four times the branch current: vctrl averaged 0.65 mV (preset to tap_low) and 1.40 mV (tap_low to tap_high) from its final value over reference cycles 16 to 272 at typical.
- Eight times the branch and inputs of w = 16 µm: 0.25 and 0.59 mV at typical, 0.62 and 1.44 mV at slow.
- Sixteen times the branch: 0.12 and 0.32 mV at typical, but vctrl undershot by 61 mV on the 100 mV step and rang near 80 MHz for 100 ns, also with the mirrors at L = 0.5.
- Sixteen times with a 10 pF capacitor switched onto vctrl by a 4/8 µm transmission gate: no undershoot, 0.31 and 0.83 mV at slow.
- Thirty-two times with that capacitor and a 40 µA tail (commit 1fd310b): 0.20 mV at typical and 0.49 mV at slow, but at ss, 1.71 V, −40 °C with R and C low vctrl oscillated at 145 MHz, 181 mV peak to peak, while tap_high was held, and overshot 82 to 97 mV on the 0.2 to 0.26 V tap_low to tap_high step.
- A 16/32 µm switch with 10 pF: no oscillation, but 33 to 56 mV of overshoot. With 20 pF: at most 7 mV, but 0.501 mV at slow. Forty times the branch with 20 pF: 0.44 mV at slow, but 35 mV of overshoot with R and C low at the cold crossing.
- The design is thirty-two times the branch, a 50 µA tail and 20 pF behind the 16/32 µm switch: 0.46 mV at slow and at most 15 mV of overshoot in the deck copies of typical, slow and the cold crossing with R and C low.
