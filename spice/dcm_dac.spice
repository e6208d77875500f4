* dcm_dac: threshold pair from two 5-bit R-2R ladders, codes k and 31 - k
.subckt dcm_dac vdd vss k0 k1 k2 k3 k4 rp rn

* complement legs, drive the rn ladder
* 2 and 5 um keep the switch under 1% of a 2R leg
xnn0 legn0 k0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn0 legn0 k0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnn1 legn1 k1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn1 legn1 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnn2 legn2 k2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2 legn2 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnn3 legn3 k3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn3 legn3 k3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnn4 legn4 k4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn4 legn4 k4 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* true legs, drive the rp ladder
* Each is driven from its complement leg, so 31 - k needs no inverters of its own.
xnp0 legp0 legn0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp0 legp0 legn0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnp1 legp1 legn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp1 legp1 legn1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnp2 legp2 legn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2 legp2 legn2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnp3 legp3 legn3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp3 legp3 legn3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnp4 legp4 legn4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp4 legp4 legn4 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* rp ladder, unit R = 32 kOhm
* 2R and 4R are unit resistors in series, so the ratios hold at every corner.
* termination, 2R to mid-supply
* Half an LSB up from ground puts codes k and 31 - k symmetric about mid-supply.
xrrpth0 rpnode0 rptermh1 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrpth1 rptermh1 rptermh2 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrpth2 rptermh2 rptermh3 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrpth3 rptermh3 vdd vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrptl0 rpnode0 rpterml1 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrptl1 rpterml1 rpterml2 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrptl2 rpterml2 rpterml3 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrptl3 rpterml3 vss vss sky130_fd_pr__res_high_po w=0.35 l=31.152
* legs, 2R each
xrrpleg0a legp0 rpleg0 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrpleg0b rpleg0 rpnode0 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrpleg1a legp1 rpleg1 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrpleg1b rpleg1 rpnode1 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrpleg2a legp2 rpleg2 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrpleg2b rpleg2 rpnode2 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrpleg3a legp3 rpleg3 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrpleg3b rpleg3 rpnode3 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrpleg4a legp4 rpleg4 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrpleg4b rpleg4 rp vss sky130_fd_pr__res_high_po w=0.35 l=31.152
* series, R each
xrrpser0 rpnode0 rpnode1 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrpser1 rpnode1 rpnode2 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrpser2 rpnode2 rpnode3 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrpser3 rpnode3 rp vss sky130_fd_pr__res_high_po w=0.35 l=31.152
* output shunt to mid-supply
* The legs switch rail to rail, and this shunt scales the ladder to 0.256 of the supply
* about mid-supply, which gives 1.6% of the supply a step in rp - rn. The shunt is sized for
* the load of the comparator's strips and the filter behind them, about 400 kOhm each.
xrrphigh rp vdd vss sky130_fd_pr__res_high_po w=0.35 l=22.09
xrrplow rp vss vss sky130_fd_pr__res_high_po w=0.35 l=22.09
* kickback reservoir, 0.4 pF
xcrp rp vss sky130_fd_pr__cap_mim_m3_1 w=13.992 l=13.992

* rn ladder, unit R = 32 kOhm
* termination, 2R to mid-supply
xrrnth0 rnnode0 rntermh1 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrnth1 rntermh1 rntermh2 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrnth2 rntermh2 rntermh3 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrnth3 rntermh3 vdd vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrntl0 rnnode0 rnterml1 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrntl1 rnterml1 rnterml2 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrntl2 rnterml2 rnterml3 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrntl3 rnterml3 vss vss sky130_fd_pr__res_high_po w=0.35 l=31.152
* legs, 2R each
xrrnleg0a legn0 rnleg0 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrnleg0b rnleg0 rnnode0 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrnleg1a legn1 rnleg1 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrnleg1b rnleg1 rnnode1 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrnleg2a legn2 rnleg2 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrnleg2b rnleg2 rnnode2 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrnleg3a legn3 rnleg3 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrnleg3b rnleg3 rnnode3 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrnleg4a legn4 rnleg4 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrnleg4b rnleg4 rn vss sky130_fd_pr__res_high_po w=0.35 l=31.152
* series, R each
xrrnser0 rnnode0 rnnode1 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrnser1 rnnode1 rnnode2 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrnser2 rnnode2 rnnode3 vss sky130_fd_pr__res_high_po w=0.35 l=31.152
xrrnser3 rnnode3 rn vss sky130_fd_pr__res_high_po w=0.35 l=31.152
* output shunt to mid-supply
xrrnhigh rn vdd vss sky130_fd_pr__res_high_po w=0.35 l=22.09
xrrnlow rn vss vss sky130_fd_pr__res_high_po w=0.35 l=22.09
* kickback reservoir
xcrn rn vss sky130_fd_pr__cap_mim_m3_1 w=13.992 l=13.992

.ends dcm_dac
