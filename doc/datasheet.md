# Quadrature lane clock PLL datasheet

This IP is the quadrature lane clock of a multi-lane serial receiver on SKY130. From a 25 MHz reference it delivers differential I and Q clocks at 300 to 400 MHz, in 25 MHz steps, to a clock spine shared by the lanes. It runs from one 1.8 V supply, and every choice in it is made for supply rejection first, because the lanes sit beside busy digital logic.

A four-stage differential ring with symmetric loads and replica bias runs at twice the output frequency (600 to 800 MHz), with three band bits that switch binary tail segments. A quadrature-input Miller divide-by-2 of four balanced loops halves it and sets the I/Q phase, so the output phase accuracy does not depend on the ring's. An order detector on the spine and an exchange of the I and Q pairs keep I leading Q whichever way the ring runs. Four CMOS buffers each drive one 200 fF spine line. The feedback is taken from the I output through a TSPC 4/5 prescaler and program and swallow counters (N = 4M + A = 12 to 16). A tri-state PFD drives a current-steering charge pump with a 3-bit current trim into a second-order passive filter whose capacitors return to vdd. An XOR of I and Q, averaged on kit RC, is compared with a 5-bit ratiometric ladder to read the quadrature error.

The IP has two parts. The analog part is the ngspice subcircuit `lanepll` in circuits/lanepll.spice, built from one hand-written subcircuit per block. The controller is the SystemVerilog module `lanectl` in rtl/, clocked by the reference. It starts the blocks, searches the band, loads the pump trim of that band, detects lock, loss of lock and a lost reference, and reads the monitor. doc/controller.md describes its timing in full.

## Ports

The analog part has these ports. Every logic input and output swings between vss and vdd.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| vdd, vss | supply | 1 each | 1.8 V supply and ground |
| ref | in | 1 | 25 MHz reference into the phase detector |
| i_p, i_n | out | 1 each | Differential I clock, 300 to 400 MHz. i_p also clocks the prescaler inside the IP, and i_n carries a copy of its clocked devices |
| q_p, q_n | out | 1 each | Differential Q clock, 90° after I. Each carries a copy of the prescaler's clocked devices, so the four outputs are loaded alike |
| fb | out | 1 | Feedback clock, the I output divided by N, to clk_fb of the controller |
| vctrl | analog | 1 | Control voltage on the loop filter. Leave it unloaded, because any load on it enters the loop |
| ring_en, div_en, cp_en | in | 1 each | Enables of the ring, the divider bias and the charge pump |
| fb_rstn | in | 1 | Reset of the feedback counters, active low |
| band0, band1, band2 | in | 3 | Ring band, band0 least significant |
| trim0, trim1, trim2 | in | 3 | Pump current trim, trim0 least significant. Codes 0 to 7 give 4, 5, 6, 7, 8, 10, 12 and 15 unit cells of 2.85 µA at typical (bench pump in the clean-clone .ci/run of commit a826d42, schematic) |
| preset | in | 1 | Holds vctrl at the pump's preset tap (5/12 of vdd, the middle of the control window) |
| tap_low, tap_high | in | 1 each | While preset is high, hold vctrl one half tap step (It·Rt/2, 0.100 V at typical in bench pump of the clean-clone .ci/run of commit a826d42, schematic) below or above the preset, for the gain measurement. Hold at most one of them high |
| dbias0, dbias1, dbias2 | in | 3 | Divider bias current code, dbias0 least significant |
| qswap | in | 1 | Exchanges the I and Q pairs |
| qorder | out | 1 | Order detector, 1 when Q leads I at the spine |
| m4 | in | 1 | Selects M = 4, else M = 3 |
| a0, a1 | in | 2 | Swallow count A, a0 least significant |
| lad0 to lad4 | in | 5 | Monitor ladder tap, lad0 least significant |
| cmp_clk | in | 1 | Monitor comparator clock |
| chop | in | 1 | Monitor XOR input pair select, from the controller |
| cmp_out | out | 1 | Monitor comparator decision |

