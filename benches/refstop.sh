#!/usr/bin/env bash
# Reference stop run
set -euo pipefail
source "$(dirname "$0")/common.sh"
source "$root/benches/pump.sh"
source "$root/benches/ring.sh"

# Lock point, codes and timing
# Band 1 is the band that the search rule picks for the middle channel (N = 14) at the fast corner, and the run
# starts at the pump's preset tap (5/12 of vdd), where the search leaves vctrl. The feedback source stands in for
# the divider, so the ring need not sit on a channel. Trim 7 gives the pump's largest current, the most that the
# clamp must hold.
band=1
trim=7
vctrl_lock=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v * 5 / 12 }')
slow_end=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v - 0.75 }')
threshold=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
first_edge=20e-9
enable=25e-9
last_reference=220e-9
stop_edge=260e-9
stop=1.06e-6
stretch=50e-9
echo "bench: reference stop run at $SIGNOFF_CORNER, band $band, trim $trim, vctrl $vctrl_lock V" >&2

# Time the step from the ring alone at the lock point
period=$(ring_alone_period "$band" "$vctrl_lock" 90e-9) || exit 1
step=$(awk -v p="$period" 'BEGIN { printf "%.4e", p / 50 }')
echo "bench: ring alone at $(awk -v p="$period" 'BEGIN { printf "%.1f", 1e-6 / p }') MHz, time step $step s" >&2

# Rising edges every 40 ns from the first edge until END, 100 ps edges
clock_pwl() {
  awk -v v="$vdd" -v first="$first_edge" -v end="$1" 'BEGIN {
    printf "0 0"
    for (t = first; t <= end + 1e-12; t += 40e-9)
      printf " %.5e 0 %.5e %s %.5e %s %.5e 0", t - 5e-11, t + 5e-11, v, t + 20e-9 - 5e-11, v, t + 20e-9 + 5e-11
  }'
}

# Ring with its loads and divbias, the vctrl source taken out so that the pump drives vctrl
ring_elements() {
  local text
  text=$(ring_alone_elements "$band" "$vctrl_lock" "pwl(0 0 1n 0 1.1n {vdd})")
  if [ "$(printf '%s\n' "$text" | grep -c '^\(vvctrl\|rvctrl\|XCvctrl\) ')" -ne 3 ]; then
    echo "bench: ring_alone_elements lacks vvctrl, rvctrl or XCvctrl" >&2
    exit 1
  fi
  printf '%s\n' "$text" | grep -v '^\(vvctrl\|rvctrl\|XCvctrl\) '
}

# Write the deck: phase detector, pump, filter and ring, started in lock
# The pump is enabled 5 ns after the first pair of edges has reset the phase detector. The reference stops after
# its edge at 220 ns, so the feedback edge at 260 ns sets dn, which nothing resets.
# Device bypass stays off, because vctrl is a high-impedance node.
deck=$SIGNOFF_DIR/refstop.sp
data=$SIGNOFF_DIR/refstop.dat
elements=$(ring_elements) || exit 1
{
  echo "* Reference stop at $SIGNOFF_CORNER"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  echo ".options method=trap klu bypass=0"
  printf '%s\n' "$elements"
  echo "vref ref_source 0 pwl($(clock_pwl "$last_reference"))"
  echo "rref ref_source ref 200"
  echo "vfb fb_source 0 pwl($(clock_pwl "$stop"))"
  echo "rfb fb_source fb 200"
  echo "vcp_en cp_en_source 0 pwl(0 0 $enable 0 $(awk -v t="$enable" 'BEGIN { print t + 1e-10 }') $vdd)"
  echo "rcp_en cp_en_source cp_en 1k"
  pump_drive preset 0 1k
  pump_drive tap_low 0 1k
  pump_drive tap_high 0 1k
  for bit in 0 1 2; do
    pump_drive trim$bit "$(level $(( trim & (1 << bit) )))" 1k
  done
  echo "Xpfd vdd 0 ref fb up upb dn dnb pfd"
  echo "Xpump vdd 0 up upb dn dnb trim0 trim1 trim2 preset tap_low tap_high cp_en vctrl chargepump"
  echo "Xfilter vdd 0 vctrl loopfilter"
  echo ".ic v(vctrl)=$vctrl_lock v(xfilter.zero)=$vctrl_lock"
  echo ".control"
  echo "set num_threads=1"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "set numdgt=12"
  echo "save v(p0) v(n0) v(vctrl) v(xfilter.zero) v(ref) v(fb) v(dn)"
  echo "tran $step $stop 0 $step"
  echo "rusage all"
  echo "let ring_diff = v(p0) - v(n0)"
  echo "wrdata $data ring_diff v(vctrl) v(xfilter.zero) v(ref) v(fb) v(dn)"
  echo ".endc"
  echo ".end"
} > "$deck"
run_deck "$deck"
ring_cpu refstop

