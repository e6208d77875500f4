#!/usr/bin/env bash
# Static phase error of the PFD, pumps and loop filter under mismatch, vi held at both ends of its window

source "$(dirname "${BASH_SOURCE[0]}")/blocks.sh"

offset_target_mhz=800

# Zero search on the integral pump's charge
# In lock vi stands still, so the integral pump's net charge per reference cycle, with all
# the leakage on vi, is zero. The static phase is the offset at the PFD inputs where that
# holds. A pass runs four reference cycles with the divided clock offset by the guess (to
# settle), then by the guess less the spacing, the guess and the guess plus the spacing.
# The charge is interpolated to zero between two of the three points, or the next pass is
# centred on the zero extrapolated beyond them.
offset_spacing_ps=80
offset_grid_ps=20
offset_passes=5

# cycle K of a pass: edge times at the PFD inputs and the charge onto vi, RING amperes added
offset_cycle() {
  local k=$1 ring=$2 from=$((20 * $1)) to=$((20 * $1 + 20))
  cat <<EOF
    let t_ref$k = -1
    let t_fb$k = -1
    let q$k = 1
    meas tran t_ref$k when v(refo)=\$half rise=1 from=${from}n
    meas tran t_fb$k when v(fb)=\$half rise=1 from=${from}n
    meas tran q$k integ i(vforce_i) from=${from}n to=${to}n
    if t_ref$k < ${from}e-9 or t_fb$k < ${from}e-9 or q$k > 1e-9
      set failed = 1
    end
    let x$k = 1e12 * (t_fb$k - t_ref$k)
    let y$k = 1e15 * (q$k + $ring / $blocks_fref)
EOF
}

# vi held at LEVEL, the ring's leakage RING
offset_end() {
  local label=$1 level=$2 ring=$3
  cat <<EOF

* vi at $level V
alter vforce_i dc = $level
op
let leak = i(vforce_i) + $ring
set leak_$label = "\$&leak"
set done = 0
set count = 0
repeat $offset_passes
  if \$done = 0
    let offsets = vector(4)
    let offsets[0] = \$guess
    let offsets[1] = \$guess - $offset_spacing_ps
    let offsets[2] = \$guess
    let offsets[3] = \$guess + $offset_spacing_ps

    * divided-clock edges
    let edges = vector(34) * 0
    let k = 0
    while k < 4
      let t = 5e-9 + 20e-9 * k + offsets[k] * 1e-12
      let edges[2 + 8 * k] = t
      let edges[4 + 8 * k] = t + 0.1e-9
      let edges[5 + 8 * k] = \$high
      let edges[6 + 8 * k] = t + 10e-9
      let edges[7 + 8 * k] = \$high
      let edges[8 + 8 * k] = t + 10.1e-9
      let k = k + 1
    end
    alter @vfb[pwl] = edges

    * breakpoints from before the earlier edge to after the pulses of the later one
    let grid = vector(2000)
    let k = 0
    let n = 0
    while k < 4
      let t = 5e-9 + 20e-9 * k + (offsets[k] - abs(offsets[k])) * 0.5e-12 - 0.15e-9
      let stop = 5e-9 + 20e-9 * k + (offsets[k] + abs(offsets[k])) * 0.5e-12 + 0.95e-9
      while t < stop
        let grid[2 * n] = t
        let grid[2 * n + 1] = 1e-3 * (n - 2 * floor(n / 2))
        let n = n + 1
        let t = t + ${offset_grid_ps}e-12
      end
      let k = k + 1
    end
    let last = 2 * n - 1
    alter @vgrid[pwl] = grid[0,\$&last]

    tran 20p 82n 0 1n
    set failed = 0
$(offset_cycle 1 "$ring")
$(offset_cycle 2 "$ring")
$(offset_cycle 3 "$ring")

    * zero between the points, or beyond them for the next pass
    if \$failed = 1
      echo "offset: a measurement at vi = $level V failed"
      set done = -1
    else
      if y1 >= y2 or y2 >= y3
        echo "offset: the charge at vi = $level V does not rise with the phase error"
        set done = -1
      end
    end
    if \$done = 0
      if y2 > 0
        let zero = x1 - y1 * (x2 - x1) / (y2 - y1)
      else
        let zero = x2 - y2 * (x3 - x2) / (y3 - y2)
      end
      let slope = 1e3 * (y3 - y1) / (x3 - x1)
      set zero = "\$&zero"
      set slope = "\$&slope"
      if y1 <= 0 and y3 >= 0
        set done = 1
      else
        if abs(zero) > 3000
          echo "offset: the zero at vi = $level V lies beyond 3 ns"
          set done = -1
        end
      end
      set guess = "\$zero"
    end
    let next = \$count + 1
    set count = "\$&next"
  end
end
set done_$label = \$done
if \$done = 1
  set zero_$label = "\$zero"
  echo "static_phase_${label}_ps = \$zero"
  echo "slope_${label}_ua = \$slope"
  echo "passes_$label = \$count"
else
  echo "offset: no zero found at vi = $level V"
end
let leak_na = 1e9 * \$leak_$label
echo "ileak_vi_${label}_na = \$&leak_na"
EOF
}

