# Design failures

Each entry gives what failed, its cause and the fix. Figures are from schematic runs at the corner named.

## Clock path

- **qdiv transconductor bias.** With the gates biased at 0.9 V the tails had no headroom, because the nfet threshold with body effect is 0.65 to 0.7 V. The transconductors and quads are now lvt, and vbias comes from a replica (0.96 V at typical, 1.10 V at slow, 0.85 V at fast at the time; 0.81, 0.86 and 0.77 V since the replica was widened, see "Divider sensitivity at hot, low-R corners").
- **qdiv did not divide.** Small quads (lvt 6/0.15) and a 969 Ω quad-source resistor gave a loop gain below 1. The quads are now 24/0.3 and the resistor was raised to 2.6 kΩ (5.2 kΩ since "Divider sensitivity at hot, low-R corners").
- **qdiv I/Q spread with mismatch.** Small quads and short loads gave 1.2° rms of I/Q error over mismatch. Wider quads and two long load resistors in parallel bring it to about 0.4° rms.
- **divbias start-up.** The bias took over 200 ns to start, because 2.4 pF sat on the PMOS gate node behind a weak start-up device. Smaller mirrors and a start-up device to vss bring it to about 25 ns.
- **divbias code switches.** NMOS switches at sources of 0.8 to 1.0 V starved the mirror branches. The switches are lvt and en gates the PMOS gate node instead.
- **qdiv at the slow corner.** The constant-gm current rises at slow and the replica pushed vbias to 1.30 V, so the transconductors entered triode and the divider stopped. A smaller replica resistor holds vbias at 1.10 V.
- **Symmetric start.** A perfectly symmetric divider never leaves its balanced state in simulation. In the clock path at the slow corner it had often not started 40 ns after the ring, so the tuning bench read 17 of 56 points as undivided. A 400 fF MIM and a 100 kΩ res_high_po now turn an lvt device on oip on for a few tens of nanoseconds as nbias rises, with a matching dummy on oin, and the divider starts at every point tried.
- **Divider sensitivity at hot, low-R corners.** At fs, 1.71 V, 125 °C with R and C low, the divider path needed 1.18 to 1.40 V pk-pk differential at its inputs to divide with a 500 to 900 MHz ring (schematic, standalone sensitivity decks), while the ring gives only 1.13 to 1.28 V at the window's slow end there, so the divider stopped in the clock-path sweep. The bias current rises by 65% at that corner and the loads drop 0.56 V. The replica, at the transconductors' own current density, put vbias at 1.15 V, so the transconductors and the tails ran in triode (transconductor Vds 0.22 V against a Vdsat of 0.27 V). The replica is now 4 µm wide, a quarter of the transconductors' density, which lowers vbias by 0.15 to 0.22 V, and the quad-source and split-tail resistors are 5.2 kΩ and 257 Ω instead of 2.6 kΩ and 508 Ω. The path now divides from 0.74 V at every corner tried on the schematic and from 0.83 V with the extracted divider, and the divider and its bias draw 1.70 mA at typical against 2.35 mA (doc/attempts/divider_sensitivity.md). A longer replica resistor, which its old comment called for at hot corners, stopped the path even at full drive. The tails now work close to triode (82 mV across them at typical), so the tail current follows vbias more than nbias, and the bias code of divbias moves the divider's current less than before; that code's range has not been measured since.
- **Divider drive in bench qdiv.** Bench qdiv drove the divider with about 1.74 V pk-pk differential at its inputs, while the ring gives 1.34 to 1.75 V at the lock points of the channels that the bench reads, so rows iq_error and iq_sequence were measured at a drive the loop never gives, just above the divider's accuracy cliff. The bench now runs the ring with the divider on its phases, and drives the divider with the ring's swing, common mode and third harmonic at the picked band's lock point. On the divider before its mend the worst error moved from 1.94° to 1.91° at slow and from 1.55° to 1.58° at typical (`make qdiv`, extracted divider).
- **Monitor path without a drive.** Bench qdiv's stimulus now takes its drive (common mode, fundamental and third harmonic) as .param from a ring run, and bench monitor_path includes the same stimulus without setting them, so every monitor_path run stopped at ngspice's undefined parameter in the clean-clone .ci/run of commit fb341ab. Bench monitor_path now runs the ring with the divider on its phases as bench qdiv does and drives the divider at the ring's own swing, and `make monitor_path` then reads within 0.221°, 0.199° and 0.275° at typical, slow and fast (extracted divider, 400 MHz).
- **Divider that starts and then fades.** Just below its sensitivity (slow, 500 MHz, 0.76 to 0.81 V at the inputs, divider before its mend) the divider starts and then decays over 24 ns, for example from 0.39 to 0.31 V of differential swing, so a check for output edges alone reads it as dividing. Bench sensitivity compares the divider's swing in two late windows.
- **Unused ring phases loaded less, open.** The loads of the ring phases p1, n1, p3 and n3 in circuits/lanepll.spice (and in the ring runs of benches/ring.sh) are an 8 µm MIM square into one 4 µm gate, sized as the divider's inputs were before its coupling capacitors grew to 10 µm (210 fF), while each divider input now carries two 8 µm transconductor gates. Those phases therefore carry less load than p0, n0, p2 and n2, and the ring's phase spacing departs from 45° by a small skew that the divider takes as input skew, which row iq_error covers with ±5°. Not changed yet, because the heavier load slows the ring and row top_band_reach_cold_crossing has 6% of margin.
- **clkbuf at a high input common mode.** The self-biased complementary amplifier gave no output at a 1.5 V input common mode, because its PMOS half turned off and the bias collapsed. The inputs are now AC-coupled through cap_mim_m3_1 onto an inverter trip-point bias through res_high_po.
- **clkbuf high-pass corner.** The input resistors were sized for 2 kΩ per square, but res_high_po is about 325 Ω per square at that width, which put the corner near 85 MHz. A 60 µm resistor (61 kΩ) moves it near 25 MHz.
- **clkbuf duty cycle.** The fall delay was 70 ps longer than the rise delay, giving 52 to 54% duty. A wider first-inverter NMOS gives 49.1 to 50.8% at 400 MHz.
- **clkbuf mismatch at the spine.** The AC-coupled self-biased amplifier with minimum-length inverters took about 400 ps from input to spine, and device mismatch moved that delay by up to 25 ps, so the differential I/Q crossings spread from −2.9° to +4.7° over ten seeds (typical, 400 MHz, divider path with mismatch in every device). Two DC-coupled resistor-loaded pairs with long tails from one shared bias now drive a pair of self-biased inverters held complementary by a weak latch, which brings the spine within 1.64° over ten seeds at every corner at 300 and 400 MHz, rising and falling crossings both counted.
- **Prescaler load.** The dummies on i_n, q_p and q_n carried 3 µm of gate against the prescaler's 14 µm, so at slow the crossing of i_p came 2 ps later than that of a dummy-loaded output driven by an identical buffer. clockload now copies the prescaler's twelve clocked devices and its clock wire, and the two crossings differ by 0.3 to 0.5 ps at slow.
- **Start-kick symmetry.** The divider's start device and its dummy put 2 µm of lvt drain on oip and oin and nothing on oqp and oqn. Two more dummies now load the Q outputs the same way.
- **Output order.** The divider's output order follows the ring's, so with the ring's order reversed Q led I by 90°. A flip-flop clocked by i_p samples q_p (with three load flip-flops so that every spine output carries one clock pin and one data pin), and transmission gates after the divider swap the Q pair, with always-on and held-off gates of the same size in the I pair so that both positions load the divider alike.
- **Extracted divider lock range.** The first layout ran the gate buses at 0.8 µm pitch, so each gate net carried 27 fF of wiring (5.6 fF to its partner and 6.4 fF to nbias). At fast and 125 °C with band 1 at the window's slow end, the divider then ran on its own at 486 MHz instead of locking to half of the ring's 416 MHz, and bench temperature counted three channels at fast as missed (sign-off run of commit 7c7efcf). The same deck with the gate nets' wiring removed divided to 218 MHz, so the injection through the coupling capacitors had become too weak. The gate buses are now at 1.2 µm pitch, with the capacitors and resistors below them 2 µm lower, which brings each gate net to 24.5 fF (3.8 fF to its partner). The deck then divides to 209.7 MHz from 419.4 MHz.
- **Q pair inversion.** With the extracted divider, mismatch sample 2 gave 2.45 to 2.59° of I/Q error at typical and slow (sign-off run of commit 7c7efcf, bench qdiv), all in the reversed ring order with the swap set. The divider's differential outputs ran at 50.39% (I) and 50.56% (Q) duty there, and inverting the Q pair turned Q's falling edges into its rising ones, so the 1% duty difference split the rising and falling crossings to 92.5° and 89.9°. The swap now exchanges the I and Q pairs, which keeps every edge's sense, and the same sample reads 89.40° rising and 88.47° falling (typical, 800 MHz ring, one run of that sample's deck).
- **Divider output duty over mismatch, open.** With the extracted divider and the pair exchange, bench qdiv gave 2.33° and 2.76° of I/Q error at slow with an 800 MHz ring (samples 7 and 8 of ten, runs of `make qdiv` at commit 7eaff2c), against 2.5°. In sample 8 the divider's own differential outputs ran at 49.31% (I) and 50.66% (Q) duty, so the rising crossings read 88.3° and the falling ones 93.2° before the buffers, and 88.5° and 92.7° at the spine. A DC offset between each output pair sets that duty, and the DC-coupled first stage of the buffers passes it on. The extracted divider swings only ±0.28 V differentially there, against ±0.40 V for the schematic with its wire estimates, because each output carries 43 to 47 fF of wiring, so the same offset moves the crossings further. Runs of the schematic divider without mismatch at slow put the sensitivity at 0.27° of split for 1% between the two loads of a pair and 0.02° for 1 mV on one quad device, while 2% more tail or transconductor width and 5 mV on one transconductor's gate split the crossings by no more than 0.01° (one run each). Not fixed yet.
- **Divider lock at the window's slow end.** At fast and 125 °C the extracted divider with 150 fF coupling capacitors lost lock below a ring at about 339 MHz (band 0 at 1.14 V, the window's slow end), so that point was read as undivided in one run and divided in another, and bench temperature missed two channels at fast (run of `make temperature CORNER=fast` at commit 7eaff2c). The same deck with 12 µm coupling capacitors (about 290 fF) divided down to 305 MHz. The coupling capacitors are now 10 µm (210 fF), which adds about 3 fF of wiring to each ring phase, and the deck divides down to 321 MHz and fails at 304 MHz, so the window's slow end keeps about 5% of margin. In the CI run of that commit (21a0636) bench temperature then met at fast but missed four channels at slow: at −40 °C band 7 at the window's slow end (0.96 V) runs the ring at 143 MHz, and that point was read as undivided. The bench read each picked band at both window ends, where the ring spans 143 MHz to 1.8 GHz over the corners and temperatures. The divider's range at the window ends is not what row cold_band asks, which is whether the picked band still holds its channel inside the window at the other temperature, but the bench read only the two window ends there and mapped the channel onto the corner's curve, so an end without a divided output counted as a miss wherever the channel lay. Bench temperature now reads each picked band at the six window points at the other temperature, as bench tuning does at the corner's, and a channel counts as reached where a segment of divided points there holds it, the rule of row channel_reach. The undivided points stay in the output as cold_undivided_points and hot_undivided_points, and they gate nothing. Runs of `make temperature` with that bench (extracted divider; the commit after f1cf445) miss no channel: the least margin is 237 mV at typical, 31.7 mV at slow (channel 16 on band 7 at 0.482 V at −40 °C) and 142.6 mV at fast, and the undivided points read at the other temperatures are band 7 at 0.96 V at slow and −40 °C, and none at typical or fast. A divider that runs on its own faster than the channel at the window's slow end would hold the loop there; one that gives no output lets the pump drive the ring faster, out of that end. The point at slow and −40 °C held only one output period in its window (72.5 MHz against half the ring's 71.5 MHz over that period), so the bench could not call it divided. Two runs of that point alone for 500 ns, one held there from the start and one moved there from the preset, divide the ring's 142.2 MHz to 71.1 MHz over every 100 ns from 100 ns on, so there the reading was the window's, not the divider's. At fast and −40 °C, band 0 moved from the preset to 1.002 V and to 1.14 V, both read as undivided by that corner's own sweep, divides 395.7 MHz to 197.8 MHz and 267.9 MHz to 134.0 MHz over 250 to 450 ns. These four runs are single decks of the clock path with the extracted divider, made from the bench's own decks, and belong to no bench. Still open: the tuning windows hold three periods of each point's estimate, which is one output period or little more at the slowest points, and no bench reads the divider over more periods at every window end.
- **Extracted divider start.** The drawn divider carries 387 fF of wiring, against the 60 fF of the schematic's estimates, and at slow with an 800 MHz ring its buffered outputs began to toggle 46 ns into the run instead of about 42 ns (signoff run of signoff/qdiv.toml, extracted). Bench qdiv read the detector 52 ns in, so the window before that reading held fewer than three edges and the run gave no figure. The readings now come 10 ns later.
- **Buffer delay and supply ripple.** Bench ripple gave 89.1 ps at ss, 1.71 V and −40 °C, against 80 ps, because the buffers' delay fell as vdd rose and added to the ring's own error. With only the buffer pair on the ripple, fed the divider outputs of a quiet run, the delay moved by 13.2 ps for 20 mV at 10 MHz: 6.7 ps from the supply of the self-biased inverters and latch, which run with almost no overdrive there, 3.7 ps from the tail bias resistor, 2.3 ps from the inverter chain and 1.1 ps from the second pair's loads (schematic, one run each). Every stage but the spine driver now runs from vquiet, a native follower under a native cascode whose gates sit behind 370 kΩ and 0.8 pF, with lvt inverters, an lvt sharpening stage, and an hvt spine pfet whose gate swings to vquiet. The same buffer-pair decks then move by 1.8 ps at that crossing and by 1.1, 0.5 and 2.6 ps at typical, fast and slow, against 5.9, 4.0 and 7.6 ps before. Bench ripple now gives 72.6 ps at the crossing (ring alone 67.3 ps) and 54.5 ps at fast (56.9 ps before), and the bench's own decks with the earlier buffer and the same ring give 85.8 ps. Bench qdiv at typical reads at most 1.55° over its 20 samples against 1.80° for the earlier buffer on the same tree, so the stretch row still misses by one sample, and bench fbdiv at slow counts no wrong frame. Every buffer variant that was tried is listed with its figure in doc/attempts/clkbuf_ripple.md.

## Ring

- **Replica headroom.** The replica could not pull its output down to vctrl, leaving the tail bias near 1.4 to 1.55 V, because a 6 µm input pair and 1.5 µm tails per unit were in triode. The pair is now 12 µm and the tails are wider.
- **Band 7 at the fast end.** Band 7 at vctrl = 0.45 V saturated the replica (80 mV above vctrl at typical, 127 mV at slow). Tails of 8 µm per unit leave 36 mV of error at slow.
- **Amplifier tail.** A replica amplifier tail biased from vctrl starved at the top of the window, and at slow and −40 °C the input pair lost its headroom and the ring stopped. A fixed tail of about 70 µA switched by en and a 20/0.5 lvt input pair fix both.
- **Load switches.** With 4 µm of switch per unit, band 7 at slow reached only 814 MHz. The switches are now 5.6 µm per unit.
- **Start-up.** The ring started only from numerical imbalance, after about 28 ns at typical and with no guarantee. A small device in stage 1, timed by res_high_po and cap_mim_m3_1, steers tail current into n1 for about 20 ns after en rises.
- **Ring bench window.** A measurement window that opened before the ring started counted noise crossings and gave false frequencies at slow. Frequency is now measured after start-up only.
- **Supply pushing.** The tail sources ran at the edge of saturation, so their current followed the tail node and with it vdd (22 %/V at typical, 52 %/V at slow, against 8.5 and 5.4 %/V in the replica, whose tail sits higher), and the always-on load switches, gated at vss, changed their drop with vdd. The ring moved by 130 to 240 MHz/V of supply at 10 MHz, which gave 121 to 219 ps of supply jitter against 80 ps. lvt input pairs, tails twice as wide, no switch on the base loads and band switches twice as wide bring the pushing to 55 to 74 MHz/V with the pump and filter attached, of which about 35 to 42 MHz/V is the 3% of the ripple that vctrl does not follow through the filter. Curing the triode tails also raised the ring's gain at lock by about a quarter, so the pump's trim table moved down by one step.
- **Band range after the pushing fix.** The stronger tails made the ring 10 to 20% faster, and at fast band 0 ran at 829 MHz at the preset, so 600 MHz locked near the window's slow end at about 1300 MHz/V. The base segment is now 5 units and the band segments 1.2, 2.4 and 4.8 units, so band 0 at fast runs at 633 MHz at the preset while band 7 at slow still reaches 876 MHz at 0.50 V.
- **Ring start with the wider tails.** The tail bias node carries about 4 pF of gates, which the amplifier's 70 µA tail slewed for 45 ns before the ring started. The tail is now about 126 µA, and the ring starts near 29 ns at typical.
- **Replica amplifier at ff and 125 °C.** With a lvt 4/2 mirror at 140 µA, both amplifier inputs fell into triode at the window's fast end and the replica sat 234 mV below vctrl. An 8/1 lvt mirror keeps it within 18 mV.
- **Band inverters.** After the load switches doubled, a change from band 4 to band 3 took more than 6.5 periods of the fastest point to settle. The band-bit inverters are four times stronger.
- **Divider load.** The bands were sized with 150 fF on every phase, but the divider's AC-coupled inputs present only about 15 fF, so in the clock path the ring ran at 1.59 GHz on band 2 instead of 706 MHz. Every phase now carries 133 fF of MIM to vdd inside the ring, so the band plan holds with the real load.
- **Ring at the cold crossing.** At ss, 1.71 V and −40 °C (high R and C) bench tuning stopped at its probe with no steady ring at the window's slow end (0.96 V). The ring had not stopped. It started only about 45 ns after enable, ran at 74 MHz on band 0 and 143 MHz on band 7 there, and the probe's 8 and 12 ns windows held less than one period of it. After a band change at the slow end the replica amplifier, left with about 80 mV of headroom, took about 40 ns to settle. The probe's slow-end windows now hold four periods of a 70 MHz ring, and every plateau of a sweep settles for at least three of its own periods, which costs about 20 CPU seconds more a corner. The ring table of benches model, settle and loop had the same fault at the crossing (band 0 at 0.96 V read at 189 MHz during the start, then still drifting by 1% at 70 ns), so its probe now settles 90 ns before it reads band 0 at the slow end, and a plateau there settles for at least three periods of band 0. Every band then ran steadily at all seven window points, but band 7 gave only 773 MHz at 0.50 V against the 820 MHz of row top_band_reach (schematic, run `signoff sim signoff/lanepll.toml tuning --corner slow --at vdd=1.71 --at temp=-40` of commit 46776a9 with the longer probe). The lvt loads' threshold rises at cold, so the ring runs slower at every vctrl than at slow, where the loads sit near their zero-temperature-coefficient point. Each phase's own MIM load is now 105 fF instead of 133 fF, which makes the ring about 12% faster at every corner and crossing (schematic runs of bench tuning): band 7 at 0.50 V gives 868 MHz at the cold crossing, 940 MHz at slow (835 before), 1337 MHz at typical and 1954 MHz at fast. The gain at lock rose with it, and the model's bandwidth after trim moved from 1.48 to 1.59, 1.30 to 1.73 and 1.30 to 1.70 MHz at its extremes (bench model, typical, slow and fast), and the jitter at typical from 11.7 to 12.1 ps.
- **Supply ripple at the cold crossing.** Bench ripple gave 91.7 ps of time interval error at ss, 1.71 V and −40 °C against the 80 ps of row ripple_run (schematic, commit 46776a9). At that crossing every channel locks on band 7 where the ring's gain is about 1700 MHz/V, and a diagnostic copy of the deck with vctrl held to follow vdd exactly still gave 43 MHz/V of pushing, against 90 MHz/V with the filter, so about half came from the 3.2% of the ripple that vctrl did not follow. An AC run of the same deck found what held vctrl against ground: the pump's 200 kΩ input low-pass, whose 2 pF returned to vss (about 0.9 of the 3.2 points), the 25 fF wire estimate, the high clamp's output device, and the plate capacitance of the two res_high_po resistors on vctrl. The low-pass capacitor now returns to vdd, and with the faster ring of the entry above the run gave 89.1 ps (ring alone 70.8 ps). The two resistors' bodies now sit on vdd, which gave 85.5 ps (ring pushing 71 MHz/V). The rest came from the clock buffers, whose delay followed vdd (clock path, "Buffer delay and supply ripple"), and with the new buffer the run gives 72.6 ps. The three attempts and their runs are listed in doc/attempts/ripple_run_cold_crossing.md.

## Feedback divider

- **fbdiv run time.** The bench took 11.6 CPU-minutes at typical, 88% of it in fbcount's cells. Fewer cells (mc from gates, one reset flop, complex gates) took fbcount from 364 to 230 transistors, and KLU with device bypass and shorter runs did the rest.

## Phase detector, pump and filter

- **MIM multiplier.** The kit's MIM and res_high_po models ignore mult, so C1 would have been 2 pF. The filter repeats the 2 pF unit with m=39, which the model honours.
- **Width-dependent threshold.** Current sources of equal finger width but different nf still mirrored up to 12% apart, because the kit shifts a device's threshold with its total width. That gave 8.7% up/down mismatch at trim 3 and left the preset 13 mV low at typical. Every pump and preset source is now a row of identical devices, which brings the mismatch to 0.23% or less over the window at the three corners and the preset to 2 mV low.
- **Unit-current follower.** The follower's drain sat below its source, so its amplifier saturated and Icp was 7.7 µA. The resistor is now fed from a PMOS copy, with the amplifier driving a common-source NMOS.
- **Clamp oscillation.** The undegenerated clamp amplifier oscillated by ±120 mV against the filter's R·C2 pole near 9 MHz. A degenerated pair (50 kΩ), 0.7 pF on the gate and 15 kΩ in the driver source make it stable without a 0.3 V overshoot.
- **Clamp leakage.** Low-threshold clamp drivers leaked microamps at the window ends. Standard-threshold drivers and thresholds at 26/120 and 74/120 of vdd bring the leakage at slow to 6.7 nA.
- **Pump trim range.** The first cut's 12.4 to 34 µA put the crossover at 0.83 MHz at typical on N = 16 and 2.14 MHz at fast on N = 12, outside the 1.15 to 1.75 MHz that the phase margin needs. The pump now gives 4 + trim cells of vdd/3 over 91 kΩ, 25 to 70 µA at typical, in steps of a quarter of the trim-0 current or less.
- **Clamp strength.** With up to 86 µA at fast, clamp outputs of four times their drivers let vctrl run to 0.26 V at slow and 1.61 V at fast. Outputs of eight times the driver, with 1.4 pF on each clamp gate, hold it within 10 mV.
- **Replica amplifier at the low clamp.** The up current oscillated at about 9 MHz, 0.46 V peak to peak at fast, because fast vctrl steps reached nbias through the replica amplifier and its Miller capacitor. A 200 kΩ and 2 pF low-pass on the amplifier's vctrl input removes it.
- **Preset near the window's fast end.** With the search at vdd/3 the kept band locks wherever its curve meets the channel, so the ring's gain at lock ran from about 450 MHz/V (typical, 600 MHz, vctrl 0.54 V) to 930 MHz/V (fast, 600 MHz on band 0, vctrl 0.88 V). No per-band trim could hold both, and the model put the crossover at 2.1 MHz at fast on N = 12 with the best table. The preset tap is now 5/12 of vdd, the middle of the window, so every channel locks within half a band of mid-window, and one per-band table holds the crossover between 1.15 and 1.61 MHz at the three corners (loop model with the block runs of each corner).
- **Unit current from the preset tap.** The pump forces its preset tap across the unit resistor, so moving the tap from vdd/3 to 5/12 of vdd raised every pump current by 25% (32 to 88 µA at typical) and would have put the crossover near 2 MHz. The unit resistor grew from 91 to 114 kΩ, which restores 25.8 to 70.7 µA.
- **Pump sweeps under the compatibility mode.** The sign-off runs ngspice in its HSPICE compatibility mode, where every DC point with dn asserted goes through gmin stepping. The static sweeps, with ten steps between the recorded points, took 9 CPU-minutes a corner there against 20 s outside it. They now step straight between the recorded points, with identical currents.
- **Clamp after a stopped reference.** Bench refstop at fast (band 1, trim 7) stops the reference after 200 ns in lock. The next feedback edge leaves dn held, the pump charges the 2 pF ripple capacitor at about 40 V/µs, and the high clamp, whose loop is slowed by its 1.4 pF gate pole and 50 kΩ degeneration against the clamp oscillation above, takes hold only about 150 ns later. vctrl peaks at 1.525 V, 385 mV past the window, and the ring slows to a 31.9 ns period meanwhile, though it never stops. The clamp then holds vctrl 27.4 mV past the window's slow end with the ring at 311 MHz. Row reference_stop_slowest (at least 280 MHz) is pending with that figure. A faster clamp path must not bring back the oscillation, so it is left for a change of the pump.
- **Pump trim at the cold crossing.** At ss, 1.71 V and −40 °C bench pump gave a trim step error of 50.2% against the 2% of row pump_trim_steps (schematic). pbias sits near 0.395 V there, and the lone PMOS that passed it to each source segment's gate cannot pass a level below its threshold, so the segment gates stayed near 0.51 V and the down current stepped about 5% a code instead of 25%. Each source pass is now a transmission gate whose NMOS half carries pbias, which sits between 0.39 and 0.63 V at every corner and crossing. The sink pass stays a single NMOS, widened from 0.42 to 1 µm, because nbias (0.67 to 0.77 V) leaves a PMOS half almost no gate drive, and the body effect left the minimum pass only 5 µS at the cold crossing (49 µS now). An off segment's gate stays within 61 µV of its rail at ff, 1.71 V and 125 °C. Bench pump now gives 0.66, 0.69 and 0.64% at typical, slow and fast, 0.70% at the cold crossing and 0.62% at the hot crossing (schematic).
- **Static phase offset.** In the clean-clone .ci/run of commit 46776a9 the settling run ended 51.8, 32.9 and 53.6 ps from zero at typical, slow and fast (schematic), while the loop model ended within 5.5 ps. The offset comes from the pump's switching, not from leakage, static up/down mismatch or unfinished settling: at typical (trim 0, vctrl 0.7265 V) the 0.8 pA leakage and the 0.08% mismatch over the 492 ps reset overlap account for under 1 ps, and the error moved by only 0.06 ps a cycle over the last 20 cycles. In a standalone run of the detector and pump at that point (schematic, netlist of the same CI run), coincident edges leave a net 1.36 fC sunk from vctrl each cycle, because the down current takes about 150 ps to build up. psrc must rise about 50 mV when that current moves from the dump switch into the output path, which has the enable device in series, so the down branch delivers 10.2 fC a cycle against the up branch's 11.5 fC. The loop cancels the difference by letting the feedback edge lead by about 50 ps. The detector's input edges matter as well, because dn rises 15 ps sooner on the settling run's 24 ps feedback edge than on an 80 ps edge like the reference's, and with 80 ps edges on both inputs the net charge is 1.74 fC. Bench settle now measures that charge at the lock point (the search's trim and vctrl, vctrl held, the run's own 10-90% rise times) and gives it to the model as a charge left on vctrl at each detector reset. The bench prints transistor_offset_ps (the phase error of zero net charge, from coincident edges and a 50 ps feedback lead), model_offset_ps and model_final_error_ps beside settle_final_error_ps. In the schematic runs build/sim/offset-typical, offset-slow and offset-fast, the settling run ended at 51.1, 22.0 and 55.5 ps, the model at 50.6, 24.5 and 51.3 ps (model offsets 51.1, 26.7 and 51.4 ps), and the transistors' zero-charge point was 56.5, 29.2 and 57.5 ps. At slow both runs were still rising at the end (0.53 ps a cycle in the settling run, 0.16 ps in the model), and the model's agreement with the settling run went from 6.96, 7.03 and 6.90% without the charge to 5.28, 6.02 and 4.95% with it. A copy of the enable device in each dump path, which holds psrc at one level whichever way the current is steered, was tried at the three corners (bench settle, schematic): the settling run then ended at −43.2, −25.6 and −55.2 ps, so the offset changed sign but not size, and the dump paths were left as they were.
- **Fast clamp path alone.** A fast path beside the high clamp (a second pair against the tap, a fixed share of its tail subtracted, the excess mirrored onto vctrl) caught vctrl at 1.214 V after the reference stopped at fast, but then held it near 1.20 V, where the slow loop's pair feeds its 1.4 pF under 1 µA. The slow loop took over only at about 870 ns, and vctrl ended 58.14 mV beyond the window against the 35.5 mV of row reference_stop_clamp (bench refstop, schematic). A copy of the fast current now pulls the slow loop's gate down as well (doc/attempts/reference_stop.md, attempts 2 and 3).
- **Clamp after a stopped reference, fixed.** With the fast path and its hand-over to the slow loop, bench refstop at fast gives 302.48 MHz at the slowest ring period after the stop (31.91 MHz before), 347.76 MHz at the end and 27.86 mV beyond the window (schematic). At ss, 1.71 V, −40 °C the ring no longer stops, but it runs at 44.9 MHz with vctrl held at the tap, 96.8 mV beyond the window, so the bench there still gives no figure (see "Clamp at low supply, open").

## Monitor

- **Single XOR gate.** The two-stack imbalance read −2.6° at typical and 400 MHz and moved 2.8° from slow to fast. An XNOR followed by an inverter whose imbalance opposes it leaves a 0.6° spread.
- **Comparator latch.** A NAND set-reset latch on the StrongARM outputs loaded them unequally by state, so the comparator repeated its last decision at ±2 mV. Isolation inverters and a NOR latch fix it.
- **Tap kickback.** The bare ladder tap took 19.6 mV of kickback. A 0.2 pF MIM on the tap brought it to 1.8 mV. The cap was later removed (see "Ladder settling at the cold crossing").
- **Monitor bench step.** A 50 ps maximum step moved the reading by up to 0.3°. The bench first took a fiftieth of the clock period (50 ps at 400 MHz), which disagreed with this note's 20 ps. A bare XOR average with the chop (schematic, decks in doc/attempts/monitor_read.md) read +4° as +4.27° and −4° as −3.68° with a 50 ps step, and within 0.06° of a 10 ps run with 30 or 40 ps at 400 MHz; at 300 MHz a 55 ps step read +4° as +3.77° and 40 ps stayed within 0.1°. The bench then took 40 ps, and its runs at fast and 400 MHz read ±6 and ±8° 0.5° short, with the two pairs' averages pulled apart by up to 0.7° against the bare average's at the same step. The bare average at fast read +8° as +7.41° with 40 ps and as +8.08, +8.08 and +8.03° with 30, 25 and 20 ps, because the edges are sharpest there. Bench monitor takes 30 ps at both clocks.
- **XOR balance at the crossings.** The XOR's pulse-width error rested on one sizing ratio of its stacks and output inverter, which held it within 0.4° at the sign-off corners and let it reach +2.0° at ss, 1.71 V and −40 °C at 400 MHz. The monitor now chops between XOR(i_p, q_p) and XOR(q_p, i_n), and the controller returns half the difference of the two codes, which cancels the gate's error whatever its sizes. In the bare chopped average at 400 MHz (doc/attempts/monitor_read.md) the pulse-width error was +2.2° at ss, 1.71 V, −40 °C and the chopped reading of ±8° was within 0.21°.
- **Ladder settling at the cold crossing.** The tap passed five standard-threshold transmission gates and carried 0.2 pF, so at ss, 1.71 V and −40 °C it was still 28.8 mV off 160 ns after a code step. The switches are now native devices, one per branch, and the tap carries no capacitor. Wider native switches settled slower, because the tree's own charge and not its resistance set the settling, and a tap cap of 25 fF doubled the residual (doc/attempts/monitor_read.md). With 1/0.5 µm switches the tap is within about 0.5 mV of its final value 20 ns after a code step of the successive approximation at ss, 1.71 V, −40 °C and at slow. The comparator's clock moved the tap by under 0.01 mV, so the preamplifier is enough against kickback.
- **Ladder span at the resistor corners.** Each end of the ladder is four long segments of the taps' width in place of 74 units, to keep the monitor's devices few. The head resistance of each segment has no temperature coefficient and its own corner, and it is 24% of a unit but 1.3% of an end, so the span shrinks by about 1.8% at slow (high R) and grows by about 1.2% at fast. The chop cancels the shift of the middle, and the span's error scales the reading by under 0.15° at 8°.

## Controller

- **Divider left stopped by a search.** The controller raised div_en once after reset, so a divider that stopped where the ring's swing is least (a slow trial band, or the window's slow end after a lost reference) stayed stopped, and every later search counted no edges and ended in calibration failure. The controller now drops div_en and fb_rstn at the start of every search, raises div_en 320 ns later so that the start kick runs again, and releases the counters 320 ns after that. Logic cases `divider_restart_every_search`, `divider_stopped_in_lock_relocks` and `divider_stopped_mid_search_restart_write` check it, and all three miss on a copy of the controller without the restart. Cases `ring_order_reversed` and `swap_override` read the order after 40 cycles, which now comes before the order is latched, so they read it after 120.
- **Order read before the buffers' supply settled.** The controller read the order detector about 0.7 µs after rst_n rose, while the buffers' filtered supply (370 kΩ into 0.8 pF) needs about 2 µs after vdd is good. The controller now waits 2.56 µs with every enable low and reads the order 3.44 µs after rst_n. The start-up run from a 2 µs supply ramp (`make startup`, typical, schematic) puts vfilter within 10 mV 1.43 µs after rst_n and reads the order right.
- **Gain tap held too briefly.** The first gain count opened its window 16 sequencer cycles after the tap state began, but the tap output follows the state one cycle late and the window's count crosses two synchroniser flops, so the first counted feedback edge came about 13 cycles (0.52 µs) after the tap changed, against the 16 cycles over which the pump's tap settling is judged. The taps now settle for 19 sequencer cycles, checked in an Icarus run of the sequence (tap_low at D + 1, window start at D + 19).
- **Model hung on the gain counts.** Reading count_fast and the lock detector's window count through a Verilator configuration that made them public registered scopes in every model, and `lanemodel logic` hung at the first case that held two controllers at once, on a lock in the scope table while the second was destroyed. The model now reads both registers from the Verilated root without making them public, where a renamed register stops the build.
- **Icarus warning in the register read.** Reading bit slices of GAIN_AIM and GAIN_DIFF inside the read multiplexer's always_comb gave Icarus's "constant selects in always_* processes" warning under -Wall. The read words are now assigned outside it.

