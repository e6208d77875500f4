* behavioural cp_int
.subckt cp_int vdd vss up upb dn dnb c0 c1 c2 c3 c4 vbn vbp vcn vcp out
.param unit=0.66u
bpump vss out i = {unit}*(u(v(c0)-v(vdd)/2) + 2*u(v(c1)-v(vdd)/2) + 4*u(v(c2)-v(vdd)/2) + 8*u(v(c3)-v(vdd)/2) + 16*u(v(c4)-v(vdd)/2)) * (u(v(up)-v(vdd)/2) - u(v(dn)-v(vdd)/2))
.ends cp_int
