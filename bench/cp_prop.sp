* cp_prop bench: current against output voltage, code range, Ip x Rp and net charge per cycle

vdd vdd 0 {vdd}

* shared bias and the other pump on the same up and dn lines
xbias vdd 0 vbn vbp vcn vcp vmid cp_bias
xint vdd 0 up upb dn dnb 0 0 0 pc3 0 vbn vbp vcn vcp vi cp_int
* its code is 0 during the DC sweeps so that it does not push vi against the rail
vpc3 pc3 0 dc 0

* loop filter, hold asserted during the DC sweeps and the first 100 ns of the transient
xlf vdd 0 vp vi vmid hold loopfilter
vhold hold 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 100.2n 0)
* stands for the ring's proportional varactors on vp (0.12 pF)
xcvp vp 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
* stands for the ring's integral varactors on vi (0.8 pF)
xcvi vi 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* pump under test, code 8 unless altered
xdut vdd 0 up upb dn dnb c0 c1 c2 c3 c4 vbn vbp vcn vcp out cp_prop
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vc3 c3 0 dc {vdd}
vc4 c4 0 dc 0
vmeas out vp dc 0

* forces vp during the DC sweeps, opened before the transient
vforce force 0 dc 0.9
rforce vp force 1m

* up and dn from pulse sources through a PFD-like output stage
* Both are high together for 150 ps (50 % points) every 20 ns from 120 ns on.
vsup sup 0 dc 0 pulse(0 {vdd} 120n 50p 50p 100p 20n)
vsdn sdn 0 dc 0 pulse(0 {vdd} 120n 50p 50p 100p 20n)
xupa upm sup 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupb upm sup vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupc up upm 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xupd up upm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xupe upb up 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupf upb up vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdna dnm sdn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnb dnm sdn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnc dn dnm 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdnd dn dnm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdne dnb dn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnf dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1

* supply level
* Results are kept in shell variables because vectors stay in their own plot.
op
let vddv = v(vdd)
let halfv = vddv/2
let topv = vddv - 0.4
set sv_vdd = "$&vddv"
set sv_half = "$&halfv"
set sv_top = "$&topv"
let stepv = (topv - 0.35)/20
set sv_step = "$&stepv"
let stepw = (topv - 0.35)/10
set sv_wide = "$&stepw"

* code 8, up held on
alter vsup dc = $sv_vdd
dc vforce 0.35 $sv_top $sv_step
let iout = i(vmeas)
meas dc imid find iout at=$sv_half
meas dc imax max iout from=0.35 to=$sv_top
meas dc imin min iout from=0.35 to=$sv_top
set up8 = "$&imid"
let flat = 50*(imax - imin + abs(imax + imin - 2*imid))/imid
set upflat8 = "$&flat"

* code 8, dn held on
alter vsup dc = 0
alter vsdn dc = $sv_vdd
dc vforce 0.35 $sv_top $sv_step
let iout = -i(vmeas)
meas dc imid find iout at=$sv_half
meas dc imax max iout from=0.35 to=$sv_top
meas dc imin min iout from=0.35 to=$sv_top
set dn8 = "$&imid"
let flat = 50*(imax - imin + abs(imax + imin - 2*imid))/imid
set dnflat8 = "$&flat"

* code 24, dn then up
alter vc4 dc = $sv_vdd
dc vforce 0.35 $sv_top $sv_wide
let iout = -i(vmeas)
meas dc imid find iout at=$sv_half
meas dc imax max iout from=0.35 to=$sv_top
meas dc imin min iout from=0.35 to=$sv_top
set dn24 = "$&imid"
let flat = 50*(imax - imin + abs(imax + imin - 2*imid))/imid
set dnflat24 = "$&flat"
alter vsdn dc = 0
alter vsup dc = $sv_vdd
dc vforce 0.35 $sv_top $sv_wide
let iout = i(vmeas)
meas dc imid find iout at=$sv_half
meas dc imax max iout from=0.35 to=$sv_top
meas dc imin min iout from=0.35 to=$sv_top
set up24 = "$&imid"
let flat = 50*(imax - imin + abs(imax + imin - 2*imid))/imid
set upflat24 = "$&flat"

