#!/usr/bin/env bash
# Ring, divider and buffer tuning over bands and the control window
set -euo pipefail
source "$(dirname "$0")/common.sh"

# List every band at six window points and the pump's preset tap (5/12 of vdd)
low=0.45
high=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v - 0.75 }')
preset=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v * 5 / 12 }')
points=()
for band in 0 1 2 3 4 5 6 7; do
  for step in 0 1 2 3 4 5; do
    points+=("$band:$(awk -v a="$low" -v b="$high" -v k="$step" 'BEGIN { printf "%.4f", a + (b - a) * k / 5 }')")
  done
  points+=("$band:$preset")
done

# Sweep the clock path
table=$SIGNOFF_DIR/tuning.table
clockpath_sweep tuning "$table" "${points[@]}"
echo "bench: tuning table in $table" >&2

# Coverage of the output, from points where the output is the ring divided by two
awk '$4 > 0 { print $1, $2, $3 }' "$table" > "$SIGNOFF_DIR/tuning.valid"
"$measure" coverage "$SIGNOFF_DIR/tuning.valid" --divide 2
"$measure" kring "$SIGNOFF_DIR/tuning.valid" --at "$preset"
echo "tuning_points = ${#points[@]}"
echo "tuning_undivided_points = $(awk '$4 == 0' "$table" | wc -l)"
