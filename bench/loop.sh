#!/usr/bin/env bash
# Closed transistor loop at 800 MHz (N = 16), preset in lock and then stepped 200 ps by the reference.
set -euo pipefail

root=$(pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
meas=$root/build/bin/loopmeas
make -s -C "$root" tools >/dev/null
[ -x "$meas" ] || { echo "loopmeas is missing" >&2; exit 1; }
source "$root/bench/blocks.sh"

fref=50e6
target_mhz=800
step_ps=200
behavioural_ring=${LOOP_BEHAVIOURAL_RING:-0}

# divider select for N = 16 and the pump codes ICP_BASE + band
icp_base=$blocks_icp_base
select_s0=1
select_s1=1

vi_low=0.35
vi_high=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v - 0.4 }')

cd "$dir"
[ -f .spiceinit ] || cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" .spiceinit
: > cpu.txt
: > blocks_cpu.txt

# simulated_ns LOG: the last time point that ngspice reported in a batch log, in ns
simulated_ns() {
  tr '\r' '\n' < "$1" | awk '/Reference value/ { v = $NF } END { if (v == "") v = 0; printf "%.1f", v * 1e9 }'
}

# run NAME SIMULATED_NS [watch]: ngspice in batch mode, CPU time appended to cpu.txt; with
# watch, the simulated time so far is printed every LOOP_PROGRESS_S seconds (60) while it runs
run() {
  local name=$1 watcher="" status=0
  if [ "${3:-}" = watch ]; then
    (
      while sleep "${LOOP_PROGRESS_S:-60}" < /dev/null > /dev/null 2>&1; do
        echo "$name run: $(simulated_ns "$name.log" 2> /dev/null || echo 0) of $2 ns simulated"
      done
    ) &
    watcher=$!
  fi
  /usr/bin/time -f "%U %S" -o "$name.time" ngspice -b "$name.sp" > "$name.log" 2>&1 || status=$?
  if [ -n "$watcher" ]; then
    kill "$watcher" 2> /dev/null || true
    wait "$watcher" 2> /dev/null || true
  fi
  [ "$status" = 0 ] || { echo "ngspice failed on $name, see $dir/$name.log" >&2; exit 1; }
  [ -s "$name.txt" ] || { echo "$name wrote no waveform" >&2; exit 1; }
  if grep -q -E "^(Error|ERROR)|[Ss]imulation interrupted|[Tt]imestep too small|singular matrix" "$name.log"; then
    echo "ngspice reported an error on $name, see $dir/$name.log" >&2; exit 1
  fi
  echo "$name $2 $(cat "$name.time")" >> cpu.txt
}

# figure NAME FILE: the value of 'NAME = number' in a loopmeas output
figure() {
  awk -v key="$1" '$1 == key && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2" || {
    echo "no figure $1 in $2" >&2; exit 1; }
}

# ring_start PATH BAND: blocks_ring_start, for the transistor ring only
ring_start() {
  [ "$behavioural_ring" = 1 ] && return 0
  blocks_ring_start "$@"
}
if [ "$behavioural_ring" != 1 ]; then
  grep -q -w "s3n_b15" "$netlist" || { echo "ringosc has no bank plate s3n_b15 to preset" >&2; exit 1; }
fi

# register lines of BAND through 1 kohm: thermometer t1..tb high and no slew line set for the core,
# or the gate lines g1..gb of the ring alone
band_lines() {
  local band=$1 prefix=$2 k
  for k in $(seq 1 15); do
    echo "v$prefix$k ${prefix}s$k 0 {vdd*$((k <= band ? 1 : 0))}"
    echo "r$prefix$k ${prefix}s$k $prefix$k 1k"
  done
}
lines() { local k; for k in $(seq 1 15); do printf ' %s%d' "$1" $k; done; }

# Ring with its next stages

ring_deck() {
  local name=$1 band=$2 vi=$3 vp=$4
  cat > "$name.sp" <<EOF
* rovringclock ring run $name at $corner
.include $header
.include $netlist
vdd vdd 0 {vdd}
vvi vis 0 $vi
rvi vis vi 100
vvp vps 0 $vp
rvp vps vp 100
$(band_lines "$band" g)
xring vdd 0 vp vi$(lines g) ck ckb ringosc
cw_ck ck 0 5f
cw_ckb ckb 0 5f
xdiv2 vdd 0 ck ck2 div2
xdiv58 vdd 0 ck2 s0 s1 fb div58
vs0 s0 0 {vdd*$select_s0}
vs1 s1 0 {vdd*$select_s1}
xoutbuf vdd 0 ckb clk_out mon monb outbuf
xspine_r clk_out spine sky130_fd_pr__res_generic_po w=2 l=4.15
xspine_c spine 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
cmon mon 0 10f
cmonb monb 0 10f
$(ring_start xring. "$band")
.control
set num_threads=1
option klu
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ck)
tran 25p 40n 0 25p
wrdata $name.txt v(ck)
.endc
.end
EOF
}

