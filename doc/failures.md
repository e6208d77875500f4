# Design failures

Each entry is a failure met while building the blocks and the loop, with its cause and the fix that went in. Figures name the run that showed them.

## Oscillator

**Band 15 fell to 100 MHz.** The first ring used 5 um x 5 um bank units (53 fF) against about 85 fF of transistor load, so C(15)/C(0) was near 10 and the top bands were useless (ring sweep at tt, schematic). The unit went down to 3.9 um x 3.9 um (33 fF) and the drive up, which put C0 near 5.5 units.

**Ring at twice the minimum length was too slow.** With L = 0.3 um the bare ring reached only 1.4 GHz at ss, while band 0 must still give 900 MHz at ss after the varactors and the bank residue are added (intrinsic-speed sweep at ss, schematic). The inverters and latches went to L = 0.15 um. Flicker is left to the loop bandwidth and the later jitter estimate.

**Not enough reach above vmid.** The standard-Vt varactor with its channel on vi only sees the falling edge while vi + Vt < VDD, and the body effect raises Vt as vi rises, so the tuning curve flattened above about 1.1 V. The reach towards the faster neighbour was 0.6 to 0.7 of a step against the 0.75 needed, while the reach downwards was 1.2 to 1.8 steps (full band sweep at tt, ss and ff, schematic). The varactors moved to nfet_01v8_lvt, whose lower threshold keeps the knee higher, and the integral varactor grew from 40 um to 54 um of width, which brought the upward reach to 0.82 to 1.0 steps.

## Loop bring-up

**Behavioural divider never toggled.** The behavioural div2 fed its flip-flop's data from the true output through an inverter of the complement, so D followed Q and the feedback clock stayed low. The behavioural loop drove vp to the rail within 100 ns (all-behavioural loop at tt). The data input now takes the complement directly.

**Transmission-gate DAC made the loop deck six times slower.** A 32-tap string with a transmission-gate tree per output costs about 250 transistors that sit idle but are still evaluated at every step. A ring run grew from 4.6 s to 27.5 s of CPU when that many devices were added (ring deck at tt). The DAC became a pair of R-2R ladders driven by k and its complement, and every block got a transistor budget.

**Operating point lost at ff.** At ff and -40 C the band runs from band 4 up never found a DC operating point: gmin and source stepping failed, and the transient operating point ran for over ten minutes a band (osc bench at ff). The divider's TSPC nodes float at DC. The oscillator and loop decks now add 1 Tohm from every node to ground, which leaks 2 pA and lets the operating point converge.

**PFD outputs too weak for the pumps.** The PFD drove up and dn through pass gates matched to the upb and dnb inverters, which was tuned against 15 fF of stand-in load. The real pumps put about 60 fF on up and 70 fF on dn, so up rose over 300 ps and the cascode gates moved late. A 200 ps lead then delivered 93 fC into vp instead of 25 fC, and the first loop run on transistors at tt overshot to -115 ps after the 200 ps step and crept back over microseconds (PFD and pump charge deck at tt, and the whole deck at tt). up and dn now come from inverters driven by upb and dnb, which gives 26 fC for 200 ps, and the pfd and lockwin decks load the PFD with the real pumps.
