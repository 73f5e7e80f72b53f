#!/usr/bin/env bash
# Shortest bench of every block at every crossing
set -uo pipefail
root=$PWD

# Crossings as name, process, R, C, vdd and temperature
# R and C are high when cold and low when hot at every process. The last two crossings set the passives against the
# transistors, slow devices with low R and C and fast devices with high R and C.
all_crossings=(
  "ss-cold ss high high 1.71 -40"
  "tt-cold tt high high 1.71 -40"
  "sf-cold sf high high 1.71 -40"
  "fs-cold fs high high 1.71 -40"
  "ss-hot ss low low 1.71 125"
  "tt-hot tt low low 1.71 125"
  "sf-hot sf low low 1.71 125"
  "fs-hot fs low low 1.71 125"
  "ff-hot ff low low 1.71 125"
  "ss-cold-rclow ss low low 1.71 -40"
  "ff-hot-rchigh ff high high 1.71 125"
)

# Shortest bench of each block, with its row parameter
# Bench model runs its pump and ring decks side by side, so it takes both run slots.
all_benches=(
  "tuning"
  "qdiv fin=600e6"
  "qdiv fin=800e6"
  "fbdiv"
  "pump"
  "ripple"
  "refstop"
  "monitor fclk=400e6"
  "model"
)

# Run two at once, or one with SLOTS=1 beside another simulation
slots=${SLOTS:-2}
if [ "$slots" != 1 ] && [ "$slots" != 2 ]; then
  echo "crossings: SLOTS must be 1 or 2" >&2
  exit 2
fi

# Keep the crossings and benches named in CROSSINGS and BENCHES, all of them when unset
keep() {
  local word=$1 list=$2
  [ -z "$list" ] || [[ " $list " == *" $word "* ]]
}
runs=()
for crossing in "${all_crossings[@]}"; do
  keep "${crossing%% *}" "${CROSSINGS:-}" || continue
  for bench in "${all_benches[@]}"; do
    keep "${bench%% *}" "${BENCHES:-}" || continue
    runs+=("$crossing $bench")
  done
done
if [ ${#runs[@]} -eq 0 ]; then
  echo "crossings: no run matches CROSSINGS='${CROSSINGS:-}' and BENCHES='${BENCHES:-}'" >&2
  exit 2
fi
mkdir -p "$root/build/crossing"
summary=$root/build/crossing/summary.txt
echo "# crossings ${CROSSINGS:-all}, benches ${BENCHES:-all}" >> "$summary"
echo "crossings: ${#runs[@]} runs, at most $slots ngspice runs at once"

# Wait for the next run to end and record it
# A run that stopped is one whose bench exited non-zero; which rows its figures meet is read from its run folder.
declare -A weight label
used=0
reap() {
  local pid status=0
  wait -n -p pid || status=$?
  if [ -z "${pid:-}" ] || [ -z "${weight[$pid]:-}" ]; then
    echo "crossings: lost track of a run" >&2
    exit 1
  fi
  used=$((used - weight[$pid]))
  if [ "$status" -eq 0 ]; then
    echo "crossings: ran ${label[$pid]}"
    echo "ran ${label[$pid]}" >> "$summary"
  else
    echo "crossings: STOPPED ${label[$pid]} (exit $status)"
    echo "stopped ${label[$pid]}" >> "$summary"
  fi
  unset "weight[$pid]" "label[$pid]"
}

# Start each run once its slots are free
for run in "${runs[@]}"; do
  read -r name process res cap vdd temp bench parameter <<< "$run"
  need=1
  [ "$bench" = model ] && need=$slots
  while [ $((used + need)) -gt "$slots" ]; do
    reap
  done
  log=$root/build/crossing/$name/$bench${parameter:+-${parameter#*=}}.log
  mkdir -p "$(dirname "$log")"
  echo "crossings: start $bench ${parameter:-} at $name, log $log"
  bash "$root/benches/crossing.sh" "$name" "$process" "$res" "$cap" "$vdd" "$temp" "$bench" ${parameter:+"$parameter"} \
    > "$log" 2>&1 &
  weight[$!]=$need
  label[$!]="$name $bench ${parameter:-}"
  used=$((used + need))
done
while [ ${#weight[@]} -gt 0 ]; do
  reap
done

# Report every run of this call, and fail if any stopped
finished=$(awk '/^#/ { n = NR } { line[NR] = $0 } END { for (i = n + 1; i <= NR; i++) print line[i] }' "$summary")
echo "crossings: $(grep -c '^ran' <<< "$finished") ran, $(grep -c '^stopped' <<< "$finished") stopped, listed in $summary"
! grep -q '^stopped' <<< "$finished"