The controller has these ports. Connect each analog control to the controller port of the same meaning (tap_low and tap_high to the pins of the same name, band to band0 to band2, trim to trim0 to trim2, divbias to dbias0 to dbias2, a to a0 and a1, ladder_code to lad0 to lad4), fb to clk_fb, and the same reference to clk_ref and ref.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | 25 MHz reference clock |
| rst_n | in | 1 | Asynchronous reset, released synchronously in each clock domain |
| clk_fb | in | 1 | Feedback clock from fb |
| reg_addr | in | 4 | Register address |
| reg_wdata | in | 8 | Write data |
| reg_we | in | 1 | Write strobe, sampled on the rising edge of clk_ref |
| reg_rdata | out | 8 | Read data of reg_addr, combinational |
| ring_en, div_en, cp_en, fb_rstn | out | 1 each | Enables and counter reset |
| band | out | 3 | Ring band |
| trim | out | 3 | Pump current trim |
| preset | out | 1 | Holds vctrl at the preset tap |
| tap_low, tap_high | out | 1 each | Gain taps, high one at a time while the gain is counted |
| qorder | in | 1 | Order detector reading |
| qswap | out | 1 | Exchange of the I and Q pairs |
| divbias | out | 3 | Divider bias code |
| m4, a | out | 1, 2 | Feedback ratio |
| ladder_code | out | 5 | Monitor ladder tap |
| cmp_clk | out | 1 | Comparator clock, the low half of clk_ref (25 MHz) while a conversion runs |
| chop | out | 1 | Monitor XOR input pair select, 0 for (i_p, q_p) and 1 for (q_p, i_n) |
| cmp_out | in | 1 | Comparator decision, 1 when the XOR average is above the tap, sampled at the rising edge of clk_ref 20 ns after the comparator fires |
| lock, lol, cal_fail | out | 1 each | Lock, loss of lock and calibration failure |

## Registers

You reach the registers through reg_addr, reg_wdata and reg_we on clk_ref. A write is accepted from the third rising edge of clk_ref after rst_n rises. Unused bits and addresses 12 to 15 read as 0.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CTRL | read and write | 0 restart (write 1 to rerun the band search, reads 0), 1 hold_on_lol, 2 band_override, 3 trim_override, 4 divbias_override, 5 swap_override, 6 swap_value | 0x00 |
| 1 | RATIO | read and write | [4:0] N, 12 to 16. An invalid N or the N already there is ignored | 0x0E (N = 14) |
| 2 | BAND_SET | read and write | [2:0] band used while band_override is set | 0x00 |
| 3 | TRIM_SET | read and write | [2:0] trim used while trim_override is set, and when the gain count fails | 0x04 |
| 4 | DIVBIAS_SET | read and write | [2:0] divider bias code used while divbias_override is set | 0x04 |
| 5 | MONITOR | write bit 0, read | Write bit 0 = 1 to start a read. Reads [5:0] result, a signed count of half degrees, and bit 7 done | 0x00 |
| 6 | STATUS | read only | 0 lock, 1 lol, 2 cal_fail, 3 qswap, 4 qorder latched at start-up, 5 preset, 6 searching, 7 gain_fail | 0x20 |
| 7 | STATE | read only | [2:0] band in use, [6:4] trim in use | 0x40 |
| 8 | GAIN_AIM_LOW | read and write | [7:0] of the gain aim | 0xD6 |
| 9 | GAIN_AIM_HIGH | read and write | [3:0] bits 11 to 8 of the gain aim | 0x02 (aim 726) |
| 10 | GAIN_DIFF_LOW | read only | [7:0] of the last count difference of the gain taps | 0x00 |
| 11 | GAIN_DIFF_HIGH | read only | [3:0] bits 11 to 8 of that difference | 0x00 |

The channel is set by N (output = N × 25 MHz), with m4 and a taken from it.

| N | Output (MHz) | Ring (MHz) | m4 | a |
|---|---|---|---|---|
| 12 | 300 | 600 | 0 | 0 |
| 13 | 325 | 650 | 0 | 1 |
| 14 | 350 | 700 | 0 | 2 |
| 15 | 375 | 750 | 0 | 3 |
| 16 | 400 | 800 | 1 | 0 |

## Operation

