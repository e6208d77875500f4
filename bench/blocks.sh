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
  [measure_ring_noise]="measure_ring_noise BAND [RING_ROWS]"
  [measure_tuning_noise]="measure_tuning_noise [CODE]"
  [measure_reference_noise]="measure_reference_noise"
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
  blocks_run_in "$blocks_dir" "$1"
}

# the same in folder DIR
blocks_run_in() {
  local dir=$1 name=$2 log=$1/$2.log
  if ! (cd "$dir" && /usr/bin/time -f "%U %S" -o "$name.time" ngspice -b "$name.sp" >"$name.log" 2>&1); then
    echo "blocks: ngspice failed on $name, see $log" >&2
    return 1
  fi
  if grep -q -i -E "$blocks_errors" "$log"; then
    echo "blocks: ngspice reported an error on $name, see $log" >&2
    grep -i -E "$blocks_errors" "$log" | head -3 >&2
    return 1
  fi
  echo "$name $(cat "$dir/$name.time")" >>"$dir/blocks_cpu.txt"
}
blocks_errors='^[[:space:]]*(error|fatal)|simulation interrupted|timestep too small|singular matrix|failed!|aborted|no such vector|not found'

# Operating points from a nodeset. A deck whose ring starts from node presets (.ic) sends
# ngspice's operating point through gmin stepping: 3209 Newton iterations and 36 CPU s at tt
# for the whole loop deck, and about 6 of the 10 to 15 s of a ring run. Started from the
# operating point of an earlier deck of the same circuit, given as .nodeset, Newton takes 7
# iterations and under a second to the same point (within 0.3 uV on every node when the
# nodeset came from the same deck, 5.5 uV from a deck with other presets, 2026-12-23), and
# the ring's frequency came out the same to 6 digits from a nodeset made in another band.
#
# blocks_nodeset FAMILY DECK: DECK (NAME.sp) includes the nodeset of FAMILY, less the nodes that
# DECK presets. The first deck of a family makes it: a copy of the deck whose transient stops at
# 0.1 ns with every vector saved (FAMILY_op.sp, its CPU in FAMILY_op.time and in
# blocks_cpu.txt), of which the first row gives every node voltage.
blocks_nodeset() {
  local family=$1 deck=$2 dir values name
  dir=$(dirname "$deck")
  values=$dir/$family.op
  name=$(basename "$deck" .sp)
  if [ ! -s "$values" ]; then
    awk -v data="$family"_op.txt '
      /^\.control/ { control = 1 }
      control && /^save / { print "save all"; next }
      control && /^tran / && NF >= 3 { $3 = "0.1n"; print
                                       print "set wr_singlescale"; print "set wr_vecnames"; print "wrdata " data " all"
                                       skip = 1; next }
      skip && !/^\.endc/ { next }
      /^\.endc/ { skip = 0 }
      { print }' "$deck" >"$dir/${family}_op.sp"
    grep -q "^wrdata ${family}_op.txt all" "$dir/${family}_op.sp" || {
      echo "blocks: $deck has no transient to take an operating point from" >&2; return 1; }
    blocks_run_in "$dir" "${family}_op" || return 1
    # node voltages only: no branch current, device vector or internal node, and not the scale
    awk 'NR == 1 { for (i = 1; i <= NF; i++) column[i] = $i; next }
         NR == 2 { for (i = 2; i <= NF; i++) {
                     n = tolower(column[i])
                     if (n ~ /#|^m\.|^@|^i\(|^time$/) continue
                     if ($i !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) { bad = 1; exit 1 }
                     print column[i], $i; count++ }
                   exit }
         END { if (bad || count == 0) exit 1 }' "$dir/${family}_op.txt" >"$values" || {
      rm -f "$values"
      echo "blocks: no node voltages in $dir/${family}_op.txt" >&2
      return 1
    }
  fi
  awk 'FNR == NR {
         if (tolower($1) == ".ic")
           for (i = 2; i <= NF; i++) { n = tolower($i); sub(/^v\(/, "", n); sub(/\)=.*/, "", n); preset[n] = 1 }
         next }
       !(tolower($1) in preset) { line = line " v(" $1 ")=" $2; if (++count % 8 == 0) { print ".nodeset" line; line = "" } }
       END { if (line != "") print ".nodeset" line }' "$deck" "$values" >"$dir/$name.nodeset" || return 1
  awk -v include=".include $dir/$name.nodeset" '/^\.control/ && !done { print include; done = 1 } { print }
    END { exit !done }' "$deck" >"$deck.tmp" || { echo "blocks: $deck has no .control block" >&2; return 1; }
  mv "$deck.tmp" "$deck"
}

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
blocks_ring_next_stages() {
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
EOF
}

