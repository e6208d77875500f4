#!/usr/bin/env bash
# Band table of the ring with its loads, the vi window in steps of reach, and the slewed unit.
set -euo pipefail

root=$(pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
# The sign-off gives each bench one core, so its runs go one at a time unless OSC_JOBS asks
# for more while working on a single bench.
jobs=${OSC_JOBS:-1}
meas=$root/build/bin/loopmeas
track=$root/build/bin/trackmeas
source "$root/bench/blocks.sh"
make -s -C "$root" tools track >/dev/null
[ -x "$meas" ] || { echo "loopmeas is missing" >&2; exit 1; }
[ -x "$track" ] || { echo "trackmeas is missing" >&2; exit 1; }

read -r vmid top <<< "$(awk -v v="$vdd" 'BEGIN { printf "%.4f %.4f", v / 2, v - 0.4 }')"
bottom=0.35

# vi points first (vp at vmid), then vp points (vi at vmid); 12 ns a point after 10 ns of start-up
points=()
for vi in $bottom $(awk -v a=$bottom -v b="$vmid" 'BEGIN { print (a + b) / 2 }') "$vmid" \
          $(awk -v a="$vmid" -v b="$top" 'BEGIN { print (a + b) / 2 }') "$top"; do
  points+=("$vi $vmid")
done
points+=("$vmid $(awk -v v="$vmid" 'BEGIN { print v - 0.2 }')" "$vmid $(awk -v v="$vmid" 'BEGIN { print v + 0.2 }')")

cd "$dir"
[ -f .spiceinit ] || cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" .spiceinit

simulate() {
  /usr/bin/time -f "%U %S" -o "$1.time" ngspice -b "$1.sp" > "$1.log" 2>&1 || {
    echo "ngspice failed on $1" >&2; return 1; }
  if grep -q -E "^(Error|ERROR)|[Ss]imulation interrupted|[Tt]imestep too small|failed!" "$1.log"; then
    echo "ngspice reported an error on $1" >&2; return 1
  fi
}
export -f simulate

# vi window thresholds at this corner: vi climbs through VT_HI and falls through VT_LO
# slowly, and each threshold is vi one filter time constant ahead of the comparator's
# filter node, midway between the last two decisions around the tap (as in the vi_window deck)
cat > window.sp <<EOF
* vi window thresholds at $corner
.include $header
.include $netlist
vdd vdd 0 {vdd}
vmid mids 0 {vdd/2}
rmid mids vmid 500
vvi vis 0 pwl(0 {vdd/2} 6u {vdd/2} 34u {vdd/2+0.35} 86u {vdd/2-0.3} 94u {vdd/2-0.3} 94.01u {vdd/2-0.28})
rvi vis vi 10k
xci vi 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
vclk clkp 0 pulse(0 {vdd} 100n 100p 100p 20n 320n)
bclk clks 0 v = time < 90u ? v(clkp) : 0
rclk clks clk 1k
xw vdd 0 clk vi vmid hi lo vi_window
chi hi 0 5f
clo lo 0 5f
.control
set num_threads=1
option klu
option reltol=1e-4 trtol=1
tran 200p 100u 0 2n
let half = v(vdd)[0]/2
meas tran vif_start find v(xw.vif) at=94u
meas tran vif_end find v(xw.vif) at=99.9u
let target = vif_start + 0.632*(vif_end - vif_start)
meas tran t_rc_hi when v(xw.vif)=target cross=1 from=94u
meas tran vifl_start find v(xw.vifl) at=94u
meas tran vifl_end find v(xw.vifl) at=99.9u
let target = vifl_start + 0.632*(vifl_end - vifl_start)
meas tran t_rc_lo when v(xw.vifl)=target cross=1 from=94u
let rc_hi = t_rc_hi - 94u
let rc_lo = t_rc_lo - 94u
meas tran t_hi when v(hi)=\$&half rise=last from=6u to=34u
meas tran t_lo when v(lo)=\$&half rise=last from=34u to=86u
meas tran vt_hi find v(vi) at=t_hi-160n-rc_hi
meas tran vt_lo find v(vi) at=t_lo-160n-rc_lo
echo "window_vt_hi \$&vt_hi"
echo "window_vt_lo \$&vt_lo"
.endc
.end
EOF
simulate window
read -r vt_hi vt_lo <<< "$(awk '$1 == "window_vt_hi" { h = $2 } $1 == "window_vt_lo" { l = $2 }
  END { if (h == "" || l == "") exit 1; printf "%.4f %.4f", h, l }' window.log)" || {
  echo "no thresholds from the vi window run" >&2; exit 1; }
