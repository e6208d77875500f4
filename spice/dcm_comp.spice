* dcm_comp: StrongARM comparator of (fp - fn) against (rp - rn), with SR latch
.subckt dcm_comp vdd vss clk fp fn rp rn out

* tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pairs
* 3 x 0.6 um, 2.5 mV of threshold spread per device and 5 mV for all four
* Node dp collects fp and rn, node dn collects fn and rp, so the pairs compare the differences.
* The gate area also sets the kickback, which is why the devices are no larger.
xinfp dp fp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinrn dp rn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinfn dn fn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinrp dn rp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* kickback neutralization, 3.6 fF from clk to each input
* The falling tail pulls every input gate down as the clock rises. The filter holds fp
* and fn longer than the DAC holds rp and rn, so the kick opens a common-mode gap
* between the pairs and that gap reads as an offset growing with the code distance from
* mid-scale. These capacitors put back about the same charge from the clock edge.
xnfp clk fp sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xnrn clk rn sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xnfn clk fn sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xnrp clk rp sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* regenerative latch
xlnp outn outp dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn outp outn dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset, all four nodes to vdd while clk is low
* Resetting dp and dn too removes the memory of the last decision.
xrop outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xron outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch
* Minimum pfets set and clear a weak latch. Their load on outp and outn hardly depends
* on the stored state, while NAND gates there gave 8 mV of hysteresis.
xset hold outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclr holdb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhnh hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhph hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhnb holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhpb holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
xnout out holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpout out holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends dcm_comp
