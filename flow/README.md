# Controller implementation

The controller (pll_ctrl) goes through the stock OpenROAD flow scripts for sky130hd, from the RTL in rtl/ to a routed and filled block. We then time the routed block ourselves, one Liberty corner at a time, with the parasitics that the flow extracts in its final step. `make flow` runs it into build/flow, and the sign-off runs the same script as the bench flow, which prints three figures:

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup or recovery slack over the slow and fast corners |
| hold_slack_ns | worst hold or removal slack over the slow and fast corners |
| route_violations | DRC violations left by the detailed router, plus nets that break the antenna rule |

The script fails when the flow stops, when a report is missing or when a figure can't be read. The timing step also fails when `check_setup` finds an unclocked register or an unconstrained port or endpoint, because such logic would otherwise pass untimed. `make test-flow` checks the parsing on made-up run folders.

## Files

| File | Contents |
|---|---|
| config.mk | design settings for the flow |
| constraint.sdc | clocks, derates and port timing |
| run.sh | the flow, then the timing at each corner |
| slack.tcl | OpenSTA on 6_final.odb and 6_final.spef at one corner |
| figures.sh | the three figures from a finished run folder |

## Settings

The flow repairs timing only at the corners it is given, so it gets both extremes as CORNERS = slow fast. The slow corner is sky130_fd_sc_hd__ss_100C_1v60 and the fast one sky130_fd_sc_hd__ff_n40C_1v95, both from the PDK. The kit has no hd Liberty at 125 °C, so the slow corner is 25 °C cooler than the project's ss corner, at a supply 0.11 V lower. The fast corner's 1.95 V is above the project's 1.89 V. Hold is repaired with a margin of 0.1 ns (HOLD_SLACK_MARGIN).

The core is square at 40% utilisation with a placement density of 0.6. With the named-line tracking the controller has 281 flip-flops, and the flow gave a die of about 191 µm by 191 µm (36,400 µm²) with 16,970 µm² of cells, 49% utilisation after repair, and it routes clean. Both corners are timed with the flow's one OpenRCX extraction, at nominal wire RC. Synthesis reads the SystemVerilog through slang. The IR drop analysis of the final step is switched off and no GDS is streamed, to keep the run short.

## Constraints

| Clock | Period | Reason |
|---|---|---|
| clk_ref | 20 ns | the 50 MHz reference |
| fb | 4.5 ns | 2.2 GHz, above the fastest band, divided by the smallest N of 10 |

The two clocks are asynchronous. Every crossing goes through Gray code and two-flop synchronizers, and the watchdog terms of en, lock and lol act without the reference by design. Derates of 1.05 (late) and 0.95 (early) apply to every cell and net. The setup uncertainty is 0.2 ns and the hold uncertainty 0.05 ns.

| Ports | Delay (max, min) | Reason |
|---|---|---|
| early, late | 2.0, 0.5 ns | lockwin changes them only in the first 2 ns after the reference edge |
| vi_hi, vi_lo, dout | 10, 0.5 ns | latched comparators, clocked by our wclk and dclk and read one reference cycle later |
| at_rail | 10, 10 ns | bank_driver's ramp flag, a level with no timing to the reference that only a two-flop synchronizer reads, placed in the middle of the cycle |
| addr, wdata, we | 6, 0.5 ns | the host drives the register port from the same reference and gets 30% of the period |
| rdata | 6, 0 ns | output delay, the host samples on the next reference edge |
| therm, slew, dir, icp_p, icp_i, nsel, en, hold, cal, dac, dclk, wclk, lock, lol | 10, 0 ns | output delay, the analog blocks take them as levels that must settle in the first half of the cycle |
| rst_n | false path | it only clears the two reset synchronizers |

Inputs are driven by sky130_fd_sc_hd__buf_2 and outputs carry 20 fF.

## Run time

One run of `make flow` on 2026-12-22 took 331 s of CPU (322 s user, 9 s system) on one thread, before the named-line tracking. The flow bench on 2026-12-23, with it, took 1076 s (1061 s user, 15 s system) on a machine on which the same earlier design also took 900 to 1000 s, so most of the difference is the machine. More than half of it is pin access, which the stock scripts compute twice (in global and in detailed routing), at 80 to 100 s each for about 150 distinct cell placements. Neither 25% utilisation, one site of cell padding nor the area-oriented synthesis script brought the run under 5 minutes.
