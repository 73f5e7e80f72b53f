#!/usr/bin/env bash
# Ring gain at a target frequency, one band, one corner and temperature
#
# Development deck only, outside sign-off. It runs the ring alone, with the clock path's AC-coupled dummy load on
# every phase and a 2 pF capacitor on vctrl, over a staircase of vctrl from the window's fast end down to its slow end, reads the frequency of each
# plateau at p0, and prints the vctrl and the gain where the ring meets TARGET.
# Usage: benches/dev/ring_gain.sh HEADER TEMP VDD BAND TARGET FOLDER
# HEADER is a corner header that signoff wrote (header.spice of any bench run at that process and R and C level).
set -euo pipefail
header=$1
temp=$2
vdd=$3
band=$4
target=$5
folder=$6
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$folder"
name=ring_gain_b${band}_t${temp}_v${vdd}
deck=$folder/$name.sp
data=$folder/$name.dat

# Take the ring-alone elements of the sign-off benches
level() {
  if [ "$1" -ne 0 ]; then printf '%s' "$vdd"; else printf '0'; fi
}
source "$root/benches/ring.sh"

# Take the corner's models at this temperature and supply
sed -e "s/^\.temp .*/.temp $temp/" -e "s/^\.param vdd=.*/.param vdd=$vdd/" "$header" > "$folder/$name.header"

# Step vctrl down the window in nine levels, the first held long enough for the start
# A fall in vctrl settles within a few periods, so the later plateaus settle 12 ns and read 12 ns.
schedule=$folder/$name.schedule
awk -v vdd="$vdd" 'BEGIN {
  high = vdd - 0.75; low = 0.45; t = 0
  for (k = 0; k < 9; k++) {
    level = high - (high - low) * k / 8
    settle = (k == 0) ? 100e-9 : 12e-9
    printf "%.4f %.4e %.4e %.4e\n", level, t, t + settle, t + settle + 12e-9
    t += settle + 12e-9
  }
}' > "$schedule"
stop=$(awk 'END { printf "%.4e", $4 }' "$schedule")
staircase=$(awk '{ if (NR == 1) printf "0 %s", $1; else printf " %.4e %s %.4e %s", $2, last, $2 + 1e-9, $1; last = $1 }' "$schedule")

{
  echo "* Ring gain at band $band, $temp C, $vdd V"
  echo ".include \"$folder/$name.header\""
  echo ".include \"$root/circuits/ring.spice\""
  echo ".include \"$root/circuits/divbias.spice\""
  echo ".options method=trap"
  ring_alone_elements "$band" 0 "pwl(0 0 1n 0 1.1n $vdd)" | sed "s/^vvctrl .*/vvctrl vctrl_source 0 pwl($staircase)/"
  echo ".control"
  echo "set num_threads=1"
  echo "set wr_singlescale"
  echo "set numdgt=12"
  echo "save v(p0) v(n0) v(vctrl)"
  echo "tran 8p $stop 0 8p"
  echo "let differential = v(p0) - v(n0)"
  echo "wrdata $data differential"
  echo ".endc"
  echo ".end"
} > "$deck"

echo "ring_gain: ngspice $deck" >&2
ngspice -b "$deck" > "$folder/$name.log" 2>&1 || { echo "ring_gain: ngspice failed, see $folder/$name.log" >&2; exit 1; }

# Read each plateau's frequency from the rising zero crossings of p0 - n0
awk -v target="$target" -v schedule="$schedule" '
  BEGIN { while ((getline line < schedule) > 0) { split(line, f, " "); n++; level[n] = f[1]; from[n] = f[3]; to[n] = f[4] } }
  NR > 1 && last < 0 && $2 >= 0 {
    t = before + (0 - last) * ($1 - before) / ($2 - last)
    for (k = 1; k <= n; k++) if (t >= from[k] && t <= to[k]) { if (first[k] == "") first[k] = t; final[k] = t; edges[k]++ }
  }
  { before = $1; last = $2 }
  END {
    for (k = 1; k <= n; k++) {
      frequency[k] = (edges[k] >= 3) ? (edges[k] - 1) / (final[k] - first[k]) : 0
      printf "plateau %.4f V %.2f MHz\n", level[k], frequency[k] / 1e6
    }
    for (k = 1; k < n; k++)
      if (frequency[k] > 0 && frequency[k] < target && frequency[k + 1] >= target) {
        slope = (frequency[k + 1] - frequency[k]) / (level[k] - level[k + 1])
        vctrl = level[k] - (target - frequency[k]) / slope
        printf "lock_vctrl_v = %.4f\n", vctrl
        printf "gain_mhz_per_v = %.1f\n", slope / 1e6
        found = 1
        break
      }
    if (!found) { print "ring_gain: the band does not meet the target in the window" > "/dev/stderr"; exit 1 }
  }' "$data"
