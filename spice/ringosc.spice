* three-stage pseudo-differential ring with latches, MOS tuning capacitors and a 4-bit MIM bank
.subckt ringosc vdd vss vp vi b0 b1 b2 b3 ck ckb

* inverters, 2x minimum length would not reach 900 MHz at ss in band 0
xinv_s1p_n s1p s3p vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ ring drive
xinv_s1p_p s1p s3p vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 2x n for equal edges
xinv_s1n_n s1n s3n vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ ring drive
xinv_s1n_p s1n s3n vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 2x n for equal edges
xinv_s2p_n s2p s1p vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ ring drive
xinv_s2p_p s2p s1p vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 2x n for equal edges
xinv_s2n_n s2n s1n vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ ring drive
xinv_s2n_p s2n s1n vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 2x n for equal edges
xinv_s3p_n s3p s2p vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ ring drive
xinv_s3p_p s3p s2p vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 2x n for equal edges
xinv_s3n_n s3n s2n vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ ring drive
xinv_s3n_p s3n s2n vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 2x n for equal edges

* cross-coupled latches, 3/8 of the drive
xlatch_s1p_n s1p s1n vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ holds the pair in antiphase
xlatch_s1p_p s1p s1n vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ 2x n
xlatch_s1n_n s1n s1p vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ holds the pair in antiphase
xlatch_s1n_p s1n s1p vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ 2x n
xlatch_s2p_n s2p s2n vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ holds the pair in antiphase
xlatch_s2p_p s2p s2n vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ 2x n
xlatch_s2n_n s2n s2p vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ holds the pair in antiphase
xlatch_s2n_p s2n s2p vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ 2x n
xlatch_s3p_n s3p s3n vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ holds the pair in antiphase
xlatch_s3p_p s3p s3n vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ 2x n
xlatch_s3n_n s3n s3p vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ holds the pair in antiphase
xlatch_s3n_p s3n s3p vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ 2x n

* tuning capacitors, gate on the node and channel on the control line
* The lvt device moves the knee of the C-V curve up, so the falling edge keeps
* seeing it towards the top of the vi window.
xcvp_s1p vp s1p vp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ proportional, kp about 0.05/V
xcvi_s1p vi s1p vi vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ integral, 0.8 step of reach above vmid
xcvp_s1n vp s1n vp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ proportional, kp about 0.05/V
xcvi_s1n vi s1n vi vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ integral, 0.8 step of reach above vmid
xcvp_s2p vp s2p vp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ proportional, kp about 0.05/V
xcvi_s2p vi s2p vi vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ integral, 0.8 step of reach above vmid
xcvp_s2n vp s2n vp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ proportional, kp about 0.05/V
xcvi_s2n vi s2n vi vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ integral, 0.8 step of reach above vmid
xcvp_s3p vp s3p vp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ proportional, kp about 0.05/V
xcvi_s3p vi s3p vi vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ integral, 0.8 step of reach above vmid
xcvp_s3n vp s3n vp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ proportional, kp about 0.05/V
xcvi_s3n vi s3n vi vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.5 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ integral, 0.8 step of reach above vmid

* band bank, units of 3.9 um x 3.9 um (about 33 fF), switch 2.5 um per unit
xcu_s1p_0_0 s1p s1p_k0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xsw_s1p_0 s1p_k0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1x unit, Ron x Cu under a tenth of a stage
xcu_s1p_1_0 s1p s1p_k1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s1p_1_1 s1p s1p_k1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_1 s1p_k1 b1 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2x unit, Ron x Cu under a tenth of a stage
xcu_s1p_2_0 s1p s1p_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s1p_2_1 s1p s1p_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1p_2_2 s1p s1p_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1p_2_3 s1p s1p_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_2 s1p_k2 b2 vss vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4x unit, Ron x Cu under a tenth of a stage
xcu_s1p_3_0 s1p s1p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s1p_3_1 s1p s1p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1p_3_2 s1p s1p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1p_3_3 s1p s1p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1p_3_4 s1p s1p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1p_3_5 s1p s1p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1p_3_6 s1p s1p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1p_3_7 s1p s1p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1p_3 s1p_k3 b3 vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8x unit, Ron x Cu under a tenth of a stage

