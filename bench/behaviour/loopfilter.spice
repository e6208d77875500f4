* behavioural loopfilter
.subckt loopfilter vdd vss vp vi vmid hold
rp vp vmid 30k
cp vp vmid 0.27p
ci vi vss 7.2p
shold vi vmid hold vss beh_switch
.model beh_switch sw(vt=0.9 vh=0.05 ron=1k roff=1e12)
.ends loopfilter
