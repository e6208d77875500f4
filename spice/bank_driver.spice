* bank_driver: band gate lines by name, each following its t, or the shared ramp where its s is set
.subckt bank_driver vdd vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 dir vbn
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 at_rail

* lines
* A line passes its t while s is low and the ramp bus while s is high. Nothing in a line
* remembers a level: the controller moves t to the new level before it clears s.
xl1 vdd vss t1 s1 bus g1 idle bank_line
xl2 vdd vss t2 s2 bus g2 idle bank_line
xl3 vdd vss t3 s3 bus g3 idle bank_line
xl4 vdd vss t4 s4 bus g4 idle bank_line
xl5 vdd vss t5 s5 bus g5 idle bank_line
xl6 vdd vss t6 s6 bus g6 idle bank_line
xl7 vdd vss t7 s7 bus g7 idle bank_line
xl8 vdd vss t8 s8 bus g8 idle bank_line
xl9 vdd vss t9 s9 bus g9 idle bank_line
xl10 vdd vss t10 s10 bus g10 idle bank_line
xl11 vdd vss t11 s11 bus g11 idle bank_line
xl12 vdd vss t12 s12 bus g12 idle bank_line
xl13 vdd vss t13 s13 bus g13 idle bank_line
xl14 vdd vss t14 s14 bus g14 idle bank_line
xl15 vdd vss t15 s15 bus g15 idle bank_line

* idle: high while no s is set, a wired NOR whose pull-downs sit in the lines
xid idle vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA, so fifteen off pull-downs at 125 C cannot pull it low
xidb_n idleb idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidb_p idleb idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdirb_n dirb dir vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdirb_p dirb dir vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias chain from the pump bias
* Ratios come from 7.5 um fingers of one length, which the kit puts in one bin.
* Narrower fingers mirror up to 2x off at the corners.
xb0 pb vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ copy of the pump bias diode, 10 uA
xbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=10 nf=16 ad=17.4 as=19.575 pd=124.64 ps=140.22 $ 16 fingers, 0.6 uA each
xbpn nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ one finger
xbnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=120 l=10 nf=16 ad=17.4 as=19.575 pd=124.64 ps=140.22 $ 16 fingers, 40 nA each
xbnp pr nb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ one finger
xbpr pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=10 nf=16 ad=17.4 as=19.575 pd=124.64 ps=140.22 $ 16 fingers, 2.4 nA each
xbpnr nr pr vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=10 nf=16 ad=17.4 as=19.575 pd=124.64 ps=140.22 $ all 16, 40 nA
xbnr nr nr vss vss sky130_fd_pr__nfet_01v8 w=120 l=10 nf=16 ad=17.4 as=19.575 pd=124.64 ps=140.22 $ 16 fingers, 2.4 nA each

* ramp capacitor, charged up (dir high) or down (dir low) by one 2.4 nA finger
xcr cr vss sky130_fd_pr__cap_mim_m3_1 w=105 l=105 $ about 22 pF, 5.6 to 12.5 ms rail to rail over the corners and temperatures
xsu cr dirb su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsus su pr vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ one finger of xbpr
xsd cr dirb sd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsds sd nr vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ one finger of xbnr

* preset to dir's starting rail while idle
* The presets run at about 160 nA, so a change of dir reaches the other rail in about
* 0.3 ms, and they hold the capacitor within a millivolt of the rail against the ramp finger.
* Each is a stack of three, so that it leaks little into cr at 125 C while a ramp runs.
xpd1 cr idle pd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 pd1 dir pd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd3 pd2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 160 nA from the pump bias
xpu1 cr idleb pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2 pu1 dir pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu3 pu2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 160 nA from the 0.6 uA finger bias

* ramp follower onto the bus
xbu_na bu_pm cr bu_nt vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 32x the output side, so this half aims above the input. Each half then reaches the rail it serves, but in mid-range the bus runs at up to 1.6x the slope of cr
xbu_nb bus bus bu_nt vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, so it feeds little current into the bus at the far rail
xbu_nt bu_nt vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one pump bias finger, 0.67 uA
xbu_pd bu_pm bu_pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, so the pair keeps its headroom at vdd
xbu_pm bus bu_pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16x the diode, so the bus sits within a millivolt of vdd against the idle lines' leakage at 125 C
xbu_pa bu_nm cr bu_pt vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xbu_pb bus bus bu_pt vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbu_pt bu_pt pb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ one finger of xbp, 0.6 uA
xbu_nd bu_nm bu_nm vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbu_nm bus bu_nm vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* bus at a rail
* Three ramp fingers against two: eu rises within about 15 mV of vdd and ed falls within
* about 15 mV of vss. at_rail is high at the rest rail too, so the controller takes it
* only after it has seen it low during the ramp.
xeu_p eu pr bus vdd sky130_fd_pr__pfet_01v8 w=22.5 l=10 nf=3 ad=4.35 as=4.35 pd=31.16 ps=31.16
xeu_n eu nr vss vss sky130_fd_pr__nfet_01v8 w=15 l=10 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xed_n ed nr bus vss sky130_fd_pr__nfet_01v8 w=22.5 l=10 nf=3 ad=4.35 as=4.35 pd=31.16 ps=31.16
xed_p ed pr vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=10 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xeub_n eub eu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so its crowbar current stays small while eu moves slowly
xeub_p eub eu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xar_n1 at_rail eub ar vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xar_n2 ar ed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xar_p1 at_rail eub vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xar_p2 at_rail ed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xwires vss bus idle cr bank_driver_wires
.ends bank_driver

* one gate line
.subckt bank_line vdd vss t s bus g idle
xsb_n sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb_p sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn g sb t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with xtp about 5 kohm, so 60 fF of line in under 2 ns
xtp g s t vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn g s bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, because fourteen idle lines leak onto the bus and pull it off the rail at 125 C
xrp g sb bus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xid idle s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so fifteen of them leak little at 125 C
.ends bank_line

* estimated wiring of the nets that run past all 15 line cells
.subckt bank_driver_wires vss bus idle cr
cw_bus bus vss 20f
cw_idle idle vss 20f
cw_cr cr vss 5f
.ends bank_driver_wires