## Loop bring-up

The loop was closed first with behavioural stand-ins (benches/dev/bringup.sh), and one transistor block was swapped in per stage at the typical corner, band 3, trim 4 and vctrl preset to 0.75 V.

- **Stage 0, behavioural integrator.** The oscillator's phase integrator was a current into a capacitor, which has no DC solution, so the operating point failed and the loop never started. The current is now zero at the operating point, and a 1 PΩ resistor gives the node a DC path. Stage 0 then locked, from a 3.87 ns step to 12 ps over the last ten reference cycles.
- **Stage 1, pump enable.** With the transistor pump the phase error stayed near 4 ns for 1.4 µs before the loop acted, because en switched the pump's bias amplifiers, which take 1.8 µs to settle. The bias now stays on. Stage 1 then locked like stage 0 (57 ps over the last ten reference cycles), with en gating the steering switches through logic.
- **Stage 2, phase detector.** With the transistor PFD the loop settled to a static phase error of −106 ps, over the 100 ps limit. The gates that combined en with up and dn put unequal delays (a NAND against a NOR) in front of the main and dump switches, so the up and down charges differed by about 3.5 fC a cycle. The PFD's own complementary outputs now drive the switches directly, as designed, and en opens a static series device in each branch into vctrl. Stage 2 then settled to −13 ps (19 ps over the last ten reference cycles).
- **Phase detector state at start.** While the counters are held in reset, every reference edge leaves up asserted, so a pump enabled together with the counters would pump for a whole reference period. The pump is enabled one reference period after fb_rstn rises, once the first feedback edge has reset the detector, and the reference is delayed only after that edge.
- **Stage 4, feedback timing at start.** The first feedback edge comes 12.3 ns after the reference edge that releases fb_rstn, not one reference period after it, because the counters leave reset at their terminal count. With the reference delayed by a fixed 4 ns, the detector paired the wrong edges. Bench loop now runs the first 210 ns once without the pump, finds the first two feedback edges, and delays the reference so that the second feedback edge leads it by 2 ns.
- **Transistor loop run time.** The whole transistor loop (about 1,000 transistors) costs 20 ms of CPU per time point, so 3 µs at 50 points per ring cycle ran past 45 minutes at typical. Bench loop now takes a 2 ns step and runs 1.8 µs, with the KLU solver and device bypass, which costs 31 to 39 CPU-minutes a corner.
- **Stage 4, phase error at the end of the run.** With device bypass, which bench loop used for speed, the whole transistor loop came down from the 2 ns step only to 845 ps at typical by 1.8 µs, and ended 862 ps off at slow and 1434 ps off at fast. Between pump pulses C1 charged far more slowly than the net down charge of each cycle would move it, so something drew current from vctrl. The ring alone on band 2, with vctrl held by a source, drew an average 0.26 µA from vctrl with bypass and 1.5 nA without it (trap) or 0.8 nA (gear), although only gates sit on vctrl, so the current was an artefact of bypass. The loop deck now runs without bypass, which costs about a fifth more CPU time. The clock-path sweeps and bench fbdiv keep bypass, because they read only edge times and bypass moved one tuning point's frequency by 0.04%. The loop then ends 35 ps off at typical, 309 ps at slow and 15 ps at fast over the last ten reference cycles. At slow it is still settling at 1.8 µs.

