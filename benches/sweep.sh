# Band sweep of the clock path, shared by the benches that read the band table

low=0.45
high=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v - 0.75 }')
preset=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v * 5 / 12 }')
grid=$(awk -v a="$low" -v b="$high" 'BEGIN { for (k = 0; k < 6; k++) printf "%.4f ", a + (b - a) * k / 5 }')

# Run the clock path once over a schedule of plateaus at one temperature, writing ring_diff (p0 - n0), quad_diff
# (p2 - n2), ring_mean, v(i_p) and v(vctrl)
# The temperature goes in after the corner's header, where it replaces the header's own .temp.
tuning_deck() {
  local name=$1 schedule=$2 step=$3 temp=$4 stimulus=$SIGNOFF_DIR/$1_stimulus.sp stop
  stop=$(awk 'END { printf "%.4e", $5 }' "$schedule")
  plateau_stimulus "$schedule" "$stimulus"
  {
    echo "* Clock-path tuning plateaus at $SIGNOFF_CORNER, $temp C"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".temp $temp"
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$root/circuits/lanepll.spice\""
    echo ".options method=trap klu bypass=1"
    echo ".include \"$stimulus\""
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "set numdgt=12"
    echo "save v(xdut.p0) v(xdut.n0) v(xdut.p2) v(xdut.n2) v(i_p) v(vctrl)"
    echo "tran $step $stop 0 $step"
    echo "rusage all"
    echo "let ring_diff = v(xdut.p0) - v(xdut.n0)"
    echo "let quad_diff = v(xdut.p2) - v(xdut.n2)"
    echo "let ring_mean = (v(xdut.p0) + v(xdut.n0)) / 2"
    echo "wrdata $SIGNOFF_DIR/$name.dat ring_diff quad_diff ring_mean v(i_p) v(vctrl)"
    echo ".endc"
    echo ".end"
  } > "$SIGNOFF_DIR/$name.sp"
  run_deck "$SIGNOFF_DIR/$name.sp"
  ring_cpu "$name"

  # Check that ngspice ran at the temperature asked for
  if ! grep -q "Doing analysis at TEMP = $(awk -v t="$temp" 'BEGIN { printf "%.6f", t }')" "$SIGNOFF_DIR/$name.log"; then
    echo "bench: $name did not run at $temp C" >&2
    exit 1
  fi

  # Measure every plateau into "band vctrl ring_hz output_hz" rows, 0 where there is no steady or divided clock
  "$measure" plateaus "$SIGNOFF_DIR/$name.dat" "$schedule" --ring ring_diff --output 'v(i_p)' --vctrl 'v(vctrl)' \
    --threshold "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" --out "$SIGNOFF_DIR/$name.table" >&2 || {
    echo "bench: plateaus of $name failed" >&2
    exit 1
  }
  [ "${name#tuning_probe}" != "$name" ] || awk -v name="$name" '$3 == 0 { printf "bench: %s: band %d at %s V has no steady ring\n", name, $1, $2 }
    $3 > 0 && $4 == 0 { printf "bench: %s: band %d at %s V gives no output at half the ring\n", name, $1, $2 }' \
    "$SIGNOFF_DIR/$name.table" >&2
}

# Check that every plateau of a run had 50 steps a cycle
tuning_steps() {
  local name=$1 step=$2
  if ! awk -v s="$step" '$3 * s > 1 / 50 { exit 1 }' "$SIGNOFF_DIR/$name.table"; then
    echo "bench: a plateau of $name ran faster than 50 steps a cycle at $step s" >&2
    exit 1
  fi
}

# Schedule "band:vctrl:estimate_hz" points as plateaus, levels from slow to fast, each band list taken from the end
# nearer the last band
# A rise in vctrl slews the ring's tail bias for over 10 ns, so the schedule has none. Band changes and falls in
# vctrl settle within 5 periods of the fastest point (the ring's periods then spread by 0.2% at typical), and the
# first plateau gets 80 ns for the start, since the divider runs off half the ring until about 45 ns at typical
# and past 58 ns at slow. A plateau never settles for less than three of its own periods, because at ss, 1.71 V
# and -40 C the replica amplifier has only about 80 mV of headroom at the slow end, and band 0 there took 40 ns
# to settle after the band change. Each window holds 3 periods of its point's estimate, so at least one whole
# output period. With --below-slow-end LONGEST the three own periods take at most LONGEST seconds below the
# window's slow end, and with --first-band B the first level runs from the end nearer band B.
tuning_schedule() {
  local longest=-1 first_band=7 settle
  while [ "${1#--}" != "$1" ]; do
    case "$1" in
      --below-slow-end) longest=$2 ;;
      --first-band) first_band=$2 ;;
      *)
        echo "bench: tuning_schedule has no option $1" >&2
        exit 2
        ;;
    esac
    shift 2
  done
  settle=$1
  shift
  printf '%s\n' "$@" | tr ':' ' ' | sort -k2,2gr -k1,1n | awk -v change="$settle" -v longest="$longest" \
    -v current="$first_band" -v slow_end="$high" '
    { band[NR] = $1; level[NR] = $2; estimate[NR] = $3; points = NR }
    END {
      t = 0; first = 1
      while (first <= points) {
        for (last = first; last < points && level[last + 1] == level[first]; last++) {}
        if (current >= 4) { from = last; to = first; by = -1 } else { from = first; to = last; by = 1 }
        for (i = from; by * i <= by * to; i += by) {
          settle = (t == 0) ? 80e-9 : change
          own = 3 / estimate[i]
          if (longest >= 0 && level[i] < slow_end - 1e-6 && own > longest) own = longest
          if (t > 0 && own > settle) settle = own
          window = 3 / estimate[i]
          printf "%d %s %.4e %.4e %.4e\n", band[i], level[i], t, t + settle, t + settle + window
          t += settle + window; current = band[i]
        }
        first = last + 1
      }
    }'
}

