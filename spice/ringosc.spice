* three-stage pseudo-differential ring with latches, MOS tuning capacitors and a 15-unit thermometer MIM bank
.subckt ringosc vdd vss vp vi g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 ck ckb

* inverters, 2x minimum length would not reach 900 MHz at ss in band 0
* Drawn as 2 fingers of 2.75 um (n) and 3 of 3.665 um (p), junctions as drawn.
xinv_s1p_n s1p s3p vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=0.7975 as=1.595 pd=6.08 ps=12.16 $ ring drive, 1.25x to carry the drawn wiring
xinv_s1p_p s1p s3p vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=2.126 as=2.126 pd=15.82 ps=15.82 $ 2x n for equal edges
xinv_s1n_n s1n s3n vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=0.7975 as=1.595 pd=6.08 ps=12.16 $ ring drive, 1.25x to carry the drawn wiring
xinv_s1n_p s1n s3n vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=2.126 as=2.126 pd=15.82 ps=15.82 $ 2x n for equal edges
xinv_s2p_n s2p s1p vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=0.7975 as=1.595 pd=6.08 ps=12.16 $ ring drive, 1.25x to carry the drawn wiring
xinv_s2p_p s2p s1p vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=2.126 as=2.126 pd=15.82 ps=15.82 $ 2x n for equal edges
xinv_s2n_n s2n s1n vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=0.7975 as=1.595 pd=6.08 ps=12.16 $ ring drive, 1.25x to carry the drawn wiring
xinv_s2n_p s2n s1n vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=2.126 as=2.126 pd=15.82 ps=15.82 $ 2x n for equal edges
xinv_s3p_n s3p s2p vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=0.7975 as=1.595 pd=6.08 ps=12.16 $ ring drive, 1.25x to carry the drawn wiring
xinv_s3p_p s3p s2p vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=2.126 as=2.126 pd=15.82 ps=15.82 $ 2x n for equal edges
xinv_s3n_n s3n s2n vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=0.7975 as=1.595 pd=6.08 ps=12.16 $ ring drive, 1.25x to carry the drawn wiring
xinv_s3n_p s3n s2n vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=2.126 as=2.126 pd=15.82 ps=15.82 $ 2x n for equal edges

* cross-coupled latches, 3/8 of the drive, p as one finger
xlatch_s1p_n s1p s1n vss vss sky130_fd_pr__nfet_01v8 w=2.06 l=0.15 ad=0.5974 as=0.5974 pd=4.7 ps=4.7 $ holds the pair in antiphase
xlatch_s1p_p s1p s1n vdd vdd sky130_fd_pr__pfet_01v8 w=4.12 l=0.15 ad=1.1948 as=1.1948 pd=8.82 ps=8.82 $ 2x n
xlatch_s1n_n s1n s1p vss vss sky130_fd_pr__nfet_01v8 w=2.06 l=0.15 ad=0.5974 as=0.5974 pd=4.7 ps=4.7 $ holds the pair in antiphase
xlatch_s1n_p s1n s1p vdd vdd sky130_fd_pr__pfet_01v8 w=4.12 l=0.15 ad=1.1948 as=1.1948 pd=8.82 ps=8.82 $ 2x n
xlatch_s2p_n s2p s2n vss vss sky130_fd_pr__nfet_01v8 w=2.06 l=0.15 ad=0.5974 as=0.5974 pd=4.7 ps=4.7 $ holds the pair in antiphase
xlatch_s2p_p s2p s2n vdd vdd sky130_fd_pr__pfet_01v8 w=4.12 l=0.15 ad=1.1948 as=1.1948 pd=8.82 ps=8.82 $ 2x n
xlatch_s2n_n s2n s2p vss vss sky130_fd_pr__nfet_01v8 w=2.06 l=0.15 ad=0.5974 as=0.5974 pd=4.7 ps=4.7 $ holds the pair in antiphase
xlatch_s2n_p s2n s2p vdd vdd sky130_fd_pr__pfet_01v8 w=4.12 l=0.15 ad=1.1948 as=1.1948 pd=8.82 ps=8.82 $ 2x n
xlatch_s3p_n s3p s3n vss vss sky130_fd_pr__nfet_01v8 w=2.06 l=0.15 ad=0.5974 as=0.5974 pd=4.7 ps=4.7 $ holds the pair in antiphase
xlatch_s3p_p s3p s3n vdd vdd sky130_fd_pr__pfet_01v8 w=4.12 l=0.15 ad=1.1948 as=1.1948 pd=8.82 ps=8.82 $ 2x n
xlatch_s3n_n s3n s3p vss vss sky130_fd_pr__nfet_01v8 w=2.06 l=0.15 ad=0.5974 as=0.5974 pd=4.7 ps=4.7 $ holds the pair in antiphase
xlatch_s3n_p s3n s3p vdd vdd sky130_fd_pr__pfet_01v8 w=4.12 l=0.15 ad=1.1948 as=1.1948 pd=8.82 ps=8.82 $ 2x n

