#!/usr/bin/env bash
# Duty-cycle monitor on one die: calibration and readings by the controller's rule, in one ngspice session.
set -euo pipefail

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}

# readings: name, period (ns) and duty at the spine's far end (%)
# The far end (node far, behind 100 ohm and at the 1 pF) is the clock that the PHY receives and
# the one the readings are judged on. tapped is the duty halfway between the taps mon and monb,
# which tells the monitor's own error from what outbuf adds behind its taps.
# 40 and 60% sit on nominal thresholds and 50% halfway between two. 40.4 and 59.6% lie half a
# step off the thresholds and 51% a quarter step, so the two codes' quantization shows at other
# fractions of a step.
points=(
  "800_40 1.25 40" "800_40h 1.25 40.4" "800_50 1.25 50" "800_51 1.25 51" "800_60h 1.25 59.6" "800_60 1.25 60"
  "500_40 2 40" "500_60 2 60"
)
skewed=("800_40 1.25 40" "800_60 1.25 60")

# The skewed case calibrates and reads again with the threshold of dcm_comp's xinp raised by
# skew_v, on top of the sample's own draw, and counts in error_max_pct.

# code timing
# The controller moves the code as dclk falls and decides 40 ns later. The sums settle with a
# time constant of about 4 ns, so 20 ns leaves less than 1% of a step, and the window's first
# code, which starts settled, is decided after 10 ns. Full sweeps from code 0 at the
# controller's own 80 ns a code gave the same codes at tt (calibration, 40 and 60% at 800 MHz).
low_ns=20
high_ns=5
lead_ns=10
window=4
cal_window=9

# filter steady state under the comparator's sums: fp = beta inp + (1 - beta) (rp + rn)/2, inp
# being the filter input behind its tap switch, and midp sits the share of R1 along the way
# from inp to fp. Both come from the resistor lengths.
beta=0.596
share=0.348

# 3 sigma of the input pair's threshold difference, from the kit's Pelgrom figure for nfet_01v8
skew_v=$(awk 'BEGIN { w = 4; l = 1
  s = 3.356e-3 / sqrt(w * l) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
  printf "%.6f", 3 * sqrt(2) * s }')

# variables of the sweep at SUPPLY volts
monitor_sweep_vars() {
  cat <<EOF
let supply = $1
let half = supply/2
let tcode = $((low_ns + high_ns))e-9
let lead = ${lead_ns}e-9
let period_s = 1.25e-9
let skewed = 0
let first = 0
let width = 0
let stop = 0
let found = 0
let pass = 0
let flip = -1
let j = 0
let at = 0
let decided = 0
let level = vector($cal_window)
let zero = 0
let armed = 0
let tend = 0
let runs = 0
EOF
}

# code bits of first + j, the code moving at j*tcode - lead for j = 1 .. cal_window - 1
code_sources() {
  local bit j text value
  value() { echo "{vdd*(floor(($1)/$((1 << bit))) - 2*floor(($1)/$((2 << bit))))}"; }
  for bit in 0 1 2 3 4; do
    text="0 $(value first)"
    for j in $(seq 1 $((cal_window - 1))); do
      text+=" {$j*tcode - lead - 50p} $(value "first + $((j - 1))") {$j*tcode - lead + 50p} $(value "first + $j")"
    done
    echo "vk$bit ks$bit 0 pwl($text)"
    echo "rk$bit ks$bit k$bit 1k"
  done
}