echo "vt_hi_v = $vt_hi"
echo "vt_lo_v = $vt_lo"
points+=("$vt_hi $vmid" "$vt_lo $vmid")

pwl() {
  local column=$1 text="0 $vmid 10n $vmid" t=10 p
  for p in "${points[@]}"; do
    set -- $p
    text+=" $(awk -v t=$t 'BEGIN { print t + 0.5 }')n ${!column} $((t + 12))n ${!column}"
    t=$((t + 12))
  done
  echo "$text"
}
stop=$((10 + 12 * ${#points[@]}))

# gate lines of band B: units 1 to B on
gates=$(seq -f "g%g" 1 15 | tr '\n' ' ')
lines() {
  local k
  for k in $(seq 1 15); do echo "vg$k g$k 0 {vdd*$((k <= $1 ? 1 : 0))}"; done
}

# The period grows by 1/(c0/cu) of band 0's a band, and c0/cu is above 6.5 at every
# corner, so 15 ps stretched by 1 + band/9 gives no band fewer steps a cycle than band 0.
for band in $(seq 0 15); do
  step=$(awk -v b="$band" 'BEGIN { printf "%.1f", 15 * (1 + b / 9) }')
  cat > "band$band.sp" <<EOF
* ring band $band at $corner
.include $header
.include $netlist
vdd vdd 0 {vdd}
vvi vis 0 pwl($(pwl 1))
rvi vis vi 100
vvp vps 0 pwl($(pwl 2))
rvp vps vp 100
$(lines $band)
xring vdd 0 vp vi $gates ck ckb ringosc
$(blocks_ring_loads)
.control
set num_threads=1
option klu
* The divider's dynamic nodes float at DC; 1 Tohm to ground lets the
* operating point converge at ff and leaks 2 pA.
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ck)
tran ${step}p ${stop}n 0 ${step}p
wrdata band$band.txt v(ck)
.endc
.end
EOF
  blocks_nodeset osc "$dir/band$band.sp"
done

seq -f "band%g" 0 15 | xargs -P "$jobs" -I{} bash -c 'simulate {}'

# frequency of each point over its last 10 ns; the vp points go to gains.txt only and
# the threshold points to track.txt, beside each band's point at vmid
: > table.txt
: > gains.txt
: > track.txt
for band in $(seq 0 15); do
  t=10
  for p in "${points[@]}"; do
    f=$("$meas" freq "band$band.txt" "v(ck)" --from "$((t + 2))e-9" --to "$((t + 12))e-9" \
        | awk -F' = ' '/^freq_mhz/ { print $2 }')
    [ -n "$f" ] || { echo "no frequency for band $band at $p" >&2; exit 1; }
    set -- $p
    if [ "$1" = "$vt_hi" ] || [ "$1" = "$vt_lo" ]; then
      echo "$band $1 $f" >> track.txt
    elif [ "$2" = "$vmid" ]; then
      echo "$band $p $f" >> table.txt
      if [ "$1" = "$vmid" ]; then echo "$band $1 $f" >> track.txt; fi
    else
      echo "$band $p $f" >> gains.txt
    fi
    t=$((t + 12))
  done
done

"$meas" bands table.txt --vmid "$vmid"

# per-band centre frequencies and the gains of the band nearest 800 MHz
awk -v vm="$vmid" -v lo=$bottom -v hi="$top" '
  { key = $1 " " $2 " " $3; f[key] = $4 }
  $2 == vm && $3 == vm { mid[$1] = $4 }
  END {
    best = 0
    for (b = 0; b < 16; b++) {
      printf "f_mid_b%d_mhz = %.4g\n", b, mid[b]
      if ((mid[b] - 800) ^ 2 < (mid[best] - 800) ^ 2) best = b
    }
    vil = (lo + vm) / 2; vih = (vm + hi) / 2
    ki = (f[best " " vih " " vm] - f[best " " vil " " vm]) / (vih - vil) / mid[best]
    kp = (f[best " " vm " " vm + 0.2] - f[best " " vm " " vm - 0.2]) / 0.4 / mid[best]
    printf "band_800 = %d\nki_per_v = %.4g\nkp_per_v = %.4g\n", best, ki, kp
  }' table.txt gains.txt
# thresholds in steps of reach, and the least margin after a step
"$track" window track.txt --vmid "$vmid" --vt-hi "$vt_hi" --vt-lo "$vt_lo"

# slewed unit: unit b + 1 of the band b at 800 MHz, its gate stepped from vdd down to 0 at
# vi = vp = vmid, in 0.1 V steps where the unit turns on and 50 mV from each rail where the
# hand-over lands
band_800=$(awk -v vm="$vmid" '$2 == vm && $3 == vm { mid[$1] = $4 }
  END { best = 0; for (b = 0; b < 16; b++) if ((mid[b] - 800) ^ 2 < (mid[best] - 800) ^ 2) best = b; print best }' table.txt)
band=$band_800
[ "$band" -lt 15 ] || band=14
unit=$((band + 1))
gate_points=$(awk -v v="$vdd" 'BEGIN { printf "0 0.05 0.2 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.2 1.4 %.4f %.4f %.4f",
  v - 0.2, v - 0.05, v }')
# One pass from the top. The unit starts on, so its plates start at ground, and wherever
# the switch conducts they reach their level within a few ns at tt and within about 60 ns
# at -40 C. Below about 0.4 V they keep the level of the last such point, which is where
# they head from below as well. Going up from preset plates instead reads the points near
# 0.4 V up to 200 ppm off while the plates sink from the preset, and a return pass does
# not cancel that.
sweep_points=$(echo $gate_points | tr ' ' '\n' | tac | tr '\n' ' ')
text="0 $vdd 30n $vdd"
t=30
for g in $sweep_points; do
  text+=" $(awk -v t=$t 'BEGIN { print t + 0.5 }')n $g $((t + 40))n $g"
  t=$((t + 40))
done
# the last point is held 40 ns more to show how far the other units' plates still drift
unit_stop=$((t + 40))
{
  echo "* slewed unit $unit in band $band at $corner"
  echo ".include $header"
  echo ".include $netlist"
  echo "vdd vdd 0 {vdd}"
  echo "vvi vi 0 $vmid"
  echo "vvp vp 0 $vmid"
  for k in $(seq 1 15); do
    if [ "$k" -eq "$unit" ]; then echo "vg$k g$k 0 pwl($text)"
    else echo "vg$k g$k 0 {vdd*$((k <= band ? 1 : 0))}"; fi
  done
  cat <<EOF
xring vdd 0 vp vi $gates ck ckb ringosc
$(blocks_ring_next_stages)
$(blocks_ring_start xring. "$unit")
.control
set num_threads=1
option klu
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ck)
tran 15p $((unit_stop + 1))n 0 15p
wrdata unit.txt v(ck)
.endc
.end
EOF
} > unit.sp
blocks_nodeset osc "$dir/unit.sp"
simulate unit

# each point over its last 32 ns, with an even count of periods, since the periods
# alternate with div2's load and an odd count reads up to about 100 ppm off
unit_freq() {
  "$meas" freq unit.txt "v(ck)" --from "$(($1 + 8))e-9" --to "$(($1 + 40))e-9" --even |
    awk -F' = ' '/^freq_mhz/ { print $2 }'
}
: > unit_sweep.txt
t=30
for g in $sweep_points; do
  f=$(unit_freq $t)
  [ -n "$f" ] || { echo "no frequency for unit $unit at $g V" >&2; exit 1; }
  echo "$g $f" >> unit_sweep.txt
  t=$((t + 40))
done
tac unit_sweep.txt > unit_curve.txt
f=$(unit_freq $t)
[ -n "$f" ] || { echo "no frequency for unit $unit after the sweep" >&2; exit 1; }
awk -v f="$f" 'NR == 1 { printf "unit_drift_ppm = %.1f\n", 1e6 * (f - $2) / $2 }' unit_curve.txt
echo "unit_band = $band"
"$track" unit unit_curve.txt --vdd "$vdd"

# start-up in the band at 800 MHz: the supply ramps from 0 in 1 us with no initial condition,
# the lines that are on and vi and vp follow it, and the rails must then oscillate in antiphase
# at the band's frequency. The time step is left to the solver, which the mode needs and the
# frequency reads to about 0.1%.
f_band=$(awk -v b="$band_800" -v vm="$vmid" '$1 == b && $2 == vm && $3 == vm { print $4 }' table.txt)
{
  echo "* start-up from a supply ramp, band $band_800 at $corner"
  echo ".include $header"
  echo ".include $netlist"
  echo "vdd vdd 0 pwl(0 0 1u {vdd})"
  echo "vvi vi 0 pwl(0 0 1u {vdd/2})"
  echo "vvp vp 0 pwl(0 0 1u {vdd/2})"
  for k in $(seq 1 15); do
    if [ "$k" -le "$band_800" ]; then echo "vg$k g$k 0 pwl(0 0 1u {vdd})"; else echo "vg$k g$k 0 0"; fi
  done
  cat <<EOF
xring vdd 0 vp vi $gates ck ckb ringosc
$(blocks_ring_next_stages)
.control
set num_threads=1
option klu
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ck) v(xring.s1p) v(xring.s1n) v(xring.s2p) v(xring.s2n) v(xring.s3p) v(xring.s3n)
tran 100p 1040n
wrdata start.txt v(ck) v(xring.s1p) v(xring.s1n) v(xring.s2p) v(xring.s2n) v(xring.s3p) v(xring.s3n)
.endc
.end
EOF
} > start.sp
simulate start
start_mhz=$("$meas" freq start.txt "v(ck)" --from 1020e-9 --to 1040e-9 | awk -F' = ' '/^freq_mhz/ { print $2 }')
[ -n "$start_mhz" ] || { echo "no frequency after the start-up ramp" >&2; exit 1; }
least=1
for stage in 1 2 3; do
  share=$("$meas" opposite start.txt "v(xring.s${stage}p)" "v(xring.s${stage}n)" --from 1020e-9 --to 1040e-9 \
    --threshold "$vmid" | awk -F' = ' '/^opposite/ { print $2 }')
  [ -n "$share" ] || { echo "no antiphase share for stage $stage" >&2; exit 1; }
  echo "start_opposite_s$stage = $share"
  least=$(awk -v a="$least" -v b="$share" 'BEGIN { print (b < a) ? b : a }')
done
echo "start_band = $band_800"
echo "start_mhz = $start_mhz"
echo "start_opposite_min = $least"
awk -v s="$start_mhz" -v f="$f_band" 'BEGIN { printf "start_freq_ratio = %.4f\n", s / f }'

# supply pushing at 800 MHz: vi and vp held at vmid while the supply steps 20 mV down and up
{
  echo "* supply pushing, band $band_800 at $corner"
  echo ".include $header"
  echo ".include $netlist"
  echo "vdd vdd 0 pwl(0 {vdd} 22n {vdd} 22.5n {vdd-0.02} 34n {vdd-0.02} 34.5n {vdd+0.02} 46n {vdd+0.02})"
  echo "vvi vi 0 $vmid"
  echo "vvp vp 0 $vmid"
  for k in $(seq 1 15); do echo "vg$k g$k 0 {vdd*$((k <= band_800 ? 1 : 0))}"; done
  cat <<EOF
xring vdd 0 vp vi $gates ck ckb ringosc
$(blocks_ring_loads)
.control
set num_threads=1
option klu
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ck)
tran 15p 46n 0 15p
wrdata push.txt v(ck)
.endc
.end
EOF
} > push.sp
simulate push
push_mhz=()
for window in "12e-9 22e-9" "24e-9 34e-9" "36e-9 46e-9"; do
  set -- $window
  f=$("$meas" freq push.txt "v(ck)" --from "$1" --to "$2" | awk -F' = ' '/^freq_mhz/ { print $2 }')
  [ -n "$f" ] || { echo "no frequency in the pushing run from $1 s" >&2; exit 1; }
  push_mhz+=("$f")
done
echo "push_low_mhz = ${push_mhz[1]}"
echo "push_nominal_mhz = ${push_mhz[0]}"
echo "push_high_mhz = ${push_mhz[2]}"
awk -v low="${push_mhz[1]}" -v high="${push_mhz[2]}" 'BEGIN { printf "supply_pushing_mhz_per_v = %.1f\n", (high - low) / 0.04 }'

cat band*.time window.time unit.time start.time push.time | awk '{ cpu += $1 + $2 } END { printf "cpu_s = %.0f\n", cpu }'
