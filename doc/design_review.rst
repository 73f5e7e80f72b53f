Design review
=============

The plan was reviewed before any circuit was designed, and a second review of the plan and the specification added cases C1 to C6. A review of the first transistor loop added R11 to R17, a review of the monitor and the sign-off time added R18 to R21, runs at ss, 1.71 V and −40 °C added R22 to R24, the monitor's redesign added R25, and runs at the crossings of the specification's ranges added R26 to R34. R26 to R29 and R32 to R34 are fixed in the design, though the static offset at ss, 1.71 V, −40 °C that the lower pump current brings is open (lock_cold_crossing and lock_sign_cold_crossing in ``signoff/pending``). R30 and R31 (the controller's clock crossings and its flow) are open, under the logic rows in ``signoff/pending``. Each row gives the failing case, its severity, the fix taken into the design, and the test or run that covers it. A covering test that is not built yet is named by its key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A symmetric-load ring runs at f proportional to Vov, so Kring is 1.2 to 1.6 GHz/V at 700 MHz, and a pump and filter sized for 300 MHz/V put the crossover at 4 to 8 MHz with too little phase margin. Plain pfet loads are off at the window's slow end.
     - high
     - Loads are pfet_01v8_lvt. The crossover is Icp·R·fref/(2π·Vov). Icp is 12 to 33 µA, R is 9 kΩ, C1 is 78 pF and C2 is 2.0 pF.
     - The model's rows bandwidth_low, bandwidth_high and phase_margin at every corner (bench ``model``), after the controller's own search and trim on every channel. Bench ``tuning`` prints Kring per band at the window ends and at the preset.
   * - R2
     - At vdd − 0.5 V the lvt loads sit at threshold, a mid-window preset reads every band slow, band 7 misses 800 MHz at slow, and the fast corner drives the divider far above its range.
     - high
     - The window is 0.45 V to vdd − 0.75 V, the preset is vdd − 1.2 V, and the bands are sized at the corners. Coverage counts only points where the output is the ring divided by two.
     - Bench ``tuning`` at every corner (rows range_low, range_high, band_overlap). Logic cases ``ring_scaled_n16_1pct_beyond_band7`` and ``ring_scaled_n16_10pct_beyond_band7`` read every band below the target.
   * - R3
     - At N = 15 a swallow flag that clears one edge late gives 14-cycle frames, and a ratio change can load a mixed frame.
     - high
     - The reload takes priority at A = M, mc stays low after the reload at A = 0, and m4 and A load only at the terminal count.
     - Bench ``fbdiv`` at every corner: all five ratios and a change from 375 to 400 MHz (row divider_ratio).
   * - R4
     - The metal3 plates of the filter add about 0.3 pF from vctrl to substrate, so vctrl stops following vdd at 10 MHz and the ring's supply jitter exceeds 100 ps.
     - high
     - Both filter capacitors have their metal3 plate on vdd, and 25 fF from vctrl to vss stands in the schematic for the layout's stray capacitance. The pump's rework (R28, R29) put the fast clamp's gate, the hold amplifier's 32 sinks and the hold capacitor's switch on vctrl, which held it toward vss (4.9% of a 10 MHz ripple unfollowed at slow against 2.2% before, row ripple_run 80.64 ps). The clamp tap's capacitor now returns to vdd, the clamp pairs are smaller at the same W/L, and the sinks join vctrl through one switch that conducts only while preset is high.
     - The supply_jitter row from the ring's pushing, measured with the pump and the loaded filter at 10 MHz (bench ``model``), and row ripple_run, a transistor run of the clock path with the pump, the filter and the ripple at every corner (bench ``ripple``). The run without the stray capacitor is not built. After the mend of the pump's vctrl loads, ``make ripple`` gives 55.28 ps at slow and 71.38 ps at ss, 1.71 V, −40 °C (schematic, doc/attempts/ripple_after_pump.md).
   * - R5
     - The ring swings from vdd down to vctrl, which puts the divider's transconductors in triode for over half of every cycle.
     - medium
     - The ring phases are AC-coupled through cap_mim_m3_1 onto gates biased at about 0.9 V by divbias through res_high_po.
     - Bench ``tuning`` drives the divider from the ring itself. Bench ``qdiv`` drives it at the ring's levels through the ring's source resistance and load (rows iq_error and iq_sequence, ten mismatch samples at every corner).
   * - R6
     - A target just beyond band 7 leaves every status bit low forever, or restarts the search every 41 µs.
     - medium
     - Lock must come within 16 windows after a search, or cal_fail is set, the nearest band is held with preset asserted, and no search restarts until a register write.
     - Logic cases ``ring_scaled_n16_1pct_beyond_band7``, ``ring_scaled_n16_10pct_beyond_band7``, ``ring_scaled_n12_1pct_below_band0`` and ``ring_scaled_n12_10pct_below_band0`` (bench ``logic``): one search, cal_fail, preset held and no lock in each.
   * - R7
     - With the reference stopped, the pump drives vctrl to its rail and the ring stalls while lock stays high.
     - medium
     - The pump clamps vctrl to the window, and a feedback-domain counter clears lock and sets lol.
     - The pump's clamps hold vctrl within 10 mV of their taps at full current (pump bench runs at slow and fast). Logic case ``reference_stopped_20us``. Bench ``refstop`` at fast (phase detector, pump, filter and ring, reference stopped after 200 ns in lock): rows reference_stop_ring (ring frequency over the last 50 ns) and reference_stop_clamp (final vctrl beyond the window's slow end) are met. Row reference_stop_slowest is pending: the high clamp takes hold about 150 ns after the stop, vctrl peaks at 1.525 V and the ring slows to 31 MHz meanwhile, though it never stops.
   * - R8
     - Nothing drives the enables or the counter reset, so the first feedback edge falls anywhere in the reference period.
     - medium
     - The controller drives ring_en, div_en, cp_en and fb_rstn and releases fb_rstn on a reference edge. The pump is enabled only after the first feedback edge has reset the phase detector.
     - The Icarus reset test (``make rtl-test``) checks every output in reset and the order of the enables after it. Benches ``settle`` and ``loop`` print the first feedback edge's offset from the releasing reference edge.
   * - R9
     - The first bench table adds up to about 250 CPU-minutes, over the 30-minute aim.
     - medium
     - The whole loop runs 1.0 µs after a 1.2 ns step, faults are aimed at short benches, and runs that only the project's own rows read (bench ``temperature``) are benches of their own, which the sign-off queues after the specification's rows (see R21).
     - CI prints each bench's seconds and the CPU seconds of each simulation part. The loop's two-run form (R13) replaces the slow and fast whole-loop runs. The .ci/run of commit a1d6f8e in a clean clone took 98 minutes, and with the extracted divider (commit 21a0636) 99 minutes, on slower machines. The clean-clone .ci/run of commit e108de2 took 31.3 minutes (R21), so the 30-minute aim is still missed. Benches monitor and monitor_path run inside the sign-off since R20.
   * - R10
     - The monitor and I/Q budgets summed to exactly their limits, and the XOR's unequal drive into a small averaging resistor reads 1.1° off at slow.
     - medium
     - The first averaging resistor is at least 50 kΩ, and each budget leaves 15% of its limit unallocated. The chop of R25 also cancels what remains of the drive's imbalance, because it adds the same share of the supply to both codes.
     - Row monitor_error of bench ``monitor`` at every corner and both clocks in CI (R20).
   * - R11
     - The pump's preset tap (vdd/3) is not the vdd − 1.2 V that the benches assumed, and at slow band 7 reaches 800 MHz only 12 mV inside the window's end.
     - high
     - Every bench takes the preset from the pump's tap. The tap is now 5/12 of vdd, the middle of the window, so every channel locks within about half a band of mid-window, where the gain spreads least (see R12). A band that does not reach the channel at the preset is still kept when it is the nearer one. The band segments were resized with the ring's supply fix (R17), and band 7 at slow reaches about 870 MHz at 0.50 V on the schematic divider. The drawn divider adds about 9 fF of wiring to each ring phase.
     - Bench ``tuning`` at every corner: row top_band_reach (band 7 with vctrl 50 mV inside the window's fast end, at least 820 MHz), row channel_reach (the band that the search rule picks at the preset reaches each channel inside the window); bench ``temperature`` at every corner: row cold_band (that band still reaches its channel at the other temperature extreme).
   * - R12
     - The pump's full trim gives 0.83 to 2.14 MHz over the channels and corners, outside 1.15 to 1.75 MHz.
     - high
     - The pump gives 4 + trim cells of the preset tap (5/12 of vdd) over 114 kΩ, 25.8 to 70.7 µA at typical. A preset at mid-window and a per-band trim table, reset from the loop model at the three corners, hold the crossover on every channel. R28 and R29 replaced both the unit and the table.
     - Rows bandwidth_low, bandwidth_high and phase_margin from bench ``model`` at every corner, after the controller's own search and trim. Fault ``trim2_segment_always_on`` leaves the eight cells of segments 4 to 7 on, so every code below 7 carries more current than the controller aims at (codes 0 to 3 get 12 to 15 cells instead of 4 to 7), which moves bandwidth_high, the model's row that a circuit fault must move. The own row pump_trim_steps of bench ``pump`` holds each trim code's current to L/4 of code 0 (L = 4, 5, 6, 7, 8, 10, 12 and 15 cells).
   * - R13
     - The whole transistor loop is still settling at slow after 1.8 µs and costs 35 to 47 CPU-minutes a corner.
     - high
     - Bench ``settle`` gives the two-run form at every corner: a settling run with the oscillator and dividers behavioural and fitted to the block runs of the corner, then ten reference cycles of the whole transistor loop started in lock with a reference offset of each sign. The whole loop runs at typical only.
     - Rows lock, phase_step, lock_count, lock_sign, ref_spur and model_agreement_settle (bench ``settle``, every corner); lock_typical, phase_step_typical, power and model_agreement (bench ``loop``, typical).
   * - R14
     - The prescaler loads i_p with about 14 µm of gate, the dummies on the other outputs with 3 µm.
     - medium
     - clockload is a copy of the prescaler's twelve clocked devices and its clock wire, and sits on i_n, q_p and q_n in the loop and on all four outputs in benches ``tuning``, ``ripple`` and ``qdiv``. A clock-path deck at slow with the real prescaler on one output and clockload on its twin gave crossings 0.3 to 0.5 ps apart, against 2 ps with the first dummies.
     - Bench ``qdiv`` with the copied loads (rows iq_error and iq_sequence). The slow-corner comparison deck is a design run outside sign-off.
   * - R15
     - The divider's output order follows the ring's, so I leads Q for one ring order only.
     - medium
     - A kit flip-flop clocked by i_p samples q_p on the spine, and transmission gates after the divider exchange the I and Q pairs (each input and output carries one gate that is on and one that is off, so both positions load the divider alike). The first cut inverted the Q pair instead, which put the divider's output duty error into the I/Q phase (doc/failures.md). The controller latches qorder XOR the swap in use after start-up and drives qswap, with a register override.
     - Bench ``qdiv`` at every corner, both input orders and both skews, each order run with the swap that the detector calls for in it and the detector read in the same run, where a reading that would make the controller change the swap counts as a sequence error (rows iq_sequence and iq_error; it also prints detector_errors). Logic cases ``ring_order_reversed`` and ``swap_override``.
   * - R16
     - With mismatch on, the first cut's buffers spread the differential I/Q crossing at the spine from 84.8° to 95.2°.
     - high
     - Each buffer is two DC-coupled resistor-loaded pairs with long tails from one shared bias, then a pair of AC-coupled self-biased inverters held complementary by a weak latch, so an inverter's offset moves its duty cycle rather than its delay.
     - Bench ``qdiv``: rows iq_error (and the stretch row) at the differential crossings of the buffered outputs, rising and falling, with mismatch in every device of the path, ten samples at every corner at 600 and 800 MHz, on the extracted divider since the layout (clean-clone .ci/run of commit 21a0636: worst 1.86°; an earlier set of samples at commit 7eaff2c reached 2.76°, doc/failures.md). signoff/qdiv.toml holds the extracted divider alone without mismatch (row iq_error_drawn).
   * - R17
     - The ring moves by 189 MHz/V of supply at 10 MHz, about 171 ps peak to peak for 20 mV of ripple against 80 ps.
     - high
     - The tails were in triode, so their current followed vdd. The input pairs are lvt, the tails twice as wide, the base loads have no switch and the band switches are twice as wide, which brings the pushing to 55 to 74 MHz/V with the pump and filter attached. The rest comes mostly from the 3% of the ripple that vctrl does not follow through the filter.
     - Row supply_jitter from bench ``model`` at every corner, from the pushing measured with the pump and filter attached, and row ripple_run from the transistor clock path with the ripple (bench ``ripple``).
   * - R18
     - The ladder's tap passed through five standard-threshold transmission gates and carried 0.2 pF. At ss, 1.71 V and −40 °C, 160 ns after a code step from 24 to 20, the tap was still 28.8 mV off, and a read of +4° gave +12.5°. At the sign-off corners the same tap settled within 0.33 mV.
     - high
     - The tree's switches are native devices (nfet_03v3_nvt, 1/0.5 µm), which conduct at the taps' 0.70 to 1.10 V despite their body effect and turn off with the gate at vss. The tap carries no capacitor, the ladder's unit is 490 Ω and each end is four segments. The tree's own charge, not its resistance, set the settling, so the narrow switch settles fastest. In standalone runs of the ladder and comparator (schematic, doc/attempts/monitor_read.md) a code step of the successive approximation settles within about 0.5 mV in the 20 ns before the comparator fires, and the off switches leak under 6 µV into the tap at ff, 1.71 V and 125 °C.
     - Bench ``monitor`` prints ladder_settle_mv, the tap's distance 0.5 ns before each decision from its value 19 ns later, with the code step before the worst, at every corner and at the crossing rows ``monitor_error_cold_crossing`` (ss, 1.71 V, −40 °C) and ``monitor_error_typical_cold`` (tt, 1.71 V, −40 °C) in CI. In the clean-clone .ci/run of commit 81333ea it is at most 0.66 mV (schematic), 0.55 mV at ss, 1.71 V, −40 °C.
   * - R19
     - The XOR's pulse-width balance rested on one sizing ratio of its stacks and inverter. With the average preset the mean XOR output at 400 MHz read +2.0° at ss, 1.71 V, −40 °C and +1.2° at tt there, against 0.4° at the sign-off corners.
     - high
     - The monitor chops (R25): it reads XOR(i_p, q_p) and then XOR(q_p, i_n), which keeps the order of the gate's inputs and turns the sign of the error, and the controller returns half the difference. The gate's pulse-width error, the drive resistance of the average and the comparator's offset cancel. The sizes of the gate are routine.
     - Bench ``monitor`` prints xor_error_deg (the pulse-width error that the chop cancels, mean of both pairs' averages over the nine reads) and chopped_error_deg (the worst analog half difference against the injected error) beside the reading, at every corner and crossing row.
   * - R20
     - Every run of bench monitor stopped before its seventh read, a run cost 1.5 to 2.5 CPU-hours, and row monitor_error was measured outside the sign-off.
     - high
     - The average's two poles are 10 ns each, so a read settles in five reference cycles. The controller resolves one bit a cycle with a comparator clock gated from the reference's low half, and a chopped read takes 21 cycles (0.84 µs) against 105. The bench drives the ladder and comparator through the controller's output resistance rather than kit buffers, loads the four clocks with their spine, and takes a 30 ps step.
     - Row monitor_error of bench ``monitor`` inside the sign-off run of signoff/lanepll.toml, at 300 and 400 MHz at every corner, and the project's own row monitor_path_error of bench ``monitor_path`` (the extracted divider and its buffers in both input orders, read against the differential error of the same run) at 400 MHz at every corner; .ci/run prints each run's CPU seconds. In the clean-clone .ci/run of commit 8c0abc1 every monitor run read within 0.5° of its error in 491 to 548 CPU seconds (347 and 354 at the two crossing rows), and monitor_path within 0.40° in 522 to 719.
   * - R21
     - The clean-clone CI runs took 92 to 99 minutes of the 120 allowed, the whole transistor loop started 33 to 44 minutes in, the clock-path sweep ran sixteen times, and the divider bench paid the divider's start twice in the reversed input order.
     - medium
     - The locked rows start the whole loop first, then the settling runs, the model, tuning, the divider and the feedback divider, and the project's own rows follow longest first. Bench ``temperature`` runs the eight bands at the preset and the window's fast end instead of the whole sweep. Bench ``qdiv`` starts each order with the swap that the detector calls for. Bench ``model`` runs the ring's noise at typical only, where the jitter row is judged, and bench ``pump`` runs only the static sweep that its row reads. Benches ``settle`` and ``loop`` run the ring table, the pump and the filter, and no noise or pushing. After the cold crossing's runs came in, bench ``monitor`` reads five errors in 4° steps, bench ``sensitivity`` sweeps only the bands that the search picks and starts each drive search from the last frequency's result, bench ``temperature`` fits its windows to the ring's measured speed at the other extreme, the divider's drive comes from one ring run that stops at the picked band, the pump's preset and taps run apart from its static currents, and each ring table window holds two periods of its own band.
     - .ci/run prints each bench's wall and CPU seconds and the CPU time of the whole run. Its clean-clone run of commit e108de2 took 31.3 minutes and 194 CPU-minutes (specification rows 25.1 minutes, faults 5.3), with every figure of the specification's rows unchanged against a sign-off run of commit 85a71e6 but the I/Q error, 1.8586° against 1.8603° (doc/failures.md, "Sign-off time, third try"). The 30-minute aim is still missed, because the whole transistor loop (1377 CPU seconds) bounds the specification rows and the faults follow it. The clean-clone .ci/run of commit 8c0abc1, with the monitor's eight runs and the divider path's three inside the sign-off, took 56.1 minutes and 371.5 CPU-minutes (specification rows 48.9 minutes, faults 5.9). With the cold crossing's runs, the clean-clone .ci/run of commit a826d42 took 92.4 minutes and 650.9 CPU-minutes, and after the cuts above that of commit b2513fc took 80.8 minutes and 584.8 CPU-minutes (specification rows 70.5 minutes, faults 8.9), still over the 75 minutes that CI must keep to (doc/failures.md, "Sign-off time, fourth try"). With the ring table and pushing on the ring with its divider and the runs inside benches side by side, that of commit 71dcbb1 took 64.9 minutes and 491.3 CPU-minutes (specification rows 60.4 minutes, faults 3.4), within the 75 minutes (doc/failures.md, "Sign-off time, fifth try").
   * - R22
     - At ss, 1.71 V and −40 °C the pump's trim steps are 50.2% off against 2%. pbias sits near 0.395 V, below what the lone PMOS pass can hand to each source segment's gate, so the down current steps about 5% a code.
     - high
     - Each source segment's gate is passed by a transmission gate whose NMOS half carries pbias. The sink passes stay NMOS and are 1 µm wide, because nbias (0.67 to 0.77 V) leaves a PMOS half no gate drive.
     - Row pump_trim_steps_cold_crossing of bench ``pump`` at ss, 1.71 V, −40 °C in CI, beside row pump_trim_steps at the three corners. The hot crossing's figure is in doc/crossings.md.
   * - R23
     - At ss, 1.71 V and −40 °C benches tuning and settle stop at the probe, with no steady ring at the window's slow end, and the ring at the preset runs slower than every channel.
     - high
     - The ring never stopped: it starts after about 45 ns and runs at 74 to 143 MHz at the slow end there, and the probe's windows held less than a period. The probe now holds four periods of a 70 MHz ring and every plateau settles for three of its own periods. Band 7 then gave 773 MHz at 0.50 V against 820, because the loads' threshold rises at cold. Each phase's MIM load is 105 fF instead of 133 fF, so the ring runs about 12% faster everywhere. The search at the preset then picks band 7 for every channel at the cold crossing, as it does for most channels at slow, and each channel locks inside the window.
     - Rows range_low, range_high, band_overlap, top_band_reach and channel_reach of bench ``tuning`` and row cold_band of bench ``temperature`` at ss, 1.71 V, −40 °C in CI (the rows named ``*_cold_crossing``). Bench settle at both crossings in doc/crossings.md. At the cold crossing the loop's bandwidth after trim and bench settle's spur and correction sign miss, which ``signoff/pending`` lists under ``cold_crossing_loop``.
   * - R24
     - At ss, 1.71 V and −40 °C the ripple run gives 91.7 ps of time interval error against 80 ps.
     - high
     - The pump's input low-pass and the bodies of the two resistors on vctrl return to vdd, so vctrl follows the ripple more closely, and every clock-buffer stage ahead of the spine driver runs from a filtered supply made by a native follower. The faster ring of R23 lowered the ring's own pushing as well. The figure went from 91.7 to 89.1, 85.5 and 72.6 ps over three attempts (doc/attempts/ripple_run_cold_crossing.md).
     - Row ripple_run_cold_crossing of bench ``ripple`` at ss, 1.71 V, −40 °C in CI.
   * - R25
     - Change of architecture for R19 and R20: the monitor's read, its ports and its register.
     - medium
     - xoravg takes i_p, i_n, q_p, q_n and chop. Each clock output sees one inverter, and a transmission-gate pair selects (i_p, q_p) with chop low and (q_p, i_n) with chop high. The controller converts both pairs and returns code_a − code_b as a signed six-bit result in MONITOR[5:0], half degrees a step. cmp_clk is the reference's low half gated per bit, and cmp_out is sampled at the next rising edge with no synchroniser, because the comparator fires from the controller's own clock and settles 20 ns before that edge.
     - Logic case ``monitor_read_plus6_deg_pulse_width_plus3_deg`` and the model's unit test of the chop, bench ``monitor`` at every corner and crossing row, and doc/controller.md for the read's timing.
   * - R26
     - At fs, 1.71 V, 125 °C with low R and C, bench tuning read no divided output at 44 of 57 plateaus. The divider path needed 1.18 to 1.40 V pk-pk differential to divide with a 500 to 900 MHz ring, while the ring gives 1.13 to 1.28 V at the window's slow end there, and a stopped divider stays stopped in a noiseless run because its start kick runs only when div_en rises.
     - high
     - The transconductors and tails ran in triode there, because the bias rises 65% and the replica set vbias at 1.15 V. The replica is now a quarter of the transconductors' current density, which lowers vbias by 0.15 to 0.22 V, and the quad-source and split-tail resistors are 5.2 kΩ and 257 Ω. The path now divides from 0.74 V at every corner tried on the schematic and from 0.83 V with the extracted divider (doc/attempts/divider_sensitivity.md). The controller restarts the divider at the start of every search (div_en low for 320 ns, then high).
     - Row divider_margin of bench ``sensitivity`` at every corner and at the crossings of signoff/crossings.toml: the least ratio of the ring's swing at each band at the preset and at each channel's lock point to the divider's sensitivity at that frequency, at least 3 dB. The tuning rows at fs_hot, sf_cold and ff_hot in signoff/crossings.toml. Logic cases ``divider_restart_every_search``, ``divider_stopped_in_lock_relocks`` and ``divider_stopped_mid_search_restart_write``. Single ``signoff sim`` runs of the mended divider (extracted) give 6.84 dB at slow, 4.45 dB at fs_hot and 4.90 dB at ff_hot, against −0.39 dB at fs_hot before, and bench tuning at fs_hot then divides at all 56 points and meets its rows (doc/crossings.md).
   * - R27
     - Bench qdiv drove about 1.74 V pk-pk differential at the divider's inputs, while the ring gives 1.34 to 1.75 V at the lock points of the channels that the bench reads, and the divider's accuracy had a cliff just below the bench's drive.
     - high
     - Bench qdiv runs the ring with the divider on its phases at the corner, takes the band that the search picks at the preset and the vctrl where that band meets the channel, and drives the divider with the ring's fundamental, third harmonic and common mode there, corrected for the 1 kΩ, the 105 fF and the divider's own input current. The divider's lower sensitivity (R26) moves the cliff away from the ring's swing.
     - Rows iq_error and iq_sequence of bench ``qdiv`` at every corner with ten mismatch samples, and the same rows with five samples at the crossings of signoff/crossings.toml. ``make qdiv CORNER=slow`` gives at most 1.94° with the bench's old drive and the old divider, 1.91° with the ring's drive and the old divider, and 1.60° with the ring's drive and the mended divider, and the fs_hot run gives 1.75°, with no sequence error in any (extracted divider).
   * - R28
     - At ss, 1.71 V, −40 °C every channel locked on band 7 at about 1690 MHz/V, and band 7's trim from the controller's table per band gave 2.2 to 2.9 MHz and 44 to 53° in the loop model. Even the lowest code gave 2.0 to 2.3 MHz, because the table could not tell that gain from band 7's gain at slow.
     - high
     - The trim table is gone. After the band is decided, the controller holds vctrl at two gain taps of the pump in turn (the preset ∓ It·Rt/2, with It a unit cell and Rt eight units of the filter's zero resistor), counts one 256-cycle window at each, and picks the trim whose cell count L times the count difference lies nearest GAIN_AIM (726). The count difference carries Kring·Iu·R/N exactly as the bandwidth does, so the product fixes the bandwidth whatever the process, supply, temperature and N. The law is 4, 5, 6, 7, 8, 10, 12 and 15 cells for codes 0 to 7, steps of 25% or less. A count that fails (no feedback at the slow tap, or a difference under 8) sets gain_fail and loads TRIM_SET.
     - Rows bandwidth_low_cold_crossing, bandwidth_high_cold_crossing and phase_margin_cold_crossing (bench ``drift`` at slow, block runs at −40 °C), rows bandwidth_low, bandwidth_high and phase_margin at fs_hot, sf_cold and ff_hot in signoff/crossings.toml, rows pump_tap_margin and pump_tap_settle of bench ``pump``, and logic cases ``gain_between_code_thresholds_n14``, ``gain_count_fails_no_feedback_at_slow_tap`` and ``gain_diff_readable``. ``signoff sim`` runs on the schematic give 1.29 to 1.48 MHz and at least 60.7° at ss, 1.71 V, −40 °C, and 1.30 to 1.58 MHz and at least 59.7° at the three crossings. Bench settle there meets its spur (−37.3 dBc), but the static offset misses rows lock_cold_crossing and lock_sign_cold_crossing (doc/attempts/cold_crossing_offset.md, pending).
   * - R29
     - A trim taken at one temperature left the bandwidth after a locked drift to the other, because the pump's unit fell 10% from −40 to 125 °C while the ring's gain fell a third. Locked at slow and cooled to −40 °C the loop ran at 2.2 to 2.5 MHz and 49 to 53°.
     - high
     - The pump's unit comes from a constant-gm loop on the ring's own load device (pfet_01v8_lvt, L = 0.35), so Iu goes as 1/(k'·Rg²) while Kring goes as k' over the stage capacitance. Part of Rg is xhigh_po, which sets the rise of Iu from cold to hot (1.58 to 1.64 times) to the fall of the gain (0.59 to 0.68 times). Iu·Kring stays within 7% from −40 to 125 °C at ss, tt and ff (doc/attempts/pump_tracking.md). An RC of about 500 kΩ and 1.8 pF filters the cells' gate, which keeps the loop's noise out of the pump.
     - Rows drift_warm_* and drift_cool_* of bench ``drift`` at slow: the loop model with the band and trim picked at one temperature extreme and the blocks of the other, both ways, at ss, 1.71 V. ``signoff sim`` on the schematic gives 1.48 to 1.67 MHz and 58.1° after warming and 1.21 to 1.30 MHz and 62.4° after cooling, no band missed. Logic cases ``drift_in_lock_to_125c_n14`` and ``drift_in_lock_from_125c_n14`` hold lock with no new search.
   * - R32
     - Bench tuning at sf, 1.71 V, −40 °C stopped at its probe, because band 0 at 0.96 V still drifted inside its window and band 7 started only after about 60 ns. Bench model stopped at any corner not named typical, slow or fast, because the model took the temperature from the corner's name.
     - medium
     - The ring probes of benches tuning and model are lengthened try by try, at most four tries, until every plateau rings steadily. The model takes the corner's temperature from the bench (``lanemodel analyse --temp``) and refuses a missing or out-of-range one. The sf and fs crossings have corners of their own in signoff/crossings.toml, and benches/crossing.sh runs a bench with the drawn divider at any crossing from its extracted netlist.
     - ``make crossings``, the shortest bench of every block at every crossing, recorded in doc/crossings.md, and signoff/crossings.toml in CI.
   * - R33
     - The clock buffers' filtered supply needs about 2 µs after vdd is good, and the controller read the order detector about 0.7 µs after reset was released.
     - low
     - The controller waits 64 reference cycles (2.56 µs) after reset with every enable low, then starts the ring and the first search, and reads the order 3.44 µs after rst_n rises, so rst_n can be released as soon as vdd is good.
     - The start-up run from a 2 µs supply ramp (``make startup``, typical, schematic) puts vfilter within 10 mV 1.43 µs after rst_n and reads the order right. The reset test in Icarus and the logic bench run the new sequence.
   * - R34
     - Bench model at the crossings with the table's trims gave 0.69 to 0.73 MHz at fs, 1.71 V, 125 °C, 0.91 to 0.98 MHz at ff, 1.71 V, 125 °C, and up to 3.39 MHz and 44.9° at the cold crossings, a fivefold spread.
     - high
     - As R28 and R29. With the unit following the gain, the trims that the measured gain picks lie between codes 3 and 6 at every corner and crossing run, with room on both sides.
     - Rows bandwidth_low, bandwidth_high and phase_margin of bench ``model`` at fs_hot, sf_cold and ff_hot in signoff/crossings.toml (``signoff sim`` on the schematic: 1.38 to 1.49, 1.36 to 1.58 and 1.30 to 1.53 MHz, at least 60.9, 59.7 and 60.7°), and at the three corners (1.26 to 1.41, 1.38 to 1.48 and 1.31 to 1.52 MHz, at least 61.7, 60.4 and 60.5°).
   * - C1
     - A lost reference cannot clear lock, because the synchroniser, lock and lol all run on the lost clock.
     - medium
     - The feedback-domain missing-reference flag clears lock and sets lol asynchronously, and is released synchronously to clk_ref after the reference returns.
     - Logic case ``reference_stopped_20us``: lol rises while clk_ref is stopped, and lock returns after it.
   * - C2
     - A band chosen cold at slow process on the 400 MHz channel reaches its clamp when the die warms to 125 °C.
     - high
     - Each band spans more than 2:1 across the window and adjacent bands overlap by at least 200 MHz at the ring, so a band chosen at either temperature extreme still reaches its channel at the other.
     - Row cold_band of bench ``temperature`` at every corner: the bands that the search rule picks at the corner's temperature are run over the window's six points at the other temperature extreme (both at typical), and each must hold its channel on a segment of divided points inside the window, the rule of row channel_reach. Runs of ``make temperature`` at typical, slow and fast on the extracted divider (commit 691c0de) and bench temperature in the clean-clone sign-off run of commit add96bf: no channel missed, least margin 237, 31.7 and 142.6 mV.
   * - C3
     - At the fast corner a binary search tries band 4 above 1 GHz, the dividers miss edges, the count reads low, and the search climbs to band 7.
     - high
     - The search runs upwards from band 0 and stops at the first band that reaches the target, so faster bands are never tried.
     - Logic case ``fast_n12_divider_drops_edges_above_1ghz``: the search never passes the first band that reaches the channel.
   * - C4
     - An output held 1% slow counts 253 of 256 edges per window, inside ±4, so lock stays high while the loop slips.
     - medium
     - The count difference accumulates across windows. Lock needs ±1 over four windows and loss of lock is declared past ±2.
     - Logic case ``ring_capped_1pct_slow_n14``: lol within four windows.
   * - C5
     - A channel change from 400 to 300 MHz keeps the old band and trim, so the bandwidth rises to 2.3 MHz at a corner.
     - medium
     - A write that changes N clears lock, asserts preset, changes the ratio with fb_rstn low, and reruns the search and the trim.
     - Logic case ``channel_change_n16_to_n12``: lock clears, one search runs and the new band's trim is loaded.
   * - C6
     - The sequence row counts an error when the output does not follow the input order, so a divider whose order reverses with the ring passes, and one that keeps a fixed order fails.
     - medium
     - The qdiv bench counts errors against one fixed output order (I leads Q) for both input orders.
     - Row iq_sequence of bench ``qdiv``: both input orders, each with the swap that the detector's reading sets, must give I leading Q.
