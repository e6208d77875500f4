dcm_filter testbench: 45% taps at 800 and 500 MHz, ripple, and the calibration short

.param period=1.25n calhigh=0 startp={0.45*vdd} startn={0.55*vdd} startmidp={0.45*vdd} startmidn={0.55*vdd}

vdd vdd 0 {vdd}

* complementary 45% taps, each from an inverter like the outbuf taps
vmondrive mondrive 0 pulse(0 {vdd} 0 50p 50p {0.55*period-50p} {period})
vmonbdrive monbdrive 0 pulse(0 {vdd} {0.55*period} 50p 50p {0.45*period-50p} {period})
xnmon mon mondrive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmon mon mondrive vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xnmonb monb monbdrive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmonb monb monbdrive vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* cal from a logic inverter
vcaldrive caldrive 0 {vdd*(1-calhigh)}
xncal cal caldrive 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcal cal caldrive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vmid stand-in, divider with 5 pF
xmidhi vdd vmid 0 sky130_fd_pr__res_high_po w=0.35 l=20
xmidlo vmid 0 0 sky130_fd_pr__res_high_po w=0.35 l=20
xmiddec vmid 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* device under test
xdut vdd 0 mon monb vmid cal fp fn dcm_filter

* next stage, comparator idle with the DAC at code 15
xcomp vdd 0 0 fp fn rp rn decision dcm_comp
xdac vdd 0 vdd vdd vdd vdd 0 rp rn dcm_dac

* A two-pole filter needs about a microsecond to settle from a wrong start, so each
* run starts near its periodic steady state instead. The control block sets both
* capacitors to the steady state that the mean of the filter input gives under the
* comparator's strips, plus the ripple phase seen at the end of the previous short pass,
* and repeats this three times. The strips pull fp towards rp, which is at mid-supply at
* code 15, by the share 0.404 that their lengths set against the sections', and midp sits
* 0.348 of the way from the input to fp.
.ic v(xdut.midp)={startmidp} v(fp)={startp} v(xdut.midn)={startmidn} v(fn)={startn} v(vmid)={vdd/2}

* reference for the averaging, 45.0% with equal edges
vref ref 0 pulse(0 {vdd} 0 100p 100p {0.45*period-100p} {period})

.control
set num_threads=1

* 800 MHz
let window = 20e-9 - 1.25e-9
let pass = 0
while pass < 3
  tran 10p 21n
  meas tran meanp avg v(xdut.inp) from=10n to=20n
  meas tran meann avg v(xdut.inn) from=10n to=20n
  meas tran lastmidp avg v(xdut.midp) from=$&window to=20n
  meas tran lastmidn avg v(xdut.midn) from=$&window to=20n
  meas tran endmidp find v(xdut.midp) at=20n
  meas tran endmidn find v(xdut.midn) at=20n
  meas tran middle avg v(rp) from=10n to=20n
  let steadyp = 0.596*meanp + 0.404*middle
  let steadyn = 0.596*meann + 0.404*middle
  let startmidp = meanp - 0.348*(meanp - steadyp) + endmidp - lastmidp
  let startmidn = meann - 0.348*(meann - steadyn) + endmidn - lastmidn
  alterparam startp = $&steadyp
  alterparam startn = $&steadyn
  alterparam startmidp = $&startmidp
  alterparam startmidn = $&startmidn
  reset
  let pass = pass + 1
end
option reltol=1e-5
tran 5p 40n
option reltol=1e-3
let supply = v(vdd)[0]
let diff = v(fp) - v(fn)
meas tran fpavg avg v(fp) from=30n to=40n
meas tran fnavg avg v(fn) from=30n to=40n
meas tran diffmax max diff from=35n to=40n
meas tran diffmin min diff from=35n to=40n
meas tran monavg avg v(mon) from=30n to=40n
meas tran monbavg avg v(monb) from=30n to=40n
meas tran refavg avg v(ref) from=30n to=40n
let ref_duty_pct = 100*refavg/supply
let tap_duty_800_pct = 50 + 50*(monavg - monbavg)/supply
let weight_800 = (fpavg - fnavg)/(monavg - monbavg)
let ripple_800_pct = 50*(diffmax - diffmin)/supply
let common_800_mv = 1000*((fpavg + fnavg)/2 - supply/2)
echo "ref_duty_pct = $&ref_duty_pct"
echo "tap_duty_800_pct = $&tap_duty_800_pct"
echo "weight_800 = $&weight_800"
echo "ripple_800_pct = $&ripple_800_pct"
echo "common_800_mv = $&common_800_mv"
set ripple800 = $&ripple_800_pct

* 500 MHz
alterparam period = 2n
reset
let window = 20e-9 - 2e-9
let pass = 0
while pass < 3
  tran 10p 21n
  meas tran meanp avg v(xdut.inp) from=10n to=20n
  meas tran meann avg v(xdut.inn) from=10n to=20n
  meas tran lastmidp avg v(xdut.midp) from=$&window to=20n
  meas tran lastmidn avg v(xdut.midn) from=$&window to=20n
  meas tran endmidp find v(xdut.midp) at=20n
  meas tran endmidn find v(xdut.midn) at=20n
  meas tran middle avg v(rp) from=10n to=20n
  let steadyp = 0.596*meanp + 0.404*middle
  let steadyn = 0.596*meann + 0.404*middle
  let startmidp = meanp - 0.348*(meanp - steadyp) + endmidp - lastmidp
  let startmidn = meann - 0.348*(meann - steadyn) + endmidn - lastmidn
  alterparam startp = $&steadyp
  alterparam startn = $&steadyn
  alterparam startmidp = $&startmidp
  alterparam startmidn = $&startmidn
  reset
  let pass = pass + 1
end
option reltol=1e-5
tran 5p 40n
option reltol=1e-3
let supply = v(vdd)[0]
let diff = v(fp) - v(fn)
meas tran fpavg avg v(fp) from=30n to=40n
meas tran fnavg avg v(fn) from=30n to=40n
meas tran diffmax max diff from=36n to=40n
meas tran diffmin min diff from=36n to=40n
meas tran monavg avg v(mon) from=30n to=40n
meas tran monbavg avg v(monb) from=30n to=40n
let tap_duty_500_pct = 50 + 50*(monavg - monbavg)/supply
let weight_500 = (fpavg - fnavg)/(monavg - monbavg)
let ripple_500_pct = 50*(diffmax - diffmin)/supply
echo "tap_duty_500_pct = $&tap_duty_500_pct"
echo "weight_500 = $&weight_500"
echo "ripple_500_pct = $&ripple_500_pct"
let ripple_pct = ripple_500_pct
if $ripple800 > ripple_pct
  let ripple_pct = $ripple800
end
echo "ripple_pct = $&ripple_pct"

* cal high, taps still running at 500 MHz
let halfsupply = supply/2
alterparam calhigh = 1
alterparam startp = $&halfsupply
alterparam startn = $&halfsupply
alterparam startmidp = $&halfsupply
alterparam startmidn = $&halfsupply
reset
tran 10p 20n
meas tran meanp avg v(xdut.inp) from=10n to=20n
meas tran meann avg v(xdut.inn) from=10n to=20n
alterparam startp = $&meanp
alterparam startn = $&meann
alterparam startmidp = $&meanp
alterparam startmidn = $&meann
reset
tran 10p 40n
meas tran calp avg v(fp) from=30n to=40n
meas tran caln avg v(fn) from=30n to=40n
let cal_offset_mv = 1000*(calp - caln)
echo "cal_offset_mv = $&cal_offset_mv"
.endc
.end
