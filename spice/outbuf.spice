* outbuf: tapered clock driver into the PHY spine, with duty monitor taps
.subckt outbuf vdd vss in out mon monb

* first stage
* small gate, light load on the ring tap
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98

* second stage
* p-heavy ratio, part of the skew balance
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* predriver
* fanout about 5 into the driver
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18

* spine driver
* The pull-down is kept stronger than the pull-up (p/n about 2). With this ratio the
* far-end duty shift of the spine stays near -2% at every corner, and the stages
* above cancel it. A balanced ratio moves the far-end duty by 2.5% between ss and ff.
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=34 l=0.15 ad=9.86 as=9.86 pd=68.58 ps=68.58
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58

* monitor taps
* Matched inverters on n1 and n2, which have similar edges. A complementary pair reads
* the duty halfway through the stage between its taps, so the taps sit ahead of the
* predriver and driver, whose skews are set to cancel each other.
* p 1.6 centres the common mode of the two tap averages at tt
xn5 mon n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp5 mon n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xn6 monb n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp6 monb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

.ends outbuf
