# Design failures

Each entry is a failure met while building the blocks and the loop, with its cause and the fix that went in. Figures name the run that showed them.

## Oscillator

**Band 15 fell to 100 MHz.** The first ring used 5 um x 5 um bank units (53 fF) against about 85 fF of transistor load, so C(15)/C(0) was near 10 and the top bands were useless (ring sweep at tt, schematic). The unit went down to 3.9 um x 3.9 um (33 fF) and the drive up, which put C0 near 5.5 units.

**Ring at twice the minimum length was too slow.** With L = 0.3 um the bare ring reached only 1.4 GHz at ss, while band 0 must still give 900 MHz at ss after the varactors and the bank residue are added (intrinsic-speed sweep at ss, schematic). The inverters and latches went to L = 0.15 um. Flicker is left to the loop bandwidth and the later jitter estimate.

**Not enough reach above vmid.** The standard-Vt varactor with its channel on vi only sees the falling edge while vi + Vt < VDD, and the body effect raises Vt as vi rises, so the tuning curve flattened above about 1.1 V. The reach towards the faster neighbour was 0.6 to 0.7 of a step against the 0.75 needed, while the reach downwards was 1.2 to 1.8 steps (full band sweep at tt, ss and ff, schematic). The varactors moved to nfet_01v8_lvt, whose lower threshold keeps the knee higher, and the integral varactor grew from 40 um to 54 um of width, which brought the upward reach to 0.82 to 1.0 steps.

**Unit sweep read on its own transient.** The osc bench stepped the slewed unit's gate up from 0 V and back down, 40 ns a point, and took each point as the mean of the two passes. On the way up the unit's plates started from their presets, whose lowest point sits at 0 to 50 mV, while the switch holds it at about -90 mV once it leaks enough. At 0.4 V the plates had not got there after 250 ns, at 0.45 V they took about 120 ns, and the ring slowed by 200 ppm meanwhile, so the two passes differed by up to 180 ppm. The bench had taken that for a drift of the ring, but with the gate held at 0 V the same deck drifts by 2.4 ppm a microsecond at tt. Each reading also spanned whatever count of periods fell in its window, and with an odd count the alternation from div2's load put a point up to 90 ppm off (800.242 against 800.173 MHz at 0 V). The sweep now goes down once from VDD, so the unit's plates start at ground and reach their level at each point within a few ns at tt and within about 60 ns at -40 C, and below about 0.4 V they keep that level, which is where they head from below as well. Each point is read from 8 to 40 ns over an even count, which agrees within 4 ppm with holds of 120 ns at tt and at -40 C (20 ns a point was up to 6 ppm off). The old and new unit runs took 180 and 119 CPU s back to back at tt (one-off decks and osc bench runs at tt and at tt with -40 C, extracted ring, 2026-12-24).

**The slewed unit speeds the ring up just before it turns on.** Read point by point with settled plates, the ring in band 2 at tt with vi and vp at vmid runs at 800.033 MHz with unit 3's gate at 0 V and 800.012 MHz at 0.45 V, then rises to 800.231 MHz at 0.65 V (+274 ppm) before the unit's capacitance takes over (799.579 MHz at 0.7 V, 724.855 MHz at 1.8 V). It is neither leakage nor the plates' level. At -40 C the rise is still +120 ppm (0.55 to 0.65 V), and with each plate's mean held at its running level by an ideal servo it grew to +630 ppm at 0.7 V. It is the switch's channel current near threshold. While the plate is high the short switch draws microamperes, and through the unit that current pulls its node down on every edge, which helps a falling edge more than it slows a rising one (at 0.65 V the falling delay fell by 0.38 ps and the rising one grew by 0.26 ps). A DC pull-down of 3 uA on every ring node speeds the ring by 104 ppm in the same way. The switch holds its plate only near ground, so the unit's load comes later than the pull. Drain-induced barrier lowering makes the short device's current at a high plate large against its conductance near ground, and the rise shrinks with the switch's length: +183 ppm at 0.18 um, +117 ppm at 0.2 um and none at 0.3 um (unit 3 alone at tt). Not mended, and the osc bench reads rises of 195, 434 and 94 ppm at tt, ss and ff. Attempts: (1) a 5 um wide switch still rose by 224 ppm, and that one wider unit alone slowed band 2 by 0.5%; (2) nfet_01v8_lvt rose by 565 ppm; (3) every switch at 0.3 um is monotonic at tt and ff and slows band 0 at ss by only 82 ppm, but still rises by 54 ppm at ss, and its on-resistance times the unit is 30.5 ps at ss against the tenth of a stage of 20.8 ps (17.4 ps now). Keeping that rule at 0.3 um needs 3.75 um of width, which slowed band 0 at ss by 5.0% (one-off decks of the extracted ring with the changed switches, tt unless named, 2026-12-24).

**Plate keepers left out of this release.** The off bank units' bottom plates float, held only by their switches' leakage, and they were the leading candidate for the loop's moving lock point. Four runs of the loop bench at ss made for design review L14, with the main run stretched to 4.2 us and the schematic ring, read as the mean phase error in 0.4 us windows and fitted with one exponential after 1.6 us, ruled them out, and the integral pump's internal nodes with them:

| Loop at ss | Rise from 1.8 to 4.2 us | Fitted time constant | Fit residual |
|---|---|---|---|
| as the tree then stood | 38.4 to 45.2 ps | 1.47 us towards 46.9 ps | 0.05 ps rms |
| keeper on every bank plate | 57.2 to 65.3 ps | 1.80 us towards 68.4 ps | 0.06 ps rms |
| ideal integral pump (bench/behaviour) | -0.4 to 7.4 ps | 1.44 us towards 9.3 ps | 0.09 ps rms |
| vi_window's filter capacitor 4 pF to 0.4 pF, its resistor ten times longer | 36.5 to 45.1 ps | 1.11 us towards 46.3 ps | 0.06 ps rms |