ring_mhz() {
  local name=$1
  ring_deck "$@"
  blocks_nodeset ring "$dir/$name.sp" || exit 1
  run "$name" 40
  "$meas" freq "$name.txt" "v(ck)" --from 20e-9 --to 40e-9 --even > "$name.fig"
  figure freq_mhz "$name.fig"
}

# Whole deck

# deck NAME BAND EN_AT_NS VI_START VP REFERENCE GRID STOP_NS SAVE: vi starts at VI_START and
# vi_window's followers and filters from the operating point; REFERENCE and GRID are PWL
# lists of the reference source and of the time grid over the pump pulses; en rises at
# EN_AT_NS (never, when beyond the stop)
deck() {
  local name=$1 band=$2 en_at=$3 vi=$4 vp=$5 reference=$6 grid=$7 stop=$8 save=$9
  local code=$((icp_base + band)) codes="" i
  for i in 0 1 2 3 4; do
    codes+="vpp$i pps$i 0 {vdd*$(((code >> i) & 1))}"$'\n'"rpp$i pps$i pp$i 1k"$'\n'
    codes+="vpi$i pis$i 0 {vdd*$(((code >> i) & 1))}"$'\n'"rpi$i pis$i pi$i 1k"$'\n'
  done
  local vp_ic=""
  [ "$vp" = free ] || vp_ic=".ic v(xcore.vp)=$vp"
  cat > "$name.sp" <<EOF
* rovringclock loop run $name at $corner
.include $header
.include $netlist
.include $root/spice/pll_core.spice

vdd vdd 0 {vdd}

* reference through 50 ohm with 100 ps edges
vref refsrc 0 pwl($reference)
rref refsrc ref 50

* register levels
$(band_lines "$band" t)
vslew slews 0 0
$(for k in $(seq 1 15); do echo "rslew$k slews slew$k 1k"; done)
vdir dirs 0 {vdd}
rdir dirs dir 1k
$codes
vs0 s0 0 {vdd*$select_s0}
vs1 s1 0 {vdd*$select_s1}
vhold hold 0 0
vcal cal 0 0

* en rises between reference edges, so the first compared pair is already in lock
ven ens 0 pwl(0 0 ${en_at}n 0 $(awk -v t="$en_at" 'BEGIN { printf "%.4f", t + 0.1 }')n {vdd})
ren ens en 1k

* monitor running: comparator at 12.5 MHz, DAC code counting up between decisions
vdclk dclks 0 pulse(0 {vdd} 40n 100p 100p 39.9n 80n)
rdclk dclks dclk 1k
vk0 k0s 0 pulse(0 {vdd} 80n 100p 100p 79.9n 160n)
vk1 k1s 0 pulse(0 {vdd} 160n 100p 100p 159.9n 320n)
vk2 k2s 0 pulse(0 {vdd} 320n 100p 100p 319.9n 640n)
vk3 k3s 0 pulse(0 {vdd} 640n 100p 100p 639.9n 1280n)
vk4 k4s 0 pulse(0 {vdd} 1280n 100p 100p 1279.9n 2560n)
rk0 k0s k0 1k
rk1 k1s k1 1k
rk2 k2s k2 1k
rk3 k3s k3 1k
rk4 k4s k4 1k

* vi window clocked on one reference edge in 16, high for one period
vwclk wclks 0 pulse(0 {vdd} $(awk -v t="$en_at" 'BEGIN { printf "%.4f", t + 10.5 }')n 100p 100p 19.9n 320n)
rwclk wclks wclk 1k

xcore vdd 0 ref refl fb early late$(lines t)
+$(lines slew) dir at_rail
+ pp0 pp1 pp2 pp3 pp4 pi0 pi1 pi2 pi3 pi4
+ s0 s1 en hold cal k0 k1 k2 k3 k4 dclk dout wclk hi lo clk_out pll_core

* PHY clock spine
xspine_r clk_out spine sky130_fd_pr__res_generic_po w=2 l=4.15
xspine_c spine 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* logic inputs on the core's digital outputs
clogic_refl refl 0 100f
clogic_early early 0 5f
clogic_late late 0 5f
clogic_dout dout 0 5f
clogic_hi hi 0 5f
clogic_lo lo 0 5f
clogic_rail at_rail 0 5f

* Breakpoints every 10 ps over the pump pulses. With the usual step control the grid
* there shifts now and then by a few ps, and the integral pump's charge per cycle
* jumps by up to 0.2 fC, which moved the static phase by up to 20 ps.
vgrid grid 0 pwl($grid)
rgrid grid 0 1k

$(ring_start xcore.xring. "$band")
.ic v(xcore.vi)=$vi
$vp_ic

.control
set num_threads=1
* The divider's dynamic nodes float at DC; 1 Tohm to ground lets the
* operating point converge at ff and leaks 2 pA.
option rshunt=1e12
* KLU takes about a quarter off this deck since the bank driver doubled it, and with
* the breakpoint grid it moves no phase error by more than 1 ps.
option klu
set wr_singlescale
set wr_vecnames
option numdgt=12
save $save
* The step is held to 25 ps. At 50 ps the locked phase error at tt came out at 304 ps
* instead of 48 ps.
tran 25p ${stop}n 0 25p
wrdata $name.txt $save
.endc
.end
EOF
}

