# Pump and filter measurements for the loop model

# Read one "name = value" line that ngspice printed, failing unless it is a number
pump_value() {
  local log=$1 name=$2 value
  value=$(awk -v name="$name" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$log")
  if ! awk -v v="$value" 'BEGIN { exit !(v ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) }'; then
    echo "bench: no number for $name in $log" >&2
    exit 1
  fi
  printf '%s' "$value"
}

# Fail unless a log is free of failed measures
pump_check_measures() {
  if grep -Eiq 'meas.*fail|fail.*meas' "$1"; then
    echo "bench: a measure failed in $1" >&2
    grep -Ei 'meas.*fail|fail.*meas' "$1" | head -3 | sed 's/^/bench:   /' >&2
    exit 1
  fi
}

# Deck head shared by the pump decks
pump_deck_head() {
  echo "* $1 at $SIGNOFF_CORNER"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  echo "vsupply vdd 0 {vdd}"
}

# Drive one control input from a source through a resistor
pump_drive() {
  local name=$1 level=$2 resistance=$3
  echo "v$name ${name}_source 0 dc $level"
  echo "r$name ${name}_source $name $resistance"
}

# Drive up and dn low and the trim to code 0
pump_idle_drives() {
  local name bit
  for name in up dn; do
    pump_drive $name 0 200
    pump_drive ${name}b "$vdd" 200
  done
  for bit in 0 1 2; do
    pump_drive trim$bit 0 1k
  done
}

# Preset, gain taps and clamps in one DC deck, the pump driving its own filter
# Its vctrl is set by the preset and the clamps alone. The currents run in a deck of their own, because each of their
# points goes through gmin stepping, which took 0.75 s a point with this pump beside the measured one and 0.30 s
# without it. Split so, the static decks took 23 CPU seconds instead of 64, with every record within 2 ppm (slow).
pump_preset() {
  local deck=$SIGNOFF_DIR/pump_preset.sp
  {
    pump_deck_head "Pump preset, taps and clamps"
    echo ".options bypass=0"
    pump_idle_drives
    pump_drive en_b 0 1k
    pump_drive preset_b "$vdd" 1k
    pump_drive tap_low_b 0 1k
    pump_drive tap_high_b 0 1k
    pump_drive free_off 0 200
    pump_drive free_on "$vdd" 200
    echo "Xpump_b vdd 0 free_off free_on free_off free_on trim0 trim1 trim2 preset_b tap_low_b tap_high_b en_b free chargepump"
    echo "Xfilter_b vdd 0 free loopfilter"
    echo "ipush free 0 dc 0"
    echo ".control"
    echo "set num_threads=1"

    # Preset with the pump disabled, as the controller holds it
    echo "op"
    echo "let preset_vctrl = v(free)"
    echo "let preset_tap = v(xpump_b.ref_preset)"
    echo "print preset_vctrl preset_tap"

    # Gain taps, each selected alone with the pump still disabled
    echo "alter vtap_low_b dc = $vdd"
    echo "op"
    echo "let tap_low_vctrl = v(free)"
    echo "print tap_low_vctrl"
    echo "alter vtap_low_b dc = 0"
    echo "alter vtap_high_b dc = $vdd"
    echo "op"
    echo "let tap_high_vctrl = v(free)"
    echo "print tap_high_vctrl"
    echo "alter vtap_high_b dc = 0"

    # Clamps against a small current each way
    echo "alter vpreset_b dc = 0"
    echo "alter ven_b dc = $vdd"
    echo "alter ipush dc = $pump_push"
    echo "op"
    echo "let clamp_low = v(free)"
    echo "print clamp_low"
    echo "alter ipush dc = -$pump_push"
    echo "op"
    echo "let clamp_high = v(free)"
    echo "print clamp_high"
    echo ".endc"
    echo ".end"
  } > "$deck"
  run_deck "$deck"
}

# Static currents and leakage with vctrl held by a bench source
# The sweeps step straight between the recorded points. Under the sign-off's HSPICE compatibility mode most
# points go through gmin stepping whatever the step, so finer steps only cost time.
pump_static() {
  local deck=$SIGNOFF_DIR/pump_static.sp data=$SIGNOFF_DIR/pump_static.dat
  local trim bit state
  pump_preset
  {
    pump_deck_head "Pump static currents"
    echo ".options bypass=0"
    pump_idle_drives
    pump_drive en_a "$vdd" 1k
    pump_drive preset_a 0 1k
    pump_drive tap_low_a 0 1k
    pump_drive tap_high_a 0 1k
    echo "vvctrl vctrl 0 dc $pump_low"
    echo "Xpump_a vdd 0 up upb dn dnb trim0 trim1 trim2 preset_a tap_low_a tap_high_a en_a vctrl chargepump"
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set numdgt=10"
    echo "set appendwrite"

    # Sweep each trim with up, then dn asserted
    for trim in 0 1 2 3 4 5 6 7; do
      for bit in 0 1 2; do
        state=$(( (trim >> bit) & 1 ))
        echo "alter vtrim$bit dc = $(level $state)"
      done
      echo "alter vup dc = $vdd"
      echo "alter vupb dc = 0"
      echo "dc vvctrl $pump_low $pump_sweep_end $pump_fine"
      echo "wrdata $data i(vvctrl)"
      echo "alter vup dc = 0"
      echo "alter vupb dc = $vdd"
      echo "alter vdn dc = $vdd"
      echo "alter vdnb dc = 0"
      echo "dc vvctrl $pump_low $pump_sweep_end $pump_fine"
      echo "wrdata $data i(vvctrl)"
      echo "alter vdn dc = 0"
      echo "alter vdnb dc = $vdd"
    done

    # Leakage with both switches off at the largest trim
    echo "dc vvctrl $pump_low $pump_sweep_end $pump_fine"
    echo "wrdata $data i(vvctrl)"
    echo ".endc"
    echo ".end"
  } > "$deck"
  rm -f "$data"
  run_deck "$deck"
}

# Write the static records, checking the sweep grid and the current signs
pump_static_records() {
  local params=$1 log=$SIGNOFF_DIR/pump_preset.log data=$SIGNOFF_DIR/pump_static.dat
  local preset tap tap_low tap_high clamp_low clamp_high
  preset=$(pump_value "$log" preset_vctrl)
  tap=$(pump_value "$log" preset_tap)
  tap_low=$(pump_value "$log" tap_low_vctrl)
  tap_high=$(pump_value "$log" tap_high_vctrl)
  clamp_low=$(pump_value "$log" clamp_low)
  clamp_high=$(pump_value "$log" clamp_high)
  echo "bench: preset holds vctrl at $preset V (tap $tap V), clamps at $clamp_low and $clamp_high V" >&2
  echo "bench: the gain taps hold vctrl at $tap_low and $tap_high V" >&2
  awk -v low="$tap_low" -v preset="$preset" -v high="$tap_high" 'BEGIN { exit !(low < preset && preset < high) }' || {
    echo "bench: the gain taps do not lie either side of the preset" >&2
    exit 1
  }
  echo "preset $preset" >> "$params"
  echo "taps $tap_low $tap_high" >> "$params"
  echo "clamp $clamp_low $clamp_high" >> "$params"
  if [ ! -s "$data" ]; then
    echo "bench: the static sweeps wrote no data" >&2
    exit 1
  fi
  awk -v low="$pump_low" -v step="$pump_step" -v out="$params" '
    function fail(text) { print "bench: " text > "/dev/stderr"; failed = 1; exit 1 }
    NF != 2 { fail("unparsed line in the static sweeps: " $0) }
    {
      row = NR - 1; sweep = int(row / 5); point = row % 5
      if (sweep > 16) fail("more than 17 static sweeps")
      expected = low + step * point
      if ($1 - expected > 1e-6 || expected - $1 > 1e-6) fail("sweep " sweep " row " point " is at " $1 " V, not " expected)
      vctrl[point] = $1; current[sweep, point] = $2
    }
    END {
      if (failed) exit 1
      if (NR != 85) fail("the static sweeps gave " NR " rows, not 85")
      for (trim = 0; trim < 8; trim++)
        for (point = 0; point < 5; point++) {
          up = -current[2 * trim, point]; down = current[2 * trim + 1, point]
          if (!(up > 0) || !(down > 0)) fail("trim " trim " at " vctrl[point] " V gives up " up " A and dn " down " A")
          printf "pump %d %.4f %.6e %.6e\n", trim, vctrl[point], up, down >> out
          mismatch = 2 * (up - down) / (up + down); if (mismatch < 0) mismatch = -mismatch
          if (mismatch > worst) worst = mismatch
        }
      for (point = 0; point < 5; point++)
        printf "leak %.4f %.6e\n", vctrl[point], current[16, point] >> out
      printf "bench: worst up/dn mismatch over the window %.2f%%\n", 100 * worst > "/dev/stderr"
    }' "$data" || exit 1
}

# Filter elements fitted from its admittance at 100 Hz and at three loop frequencies
# At 100 Hz the admittance is the total capacitance. At each higher frequency its conductance and
# susceptance give R and C1 in closed form, and the fits must agree, so a changed topology fails.
pump_filter() {
  local params=$1 deck=$SIGNOFF_DIR/pump_filter.sp data=$SIGNOFF_DIR/pump_filter.dat fit
  {
    pump_deck_head "Loop filter admittance"
    echo "Xfilter vdd 0 vctrl loopfilter"
    echo "itest 0 vctrl dc 0 ac 1"
    echo "rhold vctrl 0 1e13"
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set numdgt=10"
    echo "set appendwrite"
    for frequency in 100 3e5 1e6 3e6; do
      echo "ac lin 1 $frequency $frequency"
      echo "let admittance = 1 / v(vctrl)"
      echo "let conductance = real(admittance)"
      echo "let susceptance = imag(admittance)"
      echo "wrdata $data conductance susceptance"
    done
    echo ".endc"
    echo ".end"
  } > "$deck"
  rm -f "$data"
  run_deck "$deck"
  fit=$(awk '
    function fail(text) { print "bench: " text > "/dev/stderr"; failed = 1; exit 1 }
    NF != 3 { fail("unparsed line in the filter admittance: " $0) }
    { frequency[NR] = $1; conductance[NR] = $2; susceptance[NR] = $3 }
    END {
      if (failed) exit 1
      if (NR != 4) fail("the filter run gave " NR " points, not 4")
      pi = 3.14159265358979
      total = susceptance[1] / (2 * pi * frequency[1])
      if (!(total > 0)) fail("no capacitance at " frequency[1] " Hz")
      for (i = 2; i <= 4; i++) {
        w = 2 * pi * frequency[i]
        if (!(conductance[i] > 0)) fail("no conductance at " frequency[i] " Hz")
        x = (w * total - susceptance[i]) / conductance[i]
        c1[i] = (total - susceptance[i] / w) * (1 + x * x) / (x * x)
        r[i] = x / (w * c1[i])
        if (!(c1[i] > 0) || !(r[i] > 0) || !(c1[i] < total)) fail("no fit at " frequency[i] " Hz")
      }
      for (i = 2; i <= 4; i++)
        if (r[i] / r[3] > 1.02 || r[3] / r[i] > 1.02 || c1[i] / c1[3] > 1.02 || c1[3] / c1[i] > 1.02)
          fail(sprintf("fits disagree: R %.4g and %.4g Ohm, C1 %.4g and %.4g F", r[i], r[3], c1[i], c1[3]))
      printf "%.6e %.6e %.6e\n", r[3], c1[3], total - c1[3]
    }' "$data") || exit 1
  echo "bench: filter R, C1, C2 = $fit" >&2
  echo "filter $fit" >> "$params"
}

# Phase detector and pump at one trim code, enabled, with vctrl held by a source
pump_detector() {
  local trim=$1 vctrl=$2 bit
  for bit in 0 1 2; do
    pump_drive trim$bit "$(level $(( trim & (1 << bit) )))" 1k
  done
  pump_drive en "$vdd" 1k
  pump_drive preset 0 1k
  pump_drive tap_low 0 1k
  pump_drive tap_high 0 1k
  echo "vvctrl vctrl 0 dc $vctrl"
  echo "Xpfd vdd 0 ref fb up upb dn dnb pfd"
  echo "Xpump vdd 0 up upb dn dnb trim0 trim1 trim2 preset tap_low tap_high en vctrl chargepump"
}

# Width of the up and dn pulses for coincident reference and feedback edges
pump_overlap() {
  local params=$1 deck=$SIGNOFF_DIR/pump_overlap.sp log=$SIGNOFF_DIR/pump_overlap.log up down
  local edges
  edges=$(awk -v v="$vdd" 'BEGIN { printf "0 0 2n 0 2.1n %s 12n %s 12.1n 0 22n 0 22.1n %s 32n %s 32.1n 0", v, v, v, v }')
  {
    pump_deck_head "Phase detector reset overlap"
    echo ".options method=trap bypass=0"
    echo "vedge edge 0 pwl($edges)"
    echo "rref edge ref 200"
    echo "rfb edge fb 200"
    pump_detector 7 "$pump_middle"
    echo ".control"
    echo "set num_threads=1"
    echo "tran 2p 30n 0 5p"
    echo "meas tran up_width trig v(up) val=$(awk -v v="$vdd" 'BEGIN { print v / 2 }') td=20n rise=1 targ v(up) val=$(awk -v v="$vdd" 'BEGIN { print v / 2 }') td=20n fall=1"
    echo "meas tran dn_width trig v(dn) val=$(awk -v v="$vdd" 'BEGIN { print v / 2 }') td=20n rise=1 targ v(dn) val=$(awk -v v="$vdd" 'BEGIN { print v / 2 }') td=20n fall=1"
    echo "print up_width dn_width"
    echo ".endc"
    echo ".end"
  } > "$deck"
  run_deck "$deck"
  pump_check_measures "$log"
  up=$(pump_value "$log" up_width)
  down=$(pump_value "$log" dn_width)
  echo "bench: up and dn pulses of $up s and $down s" >&2
  awk -v u="$up" -v d="$down" 'BEGIN { exit !(u > 0 && d > 0 && u < 5e-9 && d < 5e-9) }' || {
    echo "bench: the reset pulses are not between 0 and 5 ns" >&2
    exit 1
  }
  echo "pfd_overlap $(awk -v u="$up" -v d="$down" 'BEGIN { printf "%.4e", (u + d) / 2 }')" >> "$params"
}

# Net pump charge of a reference cycle at a lock point, for coincident edges and for the feedback leading
# Ramps of the given 10-90% rise times over 0.8 drive the transistor phase detector through 200 Ohm, and a source
# holds vctrl. The first cycle sets the detector's state, the second has coincident edges and the third the feedback
# LEAD early. Each cycle is integrated over its whole 40 ns, since the pump's tail after a reset lasts several ns.
# The charge of the second cycle goes to the model, and the two together give the transistors' static offset.
pump_charge() {
  local params=$1 trim=$2 vctrl=$3 reference_rise=$4 feedback_rise=$5 lead=$6
  local deck=$SIGNOFF_DIR/pump_charge.sp log=$SIGNOFF_DIR/pump_charge.log half coincident leading applied
  half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
  {
    pump_deck_head "Pump charge at the lock point"
    echo ".options method=trap bypass=0"
    echo "vref_edge ref_source 0 pwl($(charge_edges "$reference_rise" 0))"
    echo "rref ref_source ref 200"
    echo "vfb_edge fb_source 0 pwl($(charge_edges "$feedback_rise" "$lead"))"
    echo "rfb fb_source fb 200"
    pump_detector "$trim" "$vctrl"
    echo ".control"
    echo "set num_threads=1"
    echo "tran 2p 122n 0 5p"
    echo "meas tran coincident_charge integ i(vvctrl) from=41n to=81n"
    echo "meas tran leading_charge integ i(vvctrl) from=81n to=121n"
    echo "meas tran reference_edge when v(ref)=$half rise=3"
    echo "meas tran feedback_edge when v(fb)=$half rise=3"
    echo "let applied_lead = reference_edge - feedback_edge"
    echo "print applied_lead"
    echo ".endc"
    echo ".end"
  } > "$deck"
  run_deck "$deck"
  pump_check_measures "$log"
  coincident=$(pump_value "$log" coincident_charge)
  leading=$(pump_value "$log" leading_charge)
  applied=$(pump_value "$log" applied_lead)

  # Find where the net charge crosses zero, on the line through the two cycles
  # A leading feedback edge lengthens dn, so it must add charge.
  transistor_offset=$(awk -v q0="$coincident" -v q1="$leading" -v e1="$applied" 'BEGIN {
    if (!(e1 > 0) || !(q1 > q0)) exit 1
    printf "%.4f", -q0 * e1 / (q1 - q0) * 1e12
  }') || {
    echo "bench: a feedback lead of $applied s moved the pump charge from $coincident C to $leading C" >&2
    exit 1
  }
  echo "# pump_charge from pump_charge (trim $trim, vctrl $vctrl V held, coincident edges of the run's rise times), schematic at $SIGNOFF_CORNER" >> "$params"
  echo "pump_charge $trim $vctrl $coincident" >> "$params"
  echo "pump_coincident_charge_fc = $(awk -v q="$coincident" 'BEGIN { printf "%.4f", q * 1e15 }')"
  echo "pump_leading_charge_fc = $(awk -v q="$leading" 'BEGIN { printf "%.4f", q * 1e15 }')"
}

# Edges for the charge run: three cycles from 2 ns with ramps of RISE/0.8, the third LEAD early
charge_edges() {
  awk -v v="$vdd" -v ramp="$(awk -v r="$1" 'BEGIN { print r / 0.8 }')" -v lead="$2" 'BEGIN {
    printf "0 0"
    for (k = 0; k < 3; k++) {
      t = 2e-9 + 40e-9 * k - (k == 2 ? lead : 0)
      printf " %.6e 0 %.6e %s %.6e %s %.6e 0", t - ramp / 2, t + ramp / 2, v, t + 20e-9 - ramp / 2, v, t + 20e-9 + ramp / 2
    }
  }'
}