xcu_s1n_0_0 s1n s1n_k0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xsw_s1n_0 s1n_k0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1x unit, Ron x Cu under a tenth of a stage
xcu_s1n_1_0 s1n s1n_k1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s1n_1_1 s1n s1n_k1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_1 s1n_k1 b1 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2x unit, Ron x Cu under a tenth of a stage
xcu_s1n_2_0 s1n s1n_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s1n_2_1 s1n s1n_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1n_2_2 s1n s1n_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1n_2_3 s1n s1n_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_2 s1n_k2 b2 vss vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4x unit, Ron x Cu under a tenth of a stage
xcu_s1n_3_0 s1n s1n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s1n_3_1 s1n s1n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1n_3_2 s1n s1n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1n_3_3 s1n s1n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1n_3_4 s1n s1n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1n_3_5 s1n s1n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1n_3_6 s1n s1n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s1n_3_7 s1n s1n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s1n_3 s1n_k3 b3 vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8x unit, Ron x Cu under a tenth of a stage

xcu_s2p_0_0 s2p s2p_k0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xsw_s2p_0 s2p_k0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1x unit, Ron x Cu under a tenth of a stage
xcu_s2p_1_0 s2p s2p_k1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s2p_1_1 s2p s2p_k1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_1 s2p_k1 b1 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2x unit, Ron x Cu under a tenth of a stage
xcu_s2p_2_0 s2p s2p_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s2p_2_1 s2p s2p_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2p_2_2 s2p s2p_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2p_2_3 s2p s2p_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_2 s2p_k2 b2 vss vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4x unit, Ron x Cu under a tenth of a stage
xcu_s2p_3_0 s2p s2p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s2p_3_1 s2p s2p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2p_3_2 s2p s2p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2p_3_3 s2p s2p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2p_3_4 s2p s2p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2p_3_5 s2p s2p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2p_3_6 s2p s2p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2p_3_7 s2p s2p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2p_3 s2p_k3 b3 vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8x unit, Ron x Cu under a tenth of a stage

xcu_s2n_0_0 s2n s2n_k0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xsw_s2n_0 s2n_k0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1x unit, Ron x Cu under a tenth of a stage
xcu_s2n_1_0 s2n s2n_k1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s2n_1_1 s2n s2n_k1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_1 s2n_k1 b1 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2x unit, Ron x Cu under a tenth of a stage
xcu_s2n_2_0 s2n s2n_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s2n_2_1 s2n s2n_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2n_2_2 s2n s2n_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2n_2_3 s2n s2n_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_2 s2n_k2 b2 vss vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4x unit, Ron x Cu under a tenth of a stage
xcu_s2n_3_0 s2n s2n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s2n_3_1 s2n s2n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2n_3_2 s2n s2n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2n_3_3 s2n s2n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2n_3_4 s2n s2n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2n_3_5 s2n s2n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2n_3_6 s2n s2n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s2n_3_7 s2n s2n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s2n_3 s2n_k3 b3 vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8x unit, Ron x Cu under a tenth of a stage

xcu_s3p_0_0 s3p s3p_k0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xsw_s3p_0 s3p_k0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1x unit, Ron x Cu under a tenth of a stage
xcu_s3p_1_0 s3p s3p_k1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s3p_1_1 s3p s3p_k1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_1 s3p_k1 b1 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2x unit, Ron x Cu under a tenth of a stage
xcu_s3p_2_0 s3p s3p_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s3p_2_1 s3p s3p_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3p_2_2 s3p s3p_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3p_2_3 s3p s3p_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_2 s3p_k2 b2 vss vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4x unit, Ron x Cu under a tenth of a stage
xcu_s3p_3_0 s3p s3p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s3p_3_1 s3p s3p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3p_3_2 s3p s3p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3p_3_3 s3p s3p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3p_3_4 s3p s3p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3p_3_5 s3p s3p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3p_3_6 s3p s3p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3p_3_7 s3p s3p_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3p_3 s3p_k3 b3 vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8x unit, Ron x Cu under a tenth of a stage

