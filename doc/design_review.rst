Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through it and reported only faults they could show. The table keeps each finding with its failing case, its severity, the fix that went into the plan or the design, and the test or run that covers it. Where the covering part is not built yet, the row names the entry that stands for it on the pending list.

A second reading of the plan and the specification later raised three more cases (C1 to C3). Each was checked with the shortest simulation that could show it, where a block to simulate existed. The answer to C1, band tracking after lock, went through the same kind of review together with a reading of the first transistor loop and its waveforms, which raised T1 to T5 and L1 to L3. D1 was found while building band tracking, by the drift bench. A third reading ran the landed tree from a fresh clone (L4 to L8), and the change that answers L4 and L5, a locked start for the loop's step and a bank_driver by named line, went through the same review (B1 to B4), as did the plate keeper of L8 (B5 and B6). A fourth reading took in the bank driver by named line, a whole sign-off run and the moving lock point (L9 and L10), then the keeper change (L11 to L14) and the answer to L14 (L15 to L18).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a proportional gain near 0.17/V and an integral gain near 0.26/V, the varactors took half or more of each ring node, and C(15)/C(0) fell to 2.3 to 3.4 against the 3.9 the band set needs over corners.
     - high
     - kp near 0.05/V with Ip x Rp near 3.75 V, integral varactors sized from the band reach alone, node budget C0 of 4 to 5 units.
     - osc bench: band_low, band_high and band_overlap rows, with c0_over_cu, c15_over_c0 and reach_min_steps printed beside them (transistors, every corner). model bench: bw_min, bw_max and peaking rows at every corner and N.
   * - R2
     - A 2 ns start error left 34 to 109 ps of slow-pole tail at the end of a 1.6 us run, so the measured peak and the last 20 cycles were not the step response.
     - high
     - The transistor loop starts in lock: band by the search rule, vi preset to within 0.01% of 800 MHz, reference 200 ps early. That start is the step.
     - loop bench: lock_start, lock_tt and lock_corners rows. model_peak and model_settling compare the model's run of the same start with the transistors.
   * - R3
     - A 100 uA resistive Vmid has 4.5 kOhm of source resistance in series with Rp, which pushed the bandwidth to 4.06 MHz and the peaking to 1.89 dB at the fast spread edge.
     - medium
     - Vmid is buffered and stays below 5% of Rp up to 14 MHz; the ripple pole counts the vp varactor load.
     - cp_bias deck: vmid output impedance at 14 MHz, at every corner. The model benches measure zmid and the varactor load on vp (cvp) and put both into the ripple pole.
   * - R4
     - One 60 ns filter pole left a fixed ripple of 0.26 to 0.42% of duty in every comparator decision, which calibration never sees.
     - medium
     - Two RC sections per input. The built filter uses about 52 ns a section, so that ripple stays below 0.01% at 500 MHz and the fast corner.
     - dcm_filter deck: ripple at 500 and 800 MHz, every corner. The monitor bench is pending.
   * - R5
     - Codes 0 and 31 sat exactly at 40% and 60%, so any offset left after calibration put one end out of reach.
     - high
     - The threshold spans 37.6% to 62.4% in 0.8% steps, and out of range is reported apart from a calibration failure.
     - dcm_dac deck (span and step, every corner). Logic bench cases monitor_above_range and monitor_below_range. The monitor bench is pending.
   * - R6
     - One count in 64 cycles is 1.56%, so the nearer of two bands could miss by half a step plus a count, beyond the band's reach.
     - medium
     - The final band and its neighbour are counted again over 128 cycles, and every band reaches 0.75 of a step to each neighbour inside the window.
     - osc bench: reach_min_steps (0.77 at ss, the least) and band_overlap. Logic bench cases search_to_band_0 and search_to_band_15, and the model's lock_time row.
   * - R7
     - At 1.71 V a window top of 1.4 V left 0.31 V for the up source, cascode and switch, and the oscillator figures took credit for vi where the up current had sagged.
     - medium
     - Window 0.35 V to VDD - 0.4 V, pump currents within 10% over it, oscillator figures inside it only.
     - cp_prop and cp_int decks: current against output voltage over the window at every corner. osc bench takes points inside the window only. The offset bench is pending.
   * - R8
     - With the reference gone every status path stops, so LOCK stays high while vp falls and the output runs down to about 500 MHz.
     - high
     - A watchdog on the divided clock clears LOCK, sets LOL and drops en.
     - Logic bench case reference_lost_in_lock.
   * - R9
     - The monitor, the oscillator bench and a single-threaded loop bench added up to 35 minutes or more of CI.
     - medium
     - Decks budgeted in simulated time, one oscillator run per band, the loop deck's CPU rate measured before its long run, and a transistor budget for every block.
     - CPU time per bench and corner and the CI wall time in the README.
   * - R10
     - The reset delay at ss is about 300 ps, not 150 ps, and the spur is set by Ip x static error, so both budgets had the wrong form.
     - low
     - Both budgets evaluated at ss with the measured reset delay, and the integral pump's net switch charge held to 0.1 fC.
     - loop bench: static_phase and ref_spur rows at every corner. The offset bench is pending.
   * - R11
     - With the ripple pole 25% low at the spread edge the peaking reaches 1.56 to 1.66 dB, not below 1.5 dB.
     - low
     - The plan states 1.12 to 3.76 MHz and 1.6 dB over the hard edge and designs for Kp within x0.8 to x1.25.
     - model bench: bw_min, bw_max and peaking rows.
   * - C1
     - A fast die locked at 500 MHz at 1.89 V and -40 C cannot follow the supply down to 1.71 V and the junction up to 125 C. In the ring built here, band 13 gives 495 MHz at vmid when cold, but only 329 to 392 MHz over the whole vi window when hot at low supply (ring runs at ff, schematic). No vi range of a single band can absorb a 30% drift.
     - high
     - Band tracking after lock: a 15-unit thermometer bank, vi_window comparators on vi, and bank_driver, which slews one unit's gate line over about 10 ms while the loop stays locked. The controller steps the band by one after 16 samples beyond a threshold and waits 20 ms between steps.
     - drift bench: drift_excursion and drift_lock_drops rows (model, every corner and N, both ways). osc bench: track_margin and unit_monotonic rows. Logic bench cases for steps both ways and for the band limit.
   * - C2
     - The reading subtracts two quantized codes, so its quantization error reaches one step. With the plan's 0.65% half-step budget and the other terms, a 51% duty read 52.6%, while 40, 50 and 60% passed.
     - medium
     - The DAC step is 0.8% of duty (dcm_dac) and the budget counts quantization as one step. The monitor bench must add duty points that fall between codes.
     - dcm_dac deck prints the step. The monitor bench reads 40.4, 51 and 59.6% at 800 MHz, which fall between codes, beside 40, 50 and 60%. The controller reads D = 50% + (k_read - k_cal) x 0.8%, and the logic bench reads a duty that falls between codes.
   * - C3
     - A reference loss during band search leaves the sequencer in acquisition with a trial band, or resumes a search whose count kept running, so the loop never locks. A late first reference skips the search in the same way.
     - high
     - After any reference loss the sequence restarts at precharge, discarding the partial count and the trial band.
     - Logic bench cases reference_lost_in_search and late_first_reference, and the logic fault, which resumes the search after a loss and must fail the first of them.
   * - T1
     - A 20 pF ramp swept in 5 ms carries 7 nA, while fourteen idle lines on the same node leak about 2 nA each at 125 C on a fast die, so the ramp stalls and the unit switches at once.
     - high
     - Only the ramp capacitors carry nanoamperes. A follower behind each drives the moving line, the ramp is preset to the line's starting rail, and the line returns to its own driver near the other rail.
     - bank_driver deck: ramp time, hand-over and start jumps at every corner, and again at -40 C and 125 C with each corner's process and supply.
   * - T2
     - A gain mismatch of 3% between the two input pairs of a four-input comparator moves the flip by about 0.6% of duty at 60%, which zero-input calibration never sees.
     - high
     - dcm_comp sums fp with rn and fn with rp in matched passive networks ahead of one input pair.
     - Monitor bench: every sample is calibrated and read again with the input pair skewed by a further 3 sigma of its threshold spread, and that case counts in error_max_pct.
   * - T3
     - Off pump devices can leak 15 to 25 nA onto vi at 125 C on a fast die, about 100 ps of static phase.
     - medium
     - Leakage on vi budgeted at 10 nA at 125 C, the fast-hot crossing included.
     - The model benches measure ileak_vi at every corner. The offset bench adds the leakage to the charge balance at both window ends, and the row vi_leakage_fast_hot holds the leakage to 10 nA on a fast die at 125 C and 1.71 V.
   * - T4
     - vi_window's comparators hold about 6 fC during evaluation, and a series resistor only delays that charge, so a long evaluation at fref/16 puts a -28 dBc spur on the clock.
     - medium
     - A few nanoseconds of evaluation with an immediate reset, an RC of at least 0.5 us ahead of the comparators, and a spur window of 32 reference cycles that reports the fref/16 spur.
     - vi_window deck (evaluation time, RC, charge per evaluation). loop bench: spur_fref16 row beside ref_spur.
   * - T5
     - With the measured Ki and a capacitance slope that peaks at twice its mean, a 5 ms ramp gives about 20 ps of phase excursion.
     - low
     - The ramp takes about 10 ms and decisions are at least 20 ms apart.
     - drift bench: drift_excursion row. bank_driver deck: ramp time.
   * - L1
     - The first transistor loop started with vp at vmid, so its 3 us run showed the step plus a slow hand-over from vp to vi, and its static phase, wander and settling came from a moving tail.
     - high
     - vp and vi are preset to their locked values from the measured pump charges, the run lasts the model's settling plus 20 cycles, and the last 20 cycles count only when their two halves agree within 2 ps.
     - loop bench: static_phase, lock_tt, lock_corners and window_halves rows, and the model comparison rows.
   * - L2
     - The committed lock plot showed a run from before the PFD driver fix.
     - medium
     - The plot is drawn again from the current loop run by its generator.
     - doc/plots/make_plots.sh, run from the last sign-off.
   * - L3
     - The whole loop deck costs 330 to 680 CPU seconds per simulated microsecond, and the benches of a settled loop, the model and the mismatch runs could pass the 120 minutes that a 2-core CI machine has.
     - medium
     - The whole of CI stays under 200 core-minutes (B4), and the two-run scheme stays ready for a settled run over 30 minutes a corner. The loop deck was profiled: KLU and a breakpoint grid only over the pump pulses keep its step count down, and bank_driver, whose 335 transistors sat idle in the loop run, was rebuilt by named line with 148 (B4).
     - CPU time of every bench and the CI total in the README.
   * - D1
     - The pump codes followed the band at the end of every slewed ramp. The new code moves the static phase by the pumps' switching charge over the new current, and the loop overshoots on its way there: 24.4 ps of the 25 ps drift limit at tt, nearly all of it in the 20 us after the code change.
     - medium
     - The pump codes are set as acquisition starts and held through tracking steps. A drift across the whole range takes up to five steps (ff, N = 10), so the gain then sits up to five codes away from ICP_BASE + band. After such a drift the model gives 3.87 MHz and 0.61 dB at the slow end and 1.61 MHz and 1.14 dB at the fast end, inside the bandwidth and peaking limits.
     - drift bench: drift_excursion row (8.7 ps at tt with the codes held). Logic bench case tracking_both_ways checks that the codes hold through both steps.
   * - L4
     - The loop bench stepped the reference after 16 preset cycles. The mean phase before the step sat 5 to 15 ps from the final static phase (49.5 against 54.8 ps at tt, 68.5 against 80.5 at ss, 40.9 against 55.6 at ff), and at ss it was still rising 0.5 ps every three cycles when the run ended, so the overshoot and settling were read on a slow tail.
     - high
     - The step is taken only from lock, reached by short closed-loop probes that extrapolate the slow mode and correct the preset, with the halves of the 20 pre-step cycles within 0.5 ps.
     - loop bench: rows loop_start_locked (the start's extrapolated distance from lock, at most 1 ps, which replaced the halves after L16) and loop_settled, with model_peak and model_settling, at every corner; doc/plots/step_ss.png shows both trajectories at ss. The lock point that seemed to move was the loop's own slow mode (L14), and the probes now take it from the model's time constants.
   * - L5
     - The flow and the jitter estimate met their rows in one full run but were left out of the sign-off run for CPU, so four rows were met but not run.
     - high
     - Both are back in the one configuration: the flow as its own command bench at one corner, the jitter row read from the model bench at ss. The CPU came from a bank_driver by named line and a cheaper bank_driver deck (B4).
     - signoff run: rows logic_setup_slack, logic_hold_slack, logic_route and jitter. The CPU table of the README.
   * - L6
     - lockwin's window is one res_high_po RC ahead of an inverter threshold, so passives and devices spread it together: 0.575 ns at ss with low passives and 1.494 ns at ff with high passives, and one output not stable through the hold at ss and -40 C.
     - medium
     - A window whose spread does not multiply the passives' and the devices', mended at the crossings, with the cold case kept as a row.
     - Not built yet: pending entry crossings_run, with the crossings recorded in doc/crossings.md.
   * - L7
     - The ring runs from the supply with 476 to 539 MHz/V of pushing, so 1 mV rms of in-band supply noise adds 56 to 68 ps of jitter.
     - low
     - None in this design, which the specification defines without a regulator. The datasheet states the supply noise that the jitter figure assumes.
     - osc bench prints the supply pushing at every corner, and `pllmodel supply-jitter` gives the added jitter in the datasheet.
   * - L8
     - The off units' bottom plates float. The drawn ring at ss in band 0 fell by 118 ppm over 3 us while sampled plates sank 1.3 mV a microsecond, so every ring figure is taken on a transient.
     - high
     - A keeper on every off plate to the unit's own ring node (B5), and the ring redrawn.
     - Keepers were built, measured and left out (L9, L11 to L14): the ring keeps its floating plates. The osc bench reads the slewed unit's curve with settled plates, and unit_monotonic stays pending with three attempts (L18). The loop's probes and long runs showed that the plates do not move its lock point (L14).
   * - B1
     - Two tracking steps in the same direction: the first leaves the shared ramp at the far rail, and the second line would be handed to it and jump rail to rail in under a microsecond, a 5 to 17% frequency step that sets LOL.
     - high
     - The ramp rests at dir's starting rail whenever no s is set, dir is set 0.9 ms before s, and the controller takes at_rail high only after it has seen it low during the ramp.
     - bank_driver deck: moves 2 and 4 follow a move in the same direction (bank_start and bank_handover rows, every corner, and the ramp rows at -40 and 125 C). Logic bench cases for two steps up and two steps down.
   * - B2
     - A ramp cut short by a loss of lock left BAND and the bank one unit apart, because the moving line snapped back to its old level while BAND had already moved.
     - high
     - On leaving lock with s set, the controller drives t to the thermometer code of BAND in the same cycle as it clears s, and the 20 ms hold-off keeps running.
     - Logic bench case of a lock loss in the middle of a ramp with relock and two more steps, checking at every evaluation that t is the thermometer code of BAND whenever no s is set.
   * - B3
     - Overshoot and settling were read about the last cycles of the step's own tail, and a settling band of 10 ps sat on the overshoot itself, so identical loops could differ by 20 to 24%.
     - high
     - Read both about the pre-step mean of a locked start, the model about its own lock from a run of the same length, and settle into 4 ps.
     - loop bench: model_peak and model_settling at every corner, read about the pre-step mean of a locked start into 4 ps (6 ps where the locked wander exceeds 2 ps), the model about its own lock over a run as long as the transistors' after the step (tests/test_meas.cpp, tests/test_cli.sh, tests/test_model.cpp for the readings).
   * - B4
     - With the flow, the jitter estimate and a longer pre-step interval the whole CI came to about 214 core-minutes, and the bank driver alone would save only 450 to 600 s.
     - high
     - Each change budgeted per bench in CPU seconds. bank_driver went from 335 to 148 transistors, and its own deck, which runs seven times and took about 258 s a run, takes 35 to 40 s with 50 us steps on its slow ramps. The whole loop deck's transient went from 1265 to 905 CPU s per simulated us at tt. The sign-off runs of 873ba01 and 3e1d77e still took 407 and 405 core-minutes on a machine on which unchanged benches ran 2.6 times slower than before. Every ring and whole-loop run then took its operating point from a nodeset of an earlier run of the same circuit (about 6 s off each ring run and 36 s off each whole-deck run at tt), and the sign-off run of 1230198 took 178 core-minutes. Device bypass (25% off the ring runs, but 0.6 to 9% off in measured block figures) and a kicked ring start (170 ppm off) were tried and left out; the ring-node and bank-plate presets cost about 6 s of every ring run's operating point and 29 s of every whole-deck one (design failures).
     - The README's CPU table from the last CI run (178 core-minutes for 1230198), tests/test_devices.sh, which holds bank_driver to 180 transistors, and tests/test_nodeset.sh for the nodesets.
   * - B5
     - A plate keeper to vdd would hold the off plate's mean near vdd, so the plate would peak 0.4 to 0.65 V above vdd and forward-bias the keeper's drain.
     - high
     - The keeper returns to the unit's own ring node, so the plate rides between about 0.11 vdd and vdd.
     - No keeper in this release (L14), so no plate is held at a rail.
   * - B6
     - Ninety keepers that switch every cycle add at least 27 CPU s per simulated us to every deck that holds the ring.
     - high
     - Measure them on a ring-only run and a stretch of the loop deck, and land them only with a named saving of that size.
     - No keeper in this release (L14).
   * - L9
     - A keeper's gate capacitance sits between its ring node and the unit's line while it conducts, so fifteen keepers load every node: 0.42 um by 1 um keepers took band 0 at ss from 800.5 to 717.8 MHz, 0.42 um by 0.15 um ones to 777.0 MHz.
     - high
     - Keepers at or near minimum size, every band row measured again; then keepers left out of this release (L14).
     - No keeper in the tree; the band rows stand on the ring with floating plates (osc bench, every corner).
   * - L10
     - Probes (540 to 940 CPU s a corner) and keepers (a third more CPU per ring time point) together put the whole run near 215 to 230 core-minutes against 200.
     - medium
     - Keepers left out; the probes budgeted per corner with the savings named.
     - The README's CPU table and the CI's CPU total at the landing.
   * - L11
     - A keeper gated by the slewed line bent the unit curve: +1364 ppm at tt in band 2, 424 ppm of it before the switch conducted. An nfet clamp gated by the complementary node slowed the ring by 16.8%.
     - high
     - A fixed-bias keeper was the candidate; keepers are left out (L14).
     - unit_monotonic, pending with three attempts (L18).
   * - L12
     - The keeper's cost was measured without junction areas: with them, keepers slowed band 0 at ss by 4.73%, leaving 80 mV between the locked vi and VT_HI instead of 200 mV.
     - medium
     - Keepers left out (L14).
     - band_high and track_margin on the ring without keepers (osc bench).
   * - L13
     - Keepers cost about a third more CPU per time point of every ring deck (214.6 against 284.3 s for the same 120,008 points).
     - medium
     - Keepers left out (L14). The osc bench's unit sweep was rebuilt anyway: one pass down from VDD, 40 ns a point read over even period counts (20 ns a point was up to 6 ppm off), a third less CPU.
     - The README's CPU table.
   * - L14
     - Four long loop runs at ss (as built, keepers on every plate, an ideal integral pump, vi_window's filter cut to 0.4 pF) all relaxed along one exponential of 1.11 to 1.80 us, so the moving lock point was the loop's own slow mode from a preset off lock, slowed by vi_window's 4 pF on Ci, while the model's slow pole was 1.21 us.
     - high
     - vi_window behind matched followers, so only gates sit on vi (L17); keepers left out; the model's slow modes checked against long transistor runs (make loop-tau), and the probes take their time constants from the model.
     - make loop-tau at tt, ss and ff, recorded in the design failures ("The model's slow time constant against the transistors'"), and loop_start_locked at every corner.
   * - L15
     - A one-exponential fit over a probe of about 0.5 us does not fix the time constant: 10 ps of slow error fits within 0.02 ps with a time constant twice too long.
     - high
     - Probes fit only the lock level and the slow part, with the model's two time constants, from a window that starts once the fast part is below 0.1 ps (loopmeas relax); the time constant is fitted only in the long runs (loopmeas expfit, which reports the range of time constants that fit and refuses a window that fixes none).
     - tests/test_meas.cpp and tests/test_cli.sh (known two-mode relaxations, a wrong time constant, a short noisy window), the make loop-tau records and loop_start_locked.
   * - L16
     - Halves of 20 pre-step cycles within 0.5 ps admit a start 3 to 4.5 ps from lock, and halves within 2 ps at the end admit 11 to 18 ps.
     - high
     - loop_start_locked and loop_settled read the slow time constant times the slope of a line through 40 cycles, at most 1 ps before the step and 2 ps at the end; the model plans the run's length by the same reading.
     - loop bench rows loop_start_locked and loop_settled at every corner; tests of window --tau in tests/test_cli.sh and of the planned length in tests/test_model.cpp.
   * - L17
     - A filter capacitor of a tenth of Ci still has an RC of 0.8 to 1.7 us at ss, which splits the slow mode in two.
     - medium
     - vi and both thresholds each through a matched pfet follower and its own RC, so only two follower gates sit on vi (about 3.5 uA for the block at tt).
     - vi_window deck rows window_rc and window_eval, track_margin (osc bench), spur_window_clock (loop bench) and the drift rows, every corner.
   * - L18
     - unit_monotonic reads 0 at every corner with floating plates, and a fixed-bias keeper removed only a sixth of the rise, so the plan had no fix.
     - medium
     - The cause was found with settled sweeps, a cold sweep and one with the plates held: the short switch's channel current near threshold pulls its node down on every edge. Three attempts are recorded; the row stays pending with 195, 434 and 94 ppm of rise at tt, ss and ff.
     - unit_monotonic at every corner (osc bench), pending.