# the same, with the ring's first stage set to start
blocks_ring_loads() {
  blocks_ring_next_stages
  echo ".ic v(xring.s1p)=0 v(xring.s1n)={vdd}"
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

# Ring start

# .ic lines for the ring at PATH in BAND: its nodes alternate, and the bottom plates of its off
# bank units start where they will run. A plate follows its node at about 0.93 of the swing
# once its switch junction has clamped it; left at 0 V under a high node it takes
# microseconds to get there, and the ring runs up to 0.6% slow meanwhile.
blocks_ring_start() {
  local path=$1 band=$2 node level line k
  echo ".ic v(${path}s1p)=0 v(${path}s2p)={vdd} v(${path}s3p)=0 v(${path}s1n)={vdd} v(${path}s2n)=0 v(${path}s3n)={vdd}"
  [ "$band" -lt 15 ] || return 0
  for node in s1p s2p s3p s1n s2n s3n; do
    case $node in
      s2p|s1n|s3n) level="{0.93*vdd}" ;;
      *) level=0 ;;
    esac
    line=".ic"
    for k in $(seq $((band + 1)) 15); do line+=" v(${path}${node}_b$k)=$level"; done
    echo "$line"
  done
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
    blocks_nodeset "ringtable_$label" "$blocks_dir/$name.sp" || return 1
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
* The trapezoidal rule at its default truncation error decided some copies tens of mV
* from the tap the wrong way round.
option reltol=1e-4 trtol=1
tran 50p 45n 0 100p
$reads.endc
.end
EOF
  } >"$blocks_dir/$name.sp" || return 1
  blocks_run "$name" || return 1
  blocks_values "$name"
}

# Slewed ramp of the bank driver

