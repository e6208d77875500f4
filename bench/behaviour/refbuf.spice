* behavioural refbuf
.subckt refbuf vdd vss in out outl
aadc [in] [din] beh_adc
adac [din din] [out outl] beh_dac
.ends refbuf
