dcm_dac testbench: every code in 30 ns steps, then the 31 to 0 jump

vdd vdd 0 {vdd}
vdac vdddac 0 {vdd}

* binary count from pulse sources, one code every 30 ns
* Each source feeds a logic inverter, so it starts high to give a code bit that starts low.
vcount0 count0 0 pulse({vdd} 0 29.95n 100p 100p 29.9n 60n)
vcount1 count1 0 pulse({vdd} 0 59.95n 100p 100p 59.9n 120n)
vcount2 count2 0 pulse({vdd} 0 119.95n 100p 100p 119.9n 240n)
vcount3 count3 0 pulse({vdd} 0 239.95n 100p 100p 239.9n 480n)
vcount4 count4 0 pulse({vdd} 0 479.95n 100p 100p 479.9n 960n)
xnk0 k0 count0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk0 k0 count0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnk1 k1 count1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk1 k1 count1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnk2 k2 count2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk2 k2 count2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnk3 k3 count3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk3 k3 count3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnk4 k4 count4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk4 k4 count4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* device under test
xdut vdddac 0 k0 k1 k2 k3 k4 rp rn dcm_dac

* next stage, comparator idle, its strips ending in the filter held in calibration
xcomp vdd 0 0 fp fn rp rn decision dcm_comp
xfilter vdd 0 0 0 vmid vdd fp fn dcm_filter
xmidhi vdd vmid 0 sky130_fd_pr__res_high_po w=0.35 l=20
xmidlo vmid 0 0 sky130_fd_pr__res_high_po w=0.35 l=20
xmiddec vmid 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ic v(xfilter.midp)={vdd/2} v(fp)={vdd/2} v(xfilter.midn)={vdd/2} v(fn)={vdd/2} v(vmid)={vdd/2}

.control
set num_threads=1
tran 20p 990n

let supply = v(vdd)[0]
let ideal = 0.016*supply
let diff = v(rp) - v(rn)
let common = (v(rp) + v(rn))/2 - supply/2

* rp - rn at the end of every code
let level = vector(32)
let centre = vector(32)
let code = 0
while code < 32
  let sample = 30e-9*(code + 1) - 1e-9
  meas tran value find diff at=$&sample
  meas tran middle find common at=$&sample
  let level[code] = value
  let centre[code] = middle
  let code = code + 1
end
let diff_code0_mv = 1000*level[0]
let diff_code1_mv = 1000*level[1]
let diff_code15_mv = 1000*level[15]
let diff_code16_mv = 1000*level[16]
let diff_code30_mv = 1000*level[30]
let diff_code31_mv = 1000*level[31]
echo "diff_code0_mv = $&diff_code0_mv"
echo "diff_code1_mv = $&diff_code1_mv"
echo "diff_code15_mv = $&diff_code15_mv"
echo "diff_code16_mv = $&diff_code16_mv"
echo "diff_code30_mv = $&diff_code30_mv"
echo "diff_code31_mv = $&diff_code31_mv"

* step, linearity and threshold error, all in steps
let step = (level[31] - level[0])/31
let step_mv = 1000*step
let gain_error_pct = 100*(step/ideal - 1)
let dnl = (level[1,31] - level[0,30])/step - 1
let dnl_max_steps = vecmax(abs(dnl))
let codes = vector(32)
let inl = (level - level[0] - codes*step)/step
let inl_max_steps = vecmax(abs(inl))
let threshold = (level - (codes - 15.5)*ideal)/ideal
let threshold_error_max_steps = vecmax(abs(threshold))
let common_max_mv = 1000*vecmax(abs(centre))
echo "step_mv = $&step_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "dnl_max_steps = $&dnl_max_steps"
echo "inl_max_steps = $&inl_max_steps"
echo "threshold_error_max_steps = $&threshold_error_max_steps"
echo "common_max_mv = $&common_max_mv"
meas tran idac avg i(vdac) from=0 to=960n
let power_uw = -1e6*idac*supply
echo "power_uw = $&power_uw"

* known answer for the step arithmetic: code 8 low by 0.7 and code 16 high by 0.4
let check = codes*step
let check[8] = check[8] - 0.7*step
let check[16] = check[16] + 0.4*step
let checkdnl = (check[1,31] - check[0,30])/step - 1
let check_dnl_steps = vecmax(abs(checkdnl))
echo "check_dnl_steps = $&check_dnl_steps"

* settling to a tenth of a step, after 15 to 16 and after 31 to 0
let tolerance = 0.1*step
meas tran final16 find diff at=509n
let error16 = abs(diff - final16)
meas tran settle16 when error16=$&tolerance fall=last from=480n to=509n
meas tran final0 find diff at=989n
let error0 = abs(diff - final0)
meas tran settle0 when error0=$&tolerance fall=last from=960n to=989n
let settle_msb_ns = 1e9*(settle16 - 480e-9)
let settle_full_ns = 1e9*(settle0 - 960e-9)
let settle_ns = settle_msb_ns
if settle_full_ns > settle_ns
  let settle_ns = settle_full_ns
end
echo "settle_msb_ns = $&settle_msb_ns"
echo "settle_full_ns = $&settle_full_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
