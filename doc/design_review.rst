Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through it and reported only faults they could show. The table keeps each finding with its failing case, its severity, the fix that went into the plan or the design, and the test or run that covers it. Where the covering part is not built yet, the row names the entry that stands for it on the pending list.

A second reading of the plan and the specification later raised three more cases (C1 to C3). Each was checked with the shortest simulation that could show it, where a block to simulate existed.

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
     - osc bench: band_low, band_high and band_overlap rows, with c0_over_cu, c15_over_c0 and reach_min_steps printed beside them (transistors, every corner). Bandwidth and peaking rows wait for the model (pending: model).
   * - R2
     - A 2 ns start error left 34 to 109 ps of slow-pole tail at the end of a 1.6 us run, so the measured peak and the last 20 cycles were not the step response.
     - high
     - The transistor loop starts in lock: band by the search rule, vi preset to within 0.01% of 800 MHz, reference 200 ps early. That start is the step.
     - loop bench: lock_start, lock_tt and lock_corners rows. model_peak and model_settling wait for the model (pending).
   * - R3
     - A 100 uA resistive Vmid has 4.5 kOhm of source resistance in series with Rp, which pushed the bandwidth to 4.06 MHz and the peaking to 1.89 dB at the fast spread edge.
     - medium
     - Vmid is buffered and stays below 5% of Rp up to 14 MHz; the ripple pole counts the vp varactor load.
     - cp_bias deck: vmid output impedance at 14 MHz, at every corner. The ripple pole enters the model (pending: model).
   * - R4
     - One 60 ns filter pole left a fixed ripple of 0.26 to 0.42% of duty in every comparator decision, which calibration never sees.
     - medium
     - Two RC sections per input. The built filter uses about 52 ns a section, so that ripple stays below 0.01% at 500 MHz and the fast corner.
     - dcm_filter deck: ripple at 500 and 800 MHz, every corner. The monitor bench is pending.
   * - R5
     - Codes 0 and 31 sat exactly at 40% and 60%, so any offset left after calibration put one end out of reach.
     - high
     - The threshold spans 37.6% to 62.4% in 0.8% steps, and out of range is reported apart from a calibration failure.
     - dcm_dac deck (span and step, every corner). The monitor bench and the logic case for an out-of-range reading are pending.
   * - R6
     - One count in 64 cycles is 1.56%, so the nearer of two bands could miss by half a step plus a count, beyond the band's reach.
     - medium
     - The final band and its neighbour are counted again over 128 cycles, and every band reaches 0.75 of a step to each neighbour inside the window.
     - osc bench: reach_min_steps (0.77 at ss, the least) and band_overlap. The logic bench cases and the model's lock time are pending.
   * - R7
     - At 1.71 V a window top of 1.4 V left 0.31 V for the up source, cascode and switch, and the oscillator figures took credit for vi where the up current had sagged.
     - medium
     - Window 0.35 V to VDD - 0.4 V, pump currents within 10% over it, oscillator figures inside it only.
     - cp_prop and cp_int decks: current against output voltage over the window at every corner. osc bench takes points inside the window only. The offset bench is pending.
   * - R8
     - With the reference gone every status path stops, so LOCK stays high while vp falls and the output runs down to about 500 MHz.
     - high
     - A watchdog on the divided clock clears LOCK, sets LOL and drops en.
     - Logic bench case with the reference stopped and restored (pending: logic).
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
     - Model bandwidth and peaking rows (pending: model).
   * - C1
     - A fast die locked at 500 MHz at 1.89 V and -40 C cannot follow the supply down to 1.71 V and the junction up to 125 C. In the ring built here, band 13 gives 495 MHz at vmid when cold, but only 329 to 392 MHz over the whole vi window when hot at low supply (ring runs at ff, schematic). No vi range of a single band can absorb a 30% drift.
     - high
     - Still open. A fixed band needs a third, slow tuning path or band steps taken while locked. This changes the architecture and goes through review first.
     - Pending: supply_temperature_drift.
   * - C2
     - The reading subtracts two quantized codes, so its quantization error reaches one step. With the plan's 0.65% half-step budget and the other terms, a 51% duty read 52.6%, while 40, 50 and 60% passed.
     - medium
     - The DAC step is 0.8% of duty (dcm_dac) and the budget counts quantization as one step. The monitor bench must add duty points that fall between codes.
     - dcm_dac deck prints the step. Pending: monitor_bench.
   * - C3
     - A reference loss during band search leaves the sequencer in acquisition with a trial band, or resumes a search whose count kept running, so the loop never locks. A late first reference skips the search in the same way.
     - high
     - After any reference loss the sequence restarts at precharge, discarding the partial count and the trial band.
     - Logic bench cases for a loss during the search and a late first reference (pending: logic).