# Probe the four corners of the table
# They give the time step (51 steps a cycle of the fastest point) and each point's estimate, interpolated in log
# frequency over band and vctrl. Both curves bend so that the interpolation reads low (by up to a quarter inside
# the table at typical), and the estimate is cut by a further 5%. Only the ring's frequencies are used, so the
# probe's short windows may leave the output undivided. At ss, 1.71 V and -40 C the ring starts only after about
# 45 ns, band 0 runs at about 72 MHz at the slow end and takes 40 ns to settle after the band change, so the
# slow-end windows hold four of its periods. Slower corners lengthen the plateaus try by try.
probe_table() {
  printf '7 %s 7e-8 3e-8\n0 %s 4e-8 6e-8\n0 %s 8e-9 6e-9\n7 %s 6e-9 4e-9\n' "$high" "$high" "$low" "$low" \
    > "$SIGNOFF_DIR/tuning_probe.plateaus"
  probe_until_steady tuning_probe "$SIGNOFF_DIR/tuning_probe.plateaus" probe_run probe_steady
  read -r slow_high fast_high fast_low slow_low < <(awk '
    { f[$1 " " ($2 + 0 > 0.45 ? "high" : "low")] = $3 }
    END { print f["0 high"], f["7 high"], f["7 low"], f["0 low"] }' "$SIGNOFF_DIR/tuning_probe.table")
  if ! awk -v a="$slow_high" -v b="$fast_high" -v c="$fast_low" -v d="$slow_low" 'BEGIN { exit !(a > 0 && b > 0 && c > 0 && d > 0) }'; then
    echo "bench: the probe found no steady ring at a corner of the table" >&2
    exit 1
  fi
  step=$(awk -v f="$fast_low" 'BEGIN { printf "%.3e", 1 / (51 * f) }')
  unit=$(awk -v f="$fast_low" 'BEGIN { print 1 / f }')
  echo "bench: probe band 0 $slow_low to $slow_high Hz, band 7 $fast_low to $fast_high Hz, time step $step s" >&2
}

# Run and judge one try of the probe
probe_run() {
  tuning_deck "$1" "$2" 25p "$SIGNOFF_TEMP"
}
probe_steady() {
  awk '$3 == 0 { unsteady = 1 } END { exit unsteady }' "$SIGNOFF_DIR/$1.table"
}

# Estimate of a band:vctrl point from the probe
estimate() {
  awk -v b="$1" -v v="$2" -v low="$low" -v high="$high" -v a="$slow_low" -v c="$slow_high" -v d="$fast_low" -v e="$fast_high" 'BEGIN {
    x = b / 7; y = (v - low) / (high - low)
    printf "%.4e", 0.95 * exp((1 - x) * ((1 - y) * log(a) + y * log(c)) + x * ((1 - y) * log(d) + y * log(e))) }'
}