# line BAND + 1 slews up with its s set and the other lines as in BAND, then back down,
# in the controller's order: dir set ahead of s, t moved at the hand-back and s cleared after it.
# The ring's switches load the lines with the ring unpowered.
measure_ramp() {
  blocks_setup || return 1
  [ $# -eq 1 ] || { echo "usage: ${blocks_usage[measure_ramp]}" >&2; return 1; }
  local band=$1 name=param_ramp_b$1 line=$(($1 + 1)) k level lines="" ports="" selects="" loads=""
  [ "$band" -ge 0 ] && [ "$band" -le 14 ] || { echo "blocks: the moving line needs a band of 0 to 14" >&2; return 1; }
  for k in $(seq 1 15); do
    level=0
    [ "$k" -le "$band" ] && level=1
    if [ "$k" = "$line" ]; then
      lines+="vt$k ts$k 0 pwl(0 0 22m 0 22000.1u {vdd} 45.5m {vdd} 45500.1u 0)"$'\n'
      lines+="vs$k ss$k 0 pwl(0 0 10u 0 10.1u {vdd} 22.001m {vdd} 22001.1u 0 23.5m 0 23500.1u {vdd} 45.501m {vdd} 45501.1u 0)"$'\n'
      lines+="rs$k ss$k s$k 1k"$'\n'
    else
      lines+="vt$k ts$k 0 {vdd*$level}"$'\n'
      lines+="rs$k s$k 0 1k"$'\n'
    fi
    lines+="rt$k ts$k t$k 1k"$'\n'
    loads+="cw_g$k g$k 0 15f"$'\n'
    ports+=" t$k"
    selects+=" s$k"
  done
  {
    blocks_head "bank_driver ramp of line $line in band $band at $blocks_corner"
    cat <<EOF

* pump bias line from its own block
xbias vdd 0 vbn vbp vcn vcp vmid cp_bias

* logic outputs through 1 kohm: dir high until the line has moved up and the ramp is back at
* vss, then low for the move down
vdir dirs 0 pwl(0 {vdd} 22.6m {vdd} 22600.1u 0)
rdir dirs dir 1k
$lines
xbank vdd 0$ports
+$selects dir vbn
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 at_rail bank_driver

* line wiring, the ring's switches and a logic input on at_rail
$loads
cw_rail at_rail 0 5f
xring 0 0 0 0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 ck ckb ringosc

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(g$line) v(at_rail) v(xbank.bus)
tran 1u 46.5m 0 50u
wrdata $blocks_dir/$name.txt v(g$line) v(at_rail) v(xbank.bus)
.endc
.end
EOF
  } >"$blocks_dir/$name.sp" || return 1
  blocks_run "$name" || return 1
  "$blocks_tool" ramp "$blocks_dir/$name.txt" "v(g$line)" "v(at_rail)" "v(xbank.bus)" --vdd "$blocks_vdd" \
    --from 10e-6 23.5e-3 --preset 22.6e-3 >"$blocks_dir/$name.rec" || return 1
  blocks_records "$blocks_dir/$name.rec"
}

# Ring phase noise

blocks_isf_nodes="s1p s1n s2p s2n s3p s3n"
# One kicked run a node at tt put the six nodes' Gamma_rms within 2% of each other and
# their ISFs within 7% of the peak of the first node's, so by the ring's symmetry the
# first node's ISF stands for all six unless more are listed here.
blocks_isf_kick_nodes=${ISF_KICK_NODES:-s1p}
blocks_isf_kicks=${ISF_KICKS:-24}
blocks_isf_spacing=4
# 4 fC is under 1% of a node's qmax. Halving it moved Gamma_rms by 0.1% at tt, and
# 200 steps a cycle in place of 100 moved it by 0.4% and L(f) by 0.1 dB.
blocks_isf_charge=${ISF_CHARGE:-4e-15}
blocks_isf_half_width=5e-12
blocks_isf_steps=${ISF_STEPS:-100}
blocks_isf_bias_points=${ISF_BIAS_POINTS:-24}
blocks_isf_from=3e-9
blocks_isf_tool=$blocks_root/build/bin/isf

# vi at which BAND runs at HZ with vp at the grid level nearest half the supply, linear
# between the rows on either side, and the frequency there; half the supply without rows
blocks_ring_vi() {
  local band=$1 hz=$2 rows=${3:-}
  if [ -z "$rows" ]; then
    awk -v v="$blocks_vdd" -v hz="$hz" 'BEGIN { printf "%.4f %s", v / 2, hz }'
    return 0
  fi
  awk -v band="$band" -v hz="$hz" -v v="$blocks_vdd" '
    $1 == "ring" && $2 == band {
      d = $4 - v / 2; if (d < 0) d = -d
      if (n == 0 || d < best - 1e-9) { best = d; n = 0 }
      if (d < best + 1e-9) { n++; grid[n] = $3 + 0; level[n] = $5 + 0 }
    }
    END {
      if (n < 2) exit 1
      for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++)
        if (grid[j] < grid[i]) {
          t = grid[i]; grid[i] = grid[j]; grid[j] = t
          t = level[i]; level[i] = level[j]; level[j] = t
        }
      # frequency rises with vi; held at the grid ends
      k = 2
      while (k < n && level[k] < hz) k++
      a = level[k - 1]; b = level[k]
      vi = grid[k - 1] + (hz - a) * (grid[k] - grid[k - 1]) / (b - a)
      if (vi < grid[1]) vi = grid[1]
      if (vi > grid[n]) vi = grid[n]
      printf "%.4f %.6e", vi, a + (vi - grid[k - 1]) * (b - a) / (grid[k] - grid[k - 1])
    }' "$rows"
}

# kick times of one run, spread evenly over the cycle at PERIOD
blocks_kick_times() {
  awk -v n="$blocks_isf_kicks" -v s="$blocks_isf_spacing" -v p="$1" -v from="$blocks_isf_from" \
    -v q="$blocks_isf_charge" 'BEGIN {
    first = from + 6 * p
    for (k = 0; k < n; k++) printf "%.6e %s\n", first + k * (s + 1 / n) * p, q }'
}

