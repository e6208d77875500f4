* an instance of a subcircuit that the file does not define
.subckt top a b vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xm a b vss missing_cell
.ends top
