* rovringclock analog core
.subckt pll_core vdd vss ref refl fb early late
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ slew1 slew2 slew3 slew4 slew5 slew6 slew7 slew8 slew9 slew10 slew11 slew12 slew13 slew14 slew15 dir at_rail
+ pp0 pp1 pp2 pp3 pp4 pi0 pi1 pi2 pi3 pi4
+ s0 s1 en hold cal k0 k1 k2 k3 k4 dclk dout wclk hi lo clk_out

* reference path and phase detection
xrefbuf vdd vss ref refo refl refbuf
xpfd vdd vss refo fb en up upb dn dnb pfd
xlockwin vdd vss refo fb up dn early late lockwin

* pumps and loop filter
xbias vdd vss vbn vbp vcn vcp vmid cp_bias
xcp_prop vdd vss up upb dn dnb pp0 pp1 pp2 pp3 pp4 vbn vbp vcn vcp vp cp_prop
xcp_int vdd vss up upb dn dnb pi0 pi1 pi2 pi3 pi4 vbn vbp vcn vcp vi cp_int
xfilter vdd vss vp vi vmid hold loopfilter
xwindow vdd vss wclk vi vmid hi lo vi_window

* band lines, oscillator and feedback divider
xbank vdd vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ slew1 slew2 slew3 slew4 slew5 slew6 slew7 slew8 slew9 slew10 slew11 slew12 slew13 slew14 slew15 dir vbn
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 at_rail bank_driver
xring vdd vss vp vi g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 ck ckb ringosc
xdiv2 vdd vss ck ck2 div2
xdiv58 vdd vss ck2 s0 s1 fb div58

* output and duty-cycle monitor
xoutbuf vdd vss ckb clk_out mon monb outbuf
xdcm_filter vdd vss mon monb vmid cal fp fn dcm_filter
xdcm_dac vdd vss k0 k1 k2 k3 k4 rp rn dcm_dac
xdcm_comp vdd vss dclk fp fn rp rn dout dcm_comp

xwires vss refo fb up upb dn dnb vbn vbp vcn vcp vmid vp vi ck ckb ck2 mon monb fp fn rp rn
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 pll_wires
.ends pll_core

* estimated routing between the blocks, dropped net by net as blocks are drawn
.subckt pll_wires vss refo fb up upb dn dnb vbn vbp vcn vcp vmid vp vi ck ckb ck2 mon monb fp fn rp rn
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15
cw_refo refo vss 15f $ to pfd and lockwin
cw_fb fb vss 15f $ to pfd, lockwin and the logic
cw_up up vss 10f $ both pumps and lockwin
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
cw_vbn vbn vss 15f $ bias lines to both pumps and the band driver
cw_vbp vbp vss 10f
cw_vcn vcn vss 10f
cw_vcp vcp vss 10f
cw_vmid vmid vss 35f $ filter, hold switch, monitor and vi window
cw_vp vp vss 20f $ six varactor rows
cw_vi vi vss 25f $ and the vi window input
cw_ck ck vss 5f $ tap to div2
cw_ckb ckb vss 5f $ tap to outbuf
cw_ck2 ck2 vss 5f
cw_mon mon vss 5f
cw_monb monb vss 5f
cw_fp fp vss 5f
cw_fn fn vss 5f
cw_rp rp vss 5f
cw_rn rn vss 5f
cw_g1 g1 vss 15f $ band line to six switches across the ring
cw_g2 g2 vss 15f
cw_g3 g3 vss 15f
cw_g4 g4 vss 15f
cw_g5 g5 vss 15f
cw_g6 g6 vss 15f
cw_g7 g7 vss 15f
cw_g8 g8 vss 15f
cw_g9 g9 vss 15f
cw_g10 g10 vss 15f
cw_g11 g11 vss 15f
cw_g12 g12 vss 15f
cw_g13 g13 vss 15f
cw_g14 g14 vss 15f
cw_g15 g15 vss 15f
.ends pll_wires
