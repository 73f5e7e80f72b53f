# Row ripple_run at the cold crossing

Bench ripple at ss, 1.71 V, −40 °C with high R and C (`make ripple CORNER=slow AT="vdd=1.71 temp=-40"`), schematic. The figure is tie_pp_ps, the peak-to-peak time interval error of i_p − i_n for 20 mV of ripple at 10 MHz, and the row allows 80 ps. Each attempt keeps the changes of the one before.

| Attempt | Change | tie_pp_ps | Ring alone (ps) | Ring pushing (MHz/V) |
|---|---|---|---|---|
| Before | Circuits of commit 46776a9 | 91.7 | 93.7 | 90.4 |
| 1 | Ring phase loads 105 fF instead of 133 fF, and the pump's input low-pass returned to vdd | 89.1 | 70.8 | 75.1 |
| 2 | Bodies of the filter resistor and of the pump's input resistor on vdd | 85.5 | 67.0 | 71.0 |
| 3 | Clock buffer stages ahead of the spine driver on a filtered native-follower supply (doc/attempts/clkbuf_ripple.md) | 72.6 | 67.3 | |

The ring alone is the error of the ring's own crossings read against the run without ripple. With vctrl held to follow vdd exactly, in a diagnostic copy of the deck of the first row, the ring still pushed by 43 MHz/V.
