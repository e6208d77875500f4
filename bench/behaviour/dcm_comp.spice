* behavioural dcm_comp
.subckt dcm_comp vdd vss clk fp fn rp rn out
bdiff diff vss v = v(vdd)*u((v(fp) - v(fn)) - (v(rp) - v(rn)))
aadc [clk diff] [dclk ddiff] beh_adc
aff ddiff dclk NULL NULL dout NULL beh_dff
adac [dout] [out] beh_dac
.ends dcm_comp
