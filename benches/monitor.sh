#!/usr/bin/env bash
# Quadrature monitor read through the controller
set -euo pipefail
source "$(dirname "$0")/common.sh"
mode=${1:-monitor}
case "$mode" in
  monitor | path) ;;
  *)
    echo "monitor: unknown mode $mode, use monitor or path" >&2
    exit 2
    ;;
esac
drive=$root/benches/monitor_drive.sp
divider=$root/benches/qdiv_bench.sp
stimulus=$root/benches/monitor_bench.sp
host=$root/benches/monitor_host.sv
ladder=$root/circuits/ladder.spice
stdcells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
for file in "$drive" "$divider" "$stimulus" "$host" "$ladder" "$stdcells"; do
  if [ ! -e "$file" ]; then
    echo "monitor: $file is missing" >&2
    exit 2
  fi
done
if [ -z "${SIGNOFF_FCLK:-}" ]; then
  echo "monitor: SIGNOFF_FCLK is not set; the rows give the output clock frequency" >&2
  exit 2
fi
fclk=$SIGNOFF_FCLK
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
cd "$SIGNOFF_DIR"
echo "monitor: $mode at $SIGNOFF_CORNER, vdd $vdd V, fclk $fclk Hz" >&2

# Schedule of the host, in ns
# The reference rises at 20 ns and every 40 ns after. The host releases reset at 160 ns, writes MONITOR at a falling
# edge first_cycles later, then every slot of 108 cycles. A read ends 105 cycles after its write, so a phase step
# 50 ns before the next write lands after the last decision and before the average starts to settle. It falls
# 10 ns from either reference edge: a step on a rising edge, where the controller's outputs also switch, stopped a
# run at slow and 300 MHz with a time step too small.
reference_period=40
slot=108
step_lead=50
if [ "$mode" = monitor ]; then
  first_cycles=8
else
  first_cycles=2
fi
first_write=$((160 + first_cycles * reference_period))

# Tap of each code from the ladder's units
# The ladder holds a run of units below tap 0, one unit between taps and a run above the top tap.
read -r below string above <<< "$(awk '
  /^XRlow/ { low++ } /^XRstring/ { mid++ } /^XRhigh/ { high++ }
  END { print low + 0, mid + 0, high + 0 }' "$ladder")"
if [ "$below" -eq 0 ] || [ "$string" -ne 32 ] || [ "$above" -eq 0 ]; then
  echo "monitor: ladder.spice has $below, $string and $above units, not a 32-tap string" >&2
  exit 1
fi
total=$((below + string + above))
echo "monitor: ladder of $below + $string + $above units" >&2

