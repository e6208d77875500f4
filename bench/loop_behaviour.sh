#!/usr/bin/env bash
# Closed loop with chosen blocks behavioural, for closing the loop block by block.
# usage: loop_behaviour.sh CORNER [BLOCK ...]   (BLOCK from bench/behaviour, or "all")
set -euo pipefail

root=$(pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
corner=${1:?corner}
shift
blocks=(refbuf pfd lockwin cp_bias cp_prop cp_int loopfilter vi_window bank_driver ringosc div2 div58 outbuf dcm_filter dcm_dac dcm_comp)
behavioural=("$@")
[ "${behavioural[0]:-}" = all ] && behavioural=("${blocks[@]}")

case $corner in
  tt) process=tt vdd=1.8 temp=27 rescap=res_typical__cap_typical res=nom cap=nom ;;
  ss) process=ss vdd=1.71 temp=125 rescap=res_high__cap_high res=high cap=high ;;
  ff) process=ff vdd=1.89 temp=-40 rescap=res_low__cap_low res=low cap=low ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac

tag=$(IFS=-; echo "${*:-none}")
dir=$root/build/behaviour/$corner/$tag
mkdir -p "$dir"
models=$PDK_ROOT/sky130A/libs.tech/combined

# models as the sign-off header gives them
{
  echo "* $corner"
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for f in parameters_fet_$process parameters_res_$res parameters_cap_$cap models_global models_fet \
           models_bjt models_diodes models_resistors models_capacitors; do
    echo ".include $models/continuous/$f.spice"
  done
  echo ".include $models/corners/$process.spice"
  echo ".include $models/corners/$process/specialized_cells.spice"
  echo ".include $models/rescap/$rescap.spice"
  echo ".include $models/rescap/${rescap}__lin.spice"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
} > "$dir/header.spice"

# transistor cells, with the chosen ones replaced
{
  cat "$root/bench/behaviour/common.spice"
  for block in "${blocks[@]}"; do
    if [[ " ${behavioural[*]:-} " == *" $block "* ]]; then
      cat "$root/bench/behaviour/$block.spice"
    else
      [ -f "$root/spice/$block.spice" ] || { echo "spice/$block.spice is not written yet" >&2; exit 1; }
      cat "$root/spice/$block.spice"
    fi
  done
} > "$dir/cells.spice"

ring=0
[[ " ${behavioural[*]:-} " == *" ringosc "* ]] && ring=1
SIGNOFF_DIR=$dir SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice \
SIGNOFF_VDD=$vdd SIGNOFF_CORNER=$corner LOOP_BEHAVIOURAL_RING=$ring \
  bash "$root/bench/loop.sh" | tee "$dir/figures.txt"
