#!/usr/bin/env bash
# Known-answer tests of the offset bench's zero search, on a synthetic detector in plain ngspice.
set -u

source bench/offset.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

fail() {
  echo "FAIL $1"
  failures=$((failures + 1))
}

# expect NAME VALUE TOLERANCE LOG
expect() {
  local got
  got=$(offset_value "$1" "$4" 2>/dev/null)
  if [ -z "$got" ] || ! awk -v a="$got" -v b="$2" -v t="$3" 'BEGIN { d = a - b; exit !(d <= t && d >= -t) }'; then
    fail "$1 is '$got', expected $2"
  fi
}

# The pump charges vi by k_up (or k_dn) times the gap between the two edges in a window
# around each rising edge, so the charge per cycle is k vdd x for a phase error x, and
# the leakage a + b vi adds its own charge. The zero lies at -leak T / (k vdd).
# deck NAME K_UP K_DN LEAK_A LEAK_B RING_LOW RING_HIGH [broken]
deck() {
  local name=$1 k_up=$2 k_dn=$3 leak_a=$4 leak_b=$5 ring_low=$6 ring_high=$7 broken=${8:-}
  local fb=fb held=fbheld pump="$k_up * max(v(refo) - v(fb), 0) - $k_dn * max(v(fb) - v(refo), 0)"
  case $broken in
    no_edges) fb=fbsrc held=fb ;;
    swapped) pump="$k_dn * max(v(fb) - v(refo), 0) - $k_up * max(v(refo) - v(fb), 0)" ;;
  esac
  cat >"$work/$name.sp" <<EOF
* synthetic detector $name
.param vdd=1.8
vdd vdd 0 {vdd}
vref refo 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vfb $fb 0 pwl(0 0 1n 0)
rfb $fb 0 1k
vheld $held 0 0
vgrid grid 0 pwl(0 0 1n 0)
rgrid grid 0 1k
vwindow window 0 pulse(0 1 2n 10p 10p 6.5n 20n)
rwindow window 0 1k
vforce_i vi 0 0.35
bpump 0 vi i = v(window) * ($pump) + $leak_a + $leak_b * v(vi)
$(offset_control 0.35 1.4 "$ring_low" "$ring_high")
.end
EOF
}

# run NAME: the zero search on the synthetic deck, in the work folder
run() {
  (cd "$work" && : >cpu.txt && offset_run "$1" >/dev/null 2>&1)
}

# slopes 5 and 4 uA; leakage -10 nA at 0.35 V and +30 nA at 1.4 V, so the zeros lie at
# +40 ps and -150 ps, and the high end is the worse
deck high_worse 2.777778e-6 2.222222e-6 -23.33333e-9 38.09524e-9 0 0
run high_worse || fail "high_worse did not run"
expect static_phase_low_ps 40 0.5 "$work/high_worse.log"
expect static_phase_high_ps -150 0.5 "$work/high_worse.log"
expect static_phase_ps 150 0.5 "$work/high_worse.log"
expect slope_low_ua 4.5 0.05 "$work/high_worse.log"
expect ileak_vi_low_na -10 0.01 "$work/high_worse.log"
expect ileak_vi_high_na 30 0.01 "$work/high_worse.log"
expect ileak_vi_na 30 0.01 "$work/high_worse.log"

# the ring's leakage is added: -30 nA of the circuit's own and -10 nA of the ring at the
# low end (+160 ps), +10 nA and none at the high end (-50 ps), so the low end is the worse
deck low_worse 2.777778e-6 2.222222e-6 -43.33333e-9 38.09524e-9 -10e-9 0
run low_worse || fail "low_worse did not run"
expect static_phase_low_ps 160 0.5 "$work/low_worse.log"
expect static_phase_high_ps -50 0.5 "$work/low_worse.log"
expect static_phase_ps 160 0.5 "$work/low_worse.log"
expect ileak_vi_low_na -40 0.01 "$work/low_worse.log"
expect ileak_vi_high_na 10 0.01 "$work/low_worse.log"
expect ileak_vi_na 40 0.01 "$work/low_worse.log"

# bad inputs must fail
deck no_edges 2.777778e-6 2.222222e-6 -23.33333e-9 38.09524e-9 0 0 no_edges
run no_edges && fail "a divided clock without edges passed"
deck swapped 2.777778e-6 2.222222e-6 -23.33333e-9 38.09524e-9 0 0 swapped
run swapped && fail "a pump of the wrong sign passed"
echo "width = 1" >"$work/garbled.log"
offset_value static_phase_ps "$work/garbled.log" >/dev/null 2>&1 && fail "a log without the figure gave a value"
echo "static_phase_ps = 1.2.3" >"$work/garbled.log"
offset_value static_phase_ps "$work/garbled.log" >/dev/null 2>&1 && fail "a garbled figure gave a value"

if [ $failures -gt 0 ]; then
  echo "$failures offset test(s) failed"
  exit 1
fi
echo "offset tests passed"
