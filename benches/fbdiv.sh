#!/bin/bash
# Feedback divider bench: clkbuf, prescaler and fbcount on transistors
set -euo pipefail

source "$(dirname "$0")/common.sh"

# The PFD input load is a kit cell that none of the blocks uses
stdcells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
if [ ! -e "$stdcells" ]; then
  echo "fbdiv: $stdcells is missing" >&2
  exit 2
fi
cd "$SIGNOFF_DIR"

# Clock at the divider's output levels
common_mode=1.2
amplitude=0.25
edge=0.25
reset_release=5
frame=40

# Write a differential PWL clock whose frequency steps at a given time (MHz, ns)
write_clock() {
  local fbefore=$1 fafter=$2 tstep=$3 tstop=$4
  awk -v f1="$fbefore" -v f2="$fafter" -v ts="$tstep" -v te="$tstop" \
      -v cm="$common_mode" -v amp="$amplitude" -v tr="$edge" '
    function point(t, level) {
      p = p sprintf("\n+ %.4fn %.4f", t, cm + level * amp)
      n = n sprintf("\n+ %.4fn %.4f", t, cm - level * amp)
    }
    BEGIN {
      point(0, 0)
      t = 0.5
      point(t - tr / 4, 0)
      level = 1
      point(t + tr / 4, level)
      while (t < te) {
        half = (t < ts) ? 500 / f1 : 500 / f2
        t += half
        point(t - tr / 2, level)
        level = -level
        point(t + tr / 2, level)
      }
      printf "Vclkp srcp 0 pwl(%s)\n", p
      printf "Vclkn srcn 0 pwl(%s)\n", n
    }'
}

# Write a control input that steps at a given time through 1 kOhm
write_control() {
  local net=$1 before=$2 after=$3 tstep=$4
  local vbefore=0 vafter=0
  [ "$before" = 1 ] && vbefore="{vdd}"
  [ "$after" = 1 ] && vafter="{vdd}"
  echo "V$net src_$net 0 pwl(0 $vbefore ${tstep}n $vbefore $(awk -v t="$tstep" 'BEGIN { printf "%.1f", t + 0.1 }')n $vafter)"
  echo "R$net src_$net $net 1k"
}

# Write one deck: ratio bits before and after tstep, clock before and after
write_deck() {
  local name=$1 bits_before=$2 bits_after=$3 fbefore=$4 fafter=$5 tstep=$6 tstop=$7
  local fmax tmax
  fmax=$(( fbefore > fafter ? fbefore : fafter ))
  tmax=$(awk -v f="$fmax" 'BEGIN { printf "%.1f", 1e6 / f / 50 }')
  {
    echo "* Feedback divider, $name at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $stdcells"
    echo ".options method=trap klu bypass=1"
    echo
    echo "* Supply each block"
    echo "Vbuf vbuf 0 {vdd}"
    echo "Vprescaler vprescaler 0 {vdd}"
    echo "Vcount vcount 0 {vdd}"
    echo
    echo "* Drive the divider's clock through its load resistance"
    write_clock "$fbefore" "$fafter" "$tstep" "$tstop"
    echo "Rclkp srcp inp 1k"
    echo "Rclkn srcn inn 1k"
    echo
    echo "* Buffer, divide and count"
    echo "Xbuf vbuf 0 inp inn spine clkbuf"
    echo "XCspine spine 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
    echo "Xprescaler vprescaler 0 spine mc pout prescaler"
    echo "Xcount vcount 0 pout rstn m4 a0 a1 mc fb fbcount"
    echo "Xpfdload fb 0 0 vcount vcount fbload sky130_fd_sc_hd__inv_2"
    echo
    echo "* Drive the reset and the ratio bits"
    write_control rstn 0 1 "$reset_release"
    write_control m4 "${bits_before:0:1}" "${bits_after:0:1}" "$tstep"
    write_control a1 "${bits_before:1:1}" "${bits_after:1:1}" "$tstep"
    write_control a0 "${bits_before:2:1}" "${bits_after:2:1}" "$tstep"
    echo
    echo ".control"
    echo "set num_threads=1"
    echo "tran ${tmax}p ${tstop}n 0 ${tmax}p"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata $name.dat v(spine) v(fb)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# Run one deck and check that it wrote its data
run_divider() {
  local name=$1
  rm -f "$name.dat"
  run_deck "$SIGNOFF_DIR/$name.sp"
  if [ ! -s "$name.dat" ]; then
    echo "fbdiv: ngspice wrote no data for $name" >&2
    exit 1
  fi
}

# Count the frames of one run that have the wrong length
count_errors() {
  local name=$1 output value
  shift
  if ! output=$("$measure" ratio_errors "$name.dat" 'v(spine)' 'v(fb)' "$@" \
      --threshold "$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" --from "${reset_release}e-9"); then
    echo "fbdiv: lanemeasure failed on $name.dat" >&2
    exit 1
  fi
  value=$(printf '%s\n' "$output" | sed -n 's/^ratio_errors = \([0-9][0-9]*\)$/\1/p')
  if [ -z "$value" ]; then
    echo "fbdiv: no ratio_errors for $name" >&2
    exit 1
  fi
  echo "fbdiv: $name $(printf '%s\n' "$output" | tr '\n' ' ')" >&2
  errors=$((errors + value))
  runs=$((runs + 1))
}

errors=0
runs=0

# Run every ratio at its channel frequency (bits m4 a1 a0)
for entry in "12 000" "13 001" "14 010" "15 011" "16 100"; do
  read -r ratio bits <<< "$entry"
  frequency=$((ratio * 25))
  stop=$((reset_release + 5 * frame))
  write_deck "ratio$ratio" "$bits" "$bits" "$frequency" "$frequency" "$stop" "$stop"
  run_divider "ratio$ratio"
  count_errors "ratio$ratio" --expect "$ratio"
done

# Change from N = 15 to N = 16 in the middle of a frame
# The first frame starts one to two prescaler cycles (10.7 ns each at 375 MHz) after the reset, so the
# change is aimed at the middle of the second frame and the run fails if it lands within 8 ns of a frame edge.
change=$((reset_release + 18 + 3 * frame / 2))
stop=$((change + 15 * frame / 4))
write_deck change 011 100 375 400 "$change" "$stop"
run_divider change
if ! edges=$("$measure" edges change.dat 'v(fb)' --threshold "$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')"); then
  echo "fbdiv: lanemeasure failed on change.dat" >&2
  exit 1
fi
margin=$(printf '%s\n' "$edges" | awk -v t="$change" '
  $1 + 0 == $1 { d = $1 * 1e9 - t; if (d < 0) d = -d; if (best == "" || d < best) best = d }
  END { print (best == "") ? -1 : best }')
echo "fbdiv: ratio change lands $margin ns from the nearest frame edge" >&2
if awk -v m="$margin" 'BEGIN { exit !(m < 8) }'; then
  echo "fbdiv: the ratio change is not mid-frame" >&2
  exit 1
fi
count_errors change --expect 15 --then 16 --at "${change}e-9"

echo "ratio_errors = $errors"
echo "fbdiv_runs = $runs"
print_cpu