## Sign-off runs

- **Settling oscillator.** The settling run's first behavioural oscillator, XSPICE d_osc behind a dac_bridge, drifted from its own phase by about 0.3% of a cycle per cycle while vctrl moved, so the settling run under-reacted and differed from the model by 13 to 18.6% of the step. The analog square model stays within 1 ps of an exact phase integrator and brings the difference to 6.4 to 6.8%.
- **In-lock refinement.** At slow the ring runs 0.75% fast 40 ns after enable and settles near 120 ns, so a vctrl preset refined from an early plateau left the in-lock run 250 ps a cycle off lock. The refinement now reads its first plateau after 150 ns.
- **Ring table windows.** After the band range widened to over four to one, the ring table's windows, set in periods of the fastest point, held less than one period of band 0 at the window's slow end, and bench model stopped with no figure. Two more probe plateaus read band 0 at both window ends, and each level's window then held two periods of band 0 there. Each window now holds two periods of its own band, from an estimate of the band's frequency that takes half the rise above band 0 seen at every corner and crossing (see "Sign-off time, fourth try").
- **Tuning at the other temperature.** The cold-band run at slow jumped from the window's slow end to its fast end, and the new buffers' coupled inverters took over 10 ns to settle, so the divided output read 2259 ps against the ring's 2278 ps and band 7 at 0.45 V counted as undivided. The other-temperature runs now step through the levels from the slow end to the fast end only, so vctrl only falls between plateaus, and each point settles for 10 ns.
- **Sign check in lock.** The in-lock run judged each correction against the sign of the reference offset applied in that cycle. With the ring's higher gain the loop took back 68% of the 500 ps offset within five cycles at slow and its last error crossed zero (+24.7 ps against an offset of −500 ps), so a correct 0.08 mV move counted as a wrong sign. Each correction is now judged against the phase error measured at its reference edge, and an error within 5 ps of zero is not judged.
- **Ripple run drift.** At slow the clock path's edges still drift by 34 ps peak to peak over the ripple run's window as the start settles, which a straight-line fit leaves in the interval error, so the run read 92 ps against the 54 ps that the ring's pushing (58.9 MHz/V) implies. The same run without ripple now serves as the reference, edge by edge, and the figure is 63 ps.
- **Sign-off time with the divider runs.** The sign-off starts runs in the order of the locked rows, so the 60 runs of bench qdiv went ahead of the whole transistor loop, which started 36 minutes in and took 62 minutes. The specification rows took 98 minutes of the two hours that CI allows. The faults then took 26 minutes, because the sign-off gives each of the three faults an equal share of its eight cores, so the model bench of the trim fault ran two corners and then the third. Bench loop now runs 1.4 µs after the step instead of 1.6 µs, which saves about 6 minutes, and `make check` gives the sign-off one core more than the machine has, so each fault gets three.
- **Sign-off time, second try.** CI of the next commit ran past its two hours: the specification rows took 100 minutes and the faults never finished. Nine jobs on eight cores only shared the cores, so the loop still started about 35 minutes in. A trial with three jobs a core started the loop 27 minutes in, but every run then took about 45% more CPU (a divider run 125 s against 85 s), so it was stopped. Three cuts followed. Bench loop starts from a 1.2 ns step and runs 1.0 µs after it (in the 1.6 µs run from 2 ns, cycles 16 to 25 were within 110 ps, which scales to 66 ps), and reads the spur and the power over its last ten cycles. The tuning bench's runs at the other temperature extremes moved to bench temperature, which repeats the sweep; only the project's own row cold_band reads it, so the sign-off queues it after the whole loop, and the runs ahead of the loop lost about 30 CPU-minutes. `make check` is back to one job more than the cores. The CI run of the commit with these cuts (a1d6f8e, in a clean clone) took 98 minutes: the loop started 33 minutes in, the specification rows took 82 minutes and the faults 13, and the loop's last ten cycles were within 39.3 ps.
- **Monitor bench time.** Any deck with an XSPICE device makes ngspice drop trtol to 1, which tripled the time points of the monitor's clocks; `set xtrtol=7` restores the default. Even so the monitor deck took about 68 time points a cycle at about 6 ms each, because about 230 transistors were evaluated at every point, so nine reads of 4.2 µs cost one to two CPU-hours a run (a 1 µs run at typical and 400 MHz took 171 CPU seconds, 104 with device bypass, which the averaging node rules out), and the six runs of row monitor_error ran apart from CI. The fix is in the design and the bench. The average's poles went from about 200 and 100 ns to 10 ns each, so a read settles in five reference cycles. With the chop a read holds two conversions, and at two flops of synchroniser and four cycles a bit it still took 49 cycles; nine reads then cost 686 to 991 CPU seconds at 300 and 400 MHz (run folders m2, not kept). The comparator now fires in the reference's low half and the controller reads it at the next rising edge, one bit a cycle, so a read takes 21 cycles. The ladder's switches went from 124 to 62 and its resistors from 180 to 40, and kit buffers no longer stand between the bridges and the ladder. Device bypass stays off.
- **Tap settling measure.** Bench monitor first read the tap at the fall of cmp_clk, which comes with the next code, so it printed 14 to 30 mV of settling that was the next code's step. It then read the tap at the rise of cmp_clk, where the clock's own edge kicks it by 1 to 3 mV, the same at every decision (2.7 mV at typical against 0.3 mV in a standalone run of the ladder). It now reads the tap 0.5 ns ahead of the rise.
- **Controller and simulator time.** The Icarus shim printed "time reversal" errors of 2 to 5 ps at each reference edge, where ngspice took back a time point after the controller had moved. With a 1 ps time precision each one counted as an error; the host's precision is now 10 ps, which is far below the 40 ns reference period.
- **Monitor phase step on a reference edge.** Bench monitor stepped the injected error 60 ns before each write, which is the start of a rising edge of the reference, where the controller's outputs also switch through the bridges. All six runs of `make monitor` at commit f1cf445 stopped at the same time, 30.66 µs, the start of the step before read 7, with a time step too small (trouble at vlogic's branch), after 5590 to 9157 CPU seconds; the steps before it, made at the same place in the reference cycle, went through. The corner of the step's pwl and the corner of the reference's pulse fall on the same instant there, which is the likely cause, but no run has shown it. The codes of the six reads before it were kept in the logs. The step now comes 50 ns before the write, 10 ns from either reference edge, and takes 1 ns, and no run of the bench has stopped at a step since.
- **Sign-off time with the extracted divider.** The extracted divider made each divider run about 50% dearer (153 against 100 CPU seconds), so in the clean-clone .ci/run of commit 21a0636 the whole loop started 44.5 minutes in and the specification rows took 94 minutes. The faults then took 4 minutes with the trim fault aimed at the new pump bench, but that fault must move a model row, so it is back on bandwidth_high and the model bench at three corners, about 15 minutes more. The loop benches now measure the pump beside the ring. Not fixed: the whole run is estimated at about 112 minutes here.
- **Sign-off beside the monitor runs.** The clean-clone .ci/run of commit add96bf started while five monitor runs and a monitor_path run still held six of the eight cores, so for its first half hour fourteen ngspice runs shared them. Bench model then ran past its 30-minute limit at all three corners (it takes about 18 CPU-minutes alone), and bench settle past its 60 minutes at fast, so the model rows of that run (bandwidth, phase margin, jitter, supply jitter) and the settle rows at fast got no figure. Bench model was then run on its own at each corner with `make model`, at the same circuits and benches (commit f633432): bandwidth 1.48 to 1.59, 1.30 to 1.64 and 1.30 to 1.48 MHz, phase margin at least 60.4, 58.4 and 60.7°, jitter 11.7, 13.5 and 12.4 ps and supply jitter 60.3, 51.1 and 64.1 ps at typical, slow and fast, all met. `make settle CORNER=fast` at the same commit met its six rows: step 1903 ps, last-ten error 53.7 ps, model mismatch 6.8 %, no count or sign errors, spur −37.2 dBc. A sign-off run needs the machine to itself.
- **Tuning bench time limit.** With eight benches running at once, the clock-path sweep took 27 to 29 minutes at typical and slow and ran past the 30-minute limit at fast, so range_low, range_high and band_overlap got no figure at fast. The tuning bench now has 60 minutes a corner, and the whole loop is listed first so that the longest run starts first.
- **Sign-off time, third try.** A sign-off run of commit 85a71e6 with the revised lock, on this machine with nothing else running, took 25 minutes for the specification rows and 5 for the faults: the whole loop took 1127 CPU seconds, bench model 366 to 409 a corner and bench settle 704 to 891, about a third of the CPU seconds of the official CI run of commit f1cf445 (bench model about 1100 a corner there). No circuit and no loop bench changed between the two commits, so the machine made that difference, and the CI time must be judged on the machine that runs it. The benches now measure only what their rows read: bench temperature runs the eight bands at the preset and the window's fast end instead of the whole sweep (412 against 498 CPU seconds at typical), bench qdiv starts each input order with the swap that the detector calls for (30 against 43 to 49 CPU seconds a run), bench model runs the ring's noise at typical only (264 against 304 to 366 CPU seconds at slow) and bench pump only its static sweep (28 against 37). The divider's I/Q error moved by up to 0.005° through the time points that the removed stops placed, within the bench's 0.02° accuracy, and the other-temperature lock points of bench temperature by up to 0.2 mV through its longer windows.
- **Ring probe at sf, 1.71 V, −40 °C.** Bench tuning stopped at its probe, because the fixed windows read band 7 at the window's slow end before the ring had started (about 65 ns), and band 0 there drifted from an 18.3 to a 14.6 ns period over the 90 ns after the band change. The probe now repeats with twice the settling and windows of four measured periods, at most four tries, and sf_cold needs two and meets every tuning row (run folder build/sim/tuning-sf_cold).
- **Loop model temperature.** `lanemodel analyse` took the temperature from the corner's name, so bench model stopped at any other corner, and under `--at` it used the corner's temperature instead of the run's. It now takes `--temp`, which bench model sets from the corner.
- **Ring-alone period at sf, 1.71 V, −40 °C.** Bench refstop stopped in its 90 ns ring-alone run, because at 292 MHz the last 10 ns held only two edges. It now reads the last four periods, or runs longer.
- **Clamp at low supply, open.** The clamp tap is 74/120 of vdd while the window's slow end is vdd − 0.75 V, so at 1.71 V the tap sits 94.5 mV past the slow end, and after a reference stop the ring stalls at ss and sf at 1.71 V and −40 °C (both R and C levels at ss). Listed under `crossings` in signoff/pending.
- **Trim table at the crossings, fixed.** The trim table per band gives 2.2 to 3.4 MHz of bandwidth and 44 to 45° of phase margin at the cold crossings with slow NMOS, and 0.69 to 0.91 MHz at trim 0 at fs and ff at 1.71 V and 125 °C (805 MHz/V of ring gain and 18.7 µA of pump current at fs there). Listed under `crossings` and `cold_crossing_loop` in signoff/pending.
- **Sign-off time, fourth try.** The clean-clone .ci/run of commit a826d42 took 92.4 minutes and 650.9 CPU-minutes, over the 75 minutes that CI must keep to. The cold crossing's runs, the crossings' model runs, bench drift and the pump's larger decks had added about 250 CPU-minutes since commit 8c0abc1, and the sign-off queued the project's own rows in the order of the file, so the settling run at the cold crossing started 54 minutes in and the monitor path 62 to 65 minutes in, and they ran alone for the last nine minutes. The project's own rows now start longest bench first. Bench monitor reads five errors (0, ±4 and ±8°) instead of nine, after one reset cycle instead of four: in each of the eight runs of that CI the worst of the nine readings equalled the worst of its first three, and the five readings at slow give 0.5° as before. Bench sensitivity runs every band at the preset and sweeps only the bands that the search picks, and starts each frequency's drive search from the last frequency's result (slow and sf_cold gave the bisection's margin within 0.002 dB in about half the time points). Bench temperature fits its windows at the other extreme to the measured speed of the ring there (lock points within 0.6 mV). The divider's drive comes from one ring run that climbs the bands and stops at the band that the search picks (every I/Q error at slow within 0.018° of that CI). The pump's preset, taps and clamps run in a deck apart from its static currents, since gmin stepping on every point of a deck with two pumps cost 0.75 s a point against 0.30 s (63.7 against 23.2 CPU seconds at slow, every record within 2 ppm), and each ring table window holds two periods of its own band (7% fewer time points, every point within 0.07%). Not fixed: the clean-clone .ci/run of commit b2513fc, with these cuts, took 80.8 minutes and 584.8 CPU-minutes. The project's own rows started 38.5 minutes in and kept all eight cores busy until 68 minutes, the settling run at the cold crossing ending last at 70.1, and the faults then took 8.9 minutes on a machine mostly idle, because the trim fault reruns bench model at three corners. Bench settle (6238 CPU seconds over four runs, 619 to 911 of each in the run of ten transistor cycles and 434 to 537 in the block runs) and bench qdiv (3223 over 60 runs) are now the largest parts.
- **Sign-off time, fifth try.** To take the run of commit b2513fc under 75 minutes, the ring table and the ring pushing of the loop benches run on the ring with its divider instead of the whole clock path, since the ring sees only the divider's inputs (table points within 0.14% and pushing within 0.34% of the clock path at slow, typical and sf, 1.71 V, −40 °C, in under half the CPU), the ring probe runs on the same deck, bench model runs the ring noise beside the pushing, bench settle runs its in-lock transistor run beside its settling run, bench ripple finds its band in one climbing run, and bench tuning caps the settling below the window's slow end at 5 ns and runs the slow end apart where that saves a tenth of the time points. The clean-clone .ci/run of commit 71dcbb1 took 64.9 minutes and 491.3 CPU-minutes, with the faults at 3.4 minutes. A finer time step in the in-lock run was tried at ss, 1.71 V, −40 °C and is recorded in doc/attempts/cold_crossing_offset.md.
- **In-lock run's time step at the cold crossing, open.** At ss, 1.71 V, −40 °C the in-lock run's last error read −76.9, 71.9 and 118.8 ps and its spur −37.3, −39.5 and −40.5 dBc at 50, 75 and 100 steps a cycle, with 2, 1 and 1 corrections of the wrong sign, so its figures there are not settled in the time step. The bench keeps 50 steps a cycle, which the four settle runs can afford, and the rows stay pending (doc/attempts/cold_crossing_offset.md).
- **Pushing fit start, open.** Bench model fits the ring's pushing from 80 ns, while vctrl still recovers from an 11 mV dip at the ring's start. Bench ripple's edge-by-edge comparison with its quiet run reads 5.8, 4.6 and 1.7% more pushing at slow, typical and fast, so the model's supply jitter may read about 2.5 ps low, against a margin of about 30 ps. The fit needs two periods of the 10 MHz tone, so a later start needs a longer run, which has not been made.
- **Ring run past a stop.** The ring run that finds the divider's drive pauses at the end of each band's plateau to read its period, and in a trial of it a `stop when time = X` was stepped over by rounding at 131.5 ns, so the run went on without the read. Its stops now wait for `time > X`, and the bench fails where the run did not pause at the end of its last plateau. The divider run of bench qdiv keeps its `time = X` stops, which the same rounding could step over with the skew left unchanged, so the bench now fails unless that run paused at all six of them.

