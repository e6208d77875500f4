Reference receiver delay and edges
vdd vdd 0 {vdd}

* reference pin, 50 ohm source with 100 ps edges, pad and wire
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rref ref_src pin 50
cpad pin 0 0.5p

xdut vdd 0 pin ref refl refbuf

* PFD and lock window on out, fb held low
xpfd vdd 0 ref 0 vdd up upb dn dnb pfd
xwin vdd 0 ref 0 up dn early late lockwin

* logic clock tree on outl, about 100 fF
xlrn 0 refl 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
xlrp vdd refl vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58

.control
set num_threads=1
tran 10p 62n
let half = v(vdd)[0]/2
let lo = v(vdd)[0]*0.1
let hi = v(vdd)[0]*0.9

* delays from the pin in the second cycle
meas tran out_dr trig v(pin) val=$&half rise=2 targ v(ref) val=$&half rise=2
meas tran out_df trig v(pin) val=$&half fall=2 targ v(ref) val=$&half fall=2
meas tran outl_dr trig v(pin) val=$&half rise=2 targ v(refl) val=$&half rise=2
meas tran outl_df trig v(pin) val=$&half fall=2 targ v(refl) val=$&half fall=2
let delay_ps = max(out_dr, out_df)*1e12
let delay_outl_ps = max(outl_dr, outl_df)*1e12

* 10 to 90 percent edges
meas tran out_tr trig v(ref) val=$&lo rise=2 targ v(ref) val=$&hi rise=2
meas tran out_tf trig v(ref) val=$&hi fall=2 targ v(ref) val=$&lo fall=2
meas tran outl_tr trig v(refl) val=$&lo rise=2 targ v(refl) val=$&hi rise=2
meas tran outl_tf trig v(refl) val=$&hi fall=2 targ v(refl) val=$&lo fall=2
let rise_ps = out_tr*1e12
let fall_ps = out_tf*1e12
let rise_outl_ps = outl_tr*1e12
let fall_outl_ps = outl_tf*1e12

* edge count against the pin, a double edge shows as an extra crossing
let pin_up = v(pin) gt half
let out_up = v(ref) gt half
let outl_up = v(refl) gt half
let n = length(pin_up)
let pin_moves = pin_up[1,n-1] ne pin_up[0,n-2]
let out_moves = out_up[1,n-1] ne out_up[0,n-2]
let outl_moves = outl_up[1,n-1] ne outl_up[0,n-2]
let pin_edges = mean(pin_moves)*length(pin_moves)
let extra_edges = mean(out_moves)*length(out_moves) + mean(outl_moves)*length(outl_moves) - 2*pin_edges

echo "delay_ps = $&delay_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_outl_ps = $&delay_outl_ps"
echo "rise_outl_ps = $&rise_outl_ps"
echo "fall_outl_ps = $&fall_outl_ps"
echo "pin_edges = $&pin_edges"
echo "extra_edges = $&extra_edges"
.endc
.end