# Run NAME kicks NODE, or no node for the reference run. The reference run runs three
# periods longer, so it covers the kicked runs when their kicks follow its own period.
blocks_isf_deck() {
  local name=$1 node=$2 band=$3 period=$4 vi=$5 stop step pwl saved="" source margin=0.3 other
  [ -n "$node" ] || margin=3.3
  blocks_kick_times "$period" >"$blocks_dir/$name.kicks"
  stop=$(awk -v p="$period" -v s="$blocks_isf_spacing" -v m=$margin 'END { printf "%.6e", $1 + (s + m) * p }' \
    "$blocks_dir/$name.kicks")
  step=$(awk -v p="$period" -v n="$blocks_isf_steps" 'BEGIN { printf "%.4e", p / n }')
  pwl=$(awk -v w="$blocks_isf_half_width" '
    BEGIN { printf "0 0" }
    { printf "\n+ %.6e 0 %.6e %.6e %.6e 0", $1 - w, $1, $2 / w, $1 + w }' "$blocks_dir/$name.kicks")
  for other in $blocks_isf_nodes; do saved+=" v(xring.$other)"; done
  source="* none"
  [ -z "$node" ] || source="ikick 0 xring.$node pwl($pwl)"
  {
    blocks_head "ring kicks on ${node:-no node} in band $band at $blocks_corner"
    cat <<EOF
vvi vis 0 $vi
rvi vis vi 100
vvp vps 0 {vdd/2}
rvp vps vp 100
$(blocks_ring_instance "$band")
$(blocks_ring_loads)

* triangular pulses of known charge into the node
$source

.control
set num_threads=1
option klu
option rshunt=1e12
set wr_singlescale
set wr_vecnames
option numdgt=12
save$saved
tran $step $stop 0 $step
wrdata $blocks_dir/$name.txt$saved
.endc
.end
EOF
  } >"$blocks_dir/$name.sp"
}

# devices with a drain or source on NODE, as ngspice names their noise
blocks_node_devices() {
  awk -v node="$1" '
    tolower($1) == ".subckt" { inside = tolower($2) == "ringosc"; next }
    tolower($1) == ".ends" { inside = 0 }
    inside && tolower($1) ~ /^x/ && tolower($6) ~ /fet/ && ($2 == node || $4 == node) {
      printf " onoise.m.xring.%s.m%s onoise.m.xring.%s.m%s.1overf", tolower($1), tolower($6), tolower($1), tolower($6) }
  ' "$blocks_netlist"
}

# every ring node held at its level at each bias point, its current read through 1 ohm
blocks_ring_noise_deck() {
  local name=$1 band=$2 vi=$3 bias=$4 node devices gates="" k level tag point time levels
  {
    echo "* ring device noise at bias points in band $band at $blocks_corner"
    echo ".include $blocks_header"
    echo ".include $blocks_netlist"
    echo "vdd vdd 0 {vdd}"
    echo "vvi vi 0 $vi"
    echo "vvp vp 0 {vdd/2}"
    for k in $(seq 1 15); do
      level=0
      [ "$k" -le "$band" ] && level=1
      echo "vg$k g$k 0 {vdd*$level}"
      gates+=" g$k"
    done
    echo "xring vdd 0 vp vi$gates ck ckb ringosc"
    echo "cw_ck ck 0 5f"
    echo "cw_ckb ckb 0 5f"
    echo
    for node in $blocks_isf_nodes; do
      echo "vf_$node xring.$node 0 dc {vdd/2} ac 0"
      echo "hf_$node out_$node 0 vf_$node 1"
    done
    echo
    echo ".control"
    echo "set num_threads=1"
    echo "option rshunt=1e12"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option numdgt=12"
    while read -r tag point time levels; do
      [ "$tag" = point ] || continue
      set -- $levels
      for node in $blocks_isf_nodes; do
        echo "alter vf_$node dc = $1"
        shift
      done
      for node in $blocks_isf_nodes; do
        devices=$(blocks_node_devices "$node")
        [ -n "$devices" ] || { echo "blocks: no devices on $node in $blocks_netlist" >&2; return 1; }
        echo "alter vf_$node acmag = 1"
        echo "ac lin 1 100meg 100meg"
        echo "let cnode_${node}_$point = -imag(i(vf_$node)) / (2 * pi * 1e8)"
        echo "print cnode_${node}_$point"
        echo "noise v(out_$node) vf_$node dec 3 10k 1g 1"
        echo "setplot noise1"
        echo "wrdata $blocks_dir/${name}_${node}_$point.txt onoise_spectrum$devices"
        echo "destroy all"
        echo "alter vf_$node acmag = 0"
      done
    done <"$bias"
    echo ".endc"
    echo ".end"
  } >"$blocks_dir/$name.sp"
}

# Ring L(f) at 800 MHz in BAND from the ISF and device noise, after the paper on phase
# noise in CMOS ring oscillators (sections II and IV.B), as 'ring HZ DBC' records. The
# runs go one after the other, so the measurement holds one ngspice at a time.
# Its other figures go to param_ringnoise.figures.
measure_ring_noise() {
  blocks_setup || return 1
  [ $# -ge 1 ] && [ $# -le 2 ] || { echo "usage: ${blocks_usage[measure_ring_noise]}" >&2; return 1; }
  local band=$1 rows=${2:-} name=param_ringnoise vi estimate period columns node first qmax gamma k=0
  make -s -C "$blocks_root" build/bin/isf >/dev/null || { echo "blocks: cannot build isf" >&2; return 1; }
  read -r vi estimate <<<"$(blocks_ring_vi "$band" 800e6 "$rows")"
  [ -n "$estimate" ] || { echo "blocks: no vi for 800 MHz in band $band" >&2; return 1; }

  # The reference run must outlast the kicked ones, so its period estimate is taken 2% long.
  # Without rows it is blocks_ring_period where the caller has measured it.
  if [ -n "$rows" ]; then
    estimate=$(awk -v f="$estimate" 'BEGIN { printf "%.6e", 1.02 / f }')
  elif [ -n "${blocks_ring_period:-}" ]; then
    estimate=$(awk -v p="$blocks_ring_period" 'BEGIN { printf "%.6e", 1.02 * p }')
  else
    blocks_periods "$band" || return 1
    estimate=$blocks_slow
  fi

  # free-running reference and its bias points over one cycle
  blocks_isf_deck ${name}_reference "" "$band" "$estimate" "$vi" || return 1
  blocks_run ${name}_reference || return 1
  columns=$(for node in $blocks_isf_nodes; do printf 'v(xring.%s),' "$node"; done)
  "$blocks_isf_tool" bias "$blocks_dir/${name}_reference.txt" --columns "${columns%,}" --vdd "$blocks_vdd" \
    --from $blocks_isf_from --count "$blocks_isf_bias_points" >"$blocks_dir/$name.bias" || return 1
  period=$(awk '$1 == "period_s" { print $3 }' "$blocks_dir/$name.bias")
  [ -n "$period" ] || { echo "blocks: no period in ${name}_reference" >&2; return 1; }
  awk -v p="$period" -v e="$estimate" 'BEGIN { exit !(p <= e) }' ||
    { echo "blocks: the ring's period $period s outlasts the reference run's $estimate s" >&2; return 1; }

  # node charges and device noise, then one kicked run for each listed node
  blocks_ring_noise_deck ${name}_devices "$band" "$vi" "$blocks_dir/$name.bias" || return 1
  blocks_run ${name}_devices || return 1
  blocks_values ${name}_devices || return 1
  for node in $blocks_isf_nodes; do
    "$blocks_isf_tool" qmax "$blocks_dir/${name}_devices.values" --bias "$blocks_dir/$name.bias" \
      --column "v(xring.$node)" --label "$node" >"$blocks_dir/${name}_qmax_$node.txt" || return 1
  done
  for node in $blocks_isf_kick_nodes; do
    k=$((k + 1))
    blocks_isf_deck ${name}_kicks$k "$node" "$band" "$period" "$vi" || return 1
    blocks_run ${name}_kicks$k || return 1
    qmax=$(awk '$1 == "qmax_c" { print $3 }' "$blocks_dir/${name}_qmax_$node.txt")
    "$blocks_isf_tool" kicks "$blocks_dir/${name}_kicks$k.txt" --reference "$blocks_dir/${name}_reference.txt" \
      --column "v(xring.$node)" --kicks "$blocks_dir/${name}_kicks$k.kicks" --qmax "$qmax" --vdd "$blocks_vdd" \
      --from $blocks_isf_from >"$blocks_dir/${name}_gamma_$node.txt" || return 1
  done

  # L(f) over the six nodes
  read -r first _ <<<"$blocks_isf_kick_nodes"
  : >"$blocks_dir/$name.manifest"
  for node in $blocks_isf_nodes; do
    gamma=$blocks_dir/${name}_gamma_$node.txt
    [[ " $blocks_isf_kick_nodes " == *" $node "* ]] || gamma=$blocks_dir/${name}_gamma_$first.txt
    echo "node $node $gamma" >>"$blocks_dir/$name.manifest"
    awk -v n="$node" -v stem="$blocks_dir/${name}_devices" '$1 == "phase" && $3 == "v(xring." n ")" {
      printf "density %s %s %s_%s_%s.txt\n", n, $4, stem, n, $2 }' "$blocks_dir/$name.bias" >>"$blocks_dir/$name.manifest"
  done
  "$blocks_isf_tool" noise "$blocks_dir/$name.manifest" >"$blocks_dir/$name.lf" || return 1

  {
    echo "ring_noise_band = $band"
    echo "ring_noise_vi_v = $vi"
    awk '$1 == "period_s" { printf "ring_noise_mhz = %.2f\n", 1e-6 / $3 }' "$blocks_dir/$name.bias"
    for node in $blocks_isf_kick_nodes; do
      awk -v n="$node" '
        $1 == "gamma_rms" || $1 == "gamma_dc" { printf "isf_%s_%s = %s\n", substr($1, 7), n, $3 }
        $1 == "fit_rms_s" { printf "isf_fit_%s_fs = %.3g\n", n, $3 * 1e15 }
        $1 == "qmax_c" { printf "isf_qmax_%s_fc = %.4g\n", n, $3 * 1e15 }' "$blocks_dir/${name}_gamma_$node.txt"
    done
    for node in $blocks_isf_nodes; do
      awk -v n="$node" '$1 == "qmax_c" { printf "node_qmax_%s_fc = %.4g\n", n, $3 * 1e15 }' \
        "$blocks_dir/${name}_qmax_$node.txt"
    done
    grep -E '^l_[0-9a-z]+_dbc = ' "$blocks_dir/$name.lf"
  } >"$blocks_dir/$name.figures"
  awk '$1 == "lf" { n++; print "ring", $2, $5 } END { exit n < 2 }' "$blocks_dir/$name.lf" ||
    { echo "blocks: no L(f) table in $blocks_dir/$name.lf" >&2; return 1; }
}

# Noise on the tuning nodes

# 'current NODE filter' records of the idle spectrum, then 'pulsed NODE pumps' records of
# what the on spectrum adds to it, from two ngspice noise tables (frequency, A/rtHz)
blocks_pulse_split() {
  paste "$2" "$3" | awk -v node="$1" -v number='^[0-9.]+([eE][-+]?[0-9]+)?$' '
    NR == 1 { if ($1 != "frequency" || $3 != "frequency") bad = 1; next }
    NF != 4 || $1 != $3 || !($1 > 0) || $2 !~ number || $4 !~ number { bad = 1 }
    { added = $4 * $4 - $2 * $2; if (added < 0) added = 0
      idle[++n] = sprintf("current %s filter %s %.6e", node, $1, $2)
      on[n] = sprintf("pulsed %s pumps %s %.6e", node, $1, sqrt(added)) }
    END {
      if (bad || n < 2) exit 1
      for (k = 1; k <= n; k++) print idle[k]
      for (k = 1; k <= n; k++) print on[k] }'
}

# Short-circuit noise current into vp and into vi, each held at vmid, with the pumps at
# CODE idle and with both switches on as in the reset overlap. The idle part flows at all
# times (Rp, vmid and the idle pumps: 'current NODE filter'), the rest only while the
# pulses are on ('pulsed NODE pumps'). Bias noise reaches the pumps' currents through
# vbn to vcp, so the pump lines hold cp_bias too.
measure_tuning_noise() {
  blocks_setup || return 1
  [ $# -le 1 ] || { echo "usage: ${blocks_usage[measure_tuning_noise]}" >&2; return 1; }
  local code=${1:-} name=param_tuningnoise state node
  [ -n "$code" ] || code=$(blocks_loop_code) || return 1
  {
    blocks_head "noise current into vp and vi at code $code at $blocks_corner"
    cat <<EOF

* pumps on their bias, the filter with hold low, the window comparators on vi and the
* monitor filter on vmid
xbias vdd 0 vbn vbp vcn vcp vmid cp_bias
xprop vdd 0 up upb dn dnb c0 c1 c2 c3 c4 vbn vbp vcn vcp vp cp_prop
xint vdd 0 up upb dn dnb c0 c1 c2 c3 c4 vbn vbp vcn vcp vi cp_int
xfilter vdd 0 vp vi vmid hold loopfilter
vhold holds 0 0
rhold holds hold 1k
xwindow vdd 0 wclk vi vmid hi lo vi_window
vwclk wclks 0 0
rwclk wclks wclk 1k
chi hi 0 5f
clo lo 0 5f
xdcm vdd 0 mon monb vmid cal fp fn dcm_filter
vcal cals 0 0
rcal cals cal 1k
vmon mons 0 {vdd/2}
rmon mons mon 1k
vmonb monbs 0 {vdd/2}
rmonb monbs monb 1k
cw_vmid vmid 0 30f
$(blocks_code_lines "$code" c)

* switch levels through 1 kohm
vup ups 0 0
rup ups up 1k
vupb upbs 0 {vdd}
rupb upbs upb 1k
vdn dns 0 0
rdn dns dn 1k
vdnb dnbs 0 {vdd}
rdnb dnbs dnb 1k

* both tuning nodes held, each current read through 1 ohm
vf_vp vp 0 dc {vdd/2} ac 0
hf_vp out_vp 0 vf_vp 1
vf_vi vi 0 dc {vdd/2} ac 0
hf_vi out_vi 0 vf_vi 1

.control
set num_threads=1
option numdgt=12
set wr_singlescale
set wr_vecnames
op
let level = v(vmid)
let supply = v(vdd)
set hold = "\$&level"
set high = "\$&supply"
alter vf_vp dc = \$hold
alter vf_vi dc = \$hold
EOF
    for state in idle on; do
      if [ $state = on ]; then
        printf 'alter vup dc = $high\nalter vupb dc = 0\nalter vdn dc = $high\nalter vdnb dc = 0\n'
      fi
      for node in vp vi; do
        echo "alter vf_$node acmag = 1"
        echo "noise v(out_$node) vf_$node dec 5 1k 100meg 1"
        echo "setplot noise1"
        echo "wrdata $blocks_dir/${name}_${node}_$state.txt onoise_spectrum"
        echo "destroy all"
        echo "alter vf_$node acmag = 0"
      done
    done
    printf '.endc\n.end\n'
  } >"$blocks_dir/$name.sp" || return 1
  blocks_run $name || return 1

  # idle density, and what the pulses add to it
  for node in vp vi; do
    for state in idle on; do
      [ -s "$blocks_dir/${name}_${node}_$state.txt" ] ||
        { echo "blocks: $name wrote no $node $state spectrum" >&2; return 1; }
    done
    blocks_pulse_split $node "$blocks_dir/${name}_${node}_idle.txt" "$blocks_dir/${name}_${node}_on.txt" ||
      { echo "blocks: garbled $node spectra from $name" >&2; return 1; }
  done
}

# Timing noise of the reference path

# 'timing reference' records from the refo edge times at 40 and 60% of VDD (ref_t40,
# ref_t60), refo at the threshold (ref_out_v) and its noise table (frequency, V/rtHz).
# A failed meas keeps its old value, so every figure must be there and in range.
blocks_edge_timing() {
  awk -v vdd="$3" -v fref="$4" -v spectrum="$2" -v number='^[0-9.]+([eE][-+]?[0-9]+)?$' '
    $1 == "ref_t40" { t40 = $3 }
    $1 == "ref_t60" { t60 = $3 }
    $1 == "ref_out_v" { out = $3 }
    END {
      if (!(t40 > 0 && t60 > t40 && t60 - t40 < 1e-9) || out == "") {
        print "blocks: no edge or no level at refo" > "/dev/stderr"; exit 1 }
      if (out - vdd / 2 > 0.05 || vdd / 2 - out > 0.05) {
        print "blocks: refo sits at " out " V at the threshold" > "/dev/stderr"; exit 1 }
      slope = 0.2 * vdd / (t60 - t40)
      while ((getline line < spectrum) > 0) {
        split(line, field)
        if (field[1] == "frequency") continue
        if (field[1] !~ number || field[2] !~ number) { print "blocks: garbled line in " spectrum > "/dev/stderr"; exit 1 }
        f = field[1] + 0; d = field[2] * field[2]
        if (n++ > 0) variance += 0.5 * (d + last_d) * (f - last_f)
        last_f = f; last_d = d
      }
      if (n < 10 || !(variance > 0)) { print "blocks: no noise table in " spectrum > "/dev/stderr"; exit 1 }
      sigma = sqrt(variance) / slope
      density = sqrt(2 * sigma * sigma / fref)
      printf "# refbuf: %.4g V rms at refo, %.4g V/s, %.4g s an edge\n", sqrt(variance), slope, sigma
      printf "timing reference 1e3 %.6e\ntiming reference 1e9 %.6e\n", density, density
    }' "$1"
}

# refbuf's output noise with its input held where refo crosses half the supply, over
# the slope of refo's rising edge from the real 100 ps source edge. Every edge takes its
# own sample of that noise, so the timing noise is spread flat up to fref/2. This is an
# upper bound, because the whole noise at the threshold is counted and the edge crosses it
# in tens of picoseconds.
measure_reference_noise() {
  blocks_setup || return 1
  [ $# -eq 0 ] || { echo "usage: ${blocks_usage[measure_reference_noise]}" >&2; return 1; }
  local name=param_refnoise half low high
  half=$(awk -v v="$blocks_vdd" 'BEGIN { printf "%.4f", v / 2 }')
  low=$(awk -v v="$blocks_vdd" 'BEGIN { printf "%.4f", v * 0.4 }')
  high=$(awk -v v="$blocks_vdd" 'BEGIN { printf "%.4f", v * 0.6 }')
  {
    blocks_head "reference path timing noise at $blocks_corner"
    cat <<EOF

* reference through 50 ohm, refbuf loaded by the detector, the lock window and the logic
vref refsrc 0 dc 0 ac 1 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refsrc ref 50
xrefbuf vdd 0 ref refo refl refbuf
clogic_refl refl 0 100f
vfb fbs 0 0
rfb fbs fb 1k
ven ens 0 {vdd}
ren ens en 1k
xpfd vdd 0 refo fb en up upb dn dnb pfd
xlockwin vdd 0 refo fb up dn early late lockwin
clogic_early early 0 5f
clogic_late late 0 5f
cw_refo refo 0 15f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f

.control
set num_threads=1
option numdgt=12
option rshunt=1e12
* The noise analysis's own operating point at the threshold needs more iterations.
option itl1=1000
set wr_singlescale
set wr_vecnames
tran 2p 8n 0 2p
meas tran ref_t40 when v(refo)=$low rise=1
meas tran ref_t60 when v(refo)=$high rise=1
print ref_t40 ref_t60
destroy all
* Bisection on the input level, because a DC sweep runs gmin stepping at every point at ff
* and took 48 s against 5 s for this.
let low = $(awk -v v="$blocks_vdd" 'BEGIN { printf "%.4f", v / 2 - 0.3 }')
let high = $(awk -v v="$blocks_vdd" 'BEGIN { printf "%.4f", v / 2 + 0.3 }')
let step = 0
while step < 16
  let middle = (low + high) / 2
  set level = "\$&middle"
  alter vref dc = \$level
  op
  let out = v(refo)
  set level = "\$&out"
  destroy all
  if \$level > $half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let ref_threshold_v = (low + high) / 2
print ref_threshold_v
set level = "\$&ref_threshold_v"
alter vref dc = \$level
op
let ref_out_v = v(refo)
print ref_out_v
noise v(refo) vref dec 10 1k 10g 1
setplot noise1
wrdata $blocks_dir/$name.txt onoise_spectrum
.endc
.end
EOF
  } >"$blocks_dir/$name.sp" || return 1
  blocks_run $name || return 1
  blocks_values $name || return 1

  blocks_edge_timing "$blocks_dir/$name.values" "$blocks_dir/$name.txt" "$blocks_vdd" "$blocks_fref"
}
