# Ring measurements for the loop model

# Clock-path stimulus, or another TEMPLATE, with the control and band sources replaced by PWL sources
# Fail if a source is missing, so a renamed source in the template cannot leave a stale DC level.
ring_stimulus() {
  local out=$1 vctrl=$2 band0=$3 band1=$4 band2=$5 template=${6:-$root/benches/clockpath_bench.sp}
  sed -e "s/^vvctrl .*/vvctrl vctrl_source 0 pwl($vctrl)/" \
      -e "s/^vband0 .*/vband0 band0_source 0 pwl($band0)/" \
      -e "s/^vband1 .*/vband1 band1_source 0 pwl($band1)/" \
      -e "s/^vband2 .*/vband2 band2_source 0 pwl($band2)/" \
      "$template" > "$out"
  if [ "$(grep -c '^v\(vctrl\|band[012]\) .* pwl(' "$out")" -ne 4 ]; then
    echo "bench: $(basename "$template") lacks vvctrl or a band source" >&2
    exit 1
  fi
}

# Report the CPU time of one run
ring_cpu() {
  awk -v name="$1" '/Total analysis time/ { printf "bench: %s took %s CPU seconds\n", name, $NF }' "$SIGNOFF_DIR/$1.log" >&2
}

# Clock-path deck holding a list of band:vctrl plateaus in one run
# Each plateau is "band vctrl start measure_from end" in the schedule file.
# Clock-path stimulus, or another TEMPLATE, that steps vctrl and the band bits through the plateaus of a schedule
plateau_stimulus() {
  local schedule=$1 out=$2 template=${3:-$root/benches/clockpath_bench.sp} vctrl_pwl band_pwl=()
  vctrl_pwl=$(awk '{ if (NR == 1) printf "0 %s", $2; else if ($2 != last) printf " %.4e %s %.4e %s", $3, last, $3 + 2e-10, $2; last = $2 }' "$schedule")
  for bit in 0 1 2; do
    band_pwl[$bit]=$(awk -v bit=$bit -v v="$vdd" '{
      level = (int($1 / 2 ^ bit) % 2) ? v : 0
      if (NR == 1) printf "0 %s", level; else if (level != last) printf " %.4e %s %.4e %s", $3, last, $3 + 1e-10, level
      last = level }' "$schedule")
  done
  ring_stimulus "$out" "$vctrl_pwl" "${band_pwl[0]}" "${band_pwl[1]}" "${band_pwl[2]}" "$template"
}

# Schedule probe plateaus "band vctrl settle window" back to back, each settle times SCALE and each window at
# least four of the periods in PERIODS, one line a plateau
probe_schedule() {
  local plateaus=$1 scale=$2 periods=$3
  awk -v scale="$scale" 'NR == FNR { period[FNR] = $1; next }
    {
      settle = $3 * scale; window = $4
      if (4 * period[FNR] > window) window = 4 * period[FNR]
      printf "%d %s %.4e %.4e %.4e\n", $1, $2, t, t + settle, t + settle + window
      t += settle + window
    }' "$periods" "$plateaus"
}

# Read the mean ring period of each plateau of a schedule, 0 where it has fewer than three edges
probe_periods() {
  local data=$1 schedule=$2 band vctrl start from to text
  while read -r band vctrl start from to; do
    if text=$("$measure" freq "$data" ring_diff --threshold 0 --from "$from" --to "$to" 2> /dev/null) \
      || text=$("$measure" freq "$data" ring_diff --threshold 0 --from "$start" --to "$to" 2> /dev/null); then
      printf '%s\n' "$text" | awk '$1 == "freq_hz" && $3 > 0 { printf "%.4e\n", 1 / $3; found = 1 } END { if (!found) print 0 }'
    else
      echo 0
    fi
  done < "$schedule"
}

# Probe plateaus until every one rings steadily, in at most four tries
# RUN NAME SCHEDULE simulates a try and READ NAME succeeds only where every plateau rang steadily. Each try doubles
# every plateau's settling and holds each window for at least four periods of the ring that the last try read
# there, so the probe follows the slowest ring of the corner. At sf, 1.71 V and -40 C band 7 starts only after about
# 60 ns, and band 0 at the window's slow end still drifts from an 18 to a 15 ns period 90 ns after the band change.
# The try that succeeds is copied to NAME.schedule, NAME.dat and NAME.table.
probe_until_steady() {
  local name=$1 plateaus=$2 run=$3 read=$4 try scale=1 periods=$SIGNOFF_DIR/$1.periods
  awk '{ print 0 }' "$plateaus" > "$periods"
  for try in 1 2 3 4; do
    probe_schedule "$plateaus" "$scale" "$periods" > "$SIGNOFF_DIR/${name}_$try.schedule"
    "$run" "${name}_$try" "$SIGNOFF_DIR/${name}_$try.schedule"
    if "$read" "${name}_$try"; then
      for part in schedule dat table; do
        cp "$SIGNOFF_DIR/${name}_$try.$part" "$SIGNOFF_DIR/$name.$part"
      done
      echo "bench: $name rang steadily at every plateau on try $try, settling $scale times the first" >&2
      echo "${name}_tries = $try"
      return 0
    fi
    echo "bench: $name try $try left a plateau without a steady ring; settling twice as long" >&2
    probe_periods "$SIGNOFF_DIR/${name}_$try.dat" "$SIGNOFF_DIR/${name}_$try.schedule" > "$periods"
    scale=$((scale * 2))
  done
  echo "bench: $name found no steady ring at every plateau in four tries" >&2
  exit 1
}

