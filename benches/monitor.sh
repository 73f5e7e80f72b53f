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
stdcells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
for file in "$drive" "$divider" "$stimulus" "$host" "$stdcells"; do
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
echo "monitor: $mode at $SIGNOFF_CORNER, vdd $vdd V, $SIGNOFF_TEMP C, fclk $fclk Hz" >&2

# Schedule of the host, in ns
# The reference rises at 20 ns and every 40 ns after. The host releases reset at the falling edge after
# reset_cycles rising edges, writes MONITOR at a falling edge first_cycles later, then every slot of 23 cycles. The
# read starts at the second rising edge after the write and sets done 20 cycles later, so a phase step 50 ns before
# the next write lands after the last decision. It falls 10 ns from either reference edge: a step on a rising edge,
# where the controller's outputs also switch, stopped an earlier run with a time step too small.
# One reset cycle is enough, because the controller's reset synchroniser releases within the first_cycles that
# follow. The divider of monitor_path runs in quadrature from about 60 ns, and its differential I/Q phase over 60 to
# 180 ns was within 0.01 deg of that over the read (slow, 400 MHz, in a run that released reset at 160 ns).
reference_period=40
reset_cycles=1
slot=23
start_delay=60
step_lead=50
decisions=10
first_cycles=2
first_write=$(((reset_cycles + first_cycles) * reference_period))

# Last simulated time after the host reads k results back
# The host reads each result one cycle before the end of its slot, and the run stops 10 ns later.
stop_after() {
  echo $((first_write + ($1 * slot - 1) * reference_period + 10))
}

# Largest time step
# Against a 10 ps step, a 50 ps step (a fiftieth of the 400 MHz period) moved the chopped reading of a bare XOR
# average by up to 0.3 deg at typical, and 40 ps by up to 0.6 deg at fast, where the edges are sharpest. 30 ps
# stayed within 0.1 deg at typical, slow, fast and ss at 1.71 V and -40 C.
maxstep=30

