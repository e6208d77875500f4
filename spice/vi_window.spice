* vi_window: vi against two thresholds, sampled on the rising edge of clk and held until the next one
.subckt vi_window vdd vss clk vi vmid hi lo

* level shifters
* Four matched pfet followers, each in its own n-well with the body on its source,
* lift vi and both taps by about 0.2 to 0.5 V, which keeps the nmos pairs well on
* at VT_LO. Every comparator input has its own follower and RC, so the two inputs of
* a comparator match at its switching point and take equal kicks. Only the gates of
* xfvh and xfvl sit on vi.
xfvh vss vi fvh fvh sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a low Vsg: at VT_HI, ss and -40 C, its current source keeps 90 mV
xfvl vss vi fvl fvl sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfth vss vthi fth fth sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xftl vss vtlo ftl ftl sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfvh_s fvh pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfvl_s fvl pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfth_s fth pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xftl_s ftl pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower bias, 0.07 to 0.25 uA a branch
* Four L = 8 devices in series, because the single W = 0.42, L = 20 nfet of the kit
* passes hundreds of uA at ss and 125 C.
xbias_n1 pb1 vmid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_n2 pb2 vmid pb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_n3 pb3 vmid pb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_n4 pb vmid pb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_p pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input filters, 0.9 us at ff
* The filter capacitor takes the comparator's kick (about 3 fC). The small capacitor
* on each follower output keeps the part that passes the resistor during evaluation
* from moving the follower's source, and with it vi through the gate.
xrvh fvh vif vss sky130_fd_pr__res_high_po w=0.35 l=800
xcvh vif vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcfvh fvh vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrvl fvl vifl vss sky130_fd_pr__res_high_po w=0.35 l=800
xcvl vifl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcfvl fvl vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrth fth vthf vss sky130_fd_pr__res_high_po w=0.35 l=800
xcth vthf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcfth fth vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrtl ftl vtlf vss sky130_fd_pr__res_high_po w=0.35 l=800
xctl vtlf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcftl ftl vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* threshold ladder, centred on vmid
* Equal halves carry equal currents, so vmid sees no net load. VT_HI sits 30% of
* the way from vmid to vdd and VT_LO 22% of the way from vmid to vss, where vi has
* used 0.55 to 0.8 of a band step at every corner.
xra vdd vthi vss sky130_fd_pr__res_high_po w=0.35 l=315
xrb vthi vmid vss sky130_fd_pr__res_high_po w=0.35 l=135
xrc vmid vtlo vss sky130_fd_pr__res_high_po w=0.35 l=99
xrd vtlo vss vss sky130_fd_pr__res_high_po w=0.35 l=351

* evaluation pulse, from the rising clk edge until the slow inverter follows
xclkb_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclkb_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclkd_n clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the pulse
xclkd_p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the pulse
xcd clkd vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xeval_na eval clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeval_nb eval clkd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeval_pa evalm clkb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR pull-up, drives both tails
xeval_pb eval clkd evalm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* comparator hi: o1 falls when vif > vthf
xhi_t hi_s eval vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi_1 hi_x1 vif hi_s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, little kick
xhi_2 hi_x2 vthf hi_s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi_3 hi_o1 hi_o2 hi_x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi_4 hi_o2 hi_o1 hi_x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi_5 hi_o1 hi_o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi_6 hi_o2 hi_o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi_7 hi_o1 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset
xhi_8 hi_o2 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset
xhi_9 hi_x1 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xhi_10 hi_x2 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhi_11 hi_s eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the tail node too, or it floats between decisions

* comparator lo: o1 falls when vtlf > vifl
xlo_t lo_s eval vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_1 lo_x1 vtlf lo_s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_2 lo_x2 vifl lo_s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_3 lo_o1 lo_o2 lo_x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo_4 lo_o2 lo_o1 lo_x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo_5 lo_o1 lo_o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo_6 lo_o2 lo_o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo_7 lo_o1 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset
xlo_8 lo_o2 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset
xlo_9 lo_x1 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xlo_10 lo_x2 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlo_11 lo_s eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold latches, NAND pairs that keep the decision while both comparator outputs sit high
xhq_na hi_n1 hi_o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhq_nb hi hib hi_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhq_pa hi hi_o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhq_pb hi hib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb_na hi_n2 hi_o2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhb_nb hib hi hi_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhb_pa hib hi_o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb_pb hib hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlq_na lo_n1 lo_o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlq_nb lo lob lo_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlq_pa lo lo_o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlq_pb lo lob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb_na lo_n2 lo_o2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlb_nb lob lo lo_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlb_pa lob lo_o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb_pb lob lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vi_window