# Ring plateaus of a schedule on the clock path, or with PATH divider on the ring with its divider
# The ring sees only the divider's inputs, so the divider's bias, the divider and the dummy loads on p1, n1, p3 and n3
# give it the clock path's load. The pair exchange, the buffers, the order detector and their loads are left out.
ring_plateau_deck() {
  local name=$1 schedule=$2 stop=$3 step=$4 path=${5:-clock} stimulus=$SIGNOFF_DIR/$1_stimulus.sp template prefix=xdut.
  if [ "$path" = divider ]; then
    template=$SIGNOFF_DIR/$1_ring.sp
    prefix=
    ring_alone_elements 0 0 "pwl(0 0 1n 0 1.1n {vdd})" divider > "$template"
  fi
  plateau_stimulus "$schedule" "$stimulus" ${template:+"$template"}
  {
    if [ "$path" = divider ]; then
      echo "* Ring plateaus with the divider at $SIGNOFF_CORNER"
    else
      echo "* Ring plateaus on the clock path at $SIGNOFF_CORNER"
    fi
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    [ "$path" = divider ] || echo ".include \"$root/circuits/lanepll.spice\""
    echo ".options method=trap klu bypass=1"
    echo ".include \"$stimulus\""
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "set numdgt=12"
    echo "save v(${prefix}p0) v(${prefix}n0) v(vctrl)"
    echo "tran $step $stop 0 $step"
    echo "rusage all"
    echo "let ring_diff = v(${prefix}p0) - v(${prefix}n0)"
    echo "wrdata $SIGNOFF_DIR/$name.dat ring_diff v(vctrl)"
    echo ".endc"
    echo ".end"
  } > "$SIGNOFF_DIR/$name.sp"
  run_deck "$SIGNOFF_DIR/$name.sp"
  ring_cpu "$name"
}

# Ring frequency of each plateau from both crossings of p0 - n0, written as "band vctrl hz"
# A plateau without a full period, whose periods spread by over 1%, or whose vctrl missed its level by 2 mV, fails,
# and so does one with fewer than 50 steps a cycle where the time step STEP is given.
ring_plateau_frequencies() {
  local data=$1 schedule=$2 out=$3 step=${4:-}
  "$measure" ring_plateaus "$data" "$schedule" --ring ring_diff --vctrl 'v(vctrl)' --threshold 0 --out "$out" \
    ${step:+--step "$step"} > /dev/null || {
    echo "bench: plateau frequencies of $(basename "$data") failed" >&2
    exit 1
  }
}

# Run one try of the ring probe at 20 ps on the ring with its divider
# At slow it read the three probe points within 0.02% of the clock path in 11.7 instead of 25.3 CPU seconds, and at
# fast within 0.15%.
ring_probe_run() {
  ring_plateau_deck "$1" "$2" "$(awk 'END { printf "%.4e", $5 }' "$2")" 20p divider
}

# Measure one try of the ring probe, failing where a plateau has no steady ring
ring_probe_steady() {
  "$measure" ring_plateaus "$SIGNOFF_DIR/$1.dat" "$SIGNOFF_DIR/$1.schedule" --ring ring_diff --vctrl 'v(vctrl)' \
    --threshold 0 --out "$SIGNOFF_DIR/$1.table" > /dev/null 2> "$SIGNOFF_DIR/$1.measure"
}

# Ring frequency table over every band, the control window and the preset
# The ring runs once with its divider: each band:vctrl point is a plateau measured after it settles, so the start-up
# is paid once. The ring sees only the divider's inputs, so the clock path's buffers and order detector, which doubled
# the cost of each time point, are left out. Against the clock-path tables of the clean-clone CI run of commit
# b2513fc, the 40 points read within 0.04% at slow (52 instead of 110 CPU seconds) and on that run's plateaus at fast,
# and within 0.14% at sf, 1.71 V and -40 C (band 2 at 0.96 V), where bandwidth and phase margin moved by under 0.03%
# (0.12% at slow). The same clock-path deck run again moved the points by up to 0.08%.
# A short run of the ring with its divider sets the time step to 51 steps of the fastest point's cycle. The table then
# ran that point at 51.0 steps a cycle at slow and at sf, 1.71 V and -40 C. At fast the probe read it 0.14% below the
# clock path, and the clean-clone CI run's table read it 0.5% above its probe, so the check of 50 steps a cycle keeps
# about 1.3% in hand there.
measure_ring_table() {
  local params=$1 low=0.45 high preset schedule=$SIGNOFF_DIR/ring_table.schedule fastest step stop
  high=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v - 0.75 }')
  preset=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v * 5 / 12 }')
  echo "bench: ring table over $low to $high V and the preset $preset V" >&2

  # Probe the slowest band at both window ends, then the fastest point
  # The ring starts near 30 ns at typical and 45 ns at ss, 1.71 V and -40 C, where band 0 runs near 85 MHz at the
  # slow end and still drifts by 1% at 70 ns, so the first plateau settles for 90 ns and holds 30 ns. Slower
  # corners lengthen the plateaus try by try.
  printf '0 %s 9e-8 3e-8\n0 %s 1e-8 7e-9\n7 %s 1e-8 6e-9\n' "$high" "$low" "$low" > "$SIGNOFF_DIR/ring_probe.plateaus"
  probe_until_steady ring_probe "$SIGNOFF_DIR/ring_probe.plateaus" ring_probe_run ring_probe_steady
  local slow_high slow_low
  read -r slow_high slow_low fastest < <(awk '{ f[NR] = $3 } END { print f[1], f[2], f[3] }' "$SIGNOFF_DIR/ring_probe.table")
  step=$(awk -v f="$fastest" 'BEGIN { printf "%.3e", 1 / (51 * f) }')
  echo "bench: band 0 at $slow_high Hz and $slow_low Hz at the window ends, fastest point $fastest Hz, time step $step s" >&2

  # Schedule every band at each level, levels from slow to fast, bands down and up in turn
  # A rise in vctrl slews the tail bias for over 10 ns, so the schedule has none. Band changes and falls in vctrl
  # settle within 6.5 periods of the fastest point (8 ns at slow), and never in less than three periods of band 0 at
  # that level, since a band change at the slow end took 40 ns to settle at ss, 1.71 V and -40 C. Band 0 at each
  # level is read from the line between the two probes of band 0, since the bands now span over four to one.
  # Each window holds two periods of its own band, whose frequency is taken as band 0's times 1 + 0.5 (r - 1) b / 7
  # for band b, where r is the probes' ratio of band 7 to band 0 at the slow end. In the tables of every corner and
  # crossing of the clean-clone CI run each band rose by at least 0.64 (r - 1) b / 7 (sf at -40 C). Against windows
  # of two band 0 periods the run at slow took 7% fewer time points and read every point within 0.08%.
  awk -v low="$low" -v high="$high" -v preset="$preset" -v unit="$(awk -v f="$fastest" 'BEGIN { print 1 / f }')" \
      -v slow_high="$slow_high" -v slow_low="$slow_low" \
      -v ratio="$(awk -v f="$fastest" -v s="$slow_low" 'BEGIN { print f / s }')" 'BEGIN {
    for (k = 0; k < 4; k++) level[k + 1] = sprintf("%.4f", high - (high - low) * k / 3)
    n = 4
    for (k = 1; k <= n && level[k] + 0 > preset + 0; k++) {}
    for (j = n; j >= k; j--) level[j + 1] = level[j]
    level[k] = preset; n++
    t = 0
    for (k = 1; k <= n; k++) {
      slowest = slow_high + (slow_low - slow_high) * (high - level[k]) / (high - low)
      for (i = 0; i < 8; i++) {
        band = (k % 2) ? 7 - i : i
        window = 2 / (slowest * (1 + 0.5 * (ratio - 1) * band / 7))
        if (window < 3.5 * unit) window = 3.5 * unit
        settle = (t == 0) ? 90e-9 : 6.5 * unit
        if (t > 0 && settle < 3 / slowest) settle = 3 / slowest
        printf "%d %s %.4e %.4e %.4e\n", band, level[k], t, t + settle, t + settle + window
        t += settle + window
      }
    }
  }' > "$schedule"
  stop=$(awk 'END { printf "%.4e", $5 }' "$schedule")

  # Run and measure every plateau
  ring_plateau_deck ring_table "$schedule" "$stop" "$step" divider
  ring_plateau_frequencies "$SIGNOFF_DIR/ring_table.dat" "$schedule" "$SIGNOFF_DIR/ring_table.table" "$step"
  {
    echo "# ring table: run ring_table of the ring with its divider at $SIGNOFF_CORNER, netlist $(basename "$SIGNOFF_NETLIST"), ring frequency at p0"
    sort -k1,1n -k2,2gr "$SIGNOFF_DIR/ring_table.table" | awk '{ print "ring", $1, $2, $3 }'
  } >> "$params"
}

