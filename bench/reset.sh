#!/usr/bin/env bash
# Icarus reset test of the controller, prints unknown_outputs
set -euo pipefail
cd "$(dirname "$0")/.."

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "reset: $tool not found" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-build/reset}
mkdir -p "$work"
log="$work/reset.log"

iverilog -g2012 -Wall -Wno-timescale -o "$work/reset.vvp" -s reset_tb tests/reset/reset_tb.sv rtl/*.sv
status=0
timeout 600 vvp -n "$work/reset.vvp" > "$log" || status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
    echo "reset: simulation failed with status $status" >&2
    exit 1
fi

# Only a finished run gives a figure
result=$(sed -n 's/^reset test done: \([0-9][0-9]*\) unknown output bits, \([0-9][0-9]*\) reset value errors$/\1 \2/p' "$log")
if [ -z "$result" ]; then
    echo "reset: the testbench did not finish" >&2
    exit 1
fi
read -r unknown value_errors <<< "$result"

echo "unknown_outputs = $unknown"
if [ "$value_errors" -ne 0 ]; then
    echo "reset: $value_errors outputs take the wrong value in reset" >&2
    exit 1
fi