# Output noise current with up asserted at the largest trim in mid-window
# A noiseless resistor to a source holds vctrl, and ngspice refers the vctrl noise to the test current source.
# The source is raised by the sink current, read from the static run, so vctrl sits at mid-window.
pump_noise() {
  local params=$1 deck=$SIGNOFF_DIR/pump_noise.sp log=$SIGNOFF_DIR/pump_noise.log up hold vctrl density
  up=$(awk -v v="$pump_middle" '$1 == "pump" && $2 == 7 && $3 - v < 1e-6 && v - $3 < 1e-6 { print $4 }' "$params")
  if [ -z "$up" ]; then
    echo "bench: no trim 7 current at $pump_middle V for the noise run" >&2
    exit 1
  fi
  hold=$(awk -v v="$pump_middle" -v i="$up" 'BEGIN { printf "%.6f", v + i * 1e5 }')
  {
    pump_deck_head "Pump output noise"
    echo ".options bypass=0"
    pump_drive up "$vdd" 200
    pump_drive upb 0 200
    pump_drive dn 0 200
    pump_drive dnb "$vdd" 200
    for bit in 0 1 2; do
      pump_drive trim$bit "$vdd" 1k
    done
    pump_drive en "$vdd" 1k
    pump_drive preset 0 1k
    pump_drive tap_low 0 1k
    pump_drive tap_high 0 1k
    echo "vhold hold 0 dc $hold"
    echo "rhold hold vctrl 100k noisy=0"
    echo "itest 0 vctrl dc 0 ac 1"
    echo "Xpump vdd 0 up upb dn dnb trim0 trim1 trim2 preset tap_low tap_high en vctrl chargepump"
    echo ".control"
    echo "set num_threads=1"
    echo "op"
    echo "let noise_vctrl = v(vctrl)"
    echo "print noise_vctrl"
    echo "noise v(vctrl) itest lin 1 1e6 1e6"
    echo "setplot noise1"
    echo "let noise_density = inoise_spectrum"
    echo "print noise_density"
    echo ".endc"
    echo ".end"
  } > "$deck"
  run_deck "$deck"
  vctrl=$(pump_value "$log" noise_vctrl)
  awk -v v="$vctrl" -v m="$pump_middle" 'BEGIN { exit !(v - m < 0.02 && m - v < 0.02) }' || {
    echo "bench: the noise run holds vctrl at $vctrl V, not $pump_middle V" >&2
    exit 1
  }
  density=$(pump_value "$log" noise_density)
  awk -v d="$density" 'BEGIN { exit !(d > 0) }' || {
    echo "bench: the pump noise density is $density" >&2
    exit 1
  }
  echo "bench: pump noise $density A/rtHz at 1 MHz, vctrl $vctrl V" >&2
  echo "pump_in2 $(awk -v d="$density" 'BEGIN { printf "%.4e", d * d }')" >> "$params"
}

