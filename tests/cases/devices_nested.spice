* nested subcircuits for the transistor count: 2 + 3 x (2 + 1) = 11
.subckt cell a b vdd vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84
+ l=0.15
xc a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends cell

.subckt pair a b vdd vss
xone a b vdd vss cell
xr a b vss sky130_fd_pr__res_high_po w=0.35 l=20 $ a resistor does not count
xthree a
+ b vdd vss sky130_fd_pr__nfet_01v8_hvt w=1 l=0.5
.ends pair

.subckt top a b vdd vss
xn1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xn2 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xa a b vdd vss pair
xb a b vdd vss pair
xc a
+ b vdd vss
+ pair
.ends top
