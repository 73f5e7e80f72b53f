# Crossings

The three sign-off corners pair slow process with 125 °C and fast process with −40 °C, so most points inside the specification's ranges (1.8 V ± 5%, −40 to 125 °C, every process corner, R and C at either extreme) are never reached by them. At the cold crossing (ss, 1.71 V, −40 °C, high R and C) the thresholds of the ring's lvt loads rise, and the loads run at their least overdrive. At the hot crossing (ff, 1.71 V, 125 °C, low R and C) the devices are fast but the supply is low. The skewed processes sf and fs shift the n and p devices apart. You run a bench at a crossing of supply and temperature with the corner and the `at` settings, for example:

    make ripple CORNER=slow AT="vdd=1.71 temp=-40"
    make ripple CORNER=fast AT="vdd=1.71 temp=125"

The `at` settings cannot change the process, so the other crossings run through `make crossings` or through signoff/crossings.toml, described below.

CI reads the cold crossing through the rows named `*_cold_crossing` in signoff/lanepll.toml: the pump's trim steps, the tuning rows, the band picked cold and read hot, the ripple run and the monitor. It also reads the monitor at tt, 1.71 V, −40 °C (row monitor_error_typical_cold), and the tuning rows at three process crossings through signoff/crossings.toml. Every figure in this document comes from ngspice runs of the schematic blocks with the extracted divider, unless a table says otherwise.

## Running the crossings

`make crossings` runs the shortest bench of every block once at every crossing, one ngspice thread a run and at most two runs at once. Bench model runs its pump and ring decks side by side, so it runs alone. Every crossing is at 1.71 V. R and C are high when cold and low when hot, whatever the process, and two more crossings set the passives against the transistors.

| Crossing | Process | R and C | Temperature (°C) |
|---|---|---|---|
| ss-cold | ss | high | −40 |
| tt-cold | tt | high | −40 |
| sf-cold | sf | high | −40 |
| fs-cold | fs | high | −40 |
| ss-hot | ss | low | 125 |
| tt-hot | tt | low | 125 |
| sf-hot | sf | low | 125 |
| fs-hot | fs | low | 125 |
| ff-hot | ff | low | 125 |
| ss-cold-rclow | ss | low | −40 |
| ff-hot-rchigh | ff | high | 125 |

| Block | Bench | Row parameter |
|---|---|---|
| Ring and clock path | tuning | |
| Divider | qdiv | fin 600 and 800 MHz, one run each, no mismatch |
| Feedback divider | fbdiv | |
| Pump | pump | |
| Ripple (ring with pump and filter) | ripple | |
| Reference stop | refstop | |
| Monitor | monitor | fclk 400 MHz |
| Loop model | model | |

CROSSINGS and BENCHES pick some of them, for example `make crossings CROSSINGS="sf-cold fs-hot" BENCHES="pump fbdiv"`, and SLOTS=1 runs one at a time. Each run goes through benches/crossing.sh, which writes the kit's corner header as the sign-off does, joins the bench's cells and runs the bench's command with the sign-off's environment. The drawn divider is joined from the netlist that `signoff extract signoff/qdiv.toml qdiv` writes, the same capacitance-only extraction that the sign-off simulates, and every other block from its schematic with the kit's standard cells that it instantiates. A run's figures, decks and logs are in build/crossing/CROSSING/BENCH (BENCH-400e6 and the like where a row parameter is set), its log beside that folder, and build/crossing/summary.txt lists which runs ran to the end and which stopped. The script judges no row, so you read each figure against the specification's limit here.

A tuning run at sf-cold through benches/crossing.sh (build/crossing/sf-cold/tuning) gave every figure of the `signoff sim` run of signoff/crossings.toml at sf_cold (below) to the last digit, so the two paths build the same decks. The pump's trim step error at ss-cold (0.6993%) is the figure of the `signoff sim` run at the cold crossing in the table further down.

## Crossings configuration

