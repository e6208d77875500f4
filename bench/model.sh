#!/usr/bin/env bash
# Loop model benches: the block measurements at this corner, then the model's bandwidth and
# cold lock with the jitter estimate at ss (model), its supply and temperature drift runs
# (drift), or the jitter estimate alone at any corner (jitter)
set -euo pipefail

mode=${1:-model}
case $mode in
  model | drift | jitter) ;;
  *) echo "model: unknown mode '$mode' (model, drift or jitter)" >&2; exit 2 ;;
esac
root=$(pwd)
source "$root/bench/blocks.sh"
blocks_setup
dir=$SIGNOFF_DIR
# The sign-off gives each bench one core, so its runs go one at a time unless MODEL_JOBS asks
# for more while working on a single bench.
jobs=${MODEL_JOBS:-1}
# every third band; params fill interpolates the rest
bands="0 3 6 9 12 15"
qsw_codes="6 11 16 21"
# The jitter limit is stated at ss, so the model bench adds the ring's ISF and the blocks'
# noise there only.
jitter_corners=${JITTER_CORNERS:-ss}
noise=0
if [ "$mode" = jitter ] || { [ "$mode" = model ] && [[ " $jitter_corners " == *" $SIGNOFF_CORNER "* ]]; }; then
  noise=1
fi
: >"$dir/blocks_cpu.txt"

# An early exit still waits for the runs in flight, so none outlives the bench.
trap wait EXIT

# background jobs, each a measurement function with its own records, log and status
launch() {
  local name=$1
  shift
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
  rm -f "$dir/part_$name.status"
  (
    set +e
    "$@" >"$dir/part_$name.txt" 2>"$dir/part_$name.err"
    echo $? >"$dir/part_$name.status"
  ) &
  parts+=("$name")
}

finished() {
  while [ ! -f "$dir/part_$1.status" ]; do
    [ -n "$(jobs -rp)" ] || return 1
    wait -n || true
  done
  [ "$(cat "$dir/part_$1.status")" = 0 ]
}

# The corner's own header already sits at a drift end at ss (slow) and ff (fast),
# so that table is the corner's ring table under another label.
drift_end() {
  case "$(grep -E '^\.temp |^\.param vdd=' "$SIGNOFF_HEADER" | sort | tr '\n' ' ')" in
    ".param vdd=1.71 .temp 125 ") echo slow ;;
    ".param vdd=1.89 .temp -40 ") echo fast ;;
    *) echo none ;;
  esac
}
relabel() {
  finished ring || return 1
  sed "s/^ring /ring_$1 /" "$dir/part_ring.txt"
}

# measurements that need nothing else
parts=()
end=$(drift_end)
launch ring measure_ring $bands
if [ "$mode" = drift ]; then
  for side in slow fast; do
    if [ "$end" = $side ]; then
      continue
    fi
    launch ring_$side measure_ring_drift $side $bands
  done
fi
launch pumps measure_pumps
launch passives measure_passives
launch vmid measure_vmid
for code in $qsw_codes; do
  launch qsw$code measure_qsw "$code"
done
launch vi_window measure_vi_window
if [ "$noise" = 1 ]; then
  launch refnoise measure_reference_noise
fi

# measurements in the band nearest 800 MHz at vmid, at its pump code
if ! finished ring; then
  wait
  cat "$dir/part_ring.err" >&2
  echo "model: the ring table failed" >&2
  exit 1
fi
band=$("$blocks_tool" nearest "$dir/part_ring.txt" --vdd "$SIGNOFF_VDD" --hz 800e6 | awk '{ print $3 }')
blocks_band=$band
code=$((blocks_icp_base + band))
if [ "$mode" = drift ] && [ "$end" != none ]; then
  relabel "$end" >"$dir/part_ring_$end.txt"
  echo 0 >"$dir/part_ring_$end.status"
  : >"$dir/part_ring_$end.err"
  parts+=("ring_$end")
fi
launch varactors measure_varactors "$band" "$dir/part_ring.txt"
launch divider measure_divider "$band" "$dir/part_ring.txt"
launch leakage measure_leakage "$code"
launch reset measure_reset "$code"
launch lockwin measure_lockwin "$code"
if [ "$mode" = drift ]; then
  launch unit measure_unit "$band" "$dir/part_ring.txt"
  launch ramp measure_ramp "$band"
elif [ "$noise" = 1 ]; then
  launch ringnoise measure_ring_noise "$band" "$dir/part_ring.txt"
  launch tuningnoise measure_tuning_noise "$code"
fi
wait

# every part must have passed
failed=0
for name in "${parts[@]}"; do
  if [ "$(cat "$dir/part_$name.status" 2>/dev/null)" != 0 ]; then
    echo "model: measurement $name failed" >&2
    cat "$dir/part_$name.err" >&2
    failed=1
  fi
done
[ $failed = 0 ] || exit 1

# parameter file
{
  echo "# loop model parameters at $SIGNOFF_CORNER from the block runs of the model bench (schematic)"
  echo "corner $SIGNOFF_CORNER"
  echo "vdd $SIGNOFF_VDD"
  echo "temp $SIGNOFF_TEMP"
  echo "fref $blocks_fref"
  for name in vmid passives varactors leakage reset divider lockwin vi_window ramp pumps unit; do
    [ ! -f "$dir/part_$name.status" ] || cat "$dir/part_$name.txt"
  done
  for code in $qsw_codes; do
    cat "$dir/part_qsw$code.txt"
  done
  cat "$dir/part_ring.txt"
  if [ "$mode" = drift ]; then
    cat "$dir/part_ring_slow.txt" "$dir/part_ring_fast.txt"
  fi
} >"$dir/params.txt.part"
"$blocks_tool" check "$dir/params.txt.part" >/dev/null
mv "$dir/params.txt.part" "$dir/params.txt"
echo "model: $dir/params.txt, band $band for 800 MHz at vmid" >&2

# noise sources for the jitter estimate
if [ "$noise" = 1 ]; then
  cat "$dir/part_ringnoise.txt" "$dir/part_tuningnoise.txt" "$dir/part_refnoise.txt" >"$dir/noise.txt"
fi

# CPU seconds of the measurements, by group
awk '{ cpu = $2 + $3; total += cpu
       group = $1; sub(/^param_/, "", group); sub(/(_[ab]|_b[0-9]+|_pilot|_coarse|_fine|[0-9]+.*)$/, "", group)
       sum[group] += cpu
       if (group ~ /noise/) noise += cpu }
     END { for (g in sum) printf "cpu_%s_s = %.1f\n", g, sum[g]; printf "cpu_s = %.1f\n", total
           if (noise > 0) printf "cpu_jitter_s = %.1f\n", noise }' \
  "$dir/blocks_cpu.txt" | sort

# the model's figures
if ! make -s -C "$root" build/bin/pllmodel >/dev/null 2>&1 || [ ! -x "$root/build/bin/pllmodel" ]; then
  echo "model: build/bin/pllmodel is not built, so the bench stops after params.txt" >&2
  exit 1
fi
case $mode in
  model) (cd "$dir" && "$root/build/bin/pllmodel" summary params.txt) ;;
  drift) (cd "$dir" && "$root/build/bin/pllmodel" drift-summary params.txt) ;;
esac
if [ "$noise" = 1 ]; then
  cat "$dir/param_ringnoise.figures"
  (cd "$dir" && "$root/build/bin/pllmodel" jitter params.txt --noise noise.txt --spectrum jitter_spectrum.txt)
fi
