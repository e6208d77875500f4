* a subcircuit that never ends
.subckt top a b vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
