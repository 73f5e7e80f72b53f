#!/usr/bin/env bash
# Ring, divider and buffer tuning over bands and the control window
# Bench tuning runs the sweep at the corner's temperature. Bench temperature runs every band at the preset and the
# window's fast end alone, then takes the bands that the search picks there to the other temperature extremes.
set -euo pipefail
mode=${1:-tuning}
case "$mode" in
  tuning | temperature) ;;
  *)
    echo "usage: bash benches/tuning.sh [tuning|temperature]" >&2
    exit 2
    ;;
esac
source "$(dirname "$0")/common.sh"
source "$root/benches/ring.sh"
source "$root/benches/sweep.sh"

top=0.5000
echo "bench: window $low to $high V, preset $preset V, band 7 also at $top V" >&2
probe_table

# Sweep every band at the six window points, the preset and band 7 at the top point (bench tuning)
if [ "$mode" = tuning ]; then
  sweep_window tuning "$grid $preset" "7:$top"

  # Split off band 7 at the top point
  table=$SIGNOFF_DIR/tuning.grid
  awk -v top="$top" '!($1 == 7 && $2 == top + 0)' "$SIGNOFF_DIR/tuning.table" > "$table"
  band7=$(awk -v top="$top" '$1 == 7 && $2 == top + 0 { printf "%.2f", $3 / 1e6 }' "$SIGNOFF_DIR/tuning.table")
  if [ -z "$band7" ]; then
    echo "bench: no point for band 7 at $top V" >&2
    exit 1
  fi
  echo "bench: tuning table in $table" >&2

  # Coverage of the output, from points where the output is the ring divided by two
  awk '$4 > 0 { print $1, $2, $3 }' "$table" > "$SIGNOFF_DIR/tuning.valid"
  "$measure" coverage "$SIGNOFF_DIR/tuning.valid" --divide 2
  "$measure" kring "$SIGNOFF_DIR/tuning.valid" --at "$preset"
  echo "tuning_points = $(wc -l < "$table")"
  echo "tuning_undivided_points = $(awk '$4 == 0' "$table" | wc -l)"
  echo "tuning_unsteady_points = $(awk '$3 == 0' "$table" | wc -l)"
  echo "band7_ring_mhz = $band7"

  # Pick each channel's band at the preset and find its lock point
  reach=$("$measure" reach "$table" --low "$low" --high "$high" --preset "$preset") || {
    echo "bench: reach failed on $table" >&2
    exit 1
  }
  printf '%s\n' "$reach"
  figure channel_reach_misses "$reach" > /dev/null
  echo "tuning_temp_c = $SIGNOFF_TEMP"
  print_cpu
  exit 0
fi

# Measure every band at the preset and the window's fast end in one short run (bench temperature)
# The search reads each band's output at the preset, and a band runs fastest at the fast end, which sets the time
# step of the other runs as the sweep's table did.
sweep_bands tuning_picking "$preset $low"
table=$SIGNOFF_DIR/tuning_picking.table

# Pick each channel's band at the preset
reach=$("$measure" reach "$table" --low "$low" --high "$high" --preset "$preset" --pick-only) || {
  echo "bench: the band search failed on $table" >&2
  exit 1
}
printf '%s\n' "$reach"
echo "tuning_temp_c = $SIGNOFF_TEMP"
bands=$(printf '%s\n' "$reach" | sed -n 's/^channel_[0-9]*_band = \([0-7]\)$/\1/p' | sort -nu)

# Estimate a band at a window point from its fast end and preset, and from the probe at the slow end
# The estimate runs on straight lines in log frequency through those three points. The ring's curve bends above
# them, so the estimate reads low (by up to 15% at typical) and each window is no shorter than the sweep's table
# gave. A band without a steady ring at the fast end or the preset gives 0.
anchored() {
  awk -v b="$1" -v v="$2" -v low="$low" -v preset="$preset" -v high="$high" -v slow_end="$(estimate "$1" "$high")" '
    $1 == b && $2 == low + 0 { fast = $3 }
    $1 == b && $2 == preset + 0 { middle = $3 }
    END {
      if (!(fast > 0 && middle > 0)) { print 0; exit }
      if (v <= preset) { a = low; fa = fast; c = preset; fc = middle } else { a = preset; fa = middle; c = high; fc = slow_end }
      printf "%.4e", exp(log(fa) + (log(fc) - log(fa)) * (v - a) / (c - a)) }' "$table"
}

# Schedule the picked bands over the window at one temperature extreme, LABEL cold or hot
# Each point's estimate is divided by the most that the temperature may slow the ring there. In the fitted form,
# colder runs 1.15 times slower at the window's fast end, rising as the square of the distance into the window to
# three times at the slow end, and hotter runs 1.3 times slower. At ss, 1.71 V, -40 C against 125 C the picked bands
# run 1.04, 1.13, 1.26, 1.48, 1.87 and 2.69 times slower at the six window points, and at ff, 1.89 V, 125 C against
# -40 C at most 1.22 times slower (slow and fast corners). The flat form allows three times slower when colder and
# 1.5 times when hotter at every point. At typical, slow and ss, 1.71 V, -40 C the fitted form needed no second run,
# cold_band_misses stayed 0 and each channel's vctrl at the other extremes moved by at most 0.6 mV against the flat
# form with the old step, which allowed 40% faster when hotter.
other_schedule() {
  local label=$1 form=$2 band vctrl frequency points=()
  for band in $bands; do
    for vctrl in $grid; do
      frequency=$(anchored "$band" "$vctrl")
      points+=("$band:$vctrl:$(awk -v f="$frequency" -v slowest="$slow_high" -v label="$label" -v form="$form" \
        -v y="$(awk -v v="$vctrl" -v a="$low" -v b="$high" 'BEGIN { print (v - a) / (b - a) }')" 'BEGIN {
          if (form == "flat") slower = (label == "cold") ? 3 : 1.5
          else slower = (label == "cold") ? 1.15 * exp(y * y * log(3 / 1.15)) : 1.3
          printf "%.4e", (f > 0 ? f : slowest) / slower }')")
    done
  done
  tuning_schedule 10e-9 "${points[@]}"
}