Every run relaxed along one exponential, with the keepers too, so what moved was the loop's own slow mode working off a preset that was not at lock, slowed by vi_window's filter (see "Locked start by probes" below). The keepers cost 3.2 to 4.7% of band 0 at ss, 120 of the 200 mV between the locked vi and VT_HI there, and a third more CPU per time point of every ring deck, and in short sweeps they removed only a sixth of the slewed unit's rise (design review L9 and L11 to L14, L18). They are not in the tree, and the ring keeps its floating plates with the costs that the plan records.

## Loop bring-up

**Behavioural divider never toggled.** The behavioural div2 fed its flip-flop's data from the true output through an inverter of the complement, so D followed Q and the feedback clock stayed low. The behavioural loop drove vp to the rail within 100 ns (all-behavioural loop at tt). The data input now takes the complement directly.

**Transmission-gate DAC made the loop deck six times slower.** A 32-tap string with a transmission-gate tree per output costs about 250 transistors that sit idle but are still evaluated at every step. A ring run grew from 4.6 s to 27.5 s of CPU when that many devices were added (ring deck at tt). The DAC became a pair of R-2R ladders driven by k and its complement, and every block got a transistor budget.

**Operating point lost at ff.** At ff and -40 C the band runs from band 4 up never found a DC operating point: gmin and source stepping failed, and the transient operating point ran for over ten minutes a band (osc bench at ff). The divider's TSPC nodes float at DC. The oscillator and loop decks now add 1 Tohm from every node to ground, which leaks 2 pA and lets the operating point converge.

**PFD outputs too weak for the pumps.** The PFD drove up and dn through pass gates matched to the upb and dnb inverters, which was tuned against 15 fF of stand-in load. The real pumps put about 60 fF on up and 70 fF on dn, so up rose over 300 ps and the cascode gates moved late. A 200 ps lead then delivered 93 fC into vp instead of 25 fC, and the first loop run on transistors at tt overshot to -115 ps after the 200 ps step and crept back over microseconds (PFD and pump charge deck at tt, and the whole deck at tt). up and dn now come from inverters driven by upb and dnb, which gives 26 fC for 200 ps, and the pfd and lockwin decks load the PFD with the real pumps.

**Static phase read on a moving tail.** The first transistor runs enabled the pumps with vp at vmid. With the pumps on, the locked vp sits about 20 mV above vmid at tt because of the proportional pump's switching charge, so each run showed the 200 ps step plus a slow hand-over from vp to vi. At tt the phase error was still rising by 13 ps inside the last 20 cycles of a 3 us run, and the 93.5 ps first read at ff came from such a tail (whole deck at tt and ff). The loop bench now measures the pumps' charge per cycle at the levels where the loop locks, presets vp and vi from it, runs for the model's settling time plus 20 cycles, and reports whether the two halves of the last 20 cycles agree.

**Preset lock not good enough for the model comparison at ss and ff.** With vp and vi preset from the pumps' charge measured at the locked levels, the phase error before the step still moved by about 30 ps at ss (61 ps to 29 ps in 300 ns, then slowly back up to 55 ps) and 23 ps at ff, because with the pumps on the ring runs about 0.04% faster than at the same mean vp without them. The overshoot after the 200 ps step is only 7 to 30 ps, and in the model it moves by about 25 ps per mV of vi at the step, so the model's overshoot came out 37% and 38% off the transistors' at ss and ff while it matched within 1.2% at tt (loop bench at each corner). Trimming vi in short whole-deck runs with the pumps on made it worse (95% off at tt), because the trim read the start transient, and starting the model from the transistors' measured deviation from lock gave 29% at tt. The first preset is kept, and model_peak stays open with these three attempts. In the full sign-off run of 2026-12-22 the same bench gave 2.3%, 33.7% and 26.5% on the overshoot and 14.3%, 10.0% and 18.9% on the settling at tt, ss and ff, so the settling row is met and only the overshoot row is pending.

**A 20 ps step in the static phase with no input behind it.** An 8 us run at tt settled at about 72 ps only after a 20 ps step between 4.45 and 4.65 us. With the usual step control the time points over the 150 ps pump pulses shifted now and then by a few ps, and the integral pump's charge per cycle then jumped by up to 0.2 fC. The whole deck now has a breakpoint every 10 ps over the pump pulses of every reference cycle.

**Timestep too small at the stop time.** The same 8 us run aborted at its last point because an edge of the monitor DAC's stimulus landed exactly on the stop time. The loop bench now moves the stop time until no source corner lies within 0.2 ns of it.

**Slow ring after the preset.** With the bank units' bottom plates starting at 0 V under a high ring node, the plates took microseconds to reach their running level and the ring ran up to 0.6% slow meanwhile (ring runs at tt). The loop bench now starts each plate where it runs, at 0.93 of the supply under a high node.

**Pump charge depended on the step control.** The default trtol let the steps across a 150 ps pump pulse grow until the charge per cycle was 0.6 fC off at tt. The charge runs of the model benches use trtol=1, which stays within 0.03 fC of a 2 ps grid.