* tuning capacitors, gate on the node and channel on the control line
* Drawn as one finger of 8 um (vp) and 3 of 18 um (vi), junctions as drawn.
* The lvt device moves the knee of the C-V curve up, so the falling edge keeps
* seeing it towards the top of the vi window.
xcvp_s1p vp s1p vp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ proportional, kp about 0.05/V
xcvi_s1p vi s1p vi vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 ad=10.44 as=10.44 pd=73.16 ps=73.16 $ integral, 0.8 step of reach above vmid
xcvp_s1n vp s1n vp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ proportional, kp about 0.05/V
xcvi_s1n vi s1n vi vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 ad=10.44 as=10.44 pd=73.16 ps=73.16 $ integral, 0.8 step of reach above vmid
xcvp_s2p vp s2p vp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ proportional, kp about 0.05/V
xcvi_s2p vi s2p vi vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 ad=10.44 as=10.44 pd=73.16 ps=73.16 $ integral, 0.8 step of reach above vmid
xcvp_s2n vp s2n vp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ proportional, kp about 0.05/V
xcvi_s2n vi s2n vi vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 ad=10.44 as=10.44 pd=73.16 ps=73.16 $ integral, 0.8 step of reach above vmid
xcvp_s3p vp s3p vp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ proportional, kp about 0.05/V
xcvi_s3p vi s3p vi vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 ad=10.44 as=10.44 pd=73.16 ps=73.16 $ integral, 0.8 step of reach above vmid
xcvp_s3n vp s3n vp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ proportional, kp about 0.05/V
xcvi_s3n vi s3n vi vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 ad=10.44 as=10.44 pd=73.16 ps=73.16 $ integral, 0.8 step of reach above vmid

* band bank, 15 equal units of 3.9 um x 3.9 um (about 33 fF) on every node
* Unit k of all six nodes switches on gate line gk, so band b turns on units 1 to b.
xcu_s1p_1 s1p s1p_b1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xsw_s1p_1 s1p_b1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ Ron x Cu under a tenth of a stage
xcu_s1p_2 s1p s1p_b2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_2 s1p_b2 g2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1p_3 s1p s1p_b3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_3 s1p_b3 g3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1p_4 s1p s1p_b4 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_4 s1p_b4 g4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1p_5 s1p s1p_b5 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_5 s1p_b5 g5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1p_6 s1p s1p_b6 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_6 s1p_b6 g6 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1p_7 s1p s1p_b7 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_7 s1p_b7 g7 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1p_8 s1p s1p_b8 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_8 s1p_b8 g8 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1p_9 s1p s1p_b9 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_9 s1p_b9 g9 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1p_10 s1p s1p_b10 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_10 s1p_b10 g10 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1p_11 s1p s1p_b11 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_11 s1p_b11 g11 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1p_12 s1p s1p_b12 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_12 s1p_b12 g12 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1p_13 s1p s1p_b13 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_13 s1p_b13 g13 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1p_14 s1p s1p_b14 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_14 s1p_b14 g14 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1p_15 s1p s1p_b15 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_15 s1p_b15 g15 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

xcu_s1n_1 s1n s1n_b1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xsw_s1n_1 s1n_b1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ Ron x Cu under a tenth of a stage
xcu_s1n_2 s1n s1n_b2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_2 s1n_b2 g2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1n_3 s1n s1n_b3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_3 s1n_b3 g3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1n_4 s1n s1n_b4 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_4 s1n_b4 g4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1n_5 s1n s1n_b5 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_5 s1n_b5 g5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1n_6 s1n s1n_b6 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_6 s1n_b6 g6 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1n_7 s1n s1n_b7 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_7 s1n_b7 g7 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1n_8 s1n s1n_b8 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_8 s1n_b8 g8 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1n_9 s1n s1n_b9 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_9 s1n_b9 g9 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1n_10 s1n s1n_b10 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_10 s1n_b10 g10 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1n_11 s1n s1n_b11 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_11 s1n_b11 g11 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1n_12 s1n s1n_b12 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_12 s1n_b12 g12 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1n_13 s1n s1n_b13 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_13 s1n_b13 g13 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1n_14 s1n s1n_b14 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_14 s1n_b14 g14 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s1n_15 s1n s1n_b15 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_15 s1n_b15 g15 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

