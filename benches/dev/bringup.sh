#!/usr/bin/env bash
# Loop bring-up with behavioural stand-ins, one transistor block swapped in per stage
#
# Development deck only, outside sign-off. Stages:
#   0  behavioural oscillator, divider, PFD and pump; kit filter
#   1  transistor pump
#   2  transistor PFD
#   3  transistor clock path (ring, divider, bias, buffers) with the behavioural feedback divider
#   4  transistor prescaler and counters: the whole transistor loop
# Usage: benches/dev/bringup.sh STAGE [FOLDER] [VCTRL BAND TRIM]
set -euo pipefail
stage=$1
folder=${2:-/tmp/bringup}
vctrl_lock=${3:-0.75}
band=${4:-3}
trim=${5:-4}
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$folder"
vdd=1.8
ratio=14
deck=$folder/stage$stage.sp
bit() { if [ $(( $1 & $2 )) -ne 0 ]; then echo $vdd; else echo 0; fi; }

# Reference edges, delayed by 4 ns from the sixth edge on
edges=$(awk -v v=$vdd 'BEGIN { printf "0 0"
  for (j = 0; j < 76; j++) { t = 20e-9 + 40e-9 * j + (j >= 5 ? 4e-9 : 0)
    printf " %.5e 0 %.5e %s %.5e %s %.5e 0", t - 5e-11, t + 5e-11, v, t + 20e-9 - 5e-11, v, t + 20e-9 + 5e-11 } }')

{
  echo "* Loop bring-up stage $stage"
  echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
  echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  echo ".temp 27"
  echo ".param vdd=$vdd"
  for cell in ring qdiv divbias clkbuf prescaler fbcount pfd chargepump loopfilter; do
    echo ".include $root/circuits/$cell.spice"
  done
  echo ".include $root/circuits/lanepll.spice"
  echo ".include $root/benches/dev/standins.sp"
  echo ".options method=trap"
  echo "vsupply vdd 0 {vdd}"
  echo "vref ref_source 0 pwl($edges)"
  echo "rref ref_source ref 200"
  echo "vcp_en cp_en_source 0 pwl(0 0 190n 0 190.1n {vdd})"
  echo "rcp_en cp_en_source cp_en 1k"
  echo "vfb_rstn fb_rstn_source 0 pwl(0 0 140n 0 140.1n {vdd})"
  echo "rfb_rstn fb_rstn_source fb_rstn 1k"
  echo "vring_en ring_en 0 pwl(0 0 1n 0 1.1n {vdd})"
  echo "vpreset preset 0 0"
  echo "vtap_low tap_low 0 0"
  echo "vtap_high tap_high 0 0"
  for k in 0 1 2; do
    echo "vtrim$k trim$k 0 $(bit $trim $((1 << k)))"
    echo "vband$k band$k 0 $(bit $band $((1 << k)))"
  done
  echo "vdbias2 dbias2 0 {vdd}"
  echo "vdbias1 dbias1 0 0"
  echo "vdbias0 dbias0 0 0"
  echo "vm4 m4 0 0"
  echo "va1 a1 0 {vdd}"
  echo "va0 a0 0 0"
  echo "Xfilter vdd 0 vctrl loopfilter"
  echo ".ic v(vctrl)=$vctrl_lock"

  # Phase detector and pump
  if [ "$stage" -ge 2 ]; then
    echo "Xpfd vdd 0 ref fb up upb dn dnb pfd"
  else
    echo "Xpfd vdd 0 ref fb up upb dn dnb pfd_behavioural"
  fi
  if [ "$stage" -ge 1 ]; then
    echo "Xpump vdd 0 up upb dn dnb trim0 trim1 trim2 preset tap_low tap_high cp_en vctrl chargepump"
  else
    echo "Xpump vdd 0 up dn cp_en vctrl pump_behavioural icp={12e-6 * (1 + $trim / 4)}"
  fi

  # Oscillator, divider and buffers
  if [ "$stage" -ge 3 ]; then
    echo "Xclock vdd 0 vctrl band0 band1 band2 ring_en ring_en dbias0 dbias1 dbias2 i_p i_n q_p q_n clockpath"
  else
    echo "Xclock vdd 0 vctrl i_p ring_behavioural vlock=$vctrl_lock"
  fi
  echo "XCspine i_p 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10"

  # Feedback divider
  if [ "$stage" -ge 4 ]; then
    echo "Xpre vdd 0 i_p mc pout prescaler"
    echo "Xcount vdd 0 pout fb_rstn m4 a0 a1 mc fb fbcount"
  else
    echo "Xdivide vdd 0 i_p fb_rstn fb divider_behavioural ratio=$ratio"
  fi
  echo ".control"
  echo "set num_threads=1"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "set numdgt=12"
  echo "save v(ref) v(fb) v(i_p) v(vctrl) vsupply#branch"
  echo "tran 28p ${STOP:-3u} 0 28p"
  echo "rusage all"
  echo "wrdata $folder/stage$stage.dat v(ref) v(fb) v(i_p) v(vctrl)"
  echo ".endc"
  echo ".end"
} > "$deck"
echo "bringup: stage $stage deck $deck" >&2
ngspice -b "$deck" > "${deck%.sp}.log" 2>&1
measure=$root/build/bin/lanemeasure
"$measure" phase "$folder/stage$stage.dat" 'v(ref)' 'v(fb)' --threshold 0.9 --from 200e-9 --last 10
awk '/Total analysis time/ { print "cpu_s = " $NF } /Transient timepoints/ { print "steps = " $NF }' "${deck%.sp}.log"
