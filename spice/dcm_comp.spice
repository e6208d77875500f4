* dcm_comp: StrongARM comparator of fp + rn against fn + rp, summed in resistors, with SR latch
.subckt dcm_comp vdd vss clk fp fn rp rn out

* passive sums, 74 kOhm unit strips
* Seen from the taps, sp = (fp + rn)/2 and sn = (fn + rp)/2, so the single pair always decides
* near zero input, where a gain error of the pair cannot move the flip. The strips load the
* filter, so its path to sp is 3 units against 5 from the DAC. With the filter's own 201 kOhm
* in series, the two weights come out equal (to 0.2% of duty over 40 to 60% in the monitor
* bench at tt). Units of one length keep that ratio at every corner.
xsfp1 fp sfp1 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xsfp2 sfp1 sfp2 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xsfp3 sfp2 sp vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xsrn1 sp srn1 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xsrn2 srn1 srn2 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xsrn3 srn2 srn3 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xsrn4 srn3 srn4 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xsrn5 srn4 rn vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xsfn1 fn sfn1 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xsfn2 sfn1 sfn2 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xsfn3 sfn2 sn vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xsrp1 sn srp1 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xsrp2 srp1 srp2 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xsrp3 srp2 srp3 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xsrp4 srp3 srp4 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xsrp5 srp4 rp vss sky130_fd_pr__res_high_po w=0.35 l=73.5

* cross strips, 8 units from fp to rp and from fn to rn
* Each filter output then draws a current set by rp + rn, which the code does not move.
* Without them every code step pulls fp and fn apart through the sums, and the filter
* gives that charge back over a few hundred nanoseconds, so a decision depends on the sweep.
xxp1 fp xp1 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xxp2 xp1 xp2 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xxp3 xp2 xp3 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xxp4 xp3 xp4 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xxp5 xp4 xp5 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xxp6 xp5 xp6 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xxp7 xp6 xp7 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xxp8 xp7 rp vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xxn1 fn xn1 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xxn2 xn1 xn2 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xxn3 xn2 xn3 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xxn4 xn3 xn4 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xxn5 xn4 xn5 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xxn6 xn5 xn6 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xxn7 xn6 xn7 vss sky130_fd_pr__res_high_po w=0.35 l=73.5
xxn8 xn7 rn vss sky130_fd_pr__res_high_po w=0.35 l=73.5

* tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 4 x 1 um, 1.8 mV of threshold spread per device against 4.3 mV at 2 x 0.5 um. With the smaller
* pair a comparator skewed by 3 sigma moved the calibration code by three, and 40% then flipped at
* code 0, which the controller reports as below range. The larger gate triples the kick on fp and
* fn, but it is common to sp and sn and gone before the next code is decided.
xinp dp sp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dn sn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