# window STEP: sweep codes first .. first + width - 1 and move the window until it holds the
# controller's outcome, the first code deciding 0 after one deciding 1 (or code 0, or no flip
# up to 31). found ends as 1, 2 for no flip up to 31, or 3 after too many passes. zero is the
# code, interpolated, at which sp - sn would cross 0 V before the deciding edge, where the
# window holds a flip after a 1.
# A run stops where the comparator first says 0, as the controller's sweep does. The
# decision there is 0 by that stop, and later codes are not needed.
window() {
  cat <<EOF
let found = 0
let pass = 0
while found = 0
  alterparam first = \$&first
  reset
  if skewed > 0
    let vth = @m.xcomp.xinp.msky130_fd_pr__nfet_01v8[delvto] + skew
    alter @m.xcomp.xinp.msky130_fd_pr__nfet_01v8[delvto] = \$&vth
  end
  let stop = width*tcode - lead + 4e-9
  let armed = tcode - lead - $high_ns*1e-9 + 4e-9
  let truthend = 4e-9 + 13*period_s + 1e-9
  if armed < truthend
    let armed = truthend
  end
  delete all
  stop when time > \$&armed when v(dout) < \$&half
  tran $1 \$&stop
  let runs = runs + 1
  let pass = pass + 1
  let tend = time[length(time) - 1]
  let input = v(xcomp.sp) - v(xcomp.sn)
  let j = 0
  let flip = -1
  while j < width
    let at = (j + 1)*tcode - lead - $high_ns*1e-9 - 0.3e-9
    if at < tend
      meas tran sample find input at=\$&at
      let level[j] = sample
    end
    let at = (j + 1)*tcode - lead + 3e-9
    if at < tend
      meas tran decision find v(dout) at=\$&at
      let decided = decision
    else
      let decided = 0
    end
    if decided < half
      if flip < 0
        let flip = first + j
        let j = width
      end
    end
    let j = j + 1
  end
  delete all
  if flip < 0
    if first + width > 31
      let flip = 31
      let found = 2
    else
      let first = first + width - 1
      if first > 32 - width
        let first = 32 - width
      end
    end
  else
    if flip > first
      let found = 1
      let j = flip - first - 1
      let zero = flip - 1 + level[j]/(level[j] - level[j + 1])
    else
      if first = 0
        let found = 1
        let zero = 0
      else
        let first = first - width + 1
        if first < 0
          let first = 0
        end
      end
    end
  end
  if pass > 4
    let found = 3
  end
end
EOF
}

# duty NODE TD CYCLES NAME: duty of NODE at mid-swing over whole cycles from TD, in % as NAME
duty() {
  cat <<EOF
let highsum = 0
let edge = 1
meas tran tfirst when v($1)=\$&half rise=1 td=$2
meas tran tlast when v($1)=\$&half rise=$(($3 + 1)) td=$2
while edge <= $3
  meas tran up when v($1)=\$&half rise=\$&edge td=$2
  meas tran down when v($1)=\$&half fall=1 td=\$&up
  let highsum = highsum + down - up
  let edge = edge + 1
end
let $4 = 100*highsum/(tlast - tfirst)
EOF
}

# calibration TAG: the window search with the clock stopped, then the outcome confirmed over
# four codes with the taps running at 800 MHz. A two-code window could step up and down
# between passes when the flip sat on its edge, and gave up after five passes.
calibration() {
  local tag=$1 mid
  mid=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
  cat >> monitor.sp <<EOF

* calibration$tag
alterparam calhigh = 1
alterparam duty = 0.5
alterparam period = 1.25n
let period_s = 1.25e-9
alterparam icmp = $mid
alterparam icfp = $mid
alterparam icmn = $mid
alterparam icfn = $mid
alterparam clock = 0
let width = $cal_window
let first = 12
$(window 200p)
alterparam clock = 1
let width = 4
let first = flip - 2
if first < 0
  let first = 0
end
$(window 25p)
let kcal = flip
let zcal = zero
if found > 1
  let kcal = -1
end
if kcal < 1
  let failures = failures + 1
end
echo "cal_code$tag = \$&kcal"
EOF
}

