# rovringclock

rovringclock is an integer-N, dual-path charge-pump PLL for SKY130. It multiplies a 50 MHz reference by N = 10, 12, 14 or 16 and drives 500 to 800 MHz into the clock spine of a memory PHY. The oscillator is a three-stage pseudo-differential inverter ring with cross-coupled latches. It switches rail to rail from the 1.8 V supply with no current source in the ring and is tuned only by capacitance: small MOS capacitors on the proportional path, larger ones on the integral path and a bank of 15 equal MIM units per node for the band. After lock the controller keeps the loop inside its tuning range while supply and temperature drift, by slewing one bank unit at a time. A duty-cycle monitor reads the clock delivered to the spine.

Every analog block is a hand-written transistor subcircuit in `spice/`, one block a file, with the kit's resistors and capacitors. The controller is synthesisable SystemVerilog in `rtl/`, placed and routed by the stock OpenROAD flow (`flow/`), and `model/` holds an event-driven C++ model of the whole loop with the Verilated controller inside. The oscillator core with its bank is drawn by a klayout.db script (`layout/ringosc.py`), checked with Magic and netgen, and every bench that runs the ring simulates its extraction. The loop closes on transistors at the typical, slow and fast corners, and the random jitter is estimated from the ring's impulse sensitivity function and device noise through the model's loop (`tools/isf.cpp`). The datasheet (`doc/datasheet.md`) gives every figure with its limit, its value at each corner and the run that made it.

## Block diagram

```
ref ─► refbuf ─┬─► pfd ─┬─ up/dn ─► cp_prop ─► vp ─┐                      ┌─► outbuf ─► clk_out ─ 100 Ω ─ 1 pF spine
               │    ▲   └─ up/dn ─► cp_int ──► vi ─┤ loopfilter           │      └─ mon, monb ─► dcm_filter ─► dcm_comp ◄─ dcm_dac
               │    │              cp_bias (vmid) ─┘   │                  │
               │    │                                  └─► vi_window ─► hi, lo
               │    └─ fb ◄─ div58 ◄─ div2 ◄──────────────── ringosc ─────┘
               ├─► lockwin ◄─ up/dn                     g1..g15 ▲        at_rail
               └─► refl (logic clock)                bank_driver ◄─ t1..t15, slew1..slew15, dir
```

`spice/pll_core.spice` instantiates every block and the estimated wiring between them. Its ports are the reference pin, the clock to the logic, the feedback clock, the lock-window flags, the thermometer band lines t1 to t15, the slew lines slew1 to slew15 with dir, and at_rail back to the logic, both pump codes, the divider select, en, hold, cal, the monitor's DAC code, clock and decision, vi_window's clock and flags, and the spine output. `rtl/pll_ctrl.sv` drives every one of these logic ports.

## Band tracking

A band is first chosen by the search at start-up, but one band cannot hold lock from one end of the supply and temperature range to the other: on a fast die the ring slows by about 30% from 1.89 V and -40 C to 1.71 V and 125 C, far beyond what vi can take up. So the bank is a thermometer of 15 equal units per ring node, each switched by its own nfet_01v8 on gate line g1 to g15, and band b turns on units 1 to b. In lock, vi_window compares vi with two thresholds on every sixteenth reference edge. When vi stays beyond one of them, the controller moves the band by one, and bank_driver slews that one gate line from rail to rail over several milliseconds instead of switching it. The loop then follows a slow frequency ramp instead of a step.

bank_driver drives each gate line from its own t input through a transmission gate, so every line follows t within a nanosecond. The controller names the one line that moves: while its slew input is high, that line is passed the output of a follower behind a shared 22 pF ramp capacitor instead, and its t keeps the old level. The ramp capacitor rests at the rail that dir selects whenever no slew line is set (vss for dir high, so the next move goes up), charged from there by a 2.4 nA finger once a line is handed to it, and presets back within about 0.3 ms when the move ends or dir changes. at_rail is high while the follower's output sits within about 15 mV of either rail, so it falls as a ramp leaves its starting rail and rises again at the far one. No line remembers a level, so a line costs seven transistors and the block 148 in all, against 335 for the earlier driver, whose lines each held their old level in a latch. The bank_driver deck moves a line up and down at band 1 and band 14 and makes two moves in each direction in a row, at every corner and at -40 and 125 C on the slow and fast processes. vi_window takes vi and both thresholds through matched pfet followers, each with its own RC of 0.9 to 2 us, so that only two follower gates sit on vi and the filters stay out of the loop's slow mode. It evaluates for a few nanoseconds on the rising edge of its clock and holds its two flags until the next one. Its thresholds sit where vi has used 0.55 to 0.8 of a band step at every corner, so that one step always brings vi back inside both thresholds.

