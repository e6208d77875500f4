# Loop model

The loop model is an event-driven C++ simulation of the whole rovringclock loop, with the Verilated controller (`rtl/pll_ctrl.sv`) in the loop. It is what the bandwidth, peaking, lock-time and drift rows are judged on, and it predicts the transistor loop's response to the 200 ps step. Every number it uses comes from a parameter file that the block benches write at one corner, so a run of the model always belongs to one corner.

`make model` builds `build/bin/pllmodel` (Verilator with `--cc --build -O2`, then g++), and `make test-model` builds and runs the known-answer tests in `tests/test_model.cpp`.

## How it runs

Between events nothing switches, so the plant is advanced in closed form:

- vp sees Rp in series with Vmid's source resistance (zmid), loaded by Cp and the ring's vp varactors (Cvp). Under a constant pump current I it relaxes towards vmid + I (Rp + zmid) with τ = (Rp + zmid)(Cp + Cvp).
- vi sees Ci in parallel with the ring's vi varactors (Cvi). It ramps at (I + ileak_vi)/(Ci + Cvi).
- The ring frequency is linearised in vi and vp at the start of the segment, so f(t) = f0 + a t + b (1 − e^(−t/τ)), and the ring phase is its integral. The time at which the ring completes its next N cycles is found by Newton steps on that integral.

