* dcm_filter: two-pole RC averages of the monitor taps, with calibration short
.subckt dcm_filter vdd vss mon monb vmid cal fp fn

* cal complement
xncal calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcal calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap switches, open during cal
* p about 2.4x n, so the on-resistance is alike at both rails. They stay at minimum size,
* because their capacitance slows the taps' edges, and the taps' mismatch then moves the
* averages further. 2 and 5 um switches widened the spread of the readings under mismatch
* from about 0.3 to 0.5% of duty (1 sigma, tt).
xnsp mon calb inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsp mon cal inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsn monb calb inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsn monb cal inn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* calibration switches to vmid
xncp vmid cal inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcp vmid calb inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncn vmid cal inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcn vmid calb inn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* filter sections, about 52 ns each
* The sections are slower than 30 ns so that the ripple stays below 0.01% of duty at
* 500 MHz in the ff corner, where R and C are both low.
* first section, 70 kOhm and 0.75 pF
xr1p inp midp vss sky130_fd_pr__res_high_po w=0.35 l=69.29
xc1p midp vss sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215
xr1n inn midn vss sky130_fd_pr__res_high_po w=0.35 l=69.29
xc1n midn vss sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215
* second section, 131 kOhm and 0.4 pF
xr2p midp fp vss sky130_fd_pr__res_high_po w=0.35 l=130.52
xc2p fp vss sky130_fd_pr__cap_mim_m3_1 w=13.992 l=13.992
xr2n midn fn vss sky130_fd_pr__res_high_po w=0.35 l=130.52
xc2n fn vss sky130_fd_pr__cap_mim_m3_1 w=13.992 l=13.992

.ends dcm_filter
