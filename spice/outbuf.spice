* outbuf: tapered clock driver into the PHY spine, with duty monitor taps on spine replicas
.subckt outbuf vdd vss in out mon monb

* first stage
* small gate, light load on the ring tap
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98

* second stage
* p 5 keeps the far end within about 1% of a 50% ring tap
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* predriver
* The replica pair reads half of this stage's skew, so p 13.4 is set to bring the reading onto
* the far end at every corner.
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=13.4 l=0.15 ad=3.886 as=3.886 pd=27.38 ps=27.38

* spine driver, ten fingers
* Each finger has exactly the replica's width. The kit bins its models by finger width, and a
* replica in another bin tracked the far end 0.4% of duty worse at ss and ff.
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=10 ad=4.93 as=5.916 pd=36.9 ps=44.28
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.5

* spine replicas
* One driver finger into ten times the spine's resistance and a tenth of its capacitance, so the
* replica ends stretch the duty as the far end does (a gain of about 1.16 at ss). Replica a is
* driven from n3 like the spine, replica b from n2 for the complement. The MIM is only 5.6 um on
* a side because the tap gates take the rest of the tenth.
xnra ra_d n3 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xpra ra_d n3 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xrra ra_d ra sky130_fd_pr__res_generic_po w=2 l=40.33
xcra ra vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xnrb rb_d n2 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xprb rb_d n2 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xrrb rb_d rb sky130_fd_pr__res_generic_po w=2 l=40.33
xcrb rb vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6

* replica taps
* The replica ends are slow (about 3 mV/ps at ss), so any threshold offset moves the duty that a
* tap reads. A shift common to both taps cancels in the pair, and l 0.3 keeps the mismatch
* between them small. p 12 centres the two tap averages on vdd/2 at tt.
xn5 sa ra vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5 sa ra vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn6 sb rb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6 sb rb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tap drivers into the filter
* A second, sharp stage drives mon and monb. Straight from the slow taps, the filter's load
* current moved their edges with the duty and read about 5% of gain too much at ss.
xn7 mon sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7 mon sa vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xn8 monb sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp8 monb sb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

.ends outbuf