* code 4, up then dn
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = $sv_vdd
dc vforce 0.35 $sv_top $sv_wide
let iout = i(vmeas)
meas dc imid find iout at=$sv_half
meas dc imax max iout from=0.35 to=$sv_top
meas dc imin min iout from=0.35 to=$sv_top
set up4 = "$&imid"
let flat = 50*(imax - imin + abs(imax + imin - 2*imid))/imid
set upflat4 = "$&flat"
alter vsup dc = 0
alter vsdn dc = $sv_vdd
dc vforce 0.35 $sv_top $sv_wide
let iout = -i(vmeas)
meas dc imid find iout at=$sv_half
meas dc imax max iout from=0.35 to=$sv_top
meas dc imin min iout from=0.35 to=$sv_top
set dn4 = "$&imid"
let flat = 50*(imax - imin + abs(imax + imin - 2*imid))/imid
set dnflat4 = "$&flat"

* code 31 at VDD/2, dn then up
alter vc0 dc = $sv_vdd
alter vc1 dc = $sv_vdd
alter vc3 dc = $sv_vdd
alter vc4 dc = $sv_vdd
alter vforce dc = $sv_half
op
let iout = -i(vmeas)
set dn31 = "$&iout"
alter vsdn dc = 0
alter vsup dc = $sv_vdd
op
let iout = i(vmeas)
set up31 = "$&iout"

* Rp from two points with both switches idle
* The current into Rp is what enters vp from the pump and from the forcing source.
alter vsup dc = 0
alter vforce dc = 0.5
op
let irp = i(vmeas) - i(vforce)
let vrp = v(vp) - v(vmid)
set rp1i = "$&irp"
set rp1v = "$&vrp"
alter vforce dc = 1.3
op
let irp = i(vmeas) - i(vforce)
let vrp = v(vp) - v(vmid)
set rp2i = "$&irp"
set rp2v = "$&vrp"

* code 8 with pulses into Rp, Cp and the varactor load
alter vsup dc = 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc4 dc = 0
alter vpc3 dc = $sv_vdd
alter rforce = 1e12
alter vhold dc = $sv_vdd
option method=gear
tran 20p 320n
meas tran qnet integ i(vmeas) from=215n to=315n
meas tran vptop max v(vp) from=299n to=303n
meas tran vpbot min v(vp) from=299n to=303n

* figures
let i_up_ua = $up8*1e6
let i_dn_ua = $dn8*1e6
let mismatch_pct = 200*($up8 - $dn8)/($up8 + $dn8)
let mismatch4_pct = 200*($up4 - $dn4)/($up4 + $dn4)
let mismatch24_pct = 200*($up24 - $dn24)/($up24 + $dn24)
let i_code31_ua = 0.5e6*($up31 + $dn31)
let net_charge_fc = qnet/5*1e15
let vp_ripple_mv = 1000*(vptop - vpbot)
let rp_kohm = 1e-3*($rp2v - $rp1v)/($rp2i - $rp1i)
let ip_rp_v = 0.5*($up8 + $dn8)*rp_kohm*1e3
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "up_flat_pct = $upflat8"
echo "dn_flat_pct = $dnflat8"
echo "up_flat4_pct = $upflat4"
echo "dn_flat4_pct = $dnflat4"
echo "up_flat24_pct = $upflat24"
echo "dn_flat24_pct = $dnflat24"
echo "mismatch4_pct = $&mismatch4_pct"
echo "mismatch24_pct = $&mismatch24_pct"
echo "i_code31_ua = $&i_code31_ua"
echo "net_charge_fc = $&net_charge_fc"
echo "vp_ripple_mv = $&vp_ripple_mv"
echo "rp_kohm = $&rp_kohm"
echo "ip_rp_v = $&ip_rp_v"
.endc
.end
