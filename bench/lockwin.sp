Lock window threshold and outputs with the PFD driving up and dn
.param fb_offset=0
.param fb_start={2n + fb_offset + (fb_offset < 0 ? 20n : 0)}
.param en_start={21n + min(0, fb_offset)}

vdd vdd 0 {vdd}

* reference pin, 50 ohm source with 100 ps edges, pad and wire
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rref ref_src pin 50
cpad pin 0 0.5p
xrefbuf vdd 0 pin ref refl refbuf

* logic clock tree on refl, about 100 fF
xlrn 0 refl 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
xlrp vdd refl vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58

* fb through a copy of the div58 output inverter
vfb fb_src 0 pulse(0 {vdd} {fb_start} 100p 100p 9.9n 20n)
xfan fb_a fb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfap fb_a fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn fb fb_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbp fb fb_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* logic load on fb, about 30 fF
xlfn 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlfp vdd fb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* en from a register output
ven en_src 0 pulse(0 {vdd} {en_start} 100p 100p 1u 2u)
xean en_a en_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xeap en_a en_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xebn en en_a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xebp en en_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut vdd 0 ref fb en up upb dn dnb pfd
xwin vdd 0 ref fb up dn early late lockwin

* both pumps at code 8 with their bias, vi held at vmid, and the pll_wires load
xbias vdd 0 vbn vbp vcn vcp vmid cp_bias
xcp_prop vdd 0 up upb dn dnb 0 0 0 vdd 0 vbn vbp vcn vcp vp cp_prop
xcp_int vdd 0 up upb dn dnb 0 0 0 vdd 0 vbn vbp vcn vcp vi cp_int
xfilter vdd 0 vp vi vmid vdd loopfilter
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f

* logic inputs on early and late
xlen 0 early 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlep vdd early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlln 0 late 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xllp vdd late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set unstable = 0

* early and late at fixed offsets in ps, read just before the next ref edge
foreach offset_ps 500 1500 -1500
  let offset = $offset_ps
  let magnitude = abs(offset)
  if offset lt 0
    set tag = "m$&magnitude"
  else
    set tag = "p$&magnitude"
  end
  let shift = offset*1e-12
  alterparam fb_offset = $&shift
  reset
  tran 20p 42.2n
  let half = v(vdd)[0]/2
  meas tran at_ref when v(ref)=$&half rise=2
  let t_stable = at_ref + 2n
  let t_read = at_ref + 19.8n
  meas tran early_mid find v(early) at=$&t_stable
  meas tran late_mid find v(late) at=$&t_stable
  meas tran early_end find v(early) at=$&t_read
  meas tran late_end find v(late) at=$&t_read
  let early_bit = early_end gt half
  let late_bit = late_end gt half
  echo "early_$tag = $&early_bit"
  echo "late_$tag = $&late_bit"
  let moved = (early_bit ne (early_mid gt half)) + (late_bit ne (late_mid gt half))
  let unstable = $unstable + moved
  set unstable = "$&unstable"
  destroy all
end
echo "unstable_outputs = $unstable"

* window edges by bisection on the phase at the sources, positive for early
foreach sign 1 -1
  set lo = 200
  set hi = 2600
  repeat 6
    let mid = ($lo + $hi)/2
    let shift = $sign*mid*1e-12
    alterparam fb_offset = $&shift
    reset
    let lead = 22n + (shift lt 0)*shift
    let tstop = lead + abs(shift) + 5n
    tran 20p $&tstop
    let half = v(vdd)[0]/2
    let t_read = tstop - 0.1n
    meas tran early_end find v(early) at=$&t_read
    meas tran late_end find v(late) at=$&t_read
    let bit_end = ($sign gt 0)*early_end + ($sign lt 0)*late_end
    if bit_end gt half
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    destroy all
  end
  let phase_ps = ($lo + $hi)/2
  if $sign gt 0
    set edge_early = "$&phase_ps"
  else
    set edge_late = "$&phase_ps"
  end
end

* the phase above is at the sources, so the driver skew is taken from one run
alterparam fb_offset = 0
reset
tran 10p 27n
let half = v(vdd)[0]/2
meas tran at_ref when v(ref)=$&half rise=2
meas tran at_fb when v(fb)=$&half rise=2
let skew = (at_fb - at_ref)*1e12
let tw_early_ns = ($edge_early + skew)/1000
let tw_late_ns = ($edge_late - skew)/1000
let tw_ns = (tw_early_ns + tw_late_ns)/2
echo "tw_early_ns = $&tw_early_ns"
echo "tw_late_ns = $&tw_late_ns"
echo "tw_ns = $&tw_ns"
.endc
.end