After reset the controller waits 2.56 µs with every enable low, so that the clock buffers' filtered supply settles, then raises ring_en and starts the first search. Every search begins by restarting the divider: div_en and fb_rstn fall, div_en rises 320 ns later, so that the divider's start kick runs again, and fb_rstn rises 320 ns after that. A divider that stopped where the ring's swing is least therefore runs again at the next search. The order detector is read once after reset, at the end of the first restart (3.44 µs after rst_n rises), and sets qswap. The search then climbs from band 0 with preset held, counting the feedback against 256 reference cycles for each band, and keeps the nearer of the first band that reaches the target and the band below. With preset still held, the pump then holds vctrl half a tap step below and then above the preset, and the controller counts one window at each tap. The count difference measures the ring's gain times the pump's unit, and the trim is the code whose cell count lies nearest GAIN_AIM divided by that difference, or TRIM_SET (with STATUS.gain_fail) if the count fails. The controller then releases preset and enables the pump. Lock is asserted once the feedback count over four windows of 256 reference cycles (41 µs) is within one edge of the target. A search through all eight bands and the gain count take 110.4 µs (controller RTL, counted in its sequence). If lock is not reached within 16 windows, cal_fail is set and the loop waits, with preset held, for you to write CTRL.restart or a new N. With CTRL.hold_on_lol set, a held loop resumes without a search and so without a restart of the divider; write CTRL.restart if lock does not return.

To change channel, write the new N to RATIO. Lock clears, the counters are reloaded and a fresh search and gain count run. The reset gain aim of 726 aims the crossover at 1.41 MHz. A new aim takes effect at the next gain count, so write it before the first search or write CTRL.restart after it.

To read the quadrature error, write 1 to MONITOR bit 0 and wait 21 clk_ref cycles (0.84 µs) for bit 7 (done). The controller converts the XOR average of (i_p, q_p) and then of (q_p, i_n), whose quadrature errors have opposite signs, and returns the difference of the two codes as a 6-bit two's complement number in MONITOR[5:0]. Each conversion settles for 5 cycles and then resolves one bit per cycle, with the comparator clocked in the low half of clk_ref. The error is result/2 degrees, in half-degree steps, and carries up to 0.5° of quantisation. The difference cancels the gate's pulse-width error and the comparator's offset, which are common to both codes. Its accuracy is described under Monitor below.

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.8 V ± 5% (1.71 to 1.89 V) |
| Reset | rst_n can be released as soon as vdd is 1.71 V or more with clk_ref running. The controller waits 2.56 µs with every enable low before it starts the ring and the divider. |
| Temperature | −40 to 125 °C |
| Reference | 25 MHz, on ref and clk_ref |
| Output frequency | 300 to 400 MHz in 25 MHz steps (N = 12 to 16) |
| Ring frequency | 600 to 800 MHz |
| Load | One 200 fF spine line on each of i_p, i_n, q_p and q_n |
| Supply ripple for the supply-jitter row | 20 mV peak at 10 MHz |
| Control window | vctrl from 0.45 V to vdd − 0.75 V |

Every figure is taken at three sign-off corners.

