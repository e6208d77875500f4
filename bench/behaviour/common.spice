* shared digital models of the behavioural stand-ins
.model beh_adc adc_bridge(in_low=0.8 in_high=1.0)
.model beh_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model beh_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model beh_and d_and(rise_delay=150p fall_delay=20p)
.model beh_or d_or(rise_delay=10p fall_delay=10p)
.model beh_inv d_inverter(rise_delay=10p fall_delay=10p)
.model beh_high d_pullup
