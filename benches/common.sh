# Bench set-up shared by the command benches

# Check the sign-off environment
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP; do
  if [ -z "${!name:-}" ]; then
    echo "bench: $name is not set; run the bench through the sign-off command" >&2
    exit 2
  fi
done

root=$PWD
measure=$root/build/bin/lanemeasure
for file in "$measure" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/circuits/lanepll.spice"; do
  if [ ! -e "$file" ]; then
    echo "bench: $file is missing (run make first)" >&2
    exit 2
  fi
done
vdd=$SIGNOFF_VDD

# Run one deck, keeping its log apart from the figures
run_deck() {
  local deck=$1 log=${1%.sp}.log
  echo "bench: ngspice $(basename "$deck") at $SIGNOFF_CORNER" >&2
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    echo "bench: ngspice failed on $deck, see $log" >&2
    exit 1
  fi
  if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector' "$log"; then
    echo "bench: ngspice reported an error in $log" >&2
    grep -Ei '^(error|fatal)|aborted|timestep too small|no such vector' "$log" | head -3 | sed 's/^/bench:   /' >&2
    exit 1
  fi
}

# Logic level of a bit
level() {
  if [ "$1" -ne 0 ]; then printf '%s' "$vdd"; else printf '0'; fi
}

# Read one figure that lanemeasure printed
figure() {
  local name=$1 text=$2 value
  value=$(printf '%s\n' "$text" | sed -n "s/^$name = \(.*\)$/\1/p" | tail -n 1)
  if [ -z "$value" ]; then
    echo "bench: no figure $name in the measurement" >&2
    exit 1
  fi
  printf '%s' "$value"
}

# Set cpu_now to the CPU seconds of the simulations and measurements that this shell has run so far
# Call it in the bench's own shell, since times in a command substitution counts only that subshell's children.
read_cpu() {
  times > "$SIGNOFF_DIR/cpu.times"
  cpu_now=$(awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "%.1f", total }' \
    "$SIGNOFF_DIR/cpu.times")
}

# Print the bench's CPU seconds so far
print_cpu() {
  read_cpu
  echo "cpu_s = $cpu_now"
}
