#!/usr/bin/env bash
# Clock path time interval error with supply ripple, at the lock point of the 700 MHz ring channel
set -euo pipefail
source "$(dirname "$0")/common.sh"
source "$root/benches/ring.sh"

ratio=14
fref=25e6
ripple=0.02
tone=10e6
target=$(awk -v n=$ratio -v f=$fref 'BEGIN { printf "%.6e", 2 * n * f }')
preset=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v * 5 / 12 }')
echo "bench: ripple run at $SIGNOFF_CORNER for a $target Hz ring" >&2

# Start a clock-path deck with the corner, the netlists, OPTIONS, the STIMULUS file and ELEMENTS, up to the control
# section's SAVE line
clock_deck_start() {
  local title=$1 options=$2 stimulus=$3 elements=$4 save=$5
  echo "* $title at $SIGNOFF_CORNER"
  printf '.include "%s"\n' "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/circuits/lanepll.spice"
  echo ".options $options"
  echo ".include \"$stimulus\""
  if [ -n "$elements" ]; then
    printf '%s\n' "$elements"
  fi
  printf '%s\n' .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "set numdgt=12" "save $save"
}

# Climb the bands at the pump's preset, upward from band 0, and apply the controller's search rule
# Band changes settle within 8 ns at every corner, and each window holds three periods of band 0. The run pauses at
# the end of each plateau and ends after the first band whose first period in its window runs 0.5% above the target,
# since the search never looks past that band. The margin covers the difference between that one period and the
# window's mean frequency, which the search then uses, and the bench fails where the mean falls short. At fast and
# typical the climb ran bands 0 and 1 and bands 0 to 4 and left every figure as it was. At slow the pauses moved band
# 7's frequency by 0.011%, which moved the lock point by 0.1 mV and the interval error from 55.28 to 55.95 ps, and at
# ss, 1.71 V and -40 C they left every figure as it was.
schedule=$SIGNOFF_DIR/search.schedule
awk -v preset="$preset" 'BEGIN {
  t = 0
  for (band = 0; band < 8; band++) {
    settle = (band == 0) ? 37e-9 : 8e-9
    printf "%d %s %.4e %.4e %.4e\n", band, preset, t, t + settle, t + settle + 6e-9
    t += settle + 6e-9
  }
}' > "$SIGNOFF_DIR/climb.schedule"
plateau_stimulus "$SIGNOFF_DIR/climb.schedule" "$SIGNOFF_DIR/search_stimulus.sp"
{
  clock_deck_start "Band climb on the clock path" "method=trap klu bypass=1" "$SIGNOFF_DIR/search_stimulus.sp" "" \
    "v(xdut.p0) v(xdut.n0) v(vctrl)"

  # Pause at the end of every plateau but the last, and go on while the band stays below the target
  # A stop when time equals a value can be stepped over by rounding, so each stop waits for a time past its value.
  echo "let climbing = 1"
  echo "let last = 0"
  while read -r climb_band climb_vctrl climb_start climb_from climb_end; do
    if [ "$climb_band" -eq 7 ]; then
      echo "if climbing"
      echo "delete all"
      echo "resume"
      echo "let last = 7"
      echo "end"
      break
    fi
    echo "if climbing"
    echo "delete all"
    echo "stop when time > $climb_end"
    if [ "$climb_band" -eq 0 ]; then
      echo "tran 18p $(awk 'END { printf "%.4e", $5 }' "$SIGNOFF_DIR/climb.schedule") 0 18p"
    else
      echo "resume"
    fi
    echo "let last = $climb_band"
    echo "meas tran climb_first_$climb_band when v(xdut.p0)=v(xdut.n0) rise=1 from=$climb_from"
    echo "meas tran climb_second_$climb_band when v(xdut.p0)=v(xdut.n0) rise=2 from=$climb_from"
    echo "let climb_hz = 1 / (climb_second_$climb_band - climb_first_$climb_band)"
    echo "echo climb_plateau $climb_band \$&climb_hz"
    echo "if climb_hz >= $(awk -v t="$target" 'BEGIN { printf "%.6e", 1.005 * t }')"
    echo "let climbing = 0"
    echo "end"
    echo "end"
  done < "$SIGNOFF_DIR/climb.schedule"
  echo "rusage all"
  echo "echo climb_last \$&last"
  echo "let ring_diff = v(xdut.p0) - v(xdut.n0)"
  echo "wrdata $SIGNOFF_DIR/search.dat ring_diff v(vctrl)"
  echo ".endc"
  echo ".end"
} > "$SIGNOFF_DIR/search.sp"
run_deck "$SIGNOFF_DIR/search.sp"
ring_cpu search

# Measure the plateaus that the climb ran
last=$(awk '$1 == "climb_last" { printf "%d", $2 }' "$SIGNOFF_DIR/search.log")
if [ -z "$last" ]; then
  echo "bench: search.log does not say where the climb ended" >&2
  exit 1
fi
head -n $((last + 1)) "$SIGNOFF_DIR/climb.schedule" > "$schedule"
ring_plateau_frequencies "$SIGNOFF_DIR/search.dat" "$schedule" "$SIGNOFF_DIR/search.table"
if [ "$last" -lt 7 ] && ! awk -v t="$target" 'END { exit !($3 >= t) }' "$SIGNOFF_DIR/search.table"; then
  echo "bench: the climb ended at band $last, whose plateau runs below $target Hz" >&2
  exit 1
fi
echo "bench: the climb ran bands 0 to $last" >&2
search=$("$measure" searchband "$SIGNOFF_DIR/search.table" --target "$target") || exit 1
band=$(figure band "$search")
band_freq=$(figure band_freq_hz "$search")
echo "bench: the search picks band $band, $band_freq Hz at the preset $preset V" >&2

