#!/usr/bin/env bash
# Divider path quadrature over both input orders and both skews
set -euo pipefail
source "$(dirname "$0")/common.sh"
source "$root/benches/ring.sh"
stimulus=$root/benches/qdiv_bench.sp
if [ ! -e "$stimulus" ]; then
  echo "bench: $stimulus is missing" >&2
  exit 2
fi
if [ -z "${SIGNOFF_FIN:-}" ]; then
  echo "bench: SIGNOFF_FIN is not set; the rows give the ring frequency" >&2
  exit 2
fi
if [ "$(grep -c '^vshift shift 0 \|^vqswap qswap_source 0 ' "$stimulus")" -ne 2 ]; then
  echo "bench: qdiv_bench.sp lacks the vshift or vqswap source that the cases alter" >&2
  exit 1
fi
fin=$SIGNOFF_FIN

# Take the rest of the path and the ring from their schematics where the configuration holds the divider alone
path_blocks=()
if [ "${1:-}" = drawn ]; then
  cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
  for file in "$cells" "$root"/circuits/{ring,divbias,qswap,clkbuf,orderdet,clockload}.spice; do
    if [ ! -e "$file" ]; then
      echo "bench: $file is missing" >&2
      exit 2
    fi
    path_blocks+=("$file")
  done
elif [ -n "${1:-}" ]; then
  echo "bench: unknown mode $1" >&2
  exit 2
fi
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
period=$(awk -v f="$fin" 'BEGIN { printf "%.6e", 2 / f }')
echo "bench: divider path at $SIGNOFF_CORNER, seed ${SIGNOFF_SEED:-none}, fin $fin Hz" >&2

# Drive the divider as the ring does at this frequency
# The source sits behind the stimulus's 1 kOhm with the ring's 105 fF on each phase, so the ring run gives the
# source that puts the ring's own swing, common mode and edge shape on the divider's inputs. The MIM's corner value
# moves that swing by a few percent (2.4% below the ring's at slow, 1% above at typical, 4% above at fast), and the
# bench prints both.
ring_drive "$fin" 1e3 105e-15 "${path_blocks[@]}"

# Schedule each input order as one run holding its two skews
# The buffered outputs of the extracted divider start near 26 ns at typical and 46 ns at slow (800 MHz), and settle
# within about 15 ns of that or of a skew step. The detector is read 62 ns into the run and 8 ns after the skew step,
# and each skew is judged over the four cycles before its end. The readings stay at fixed times where the outputs
# start earlier, because at fast a reading 30 ns after the start lies up to 0.07 deg from the one at 74 ns (samples 1
# to 3, 600 and 800 MHz). A 20 ps step with interpolated crossings reads each phase within 0.011 deg of a 5 ps step at
# typical, 0.020 deg at slow and 0.025 deg at fast (sample 1, 800 MHz), while 25 ps reads up to 0.034 deg and 30 ps up
# to 0.14 deg from it at fast, and device bypass moves the I/Q error by up to 0.027 deg (fast, 800 MHz).
read_first=62e-9
end_first=74e-9
read_second=82e-9
end_second=96e-9
span=$(awk -v p="$period" 'BEGIN { printf "%.6e", 4 * p }')
deck=$SIGNOFF_DIR/qdiv.sp