# Print every band at each of LEVELS, and any further band:vctrl points, as "band:vctrl:estimate_hz"
band_points() {
  local levels=$1 band vctrl point
  shift
  for band in 0 1 2 3 4 5 6 7; do
    for vctrl in $levels; do
      echo "$band:$vctrl:$(estimate "$band" "$vctrl")"
    done
  done
  for point in "$@"; do
    echo "$point:$(estimate "${point%%:*}" "${point#*:}")"
  done
}

# Run every band at each of LEVELS, and any further band:vctrl points, in one run at the corner's temperature
sweep_bands() {
  local name=$1 levels=$2 points
  shift 2
  mapfile -t points < <(band_points "$levels" "$@")
  tuning_schedule "$(awk -v u="$unit" 'BEGIN { print 5 * u }')" "${points[@]}" > "$SIGNOFF_DIR/$name.schedule"
  tuning_deck "$name" "$SIGNOFF_DIR/$name.schedule" "$step" "$SIGNOFF_TEMP"
  tuning_steps "$name" "$step"
}

# Run every band at each of LEVELS and any further points, with the window's slow end in a run of its own where
# that saves time points
# Below the slow end the three own periods of settling take at most 5 ns, which a band change needs at fs and ff,
# 1.71 V, 125 C (5 periods of the fastest point are only 3.3 ns there). With each window moved to that shorter
# settling in the waveforms of the clean-clone run of commit b2513fc, every figure of the rows moved by under 0.1%
# and channel_reach_margin_mv by under 1 mV (typical, slow, fast, ss at 1.71 V and -40 C, sf_cold, fs_hot, ff_hot).
# A run at slow moved fout_high_mhz by 0.004% and channel_reach_margin_mv by 0.04 mV.
# The slow end can run at 51 steps a cycle of band 7 there, as the probe measured it, beside the other plateaus at
# the step of the fastest point. It costs a second start of 80 ns, so the two runs are taken only where their time
# points, counted from the schedules, are at least a tenth fewer than one run's. At 51 steps a cycle the ring reads
# a little low, as the fastest point of every run already does. Against one run, the slow end's ring read 0.19%
# (band 0) to 0.54% (band 7) lower at ss, 1.71 V, -40 C and 0.06% to 0.19% lower at fast, which lowered
# fout_low_mhz, away from its limit, by 0.35% and 0.13%.
sweep_window() {
  local name=$1 levels=$2 points slow_points=() other_points=() point settle slow_step one two slow_pid other_pid failed=0
  shift 2
  settle=$(awk -v u="$unit" 'BEGIN { print 5 * u }')
  mapfile -t points < <(band_points "$levels" "$@")
  tuning_schedule --below-slow-end 5e-9 "$settle" "${points[@]}" > "$SIGNOFF_DIR/${name}_one.schedule"
  for point in "${points[@]}"; do
    if awk -v v="$(echo "$point" | cut -d: -f2)" -v h="$high" 'BEGIN { exit !(v >= h - 1e-6) }'; then
      slow_points+=("$point")
    else
      other_points+=("$point")
    fi
  done
  slow_step=$(awk -v f="$fast_high" 'BEGIN { printf "%.3e", 1 / (51 * f) }')

  # Count the time points of one run and of two
  if [ ${#slow_points[@]} -gt 0 ] && [ ${#other_points[@]} -gt 0 ]; then
    tuning_schedule "$settle" "${slow_points[@]}" > "$SIGNOFF_DIR/${name}_slow.schedule"
    tuning_schedule --below-slow-end 5e-9 --first-band "$(awk 'END { print $1 }' "$SIGNOFF_DIR/${name}_slow.schedule")" \
      "$settle" "${other_points[@]}" > "$SIGNOFF_DIR/${name}_fast.schedule"
    one=$(awk -v s="$step" 'END { printf "%d", $5 / s }' "$SIGNOFF_DIR/${name}_one.schedule")
    two=$(awk -v s="$step" -v slow="$slow_step" 'NR == FNR { end = $5; next } { fast = $5 }
      END { printf "%d", end / slow + fast / s }' "$SIGNOFF_DIR/${name}_slow.schedule" "$SIGNOFF_DIR/${name}_fast.schedule")
    echo "bench: $name takes about $one time points in one run and $two in two" >&2
  else
    one=0 two=1
  fi
  if [ $((10 * two)) -ge $((9 * one)) ]; then
    mv "$SIGNOFF_DIR/${name}_one.schedule" "$SIGNOFF_DIR/$name.schedule"
    tuning_deck "$name" "$SIGNOFF_DIR/$name.schedule" "$step" "$SIGNOFF_TEMP"
    tuning_steps "$name" "$step"
    echo "${name}_runs = 1"
    return 0
  fi

  # Run the slow end and the other plateaus side by side, each as its own ngspice process
  (tuning_deck "${name}_slow" "$SIGNOFF_DIR/${name}_slow.schedule" "$slow_step" "$SIGNOFF_TEMP"
    tuning_steps "${name}_slow" "$slow_step") &
  slow_pid=$!
  (tuning_deck "${name}_fast" "$SIGNOFF_DIR/${name}_fast.schedule" "$step" "$SIGNOFF_TEMP"
    tuning_steps "${name}_fast" "$step") &
  other_pid=$!
  wait "$slow_pid" || failed=1
  wait "$other_pid" || failed=1
  if [ "$failed" -ne 0 ]; then
    echo "bench: a run of $name failed" >&2
    exit 1
  fi
  sort -k1,1n -k2,2g "$SIGNOFF_DIR/${name}_slow.table" "$SIGNOFF_DIR/${name}_fast.table" > "$SIGNOFF_DIR/$name.table"
  echo "${name}_runs = 2"
}