# the control section: both ends of the window, then the worse of them
offset_control() {
  local low=$1 high=$2 ring_low=$3 ring_high=$4
  cat <<EOF
.control
set num_threads=1
option klu
option numdgt=12
op
let supply = v(vdd)
let half = v(vdd) / 2
set high = "\$&supply"
set half = "\$&half"
set guess = 0
$(offset_end low "$low" "$ring_low")
$(offset_end high "$high" "$ring_high")

* worse end
if \$done_low = 1 and \$done_high = 1
  let ends = vector(2)
  let ends[0] = abs(\$zero_low)
  let ends[1] = abs(\$zero_high)
  let worst = vecmax(ends)
  echo "static_phase_ps = \$&worst"
  let ends[0] = abs(1e9 * \$leak_low)
  let ends[1] = abs(1e9 * \$leak_high)
  let worst = vecmax(ends)
  echo "ileak_vi_na = \$&worst"
end
.endc
EOF
}

# first band of the walk, from earlier runs; a wrong guess costs runs, not the answer
offset_band_guess() {
  local process=$1 temp=$2
  local hot=0
  awk -v t="$temp" 'BEGIN { exit !(t >= 100) }' && hot=1
  case $process$hot in
    ss*) echo 1 ;;
    ff0) echo 8 ;;
    *) echo 4 ;;
  esac
}

# ring start: alternate nodes, off units' bottom plates where they run (see the loop bench)
offset_ring_start() {
  local node level line k
  echo ".ic v(xring.s1p)=0 v(xring.s2p)={vdd} v(xring.s3p)=0 v(xring.s1n)={vdd} v(xring.s2n)=0 v(xring.s3n)={vdd}"
  for node in s1p s2p s3p s1n s2n s3n; do
    case $node in
      s2p | s1n | s3n) level="{0.93*vdd}" ;;
      *) level=0 ;;
    esac
    line=".ic"
    for k in $(seq 1 15); do line+=" v(xring.${node}_b$k)=$level"; done
    echo "$line"
  done
}

# ngspice run NAME on NAME.sp in the working folder, CPU seconds appended to cpu.txt
offset_run() {
  local name=$1
  /usr/bin/time -f "%U %S" -o "$name.time" ngspice -b "$name.sp" >"$name.log" 2>&1 || {
    echo "ngspice failed on $name, see $PWD/$name.log" >&2
    return 1
  }
  if grep -q -i -E "$blocks_errors|^offset: " "$name.log"; then
    echo "ngspice reported an error on $name, see $PWD/$name.log" >&2
    grep -i -E "$blocks_errors|^offset: " "$name.log" | head -3 >&2
    return 1
  fi
  echo "$name $(cat "$name.time")" >>cpu.txt
}