## Drawn oscillator core

`layout/ringosc.py` draws ringosc and nothing else, as six identical node slices side by side (38.7 um by 131 um). Each slice holds its stage's inverters, latch, tap buffer or dummy, the two varactors and a column of 15 bank units, each MIM unit above its own switch. The ring tracks run on met3 in phase order, so that neighbouring tracks are 60 degrees apart, and a met4 spine over the top plates joins each node to its units. The integral varactor of each node is three 18 um fingers contacted at both ends (about 15 ps of gate RC against the 1.25 ns period), because every finger is a device of its own in the extraction and the simulation time follows the device count. P-tap rails and a guard ring surround the core, and every port is labelled on metal in the top cell. `make layout` writes `build/gds/ringosc.gds`, and `layout/picture.py` draws `doc/plots/layout.png`.

The drawing carries about 41 fF of wiring on each ring node and 2.5 fF on each bank bottom plate, four times the first estimate, so the ring's inverters and latches were made 1.25 times wider to keep the fastest band above 800 MHz at ss. `signoff/ringosc.toml` holds the drawn block to zero DRC errors in the kit's KLayout deck and in Magic, an LVS match in netgen, and the row drawn_band_high on its extraction (capacitance only) at every corner. In `signoff/rovringclock.toml` ringosc has its layout key, so the osc, model, drift, loop and offset benches all run the extracted ring.

## Controller

`rtl/pll_ctrl.sv` and its submodules are synthesisable SystemVerilog, clean under `verilator --lint-only -Wall`. Everything runs on the reference clock (refl from refbuf) except the divided-clock counter and the reference watchdog, which run on fb. After reset the sequencer precharges the loop filter for 50 reference cycles with the pumps off and hold set, then searches the band by successive approximation from band 8. Each trial waits 4 cycles and counts divided-clock edges over 64 reference cycles, and the final band and its slower neighbour are counted again over 128 cycles, the nearer one winning. Acquisition then enables the pumps. LOCK asserts after 32 consecutive in-window cycles from lockwin, and loss of lock (LOL) is 4 out-of-window cycles or a 64-cycle count off by 2 or more. An acquisition that has not locked after 1024 cycles starts the sequence again at precharge.

The divided-clock count crosses into the reference domain as a 10-bit Gray code through two-flop synchronizers. The watchdog counts reference edges the other way, as a 4-bit Gray code, and when that count has not moved for 4 divided-clock edges it drops en and LOCK and sets LOL without waiting for the reference clock. Counting the synchronizer and the register stage, LOCK falls 7 divided-clock cycles after the last reference edge. When the reference is back, the sequence always restarts at precharge, so a loss during the band search or a reference that first arrives late never leaves a trial band or a partial count behind.

In lock the controller tracks the band. It clocks vi_window on one reference edge in 16, and when 16 samples in a row find vi above VT_HI (or below VT_LO) it moves the band by one towards the faster (or slower) neighbour. It first sets dir for the direction of the move and waits 0.9 ms, so that the ramp is at its starting rail. It then writes BAND and sets the moving line's slew bit while that line's t keeps its old level. Once at_rail has been seen low and then high again, it waits 2 ms for the follower to settle on the rail, moves t to the new level and clears slew on the next reference edge, never on the same one. A ramp that has not finished after 30 ms is handed back anyway. No sample is taken until 20 ms after the decision and 1 ms after the hand-back, and that hold-off keeps running through a loss of lock. The bank is the thermometer code of BAND whenever no slew bit is set, which the logic bench checks at every evaluation of the controller. A step past band 0 or 15 is not made, and the at-limit status bit is set instead. The pump codes are ICP_BASE + band as acquisition starts and are held through tracking steps, because a code change in lock moves the static phase and the loop overshoots on the way (see the design failures). A loss of lock in the middle of a ramp clears slew and sets t to the thermometer code of BAND in the same cycle, so the moving line snaps to its new state before acquisition starts again.

