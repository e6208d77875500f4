* behavioural outbuf
.subckt outbuf vdd vss in out mon monb
bdrive drive vss v = v(vdd)*u(v(vdd)/2 - v(in))
rdrive drive out 20
bmon mon vss v = v(out)
bmonb monb vss v = v(vdd) - v(out)
.ends outbuf
