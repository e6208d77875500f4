#!/usr/bin/env bash
# Logic bench: the Verilated controller closed around the loop model, prints failures and cases
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

if ! make --no-print-directory logic >"$work/build.log" 2>&1; then
    cat "$work/build.log" >&2
    echo "logic: build failed" >&2
    exit 1
fi

# params_tt.txt is a fixed plant for checking the logic, not the figures of a corner
status=0
timeout 600 build/bin/logic_bench tests/cases/params_tt.txt >"$work/logic.log" || status=$?
cat "$work/logic.log"
if [ "$status" -ne 0 ]; then
    echo "logic: the bench stopped with status $status" >&2
    exit 1
fi
if ! grep -q '^cases = [0-9][0-9]*$' "$work/logic.log"; then
    echo "logic: the bench did not finish" >&2
    exit 1
fi
