* loopfilter: Rp and Cp from vp to vmid, Ci on vi, hold switch from vi to vmid
.subckt loopfilter vdd vss vp vi vmid hold

* Rp 30 kOhm, same strip as the Rref units in cp_bias
xrp vp vmid vss sky130_fd_pr__res_high_po w=1.41 l=129
* Cp 0.27 pF, bottom plate on vmid
xcp vp vmid sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

* Ci 7.2 pF in four tiles
xci0 vi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xci1 vi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xci2 vi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xci3 vi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* hold transmission gate
* l = 0.5 to keep the off leakage at 125 C in the picoampere range
xholdn vi hold vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdp vi holdb vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold complement
xinvn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends loopfilter
