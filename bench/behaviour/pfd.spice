* tri-state PFD with a 150 ps reset delay
.subckt pfd vdd vss ref fb en up upb dn dnb
aadc [ref fb en] [dref dfb den] beh_adc
aone one beh_high
aup one dref NULL rst qup qupb beh_dff
adn one dfb NULL rst qdn qdnb beh_dff
aand [qup qdn] both beh_and
aor [both ~den] rst beh_or
adac [qup qupb qdn qdnb] [up upb dn dnb] beh_dac
.ends pfd
