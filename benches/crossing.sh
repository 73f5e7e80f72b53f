#!/usr/bin/env bash
# One bench at a process, supply and temperature outside the sign-off's corners
# The sign-off's three corners are locked, and its --at settings change only vdd, temp and row parameters, so the
# sf and fs crossings need a corner of their own. This script writes the kit's corner header as the sign-off does,
# joins the bench's schematic cells, sets the bench's environment and runs its command. It judges no row: the bench's
# figures are printed and kept in the run folder.
set -euo pipefail

if [ $# -lt 7 ]; then
  echo "usage: bash benches/crossing.sh NAME PROCESS RES CAP VDD TEMP BENCH [FCLK]" >&2
  echo "  for example: bash benches/crossing.sh sf-cold sf high low 1.71 -40 monitor 400e6" >&2
  exit 2
fi
name=$1 process=$2 res=$3 cap=$4 vdd=$5 temp=$6 bench=$7 fclk=${8:-}
root=$PWD
config=$root/signoff/lanepll.toml
kit=$PDK_ROOT/sky130A/libs.tech/combined
case "$process" in tt | ss | ff | sf | fs) ;; *) echo "crossing: unknown process $process" >&2; exit 2 ;; esac
for level in "$res" "$cap"; do
  case "$level" in low | high | typical) ;; *) echo "crossing: unknown R or C level $level" >&2; exit 2 ;; esac
done
if [ ! -d "$kit" ]; then
  echo "crossing: $kit is missing" >&2
  exit 2
fi

# Read the bench's command and cells from the configuration
read_bench() {
  awk -v want="$bench" -v key="$1" '
    /^\[\[/ { inside = 0 }
    /^\[\[bench\]\]/ { inside = 1; name = "" }
    inside && /^name = / { name = $3; gsub(/"/, "", name) }
    inside && name == want && $1 == key { sub(/^[a-z]+ = /, ""); print; exit }' "$config"
}
command=$(read_bench command | sed 's/^"//; s/"$//')
cells=$(read_bench cell | tr -d '[]",')
if [ -z "$command" ] || [ -z "$cells" ]; then
  echo "crossing: bench $bench has no command or cells in $config" >&2
  exit 2
fi
for cell in $cells; do
  if grep -A2 '^\[\[cell\]\]' "$config" | grep -q "^name = \"$cell\""; then
    echo "crossing: $cell is drawn, and this script joins schematics only" >&2
    exit 2
  fi
done

# Lay out the run folder
run=$root/build/crossing/$name/$bench${fclk:+-$fclk}
rm -rf "$run"
mkdir -p "$run/spice"
echo "crossing: $bench at $process, R $res, C $cap, $vdd V, $temp C in $run" >&2

# Write the corner's header from the kit's combined library
level_name() { if [ "$1" = typical ]; then echo nom; else echo "$1"; fi; }
rescap=res_${res}__cap_${cap}
if [ "$res" = typical ] || [ "$cap" = typical ]; then
  if [ "$res" != "$cap" ]; then
    echo "crossing: typical R goes only with typical C in the kit's library" >&2
    exit 2
  fi
  rescap=res_typical__cap_typical
fi
{
  echo "* $name"
  echo ".param MC_MM_SWITCH=0"
  echo ".param MC_PR_SWITCH=0"
  echo ".param corner_factor=1"
  echo ".param process_mc_factor=1"
  echo ".param mismatch_factor=1"
  echo ".include $kit/continuous/parameters_fet_$process.spice"
  echo ".include $kit/continuous/parameters_res_$(level_name "$res").spice"
  echo ".include $kit/continuous/parameters_cap_$(level_name "$cap").spice"
  for part in global fet bjt diodes resistors capacitors; do
    echo ".include $kit/continuous/models_$part.spice"
  done
  echo ".include $kit/corners/$process.spice"
  echo ".include $kit/corners/$process/specialized_cells.spice"
  echo ".include $kit/rescap/$rescap.spice"
  echo ".include $kit/rescap/${rescap}__lin.spice"
  echo ".option seed=1"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  [ -n "$fclk" ] && echo ".param fclk=$fclk"
} > "$run/header.spice"
while read -r include; do
  if [ ! -e "$include" ]; then
    echo "crossing: the kit has no $include" >&2
    exit 2
  fi
done < <(sed -n 's/^\.include //p' "$run/header.spice")

# Join the cells
{
  echo "* The cells of bench $bench"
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
setcs sourcepath = ( \$sourcepath '$root' )
EOF

# Run the bench
export SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/cells.spice SIGNOFF_DIR=$run SIGNOFF_CORNER=$name
export SIGNOFF_PROCESS=$process SIGNOFF_RES=$res SIGNOFF_CAP=$cap SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SIGNOFF_SEED=
export SPICE_USERINIT_DIR=$run/spice
[ -n "$fclk" ] && export SIGNOFF_FCLK=$fclk
bash -e -o pipefail -c "$command" | tee "$run/figures.txt"