**Slow tail ahead of the step, first candidates.** In the sign-off run of 873ba01 at ss the loop's vi fell from 0.9166 to 0.9162 V over the 1.7 us after the step while vp rose from 0.8758 to 0.8786 V, so something keeps moving vi's lock point. The vi window's comparators were one candidate, since their kick reaches Ci through the 0.8 us input filter: a run of vi_window alone at ss (vi held at the locked 0.91641 V, clocked every 320 ns for 6 us, vif preset to vi) gave an average input current of -3 pA and left vif within 0.04 mV of vi, which would move the phase by well under 1 ps, so the kick is not the cause. The preset's frequency reading is another, and a large one. The ring's periods alternate with div2's load, 1247.3 and 1253.1 ps at ss in band 0 at the loop's vi and vp (a ring run of 400 ns) and 2032.5 and 2040.2 ps at tt in band 8 at vmid, so a frequency taken from the first and last edges of an odd number of periods is off by half the difference over the window. The loop bench reads the whole deck's preset runs from 30 to 60 ns, and in the sign-off run of 3e1d77e the last preset run held 23 periods there at every corner, which read 104 ppm high at tt, 107 ppm high at ss and 100 ppm low at ff against the mean of the 22 periods inside it, so each corner's preset sat about 0.01% from the frequency it aimed at, as much as the whole search tolerance. The ring runs of the band search and the vi search, read from 20 to 40 ns, carry the same error whenever that window holds an odd count (the band 8 run at tt read 491.068 MHz over the 8 periods from 20 to 40 ns, 490.967 MHz over the 9 periods of each later 20 ns window, and 491.064 to 491.077 MHz over 8 periods in every 20 ns window up to 120 ns). The loop bench now reads its ring and preset runs over an even number of periods, and the probes (below) correct what the preset leaves.

**Locked start by probes, and a lock point that moves.** The first probes (2026-12-23) corrected the reference placement and vi's preset by the slow part that each probe's slope gave, b = -tau de/dt, with tau from the model's closed form. They locked at ff (halves of the 20 pre-step cycles 0.19 ps, model within 12.7% and 7.3%), but at tt and ss the phase kept rising after the step by 5 to 13 ps over 3 us, so the transistors never settled into 4 ps of the pre-step mean and the model's agreement came out at 37.5% and 37.0% (tt) and 150% and 34% (ss). The floating bank plates were then the leading candidate. Four long runs at ss ruled them out (see "Plate keepers left out of this release" above): what moved was the loop's own slow mode working off a preset that was not at lock, and it relaxed along one exponential of 1.47 us while the model's slow pole was 1.21 us, because vi_window's 4 pF filter hung on Ci and the model had no such branch (see "Window filter in the loop's slow mode" below). A correction scaled by the model's tau left a quarter to a third of the error, and the probe, judging its residual by the same tau, read it as gone.

**Probes fitted with the model's two modes.** With vi_window behind followers the loop bench now probes as the plan describes. Each probe is a closed-loop run of the whole deck without the step, about 1.2 us for the first and 0.8 to 1 us after, fitted with the model's slow and fast time constants (loopmeas relax): lock level and slow part from a window that starts once the fast part is below 0.1 ps, the fast part from the edges ahead of it. The corrections follow from the modes: vi by vi's share of each, the reference by both parts, plus what the new vi does to the divided clock before the first compared edge. On the tree with the old vi_window filter the probes at ss went from a slow part of -34 ps to -7 ps and then failed, because the model's tau was 20% long there (2026-12-24). With the followers, the runs of make loop-tau started locked at tt and ss (start distances 0.31 and 0.22 ps after three probes each).

**The probe's fast part read on vp's own transient.** The first compared cycles carry a transient of vp's own pole (about 15 ns) on top of the loop's fast mode, and fitting the fast part from the second edge on put its clearing time late: at ff the second probe found the fast part below 0.1 ps only at 0.76 us, which left nine cycles for the window, and the bench stopped (loop bench at ff, 2026-12-24). The fast part is now fitted from the fifth edge on. A probe whose fast part was already gone then found no edges ahead of the window at ss, and the window's start swung back and forth at ff between two estimates of the fast part, so two edges always stay ahead of the window and after its first guess the window only moves later.

**vp lost 12 mV before the first compared edge.** vp is preset to its locked level at t = 0, but with en low and then no pulse until the first compared edge, about 17 ns later, it relaxes through Rp towards vmid, arrives about 12 mV low at tt and makes the ring lag by about 5 ps over the first cycle (probe runs at tt). The fast part that the probes then fitted was mostly that kick, and its correction moved the reference by 8.5 ps, which started a slow part of 2 ps (make loop-tau at tt). vp is now preset above its level by what it loses until the first compared edge, from the filter's own time constant, and the first probe's fast part at ss fell from 50 to 18 ps.

**Reference placed by the measured first error.** Putting the first compared edge at the fitted lock level and moving vi only to cancel the slow part, instead of correcting both modal parts, overshot at ff: the slow part went from -51 to +25 and then +16 ps over three probes, with the fast part at -36 and -42 ps (make loop-tau at ff, 2026-12-24). At ff the two time constants lie only a factor of three apart, and the slow part extrapolated back to the first edge through the fast one is least certain there. The bench corrects both parts again.

**Stop and resume to reuse a probe.** A probe that is already locked could have been continued into the main run with ngspice's `stop when` and `resume`. A 700 ns run of the whole deck at tt stopped at 300 ns and resumed came out up to 0.93 ps from the same run straight through, from the first cycle after the stop on (one-off runs, 2026-12-24), more than the 1 ps that the locked start allows, so each run goes straight through.