# Unit current 4 us after a 2 us supply ramp from zero, against the operating point at the full supply
# The constant-gm loop also holds with no current, so the run starts every node at zero and needs its start-up path.
pump_unit_start() {
  local deck=$SIGNOFF_DIR/pump_start.sp log=$SIGNOFF_DIR/pump_start.log unit=@m.xpump.xmg_copy.msky130_fd_pr__nfet_01v8[id]
  local ramped settled
  {
    pump_deck_head "Pump unit current after a supply ramp" | sed 's/^vsupply .*/vsupply vdd 0 pwl(0 0 2u {vdd})/'
    echo ".options method=trap bypass=0"
    pump_idle_drives
    pump_drive en 0 1k
    pump_drive preset 0 1k
    pump_drive tap_low 0 1k
    pump_drive tap_high 0 1k
    echo "Xpump vdd 0 up upb dn dnb trim0 trim1 trim2 preset tap_low tap_high en vctrl chargepump"
    echo "Xfilter vdd 0 vctrl loopfilter"
    echo ".control"
    echo "set num_threads=1"
    echo "save $unit"
    echo "tran 1n 6u 0 5n uic"
    echo "meas tran ramped_unit find $unit at=6u"
    echo "alter @vsupply[pwl] = [ 0 $vdd 1 $vdd ]"
    echo "op"
    echo "let settled_unit = $unit"
    echo "print settled_unit"
    echo ".endc"
    echo ".end"
  } > "$deck"
  run_deck "$deck"
  pump_check_measures "$log"
  ramped=$(pump_value "$log" ramped_unit)
  settled=$(pump_value "$log" settled_unit)
  echo "bench: unit current $ramped A after the supply ramp, $settled A at the operating point" >&2
  awk -v r="$ramped" -v s="$settled" 'BEGIN {
    if (!(s > 0)) { print "bench: no unit current at the operating point" > "/dev/stderr"; exit 1 }
    error = 100 * (r - s) / s; if (error < 0) error = -error
    printf "unit_start_error_pct = %.4f\n", error
  }'
}

