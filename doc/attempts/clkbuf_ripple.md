# Clock buffer variants for supply ripple

Each variant of circuits/clkbuf.spice was run at ss, 1.71 V, −40 °C (schematic). "Alone" is a deck of the I pair of buffers driven by the divider outputs of a quiet clock-path run, each output with its 200 fF spine and prescaler load, 20 mV at 10 MHz on the buffers' supply against the same deck without ripple, and gives the 10 MHz amplitude of the error of i_p − i_n after the offset and slope are removed (the peak-to-peak figure is about twice it). Duty is that of i_p at vdd/2 in the quiet run. "Full" is bench ripple's own ripple and quiet decks with only the buffer swapped, read as the bench reads them (tie_pp_ps). A variant changes the one before it unless it names another. The full decks hold the ring and pump of the first attempt of doc/attempts/ripple_run_cold_crossing.md, except the last two full figures, which hold those of its second attempt. The last row is the committed buffer.

| Variant | Change | Alone (ps) | Duty | Full tie_pp_ps |
|---|---|---|---|---|
| Original | buffer of commit 46776a9 | 13.2 (26.4 pp) | 48.9% | 89.1 (92.4 at half step) |
| v1 | lvt nfets in the coupled inverters | 10.5 |  |  |
| v2 | the original with no latch | 12.9 |  |  |
| v3 | lvt pfet 6/0.35 and nfet 3 in the coupled inverters | 7.1 |  |  |
| v4 | as v3, pfet 12/0.35, nfet 4 | 5.9 |  |  |
| r1 | bias, both pairs' loads, coupled inverters and latch on a native follower (20/0.5) behind 183 kΩ and 1.8 pF | 3.4 |  | 77.2 |
| r2 | r1 with an lvt sharpening inverter and the predriver on the filtered supply too, only the spine driver on vdd | 2.8 |  |  |
| r3 | r2 with a native cascode (100/0.5) above a 30/0.55 follower | 1.9 | 54.6% |  |
| r4 | r3 with an lvt predriver pfet 32/0.35 | 1.1 | 47.7% | 78.3 (78.6 at half step) |
| r5 | predriver pfet 26 | 1.2 | 48.7% |  |
| r6 | filter 370 kΩ and 0.8 pF, rail decoupling 1.8 pF | 1.4 | 48.2% |  |
| r7 | predriver pfet 20 | 1.6 | 49.4% |  |
| f1 | r7 with the tail bias resistor 50 µm long and wire estimates | 1.7 | 49.5% | 77.5 |
| f2 | hvt spine pfet 40 (f1 leaks 104 µA through it at ff, 125 °C) | 1.7 | 48.5% |  |
| Original, again | buffer of commit 46776a9 |  |  | 85.8 |
| f3 | hvt spine pfet 48 | 1.8 | 49.1% | 72.5 |

At the other corners, f3 moves by 1.1 ps at typical, 0.5 ps at fast, 2.1 ps at ff, 1.71 V, 125 °C and 2.6 ps at slow, against 5.9, 4.0, 4.0 and 7.6 ps for the original. Those decks replay a band 0 divider run at vctrl 0.7656 V, so their output runs at 228 to 350 MHz rather than at the ripple bench's channel.
