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
  sweep_bands tuning "$grid $preset" "7:$top"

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

# Measure the picked bands over the window at the other temperature extremes
# Each picked band is read at the six window points, as bench tuning reads it at the corner's temperature, and a
# channel counts as reached where a segment of divided points holds it, as in channel_reach. The levels run from slow
# to fast, so vctrl only falls between plateaus; each gets 10 ns to settle, twice the 5 periods of the fastest point
# at the corner's temperature. The estimates allow the ring to run three times slower when colder (ss at -40 C runs
# band 7 at 0.96 V at 147 MHz against 390 MHz at 125 C) and 50% slower when hotter, and the time step allows it to
# run 10% faster when colder and 40% faster when hotter.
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
  points=()
  fastest=0
  for band in $bands; do
    for vctrl in $grid; do
      frequency=$(anchored "$band" "$vctrl")
      points+=("$band:$vctrl:$(awk -v f="$frequency" -v slowest="$slow_high" -v slower="$( [ "$label" = cold ] && echo 3 || echo 1.5 )" \
        'BEGIN { printf "%.4e", (f > 0 ? f : slowest) / slower }')")
    done
    frequency=$(awk -v b="$band" -v v="$low" '$1 == b && $2 == v + 0 { print $3 }' "$table")
    if ! awk -v f="$frequency" 'BEGIN { exit !(f > 0) }'; then
      echo "bench: band $band has no steady ring at $low V, so the time step at $temp C is unknown" >&2
      exit 1
    fi
    fastest=$(awk -v a="$fastest" -v f="$frequency" 'BEGIN { print (f > a) ? f : a }')
  done
  tuning_schedule 10e-9 "${points[@]}" > "$SIGNOFF_DIR/tuning_$label.schedule"
  other_step=$(awk -v f="$fastest" -v faster="$( [ "$label" = cold ] && echo 1.1 || echo 1.4 )" 'BEGIN { printf "%.3e", 1 / (51 * faster * f) }')
  tuning_deck "tuning_$label" "$SIGNOFF_DIR/tuning_$label.schedule" "$other_step" "$temp"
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