The monitor runs only in lock. It first asserts cal, which shorts the filter inputs to vmid, waits 50 cycles and steps the DAC code up from 0 with one comparator decision every 4 cycles until the comparator flips, which gives CAL_CODE. It then releases cal and repeats the sweep, each sweep giving DUTY_CODE, and the duty is 50% + 0.8% × (DUTY_CODE − CAL_CODE). A calibration that flips already at code 0 or never flips sets the calibration-failure bit and stops the monitor. A reading that flips at code 0 sets the below-range bit, and one that never flips sets the above-range bit.

The register port's pins and registers:

| Pin | Direction | Description |
|---|---|---|
| rst_n | input | asynchronous reset, low active. The register port takes writes from the third reference edge after rst_n rises. |
| addr[3:0], wdata[7:0], we | input | register port, clocked by the reference |
| rdata[7:0] | output | register read data, combinational |

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x0 | NSEL | [1:0] | 3 | RW | N = 2 × (NSEL + 5), taken on every cycle of precharge (the first 50 reference cycles after reset or a restart) |
| 0x1 | ICP_BASE | [4:0] | 6 | RW | pump codes ICP_BASE + band, saturating at 31 |
| 0x2 | OVERRIDE | [4] enable, [3:0] band | 0 | RW | search skipped, this band used |
| 0x3 | CONTROL | [0] tracking enable, [1] monitor enable, [2] restart | 0x03 | RW | restart is write-only and clears itself |
| 0x4 | STATUS | [0] lock, [1] LOL, [2] reference lost, [3] at band limit, [4] calibration failure, [5] above range, [6] below range | 0 | RO, [1] and [2] sticky, write 1 to clear | |
| 0x5 | BAND | [3:0] | 8 | RO | band in use |
| 0x6 | CAL_CODE | [4:0] | 0 | RO | DAC code at the calibration flip |
| 0x7 | DUTY_CODE | [4:0] | 0 | RO | DAC code at the last reading's flip |
| 0x8 | STATE | [2:0] | 0 | RO | 0 precharge, 1 search, 2 final pair, 3 acquisition, 4 lock |

## Results

The datasheet (`doc/datasheet.md`) gives every row with its limit and its value at each corner. These are the main figures of the full sign-off run of 2026-12-24 at 13:59 (commit 7da639c, `.ci/run` on a clean clone with an empty HOME), which simulated the extracted ring and the schematic of every other block. It ended in SIGNOFF PASS for ringosc and SIGNOFF OPEN for rovringclock, with only pending rows failing.

| Figure | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Band set low and high ends (MHz) | at most 500, at least 800 | 308.3, 1134 | 223.6, 884 | 419.2, 1423 | extracted ring, osc bench |
| Closed-loop bandwidth over N (MHz) | 1 to 4 | 1.84 to 1.92 | 1.81 to 1.85 | 2.09 to 2.23 | model, model bench |
| Peaking, greatest over N (dB) | at most 2 | 0.92 | 0.68 | 1.10 | model, model bench |
| Lock time from a cold start (us) | at most 20 | 13.9 | 13.4 | 13.5 | model, model bench |
| Random jitter, 10 kHz to 25 MHz at 800 MHz (ps) | at most 12 at ss | | 3.39 | | estimate from ISF and device noise, model bench |
| Static phase error in lock (ps) | at most 150 | 3.5 | 50.5 | 3.8 | extracted ring and schematic blocks, loop bench |
| Power at 800 MHz with the monitor running (mW) | at most 14 at tt | 10.63 | | | extracted ring and schematic blocks, loop bench |
| Start-up from a 1 us supply ramp, antiphase share | at least 0.9 | 0.987 | 0.978 | 0.968 | extracted ring, osc bench |
| Controller after the stock flow, setup and hold slack (ns) | at least 0 | 0.188, 0.104 | | | OpenROAD, worst of its slow and fast corners |

The jitter estimate now runs in the model bench at ss, where the limit is stated. At tt and ff it gave 2.86 and 2.32 ps in the run of 2026-12-22 on commit 10c193d (`make jitter CORNER=tt` runs it). The supply pushing at 800 MHz is 476 to 539 MHz/V (osc bench), so 1 mV rms of supply noise inside the loop bandwidth would add 56 to 68 ps of jitter (the model with that pushing), and the ring needs a quiet supply.

