#!/usr/bin/env bash
# Loop model, settling run and transistor loop
set -euo pipefail
mode=${1:-}
case "$mode" in
  model | settle | loop | pump | drift) ;;
  *)
    echo "usage: bash benches/model.sh model|settle|loop|pump|drift" >&2
    exit 2
    ;;
esac
source "$(dirname "$0")/common.sh"
source "$root/benches/pump.sh"
source "$root/benches/ring.sh"
lanemodel=$root/build/bin/lanemodel
if [ ! -x "$lanemodel" ]; then
  echo "bench: $lanemodel is missing (run make first)" >&2
  exit 2
fi

ratio=14
fref=25e6
charge_lead=50e-12
ring_target=$(awk -v n=$ratio -v f=$fref 'BEGIN { printf "%.6e", 2 * n * f }')
threshold=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
params=$SIGNOFF_DIR/model.params

# Report the CPU seconds that ngspice and the other children used since the last mark
cpu_mark=0
mark_cpu() {
  local name=$1 now
  read_cpu
  now=$cpu_now
  echo "bench: $name took $(awk -v a="$now" -v b="$cpu_mark" 'BEGIN { printf "%.1f", a - b }') CPU seconds" >&2
  echo "${name}_cpu_s = $(awk -v a="$now" -v b="$cpu_mark" 'BEGIN { printf "%.1f", a - b }')"
  cpu_mark=$now
}

# Run lanemodel, stopping the bench when it fails
run_model() {
  local text
  if ! text=$("$lanemodel" "$@"); then
    echo "bench: lanemodel $1 failed" >&2
    exit 1
  fi
  printf '%s\n' "$text"
}

# Transient analysis seconds of one deck's log
analysis_seconds() {
  local value
  value=$(awk '/Total analysis time/ { value = $NF } END { print value }' "$1")
  if [ -z "$value" ]; then
    echo "bench: no analysis time in $1" >&2
    exit 1
  fi
  printf '%s' "$value"
}

# Value of a named column at a time, interpolated in a wrdata file
value_at() {
  local data=$1 column=$2 when=$3
  awk -v name="$column" -v t="$when" '
    NR == 1 { for (i = 1; i <= NF; i++) if ($i == name) index_ = i; if (!index_) exit 1; next }
    $1 >= t { if (NR == 2) exit 1; printf "%.6f", last + ($index_ - last) * (t - before) / ($1 - before); found = 1; exit }
    { before = $1; last = $index_ }
    END { if (!found) exit 1 }' "$data" || {
    echo "bench: no $column at $when s in $data" >&2
    exit 1
  }
}

# Start a parameter file with the corner's scalars
params_header() {
  {
    echo "# Loop model parameters at $SIGNOFF_CORNER, measured by bench $mode"
    echo "corner $SIGNOFF_CORNER"
    echo "vdd $vdd"
    echo "fref $fref"
    echo "window 0.45 $(awk -v v="$vdd" 'BEGIN { printf "%.4f", v - 0.75 }')"
  } > "$1"
}

# Build the model parameters from the block runs at this corner
params_header "$params"

