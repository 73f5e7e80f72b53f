# Controller

The controller is the SystemVerilog logic that starts the PLL, selects its band and pump trim, watches lock and reads the quadrature monitor. It runs on the 25 MHz reference (clk_ref). It is not built yet, so it stands in signoff/pending under the key `controller`, and the loop benches drive its outputs as sources with real edges. This page holds the rules it must keep, so that the logic bench can check each of them when the logic is written.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_ref, rst_n | in | 1 | Reference clock and asynchronous reset, released synchronously |
| clk_fb | in | 1 | Feedback clock from fbcount |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | Register write port |
| reg_rdata | out | 8 | Register read port |
| ring_en, div_en, cp_en, fb_rstn | out | 1 | Analog enables and the counter reset |
| band, trim, divbias | out | 3 each | Ring band, pump trim, divider bias code |
| preset | out | 1 | Holds vctrl at vdd - 1.2 V |
| m4, a | out | 1, 2 | Feedback ratio |
| ladder_code, cmp_clk | out | 5, 1 | Monitor ladder tap and comparator clock |
| cmp_out | in | 1 | Monitor comparator decision |
| lock, lol, cal_fail | out | 1 each | Status |

## Start-up

In reset every enable is low, fb_rstn is low and preset is high. Start-up raises ring_en, div_en and cp_en in turn, sets the ratio, and releases fb_rstn on a clk_ref edge, so the first feedback edge comes a fixed time after the reference. The pump must be enabled only once the first feedback edge has reset the phase detector, because the detector holds up from every reference edge that arrives while the counters are held in reset. The first feedback edge comes a fixed time after the reference edge that releases fb_rstn (first_fb_offset_ps in bench loop), so the controller can enable the pump on the next falling edge of clk_ref. Bench loop enables it 5 ns after the first feedback edge.

## Band search

The search holds preset and counts clk_fb against 256 reference cycles for each trial band. It searches upwards from band 0 and stops at the first band whose count reaches the target, then keeps the nearer of that band and the one below. A band faster than the channel's is therefore never tried, so a divider that misses edges above its range cannot make the search climb to band 7. The trim comes from the per-band table in the registers, and preset is released after the trim is loaded.

## Lock and loss of lock

The count difference between clk_fb and the target is accumulated across windows of 256 reference cycles and never cleared while the loop runs. Lock is declared when the accumulated difference stays within ±1 over four windows. Loss of lock is declared once it passes ±2, when a window sees no feedback edge, or when the reference is missing. A loop that slips even 1% off frequency therefore reports loss of lock within a few windows.

A counter in the feedback domain detects a missing reference. Its flag clears lock and sets lol asynchronously, so both change while clk_ref is still stopped, and asserts preset. The override is released synchronously to clk_ref after the reference returns.

If lock is not reached within 16 windows after a search, or the target lies outside every band, cal_fail is set, the nearest band is held with preset asserted, and no search restarts until a register write.

## Channel change

Any register write that changes N clears lock, asserts preset, holds fb_rstn low while m4 and a change, then runs the band search and loads the trim for the new band before preset is released. The old band and trim are never kept across a channel change, so the bandwidth stays within the limit of the specification on the new channel.

## Checks that the logic bench must hold

| Case | Check |
|---|---|
| Reference stopped for 20 us while locked | lock falls and lol rises within a few feedback cycles while clk_ref is stopped; both recover after it returns |
| Fast corner, 300 MHz channel, dividers that miss edges above 1 GHz | the search never tries a band above the one it keeps |
| Output held 1% slow at the vctrl clamp | lol rises within four windows |
| N written from 16 to 12 while locked | lock clears, one search runs, the trim of the new band is loaded |
| Target 1% and 10% beyond band 7 and below band 0 | one search, cal_fail, preset held, no lock |
