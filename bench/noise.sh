#!/usr/bin/env bash
# Ring phase noise at 800 MHz from the impulse sensitivity function and device noise
set -euo pipefail

root=$(pwd)
source "$root/bench/blocks.sh"
blocks_setup
dir=$SIGNOFF_DIR
# The loop is taken as a first-order high pass at its 2 MHz bandwidth for the jitter figure.
loop_corner_hz=2e6
: >"$dir/blocks_cpu.txt"

# Pilot periods of bands 0 and 15

pilot_deck() {
  local name=$1 band=$2
  {
    blocks_head "ring period in band $band at $blocks_corner"
    cat <<EOF
vvi vis 0 {vdd/2}
rvi vis vi 100
vvp vps 0 {vdd/2}
rvp vps vp 100
$(blocks_ring_instance "$band")
$(blocks_ring_loads)

.control
set num_threads=1
option klu
option rshunt=1e12
option numdgt=12
save v(ck)
tran 20p 40n 0 20p
meas tran edge_a when v(ck)=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }') rise=4
meas tran edge_b when v(ck)=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }') rise=7
let period_s = (edge_b - edge_a) / 3
print period_s
.endc
.end
EOF
  } >"$dir/$name.sp"
}

for band in 0 15; do
  pilot_deck pilot_b$band $band
  blocks_run pilot_b$band
  blocks_values pilot_b$band
  value=$(awk '$1 == "period_s" { print $3 }' "$dir/pilot_b$band.values")
  [ -n "$value" ] || { echo "noise: no period in band $band" >&2; exit 1; }
  eval "period_$band=$value"
done

# nearest band to 800 MHz, each unit adding the same period
band=$(awk -v a="$period_0" -v b="$period_15" 'BEGIN {
  step = (b - a) / 15
  if (!(step > 0)) exit 1
  k = int((1 / 800e6 - a) / step + 0.5)
  if (k < 0) k = 0
  if (k > 15) k = 15
  print k }') || { echo "noise: bands 0 and 15 do not slow down" >&2; exit 1; }
blocks_ring_period=$(awk -v a="$period_0" -v b="$period_15" -v k="$band" 'BEGIN { printf "%.6e", a + k * (b - a) / 15 }')

# Ring noise at vi = vp = VDD/2, as the model bench measures it at its locked vi

measure_ring_noise "$band" >"$dir/ring_noise.txt"
cat "$dir/param_ringnoise.figures"
grep -E '^lf ' "$dir/param_ringnoise.lf" >&2
carrier=$(awk '$1 == "period_s" { printf "%.6e", 1 / $3 }' "$dir/param_ringnoise.bias")
"$blocks_isf_tool" noise "$dir/param_ringnoise.manifest" --carrier "$carrier" --corner $loop_corner_hz |
  grep -E '^jitter_highpass_ps = '
awk '{ cpu += $2 + $3 } END { printf "cpu_s = %.1f\n", cpu }' "$dir/blocks_cpu.txt"