# Check the pump's trim steps and gain taps alone, without the ring
# Code k turns on L(k) = 4, 5, 6, 7, 8, 10, 12 or 15 cells, so it gives L(k)/4 of the code-0 current.
if [ "$mode" = pump ]; then
  measure_pump_static "$params"
  awk '$1 == "pump" { up[$2, $3] = $4; down[$2, $3] = $5; level[$3] = 1 }
    END {
      split("4 5 6 7 8 10 12 15", cells, " ")
      for (v in level) {
        if (!((0, v) in up)) { bad = 1; continue }
        for (k = 0; k < 8; k++) {
          if (!((k, v) in up)) { bad = 1; continue }
          for (side = 0; side < 2; side++) {
            got = side ? down[k, v] : up[k, v]
            want = (side ? down[0, v] : up[0, v]) * cells[k + 1] / 4
            error = 100 * (got - want) / want
            if (error < 0) error = -error
            if (error > worst) worst = error
          }
          points++
        }
      }
      if (bad || points != 40) { print "bench: the pump table lacks a trim code or level" > "/dev/stderr"; exit 1 }
      printf "trim_step_error_pct = %.4f\n", worst
      printf "pump_points = %d\n", points
    }' "$params"

  # Report the taps and the unit current, the code-0 current over four cells at the preset
  awk -v low=0.45 -v high="$(awk -v v="$vdd" 'BEGIN { print v - 0.75 }')" '
    function fail(text) { print "bench: " text > "/dev/stderr"; failed = 1; exit 1 }
    function number(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
    $1 == "preset" { preset = $2 }
    $1 == "taps" { if (NF != 3 || !number($2) || !number($3)) fail("unparsed taps record: " $0); tap_low = $2; tap_high = $3; taps++ }
    $1 == "pump" && $2 == 0 { n++; level[n] = $3; current[n] = ($4 + $5) / 2 }
    END {
      if (failed) exit 1
      if (taps != 1) fail("the parameter file holds " taps + 0 " taps records, not one")
      if (preset == "") fail("no preset record")
      for (k = 1; k < n; k++)
        if (level[k] <= preset && preset <= level[k + 1])
          unit = (current[k] + (current[k + 1] - current[k]) * (preset - level[k]) / (level[k + 1] - level[k])) / 4
      if (!(unit > 0)) fail("no code-0 current at the preset " preset " V")
      margin = tap_low - low; if (high - tap_high < margin) margin = high - tap_high
      printf "tap_low_v = %.5f\n", tap_low
      printf "tap_high_v = %.5f\n", tap_high
      printf "tap_step_v = %.5f\n", tap_high - tap_low
      printf "tap_margin_mv = %.2f\n", 1000 * margin
      printf "preset_v = %.5f\n", preset
      printf "pump_unit_ua = %.4f\n", 1e6 * unit
    }' "$params"
  mark_cpu measure
  pump_tap_settle
  mark_cpu taps
  pump_unit_start
  mark_cpu start
  exit 0
fi

# Measure the pump and the ring side by side into a parameter file
# They share nothing and every bench waits for both, so the pump's decks run in a second process.
measure_blocks() {
  local file=$1 pump_job
  rm -f "$file.pump" "$file.ring"
  measure_pump_filter "$file.pump" &
  pump_job=$!
  measure_ring_table "$file.ring"
  if ! wait "$pump_job"; then
    echo "bench: the pump measurement failed" >&2
    exit 1
  fi
  cat "$file.pump" "$file.ring" >> "$file"
}

measure_blocks "$params"
mark_cpu measure

# Measure the same blocks at the other temperature extreme, and run the loop picked at each on the other's blocks
# The other runs get a copy of the corner's header with a .temp line after it, which replaces the header's own, and
# a folder of their own, since their decks take the same names. The corner's process, supply, R and C stay.
if [ "$mode" = drift ]; then
  other_temp=$(awk -v t="$SIGNOFF_TEMP" 'BEGIN { print (t > 27) ? -40 : 125 }')
  other_dir=$SIGNOFF_DIR/other
  other_params=$SIGNOFF_DIR/model_other.params
  mkdir -p "$other_dir"
  {
    cat "$SIGNOFF_HEADER"
    echo ".temp $other_temp"
  } > "$other_dir/header.spice"
  echo "bench: block runs again at $other_temp C in $other_dir" >&2
  (
    SIGNOFF_HEADER=$other_dir/header.spice
    SIGNOFF_DIR=$other_dir
    SIGNOFF_TEMP=$other_temp
    SIGNOFF_CORNER=${SIGNOFF_CORNER}_$( [ "$other_temp" = -40 ] && echo cold || echo hot )
    params_header "$other_params"
    measure_blocks "$other_params"
  )
  mark_cpu measure_other

  # Pick at the colder and run at the hotter (warm), then the reverse (cool)
  if awk -v t="$SIGNOFF_TEMP" -v o="$other_temp" 'BEGIN { exit !(t < o) }'; then
    cold=$params cold_temp=$SIGNOFF_TEMP hot=$other_params hot_temp=$other_temp
  else
    cold=$other_params cold_temp=$other_temp hot=$params hot_temp=$SIGNOFF_TEMP
  fi
  echo "bench: drift_warm picks at $cold_temp C and runs at $hot_temp C, drift_cool the reverse" >&2
  for way in warm cool; do
    if [ "$way" = warm ]; then
      drift=$(run_model drift "$cold" "$hot" --temp "$hot_temp")
    else
      drift=$(run_model drift "$hot" "$cold" --temp "$cold_temp")
    fi
    for name in bw_min_mhz bw_max_mhz pm_min_deg band_misses; do
      value=$(figure "drift_$name" "$drift")
      echo "drift_${way}_$name = $value"
    done
    printf '%s\n' "$drift" | sed -n "s/^\(channel_[0-9]*_[a-z_]*\) = /${way}_\1 = /p"
  done

  # Pick and run at the other temperature alone, the loop that a search there leaves
  # These are bench model's bandwidth and phase margin on the same blocks, so no further runs are needed there.
  drift=$(run_model drift "$other_params" "$other_params" --temp "$other_temp")
  for name in bw_min_mhz bw_max_mhz pm_min_deg; do
    echo "other_$name = $(figure "drift_$name" "$drift")"
  done
  mark_cpu drift
  cpu_mark=0
  mark_cpu bench
  exit 0
fi

# Take the band, trim and lock point of the 700 MHz channel from the controller's own search
search=$(run_model search "$params" --ratio $ratio)
if [ "$(figure cal_fail "$search")" != 0 ]; then
  echo "bench: the model's search ends in cal_fail at N = $ratio" >&2
  exit 1
fi
band=$(figure band "$search")
trim=$(figure trim "$search")
vctrl_lock=$(figure vctrl_lock "$search")
echo "bench: the search picks band $band, trim $trim, vctrl $vctrl_lock V" >&2
echo "search_band = $band"
echo "search_trim = $trim"
echo "search_vctrl_lock_v = $vctrl_lock"

# Refine the lock point of that band on the transistor clock path
# One clock-path run holds three plateaus 30 mV apart, slow to fast, so the ring starts once. The first is read
# only after 150 ns, because at the slow corner the ring is still 0.5% fast at 50 ns and settles near 120 ns.
refine_vctrl() {
  local schedule=$SIGNOFF_DIR/refine.schedule picked
  awk -v b="$band" -v v="$vctrl_lock" 'BEGIN {
    t = 0
    for (k = 1; k >= -1; k--) {
      settle = (k == 1) ? 150e-9 : 12e-9
      printf "%d %.4f %.4e %.4e %.4e\n", b, v + 0.03 * k, t, t + settle, t + settle + 8e-9
      t += settle + 8e-9
    }
  }' > "$schedule"
  ring_plateau_deck refine "$schedule" "$(awk 'END { printf "%.4e", $5 }' "$schedule")" 20p
  ring_plateau_frequencies "$SIGNOFF_DIR/refine.dat" "$schedule" "$SIGNOFF_DIR/refine.table"
  if ! picked=$("$measure" pickband "$SIGNOFF_DIR/refine.table" --target "$ring_target" --preset "$vctrl_lock"); then
    echo "bench: band $band does not reach $ring_target Hz within 30 mV of the model's lock point" >&2
    exit 1
  fi
  vctrl_preset=$(figure vctrl_lock "$picked")
  echo "vctrl_preset_v = $vctrl_preset"
  mark_cpu refine
}

