#!/usr/bin/env bash
# Clock path start-up from a supply ramp, with the controller's own sequence
# The enables follow the times that the controller gives in Icarus, so the run is a record of the sequence as built.
# It judges no row of the sign-off and runs at the typical corner only, from the schematic cells.
set -euo pipefail

run=${1:-build/startup/typical}
root=$PWD
source "$root/benches/kit.sh"
stdcells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
host=$root/benches/startup_host.sv
cells="ring divbias qdiv qswap clkbuf orderdet clockload prescaler fbcount chargepump loopfilter"
for file in "$kit" "$stdcells" "$host" "$root/circuits/lanepll.spice" "$root/build/bin/lanemeasure"; do
  if [ ! -e "$file" ]; then
    echo "startup: $file is missing (run make first)" >&2
    exit 2
  fi
done

# Supply ramp, reset release and the end of the run, in ns
# vdd rises from 0 to 1.8 V in 2 us, a fast regulator's ramp, which leaves the buffers' filtered supply furthest
# behind. rst_n rises 10 ns after vdd passes 1.71 V, the least supply of the specification, and away from the
# reference's edges. A restart is written 400 ns after the order is read, so the run also shows the divider stopped
# and started again as at every search.
ramp=2000
release=1910
restart_after=400
tail=500

# Lay out the run folder
run=$(mkdir -p "$run" && cd "$run" && pwd)
rm -rf "${run:?}"/*
mkdir -p "$run/spice"
echo "startup: typical corner, vdd ramp of $ramp ns, rst_n at $release ns, in $run" >&2

# Write the typical corner's header from the kit's combined library, as the sign-off does
kit_header typical tt typical typical 1.8 27 "$run/header.spice" || exit 2

# Join the cells
{
  echo "* Cells of the start-up run"
  for cell in $cells; do
    cat "$root/circuits/$cell.spice"
  done
} > "$run/cells.spice"

# Start ngspice as the sign-off does
cat > "$run/spice/.spiceinit" << EOF
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
EOF
export SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/cells.spice SIGNOFF_DIR=$run SIGNOFF_CORNER=typical
export SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SPICE_USERINIT_DIR=$run/spice
source "$root/benches/common.sh"

# Run the controller in Icarus and read the times of its sequence
echo "startup: controller sequence in Icarus" >&2
if ! iverilog -g2012 -s startup_host -P "startup_host.RELEASE=$release" -P "startup_host.RESTART=$restart_after" \
    -o "$run/startup_host.vvp" "$host" "$root"/rtl/*.sv > "$run/startup_host.build.log" 2>&1; then
  echo "startup: iverilog failed, see $run/startup_host.build.log" >&2
  exit 1
fi
vvp -n "$run/startup_host.vvp" > "$run/sequence.log"
event() {
  local name=$1 level=$2 which=$3 value
  value=$(awk -v n="$name" -v l="$level" '$1 == "startup" && $2 == n && $3 == l { print $4 }' "$run/sequence.log" |
    sed -n "${which}p")
  if [ -z "$value" ]; then
    echo "startup: the controller gave no $name $level (number $which) in $run/sequence.log" >&2
    exit 1
  fi
  printf '%s' "$value"
}
ring_on=$(event ring_en 1 1)
divider_on=$(event div_en 1 1)
counter_on=$(event fb_rstn 1 1)
latched=$(event order_latched 1 1)
divider_off=$(event div_en 0 2)
divider_again=$(event div_en 1 2)
counter_off=$(event fb_rstn 0 2)
counter_again=$(event fb_rstn 1 2)
stop=$(awk -v t="$counter_again" -v a="$tail" 'BEGIN { print t + a }')

# Check that the controls the deck holds stay where the controller puts them
controls=$(awk -v stop="$stop" '$2 == "controls" && $15 + 0 <= stop { print $4, $6, $8, $10, $12, $14 }' \
  "$run/sequence.log" | sort -u)
pump=$(awk -v stop="$stop" '$2 == "pump" && $4 != "x" && $7 + 0 <= stop { print $3, $4, $5, $6 }' "$run/sequence.log" | sort -u)
if [ "$controls" != "0 4 4 0 2 0" ] || [ "$pump" != "0 1 0 0" ]; then
  echo "startup: band, trim, divbias, m4, a, qswap or the pump's controls change in the run, which the deck holds" >&2
  exit 1
fi

# The first synchroniser flop takes qorder two reference edges before the latch
sample=$(awk -v t="$latched" 'BEGIN { print t - 80 }')
printf 'startup: ring_en %s ns, div_en %s ns, fb_rstn %s ns, qorder sampled %s ns, restart %s to %s ns\n' \
  "$ring_on" "$divider_on" "$counter_on" "$sample" "$divider_off" "$divider_again" >&2

# Drive the controller's outputs through 1 kOhm with 100 ps edges, holding the others at their levels
# Held highs come from vdd, as a gate on the same supply would drive them during the ramp.
edge() {
  awk -v t="$1" -v level="$2" 'BEGIN { printf "%.4fn %s %.4fn %s", t, (level ? 0 : "{vdd}"), t + 0.1, (level ? "{vdd}" : 0) }'
}
{
  echo "* Controller outputs and the supply ramp"
  echo "vsupply vdd 0 pwl(0 0 ${ramp}n {vdd})"
  echo "vring_en ring_en_source 0 pwl(0 0 $(edge "$ring_on" 1))"
  echo "vdiv_en div_en_source 0 pwl(0 0 $(edge "$divider_on" 1) $(edge "$divider_off" 0) $(edge "$divider_again" 1))"
  echo "vfb_rstn fb_rstn_source 0 pwl(0 0 $(edge "$counter_on" 1) $(edge "$counter_off" 0) $(edge "$counter_again" 1))"
  echo "rring_en ring_en_source ring_en 1k"
  echo "rdiv_en div_en_source div_en 1k"
  echo "rfb_rstn fb_rstn_source fb_rstn 1k"
  for pin in band0 band1 band2 dbias0 dbias1 qswap cp_en tap_low tap_high up dn trim0 trim1 m4 a0; do
    echo "r$pin $pin 0 1k"
  done
  for pin in dbias2 preset upb dnb trim2 a1; do
    echo "r$pin $pin vdd 1k"
  done
  echo ""
  echo "* Clock path, pump at its preset, filter and feedback divider, loaded as on the chip"
  echo "Xdut vdd 0 vctrl band0 band1 band2 ring_en div_en dbias0 dbias1 dbias2 qswap qorder i_p i_n q_p q_n clockpath"
  echo "Xpump vdd 0 up upb dn dnb trim0 trim1 trim2 preset tap_low tap_high cp_en vctrl chargepump"
  echo "Xfilter vdd 0 vctrl loopfilter"
  echo "Xpre vdd 0 i_p mc pout prescaler"
  echo "Xcount vdd 0 pout fb_rstn m4 a0 a1 mc fb fbcount"
  echo "Xload_in vdd 0 i_n clockload"
  echo "Xload_qp vdd 0 q_p clockload"
  echo "Xload_qn vdd 0 q_n clockload"
  for pin in i_p i_n q_p q_n; do
    echo "XCspine_$pin $pin 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
  done
} > "$run/startup_stimulus.sp"

# Write the deck
# The step is 40 ps, about 50 steps of the band 0 ring at the preset. Device bypass stays off, because vfilter and
# vctrl are high-impedance nodes.
step=40p
before=$(awk -v t="$sample" 'BEGIN { print t - 200 }')
buffer=xdut.xdiv.xbuf_ip
divider=xdut.xdiv.xqdiv
{
  echo "* Clock path start-up from a supply ramp at typical"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  echo ".include \"$stdcells\""
  echo ".include \"$root/circuits/lanepll.spice\""
  echo ".options method=trap klu"
  echo ".include \"$run/startup_stimulus.sp\""
  echo ".control"
  echo "set num_threads=1"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "set numdgt=12"
  echo "save v(vdd) v($buffer.vfilter) v($buffer.vquiet) v(xdut.xdiv.nbias) v($divider.kick) v(div_en) v(ring_en) v(fb_rstn) v(xdut.p0) v(xdut.n0) v(i_p) v(q_p) v(qorder) v(fb) v(vctrl)"
  echo "tran $step ${stop}n 0 $step"
  echo "rusage all"
  echo "let ring_diff = v(xdut.p0) - v(xdut.n0)"
  echo "meas tran vfilter_final find v($buffer.vfilter) at=${sample}n"
  echo "meas tran vquiet_idle find v($buffer.vquiet) at=${divider_on}n"
  echo "meas tran vquiet_mean avg v($buffer.vquiet) from=${before}n to=${sample}n"
  echo "meas tran vquiet_lowest min v($buffer.vquiet) from=${before}n to=${sample}n"
  echo "meas tran vquiet_highest max v($buffer.vquiet) from=${before}n to=${sample}n"
  echo "meas tran qorder_sampled find v(qorder) at=${sample}n"
  echo "meas tran qorder_lowest min v(qorder) from=${before}n to=${sample}n"
  echo "meas tran qorder_highest max v(qorder) from=${before}n to=${sample}n"
  echo "meas tran kick_before_restart find v($divider.kick) at=${divider_again}n"
  echo "meas tran nbias_before_restart find v(xdut.xdiv.nbias) at=${divider_again}n"
  echo "meas tran kick_peak max v($divider.kick) from=${divider_on}n to=$(awk -v t="$divider_on" 'BEGIN { print t + 300 }')n"
  echo "meas tran kick_restart_peak max v($divider.kick) from=${divider_again}n to=$(awk -v t="$divider_again" 'BEGIN { print t + 300 }')n"
  echo "let vfilter_gap = abs(v($buffer.vfilter) - vfilter_final)"
  echo "let vquiet_gap = abs(v($buffer.vquiet) - vquiet_idle)"
  echo "wrdata $run/startup.dat ring_diff v(i_p) v(q_p) v(qorder) v(fb) vfilter_gap vquiet_gap v($buffer.vquiet) v(vdd)"
  echo ".endc"
  echo ".end"
} > "$run/startup.sp"
run_deck "$run/startup.sp"
if grep -q 'failed!' "$run/startup.log"; then
  echo "startup: a measurement failed in $run/startup.log" >&2
  exit 1
fi
ngspice_cpu=$(awk '/Total analysis time/ { print $NF }' "$run/startup.log")
echo "startup: ngspice took $ngspice_cpu CPU seconds" >&2

# Read one value that ngspice measured
measured() {
  local value
  value=$(sed -n "s/^$1 *= *\([^ ]*\).*$/\1/p" "$run/startup.log" | tail -n 1)
  if [ -z "$value" ]; then
    echo "startup: ngspice measured no $1" >&2
    exit 1
  fi
  printf '%s' "$value"
}

# Find the last time before END that a gap column came inside 10 mV
# lanemeasure gives every falling crossing of the band's edge, and the last one is where the gap stays inside.
settled() {
  local column=$1 end=$2 text
  text=$("$measure" edges "$run/startup.dat" "$column" --threshold 0.01 --falling --to "${end}e-9") || {
    echo "startup: $column never came within 10 mV before $end ns" >&2
    exit 1
  }
  printf '%s\n' "$text" | tail -n 1
}

# Take vfilter against its value at the read, and vquiet against its level with the buffers idle
# Once the divider runs, the buffers' edges ripple vquiet at the output frequency, so its mean and range over the
# 200 ns before the read are given instead.
vfilter_settled=$(settled vfilter_gap "$sample")
vquiet_settled=$(settled vquiet_gap "$divider_on")

# Read the first spine and feedback edges after each enable, and the output against the ring at the read
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
first_edge() {
  local column=$1 from=$2 text
  text=$("$measure" edges "$run/startup.dat" "$column" --threshold "$half" --from "${from}e-9" --to "${stop}e-9") || {
    echo "startup: no edge of $column after $from ns" >&2
    exit 1
  }
  printf '%s\n' "$text" | head -n 1
}
divider_start=$(first_edge 'v(i_p)' "$divider_on")
divider_restart=$(first_edge 'v(i_p)' "$divider_again")
feedback_start=$(first_edge 'v(fb)' "$counter_on")
feedback_restart=$(first_edge 'v(fb)' "$counter_again")
window=(--from "$(awk -v t="$sample" 'BEGIN { print (t - 200) * 1e-9 }')" --to "${sample}e-9")
ring=$("$measure" freq "$run/startup.dat" ring_diff --threshold 0 "${window[@]}") || exit 1
output=$("$measure" freq "$run/startup.dat" 'v(i_p)' --threshold "$half" "${window[@]}") || exit 1
order=$("$measure" quadrature "$run/startup.dat" 'v(i_p)' 'v(q_p)' --threshold "$half" "${window[@]}") || exit 1

# Compare the detector's output at the sample with the order of the spine
# qorder is 1 when Q leads I, where Q's rising edge comes more than half a period after I's.
phase=$(figure phase_deg "$order")
expected=$(awk -v p="$phase" 'BEGIN { print (p > 180) ? 1 : 0 }')
read_level=$(measured qorder_sampled)
qorder_lowest=$(measured qorder_lowest)
qorder_highest=$(measured qorder_highest)
read_bit=$(awk -v v="$read_level" -v h="$half" 'BEGIN { print (v > h) ? 1 : 0 }')
steady=$(awk -v a="$qorder_lowest" -v b="$qorder_highest" -v h="$half" 'BEGIN { print ((a > h) == (b > h)) ? 1 : 0 }')
errors=$(( (read_bit != expected) + (steady == 0) ))

# Read what ngspice measured
vfilter_final=$(measured vfilter_final)
vquiet_idle=$(measured vquiet_idle)
vquiet_mean=$(measured vquiet_mean)
vquiet_lowest=$(measured vquiet_lowest)
vquiet_highest=$(measured vquiet_highest)
kick_peak=$(measured kick_peak)
kick_before_restart=$(measured kick_before_restart)
nbias_before_restart=$(measured nbias_before_restart)
kick_restart_peak=$(measured kick_restart_peak)
ring_hz=$(figure freq_hz "$ring")
output_hz=$(figure freq_hz "$output")

# Gather the figures, times from the reset release unless named otherwise
since() {
  awk -v t="$1" -v r="$2" -v s="$3" 'BEGIN { printf "%.3f", (t * s - r) / 1e3 }'
}
after() {
  awk -v a="$1" -v b="$2" 'BEGIN { printf "%.1f", a * 1e9 - b }'
}
figures=(
  "release_ns = $release"
  "vfilter_settled_us = $(since "$vfilter_settled" "$release" 1e9)"
  "vfilter_v = $vfilter_final"
  "vquiet_settled_us = $(since "$vquiet_settled" "$release" 1e9)"
  "vquiet_idle_v = $vquiet_idle"
  "vquiet_mean_v = $vquiet_mean"
  "vquiet_ripple_mv = $(awk -v a="$vquiet_lowest" -v b="$vquiet_highest" 'BEGIN { printf "%.1f", (b - a) * 1e3 }')"
  "ring_en_us = $(since "$ring_on" "$release" 1)"
  "divider_start_ns = $(after "$divider_start" "$divider_on")"
  "feedback_start_ns = $(after "$feedback_start" "$counter_on")"
  "order_sample_us = $(since "$sample" "$release" 1)"
  "ring_mhz = $(awk -v f="$ring_hz" 'BEGIN { printf "%.2f", f / 1e6 }')"
  "output_mhz = $(awk -v f="$output_hz" 'BEGIN { printf "%.2f", f / 1e6 }')"
  "order_phase_deg = $(awk -v p="$phase" 'BEGIN { printf "%.1f", p }')"
  "qorder_read = $read_bit"
  "qorder_expected = $expected"
  "order_read_errors = $errors"
  "kick_peak_v = $kick_peak"
  "kick_before_restart_v = $kick_before_restart"
  "nbias_before_restart_v = $nbias_before_restart"
  "kick_restart_peak_v = $kick_restart_peak"
  "divider_restart_ns = $(after "$divider_restart" "$divider_again")"
  "feedback_restart_ns = $(after "$feedback_restart" "$counter_again")"
  "ngspice_cpu_s = $ngspice_cpu"
)
read_cpu
figures+=("cpu_s = $cpu_now")

# Print them, refusing an empty one
for line in "${figures[@]}"; do
  if [[ ! "$line" =~ ^[a-z_]+\ =\ -?[0-9.]+(e[-+]?[0-9]+)?$ ]]; then
    echo "startup: no value in '$line'" >&2
    exit 1
  fi
done
printf '%s\n' "${figures[@]}" | tee "$run/figures.txt"
