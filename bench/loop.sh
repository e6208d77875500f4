#!/usr/bin/env bash
# Closed transistor loop at 800 MHz (N = 16), started in lock with the reference 200 ps early.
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

fref=50e6
ratio=16
target_mhz=800
step_ps=200
settle_us=${LOOP_SETTLE_US:-3.0}
behavioural_ring=${LOOP_BEHAVIOURAL_RING:-0}

# the divider select for N = 16 and the pump codes ICP_BASE + band
icp_base=6
select_s0=1
select_s1=1

vmid=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
vi_low=0.35
vi_high=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v - 0.4 }')

cd "$dir"
[ -f .spiceinit ] || cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" .spiceinit
: > cpu.txt

# deck NAME BAND HOLD EN_AT_NS VI_START REF_DELAY_NS STOP_NS SAVE
deck() {
  local name=$1 band=$2 hold=$3 en_at=$4 vi_start=$5 ref_delay=$6 stop=$7 save=$8
  local code=$((icp_base + band))
  local bits="" i
  for i in 0 1 2 3; do bits+="vb$i b$i 0 {vdd*$(((band >> i) & 1))}"$'\n'; done
  for i in 0 1 2 3 4; do
    bits+="vpp$i pp$i 0 {vdd*$(((code >> i) & 1))}"$'\n'
    bits+="vpi$i pi$i 0 {vdd*$(((code >> i) & 1))}"$'\n'
  done
  local kick=""
  [ "$behavioural_ring" = 1 ] || kick=".ic v(xcore.xring.s1p)=0 v(xcore.xring.s1n)={vdd}"
  local vi_ic=""
  [ "$vi_start" = hold ] || vi_ic=".ic v(xcore.vi)=$vi_start"
  cat > "$name.sp" <<EOF
* rovringclock loop run $name at $corner
.include $header
.include $netlist
.include $root/spice/pll_core.spice

vdd vdd 0 {vdd}

* reference through 50 ohm with 100 ps edges
vref refsrc 0 pulse(0 {vdd} ${ref_delay}n 100p 100p 9.9n 20n)
rref refsrc ref 50

* register levels
$bits
vs0 s0 0 {vdd*$select_s0}
vs1 s1 0 {vdd*$select_s1}
vhold hold 0 {vdd*$hold}
vcal cal 0 0

* en rises between reference edges, so the first compared pair is the 200 ps step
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

xcore vdd 0 ref refl fb early late b0 b1 b2 b3 pp0 pp1 pp2 pp3 pp4 pi0 pi1 pi2 pi3 pi4
+ s0 s1 en hold cal k0 k1 k2 k3 k4 dclk dout clk_out pll_core

* PHY clock spine
xspine_r clk_out spine sky130_fd_pr__res_generic_po w=2 l=4.15
xspine_c spine 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* logic inputs on the core's digital outputs
clogic_refl refl 0 100f
clogic_fb_early early 0 5f
clogic_late late 0 5f
clogic_dout dout 0 5f

$kick
$vi_ic

.control
set num_threads=1
* The divider's dynamic nodes float at DC; 1 Tohm to ground lets the
* operating point converge at ff and leaks 2 pA.
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=12
save $save
tran 25p ${stop}n 0 25p
wrdata $name.txt $save
.endc
.end
EOF
}

# run NAME: ngspice in batch mode, CPU time appended to cpu.txt
run() {
  local name=$1
  /usr/bin/time -f "%U %S" -o "$name.time" ngspice -b "$name.sp" > "$name.log" 2>&1 || {
    echo "ngspice failed on $name, see $dir/$name.log" >&2; exit 1; }
  [ -s "$name.txt" ] || { echo "$name wrote no waveform" >&2; exit 1; }
  if grep -q -E "^(Error|ERROR)|[Ss]imulation interrupted|[Tt]imestep too small|singular matrix" "$name.log"; then
    echo "ngspice reported an error on $name, see $dir/$name.log" >&2; exit 1
  fi
  echo "$name $2 $(cat "$name.time")" >> cpu.txt
}