The events are the reference edges, the divided-clock edges (the ring's count plus div_delay), the end of each PFD pulse pair (t_reset after the later of the two edges), lockwin's two sampling times, the controller's reset release, the start and end of each move of bank_driver's ramp bus with the slewed-unit curve's breakpoints in between, and the ends of the drift. Sampling events and the ring's count change no current, so they leave the segment alone. Every other event re-reads the ring table and starts a new segment. A 200 ms drift (1e7 reference cycles) takes about 14 s on one core.

The controller sees clk_ref at every reference edge and fb at every divided-clock edge, in event order, and its outputs act at once on the plant. It reads at_rail as the bus stands at each evaluation, and its own two flops give the synchronizer's delay. pll_ctrl acts only on rising edges, so each clock's falling edge is given together with the other clock's next rising edge.

The logic bench (`bench/logic/`) closes the same loop and changes the plant through a few hooks. A ring table can be scaled (`RingTable::scaled`), the reference's later edges can be moved by any time (`reference.first_edge`), which stops it for a gap or jumps its phase, rst_n can be pulled low at any moment (`Loop::assert_reset`), and a recorder sees every evaluation of the controller's outputs. The plant can also be handed a set of controller outputs before the controller is attached (`Loop::preset_outputs`), which stands for what an unreset controller drives at power-up. The bench builds its own Verilated controller with `--x-initial unique` and starts every flop from a fixed random draw (`make_rtl_controller_random`), while `pllmodel` starts them at 0. Verilator runs an asynchronous reset only on an edge, so a reset pulled at power-up gives each clock one rising edge with rst_n low. That loads the reset values as the silicon's level-sensitive reset would, even with no reference yet.

| Block | Model | Parameters |
|---|---|---|
| reference | edges every 1/fref, with an optional sinusoidal phase modulation | fref |
| pfd | tri-state: up rises on the reference, dn on the divided clock, both fall t_reset after the later | t_reset |
| cp_prop, cp_int | up and down currents of the code in use. At the end of each pulse pair the charge qsw − (I_up − I_dn) t_reset is added, which makes a zero-error cycle leave exactly qsw. | ip_up, ip_dn, ii_up, ii_dn, qsw_p, qsw_i |
| loopfilter, cp_bias | the vp and vi nodes above, vi held at vmid while hold is set | rp, cp, cvp, zmid, vmid, ci, cvi, ileak_vi |
| ringosc | bilinear interpolation of the ring table in vi and vp, blended between neighbouring bands while a unit moves | ring (ring_slow, ring_fast for drift) |
| bank_driver | a line whose s is low follows its t at once. A line whose s is high takes the voltage of a shared ramp bus, and its unit takes effect along the slewed-unit curve. The bus rests at dir's starting rail (VSS with dir high, VDD with dir low) and moves there from anywhere at VDD/`ramp_preset` while no s is set. Once an s is set it holds for `ramp_delay`, then moves to the far rail at VDD/`ramp`. at_rail is high while the bus sits at a rail, and low from when a ramp leaves its rail until `ramp_flag` after s rose (never before the bus arrives). A line whose s falls snaps to its t level. | ramp, ramp_delay, ramp_flag, ramp_preset, unit |
| div2, div58 | a rising edge every N ring cycles, div_delay later | div_delay |
| lockwin | late is taken at t_ref + tw (the divided clock has not arrived), early at t_fb + tw (the reference has not arrived), each held until its next sample | tw |
| vi_window | hi and lo compare vi with the thresholds at each rising edge of wclk and hold | vt_hi, vt_lo |
| monitor | dout = 1 when duty + offset > 37.6 % + 0.8 % k, with duty taken as 50 % while cal is set | duty and offset are options |

A file needs only the records that the analysis at hand uses, and a record it uses and cannot find stops the run with an error. So does any line the reader cannot parse, a repeated record, and a ring grid with a missing point. A slewed band step needs all four ramp records and the unit curve, and the drift analysis looks for them before it starts. A file without ramp_preset can still switch dir, since with no s set the bus only matters to a later slewed step.

## Conventions

Phase error is t_fb − t_ref at the PFD inputs, so it is positive when the divided clock is late, which makes up longer than dn. A higher band means more bank capacitance and a lower frequency. Both pump codes are ICP_BASE + band (6 + band unless given), saturating at 31, set as acquisition starts and held through tracking steps.

## What the model leaves out

- The pumps hold their current over the vi window (0.35 V to VDD − 0.4 V). Beyond it the up current falls linearly to zero at VDD and the down current to zero at 0 V, taken at the node's voltage at the start of each segment.
- Outside its grid the ring table is carried on linearly from the end cells, and the frequency is never taken below 10 MHz.
- The model and drift benches run the ring at every third band (0, 3, 6, 9, 12 and 15) and fill the bands between them linearly in period (`params fill`), because each unit adds the same capacitance. On the full tables of the drawn ring from a CI run of 2026-12-22 that still measured every band (extracted ring, every corner and both drift ends) the filled periods lay within 0.28% of the measured ones.
- qsw_i is the charge of the pulses alone. The leakage on vi flows at all times, with the pumps on or off.
- vi_window sees vi directly, without its 0.5 µs input filter, because vi moves over milliseconds while the band is tracked.
- The slewed-unit curve measured for one unit stands for all of them. The bus moves linearly after a fixed dead time, the moving line follows it without the follower's offset, and at_rail has no 15 mV band, so a line handed back at the far rail moves by nothing at all.
- In a drift run only the ring table moves with supply and temperature. The pumps, the filter and the thresholds stay at the corner's values.
- The monitor plant has no filter dynamics and its comparator has no noise.

## Analyses

| Command | Run | Figures |
|---|---|---|
| `pllmodel bandwidth PARAMS --n N [--icp-base B]` | band by the search rule at vi = vp = vmid, started at its locked point, 40 µs to settle, then a 10 ps phase modulation of the reference from 20 kHz to 20 MHz (12 points a decade, refined at the peak and at −3 dB) | band, bw_mhz, peaking_db, bw_closed_mhz, peaking_closed_db, gain_kp_per_s, gain_ki_per_s2, zeta, fp_mhz, ring_kp_per_v, ring_ki_per_v, static_phase_ps |
| `pllmodel step PARAMS --n N --band B (--vi V --vp V --start-error PS \| --step PS) [--length US] [--trace FILE] [--icp-base B] [--settle-band PS] [--about PS\|lock] [--fit-from US [--fit-to US]]` | fixed band, pumps on, vi and vp preset, first reference edge at the given phase error, 20 µs unless given. With --step the run starts from the model's own locked point, with the reference moved that far earlier. Overshoot and settling are taken about the mean of the last 20 cycles, or about the error that --about gives (`lock`: the model's own locked point), and settling is into ±10 ps unless --settle-band gives another band. The trace holds the phase error at every reference edge. With --fit-from, one exponential is fitted to the errors from that time after the step on, as loopmeas expfit does for the transistors. | start_error_ps, peak_error_ps, settling_ns, settled_cycles, static_phase_ps, lock_wander_ps, mean_phase_ps, settle_us_predicted and end_distance_ps (where the run is long enough to give them), cycles, slow_tau_us, fast_tau_us, slow_vi_mv_per_ps, fast_vi_mv_per_ps, and with --fit-from fit_tau_us, fit_tau_low_us, fit_tau_high_us and fit_rms_ps |
| `pllmodel lock PARAMS --n N [--duty PCT] [--offset PCT]` | controller from reset with vi and vp at vmid, N written during precharge, then 20 µs in lock | lock_time_us, band, lock_drops, monitor_cal_code, monitor_duty_code, monitor_duty_pct |
| `pllmodel drift PARAMS --n N --from slow\|fast [--trace FILE]` | cold lock on ring_slow (or ring_fast), 100 µs, then the ring moves linearly to the other table over 200 ms, then 40 ms more. The trace holds the phase error at one reference edge in 500 and at every edge that moved it by over 1 ps. | drift_excursion_ps, drift_lock_drops, drift_steps, drift_band_start, drift_band_end, drift_band_limit, drift_locked_at_end |
| `pllmodel summary PARAMS` | bandwidth and cold lock at N = 10, 12, 14, 16 | per-case figures, then bw_min_mhz, bw_max_mhz, peaking_max_db, lock_time_max_us, lock_drops and the closed-form bw_closed_min_mhz, bw_closed_max_mhz, peaking_closed_max_db |
| `pllmodel drift-summary PARAMS` | drift both ways at N = 10, 12, 14, 16 | per-case figures, then drift_excursion_ps and drift_lock_drops |
| `pllmodel jitter PARAMS --noise FILE [--n N] [--spectrum FILE]` | the noise sources of FILE through the closed-form loop at the locked point of N (16 unless given), integrated from 10 kHz to 25 MHz. The spectrum holds each source's closed-loop phase noise. | jitter_n, jitter_carrier_mhz, jitter_SOURCE_ps for each source, jitter_rms_ps |

