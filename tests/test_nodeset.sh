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

# refused NAME FAMILY FRAGMENT: blocks_nodeset must fail on NAME.sp with FRAGMENT in its message
# and leave no point of FAMILY behind
refused() {
  if (cd "$scratch" && blocks_nodeset "$2" "$scratch/$1.sp") 2>"$scratch/$1.err"; then
    fail "nodeset_$1" "the deck passed"
  elif [ "$2" != divider ] && [ -s "$scratch/$2.op" ]; then
    fail "nodeset_$1" "a point of $2 was left behind"
  elif grep -q -- "$3" "$scratch/$1.err"; then
    pass "nodeset_$1"
  else
    fail "nodeset_$1" "message: $(head -n 1 "$scratch/$1.err")"
  fi
}

# a deck without a transient, one without a control block, and one that ngspice cannot run
divider notran
sed -i '/^tran /d' "$scratch/notran.sp"
refused notran other "no transient"

divider nocontrol
sed -i '/^\.control/,/^\.endc/d' "$scratch/nocontrol.sp"
refused nocontrol divider "no .control block"

divider broken 0.3
sed -i 's/^r3 a b 1k/x3 a b nosuchcell/' "$scratch/broken.sp"
refused broken broken "ngspice"

[ "$failures" -eq 0 ] || { echo "$failures failed"; exit 1; }
echo "all nodeset tests passed"
