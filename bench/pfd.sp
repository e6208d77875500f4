PFD phase-to-pulse response, reset width and enable
.param fb_offset=0 en_high=1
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
ven en_src 0 pulse(0 {vdd*en_high} {en_start} 100p 100p 1u 2u)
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
set worst_first = 0
set offsets = ( 0 100 -100 1000 -1000 18000 -18000 )

* offsets in ps, fb after ref is positive
foreach offset_ps $offsets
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
  let lead = 22n + (offset lt 0)*shift
  let tstop = lead + 20n + magnitude*1e-12 + 3n
  let tstep = 10p + (magnitude gt 5000)*40p
  tran $&tstep $&tstop
  let half = v(vdd)[0]/2

  * first compared cycle after en rises
  let start = lead - 1n
  meas tran first_up trig v(up) val=$&half rise=1 td=$&start targ v(up) val=$&half fall=1 td=$&start
  meas tran first_dn trig v(dn) val=$&half rise=1 td=$&start targ v(dn) val=$&half fall=1 td=$&start

  * second cycle
  let start = lead + 19n
  meas tran at_ref when v(ref)=$&half rise=1 td=$&start
  meas tran at_fb when v(fb)=$&half rise=1 td=$&start
  meas tran width_up trig v(up) val=$&half rise=1 td=$&start targ v(up) val=$&half fall=1 td=$&start
  meas tran width_dn trig v(dn) val=$&half rise=1 td=$&start targ v(dn) val=$&half fall=1 td=$&start
  let phase = at_fb - at_ref
  let net = width_up - width_dn
  let first_diff_ps = abs((first_up - first_dn) - net)*1e12
  let up_ps = width_up*1e12
  let dn_ps = width_dn*1e12
  echo "up_ps_$tag = $&up_ps"
  echo "dn_ps_$tag = $&dn_ps"
  set phase_$tag = "$&phase"
  set net_$tag = "$&net"
  if first_diff_ps gt $worst_first
    set worst_first = "$&first_diff_ps"
  end

  * switch drive skew on the wide pulses
  if offset eq 1000
    meas tran up_rise when v(up)=$&half rise=1 td=$&start
    meas tran up_fall when v(up)=$&half fall=1 td=$&start
    meas tran upb_fall when v(upb)=$&half fall=1 td=$&start
    meas tran upb_rise when v(upb)=$&half rise=1 td=$&start
    let skew_up_ps = max(abs(upb_fall - up_rise), abs(upb_rise - up_fall))*1e12
    echo "skew_up_ps = $&skew_up_ps"
  end
  if offset eq -1000
    meas tran dn_rise when v(dn)=$&half rise=1 td=$&start
    meas tran dn_fall when v(dn)=$&half fall=1 td=$&start
    meas tran dnb_fall when v(dnb)=$&half fall=1 td=$&start
    meas tran dnb_rise when v(dnb)=$&half rise=1 td=$&start
    let skew_dn_ps = max(abs(dnb_fall - dn_rise), abs(dnb_rise - dn_fall))*1e12
    echo "skew_dn_ps = $&skew_dn_ps"
  end

  * reset width and overlap match in lock
  if offset eq 0
    let reset_ps = min(width_up, width_dn)*1e12
    let overlap_mismatch_ps = abs(net - phase)*1e12
    echo "reset_ps = $&reset_ps"
    echo "overlap_mismatch_ps = $&overlap_mismatch_ps"
  end
  destroy all
end

* slopes of net pulse against phase, ideally 1
let slope_100 = ($net_p100 - $net_m100)/($phase_p100 - $phase_m100)
let slope_1000 = ($net_p1000 - $net_m1000)/($phase_p1000 - $phase_m1000)
let slope_18000 = ($net_p18000 - $net_m18000)/($phase_p18000 - $phase_m18000)
let gain_error_pct = 100*(slope_100/slope_1000 - 1)
let range_error_pct = 100*(slope_18000/slope_1000 - 1)
echo "slope_100 = $&slope_100"
echo "slope_1000 = $&slope_1000"
echo "slope_18000 = $&slope_18000"
echo "gain_error_pct = $&gain_error_pct"
echo "range_error_pct = $&range_error_pct"
echo "first_cycle_diff_ps = $worst_first"

* en held low, 1 ns offset
alterparam fb_offset = 1n
alterparam en_high = 0
reset
tran 10p 45n
let from = 3n
meas tran up_max max v(up) from=$&from to=45n
meas tran dn_max max v(dn) from=$&from to=45n
let en_low_up_mv = up_max*1000
let en_low_dn_mv = dn_max*1000
echo "en_low_up_mv = $&en_low_up_mv"
echo "en_low_dn_mv = $&en_low_dn_mv"
.endc
.end
