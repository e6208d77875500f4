* behavioural cp_bias: ideal vmid and the bias lines at their tt operating point
.subckt cp_bias vdd vss vbn vbp vcn vcp vmid
emid vmid vss vdd vss 0.5
vbn vbn vss 0.6638
vbp vbp vss 0.7159
vcn vcn vss 0.9913
vcp vcp vss 0.4253
.ends cp_bias