| Corner | Process | Supply (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| Typical | tt | 1.80 | 27 | nominal |
| Slow | ss | 1.71 | 125 | high |
| Fast | ff | 1.89 | −40 | low |

## Results

Every value in the table below but the three rows of loop bandwidth and phase margin comes from the sign-off run of commit 2788bbe, a whole `signoff run signoff/lanepll.toml` in a fresh clone on schematic netlists. Every binding row that it measured is met. Its verdict is OPEN, because four rows are not measured yet and stand on the pending list with their reasons.

The table is generated by doc/datasheet_table.py from that run's values.csv, with the rows and limits of signoff/lanepll.toml and the reasons of signoff/pending (`python3 doc/datasheet_table.py RUN/values.csv`). Rerun the script for a new run instead of editing the rows by hand. The three rows of loop bandwidth and phase margin are typed in from bench model in the run that their Source cell names (schematic blocks, divider extracted), which ran the circuits, controller and loop model described here, because that run's values.csv was not kept.

The Source column says how each value was made:

- schematic is an ngspice run of the schematic netlists, with junction areas and estimated wire loads.
- model is the loop model, the event-driven C++ simulation of the loop around the Verilated controller. It takes gain per band, pump current, leakage and noise from transistor block runs of the same bench at that corner. Bandwidth, phase margin, integrated jitter and supply jitter are model figures, and so are the logic bench's, which closes the controller's loops around the model.
- schematic, settling run is the first run of the specification's two-run form. The phase detector, pump and filter are transistors, and the ring, divider, buffers and counters are behavioural models fitted to the clock-path runs at that corner.
- model against schematic compares the model's phase-step response with a transistor run.
- extracted is the drawn divider's capacitance-only extraction. Every bench that holds the divider now simulates it, but this table is still the schematic run (see below).

A dash marks a corner at which the row is not judged, because the specification sets jitter and power at typical, the whole transistor loop runs at typical only, and the logic bench runs once. Where a corner has several runs, the cell gives the worst and their number: ten fixed-seed mismatch samples at each ring frequency of 600 and 800 MHz (outputs of 300 and 400 MHz), each covering 5° of input skew of either sign and both input orders. Margin is the distance of the worst corner from the limit, negative where the limit is missed. Rows marked "own row" are the project's own rows, and the others are the specification's.

| Figure | Limit | Typical | Slow | Fast | Margin | Source | Bench |
|---|---|---|---|---|---|---|---|
| Low end of the output range that the bands cover without a gap inside the control window | at most 300 MHz | 109.5 | 95.0 | 140.3 | 159.7 MHz | schematic | tuning |
| High end of the output range that the bands cover without a gap inside the control window | at least 400 MHz | 654.4 | 456.1 | 956.7 | 56.1 MHz | schematic | tuning |
| Least overlap at the output of adjacent bands that reach into 300 to 400 MHz | at least 10 MHz | 182.2 | 167.5 | 296.4 | 157.5 MHz | schematic | tuning |
| Least loop bandwidth after trim, over channels | at least 1 MHz | 1.26 | 1.38 | 1.31 | 0.26 MHz | model, clean-clone .ci/run of commit b2513fc | model |
| Greatest loop bandwidth after trim, over channels | at most 2 MHz | 1.41 | 1.48 | 1.52 | 0.48 MHz | model, clean-clone .ci/run of commit b2513fc | model |
| Least phase margin after trim, over channels | at least 55° | 61.7 | 60.4 | 60.5 | 5.4° | model, clean-clone .ci/run of commit b2513fc | model |
| Integrated jitter, 10 kHz to 12.5 MHz, rms (estimate) | at most 15 ps | 11.6 | – | – | 3.38 ps | model | model |
| Integrated jitter, stretch goal | at most 10 ps (stretch) | 11.6 | – | – | -1.62 ps | model | model |
| Jitter for 20 mV peak supply ripple at 10 MHz, peak to peak | at most 80 ps | 61.9 | 50.2 | 67.2 | 12.8 ps | model | model |
| Feedback frames of the wrong length over all five ratios and a ratio change | at most 0 | 0 | 0 | 0 | 0 | schematic | fbdiv |
| Reference spur at the I output, whole transistor loop started in lock | at most -32 dBc | -38.2 | -41.5 | -36.4 | 4.43 dBc | schematic | settle |
| I/Q phase error with 5 deg input skew of either sign, both input orders | at most 2.5° | 1.80 (20 runs) | 1.89 (20 runs) | 1.86 (20 runs) | 0.607° | schematic | qdiv |
| I/Q phase error, stretch goal | at most 1.5° (stretch) | 1.80 (20 runs) | 1.89 (20 runs) | 1.86 (20 runs) | -0.393° | schematic | qdiv |
| Cases whose output order is not I leading Q, over both input orders and both skews | at most 0 | 0 (20 runs) | 0 (20 runs) | 0 (20 runs) | 0 | schematic | qdiv |
| Monitor reading error for injected errors from -8 to +8 deg | at most 2° | not measured yet | not measured yet | not measured yet | – | not measured yet, because the monitor bench with the controller's SAR through d_cosim is not built yet | monitor |
| Supply power in lock | at most 40 mW | 17.5 | – | – | 22.5 mW | schematic | loop |
| Largest phase error over the last ten reference cycles, transistor loop | at most 100 ps | 39.3 | – | – | 60.7 ps | schematic | loop |
| Phase error at the start of the whole transistor loop run | at least 1000 ps | 1200.6 | – | – | 200.6 ps | schematic | loop |
| Largest phase error over the last ten reference cycles of the settling run (oscillator and dividers behavioural, fitted at the corner) | at most 100 ps | 51.5 | 31.7 | 50.9 | 48.5 ps | schematic, settling run | settle |
| Phase error at the start of the settling run | at least 1000 ps | 1896.7 | 1907.0 | 1902.8 | 896.7 ps | schematic, settling run | settle |
| Feedback frames of the wrong length in ten reference cycles of the whole transistor loop started in lock | at most 0 | 0 | 0 | 0 | 0 | schematic | settle |
| Corrections of the wrong sign for reference offsets of either sign, whole transistor loop started in lock | at most 0 | 0 | 0 | 0 | 0 | schematic | settle |
| Largest model-to-transistor difference in the phase-step response, share of the step | at most 20% | 2.36 | – | – | 17.6% | model against schematic | loop |
| Largest difference between the model and the settling run in the phase-step response, share of the step | at most 20% | 7.02 | 7.09 | 6.79 | 12.9% | model against schematic | settle |
| Failed checks of the self-checking logic bench | at most 0 | 0 | – | – | 0 | model | logic |
| Cases run by the logic bench | at least 10 | 19 | – | – | 9 | model | logic |
| Worst setup slack of the routed logic, slow and fast, 5% derate | at least 0 ns | not measured yet | not measured yet | not measured yet | – | not measured yet, because the controller's OpenROAD flow is not built yet | flow |
| Worst hold slack of the routed logic, slow and fast, 5% derate | at least 0 ns | not measured yet | not measured yet | not measured yet | – | not measured yet, because the controller's OpenROAD flow is not built yet | flow |
| Routing and antenna violations of the routed logic | at most 0 | not measured yet | not measured yet | not measured yet | – | not measured yet, because the controller's OpenROAD flow is not built yet | flow |
| Ring frequency of band 7 with vctrl 50 mV inside the window's fast end | at least 820 MHz (own row) | 1239.4 | 864.2 | 1826.4 | 44.2 MHz | schematic | tuning |
| Channels whose band, picked by the controller's search rule at the pump's preset, misses the channel inside the window | at most 0 (own row) | 0 | 0 | 0 | 0 | schematic | tuning |
| Channels whose band, picked at the corner's temperature, misses the channel inside the window at the other temperature extreme | at most 0 (own row) | 0 | 0 | 0 | 0 | schematic | temperature |
| Peak-to-peak time interval error of the differential I output, clock path with pump and filter, 20 mV at 10 MHz on vdd | at most 80 ps (own row) | 69.3 | 62.9 | 73.1 | 6.88 ps | schematic | ripple |

Four rows are not measured in this run. The monitor row was not yet read inside the sign-off then; it is now, and Monitor below gives its figures. The setup slack, hold slack and routing rows need the controller's OpenROAD flow, which is not built yet.

The specification judges its binding rows at the slow corner after extraction unless a row states otherwise. Every figure here is a schematic or model figure of the schematic divider. In the clean-clone sign-off run of commit add96bf, on the extracted divider, the I/Q error over mismatch is at most 1.86° (60 runs, 7 of them over the stretch 1.5°) and row cold_band misses no channel at any corner, with 31.7 mV of least margin at slow. That run lost its model bench to the bench's time limit (doc/failures.md, "Sign-off beside the monitor runs"), so this table stays the schematic run until a whole extracted run has every row.

Two stretch rows are missed, and they gate nothing. The integrated jitter is 11.6 ps against the stretch 10 ps, and the I/Q error exceeds the stretch 1.5° in 8 of the 60 divider runs (worst 1.89° at slow).

Jitter and phase noise are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's phase noise is computed from its impulse sensitivity function and the device noise of .noise at points of its cycle. The pump noise comes from .noise of the pump and the filter resistor's from 4kTR, and the reference is an assumed crystal, not a measurement. The supply jitter and the time interval error of the ripple run are deterministic responses to the ripple, not random jitter.

## Plots

The plots are drawn by doc/plots.py from a sign-off run folder, and they have not been redrawn from the sign-off run of commit 2788bbe. lock_typical.png comes from the sign-off run of commit a1d6f8e, and the other four from the sign-off run of commit 3aac679. The circuits and the controller are the same in those runs as in commit 2788bbe, but some benches have changed since, so a plot can differ slightly from the table.

![Output frequency of every band over the control window at each corner, schematic](tuning.png)

![Phase error and vctrl of the whole transistor loop after a phase step, typical, N = 14, schematic](lock_typical.png)

![Settling runs at every corner against the loop model, N = 14, schematic settling run and model](settle.png)

![Output phase noise by source, typical, model estimate](noise_typical.png)

![I/Q phase at the spine over ten mismatch samples at each corner and frequency, schematic](iq_spread.png)

## Monitor

The monitor reads the quadrature error as the average of an XOR of two clocks, which is vdd·(0.5 + e/180° + d/180°) for an error e and a pulse-width error d of the gate. It compares the average with a 32-tap ladder that spans 0.9 V ± 160 mV ratiometrically, 1° of a single XOR reading a code. A read converts XOR(i_p, q_p) and then XOR(q_p, i_n). The second pair keeps the order of the gate's inputs and turns the sign of e, so half the difference of the two codes is e, with d, the drive's imbalance and the comparator's offset cancelled. The result comes in half-degree steps with up to 0.5° of quantisation.

| Block | Design |
|---|---|
| xoravg | One inverter on each of i_p, i_n, q_p and q_n, so the four outputs carry equal loads. Transmission gates pick the pair, a CMOS XNOR and inverter form the XOR, and two poles of 50 kΩ res_high_po and 0.2 pF MIM, about 10 ns each, average it. The ripple stays below 1 mV at 300 MHz and a step settles within five reference cycles. |
| ladder | Taps of 490 Ω res_high_po between two ends of 74 units, each of four long segments. A binary tree of native switches (nfet_03v3_nvt, 1/0.5 µm) selects the tap. The ladder draws about 20 µA. |
| comparator | Preamplifier with low-threshold inputs, StrongARM latch and set-reset latch, clocked in the low half of clk_ref. |

Bench monitor (benches/monitor.sh) runs xoravg, the ladder and the comparator on transistors, with the controller in Icarus through d_cosim running its own successive approximation and returning the result through its MONITOR register (host benches/monitor_host.sv, one input vector for clk_ref and cmp_out and one output vector for the ladder code, cmp_clk and chop). The four clocks come from sources through 200 Ω, each loaded by its 200 fF spine, and five errors, 0, +8, −8, +4 and −4°, are read in one transient, with jumps of up to 16° between reads (the runs in the table below read nine errors from −8 to +8° in 2° steps, with the bench of that time). The bench prints the largest reading error, the pulse-width error that the chop cancels (xor_error_deg), the worst analog half difference against the injected error (chopped_error_deg) and the tap's settling at the comparator's decisions (ladder_settle_mv). Bench monitor_path drives the extracted divider, its buffers, the order detector and the pair exchange with the ring's phases in both orders and compares the reading with the differential I/Q error of the same run. Both benches run in the sign-off, and rows monitor_error_cold_crossing and monitor_error_typical_cold read the monitor at ss and tt at 1.71 V and −40 °C.

These runs were made with `signoff sim` one bench at a time (run folders build/sim/m4-typical, m4-slow and m4-fast, bench monitor, and build/sim/p2-typical, p2-slow and p2-fast, bench monitor_path at 400 MHz), on the circuits, controller and benches of commit af8c66c with the bench's largest step cut from 40 to 30 ps, which is the state of the commit after it, schematic except for the extracted divider of monitor_path. The tap's settling is its distance 0.5 ns before each decision from its value 19 ns later, worst over the 90 decisions of a run.

| Corner | Clock (MHz) | Reading error (deg) | Pulse-width error cancelled (deg) | Worst analog half difference (deg) | Tap settling (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| typical | 300 | 0.5 | −0.10 | 0.09 | 0.55 | 369 |
| typical | 400 | 0.5 | +0.18 | 0.09 | 0.37 | 397 |
| slow | 300 | 0.5 | −0.04 | 0.03 | 0.66 | 377 |
| slow | 400 | 0.5 | +0.18 | 0.06 | 0.64 | 398 |
| fast | 300 | 0 | −0.63 | 0.07 | 0.57 | 397 |
| fast | 400 | 0 | −0.59 | 0.10 | 0.29 | 449 |
| ss, 1.71 V, −40 °C | 400 | 0.5 | +2.21 | 0.15 | 0.55 | 399 |
| tt, 1.71 V, −40 °C | 400 | 0 | +1.18 | 0.14 | 0.35 | 400 |

Every reading error is the quantisation of a whole-degree error read in half-degree steps. The CPU seconds are those of nine runs sharing the eight cores. The clean-clone .ci/run of commit 8c0abc1 ran the same decks and printed the same figures, in 491 to 548 CPU seconds a run at the corners and 347 and 354 at the two crossing rows.

Bench monitor_path at 400 MHz, extracted divider:

| Corner | Order | Swap (V) | Reading (deg) | Differential error (deg) | Reading error (deg) |
|---|---|---|---|---|---|
| typical | Q after I | 0 | +0.5 | +0.35 | 0.16 |
| typical | Q before I | 1.8 | −0.5 | −0.12 | 0.38 |
| slow | Q after I | 0 | +0.5 | +0.27 | 0.23 |
| slow | Q before I | 1.71 | 0 | −0.05 | 0.05 |
| fast | Q after I | 0 | 0 | +0.40 | 0.40 |
| fast | Q before I | 1.89 | 0 | −0.14 | 0.14 |

The project's own row monitor_path_error allows 2°. These runs took 710, 655 and 994 CPU seconds at typical, slow and fast, beside six other runs, and the same runs in the clean-clone .ci/run of commit 8c0abc1 gave the same figures in 605, 522 and 719.

doc/crossings.md gives the readings at sf and fs, and doc/failures.md the monitor's design history.

## Drawn divider

The quadrature divider (qdiv) is the one drawn block. layout/qdiv.py draws it with klayout.db from plain shapes on the kit's layers (`make layout` writes build/gds/qdiv.gds). One function draws the I half, with the quads that drive the I outputs, their loads, the coupling capacitors and bias resistors of two ring phases, and the same function mirrored about the vertical axis draws the Q half. Each output is reached by the same set of connections (four quad drains, four quad gates, two loads and one start-kick drain) on metal2 buses of equal length. The gate buses run at 1.2 µm pitch, because at 0.8 µm their coupling weakened the ring's injection enough that the divider lost lock at the window's slow end at fast and 125 °C (doc/failures.md). The start-kick capacitor sits on the axis, and the substrate is tied by four tap strips joined at both ends.

signoff/qdiv.toml holds the divider alone, with its layout and schematic, and includes the locked row iq_error_drawn. Its bench is bench qdiv of the loop (benches/qdiv.sh), run on the extracted divider with the rest of the divider path taken from the schematics. The figures below come from the signoff run of signoff/qdiv.toml at commit 7eaff2c, with 150 fF coupling capacitors. The capacitors are now 210 fF (doc/failures.md, "Divider lock at the window's slow end"), and the signoff run of signoff/qdiv.toml in the clean-clone CI of commit 21a0636 gives 0.26 / 0.35° at typical, 0.27 / 0.31° at slow and 0.23 / 0.42° at fast (extracted), with 394.2 fF of wiring in all, 12.3 fF on each ring input and 27.2 fF on each gate net. The extracted netlist is also what every bench of signoff/lanepll.toml simulates, through the divider's layout key.

| Figure | Limit | Value | Source |
|---|---|---|---|
| Cell area | | 4911.9 µm² | layout |
| Wiring capacitance of the divider's nets | | 381.4 fF (60 fF of wire estimates in the schematic before) | extracted |
| Wiring on each output (oip, oin, oqp, oqn) | | 43.1, 44.8, 46.8, 43.9 fF | extracted |
| Wiring on each gate net (gip, gin, gqp, gqn) | | 24.6, 24.4, 24.3, 24.6 fF | extracted |
| Wiring on each ring input (ip, in, qp, qn) | | 9.0, 9.0, 9.1, 9.1 fF | extracted |
| DRC errors, kit KLayout deck and Magic full rules | 0 | 0 and 0 | layout |
| LVS, netgen | match | match | layout and schematic |
| I/Q phase error of the extracted divider with 5° input skew of either sign, both input orders, 300 / 400 MHz output (typical) | at most 2.5° | 0.25 / 0.33° | extracted |
| The same at slow | at most 2.5° | 0.25 / 0.28° | extracted |
| The same at fast | at most 2.5° | 0.22 / 0.39° | extracted |

These I/Q figures carry no mismatch, so they show the layout's own asymmetry. The spread over mismatch samples is in the results table (bench qdiv).

![Layout of the drawn divider, qdiv](qdiv_layout.png)