# the number of the last 'NAME = number' line of LOG
offset_value() {
  awk -v key="$1" '$1 == key && $2 == "=" && $3 ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ { v = $3; found = 1 }
    END { if (found) print v; exit !found }' "$2" || {
    echo "no value $1 in $PWD/$2" >&2
    return 1
  }
}

offset_main() {
  set -euo pipefail
  local dir vdd corner process temp vi_low vi_high
  dir=${SIGNOFF_DIR:?}
  blocks_header=${SIGNOFF_HEADER:?}
  blocks_netlist=${SIGNOFF_NETLIST:?}
  vdd=${SIGNOFF_VDD:?}
  corner=${SIGNOFF_CORNER:?}
  process=${SIGNOFF_PROCESS:?}
  temp=${SIGNOFF_TEMP:?}
  vi_low=0.35
  vi_high=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v - 0.4 }')

  grep -q -w "s3n_b15" "$blocks_netlist" || { echo "ringosc has no bank plate s3n_b15 to preset" >&2; exit 1; }

  cd "$dir"
  [ -f .spiceinit ] || cp "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/spinit" .spiceinit
  : >cpu.txt

  # Ring: band for 800 MHz, and the leakage of its integral varactors on vi

  # The ring has a run of its own, because in the charge runs it would double the CPU
  # time. Its share of the leakage on vi is the varactors' junctions, which carry no
  # mismatch, so that run's die gives the same current.
  {
    blocks_head "ring band and leakage on vi at $corner"
    cat <<EOF

* vmid from its own block, the ring at vmid through 100 ohm
xbias vdd 0 vbn vbp vcn vcp vmid cp_bias
cw_vmid vmid 0 35f
vvi vis 0 {vdd/2}
rvi vis vi 100
vvp vps 0 {vdd/2}
rvp vps vp 100
$(blocks_ring_instance 0)
$(blocks_ring_loads | grep -v '^\.ic')
$(offset_ring_start)

.control
set num_threads=1
option klu
* The divider's dynamic nodes float at DC; 1 Tohm to ground lets the
* operating point converge at ff and leaks 2 pA.
option rshunt=1e12
op
let level = v(vmid)
let supply = v(vdd)
let half = v(vdd) / 2
set mid = "\$&level"
set high = "\$&supply"
set half = "\$&half"

* leakage at both window ends
alter vvi dc = $vi_low
op
let ileak_ring_low = i(vvi)
echo "ileak_ring_low = \$&ileak_ring_low"
alter vvi dc = $vi_high
op
let ileak_ring_high = i(vvi)
echo "ileak_ring_high = \$&ileak_ring_high"
alter vvi dc = \$mid
alter vvp dc = \$mid

* Band by the search rule: the highest band still above the target, or its slower
* neighbour where that is nearer. Bands run until one above the target and its slower
* neighbour have both run. The ring's period grows about as C0 + band with C0 near 5
* units, which gives the next band to run from the last. The ring starts from its preset
* nodes (uic), which gives the same frequency within 0.01% as a start from the operating
* point at a third of the CPU time. The frequencies sit in the constants plot, which every
* later plot can read.
setplot const
let fband = vector(16) * 0
set band = $(offset_band_guess "$process" "$temp")
set found = 0
repeat 8
  if \$found = 0
    set k = 1
    repeat 15
      if \$k <= \$band
        alter vg\$k dc = \$high
      else
        alter vg\$k dc = 0
      end
      let next = \$k + 1
      set k = "\$&next"
    end
    tran 25p 14n 0 25p uic
    let t_first = -1
    let t_last = -1
    meas tran t_first when v(ck)=\$half rise=1 from=3n
    meas tran t_last when v(ck)=\$half rise=7 from=3n
    if t_first < 3e-9 or t_last <= t_first
      echo "offset: no frequency in band \$band"
      set found = -1
    else
      let fband[\$band] = 6 / (t_last - t_first) / 1e6
      let f = fband[\$band]
      echo "band \$band: \$&f MHz"
      let k = 0
      while k < 16
        if fband[k] > $offset_target_mhz
          if k = 15
            set found = 1
            set above = 15
          else
            if fband[k + 1] > 0 and fband[k + 1] <= $offset_target_mhz
              set found = 1
              set above = "\$&k"
            end
          end
        else
          if k = 0 and fband[0] > 0
            set found = 1
            set above = -1
          end
        end
        let k = k + 1
      end
      if \$found = 0
        let estimate = floor((5 + \$band) * f / $offset_target_mhz - 5)
        if estimate < 0
          let estimate = 0
        end
        if estimate > 14
          let estimate = 14
        end
        if fband[estimate] > 0
          let estimate = estimate + 1
        end
        if fband[estimate] > 0
          if f > $offset_target_mhz
            let estimate = \$band + 1
          else
            let estimate = \$band - 1
          end
        end
        set band = "\$&estimate"
      end
    end
  end
end
if \$found = 1
  if \$above < 0
    set band = 0
  else
    set band = "\$above"
    if \$above < 15
      if abs(fband[\$above + 1] - $offset_target_mhz) < abs(fband[\$above] - $offset_target_mhz)
        let next = \$above + 1
        set band = "\$&next"
      end
    end
  end
  let f = fband[\$band]
  echo "band = \$band"
  echo "band_mhz = \$&f"
end
.endc
.end
EOF
  } >ring.sp
  offset_run ring

  local band code ring_low ring_high
  band=$(offset_value band ring.log)
  ring_low=$(offset_value ileak_ring_low ring.log)
  ring_high=$(offset_value ileak_ring_high ring.log)
  code=$((blocks_icp_base + band))

  # Detector, pumps and filter on one die

  {
    blocks_head "static phase of PFD, pumps and filter at $corner, band $band"
    # the divided clock's edges are set for each pass
    blocks_detector "0 0 1n 0"
    cat <<EOF
$(blocks_code_lines "$code" c)

* filter with hold low, vi held by its source
xfilter vdd 0 vp vi vmid hold loopfilter
vhold holds 0 0
rhold holds hold 1k
vforce_i vi 0 $vi_low

* window comparators on vi, their clock idle between samples
xwindow vdd 0 wclk vi vmid hi lo vi_window
vwclk wclks 0 0
rwclk wclks wclk 1k
chi hi 0 5f
clo lo 0 5f

* wiring as in pll_core
cw_refo refo 0 15f
cw_fb fb 0 15f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_vbn vbn 0 15f
cw_vbp vbp 0 10f
cw_vcn vcn 0 10f
cw_vcp vcp 0 10f
cw_vmid vmid 0 35f
cw_vp vp 0 20f
cw_vi vi 0 25f

* Breakpoints every $offset_grid_ps ps over the pump pulses, set for each pass. With the usual
* step control the charge per cycle moved by up to 0.05 fC from one cycle to the next.
vgrid grid 0 pwl(0 0 1n 0)
rgrid grid 0 1k

$(offset_control "$vi_low" "$vi_high" "$ring_low" "$ring_high")
.end
EOF
  } >offset.sp
  offset_run offset

  # Figures

  local name value
  echo "band = $band"
  echo "code = $code"
  for name in static_phase_ps static_phase_low_ps static_phase_high_ps slope_low_ua slope_high_ua \
    ileak_vi_na ileak_vi_low_na ileak_vi_high_na passes_low passes_high; do
    value=$(offset_value $name offset.log)
    echo "$name = $value"
  done
  awk '{ cpu += $2 + $3 } END { printf "cpu_s = %.1f\n", cpu }' cpu.txt
}

if [ "${BASH_SOURCE[0]}" = "$0" ]; then
  offset_main "$@"
fi
