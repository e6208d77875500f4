# rovringclock

rovringclock is an integer-N, dual-path charge-pump PLL for SKY130. It multiplies a 50 MHz reference by N = 10, 12, 14 or 16 and drives 500 to 800 MHz into the clock spine of a memory PHY. The oscillator is a three-stage pseudo-differential inverter ring with cross-coupled latches. It switches rail to rail from the 1.8 V supply with no current source in the ring and is tuned only by capacitance: small MOS capacitors on the proportional path, larger ones on the integral path and a 4-bit MIM bank for the band. A duty-cycle monitor reads the clock delivered to the spine.

Every analog block is a hand-written transistor subcircuit in `spice/`, one block a file, with the kit's resistors and capacitors. The loop closes on transistors at the typical, slow and fast corners. The controller (SystemVerilog), the C++ loop model and the drawn oscillator core are not built yet; they are listed below under what is open.

## Block diagram

```
ref ─► refbuf ─┬─► pfd ─┬─ up/dn ─► cp_prop ─► vp ─┐                  ┌─► outbuf ─► clk_out ─ 100 Ω ─ 1 pF spine
               │    ▲   └─ up/dn ─► cp_int ──► vi ─┤ loopfilter       │      └─ mon, monb ─► dcm_filter ─► dcm_comp ◄─ dcm_dac
               │    │              cp_bias (vmid) ─┘                  │
               │    └─ fb ◄─ div58 ◄─ div2 ◄────────── ringosc ───────┘
               ├─► lockwin ◄─ up/dn                band[3:0] ▲
               └─► refl (logic clock)
```

`spice/pll_core.spice` instantiates every block and the estimated wiring between them. Its ports are the reference pin, the clock to the logic, the feedback clock, the lock-window flags, the band, both pump codes, the divider select, en, hold, cal, the monitor's DAC code, clock and decision, and the spine output.

## Results

The figures below come from one `signoff run signoff/rovringclock.toml` of this tree (2026-12-21). Every circuit figure is from the schematic transistors with estimated wiring loads; nothing is extracted from a layout yet, and no figure comes from the model, which is not built. The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C).

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Lowest band frequency (MHz) | at most 500 | 267.0 | 195.9 | 401.6 | schematic, osc bench |
| Highest band frequency (MHz) | at least 800 | 1212.5 | 952.2 | 1671.8 | schematic, osc bench |
| Least overlap of adjacent bands (%) | at least 20 | 70.9 | 66.5 | 74.3 | schematic, osc bench |
| C0/Cu, C(15)/C(0) | reported | 5.87, 3.55 | 5.27, 3.84 | 6.61, 3.27 | schematic, osc bench |
| Least reach to a neighbouring band (steps) | design aim 0.75 | 0.87 | 0.77 | 0.84 | schematic, osc bench |
| Band for 800 MHz, kp and ki at vmid (1/V) | | 2, 0.057, 0.371 | 0, 0.076, 0.496 | 6, 0.039, 0.246 | schematic, osc bench |
| Start error of the step (ps) | at least 150 | 200.0 | 200.2 | 200.1 | transistors, loop bench |
| Lock wander, last 20 cycles (ps) | at most 25 | 8.8 | 9.6 | 1.7 | transistors, loop bench |
| Static phase error (ps) | at most 150 | 44.6 | 23.5 | 93.5 | transistors, loop bench |
| Reference spur (dBc) | at most -35 | -49.1 | -57.5 | -44.0 | transistors, loop bench |
| Power with the monitor running (mW) | at most 14 at tt | 8.95 | 7.20 | 11.70 | transistors, loop bench |
| Overshoot after the step, settling to 10 ps (ps, us) | model rows pending | 134, 2.58 | 255, 2.58 | 126, 2.46 | transistors, loop bench |
| Vmid source impedance to 14 MHz (ohm) | at most 1500 | 446 | 959 | 223 | schematic, cp_bias deck |
| Pump current over the vi window, worst (%) | at most 10 | 1.10 | 1.47 | 1.11 | schematic, cp_prop and cp_int decks |
| Monitor filter ripple (% of duty) | at most 0.01 | 0.0043 | 0.0027 | 0.0073 | schematic, dcm_filter deck |
| DAC threshold error (steps of 0.8%) | at most 0.375 | 0.085 | 0.102 | 0.075 | schematic, dcm_dac deck |

