* behavioural lockwin
.subckt lockwin vdd vss ref fb up dn early late
vearly early vss 0
vlate late vss 0
.ends lockwin