# Swap that the detector calls for in an input order, after or before
# The divider keeps the input order and the detector samples Q on the rising edge of I, so with the swap low it
# reads 0 for Q after I at the ring and 1 for Q before I.
order_swap() {
  if [ "$1" = after ]; then echo 0; else echo 1; fi
}
{
  echo "* Divider path quadrature at $SIGNOFF_CORNER"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  for file in "${path_blocks[@]}"; do
    echo ".include \"$file\""
  done
  echo ".include \"$root/circuits/lanepll.spice\""
  echo ".options method=trap klu"
  echo ".param middle=$drive_common first=$drive_first third=$drive_third third_phase=$drive_third_phase"
  echo ".include \"$stimulus\""
  echo ".control"
  echo "set num_threads=1"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "set numdgt=12"
  for order in 1 -1; do
    name=$([ "$order" = 1 ] && echo after || echo before)

    # Set the swap that the order calls for
    # Each order starts with the swap that the detector calls for in that order, because a swap that lands mid-run
    # upsets the buffers' coupling and a second run from the start would pay the divider's start again.
    swap=$(order_swap "$name")

    # Run both skews, reading the detector once each has settled
    # reset clears the last run's end time, which would void the stops, and keeps the mismatch sample.
    echo "reset"
    echo "alter vshift dc = $(( 90 * order + 5 ))"
    echo "alter vqswap dc = $(level "$swap")"
    echo "delete all"
    echo "stop when time = $read_first"
    echo "stop when time = $end_first"
    echo "stop when time = $read_second"
    echo "save v(i_p) v(i_n) v(q_p) v(q_n) v(qorder) v(qswap) v(p0) v(n0) v(xdut.dip) v(xdut.din)"
    echo "tran 20p $end_second 0 20p"
    echo "let read_first = v(qorder)[length(v(qorder)) - 1]"
    echo "echo qdiv_read $name 5 \$&read_first $read_first"
    echo "resume"
    echo "alter vshift dc = $(( 90 * order - 5 ))"
    echo "resume"
    echo "let read_second = v(qorder)[length(v(qorder)) - 1]"
    echo "echo qdiv_read $name -5 \$&read_second $read_second"
    echo "resume"
    echo "let idiff = v(i_p) - v(i_n)"
    echo "let qdiff = v(q_p) - v(q_n)"
    echo "let drive_diff = v(p0) - v(n0)"
    echo "let divider = v(xdut.dip) - v(xdut.din)"
    echo "wrdata $SIGNOFF_DIR/qdiv_${name}.dat idiff qdiff v(i_p) v(q_p) v(qorder) v(qswap) drive_diff divider"
    echo "destroy all"
  done
  echo "rusage all"
  echo ".endc"
  echo ".end"
} > "$deck"
rm -f "$SIGNOFF_DIR"/qdiv_*.dat
run_deck "$deck"

# Check that the run paused at each of its stops
# ngspice can step over a stop when time equals a value, through rounding, and the run then goes on with the skew
# and the readings at the wrong times.
if [ "$(grep -c 'condition met: stop' "${deck%.sp}.log")" -ne 6 ]; then
  echo "bench: the divider run did not pause at each of its six stops, see ${deck%.sp}.log" >&2
  exit 1
fi

# Level of a column at a time, from the last row at or before it
level_at() {
  awk -v name="$2" -v t="$3" '
    NR == 1 { for (i = 1; i <= NF; i++) if ($i == name) column = i; if (!column) exit 1; next }
    $1 > t { exit }
    { value = $column; found = 1 }
    END { if (!found) exit 1; print value }' "$1" || {
    echo "bench: no $2 at $3 s in $1" >&2
    exit 1
  }
}

# Bit of a logic level, failing on a level between the rails
bit_of() {
  awk -v x="$1" -v v="$vdd" 'BEGIN { if (x < 0.1 * v) print 0; else if (x > 0.9 * v) print 1; else exit 1 }' || {
    echo "bench: $2 sits at $1 V, neither low nor high" >&2
    exit 1
  }
}

