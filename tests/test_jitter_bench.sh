#!/usr/bin/env bash
# Known-answer tests of the jitter measurements' record helpers in bench/blocks.sh
set -u

source bench/blocks.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

fail() {
  echo "FAIL $1"
  failures=$((failures + 1))
}

# near GOT EXPECTED RELATIVE WHAT
near() {
  awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN { d = (a - b) / b; exit !(a != "" && d <= t && d >= -t) }' ||
    fail "$4 is '$1', expected $2"
}

# vi for a frequency, on rows listed out of order, with a decoy at another vp
blocks_vdd=1.8
cat >"$work/rows.txt" <<EOF
ring 1 1.4 0.9 1000e6
ring 1 0.4 0.9 600e6
ring 1 0.9 0.9 800e6
ring 1 0.9 1.1 900e6
ring 1 0.4 1.1 700e6
ring 1 1.4 1.1 1100e6
ring 2 0.9 0.9 500e6
ring 2 1.4 0.9 550e6
EOF
read -r vi hz <<<"$(blocks_ring_vi 1 700e6 "$work/rows.txt")"
near "$vi" 0.65 1e-3 "vi for 700 MHz"
near "$hz" 700e6 1e-6 "frequency at that vi"
read -r vi hz <<<"$(blocks_ring_vi 1 900e6 "$work/rows.txt")"
near "$vi" 1.15 1e-3 "vi for 900 MHz"
read -r vi hz <<<"$(blocks_ring_vi 1 1.2e9 "$work/rows.txt")"
near "$vi" 1.4 1e-6 "vi held at the grid's end"
near "$hz" 1000e6 1e-6 "frequency at the grid's end"
blocks_ring_vi 3 800e6 "$work/rows.txt" >/dev/null 2>&1 && fail "a band without rows gave a vi"
# grid levels that print shorter than they are written, as the ring tables' thirds do
cat >"$work/thirds.txt" <<EOF
ring 0 0.35 0.9 600e6
ring 0 0.533333333 0.9 660e6
ring 0 0.716666667 0.9 720e6
ring 0 0.9 0.9 780e6
ring 0 1.06666667 0.9 840e6
EOF
read -r vi hz <<<"$(blocks_ring_vi 0 800e6 "$work/thirds.txt")"
near "$vi" 0.955556 1e-3 "vi for 800 MHz between grid thirds"
read -r vi hz <<<"$(blocks_ring_vi 1 800e6)"
near "$vi" 0.9 1e-6 "vi without rows"

# idle and pulsed noise currents: 3 and 5 pA/rtHz on leave 4 pA/rtHz for the pulses
printf ' frequency onoise_spectrum\n 1e3 3e-12\n 1e6 3e-12\n 1e9 3e-12\n' >"$work/idle.txt"
printf ' frequency onoise_spectrum\n 1e3 5e-12\n 1e6 5e-12\n 1e9 2e-12\n' >"$work/on.txt"
blocks_pulse_split vp "$work/idle.txt" "$work/on.txt" >"$work/split.txt" || fail "pulse split failed"
near "$(awk '$1 == "current" && $2 == "vp" && $4 == "1e6" { print $5 }' "$work/split.txt")" 3e-12 1e-6 "idle current"
near "$(awk '$1 == "pulsed" && $2 == "vp" && $4 == "1e6" { print $5 }' "$work/split.txt")" 4e-12 1e-6 "pulsed current"
[ "$(awk '$1 == "pulsed" && $4 == "1e9" { print $5 + 0 }' "$work/split.txt")" = 0 ] ||
  fail "on below idle should leave no pulsed noise"
[ "$(wc -l <"$work/split.txt")" = 6 ] || fail "pulse split wrote $(wc -l <"$work/split.txt") records, not 6"
printf ' frequency onoise_spectrum\n 1e3 5e-12\n 2e6 5e-12\n 1e9 5e-12\n' >"$work/shifted.txt"
blocks_pulse_split vp "$work/idle.txt" "$work/shifted.txt" >/dev/null 2>&1 && fail "unequal frequencies passed"
printf ' frequency onoise_spectrum\n 1e3 5e-12\n 1e6 x\n 1e9 5e-12\n' >"$work/garbled.txt"
blocks_pulse_split vp "$work/idle.txt" "$work/garbled.txt" >/dev/null 2>&1 && fail "a garbled table passed"
blocks_pulse_split vp "$work/idle.txt" "$work/missing.txt" >/dev/null 2>&1 && fail "a missing table passed"

# edge timing: 0.36 V in 20 ps is 1.8e10 V/s, 1 uV/rtHz flat to 100 MHz is 10 mV rms,
# so 0.5556 ps an edge and sqrt(2 sigma^2 / 50 MHz) = 1.1111e-16 s/rtHz
awk 'BEGIN { print " frequency onoise_spectrum"; for (k = 0; k <= 20; k++) printf " %g 1e-6\n", k * 5e6 }' \
  >"$work/spectrum.txt"
printf 'ref_t40 = 5e-9\nref_t60 = 5.02e-9\nref_out_v = 0.9\n' >"$work/edge.values"
blocks_edge_timing "$work/edge.values" "$work/spectrum.txt" 1.8 50e6 >"$work/edge.txt" || fail "edge timing failed"
near "$(awk '$1 == "timing" && $3 == "1e3" { print $4 }' "$work/edge.txt")" 1.1111e-16 1e-3 "edge timing density"
near "$(awk '$1 == "timing" && $3 == "1e9" { print $4 }' "$work/edge.txt")" 1.1111e-16 1e-3 "edge timing density, far end"
printf 'ref_t40 = 5.02e-9\nref_t60 = 5e-9\nref_out_v = 0.9\n' >"$work/swapped.values"
blocks_edge_timing "$work/swapped.values" "$work/spectrum.txt" 1.8 50e6 >/dev/null 2>&1 && fail "swapped edge times passed"
printf 'ref_t40 = 5e-9\nref_t60 = 5.02e-9\n' >"$work/nolevel.values"
blocks_edge_timing "$work/nolevel.values" "$work/spectrum.txt" 1.8 50e6 >/dev/null 2>&1 && fail "a missing level passed"
printf 'ref_t40 = 5e-9\nref_t60 = 5.02e-9\nref_out_v = 1.3\n' >"$work/offlevel.values"
blocks_edge_timing "$work/offlevel.values" "$work/spectrum.txt" 1.8 50e6 >/dev/null 2>&1 && fail "refo off its threshold passed"
printf ' frequency onoise_spectrum\n' >"$work/empty.txt"
blocks_edge_timing "$work/edge.values" "$work/empty.txt" 1.8 50e6 >/dev/null 2>&1 && fail "an empty noise table passed"

if [ $failures -gt 0 ]; then
  echo "$failures jitter bench checks failed"
  exit 1
fi
echo "jitter bench checks passed"