# reading NAME PERIOD DUTY
reading() {
  local name=$1 period=$2 duty=$3 step lead
  step=$(awk -v p="$period" 'BEGIN { printf "%gp", p * 20 }')
  lead=$(awk -v p="$period" 'BEGIN { printf "%gn", 10 + 6 * p }')
  cat >> monitor.sp <<EOF

* reading $name
* A short run gives the far-end duty, which corrects the source's, and the averages behind the
* tap switches, from which the filter starts at the steady state of its loaded sections. Its
* first 10 ns are left out, because the averages there were 6 mV off.
alterparam calhigh = 0
alterparam duty = $(awk -v d="$duty" 'BEGIN { print d / 100 }')
alterparam period = ${period}n
let period_s = ${period}e-9
alterparam icmp = $(awk -v v="$vdd" -v d="$duty" 'BEGIN { print v * d / 100 }')
alterparam icfp = $(awk -v v="$vdd" -v d="$duty" 'BEGIN { print v * d / 100 }')
alterparam icmn = $(awk -v v="$vdd" -v d="$duty" 'BEGIN { print v * (1 - d / 100) }')
alterparam icfn = $(awk -v v="$vdd" -v d="$duty" 'BEGIN { print v * (1 - d / 100) }')
alterparam first = 0
reset
tran $step $(awk -v p="$period" 'BEGIN { printf "%gn", 10.3 + 7 * p }')
let runs = runs + 1
meas tran monavg avg v(mon) from=10n to=$lead
meas tran monbavg avg v(monb) from=10n to=$lead
meas tran inpavg avg v(xfilter.inp) from=10n to=$lead
meas tran innavg avg v(xfilter.inn) from=10n to=$lead
meas tran rpavg avg v(rp) from=10n to=$lead
meas tran rnavg avg v(rn) from=10n to=$lead
$(duty far 10n 5 truth)
let shift = ($duty - truth)/100
let dutyset = $duty/100 + shift
alterparam duty = \$&dutyset
let mon = monavg + shift*supply
let monb = monbavg - shift*supply
let middle = (rpavg + rnavg)/2
let fpstart = $beta*(inpavg + shift*supply) + (1 - $beta)*middle
let fnstart = $beta*(innavg - shift*supply) + (1 - $beta)*middle
let mpstart = inpavg + shift*supply - $share*(inpavg + shift*supply - fpstart)
let mnstart = innavg - shift*supply - $share*(innavg - shift*supply - fnstart)
alterparam icmp = \$&mpstart
alterparam icfp = \$&fpstart
alterparam icmn = \$&mnstart
alterparam icfn = \$&fnstart
let estimate = kcal - 0.5 + 62.5*(mon - monb)/supply
let first = floor(estimate) - 1
if first < 0
  let first = 0
end
if first > 32 - $window
  let first = 32 - $window
end
let width = $window
$(window "$step")
$(duty far 4n 12 truth)
$(duty mon 4n 12 dutymon)
$(duty monb 4n 12 dutymonb)
let tapped = (dutymon + 100 - dutymonb)/2
let fpfn = v(fp) - v(fn)
meas tran fpfnstart find fpfn at=0.1n
let at = tend - 0.1e-9
meas tran fpfnend find fpfn at=\$&at
let drift = abs(50*(fpfnend - fpfnstart)/($beta*supply))
if drift > driftmax
  let driftmax = drift
end
let reading = 50 + 0.8*(flip - kcal)
let error = reading - truth
let analog = 50 + 0.8*(zero - zcal) - truth
let taperror = reading - tapped
* The controller flags a flip at code 0 as below range and gives no reading.
if found > 1
  let failures = failures + 1
end
if flip = 0
  let failures = failures + 1
end
if abs(error) > worst
  let worst = abs(error)
end
if abs(analog) > analogworst
  let analogworst = abs(analog)
end
if abs(taperror) > tapworst
  let tapworst = abs(taperror)
end
echo "reading_${name}_pct = \$&reading"
echo "true_${name}_pct = \$&truth"
echo "error_${name}_pct = \$&error"
echo "unquantized_error_${name}_pct = \$&analog"
echo "tapped_${name}_pct = \$&tapped"
echo "code_${name} = \$&flip"
EOF
}

# check_log LOG: no ngspice error, no failed measure, and every interrupted run one of the
# sweep's own stops
check_log() {
  if grep -q -E "^(Error|ERROR)|[Ee]rror:|[Tt]imestep too small|failed!|singular matrix" "$1"; then
    echo "ngspice reported an error, see $PWD/$1" >&2; return 1
  fi
  if [ "$(grep -c "simulation interrupted" "$1")" != "$(grep -c "condition met: stop" "$1")" ]; then
    echo "ngspice interrupted a run, see $PWD/$1" >&2; return 1
  fi
}

# the functions above serve the rule test too
[ "${BASH_SOURCE[0]}" = "$0" ] || return 0

cd "$dir"
[ -f .spiceinit ] || cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" .spiceinit

cat > monitor.sp <<EOF
* duty-cycle monitor at $corner, calibration and readings on one die
.include $header
.include $netlist

