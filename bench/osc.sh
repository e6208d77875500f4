#!/usr/bin/env bash
# Band table of the ring with its loads: one run per band, stepping vi and then vp inside the window.
set -euo pipefail

root=$(pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
jobs=${OSC_JOBS:-3}
meas=$root/build/bin/loopmeas
make -s -C "$root" tools >/dev/null
[ -x "$meas" ] || { echo "loopmeas is missing" >&2; exit 1; }

read -r vmid top <<< "$(awk -v v="$vdd" 'BEGIN { printf "%.4f %.4f", v / 2, v - 0.4 }')"
bottom=0.35

# vi points first (vp at vmid), then vp points (vi at vmid); 12 ns a point after 10 ns of start-up
points=()
for vi in $bottom $(awk -v a=$bottom -v b="$vmid" 'BEGIN { print (a + b) / 2 }') "$vmid" \
          $(awk -v a="$vmid" -v b="$top" 'BEGIN { print (a + b) / 2 }') "$top"; do
  points+=("$vi $vmid")
done
points+=("$vmid $(awk -v v="$vmid" 'BEGIN { print v - 0.2 }')" "$vmid $(awk -v v="$vmid" 'BEGIN { print v + 0.2 }')")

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

cd "$dir"
[ -f .spiceinit ] || cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" .spiceinit

for band in $(seq 0 15); do
  cat > "band$band.sp" <<EOF
* ring band $band at $corner
.include $header
.include $netlist
vdd vdd 0 {vdd}
vvi vis 0 pwl($(pwl 1))
rvi vis vi 100
vvp vps 0 pwl($(pwl 2))
rvp vps vp 100
vb0 b0 0 {vdd*$((band & 1))}
vb1 b1 0 {vdd*$(((band >> 1) & 1))}
vb2 b2 0 {vdd*$(((band >> 2) & 1))}
vb3 b3 0 {vdd*$(((band >> 3) & 1))}
xring vdd 0 vp vi b0 b1 b2 b3 ck ckb ringosc

* next stages and their wiring, as in pll_core
cw_ck ck 0 5f
cw_ckb ckb 0 5f
xdiv2 vdd 0 ck ck2 div2
xdiv58 vdd 0 ck2 vdd vdd fb div58
xoutbuf vdd 0 ckb clk_out mon monb outbuf
xspine_r clk_out spine sky130_fd_pr__res_generic_po w=2 l=4.15
xspine_c spine 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
cmon mon 0 10f
cmonb monb 0 10f
.ic v(xring.s1p)=0 v(xring.s1n)={vdd}
.control
set num_threads=1
* The divider's dynamic nodes float at DC; 1 Tohm to ground lets the
* operating point converge at ff and leaks 2 pA.
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ck)
tran 15p ${stop}n 0 15p
wrdata band$band.txt v(ck)
.endc
.end
EOF
done

simulate() {
  /usr/bin/time -f "%U %S" -o "band$1.time" ngspice -b "band$1.sp" > "band$1.log" 2>&1 || {
    echo "ngspice failed on band $1" >&2; return 1; }
  if grep -q -E "^(Error|ERROR)|[Ss]imulation interrupted|[Tt]imestep too small" "band$1.log"; then
    echo "ngspice reported an error on band $1" >&2; return 1
  fi
}
export -f simulate
seq 0 15 | xargs -P "$jobs" -I{} bash -c 'simulate {}'

# frequency of each point over its last 10 ns; the vp points go to gains.txt only
: > table.txt
: > gains.txt
for band in $(seq 0 15); do
  t=10
  for p in "${points[@]}"; do
    f=$("$meas" freq "band$band.txt" "v(ck)" --from "$((t + 2))e-9" --to "$((t + 12))e-9" \
        | awk -F' = ' '/^freq_mhz/ { print $2 }')
    [ -n "$f" ] || { echo "no frequency for band $band at $p" >&2; exit 1; }
    case $p in
      *" $vmid") echo "$band $p $f" >> table.txt ;;
      *) echo "$band $p $f" >> gains.txt ;;
    esac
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
cat band*.time | awk '{ cpu += $1 + $2 } END { printf "cpu_s = %.0f\n", cpu }'
