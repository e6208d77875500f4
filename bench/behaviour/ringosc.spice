* oscillator, fitted at tt: f = f0*c0/(c0 + band)*(1 + ki*(vi - vm) + kp*(vp - vm))
.subckt ringosc vdd vss vp vi b0 b1 b2 b3 ck ckb
.param f0_ghz=1.02 c0_cu=5.6 ki=0.39 kp=0.046
bghz ghz vss v = max(0.05, {f0_ghz*c0_cu}/({c0_cu} + u(v(b0)-v(vdd)/2) + 2*u(v(b1)-v(vdd)/2) + 4*u(v(b2)-v(vdd)/2) + 8*u(v(b3)-v(vdd)/2)) * (1 + {ki}*(v(vi)-v(vdd)/2) + {kp}*(v(vp)-v(vdd)/2)))
aosc ghz dck beh_osc
.model beh_osc d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
ainv dck dckb beh_inv
adac [dck dckb] [ck ckb] beh_dac
.ends ringosc
