#!/usr/bin/env bash
# CPU table of a sign-off run: known sums per corner, and broken or empty folders.
set -u
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

fail() {
  echo "FAIL $1"
  failures=$((failures + 1))
}

# a run with one bench at two corners, samples and a temperature run, a deck bench and a fault
run=$work/run
mkdir -p "$run/spec/osc/tt" "$run/spec/osc/ss" "$run/spec/osc/ss_temp_-40" "$run/spec/monitor/ff_sample_1" \
  "$run/spec/monitor/ff_sample_2" "$run/spec/div2/tt" "$run/faults/cut/spec/osc/tt"
echo "10.5 0.5" >"$run/spec/osc/tt/band1.time"
echo "20 1" >"$run/spec/osc/tt/band2.time"
echo "100 2" >"$run/spec/osc/ss/band1.time"
echo "7 1" >"$run/spec/osc/ss_temp_-40/band1.time"
echo "3 0" >"$run/spec/monitor/ff_sample_1/sweep.time"
echo "4 0" >"$run/spec/monitor/ff_sample_2/sweep.time"
echo "50 0" >"$run/faults/cut/spec/osc/tt/band1.time"
out=$(bash doc/cpu_table.sh "$run" 2>&1)
echo "$out" | grep -qx '| osc | 32 | 110 | - | 142 |' || fail "osc row: $out"
echo "$out" | grep -qx '| monitor | - | - | 7 | 7 |' || fail "monitor row: $out"
echo "$out" | grep -qx '| div2 | no times written | | | |' || fail "deck bench row: $out"
echo "$out" | grep -qx "| planted faults' reruns | | | | 50 |" || fail "fault row: $out"

# a garbled time file, a missing folder and a run without any time must fail
echo "abc" >"$run/spec/osc/tt/band3.time"
bash doc/cpu_table.sh "$run" >/dev/null 2>&1 && fail "garbled time file accepted"
bash doc/cpu_table.sh "$work/absent" >/dev/null 2>&1 && fail "missing run accepted"
mkdir -p "$work/empty/spec/div2/tt"
bash doc/cpu_table.sh "$work/empty" >/dev/null 2>&1 && fail "run without times accepted"

if [ "$failures" -gt 0 ]; then
  echo "cpu table: $failures failures"
  exit 1
fi
echo "cpu table: all tests passed"