# Reference edges every 40 ns from FIRST (20 ns unless given) until STOP
reference_pwl() {
  awk -v v="$vdd" -v end="$1" -v first="${2:-20e-9}" 'BEGIN {
    printf "0 0"
    for (t = first; t < end; t += 40e-9)
      printf " %.5e 0 %.5e %s %.5e %s %.5e 0", t - 5e-11, t + 5e-11, v, t + 20e-9 - 5e-11, v, t + 20e-9 + 5e-11
  }'
}

# Write and run a whole transistor loop deck, placing the reference on the feedback edges as it runs
# fb_rstn rises with the reference edge at 140 ns. The run stops at the first feedback edge after it and enables the
# pump 5 ns later, once that edge has reset the phase detector. It stops again at the second feedback edge, from
# which the reference edges follow every 40 ns, each shifted by the next of OFFSETS, and it ends LENGTH after that edge.
# Device bypass stays off: with it the oscillating ring draws a false 0.26 uA from vctrl, which only gates reach.
# The release stays at 140 ns because the ring's start pulls vctrl below the filter's zero, and vctrl takes about
# 100 ns to climb back. In bench settle's in-lock runs of commit b2513fc (schematic, extracted divider) vctrl sat
# 0.59 mV below the zero at 100 ns and 0.10 mV at 140 ns at slow (0.41 and 0.15 mV at ss, 1.71 V, -40 C), against
# 0.26 mV, the least correction judged at slow. Fifty steps a cycle stay too: in two standalone runs of that in-lock
# deck at ss, 1.71 V, -40 C, forty steps moved the spur by 1.8 dB and the last error by 110 ps, and saved 4% of the CPU.
write_loop() {
  local name=$1 length=$2 offsets=$3 step_time count index edges=""
  step_time=$(awk -v n="$ring_target" 'BEGIN { printf "%.4e", 1 / (n * 50) }')
  count=$(awk -v list="$offsets" 'BEGIN { print split(list, offset, " ") }')
  for index in $(seq 0 $((count - 1))); do
    edges+=" \$&rise${index} 0 \$&top${index} $vdd \$&fall${index} $vdd \$&bottom${index} 0"
  done
  {
    echo "* Transistor loop at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$root/circuits/lanepll.spice\""
    echo ".options method=trap klu"
    echo "vref ref_source 0 pwl($(reference_pwl 1.5e-7))"
    echo "vcp_en cp_en_source 0 pwl(0 0 1 0 1.1 $vdd)"
    echo "rcp_en cp_en_source cp_en 1k"
    for bit in 0 1 2; do
      echo "vband$bit band${bit}_source 0 dc $(level $(( band & (1 << bit) )))"
      echo "rband$bit band${bit}_source band$bit 1k"
      echo "vtrim$bit trim${bit}_source 0 dc $(level $(( trim & (1 << bit) )))"
      echo "rtrim$bit trim${bit}_source trim$bit 1k"
    done
    echo ".ic v(vctrl)=$vctrl_preset v(xpll.xfilter.zero)=$vctrl_preset"
    cat "$root/benches/loop_bench.sp"
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "set numdgt=12"
    echo "save v(ref) v(fb) v(i_p) v(vctrl) v(xpll.xfilter.zero) v(vdd) vsupply#branch"

    # Enable the pump after the first feedback edge
    echo "stop when time > 1.41e-7 when v(fb) > $threshold"
    echo "tran $step_time $(awk -v l="$length" 'BEGIN { printf "%.4e", 2.3e-7 + l }') 0 $step_time"
    echo "meas tran first_fb when v(fb)=$threshold rise=1 from=1.41e-7"
    echo "let enable = first_fb + 5e-9"
    echo "let enable_top = enable + 1e-10"
    echo "alter @vcp_en[pwl] = [ 0 0 \$&enable 0 \$&enable_top $vdd ]"
    echo "delete all"

    # Place the reference edges from the second feedback edge on
    echo "let limit = first_fb + 2e-8"
    echo "stop when time > \$&limit when v(fb) > $threshold"
    echo "resume"
    echo "meas tran second_fb when v(fb)=$threshold rise=1 from=\$&limit"
    awk -v list="$offsets" 'BEGIN {
      count = split(list, offset, " ")
      for (k = 0; k < count; k++) {
        t = 40e-9 * k + offset[k + 1]
        printf "let rise%d = second_fb + %.5e\nlet top%d = second_fb + %.5e\n", k, t - 5e-11, k, t + 5e-11
        printf "let fall%d = second_fb + %.5e\nlet bottom%d = second_fb + %.5e\n", k, t + 20e-9 - 5e-11, k, t + 20e-9 + 5e-11
      }
    }'
    echo "alter @vref[pwl] = [ $(reference_pwl 1.5e-7)$edges ]"
    echo "delete all"
    echo "let finish = second_fb + $length"
    echo "stop when time > \$&finish"
    echo "resume"
    echo "rusage all"
    echo "echo feedback_edges \$&first_fb \$&second_fb \$&enable"
    echo "wrdata $SIGNOFF_DIR/$name.dat v(ref) v(fb) v(i_p) v(vctrl) v(xpll.xfilter.zero) v(vdd) i(vsupply)"
    echo ".endc"
    echo ".end"
  } > "$SIGNOFF_DIR/$name.sp"
  run_deck "$SIGNOFF_DIR/$name.sp"

  # Read back where the feedback edges fell
  read -r first_fb second_fb enable < <(awk '$1 == "feedback_edges" { print $2, $3, $4 }' "$SIGNOFF_DIR/$name.log")
  if [ -z "${enable:-}" ]; then
    echo "bench: $name.log does not say where the feedback edges fell" >&2
    exit 1
  fi
  echo "${name}_first_fb_offset_ps = $(awk -v t="$first_fb" 'BEGIN { printf "%.1f", (t - 140e-9) * 1e12 }')"
}