The closed-form figures come from L(s) = [Kp/(1 + s/ωp) + Ki/s] e^(−sT/2)/s with Kp = Ip (Rp + zmid) kp fref, Ki = Ii ki fref/(Ci + Cvi) and ωp = 1/((Rp + zmid)(Cp + Cvp)). Ip and Ii are the means of the up and down currents at the code, and kp and ki are (1/f) ∂f/∂vp and (1/f) ∂f/∂vi from the ring table at the locked point. The model's sampled loop comes out about 10% below the closed form in bandwidth. The tests check the model against the same loop worked out in z, which it matches within 0.1%, so the difference belongs to the continuous approximation.

The step figures use the definitions of `tools/loopmeas`, through the same `lock_figures` code. settle_us_predicted is the shortest run after the step, in whole reference cycles and never under 40, whose last 20 cycles come after the last excursion beyond the settling band and whose last 40 cycles show a slow mode within 2 ps of its end: the slow time constant times the slope of a line through them (end_distance_ps). That is the length the transistor loop run needs. It is not printed when the run ends before that length.

slow_tau_us and fast_tau_us are the time constants of the closed form's two poles at the locked point, the roots of s² + Kp s + Ki (both 2/Kp where the roots are complex). In the slow mode vi and the phase error e move together, and since dvi/dt = Ii fref e/(Ci + Cvi), vi's part is slow_vi_mv_per_ps = −Ii fref τslow/(Ci + Cvi) per picosecond of e, and fast_vi_mv_per_ps is the same with τfast. The loop bench uses the four to correct its preset from short probes. The model carries no branch of vi_window, whose followers put only two gates on vi (about 20 fF of the 8.2 pF there).

In a drift run, drift_excursion_ps is the largest distance of the phase error from its running mean, where the mean starts 20 µs before the drift and every sample counts only while LOCK is set. drift_steps counts band changes after the first lock, and drift_band_limit reports whether the controller's band-limit status bit was set at any of its readings, taken every millisecond.

## Results on the test parameter files

These figures come from the model alone, run on `tests/cases/params_tt.txt` and `params_ss.txt`. Those files are test inputs written by hand (through `tests/cases/params_generate.sh`), with numbers near the first transistor loop, and are not bench parameters. They show that the model and the controller work together. They are not the design's figures.

| Figure | tt | ss |
|---|---|---|
| Band for 800 MHz | 2 | 0 |
| Bandwidth, least and largest over N (MHz) | 2.30, 2.35 | 2.13, 2.37 |
| Same, closed form (MHz) | 2.56, 2.63 | 2.37, 2.66 |
| Largest peaking (dB), model and closed form | 0.62, 0.65 | 0.53, 0.55 |
| Lock time, longest over N (µs) | 14.07 | 14.25 |
| Drift excursion, worst (ps) | 9.96 | 11.74 |
| LOCK drops in all drift runs | 0 | 0 |
| 200 ps step at N = 16 from the model's locked point (`pllmodel step --step 200`): peak (ps), settling into 10 ps (ns) | 13.9, 780 | 10.9, 620 |
| settle_us_predicted at N = 16, with its end distance (ps) | 2.62, 1.98 | 1.04, 1.52 |

