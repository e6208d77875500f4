dcm_comp testbench: trip points on a slow triangle, kickback and decision time

.param code={0.072*vdd} span=20m turn=1u

vdd vdd 0 {vdd}

* 50 MHz clock through two inverters, evaluate while high
vclock clocksrc 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xnc1 clockb clocksrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc1 clockb clocksrc vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnc2 clk clockb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2 clk clockb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* fp and fn from the real filter, its inputs moved in opposite directions
* The taps sweep 20 mV either side of the threshold, up for 1 us, back down and then held,
* which moves the pair's input sp - sn by about 0.3 mV a decision. The control block reads
* that input at each deciding edge.
vmon mon 0 pwl(0 {vdd/2 + (code - span)/2} {turn} {vdd/2 + (code + span)/2} {2*turn} {vdd/2 + (code - span)/2})
vmonb monb 0 pwl(0 {vdd/2 - (code - span)/2} {turn} {vdd/2 - (code + span)/2} {2*turn} {vdd/2 - (code - span)/2})
xfilter vdd 0 mon monb vmid 0 fp fn dcm_filter
xmidhi vdd vmid 0 sky130_fd_pr__res_high_po w=0.35 l=20
xmidlo vmid 0 0 sky130_fd_pr__res_high_po w=0.35 l=20
xmiddec vmid 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* rp and rn from the real DAC at code 20, a 57.2% threshold
xdac vdd 0 0 0 vdd 0 vdd rp rn dcm_dac

* device under test
xdut vdd 0 clk fp fn rp rn out dcm_comp

* flip-flop input of the monitor logic
xnload outload out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpload outload out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ic v(xdut.hold)=0 v(xdut.holdb)={vdd}

.control
set num_threads=1
tran 50p 2.2u
let supply = v(vdd)[0]
let half = supply/2
let input = v(xdut.sp) - v(xdut.sn)

* trip on the way up
* Inputs are read 0.2 ns before each clock edge, ahead of that edge's own kickback.
meas tran uptime when v(out)=$&half rise=1 td=50n
let back = uptime - 15n
meas tran upedge when v(clk)=$&half rise=1 td=$&back
let sample = upedge - 0.2n
let before = sample - 20n
meas tran upabove find input at=$&sample
meas tran upbelow find input at=$&before
let trip_up_mv = 500*(upabove + upbelow)

* trip on the way down
meas tran downtime when v(out)=$&half fall=1 td=1u
let back = downtime - 15n
meas tran downedge when v(clk)=$&half rise=1 td=$&back
let sample = downedge - 0.2n
let before = sample - 20n
meas tran downbelow find input at=$&sample
meas tran downabove find input at=$&before
let trip_down_mv = 500*(downabove + downbelow)

let offset_mv = (trip_up_mv + trip_down_mv)/2
let hysteresis_mv = trip_up_mv - trip_down_mv
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* decision time at the two flipping edges
* Each of these edges sees less than 0.3 mV past the trip point, a harder case than 1 mV.
let decide_rise_ps = 1e12*(uptime - upedge)
let decide_fall_ps = 1e12*(downtime - downedge)
let overdrive_rise_mv = 1000*upabove - trip_up_mv
let overdrive_fall_mv = trip_down_mv - 1000*downbelow
echo "decide_rise_ps = $&decide_rise_ps"
echo "decide_fall_ps = $&decide_fall_ps"
echo "overdrive_rise_mv = $&overdrive_rise_mv"
echo "overdrive_fall_mv = $&overdrive_fall_mv"
let decide_ps = decide_rise_ps
if decide_fall_ps > decide_ps
  let decide_ps = decide_fall_ps
end
echo "decide_ps = $&decide_ps"

* kickback on fp and rp over one cycle
meas tran kickedge when v(clk)=$&half rise=10
let base = kickedge - 0.5n
let end = kickedge + 19n
meas tran fpbase find v(fp) at=$&base
meas tran fpmax max v(fp) from=$&kickedge to=$&end
meas tran fpmin min v(fp) from=$&kickedge to=$&end
meas tran rpbase find v(rp) at=$&base
meas tran rpmax max v(rp) from=$&kickedge to=$&end
meas tran rpmin min v(rp) from=$&kickedge to=$&end
let kick_mv = 1000*(fpmax - fpbase)
if fpbase - fpmin > fpmax - fpbase
  let kick_mv = 1000*(fpbase - fpmin)
end
let kick_rp_mv = 1000*(rpmax - rpbase)
if rpbase - rpmin > rpmax - rpbase
  let kick_rp_mv = 1000*(rpbase - rpmin)
end
echo "kick_mv = $&kick_mv"
echo "kick_rp_mv = $&kick_rp_mv"
.endc
.end
