* cp_prop: proportional charge pump with 5-bit current code and gate-switched cascodes
.subckt cp_prop vdd vss up upb dn dnb c0 c1 c2 c3 c4 vbn vbp vcn vcp out
* upb and vbp belong to the shared pump interface and are left unconnected here.

* current DAC, the down sink itself
* 24 reference fingers per unit (15.6 uA), 1 um by 2 um like the cp_bias reference
xdac0 bit0 vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=24 ad=3.48 as=3.77 pd=30.96 ps=33.54
xdac1 bit1 vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=48 ad=6.96 as=7.25 pd=61.92 ps=64.5
xdac2 bit2 vbn vss vss sky130_fd_pr__nfet_01v8 w=96 l=2 nf=96 ad=13.92 as=14.21 pd=123.84 ps=126.42
xdac3 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w=192 l=2 nf=192 ad=27.84 as=28.13 pd=247.68 ps=250.26
xdac4 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=384 l=2 nf=384 ad=55.68 as=55.97 pd=495.36 ps=497.94

* code switches, widths scaled with their bit current
xsel0 yn c0 bit0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel1 yn c1 bit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel2 yn c2 bit2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel3 yn c3 bit3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel4 yn c4 bit4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* down output cascode, its gate switched between vcn and ground
xncas out gcn yn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* gate off
xnoff gcn dnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate to vcn, lvt to pass 0.9 V quickly
xnon gcn dn vcn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* down dummy path into the up mirror
xnsw xn dnb yn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* matches xncas
xndum gp vcn xn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* up mirror
* wide for 0.15 V saturation at code 24 on the slow corner
xpdiode gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=336 l=1 nf=16 ad=48.72 as=54.81 pd=340.64 ps=383.22
* 3 % wider than pdiode, offsets its lower drain voltage
xpsrc yp gp vdd vdd sky130_fd_pr__pfet_01v8 w=346 l=1 nf=16 ad=50.17 as=56.44 pd=350.64 ps=394.47

* up output cascode, its gate switched between vcp and vdd
xpcas out gcp yp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* gate off
xpoff gcp up vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate to vcp
xpon gcp up vcp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* up dummy path
xpsw xp up yp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* matches xpcas
xpdum vss vcp xp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
.ends cp_prop