`pllmodel summary` took 61 s of one core for each file. At tt with N = 12 the controller keeps band 4 where the search rule on the table gives band 5, because the two bands sit 0.3% apart in distance from 600 MHz, well inside the count's 0.8% resolution.

## Random jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so random jitter is an estimate. The model bench measures the noise of each source at the corner and writes it to `noise.txt`, and `pllmodel jitter` carries every source to the output through the same closed-form L(s) that gives the closed-form bandwidth, at the band and locked point of N = 16 at 800 MHz. The jitter of a noiseless transient run is never reported as random jitter.

Each source becomes a one-sided timing noise density S_t(f) at the output (s²/Hz), and jitter_rms_ps is the root of its integral from 10 kHz to 25 MHz, summed in power over the sources. One radian of output phase is 1/(2π f0) of time, with f0 = N fref.

| Source | Record in noise.txt | Measured by | S_t(f) at the output |
|---|---|---|---|
| ring | `ring HZ DBC` | ISF from charge kicks and `.noise` of the ring's devices at 24 bias points over a cycle (measure_ring_noise) | 2 L(f)/(2π f0)² · \|1/(1 + L)\|² |
| filter, on vp | `current vp filter HZ A_RTHZ` | short-circuit noise current into vp held at vmid, pumps idle: Rp, Vmid through Rp, idle pumps (measure_tuning_noise) | S_i \|Z_p\|² kp²/ω² · \|1/(1 + L)\|² |
| pumps, on vp | `pulsed vp pumps HZ A_RTHZ` | what the same current gains with both switches on, as in the reset overlap | as above, times t_reset fref |
| filter and pumps, on vi | `current vi filter`, `pulsed vi pumps` | the same on vi | S_i kᵢ²/(ω² (ω(Ci + Cvi))²) · \|1/(1 + L)\|², pulsed times t_reset fref |
| reference | `timing reference HZ S_RTHZ` | refbuf's output noise at its threshold over the slope of its edge (measure_reference_noise) | S_t,in · \|L/(1 + L)\|² |

Here Z_p = (Rp + zmid)/(1 + jω(Rp + zmid)(Cp + Cvp)), and kp and kᵢ are (1/f) ∂f/∂vp and (1/f) ∂f/∂vi from the ring table at the locked point. A noise current moves the node, the node moves the ring's frequency, and the loop then high-passes the resulting phase like the ring's own. An edge's timing noise at the PFD input is followed by the output below the bandwidth, so it is low-passed. In time units the output takes the input's timing noise unscaled, which is the factor N on phase.

The ring's L(f) follows the paper on phase noise in CMOS ring oscillators (sections II and IV.B). White noise is weighted by the ISF squared over the cycle, and flicker by the cycle mean of the ISF times the noise amplitude. The kicks and the `.noise` deck run in the band that `params nearest` picks for 800 MHz, with vi where the ring table puts 800 MHz at vp = VDD/2, so Γdc, which sets the flicker upconversion and moves strongly with vi, belongs to the locked point. One node's ISF stands for all six.

The pumps' noise flows only while a pulse is on. In lock both pulses last about t_reset each reference cycle, so the stationary density with both switches on is scaled by the duty t_reset fref, which holds for offsets well below fref. Bias noise reaches the pump currents through vbn to vcp, so it sits in the pump records, and Vmid's noise reaches vp through Rp, so it sits in the filter records.

The reference record counts the whole output noise of refbuf at its switching point (integrated from 1 kHz to 10 GHz) and divides it by refo's slope between 40 and 60% of VDD. Each rising edge takes its own sample, so the edge variance σ² is spread flat up to fref/2 (S_t = 2σ²/fref). That is an upper bound, since the edge crosses the threshold in tens of picoseconds.

The estimate leaves out the PFD's own timing noise and the dividers', which have no static switching point for `.noise`, the noise of the ring's varactors on vp and vi, and the comparators of vi_window beyond their idle inputs on vi. The ISF of the tuning nodes is taken as the ring table's static sensitivity, which holds for offsets far below the ring's frequency.