# Ring alone with the clock path's AC-coupled dummy load on every phase, and divbias for the loads' bias
# With DIVIDER set, the divider itself loads p0, n0, p2 and n2 as in the clock path, each through a 0 V source
# (vsense_p0 and so on) that reads its input current. Its outputs carry no buffers, since the ring sees only its
# inputs.
ring_alone_elements() {
  local band=$1 vctrl=$2 enable=$3 divider=${4:-}
  echo "vsupply vdd 0 {vdd}"
  echo "vvctrl vctrl_source 0 dc $vctrl"
  echo "rvctrl vctrl_source vctrl 100"
  echo "XCvctrl vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31"
  for bit in 0 1 2; do
    echo "vband$bit band${bit}_source 0 dc $(level $(( band & (1 << bit) )))"
    echo "rband$bit band${bit}_source band$bit 1k"
  done
  echo "venable enable_source 0 $enable"
  echo "renable_ring enable_source ring_en 1k"
  echo "renable_div enable_source div_en 1k"
  echo "vdbias2 dbias2_source 0 {vdd}"
  echo "rdbias2 dbias2_source dbias2 1k"
  echo "Xring vdd 0 vctrl band0 band1 band2 ring_en p0 n0 p1 n1 p2 n2 p3 n3 ring"
  echo "Xbias vdd 0 div_en 0 0 dbias2 nbias vbias divbias"
  echo ".subckt phaseload phase vss vbias"
  echo "XC phase gate sky130_fd_pr__cap_mim_m3_1 w=8 l=8"
  echo "XM vss gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15"
  echo "XR gate vbias vss sky130_fd_pr__res_high_po w=0.35 l=20"
  echo ".ends phaseload"
  for phase in p0 n0 p1 n1 p2 n2 p3 n3; do
    if [ -n "$divider" ] && [[ "$phase" =~ ^[pn][02]$ ]]; then
      echo "vsense_$phase $phase ${phase}_divider dc 0"
    else
      echo "Xload_$phase $phase 0 vbias phaseload"
    fi
  done
  if [ -n "$divider" ]; then
    echo "Xqdiv vdd 0 p0_divider n0_divider p2_divider n2_divider nbias vbias dip din dqp dqn qdiv"
  fi
}

# Period of the ring alone at one band and control voltage, over the last 10 ns of a run to STOP
# The period still drifts by a few tenths of a percent until about 80 ns. Where the last 10 ns hold fewer than three
# edges, the period is read over the last four periods instead, and where the run's second half holds fewer than
# five edges, the run is repeated at twice the length, at most three runs. At sf, 1.71 V and -40 C band 1 at the
# preset runs at 292 MHz, which puts three edges in 10 ns only by chance.
ring_alone_period() {
  local band=$1 vctrl=$2 stop=$3 try text edges from
  for try in 1 2 3; do
    {
      echo "* Ring period at $SIGNOFF_CORNER"
      echo ".include \"$SIGNOFF_HEADER\""
      echo ".include \"$SIGNOFF_NETLIST\""
      echo ".options method=trap klu"
      ring_alone_elements "$band" "$vctrl" "pwl(0 0 1n 0 1.1n {vdd})"
      echo ".control"
      echo "set num_threads=1"
      echo "set wr_singlescale"
      echo "set wr_vecnames"
      echo "set numdgt=12"
      echo "save v(p0) v(n0)"
      echo "tran 20p $stop 0 20p"
      echo "rusage all"
      echo "let ring_diff = v(p0) - v(n0)"
      echo "wrdata $SIGNOFF_DIR/ring_period.dat ring_diff"
      echo ".endc"
      echo ".end"
    } > "$SIGNOFF_DIR/ring_period.sp"
    run_deck "$SIGNOFF_DIR/ring_period.sp" >&2
    ring_cpu ring_period

    # Read the last 10 ns, or else the last four periods
    if text=$("$measure" freq "$SIGNOFF_DIR/ring_period.dat" ring_diff --threshold 0 \
        --from "$(awk -v t="$stop" 'BEGIN { print t - 10e-9 }')" --to "$stop" 2> /dev/null); then
      break
    fi
    edges=$("$measure" edges "$SIGNOFF_DIR/ring_period.dat" ring_diff --threshold 0 \
      --from "$(awk -v t="$stop" 'BEGIN { print t / 2 }')" --to "$stop" 2> /dev/null || true)
    if [ "$(printf '%s\n' "$edges" | grep -c .)" -ge 5 ]; then
      from=$(printf '%s\n' "$edges" | tail -n 5 | head -n 1 | awk '{ printf "%.6e", $1 - 1e-12 }')
      echo "bench: fewer than three ring edges in the last 10 ns at $SIGNOFF_CORNER, so the period is read from $from s" >&2
      text=$("$measure" freq "$SIGNOFF_DIR/ring_period.dat" ring_diff --threshold 0 --from "$from" --to "$stop") || exit 1
      break
    fi
    text=
    stop=$(awk -v t="$stop" 'BEGIN { printf "%.4e", 2 * t }')
    echo "bench: the ring alone gave fewer than five edges in its second half, so it runs again to $stop s" >&2
  done
  if [ -z "$text" ]; then
    echo "bench: the ring alone at band $band and $vctrl V gave no period in three runs" >&2
    exit 1
  fi
  figure freq_hz "$text" | awk '{ printf "%.6e", 1 / $1 }'
}