# Run lanemodel step from a run's first compared pair, and compare the two
# The filter's state is read at that pair's feedback edge, where the model starts.
compare_model() {
  local data=$1 rows=$2 zero_column=$3 from=$4 first_error first_reference first_feedback vctrl zero cycles
  first_error=$(awk 'NR == 1 { print $2 }' "$rows")
  first_reference=$("$measure" edges "$data" 'v(ref)' --threshold "$threshold" --from "$from" | sed -n 1p)
  if [ -z "$first_reference" ]; then
    echo "bench: no reference edge after $from s in $data" >&2
    exit 1
  fi
  first_feedback=$(awk -v r="$first_reference" -v e="$first_error" 'BEGIN { printf "%.6e", r - e }')
  vctrl=$(value_at "$data" 'v(vctrl)' "$first_feedback")
  zero=$(value_at "$data" "$zero_column" "$first_feedback")
  cycles=$(wc -l < "$rows")
  echo "bench: model step from vctrl $vctrl V, zero $zero V, error $first_error s, $cycles cycles" >&2
  model_step=$(run_model step "$params" --ratio $ratio --band "$band" --trim "$trim" --vctrl "$vctrl" --zero "$zero" \
    --error "$first_error" --cycles "$cycles" --out "$SIGNOFF_DIR/model_step.rows")
  local comparison
  comparison=$(run_model compare "$SIGNOFF_DIR/model_step.rows" "$rows")
  echo "model_lock_error_ps = $(figure lock_error_ps "$model_step")"
  echo "step_mismatch_pct = $(figure step_mismatch_pct "$comparison")"
  echo "compared_cycles = $(figure cycles "$comparison")"

  # Static offsets of the transistors and the model side by side
  echo "bench: transistor_offset_ps is the phase error at which the transistor phase detector and pump leave no net charge on vctrl in a cycle, on the line through coincident edges and a $charge_lead s feedback lead (trim $trim, vctrl held at $vctrl_lock V)" >&2
  echo "transistor_offset_ps = $transistor_offset"
  echo "bench: model_offset_ps is the phase error at which the model's pump currents, overlap, switching charge and leakage balance, at the step's last vctrl" >&2
  echo "model_offset_ps = $(figure offset_ps "$model_step")"
  echo "bench: model_final_error_ps is the model's phase error at the last cycle of its step, beside the transistor run's own" >&2
  echo "model_final_error_ps = $(figure final_error_ps "$model_step")"
}

