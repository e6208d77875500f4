outbuf testbench: 800 MHz into the spine, duty, edges, power and monitor taps

vdd vdd 0 {vdd}
vbuf vddbuf 0 {vdd}

* clock source and ring tap
vclk clk 0 pulse(0 {vdd} 0 50p 50p 575p 1.25n)
xns1 shaped clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps1 shaped clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntap in shaped 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptap in shaped vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* device under test
xdut vddbuf 0 in out mon monb outbuf

* spine, 100 ohm then 1 pF
xspine out far sky130_fd_pr__res_generic_po w=2 l=4.033
xload far 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* monitor filter on the taps, cal low
xfilter vdd 0 mon monb vmid 0 fp fn dcm_filter
xmidhi vdd vmid 0 sky130_fd_pr__res_high_po w=0.35 l=20
xmidlo vmid 0 0 sky130_fd_pr__res_high_po w=0.35 l=20
xmiddec vmid 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ic v(xfilter.midp)={vdd/2} v(fp)={vdd/2} v(xfilter.midn)={vdd/2} v(fn)={vdd/2} v(vmid)={vdd/2}

* reference for the duty measurement, 40.0% at mid-swing
vref ref 0 pulse(0 {vdd} 0 100p 100p 400p 1.25n)

.control
set num_threads=1
tran 1p 26n

let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let period = 1.25e-9
let cycles = 4

* duty at mid-swing, averaged over four cycles from 15 ns
foreach node ref in far mon monb
  meas tran first when v($node)=$&half rise=1 td=15n
  meas tran last when v($node)=$&half rise=5 td=15n
  let highsum = 0
  let edge = 1
  while edge <= cycles
    meas tran up when v($node)=$&half rise=$&edge td=15n
    meas tran down when v($node)=$&half fall=1 td=$&up
    let highsum = highsum + down - up
    let edge = edge + 1
  end
  let duty_$node = 100*highsum/(last - first)
end
let ref_duty_pct = duty_ref
let duty_in_pct = duty_in
let duty_out_pct = duty_far
let dcd_pct = duty_far - duty_in
let duty_mon_pct = duty_mon
let duty_monb_pct = duty_monb
echo "ref_duty_pct = $&ref_duty_pct"
echo "duty_in_pct = $&duty_in_pct"
echo "duty_out_pct = $&duty_out_pct"
echo "dcd_pct = $&dcd_pct"
echo "duty_mon_pct = $&duty_mon_pct"
echo "duty_monb_pct = $&duty_monb_pct"

* far-end edges
meas tran rise10 when v(far)=$&low rise=1 td=20n
meas tran rise90 when v(far)=$&high rise=1 td=$&rise10
meas tran fall90 when v(far)=$&high fall=1 td=20n
meas tran fall10 when v(far)=$&low fall=1 td=$&fall90
let rise_ps = 1e12*(rise90 - rise10)
let fall_ps = 1e12*(fall10 - fall90)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
meas tran farmax max v(far) from=20n to=25n
meas tran farmin min v(far) from=20n to=25n
let swing_pct = 100*(farmax - farmin)/supply
echo "swing_pct = $&swing_pct"

* delay from in to the far end, mean of both edges
meas tran inrise when v(in)=$&half rise=1 td=20n
meas tran farrise when v(far)=$&half rise=1 td=$&inrise
meas tran infall when v(in)=$&half fall=1 td=20n
meas tran farfall when v(far)=$&half fall=1 td=$&infall
let delay_ps = 1e12*(farrise - inrise + farfall - infall)/2
echo "delay_ps = $&delay_ps"

* power of the buffer and spine over whole cycles
meas tran start when v(in)=$&half rise=1 td=15n
let stop = start + 8*period
meas tran ibuf avg i(vbuf) from=$&start to=$&stop
let power_mw = -1000*ibuf*supply
echo "power_mw = $&power_mw"

* monitor reading from the tap averages, against the far-end duty
meas tran monavg avg v(mon) from=$&start to=$&stop
meas tran monbavg avg v(monb) from=$&start to=$&stop
let tap_error_pct = 50 + 50*(monavg - monbavg)/supply - duty_far
let tap_common_mv = 1000*((monavg + monbavg)/2 - supply/2)
echo "tap_error_pct = $&tap_error_pct"
echo "tap_common_mv = $&tap_common_mv"
.endc
.end
