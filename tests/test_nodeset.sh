#!/usr/bin/env bash
# Tests of blocks_nodeset (bench/blocks.sh) on a three-resistor divider whose far node is
# preset: with 1.8 V through 1k to a, 1k from a to ground and 1k from a to b held at 0.3 V,
# the operating point puts a at (1.8 + 0.3) / 3 = 0.7 V.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0
pass() { echo "PASS $1"; }
fail() { echo "FAIL $1: $2"; failures=$((failures + 1)); }
command -v ngspice >/dev/null || { echo "FAIL setup: ngspice is missing"; exit 1; }
# shellcheck source=../bench/blocks.sh
source "$root/bench/blocks.sh"

# divider NAME [PRESET]: the deck, with the preset of b when PRESET is given
divider() {
  {
    echo "* divider $1"
    echo "v1 in 0 1.8"
    echo "r1 in a 1k"
    echo "r2 a 0 1k"
    echo "r3 a b 1k"
    echo "c1 b 0 1p"
    [ -z "${2:-}" ] || echo ".ic v(b)=$2"
    echo ".control"
    echo "save v(a) v(b)"
    echo "tran 1p 10p 0 1p"
    echo "wrdata $1.txt v(a) v(b)"
    echo ".endc"
    echo ".end"
  } >"$scratch/$1.sp"
}

# value NODESET NODE: the voltage that a nodeset file gives NODE
value() { tr ' ' '\n' <"$1" | awk -v n="v($2)=" 'index($0, n) == 1 { print substr($0, length(n) + 1) }'; }

divider first 0.3
if (cd "$scratch" && blocks_nodeset divider "$scratch/first.sp") 2>"$scratch/first.err"; then
  a=$(value "$scratch/first.nodeset" a)
  if awk -v a="$a" 'BEGIN { exit !(a > 0.6999999 && a < 0.7000001) }'; then pass nodeset_value
  else fail nodeset_value "a = '$a', expected 0.7"; fi
  if [ -z "$(value "$scratch/first.nodeset" b)" ]; then pass nodeset_leaves_preset
  else fail nodeset_leaves_preset "b, which the deck presets, is in its nodeset"; fi
  if [ "$(grep -c "^\.include $scratch/first.nodeset" "$scratch/first.sp")" = 1 ] &&
      awk '/^\.include/ { seen = 1 } /^\.control/ { exit !seen }' "$scratch/first.sp"; then pass nodeset_included
  else fail nodeset_included "the deck does not include its nodeset once ahead of .control"; fi
  if grep -q "^divider_op " "$scratch/blocks_cpu.txt" && [ -s "$scratch/divider_op.time" ]; then pass nodeset_cpu
  else fail nodeset_cpu "the operating-point run's CPU is not recorded"; fi
else
  fail nodeset_first "$(head -n 1 "$scratch/first.err")"
fi

# a later deck of the family without the preset takes b from the family's point, and runs
divider second
if (cd "$scratch" && blocks_nodeset divider "$scratch/second.sp") 2>"$scratch/second.err"; then
  b=$(value "$scratch/second.nodeset" b)
  if awk -v b="$b" 'BEGIN { exit !(b > 0.2999 && b < 0.3001) }'; then pass nodeset_family
  else fail nodeset_family "b = '$b', expected 0.3 from the first deck's point"; fi
  if [ "$(grep -c "^divider_op " "$scratch/blocks_cpu.txt")" = 1 ]; then pass nodeset_once
  else fail nodeset_once "the family's operating point was run again"; fi
  if (cd "$scratch" && ngspice -b second.sp >second.log 2>&1) &&
      awk 'NR == 2 { exit !($2 > 0.8999 && $2 < 0.9001) }' "$scratch/second.txt"; then pass nodeset_run
  else fail nodeset_run "the deck with its nodeset did not run to a = 0.9 V"; fi
else
  fail nodeset_family "$(head -n 1 "$scratch/second.err")"
fi

# a deck without a transient, and one without a control block, must fail
divider notran
sed -i '/^tran /d' "$scratch/notran.sp"
if (cd "$scratch" && blocks_nodeset other "$scratch/notran.sp") 2>"$scratch/notran.err"; then
  fail nodeset_no_transient "a deck without a transient passed"
elif grep -q "no transient" "$scratch/notran.err"; then pass nodeset_no_transient
else fail nodeset_no_transient "message: $(head -n 1 "$scratch/notran.err")"; fi

divider nocontrol
sed -i '/^\.control/,/^\.endc/d' "$scratch/nocontrol.sp"
if (cd "$scratch" && blocks_nodeset divider "$scratch/nocontrol.sp") 2>"$scratch/nocontrol.err"; then
  fail nodeset_no_control "a deck without a control block passed"
elif grep -q "no .control block" "$scratch/nocontrol.err"; then pass nodeset_no_control
else fail nodeset_no_control "message: $(head -n 1 "$scratch/nocontrol.err")"; fi

# a deck that ngspice cannot run must fail, and leave no family point behind
divider broken 0.3
sed -i 's/^r3 a b 1k/x3 a b nosuchcell/' "$scratch/broken.sp"
if (cd "$scratch" && blocks_nodeset broken "$scratch/broken.sp") 2>"$scratch/broken.err"; then
  fail nodeset_broken "a deck that ngspice cannot run passed"
elif [ ! -s "$scratch/broken.op" ] && grep -q "ngspice" "$scratch/broken.err"; then pass nodeset_broken
else fail nodeset_broken "message: $(head -n 1 "$scratch/broken.err")"; fi

[ "$failures" -eq 0 ] || { echo "$failures failed"; exit 1; }
echo "all nodeset tests passed"
