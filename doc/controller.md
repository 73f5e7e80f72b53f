# Controller

The controller is the SystemVerilog logic that starts the PLL, selects its band, measures the ring's gain to set the pump trim, watches lock and reads the quadrature monitor. Its sources are in rtl/, one module per file, with `lanectl` as the top module. It runs on the 25 MHz reference (clk_ref). Feedback edges are counted in their own clock domain (clk_fb) and brought over by a Gray-coded synchroniser, and a second counter in that domain notices a missing reference.

| Module | Function |
|---|---|
| lanectl | Top level and sequencer |
| lanectl_regs | Register block |
| lanectl_fbcount | Feedback edge counter in the clk_fb domain, Gray-coded transfer to clk_ref |
| lanectl_refwatch | Reference loss detector in the clk_fb domain, with its toggle synchroniser |
| lanectl_lock | Window counts, lock and loss-of-lock decisions |
| lanectl_sar | Successive approximation of the monitor |
| lanectl_resetsync | Reset synchroniser, asynchronous assertion and synchronous release |
| lanectl_sync | Two-flop synchroniser |

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | 25 MHz reference clock |
| rst_n | in | 1 | Asynchronous reset, released synchronously in each clock domain |
| clk_fb | in | 1 | Feedback clock from fbcount, rising edges counted |
| reg_addr | in | 4 | Register address |
| reg_wdata | in | 8 | Write data |
| reg_we | in | 1 | Write strobe, sampled on the rising edge of clk_ref |
| reg_rdata | out | 8 | Read data for reg_addr, combinational from the registers |
| ring_en, div_en, cp_en | out | 1 each | Enables of the ring, the divider bias and the charge pump |
| fb_rstn | out | 1 | Counter reset, active low |
| band | out | 3 | Ring band |
| trim | out | 3 | Pump current trim |
| preset | out | 1 | Holds vctrl at the pump's preset tap (5/12 of vdd, mid-window) |
| tap_low | out | 1 | With preset, holds vctrl half a tap step below the preset tap (ring faster) |
| tap_high | out | 1 | With preset, holds vctrl half a tap step above the preset tap (ring slower) |
| qorder | in | 1 | Order detector on the spine, after the pair exchange, 1 when Q leads I there |
| qswap | out | 1 | Exchanges the I and Q pairs |
| divbias | out | 3 | Divider bias code |
| m4 | out | 1 | Selects M = 4, else M = 3 |
| a | out | 2 | Swallow count A |
| ladder_code | out | 5 | Monitor ladder tap |
| cmp_clk | out | 1 | Monitor comparator clock, the low half of clk_ref (25 MHz) while a conversion runs |
| chop | out | 1 | Monitor XOR input pair select, 0 for (i_p, q_p) and 1 for (q_p, i_n) |
| cmp_out | in | 1 | Comparator decision, 1 when the XOR average is above the ladder tap, sampled at the rising edge of clk_ref 20 ns after the comparator fires |
| lock, lol, cal_fail | out | 1 each | Status |

Every output except reg_rdata, preset, tap_low, tap_high, lock, lol and cmp_clk comes straight from a flip-flop on clk_ref. preset, tap_low, tap_high, lock and lol also carry the reference-loss override described below, reg_rdata is a multiplexer on reg_addr, and cmp_clk is the low half of clk_ref gated by a flip-flop (see Monitor read).

The ratio is N = 4M + A, so m4 and a take these values:

| N | Output (MHz) | m4 | a |
|---|---|---|---|
| 12 | 300 | 0 | 0 |
| 13 | 325 | 0 | 1 |
| 14 | 350 | 0 | 2 |
| 15 | 375 | 0 | 3 |
| 16 | 400 | 1 | 0 |

## Registers