# Ring noise inputs for the phase-noise estimate
# The impulse sensitivity function (ISF) of p0 comes from small charge kicks in one transient of the ring alone,
# each read as the step in the crossing times of p0 - n0 against the crossing train around it.
# The noise current into p0 comes from .noise with p0, n0, p3 and n3 held at levels of the running cycle.
measure_ring_noise() {
  local params=$1 band=$2 vctrl=$3 kicks=24 spacing=4 charge=4e-15 period step first stop
  echo "bench: ring noise at band $band, vctrl $vctrl V" >&2

  # Find the period
  period=$(ring_alone_period "$band" "$vctrl" 90e-9) || exit 1

  # Kick p0 every few periods at the kicks' own fractions of the period, taken seven apart, so a small error in the
  # first run's period spreads over the cycle instead of piling the kicks onto a few phases
  # Each kick is a 4 fC trapezoid, 5 ps edges and 20 ps flat, small against the node's charge swing.
  # The kicks start at 130 ns, because the crossing train still bends by a picosecond until about 80 ns at typical,
  # and later at slow, where the ring starts near 27 ns.
  first=130e-9
  step=$(awk -v p="$period" 'BEGIN { printf "%.4e", p / 200 }')
  stop=$(awk -v a="$first" -v p="$period" -v n="$kicks" -v s="$spacing" 'BEGIN { printf "%.4e", a + (n + 1) * s * p }')
  awk -v a="$first" -v p="$period" -v n="$kicks" -v s="$spacing" -v q="$charge" 'BEGIN {
    for (i = 0; i < n; i++) printf "%.6e %.4e\n", a + (i * s + (i * 7 % n) / n) * p, q }' > "$SIGNOFF_DIR/ring_kicks.list"
  {
    echo "* Ring impulse sensitivity at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".options method=trap klu"
    ring_alone_elements "$band" "$vctrl" "pwl(0 0 1n 0 1.1n {vdd})"
    printf 'ikick 0 p0 pwl(0 0'
    awk '{ i = $2 / 25e-12; printf " %.6e 0 %.6e %.6e %.6e %.6e %.6e 0", $1, $1 + 5e-12, i, $1 + 25e-12, i, $1 + 30e-12 }' "$SIGNOFF_DIR/ring_kicks.list"
    echo ")"
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "set numdgt=12"
    echo "save v(p0) v(n0) v(p3) v(n3)"
    echo "tran $step $stop 0 $step"
    echo "rusage all"
    echo "let ring_diff = v(p0) - v(n0)"
    echo "wrdata $SIGNOFF_DIR/ring_kicks.dat ring_diff v(p0) v(n0) v(p3) v(n3)"
    echo ".endc"
    echo ".end"
  } > "$SIGNOFF_DIR/ring_kicks.sp"
  run_deck "$SIGNOFF_DIR/ring_kicks.sp"
  ring_cpu ring_kicks
  ring_isf "$SIGNOFF_DIR/ring_kicks.dat" "$SIGNOFF_DIR/ring_kicks.list" "$period" "$SIGNOFF_DIR/ring_isf"

  # Hold the cycle's levels and read the noise current into p0
  ring_held_noise "$band" "$vctrl" "$SIGNOFF_DIR/ring_isf.levels" "$(awk -v p="$period" 'BEGIN { print 1 / p }')"

  # Weight the held points by the ISF
  # qmax is the mean small-signal capacitance of p0 at the held points times the peak-to-peak swing of p0.
  # The white part is averaged with the squared ISF as weight. The flicker part is the plain mean, and the ISF's
  # dc value is that of the ISF times the flicker amplitude's modulation over the cycle (normalised to its mean),
  # since a flicker source that is on only while p0 is low sees far more than the plain ISF's dc value.
  local text kicks_used points dc_alone dc white flicker
  text=$("$measure" ring_noise "$SIGNOFF_DIR/ring_isf.summary" "$SIGNOFF_DIR/ring_held.table" --period "$period" \
    --nodes 8 --out "$SIGNOFF_DIR/ring_noise.inputs") || {
    echo "bench: ring noise records failed" >&2
    exit 1
  }
  kicks_used=$(figure kicks "$text") || exit 1
  points=$(figure points "$text") || exit 1
  dc_alone=$(figure isf_dc_alone "$text") || exit 1
  dc=$(figure isf_dc "$text") || exit 1
  white=$(figure white_1mhz_dbc "$text") || exit 1
  flicker=$(figure flicker_1mhz_dbc "$text") || exit 1
  printf 'bench: ISF dc %.5f alone, %.5f with the flicker modulation\n' "$dc_alone" "$dc" >&2
  {
    echo "# ring noise: runs ring_kicks (ISF, $kicks_used kicks) and ring_noise (.noise at $points held points) at $SIGNOFF_CORNER, ring alone with dummy loads, netlist $(basename "$SIGNOFF_NETLIST")"
    cat "$SIGNOFF_DIR/ring_noise.inputs"
  } > "$SIGNOFF_DIR/ring_noise.records"
  cat "$SIGNOFF_DIR/ring_noise.records" >> "$params"

  # Report the phase noise that the inputs imply at 1 MHz
  printf 'bench: ring phase noise at 1 MHz, estimate: %.1f dBc/Hz from white noise, %.1f dBc/Hz from flicker\n' \
    "$white" "$flicker" >&2
}

