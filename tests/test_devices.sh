#!/usr/bin/env bash
# Transistor count of a subcircuit: known answers, broken files, and bank_driver's budget.
set -u
failures=0

fail() {
  echo "FAIL $1"
  failures=$((failures + 1))
}

count() { awk -v top="$1" -f tools/devices.awk "$2" 2>/dev/null; }

# known answers, top and inner cells
[ "$(count top tests/cases/devices_nested.spice)" = "transistors = 11" ] || fail "nested count"
[ "$(count pair tests/cases/devices_nested.spice)" = "transistors = 3" ] || fail "inner count"

# broken inputs must fail
for broken in "top tests/cases/devices_unknown.spice" "top tests/cases/devices_open.spice" \
    "absent tests/cases/devices_nested.spice" "top tests/cases/no_such_file.spice"; do
  set -- $broken
  if count "$1" "$2" >/dev/null; then
    fail "count of $1 in $2 should fail"
  fi
done
if awk -f tools/devices.awk tests/cases/devices_nested.spice >/dev/null 2>&1; then
  fail "a count without a top should fail"
fi

# bank_driver's budget, at most 180 transistors
line=$(count bank_driver spice/bank_driver.spice)
value=${line#transistors = }
if ! [[ "$value" =~ ^[0-9]+$ ]] || [ "$value" -gt 180 ]; then
  fail "bank_driver has '$value' transistors, more than 180 or unread"
fi

if [ "$failures" -gt 0 ]; then
  echo "devices: $failures failures"
  exit 1
fi
echo "devices: all tests passed (bank_driver $value transistors)"
