#!/usr/bin/env bash
# Command-line tests of trackmeas: known answers, and every bad input must fail.
set -u

tool=${1:?usage: test_track_cli.sh TRACKMEAS}
cases=tests/cases
failures=0

fail() {
  echo "FAIL $1"
  failures=$((failures + 1))
}

# figure NAME OUTPUT: the value printed as 'NAME = value'
figure() {
  awk -F' = ' -v n="$1" '$1 == n { print $2 }' <<< "$2"
}

# expect NAME VALUE TOLERANCE OUTPUT
expect() {
  local got
  got=$(figure "$1" "$4")
  if [ -z "$got" ] || ! awk -v a="$got" -v b="$2" -v t="$3" 'BEGIN { d = a - b; exit !(d <= t && d >= -t) }'; then
    fail "$1 is '$got', expected $2"
  fi
}

# status CODE NAME COMMAND...: the command must exit with CODE
status() {
  local code=$1 name=$2
  shift 2
  "$@" > /dev/null 2>&1
  local got=$?
  [ "$got" -eq "$code" ] || fail "$name exited with $got, expected $code"
}

# slewed unit
out=$("$tool" unit $cases/track_unit.txt --vdd 1.8) || fail "unit on track_unit.txt"
expect unit_monotonic 1 0 "$out"
expect unit_step_pct 12.5 1e-6 "$out"
expect unit_x_3 0.6 1e-9 "$out"
expect unit_g_6_v 1.8 1e-9 "$out"
expect unit_top_ppm_per_mv 4.7619 1e-3 "$out"

out=$("$tool" unit $cases/track_unit_bump.txt --vdd 1.8) || fail "unit on track_unit_bump.txt"
expect unit_monotonic 0 0 "$out"
expect unit_rise_max_ppm 20 1e-3 "$out"
out=$("$tool" unit $cases/track_unit_bump.txt --vdd 1.8 --tolerance-ppm 25) || fail "unit with a tolerance"
expect unit_monotonic 1 0 "$out"

# vi window, in both orders of the file
for file in track_window.txt track_window_reversed.txt; do
  out=$("$tool" window $cases/$file --vmid 0.9 --vt-hi 1.15 --vt-lo 0.7) || fail "window on $file"
  expect track_margin_min_steps 0.05 1e-9 "$out"
  expect track_margin_band 8 0 "$out"
  expect vt_hi_share_min 0.6 1e-9 "$out"
  expect vt_lo_share_min 0.45 1e-9 "$out"
  expect vt_lo_share_b11 0.5 1e-9 "$out"
done

# bad input fails, and never prints a figure
status 1 "a missing file" "$tool" unit $cases/no_such_file.txt --vdd 1.8
status 1 "a garbled unit file" "$tool" unit $cases/track_unit_garbled.txt --vdd 1.8
status 1 "a unit curve short of vdd" "$tool" unit $cases/track_unit.txt --vdd 1.9
status 1 "a garbled window file" "$tool" window $cases/track_window_garbled.txt --vmid 0.9 --vt-hi 1.15 --vt-lo 0.7
status 1 "a window file without a point" "$tool" window $cases/track_window_missing.txt --vmid 0.9 --vt-hi 1.15 --vt-lo 0.7
status 1 "swapped thresholds" "$tool" window $cases/track_window.txt --vmid 0.9 --vt-hi 0.7 --vt-lo 1.15
status 2 "no vdd" "$tool" unit $cases/track_unit.txt
status 2 "an unknown command" "$tool" bands $cases/track_unit.txt
status 2 "no command" "$tool"
if out=$("$tool" window $cases/track_window_missing.txt --vmid 0.9 --vt-hi 1.15 --vt-lo 0.7 2>/dev/null); then
  fail "a window file without a point passed"
elif [ -n "$out" ]; then
  fail "a failed window run printed figures"
fi

if [ "$failures" -eq 0 ]; then
  echo "trackmeas command line: all tests passed"
else
  echo "trackmeas command line: $failures failed"
  exit 1
fi
