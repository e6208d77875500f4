* cp_bias: res_high_po-referenced pump bias, cascode gate lines and buffered Vmid
.subckt cp_bias vdd vss vbn vbp vcn vcp vmid

* VDD/2 divider
xrtop vdd vhalf vss sky130_fd_pr__res_high_po w=0.35 l=200
xrbot vhalf vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xchalf vhalf vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* reference current VDD/(2 Rref)
* Rref is three strips of the Rp width, so Ip x Rp keeps only the length ratio.
xrref1 vdd r1 vss sky130_fd_pr__res_high_po w=1.41 l=124.5
xrref2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=124.5
xrref3 r2 sense vss sky130_fd_pr__res_high_po w=1.41 l=124.5

* amplifier holding sense at vhalf
* The resistor tail keeps the amplifier biased without vbn, so the loop has no
* zero-current state and needs no start-up circuit.
xrefa ra sense rtail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefb gpass vhalf rtail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefc ra ra vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefd gpass ra vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtail rtail vss vss sky130_fd_pr__res_high_po w=0.35 l=30
* Miller capacitor across the pass device
* Rref makes the pass device a gain stage of about 9 with a slow pole at sense, so a
* capacitor from gpass to ground alone left the loop oscillating at the fast corner.
xcpass gpass sense sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* pass device and reference diode
* lvt for headroom, 0.2 V between sense and vbn
xpass sense gpass vbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 15 pump DAC fingers, 0.66 uA each
xndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.32 pd=20.64 ps=20.64

* vcp = vdd - Vsg - 0.45 V
xrcp vdd cph vss sky130_fd_pr__res_high_po w=1.41 l=194
* cascode density at code 8
xcpp cpd cpg cph vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* level shift, replica of xcpf
xcpl cpd cpd cpg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA
xcps cpg vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.32 pd=20.64 ps=20.64

* vcp follower
* Both pumps dump their up cascode gate charge into vcp at every pulse (about 4 uA
* on average at code 8), so vcp is driven by a follower with 20 uA of sink current.
xcpf vdd cpd vcp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 20 uA
xcpfs vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=30 ad=4.35 as=4.64 pd=38.7 ps=41.28
xccp vcp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vcn = Vgs + 0.5 V
* 10 uA from the buffer load bias
xcnp cng vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* level shift, replica of xcnf
xcnl cng cng cnm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcn cnm cnk vss sky130_fd_pr__res_high_po w=1.41 l=210
* cascode density at code 8
xcnd cnk cnk vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98

* vcn follower, sources the gate charge the down cascodes draw
xcnf vdd cng vcn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 20 uA
xcnfs vcn vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=30 ad=4.35 as=4.64 pd=38.7 ps=41.28
xccn vcn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Vmid buffer, first stage
* 20 uA tail
xbuft btail vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=30 ad=4.35 as=4.64 pd=38.7 ps=41.28
xbufa vbp vmid btail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbufb bo vhalf btail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load diode, also the vbp output
xbufc vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbufd bo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Vmid buffer, output stage
* 4x xbufc at 40 uA, no systematic offset, short to keep its gate off the second pole
xbufp vmid bo vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
* 40 uA
xbufn vmid vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=60 ad=8.7 as=8.99 pd=77.4 ps=79.98

* Miller compensation
xrz bo bz vss sky130_fd_pr__res_high_po w=0.35 l=2
xcc bz vmid sky130_fd_pr__cap_mim_m3_1 w=13 l=13
.ends cp_bias