# reference_pwl FIRST_NS STOP_NS [STEPPED_FROM]: rising edges every 20 ns from FIRST_NS, the
# edges from index STEPPED_FROM on moved earlier by the step
reference_pwl() {
  awk -v first="$1" -v stop="$2" -v from="${3:-1000000}" -v step=$step_ps 'BEGIN {
    printf "0 0"
    for (k = 0; ; k++) {
      t = first + 20 * k - (k >= from ? step / 1000 : 0)
      if (t + 10.1 > stop) break
      printf "\n+ %.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0", t, t + 0.1, t + 10, t + 10.1
    }
  }'
}

# grid_pwl FIRST_NS STOP_NS STEPPED_FROM RECEIVER_NS: breakpoints from 40 to 720 ps after every
# reference edge at the PFD, which covers both pulses from 100 ps early to 300 ps late
grid_pwl() {
  awk -v first="$1" -v stop="$2" -v from="$3" -v delay="$4" -v step=$step_ps 'BEGIN {
    printf "0 0"
    for (k = 0; ; k++) {
      t = first + 20 * k - (k >= from ? step / 1000 : 0) + delay + 0.05
      if (t + 1 > stop) break
      printf "\n+"
      for (x = 40; x <= 720; x += 10) printf " %.4fn %s", t + x / 1000, (x / 10) % 2 ? "1m" : "0"
    }
  }'
}