## CPU time

The run above took 3841 s of wall time and 14681 CPU seconds (245 core-minutes), over the 200 core-minutes that CI may take. The loop bench's locked start (probes, then a main run that holds 40 locked cycles before the step and runs until the slow mode is within 2 ps) took it from 3620 CPU s in the run of 1230198 on 2026-12-23 to 8780 s; its floor and what was tried are in the design failures ("CPU of the loop bench"). Probes a corner and their CPU in this run: tt 3 probes, 900 s; ss 2 probes, 603 s; ff 3 probes, 1170 s; main runs 1729, 2043 and 1726 s.

CPU seconds of each bench at each corner in the run above, from the times that the command benches write for each ngspice run (`doc/cpu_table.sh`, samples and temperature points included):

| Bench | tt | ss | ff | All |
|---|---|---|---|---|
| drift | 350 | 267 | 268 | 884 |
| loop | 2829 | 2844 | 3107 | 8780 |
| model | 155 | 217 | 170 | 542 |
| monitor | 292 | 279 | 331 | 902 |
| offset | 124 | 114 | 166 | 404 |
| osc | 324 | 305 | 369 | 998 |
| planted faults' reruns | | | | 720 |

The block decks, the flow, the logic bench and the reset test write no times, and together with the build and the unit tests they took the other 1451 s. The bank_driver deck takes 35 to 40 s a run at tt and ss, seven runs in the sign-off, against about 258 s a run for the deck of the earlier driver.

Two savings were tried earlier on 2026-12-23 and are not in the tree (design failures, "Verification"): ngspice's device bypass took about 25% off the ring and preset runs but moved the measured varactor, pump charge and band edges by 0.6 to 9% and left the offset bench without a figure on half its dies, and a ring started by a current kick instead of its node presets read 170 ppm off.

The loop deck's CPU rate at tt was measured on 20 ns of the whole deck from the preset runs' start, with the earlier 335-transistor bank_driver and with the present 148-transistor one, one run after the other on 2026-12-23 (ngspice's rusage). Both took the same 856 time points and 3710 iterations.

| bank_driver | Transient, s per simulated us | Operating point, s |
|---|---|---|
| 335 transistors, a latch a line | 1265 | 88 |
| 148 transistors, by named line | 905 | 47 |

The operating point in that table is now under a second from the nodeset, after one operating point per corner of about 37 s at tt. The loop bench's projection from its 60 ns preset runs (cpu_rate_s_per_us) includes the operating point, so it reads high.

## How the loop was closed

The loop was first closed with every block behavioural (`bench/behaviour/`, never included by `pll_core`): a d_osc oscillator whose band frequencies and gains were set near those of the transistor ring at tt, XSPICE flip-flops for the PFD and dividers, and ideal pumps and filter. Each transistor block was then swapped alone into that loop at tt, and every one of them locked. The XSPICE bridges sample edges at the solver's time points, so in these runs the start error is off by up to 30 ps and the wander includes up to 15 ps of sampling noise.

| Block on transistors | Start error (ps) | Wander (ps) | Static phase (ps) |
|---|---|---|---|
| refbuf | 205.9 | 7.6 | 1.8 |
| pfd | 172.4 | 13.8 | 0.4 |
| lockwin | 185.7 | 12.7 | 0.6 |
| cp_bias | 191.7 | 9.5 | 3.2 |
| cp_prop | 181.9 | 13.6 | 0.3 |
| cp_int | 187.4 | 8.3 | 98.5 |
| loopfilter | 181.2 | 14.4 | 2.2 |
| ringosc | 202.1 | 23.2 | 18.4 |
| div2 | 181.6 | 10.2 | 0.2 |
| div58 | 193.2 | 7.0 | 0.1 |
| outbuf | 198.0 | 14.5 | 0.3 |
| dcm_filter | 190.2 | 12.7 | 1.6 |
| dcm_dac | 188.7 | 15.1 | 1.0 |
| dcm_comp | 171.1 | 15.1 | 2.6 |

The groups were then swapped in together: the ring (wander 22.6 ps), then the reference path, the PFD, the lock window and the monitor (14.1 ps), then the dividers (2.3 ps), then the pumps, bias and filter, which left no behavioural block (2.5 ps, static phase 76 ps, power 8.94 mW). No swap lost lock. The 98 ps of static phase with only cp_int on transistors was the first sign of the pumps' switching charge.

## Tools and commands

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A, combined models, the sky130_fd_sc_hd library, and its KLayout and Magic set-up), Python 3 with the klayout module, g++ and make, Verilator 5 (lint, and the controller inside the model), Icarus Verilog (the reset test), the stock OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys, jq, and `signoff`, the project's sign-off command. gnuplot is only needed to redraw the plots. Only a `signoff` run that ends in `SIGNOFF PASS` is signed off. Until the open items below are built, a full run ends in `SIGNOFF OPEN`, which means that everything that failed is on the pending list.

