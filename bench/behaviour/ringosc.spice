* oscillator, fitted at tt: f = f0*c0/(c0 + units)*(1 + ki*(vi - vm) + kp*(vp - vm))
* A unit counts in proportion to its gate voltage between 0.4 V and 1.0 V, so a slewed line moves f smoothly.
.subckt ringosc vdd vss vp vi g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 ck ckb
.param f0_ghz=1.02 c0_cu=5.6 ki=0.39 kp=0.046
.func unit(g) {min(1, max(0, (g - 0.4)/0.6))}
bunits units vss v = unit(v(g1)) + unit(v(g2)) + unit(v(g3)) + unit(v(g4)) + unit(v(g5))
+ + unit(v(g6)) + unit(v(g7)) + unit(v(g8)) + unit(v(g9)) + unit(v(g10))
+ + unit(v(g11)) + unit(v(g12)) + unit(v(g13)) + unit(v(g14)) + unit(v(g15))
bghz ghz vss v = max(0.05, {f0_ghz*c0_cu}/({c0_cu} + v(units)) * (1 + {ki}*(v(vi)-v(vdd)/2) + {kp}*(v(vp)-v(vdd)/2)))
aosc ghz dck beh_osc
.model beh_osc d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
ainv dck dckb beh_inv
adac [dck dckb] [ck ckb] beh_dac
.ends ringosc