xcu_s3n_0_0 s3n s3n_k0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xsw_s3n_0 s3n_k0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1x unit, Ron x Cu under a tenth of a stage
xcu_s3n_1_0 s3n s3n_k1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s3n_1_1 s3n s3n_k1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_1 s3n_k1 b1 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2x unit, Ron x Cu under a tenth of a stage
xcu_s3n_2_0 s3n s3n_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s3n_2_1 s3n s3n_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3n_2_2 s3n s3n_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3n_2_3 s3n s3n_k2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_2 s3n_k2 b2 vss vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4x unit, Ron x Cu under a tenth of a stage
xcu_s3n_3_0 s3n s3n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ unit
xcu_s3n_3_1 s3n s3n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3n_3_2 s3n s3n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3n_3_3 s3n s3n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3n_3_4 s3n s3n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3n_3_5 s3n s3n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3n_3_6 s3n s3n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcu_s3n_3_7 s3n s3n_k3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xsw_s3n_3 s3n_k3 b3 vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8x unit, Ron x Cu under a tenth of a stage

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

* wiring estimate until the core is drawn
xwires vss s1p s1n s2p s2n s3p s3n s1p_k0 s1p_k1 s1p_k2 s1p_k3 s1n_k0 s1n_k1 s1n_k2 s1n_k3 s2p_k0 s2p_k1 s2p_k2 s2p_k3 s2n_k0 s2n_k1 s2n_k2 s2n_k3 s3p_k0 s3p_k1 s3p_k2 s3p_k3 s3n_k0 s3n_k1 s3n_k2 s3n_k3 ringosc_wires
.ends ringosc

* estimated wiring of the ring, dropped with the drawn core
.subckt ringosc_wires vss s1p s1n s2p s2n s3p s3n s1p_k0 s1p_k1 s1p_k2 s1p_k3 s1n_k0 s1n_k1 s1n_k2 s1n_k3 s2p_k0 s2p_k1 s2p_k2 s2p_k3 s2n_k0 s2n_k1 s2n_k2 s2n_k3 s3p_k0 s3p_k1 s3p_k2 s3p_k3 s3n_k0 s3n_k1 s3n_k2 s3n_k3
cw_s1p s1p vss 10f $ stage, latch, varactor and bank runs
cw_s1n s1n vss 10f $ stage, latch, varactor and bank runs
cw_s2p s2p vss 10f $ stage, latch, varactor and bank runs
cw_s2n s2n vss 10f $ stage, latch, varactor and bank runs
cw_s3p s3p vss 10f $ stage, latch, varactor and bank runs
cw_s3n s3n vss 10f $ stage, latch, varactor and bank runs
* bottom plates of the bank units to substrate, 0.3 fF a unit
cb_s1p_k0 s1p_k0 vss 0.3f
cb_s1p_k1 s1p_k1 vss 0.6f
cb_s1p_k2 s1p_k2 vss 1.2f
cb_s1p_k3 s1p_k3 vss 2.4f
cb_s1n_k0 s1n_k0 vss 0.3f
cb_s1n_k1 s1n_k1 vss 0.6f
cb_s1n_k2 s1n_k2 vss 1.2f
cb_s1n_k3 s1n_k3 vss 2.4f
cb_s2p_k0 s2p_k0 vss 0.3f
cb_s2p_k1 s2p_k1 vss 0.6f
cb_s2p_k2 s2p_k2 vss 1.2f
cb_s2p_k3 s2p_k3 vss 2.4f
cb_s2n_k0 s2n_k0 vss 0.3f
cb_s2n_k1 s2n_k1 vss 0.6f
cb_s2n_k2 s2n_k2 vss 1.2f
cb_s2n_k3 s2n_k3 vss 2.4f
cb_s3p_k0 s3p_k0 vss 0.3f
cb_s3p_k1 s3p_k1 vss 0.6f
cb_s3p_k2 s3p_k2 vss 1.2f
cb_s3p_k3 s3p_k3 vss 2.4f
cb_s3n_k0 s3n_k0 vss 0.3f
cb_s3n_k1 s3n_k1 vss 0.6f
cb_s3n_k2 s3n_k2 vss 1.2f
cb_s3n_k3 s3n_k3 vss 2.4f
.ends ringosc_wires
