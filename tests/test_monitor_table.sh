#!/usr/bin/env bash
# Monitor table of a sign-off run: lowest and highest reading and worst error over the
# samples, in both orders of the samples, and a missing case or folder, which must fail.
set -u
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

fail() {
  echo "FAIL $1"
  failures=$((failures + 1))
}

keys="800_40 800_40h 800_50 800_51 800_60h 800_60 500_40 500_60 skewed_800_40 skewed_800_60"
# sample CORNER N READING ERROR: a sample whose every case reads READING with ERROR
sample() {
  local folder=$run/spec/monitor/$1_sample_$2 key
  mkdir -p "$folder"
  for key in $keys; do
    printf 'reading_%s_pct = %s\nerror_%s_pct = %s\n' "$key" "$3" "$key" "$4"
  done > "$folder/command.log"
}

run=$work/a
sample tt 1 40.4 -0.5; sample tt 2 39.6 1.25
sample ss 1 41.2 2.0; sample ss 2 40.4 0.3
sample ff 1 40.0 0.1; sample ff 2 40.0 -0.7
out=$(bash doc/monitor_table.sh "$run") || fail "a good run gave no table"
echo "$out" | grep -q '^| 40% at 800 MHz | 39.6 to 40.4, 1.25 | 40.4 to 41.2, 2.00 | 40.0 to 40.0, 0.70 |$' ||
  fail "worst error or reading range wrong: $(echo "$out" | sed -n 3p)"
[ "$(echo "$out" | wc -l)" = 12 ] || fail "the table has not ten cases"

# the worst sample first instead of last
run=$work/b
sample tt 1 39.6 1.25; sample tt 2 40.4 -0.5
sample ss 1 40.4 0.3; sample ss 2 41.2 2.0
sample ff 1 40.0 -0.7; sample ff 2 40.0 0.1
out=$(bash doc/monitor_table.sh "$run") || fail "a good run in the other order gave no table"
echo "$out" | grep -q '^| 40% at 800 MHz | 39.6 to 40.4, 1.25 | 40.4 to 41.2, 2.00 | 40.0 to 40.0, 0.70 |$' ||
  fail "the other order gave another table"

# a sample without one case
sed -i '/reading_500_60_pct/d' "$run/spec/monitor/ss_sample_2/command.log"
bash doc/monitor_table.sh "$run" > /dev/null 2>&1 && fail "a missing case passed"

# no samples at one corner, and no monitor folder
run=$work/c
sample tt 1 40.4 0.5; sample ss 1 40.4 0.5
bash doc/monitor_table.sh "$run" > /dev/null 2>&1 && fail "a corner without samples passed"
bash doc/monitor_table.sh "$work/none" > /dev/null 2>&1 && fail "a missing run passed"

[ "$failures" = 0 ] && echo "monitor table: all passed"
exit "$failures"