.param duty=0.5 period=1.25n clock=1 calhigh=1 first=12
.param tcode=$((low_ns + high_ns))n lead=${lead_ns}n
.param icmp={vdd/2} icfp={vdd/2} icmn={vdd/2} icfn={vdd/2}

vdd vdd 0 {vdd}

* clock source, its duty set by its own edges
vclk clks 0 pulse(0 {clock*vdd} 0 40p 40p {duty*period - 40p} {period})
rclk clks in 1k

* output buffer and spine, 100 ohm then 1 pF
xoutbuf vdd 0 in clk_out mon monb outbuf
xspine clk_out far sky130_fd_pr__res_generic_po w=2 l=4.033
xload far 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* monitor
xfilter vdd 0 mon monb vmid cal fp fn dcm_filter
xdac vdd 0 k0 k1 k2 k3 k4 rp rn dcm_dac
xcomp vdd 0 dclk fp fn rp rn dout dcm_comp

* wiring estimates as in pll_core
cw_in in 0 5f
cw_mon mon 0 5f
cw_monb monb 0 5f
cw_fp fp 0 5f
cw_fn fn 0 5f
cw_rp rp 0 5f
cw_rn rn 0 5f

* vmid stand-in, divider with 5 pF
xmidhi vdd vmid 0 sky130_fd_pr__res_high_po w=0.35 l=20
xmidlo vmid 0 0 sky130_fd_pr__res_high_po w=0.35 l=20
xmiddec vmid 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* controller outputs: cal, the DAC code and the comparator clock
vcal cals 0 {calhigh*vdd}
rcal cals cal 1k
$(code_sources)
vdclk dclks 0 pulse(0 {vdd} {tcode - $high_ns*1n - lead} 100p 100p $((high_ns))n {tcode})
rdclk dclks dclk 1k

* flip-flop input of the monitor logic
xnload doutb dout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpload doutb dout vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ic v(xfilter.midp)={icmp} v(fp)={icfp} v(xfilter.midn)={icmn} v(fn)={icfn} v(vmid)={vdd/2}

.control
set num_threads=1
option klu

* results, made before the first run so that they outlive every run's plot
$(monitor_sweep_vars "$vdd")
let skew = $skew_v
let vth = 0
let kcal = -1
let zcal = 0
let worst = 0
let plain = 0
let analog = 0
let analogworst = 0
let tapworst = 0
let tapped = 0
let taperror = 0
let dutymon = 0
let dutymonb = 0
let failures = 0
let truth = 0
let reading = 0
let error = 0
let estimate = 0
let mon = 0
let monb = 0
let fpstart = 0
let fnstart = 0
let mpstart = 0
let mnstart = 0
let highsum = 0
let edge = 0
let shift = 0
let dutyset = 0
let middle = 0
let drift = 0
let driftmax = 0
EOF

calibration ""
for point in "${points[@]}"; do
  reading $point
done
cat >> monitor.sp <<EOF
let plain = worst
echo "error_plain_max_pct = \$&plain"
let worst = 0
let skewed = 1
EOF
calibration "_skewed"
for point in "${skewed[@]}"; do
  set -- $point
  reading "skewed_$1" "$2" "$3"
done
cat >> monitor.sp <<EOF
echo "error_skewed_max_pct = \$&worst"
if plain > worst
  let worst = plain
end
if failures > 0
  let worst = 100
end
echo "out_of_range = \$&failures"
echo "unquantized_error_max_pct = \$&analogworst"
echo "error_taps_max_pct = \$&tapworst"
echo "filter_drift_max_pct = \$&driftmax"
echo "runs = \$&runs"
echo "error_max_pct = \$&worst"
.endc
.end
EOF

/usr/bin/time -f "%U %S" -o monitor.time ngspice -b monitor.sp > monitor.log 2>&1 || {
  echo "ngspice failed, see $dir/monitor.log" >&2; exit 1; }
check_log monitor.log || exit 1
grep -E '^[a-z0-9_]+ = [-+0-9.e]+$' monitor.log
grep -q "^error_max_pct = " monitor.log || { echo "no error_max_pct in $dir/monitor.log" >&2; exit 1; }
read -r user system < monitor.time
echo "cpu_s = $(awk -v u="$user" -v s="$system" 'BEGIN { print u + s }')"
