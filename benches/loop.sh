#!/usr/bin/env bash
# Whole transistor loop from the corner's own presets
set -euo pipefail
source "$(dirname "$0")/common.sh"

ratio=14
reference_hz=25e6
ring_target=$(awk -v n=$ratio -v f=$reference_hz 'BEGIN { printf "%.6e", 2 * n * f }')
preset=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v - 1.2 }')

# Pick the band nearest the channel at the preset, as the band search does
points=()
for band in 0 1 2 3 4 5 6 7; do
  points+=("$band:$preset")
done
clockpath_sweep search "$SIGNOFF_DIR/search.table" "${points[@]}"
band=$(awk -v t="$ring_target" '$4 > 0 { d = $3 - t; if (d < 0) d = -d; if (best == "" || d < best) { best = d; band = $1 } }
  END { if (band == "") exit 1; print band }' "$SIGNOFF_DIR/search.table") || {
  echo "bench: no band divides at the preset" >&2
  exit 1
}
echo "bench: band $band is nearest $ring_target Hz at the preset" >&2

# Find the locked control voltage of that band across the window
low=0.45
high=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v - 0.75 }')
points=()
for step in 0 1 2 3 4 5; do
  points+=("$band:$(awk -v a="$low" -v b="$high" -v k="$step" 'BEGIN { printf "%.4f", a + (b - a) * k / 5 }')")
done
clockpath_sweep window "$SIGNOFF_DIR/window.table" "${points[@]}"
awk '$4 > 0 { print $1, $2, $3 }' "$SIGNOFF_DIR/window.table" > "$SIGNOFF_DIR/window.valid"
picked=$("$measure" pickband "$SIGNOFF_DIR/window.valid" --target "$ring_target" --preset "$preset")
vctrl_lock=$(figure vctrl_lock "$picked")
kring=$(figure kring_hz_per_v "$picked")

# Choose the pump trim that puts the crossover near 1.4 MHz
trim=$(awk -v k="$kring" -v n=$ratio 'BEGIN {
  icp = 4 * 3.14159265 * n * 1.4e6 / (9e3 * k)
  t = int(4 * icp / 12e-6 - 4 + 0.5); if (t < 0) t = 0; if (t > 7) t = 7; print t }')
echo "loop_band = $band"
echo "loop_trim = $trim"
echo "loop_vctrl_preset_v = $vctrl_lock"
echo "loop_kring_mhz_per_v = $(awk -v k="$kring" 'BEGIN { printf "%.1f", k / 1e6 }')"

# Write the reference edges, delayed by 4 ns from the sixth edge on
step_delay=4e-9
edges=$(awk -v d="$step_delay" -v v="$vdd" 'BEGIN {
  printf "0 0"
  for (j = 0; j < 76; j++) {
    t = 20e-9 + 40e-9 * j + (j >= 5 ? d : 0)
    printf " %.5e 0 %.5e %s %.5e %s %.5e 0", t - 5e-11, t + 5e-11, v, t + 20e-9 - 5e-11, v, t + 20e-9 + 5e-11
  }
}')
step_time=$(awk -v n="$ring_target" 'BEGIN { printf "%.4e", 1 / (n * 50) }')

# Build the loop deck
deck=$SIGNOFF_DIR/loop.sp
{
  echo "* Transistor loop at $SIGNOFF_CORNER"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  echo ".include \"$stdcells\""
  echo ".include \"$root/circuits/lanepll.spice\""
  echo ".options method=trap klu bypass=1"
  echo "vref ref_source 0 pwl($edges)"
  echo "vband0 band0_source 0 dc $(level $(( band & 1 )))"
  echo "rband0 band0_source band0 1k"
  echo "vband1 band1_source 0 dc $(level $(( band & 2 )))"
  echo "rband1 band1_source band1 1k"
  echo "vband2 band2_source 0 dc $(level $(( band & 4 )))"
  echo "rband2 band2_source band2 1k"
  echo "vtrim0 trim0_source 0 dc $(level $(( trim & 1 )))"
  echo "rtrim0 trim0_source trim0 1k"
  echo "vtrim1 trim1_source 0 dc $(level $(( trim & 2 )))"
  echo "rtrim1 trim1_source trim1 1k"
  echo "vtrim2 trim2_source 0 dc $(level $(( trim & 4 )))"
  echo "rtrim2 trim2_source trim2 1k"
  echo ".ic v(vctrl)=$vctrl_lock"
  cat "$root/benches/loop_bench.sp"
  echo ".control"
  echo "set num_threads=1"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "set numdgt=12"
  echo "save v(ref) v(fb) v(i_p) v(q_p) v(vctrl) v(vdd) vsupply#branch"
  echo "tran $step_time 3u 0 $step_time"
  echo "rusage all"
  echo "wrdata $SIGNOFF_DIR/loop.dat v(ref) v(fb) v(i_p) v(q_p) v(vctrl) v(vdd) i(vsupply)"
  echo ".endc"
  echo ".end"
} > "$deck"
run_deck "$deck"
data=$SIGNOFF_DIR/loop.dat
threshold=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# Report the run's cost
awk '/Total analysis time/ { print "loop_cpu_s = " $NF } /Transient timepoints/ { print "loop_steps = " $NF }' "${deck%.sp}.log"

# First feedback edge after the counters leave reset, against the reference edge at 180 ns
first_fb=$("$measure" edges "$data" 'v(fb)' --threshold "$threshold" --from 141e-9 | head -n 1)
echo "first_fb_offset_ps = $(awk -v t="$first_fb" 'BEGIN { printf "%.1f", (t - 180e-9) * 1e12 }')"

# Phase error from the enabled pump on
phase=$("$measure" phase "$data" 'v(ref)' 'v(fb)' --threshold "$threshold" --from 200e-9 --last 10)
echo "step_ps = $(figure first_ps "$phase")"
echo "lock_error_ps = $(figure max_abs_last_ps "$phase")"
echo "loop_pairs = $(figure pairs "$phase")"

# Spur, power and control voltage over the last microsecond
spur=$("$measure" spur "$data" 'v(i_p)' --carrier "$(awk -v n=$ratio -v f=$reference_hz 'BEGIN { print n * f }')" --offset "$reference_hz" --from 2e-6 --to 3e-6)
echo "spur_dbc = $(figure spur_dbc "$spur")"
power=$("$measure" power "$data" --supply 'v(vdd):i(vsupply)' --from 2e-6 --to 3e-6)
echo "power_mw = $(figure power_mw "$power")"
echo "loop_vctrl_end_v = $(awk 'NR > 1 { v = $6 } END { print v }' "$data")"