**The model's slow time constant against the transistors'.** make loop-tau holds the loop 4 us after the step and fits one exponential to the phase error from 1 us after it, and the model's run of the same step alike (2026-12-24, extracted ring and schematic blocks, vi_window behind its followers). At ss the transistors relax with 0.908 us (0.879 to 0.939 us fit as well) against the model's 1.223 us, 35% long. At ff they give 0.477 us against 0.460 us, but the range that fits is 0.335 to 0.708 us, since that run's start was 1.5 ps from lock and the wander there is about 1 ps. At tt the fit gave 0.481 us against 0.787 us with a range of 0.36 to 0.66 us, and a two-exponential fit of a later run at tt (free level) gave 0.63 us against the model's 0.77 us over the same window, so at tt the transistors' slow mode is fixed only to about 20%. The model's slow time constant is therefore not within 10% of the transistors' at ss, and the probes still take theirs from it. That costs probes: a correction scaled by a time constant 35% long leaves about a quarter of the slow part at ss, so ss needs a third probe. Attempts so far:
(1) The integral pump's charge slope. The pumps' charge per cycle against the phase error, read from PFD and pump runs with vi and vp held at their locked levels at phase errors from -40 to +40 ps, is above the DC current, 16% for the integral pump at ss (3.54 against 3.06 uA at code 6, 8.96 against 7.67 uA at code 16) and 30% at tt (6.72 against 5.18 uA at code 8), while the PFD's pulses widen by exactly the phase error: a pulse of a few hundred picoseconds ends before the current has settled. Scaling the model's integral currents by that slope brought the slow time constant at ss to 1.04 us and the overshoot from 12.9 to 14.5 ps (transistors 15.5 ps), but at tt the settling time fell to 1520 ns against the transistors' 1960 ns (22.5% off, against 11.2% without the slope), so the slope is not in the model.
(2) Both pumps' slopes. The proportional pump delivers 25% above its DC current into a held vp and 16% into its own Rp and Cp. With that as well the model's fast mode came out at 0.08 us at ss against the transistors' 0.105 us, and its slow mode at 1.33 us, further off.
(3) The ring's gains at the locked point. The ring table holds each of its 21 points per band for about 5 ns, and at ss in band 0 it reads 0.8% below steady ring runs at the same levels (772.6 against 779.1 MHz at vi = vp = 0.855 V) with a vp slope 14% steeper (47.9 against 41.9 MHz/V), so the model locks at vi = 0.941 V where the transistors lock at 0.917 V. With the steady points in place of the table's the model's slow mode at ss came out at 0.85 us with the integral slope and 1.03 us with both slopes (offline model runs on the parameters of make loop-tau at ss). Holding every point for 25 ns would add about 500 CPU s to each table, and the tables run in the model, drift and loop benches at every corner, so the table is unchanged.

**The model's settling at ff on a locked start.** The sign-off runs of 2026-12-24 (two runs of the same tree, the same figures to the last digit) gave model_settling 4.40, 1.98 and 20.24% at tt, ss and ff, so ff misses by one reference cycle: the model settles into 4 ps in 1340 ns, the transistors in 1680 ns. Read cycle by cycle (loop bench at ff, the model's trace beside the transistors' phase errors), the transistors undershoot to 23.8 ps against the model's 21.8 ps, their slow tail lies 2 to 3.5 ps below the model's from 0.6 to 1.6 us after the step (at 1.26 us: -7.9 against -4.4 ps), and they end 1.2 ps below the mean of the 40 cycles before the step, about which the band is read. That mean is itself off: the locked interval at ff held about 5.5 ps until 0.69 us and about 4.2 ps after 0.71 us, with dips 16 cycles apart (locked wander 1.74 ps at ff against 0.54 and 0.16 ps at tt and ss), and vp's 5 ns means moved by about 0.3 mV at the same time, while vi stayed within 0.02 mV. What steps there is not found yet. Offline, on that run's block parameters, the model settles in 1240 ns with its integral currents 15% up (overshoot 24.0 ps) and in 1360 ns with its proportional currents 15% up (overshoot 17.9 ps, 25% off), so neither pump gain alone closes the gap. The row is pending with these and the three attempts above.


## Band tracking

**Idle lines leaked into the shared ramp at 125 C.** The first bank_driver slewed the moving line from a shared node that the pass devices of all fifteen lines touched. At 125 C the fourteen idle 0.15 um devices leaked microamperes into it, and the ramp stalled (bank_driver deck at ss and at ff with 125 C). Only the ramp capacitor nodes now carry nanoamperes, and the devices that touch the ramp buses are 0.5 um long.

**Line floated ahead of the ramp at 125 C.** The up path to each line used pfets only, so before an up move its middle node floated near the pfet threshold (0.43 to 0.5 V) and the line floated with it. When hot, leakage pulled the line up by about 2 mV/us before the ramp started, which read as a start jump of 28 to 35 mV at tt, ss and ff with 125 C (bank_driver deck). nfets now complete both switches of the up path, and the start jump is at most 2.9 mV.

**Ramp too fast at ff.** The first ramp capacitors gave 4.35 ms at ff against the 5 ms floor (bank_driver deck at ff). They grew from 77 um to 96 um on a side, about 18 pF each.

**Latch write failed at ss and -40 C.** A single nfet wrote each line's state latch from t, and at 1.71 V and -40 C it lifted q only to 0.67 V, below the latch's switching point. Fast switching failed and every slow move lost its state (bank_driver deck at ss with -40 C). A second device now writes qb from tb.

**Edge detector tripped at rest at ss and -40 C.** The up-edge detector used one pfet of twice the reference device's width, which falls in another model bin, so it tripped below its rest point. Its run latch stayed set and the ramps restarted without end. It is now two copies of the reference device. Three copies tripped 95 mV from rest at ff and 125 C, beyond the kick of a t edge, and lost the up moves.

