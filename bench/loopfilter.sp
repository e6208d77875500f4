* loopfilter bench: hold preset of vi, step on release and vi leakage with hold off

vdd vdd 0 {vdd}

* Vmid from the real bias, both pumps idle at code 8
xbias vdd 0 vbn vbp vcn vcp vmid cp_bias
xprop vdd 0 0 vdd 0 vdd 0 0 0 vdd 0 vbn vbp vcn vcp vp cp_prop
xint vdd 0 0 vdd 0 vdd 0 0 0 vdd 0 vbn vbp vcn vcp ipump cp_int
* the pump can be cut off vi for the leakage of the loop filter alone
rpump ipump vi 1m
xlf vdd 0 vp vi vmid hold loopfilter
* stands for the ring's proportional varactors on vp (0.12 pF)
xcvp vp 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
* stands for the ring's integral varactors on vi (0.8 pF)
xcvi vi 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* hold from a register-like inverter pair, asserted at 10 ns and released at 1.5 us
vshold shold 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 1.5u {vdd} 1.5001u 0)
xhda holdm shold 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhdb holdm shold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhdc hold holdm 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhdd hold holdm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* forces vi for the leakage points, opened for the transient
vforce force 0 dc 1.4
rforce vi force 1m
.ic v(vi)=0.4

.control
set num_threads=1

* leakage with hold off, loop filter alone and with the idle pump
* vi is forced through 1 MOhm here, since through 1 mOhm a picoampere is below the
* resolution of the node voltages.
alter rforce = 1meg
alter rpump = 1e15
op
let leak_pa = abs(1e12*i(vforce))
echo "leak_pa = $&leak_pa"
alter vforce dc = 0.35
op
let leak_low_pa = abs(1e12*i(vforce))
echo "leak_low_pa = $&leak_low_pa"
alter rpump = 1m
alter vforce dc = 1.4
op
let leak_total_pa = abs(1e12*i(vforce))
echo "leak_total_pa = $&leak_total_pa"

* preset from 0.4 V, then release
alter rforce = 1e12
tran 1n 1.7u
let verr = abs(v(vi) - v(vmid))
meas tran tpreset when verr=1m cross=last from=10n to=1.5u
let preset_ns = tpreset*1e9 - 10
echo "preset_ns = $&preset_ns"
meas tran vibefore find v(vi) at=1.49u
meas tran vmbefore find v(vmid) at=1.49u
meas tran viafter find v(vi) at=1.6u
meas tran vmafter find v(vmid) at=1.6u
let release_step_mv = 1000*(viafter - vmafter - vibefore + vmbefore)
echo "release_step_mv = $&release_step_mv"
.endc
.end
