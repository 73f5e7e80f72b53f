# Corner header and ngspice start-up for runs outside the sign-off

kit=$PDK_ROOT/sky130A/libs.tech/combined

# Write a corner's header from the kit's combined library, as the sign-off does
# kit_header TITLE PROCESS RES CAP VDD TEMP FILE [PARAMETER VALUE]; R and C are low, high or typical.
kit_header() {
  local title=$1 process=$2 res=$3 cap=$4 vdd=$5 temp=$6 file=$7 parameter=${8:-} value=${9:-} rescap include
  rescap=res_${res}__cap_${cap}
  if [ "$res" = typical ] || [ "$cap" = typical ]; then
    if [ "$res" != "$cap" ]; then
      echo "kit: typical R goes only with typical C in the kit's library" >&2
      return 2
    fi
    rescap=res_typical__cap_typical
  fi
  {
    echo "* $title"
    echo ".param MC_MM_SWITCH=0"
    echo ".param MC_PR_SWITCH=0"
    echo ".param corner_factor=1"
    echo ".param process_mc_factor=1"
    echo ".param mismatch_factor=1"
    echo ".include $kit/continuous/parameters_fet_$process.spice"
    echo ".include $kit/continuous/parameters_res_$(kit_level "$res").spice"
    echo ".include $kit/continuous/parameters_cap_$(kit_level "$cap").spice"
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
    if [ -n "$parameter" ]; then
      echo ".param $parameter=$value"
    fi
  } > "$file"

  # Check every file that the header includes
  while read -r include; do
    if [ ! -e "$include" ]; then
      echo "kit: the kit has no $include" >&2
      return 2
    fi
  done < <(sed -n 's/^\.include //p' "$file")
}

# Name of an R or C level in the kit's parameter files
kit_level() {
  if [ "$1" = typical ]; then echo nom; else echo "$1"; fi
}
