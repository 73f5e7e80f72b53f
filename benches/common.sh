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

# Sweep the clock path over band:vctrl points and write "band vctrl ring_hz output_hz" rows
# A point whose output is not exactly half the ring, or that does not oscillate, is written with output 0.
clockpath_sweep() {
  local name=$1 table=$2
  shift 2
  local deck=$SIGNOFF_DIR/$name.sp index=0 point band vctrl
  {
    echo "* Clock path sweep at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$root/circuits/lanepll.spice\""
    echo ".options method=trap klu bypass=1"
    cat "$root/benches/clockpath_bench.sp"
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "set numdgt=12"
    for point in "$@"; do
      band=${point%:*}
      vctrl=${point#*:}
      echo "alter vband0 dc = $(level $(( band & 1 )))"
      echo "alter vband1 dc = $(level $(( band & 2 )))"
      echo "alter vband2 dc = $(level $(( band & 4 )))"
      echo "alter vvctrl dc = $vctrl"
      echo "tran 20p 80n 0 20p"
      echo "wrdata $SIGNOFF_DIR/${name}_$index.dat v(xdut.p0) v(i_p) v(q_p)"
      echo "destroy all"
      index=$((index + 1))
    done
    echo ".endc"
    echo ".end"
  } > "$deck"
  run_deck "$deck"

  # Measure each point
  : > "$table"
  index=0
  for point in "$@"; do
    band=${point%:*}
    vctrl=${point#*:}
    local data=$SIGNOFF_DIR/${name}_$index.dat ring output
    ring=$(point_frequency "$data" 'v(xdut.p0)')
    output=$(point_frequency "$data" 'v(i_p)')
    if [ "$ring" = 0 ] || [ "$output" = 0 ] || ! awk -v r="$ring" -v o="$output" 'BEGIN { exit !(o > 0.495 * r && o < 0.505 * r) }'; then
      echo "bench: band $band at $vctrl V gives ring $ring Hz and output $output Hz, not a divided clock" >&2
      output=0
    fi
    echo "$band $vctrl $ring $output" >> "$table"
    index=$((index + 1))
  done
}

# Frequency of one column from 45 to 80 ns, or 0 where it has too few edges
point_frequency() {
  local data=$1 column=$2 text status
  set +e
  text=$("$measure" freq "$data" "$column" --from 45e-9 --to 80e-9 2>&1)
  status=$?
  set -e
  if [ $status -eq 0 ]; then
    figure freq_hz "$text"
  elif printf '%s' "$text" | grep -qi 'edges'; then
    printf '0'
  else
    echo "bench: lanemeasure failed on $data: $text" >&2
    exit 1
  fi
}