**Idle lines held the ramp bus off the rail at 125 C.** In the first bank_driver by named line each line reached the shared bus through a 0.15 um transmission gate. The thirteen or fourteen idle lines on the other rail leaked through theirs into the bus, and at tt with 125 C the bus sat 9.5 mV below vdd at the end of an up move and 6 mV above vss at the end of a down move, so the hand-back jumped by up to 10.9 mV and a move that started from vdd jumped by 9 mV (bank_driver deck at tt with 125 C). The bus side of every line went to 0.5 um devices, which took the start jumps under 2.3 mV.

**Follower floor at the rails.** With the leakage gone the bus still stopped 2 to 6.6 mV short of the rail at 125 C (ff with 125 C the worst), because the follower's diode-connected feedback devices keep feeding about 100 nA into the bus while the 8x output mirror is in triode (follower alone, operating point at ss and ff with 125 C). The output mirrors went to 16x and the feedback devices to 2 um, which brought the follower's floor to 0.3 to 0.55 mV and the hand-back jumps to 1.7 mV or less at every corner.

**at_rail came before the ramp had ended.** The bus leads the ramp capacitor by about 0.3 V near either rail, which is how each half of the follower reaches its rail, so at_rail rose while the capacitor still had 0.2 V to go. Handing the line back 1 ms after at_rail left it 3 to 5 mV short of the rail (bank_driver deck at tt). The controller now waits 2 ms after at_rail, and the detectors compare three ramp fingers with two, so they trip about 15 mV from the rail instead of 30.

**Ramp too fast with the stronger follower.** The larger offset of the 16x follower sped up the line's own swing, and the ramp fell to 4.69 ms at ff with 125 C against the 5 ms floor (bank_driver deck). The ramp capacitor grew from 96 um to 105 um on a side, about 22 pF. At ss and -40 C the line then stays on its rail for 5 ms after s rises and at_rail follows 19 ms after it, so the deck holds s for 22 ms a move and the controller hands back 2 ms after at_rail rather than at a fixed time.

**Pump codes changed in lock.** The controller first moved both pump codes to ICP_BASE + band at the end of each slewed ramp. The new code moves the static phase by the pumps' switching charge over the new current, 8 ps at tt for the step from code 8 to 7, and the loop overshot on the way there. The drift run at tt peaked at 24.4 ps against its 25 ps limit, nearly all of it in the 20 us after the code change (model, drift bench at tt, N = 16 from the fast end). With the codes held at their acquisition value through tracking steps the same run peaks at 6.3 ps. The ramp time had no part in it: 5.2, 10.4 and 20.8 ms gave the same figure.

**Kickback of the window comparators on vi.** The comparators move a few fC at every decision. The vi_window input was given its own 0.8 us RC, whose capacitor takes the kick while the resistor passes only its average to Ci.

