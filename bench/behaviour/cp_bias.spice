* behavioural cp_bias
.subckt cp_bias vdd vss vbn vbp vcn vcp vmid
emid vmid vss vdd vss 0.5
rbn vbn vss 1meg
rbp vbp vss 1meg
rcn vcn vss 1meg
rcp vcp vss 1meg
.ends cp_bias