# Take a second plateau of that band 80 mV toward the target, and interpolate vctrl for the target
# The ring speeds up as vctrl falls.
other=$(awk -v p="$preset" -v f="$band_freq" -v t="$target" 'BEGIN { printf "%.4f", (f < t) ? p - 0.08 : p + 0.08 }')
printf '%d %s 0 3.7e-8 4.5e-8\n' "$band" "$other" > "$SIGNOFF_DIR/lock.schedule"
ring_plateau_deck lock "$SIGNOFF_DIR/lock.schedule" 45n 18p
ring_plateau_frequencies "$SIGNOFF_DIR/lock.dat" "$SIGNOFF_DIR/lock.schedule" "$SIGNOFF_DIR/lock.table"
other_freq=$(awk '{ print $3 }' "$SIGNOFF_DIR/lock.table")
vctrl=$(awk -v a="$preset" -v fa="$band_freq" -v b="$other" -v fb="$other_freq" -v t="$target" 'BEGIN {
  if (fa == fb) exit 1
  printf "%.4f", a + (t - fa) * (b - a) / (fb - fa) }') || {
  echo "bench: band $band does not move between $preset and $other V" >&2
  exit 1
}
if ! awk -v v="$vctrl" -v a="$preset" -v b="$other" 'BEGIN { exit !((v - a) * (v - b) <= 0) }'; then
  echo "bench: vctrl $vctrl V for $target Hz lies outside the plateaus at $preset and $other V, so it is extrapolated" >&2
fi
echo "bench: band $band locks at vctrl $vctrl V ($other_freq Hz at $other V)" >&2

# Clock path with the idle pump and the filter, with and without ripple on vdd
# Device bypass stays off, because vctrl is a high-impedance node. The step is 52 steps of the
# 700 MHz ring, and the edges are read from 90 ns, once the buffers' coupling has settled from the start.
step=$(awk -v f="$target" 'BEGIN { printf "%.4e", 1 / (52 * f) }')
start=90e-9
ripple_run() {
  local name=$1 amplitude=$2 stop=$3 stimulus=$SIGNOFF_DIR/$1_stimulus.sp
  ripple_stimulus "$stimulus" "$band" "$amplitude" "$tone"
  {
    clock_deck_start "Clock path with supply ripple" "method=trap klu" "$stimulus" "$(idle_pump_elements "$vctrl")" \
      "v(xdut.p0) v(xdut.n0) v(i_p) v(i_n) v(vctrl) v(vdd)"
    echo "tran $step $stop 0 $step"
    echo "rusage all"
    echo "let ring_diff = v(xdut.p0) - v(xdut.n0)"
    echo "let idiff = v(i_p) - v(i_n)"
    echo "wrdata $SIGNOFF_DIR/$name.dat ring_diff idiff v(vctrl) v(vdd)"
    echo ".endc"
    echo ".end"
  } > "$SIGNOFF_DIR/$name.sp"
  run_deck "$SIGNOFF_DIR/$name.sp"
  ring_cpu "$name"
}

# Read the interval error over two ripple periods, and a few nanoseconds more so that the ring's edges span both
# The same run without ripple serves as the reference, edge by edge, because at slow the start still drifts the
# edges by about 13 ps over this span, which a straight line does not take out.
ripple_stop=$(awk -v a="$start" -v f="$tone" 'BEGIN { printf "%.4e", a + 2 / f + 4e-9 }')
ripple_run ripple "$ripple" "$ripple_stop"
ripple_run quiet 0 "$ripple_stop"
window=(--threshold 0 --from "$start" --to "$ripple_stop")
output=$("$measure" tie "$SIGNOFF_DIR/ripple.dat" idiff "${window[@]}" --against "$SIGNOFF_DIR/quiet.dat") || exit 1
alone=$("$measure" tie "$SIGNOFF_DIR/ripple.dat" idiff "${window[@]}") || exit 1
ring=$("$measure" tie "$SIGNOFF_DIR/ripple.dat" ring_diff "${window[@]}" --tone "$tone" --against "$SIGNOFF_DIR/quiet.dat") || exit 1
quiet=$("$measure" tie "$SIGNOFF_DIR/quiet.dat" idiff "${window[@]}") || exit 1
echo "bench: output $(figure edges "$output") edges, ring $(figure edges "$ring") edges from $start to $ripple_stop s" >&2
if ! awk -v p="$(figure period_ps "$ring")" -v s="$step" 'BEGIN { exit !(s / (p * 1e-12) <= 1 / 50) }'; then
  echo "bench: the ring ran faster than 50 steps a cycle" >&2
  exit 1
fi

echo "tie_pp_ps = $(figure tie_pp_ps "$output")"
echo "tie_rms_ps = $(figure tie_rms_ps "$output")"
echo "tie_alone_pp_ps = $(figure tie_pp_ps "$alone")"
echo "tie_quiet_pp_ps = $(figure tie_pp_ps "$quiet")"
echo "ring_tie_pp_ps = $(figure tie_pp_ps "$ring")"
echo "ring_pushing_mhz_per_v = $(awk -v d="$(figure deviation_hz "$ring")" -v r="$ripple" 'BEGIN { printf "%.2f", d / r / 1e6 }')"
echo "ring_mhz = $(awk -v p="$(figure period_ps "$ring")" 'BEGIN { printf "%.3f", 1e6 / p }')"
echo "band = $band"
echo "vctrl_v = $vctrl"
print_cpu