xcu_s2p_1 s2p s2p_b1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xsw_s2p_1 s2p_b1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ Ron x Cu under a tenth of a stage
xcu_s2p_2 s2p s2p_b2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_2 s2p_b2 g2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2p_3 s2p s2p_b3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_3 s2p_b3 g3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2p_4 s2p s2p_b4 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_4 s2p_b4 g4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2p_5 s2p s2p_b5 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_5 s2p_b5 g5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2p_6 s2p s2p_b6 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_6 s2p_b6 g6 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2p_7 s2p s2p_b7 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_7 s2p_b7 g7 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2p_8 s2p s2p_b8 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_8 s2p_b8 g8 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2p_9 s2p s2p_b9 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_9 s2p_b9 g9 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2p_10 s2p s2p_b10 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_10 s2p_b10 g10 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2p_11 s2p s2p_b11 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_11 s2p_b11 g11 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2p_12 s2p s2p_b12 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_12 s2p_b12 g12 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2p_13 s2p s2p_b13 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_13 s2p_b13 g13 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2p_14 s2p s2p_b14 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_14 s2p_b14 g14 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2p_15 s2p s2p_b15 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_15 s2p_b15 g15 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

xcu_s2n_1 s2n s2n_b1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xsw_s2n_1 s2n_b1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ Ron x Cu under a tenth of a stage
xcu_s2n_2 s2n s2n_b2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_2 s2n_b2 g2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2n_3 s2n s2n_b3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_3 s2n_b3 g3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2n_4 s2n s2n_b4 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_4 s2n_b4 g4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2n_5 s2n s2n_b5 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_5 s2n_b5 g5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2n_6 s2n s2n_b6 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_6 s2n_b6 g6 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2n_7 s2n s2n_b7 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_7 s2n_b7 g7 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2n_8 s2n s2n_b8 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_8 s2n_b8 g8 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2n_9 s2n s2n_b9 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_9 s2n_b9 g9 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2n_10 s2n s2n_b10 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_10 s2n_b10 g10 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2n_11 s2n s2n_b11 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_11 s2n_b11 g11 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2n_12 s2n s2n_b12 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_12 s2n_b12 g12 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2n_13 s2n s2n_b13 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_13 s2n_b13 g13 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2n_14 s2n s2n_b14 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_14 s2n_b14 g14 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s2n_15 s2n s2n_b15 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_15 s2n_b15 g15 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

xcu_s3p_1 s3p s3p_b1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xsw_s3p_1 s3p_b1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ Ron x Cu under a tenth of a stage
xcu_s3p_2 s3p s3p_b2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_2 s3p_b2 g2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3p_3 s3p s3p_b3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_3 s3p_b3 g3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3p_4 s3p s3p_b4 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_4 s3p_b4 g4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3p_5 s3p s3p_b5 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_5 s3p_b5 g5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3p_6 s3p s3p_b6 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_6 s3p_b6 g6 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3p_7 s3p s3p_b7 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_7 s3p_b7 g7 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3p_8 s3p s3p_b8 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_8 s3p_b8 g8 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3p_9 s3p s3p_b9 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_9 s3p_b9 g9 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3p_10 s3p s3p_b10 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_10 s3p_b10 g10 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3p_11 s3p s3p_b11 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_11 s3p_b11 g11 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3p_12 s3p s3p_b12 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_12 s3p_b12 g12 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3p_13 s3p s3p_b13 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_13 s3p_b13 g13 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3p_14 s3p s3p_b14 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_14 s3p_b14 g14 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3p_15 s3p s3p_b15 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_15 s3p_b15 g15 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

xcu_s3n_1 s3n s3n_b1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xsw_s3n_1 s3n_b1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ Ron x Cu under a tenth of a stage
xcu_s3n_2 s3n s3n_b2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_2 s3n_b2 g2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3n_3 s3n s3n_b3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_3 s3n_b3 g3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3n_4 s3n s3n_b4 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_4 s3n_b4 g4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3n_5 s3n s3n_b5 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_5 s3n_b5 g5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3n_6 s3n s3n_b6 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_6 s3n_b6 g6 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3n_7 s3n s3n_b7 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_7 s3n_b7 g7 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3n_8 s3n s3n_b8 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_8 s3n_b8 g8 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3n_9 s3n s3n_b9 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_9 s3n_b9 g9 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3n_10 s3n s3n_b10 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_10 s3n_b10 g10 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3n_11 s3n s3n_b11 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_11 s3n_b11 g11 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3n_12 s3n s3n_b12 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_12 s3n_b12 g12 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3n_13 s3n s3n_b13 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_13 s3n_b13 g13 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3n_14 s3n s3n_b14 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_14 s3n_b14 g14 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcu_s3n_15 s3n s3n_b15 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_15 s3n_b15 g15 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* taps on stage 1, matching dummies on stages 2 and 3
xtap_s1p_n ck s1p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap
xtap_s1p_p ck s1p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
xtap_s1n_n ckb s1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap
xtap_s1n_p ckb s1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
xtap_s2p_n dummy2p s2p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy
xtap_s2p_p dummy2p s2p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
xtap_s2n_n dummy2n s2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy
xtap_s2n_p dummy2n s2n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
xtap_s3p_n dummy3p s3p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy
xtap_s3p_p dummy3p s3p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
xtap_s3n_n dummy3n s3n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy
xtap_s3n_p dummy3n s3n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n

.ends ringosc