## Pump unit, trim law and gain taps

- **Unit's temperature ratio across process.** The constant-gm loop's 4:1 device was first four copies of the 0.42 µm load device. Its current then rose 1.61, 1.53 and 1.45 times from −40 to 125 °C at ss, tt and ff, falling from ss to ff while the ring's gain ratio rises (1.48, 1.62 and 1.69 times the other way). One device of eight times the width, with part of the loop's resistor in xhigh_po, gives 1.58, 1.61 and 1.64 (doc/attempts/pump_tracking.md).
- **vctrl lagging after a tap change.** The hold amplifier had to charge the filter's C1 through R for about 0.7 µs, and vctrl lagged by that current over the amplifier's output transconductance, so over reference cycles 16 to 272 it averaged 0.65 mV (preset to tap_low) and 1.40 mV (tap_low to tap_high) from its final value at typical, and 1.44 mV at slow with twice the output. The output now carries 32 times the branch current from a 50 µA tail, which gives 0.18 mV at typical and 0.45 mV at slow (bench pump, schematic).
- **Hold loop ringing.** At sixteen times the branch current the hold loop crossed over near 200 MHz on C2 alone, and vctrl undershot by 61 mV on a 100 mV tap step and rang near 80 MHz for 100 ns. A 10 pF capacitor now joins vctrl through a transmission gate while preset is high, and the step has no undershoot.
- **Hold loop oscillation at the cold crossing with R and C low.** With 32 times the branch current and the 10 pF capacitor behind a 4/8 µm transmission gate, bench pump through `make crossings` read 1.18 mV of tap settling at ss, 1.71 V, −40 °C with R and C low, because vctrl oscillated at 145 MHz, 181 mV peak to peak, while tap_high was held. At vctrl near 0.79 V and cold the gate's resistance in series with the capacitor was too high to hold the loop's crossover down. The switch is now 16/32 µm and the capacitor 20 pF, and the crossing reads 0.08 mV.
- **Tap settling figures missing.** Bench pump read the final tap voltages after two operating points, but each `op` starts a new plot, so the first value was gone and the bench printed no figure. It now prints each value right after its operating point, and reads every value into a variable before use, so that a missing one stops the bench.
- **Pump trim steps at the window's slow end, hot, open.** At ff, 1.89 V, 125 °C (`make pump CORNER=fast AT="temp=125"`), which is neither a sign-off corner nor a crossing, the trim steps miss 2% at vctrl = 0.45 V only (4.21%, against 2.06% for the previous pump there). The low clamp, whose tap is 40.5 mV below the window there, sources 0.82 µA into vctrl at 0.45 V (operating point of the bench's static deck), which raises the up current and lowers the down current of every code by the same amount, and the smaller unit of 4.3 µA makes that a larger share. The clamp is not changed here.
- **Pump noise from the constant-gm unit.** With the cells' gate on the diode itself, the noise of the diode, its copy and the constant-gm loop's small devices reached the output fifteen times over, and the pump's share of the jitter at typical rose from 8.6 to 18.8 ps (20.8 ps in all, against 15). An RC of about 500 kΩ and 1.8 pF between the diode and the cells' gates cut the pump's output noise at 1 MHz from 53.9 to 19.7 pA/√Hz in the pump noise deck at typical, and bench model at typical gives 11.4 ps (model estimate, schematic).
- **Static offset at the cold crossing, open.** The detector and pump leave a net charge on vctrl in a cycle of coincident edges that grows with the number of conducting cells, while the unit that follows the ring's gain is lowest at ss, 1.71 V, −40 °C (2.0 µA). There the loop settles 141 ps from coincidence, bench settle reads 144.4 ps against 100 and two corrections of the wrong sign, and the sign-off corners read 49 to 75 ps (64.5 ps at the cold crossing and 32 to 52 ps at the corners with the previous pump). doc/attempts/cold_crossing_offset.md records three attempts, and the rows stand in signoff/pending.
- **Supply ripple after the pump's rework.** The clean-clone CI run of commit a826d42 missed row ripple_run at slow (80.64 ps against 80) and at ss, 1.71 V, −40 °C (103.68 ps), with 77.69 ps at typical and 71.29 ps at fast, because vctrl missed 4.9% and 4.2% of the 10 MHz ripple at slow and at the cold crossing, against 2.2% and 2.1% with the pump before its rework. An AC run of the bench's own deck, with a sense source in each of the pump's vctrl terminals, found the reworked devices that held vctrl toward vss: the fast clamp's 32 µm vctrl gate, whose source followed a tap filtered to vss, the 32 drains of the hold amplifier's sinks, and the hold capacitor's 16 µm NMOS switch. The tap's 1 pF now returns to vdd, the fast pair is 16/0.25 µm and the slow high clamp's pair 2/0.5 µm (the same W/L each), the sinks join vctrl through one switch that conducts only while preset is high, and the hold switch and the slow clamp's output put vctrl on shared inner drains. Bench ripple then gave 55.28 ps at slow, 71.38 ps at the cold crossing, 55.21 ps at typical and 53.88 ps at fast (schematic, clean-clone .ci/run of commit b2513fc), and after its band search became one climbing run 55.95 ps at slow, the rest unchanged (clean-clone .ci/run of commit 71dcbb1), because the lock point rounded 0.1 mV higher. Bench pump at slow, at fast and at the cold crossing meets its rows, with the preset 2.9 and 1.4 mV higher and tap_settle at 0.447 mV at slow (0.434 before), and bench refstop at fast gives 321.13 MHz, 351.22 MHz and 25.1 mV. Bench model gives 45.16 ps of supply jitter at slow and 48.90 ps at typical (71.09 and 71.12 before), and at typical channel 13 moves from trim 5 to trim 4 (1.559 to 1.261 MHz), because its gain count of 80 to 82 sits at the edge between two trims. doc/attempts/ripple_after_pump.md lists the devices and the two attempts. The clean-clone .ci/run of commit b2513fc gives the same four ripple figures and 48.8, 45.2 and 50.2 ps of supply jitter at typical, slow and fast.
