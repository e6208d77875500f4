* behavioural div58
.subckt div58 vdd vss ck s0 s1 out
aadc [ck s0 s1] [dck ds0 ds1] beh_adc
ad5 dck d5 beh_fdiv5
ad6 dck d6 beh_fdiv6
ad7 dck d7 beh_fdiv7
ad8 dck d8 beh_fdiv8
.model beh_fdiv5 d_fdiv(div_factor=5 high_cycles=2 rise_delay=20p fall_delay=20p)
.model beh_fdiv6 d_fdiv(div_factor=6 high_cycles=3 rise_delay=20p fall_delay=20p)
.model beh_fdiv7 d_fdiv(div_factor=7 high_cycles=3 rise_delay=20p fall_delay=20p)
.model beh_fdiv8 d_fdiv(div_factor=8 high_cycles=4 rise_delay=20p fall_delay=20p)
.model beh_and0 d_and(rise_delay=1p fall_delay=1p)
.model beh_or0 d_or(rise_delay=1p fall_delay=1p)
a5 [d5 ~ds0 ~ds1] e5 beh_and0
a6 [d6 ds0 ~ds1] e6 beh_and0
a7 [d7 ~ds0 ds1] e7 beh_and0
a8 [d8 ds0 ds1] e8 beh_and0
aor [e5 e6 e7 e8] dout beh_or0
adac [dout] [out] beh_dac
.ends div58