Unused bits and addresses 12 to 15 read as 0.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 restart (write 1 to rerun the band search, reads 0), 1 hold_on_lol, 2 band_override, 3 trim_override, 4 divbias_override, 5 swap_override, 6 swap_value | 0 |
| 1 | RATIO | [4:0] N, 12 to 16 | 14 |
| 2 | BAND_SET | [2:0] band used while band_override is set | 0 |
| 3 | TRIM_SET | [2:0] trim used while trim_override is set, and when the gain count fails | 4 |
| 4 | DIVBIAS_SET | [2:0] divider bias code used while divbias_override is set | 4 |
| 5 | MONITOR | Write bit 0 = 1 to start a read. Read [5:0] result (code A − code B, two's complement), bit 7 done | 0 |
| 6 | STATUS | Read only. 0 lock, 1 lol, 2 cal_fail, 3 qswap, 4 qorder as latched at start-up, 5 preset, 6 searching, 7 gain_fail | 0x20 |
| 7 | STATE | Read only. [2:0] band in use, [6:4] trim in use | 0x40 |
| 8 | GAIN_AIM_LOW | [7:0] of the gain aim | 0xD6 |
| 9 | GAIN_AIM_HIGH | [3:0] holds bits 11 to 8 of the gain aim | 0x02 |
| 10 | GAIN_DIFF_LOW | Read only. [7:0] of the last count difference d | 0x00 |
| 11 | GAIN_DIFF_HIGH | Read only. [3:0] holds bits 11 to 8 of d | 0x00 |

A write of a valid N that differs from the one in RATIO is a channel change. A write of an invalid N, or of the N already there, is ignored. The band, trim, divider bias and swap overrides act on their outputs one clk_ref cycle after the write. While band_override is set, a search keeps the band in BAND_SET without trying any band. The gain aim resets to 726, which aims the crossover at 1.41 MHz (see Gain count and trim). A new aim takes effect at the next gain count, so write it before the first search or write a restart after it. The searching bit of STATUS changes in the same cycle as the band output, so a band read while searching is a trial band.

The register block leaves reset two clk_ref edges after rst_n rises, so a write is accepted from the third rising edge on.

## Start-up

In reset every enable is low, fb_rstn is low, preset is high, lock, lol and cal_fail are low, divbias is 4 and m4 and a encode N = 14. The internal reset releases on the second rising edge of clk_ref after rst_n rises. The sequencer then counts the rising edges of clk_ref from the next one (edge 0).

The sequencer first waits with every enable low, so that the clock buffers' filtered supply has settled before the order detector is read and the first band is counted. That supply (vfilter) charges through 370 kΩ into 0.8 pF, a time constant of 0.35 to 0.45 µs, and needs about 2 µs after vdd is good. The wait of 64 cycles (2.56 µs) is over five of those time constants, so you can release rst_n as soon as vdd is good. At edge 63 the first search begins. ring_en rises there, and the divider is started as at every search (see Divider restart).

| Edge | Action |
|---|---|
| 63 | ring_en rises and the first search begins, with div_en and fb_rstn low |
| 71 | div_en rises, and m4 and a take the N in RATIO |
| 79 | fb_rstn rises on this rising edge of clk_ref, so the first feedback edge comes a fixed time after it |
| 83 | qorder, through a two-flop synchroniser and XOR the swap in use, is latched as the divider's own order, qswap follows it, and the first trial band starts to settle |

The order is latched 86 clk_ref edges (3.44 µs) after rst_n rises, 7.6 of the filter's slowest time constants after vdd is good. It is latched once after each reset, because the divider's output order follows the ring's. qswap is the latched qorder unless swap_override is set, in which case it is swap_value.

The pump stays disabled (cp_en low) and preset stays high through the whole search, so the phase detector's state while the counters are held in reset never reaches vctrl.

## Divider restart

The Miller divider can stop where the ring's swing is least, for example in a slow trial band or at the window's slow end after a lost reference, and once stopped it stays stopped. Its start kick (400 fF from nbias into about 100 kΩ) runs only when div_en rises and the divider's bias rises again. Every search therefore starts by restarting the divider and the feedback divider. This holds for the first search after reset, a restart write, a channel change, a loss of lock with hold_on_lol clear, and the return of a lost reference unless the held loop resumes. The edges below are counted from the search's own rising edge of clk_ref (S).

| Edge | Action |
|---|---|
| S | div_en and fb_rstn fall, preset rises, cp_en falls, ring_en is high, and the band goes to 0 (or BAND_SET under band_override) |
| S + 8 | div_en rises, and m4 and a take the N in RATIO |
| S + 16 | fb_rstn rises on this edge |
| S + 20 | The first trial band starts to settle, or with band_override the trim is loaded |

div_en stays low for 8 cycles (320 ns), which is eight of the kick's 40 ns time constants, so nbias has fallen and the kick's capacitor has recovered before the bias rises again. The clock-path tuning runs, which enable the ring and the divider together, show the divider's first output 45 to 60 ns after the enable, and the start-up run below shows it 21 ns after div_en with the ring running, so the divider has ample time in the 320 ns before the counters are released. The feedback divider then runs for 20 cycles before the first window opens. The restart adds 20 cycles (0.8 µs) to every search.

A channel change written during a restart before div_en rises is taken with it. A channel change written later in the restart, or a restart write, is carried out once the restart ends. A reference loss during a restart is handled as during a search.

With hold_on_lol set, a loss of lock and the return of a lost reference resume the held loop without a search, so the divider is not restarted. If lock does not return there, write CTRL with restart set.

## Start-up run

`make startup` runs benches/startup.sh, one transient of the clock path from a supply ramp with the controller's own sequence. The script first runs lanectl in Icarus (benches/startup_host.sv) and takes from it the times at which ring_en, div_en and fb_rstn change and the order is latched. It then drives those enables through 1 kΩ with 100 ps edges into the ring, the divider path with its buffers and order detector, the pump held at its preset, the loop filter, and the prescaler and counters on i_p. vdd rises from 0 to 1.8 V in 2 µs, and rst_n rises 10 ns after vdd passes 1.71 V. A restart is written 400 ns after the order is read, so the run also shows the divider stopped and started again as at every search. The run is at the typical corner from the schematic cells, takes about 16 CPU minutes, and judges no row of the sign-off.

The run of the controller of commit da4c3b7 (schematic, typical, run folder build/startup/typical) gave these figures, with times from the rise of rst_n.

| Figure | Value |
|---|---|
| vfilter within 10 mV of its value at the order read | 1.43 µs |
| vquiet within 10 mV of its level with the buffers idle (1.429 V) | 1.13 µs |
| vquiet with the buffers running, mean and peak-to-peak over the 200 ns before the read | 1.461 V, 104 mV |
| ring_en rises | 2.63 µs |
| First rising edge of i_p after div_en rises | 20.9 ns |
| First feedback edge after fb_rstn rises | 32.5 ns |
| qorder taken by the controller's synchroniser | 3.35 µs, reads 0 |
| Order on the spine at the read | Q 90.1° after I, so 0 is the right reading |
| Ring and output at the read | 492.6 MHz and 246.3 MHz |
| Kick node and nbias when div_en rises again after the 320 ns restart | −0.16 mV and −0.6 µV |
| Kick peak at start-up and at the restart | 0.805 V and 0.803 V |
| First i_p edge and first feedback edge after the restart's div_en and fb_rstn | 21.3 ns and 28.1 ns |

The run of commit 8f827a1 (schematic, typical, same folder), with the pump's tap pins held low through 1 kΩ, as the controller holds them outside its gain count, read the order right again (Q 90.1° after I, read 0, no read error), with the same supply figures, ring and output (492.53 and 246.27 MHz), the first i_p edge 21.1 ns after div_en and the first feedback edge 18.6 ns after fb_rstn, 20.8 and 20.0 ns after the restart, in 1528 CPU seconds.

In the same run the first four i_p edges after div_en come about 2 ns apart, near the ring's period, and the output divides steadily from about 27 ns on. The model's start delay of 100 ns covers this and the 45 to 60 ns that the clock-path tuning runs show with the ring starting at the same time.

## Band search

The search holds preset and counts clk_fb against a window of 256 clk_ref cycles for each trial band, with the target of 256 edges. Each trial sets the band, waits 16 clk_ref cycles for the ring and the counter synchroniser to settle, and then counts one window. The search starts at band 0 and climbs one band at a time. It stops at the first band whose count reaches 256 and keeps the nearer of that band and the band below, judged by the distance of each count from 256. On a tie it keeps the band that reached the target. A band faster than the first one that reaches the target is never tried, so a divider that misses edges above its range cannot make the search climb to band 7. If no band reaches 256, band 7 is kept and the loop is tried on it.

Each trial takes 273 clk_ref cycles. With the gain count that follows (552 cycles), a search through all eight bands takes 2760 clk_ref cycles (110.4 µs) from its start until preset falls, the divider restart included.

## Gain count and trim

After the band is decided, by the search or from BAND_SET under band_override, the controller measures the ring's gain on that band with preset still held. The pump then holds vctrl half a tap step below the preset tap (tap_low) and half a step above it (tap_high). The tap step is the pump's unit current through a tap resistor of eight times the loop filter's zero resistor, so it scales with the pump's unit. The count difference d therefore measures the product of the ring's gain and the pump's unit, which sets the bandwidth, and the trim taken from it holds the bandwidth over process, supply and temperature. The edges below are counted from the rising edge of clk_ref on which the band is decided (D).

| Edge | Action |
|---|---|
| D + 1 | tap_low rises |
| D + 19 | The window of the fast tap opens and counts 256 cycles (count_fast) |
| D + 276 | count_fast is kept |
| D + 277 | tap_low falls and tap_high rises |
| D + 295 | The window of the slow tap opens and counts 256 cycles (count_slow) |
| D + 552 | d = count_fast − count_slow is stored in GAIN_DIFF, and the trim is taken |
| D + 553 | tap_high falls, with preset still held |
| D + 556 | preset falls and cp_en rises in the same cycle, and lock detection begins |

A window's count reaches clk_ref through a two-flop synchroniser, so the first feedback edge that a window counts comes about two cycles before the window opens. Each tap is therefore held for 16 cycles (0.64 µs) before the feedback edges that its window counts, the settling time over which the pump's tap is judged.

The trim is the number of codes k from 0 to 6 for which M(k)·d is less than twice the gain aim, with M = 9, 11, 13, 15, 18, 22 and 27. These are twice the midpoints between the cell counts L = 4, 5, 6, 7, 8, 10, 12 and 15 of adjacent codes, so the trim is the code whose L lies nearest the aim divided by d. The aim follows from the bandwidth aim fc as GAIN_AIM = fc · 2π · Tw · (It/Iu) · (Rt/R), with the window Tw = 10.24 µs, the tap current It equal to the pump's unit Iu and the tap resistor Rt = 8R, which gives 726 for 1.41 MHz.

The gain count fails if count_slow is 0 or d is less than 8. The trim is then TRIM_SET and STATUS.gain_fail is set. GAIN_DIFF reads 0 where count_slow exceeds count_fast. GAIN_DIFF and gain_fail keep the result of the last gain count until the next one. With trim_override set, the trim output is TRIM_SET whatever the gain count gave.

Both taps are low outside the gain count, in reset and whenever the reference is lost. A lost reference ends the gain count as it ends a search (see Reference loss). Lock, loss of lock with hold_on_lol set and a resumed loop keep the trim, because they run no gain count.

## Lock and loss of lock

After preset falls, the controller counts feedback edges over windows of 256 clk_ref cycles that follow each other without a gap, because each window starts at the sample that ended the last one. The quantisation error of one window is therefore cancelled by the next, and the sum of counts over consecutive windows is exact to one edge. The difference of each count from 256 is kept for the last four windows.

Lock is asserted at the end of a window when the sum of the last four differences is within ±1 and each of those four windows saw at least one feedback edge. The earliest lock therefore comes four windows (41 µs) after preset falls.

Once locked, the differences accumulate from zero. Loss of lock clears lock and sets lol at the end of the window in which the accumulated difference passes ±2, or in which no feedback edge arrived. A loop held 1% slow loses 2.56 edges a window, so lol rises at the end of the first or second window. Loss of lock also follows a missing reference, as described below.

Loss of lock restarts the band search unless hold_on_lol is set. With hold_on_lol set, band, trim, preset and cp_en stay as they are and lock detection restarts without a time limit. lol stays set until lock is asserted again, a restart is written or a channel change begins.

## Calibration failure

If lock is not reached within 16 windows after preset falls, cal_fail is set, the band is held, preset is asserted and cp_en falls. Nothing restarts until you write CTRL with restart set or write a new N. Either write clears cal_fail and runs a fresh search.

## Reference loss

The clk_ref domain drives a toggle that changes every second clk_ref cycle, a square wave at a quarter of the reference frequency. It is synchronised into the clk_fb domain, where a counter counts feedback edges since the toggle last changed. After 8 feedback edges without a change the counter raises ref_missing. Below 3.5 times the reference, the sampled toggle stays constant for 8 feedback edges only when the feedback runs within about 6% of a quarter of the reference (or of a smaller fraction such as an eighth), where it aliases with the toggle. That is a ring at 212 MHz or below, and the lowest output in the tuning results of the README (schematic, 128.9 MHz at slow) puts the ring at 258 MHz. A toggle that changed every cycle would alias in the same way with the feedback near half the reference, where a slow band can run during the search.

ref_missing clears a flag in the clk_ref domain (ref_ok) asynchronously, and that flag is released through a reset synchroniser two clk_ref edges after ref_missing falls. While ref_ok is low, preset is forced high, tap_low and tap_high are forced low, lock is forced low and, if the loop was closed (after preset fell, before a search or cal_fail), lol is forced high. With the reference stopped while locked, lock and lol therefore change about ten feedback cycles (400 ns) after the last reference edge, while clk_ref is still stopped.

At the first clk_ref edge after the reference returns, the sequencer sees ref_ok low, and it clears lock and sets lol in its own registers, so both stay where the override put them. Once ref_ok rises, the override is released on that clk_ref edge and the band search restarts. With hold_on_lol set and the loop closed, preset falls there instead, cp_en stays high and lock detection restarts on the same band and trim.

## Channel change

A write that changes N clears lock, lol and cal_fail, asserts preset, drops cp_en and lowers fb_rstn on the second clk_ref edge after the write. Four clk_ref cycles later m4 and a take the new N, and four cycles after that the band search and gain count run afresh, starting with the divider restart, which releases fb_rstn. The old band and trim are never kept across a channel change, so the bandwidth is set for the new channel. A change written during start-up before div_en rises is taken with the start-up itself, and one written later in start-up or during a channel change is carried out once that finishes.

## Monitor read

The monitor's XOR average takes one of two input pairs, selected by chop. With chop low it averages XOR(i_p, q_p), which sits at vdd·(0.5 + e/180° + d/180°) for a quadrature error e and a pulse-width error d of the gate. With chop high it averages XOR(q_p, i_n), the same input order with the error of opposite sign, at vdd·(0.5 − e/180° + d/180°). A read converts both averages and returns the difference of the two codes, which cancels d and the comparator's offset.

A write of 1 to bit 0 of MONITOR clears done and starts a read at the next rising edge of clk_ref (edge S below). Each conversion puts ladder_code at 16 (the tap at half the supply), waits five cycles for the XOR average and the ladder to settle, and then resolves five bits most significant first, one bit per clk_ref cycle. The comparator fires on the rising edge of cmp_clk, which is the falling edge of clk_ref. The decision is read at the next rising edge of clk_ref, the bit is kept when it is 1, and the next trial code goes out on that same edge. The trial code settles on the ladder during the high half of clk_ref (20 ns) while the comparator precharges.

| Edge after S | Action |
|---|---|
| 0 | chop low, ladder_code 16, done cleared |
| 5 | The comparator clock is enabled, and cmp_clk pulses in the low half of cycles 5 to 9 for the bits of code A |
| 6, 7, 8, 9 | The bit is decided and the next trial code goes out |
| 10 | The last bit is decided. Code A is held, chop rises, ladder_code returns to 16 and the comparator clock is disabled |
| 15 | The comparator clock is enabled, and cmp_clk pulses in the low half of cycles 15 to 19 for the bits of code B |
| 16, 17, 18, 19 | The bit is decided and the next trial code goes out |
| 20 | The last bit is decided. MONITOR[5:0] takes code A − code B, done is set, chop falls, the comparator clock is disabled and ladder_code keeps code B |

Each code is the largest whose tap lies below its average. The result is a 6-bit two's complement number from −31 to +31, and the quadrature error is result/2 degrees, in half-degree steps with up to 0.5° of quantisation. The done bit is set 20 clk_ref cycles (0.80 µs) after S, which is 21 cycles (0.84 µs) after the write. The settling time is the localparam SETTLE_CYCLES of lanectl_sar (5 cycles, 200 ns). It follows the XOR average's time constant of about 25 ns and must grow with a slower average. A start during a read begins a new read, with chop low.

cmp_clk is the AND of an enable flip-flop and the inverted clk_ref, so it runs at 25 MHz while a conversion runs and stays low otherwise. Because the enable changes only at a rising edge of clk_ref, while the inverted clock is low, cmp_clk has no glitch and needs no latch.

cmp_out is sampled without a synchroniser. It is not a clock crossing, because the comparator is clocked by the low half of clk_ref itself. The comparator fires at the falling edge of clk_ref, its latch has the whole 20 ns low half to settle before the rising edge that reads it, and its output stage holds the decision through the precharge that starts at that edge. The path from the falling edge of clk_ref through the comparator to the SAR's flip-flops is therefore a half-cycle timed path, and a two-flop synchroniser would only add two cycles to every bit.

## Clock domains and reset

rst_n asserts every flip-flop asynchronously, in both clock domains. Each domain releases it through its own two-flop reset synchroniser, so the clk_fb domain leaves reset on the second feedback edge after rst_n rises. The Gray-coded count is 12 bits wide, and the binary count is recovered from it after a two-flop synchroniser on clk_ref. Window counts up to 4095 are therefore exact, which covers a feedback clock up to 16 times the reference. qorder passes a two-flop synchroniser on clk_ref. cmp_out is sampled directly, as described under Monitor read.

A simulator that starts with rst_n already low gives no falling edge, so the asynchronous reset acts only at the next clock edge. Run clk_ref for a few cycles with rst_n low, or drive rst_n from high to low, before you release it.

## Building and testing

The sources build without a warning in these three tools:

    verilator --lint-only -Wall --top-module lanectl rtl/*.sv
    iverilog -g2012 -Wall -o build/rtl/lanectl rtl/*.sv
    TMPDIR=/tmp yosys -p 'read_slang rtl/*.sv --top lanectl; synth -top lanectl'

Yosys reports no warning of its own. Its ABC step prints "Warning: The network is combinational", which ABC prints for any design that Yosys hands it, a one-flop counter included.

The reset test runs in Icarus with `make rtl-test`, which builds it into build/rtl and runs it:

    iverilog -g2012 -o build/rtl/reset_test rtl/*.sv rtl/tests/reset_test.sv
    vvp -n build/rtl/reset_test

It holds rst_n low with both clocks stopped and with both running, releases it each way, and asserts it again in the middle of a search and while tap_high is held. It checks every output for X or Z each nanosecond, checks the reset values (GAIN_AIM among them) and every register address, and checks that ring_en rises 2 µs or more after the clocks run, that div_en rises 8 cycles or more after it and fb_rstn after that, fb_rstn on a clk_ref edge, with cp_en low, preset high and both taps low while the search starts. It also writes a restart and checks that div_en falls within three cycles, stays low for 8 cycles or more, and that fb_rstn falls with it and rises after it. It prints each check and ends with a line `N passed, M failed`, and a failure ends the run through $fatal with a non-zero exit.

## Checks that the logic bench must hold

The logic bench closes the controller around the loop model (`lanemodel logic tests/cases/logic`).

| Case | Check |
|---|---|
| Reference stopped for 20 us while locked | lock falls and lol rises within a few feedback cycles while clk_ref is stopped; both recover after it returns |
| Fast corner, 300 MHz channel, dividers that miss edges above 1 GHz | the search tries no band above the first one whose count reaches the target |
| Output held 1% slow at the vctrl clamp | lol rises within four windows |
| N written from 16 to 12 while locked | lock clears, one search and one gain count run, and the trim is the midpoint rule's for the new count |
| Target 1% and 10% beyond band 7 and below band 0 | one search, cal_fail, preset held, no lock |
| Monitor reads of −8, 0 and +8°, and of +6° with +3° of XOR pulse-width error | done within 40 reference cycles, result/2 within 1° of the error |
| First search, a restart write, and a relock after lol with the ring capped 1% slow | at each search div_en is low from the search's edge (or since reset) for 8 cycles or more, no feedback edge comes while it is low, feedback edges return before the first window, and each search locks |
| Divider stopped in lock | lol rises, no feedback edge comes until the search's restart, and the search locks on the same band |
| Divider stopped in the third trial band of the first search | that search ends in cal_fail with no feedback edge after the stop, and after a restart write the search locks on the band of an undisturbed search |
| Gain between two codes' thresholds, N = 14 | the trim at the reset aim is the midpoint rule's for GAIN_DIFF, and aims one count either side of the threshold below that code give the two codes about it |
| No feedback while tap_high is held | count_slow is 0, gain_fail is set, the trim is TRIM_SET (written as 2), and the loop locks after one search |
| Ring and pump moved over 16 windows to those of 125 °C while locked, and back | lock holds, lol stays low, no search runs, and band and trim stay |
| GAIN_DIFF read after lock | it reads count_fast − count_slow, writes to it are ignored, and GAIN_AIM reads back what was written |

In the loop model a disabled divider gives no I output and no feedback edges, and the order detector, clocked by the I output, holds its last sample. The divider's first output comes 100 ns after div_en rises (divider_start_delay in model/loop.hpp), which covers the 45 to 60 ns of the clock-path tuning runs and the 21 ns of the start-up run. A case can stop the divider at a given time (Conditions::divider_stop_at), and it then stays stopped until div_en rises again. While preset is high the model holds vctrl at the preset tap, or at the tap voltage of the parameter file's `taps` record while tap_low or tap_high is high, so a parameter file without that record is refused. A case can stop the feedback while tap_high is held (Conditions::no_feedback_at_slow_tap), and can move the ring, pump and leakage linearly from one parameter file's curves to another's between two times (Conditions::drift_to), as a temperature drift in lock does.

The case inputs typical.params, fast.params and typical_hot.params (typical at 125 °C) are written by tests/cases/logic/write_params.sh from bench tuning's table at each corner, with the pump and taps at design values: L cells of 3 µA at 1.8 V and taps 0.09 V at 1.8 V either side of the preset, scaled with vdd.
