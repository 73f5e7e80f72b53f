# Row ripple_run after the pump's rework

Bench ripple reads the clock path with the idle pump (trim 4, up and dn low, enabled) and the loop filter on vctrl, and 20 mV of ripple at 10 MHz on vdd. The rows ripple_run and ripple_run_cold_crossing allow 80 ps of tie_pp_ps. The ring's loads are referenced to vdd, so the share of the ripple that vctrl does not follow (the unfollowed share, |1 − vctrl/vdd| at 10 MHz) adds to the ring's own pushing. At band 7 a point of that share is about 17 to 19 MHz/V of pushing at the cold crossing.

## Where vctrl lost the ripple

The unfollowed share comes from an AC run of bench ripple's own deck at the lock point that the bench found (the clock path, the idle pump and the filter, with vctrl held at its DC value through a 1 GH inductor and 1 V of AC on vdd at 10 MHz, schematic). A zero-volt source in each vctrl terminal of the pump reads the current that each device draws from vctrl per volt of vdd. The scratch deck is not kept. On the pump of commit a826d42 it gives 4.94% at slow and 4.24% at ss, 1.71 V, −40 °C, and a sine fitted to vctrl − vdd in that commit's clean-clone ripple and quiet runs gives 4.92% and 4.22%. The pump before its rework (commit 46da163, same deck otherwise) gives 2.19% and 2.10%.

Every device in the table draws its current mostly in quadrature with vdd, as a capacitance to vss does. The filter's C2 and the C1 branch must carry the sum. The figures are for ss, 1.71 V, −40 °C, in µA per volt of vdd. Devices that draw less than 0.15 µA/V in every column are left out.

| Device on vctrl | Before the rework | Commit a826d42 | Fixed |
|---|---|---|---|
| XMh_fast_in, the fast clamp's vctrl gate (w = 32, L = 0.5) | | 2.05 | 0.56 |
| XMs_snk1 to 32, the hold amplifier's sinks (drains on vctrl) | 0.40 | 1.59 | 0.29 (through XMs_snk_switch) |
| XMh2, the slow high clamp's vctrl gate | 0.98 | 1.00 | 0.24 |
| XMs_cap_n, the hold capacitor's NMOS switch (w = 16) | | 0.77 | 0.58 |
| XMh_out, the slow high clamp's output | 0.75 | 0.74 | 0.54 |
| XMen_up, the up branch's enable switch | 0.41 | 0.39 | 0.40 |
| XRs1 to 4, the tap resistor string | | 0.12 | 0.17 |
| Unfollowed share | 2.10% | 4.24% | 2.27% |

XMh_fast_in sits in weak inversion while vctrl is inside the window, so its gate reaches vss through the channel's depletion and through its source, which followed the clamp tap, and the tap's 1 pF returned to vss. XMh2 conducts part of its tail's current with its source near vss, because the 50 kΩ degeneration leaves the vctrl side's tail in triode while vctrl is far below the tap.

## Attempts

Each attempt keeps the changes of the one before. The figures are from `make ripple CORNER=slow`, which runs slow and the row at ss, 1.71 V, −40 °C (schematic), and the unfollowed share is the fit to the bench's own runs.

| Attempt | Change | slow tie_pp_ps | slow pushing (MHz/V) | slow unfollowed | cold tie_pp_ps | cold pushing (MHz/V) | cold unfollowed |
|---|---|---|---|---|---|---|---|
| Before | Circuits of commit a826d42 (clean-clone CI) | 80.64 | 81.33 | 4.92% | 103.68 | 106.01 | 4.22% |
| 1 | Clamp tap's 1 pF on vdd, fast clamp pair at w = 16, L = 0.25, hold sinks behind one switch, hold capacitor's NMOS switch in two fingers on one drain | 58.57 | 56.76 | 2.78% | 80.00 (missed) | 79.99 | 2.68% |
| 2 | Slow high clamp pair at w = 2, L = 0.5, and XMh_out with vctrl on its inner drain strips | 55.28 | 52.62 | 2.43% | 71.38 | 71.43 | 2.23% |

Attempt 2 is the design. Its other runs, all schematic:

| Run | Figures |
|---|---|
| `make ripple CORNER=typical` | tie_pp_ps 55.21 (77.69 before), pushing 56.13 MHz/V, and 71.57 at tt, 1.71 V, −40 °C |
| `make ripple CORNER=fast` | tie_pp_ps 53.88 (71.29 before), pushing 56.32 MHz/V, and 67.99 at ff, 1.71 V, −40 °C |
| `make pump CORNER=slow` | trim steps 0.889%, tap margin 118.31 mV, tap settling 0.447 mV, unit start 0.011%, preset 0.71128 V (0.70838 V before), and at ss, 1.71 V, −40 °C 0.859%, 174.46 mV, 0.187 mV, 0.026%, 0.70798 V |
| `make pump CORNER=fast` | 0.799%, 255.99 mV, 0.052 mV, 0.004% |
| `make crossings CROSSINGS=ss-cold-rclow BENCHES=pump` | 0.889%, 165.83 mV, 0.068 mV, 0.004%, where the hold loop once oscillated |
| `make model CORNER=slow` | supply_jitter_pp_ps 45.16 (71.09 before), ring pushing with the pump and filter 49.72 MHz/V (78.28 before), bandwidth 1.383 to 1.476 MHz and phase margin at least 60.37° as before |
| `make model CORNER=typical` | supply_jitter_pp_ps 48.90 (71.12 before), ring pushing 53.81 MHz/V (78.27 before), jitter 11.38 ps as before, bandwidth 1.261 to 1.414 MHz and phase margin at least 61.73° |
| `make refstop CORNER=fast` | ring_lowest_mhz 321.13, ring_mhz 351.22, clamp_beyond_mv 25.1 (322.27, 350.89 and 25.36 before) |

The preset and the taps sit up to 3 mV higher at slow, because the sinks' switch lowers their drain voltage against the amplifier's mirror. An operating point of the held pump at slow with only the switch added gives the same shift (0.70846 to 0.71124 V). At typical the taps sit 1.6 and 2.1 mV higher (bench model's pump runs), a step 0.47 mV larger, and moves the gain count of channel 13 from 80 to 82, across the edge between two trims, so the controller now picks trim 4 instead of 5 there and the loop model gives 1.261 MHz and 62.71° instead of 1.559 MHz and 60.62°, inside the rows' 1.0 to 2.0 MHz. A DC sweep of the enabled pump at fast, trim 7, with vctrl held by a source (a scratch deck, not kept) gives the same clamp onset as before within about 2 mV: 0.13 µA against 0.04 µA at 1.155 V, 15.3 µA against 10.4 µA at 1.160 V, and within 7% from 1.165 V up, with the tap at 1.1657 V.