# Build the controller and its host for Icarus
build_host() {
  local reads=$1
  if ! iverilog -g2012 -s monitor_host -P "monitor_host.READS=$reads" -P "monitor_host.SLOT=$slot" \
      -P "monitor_host.RESET=$reset_cycles" -P "monitor_host.FIRST=$first_cycles" -o monitor_host.vvp "$host" \
      "$root"/rtl/*.sv > monitor_host.build.log 2>&1; then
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
  echo "ahost [ref_logic cmp_logic] [lad4_logic lad3_logic lad2_logic lad1_logic lad0_logic cmp_clk_logic chop_logic] host"
  echo ".model host d_cosim simulation=\"ivlng\" sim_args=[\"$SIGNOFF_DIR/monitor_host.vvp\"] delay=10p"
}

# Measure the tap at every comparator decision and the average ahead of each conversion
# Rise n of cmp_clk is a decision, 20 ns after the code that it tries; the next code follows 20 ns after it, so the
# tap 19 ns after the rise is the value that the decision should have seen. The tap is read 0.5 ns ahead of the
# rise, because the clock's own edge kicks it by 1 to 3 mV, the same at every decision. The average is taken over
# the last cycle before each conversion's first decision, when the comparator is idle.
measure_decisions() {
  local reads=$1 n k start
  echo "set numdgt=12"
  for ((n = 1; n <= reads * decisions; n++)); do
    echo "meas tran rise$n when v(cmp_clk)=$half rise=$n"
    echo "let before$n = rise$n - 0.5e-9"
    echo "let later$n = rise$n + 19e-9"
    echo "meas tran tap_rise$n find v(tap) at=\$&before$n"
    echo "meas tran tap_late$n find v(tap) at=\$&later$n"
    echo "echo monitor_decision $n \$&tap_rise$n \$&tap_late$n"
  done
  for ((k = 0; k < reads; k++)); do
    start=$((first_write + k * slot * reference_period + start_delay))
    echo "meas tran direct$k avg v(avg) from=$((start + 4 * reference_period))n to=$((start + 5 * reference_period))n"
    echo "meas tran swapped$k avg v(avg) from=$((start + 14 * reference_period))n to=$((start + 15 * reference_period))n"
    echo "echo monitor_average $k \$&direct$k \$&swapped$k"
  done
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
# The controller returns the direct code less the swapped one, and one code is 1 deg of a single XOR reading.
reading_of() {
  local log=$1 k=$2 result
  result=$(awk -v k="$k" '$1 == "monitor_read" && $2 == k { print $3 }' "$log")
  if [ -z "$result" ] || [ "$result" = missing ]; then
    echo "monitor: no reading for read $k in $log" >&2
    exit 1
  fi
  awk -v r="$result" 'BEGIN { printf "%d %.3f", r, r / 2 }'
}

# Summarise read k
# Prints the XOR average of each pair in degrees, their half difference and half sum, and the worst settling of
# the tap at a decision in mV with the code step before it.
decisions_of() {
  local log=$1 k=$2
  awk -v k="$k" -v d="$decisions" -v v="$vdd" '
    $1 == "monitor_decision" { tr[$2] = $3; tf[$2] = $4 }
    $1 == "monitor_average" { da[$2] = $3; sa[$2] = $4 }
    END {
      first = k * d + 1
      for (n = first; n < first + d; n++)
        if (!(n in tr) || tr[n] == "" || tf[n] == "") { print "missing"; exit }
      if (!(k in da) || da[k] == "" || sa[k] == "") { print "missing"; exit }
      direct = 180 * (da[k] / v - 0.5)
      swapped = 180 * (sa[k] / v - 0.5)
      worst = 0; step = 0
      for (n = first; n < first + d; n++) {
        settle = 1000 * (tr[n] - tf[n]); if (settle < 0) settle = -settle
        if (n > 1) { jump = 1000 * (tf[n] - tf[n - 1]); if (jump < 0) jump = -jump } else jump = 0
        if (settle > worst) { worst = settle; step = jump }
      }
      printf "%.3f %.3f %.3f %.3f %.3f %.1f", direct, swapped, (direct - swapped) / 2, (direct + swapped) / 2, worst, step
    }' "$log"
}

worst=0
if [ "$mode" = monitor ]; then
  # Errors in the order read
  # Five errors span the range in 4 deg steps, and the jumps of up to 16 deg make a read settle from a distant
  # average. The sign-off run of commit a826d42 read nine errors (0, 8, -8, 6, -6, 4, -4, 2, -2 deg) at every corner
  # and clock, and in each of its eight runs the worst reading error of the nine equalled that of its first three.
  errors=(0 8 -8 4 -4)
  reads=${#errors[@]}
  stop=$(stop_after "$reads")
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
  deck=$SIGNOFF_DIR/monitor.sp
  {
    deck_head "Quadrature monitor"
    echo ".include \"$drive\""
    echo ".include \"$SIGNOFF_DIR/monitor_phases.sp\""
    echo ".control"
    echo "set num_threads=1"
    echo "set xtrtol=7"
    echo "save v(avg) v(tap) v(cmp_clk)"
    echo "tran 1n ${stop}n 0 ${maxstep}p"
    measure_decisions "$reads"
    echo "rusage all"
    echo ".endc"
    echo ".end"
  } > "$deck"
  run_deck "$deck"
  log=${deck%.sp}.log
  check_writes "$log" "$reads"

  # Compare each reading with its error
  pulse_sum=0
  chopped_worst=0
  settle_worst=0
  settle_step=0
  for ((k = 0; k < reads; k++)); do
    error=${errors[$k]}
    read -r result reading <<< "$(reading_of "$log" "$k")"
    summary=$(decisions_of "$log" "$k")
    if [ "$summary" = missing ]; then
      echo "monitor: read $k lacks a decision measurement in $log" >&2
      exit 1
    fi
    read -r direct swapped chopped pulse settle step <<< "$summary"
    echo "monitor: error $error deg read as $result, $reading deg; averages $direct deg direct, $swapped deg" \
      "swapped, $chopped deg chopped, $pulse deg pulse-width error; tap $settle mV from its value after a" \
      "$step mV step" >&2
    worst=$(awk -v a="$worst" -v r="$reading" -v e="$error" 'BEGIN { d = r - e; if (d < 0) d = -d; print (d > a) ? d : a }')
    chopped_worst=$(awk -v a="$chopped_worst" -v r="$chopped" -v e="$error" \
      'BEGIN { d = r - e; if (d < 0) d = -d; print (d > a) ? d : a }')
    pulse_sum=$(awk -v a="$pulse_sum" -v p="$pulse" 'BEGIN { print a + p }')
    read -r settle_worst settle_step <<< "$(awk -v a="$settle_worst" -v b="$settle_step" -v s="$settle" -v j="$step" \
      'BEGIN { if (s > a) print s, j; else print a, b }')"
  done
  echo "read_error_deg = $worst"
  echo "reads = $reads"
  echo "xor_error_deg = $(awk -v s="$pulse_sum" -v n="$reads" 'BEGIN { printf "%.3f", s / n }')"
  echo "chopped_error_deg = $chopped_worst"
  echo "ladder_settle_mv = $settle_worst"
  echo "ladder_step_mv = $settle_step"
else
  fin=$(awk -v f="$fclk" 'BEGIN { printf "%.6e", 2 * f }')
  stop=$(stop_after 1)
  build_host 1

  # Drive the divider as the ring does at this frequency, as bench qdiv does
  source "$root/benches/ring.sh"
  ring_drive "$fin" 1e3 105e-15
  drive_params=".param middle=$drive_common first=$drive_first third=$drive_third third_phase=$drive_third_phase"

  # Read the order detector 62 ns in with the swap low
  deck=$SIGNOFF_DIR/monitor_order.sp
  {
    echo "* Divider order at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$root/circuits/lanepll.spice\""
    echo ".options method=trap klu"
    echo ".param fin = {2 * fclk}"
    echo "$drive_params"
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
  # The true error is the differential I/Q phase, rising and falling crossings averaged, over the two conversions
  # of the read, which is what the XOR average holds while the comparator decides.
  window_from=$((first_write + start_delay))
  window_to=$((first_write + start_delay + 20 * reference_period))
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
      echo "$drive_params"
      echo ".include \"$divider\""
      echo ".control"
      echo "set num_threads=1"
      echo "set xtrtol=7"
      echo "alter vshift dc = $((90 * order))"
      echo "alter vqswap dc = $swap"
      echo "save v(avg) v(tap) v(cmp_clk) v(i_p) v(i_n) v(q_p) v(q_n)"
      echo "tran 1n ${stop}n 0 ${maxstep}p"
      measure_decisions 1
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
    read -r result reading <<< "$(reading_of "$log" 0)"
    summary=$(decisions_of "$log" 0)
    if [ "$summary" = missing ]; then
      echo "monitor: the read lacks a decision measurement in $log" >&2
      exit 1
    fi
    read -r direct swapped chopped pulse settle step <<< "$summary"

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
    echo "monitor: Q $name I, swap $swap V: result $result, reading $reading deg; differential error $measured deg" \
      "(rising $rising, falling $falling), single-ended $single deg; averages $direct deg direct, $swapped deg" \
      "swapped, $chopped deg chopped; tap $settle mV from its value after a $step mV step" >&2
    worst=$(awk -v a="$worst" -v b="$deviation" 'BEGIN { print (b > a) ? b : a }')
  done
  echo "read_error_deg = $worst"
  echo "fin_mhz = $(awk -v f="$fin" 'BEGIN { print f / 1e6 }')"
fi

print_cpu