signoff/crossings.toml holds corners of its own, fs_hot (fs, 1.71 V, 125 °C, R and C low), sf_cold (sf, 1.71 V, −40 °C, R and C high) and ff_hot (ff, 1.71 V, 125 °C, R and C low), and the tuning rows, the divider's sensitivity margin and its I/Q rows (five mismatch samples at 600 and 800 MHz of ring) with the specification's limits. The sign-off runs mismatch samples at one corner of a configuration that has no typical corner, so the I/Q rows are read at fs_hot alone. `make check` runs it and signoff/qdiv.toml side by side on two jobs each beside the loop's configuration, and .ci/run expects one verdict from every configuration in signoff/ except the included limits files. You run one corner with `signoff sim signoff/crossings.toml tuning --corner sf_cold --out build/sim/tuning-sf_cold -j 1`.

The three runs below (run folders build/sim/tuning-sf_cold, tuning-fs_hot and tuning-ff_hot) are on the circuits of commit 9c9709a, before the divider's mend, with the divider extracted. The runs after the mend follow below.

| Row | Limit | sf_cold | fs_hot | ff_hot |
|---|---|---|---|---|
| range_low (MHz) | at most 300 | 38.3 | not measured | 232.7 |
| range_high (MHz) | at least 400 | 460.4 | not measured | 760.1 |
| band_overlap (MHz) | at least 10 | 281.7 | not measured | 94.6 |
| top_band_reach (MHz) | at least 820 | 835.5 | not measured | 1462.4 |
| channel_reach (channels missed) | 0 | 0 | not measured | 0 |
| Least distance of a lock point from the window's ends (mV) | | 69.9 | | 180.6 |
| Points without a divided output, of 56 | | 2 | 43 | 5 |
| Probe tries | | 2 | 1 | 1 |
| CPU (s) | | 355 | 164 | 177 |

