Design review
=============

The plan was reviewed before any circuit was designed, and a second review of the plan and the specification added cases C1 to C6. Each row gives the failing case, its severity, the fix taken into the design, and the test or run that covers it. A covering test that is not built yet is named by its key in ``signoff/pending``.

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
     - Bench ``tuning`` prints Kring per band at both window ends and at the preset (about 600 to 950 MHz/V at typical, below the first estimate), and bench ``loop`` sets the trim from the Kring it measures at lock. The bandwidth and margin rows wait for the model (``lanepll:spec:bandwidth_low``, ``bandwidth_high``, ``phase_margin``).
   * - R2
     - At vdd − 0.5 V the lvt loads sit at threshold, a mid-window preset reads every band slow, band 7 misses 800 MHz at slow, and the fast corner drives the divider far above its range.
     - high
     - The window is 0.45 V to vdd − 0.75 V, the preset is vdd − 1.2 V, and the bands are sized at the corners. Coverage counts only points where the output is the ring divided by two.
     - Bench ``tuning`` at every corner (rows range_low, range_high, band_overlap). The logic case with every band slow waits for the controller.
   * - R3
     - At N = 15 a swallow flag that clears one edge late gives 14-cycle frames, and a ratio change can load a mixed frame.
     - high
     - The reload takes priority at A = M, mc stays low after the reload at A = 0, and m4 and A load only at the terminal count.
     - Bench ``fbdiv`` at every corner: all five ratios and a change from 375 to 400 MHz (row divider_ratio).
   * - R4
     - The metal3 plates of the filter add about 0.3 pF from vctrl to substrate, so vctrl stops following vdd at 10 MHz and the ring's supply jitter exceeds 100 ps.
     - high
     - Both filter capacitors have their metal3 plate on vdd, and 25 fF from vctrl to vss stands in the schematic for the layout's stray capacitance.
     - The pushing run and the supply_jitter row wait for the model (``lanepll:spec:supply_jitter``).
   * - R5
     - The ring swings from vdd down to vctrl, which puts the divider's transconductors in triode for over half of every cycle.
     - medium
     - The ring phases are AC-coupled through cap_mim_m3_1 onto gates biased at about 0.9 V by divbias through res_high_po.
     - Bench ``tuning`` drives the divider from the ring itself. The I/Q rows wait for the qdiv bench (``lanepll:spec:iq_error``).
   * - R6
     - A target just beyond band 7 leaves every status bit low forever, or restarts the search every 41 µs.
     - medium
     - Lock must come within 16 windows after a search, or cal_fail is set, the nearest band is held with preset asserted, and no search restarts until a register write.
     - Logic bench cases, waiting for the controller (``controller``, ``lanepll:spec:logic_bench``).
   * - R7
     - With the reference stopped, the pump drives vctrl to its rail and the ring stalls while lock stays high.
     - medium
     - The pump clamps vctrl to the window, and a feedback-domain counter clears lock and sets lol.
     - The pump's clamp is part of the chargepump block. The logic case waits for the controller (``controller``).
   * - R8
     - Nothing drives the enables or the counter reset, so the first feedback edge falls anywhere in the reference period.
     - medium
     - The controller drives ring_en, div_en, cp_en and fb_rstn and releases fb_rstn on a reference edge. The pump is enabled only after the first feedback edge has reset the phase detector.
     - Bench ``loop`` prints the first feedback edge's offset from the reference (first_fb_offset_ps). The reset test waits for the controller.
   * - R9
     - The first bench table adds up to about 250 CPU-minutes, over the 30-minute aim.
     - medium
     - The loop runs 3 µs and faults are aimed at short benches.
     - CI prints each bench's CPU seconds, and bench ``loop`` prints its CPU seconds and time steps.
   * - R10
     - The monitor and I/Q budgets summed to exactly their limits, and the XOR's unequal drive into a small averaging resistor reads 1.1° off at slow.
     - medium
     - The first averaging resistor is at least 50 kΩ, and each budget leaves 15% of its limit unallocated.
     - The monitor bench waits (``lanepll:spec:monitor_error``).
   * - C1
     - A lost reference cannot clear lock, because the synchroniser, lock and lol all run on the lost clock.
     - medium
     - The feedback-domain missing-reference flag clears lock and sets lol asynchronously, and is released synchronously to clk_ref after the reference returns.
     - Rule in doc/controller.md. Logic case ``case_reference_loss`` waits for the controller.
   * - C2
     - A band chosen cold at slow process on the 400 MHz channel reaches its clamp when the die warms to 125 °C.
     - high
     - Each band spans more than 2:1 across the window and adjacent bands overlap by at least 200 MHz at the ring, so a band chosen at either temperature extreme still reaches its channel at the other.
     - One ring run outside sign-off at ss and 1.71 V, at −40 and 125 °C: every channel was reached, with the least margin (2.4%) on 800 MHz chosen hot. Not yet a row of bench ``tuning`` (``case_cold_band``).
   * - C3
     - At the fast corner a binary search tries band 4 above 1 GHz, the dividers miss edges, the count reads low, and the search climbs to band 7.
     - high
     - The search runs upwards from band 0 and stops at the first band that reaches the target, so faster bands are never tried.
     - Rule in doc/controller.md. Logic case ``case_search_upwards`` waits for the controller.
   * - C4
     - An output held 1% slow counts 253 of 256 edges per window, inside ±4, so lock stays high while the loop slips.
     - medium
     - The count difference accumulates across windows. Lock needs ±1 over four windows and loss of lock is declared past ±2.
     - Rule in doc/controller.md. Logic case ``case_slow_drift`` waits for the controller.
   * - C5
     - A channel change from 400 to 300 MHz keeps the old band and trim, so the bandwidth rises to 2.3 MHz at a corner.
     - medium
     - A write that changes N clears lock, asserts preset, changes the ratio with fb_rstn low, and reruns the search and the trim.
     - Rule in doc/controller.md. Logic case ``case_channel_change`` waits for the controller.
   * - C6
     - The sequence row counts an error when the output does not follow the input order, so a divider whose order reverses with the ring passes, and one that keeps a fixed order fails.
     - medium
     - The qdiv bench counts errors against one fixed output order (I leads Q) for both input orders.
     - Waits for the qdiv bench (``lanepll:spec:iq_sequence``).
