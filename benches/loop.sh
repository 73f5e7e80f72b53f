#!/usr/bin/env bash
# Whole transistor loop from the corner's own presets
set -euo pipefail
source "$(dirname "$0")/common.sh"

ratio=14
reference_hz=25e6
ring_target=$(awk -v n=$ratio -v f=$reference_hz 'BEGIN { printf "%.6e", 2 * n * f }')
preset=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v - 1.2 }')
step=2e-9
stop=1.8e-6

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
for index in 0 1 2 3 4 5; do
  points+=("$band:$(awk -v a="$low" -v b="$high" -v k="$index" 'BEGIN { printf "%.4f", a + (b - a) * k / 5 }')")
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
step_time=$(awk -v n="$ring_target" 'BEGIN { printf "%.4e", 1 / (n * 50) }')
threshold=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# Write a loop deck: reference edges from the fifth on delayed by DELAY, pump enabled at ENABLE
# Device bypass is off here: with it the oscillating ring draws a false 0.26 uA from vctrl, which only gates reach.
write_loop() {
  local name=$1 stop_time=$2 delay=$3 enable=$4 edges
  edges=$(awk -v d="$delay" -v v="$vdd" -v end="$stop_time" 'BEGIN {
    printf "0 0"
    for (j = 0; 20e-9 + 40e-9 * j < end; j++) {
      t = 20e-9 + 40e-9 * j + (j >= 4 ? d : 0)
      printf " %.5e 0 %.5e %s %.5e %s %.5e 0", t - 5e-11, t + 5e-11, v, t + 20e-9 - 5e-11, v, t + 20e-9 + 5e-11
    }
  }')
  {
    echo "* Transistor loop at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$root/circuits/lanepll.spice\""
    echo ".options method=trap klu"
    echo "vref ref_source 0 pwl($edges)"
    echo "vcp_en cp_en_source 0 pwl(0 0 $enable 0 $(awk -v t="$enable" 'BEGIN { print t + 1e-10 }') $vdd)"
    echo "rcp_en cp_en_source cp_en 1k"
    for bit in 0 1 2; do
      echo "vband$bit band${bit}_source 0 dc $(level $(( band & (1 << bit) )))"
      echo "rband$bit band${bit}_source band$bit 1k"
      echo "vtrim$bit trim${bit}_source 0 dc $(level $(( trim & (1 << bit) )))"
      echo "rtrim$bit trim${bit}_source trim$bit 1k"
    done
    echo ".ic v(vctrl)=$vctrl_lock"
    cat "$root/benches/loop_bench.sp"
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "set numdgt=12"
    echo "save v(ref) v(fb) v(i_p) v(q_p) v(vctrl) v(vdd) vsupply#branch"
    echo "tran $step_time $stop_time 0 $step_time"
    echo "rusage all"
    echo "wrdata $SIGNOFF_DIR/$name.dat v(ref) v(fb) v(i_p) v(q_p) v(vctrl) v(vdd) i(vsupply)"
    echo ".endc"
    echo ".end"
  } > "$SIGNOFF_DIR/$name.sp"
  run_deck "$SIGNOFF_DIR/$name.sp"
}

# Find where the counters put the feedback edges after fb_rstn rises at 140 ns
write_loop start 2.1e-7 0 1
"$measure" edges "$SIGNOFF_DIR/start.dat" 'v(fb)' --threshold "$threshold" --from 141e-9 > "$SIGNOFF_DIR/start.edges"
first_fb=$(sed -n 1p "$SIGNOFF_DIR/start.edges")
second_fb=$(sed -n 2p "$SIGNOFF_DIR/start.edges")
if [ -z "$second_fb" ]; then
  echo "bench: fewer than two feedback edges within 70 ns of fb_rstn" >&2
  exit 1
fi
echo "first_fb_offset_ps = $(awk -v t="$first_fb" 'BEGIN { printf "%.1f", (t - 140e-9) * 1e12 }')"

# Delay the reference so the second feedback edge leads it by the step, and enable the pump between them
delay=$(awk -v f="$second_fb" -v s="$step" 'BEGIN { printf "%.5e", f - 180e-9 + s }')
enable=$(awk -v f="$first_fb" 'BEGIN { printf "%.5e", f + 5e-9 }')
echo "loop_reference_delay_ps = $(awk -v d="$delay" 'BEGIN { printf "%.1f", d * 1e12 }')"
write_loop loop "$stop" "$delay" "$enable"
data=$SIGNOFF_DIR/loop.dat

# Report the run's cost
awk '/Total analysis time/ { print "loop_cpu_s = " $NF } /Transient timepoints/ { print "loop_steps = " $NF }' "$SIGNOFF_DIR/loop.log"

# Phase error from the enabled pump on
phase=$("$measure" phase "$data" 'v(ref)' 'v(fb)' --threshold "$threshold" --from "$(awk -v t="$enable" 'BEGIN { print t + 1e-9 }')" --last 10)
echo "step_ps = $(figure first_ps "$phase")"
echo "lock_error_ps = $(figure max_abs_last_ps "$phase")"
echo "loop_final_error_ps = $(figure last_ps "$phase")"

# Spur, power and control voltage over the last microsecond
spur=$("$measure" spur "$data" 'v(i_p)' --carrier "$(awk -v n=$ratio -v f=$reference_hz 'BEGIN { print n * f }')" --offset "$reference_hz" --from 0.8e-6 --to 1.8e-6)
echo "spur_dbc = $(figure spur_dbc "$spur")"
power=$("$measure" power "$data" --supply 'v(vdd):i(vsupply)' --from 0.8e-6 --to 1.8e-6)
echo "power_mw = $(figure power_mw "$power")"
echo "loop_vctrl_end_v = $(awk 'NR > 1 { v = $6 } END { print v }' "$data")"
