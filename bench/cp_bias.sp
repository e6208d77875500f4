* cp_bias bench: Vmid level and impedance, reference current, power-up settling, power

vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})

* bias with both pumps at code 8 and the loop filter on its lines
xbias vdd 0 vbn vbp vcn vcp vmid cp_bias
xprop vdd 0 0 vdd 0 vdd 0 0 0 vdd 0 vbn vbp vcn vcp vp cp_prop
xint vdd 0 0 vdd 0 vdd 0 0 0 vdd 0 vbn vbp vcn vcp vi cp_int
xlf vdd 0 vp vi vmid hold loopfilter
* hold asserted, as during precharge
vhold hold 0 dc {vdd} pwl(0 0 100n {vdd})
* stands for the ring's proportional varactors on vp (0.12 pF)
xcvp vp 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
* stands for the ring's integral varactors on vi (0.8 pF)
xcvi vi 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* test current into vmid for the impedance
itest 0 vmid dc 0 ac 1

* one strip of the reference resistor, measured at the same corner
vstrip strip 0 dc 1
xstrip strip 0 0 sky130_fd_pr__res_high_po w=1.41 l=124.5

.control
set num_threads=1

* operating point
op
let vmid_v = v(vmid)
let vmid_err_mv = 1000*(v(vmid) - v(vdd)/2)
let rstrip = -1/i(vstrip)
let i_ref_ua = 1e6*(v(vdd) - v(xbias.sense))/(3*rstrip)
let power_mw = -1000*v(vdd)*i(vdd)
let vcp_v = v(vcp)
let vcn_v = v(vcn)
let vbn_v = v(vbn)
set sv_vmid = "$&vmid_v"
echo "vmid_v = $&vmid_v"
echo "vmid_err_mv = $&vmid_err_mv"
echo "i_ref_ua = $&i_ref_ua"
echo "power_mw = $&power_mw"
echo "vcp_v = $&vcp_v"
echo "vcn_v = $&vcn_v"
echo "vbn_v = $&vbn_v"

* output impedance with Rp, Cp and the hold path attached
ac dec 20 1k 100meg
let zmag = abs(v(vmid))
meas ac zout1 find zmag at=1meg
meas ac zout14 find zmag at=14meg
meas ac zpeak max zmag from=1k to=14meg
echo "zout_1mhz_ohm = $&zout1"
echo "zout_14mhz_ohm = $&zout14"
echo "zout_max_ohm = $&zpeak"
meas ac zhf max zmag from=14meg to=100meg
echo "zout_hf_max_ohm = $&zhf"

* power-up with a 100 ns supply ramp from 0 V
alter vdd dc = 0
alter vhold dc = 0
tran 1n 1.5u
let verr = abs(v(vmid) - $sv_vmid)
meas tran tsettle when verr=1m cross=last
let settle_ns = tsettle*1e9
echo "settle_ns = $&settle_ns"
.endc
.end