# Mean 10-90% rise time of a node over the last ten rising edges of a run
rise_time() {
  local data=$1 column=$2 from=$3 low high
  low=$("$measure" edges "$data" "$column" --threshold "$(awk -v v="$vdd" 'BEGIN { print 0.1 * v }')" --from "$from")
  high=$("$measure" edges "$data" "$column" --threshold "$(awk -v v="$vdd" 'BEGIN { print 0.9 * v }')" --from "$from")
  awk 'NR == FNR { low[++lows] = $1; next } { high[++highs] = $1 }
    END {
      j = 1
      for (i = 1; i <= lows; i++) {
        while (j <= highs && high[j] < low[i]) j++
        if (j > highs || (i < lows && high[j] > low[i + 1])) continue
        rise[++count] = high[j] - low[i]
      }
      if (count < 10) exit 1
      for (k = count - 9; k <= count; k++) total += rise[k]
      printf "%.4e", total / 10
    }' <(printf '%s\n' "$low") <(printf '%s\n' "$high") || {
    echo "bench: fewer than ten whole rising edges of $column in $data" >&2
    exit 1
  }
}

# Net pump charge of a reference cycle at the lock point, with the run's own reference and feedback edges
# The phase detector's delay depends on its input edges, so the charge run copies their 10-90% rise times.
measure_pump_charge() {
  local data=$1 from=$2 reference_rise feedback_rise
  reference_rise=$(rise_time "$data" 'v(ref)' "$from")
  feedback_rise=$(rise_time "$data" 'v(fb)' "$from")
  echo "reference_rise_ps = $(awk -v t="$reference_rise" 'BEGIN { printf "%.1f", t * 1e12 }')"
  echo "feedback_rise_ps = $(awk -v t="$feedback_rise" 'BEGIN { printf "%.1f", t * 1e12 }')"
  pump_charge "$params" "$trim" "$vctrl_lock" "$reference_rise" "$feedback_rise" "$charge_lead"
  mark_cpu pump_charge
}

# Gate capacitance that the stopped ring puts on vctrl at the lock point
# The behavioural oscillator carries it, so the filter sees the load of the ring it stands for.
ring_gate_load() {
  local deck=$SIGNOFF_DIR/ring_gate.sp
  {
    echo "* Ring gate load on vctrl at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo "vsupply vdd 0 {vdd}"
    echo "vvctrl vctrl 0 dc $vctrl_lock ac 1"
    for bit in 0 1 2; do
      echo "vband$bit band$bit 0 dc $(level $(( band & (1 << bit) )))"
    done
    echo "Xring vdd 0 vctrl band0 band1 band2 0 p0 n0 p1 n1 p2 n2 p3 n3 ring"
    echo ".control"
    echo "set num_threads=1"
    echo "ac lin 1 1e6 1e6"
    echo "let load = abs(imag(i(vvctrl))) / (2 * pi * 1e6)"
    echo "echo ring_gate_load \$&load"
    echo ".endc"
    echo ".end"
  } > "$deck"
  run_deck "$deck"
  gate_load=$(awk '$1 == "ring_gate_load" { print $2 }' "${deck%.sp}.log")
  if ! awk -v c="$gate_load" 'BEGIN { exit !(c > 1e-15 && c < 1e-11) }'; then
    echo "bench: ring gate load '$gate_load' F is not a capacitance" >&2
    exit 1
  fi
  echo "ring_gate_load_ff = $(awk -v c="$gate_load" 'BEGIN { printf "%.1f", c * 1e15 }')"
}