# ring alone with its next stages, for the band and the coarse vi search
ring_deck() {
  local name=$1 band=$2 vi=$3
  cat > "$name.sp" <<EOF
* rovringclock ring run $name at $corner
.include $header
.include $netlist
vdd vdd 0 {vdd}
vvi vis 0 $vi
rvi vis vi 100
vvp vps 0 $vmid
rvp vps vp 100
vb0 b0 0 {vdd*$((band & 1))}
vb1 b1 0 {vdd*$(((band >> 1) & 1))}
vb2 b2 0 {vdd*$(((band >> 2) & 1))}
vb3 b3 0 {vdd*$(((band >> 3) & 1))}
xring vdd 0 vp vi b0 b1 b2 b3 ck ckb ringosc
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
$kick_ring
.control
set num_threads=1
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
kick_ring=""
[ "$behavioural_ring" = 1 ] || kick_ring=".ic v(xring.s1p)=0 v(xring.s1n)={vdd}"

# frequency in MHz of run KIND (ring or full) NAME at BAND and VI
measure() {
  local kind=$1 name=$2 band=$3 vi=$4
  if [ "$kind" = ring ]; then
    ring_deck "$name" "$band" "$vi"
    run "$name" 40
    "$meas" freq "$name.txt" "v(ck)" --from 20e-9 --to 40e-9 | awk -F' = ' '/^freq_mhz/ { print $2 }'
  else
    deck "$name" "$band" 0 1000 "$vi" 5 60 "$probe_save"
    run "$name" 60
    "$meas" freq "$name.txt" "v(xcore.ck)" --from 30e-9 --to 60e-9 | awk -F' = ' '/^freq_mhz/ { print $2 }'
  fi
}

within() { awk -v f="$1" -v t=$target_mhz 'BEGIN { d = (f - t) / t; exit !(d < 1e-4 && d > -1e-4) }'; }

probe_save="v(xcore.ck) v(fb) v(xcore.refo)"

# band by the search rule: successive approximation at vmid, then the nearer of the
# final band and its slower neighbour
band=0
declare -A fmid
for bit in 3 2 1 0; do
  trial=$((band | (1 << bit)))
  fmid[$trial]=$(measure ring "band$trial" $trial "$vmid")
  echo "band $trial at vmid: ${fmid[$trial]} MHz"
  if awk -v f="${fmid[$trial]}" -v t=$target_mhz 'BEGIN { exit !(f > t) }'; then band=$trial; fi
done
for b in $band $((band + 1)); do
  if [ $b -le 15 ] && [ -z "${fmid[$b]:-}" ]; then fmid[$b]=$(measure ring "band$b" $b "$vmid"); fi
done
if [ $band -lt 15 ] && awk -v a="${fmid[$band]}" -v b="${fmid[$((band + 1))]}" -v t=$target_mhz \
    'BEGIN { da = a - t; db = b - t; exit !((db < 0 ? -db : db) < (da < 0 ? -da : da)) }'; then
  band=$((band + 1))
fi
echo "band = $band"
echo "band_vmid_mhz = ${fmid[$band]}"

# vi for 800 MHz on the ring, bracketed by the window ends: secant steps from the last
# two runs, bisection whenever a step leaves the bracket
lo=$vi_low
hi=$vi_high
f_lo=$(measure ring vi_lo $band $lo)
f_hi=$(measure ring vi_hi $band "$hi")
echo "vi window $lo V: $f_lo MHz, $hi V: $f_hi MHz"
awk -v a="$f_lo" -v b="$f_hi" -v t=$target_mhz 'BEGIN { exit !((a - t) * (b - t) < 0) }' || {
  echo "800 MHz is outside band $band's vi window" >&2; exit 1; }
x1=$lo; y1=$f_lo; x2=$hi; y2=$f_hi
for iteration in $(seq 1 24); do
  vi=$(awk -v lo="$lo" -v hi="$hi" -v x1="$x1" -v y1="$y1" -v x2="$x2" -v y2="$y2" -v t=$target_mhz '
    BEGIN { x = (y2 != y1) ? x2 + (t - y2) * (x2 - x1) / (y2 - y1) : (lo + hi) / 2
            if (x <= lo || x >= hi) x = (lo + hi) / 2
            printf "%.6f", x }')
  f=$(measure ring "vi$iteration" $band "$vi")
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

# the same on the whole deck, which adds the real vmid, the pumps' leakage and the
# supply loads; secant steps starting from the ring's slope
for iteration in 1 2 3 4 5 6; do
  f=$(measure full "preset$iteration" $band "$vi")
  echo "whole deck at vi $vi V: $f MHz"
  last=preset$iteration
  within "$f" && break
  [ $iteration -lt 6 ] || { echo "vi search on the whole deck did not reach 0.01%" >&2; exit 1; }
  if [ $iteration -gt 1 ]; then
    slope=$(awk -v x1="$x_prev" -v y1="$f_prev" -v x2="$vi" -v y2="$f" -v s="$slope" \
      'BEGIN { printf "%.6g", (x2 != x1 && y2 != y1) ? (y2 - y1) / (x2 - x1) : s }')
  fi
  x_prev=$vi; f_prev=$f
  vi=$(awk -v x="$vi" -v f="$f" -v s="$slope" -v t=$target_mhz -v lo=$vi_low -v hi="$vi_high" \
    'BEGIN { x += (t - f) / s; if (x < lo) x = lo; if (x > hi) x = hi; printf "%.6f", x }')
done
echo "vi_preset_v = $vi"
echo "preset_mhz = $f"

# CPU rate of the whole deck from its 60 ns preset runs, before the long run
rate=$(awk '$1 ~ /^preset/ { cpu += $3 + $4; sim += $2 } END { printf "%.1f", cpu / (sim / 1000) }' cpu.txt)
echo "cpu_rate_s_per_us = $rate"

# place the reference at the PFD 200 ps ahead of a divided-clock edge after 30 ns; the
# source edge moves earlier by the receiver's delay, measured on the same run
fb_edge=$("$meas" edges "$last.txt" "v(fb)" | awk '$1 > 30e-9 { print $1; exit }')
[ -n "$fb_edge" ] || { echo "no divided-clock edge in $last" >&2; exit 1; }
ref_edge=$("$meas" edges "$last.txt" "v(xcore.refo)" | awk '$1 > 5e-9 { print $1; exit }')
[ -n "$ref_edge" ] || { echo "no reference edge in $last" >&2; exit 1; }
receiver_ns=$(awk -v t="$ref_edge" 'BEGIN { printf "%.6f", t * 1e9 - 5.05 }')
echo "refbuf_delay_ps = $(awk -v d="$receiver_ns" 'BEGIN { printf "%.1f", d * 1000 }')"
first_ns=$(awk -v t="$fb_edge" -v s=$step_ps 'BEGIN { printf "%.6f", t * 1e9 - s / 1000 }')
ref_delay=$(awk -v t="$first_ns" -v d="$receiver_ns" 'BEGIN { x = t - d - 0.05; while (x > 20) x -= 20; printf "%.6f", x }')
en_at=$(awk -v t="$first_ns" 'BEGIN { printf "%.4f", t - 10 }')
stop=$(awk -v t="$first_ns" -v s="$settle_us" 'BEGIN { printf "%.1f", t + s * 1000 + 1 }')
echo "projected_main_cpu_s = $(awk -v r="$rate" -v s="$stop" 'BEGIN { printf "%.0f", r * s / 1000 }')"

deck main $band 0 "$en_at" "$vi" "$ref_delay" "$stop" \
  "v(xcore.refo) v(fb) v(clk_out) i(vdd) v(xcore.vp) v(xcore.vi)"
run main "$stop"
echo "cpu_main_s = $(awk '$1 == "main" { printf "%.0f", $3 + $4 }' cpu.txt)"

"$meas" loop main.txt --ref "v(xcore.refo)" --fb "v(fb)" --out "v(clk_out)" \
  --supply "i(vdd)" --vdd "$vdd" --fref $fref --from "$(awk -v t="$first_ns" 'BEGIN { printf "%.4e", (t - 1) * 1e-9 }')"
awk '{ cpu += $3 + $4 } END { printf "cpu_total_s = %.0f\n", cpu }' cpu.txt