# Check that every plateau of a run held a steady ring for three of its periods, with 50 steps a cycle
other_held() {
  local name=$1 step=$2
  awk -v s="$step" 'NR == FNR { window[$1 " " $2 + 0] = $5 - $4; next }
    $3 == 0 || window[$1 " " $2 + 0] * $3 < 3 || $3 * s > 1 / 50 { short = 1 } END { exit short }' \
    "$SIGNOFF_DIR/$name.schedule" "$SIGNOFF_DIR/$name.table"
}

# Measure the picked bands over the window at the other temperature extremes
# Each picked band is read at the six window points, as bench tuning reads it at the corner's temperature, and a
# channel counts as reached where a segment of divided points holds it, as in channel_reach. The levels run from slow
# to fast, so vctrl only falls between plateaus; each gets 10 ns to settle, twice the 5 periods of the fastest point
# at the corner's temperature. The time step allows the ring to run 10% faster at the fast end, where the picked
# bands ran at most 4.6% faster at the other extreme (ss, 1.71 V, 125 C against -40 C). A run whose window misses
# three periods of a point, whose ring is unsteady at a point or whose step misses 50 a cycle runs again with the
# flat estimates and a step from its own fastest point.
others=()
for temp in -40 125; do
  if [ "$(awk -v a="$temp" -v b="$SIGNOFF_TEMP" 'BEGIN { print (a == b) }')" = 1 ]; then
    continue
  fi
  label=$( [ "$temp" = -40 ] && echo cold || echo hot )
  if [ -z "$bands" ]; then
    echo "bench: no channel has a band to take to $temp C" >&2
    exit 1
  fi
  fastest=0
  for band in $bands; do
    frequency=$(awk -v b="$band" -v v="$low" '$1 == b && $2 == v + 0 { print $3 }' "$table")
    if ! awk -v f="$frequency" 'BEGIN { exit !(f > 0) }'; then
      echo "bench: band $band has no steady ring at $low V, so the time step at $temp C is unknown" >&2
      exit 1
    fi
    fastest=$(awk -v a="$fastest" -v f="$frequency" 'BEGIN { print (f > a) ? f : a }')
  done
  other_schedule "$label" fitted > "$SIGNOFF_DIR/tuning_$label.schedule"
  other_step=$(awk -v f="$fastest" 'BEGIN { printf "%.3e", 1 / (51 * 1.1 * f) }')
  tuning_deck "tuning_$label" "$SIGNOFF_DIR/tuning_$label.schedule" "$other_step" "$temp"
  if ! other_held "tuning_$label" "$other_step"; then
    echo "bench: tuning_$label left a point short, unsteady or under 50 steps a cycle; it runs again" >&2
    fastest=$(awk -v f="$fastest" '$3 > f { f = $3 } END { print f }' "$SIGNOFF_DIR/tuning_$label.table")
    other_schedule "$label" flat > "$SIGNOFF_DIR/tuning_$label.schedule"
    other_step=$(awk -v f="$fastest" 'BEGIN { printf "%.3e", 1 / (51 * 1.1 * f) }')
    tuning_deck "tuning_$label" "$SIGNOFF_DIR/tuning_$label.schedule" "$other_step" "$temp"
  fi
  tuning_steps "tuning_$label" "$other_step"

  # Check that the temperature moved the ring, at the fast end that both runs hold
  read -r shift_pct largest_pct < <(awk 'NR == FNR { f[$1 " " $2 + 0] = $3; next }
    $3 > 0 && f[$1 " " $2 + 0] > 0 { change = ($3 - f[$1 " " $2 + 0]) / f[$1 " " $2 + 0]; total += change; n++; if (change ^ 2 > largest ^ 2) largest = change }
    END { if (n > 0) printf "%.2f %.2f\n", 100 * total / n, 100 * largest; else print "0 0" }' "$table" "$SIGNOFF_DIR/tuning_$label.table")
  echo "bench: the ring at $temp C runs $shift_pct% from $SIGNOFF_TEMP C on the picked bands at $low V (at most $largest_pct%)" >&2
  if awk -v s="$largest_pct" 'BEGIN { exit !(s * s < 0.01) }'; then
    echo "bench: the ring did not move at $temp C, so the temperature did not take effect" >&2
    exit 1
  fi
  echo "${label}_temp_c = $temp"
  echo "${label}_shift_pct = $shift_pct"
  echo "${label}_undivided_points = $(awk '$3 > 0 && $4 == 0' "$SIGNOFF_DIR/tuning_$label.table" | wc -l)"
  others+=(--"$label" "$SIGNOFF_DIR/tuning_$label.table")
done

# Check the picked bands at the other temperatures
reach=$("$measure" reach "$table" --low "$low" --high "$high" --preset "$preset" --pick-only "${others[@]}") || {
  echo "bench: reach at the other temperatures failed" >&2
  exit 1
}
figure cold_band_misses "$reach" > /dev/null
printf '%s\n' "$reach" | grep -E '^(channel_[0-9]+_(cold|hot)_|cold_band_)'
print_cpu
