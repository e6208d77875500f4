# Block measurements for the loop model, sourced by the command benches

blocks_root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
blocks_tool=$blocks_root/build/bin/params
blocks_fref=50e6
blocks_icp_base=6
blocks_band=
blocks_ready=

declare -gA blocks_usage=(
  [measure_pumps]="measure_pumps"
  [measure_qsw]="measure_qsw [CODE...]"
  [measure_reset]="measure_reset [CODE]"
  [measure_leakage]="measure_leakage [CODE]"
  [measure_passives]="measure_passives"
  [measure_vmid]="measure_vmid"
  [measure_varactors]="measure_varactors BAND [RING_ROWS]"
  [measure_divider]="measure_divider BAND [RING_ROWS]"
  [measure_lockwin]="measure_lockwin [CODE]"
  [measure_ring]="measure_ring BAND..."
  [measure_ring_drift]="measure_ring_drift slow|fast BAND..."
  [measure_unit]="measure_unit BAND [RING_ROWS]"
  [measure_vi_window]="measure_vi_window"
  [measure_ramp]="measure_ramp BAND"
)

# Setup and runs

blocks_setup() {
  [ -n "$blocks_ready" ] && return 0
  blocks_dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
  blocks_header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
  blocks_netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
  blocks_vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
  blocks_corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
  [ -f "$blocks_dir/.spiceinit" ] ||
    cp "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/spinit" "$blocks_dir/.spiceinit" || return 1
  make -s -C "$blocks_root" build/bin/params >/dev/null || { echo "blocks: cannot build params" >&2; return 1; }
  blocks_ready=1
}

# ngspice run NAME with its deck NAME.sp, CPU seconds into blocks_cpu.txt
blocks_run() {
  local name=$1 log=$blocks_dir/$1.log
  if ! (cd "$blocks_dir" && /usr/bin/time -f "%U %S" -o "$name.time" ngspice -b "$name.sp" >"$name.log" 2>&1); then
    echo "blocks: ngspice failed on $name, see $log" >&2
    return 1
  fi
  if grep -q -i -E "$blocks_errors" "$log"; then
    echo "blocks: ngspice reported an error on $name, see $log" >&2
    grep -i -E "$blocks_errors" "$log" | head -3 >&2
    return 1
  fi
  echo "$name $(cat "$blocks_dir/$name.time")" >>"$blocks_dir/blocks_cpu.txt"
}
blocks_errors='^[[:space:]]*(error|fatal)|simulation interrupted|timestep too small|singular matrix|failed!|aborted|no such vector|not found'

# 'name = number' lines of a run's log into NAME.values
blocks_values() {
  local name=$1
  grep -E '^[a-z][a-z0-9_]* = [-+0-9.eE]+[[:space:]]*$' "$blocks_dir/$name.log" >"$blocks_dir/$name.values"
  [ -s "$blocks_dir/$name.values" ] || { echo "blocks: $name printed no values" >&2; return 1; }
}

# checked records to stdout
blocks_records() {
  local file=$1
  [ -s "$file" ] || { echo "blocks: $file is empty" >&2; return 1; }
  "$blocks_tool" check "$file"
}

# title, models and cells of a deck
# Every deck runs with KLU, which takes 15 to 25% off the CPU time of these decks
# (unlike the whole loop deck) and leaves their figures unchanged.
blocks_head() {
  local title=$1 header=${2:-$blocks_header}
  cat <<EOF
* $title
.include $header
.include $blocks_netlist
vdd vdd 0 {vdd}
EOF
}

# pump code lines c0..c4 at CODE through 1 kohm
blocks_code_lines() {
  local code=$1 prefix=$2 bit
  for bit in 0 1 2 3 4; do
    echo "v${prefix}$bit ${prefix}s$bit 0 {vdd*$(((code >> bit) & 1))}"
    echo "r${prefix}$bit ${prefix}s$bit ${prefix}$bit 1k"
  done
}

# gate sources and the ring instance for BAND; unit SLEWED takes node gslew
blocks_ring_instance() {
  local band=$1 slewed=${2:-0} gates="" k level
  for k in $(seq 1 15); do
    if [ "$k" = "$slewed" ]; then
      gates+=" gslew"
      continue
    fi
    level=0
    [ "$k" -le "$band" ] && level=1
    echo "vg$k gs$k 0 {vdd*$level}"
    echo "rg$k gs$k g$k 1k"
    gates+=" g$k"
  done
  echo "xring vdd 0 vp vi$gates ck ckb ringosc"
}

# the ring's next stages and wiring, as in the oscillator bench
blocks_ring_loads() {
  cat <<'EOF'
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
EOF
}

# Pump currents

