* behavioural div2
.subckt div2 vdd vss ck q
aadc [ck] [dck] beh_adc
aff dqb dck NULL NULL dq dqb beh_dff
adac [dq] [q] beh_dac
.ends div2
