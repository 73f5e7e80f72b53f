#!/usr/bin/env bash
# Divider sensitivity against the ring's own swing
set -euo pipefail
source "$(dirname "$0")/common.sh"
source "$root/benches/ring.sh"
source "$root/benches/sweep.sh"
stimulus=$root/benches/qdiv_bench.sp
if [ ! -e "$stimulus" ]; then
  echo "bench: $stimulus is missing" >&2
  exit 2
fi
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
frequencies="500e6 700e6 900e6"
echo "bench: window $low to $high V, preset $preset V, divider sensitivity at $frequencies Hz" >&2

# Run every band at the preset, then the bands that the search picks there over the window, as bench tuning does
# The band search reads the preset points alone, and a lock point reads only its own band, so a band that no channel
# picks is not swept over the window. The picked bands keep their preset points, as in bench tuning's table. Against
# the sweep of every band, the lock points moved by at most 1 mV, the swings by at most 1.6 mV and divider_margin by
# 0.002 dB (slow and sf_cold).
probe_table
sweep_bands sensitivity_bands "$preset"
picks=$("$measure" reach "$SIGNOFF_DIR/sensitivity_bands.table" --low "$low" --high "$high" --preset "$preset" \
  --pick-only) || {
  echo "bench: the band search failed on $SIGNOFF_DIR/sensitivity_bands.table" >&2
  exit 1
}
picked=$(printf '%s\n' "$picks" | sed -n 's/^channel_[0-9]*_band = \([0-7]\)$/\1/p' | sort -nu)
table=$SIGNOFF_DIR/sensitivity.bands
cp "$SIGNOFF_DIR/sensitivity_bands.table" "$table"
if [ -n "$picked" ]; then
  points=()
  for band in $picked; do
    for vctrl in $grid; do
      points+=("$band:$vctrl")
    done
  done
  echo "bench: bands $(echo $picked) picked at the preset, swept over the window" >&2
  sweep_bands sensitivity_sweep "" "${points[@]}"
  cat "$SIGNOFF_DIR/sensitivity_sweep.table" >> "$table"
fi

# Find each channel's lock point
reach=$("$measure" reach "$table" --low "$low" --high "$high" --preset "$preset") || {
  echo "bench: reach failed on $table" >&2
  exit 1
}

# Measure the swing of every band at the preset, in the preset run's own plateaus
# The sweep runs with device bypass, as bench tuning does. Its swings agree within 1% with runs of the ring and
# divider without bypass (band 7 at the preset and 800 MHz at slow).
cp "$SIGNOFF_DIR/sensitivity_bands.schedule" "$SIGNOFF_DIR/sensitivity_preset.schedule"
"$measure" swing_plateaus "$SIGNOFF_DIR/sensitivity_bands.dat" "$SIGNOFF_DIR/sensitivity_preset.schedule" --ring ring_diff \
  --quad quad_diff --common ring_mean --vctrl 'v(vctrl)' --out "$SIGNOFF_DIR/sensitivity_preset.swing" > /dev/null || {
  echo "bench: no measurable ring at a band's preset point" >&2
  exit 1
}

# Run each reached channel's lock point in one more clock-path run
points=()
missing=0
for ratio in 12 13 14 15 16; do
  band=$(printf '%s\n' "$reach" | sed -n "s/^channel_${ratio}_band = \([0-7]\)$/\1/p")
  if [ -z "$band" ]; then
    echo "bench: the band search for channel $ratio stops at a band that gives no divided output at the preset" >&2
    missing=$((missing + 1))
    continue
  fi
  if [ "$(figure "channel_${ratio}_reached" "$reach")" != 1 ]; then
    echo "bench: channel $ratio has no lock point inside the window, so only its band's preset point counts" >&2
    missing=$((missing + 1))
    continue
  fi
  vctrl=$(awk -v v="$(figure "channel_${ratio}_vctrl" "$reach")" 'BEGIN { printf "%.4f", v }')
  points+=("$band:$vctrl:$(awk -v n="$ratio" 'BEGIN { printf "%.4e", 2 * n * 25e6 }')")