# ISF of p0 from the kick run, as phase shift per charge (rad/C) against the phase of each kick
# Writes PREFIX.samples (phase, rad/C), PREFIX.summary (rms, dc, swing, kicks) and PREFIX.levels, twelve points of the
# last cycle before the first kick (phase, rad/C there, p0, n0, p3, n3).
ring_isf() {
  local data=$1 kicks=$2 period=$3 prefix=$4
  "$measure" ring_isf "$data" "$kicks" --ring ring_diff --held 'v(p0),v(n0),v(p3),v(n3)' --threshold 0 \
    --period "$period" --prefix "$prefix" > /dev/null || {
    echo "bench: ISF of $(basename "$data") failed" >&2
    exit 1
  }
}

# Noise current into p0 at held levels, and the node capacitance at the ring frequency
# p0, n0, p3 and n3 are held by sources, so stage 0 sits at the cycle's bias and its noise current flows into the
# source on p0, read through a noiseless current-controlled source. The default solver is used, since KLU breaks .noise.
ring_held_noise() {
  local band=$1 vctrl=$2 levels=$3 frequency=$4 deck=$SIGNOFF_DIR/ring_noise.sp
  {
    echo "* Ring noise current at held levels at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".options method=trap"
    ring_alone_elements "$band" "$vctrl" "dc {vdd}"
    echo "vhold_p0 p0 0 dc 0 ac 1"
    echo "vhold_n0 n0 0 dc 0"
    echo "vhold_p3 p3 0 dc 0"
    echo "vhold_n3 n3 0 dc 0"
    echo "hsense sense 0 vhold_p0 1"
    echo ".control"
    echo "set num_threads=1"
    local index=0 phase sensitivity p0 n0 p3 n3
    while read -r phase sensitivity p0 n0 p3 n3; do
      echo "alter vhold_p0 dc = $p0"
      echo "alter vhold_n0 dc = $n0"
      echo "alter vhold_p3 dc = $p3"
      echo "alter vhold_n3 dc = $n3"
      for noise_frequency in 1e5 1e7; do
        echo "noise v(sense) vhold_p0 lin 1 $noise_frequency $noise_frequency 1"
        echo "setplot noise1"
        echo "echo held_noise $index \$&frequency"
        echo "print all"
        echo "destroy all"
      done
      echo "ac lin 1 $frequency $frequency"
      echo "let cap = abs(imag(i(vhold_p0))) / (2 * pi * $frequency)"
      echo "echo held_cap $index \$&cap"
      echo "destroy all"
      index=$((index + 1))
    done < "$levels"
    echo ".endc"
    echo ".end"
  } > "$deck"
  run_deck "$deck"

  # Join the levels with the noise, as phase, rad/C, in2 at 100 kHz and 10 MHz (A^2/Hz), capacitance, and the
  # part of each in2 from devices that every stage shares (replica, amplifier, divbias, sources)
  # Stage 0 and the dummy load on p0 are the node's own sources. Stages 1 and 2 drive no current into p0,
  # and stage 3's noise flows into the sources that hold p3 and n3.
  "$measure" ring_held "$levels" "${deck%.sp}.log" --out "$SIGNOFF_DIR/ring_held.table" > /dev/null || {
    echo "bench: held noise of $(basename "${deck%.sp}.log") failed" >&2
    exit 1
  }
}

# Clock-path stimulus with a sine on vdd and the control voltage left to the pump and filter
# Logic-high controls are taken from the rippling vdd through their source resistance, as a gate on the same supply
# would drive them.
ripple_stimulus() {
  local out=$1 band=$2 amplitude=$3 frequency=$4 reference bit
  sed -e "/^vvctrl \|^rvctrl \|^XCvctrl /d" \
      -e "s/^vsupply .*/vsupply vdd 0 dc {vdd} sin({vdd} $amplitude $frequency)/" \
      -e "s/^venable .*/venable enable_source vdd pwl(0 {-vdd} 1n {-vdd} 1.1n 0)/" \
      -e "s/^vdbias2 .*/vdbias2 dbias2_source vdd dc 0/" \
      "$root/benches/clockpath_bench.sp" > "$out"
  for bit in 0 1 2; do
    reference=0
    if [ $(( band & (1 << bit) )) -ne 0 ]; then reference=vdd; fi
    sed -i "s/^vband$bit .*/vband$bit band${bit}_source $reference dc 0/" "$out"
  done
  if [ "$(grep -c '^vvctrl \|^rvctrl \|^XCvctrl ' "$out")" -ne 0 ] \
     || [ "$(grep -c "^vsupply vdd 0 dc {vdd} sin\|^venable enable_source vdd \|^vdbias2 dbias2_source vdd \|^vband[012] band[012]_source \(0\|vdd\) dc 0$" "$out")" -ne 6 ]; then
    echo "bench: clockpath_bench.sp does not have the sources that the ripple runs replace" >&2
    exit 1
  fi
}

# Idle pump at trim 4, up and dn low and enabled, and the loop filter on vctrl, started at VCTRL
idle_pump_elements() {
  local start=$1 pin
  for pin in up dn preset tap_low tap_high trim0 trim1; do
    echo "r$pin $pin 0 1k"
  done
  for pin in upb dnb trim2 cp_en; do
    echo "r$pin $pin vdd 1k"
  done
  echo "Xpump vdd 0 up upb dn dnb trim0 trim1 trim2 preset tap_low tap_high cp_en vctrl chargepump"
  echo "Xfilter vdd 0 vctrl loopfilter"
  echo ".ic v(vctrl)=$start v(xfilter.zero)=$start"
}

# Ring with its divider, as ring_plateau_deck runs it with PATH divider, with a sine on vdd and no source on vctrl
# Logic-high controls are taken from the rippling vdd through their source resistance, as ripple_stimulus does on the
# clock path. Fail if a source is missing, so a renamed source cannot leave a quiet control.
ring_divider_ripple_elements() {
  local band=$1 amplitude=$2 frequency=$3 text bit high=0
  text=$(ring_alone_elements 0 0 "pwl(0 0 1n 0 1.1n {vdd})" divider)

  # Reference the supply and each logic-high control to the rippling vdd
  for bit in 0 1 2; do
    if [ $(( band & (1 << bit) )) -ne 0 ]; then
      text=$(sed "s/^vband$bit band${bit}_source 0 dc 0$/vband$bit band${bit}_source vdd dc 0/" <<< "$text")
      high=$((high + 1))
    fi
  done
  text=$(sed -e '/^vvctrl \|^rvctrl \|^XCvctrl /d' \
    -e "s/^vsupply vdd 0 {vdd}$/vsupply vdd 0 dc {vdd} sin({vdd} $amplitude $frequency)/" \
    -e 's/^venable enable_source 0 pwl(0 0 1n 0 1.1n {vdd})$/venable enable_source vdd pwl(0 {-vdd} 1n {-vdd} 1.1n 0)/' \
    -e 's/^vdbias2 dbias2_source 0 {vdd}$/vdbias2 dbias2_source vdd dc 0/' <<< "$text")
  if [ "$(grep -c '^vvctrl \|^rvctrl \|^XCvctrl ' <<< "$text")" -ne 0 ] \
     || [ "$(grep -c '^vsupply vdd 0 dc {vdd} sin(' <<< "$text")" -ne 1 ] \
     || [ "$(grep -c '^v[a-z0-9]* [a-z0-9_]* vdd ' <<< "$text")" -ne $((high + 2)) ]; then
    echo "bench: ring_alone_elements does not have the sources that the ripple run replaces" >&2
    exit 1
  fi
  printf '%s\n' "$text"
}

