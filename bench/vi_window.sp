* vi_window: thresholds, evaluation pulse and charge taken from vi
vdd vdd 0 {vdd}

* vmid from the bias buffer's output impedance
vmid mids 0 {vdd/2}
rmid mids vmid 500

* vi on the integral capacitor, moved slowly by a pump-like source
* It rests at vmid, climbs 0.35 V to cross VT_HI, falls 0.65 V to cross VT_LO,
* and then steps up by 20 mV for the filter time constant. The step is kept small
* because the followers' bias current would slew a larger one.
vvi vis 0 pwl(0 {vdd/2} 6u {vdd/2} 34u {vdd/2+0.35} 86u {vdd/2-0.3} 94u {vdd/2-0.3} 94.01u {vdd/2-0.28})
rvi vis vi 10k
xci vi 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
vsense vi vin 0

* window clock from the logic: one pulse every 16 reference cycles
* It stops at 90 us, between two pulses, so that no kick lands on the filter step.
vclk clkp 0 pulse(0 {vdd} 100n 100p 100p 20n 320n)
bclk clks 0 v = time < 90u ? v(clkp) : 0
rclk clks clk 1k

xw vdd 0 clk vin vmid hi lo vi_window

* logic inputs
chi hi 0 5f
clo lo 0 5f

.control
set num_threads=1
option rshunt=1e12
* With the default truncation error the trapezoidal rule decided a few mV of input the
* wrong way round, and the thresholds moved by up to 40 mV. These settings agree with
* gear at 20 ps steps.
option reltol=1e-4 trtol=1
tran 200p 100u 0 2n
let half = v(vdd)[0]/2

* filter time constants from the final step, with the clock stopped
meas tran vif_start find v(xw.vif) at=94u
meas tran vif_end find v(xw.vif) at=99.9u
let target = vif_start + 0.632*(vif_end - vif_start)
meas tran t_rc_hi when v(xw.vif)=target cross=1 from=94u
meas tran vifl_start find v(xw.vifl) at=94u
meas tran vifl_end find v(xw.vifl) at=99.9u
let target = vifl_start + 0.632*(vifl_end - vifl_start)
meas tran t_rc_lo when v(xw.vifl)=target cross=1 from=94u
let rc_hi = t_rc_hi - 94u
let rc_lo = t_rc_lo - 94u
let rc_us = (rc_hi + rc_lo - abs(rc_hi - rc_lo))/2*1e6

* thresholds in vi terms
* Each comparator sees vi shifted up and filtered, so on the ramp its filter node
* at time t stands for vi one filter time constant earlier. The threshold is read
* half a clock period ahead of the first decision on the far side of the tap,
* midway between the last two decisions.
meas tran t_hi when v(hi)=half rise=last from=6u to=34u
meas tran t_lo when v(lo)=half rise=last from=34u to=86u
meas tran vt_hi_v find v(vi) at=t_hi-160n-rc_hi
meas tran vt_lo_v find v(vi) at=t_lo-160n-rc_lo
meas tran tap_hi_v avg v(xw.vthi) from=5u to=6u
meas tran tap_lo_v avg v(xw.vtlo) from=5u to=6u
meas tran vmid_v avg v(vmid) from=5u to=6u
let hi_above_vmid_v = vt_hi_v - vmid_v
let lo_below_vmid_v = vmid_v - vt_lo_v
let offset_hi_mv = (vt_hi_v - tap_hi_v)*1e3
let offset_lo_mv = (vt_lo_v - tap_lo_v)*1e3

* evaluation pulse and decision delay
meas tran eval_s trig v(xw.eval) val=half rise=3 targ v(xw.eval) val=half fall=3
let eval_ns = eval_s*1e9
let edge = 100n + 320n*floor((t_hi - 100n)/320n)
let decision_ns = (t_hi - edge)*1e9

* charge through the vi pin over one quiet period at vmid
let q = integ(i(vsense))
meas tran q_max max q from=5.02u to=5.34u
meas tran q_min min q from=5.02u to=5.34u
meas tran q_start find q at=5.02u
meas tran q_end find q at=5.34u
let q_eval_fc = (q_max - q_min)*1e15
let q_net_fc = (q_end - q_start)*1e15
meas tran vi_ripple_max max v(vi) from=5.02u to=5.34u
meas tran vi_ripple_min min v(vi) from=5.02u to=5.34u
let vi_ripple_uv = (vi_ripple_max - vi_ripple_min)*1e6

meas tran idd avg i(vdd) from=5u to=6u
let supply_ua = -idd*1e6

echo "vt_hi_v = $&vt_hi_v"
echo "vt_lo_v = $&vt_lo_v"
echo "hi_above_vmid_v = $&hi_above_vmid_v"
echo "lo_below_vmid_v = $&lo_below_vmid_v"
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_lo_mv = $&offset_lo_mv"
echo "eval_ns = $&eval_ns"
echo "decision_ns = $&decision_ns"
echo "q_eval_fc = $&q_eval_fc"
echo "q_net_fc = $&q_net_fc"
echo "vi_ripple_uv = $&vi_ripple_uv"
echo "rc_us = $&rc_us"
echo "supply_ua = $&supply_ua"
.endc
.end