# Settling run: phase detector, pump and filter on transistors, the oscillator and dividers behavioural
# The oscillator runs at the feedback rate, the ring's table for the band divided by 2N. Its phase starts at zero, so
# its first feedback edge comes half a cycle in, at 20 ns, and the reference follows STEP later. The pump is enabled
# after that first pair of edges.
settle_run() {
  local step=2e-9 cycles=100 curve=$SIGNOFF_DIR/settle_curve.table first stop enable controls rates
  awk -v b="$band" '$1 == "ring" && $2 == b { print $3, $4 }' "$params" | sort -g > "$curve"
  if [ "$(wc -l < "$curve")" -lt 4 ]; then
    echo "bench: fewer than 4 ring points for band $band in $params" >&2
    exit 1
  fi
  controls=$(awk '{ printf "%s%s", (NR > 1 ? " " : ""), $1 }' "$curve")
  rates=$(awk -v n=$ratio '{ printf "%s%.9e", (NR > 1 ? " " : ""), $2 / (2 * n) }' "$curve")
  ring_gate_load

  first=$(awk -v s=$step 'BEGIN { printf "%.5e", 20e-9 + s }')
  enable=$(awk -v f="$first" 'BEGIN { printf "%.5e", f + 5e-9 }')
  stop=$(awk -v f="$first" -v k=$cycles 'BEGIN { printf "%.5e", f + 40e-9 * (k + 1) + 10e-9 }')
  {
    echo "* Settling run at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".options method=trap klu"
    echo "vref ref_source 0 pwl($(reference_pwl "$stop" "$first"))"
    echo "vcp_en cp_en_source 0 pwl(0 0 $enable 0 $(awk -v t="$enable" 'BEGIN { print t + 1e-10 }') $vdd)"
    for bit in 0 1 2; do
      echo "vtrim$bit trim${bit}_source 0 dc $(level $(( trim & (1 << bit) )))"
      echo "rtrim$bit trim${bit}_source trim$bit 1k"
    done
    cat "$root/benches/settle_bench.sp"
    echo ".model oscillator square(cntl_array=[$controls] freq_array=[$rates]"
    echo "+ out_low=0 out_high=$vdd duty_cycle=0.5 rise_time=30p fall_time=30p)"
    echo "Cring vctrl vdd $gate_load"
    echo ".ic v(vctrl)=$vctrl_lock v(xfilter.zero)=$vctrl_lock"
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "set numdgt=16"
    echo "save v(ref) v(fb) v(vctrl) v(xfilter.zero)"
    echo "tran 20p $stop 0 200p"
    echo "rusage all"
    echo "wrdata $SIGNOFF_DIR/settle.dat v(ref) v(fb) v(vctrl) v(xfilter.zero)"
    echo ".endc"
    echo ".end"
  } > "$SIGNOFF_DIR/settle.sp"
  run_deck "$SIGNOFF_DIR/settle.sp"
  echo "settle_analysis_s = $(analysis_seconds "$SIGNOFF_DIR/settle.log")"
  mark_cpu settle

  # Phase error of every reference edge after the pump is enabled
  local from phase_text pairs
  from=$(awk -v t=$enable 'BEGIN { print t + 1e-9 }')
  phase_text=$("$measure" phase "$SIGNOFF_DIR/settle.dat" 'v(ref)' 'v(fb)' --threshold "$threshold" --from "$from" --last 10)
  pairs=$(figure pairs "$phase_text")
  if [ "$pairs" -lt "$cycles" ]; then
    echo "bench: the settling run gave $pairs pairs of edges, fewer than $cycles" >&2
    exit 1
  fi
  "$measure" cycles "$SIGNOFF_DIR/settle.dat" 'v(ref)' 'v(fb)' --sample 'v(vctrl)' --out "$SIGNOFF_DIR/settle.rows" \
    --threshold "$threshold" --from "$from" > /dev/null
  echo "step_ps = $(figure first_ps "$phase_text")"
  echo "lock_error_ps = $(figure max_abs_last_ps "$phase_text")"
  echo "settle_final_error_ps = $(figure last_ps "$phase_text")"
  echo "settle_cycles = $pairs"

  measure_pump_charge "$SIGNOFF_DIR/settle.dat" "$from"
  compare_model "$SIGNOFF_DIR/settle.dat" "$SIGNOFF_DIR/settle.rows" 'v(xfilter.zero)' "$from"
  mark_cpu settle_model
}

