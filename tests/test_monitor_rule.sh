#!/usr/bin/env bash
# Tests of the monitor bench's sweep: the controller's outcome from known decisions, and its log check.
set -u

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

fail() {
  echo "FAIL $1"
  failures=$((failures + 1))
}

# the bench's functions, without running it
SIGNOFF_DIR=$work SIGNOFF_HEADER=none SIGNOFF_NETLIST=none SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt
source bench/monitor.sh || { echo "FAIL bench/monitor.sh cannot be sourced"; exit 1; }
cd "$work"

# A stand-in comparator decides 1 while the code is below flip and holds each decision, as
# dcm_comp's latch does. Its input sp - sn falls by 10 mV a code and crosses 0 V half a code
# below flip, so the interpolated zero must be flip - 0.5.
cat > rule.sp <<EOF
sweep rule on known decisions
.param vdd=1.8 first=15 flip=17 tcode=$((low_ns + high_ns))n lead=${lead_ns}n
.param decide={tcode - ${high_ns}n - lead}
.subckt fake ground
bsp sp ground v = {0.01*(flip - 0.5 - first)} - 0.01*floor((time + lead)/tcode)
rsn sn ground 1k
.ends
xcomp 0 fake
bdout dout 0 v = (time < decide) ? vdd : ((first + floor((time - decide)/tcode) < flip) ? vdd : 0)
rdout dout 0 1k

.control
$(monitor_sweep_vars 1.8)
EOF

# case NAME TRUE_FLIP FIRST WIDTH: run the window from FIRST
case_run() {
  cat >> rule.sp <<EOF
alterparam flip = $2
let first = $3
let width = $4
$(window 100p)
echo "case $1 flip \$&flip found \$&found zero \$&zero passes \$&pass"
EOF
}

# expect NAME FLIP FOUND ZERO: ZERO may be '-' where no crossing is defined
expect() {
  local line got_flip got_found got_zero
  line=$(grep "^case $1 " rule.log) || { fail "$1 printed nothing"; return; }
  read -r got_flip got_found got_zero <<< "$(awk '{ print $4, $6, $8 }' <<< "$line")"
  [ "$got_flip" = "$2" ] || fail "$1: flip is $got_flip, expected $2"
  [ "$got_found" = "$3" ] || fail "$1: found is $got_found, expected $3"
  if [ "$4" != - ] && ! awk -v a="$got_zero" -v b="$4" 'BEGIN { d = a - b; exit !(d < 0.01 && d > -0.01) }'; then
    fail "$1: zero is $got_zero, expected $4"
  fi
}

case_run inside 17 15 4
case_run below 13 15 4
case_run above 22 15 4
case_run first 16 16 4
case_run bottom 0 2 4
case_run never 40 26 4
case_run pair 16 15 2
case_run pairlow 14 15 2
cat >> rule.sp <<EOF
.endc
.end
EOF
ngspice -b rule.sp > rule.log 2>&1 || fail "ngspice failed on the rule deck"
check_log rule.log 2> /dev/null || fail "the rule deck's own log does not pass the check"

# flip inside the window, below it, above it, at its first code, at code 0, never, and the
# two-code confirmation of a calibration, right and one code high
expect inside 17 1 16.5
expect below 13 1 12.5
expect above 22 1 21.5
expect first 16 1 15.5
expect bottom 0 1 -
expect never 31 2 -
expect pair 16 1 15.5
expect pairlow 14 1 13.5

# the log check: a failed measure, an error, and a run interrupted by anything but a stop
printf 'condition met: stop when\ntran simulation interrupted\n' > good.log
check_log good.log 2> /dev/null || fail "a log with one stop and its interruption is refused"
printf ' meas tran decision find v(dout) at=1e-08 failed!\n' > failed.log
check_log failed.log 2> /dev/null && fail "a failed measure passes the check"
printf 'Error: no such vector v(dout)\n' > error.log
check_log error.log 2> /dev/null && fail "an ngspice error passes the check"
printf 'condition met: stop when\ntran simulation interrupted\ntran simulation interrupted\n' > interrupted.log
check_log interrupted.log 2> /dev/null && fail "an interruption without a stop passes the check"

if [ "$failures" -ne 0 ]; then
  echo "$failures monitor rule checks failed"
  exit 1
fi
echo "monitor rule checks passed"