# Check that the divider divides at the ring's drive over the last cycles of each order, and read the drive's swing
# on the divider's inputs
drive_swing=
for name in after before; do
  data=$SIGNOFF_DIR/qdiv_${name}.dat
  window=(--from "$(awk -v t="$end_second" 'BEGIN { print t - 12e-9 }')" --to "$end_second")
  division=$("$measure" divides "$data" --output 'v(i_p)' --divider divider --threshold "$half" --drive "$fin" \
    "${window[@]}") || exit 1
  if [ "$(figure divides "$division")" != 1 ]; then
    echo "bench: the divider does not divide at the ring's drive with Q $name I:" >&2
    printf '%s\n' "$division" | sed 's/^/bench:   /' >&2
    exit 1
  fi
  swing=$(figure swing_pp_v "$("$measure" swing "$data" drive_diff "${window[@]}")")
  drive_swing=$(awk -v a="$drive_swing" -v b="$swing" 'BEGIN { print (a == "" || b < a) ? b : a }')
done
echo "bench: the divider divides in both orders, driven at $drive_swing V against the ring's $ring_swing V" >&2

# Measure each case: the swap in use, the detector's reading, then the phase and duty
table=$SIGNOFF_DIR/qdiv.cases
spread=0
: > "$table"
for name in after before; do
  set_swap=$(order_swap "$name")
  data=$SIGNOFF_DIR/qdiv_${name}.dat
  for skew in 5 -5; do
    if [ "$skew" = 5 ]; then end_time=$end_first; else end_time=$end_second; fi
    read -r reading read_time <<< "$(awk -v n="$name" -v s="$skew" '$1 == "qdiv_read" && $2 == n && $3 == s { print $4, $5 }' "${deck%.sp}.log")"
    if [ -z "$reading" ] || [ -z "$read_time" ]; then
      echo "bench: no detector reading for Q $name I, skew $skew" >&2
      exit 1
    fi
    order_read=$(bit_of "$reading" qorder)

    # Check the swap at the reading against the one the run set
    swap=$(level_at "$data" 'v(qswap)' "$read_time")
    swap=$(bit_of "$swap" qswap)
    if [ "$swap" != "$set_swap" ]; then
      echo "bench: the swap is $swap at $read_time s where the run set $set_swap" >&2
      exit 1
    fi

    # Judge the rising and the falling differential crossings, since the lanes use all four phases
    window=(--from "$(awk -v t="$end_time" -v s="$span" 'BEGIN { print t - s }')" --to "$end_time")
    rising=$("$measure" quadrature "$data" idiff qdiff --threshold 0 "${window[@]}") || exit 1
    falling=$("$measure" quadrature "$data" idiff qdiff --threshold 0 --falling "${window[@]}") || exit 1
    window=(--threshold "$half" "${window[@]}")
    duty_i=$(figure duty_pct "$("$measure" duty "$data" 'v(i_p)' "${window[@]}")")
    duty_q=$(figure duty_pct "$("$measure" duty "$data" 'v(q_p)' "${window[@]}")")
    phase_rising=$(figure phase_deg "$rising")
    phase_falling=$(figure phase_deg "$falling")
    echo "bench: Q $name I, skew $skew: swap $swap, qorder $order_read, so the controller latches swap" \
      "$(( order_read ^ swap )), phase $phase_rising deg rising and $phase_falling deg falling, duty $duty_i% and" \
      "$duty_q%" >&2
    echo "$name/$skew $swap $order_read $phase_rising $phase_falling $duty_i $duty_q" >> "$table"
    for result in "$rising" "$falling"; do
      spread=$(awk -v a="$spread" -v b="$(figure phase_most_deg "$result")" -v c="$(figure phase_least_deg "$result")" \
        'BEGIN { d = b - c; print (d > a) ? d : a }')
    done
  done
done

# Summarise over the cases
"$measure" iqcases "$table"
echo "iq_spread_deg = $spread"
echo "fin_mhz = $(awk -v f="$fin" 'BEGIN { print f / 1e6 }')"
echo "ring_band = $ring_band"
echo "ring_vctrl = $ring_vctrl"
awk -v r="$ring_swing" -v d="$drive_swing" 'BEGIN { printf "ring_swing_mv = %.1f\ndrive_swing_mv = %.1f\n", 1e3 * r, 1e3 * d }'
print_cpu