# Ten reference cycles of the whole transistor loop started in lock
# The reference sits on the feedback edges, then comes OFFSET late for five cycles and OFFSET early for five.
# A late reference means an early feedback edge, so dn must pulse and vctrl rise, and the reverse.
# OFFSET is 500 ps because the loop takes out three quarters of it in four cycles, and at 300 ps the fifth cycle
# moved vctrl by only 0.04 mV at typical.
inlock_run() {
  local offset=500e-12 offsets data=$SIGNOFF_DIR/inlock.dat
  refine_vctrl
  offsets=$(awk -v d=$offset 'BEGIN { for (k = 0; k < 10; k++) printf "%s%s", (k ? " " : ""), (k < 5 ? d : -d) }')
  write_loop inlock 380e-9 "$offsets"
  echo "inlock_analysis_s = $(analysis_seconds "$SIGNOFF_DIR/inlock.log")"
  mark_cpu inlock

  # Count frames from the first feedback edge after the pump is enabled
  local frames
  frames=$("$measure" ratio_errors "$data" 'v(i_p)' 'v(fb)' --expect $ratio --threshold "$threshold" --from "$enable")
  echo "count_errors = $(figure ratio_errors "$frames")"
  echo "inlock_frames = $(figure frames "$frames")"

  # Judge the direction of vctrl at each reference edge against the phase error there
  # The loop takes back most of each 500 ps offset within its five cycles, and at slow the error of the last cycle
  # crossed zero, so the sign is read from the error itself, not from the offset. An error within 5 ps of zero is
  # not judged, and at least eight of the ten edges must be.
  local signs
  signs=$("$measure" sign_errors "$data" 'v(ref)' 'v(vctrl)' --feedback 'v(fb)' \
    --from "$(awk -v s="$second_fb" 'BEGIN { printf "%.5e", s - 10e-9 }')" \
    --to "$(awk -v s="$second_fb" 'BEGIN { printf "%.5e", s + 370e-9 }')" \
    --before 2e-9 --after 5e-9 --dead 5e-12 --threshold "$threshold")
  if [ "$(( $(figure cycles "$signs") + $(figure unjudged "$signs") ))" -ne 10 ] || [ "$(figure cycles "$signs")" -lt 8 ]; then
    echo "bench: $(figure cycles "$signs") of the ten reference edges judged" >&2
    exit 1
  fi
  echo "sign_errors = $(figure sign_errors "$signs")"
  echo "inlock_unjudged_edges = $(figure unjudged "$signs")"
  echo "inlock_least_move_mv = $(figure least_move_mv "$signs")"
  "$measure" phase "$data" 'v(ref)' 'v(fb)' --threshold "$threshold" --from "$enable" --last 10 |
    sed -n 's/^\(first\|last\|max_abs_last\)_ps/inlock_&/p'

  # Spur over the ten cycles, from 25 ns before the first reference edge
  local spur
  spur=$("$measure" spur "$data" 'v(i_p)' --carrier "$(awk -v n=$ratio -v f=$fref 'BEGIN { print n * f }')" \
    --offset $fref --from "$(awk -v s="$second_fb" 'BEGIN { printf "%.5e", s - 25e-9 }')" \
    --to "$(awk -v s="$second_fb" 'BEGIN { printf "%.5e", s + 375e-9 }')")
  echo "spur_dbc = $(figure spur_dbc "$spur")"
}

# Whole transistor loop from a phase step, feedback leading
# A 1.2 ns step and 1 us after it keep the sign-off inside CI's two hours. In a 1.6 us run from a 2 ns step at
# typical, the error peaked at -146 ps near cycle 12 and was within 110 ps over cycles 16 to 25, which scales to
# 66 ps for this step.
loop_run() {
  local step=1.2e-9 length=1.0e-6 offsets data=$SIGNOFF_DIR/loop.dat
  refine_vctrl

  # Shift every reference edge by the step, so the second feedback edge leads the first compared one
  offsets=$(awk -v s=$step -v l="$length" 'BEGIN { for (k = 0; 40e-9 * k < l; k++) printf "%s%s", (k ? " " : ""), s }')
  write_loop loop "$length" "$offsets"
  echo "loop_cpu_s = $(analysis_seconds "$SIGNOFF_DIR/loop.log")"
  awk '/Transient timepoints/ { print "loop_steps = " $NF }' "$SIGNOFF_DIR/loop.log"
  mark_cpu loop_run

  # Phase error from the enabled pump on
  local from phase_text end
  from=$(awk -v t="$enable" 'BEGIN { print t + 1e-9 }')
  phase_text=$("$measure" phase "$data" 'v(ref)' 'v(fb)' --threshold "$threshold" --from "$from" --last 10)
  echo "step_ps = $(figure first_ps "$phase_text")"
  echo "lock_error_ps = $(figure max_abs_last_ps "$phase_text")"
  echo "loop_final_error_ps = $(figure last_ps "$phase_text")"
  "$measure" cycles "$data" 'v(ref)' 'v(fb)' --sample 'v(vctrl)' --out "$SIGNOFF_DIR/loop.rows" \
    --threshold "$threshold" --from "$from" > /dev/null

  # Spur and power over the last ten reference cycles, the same cycles as the lock error
  local spur power
  end=$(awk -v s="$second_fb" -v l="$length" 'BEGIN { printf "%.5e", s + l - 1e-9 }')
  from=$(awk -v e="$end" 'BEGIN { printf "%.5e", e - 4e-7 }')
  spur=$("$measure" spur "$data" 'v(i_p)' --carrier "$(awk -v n=$ratio -v f=$fref 'BEGIN { print n * f }')" \
    --offset $fref --from "$from" --to "$end")
  echo "spur_dbc = $(figure spur_dbc "$spur")"
  power=$("$measure" power "$data" --supply 'v(vdd):i(vsupply)' --from "$from" --to "$end")
  echo "power_mw = $(figure power_mw "$power")"

  # Model from the same start, and its speed against the transient
  measure_pump_charge "$data" "$(awk -v t="$enable" 'BEGIN { print t + 1e-9 }')"
  compare_model "$data" "$SIGNOFF_DIR/loop.rows" 'v(xpll.xfilter.zero)' "$(awk -v t="$enable" 'BEGIN { print t + 1e-9 }')"
  local speedup
  speedup=$(awk -v a="$(analysis_seconds "$SIGNOFF_DIR/loop.log")" -v b="$(figure cpu_s "$model_step")" \
    'BEGIN { if (!(b > 0)) exit 1; printf "%.0f", a / b }') || {
    echo "bench: lanemodel step reported no CPU time" >&2
    exit 1
  }
  echo "model_speedup = $speedup"
  mark_cpu loop_model
}

