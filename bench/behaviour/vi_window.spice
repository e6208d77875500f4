* behavioural vi_window: thresholds on the ladder fractions, both flags taken on the rising clk edge
.subckt vi_window vdd vss clk vi vmid hi lo
.param above=0.30 below=0.22
bhi hin vss v = v(vi) > v(vmid) + {above}*(v(vdd) - v(vmid)) ? v(vdd) : 0
blo lon vss v = v(vi) < v(vmid) - {below}*v(vmid) ? v(vdd) : 0
aadc [clk hin lon] [dclk dhin dlon] beh_adc
ahi dhin dclk NULL NULL dhi NULL beh_dff
alo dlon dclk NULL NULL dlo NULL beh_dff
adac [dhi dlo] [hi lo] beh_dac
.ends vi_window