# Mean, largest and last value of a column over a time window of the run
column_summary() {
  local column=$1 from=$2 to=$3
  awk -v name="$column" -v from="$from" -v to="$to" '
    NR == 1 { for (i = 1; i <= NF; i++) if ($i == name) index_ = i; if (!index_) exit 1; next }
    $1 >= from && $1 <= to {
      if (count == 0 || $index_ > high) high = $index_
      sum += $index_; last = $index_; count++
    }
    END { if (!index_ || count < 10) exit 1; printf "%.6f %.6f %.6f\n", sum / count, high, last }' "$data" || {
    echo "bench: no $column between $from and $to s in $data" >&2
    exit 1
  }
}

# Check that dn is held over the end of the run
end_from=$(awk -v s="$stop" -v w="$stretch" 'BEGIN { printf "%.5e", s - w }')
summary=$(column_summary 'v(dn)' "$end_from" "$stop")
read -r dn_mean _ _ <<< "$summary"
if ! awk -v d="$dn_mean" -v t="$threshold" 'BEGIN { exit !(d > t) }'; then
  echo "bench: dn is not held at the end of the run (mean $dn_mean V)" >&2
  exit 1
fi

# Read vctrl in lock, just before the first feedback edge without a reference edge
before_from=$(awk -v t="$stop_edge" 'BEGIN { printf "%.5e", t - 3e-9 }')
before_to=$(awk -v t="$stop_edge" 'BEGIN { printf "%.5e", t - 1e-9 }')
summary=$(column_summary 'v(vctrl)' "$before_from" "$before_to")
read -r vctrl_locked _ _ <<< "$summary"
summary=$(column_summary 'v(vctrl)' 98e-9 100e-9)
read -r vctrl_early _ _ <<< "$summary"

# Read vctrl after the stop and at the end
summary=$(column_summary 'v(vctrl)' "$stop_edge" "$stop")
read -r _ vctrl_peak _ <<< "$summary"
summary=$(column_summary 'v(vctrl)' "$end_from" "$stop")
read -r vctrl_final _ _ <<< "$summary"
summary=$(column_summary 'v(xfilter.zero)' "$end_from" "$stop")
read -r zero_final _ _ <<< "$summary"
summary=$(column_summary 'v(vctrl)' "$(awk -v s="$stop" -v w="$stretch" 'BEGIN { printf "%.5e", s - 3 * w }')" \
  "$(awk -v s="$stop" -v w="$stretch" 'BEGIN { printf "%.5e", s - 2 * w }')")
read -r vctrl_before_end _ _ <<< "$summary"

# Read the ring in lock and over the last stretch
locked_text=$("$measure" freq "$data" ring_diff --threshold 0 --from 180e-9 --to "$before_to") || {
  echo "bench: no ring frequency before the stop" >&2
  exit 1
}
end_text=$("$measure" freq "$data" ring_diff --threshold 0 --from "$end_from" --to "$stop") || {
  echo "bench: no ring frequency over the last $stretch s, so the ring stalled or the run ended early" >&2
  exit 1
}
ring_locked=$(figure freq_hz "$locked_text")
ring_end=$(figure freq_hz "$end_text")

# Find the longest ring period from the stop on
# The clamp's loop is slow, so vctrl can pass the clamp level while the pump charges C2, and the ring slows there.
longest=$("$measure" edges "$data" ring_diff --threshold 0 --from "$stop_edge" --to "$stop" |
  awk 'NR > 1 && $1 - last > longest { longest = $1 - last } { last = $1 } END { if (NR < 2) exit 1; printf "%.3f", longest * 1e9 }') || {
  echo "bench: fewer than two ring edges after the stop" >&2
  exit 1
}
echo "bench: vctrl $vctrl_locked V in lock, $vctrl_peak V at most after the stop, $vctrl_final V at the end" >&2

echo "vctrl_locked_v = $vctrl_locked"
echo "vctrl_locked_drift_mv = $(awk -v a="$vctrl_early" -v b="$vctrl_locked" 'BEGIN { printf "%.2f", (b - a) * 1e3 }')"
echo "vctrl_peak_v = $vctrl_peak"
echo "vctrl_final_v = $vctrl_final"
echo "window_slow_end_v = $slow_end"
echo "clamp_beyond_mv = $(awk -v v="$vctrl_final" -v e="$slow_end" 'BEGIN { printf "%.2f", (v - e) * 1e3 }')"
echo "vctrl_end_drift_mv = $(awk -v a="$vctrl_before_end" -v b="$vctrl_final" 'BEGIN { printf "%.2f", (b - a) * 1e3 }')"
echo "zero_gap_mv = $(awk -v v="$vctrl_final" -v z="$zero_final" 'BEGIN { printf "%.2f", (v - z) * 1e3 }')"
echo "ring_locked_mhz = $(awk -v f="$ring_locked" 'BEGIN { printf "%.2f", f / 1e6 }')"
echo "ring_mhz = $(awk -v f="$ring_end" 'BEGIN { printf "%.2f", f / 1e6 }')"
echo "ring_longest_period_ns = $longest"
echo "ring_lowest_mhz = $(awk -v p="$longest" 'BEGIN { printf "%.2f", 1e3 / p }')"
analysis=$(awk '/Total analysis time/ { value = $NF } END { print value }' "${deck%.sp}.log")
if [ -z "$analysis" ]; then
  echo "bench: no analysis time in ${deck%.sp}.log" >&2
  exit 1
fi
echo "refstop_analysis_s = $analysis"
print_cpu