# End of a 100 ps control edge that starts at a time
edge_end() {
  awk -v t="$1" 'BEGIN { printf "%.6e", t + 1e-10 }'
}

# Settling of vctrl on the filter after each tap change, as the controller steps preset, tap_low, then tap_high
# Each tap is held for 272 reference cycles (10.88 us) from 10 ns, and vctrl is averaged over cycles 16 to 272 of
# each, the controller's counting window. The final values are operating points with the tap held.
pump_tap_settle() {
  local deck=$SIGNOFF_DIR/pump_taps.sp log=$SIGNOFF_DIR/pump_taps.log hold=10.88e-6
  local low_from low_to high_from high_to stop first second low_average low_final high_average high_final
  read -r first second low_from low_to high_from high_to stop < <(awk -v h="$hold" 'BEGIN {
    start = 10e-9; from = 16 / 25e6; to = 272 / 25e6
    printf "%.6e %.6e %.6e %.6e %.6e %.6e %.6e\n", start, start + h, start + from, start + to, start + h + from,
      start + h + to, start + 2 * h }')
  {
    pump_deck_head "Pump gain tap settling"
    echo ".options method=trap bypass=0"
    pump_idle_drives
    pump_drive en 0 1k
    pump_drive preset "$vdd" 1k
    echo "vtap_low tap_low_source 0 pwl(0 0 $first 0 $(edge_end "$first") $vdd $second $vdd $(edge_end "$second") 0)"
    echo "rtap_low tap_low_source tap_low 1k"
    echo "vtap_high tap_high_source 0 pwl(0 0 $second 0 $(edge_end "$second") $vdd)"
    echo "rtap_high tap_high_source tap_high 1k"
    echo "Xpump vdd 0 up upb dn dnb trim0 trim1 trim2 preset tap_low tap_high en vctrl chargepump"
    echo "Xfilter vdd 0 vctrl loopfilter"
    echo ".control"
    echo "set num_threads=1"
    echo "tran 1n $stop 0 10n"
    echo "meas tran low_average avg v(vctrl) from=$low_from to=$low_to"
    echo "meas tran high_average avg v(vctrl) from=$high_from to=$high_to"
    echo "alter @vtap_low[pwl] = [ 0 $vdd 1 $vdd ]"
    echo "op"
    echo "let low_final = v(vctrl)"
    echo "print low_final"
    echo "alter @vtap_low[pwl] = [ 0 0 1 0 ]"
    echo "alter @vtap_high[pwl] = [ 0 $vdd 1 $vdd ]"
    echo "op"
    echo "let high_final = v(vctrl)"
    echo "print high_final"
    echo ".endc"
    echo ".end"
  } > "$deck"
  run_deck "$deck"
  pump_check_measures "$log"
  low_average=$(pump_value "$log" low_average)
  low_final=$(pump_value "$log" low_final)
  high_average=$(pump_value "$log" high_average)
  high_final=$(pump_value "$log" high_final)
  awk -v la="$low_average" -v lf="$low_final" -v ha="$high_average" -v hf="$high_final" 'BEGIN {
    low = 1000 * (la - lf); if (low < 0) low = -low
    high = 1000 * (ha - hf); if (high < 0) high = -high
    printf "tap_low_settle_mv = %.4f\n", low
    printf "tap_high_settle_mv = %.4f\n", high
    printf "tap_settle_mv = %.4f\n", (low > high) ? low : high
  }'
}

