* cp_int: integral charge pump with 5-bit current code and gate-switched cascodes
.subckt cp_int vdd vss up upb dn dnb c0 c1 c2 c3 c4 vbn vbp vcn vcp out
* upb, vbp and vcp belong to the shared pump interface and are left unconnected here.

* current DAC, the down sink itself
* one 1 um by 2 um finger per unit (0.66 uA), the same finger as the cp_bias reference
xdac0 bit0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac1 bit1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xdac2 bit2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xdac3 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xdac4 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22

* code switches
xsel0 yn c0 bit0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel1 yn c1 bit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel2 yn c2 bit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel3 yn c3 bit3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel4 yn c4 bit4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* down output cascode, its gate switched between vcn and ground
* We switch the cascode gate instead of a series switch because a switch below the
* cascode leaves the cascode source floating, and its slow discharge into out
* smeared most of each pulse into a tail lasting nanoseconds.
* At 0.15 um the cascode's source followed out through the drain, so every pulse
* first traded charge with vi. 0.5 um holds yn still over the vi window.
xncas out gcn yn vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
* gate off
xnoff gcn dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate to vcn, lvt to pass 0.9 V quickly
xnon gcn dn vcn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* down dummy path into the up mirror
* While dn is idle the DAC current flows through the dummy cascode into pdiode, which
* sets the up current. pdiode therefore needs no copy branch of its own.
* 0.3 um long, and xpsw 2 um wide, to balance the switching charge within 0.02 fC at
* every corner. dnb leads dn by the PFD's output inverter, and with both switches at
* minimum the pump left +0.2 fC a cycle on out at tt.
xnsw xn dnb yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
* matches xncas
xndum gp vcn xn vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78

* up mirror
* long and wide for matching, weak inversion at code 8
xpdiode gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=29 l=3 ad=8.41 as=8.41 pd=58.58 ps=58.58
* 3.4 % wider than pdiode, offsets its lower drain voltage
xpsrc yp gp vdd vdd sky130_fd_pr__pfet_01v8 w=29.99 l=3 ad=8.697 as=8.697 pd=60.56 ps=60.56
* holds gp while dn is active and pdiode carries no current
xcgp vdd gp sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* up-cascode bias, a copy of the DAC at the pump's code into an hvt diode
* The shared vcp is set for cp_prop's density and left the up cascode's source below
* vi at the top of the window. This diode's extra threshold over the cascode's keeps
* yp 0.17 to 0.31 V under vdd (code 10 at tt to code 24 at ss).
xbdac0 bbit0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdac1 bbit1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xbdac2 bbit2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xbdac3 bbit3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xbdac4 bbit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xbsel0 vcpl c0 bbit0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbsel1 vcpl c1 bbit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbsel2 vcpl c2 bbit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbsel3 vcpl c3 bbit3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbsel4 vcpl c4 bbit4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdiode vcpl vcpl vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.6 l=1.3 ad=0.754 as=0.754 pd=5.78 ps=5.78
* takes the cascode's gate charge at every up pulse
xcbias vdd vcpl sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* up output cascode, its gate switched between vcpl and vdd
* 0.5 um like xncas, so that yp does not follow out
xpcas out gcp yp vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
* gate off
xpoff gcp up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate to vcpl
xpon gcp up vcpl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* up dummy path
xpsw xp up yp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xpcas
xpdum vss vcpl xp vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends cp_int