At sf_cold the ring's probe needed a second try. The first try's windows (the bench's earlier fixed probe) read band 7 at the window's slow end while the ring was still starting, which it did only after about 65 ns, and band 0 there drifted from an 18.3 to a 14.6 ns period over the 90 ns after the band change. With twice the settling the probe reads band 0 from 69.3 to 443.4 MHz and band 7 from 116.8 to 919.9 MHz. Every band then rings steadily at every point of the sweep, and only band 0 and band 7 at 0.96 V (69.4 and 116.2 MHz of ring) give no output at half the ring, as at ss, 1.71 V and −40 °C.

At fs_hot every point of the sweep rings steadily, from 373 MHz (band 0 at 0.96 V) to 1457 MHz (band 7 at 0.45 V), but the divider gives an output at half the ring at only 13 of the 56 points. These are bands 0 and 1 from 0.45 to 0.654 V, band 2 from 0.45 to 0.7125 V, band 3 at 0.552 and 0.7125 V and band 4 at 0.552 V, a ring of 554 to 1066 MHz. Band 4 keeps a single divided point, so the bench stops in its coverage measurement and no row is measured there. signoff/pending lists the five rows under `crossings:spec:ROW` until the divider holds at fs_hot.

ff_hot gives the figures of the hot crossing that bench tuning gave through `--at` at fast, to the first decimal (table below).

A whole `signoff run signoff/crossings.toml -j 2` (build/signoff/crossings) gave the same figures and ended in SIGNOFF OPEN, its five rows open at fs_hot through signoff/pending. It took 7.3 minutes of wall time, bounded by the run at sf_cold (437 CPU seconds, against 355 in the `signoff sim` run beside other work), and about 810 CPU seconds in all (ff_hot 205, fs_hot about 170). That is what the configuration adds to CI, about 12 to 14 CPU-minutes. It runs before the drawn divider's configuration on two jobs, beside the loop's configuration, which bounds CI at 41 to 56 minutes, so the wall time of CI should not grow. Once the divider divides at fs_hot, that run will take about as long as the one at ff_hot.

### After the divider's mend

The divider's bias replica now runs at a quarter of the transconductors' current density, and its quad-source and split-tail resistors are 5.2 kΩ and 257 Ω (doc/attempts/divider_sensitivity.md). The clean-clone .ci/run of commit fb341ab gave divider_margin 4.45, 13.33 and 4.90 dB at fs_hot, sf_cold and ff_hot, met every tuning row at all three (sf_cold top_band_reach 835.0 MHz, the least margin), and at most 1.75° of I/Q error at fs_hot. Single `signoff sim` runs of signoff/crossings.toml on those circuits, with the extracted divider and the ring-driven bench qdiv (run folders build/sim/x-tuning-fs_hot, x-sensitivity-fs_hot, x-sensitivity-ff_hot and x-qdiv-fs_hot), give these figures. The tuning and I/Q rows at sf_cold and ff_hot and the sensitivity at sf_cold were not run after the mend outside CI.

| Row | Limit | fs_hot | ff_hot |
|---|---|---|---|
| range_low (MHz) | at most 300 | 187.1 | not run |
| range_high (MHz) | at least 400 | 729.7 | not run |
| band_overlap (MHz) | at least 10 | 104.5 | not run |
| top_band_reach (MHz) | at least 820 | 1408.6 | not run |
| channel_reach (channels missed) | 0 | 0 | not run |
| Points without a divided output, of 56 | | 0 | not run |
| divider_margin (dB) | at least 3 | 4.45 | 4.90 |
| Sensitivity at 500, 700 and 900 MHz of ring (mV pk-pk) | | 710, 808, 909 | 649, 724, 806 |
| iq_error (deg), five samples, 600 and 800 MHz | at most 2.5 | 1.75 | not run |
| iq_sequence (errors) | 0 | 0 | not run |
| CPU of bench sensitivity (s) | | 544 | |

Before the mend, bench sensitivity at fs_hot gave −0.39 dB (sensitivity 1277, 1426 and 1589 mV, one run outside the sign-off of the same bench), and 44 of its 56 sweep points were undivided.

## Block runs at every crossing

Runs of `make crossings BENCHES=pump` and `make crossings BENCHES="fbdiv refstop"` on the circuits of commit 9c9709a, schematic blocks. The pump's row limit is 2%, and bench fbdiv counts frames of the wrong length over all five ratios and a ratio change (row divider_ratio, 0). CPU is that of the whole run.

| Crossing | Pump trim step error (%) | CPU (s) | Feedback frames of the wrong length | CPU (s) |
|---|---|---|---|---|
| ss-cold | 0.70 | 36 | 0 | 62 |
| tt-cold | 0.67 | 29 | 0 | 58 |
| sf-cold | 0.66 | 36 | 0 | 69 |
| fs-cold | 0.68 | 32 | 0 | 61 |
| ss-hot | 0.76 | 23 | 0 | 54 |
| tt-hot | 0.69 | 20 | 0 | 58 |
| sf-hot | 0.67 | 21 | 0 | 58 |
| fs-hot | 0.69 | 22 | 0 | 61 |
| ff-hot | 0.62 | 20 | 0 | 57 |
| ss-cold-rclow | 1.08 | 30 | 0 | 58 |
| ff-hot-rchigh | 0.58 | 18 | 0 | 56 |

### Reference stop

Bench refstop starts band 1 in lock at the pump's preset with trim 7, stops the reference and reads the ring while the clamp holds vctrl. Its rows are judged at fast only (1.89 V, −40 °C), where the clamp tap sits 25.5 mV beyond the window's slow end. The limits below are those rows'. The clamp tap is 74/120 of vdd and the window's slow end is vdd − 0.75 V, so at 1.71 V the tap sits 94.5 mV beyond the slow end (1.055 V against 0.960 V) at every crossing.

| Crossing | Ring in lock (MHz) | Ring over the last 50 ns (MHz), at least 280 at fast | Lowest ring (MHz), at least 280 at fast | vctrl beyond the slow end at the end (mV), at most 35.5 at fast | Peak vctrl (V) | CPU (s) |
|---|---|---|---|---|---|---|
| ss-cold | | stalled | | 96.3 (vctrl 1.056 V) | | 52 |
| tt-cold | 462.1 | 118.6 | 6.8 | 96.8 | 1.411 | 71 |
| sf-cold | | stalled | | 99.4 (vctrl 1.059 V) | | 45 |
| fs-cold | 612.9 | 262.1 | 24.3 | 96.8 | 1.409 | 89 |
| ss-hot | 498.8 | 238.5 | 45.9 | 93.5 | 1.350 | 77 |
| tt-hot | 606.3 | 338.4 | 124.2 | 93.7 | 1.342 | 95 |
| sf-hot | 501.4 | 215.4 | 24.5 | 92.1 | 1.360 | 80 |
| fs-hot | 676.3 | 425.3 | 294.7 | 93.2 | 1.238 | 104 |
| ff-hot | 706.5 | 430.2 | 218.6 | 93.9 | 1.325 | 113 |
| ss-cold-rclow | | stalled | | 94.9 (vctrl 1.055 V) | | 56 |
| ff-hot-rchigh | 605.9 | 365.8 | 170.7 | 96.4 | 1.350 | 94 |

At ss-cold, sf-cold and ss-cold-rclow the ring stops after the reference stops and gives no edge over the last 50 ns, so the bench ends without figures. The vctrl there is the last sample of the run (build/crossing/CROSSING/refstop/refstop.dat), and the CPU is the sum of the bench's ngspice runs. At every 1.71 V crossing the clamp holds vctrl 92 to 99 mV beyond the window's slow end, because its tap follows vdd by ratio while the window's end follows it with a fixed 0.75 V, and at the slow-n cold crossings band 1 does not oscillate there. The first run at sf-cold stopped earlier, in its 90 ns run of the ring alone, which gave only two edges in its last 10 ns at 292 MHz, so that run now reads the last four periods where the last 10 ns hold fewer than three edges (build/crossing/sf-cold/refstop is the run after that change).

These runs were made before the high clamp gained its fast path. With it, the ring at ss, 1.71 V, −40 °C no longer stops after the reference stops, but runs at 30.0 to 44.9 MHz while the clamp holds vctrl at its tap, and the bench still ends without figures there (doc/attempts/reference_stop.md). The other crossings have not been run again.

### Loop model

Runs of `make crossings BENCHES=model`, schematic blocks with the divider extracted. Bench model measures the ring and the pump at the crossing and runs the loop model (`lanemodel analyse`) at the crossing's own temperature. The limits are those of rows bandwidth_low, bandwidth_high, phase_margin and supply_jitter at the sign-off corners. The jitter row is judged at typical only, so no ring noise is run at a crossing.

| Crossing | Band and trim at N = 14 | Least bandwidth (MHz), at least 1.0 | Greatest bandwidth (MHz), at most 2.0 | Least phase margin (deg), at least 55 | Supply jitter (ps pk-pk), at most 80 | Ring pushing (MHz/V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| sf-cold | 7, 1 | 2.23 | 2.86 (missed) | 44.1 (missed) | 58.9 | 64.8 | 378 |
| fs-cold | 3, 0 | 1.40 | 1.53 | 60.2 | 67.7 | 74.4 | 289 |
| sf-hot | 5, 0 | 1.42 | 1.85 | 58.6 | 39.1 | 43.1 | 259 |
| fs-hot | 2, 0 | 0.69 (missed) | 0.73 | 59.1 | 42.6 | 46.9 | 240 |
| ff-hot | 2, 0 | 0.91 (missed) | 0.98 | 61.6 | 44.6 | 49.1 | 270 |
| ss-cold-rclow | 7, 1 | 2.62 | 3.39 (missed) | 44.9 (missed) | 62.1 | 68.2 | 369 |
| ff-hot-rchigh | 3, 0 | 0.89 (missed) | 1.00 | 64.7 | 43.2 | 47.6 | 275 |

At sf-cold every channel picks band 7 with trim 1, as at ss, 1.71 V, −40 °C (below), and the bandwidth and phase margin miss for the same reason: band 7's gain there is far above the gain that its entry in the controller's trim table was set for. At fs-hot every channel picks band 1, 2 or 3 with trim 0, the lowest, and the bandwidth falls to about 0.7 MHz, because the ring's gain there is only about 805 MHz/V and the pump gives 18.7 µA at trim 0 (`lanemodel search` on that run's model.params at N = 14). At ff-hot the search also ends at trim 0 on bands 1 to 3, and the least bandwidth is 0.91 MHz (0.89 MHz at ff-hot-rchigh). At ss-cold-rclow every channel picks band 7 with trim 1, as at sf-cold, and the bandwidth reaches 3.39 MHz with 44.9° of margin. The trim table could not follow the gain at both temperature extremes. These runs were on the trim table, and the next section gives the same crossings with the trim from the measured gain.

### Loop model after the gain-measured trim

The controller now picks the trim from the ring's gain that it counts at two taps of the pump, and the pump's unit follows that gain over temperature (doc/design_review.rst, R28, R29 and R34). The runs below are `signoff sim` runs of bench model on those circuits (schematic blocks, divider extracted): the crossings with signoff/crossings.toml, and ss, 1.71 V, −40 °C with `signoff sim signoff/lanepll.toml model --corner slow --at vdd=1.71 --at temp=-40`. CI reads the same figures at fs_hot, sf_cold and ff_hot, and reads those of ss, 1.71 V, −40 °C from bench drift, which runs the same blocks there.

| Crossing | Band and trim at N = 14 | Least bandwidth (MHz), at least 1.0 | Greatest bandwidth (MHz), at most 2.0 | Least phase margin (deg), at least 55 | Supply jitter (ps pk-pk) | Ring pushing (MHz/V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| sf_cold | 7, 4 | 1.36 | 1.58 | 59.7 | 83.3 | 91.8 | 963 |
| fs_hot | 2, 6 | 1.38 | 1.49 | 60.9 | 71.2 | 78.4 | 628 |
| ff_hot | 2, 5 | 1.30 | 1.53 | 60.7 | 66.1 | 72.8 | 653 |
| ss, 1.71 V, −40 °C (R and C high) | 7, 4 | 1.29 | 1.48 | 60.7 | 88.7 | 97.7 | 845 |

The bandwidth and phase margin hold at every crossing run. The supply jitter at the cold crossings now exceeds the 80 ps that the sign-off corners must meet, because the ring's pushing with the pump attached rose from about 65 to 92 MHz/V there and the lower bandwidth follows less of it. No row reads the supply jitter at a crossing, and signoff/pending lists it under `crossings`. The CPU figures come from runs that shared the machine with seven others.

The pump's rework had put devices on vctrl that held it toward vss, and their mend (doc/failures.md, "Supply ripple after the pump's rework") brought the pushing back down. In the clean-clone .ci/run of commit b2513fc (schematic blocks, divider extracted) bench model gives these figures at the three crossings of signoff/crossings.toml. Bench model did not run at ss, 1.71 V, −40 °C in that run, and bench ripple's transistor run of the clock path there gives 71.4 ps against 80.

| Crossing | Least bandwidth (MHz) | Greatest bandwidth (MHz) | Least phase margin (deg) | Supply jitter (ps pk-pk) | Ring pushing (MHz/V) | CPU (s) |
|---|---|---|---|---|---|---|
| sf_cold | 1.36 | 1.58 | 59.7 | 60.5 | 66.7 | 929 |
| fs_hot | 1.38 | 1.49 | 60.9 | 53.3 | 58.7 | 638 |
| ff_hot | 1.32 | 1.55 | 60.6 | 47.1 | 51.9 | 541 |

Bench model's ring table and ring pushing then moved from the whole clock path to the ring with its divider (doc/failures.md, "Sign-off time, fifth try"). The clean-clone .ci/run of commit 71dcbb1 (schematic blocks, divider extracted) gives these figures at the same crossings, with every crossing row of signoff/crossings.toml met.

| Crossing | Least bandwidth (MHz) | Greatest bandwidth (MHz) | Least phase margin (deg) | Supply jitter (ps pk-pk) | Ring pushing (MHz/V) | CPU (s) |
|---|---|---|---|---|---|---|
| sf_cold | 1.36 | 1.58 | 59.7 | 58.9 | 64.8 | 390 |
| fs_hot | 1.38 | 1.49 | 60.9 | 53.1 | 58.5 | 247 |
| ff_hot | 1.32 | 1.55 | 60.6 | 47.3 | 52.1 | 326 |

In that run bench drift at slow picks at −40 °C and runs at 125 °C with 1.47 to 1.67 MHz and 58.1°, the reverse with 1.21 to 1.30 MHz and 62.4°, and bench settle at ss, 1.71 V, −40 °C gives 127.5 ps of lock error, 2 corrections of the wrong sign and −37.3 dBc of spur (rows pending). Bench ripple at the crossings, bench refstop and bench monitor at the crossings were not run on these benches.

The mended pump was also run at the crossings that bear on its hold loop and its vctrl loads, schematic, on the circuits of commit 55e950a (the pump of commit b2513fc). `make crossings CROSSINGS=ss-cold-rclow BENCHES=pump` gives 0.068 mV of tap settling (at most 0.5) and 165.83 mV of tap margin at ss, 1.71 V, −40 °C with R and C low, where the hold loop once oscillated. `make pump CORNER=slow` also runs the ss, 1.71 V, −40 °C rows (0.859% trim steps, 174.46 mV margin, 0.187 mV settling), and `make ripple` at typical and fast also ran tt and ff at 1.71 V, −40 °C (71.57 and 67.99 ps against 80). Bench refstop and bench ripple at sf and fs, and bench pump at the hot crossings, were not run on the mended pump.

## Cold crossing

The first column is the circuits of commit 46776a9, the second those of commit 46da163 (doc/failures.md gives each change). The rows of the second column that CI reads agree with its clean-clone run of commit 46da163 within 0.2 MHz.

| Bench | Figure | Limit | Before | After |
|---|---|---|---|---|
| pump | Trim step error (%) | at most 2 | 50.2 | 0.70 |
| tuning | Lowest output covered (MHz) | at most 300 | 58.7 | 59.7 |
| tuning | Highest output covered (MHz) | at least 400 | 423.0 | 475.5 |
| tuning | Least overlap of adjacent bands (MHz) | at least 10 | 208.6 | 214.8 |
| tuning | Band 7 at vctrl 0.50 V, ring (MHz) | at least 820 | 773.4 | 868.4 |
| tuning | Channels missed by the searched band | 0 | 0 | 0 |
| tuning | Least distance of a lock point from the window's ends (mV) | | 31.3 | 90.1 |
| tuning | Band 0, ring at 0.45 V and 0.96 V (MHz) | | 409.7 and 74.0 | 473.7 and 84.7 |
| tuning | Band 7, ring at 0.45 V and 0.96 V (MHz) | | 846.1 and 142.9 | 951.0 and 156.9 |
| temperature | Channels missed at 125 °C by the band picked at −40 °C | 0 | not run | 0 |
| ripple | Time interval error, 20 mV at 10 MHz (ps pk-pk) | at most 80 | 91.7 | 72.6 |
| ripple | Ring alone (ps pk-pk) and ring pushing (MHz/V) | | 93.7 and 90.4 | 67.3 and 72.3 |

The tuning figures before come from the bench with its longer probe (doc/failures.md, "Ring at the cold crossing"), because the bench of commit 46776a9 stopped at its probe there, and the slow-end figures before are the probe's. With the longer probe and settling every band rings steadily at all seven window points. The divider gives no output at half the ring at 0.96 V on bands 0, 1, 2 and 7 (85 to 157 MHz of ring), which the bench reads as outside the covered range. At the preset (0.7125 V) band 7 runs at 509 MHz, so the search climbs to band 7 for every channel and the channels lock between 0.540 V (400 MHz) and 0.658 V (300 MHz), where the ring's gain is about 1700 MHz/V.

### Settling run and loop at the cold crossing

Bench settle at the cold crossing, on the circuits of the second column (`make settle CORNER=slow AT="vdd=1.71 temp=-40"`). The model's search picks band 7 and trim 1 on N = 14, which lock at 0.599 V.

| Figure | Limit at the sign-off corners | Value |
|---|---|---|
| Phase step at the start of the settling run (ps) | at least 1000 | 1873 |
| Largest phase error, last ten reference cycles (ps) | at most 100 | 59.1 |
| Model against the settling run (% of the step) | at most 20 | 7.5 |
| Static offset, transistors and model (ps) | | 64.5 and 61.3 |
| Feedback frames of the wrong length, in lock | 0 | 0 |
| Corrections of the wrong sign, in lock | 0 | 1 (missed) |
| Reference spur at the I output (dBc) | at most −32 | −31.5 (missed) |

Both misses come from the loop's gain there. Every channel locks on band 7, whose gain at the cold crossing is about 1700 MHz/V against about 1000 MHz/V at slow, and the controller loads band 7's trim from a table that cannot tell the two apart. The loop model, with the block runs of this settle run (`lanemodel analyse` on its model.params, with the ring's pushing of bench model at slow added), puts the bandwidth after trim at 2.22 to 2.86 MHz and the phase margin at 44.3 to 52.3° over the five channels, against the specification's 1.0 to 2.0 MHz and 55° at the sign-off corners. In the in-lock run one correction moved vctrl by 0.26 mV the wrong way. A trim taken from the gain measured during the search, rather than from a table per band, would hold the bandwidth at both temperature extremes. signoff/pending listed this under `cold_crossing_loop`.

With the gain-measured trim, bench settle at the same crossing (`signoff sim signoff/lanepll.toml settle --corner slow --at vdd=1.71 --at temp=-40`, schematic) picks band 7 and trim 4 on N = 14 and gives a −37.3 dBc spur, no frame of the wrong length, a phase step of 1872 ps and 8.5% between the model and the settling run. The loop now settles 141 ps from coincidence (144.4 ps over the last ten cycles, against 100), and two corrections in the in-lock run have the wrong sign, both from the same static offset (doc/attempts/cold_crossing_offset.md). Rows lock_cold_crossing and lock_sign_cold_crossing stand in signoff/pending.

## Hot crossing

| Bench | Figure | Limit | Value |
|---|---|---|---|
| pump | Trim step error (%) | at most 2 | 0.62 |
| tuning | Lowest output covered (MHz) | at most 300 | 232.7 |
| tuning | Highest output covered (MHz) | at least 400 | 760.1 |
| tuning | Least overlap of adjacent bands (MHz) | at least 10 | 94.6 |
| tuning | Band 7 at vctrl 0.50 V, ring (MHz) | at least 820 | 1462.4 |
| tuning | Channels missed by the searched band | 0 | 0 |
| tuning | Least distance of a lock point from the window's ends (mV) | | 180.6 |
| tuning | Band 0, ring at 0.45 V and 0.96 V (MHz) | | 697.3 and 378.7 |
| tuning | Band 7, ring at 0.45 V and 0.96 V (MHz) | | 1520.2 and 825.1 |
| ripple | Time interval error, 20 mV at 10 MHz (ps pk-pk) | at most 80 | 51.2 |
| ripple | Ring alone (ps pk-pk) and ring pushing (MHz/V) | | 46.7 and 50.2 |

At the hot crossing the divider gave no output at half the ring at five window points: band 0 at 0.858 and 0.96 V (443 and 379 MHz of ring) and band 3 at 0.45, 0.654 and 0.96 V (1102, 899 and 601 MHz), while band 3 divided at the points between them. The bands still cover 233 to 760 MHz without a gap, and a run of the same bench with the clock buffer of commit 46776a9 gave the same five points, so the buffer does not cause them. Whether the divider fails there or the bench's three-period windows read it wrongly, as at the window's slow end before (doc/failures.md, "Divider lock at the window's slow end"), has not been settled, and the divider's own bench has not been run at this crossing.

### Settling run and loop at the hot crossing

Bench settle at the hot crossing, on the same circuits (`make settle CORNER=fast AT="vdd=1.71 temp=125"`). The model's search picks band 2 and trim 0 on N = 14, which lock at 0.763 V.

| Figure | Limit at the sign-off corners | Value |
|---|---|---|
| Phase step at the start of the settling run (ps) | at least 1000 | 1944 |
| Largest phase error, last ten reference cycles (ps) | at most 100 | 24.5 |
| Model against the settling run (% of the step) | at most 20 | 4.6 |
| Static offset, transistors and model (ps) | | 27.1 and 21.8 |
| Feedback frames of the wrong length, in lock | 0 | 0 |
| Corrections of the wrong sign, in lock | 0 | 0 |
| Reference spur at the I output (dBc) | at most −32 | −46.7 |

## Monitor at the crossings

Bench monitor at 400 MHz read nine injected errors from −8 to +8° through the controller's own successive approximation in the runs below (it now reads five, in 4° steps). The sign-off's corners and `at` settings cannot set the process to sf or fs, so `make monitor-crossings` runs the bench there through benches/crossing.sh, which writes the kit's corner header as the sign-off does and runs the bench's command with the same environment. Cold runs take high R and C, hot runs low R and C, as at the other crossings. The ss and tt runs are `signoff sim` runs (run folders build/sim/m4-slow and m4-typical), the others build/crossing/NAME/monitor-400e6, all on the circuits, controller and bench of commit af8c66c with the bench's largest step cut from 40 to 30 ps, which is the state of the commit after it, schematic. The ff run (build/crossing/ff-hot/monitor-400e6, `bash benches/crossing.sh ff-hot ff low low 1.71 125 monitor fclk=400e6`) is on the circuits of commit 9c9709a, schematic.

| Crossing | Reading error (deg) | Pulse-width error cancelled (deg) | Worst analog half difference (deg) | Tap settling at a decision (mV) | CPU (s) |
|---|---|---|---|---|---|
| ss, 1.71 V, −40 °C (CI row) | 0.5 | +2.21 | 0.15 | 0.55 | 399 |
| tt, 1.71 V, −40 °C (CI row) | 0 | +1.18 | 0.14 | 0.35 | 400 |
| sf, 1.71 V, −40 °C | 0.5 | +1.04 | 0.07 | 0.48 | 459 |
| sf, 1.71 V, 125 °C | 0.5 | −1.00 | 0.13 | 0.26 | 434 |
| fs, 1.71 V, −40 °C | 0 | +1.54 | 0.05 | 0.53 | 433 |
| fs, 1.71 V, 125 °C | 0 | +0.48 | 0.15 | 0.31 | 427 |
| ff, 1.71 V, 125 °C | 0 | −0.52 | 0.12 | 0.21 | 303 |

The row limit is 2°. With the monitor of commit 1742814 the mean XOR error in quadrature at 400 MHz was +2.02° at ss, 1.71 V, −40 °C and +1.20° at tt there, and the tap was still 28.7 mV off 160 ns after a code step from 24 to 20 at ss, 1.71 V, −40 °C (standalone runs in doc/attempts/monitor_read.md, which agree with design review R18 and R19). The chop now cancels the gate's +2.2° there, and the tap is within 0.6 mV of its value at each decision, 20 ns after the code.

## Not run yet

Bench model has not been run at ss-cold, tt-cold, ss-hot or tt-hot through `make crossings` (bench settle at ss, 1.71 V, −40 °C and at ff, 1.71 V, 125 °C is recorded above). Bench qdiv has been run at fs_hot only, bench sensitivity at fs_hot and ff_hot only, and bench ripple and bench tuning through `make crossings` have not been run at the process crossings after the divider's mend (tuning before it at sf-cold only). The in-lock transistor run of bench settle at fs, 1.71 V, 125 °C has not been run on the mended divider. Bench monitor has been run at ff-hot besides the crossings of the monitor table, and not at ss-hot, tt-hot, ss-cold-rclow or ff-hot-rchigh. signoff/pending lists this under `crossings`.