**Window filter in the loop's slow mode.** That RC hung 4 pF on Ci (7.2 pF) through about 200 kohm. The branch joined Ci in the loop's slow mode, which it slowed from about 1.1 to 1.47 us at ss, and at ss its own time constant split the slow mode in two, while the loop model carried neither (design review L14 and L17). Now four matched pfet followers, one for vi and one for the tap at each comparator input, drive their own RCs of about 790 kohm and 1 pF (0.92 us at ff to 1.95 us at ss with the followers' output resistance), so only two follower gates sit on vi. The charge that vi takes in a decision fell from 0.032 to 0.046 fC to about 0.0035 fC, and its ripple from about 5 uV to 0.5 uV (vi_window deck at tt, ss and ff, 2026-12-24).

**Window decisions wrong under the trapezoidal rule.** The vi_window deck put the thresholds up to 23 mV beyond the taps (offset_hi_mv of 14.4, 4.9 and 23.1 mV at tt, ss and ff on f0e6d6e), and the cause was the simulator, not the comparator. Run alone while its input difference ramped slowly, the comparator decided inputs of up to 30 mV the wrong way round under trap with steps of at most 2 ns, and still with 100 ps. The same put VT_HI 13 mV below its tap in measure_vi_window at tt. With 50 ps steps, under gear with 20 ps steps, and under trap with reltol 1e-4 and trtol 1, the comparator switched within 0.4 mV of zero (tt). The window decks and measure_vi_window now run with reltol 1e-4 and trtol 1.

**Thresholds read through the follower output.** With level-shifted filter nodes, the benches first took the filter node at the decision back to vi through the follower's own output on the ramp. That output sits below its DC level by the filter's charging current times the follower's output resistance, so the thresholds came out 9 mV beyond the taps at ss (vi_window deck at ss). The decks now read vi one measured filter time constant ahead of the comparator, half a clock period before the first decision on the far side of the tap. Every threshold then lies within 2.3 mV of its tap at tt, ss and ff, which is about the 2 mV that vi moves in half a clock period on the ramp.

**Bias nfet at ss and 125 C.** The first follower bias put two nfet_01v8 of W = 0.42 um and L = 20 um in series, and at ss and 125 C about 10 uA went through them (operating point at ss). The kit's model of that device passes 0.88 mA at a gate of vdd/2 and a drain of 0.5 V there, against 0.28 uA at tt. Four devices of L = 8 um in series now give 0.07 to 0.25 uA a branch over the corners and temperatures.

**Follower headroom at VT_HI when cold.** With followers of W = 4 um and L = 1 um, the VT_HI follower's source sat 52 mV below vdd at ss, -40 C and 1.71 V, so its current source was in triode and the follower's gain at the tap fell to 0.64 (operating point). At W = 16 um the current source keeps 93 mV and the gain is 0.88 there, and 0.97 at the sign-off corners.

**Kick through the follower's gate.** Without a capacitor on the follower outputs, the share of the kick that passes the filter resistor during evaluation moved each follower's source by 0.7 mV, and the gates carried 0.013 fC into vi in a decision (vi_window deck at tt, followers of W = 4 um). About 0.45 pF on each follower output brought that to 0.0034 fC with the wider followers.

## Controller

**Watchdog aliasing.** The first watchdog synchronized a single reference toggle into the divided-clock domain. When the divided-clock period is an even number of reference periods (fb at fref/2 during the search, for example), every sample finds the toggle at the same level, so the watchdog can fire with the reference present. It now reads a 4-bit Gray count of reference edges, which is valid for a divided clock from fref/15 to three times fref.

**Verilator starts every flop at zero.** An active-low reset that is already low at time zero has no falling edge, so the asynchronous reset branch is never taken in the Verilated model and the reset values are not loaded. The logic bench now drives rst_n high and then low. The reference domain leaves reset two cycles after rst_n rises.

**Watchdog latency miscounted in the bench.** The logic bench first expected LOCK to fall 4 + 2 divided-clock cycles after the last reference edge, and its reference-loss cases failed by one cycle. The count also passes a register stage between the synchronizer and the comparison, so the bench now expects 2 + 1 + 4 cycles.

## Drawn oscillator

**Drawn ring too slow at ss.** The first clean and matching layout ran at 687 MHz at ss against the 800 MHz of drawn_band_high, while the bare schematic gave 1041 MHz. The extraction showed about 44 fF of wiring on each ring node against the 10 fF estimate, from sidewall coupling between parallel ring tracks and gate lines, and about 2.5 fF on every idle bank bottom plate. Moving switches, gate lines and ground rails into the gaps between plates, ordering the ring tracks by phase and shortening the varactors' contact rows brought it to 747 MHz. The inverters and latches were then made 1.25 times wider, which gives 897 MHz at ss on the extraction (ring bench).

**Via too close to the MIM.** Magic draws via2 with its 0.04 um surround, so a cut placed 0.12 um from capm broke capm.8 in Magic's rules while KLayout's deck passed. The via moved out and the row pitch grew.

**Implant gap at the guard ring.** The last bank row's psdm stopped 0.155 um short of the guard ring's (psdm.1 in KLayout's deck). A joining psdm band closes it.

**Extracted ring twice as slow to simulate.** Every finger of the first drawing is a device of its own in the extraction, 258 MOSFETs against 138 in the schematic, and the osc bench went from about 420 to about 840 CPU seconds a corner. The integral varactors are now three fingers of 18 um per node, contacted at both ends, the proportional ones one finger, and the inverters' and latches' pfets fewer and wider, which leaves 168 MOSFETs and about 590 CPU seconds a corner. The parasitic capacitors cost the rest (one band run at ff, 23.1 s with them and 16.3 s without), and about 670 of the 879 touch the 90 bottom-plate nets of the bank.

## Monitor

**Slow passive sums.** The first resistor sums ahead of the single input pair (176 kOhm units at 3:4) settled with an 11 ns time constant, so a 20 ns code hold left 16% of a step. Units near 74 kOhm at 3:5 settle in about 4 ns, and the DAC's shunt was resized for the heavier load.

**Tap switches sized from a DC test.** The filter's tap switches were widened because they read 27 kOhm at mid-supply in a DC test. In operation they only see rail levels, where they are 1 to 3 kOhm, and their extra capacitance widened the reading spread under mismatch from 0.3% to 0.5% (1 sigma). They are back at minimum size, and the strip ratio was retuned from the monitor bench at tt (it had been set with the DC resistance and read 2% high).

**Filter start and node names in the bench.** Tap averages taken in the first 10 ns of a short run were 6 mV off and started the filter wrong, and the spine driver's output and the comparator's output shared a node name, so the decisions followed the 800 MHz clock. The bench now averages after 10 ns and names the nodes clk_out and dout.

## Offset bench

**Charge per cycle jumped between identical cycles.** With the default step control the integral pump's charge per cycle moved by 0.05 fC (about 13 ps) from one cycle to the next. A 20 ps breakpoint grid over the pulses of every pass fixes it, and agrees within 0.7 ps with a 5 ps grid.

**Same deck, different answer.** A diagnostic run without the kit's spinit gave -57 ps where the bench gave -207 ps, because ngbehavior=hsa changes how devices with nf are read. Every run folder gets the spinit.

**No range left at 40% with a skewed comparator.** With the spine replicas in outbuf the monitor read the far end correctly, but a comparator pushed by 3 sigma moved the calibration code from 16 to 13, and 40% then flipped at code 0, which the controller reports as below range. The bench had counted that flip as a reading. It now counts it as out of range, as the controller does. A 4 um by 1 um input pair in dcm_comp instead of 2 um by 0.5 um halves the threshold spread and kept the skewed calibration within one code of the plain one (monitor bench at ss). It is in the tree together with the replica taps.

**Calibration gave up on a flip at the window's edge.** The bench confirms the calibration code with the clock running over a window of codes. With two codes, a flip on the window's edge moved the window down and then up again on alternate passes until the pass limit, and two of ten samples at ss reported a failed calibration. The window is now four codes.

## Spine driver and monitor taps

**Duty stretched after the taps at ss.** At ss and 800 MHz the spine driver and the spine (128 Ohm and 1.12 pF there) turn a 40 or 60% clock into 38.6 or 62.0% at the far end, while the monitor's taps sat ahead of the predriver and read 40.3 or 59.9%, so every sample at ss missed monitor_error (1.57 to 2.45%). A driver up to eight times stronger still left 0.4 to 0.5% of stretch, because the spine's own time constant sets it. Taps on two replicas of one driver finger, each driving a tenth of the spine (res_generic_po of ten times the resistance into a tenth of the capacitance), with the spine driver built from ten fingers of exactly the replica's width (a replica of another width was binned to other model parameters and tracked 0.4% worse), see the far end's stretch at every corner and meet monitor_error. The full CI run with them gave model_settling 31.6% at tt against 15.9% without, which kept them out of the tree for a while. They are back with the same sizes, and in the monitor bench of 2026-12-24 every sample met monitor_error (worst 1.19, 1.16 and 0.78% at tt, ss and ff, ten samples a corner). The loop bench has not been run with them yet, so we do not know whether model_settling holds with them.

**Slow tap edges moved by the filter.** Single inverters on the slow replica ends gave a reading gain 5% high at ss, because the filter's load current moved their edges by an amount that depended on the duty. A second, sharp inverter stage now drives the filter.

**Outbuf above its power budget.** At tt and 800 MHz the outbuf deck draws 2.217 mA (3.99 mW) with the replica taps against 1.823 mA (3.28 mW) with the old taps, while the power budget gives outbuf 3.5 mW. The replicas cost about 0.47 mW, because each one charges a tenth of the spine on every cycle. The taps on the slow replica ends cost 0.17 mW more and their drivers 0.08 mW (outbuf deck at tt on 2026-12-24, with each group left out in turn). The other stages take 3.27 mW together, about what the old outbuf drew. Nothing is changed for it yet, because the PLL as a whole stays far below its 14 mW limit (the last loop bench read 9.92 mW with the old taps), but the outbuf line of the budget no longer holds.

## Integral pump at the window ends

**Cascode sources followed vi.** The offset bench found 250 to 860 ps of static phase with vi at VDD - 0.4 V. The integral pump's 0.15 um gate-switched cascodes let their sources follow the output through the drain, and the shared vcp held the up cascode's source below vi at the top of the window, so every pulse first traded 0.7 to 1.4 fC with vi. Raising vcp in cp_bias alone left the source 74 mV low, and 0.3 um cascodes on a fixed bias starved the up current source at high codes (44% low at code 24 at ss). 0.5 um cascodes (2.6 um wide on the up side and 1.6 um on the down side, with their dummies alike), an up-cascode bias of their own from a copy of the current DAC at the pump's code into an hvt diode of 2.6 um by 1.3 um with 0.8 pF of MIM, and the up source 3.4% wider than its diode met the static phase row at every corner (worst 88 ps at ss) in a run outside the sign-off, but the loop bench at tt then missed the model's agreement (model_peak 29%, model_settling 59%). That pump is now in the tree, with the dummy switches below, and the loop bench has yet to run with it.

**Dummy switches widened by DC reasoning.** Widening the dummy switches to match the DC drops made the transient 60 ps worse, because of the switches' own charge into the cascode sources.

**Switching charge of the 0.5 um cascodes.** Built as above with minimum dummy switches, the pump left +0.20 fC a cycle on vi at tt (code 8), +0.09 fC at ss (code 6) and +0.32 fC at ff (code 11), with vi at vmid, against the 0.1 fC budget (switching charge runs of the PFD and both pumps at the offset bench's codes, 2026-12-24). At tt and code 10 the up cascode delivered 1.25 fC and the down cascode 0.99 fC a cycle, against 1.18 fC of current times reset overlap. Both up devices follow up itself, but the down dummy switch and gate-off device are driven by dnb, which the PFD's output inverter puts one stage ahead of dn, and the down current stopped 32 ps before dn fell while the up current stopped 24 ps after up fell. A 3 um up gate-off device removed only half of the excess, and a weaker down gate-off device almost none. A longer down dummy switch moves the charge strongly but could not hold ss and ff together on its own (-0.09 and +0.08 fC at 0.34 um), and widening the up dummy switch closes that gap. With the down switch 0.3 um long and the up switch 2 um wide the pump leaves +0.01, 0.00 and -0.01 fC at tt, ss and ff. A down switch of 1.2 um by 0.2 um balanced codes 7 to 14 as well and kept the up current 3% rather than 13% below the down current at code 24 at ss, but its charge grew to +0.6 fC at code 21 against +0.2 fC for the narrow switch, so the narrow one stays. The shortfall at code 24 comes from the DAC, whose bits sit near 0.1 V at ss behind the 0.5 um down cascode on the shared vcn (the 0.15 um pump was 11% short there).

## Phase noise and jitter

**Slow drift read as kicks.** The first ISF run fitted the kicked run's crossings to one straight period, so the ring's own slow settling (1258 to 1255 ps over 130 ns) came out as kick steps, with Γrms 2.4 and Γdc 2.0 (ISF bench at tt, extracted ring). Each kicked crossing is now compared with the same crossing of a run with no kicks.

**Crossings next to a kick.** A crossing a few ps before a kick was pulled by the pulse and by the short time steps around it, which put Γ 13% off in the synthetic test case. Crossings within 3% of a cycle before each kick are left out.

**Ring noise taken at 877 MHz.** The lookup of vi for 800 MHz keyed the ring table by the grid's text (0.533333333) and read it back by the sorted number (0.533333), found nothing and left vi at the grid's end, so the noise runs at tt ran at 877 MHz (model bench at tt). The lookup now works by position, and a test with grid values of thirds covers it.

**refbuf .noise stopped.** The reference receiver's .noise aborted on a source with no AC value and then on convergence, and a DC sweep for its switching point ran gmin stepping at every point at -40 C (48 CPU seconds at ff). The source got its AC value, the operating point more iterations, and the switching point comes from a 16-step bisection of operating points (5 s at ff, same density).

## Verification

**A longer time step moved the locked phase.** With the loop deck's largest step at 50 ps instead of 25 ps the run at tt was 20% cheaper, but the phase error ahead of the step came out at 304 ps instead of 48 ps, and the fref/16 spur at -46 instead of -70 dBc (whole deck at tt, one run of each). The step stays at 25 ps.

**Device bypass to save CPU.** ngspice's device bypass (`option bypass=1`, a device whose terminal voltages moved less than the tolerances keeps its last evaluation) took about 25% off the ring runs and the whole deck's preset runs at tt, but it moved what the benches measure: the integral varactor came out 9% larger (0.956 against 0.876 pF), the integral pump's switching charge 8% larger, the fastest band 0.6% lower (1127.0 against 1133.6 MHz), the loop bench needed four preset runs instead of two, and the offset bench gave no figure on five of ten dies at tt (a vi leakage of -2.7 mA from one operating point, ngspice failing in the transient after it, and ring runs whose edge measurement found too few edges) (benches osc, model, drift, monitor, offset and loop at tt on the tree of 91f0993, one run each, on 2026-12-23). The benches keep full evaluation.

**Operating points pay for every .ic.** ngspice applies each `.ic` node at every iteration of the transient's operating point by walking all nodes of the matrix, so the whole deck's operating point at tt took 50 s with the 78 bank-plate presets and 21 s without them, in the same 3257 iterations. The six ring-node presets make the plain Newton steps and dynamic gmin stepping fail, so every ring run at tt spends 2832 iterations (about 6 of its 15 to 18 CPU seconds) in true gmin stepping, against 590 without them. Starting the ring with a 50 ps current kick instead read the frequency 170 ppm low at 20 to 40 ns, still rising by 110 to 40 ppm in each 20 ns window up to 120 ns (means over 8 periods), because the bank plates' presets then no longer match the ring's phase, so the presets stay. Held bank plates would need no preset (one-off runs on the ring deck at band 8 and the whole deck at band 2, tt).

**The operating point started from a nodeset.** Raising ngspice's iteration limit for the plain Newton steps (itl1 = 1000) made the whole deck's operating point worse, 5058 iterations and 72 s against 3209 and 37 s at tt, because it still fell back to gmin stepping. Given the operating point of an earlier run of the same deck as `.nodeset` on every node that the deck does not preset, the same deck took 7 iterations and 0.6 s to a point within 0.3 uV of the first on every node, and a ring run at band 4 from the point of band 8 took 5.5 s against 9.6 s and read the same frequency to six digits (one-off runs of the loop bench's decks at tt, 2026-12-23). The benches now take one operating point per circuit and corner from a run cut to 0.1 ns, and every deck of that circuit starts from it (`blocks_nodeset` in bench/blocks.sh): the loop bench's ring and whole-deck runs, the ring tables of the model and drift benches, and the oscillator bench's band and unit runs. A loop bench at tt then ran its ring runs in 4 to 5 CPU s against 8 to 15 s and its 60 ns preset runs in 21 to 23 s against 69 to 81 s. In the next sign-off run every loop figure at ss came out the same, but at tt the start error moved from 247.4 to 246.7 ps and model_settling from 15.9 to 18.6%, although the main deck's operating point from the nodeset lay within 5.5 uV of the one ngspice finds alone on every node (the largest on a cp_bias node), so the loop's settling figures carry a few percent of numerical spread.

**Crossing runs shared one folder.** The first crossings script named each run's configuration copy from variables assigned in the same `local` statement, which bash expands before assigning, so every run got the same name and the runs overwrote each other's folders. The names are now set in a statement of their own.

**ringosc deck too short at the slow crossings.** Its 60 ns run holds 40 edges only above 667 MHz, and band 2 runs at 614 MHz at ss, -40 C and 1.71 V, so the deck measured nothing there (make crossings). It now runs for 82 ns.

**CPU of the loop bench.** The CI run of 2026-12-24 on 089fff0 took 258 core-minutes (245 on 7da639c with the same circuits and benches), over the 200 allowed, and the loop bench took 8841 CPU s of them (2881, 2886 and 3074 s at tt, ss and ff): probes 1191, 912 and 1411 s, main runs 1460, 1752 and 1376 s. The whole deck costs about 6.3 ms a time point, and the 25 ps largest step sets most of the points (8114 in 150 ns at tt, an average step of 18.5 ps). Per nanosecond it took 0.37 s in the main runs but up to 0.53 s in the first probes, which run while the other benches fill the machine; the same 150 ns deck took 0.34 s/ns on an idle machine. Tried on that 150 ns deck at tt (one-off runs, 2026-12-24): without the three monitor blocks 12% less, without them and outbuf 16% less, but the monitor and the output buffer are part of the loop that the bench judges; trtol = 3 with a 40 ps step 59% more, trtol = 1 with 50 or 100 ps 92% and 148% more (run three at a time beside the 25 ps deck). Device bypass, which moved the measured figures before (above), ran this deck alone in 62 s against 51 to 55 s for the deck without it run beside others, no saving. The bench's floor as it stands is about 5.6 us of whole-deck time a corner (two probes of about 0.8 us, 1 us before the step and 2.3 to 3.7 us after it, as long as the slow mode takes to come within 2 ps), about 2100 CPU s a corner at the idle rate, so the 200 core-minutes need either fewer probes (a first preset within 2 ps of lock) or a slow mode that dies out sooner after the step. Neither is in this tree.