The static phase error and the overshoot come mostly from the pumps' switching charge, which the pumps' own decks did not show with their ideal drivers. With the real PFD driving them, the proportional pump leaves a few fC a cycle in vp even at zero phase error, which is a frequency offset the moment the pumps are enabled (see the design failures). The rows are met, and the step response itself is judged only against the model, which is still to come.

Every row of the specification that needs the model, the logic, the monitor bench or the offset bench is not measured yet and stands on the pending list.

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

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A, combined models), g++ and make, and `signoff`, the project's sign-off command. gnuplot is only needed to redraw the plots. Only a `signoff` run that ends in `SIGNOFF PASS` is signed off. Until the open items below are built, a full run ends in `SIGNOFF OPEN`, which means that everything that failed is on the pending list.

Two commands set everything up in a fresh clone:

| Command | What it does |
|---|---|
| `make loop` | the main job: builds the measurement tools and runs the closed transistor loop at 800 MHz at typical (`CORNER=ss` or `ff` for the others) |
| `make test` | builds the measurement tools and runs their unit and command-line tests |

Other targets: `make signoff` runs every bench at every corner, `make osc CORNER=ss` runs the oscillator bench, `make bench BENCH=cp_int CORNER=ff` runs one block deck, `make loop-behaviour BEHAVIOURAL="cp_int pfd"` runs the loop with those blocks replaced by the behavioural stand-ins in `bench/behaviour/`, and `make plots` redraws `doc/plots/` from the last sign-off run. CI (`.ci/run`) installs what it uses, runs `make test`, prints the pending list and runs `signoff run signoff/rovringclock.toml`, and fails unless the last line is `SIGNOFF PASS` or `SIGNOFF OPEN`.

## How the loop bench runs

The loop bench (`bench/loop.sh`) starts the loop in lock, so that the start is a clean 200 ps phase step. At each corner it first picks the band by the search rule: a successive approximation at vi = vmid, then the nearer of the final band and its slower neighbour. It then finds the vi that gives 800 MHz within 0.01%. The search runs first on the ring with its next stages, bracketed by the window ends, with secant steps and bisection whenever a step leaves the bracket, and is then finished on the whole deck, whose vmid and pump leakage differ slightly. The last whole-deck run also gives the divided-clock edge times, so the main run can place the reference 200 ps ahead of a divided-clock edge at the PFD. en rises 10 ns before that edge, and the run lasts 3 us after it.

The main run is the whole transistor deck: `pll_core` with the spine load (100 ohm of res_generic_po and 1 pF of cap_mim_m3_1), the reference through 50 ohm with 100 ps edges, the monitor's comparator clocked at 12.5 MHz with its DAC code counting between decisions, and 100 fF of logic load on the reference clock. `tools/loopmeas` then takes the phase error at the PFD inputs on every reference edge and the figures of the last 20 reference cycles. Because the main run took 18 to 20 CPU minutes a corner, the whole transistor loop stays the sign-off run; the two-run scheme of the specification was not needed.

CPU time of the benches in that run, in seconds of one core (ngspice single-threaded, the three corners run in parallel):

| Bench | tt | ss | ff |
|---|---|---|---|
| loop, main run of 3.05 us | 1163 | 1102 | 1285 |
| loop, CPU rate of the whole deck from its 60 ns preset runs (s per simulated us) | 615 | 508 | 603 |

The whole sign-off run took 25.7 minutes of wall time on 8 cores.

## What is open

`signoff/pending` is the list of every row not met and every part not built yet, with the reason. In short: the controller and its bench, reset test and flow; the loop model, the ISF and phase-noise tools and every model row (bandwidth, peaking, lock time, jitter, the model's agreement with the transistors); the monitor and offset benches; the drawn oscillator core; the four faults; the crossing runs; and the drift of supply and temperature after lock, which a fixed band cannot follow (see the design review).

## Documents

`doc/design_review.rst` holds the review of the plan and what covers each finding, `doc/failures.md` the design failures met and their fixes, and `doc/plots/` the tuning curves and the lock transient at tt with their generator (`doc/plots/make_plots.sh`).