# Build the controller and its host for Icarus
build_host() {
  local reads=$1
  if ! iverilog -g2012 -s monitor_host -P "monitor_host.READS=$reads" -P "monitor_host.SLOT=$slot" \
      -P "monitor_host.FIRST=$first_cycles" -o monitor_host.vvp "$host" "$root"/rtl/*.sv \
      > monitor_host.build.log 2>&1; then
    echo "monitor: iverilog failed, see $SIGNOFF_DIR/monitor_host.build.log" >&2
    exit 1
  fi
}

# Write the deck's head, with the monitor and the host
# ngspice drops trtol to 1 in any deck with XSPICE devices, which triples the time points of these clocks. xtrtol
# restores the default of 7 that the analog benches use.
deck_head() {
  local title=$1
  echo "* $title at $SIGNOFF_CORNER"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  echo ".include \"$root/circuits/lanepll.spice\""
  echo ".include \"$stdcells\""
  echo ".options method=trap klu"
  echo ".include \"$stimulus\""
  echo "ahost [ref_logic cmp_logic] [lad4_logic lad3_logic lad2_logic lad1_logic lad0_logic cmp_clk_logic] host"
  echo ".model host d_cosim simulation=\"ivlng\" sim_args=[\"$SIGNOFF_DIR/monitor_host.vvp\"] delay=10p"
}

# Check the host's writes against the schedule
check_writes() {
  local log=$1 reads=$2 k written expected
  if grep -q 'failed!' "$log"; then
    echo "monitor: a measurement failed in $log" >&2
    exit 1
  fi
  for ((k = 0; k < reads; k++)); do
    written=$(awk -v k="$k" '$1 == "monitor_write" && $2 == k { print $3 }' "$log")
    expected=$((first_write + k * slot * reference_period))
    if [ -z "$written" ] || awk -v a="$written" -v b="$expected" 'BEGIN { d = a - b; exit !(d > 1 || d < -1) }'; then
      echo "monitor: write $k came at ${written:-no time} ns, not near $expected ns" >&2
      exit 1
    fi
  done
}

# Turn read k of a log into degrees
# Code c means the average lies between taps c and c + 1, so the reading is the middle of that interval.
reading_of() {
  local log=$1 k=$2 code
  code=$(awk -v k="$k" '$1 == "monitor_read" && $2 == k { print $3 }' "$log")
  if [ -z "$code" ] || [ "$code" = missing ]; then
    echo "monitor: no reading for read $k in $log" >&2
    exit 1
  fi
  awk -v c="$code" -v b="$below" -v t="$total" 'BEGIN {
    low = 180 * ((b + c) / t - 0.5)
    high = 180 * ((b + c + 1) / t - 0.5)
    printf "%d %.3f", c, (low + high) / 2
  }'
}

# Average of read k in degrees, for the log
average_of() {
  local log=$1 k=$2 average
  average=$(awk -v k="$k" '$1 == "monitor_average" && $2 == k { print $3 }' "$log")
  if [ -z "$average" ]; then
    echo "monitor: no average for read $k in $log" >&2
    exit 1
  fi
  awk -v a="$average" -v v="$vdd" 'BEGIN { printf "%.4f V (%.2f deg)", a, 180 * (a / v - 0.5) }'
}

# Measure the average over the last 32 cycles of each settling wait
measure_averages() {
  local reads=$1 k write
  for ((k = 0; k < reads; k++)); do
    write=$((first_write + k * slot * reference_period))
    echo "meas tran average$k avg v(avg) from=$((write + 33 * reference_period))n to=$((write + 65 * reference_period))n"
    echo "echo monitor_average $k \$&average$k"
  done
}

worst=0
if [ "$mode" = monitor ]; then
  # Errors in the order read
  # The jumps of up to 16 deg between reads make each read settle from a distant average.
  errors=(0 8 -8 6 -6 4 -4 2 -2)
  reads=${#errors[@]}
  stop=$((first_write + reads * slot * reference_period + 10))
  build_host "$reads"

  # Step the delay of Q after I between reads
  # Each step takes 1 ns, step_lead before the write that starts the read.
  {
    printf 'vshift shift 0 pwl(0 %s' "$((90 + errors[0]))"
    for ((k = 1; k < reads; k++)); do
      at=$((first_write + k * slot * reference_period - step_lead))
      printf '\n+ %sn %s %sn %s' "$at" "$((90 + errors[k - 1]))" "$((at + 1))" "$((90 + errors[k]))"
    done
    printf ')\n'
  } > monitor_phases.sp

  # Run every read in one transient
  maxstep=$(awk -v f="$fclk" 'BEGIN { printf "%.1f", 1e12 / f / 50 }')
  deck=$SIGNOFF_DIR/monitor.sp
  {
    deck_head "Quadrature monitor"
    echo ".include \"$drive\""
    echo ".include \"$SIGNOFF_DIR/monitor_phases.sp\""
    echo ".control"
    echo "set num_threads=1"
    echo "set xtrtol=7"
    echo "save v(avg) v(tap)"
    echo "tran 1n ${stop}n 0 ${maxstep}p"
    measure_averages "$reads"
    echo "rusage all"
    echo ".endc"
    echo ".end"
  } > "$deck"
  run_deck "$deck"
  log=${deck%.sp}.log
  check_writes "$log" "$reads"

  # Compare each reading with its error
  for ((k = 0; k < reads; k++)); do
    error=${errors[$k]}
    read -r code reading <<< "$(reading_of "$log" "$k")"
    echo "monitor: error $error deg read as code $code, $reading deg; average $(average_of "$log" "$k")" >&2
    worst=$(awk -v a="$worst" -v r="$reading" -v e="$error" 'BEGIN { d = r - e; if (d < 0) d = -d; print (d > a) ? d : a }')
  done
  echo "read_error_deg = $worst"
  echo "reads = $reads"
else
  fin=$(awk -v f="$fclk" 'BEGIN { printf "%.6e", 2 * f }')
  stop=$((first_write + slot * reference_period + 10))
  build_host 1

  # Read the order detector 62 ns in with the swap low
  deck=$SIGNOFF_DIR/monitor_order.sp
  {
    echo "* Divider order at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$root/circuits/lanepll.spice\""
    echo ".options method=trap klu"
    echo ".param fin = {2 * fclk}"
    echo ".include \"$divider\""
    echo ".control"
    echo "set num_threads=1"
    for order in 1 -1; do
      echo "reset"
      echo "alter vshift dc = $((90 * order))"
      echo "alter vqswap dc = 0"
      echo "save v(qorder)"
      echo "tran 20p 62n 0 20p"
      echo "let reading = v(qorder)[length(v(qorder)) - 1]"
      echo "echo monitor_order $order \$&reading"
      echo "destroy all"
    done
    echo ".endc"
    echo ".end"
  } > "$deck"
  run_deck "$deck"

  # Read the monitor in each input order, with the swap that the detector sets
  # The true error is the differential I/Q phase, rising and falling crossings averaged, over the 60 cycles before
  # the last decision, which is what the XOR average holds while the comparator decides.
  maxstep=$(awk -v f="$fin" 'BEGIN { printf "%.1f", 1e12 / f / 50 }')
  window_from=$((first_write + 40 * reference_period))
  window_to=$((first_write + 100 * reference_period))
  for order in 1 -1; do
    name=$([ "$order" = 1 ] && echo after || echo before)
    level=$(awk -v o="$order" '$1 == "monitor_order" && $2 == o { print $3 }' "$SIGNOFF_DIR/monitor_order.log")
    if [ -z "$level" ]; then
      echo "monitor: no detector reading for Q $name I" >&2
      exit 1
    fi
    swap=$(awk -v x="$level" -v v="$vdd" 'BEGIN { if (x < 0.1 * v) print 0; else if (x > 0.9 * v) print v; else print "none" }')
    if [ "$swap" = none ]; then
      echo "monitor: the detector sits at $level V for Q $name I" >&2
      exit 1
    fi
    deck=$SIGNOFF_DIR/monitor_$name.sp
    {
      deck_head "Divider path read by the monitor, Q $name I,"
      echo ".param fin = {2 * fclk}"
      echo ".include \"$divider\""
      echo ".control"
      echo "set num_threads=1"
      echo "set xtrtol=7"
      echo "alter vshift dc = $((90 * order))"
      echo "alter vqswap dc = $swap"
      echo "save v(avg) v(i_p) v(i_n) v(q_p) v(q_n)"
      echo "tran 1n ${stop}n 0 ${maxstep}p"
      measure_averages 1
      echo "set wr_singlescale"
      echo "set wr_vecnames"
      echo "set numdgt=12"
      echo "let idiff = v(i_p) - v(i_n)"
      echo "let qdiff = v(q_p) - v(q_n)"
      echo "wrdata $SIGNOFF_DIR/monitor_$name.dat idiff qdiff v(i_p) v(q_p)"
      echo "rusage all"
      echo ".endc"
      echo ".end"
    } > "$deck"
    rm -f "$SIGNOFF_DIR/monitor_$name.dat"
    run_deck "$deck"
    log=${deck%.sp}.log
    check_writes "$log" 1
    read -r code reading <<< "$(reading_of "$log" 0)"

    # Measure the true error in the same run
    window=(--from "${window_from}e-9" --to "${window_to}e-9")
    data=$SIGNOFF_DIR/monitor_$name.dat
    rising=$(figure phase_deg "$("$measure" quadrature "$data" idiff qdiff --threshold 0 "${window[@]}")")
    falling=$(figure phase_deg "$("$measure" quadrature "$data" idiff qdiff --threshold 0 --falling "${window[@]}")")
    single_rising=$(figure phase_deg "$("$measure" quadrature "$data" 'v(i_p)' 'v(q_p)' --threshold "$half" "${window[@]}")")
    single_falling=$(figure phase_deg "$("$measure" quadrature "$data" 'v(i_p)' 'v(q_p)' --threshold "$half" --falling "${window[@]}")")
    read -r measured single deviation <<< "$(awk -v a="$rising" -v b="$falling" -v c="$single_rising" \
        -v d="$single_falling" -v r="$reading" 'BEGIN {
      m = (a + b) / 2 - 90
      s = (c + d) / 2 - 90
      e = r - m
      printf "%.3f %.3f %.3f", m, s, (e < 0) ? -e : e
    }')"
    if awk -v m="$measured" 'BEGIN { exit !(m > 30 || m < -30) }'; then
      echo "monitor: Q $name I leaves I/Q $measured deg from quadrature with the swap at $swap V" >&2
      exit 1
    fi
    echo "monitor: Q $name I, swap $swap V: code $code, reading $reading deg; differential error $measured deg" \
      "(rising $rising, falling $falling), single-ended $single deg; average $(average_of "$log" 0)" >&2
    worst=$(awk -v a="$worst" -v b="$deviation" 'BEGIN { print (b > a) ? b : a }')
  done
  echo "read_error_deg = $worst"
  echo "fin_mhz = $(awk -v f="$fin" 'BEGIN { print f / 1e6 }')"
fi

print_cpu
