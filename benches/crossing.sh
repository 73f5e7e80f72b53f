#!/usr/bin/env bash
# One bench at a process, supply and temperature outside the sign-off's corners
# The sign-off's three corners are locked, and its --at settings change only vdd, temp and row parameters, so the
# sf and fs crossings need a corner of their own. This script writes the kit's corner header as the sign-off does,
# joins the bench's cells, sets the bench's environment and runs its command. It judges no row: the bench's figures
# are printed and kept in the run folder.
# A drawn cell (qdiv) is joined from its extracted netlist, which `signoff extract` writes from the cell's own
# configuration signoff/CELL.toml, the same capacitance-only netlist that the sign-off simulates. Every other cell is
# joined from its schematic.
set -Eeuo pipefail
trap 'echo "crossing: stopped on line $LINENO of benches/crossing.sh" >&2' ERR

if [ $# -lt 7 ] || [ $# -gt 8 ]; then
  echo "usage: bash benches/crossing.sh NAME PROCESS RES CAP VDD TEMP BENCH [FCLK | PARAMETER=VALUE]" >&2
  echo "  for example: bash benches/crossing.sh sf-cold sf high low 1.71 -40 monitor 400e6" >&2
  echo "           or: bash benches/crossing.sh sf-cold sf high high 1.71 -40 qdiv fin=800e6" >&2
  exit 2
fi
name=$1 process=$2 res=$3 cap=$4 vdd=$5 temp=$6 bench=$7 parameter= value=

# Take a bare row parameter as the clock of bench monitor
if [ $# -eq 8 ]; then
  case "$8" in
    fclk=* | fin=*) parameter=${8%%=*} value=${8#*=} ;;
    *=*) echo "crossing: unknown row parameter ${8%%=*}" >&2; exit 2 ;;
    *) parameter=fclk value=$8 ;;
  esac
  if ! awk -v x="$value" 'BEGIN { exit !(x + 0 > 0) }'; then
    echo "crossing: $parameter must be a positive number, not '$value'" >&2
    exit 2
  fi
fi
root=$PWD
config=$root/signoff/lanepll.toml
source "$root/benches/kit.sh"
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
drawn=()
for cell in $cells; do
  if grep -A2 '^\[\[cell\]\]' "$config" | grep -q "^name = \"$cell\""; then
    drawn+=("$cell")
  fi
done

# Lay out the run folder
run=$root/build/crossing/$name/$bench${value:+-$value}
rm -rf "$run"
mkdir -p "$run/spice"
echo "crossing: $bench at $process, R $res, C $cap, $vdd V, $temp C in $run" >&2

# Write the corner's header from the kit's combined library
kit_header "$name" "$process" "$res" "$cap" "$vdd" "$temp" "$run/header.spice" "$parameter" "$value" || exit 2

# Extract each drawn cell through its own configuration
# Runs beside each other share build/extracted, so one extraction runs at a time and its netlist is copied at once.
for cell in "${drawn[@]}"; do
  if [ ! -e "$root/signoff/$cell.toml" ]; then
    echo "crossing: $cell is drawn but has no configuration signoff/$cell.toml to extract it" >&2
    exit 2
  fi
  echo "crossing: extracting $cell through signoff/$cell.toml" >&2
  if ! flock "$root/build/extracted.lock" bash -c "signoff extract signoff/$cell.toml $cell > '$run/extract-$cell.log' 2>&1 \
      && cp build/extracted/$cell.spice '$run/$cell.extracted.spice'"; then
    echo "crossing: extraction of $cell failed, see $run/extract-$cell.log" >&2
    exit 1
  fi
  if ! grep -q "^\.subckt $cell " "$run/$cell.extracted.spice"; then
    echo "crossing: the extracted netlist of $cell has no subcircuit $cell" >&2
    exit 1
  fi
done

# Print the kit's standard cells that a schematic instantiates, as the sign-off joins them
standard_cells() {
  local library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice names
  names=$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' "$1" | sort -u | tr '\n' ' ' || true)
  [ -n "$names" ] || return 0
  awk -v names=" $names" '
    tolower($1) == ".subckt" { keep = index(names, " " $2 " ") > 0; if (keep) found[$2] = 1 }
    keep { print }
    tolower($1) == ".ends" { keep = 0 }
    END { n = split(names, list, " "); for (i = 1; i <= n; i++) if (!(list[i] in found)) { print "missing " list[i] > "/dev/stderr"; bad = 1 }; exit bad }' \
    "$library" || {
    echo "crossing: the kit's standard cells lack a cell that $(basename "$1") instantiates" >&2
    exit 1
  }
}

# Join the cells, the drawn ones extracted and the others from their schematics
{
  echo "* The cells of bench $bench"
  for cell in $cells; do
    if [[ " ${drawn[*]} " == *" $cell "* ]]; then
      echo "* $cell, extracted from its layout by signoff extract"
      cat "$run/$cell.extracted.spice"
    else
      echo "* $cell, schematic"
      standard_cells "$root/circuits/$cell.spice"
      cat "$root/circuits/$cell.spice"
    fi
  done
} > "$run/cells.spice"
if [ ${#drawn[@]} -gt 0 ]; then
  echo "crossing: ${drawn[*]} extracted, the other cells from their schematics" >&2
else
  echo "crossing: every cell from its schematic" >&2
fi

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
if [ -n "$parameter" ]; then
  export "SIGNOFF_${parameter^^}=$value"
fi
bash -e -o pipefail -c "$command" | tee "$run/figures.txt"

# Report the CPU seconds of the whole run, extraction included
times > "$run/crossing.times"
awk -v run="$run" 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] }
  printf "crossing: %s took %.0f CPU seconds\n", run, total }' "$run/crossing.times" | tee "$run/cpu.txt" >&2