# Supply pushing of the ring at 10 MHz, with the idle pump and the loop filter on vctrl, where the ring runs at
# RING_HZ
# The ring runs with its divider, since it sees only the divider's inputs. The pair exchange, the buffers and the
# order detector of the clock path are left out, as in ring_plateau_deck with PATH divider. Against the clock-path
# deck at the same lock point (schematic), this read 49.43 instead of 49.44 MHz/V and a supply jitter of 44.911 instead of
# 44.914 ps at slow (50.5 instead of 141.6 CPU seconds, both decks run side by side), and 53.94 instead of 53.76 MHz/V
# and 49.03 instead of 48.86 ps at typical (74.8 instead of 165.6 CPU seconds), 0.17 ps nearer the 80 ps limit.
# Device bypass stays off, because vctrl is a high-impedance node.
measure_ring_pushing() {
  local params=$1 band=$2 vctrl=$3 ring_hz=$4 ripple=0.02 frequency=10e6 elements
  local step start=80e-9 stop=285e-9 amplitude centre samples periods
  echo "bench: ring pushing at band $band, vctrl $vctrl V" >&2

  # Take 52 steps a cycle of the ring at the lock point
  # The fit fails where the ring runs faster than 50 steps a cycle, so a lock point far off RING_HZ stops the bench.
  # On the clock-path deck, against 52 steps of the ring alone, which runs 7 to 10% faster there, and an end at
  # 290 ns, this read 0.6% less pushing at slow and 0.2% more at typical, took 7 to 8% fewer time points and 5% less
  # CPU (slow, both decks run side by side), and needed no run of the ring alone. The ring with its divider runs
  # within 0.02% of the clock path's frequency there (slow and typical).
  step=$(awk -v f="$ring_hz" 'BEGIN { printf "%.4e", 1 / (52 * f) }')

  elements=$(ring_divider_ripple_elements "$band" "$ripple" "$frequency") || exit 1

  # Attach the idle pump, at trim 4 with up and dn low, and the filter
  {
    echo "* Ring supply pushing at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".options method=trap klu"
    printf '%s\n' "$elements"
    idle_pump_elements "$vctrl"
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "set numdgt=12"
    echo "save v(p0) v(n0) v(vctrl) v(vdd)"
    echo "tran $step $stop 0 $step"
    echo "rusage all"
    echo "let ring_diff = v(p0) - v(n0)"
    echo "wrdata $SIGNOFF_DIR/ring_pushing.dat ring_diff v(vctrl) v(vdd)"
    echo ".endc"
    echo ".end"
  } > "$SIGNOFF_DIR/ring_pushing.sp"
  run_deck "$SIGNOFF_DIR/ring_pushing.sp"
  ring_cpu ring_pushing

  # Fit the period-by-period frequency from 80 ns to a constant, a drift and the ripple tone
  # Before 80 ns vctrl still recovers from the ring's start, which a fit from 60 ns to 270 ns reads as 30, 20 and 11%
  # less pushing at slow, typical and fast (the clean-clone CI run's clock-path decks). The fit needs two periods of
  # the tone, which the run holds from 80 to 285 ns. Ending at 290 ns read at most 0.2% more pushing on the same decks.
  local fit
  fit=$("$measure" ring_pushing "$SIGNOFF_DIR/ring_pushing.dat" ring_diff --threshold 0 --from "$start" \
    --middle "$(awk -v a="$start" -v b="$stop" 'BEGIN { print (a + b) / 2 }')" --tone "$frequency" --step "$step") || {
    echo "bench: ring pushing fit failed" >&2
    exit 1
  }
  amplitude=$(figure tone_hz "$fit") || exit 1
  centre=$(figure centre_hz "$fit") || exit 1
  samples=$(figure periods "$fit") || exit 1
  periods=$(figure tone_cycles "$fit") || exit 1
  printf 'bench: ring pushing fit over %d periods, %.4g ripple periods: %.6e Hz at %.6e Hz\n' \
    "$samples" "$periods" "$amplitude" "$centre" >&2
  {
    echo "# ring pushing: run ring_pushing of the ring with its divider at $SIGNOFF_CORNER with the idle pump and the loop filter, $ripple V at $frequency Hz on vdd, netlist $(basename "$SIGNOFF_NETLIST")"
    awk -v a="$amplitude" -v r="$ripple" -v c="$centre" 'BEGIN { printf "pushing %.5e %.6e\n", a / r, c }'
  } >> "$params"
  awk -v a="$amplitude" -v r="$ripple" 'BEGIN { printf "ring_pushing_mhz_per_v = %.2f\n", a / r / 1e6 }'
}

# Swing and source of every plateau of a schedule in a ring run with the divider on its phases (ring_drive's run)
# Writes "band vctrl ring_hz swing_v fundamental_v third_ratio third_phase_deg common_v" rows to NAME.swing and the
# source that gives each plateau's p0 - n0 behind RESISTANCE with CAPACITANCE on the node, as "source_first_v
# source_third_v source_third_phase_deg" rows, to NAME.source.
ring_divider_plateaus() {
  local name=$1 data=$2 schedule=$3 resistance=$4 capacitance=$5 band vctrl start from to text
  "$measure" swing_plateaus "$data" "$schedule" --ring ring_diff --quad quad_diff --common ring_mean \
    --vctrl 'v(vctrl)' --out "$SIGNOFF_DIR/$name.swing" > /dev/null || {
    echo "bench: no measurable ring in a plateau of $name" >&2
    exit 1
  }
  : > "$SIGNOFF_DIR/$name.source"
  while read -r band vctrl start from to; do
    text=$("$measure" drive "$data" ring_diff --current load_current --resistance "$resistance" \
      --capacitance "$capacitance" --from "$from" --to "$to") || {
      echo "bench: no source for band $band at $vctrl V in $name" >&2
      exit 1
    }
    echo "$(figure source_first_v "$text") $(figure source_third_v "$text") $(figure source_third_phase_deg "$text")" \
      >> "$SIGNOFF_DIR/$name.source"
  done < "$schedule"
}

