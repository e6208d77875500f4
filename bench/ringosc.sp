* ringosc: band 2 at vmid with its next stages
vdd vdd 0 {vdd}
vring vddr 0 {vdd}
vvi vis 0 {vdd/2}
rvi vis vi 100
vvp vps 0 {vdd/2}
rvp vps vp 100
vg1 g1 0 {vdd*1}
vg2 g2 0 {vdd*1}
vg3 g3 0 {vdd*0}
vg4 g4 0 {vdd*0}
vg5 g5 0 {vdd*0}
vg6 g6 0 {vdd*0}
vg7 g7 0 {vdd*0}
vg8 g8 0 {vdd*0}
vg9 g9 0 {vdd*0}
vg10 g10 0 {vdd*0}
vg11 g11 0 {vdd*0}
vg12 g12 0 {vdd*0}
vg13 g13 0 {vdd*0}
vg14 g14 0 {vdd*0}
vg15 g15 0 {vdd*0}
xring vddr 0 vp vi g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 ck ckb ringosc
cw_ck ck 0 5f
cw_ckb ckb 0 5f
xdiv2 vdd 0 ck ck2 div2
xdiv58 vdd 0 ck2 vdd vdd fb div58
xoutbuf vdd 0 ckb clk_out mon monb outbuf
xspine_r clk_out spine sky130_fd_pr__res_generic_po w=2 l=4.15
xspine_c spine 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
.ic v(xring.s1p)=0 v(xring.s1n)={vdd}
.control
set num_threads=1
* 30 periods after 10, long enough for band 2 down to 500 MHz
tran 15p 82n 0 15p
let half = v(vddr)[0]/2
meas tran t1 when v(ck)=$&half rise=10
meas tran t2 when v(ck)=$&half rise=40
let f_mhz = 30/(t2 - t1)/1e6
meas tran high trig v(ck) val=$&half rise=20 targ v(ck) val=$&half fall=21
let duty_pct = 100*high*f_mhz*1e6
meas tran iring avg i(vring) from=t1 to=t2
let ring_mw = -iring*v(vddr)[0]*1e3
meas tran skew trig v(xring.s1p) val=$&half rise=20 targ v(xring.s1n) val=$&half fall=20
let skew_ps = skew*1e12
echo "f_mhz = $&f_mhz"
echo "ring_mw = $&ring_mw"
echo "tap_duty_pct = $&duty_pct"
echo "pair_skew_ps = $&skew_ps"
.endc
.end