# Model figures at the 700 MHz channel's lock point, and the linear loop over every channel
# The ring's noise runs only at typical, the one corner whose jitter row is judged. The pushing feeds the supply
# jitter row, which every corner judges.
model_run() {
  local analysis name jitter=(--noise "$SIGNOFF_DIR/noise.table") figures=(jitter_ps) noise_job=
  rm -f "$params.noise" "$params.pushing"

  # Run the noise decks beside the pushing run, since they share nothing but the band and lock point
  if [ "$SIGNOFF_CORNER" = typical ]; then
    measure_ring_noise "$params.noise" "$band" "$vctrl_lock" > "$SIGNOFF_DIR/ring_noise.figures" &
    noise_job=$!
  else
    echo "bench: no ring noise at $SIGNOFF_CORNER, since the jitter row is judged at typical only" >&2
    jitter=(--no-jitter)
    figures=()
    : > "$params.noise"
  fi
  measure_ring_pushing "$params.pushing" "$band" "$vctrl_lock" "$ring_target"
  if [ -n "$noise_job" ]; then
    if ! wait "$noise_job"; then
      echo "bench: the ring noise measurement failed" >&2
      exit 1
    fi
    cat "$SIGNOFF_DIR/ring_noise.figures"
  fi
  cat "$params.noise" "$params.pushing" >> "$params"
  mark_cpu noise
  # Give the corner's own temperature, since a crossing runs a named corner at another one
  analysis=$(run_model analyse "$params" --temp "$SIGNOFF_TEMP" "${jitter[@]}")
  for name in bw_min_mhz bw_max_mhz pm_min_deg supply_jitter_pp_ps "${figures[@]}"; do
    figure "$name" "$analysis" > /dev/null
  done
  printf '%s\n' "$analysis" | awk '$2 == "=" {
      if ($3 !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) { print "bench: lanemodel analyse gave " $0 > "/dev/stderr"; bad = 1 }
      else print
    }
    END { exit bad }'
  mark_cpu analyse
}

# Run the settling run and the in-lock run side by side
# Neither reads the other's results (the in-lock run takes the band, trim and lock point of the search, and refines
# its own preset), so the in-lock run goes in a second process. It gets a folder of its own, since both processes
# keep their CPU count in cpu.times, and its figures follow the settling run's as before.
settle_beside_inlock() {
  local folder=$SIGNOFF_DIR/inlock inlock_job
  mkdir -p "$folder"
  rm -f "$folder/figures"
  (
    SIGNOFF_DIR=$folder
    # Count from zero, since a new process's CPU count starts empty
    cpu_mark=0
    inlock_run > "$folder/figures"
  ) &
  inlock_job=$!
  settle_run
  if ! wait "$inlock_job"; then
    echo "bench: the in-lock run failed" >&2
    exit 1
  fi
  cat "$folder/figures"

  # Add the in-lock process's CPU, which it reported itself, to the bench's total only
  read_cpu
  cpu_mark=$cpu_now
}

case "$mode" in
  model) model_run ;;
  settle) settle_beside_inlock ;;
  loop) loop_run ;;
esac
cpu_mark=0
mark_cpu bench
