# Clamp after a stopped reference

Bench refstop starts band 1 in lock at fast (ff, 1.89 V, −40 °C) with trim 7 and vctrl at the pump's preset (0.786 V), and stops the reference after its edge at 220 ns. The feedback edge at 260 ns then sets dn, which nothing resets, so the pump sources its full current into vctrl for the rest of the 1.06 µs run and the high clamp must hold vctrl. The window's slow end is 1.140 V and the clamp tap (74/120 of vdd) is 1.1655 V. Three rows read the run at fast:

| Row | Figure | Limit |
|---|---|---|
| reference_stop_slowest | ring_lowest_mhz, from the longest ring period after the stop | at least 280 MHz |
| reference_stop_ring | ring_mhz, over the last 50 ns | at least 280 MHz |
| reference_stop_clamp | clamp_beyond_mv, vctrl beyond the window's slow end at the end | at most 35.5 mV |

Runs of the ring alone (the bench's own ring_period deck with vctrl held at each level, band 1, fast, schematic) give the ring frequency that vctrl sets:

| vctrl (V) | 1.17 | 1.19 | 1.20 | 1.21 | 1.22 | 1.23 |
|---|---|---|---|---|---|---|
| Ring (MHz) | 344.9 | 320.1 | 307.8 | 295.7 | 283.7 | 271.8 |

So reference_stop_slowest needs vctrl below about 1.223 V, 57 mV beyond the tap, over every ring period after the stop.

## Why the clamp of attempt 1 is late

The figures here come from attempt 1's run of `make refstop CORNER=fast` (schematic) and from a copy of its deck with a 0.45 pF capacitor in place of the ring, whose vctrl stayed within about 1 mV of the bench's.

The filter holds 9 kΩ and 78 pF in series and 2 pF beside them. When dn is held, the 86 µA of trim 7 first charges the 2 pF, so vctrl heads for the zero node plus 86 µA × 9 kΩ, about 1.56 V, with the 18 ns time constant of 9 kΩ and 2 pF. vctrl passes the tap 14 ns after the stop, still rising at about 16 V/µs, which means that about 40 µA is still charging the 2 pF. To keep vctrl below 1.22 V, a clamp must therefore take about 40 µA within 3 ns or so of vctrl passing the tap.

The high clamp cannot act that quickly. While vctrl is below the tap, its gate node h_gate rests at 1.85 V. The 50 kΩ degeneration lets the pair feed h_gate only the differential voltage over 50 kΩ, and never more than its 10 µA tail, so h_gate falls at most about 9 V/µs on its 1.4 pF. h_gate must fall about 1.05 V (to 0.8 V) before h_drive turns on and h_n rises, which took 140 ns (275 to 415 ns). Meanwhile the pump carried vctrl to 1.5415 V, 385 mV past the window, and the ring slowed to a 31.34 ns period (31.91 MHz). The clamp then pulled vctrl down to 1.101 V and settled it at 1.1675 V with the ring at 348.25 MHz.

The slow loop's 1.4 pF pole and its degeneration were chosen to keep it stable against the filter's 9 MHz pole (9 kΩ with 2 pF), because the undegenerated clamp oscillated against that pole (doc/failures.md, "Clamp oscillation" and "Clamp strength"). A linear loop that takes 40 µA within a few nanoseconds would have to cross over far above that pole. For this reason attempts 2 and 3 leave the slow loop as it is and add a separate fast path, which is off inside the window and off once the slow loop holds vctrl.

A tap nearer the window's end does not help here. In a DC run of the pump at fast with vctrl held by a source (attempt 1, schematic), the slow clamp sinks 41 nA at 10.7 mV below its tap and 10 µA at 5.7 mV below it. A tap of 73/120 of vdd would sit only 9.75 mV beyond the window's slow end at 1.89 V, so the slow clamp would pull vctrl inside the window. The ratios were therefore left as they are.

## Attempts

Each attempt below was run with `make refstop CORNER=fast` (fast, schematic of every block) and with `make refstop CORNER=slow AT="temp=-40"` (ss, 1.71 V, −40 °C, R and C high, schematic). At 1.71 V the tap is 1.0545 V, 94.5 mV beyond the window's slow end of 0.960 V. CPU is the bench's cpu_s, or, where the bench stopped, the sum of its two ngspice runs.

| Attempt | Change | ring_lowest_mhz | ring_mhz | clamp_beyond_mv | Peak vctrl (V) | CPU (s) |
|---|---|---|---|---|---|---|
| 1 | The clamp as designed (circuits of commit f8f6409) | 31.91 (missed) | 348.25 | 27.47 | 1.5415 | 213 |
| 2 | A fast path beside the high clamp, and 1 pF on the tap | 291.29 | 310.23 | 58.14 (missed) | 1.2139 | 156 |
| 3 | As 2, with a copy of the fast current pulling the slow loop's h_gate down | 302.48 | 347.76 | 27.86 | 1.2130 | 243 |

At ss, 1.71 V, −40 °C after the stop:

| Attempt | Ring in lock (MHz) | Longest period after the stop | Ring at the end | vctrl at the end (V) | CPU (s) |
|---|---|---|---|---|---|
| 1 | | stalled | stalled | 1.056 | 52 |
| 2 | 323.1 | 37.88 ns (26.4 MHz) | 37.9 ns period (26.4 MHz) | 1.0979 | 59 |
| 3 | 323.1 | 33.35 ns (30.0 MHz) | 22.3 ns period (44.9 MHz) | 1.0568 | 100 |

The figures of attempt 1 at ss, 1.71 V, −40 °C are those of the ss-cold run in doc/crossings.md (benches/crossing.sh, R and C high, schematic). At ss, 1.71 V, −40 °C the bench stops without figures in attempts 2 and 3 as well, because fewer than three ring edges fall in the last 50 ns. The ring no longer stops there, and the periods above were read from the run's own refstop.dat. No row judges that corner, and the ring there stays slow because the tap itself sits 94.5 mV beyond the window (doc/failures.md, "Clamp at low supply, open").

### Attempt 2

A second differential pair (32/0.5 µm, twenty nbias0 cells of tail, about 100 µA at typical) compares vctrl with ref_high. A PMOS mirror copies its vctrl-side current to h_fast_gate, where eleven nbias0 cells sink a fixed 11/20 of the tail. Only the excess flows into a 0.5/0.15 µm diode, which a stacked pair of 4/0.15 µm devices on vctrl mirrors about eight times. The pair's tap-side drain has its own PMOS diode, because with that drain at vdd the drain-induced threshold shift moved the fast path's threshold from about 15 to 25 mV beyond the tap at 0.5 µm length (and beyond 74 mV at 0.15 µm). A 1 pF MIM capacitor holds ref_high, which the pairs' gate capacitance otherwise lifted by about 12 mV as vctrl arrived. In a DC run at fast with the fast path's output on its own source (schematic), the fast path sinks under 10 pA up to 4 mV beyond the tap and 0.5 µA at 14 mV, and gives about 2.2 mS beyond that, up to 117 µA at 74 mV.

The fast path caught vctrl at 1.2139 V and held it between 1.200 and 1.214 V. There the slow pair feeds h_gate under 1 µA, so the slow loop began to take over only at about 870 ns. vctrl ended at 1.1981 V, still falling, 58.14 mV beyond the window's slow end, which misses reference_stop_clamp. Attempt 2 was not kept.

### Attempt 3

A 1/0.15 µm device, twice the fast path's diode, pulls h_gate down by a copy of the fast current, so the slow loop takes over about 80 ns after the stop and the fast path then turns off. vctrl is held at 1.203 V until then, dips to 1.139 V and settles near the tap. The copy is off whenever the fast path is, so the slow loop's gain and pole are unchanged at the clamp and inside the window. The ring's longest period after the stop is 3.306 ns, and vctrl ends 27.86 mV beyond the window's slow end, against 27.47 mV in attempt 1. The upper output device has two fingers on one drain, which halves its drain's junction leakage. A first run of attempt 3 with a one-finger device gave 304.88 MHz, 347.76 MHz and 27.86 mV (166 CPU s). Attempt 3 is the circuit kept in circuits/chargepump.spice.

The fast path adds about 90 µA of supply current at typical (DC operating point of the pump with vctrl at mid-window, schematic), about 0.16 mW.

## Inside the window

Bench pump (`signoff sim signoff/lanepll.toml pump --corner C`, schematic) was run on attempt 3 and on attempt 1 at typical, slow and fast, and each of those runs also covers its corner's process at 1.71 V and −40 °C (ss and ff there). Its static run holds vctrl at five levels across the window and records the up and down currents of every trim code, the leakage with both switches off, the preset and the clamp levels against 1 µA.

| Run | Trim step error (%), attempts 1 and 3 | Largest change of a pump current | Leakage change at the five levels (pA) | CPU (s), attempts 1 and 3 |
|---|---|---|---|---|
| typical | 0.6578, 0.6578 | 3.9e-7 | −0.6, −0.8, −1.0, −1.2, −1.8 | 50, 55 |
| tt, 1.71 V, −40 °C | 0.6856, 0.6856 | not compared | not compared | 47, 64 |
| slow (ss, 1.71 V, 125 °C) | 0.6912, 0.6914 | 3.9e-6 | −38, −42, −45, −50, −79 | 31, 55 |
| ss, 1.71 V, −40 °C | 0.6993, 0.6993 | 3.5e-7 | −0.5, −0.6, −0.7, −0.8, −1.0 | 50, 80 |
| fast (ff, 1.89 V, −40 °C) | 0.6404, 0.6404 | 3.2e-7 | −0.5, −0.6, −0.8, −1.0, −1.2 | 41, 81 |
| ff, 1.71 V, −40 °C | 0.6686, 0.6686 | 2.3e-7 | −0.5, −0.6, −0.7, −0.8, −1.0 | 41, 62 |

The preset moved by under 0.2 µV and the clamp levels by under 6 µV. The leakage change is the junction and off-state leakage of the fast path's output device, largest at 125 °C, where the pump's own leakage across the window is 11 nA to 0.19 nA (now 0.11 nA at the slow end). The loop's rows were not rerun.