# edge_near FILE STOP_NS: true when a PULSE or PWL corner of the deck lies within 0.2 ns of the stop
edge_near() {
  awk -v stop="$2" '
    function ns(x) {
      if (x ~ /n$/) return substr(x, 1, length(x) - 1) + 0
      if (x ~ /p$/) return substr(x, 1, length(x) - 1) / 1000
      return x * 1e9
    }
    function near(t) { if (t - stop < 0.2 && stop - t < 0.2) hit = 1 }
    function check(line,    s, a, n, i, t, td, tr, tf, pw, per) {
      if (tolower(line) ~ /pulse\(/) {
        s = line; sub(/.*pulse\(/, "", s); sub(/\).*/, "", s); split(s, a, " ")
        td = ns(a[3]); tr = ns(a[4]); tf = ns(a[5]); pw = ns(a[6]); per = ns(a[7])
        for (t = td; t <= stop + per; t += per) { near(t); near(t + tr); near(t + tr + pw); near(t + tr + pw + tf) }
      }
      if (tolower(line) ~ /pwl\(/) {
        s = line; sub(/.*pwl\(/, "", s); sub(/\).*/, "", s); n = split(s, a, " ")
        for (i = 1; i <= n; i += 2) near(ns(a[i]))
      }
    }
    /^\+/ { logical = logical " " substr($0, 2); next }
    { check(logical); logical = $0 }
    END { check(logical); exit !hit }' "$1"
}

within() { awk -v f="$1" -v t=$target_mhz 'BEGIN { d = (f - t) / t; exit !(d < 1e-4 && d > -1e-4) }'; }

# Vmid at the corner, under the loads it carries in the core

echo "stage: block runs for vmid at $corner"
blocks_setup
measure_vmid > params.txt
vmid=$(awk '$1 == "vmid" { print $2 }' params.txt)
[ -n "$vmid" ] || { echo "no vmid record" >&2; exit 1; }

# Band by the search rule: successive approximation at vmid, then the nearer of the final
# band and its slower neighbour

echo "stage: band search on the ring"
band=0
declare -A fmid
for bit in 3 2 1 0; do
  trial=$((band | (1 << bit)))
  fmid[$trial]=$(ring_mhz "band$trial" $trial "$vmid" "$vmid")
  echo "band $trial at vmid: ${fmid[$trial]} MHz"
  if awk -v f="${fmid[$trial]}" -v t=$target_mhz 'BEGIN { exit !(f > t) }'; then band=$trial; fi
done
for b in $band $((band + 1)); do
  if [ $b -le 15 ] && [ -z "${fmid[$b]:-}" ]; then fmid[$b]=$(ring_mhz "band$b" $b "$vmid" "$vmid"); fi
done
if [ $band -lt 15 ] && awk -v a="${fmid[$band]}" -v b="${fmid[$((band + 1))]}" -v t=$target_mhz \
    'BEGIN { da = a - t; db = b - t; exit !((db < 0 ? -db : db) < (da < 0 ? -da : da)) }'; then
  band=$((band + 1))
fi
code=$((icp_base + band))
echo "band = $band"
echo "band_vmid_mhz = ${fmid[$band]}"

# Locked state from the block measurements at the loop's pump code

echo "stage: block runs for the locked point at band $band"
blocks_band=$band
{
  measure_passives
  measure_pumps
  measure_leakage "$code"
  measure_qsw "$code"
} >> params.txt
"$meas" lockpoint params.txt --code $code --fref $fref > lockpoint_vmid.fig
vp_lock=$(figure vp_lock_v lockpoint_vmid.fig)

# vi for 800 MHz on the ring with vp at its locked level, bracketed by the window ends:
# secant steps from the last two runs, bisection whenever a step leaves the bracket

echo "stage: vi for 800 MHz on the ring"
lo=$vi_low
hi=$vi_high
f_lo=$(ring_mhz vi_lo $band $lo "$vp_lock")
f_hi=$(ring_mhz vi_hi $band "$hi" "$vp_lock")
echo "vi window $lo V: $f_lo MHz, $hi V: $f_hi MHz"
awk -v a="$f_lo" -v b="$f_hi" -v t=$target_mhz 'BEGIN { exit !((a - t) * (b - t) < 0) }' || {
  echo "800 MHz is outside band $band's vi window" >&2; exit 1; }
x1=$lo; y1=$f_lo; x2=$hi; y2=$f_hi
for iteration in $(seq 1 24); do
  vi=$(awk -v lo="$lo" -v hi="$hi" -v x1="$x1" -v y1="$y1" -v x2="$x2" -v y2="$y2" -v t=$target_mhz '
    BEGIN { x = (y2 != y1) ? x2 + (t - y2) * (x2 - x1) / (y2 - y1) : (lo + hi) / 2
            if (x <= lo || x >= hi) x = (lo + hi) / 2
            printf "%.6f", x }')
  f=$(ring_mhz "vi$iteration" $band "$vi" "$vp_lock")
  echo "ring at vi $vi V: $f MHz"
  x1=$x2; y1=$y2; x2=$vi; y2=$f
  within "$f" && break
  if awk -v f="$f" -v t=$target_mhz -v fl="$f_lo" 'BEGIN { exit !((f - t) * (fl - t) > 0) }'; then
    lo=$vi; f_lo=$f
  else
    hi=$vi; f_hi=$f
  fi
  [ $iteration -lt 24 ] || { echo "vi search on the ring did not reach 0.01%" >&2; exit 1; }
done
slope=$(awk -v x1="$x1" -v y1="$y1" -v x2="$x2" -v y2="$y2" 'BEGIN { printf "%.6g", (y2 - y1) / (x2 - x1) }')

# The pumps' charge per cycle depends on where vi and vp sit, so it is measured again at
# the levels just found, and vi follows the new vp on the ring
blocks_hold_vi=$vi blocks_hold_vp=$vp_lock blocks_qsw_tag=_locked measure_qsw $code > qsw_locked.rec
{ grep -v -E "^qsw_[pi] " params.txt; cat qsw_locked.rec; } > params_locked.txt
"$meas" lockpoint params_locked.txt --code $code --fref $fref > lockpoint.fig
cat lockpoint.fig
vp_lock=$(figure vp_lock_v lockpoint.fig)
phase_pred_ps=$(figure static_phase_pred_ps lockpoint.fig)
awk -v c=$code '($1 == "qsw_p" || $1 == "qsw_i") && $2 == c { printf "%s_fc = %.4g\n", $1, $3 * 1e15 }
                $1 == "ileak_vi" { printf "ileak_vi_na = %.4g\n", $2 * 1e9 }
                ($1 ~ /^i[pi]_(up|dn)$/) && $2 == c { printf "%s_ua = %.4g\n", $1, $3 * 1e6 }' params_locked.txt
for iteration in 1 2 3 4 5 6; do
  f=$(ring_mhz "vi_locked$iteration" $band "$vi" "$vp_lock")
  echo "ring at vi $vi V with vp at $vp_lock V: $f MHz"
  within "$f" && break
  [ $iteration -lt 6 ] || { echo "vi search at the locked vp did not reach 0.01%" >&2; exit 1; }
  vi=$(awk -v x="$vi" -v f="$f" -v s="$slope" -v t=$target_mhz 'BEGIN { printf "%.6f", x + (t - f) / s }')
done

# The whole deck can only be run with the pumps off, which leaves vp at vmid. The ring
# gives what the locked vp adds to the frequency, and the whole deck is aimed that much
# lower.
f_vmid=$(ring_mhz vp_offset $band "$vi" "$vmid")
target_full=$(awk -v t=$target_mhz -v a="$f" -v b="$f_vmid" 'BEGIN { printf "%.6f", t * b / a }')
echo "ring at vi $vi V with vp at vmid: $f_vmid MHz, whole deck aimed at $target_full MHz"

# The same on the whole deck, which adds the real vmid, the pumps' leakage, the supply loads
# and vp behind Rp; secant steps on the vi that each run settles at, from the ring's slope.
# vi drops about 10 mV as the ring starts and its varactors take their running charge, so
# vi starts that much higher. vi_window's filters sit behind followers and start from the
# operating point.
echo "stage: preset runs of the whole deck"
preset_save="v(xcore.ck) v(fb) v(xcore.refo) v(xcore.vi)"
drop=0
for iteration in 1 2 3 4 5 6; do
  vi_start=$(awk -v v="$vi" -v d="$drop" 'BEGIN { printf "%.6f", v + d }')
  deck "preset$iteration" $band 1000 "$vi_start" free "$(reference_pwl 5 60)" "0 0 1n 0" 60 "$preset_save"
  blocks_nodeset core "$dir/preset$iteration.sp" || exit 1
  run "preset$iteration" 60
  "$meas" freq "preset$iteration.txt" "v(xcore.ck)" --from 30e-9 --to 60e-9 --even > "preset$iteration.fig"
  "$meas" average "preset$iteration.txt" "v(xcore.vi)" --from 30e-9 --to 60e-9 >> "preset$iteration.fig"
  f=$(figure freq_mhz "preset$iteration.fig")
  vi_run=$(figure average "preset$iteration.fig")
  vi_run=$(awk -v v="$vi_run" 'BEGIN { printf "%.6f", v }')
  drop=$(awk -v s="$vi_start" -v v="$vi_run" 'BEGIN { printf "%.6f", s - v }')
  echo "whole deck at vi $vi_run V (started at $vi_start V): $f MHz"
  last=preset$iteration
  awk -v f="$f" -v t="$target_full" 'BEGIN { d = (f - t) / t; exit !(d < 1e-4 && d > -1e-4) }' && break
  [ $iteration -lt 6 ] || { echo "vi search on the whole deck did not reach 0.01%" >&2; exit 1; }
  if [ $iteration -gt 1 ]; then
    slope=$(awk -v x1="$x_prev" -v y1="$f_prev" -v x2="$vi_run" -v y2="$f" -v s="$slope" \
      'BEGIN { printf "%.6g", (x2 != x1 && y2 != y1) ? (y2 - y1) / (x2 - x1) : s }')
  fi
  x_prev=$vi_run; f_prev=$f
  vi=$(awk -v x="$vi_run" -v f="$f" -v s="$slope" -v t="$target_full" -v lo=$vi_low -v hi="$vi_high" \
    'BEGIN { x += (t - f) / s; if (x < lo) x = lo; if (x > hi) x = hi; printf "%.6f", x }')
done
vi=$vi_run
echo "preset_mhz = $(awk -v f="$f" -v a="$target_full" -v t=$target_mhz 'BEGIN { printf "%.3f", f * t / a }')"

# CPU rate of the whole deck from its 60 ns preset runs, before the long run
rate=$(awk '$1 ~ /^preset/ { cpu += $3 + $4; sim += $2 } END { printf "%.1f", cpu / (sim / 1000) }' cpu.txt)
echo "cpu_rate_s_per_us = $rate"

# The model's run of the same step, from block runs at the loop's band and code. It gives
# the loop's two time constants and vi's share of each mode, which the probes use, and its
# settling into 4 ps of its own lock sets how long the transistor run lasts after the step,
# with a tenth more for the model's error.
echo "stage: block runs for the model's step"
blocks_band=$band
{
  echo "vdd $vdd"
  echo "fref $fref"
  cat params_locked.txt
  measure_reset "$code"
  measure_ring "$band"
  measure_varactors "$band"
  measure_divider "$band"
} > model_params.txt
make -s -C "$root" build/bin/pllmodel >/dev/null
"$root/build/bin/pllmodel" step model_params.txt --n 16 --band $band --step $step_ps --about lock --settle-band 4 \
  > model_plan.fig
settle_model_us=$(figure settle_us_predicted model_plan.fig)
tau_slow_us=$(figure slow_tau_us model_plan.fig)
tau_fast_us=$(figure fast_tau_us model_plan.fig)
share_slow=$(figure slow_vi_mv_per_ps model_plan.fig)
share_fast=$(figure fast_vi_mv_per_ps model_plan.fig)
settle_us=${LOOP_SETTLE_US:-$(awk -v s="$settle_model_us" 'BEGIN { printf "%.3f", 1.1 * s }')}
echo "settle_model_us = $settle_model_us"
echo "settle_run_us = $settle_us"
echo "model_tau_slow_us = $tau_slow_us"
echo "model_tau_fast_us = $tau_fast_us"

# The reference meets the divided clock at the predicted static phase to begin with. The
# source edge leads the PFD input by the receiver's delay, measured on the last preset run,
# and the divided-clock edge of that run is moved to what the locked vp makes of it.
fb_edge=$("$meas" edges "$last.txt" "v(fb)" | awk '$1 > 15e-9 { print $1; exit }')
[ -n "$fb_edge" ] || { echo "no divided-clock edge in $last" >&2; exit 1; }
fb_edge=$(awk -v t="$fb_edge" -v f="$f" -v m=$target_mhz 'BEGIN { printf "%.6e", t * f / m }')
ref_edge=$("$meas" edges "$last.txt" "v(xcore.refo)" | awk '$1 > 4e-9 { print $1; exit }')
[ -n "$ref_edge" ] || { echo "no reference edge in $last" >&2; exit 1; }
receiver_ns=$(awk -v t="$ref_edge" 'BEGIN { printf "%.6f", t * 1e9 - 5.05 }')
echo "refbuf_delay_ps = $(awk -v d="$receiver_ns" 'BEGIN { printf "%.1f", d * 1000 }')"
first_ns=$(awk -v t="$fb_edge" -v p="$phase_pred_ps" -v d="$receiver_ns" \
  'BEGIN { printf "%.4f", t * 1e9 - p / 1000 - d - 0.05 }')

# vp is preset above its locked level by what it loses through Rp to vmid before the first
# compared edge, while en is low and then no pulse has come yet, so that it reaches that edge
# at its locked level. Preset at the locked level, it arrived 12 mV low at tt, and the ring
# lagged by about 5 ps over the first cycle.
vp_tau_ns=$(awk '$1 == "rp" { r = $2 } $1 == "zmid" { z = $2 } $1 == "cp" { c = $2 } $1 == "cvp" { v = $2 }
  END { if (r == "" || z == "" || c == "" || v == "") exit 1; printf "%.4f", (r + z) * (c + v) * 1e9 }' model_params.txt) || {
  echo "no rp, zmid, cp or cvp record for vp's time constant" >&2; exit 1; }
echo "vp_tau_ns = $vp_tau_ns"

# closed_deck NAME FIRST_NS STOP_NS STEPPED_FROM SAVE: the whole deck from the preset with the
# reference's first edge at FIRST_NS, en rising 10 ns ahead of it, and the step from edge
# STEPPED_FROM on; the stop is moved off any source corner
closed_deck() {
  local name=$1 first=$2 stop=$3 from=$4 save=$5 en vp_start
  en=$(awk -v t="$first" 'BEGIN { printf "%.4f", t - 10 }')
  vp_start=$(awk -v m="$vmid" -v l="$vp_lock" -v t="$first" -v d="$receiver_ns" -v tau="$vp_tau_ns" \
    'BEGIN { printf "%.6f", m + (l - m) * exp((t + d) / tau) }')
  while :; do
    deck "$name" $band "$en" "$vi_start" "$vp_start" "$(reference_pwl "$first" "$stop" "$from")" \
      "$(grid_pwl "$first" "$stop" "$from" "$receiver_ns")" "$stop" "$save"
    edge_near "$name.sp" "$stop" || break
    stop=$(awk -v s="$stop" 'BEGIN { printf "%.1f", s + 0.5 }')
  done
  blocks_nodeset core "$dir/$name.sp" || exit 1
  echo "$stop"
}

# first_compared NAME FIRST_NS: the first reference edge at the PFD, in seconds
first_compared() {
  "$meas" edges "$1.txt" "v(xcore.refo)" | awk -v t="$2" '$1 > t * 1e-9 { print $1; found = 1; exit }
    END { exit !found }' || { echo "no reference edge at the PFD in $1" >&2; exit 1; }
}

# Probes. A preset within 0.01% of the frequency is not lock: the slow mode works off tens
# of picoseconds over microseconds. Each probe is a short closed-loop run of the whole deck
# without the step, fitted with the model's two time constants: lock level and slow part
# from a window that starts once the fast part is below 0.1 ps, fast part from the edges
# ahead of it less the first four, which carry vp's own transient. The parts of the two
# modes at the first compared edge give the corrections: vi by vi's share of each mode,
# and the reference by both parts, plus what the new vi does to the divided clock's first
# edge. Probing stops once the slow part is within 2 ps, which leaves about a quarter of
# that after the correction at ss (design failures), or after LOOP_PROBES probes; the
# fast part that is left dies out ahead of the step.
echo "stage: probes"
probe_limit=${LOOP_PROBES:-3}
probe_save="v(xcore.refo) v(fb) v(xcore.vi)"
expected_fast=40
probes=0
for probe in $(seq 1 "$probe_limit"); do
  probes=$probe
  length=$(awk -v tf="$tau_fast_us" -v a="$expected_fast" \
    'BEGIN { printf "%.1f", 1000 * tf * log(a / 0.1) + 20 * 15 }')
  stop=$(awk -v t="$first_ns" -v l="$length" 'BEGIN { printf "%.1f", t + l }')
  stop=$(closed_deck "probe$probe" "$first_ns" "$stop" 1000000 "$probe_save")
  echo "probe $probe: $stop ns, reference from $first_ns ns, vi from $vi_start V"
  run "probe$probe" "$stop" watch
  origin=$(first_compared "probe$probe" "$first_ns")
  # A fast part larger than the probe's length allowed for leaves too short a window; the
  # probe is then read with the fast part let down to 0.3 ps, and the next probe reads it again.
  if ! "$meas" relax "probe$probe.txt" --ref "v(xcore.refo)" --fb "v(fb)" --origin "$origin" \
      --tau-slow "${tau_slow_us}u" --tau-fast "${tau_fast_us}u" --skip 4 > "probe$probe.fig"; then
    echo "probe $probe: window too short for a fast part below 0.1 ps, read down to 0.3 ps"
    "$meas" relax "probe$probe.txt" --ref "v(xcore.refo)" --fb "v(fb)" --origin "$origin" \
      --tau-slow "${tau_slow_us}u" --tau-fast "${tau_fast_us}u" --skip 4 --fast-limit 0.3 > "probe$probe.fig"
  fi
  sed "s/^/probe${probe}_/" "probe$probe.fig"
  slow_ps=$(figure slow_ps "probe$probe.fig")
  fast_ps=$(figure fast_ps "probe$probe.fig")
  first_error=$(figure first_error_ps "probe$probe.fig")
  read -r dvi shift_ps <<< "$(awk -v s="$slow_ps" -v f="$fast_ps" -v ss="$share_slow" -v sf="$share_fast" \
    -v k="$slope" -v m=$target_mhz -v t0="$origin" -v e0="$first_error" 'BEGIN {
      dvi = -(ss * s + sf * f) / 1000
      fb = -(k * dvi / m) * (t0 * 1e12 + e0)
      printf "%.7f %.3f", dvi, f + s + fb }')"
  vi_start=$(awk -v v="$vi_start" -v d="$dvi" 'BEGIN { printf "%.7f", v + d }')
  vi=$(awk -v v="$vi" -v d="$dvi" 'BEGIN { printf "%.7f", v + d }')
  first_ns=$(awk -v t="$first_ns" -v d="$shift_ps" 'BEGIN { printf "%.4f", t + d / 1000 }')
  echo "probe $probe correction: vi by $(awk -v d="$dvi" 'BEGIN { printf "%.4f", d * 1000 }') mV, reference by $shift_ps ps"
  awk -v s="$slow_ps" 'BEGIN { exit !(s < 2 && s > -2) }' && break
  expected_fast=$(awk -v f="$fast_ps" 'BEGIN { a = (f < 0 ? -f : f) * 0.3; if (a < 3) a = 3; printf "%.3f", a }')
done
# what the last correction is expected to leave of the fast part
fast_next=$(awk -v f="$fast_ps" 'BEGIN { printf "%.3f", (f < 0 ? -f : f) * 0.3 }')
echo "probes = $probes"
echo "cpu_probes_s = $(awk '$1 ~ /^probe/ { cpu += $3 + $4 } END { printf "%.0f", cpu }' cpu.txt)"

# Main run: the corrected preset for locked_cycles periods, then every later edge comes
# 200 ps earlier. The start counts as locked when the slow time constant times the slope
# of a line through the last 40 cycles before the step is at most 1 ps, so the interval
# ahead of the step also holds the cycles in which the fast part that the last correction
# leaves (taken as three tenths of what it corrected) falls below 0.1 ps, and never fewer
# than four.
clear_cycles=$(awk -v f="$fast_next" -v tf="$tau_fast_us" 'BEGIN { a = f < 0 ? -f : f
  c = a > 0.1 ? 1000 * tf * log(a / 0.1) / 20 : 0; c = int(c) + (c > int(c)); if (c < 4) c = 4; print c }')
locked_cycles=${LOOP_LOCKED_CYCLES:-$((40 + clear_cycles))}
echo "locked_cycles = $locked_cycles"
echo "vi_preset_v = $vi"
echo "vi_start_v = $vi_start"
echo "vp_lock_v = $vp_lock"
[ "$locked_cycles" -ge 44 ] || { echo "the locked interval needs at least 44 cycles" >&2; exit 1; }
step_ns=$(awk -v t="$first_ns" -v k=$locked_cycles -v s=$step_ps 'BEGIN { printf "%.4f", t + 20 * k - s / 1000 }')
echo "step_at_ns = $step_ns"
stop=$(awk -v t="$step_ns" -v s="$settle_us" 'BEGIN { x = s * 1000; if (x < 40 * 20) x = 40 * 20; printf "%.1f", t + x + 5 }')
main_save="v(xcore.refo) v(fb) v(clk_out) i(vdd) v(xcore.vp) v(xcore.vi)"
stop=$(closed_deck main "$first_ns" "$stop" "$locked_cycles" "$main_save")
echo "projected_main_cpu_s = $(awk -v r="$rate" -v s="$stop" 'BEGIN { printf "%.0f", r * s / 1000 }')"
echo "stage: main run of $stop ns"
run main "$stop" watch
echo "cpu_main_s = $(awk '$1 == "main" { printf "%.0f", $3 + $4 }' cpu.txt)"

# locked interval ahead of the step, then the step response about its mean, in a band of
# 4 ps, or 6 ps where the locked wander exceeds 2 ps
"$meas" window main.txt --ref "v(xcore.refo)" --fb "v(fb)" --tau "${tau_slow_us}u" \
  --from "$(awk -v t="$step_ns" 'BEGIN { printf "%.4e", (t - 40 * 20 - 1) * 1e-9 }')" \
  --to "$(awk -v t="$step_ns" 'BEGIN { printf "%.4e", (t - 10) * 1e-9 }')" > locked.fig
locked_phase=$(figure mean_phase_ps locked.fig)
locked_wander=$(figure lock_wander_ps locked.fig)
echo "locked_phase_ps = $locked_phase"
echo "locked_wander_ps = $locked_wander"
echo "start_distance_ps = $(figure lock_distance_ps locked.fig)"
settle_band=$(awk -v w="$locked_wander" 'BEGIN { print (w > 2 ? 6 : 4) }')
echo "settle_band_ps = $settle_band"
"$meas" loop main.txt --ref "v(xcore.refo)" --fb "v(fb)" --out "v(clk_out)" \
  --supply "i(vdd)" --vdd "$vdd" --fref $fref --about "$locked_phase" --band "$settle_band" \
  --from "$(awk -v t="$step_ns" 'BEGIN { printf "%.4e", (t - 1) * 1e-9 }')" > loop.fig
cat loop.fig
"$meas" window main.txt --ref "v(xcore.refo)" --fb "v(fb)" --tau "${tau_slow_us}u" \
  --from "$(awk -v s="$stop" 'BEGIN { printf "%.4e", (s - 40 * 20 - 10) * 1e-9 }')" \
  --to "$(awk -v s="$stop" 'BEGIN { printf "%.4e", (s - 10) * 1e-9 }')" > end.fig
echo "end_distance_ps = $(figure lock_distance_ps end.fig)"

# the model from its own locked point, stepped as far from lock as the transistors were, over
# a run as long as theirs after the step
start_error=$(figure start_error_ps loop.fig)
peak=$(figure peak_error_ps loop.fig)
settling=$(figure settling_ns loop.fig)
step_seen=$(awk -v s="$start_error" -v l="$locked_phase" 'BEGIN { printf "%.3f", s - l }')
length_us=$(awk -v s="$stop" -v t="$step_ns" 'BEGIN { printf "%.4f", (s - t) / 1000 }')
"$root/build/bin/pllmodel" step model_params.txt --n 16 --band $band --step "$step_seen" --about lock \
  --settle-band "$settle_band" --length "$length_us" --trace model_trace.txt > model_step.fig
model_peak=$(figure peak_error_ps model_step.fig)
model_settling=$(figure settling_ns model_step.fig)
echo "model_peak_ps = $model_peak"
echo "model_settling_ns = $model_settling"
awk -v m="$model_peak" -v t="$peak" -v ms="$model_settling" -v ts="$settling" '
  BEGIN {
    if (t == 0 || ts == 0) { print "transistor peak or settling is zero" > "/dev/stderr"; exit 1 }
    d = (m - t) / t; e = (ms - ts) / ts
    printf "model_peak_diff_pct = %.2f\nmodel_settling_diff_pct = %.2f\n", 100 * (d < 0 ? -d : d), 100 * (e < 0 ? -e : e)
  }'

# The slow time constant of the run after the step, fitted with one exponential from where
# the fast part has gone, beside the model's own run fitted alike; only a run held several
# slow time constants (LOOP_SETTLE_US) fixes it
if [ -n "${LOOP_FIT_FROM_US:-}" ]; then
  "$meas" expfit main.txt --ref "v(xcore.refo)" --fb "v(fb)" \
    --from "$(awk -v t="$step_ns" -v f="$LOOP_FIT_FROM_US" 'BEGIN { printf "%.4e", (t + 1000 * f - 1) * 1e-9 }')" \
    > tau.fig
  sed 's/^/fit_/' tau.fig
  "$root/build/bin/pllmodel" step model_params.txt --n 16 --band $band --step "$step_seen" --about lock \
    --settle-band "$settle_band" --length "$length_us" --fit-from "$LOOP_FIT_FROM_US" > model_tau.fig
  sed -n 's/^fit_/model_fit_/p' model_tau.fig
  awk -v t="$(figure tau_us tau.fig)" -v m="$(figure fit_tau_us model_tau.fig)" \
    'BEGIN { printf "model_tau_diff_pct = %.2f\n", 100 * (m - t) / t }'
fi

blocks_cpu=$(awk '{ cpu += $2 + $3 } END { printf "%.0f", cpu }' blocks_cpu.txt)
echo "cpu_blocks_s = $blocks_cpu"
awk -v b="$blocks_cpu" '{ cpu += $3 + $4 } END { printf "cpu_total_s = %.0f\n", cpu + b }' cpu.txt