# Start, read time and end of climb plateau K of ring_drive's run
climb_times() {
  awk -v k="$1" 'BEGIN { end = 36.5e-9 + 11.5e-9 * k; printf "%.4e %.4e %.4e", (k ? end - 11.5e-9 : 0), end - 6.5e-9, end }'
}

# Control lines that hold BAND on SIDE of the PRESET from the end of climb plateau K
# A rise in vctrl slews the tail bias, so the first level above the preset settles for 20 ns, while a band change
# with a fall of 0.1 V settles within 8 ns and a fall alone within 5 ns. The top band at slow meets 800 MHz 88 mV below
# the preset, so a single level at 0.1 V would leave little room.
ring_hold() {
  local band=$1 side=$2 k=$3 preset=$4 first second settle bit value start from end plateau_start plateau_from plateau_end
  read -r first second settle <<< "$(awk -v v="$preset" -v s="$side" 'BEGIN {
    if (s > 0) printf "%.4f %.4f 2e-8", v + 0.2, v + 0.1; else printf "%.4f %.4f 8e-9", v - 0.1, v - 0.2 }')"
  read -r start from end <<< "$(climb_times "$k")"
  for bit in 0 1 2; do
    echo "alter vband$bit dc = $(level $(( band & (1 << bit) )))"
  done
  plateau_start=$end
  for value in "$first" "$second"; do
    read -r plateau_from plateau_end <<< "$(awk -v t="$plateau_start" -v s="$settle" 'BEGIN { printf "%.4e %.4e", t + s, t + s + 6.5e-9 }')"
    echo "alter vvctrl dc = $value"
    echo "stop when time > $plateau_end"
    echo "echo ring_plan lock $band $value $plateau_start $plateau_from $plateau_end"
    echo "resume"
    echo "delete all"
    plateau_start=$plateau_end
    settle=5e-9
  done
  echo "echo ring_plan band $band $side"
  echo "let picked = $band"
}

# Control script that climbs the bands at the preset and then holds the picked band on the target's side
# Each climb plateau is read over one ring period as the run pauses at its end, and the run stops climbing at the
# first band that reaches TARGET, as the controller's search does (climb_bands in the model). The picked band then
# holds two levels of vctrl, 0.1 and 0.2 V from the preset on the side of the target, in the same run, so the ring
# and the divider start once. Every plateau is echoed as "ring_plan pick|lock band vctrl start from to" and the pick
# as "ring_plan band BAND SIDE".
ring_climb_script() {
  local target=$1 preset=$2 k start from end

  # Start on band 0 and pause at the end of each plateau
  # The ring and the divider start by about 20 ns at slow, and a band change at the preset settles within 5 ns. A
  # stop when time equals a value can be stepped over by rounding, so each stop waits for a time past its value and
  # is deleted at the pause, which leaves the run's saved vectors as they are.
  read -r start from end <<< "$(climb_times 0)"
  echo "stop when time > $end"
  echo "tran 40p $(awk 'BEGIN { printf "%.4e", 36.5e-9 + 11.5e-9 * 7 + 38e-9 }') 0 40p"
  echo "let picked = -1"
  echo "let below = 0"
  for k in 0 1 2 3 4 5 6 7; do
    read -r start from end <<< "$(climb_times "$k")"
    echo "if picked < 0"
    echo "delete all"
    echo "meas tran climb_first_$k when v(p0)=v(n0) rise=1 from=$from"
    echo "meas tran climb_second_$k when v(p0)=v(n0) rise=2 from=$from"
    echo "let climb_hz = 1 / (climb_second_$k - climb_first_$k)"
    echo "echo ring_plan pick $k $preset $start $from $end"
    echo "if climb_hz >= $target"
    if [ "$k" -gt 0 ]; then
      echo "if $target - below < climb_hz - $target"
      ring_hold $((k - 1)) -1 "$k" "$preset"
      echo "else"
      ring_hold "$k" 1 "$k" "$preset"
      echo "end"
    else
      ring_hold 0 1 0 "$preset"
    fi
    echo "else"
    if [ "$k" -lt 7 ]; then
      for bit in 0 1 2; do
        echo "alter vband$bit dc = $(level $(( (k + 1) & (1 << bit) )))"
      done
      read -r start from end <<< "$(climb_times $((k + 1)))"
      echo "stop when time > $end"
      echo "let below = climb_hz"
      echo "resume"
    else
      ring_hold 7 -1 7 "$preset"
    fi
    echo "end"
    echo "end"
  done
}

