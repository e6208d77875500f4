* behavioural dcm_dac
.subckt dcm_dac vdd vss k0 k1 k2 k3 k4 rp rn
bcode code vss v = u(v(k0)-v(vdd)/2) + 2*u(v(k1)-v(vdd)/2) + 4*u(v(k2)-v(vdd)/2) + 8*u(v(k3)-v(vdd)/2) + 16*u(v(k4)-v(vdd)/2)
brp rp vss v = v(vdd)/2 + (v(code) - 15.5)*0.008*v(vdd)
brn rn vss v = v(vdd)/2 - (v(code) - 15.5)*0.008*v(vdd)
.ends dcm_dac