measure_pumps() {
  blocks_setup || return 1
  local name=param_pumps code direction
  {
    blocks_head "pump currents per code at $blocks_corner"
    cat <<'EOF'

* both pumps on their shared bias, outputs held at vmid
xbias vdd 0 vbn vbp vcn vcp vmid cp_bias
xprop vdd 0 up upb dn dnb c0 c1 c2 c3 c4 vbn vbp vcn vcp vp cp_prop
xint vdd 0 up upb dn dnb c0 c1 c2 c3 c4 vbn vbp vcn vcp vi cp_int
vforce_p vp 0 {vdd/2}
vforce_i vi 0 {vdd/2}

* switch levels from register-like sources through 1 kohm
vup ups 0 0
rup ups up 1k
vupb upbs 0 {vdd}
rupb upbs upb 1k
vdn dns 0 0
rdn dns dn 1k
vdnb dnbs 0 {vdd}
rdnb dnbs dnb 1k
EOF
    blocks_code_lines 0 c
    cat <<'EOF'

.control
set num_threads=1
option klu
option numdgt=12
op
let level = v(vmid)
let supply = v(vdd)
set hold = "$&level"
set high = "$&supply"
alter vforce_p dc = $hold
alter vforce_i dc = $hold
EOF
    for direction in up dn; do
      if [ $direction = up ]; then
        printf 'alter vup dc = $high\nalter vupb dc = 0\nalter vdn dc = 0\nalter vdnb dc = $high\n'
      else
        printf 'alter vup dc = 0\nalter vupb dc = $high\nalter vdn dc = $high\nalter vdnb dc = 0\n'
      fi
      for code in $(seq 0 31); do
        local bit
        for bit in 0 1 2 3 4; do
          if [ $(((code >> bit) & 1)) = 1 ]; then echo "alter vc$bit dc = \$high"; else echo "alter vc$bit dc = 0"; fi
        done
        echo "op"
        if [ $direction = up ]; then
          echo "let ip_up_$code = i(vforce_p)"
          echo "let ii_up_$code = i(vforce_i)"
        else
          echo "let ip_dn_$code = -i(vforce_p)"
          echo "let ii_dn_$code = -i(vforce_i)"
        fi
        echo "print ip_${direction}_$code ii_${direction}_$code"
      done
    done
    printf '.endc\n.end\n'
  } >"$blocks_dir/$name.sp"
  blocks_run $name || return 1
  blocks_values $name || return 1
  sed -E 's/^(ip|ii)_(up|dn)_([0-9]+) = /\1_\2 \3 /' "$blocks_dir/$name.values" >"$blocks_dir/$name.rec"
  blocks_records "$blocks_dir/$name.rec"
}

# PFD driving both pumps

# reference through refbuf, and the divided clock from source pwl FB through a copy of the
# div58 output stage, into the detector, the lock window and both pumps on their bias
blocks_detector() {
  cat <<EOF

* reference through 50 ohm with 100 ps edges, logic clock load on refl
vref refsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refsrc ref 50
xrefbuf vdd 0 ref refo refl refbuf
clogic_refl refl 0 100f

* divided clock through a copy of the div58 output stage
vfb fbsrc 0 pwl($1)
rfb fbsrc fbin 1k
xfan fba fbin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfap fba fbin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn fb fba 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbp fb fba vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* en from a register through 1 kohm
ven ens 0 pwl(0 0 1n 0 1.1n {vdd})
ren ens en 1k

* detector, lock window and both pumps on their bias
xpfd vdd 0 refo fb en up upb dn dnb pfd
xlockwin vdd 0 refo fb up dn early late lockwin
clogic_early early 0 5f
clogic_late late 0 5f
xbias vdd 0 vbn vbp vcn vcp vmid cp_bias
xprop vdd 0 up upb dn dnb c0 c1 c2 c3 c4 vbn vbp vcn vcp vp cp_prop
xint vdd 0 up upb dn dnb c0 c1 c2 c3 c4 vbn vbp vcn vcp vi cp_int
EOF
}