# Drive that the ring gives the divider at the ring frequency TARGET
# The drive is the ring's at the band that the controller's search picks at the preset for that frequency, read from
# the ring's own frequency there, at the vctrl where that band meets the frequency. That is where the loop holds the
# channel, so the divider is judged at the drive it gets in lock. The lock point is interpolated, in log frequency,
# between the preset and plateaus of the picked band 0.1 and 0.2 V from it, and the drive linearly between the two
# plateaus that bracket it. The ring runs with the divider on its phases, since the dummy loads alone let it run
# about 6% faster (band 7 at the preset at slow). Sets ring_band, ring_vctrl, ring_swing (p0 - n0 or p2 - n2,
# whichever is less), drive_common, drive_first, drive_third and drive_third_phase (deg) for a source behind
# RESISTANCE with CAPACITANCE on the node. BLOCKS are netlists missing from the sign-off's.
ring_drive() {
  local target=$1 resistance=$2 capacitance=$3 preset deck=$SIGNOFF_DIR/ring_drive.sp file plan picks lock band side
  shift 3
  preset=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v * 5 / 12 }')
  echo "bench: ring drive at $target Hz, preset $preset V" >&2

  # Climb the bands and hold the picked one in one run
  # A 40 ps step moved the lock point by 2.4 and 3.3 mV and the divider's I/Q error by 0.0012 and 0.0010 deg against
  # a 20 ps step, and device bypass then moved them by at most 0.2 mV and 0.0006 deg (sample 1 at slow and fast,
  # 800 MHz, with the band picked and its lock points read in two runs of their own). vctrl sits behind 100 Ohm here.
  # Against those two runs at 20 ps, this run reads the lock point 3 mV lower at 600 MHz and 9 mV lower at 800 MHz
  # at slow, because it reads the bands later, after the ring has drifted, and moves the I/Q error by at most
  # 0.018 deg (ten samples at slow, 600 and 800 MHz, and two at fast, 800 MHz).
  {
    echo "* Ring with the divider on its phases at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    for file in "$@"; do
      echo ".include \"$file\""
    done
    echo ".options method=trap klu bypass=1"
    ring_alone_elements 0 "$preset" "pwl(0 0 1n 0 1.1n {vdd})" divider
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "set numdgt=12"
    echo "save v(p0) v(n0) v(p2) v(n2) v(vctrl) i(vsense_p0) i(vsense_n0)"
    ring_climb_script "$target" "$preset"
    echo "rusage all"
    echo "let ring_diff = v(p0) - v(n0)"
    echo "let quad_diff = v(p2) - v(n2)"
    echo "let ring_mean = (v(p0) + v(n0)) / 2"
    echo "let load_current = i(vsense_p0) - i(vsense_n0)"
    echo "wrdata $SIGNOFF_DIR/ring_drive.dat ring_diff quad_diff ring_mean load_current v(vctrl)"
    echo ".endc"
    echo ".end"
  } > "$deck"
  run_deck "$deck"
  ring_cpu ring_drive

  # Measure the plateaus that the run held
  plan=${deck%.sp}.log
  awk '$1 == "ring_plan" && $2 == "pick" { print $3, $4, $5, $6, $7 }' "$plan" > "$SIGNOFF_DIR/ring_pick.schedule"
  awk '$1 == "ring_plan" && $2 == "lock" { print $3, $4, $5, $6, $7 }' "$plan" > "$SIGNOFF_DIR/ring_lock.schedule"
  read -r band side <<< "$(awk '$1 == "ring_plan" && $2 == "band" { print $3, $4 }' "$plan")"
  if [ -z "$band" ] || [ "$(grep -c . "$SIGNOFF_DIR/ring_lock.schedule")" -ne 2 ]; then
    echo "bench: the ring run picked no band, see $plan" >&2
    exit 1
  fi
  if ! awk -v end="$(awk 'END { print $5 }' "$SIGNOFF_DIR/ring_lock.schedule")" \
      'END { exit !($1 >= end && $1 < end + 1e-9) }' "$SIGNOFF_DIR/ring_drive.dat"; then
    echo "bench: the ring run did not pause at the end of its last plateau, see $plan" >&2
    exit 1
  fi
  ring_divider_plateaus ring_pick "$SIGNOFF_DIR/ring_drive.dat" "$SIGNOFF_DIR/ring_pick.schedule" "$resistance" "$capacitance"
  ring_divider_plateaus ring_lock "$SIGNOFF_DIR/ring_drive.dat" "$SIGNOFF_DIR/ring_lock.schedule" "$resistance" "$capacitance"

  # Check the run's pick against the search over the measured frequencies
  sort -k1,1n "$SIGNOFF_DIR/ring_pick.swing" | awk '{ print $1, $2, $3 }' > "$SIGNOFF_DIR/ring_pick.bands"
  picks=$("$measure" searchband "$SIGNOFF_DIR/ring_pick.bands" --target "$target") || {
    echo "bench: the band search failed at the preset" >&2
    exit 1
  }
  if [ "$(figure band "$picks")" != "$band" ] \
     || [ "$(awk -v f="$target" -v b="$band" '$1 == b { print (f > $3) ? -1 : 1 }' "$SIGNOFF_DIR/ring_pick.swing")" != "$side" ]; then
    echo "bench: the ring run held band $band on side $side, but its plateaus give band $(figure band "$picks"):" >&2
    cat "$SIGNOFF_DIR/ring_pick.swing" >&2
    exit 1
  fi
  # Interpolate the lock point between the plateaus that bracket the target
  lock=$({
    paste -d ' ' "$SIGNOFF_DIR/ring_pick.swing" "$SIGNOFF_DIR/ring_pick.source" | awk -v b="$band" '$1 == b'
    paste -d ' ' "$SIGNOFF_DIR/ring_lock.swing" "$SIGNOFF_DIR/ring_lock.source"
  } | sort -k2,2g | awk -v f="$target" '
    { n++; v[n] = $2; hz[n] = $3; swing[n] = $4; common[n] = $8; first[n] = $9
      x[n] = $10 * cos($11 * 3.14159265358979 / 180); y[n] = $10 * sin($11 * 3.14159265358979 / 180) }
    END {
      for (k = 1; k < n; k++) {
        if ((hz[k] - f) * (hz[k + 1] - f) > 0) continue
        a = (log(f) - log(hz[k])) / (log(hz[k + 1]) - log(hz[k]))
        mix = sprintf("%.6g %.6g %.6g %.6g", v[k] + a * (v[k + 1] - v[k]), swing[k] + a * (swing[k + 1] - swing[k]),
          common[k] + a * (common[k + 1] - common[k]), first[k] + a * (first[k + 1] - first[k]))
        third_x = x[k] + a * (x[k + 1] - x[k]); third_y = y[k] + a * (y[k + 1] - y[k])
        printf "%s %.6g %.6g\n", mix, sqrt(third_x ^ 2 + third_y ^ 2), atan2(third_y, third_x) * 180 / 3.14159265358979
        exit
      }
    }')
  if [ -z "$lock" ]; then
    echo "bench: band $band does not meet $target Hz within 0.2 V of the preset:" >&2
    cat "$SIGNOFF_DIR/ring_lock.swing" >&2
    exit 1
  fi
  ring_band=$band
  read -r ring_vctrl ring_swing drive_common drive_first drive_third drive_third_phase <<< "$lock"
  printf 'bench: band %d meets %s Hz at %.4f V, swing %.4f V, common mode %.4f V, source %.4f V and %.4f V at %.1f deg\n' \
    "$ring_band" "$target" "$ring_vctrl" "$ring_swing" "$drive_common" "$drive_first" "$drive_third" \
    "$drive_third_phase" >&2
}