done
if [ ${#points[@]} -gt 0 ]; then
  tuning_schedule "$(awk -v u="$unit" 'BEGIN { print 5 * u }')" "${points[@]}" > "$SIGNOFF_DIR/sensitivity_lock.schedule"
  tuning_deck sensitivity_lock "$SIGNOFF_DIR/sensitivity_lock.schedule" "$step" "$SIGNOFF_TEMP"
  tuning_steps sensitivity_lock "$step"
  "$measure" swing_plateaus "$SIGNOFF_DIR/sensitivity_lock.dat" "$SIGNOFF_DIR/sensitivity_lock.schedule" --ring ring_diff \
    --quad quad_diff --common ring_mean --vctrl 'v(vctrl)' --out "$SIGNOFF_DIR/sensitivity_lock.swing" > /dev/null || {
    echo "bench: no measurable ring at a lock point" >&2
    exit 1
  }
else
  : > "$SIGNOFF_DIR/sensitivity_lock.schedule"
  : > "$SIGNOFF_DIR/sensitivity_lock.swing"
fi
cat "$SIGNOFF_DIR/sensitivity_preset.swing" "$SIGNOFF_DIR/sensitivity_lock.swing" > "$SIGNOFF_DIR/sensitivity_ring.points"

# Take the edge shape and common mode of the least swing between 500 and 900 MHz
# The clock path gives no divider current, so the source is found from the ring's 105 fF alone, and the swing on
# the divider's inputs is measured in each run.
shape_file=
read -r shape_file shape_from shape_to < <(
  for name in preset lock; do
    paste -d ' ' "$SIGNOFF_DIR/sensitivity_$name.swing" "$SIGNOFF_DIR/sensitivity_$name.schedule" |
      awk -v run="$( [ "$name" = preset ] && echo bands || echo lock )" '$3 >= 500e6 && $3 <= 900e6 { print $4, run, $12, $13 }'
  done | sort -k1,1g | awk 'NR == 1 { print $2, $3, $4 }') || true
if [ -z "$shape_file" ]; then
  echo "bench: the ring gives no point between 500 and 900 MHz" >&2
  exit 1
fi
shape=$("$measure" drive "$SIGNOFF_DIR/sensitivity_$shape_file.dat" ring_diff --common ring_mean --resistance 1e3 \
  --capacitance 105e-15 --from "$shape_from" --to "$shape_to") || exit 1
third_ratio=$(awk -v a="$(figure source_third_v "$shape")" -v b="$(figure source_first_v "$shape")" \
  'BEGIN { printf "%.6f", a / b }')
third_phase=$(figure source_third_phase_deg "$shape")
common=$(figure common_v "$shape")
echo "bench: drive shape from the point of run sensitivity_$shape_file at $(figure freq_hz "$shape") Hz:" \
  "third at $third_ratio of the fundamental and $third_phase deg, common mode $common V" >&2

# Run the divider path from the start at one drive and judge its last 24 ns
# The buffered outputs of the extracted divider start near 46 ns at slow with the full drive, and later with less.
drive_run() {
  local name=$1 frequency=$2 first=$3 deck=$SIGNOFF_DIR/$1.sp division swing
  {
    echo "* Divider sensitivity at $SIGNOFF_CORNER, $frequency Hz, fundamental $first V"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$root/circuits/lanepll.spice\""
    echo ".options method=trap klu"
    echo ".param fin=$frequency middle=$common first=$first"
    echo ".param third=$(awk -v a="$first" -v r="$third_ratio" 'BEGIN { printf "%.6g", a * r }') third_phase=$third_phase"
    echo ".include \"$stimulus\""
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "set numdgt=12"
    echo "save v(i_p) v(p0) v(n0) v(xdut.dip) v(xdut.din)"
    echo "tran 20p 100n 0 20p"
    echo "rusage all"
    echo "let drive_diff = v(p0) - v(n0)"
    echo "let divider = v(xdut.dip) - v(xdut.din)"
    echo "wrdata $SIGNOFF_DIR/$name.dat v(i_p) drive_diff divider"
    echo ".endc"
    echo ".end"
  } > "$deck"
  run_deck "$deck"
  division=$("$measure" divides "$SIGNOFF_DIR/$name.dat" --output 'v(i_p)' --divider divider --threshold "$half" \
    --drive "$frequency" --from 76e-9 --to 100e-9) || exit 1
  swing=$(figure swing_pp_v "$("$measure" swing "$SIGNOFF_DIR/$name.dat" drive_diff --from 76e-9 --to 100e-9)") || exit 1
  echo "bench: $frequency Hz, fundamental $first V, $swing V on the inputs: divides $(figure divides "$division")," \
    "output $(figure output_hz "$division") Hz, divider swing $(figure early_swing_v "$division") then" \
    "$(figure late_swing_v "$division") V" >&2
  run_divides=$(figure divides "$division")
  run_swing=$swing
}

# Search the source's fundamental at each frequency on a grid of 1/64 of the full drive
# The full drive is a fundamental of 7/12 of vdd, which swings each phase from the preset up to vdd. The first
# frequency is bisected in six steps below it. Each further frequency starts from the last one's sensitivity times
# the rise between the last two frequencies (1.2 after the first), steps away by 1, 1, 2, 4 and so on grid points
# until one step divides and another does not, then bisects between them. That gives the bisection's grid point
# wherever the divider divides at every drive above its sensitivity. The sensitivity rose 1.17 to 1.26 times from
# 500 to 700 MHz and 1.19 to 1.28 times from 700 to 900 MHz at the three corners and the three crossings. The full
# drive is run only where no step divides, to tell a divider that needs the top step from one that never divides.
# The search gave the bisection's fundamentals at slow and sf_cold in 10 runs against 21.
top=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v * 7 / 12 }')
: > "$SIGNOFF_DIR/sensitivity.table"
undivided=()
start=
rise=1.2
for frequency in $frequencies; do
  label=$(awk -v f="$frequency" 'BEGIN { printf "%d", f / 1e6 }')
  least=
  lower=0
  upper=64
  count=0
  if [ -n "$start" ]; then
    trial=$start
    distance=1
  else
    trial=32
    distance=0
  fi
  while [ $((upper - lower)) -gt 1 ]; do
    count=$((count + 1))
    drive_run "sensitivity_${label}_$count" "$frequency" "$(awk -v k="$trial" -v t="$top" 'BEGIN { printf "%.5f", k * t / 64 }')"
    if [ "$run_divides" = 1 ]; then
      upper=$trial
      least=$run_swing
      direction=-1
    else
      lower=$trial
      direction=1
    fi

    # Step on while every run has gone the same way, else bisect
    if [ "$distance" -gt 0 ] && { [ $count -eq 1 ] || [ "$direction" = "$last_direction" ]; }; then
      trial=$( [ "$direction" = 1 ] && echo $((lower + distance)) || echo $((upper - distance)) )
      if [ $count -gt 1 ]; then
        distance=$((distance * 2))
      fi
      if [ "$trial" -le "$lower" ] || [ "$trial" -ge "$upper" ]; then
        distance=0
      fi
    else
      distance=0
    fi
    if [ "$distance" = 0 ]; then
      trial=$(((lower + upper) / 2))
    fi
    last_direction=$direction
  done
  if [ -z "$least" ]; then
    drive_run "sensitivity_${label}_top" "$frequency" "$top"
    if [ "$run_divides" != 1 ]; then
      echo "bench: the divider does not divide at $frequency Hz even at the full drive" >&2
      undivided+=("$label")
      start=
      rise=1.2
      continue
    fi
    least=$run_swing
  fi
  echo "bench: sensitivity at $frequency Hz: $least V on the inputs, fundamental $(awk -v k="$upper" -v t="$top" \
    'BEGIN { printf "%.5f", k * t / 64 }') V at the source, after $count runs" >&2
  echo "$frequency $least" >> "$SIGNOFF_DIR/sensitivity.table"
  awk -v l="$label" -v s="$least" 'BEGIN { printf "sensitivity_%d_mv = %.1f\n", l, 1e3 * s }'
  if [ -n "$start" ]; then
    rise=$(awk -v a="$previous" -v b="$upper" 'BEGIN { print b / a }')
  fi
  previous=$upper
  start=$(awk -v k="$upper" -v r="$rise" 'BEGIN { k = int(r * k + 0.5); print (k > 63) ? 63 : (k < 1) ? 1 : k }')
done

# Print the ring's swing at each band's preset point and each channel's lock point
awk '{ printf "band_%d_preset_ring_mhz = %.2f\nband_%d_preset_swing_mv = %.1f\n", $1, $3 / 1e6, $1, 1e3 * $4 }' \
  "$SIGNOFF_DIR/sensitivity_preset.swing"
for point in "${points[@]}"; do
  IFS=: read -r band vctrl target <<< "$point"
  awk -v b="$band" -v v="$vctrl" -v n="$(awk -v f="$target" 'BEGIN { printf "%d", f / 50e6 }')" '$1 == b && $2 == v {
    printf "channel_%d_band = %d\nchannel_%d_vctrl = %s\nchannel_%d_ring_mhz = %.2f\nchannel_%d_swing_mv = %.1f\n",
      n, b, n, v, n, $3 / 1e6, n, 1e3 * $4 }' "$SIGNOFF_DIR/sensitivity_lock.swing"
done
echo "lock_points_missing = $missing"
echo "drive_third_ratio = $third_ratio"
echo "drive_third_phase_deg = $third_phase"
echo "drive_common_v = $common"

# Take the margin, failing where a frequency gave no sensitivity
if [ ${#undivided[@]} -gt 0 ]; then
  echo "bench: no sensitivity at ${undivided[*]} MHz, so the margin is not known" >&2
  print_cpu
  exit 1
fi
"$measure" margin "$SIGNOFF_DIR/sensitivity_ring.points" "$SIGNOFF_DIR/sensitivity.table" --low 500e6 --high 900e6 || {
  echo "bench: the margin failed" >&2
  exit 1
}
print_cpu