# deck NAME at pump CODE: divided-clock rising edges at the listed source times (ns)
blocks_pfd_deck() {
  local name=$1 code=$2 stop=$3 accuracy=$4
  shift 4
  local edges hold_p='$hold' hold_i='$hold'
  [ -z "${blocks_hold_vp:-}" ] || hold_p=$blocks_hold_vp
  [ -z "${blocks_hold_vi:-}" ] || hold_i=$blocks_hold_vi
  edges=$(printf '%s\n' "$@" | awk '
    BEGIN { printf "0 0" }
    { printf " %.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0", $1, $1 + 0.1, $1 + 10, $1 + 10.1 }')
  {
    blocks_head "PFD and pumps run $name at $blocks_corner"
    blocks_detector "$edges"
    cat <<EOF

* pump outputs held at vmid
vforce_p vp 0 {vdd/2}
vforce_i vi 0 {vdd/2}
EOF
    blocks_code_lines "$code" c
    cat <<EOF

* wiring as in pll_core
cw_refo refo 0 15f
cw_fb fb 0 15f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_vbn vbn 0 10f
cw_vbp vbp 0 10f
cw_vcn vcn 0 10f
cw_vcp vcp 0 10f
cw_vmid vmid 0 30f

.control
set num_threads=1
option klu
op
let level = v(vmid)
set hold = "\$&level"
alter vforce_p dc = $hold_p
alter vforce_i dc = $hold_i
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(refo) v(fb) v(up) v(dn) v(early) v(late) i(vforce_p) i(vforce_i)
$accuracy
tran 20p ${stop}n 0 100p
wrdata $blocks_dir/$name.txt v(refo) v(fb) v(up) v(dn) v(early) v(late) i(vforce_p) i(vforce_i)
.endc
.end
EOF
  } >"$blocks_dir/$name.sp"
}

# The default trtol lets the steps across a 150 ps pump pulse grow until the charge
# per cycle is 0.6 fC off at tt, while trtol=1 stays within 0.03 fC of a 2 ps grid.
blocks_charge_accuracy="option trtol=1"

# two runs at CODE: the first at the sources' own timing, the second with the
# divided clock moved by the skew the first one showed at the PFD inputs
blocks_pfd_pair() {
  local name=$1 code=$2 offset phase
  local cycles=4 stop=77 from=35e-9
  blocks_pfd_deck "${name}_a" "$code" $stop "$blocks_charge_accuracy" $(seq 5 20 $((5 + 20 * (cycles - 1)))) || return 1
  blocks_run "${name}_a" || return 1
  phase=$("$blocks_tool" pfd "$blocks_dir/${name}_a.txt" --vdd "$blocks_vdd" --from $from |
    awk '$1 == "phase_s" { print $3 }') || return 1
  [ -n "$phase" ] || { echo "blocks: no phase error from ${name}_a" >&2; return 1; }
  offset=$(awk -v p="$phase" 'BEGIN { printf "%.4f", -p * 1e9 }')
  blocks_pfd_deck "${name}_b" "$code" $stop "$blocks_charge_accuracy" \
    $(awk -v n=$cycles -v o="$offset" 'BEGIN { for (k = 0; k < n; k++) printf "%.4f\n", 5 + 20 * k + o }') || return 1
  blocks_run "${name}_b" || return 1
  blocks_pfd_from=$from
}

blocks_loop_code() {
  [ -n "$blocks_band" ] || { echo "blocks: give a code, or set blocks_band for ICP_BASE + band" >&2; return 1; }
  echo $((blocks_icp_base + blocks_band))
}

# Pump outputs are held at vmid, or at blocks_hold_vp and blocks_hold_vi where those are
# set, and blocks_qsw_tag names the runs apart
measure_qsw() {
  blocks_setup || return 1
  local codes=("$@") code name
  if [ ${#codes[@]} -eq 0 ]; then
    code=$(blocks_loop_code) || return 1
    codes=("$code")
  fi
  for code in "${codes[@]}"; do
    name=param_qsw$code${blocks_qsw_tag:-}
    blocks_pfd_pair $name "$code" || return 1
    "$blocks_tool" qsw "$code" "$blocks_dir/${name}_a.txt" "$blocks_dir/${name}_b.txt" \
      --vdd "$blocks_vdd" --from $blocks_pfd_from >"$blocks_dir/$name.rec" || return 1
    blocks_records "$blocks_dir/$name.rec" || return 1
  done
}

measure_reset() {
  blocks_setup || return 1
  [ $# -le 1 ] || { echo "usage: ${blocks_usage[measure_reset]}" >&2; return 1; }
  local code=${1:-} name
  [ -n "$code" ] || code=$(blocks_loop_code) || return 1
  name=param_reset$code
  blocks_pfd_pair $name "$code" || return 1
  "$blocks_tool" reset "$blocks_dir/${name}_a.txt" "$blocks_dir/${name}_b.txt" \
    --vdd "$blocks_vdd" --from $blocks_pfd_from >"$blocks_dir/$name.rec" || return 1
  blocks_records "$blocks_dir/$name.rec"
}

# Leakage on vi

measure_leakage() {
  blocks_setup || return 1
  [ $# -le 1 ] || { echo "usage: ${blocks_usage[measure_leakage]}" >&2; return 1; }
  local code=${1:-} name=param_leakage ring
  local window=$'xwindow vdd 0 wclk vi vmid hi lo vi_window\nvwclk wclks 0 0\nrwclk wclks wclk 1k\nchi hi 0 5f\nclo lo 0 5f'
  [ -n "$code" ] || code=$(blocks_loop_code) || return 1
  ring=$(blocks_ring_instance 0) || return 1
  {
    blocks_head "leakage on vi with en low at $blocks_corner"
    cat <<EOF

* detector held off with both inputs low
vrefo refos 0 0
rrefo refos refo 1k
vfb fbs 0 0
rfb fbs fb 1k
ven ens 0 0
ren ens en 1k
xpfd vdd 0 refo fb en up upb dn dnb pfd

* pumps, filter with hold low, the ring's varactors and whatever else sits on vi
xbias vdd 0 vbn vbp vcn vcp vmid cp_bias
xprop vdd 0 up upb dn dnb c0 c1 c2 c3 c4 vbn vbp vcn vcp vp cp_prop
xint vdd 0 up upb dn dnb c0 c1 c2 c3 c4 vbn vbp vcn vcp vi cp_int
xfilter vdd 0 vp vi vmid hold loopfilter
vhold holds 0 0
rhold holds hold 1k
$(blocks_code_lines "$code" c)
$ring
$window
vforce_p vp 0 {vdd/2}
vforce_i vi 0 {vdd/2}

* The ring sits at its DC point here. Its share of the leakage is the varactors'
* junctions on vi, which do not depend on the swing.
.control
set num_threads=1
option klu
option numdgt=12
op
let level = v(vmid)
set hold = "\$&level"
alter vforce_p dc = \$hold
alter vforce_i dc = \$hold
op
let ileak_vi = i(vforce_i)
print ileak_vi
.endc
.end
EOF
  } >"$blocks_dir/$name.sp" || return 1
  blocks_run $name || return 1
  blocks_values $name || return 1
  sed -E 's/^ileak_vi = /ileak_vi /' "$blocks_dir/$name.values" >"$blocks_dir/$name.rec"
  blocks_records "$blocks_dir/$name.rec"
}

# Loop filter and vmid

# Rp from two DC points, and the capacitance on vp (at 10 MHz) and on vi (at 1 MHz)
# apart from the ring, with vmid held by a source
measure_passives() {
  blocks_setup || return 1
  local name=param_passives
  {
    blocks_head "loop filter passives at $blocks_corner"
    cat <<'EOF'

* filter with hold low, idle pumps on their bias and the wiring of vp and vi
xfilter vdd 0 vp vi vmid hold loopfilter
vhold holds 0 0
rhold holds hold 1k
vmidf vmid 0 {vdd/2}
xbias vdd 0 vbn vbp vcn vcp vmidb cp_bias
xprop vdd 0 0 vdd 0 vdd vdd vdd vdd vdd vdd vbn vbp vcn vcp vp cp_prop
xint vdd 0 0 vdd 0 vdd vdd vdd vdd vdd vdd vbn vbp vcn vcp vi cp_int
cw_vp vp 0 20f
cw_vi vi 0 20f
cw_vmidb vmidb 0 30f
vsp vp 0 dc {vdd/2} ac 0
vsi vi 0 dc {vdd/2} ac 0

.control
set num_threads=1
option klu
option numdgt=12
op
let middle = v(vmid)
let low = v(vmid) - 0.2
let high = v(vmid) + 0.2
set middle = "$&middle"
set low = "$&low"
set high = "$&high"
alter vsp dc = $low
op
let rp_v1 = v(vp) - v(vmid)
let rp_i1 = -i(vsp)
print rp_v1 rp_i1
alter vsp dc = $high
op
let rp_v2 = v(vp) - v(vmid)
let rp_i2 = -i(vsp)
print rp_v2 rp_i2
alter vsp dc = $middle
alter vsp acmag = 1
ac lin 1 10meg 10meg
let cp_f = real(frequency)
let cp_re = real(-i(vsp))
let cp_im = imag(-i(vsp))
print cp_f cp_re cp_im
alter vsp acmag = 0
alter vsi acmag = 1
ac lin 1 1meg 1meg
let ci_f = real(frequency)
let ci_re = real(-i(vsi))
let ci_im = imag(-i(vsi))
print ci_f ci_re ci_im
.endc
.end
EOF
  } >"$blocks_dir/$name.sp" || return 1
  blocks_run $name || return 1
  blocks_values $name || return 1
  "$blocks_tool" passives "$blocks_dir/$name.values" >"$blocks_dir/$name.rec" || return 1
  blocks_records "$blocks_dir/$name.rec"
}

# vmid under its loads, and its source resistance at 100 kHz
measure_vmid() {
  blocks_setup || return 1
  local name=param_vmid
  {
    blocks_head "vmid level and source resistance at $blocks_corner"
    cat <<'EOF'

* bias with idle pumps, the filter with hold low and the monitor filter on vmid
xbias vdd 0 vbn vbp vcn vcp vmid cp_bias
xprop vdd 0 0 vdd 0 vdd 0 0 0 vdd 0 vbn vbp vcn vcp vp cp_prop
xint vdd 0 0 vdd 0 vdd 0 0 0 vdd 0 vbn vbp vcn vcp vi cp_int
xfilter vdd 0 vp vi vmid hold loopfilter
vhold holds 0 0
rhold holds hold 1k
xdcm vdd 0 mon monb vmid cal fp fn dcm_filter
vcal cals 0 0
rcal cals cal 1k
* the monitor taps average to half the supply at 50% duty
vmon mons 0 {vdd/2}
rmon mons mon 1k
vmonb monbs 0 {vdd/2}
rmonb monbs monb 1k
cw_vmid vmid 0 30f
itest 0 vmid dc 0 ac 1

.control
set num_threads=1
option klu
option numdgt=12
* vi floats behind Ci while hold is low; 1 Tohm to ground gives it a DC level.
option rshunt=1e12
op
let vmid_v = v(vmid)
print vmid_v
ac lin 1 100k 100k
let zmid_re = real(v(vmid))
print zmid_re
.endc
.end
EOF
  } >"$blocks_dir/$name.sp" || return 1
  blocks_run $name || return 1
  blocks_values $name || return 1
  "$blocks_tool" vmid "$blocks_dir/$name.values" >"$blocks_dir/$name.rec" || return 1
  blocks_records "$blocks_dir/$name.rec"
}

# Ring tables

# pwl of one level column of a schedule; each level ramps in 0.2 ns after the window before it
blocks_schedule_pwl() {
  awk -v column="$1" '
    NR == 1 { printf "0 %s", $column }
    NR > 1 { printf " %.6e %s %.6e %s", stop, level, stop + 0.2e-9, $column }
    { level = $column; stop = $NF }' "$2"
}

# one run NAME of the ring with its loads along a schedule of vi and vp
blocks_ring_deck() {
  local name=$1 header=$2 band=$3 schedule=$4 step=$5 stop=$6 vi vp ring
  vi=$(blocks_schedule_pwl 1 "$schedule") || return 1
  vp=$(blocks_schedule_pwl 2 "$schedule") || return 1
  ring=$(blocks_ring_instance "$band") || return 1
  {
    blocks_head "ring run $name at $blocks_corner" "$header"
    cat <<EOF
vvi vis 0 pwl($vi)
rvi vis vi 100
vvp vps 0 pwl($vp)
rvp vps vp 100
$ring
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
tran $step $stop 0 $step
wrdata $blocks_dir/$name.txt v(ck)
.endc
.end
EOF
  } >"$blocks_dir/$name.sp"
}

# table LABEL of BANDS at a header and supply: a pilot run finds the periods of the
# first band, and each band's windows come from the bands measured before it. A band
# left out between two measured ones is interpolated linearly in period (params fill):
# each unit adds the same capacitance. On the drawn ring, interpolation from every third
# band put every other band within 0.28% of its measured period at every corner and drift end.
blocks_ring_table() {
  local label=$1 header=$2 vdd=$3
  shift 3
  [ $# -gt 0 ] || { echo "blocks: $label needs at least one band" >&2; return 1; }
  local band name plan step stop pilot=$blocks_dir/param_${label}_pilot.rows rows=$blocks_dir/param_$label.rows
  : >"$pilot"
  : >"$rows"
  for band in pilot "$@"; do
    if [ "$band" = pilot ]; then
      band=$1
      name=param_${label}_pilot
      plan=$("$blocks_tool" plan "$band" --vdd "$vdd" --schedule "$blocks_dir/$name.schedule") || return 1
    else
      case $band in
        [0-9] | 1[0-5]) ;;
        *) echo "blocks: band '$band' is not one of 0 to 15" >&2; return 1 ;;
      esac
      name=param_${label}_b$band
      plan=$("$blocks_tool" plan "$band" --vdd "$vdd" --schedule "$blocks_dir/$name.schedule" "$pilot" "$rows") ||
        return 1
    fi
    step=$(awk '$1 == "max_step" { print $3 }' <<<"$plan")
    stop=$(awk '$1 == "stop" { print $3 }' <<<"$plan")
    [ -n "$step" ] && [ -n "$stop" ] || { echo "blocks: no plan for $name" >&2; return 1; }
    blocks_ring_deck "$name" "$header" "$band" "$blocks_dir/$name.schedule" "$step" "$stop" || return 1
    blocks_run "$name" || return 1
    if [ "$name" = "param_${label}_pilot" ]; then
      "$blocks_tool" ring "$label" "$band" "$blocks_dir/$name.schedule" "$blocks_dir/$name.txt" \
        --vdd "$vdd" >"$pilot" || return 1
    else
      "$blocks_tool" ring "$label" "$band" "$blocks_dir/$name.schedule" "$blocks_dir/$name.txt" \
        --vdd "$vdd" >>"$rows" || return 1
    fi
  done
  "$blocks_tool" fill "$rows" >"$rows.filled" || return 1
  blocks_records "$rows.filled"
}

measure_ring() {
  blocks_setup || return 1
  [ $# -gt 0 ] || { echo "usage: ${blocks_usage[measure_ring]}" >&2; return 1; }
  blocks_ring_table ring "$blocks_header" "$blocks_vdd" "$@"
}

# The drift ends keep the corner's process, resistors and capacitors, and move
# only the supply and the temperature in a copy of the corner's header.
measure_ring_drift() {
  blocks_setup || return 1
  local end=${1:-} vdd temp header
  case $end in
    slow) vdd=1.71 temp=125 ;;
    fast) vdd=1.89 temp=-40 ;;
    *) echo "usage: ${blocks_usage[measure_ring_drift]}" >&2; return 1 ;;
  esac
  shift
  [ $# -gt 0 ] || { echo "usage: ${blocks_usage[measure_ring_drift]}" >&2; return 1; }
  header=$blocks_dir/param_header_$end.spice
  if [ "$(grep -c -E '^\.temp ' "$blocks_header")" != 1 ] || [ "$(grep -c -E '^\.param vdd=' "$blocks_header")" != 1 ]; then
    echo "blocks: $blocks_header lacks a single .temp or .param vdd line" >&2
    return 1
  fi
  sed -E "s/^\.temp .*/.temp $temp/; s/^\.param vdd=.*/.param vdd=$vdd/" "$blocks_header" >"$header" || return 1
  blocks_ring_table "ring_$end" "$header" "$vdd" "$@"
}

# Ring loads on vp and vi, and the divider

# longest and shortest period expected in BAND, from a ring table if one is given
blocks_periods() {
  local estimate
  estimate=$("$blocks_tool" period "$@" --vdd "$blocks_vdd") || return 1
  blocks_slow=$(awk '$1 == "slow" { print $3 }' <<<"$estimate")
  blocks_fast=$(awk '$1 == "fast" { print $3 }' <<<"$estimate")
  [ -n "$blocks_slow" ] && [ -n "$blocks_fast" ] || { echo "blocks: no period estimate for band $1" >&2; return 1; }
  blocks_step=$(awk -v p="$blocks_fast" 'BEGIN { printf "%.4e", p / 50 }')
}

# steps of 50 mV about vmid on vp, then on vi, with the ring running in BAND
measure_varactors() {
  blocks_setup || return 1
  [ $# -ge 1 ] && [ $# -le 2 ] || { echo "usage: ${blocks_usage[measure_varactors]}" >&2; return 1; }
  local band=$1 name=param_varactors_b$1 t_vp t_vi stop ring
  blocks_periods "$@" || return 1
  ring=$(blocks_ring_instance "$band") || return 1
  read -r t_vp t_vi stop <<<"$(awk -v p="$blocks_slow" 'BEGIN {
    vp = 1e-9 + 8 * p; vi = vp + 8 * p
    printf "%.4e %.4e %.4e", vp, vi, vi + 6 * p }')"
  {
    blocks_head "ring load on vp and vi in band $band at $blocks_corner"
    cat <<EOF
vvp vps 0 pwl(0 {vdd/2-0.025} $t_vp {vdd/2-0.025} $(awk -v t="$t_vp" 'BEGIN { printf "%.4e", t + 0.2e-9 }') {vdd/2+0.025})
rvp vps vpx 100
vsense_vp vpx vp 0
vvi vis 0 pwl(0 {vdd/2-0.025} $t_vi {vdd/2-0.025} $(awk -v t="$t_vi" 'BEGIN { printf "%.4e", t + 0.2e-9 }') {vdd/2+0.025})
rvi vis vix 100
vsense_vi vix vi 0
$ring
$(blocks_ring_loads)

.control
set num_threads=1
option klu
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ck) v(vp) v(vi) i(vsense_vp) i(vsense_vi)
tran $blocks_step $stop 0 $blocks_step
wrdata $blocks_dir/$name.txt v(ck) v(vp) v(vi) i(vsense_vp) i(vsense_vi)
.endc
.end
EOF
  } >"$blocks_dir/$name.sp" || return 1
  blocks_run $name || return 1
  "$blocks_tool" varactors "$blocks_dir/$name.txt" --vdd "$blocks_vdd" \
    --vp-step "$t_vp" "$(awk -v t="$t_vp" 'BEGIN { printf "%.4e", t + 1.2e-9 }')" \
    --vi-step "$t_vi" "$(awk -v t="$t_vi" 'BEGIN { printf "%.4e", t + 1.2e-9 }')" >"$blocks_dir/$name.rec" || return 1
  blocks_records "$blocks_dir/$name.rec"
}

# ring tap to divided clock at N = 16, with the divided clock loaded as in pll_core
measure_divider() {
  blocks_setup || return 1
  [ $# -ge 1 ] && [ $# -le 2 ] || { echo "usage: ${blocks_usage[measure_divider]}" >&2; return 1; }
  local band=$1 name=param_divider_b$1 stop from ring
  blocks_periods "$@" || return 1
  ring=$(blocks_ring_instance "$band") || return 1
  stop=$(awk -v p="$blocks_slow" 'BEGIN { printf "%.4e", 3e-9 + 36 * p }')
  from=$(awk -v p="$blocks_slow" 'BEGIN { printf "%.4e", 3e-9 + 4 * p }')
  {
    blocks_head "ring tap to divided clock in band $band at $blocks_corner"
    cat <<EOF
vvi vi 0 {vdd/2}
vvp vp 0 {vdd/2}
$ring
$(blocks_ring_loads)

* detector and lock window on the divided clock, reference held low
vrefo refos 0 0
rrefo refos refo 1k
ven ens 0 0
ren ens en 1k
xpfd vdd 0 refo fb en up upb dn dnb pfd
xlockwin vdd 0 refo fb up dn early late lockwin
cw_ck2 ck2 0 5f
cw_fb fb 0 15f

.control
set num_threads=1
option klu
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ck) v(ck2) v(fb)
tran $blocks_step $stop 0 $blocks_step
wrdata $blocks_dir/$name.txt v(ck) v(ck2) v(fb)
.endc
.end
EOF
  } >"$blocks_dir/$name.sp" || return 1
  blocks_run $name || return 1
  "$blocks_tool" delay "$blocks_dir/$name.txt" --vdd "$blocks_vdd" --from "$from" >"$blocks_dir/$name.rec" || return 1
  blocks_records "$blocks_dir/$name.rec"
}

# Lock window

# a coarse sweep of phase errors, then a finer one across both edges it found
measure_lockwin() {
  blocks_setup || return 1
  [ $# -le 1 ] || { echo "usage: ${blocks_usage[measure_lockwin]}" >&2; return 1; }
  local code=${1:-} name=param_lockwin offsets from=25e-9
  [ -n "$code" ] || code=$(blocks_loop_code) || return 1
  offsets=$(printf '0\n0\n'; for offset in 0.3 0.6 0.9 1.2 1.5 1.8 2.1; do printf '%s\n-%s\n' $offset $offset; done)
  blocks_lockwin_run ${name}_coarse "$code" "$offsets" || return 1
  "$blocks_tool" window "$blocks_dir/${name}_coarse.txt" --vdd "$blocks_vdd" --from $from \
    --refine 7 --offsets "$blocks_dir/$name.offsets" || return 1
  offsets=$(printf '0\n0\n'; awk '{ printf "%.4f\n", $1 * 1e9 }' "$blocks_dir/$name.offsets")
  blocks_lockwin_run ${name}_fine "$code" "$offsets" || return 1
  "$blocks_tool" window "$blocks_dir/${name}_coarse.txt" "$blocks_dir/${name}_fine.txt" \
    --vdd "$blocks_vdd" --from $from >"$blocks_dir/$name.rec" || return 1
  blocks_records "$blocks_dir/$name.rec"
}

# one run with the divided clock offset by the listed amounts (ns), one a reference cycle
blocks_lockwin_run() {
  local name=$1 code=$2 offsets=$3 count stop
  count=$(wc -l <<<"$offsets")
  stop=$((5 + 20 * count + 2))
  blocks_pfd_deck "$name" "$code" $stop "" \
    $(awk '{ printf "%.4f\n", 5 + 20 * (NR - 1) + $1 }' <<<"$offsets") || return 1
  blocks_run "$name"
}

# Slewed unit

# unit BAND + 1 of the thermometer bank stepped across its gate swing, vi = vp = vmid
measure_unit() {
  blocks_setup || return 1
  [ $# -ge 1 ] && [ $# -le 2 ] || { echo "usage: ${blocks_usage[measure_unit]}" >&2; return 1; }
  local band=$1 name=param_unit_b$1 plan step stop gate ring
  plan=$("$blocks_tool" plan-unit "$@" --vdd "$blocks_vdd" --schedule "$blocks_dir/$name.schedule") || return 1
  step=$(awk '$1 == "max_step" { print $3 }' <<<"$plan")
  stop=$(awk '$1 == "stop" { print $3 }' <<<"$plan")
  gate=$(blocks_schedule_pwl 1 "$blocks_dir/$name.schedule") || return 1
  ring=$(blocks_ring_instance "$band" $((band + 1))) || return 1
  {
    blocks_head "slewed unit $((band + 1)) in band $band at $blocks_corner"
    cat <<EOF
vvi vis 0 {vdd/2}
rvi vis vi 100
vvp vps 0 {vdd/2}
rvp vps vp 100
vgslew gslews 0 pwl($gate)
rgslew gslews gslew 1k
$ring
$(blocks_ring_loads)

.control
set num_threads=1
option klu
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ck)
tran $step $stop 0 $step
wrdata $blocks_dir/$name.txt v(ck)
.endc
.end
EOF
  } >"$blocks_dir/$name.sp" || return 1
  blocks_run $name || return 1
  "$blocks_tool" unit "$blocks_dir/$name.schedule" "$blocks_dir/$name.txt" --vdd "$blocks_vdd" \
    >"$blocks_dir/$name.rec" || return 1
  blocks_records "$blocks_dir/$name.rec"
}

# Window comparators on vi

# VT_HI and VT_LO from copies of vi_window on one vmid, each at its own vi: a coarse
# ladder across each side of the window, then a finer one across each bracket
measure_vi_window() {
  blocks_setup || return 1
  [ $# -eq 0 ] || { echo "usage: ${blocks_usage[measure_vi_window]}" >&2; return 1; }
  local name=param_vi_window
  awk -v v="$blocks_vdd" 'BEGIN {
    for (k = 0; k < 12; k++) printf "hi %.4f\n", v / 2 + 0.05 + k * (v / 2 - 0.3) / 11
    for (k = 0; k < 12; k++) printf "lo %.4f\n", 0.25 + k * (v / 2 - 0.3) / 11 }' >"$blocks_dir/${name}_coarse.levels"
  blocks_vi_window_run ${name}_coarse || return 1
  "$blocks_tool" thresholds "$blocks_dir/${name}_coarse.values" --vdd "$blocks_vdd" \
    --refine 12 --levels "$blocks_dir/${name}_fine.levels" || return 1
  blocks_vi_window_run ${name}_fine || return 1
  "$blocks_tool" thresholds "$blocks_dir/${name}_coarse.values" "$blocks_dir/${name}_fine.values" \
    --vdd "$blocks_vdd" >"$blocks_dir/$name.rec" || return 1
  blocks_records "$blocks_dir/$name.rec"
}

# one run NAME over the levels in NAME.levels, decided on one rising clk edge
blocks_vi_window_run() {
  local name=$1 side level k=0 copies="" reads=""
  declare -A index=([hi]=0 [lo]=0)
  while read -r side level; do
    k=${index[$side]}
    index[$side]=$((k + 1))
    copies+="vvi_${side}$k vis_${side}$k 0 $level
rvi_${side}$k vis_${side}$k vi_${side}$k 1k
rclk_${side}$k clks clk_${side}$k 1k
xwindow_${side}$k vdd 0 clk_${side}$k vi_${side}$k vmid hi_${side}$k lo_${side}$k vi_window
chi_${side}$k hi_${side}$k 0 5f
clo_${side}$k lo_${side}$k 0 5f
"
    reads+="meas tran ${side}_flag_$k find v(${side}_${side}$k) at=40n
let ${side}_level_$k = $level
print ${side}_level_$k ${side}_flag_$k
"
  done <"$blocks_dir/$name.levels"
  [ -n "$copies" ] || { echo "blocks: $name has no levels" >&2; return 1; }
  {
    blocks_head "vi_window run $name at $blocks_corner"
    cat <<EOF

* vmid from the bias; each copy's ladder draws equal currents above and below it
xbias vdd 0 vbn vbp vcn vcp vmid cp_bias
cw_vmid vmid 0 30f

* window clock from the logic, one rising edge at 10 ns
vclk clks 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)

$copies
.control
set num_threads=1
option klu
option numdgt=12
tran 50p 45n 0 100p
$reads.endc
.end
EOF
  } >"$blocks_dir/$name.sp" || return 1
  blocks_run "$name" || return 1
  blocks_values "$name"
}

# Slewed ramp of the bank driver

# line BAND + 1 slews up with slow set and the other lines as in BAND, then back down;
# the ring's switches load the lines with the ring unpowered
measure_ramp() {
  blocks_setup || return 1
  [ $# -eq 1 ] || { echo "usage: ${blocks_usage[measure_ramp]}" >&2; return 1; }
  local band=$1 name=param_ramp_b$1 line=$(($1 + 1)) k level lines="" ports="" loads=""
  [ "$band" -ge 0 ] && [ "$band" -le 14 ] || { echo "blocks: the moving line needs a band of 0 to 14" >&2; return 1; }
  for k in $(seq 1 15); do
    level=0
    [ "$k" -le "$band" ] && level=1
    if [ "$k" = "$line" ]; then
      lines+="vt$k ts$k 0 pwl(0 0 10u 0 10.1u {vdd} 20m {vdd} 20000.1u 0)"$'\n'
    else
      lines+="vt$k ts$k 0 {vdd*$level}"$'\n'
    fi
    lines+="rt$k ts$k t$k 1k"$'\n'
    loads+="cw_g$k g$k 0 15f"$'\n'
    ports+=" t$k"
  done
  {
    blocks_head "bank_driver ramp of line $line in band $band at $blocks_corner"
    cat <<EOF

* pump bias line from its own block
xbias vdd 0 vbn vbp vcn vcp vmid cp_bias

* logic outputs through 1 kohm, slow set before the line moves
vslow slows 0 pwl(0 0 2u 0 2.1u {vdd})
rslow slows slow 1k
$lines
xbank vdd 0$ports slow vbn
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 bank_driver

* line wiring and the ring's switches
$loads
xring 0 0 0 0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 ck ckb ringosc

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(g$line)
tran 1u 38m 0 20u
wrdata $blocks_dir/$name.txt v(g$line)
.endc
.end
EOF
  } >"$blocks_dir/$name.sp" || return 1
  blocks_run "$name" || return 1
  "$blocks_tool" ramp "$blocks_dir/$name.txt" "v(g$line)" --vdd "$blocks_vdd" --from 10e-6 20e-3 \
    >"$blocks_dir/$name.rec" || return 1
  blocks_records "$blocks_dir/$name.rec"
}