Two commands set everything up in a fresh clone:

| Command | What it does |
|---|---|
| `make loop` | the main job: builds the measurement tools and runs the closed transistor loop at 800 MHz at typical (`CORNER=ss` or `ff` for the others), printing each stage of the bench as it starts and the main run's simulated time every minute |
| `make test` | builds the measurement tools and the model, runs their unit and command-line tests (the ISF tools, the jitter helpers, the flow's figures, the datasheet generator, the CPU table and the transistor count, which holds bank_driver to 180, among them), and lints the controller with `verilator --lint-only -Wall` |

| Other target | What it runs |
|---|---|
| `make signoff` | both sign-off configurations, every bench at every corner |
| `make layout` | the drawn ring, `build/gds/ringosc.gds` |
| `make osc CORNER=ss` | the oscillator bench |
| `make model-bench CORNER=ff` | the block measurements and the loop model at N = 10 to 16 |
| `make drift CORNER=tt` | the drift bench |
| `make jitter CORNER=tt` | the model bench's block measurements with the ring's ISF and the blocks' noise, and the jitter estimate at N = 16, at any corner (the model bench itself adds it at ss) |
| `make logic-bench`, `make reset` | the logic bench, and the reset test in Icarus |
| `make flow` | the controller through the stock OpenROAD flow, and its slack at the slow and fast corners |
| `make crossings` | every block's deck at the crossings of supply, temperature and passives, into `doc/crossings.md` (about 11 minutes on two cores) |
| `make bench BENCH=cp_int CORNER=ff` | one block deck |
| `make loop-tau CORNER=ss` | the loop bench held 4 us after the step (LOOP_SETTLE_US), with the slow time constant fitted from 1 us after it (LOOP_FIT_FROM_US) beside the model's; about an hour a corner on one core |
| `make loop-behaviour BEHAVIOURAL="cp_int pfd"` | the loop with those blocks replaced by the stand-ins in `bench/behaviour/` |
| `make plots` | `doc/plots/` from the last sign-off run |
| `doc/datasheet.py RUN` | the figures table of `doc/datasheet.md` from the last sign-off run |

CI (`.ci/run`) installs what it uses, runs `make test`, builds the model, the logic bench and the drawn ring, prints the pending list and runs `signoff run` on `signoff/ringosc.toml` and then on `signoff/rovringclock.toml`, and fails unless both end in `SIGNOFF PASS` or `SIGNOFF OPEN`. It prints its wall time and its CPU time.

## Benches

| Bench | What it runs |
|---|---|
| osc | one ngspice run per band with the ring's next stages, stepping vi and vp inside the vi window. Then the frequency against one slewed unit's gate in the band at 800 MHz, the band step and vi_window thresholds that give track_margin, a start-up from a 1 us supply ramp with no initial condition (the rails must run in antiphase at the band's frequency), and the supply pushing at 800 MHz. |
| model | the block measurements at the corner (Vmid and its impedance, passives, pumps per code with their switch charge, leakage, PFD reset, lockwin window, vi_window thresholds, dividers' delay, varactor loads and the ring table), then the model at N = 10, 12, 14 and 16: bandwidth and peaking from a small phase modulation of the reference, each beside the closed-form L(s), and the lock time from a cold start with band search. It also takes the ring's ISF from charge kicks and its devices' noise from .noise at 24 points of the cycle, the noise currents into vp and vi and the reference receiver's edge noise, and integrates them through the loop into the jitter estimate at N = 16, at ss only, where the limit is stated. The ring table is measured at every third band and filled in between, linearly in period. |
| drift | the same measurements plus ring tables at 1.71 V and 125 C and at 1.89 V and -40 C with the corner's process, the slewed-unit curve and bank_driver's ramp (its rail-to-rail time, the dead time before the line moves, the time to at_rail and the preset time). At every N the model locks at one end and drifts to the other over 200 ms, both ways. |
| loop | the whole transistor deck at 800 MHz, brought to lock by short closed-loop probes and stepped 200 ps, and the model's run of the same step from block runs at the same corner |
| logic | the Verilated controller around the model on a fixed plant (`tests/cases/params_tt.txt`), 30 self-checking cases, with the tracking protocol checked at every evaluation of the controller; it has no corners, because only the logic is under test |
| reset | every output of pll_ctrl after reset, in Icarus |
| flow | pll_ctrl through the stock OpenROAD flow for sky130hd, timed after routing at ss 100 C 1.60 V and ff -40 C 1.95 V with a 5% derate (`flow/README.md`) |
| monitor | outbuf with its spine load, dcm_filter, dcm_dac and dcm_comp on one mismatch sample: calibration with cal set, then readings at 40, 50 and 60% at 800 MHz, at 40.4, 51 and 59.6% (between DAC codes) and at 40 and 60% at 500 MHz, and the same sample calibrated and read again with the comparator's pair skewed by a further 3 sigma. Ten samples a corner. |
| offset | refbuf, pfd, lockwin, both pumps, cp_bias, loopfilter and vi_window on one mismatch sample, with vi held at 0.35 V and at VDD - 0.4 V: the reference-to-feedback offset at which the integral pump's charge per cycle, with the leakage on vi, is zero. The ring's varactor leakage comes from a run of the ring at both vi levels. Ten samples a corner, and a fast-hot run (ff, 125 C, 1.71 V). |
| ring | the drawn ring's extraction in band 0 over the vi window with div2, div58 and outbuf as load (`signoff/ringosc.toml`) |
| block decks | one short deck per block in `bench/`, each loading its block with the next stage |

The monitor bench follows the controller's rule exactly. Each reading sweeps the DAC code up until the comparator first says 0, and the duty is 50% + 0.8% x (k_read - k_cal). Calibration and every reading of a sample run in one ngspice session (alterparam and reset), because a second deck with the same seed draws a different die. Each code is held for 20 ns, which the passive sums ahead of the comparator settle in (about 4 ns), and the filter starts near its final level. The true duty is taken at the spine's far end, behind the 100 Ohm and the 1 pF, because that is the clock the PHY receives.

The offset bench gives the static phase error that the loop would show with vi parked at either end of its window, for example at band 0 or 15 where tracking cannot step further. Short passes of four reference cycles read the charge onto vi at three offsets 80 ps apart, and the zero is interpolated or the next pass is centred on it. A 20 ps breakpoint grid over the pump pulses keeps the charge per cycle steady to 0.05 fC.

The loop bench steps the loop from lock, so that the step response is a clean 200 ps phase step. It picks the band by the search rule at vi = vmid and finds the vi that gives 800 MHz within 0.01%, first on the ring with its next stages and then on the whole deck, each read over an even number of ring periods. With the pumps on, the locked vp is not vmid, because the proportional pump leaves its switching charge in vp every cycle. So the bench measures both pumps' charge per cycle at the levels where the loop will lock and presets vp and vi from it, vp a little higher so that it reaches its locked level at the first compared edge. Such a preset is still tens of picoseconds of slow mode from lock. The bench therefore runs up to three short closed-loop probes of the whole deck, each fitted with the model's two time constants (`loopmeas relax`): the lock level and the slow part from a window that starts once the fast part is below 0.1 ps, and the fast part from the cycles ahead of it. The two parts at the first compared edge give the next preset of vi and of the reference, and probing stops once the slow part is within 2 ps. The main run then holds the corrected preset for at least 44 cycles, enough for the fast part to die out and leave 40 cycles ahead of the step, and steps every later reference edge 200 ps earlier. The model runs the same step from block runs at the same band and code, and the shortest run in which it settles into 4 ps of its own lock, 20 cycles inside, with its slow part within 2 ps at the end, plus a tenth sets how long the transistor run lasts after the step.

The start counts as locked when the model's slow time constant times the slope of a line through the last 40 cycles before the step, which is how far a slow mode moving at that slope still has to go, is at most 1 ps (loop_start_locked), and the end of the run is read the same way (loop_settled, at most 2 ps). Overshoot and settling are read about the mean of those 40 pre-step cycles, into 4 ps, or 6 ps where the locked wander exceeds 2 ps, and the model's about its own lock over a run as long as the transistors' after the step. The static phase, wander and power come from the last 20 reference cycles, and the reference spur and the fref/16 spur of vi_window's sampling from the output edge times over the last 32. `make loop-tau CORNER=ss` runs the same bench held 4 us after the step and prints one exponential fitted to the phase error from 1 us after it beside the model's run fitted alike.

The CPU time of every bench is in the CPU time section above and in the datasheet. The model and drift benches measure the ring at every third band (0, 3, 6, 9, 12 and 15) and fill the bands between linearly in period, and the ring-only decks of the loop and osc benches run with KLU, which together took the whole run from 209 core-minutes (12568 CPU seconds) to 181 (10849) in two runs with the same circuits. Each bench's runs go one at a time, because the sign-off already gives each bench one core.

## What is open

`signoff/pending` is the list of every row not met and every part not built yet, with the reason. In short: the PFD and divider noise in the jitter estimate, lockwin at two crossings of the ranges and the dcm_comp deck at one (`doc/crossings.md`), the slewed unit's monotonic curve, and the model's settling agreement at ff.

The slewed unit's curve rises by 94 to 434 ppm just before the unit turns on. The cause is the short switch's channel current near threshold, which pulls its ring node down on every edge while the plate is high, and three attempts at a switch that avoids it are recorded in the design failures.

The model's settling agreement misses at ff: on a locked start the model settles in 1340 ns and the transistors in 1680 ns, 20.24% apart against at most 20%, while tt and ss agree within 4.4 and 2.0%. The transistors' slow tail lies 2 to 3.5 ps below the model's, and they settle 1.2 ps below the mean of the 40 cycles before the step, because the locked interval at ff itself stepped by about 1.4 ps (the step plots at ss and ff in the datasheet, and the design failures). The row is pending with the attempts so far.

The model's slow time constant is not yet within 10% of the transistors' at ss: fitted over the same window after the step, the transistors relax with 0.91 us and the model with 1.22 us (make loop-tau at ss). The probes take their time constants from the model all the same, and each corrects what the one before left: in the sign-off run of 2026-12-24 on 7da639c they took three probes at tt and ff and two at ss. The attempts so far, the integral pump's charge slope and the ring's gains at the locked point, are in the design failures ("The model's slow time constant against the transistors'").

The whole CI run took 245 core-minutes on 7da639c, over the 200 it may take; the loop bench alone took 8780 CPU seconds. Its floor with the present probes is about 5.6 us of whole-deck time a corner at 0.31 to 0.53 CPU s per ns (design failures, "CPU of the loop bench").

Beyond the pending list, these are known and written down here:

- The pump codes are held through tracking steps (design review D1), so after a drift across the whole range the loop gain sits up to five codes from ICP_BASE + band. For ff at N = 10 the model then gives 3.87 MHz and 0.61 dB at the slow end and 1.61 MHz and 1.14 dB at the fast end (`pllmodel bandwidth` on the drift bench's parameter file with the other end's ring table, ICP_BASE moved by the five steps), inside the limits but not at the nominal 2.2 MHz.
- The ring table of the model benches holds each point for about 5 ns, and at ss in band 0 it reads 0.8% below steady ring runs with a vp slope 14% steeper (design failures).
- In the drift runs only the ring moves with supply and temperature. The pumps, the filter, Vmid and the window thresholds stay at the corner's values.
- The loop, ring and osc decks load the spine with l = 4.15 um of res_generic_po and a 22.3 um MIM square (about 103 Ohm and 1.01 pF), the outbuf and monitor decks with 4.033 um and 22.21 um (100 Ohm and 1.00 pF).

## Documents

`doc/datasheet.md` is the datasheet. `doc/design_review.rst` holds the review of the plan and what covers each finding, `doc/failures.md` the design failures met and their fixes, `doc/crossings.md` the block decks at the crossings, `model/README.md` the loop model, `flow/README.md` the controller's flow, and `doc/plots/` the tuning curves, the lock transient, the phase noise by source and the layout with their generator (`doc/plots/make_plots.sh`).
