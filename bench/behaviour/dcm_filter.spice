* behavioural dcm_filter
.subckt dcm_filter vdd vss mon monb vmid cal fp fn
r1p mon np 60k
c1p np vss 0.5p
r2p np fp 60k
c2p fp vss 0.5p
r1n monb nn 60k
c1n nn vss 0.5p
r2n nn fn 60k
c2n fn vss 0.5p
.ends dcm_filter