# Set the pump's sweep levels over the control window, checking the parameter file
pump_levels() {
  local params=$1
  if [ -z "$params" ] || ! touch "$params"; then
    echo "bench: the pump measurements need a writable parameter file" >&2
    exit 1
  fi
  pump_low=0.45
  pump_high=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v - 0.75 }')
  pump_step=$(awk -v a="$pump_low" -v b="$pump_high" 'BEGIN { printf "%.6f", (b - a) / 4 }')
  pump_fine=$pump_step
  pump_sweep_end=$(awk -v a="$pump_low" -v s="$pump_step" 'BEGIN { printf "%.6f", a + 4.0001 * s }')
  pump_middle=$(awk -v a="$pump_low" -v s="$pump_step" 'BEGIN { printf "%.4f", a + 2 * s }')
  pump_push=1e-6
}

# Measure the static currents alone, for the trim steps
measure_pump_static() {
  local params=$1
  pump_levels "$params"
  echo "# pump and leak from pump_static, preset, taps and clamp from pump_preset, schematic at $SIGNOFF_CORNER" >> "$params"
  pump_static
  pump_static_records "$params"
}

# Measure the pump and filter and append their records to a parameter file
measure_pump_filter() {
  local params=$1
  pump_levels "$params"
  echo "# pump and leak from pump_static, preset, taps and clamp from pump_preset, filter from pump_filter, pfd_overlap from pump_overlap, pump_in2 from pump_noise (trim 7, up asserted, $pump_middle V), schematic at $SIGNOFF_CORNER" >> "$params"
  pump_static
  pump_static_records "$params"
  pump_filter "$params"
  pump_overlap "$params"
  pump_noise "$params"
}
