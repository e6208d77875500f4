* ring: band 0 of the drawn ring over the vi window, with its next stages
.include ../spice/div2.spice
.include ../spice/div58.spice
.include ../spice/outbuf.spice

* control lines through 100 ohm, vi stepped over the window with vp at vmid, as in the osc bench
vdd vdd 0 {vdd}
vvi vis 0 pwl(0 {vdd/2} 10n {vdd/2} 10.5n 0.35 22n 0.35 22.5n {(0.35+vdd/2)/2} 34n {(0.35+vdd/2)/2} 34.5n {vdd/2} 46n {vdd/2} 46.5n {(vdd/2+vdd-0.4)/2} 58n {(vdd/2+vdd-0.4)/2} 58.5n {vdd-0.4} 70n {vdd-0.4} 71n {vdd-0.4})
rvi vis vi 100
vvp vps 0 {vdd/2}
rvp vps vp 100
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 0
vg5 g5 0 0
vg6 g6 0 0
vg7 g7 0 0
vg8 g8 0 0
vg9 g9 0 0
vg10 g10 0 0
vg11 g11 0 0
vg12 g12 0 0
vg13 g13 0 0
vg14 g14 0 0
vg15 g15 0 0
xring vdd 0 vp vi g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 ck ckb ringosc

* next stages and their wiring, as in pll_core
cw_ck ck 0 5f
cw_ckb ckb 0 5f
xdiv2 vdd 0 ck ck2 div2
xdiv58 vdd 0 ck2 vdd vdd fb div58
xoutbuf vdd 0 ckb clk_out mon monb outbuf
xspine_r clk_out spine sky130_fd_pr__res_generic_po w=2 l=4.15
xspine_c spine 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
cmon mon 0 10f
cmonb monb 0 10f
.ic v(xring.s1p)=0 v(xring.s1n)={vdd}

.control
set num_threads=1
* The divider's dynamic nodes float at DC; 1 Tohm to ground lets the
* operating point converge at ff and leaks 2 pA.
option rshunt=1e12
tran 15p 70.5n 0 15p
let half = v(vdd)[0]/2

* each point over its last 10 ns, in whole cycles between the first and last rising edge
meas tran first_bottom when v(ck)=$&half rise=1 from=12n to=22n
meas tran fifth_bottom when v(ck)=$&half rise=5 from=12n to=22n
meas tran last_bottom when v(ck)=$&half rise=last from=12n to=22n
let cycles_bottom = floor((last_bottom - first_bottom) / ((fifth_bottom - first_bottom) / 4) + 0.5)
let f_bottom_mhz = cycles_bottom / (last_bottom - first_bottom) / 1e6
echo "f_vi_bottom_mhz = $&f_bottom_mhz"
meas tran first_lower when v(ck)=$&half rise=1 from=24n to=34n
meas tran fifth_lower when v(ck)=$&half rise=5 from=24n to=34n
meas tran last_lower when v(ck)=$&half rise=last from=24n to=34n
let cycles_lower = floor((last_lower - first_lower) / ((fifth_lower - first_lower) / 4) + 0.5)
let f_lower_mhz = cycles_lower / (last_lower - first_lower) / 1e6
echo "f_vi_lower_mhz = $&f_lower_mhz"
meas tran first_middle when v(ck)=$&half rise=1 from=36n to=46n
meas tran fifth_middle when v(ck)=$&half rise=5 from=36n to=46n
meas tran last_middle when v(ck)=$&half rise=last from=36n to=46n
let cycles_middle = floor((last_middle - first_middle) / ((fifth_middle - first_middle) / 4) + 0.5)
let f_middle_mhz = cycles_middle / (last_middle - first_middle) / 1e6
echo "f_vi_middle_mhz = $&f_middle_mhz"
meas tran first_upper when v(ck)=$&half rise=1 from=48n to=58n
meas tran fifth_upper when v(ck)=$&half rise=5 from=48n to=58n
meas tran last_upper when v(ck)=$&half rise=last from=48n to=58n
let cycles_upper = floor((last_upper - first_upper) / ((fifth_upper - first_upper) / 4) + 0.5)
let f_upper_mhz = cycles_upper / (last_upper - first_upper) / 1e6
echo "f_vi_upper_mhz = $&f_upper_mhz"
meas tran first_top when v(ck)=$&half rise=1 from=60n to=70n
meas tran fifth_top when v(ck)=$&half rise=5 from=60n to=70n
meas tran last_top when v(ck)=$&half rise=last from=60n to=70n
let cycles_top = floor((last_top - first_top) / ((fifth_top - first_top) / 4) + 0.5)
let f_top_mhz = cycles_top / (last_top - first_top) / 1e6
echo "f_vi_top_mhz = $&f_top_mhz"
compose f_all values f_bottom_mhz f_lower_mhz f_middle_mhz f_upper_mhz f_top_mhz
let f_high_mhz = vecmax(f_all)
echo "f_high_mhz = $&f_high_mhz"
.endc
.end
