#!/usr/bin/env bash
# Command-line tests of loopmeas on the cases in tests/cases
set -u

binary=${1:-}
cases=$(cd "$(dirname "$0")/cases" && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

if [ -z "$binary" ] || [ ! -x "$binary" ]; then
    echo "FAIL setup: loopmeas binary '$binary' is missing or not executable"
    exit 1
fi

pass() { echo "PASS $1"; }

fail() {
    echo "FAIL $1: $2"
    failures=$((failures + 1))
}

# run NAME ARGUMENTS: keeps stdout and stderr under NAME and the status in $status
run() {
    local name=$1
    shift
    "$binary" "$@" >"$scratch/$name.out" 2>"$scratch/$name.err"
    status=$?
}

# expect_figures NAME "figure value tolerance"...: exactly these figures, each in range
expect_figures() {
    local name=$1
    shift
    local out="$scratch/$name.out"
    if [ "$status" -ne 0 ]; then
        fail "$name" "exit $status: $(head -n 1 "$scratch/$name.err")"
        return
    fi
    local lines
    lines=$(wc -l <"$out")
    if [ "$lines" -ne $# ]; then
        fail "$name" "$lines lines printed, expected $#"
        return
    fi
    local spec figure expected tolerance
    for spec in "$@"; do
        read -r figure expected tolerance <<<"$spec"
        if ! awk -v key="$figure" -v want="$expected" -v tol="$tolerance" '
            $1 == key { seen++; got = $3; ok = (NF == 3 && $2 == "=" && got ~ /^-?[0-9.]+(e[-+][0-9]+)?$/) }
            END {
                if (seen != 1 || !ok) exit 1
                diff = got - want
                if (diff < 0) diff = -diff
                exit !(diff <= tol)
            }' "$out"; then
            fail "$name" "$figure: expected $expected within $tolerance, output: $(tr '\n' ';' <"$out")"
            return
        fi
    done
    pass "$name"
}

# expect_lines NAME COUNT "line value tolerance"...: plain numbers, one a line
expect_lines() {
    local name=$1
    local count=$2
    shift 2
    local out="$scratch/$name.out"
    if [ "$status" -ne 0 ]; then
        fail "$name" "exit $status: $(head -n 1 "$scratch/$name.err")"
        return
    fi
    if [ "$(wc -l <"$out")" -ne "$count" ]; then
        fail "$name" "$(wc -l <"$out") lines printed, expected $count"
        return
    fi
    local spec line expected tolerance
    for spec in "$@"; do
        read -r line expected tolerance <<<"$spec"
        if ! awk -v row="$line" -v want="$expected" -v tol="$tolerance" '
            NR == row { got = $1; ok = (NF == 1 && got ~ /^-?[0-9.]+(e[-+][0-9]+)?$/) }
            END { diff = got - want; if (diff < 0) diff = -diff; exit !(ok && diff <= tol) }' "$out"; then
            fail "$name" "line $line: expected $expected within $tolerance, got '$(sed -n "${line}p" "$out")'"
            return
        fi
    done
    pass "$name"
}

# expect_failure NAME FRAGMENT: a clean non-zero exit, nothing on stdout, one line on stderr
expect_failure() {
    local name=$1
    local fragment=$2
    local err="$scratch/$name.err"
    if [ "$status" -eq 0 ]; then
        fail "$name" "exit 0, expected a failure"
    elif [ "$status" -gt 2 ]; then
        fail "$name" "exit $status, expected 1 or 2"
    elif [ -s "$scratch/$name.out" ]; then
        fail "$name" "printed '$(head -n 1 "$scratch/$name.out")' on stdout"
    elif [ "$(wc -l <"$err")" -ne 1 ]; then
        fail "$name" "$(wc -l <"$err") lines on stderr, expected 1"
    elif ! grep -qF -- "$fragment" "$err"; then
        fail "$name" "stderr '$(cat "$err")' lacks '$fragment'"
    else
        pass "$name"
    fi
}

clock="$cases/clock.txt"
loop="$cases/loop.txt"
bands="$cases/bands.txt"
loop_columns=(--ref 'v(ref)' --fb 'v(fb)' --out 'v(out)' --supply 'i(vdd)')

# freq
run freq_clock freq "$clock" 'v(ck)' --from 0 --to 41n
expect_figures freq_clock "freq_mhz 250 1e-6"

run freq_half_swing freq "$clock" 'v(ckh)' --from 0 --to 4.1e-8
expect_figures freq_half_swing "freq_mhz 250 1e-6"

run freq_threshold freq "$clock" 'v(ck)' --from 4.5n --to 30n --threshold 0.45
expect_figures freq_threshold "freq_mhz 250 1e-6"

run freq_too_few_edges freq "$clock" 'v(ck)' --from 0 --to 4n
expect_failure freq_too_few_edges "1 rising edges"

run freq_window_outside freq "$clock" 'v(ck)' --from 0 --to 50n
expect_failure freq_window_outside "outside the data"

run freq_missing_column freq "$clock" 'v(x)' --from 0 --to 41n
expect_failure freq_missing_column "no column 'v(x)'"

run freq_missing_option freq "$clock" 'v(ck)' --from 0
expect_failure freq_missing_option "missing option --to"

run freq_unknown_option freq "$clock" 'v(ck)' --from 0 --to 41n --window 3
expect_failure freq_unknown_option "unknown option --window"

run freq_bad_value freq "$clock" 'v(ck)' --from 0 --to 41x
expect_failure freq_bad_value "'41x' is not a number"

# periods alternating 1.2 and 1.3 ns: an odd count is biased either way, an even one is not
alternating="$cases/alternating.txt"
run freq_alternating_odd freq "$alternating" 'v(ck)' --from 0.5n --to 15n
expect_figures freq_alternating_odd "freq_mhz 802.92 0.005"

run freq_alternating_even freq "$alternating" 'v(ck)' --from 0.5n --to 15n --even
expect_figures freq_alternating_even "freq_mhz 800 1e-6"

run freq_alternating_odd_late freq "$alternating" 'v(ck)' --from 1.5n --to 14n
expect_figures freq_alternating_odd_late "freq_mhz 796.46 0.005"

run freq_alternating_even_late freq "$alternating" 'v(ck)' --from 1.5n --to 14n --even
expect_figures freq_alternating_even_late "freq_mhz 800 1e-6"

run freq_even_too_few freq "$alternating" 'v(ck)' --from 0.5n --to 2.5n --even
expect_failure freq_even_too_few "after an even count"

# edges
run edges_rise edges "$clock" 'v(ck)'
expect_lines edges_rise 10 "1 1e-9 1e-18" "2 5e-9 1e-18" "10 37e-9 1e-18"

run edges_fall edges "$clock" 'v(ck)' --fall
expect_lines edges_fall 10 "1 2.5e-9 1e-18" "2 6.5e-9 1e-18" "10 38.5e-9 1e-18"

run edges_threshold edges "$clock" 'v(ck)' --threshold 0.45
expect_lines edges_threshold 10 "1 0.975e-9 1e-18" "2 4.975e-9 1e-18"

run edges_none edges "$clock" 'v(ck)' --threshold 2.0
expect_failure edges_none "no edges"

# loop
run loop_step loop "$loop" "${loop_columns[@]}" --vdd 1.8 --fref 50e6 --spur-last 16
expect_figures loop_step "start_error_ps 200 1e-3" "peak_error_ps 21 1e-3" "settling_ns 100 1e-4" \
    "settled_cycles 20 0" "lock_wander_ps 9 1e-3" "static_phase_ps 30 1e-3" "window_halves_ps 0.8 1e-3" "ref_spur_dbc -44.036 0.05" \
    "spur_fref16_dbc -51.996 0.05" "power_mw 9 1e-5" "mean_phase_ps 30 1e-3" "cycles 26 0"

run loop_from_last loop "$loop" "${loop_columns[@]}" --vdd 'v(vdd)' --fref 50meg --from 50n --last 10 \
    --spur-last 16
expect_figures loop_from_last "start_error_ps 22 1e-3" "peak_error_ps 1.6 1e-3" "settling_ns 40 1e-4" \
    "settled_cycles 20 0" "lock_wander_ps 0.6 1e-3" "static_phase_ps 30.4 1e-3" "window_halves_ps 0.8 1e-3" \
    "ref_spur_dbc -44.036 0.05" "spur_fref16_dbc -51.996 0.05" "power_mw 8.75 1e-5" "mean_phase_ps 30.4 1e-3" \
    "cycles 23 0"

run loop_supply loop "$loop" "${loop_columns[@]}" --vdd 1.7 --fref 50e6 --spur-last 16
expect_figures loop_supply "start_error_ps 200 1e-3" "peak_error_ps 21 1e-3" "settling_ns 100 1e-4" \
    "settled_cycles 20 0" "lock_wander_ps 9 1e-3" "static_phase_ps 30 1e-3" "window_halves_ps 0.8 1e-3" "ref_spur_dbc -44.036 0.05" \
    "spur_fref16_dbc -51.996 0.05" "power_mw 8.5 1e-5" "mean_phase_ps 30 1e-3" "cycles 26 0"

# default windows: 20 periods for the phase figures and 32 for the spurs
run loop_long loop "$cases/loop_long.txt" "${loop_columns[@]}" --vdd 1.8 --fref 50e6
expect_figures loop_long "start_error_ps 200 1e-3" "peak_error_ps 22.5 1e-3" "settling_ns 120 1e-4" \
    "settled_cycles 34 0" "lock_wander_ps 1.5 1e-3" "static_phase_ps 31.5 1e-3" "window_halves_ps 3 1e-3" "ref_spur_dbc -48.473 0.05" \
    "spur_fref16_dbc -45.974 0.05" "power_mw 9 1e-5" "mean_phase_ps 31.5 1e-3" "cycles 41 0"

# overshoot and settling about a given level, 1 ps above the final mean, into 4 ps: the
# overshoot grows by that picosecond and the last edge outside the band is index 6
run loop_about loop "$loop" "${loop_columns[@]}" --vdd 1.8 --fref 50e6 --spur-last 16 --about 31 --band 4
expect_figures loop_about "start_error_ps 200 1e-3" "peak_error_ps 22 1e-3" "settling_ns 120 1e-4" \
    "settled_cycles 19 0" "lock_wander_ps 9 1e-3" "static_phase_ps 30 1e-3" "window_halves_ps 0.8 1e-3" \
    "ref_spur_dbc -44.036 0.05" "spur_fref16_dbc -51.996 0.05" "power_mw 9 1e-5" "mean_phase_ps 30 1e-3" "cycles 26 0"

# the same level below the mean: the overshoot shrinks, and index 6 is still the last outside 4 ps
run loop_about_below loop "$loop" "${loop_columns[@]}" --vdd 1.8 --fref 50e6 --spur-last 16 --about 29 --band 4
expect_figures loop_about_below "start_error_ps 200 1e-3" "peak_error_ps 20 1e-3" "settling_ns 120 1e-4" \
    "settled_cycles 19 0" "lock_wander_ps 9 1e-3" "static_phase_ps 30 1e-3" "window_halves_ps 0.8 1e-3" \
    "ref_spur_dbc -44.036 0.05" "spur_fref16_dbc -51.996 0.05" "power_mw 9 1e-5" "mean_phase_ps 30 1e-3" "cycles 26 0"

run loop_bad_band loop "$loop" "${loop_columns[@]}" --vdd 1.8 --fref 50e6 --spur-last 16 --band -4
expect_failure loop_bad_band "--band"

run loop_bad_about loop "$loop" "${loop_columns[@]}" --vdd 1.8 --fref 50e6 --spur-last 16 --about x
expect_failure loop_bad_about "'x' is not a number"

run loop_short loop "$cases/loop_short.txt" "${loop_columns[@]}" --vdd 1.8 --fref 50e6
expect_failure loop_short "need 33"

run loop_long_no_output loop "$cases/loop_long.txt" --ref 'v(ref)' --fb 'v(fb)' --out 'v(fbgap)' \
    --supply 'i(vdd)' --vdd 1.8 --fref 50e6
expect_failure loop_long_no_output "no column 'v(fbgap)'"

run loop_bad_spur_last loop "$cases/loop_long.txt" "${loop_columns[@]}" --vdd 1.8 --fref 50e6 --spur-last 20
expect_failure loop_bad_spur_last "--spur-last"

run loop_missing_feedback loop "$loop" --ref 'v(ref)' --fb 'v(fbgap)' --out 'v(out)' --supply 'i(vdd)' \
    --vdd 1.8 --fref 50e6 --spur-last 16
expect_failure loop_missing_feedback "no feedback edge within half a reference period"

run loop_wrong_fref loop "$loop" "${loop_columns[@]}" --vdd 1.8 --fref 50 --spur-last 16
expect_failure loop_wrong_fref "does not match --fref"

run loop_too_few_cycles loop "$loop" "${loop_columns[@]}" --vdd 1.8 --fref 50e6 --last 30 --spur-last 16
expect_failure loop_too_few_cycles "need 31"

run loop_missing_supply loop "$loop" --ref 'v(ref)' --fb 'v(fb)' --out 'v(out)' --supply 'i(vx)' \
    --vdd 1.8 --fref 50e6 --spur-last 16
expect_failure loop_missing_supply "no column 'i(vx)'"

run loop_bad_vdd loop "$loop" "${loop_columns[@]}" --vdd 'v(vx)' --fref 50e6 --spur-last 16
expect_failure loop_bad_vdd "neither a number nor a column"

run loop_from_outside loop "$loop" "${loop_columns[@]}" --vdd 1.8 --fref 50e6 --from 600n --spur-last 16
expect_failure loop_from_outside "outside the data"

run loop_bad_last loop "$loop" "${loop_columns[@]}" --vdd 1.8 --fref 50e6 --last 2.5 --spur-last 16
expect_failure loop_bad_last "--last"

# average of a column: ten periods at 37.5% of 1.8 V, less the half ramp that a
# rise at 41 ns would have had
run average_clock average "$clock" 'v(ck)' --from 1n --to 41n
expect_figures average_clock "average 0.6744375 1e-6"

run average_outside average "$clock" 'v(ck)' --from 1n --to 50n
expect_failure average_outside "outside the data"

run average_missing_column average "$clock" 'v(nothing)' --from 1n --to 41n
expect_failure average_missing_column "no column 'v(nothing)'"

# opposite sides: ck is above 1 V for 1.4889 ns of each 4 ns and ckh never is; at 0.45 V the
# two cross 25 ps apart on each of the 19 edges inside the window
run opposite_high opposite "$clock" 'v(ck)' 'v(ckh)' --from 1n --to 41n --threshold 1.0
expect_figures opposite_high "opposite 0.3722222 1e-6"

run opposite_low opposite "$clock" 'v(ckh)' 'v(ck)' --from 1n --to 41n --threshold 0.45
expect_figures opposite_low "opposite 0.011875 1e-6"

run opposite_outside opposite "$clock" 'v(ck)' 'v(ckh)' --from 1n --to 50n --threshold 0.9
expect_failure opposite_outside "outside the data"

run opposite_missing_column opposite "$clock" 'v(ck)' 'v(nothing)' --from 1n --to 41n --threshold 0.9
expect_failure opposite_missing_column "no column 'v(nothing)'"

# window ahead of a step
run window_long window "$cases/loop_long.txt" --ref 'v(ref)' --fb 'v(fb)' --from 400n --to 590n
expect_figures window_long "mean_phase_ps 32.7 1e-3" "lock_wander_ps 2.7 1e-3" "cycles 10 0" "halves_ps -0.6 1e-3" \
    "slope_ps_per_us 8.181818 1e-4"

# a window that falls: the sign of the halves and of the slope turns
run window_falling window "$cases/loop_long.txt" --ref 'v(ref)' --fb 'v(fb)' --from 590n --to 790n
expect_figures window_falling "mean_phase_ps 30.3 1e-3" "lock_wander_ps 2.7 1e-3" "cycles 10 0" "halves_ps 0.6 1e-3" \
    "slope_ps_per_us -8.181818 1e-4"

# the slow mode's distance from lock: 1.2 us times 8.18 ps/us, rising or falling
run window_distance window "$cases/loop_long.txt" --ref 'v(ref)' --fb 'v(fb)' --from 400n --to 590n --tau 1.2u
expect_figures window_distance "mean_phase_ps 32.7 1e-3" "lock_wander_ps 2.7 1e-3" "cycles 10 0" "halves_ps -0.6 1e-3" \
    "slope_ps_per_us 8.181818 1e-4" "lock_distance_ps 9.818182 1e-4"
run window_distance_falling window "$cases/loop_long.txt" --ref 'v(ref)' --fb 'v(fb)' --from 590n --to 790n --tau 1.2u
expect_figures window_distance_falling "mean_phase_ps 30.3 1e-3" "lock_wander_ps 2.7 1e-3" "cycles 10 0" \
    "halves_ps 0.6 1e-3" "slope_ps_per_us -8.181818 1e-4" "lock_distance_ps 9.818182 1e-4"
run window_distance_bad window "$cases/loop_long.txt" --ref 'v(ref)' --fb 'v(fb)' --from 400n --to 590n --tau -1u
expect_failure window_distance_bad "--tau must be a positive time"

# two modes with known time constants: 50 ps lock, 20 ps slow and 30 ps fast at the first edge
relaxing=$cases/relaxing.txt
run relax_known relax "$relaxing" --ref 'v(ref)' --fb 'v(fb)' --origin 2n --tau-slow 1.2u --tau-fast 0.12u
expect_figures relax_known "lock_ps 50 0.05" "slow_ps 20 0.15" "fast_ps 30 0.3" "first_error_ps 100 1e-3" \
    "fit_rms_ps 0 0.02" "window_start_us 0.7 1e-6" "window_cycles 115 0"

# a slow time constant twice too long moves the level by picoseconds
run relax_doubled relax "$relaxing" --ref 'v(ref)' --fb 'v(fb)' --origin 2n --tau-slow 2.4u --tau-fast 0.12u
if [ "$status" -eq 0 ] && awk '$1 == "lock_ps" { d = $3 - 50; exit !(d > 2 || d < -2) }' "$scratch/relax_doubled.out"; then
    pass relax_doubled
else
    fail relax_doubled "a doubled slow time constant left the level within 2 ps: $(tr '\n' ';' <"$scratch/relax_doubled.out")"
fi

run relax_skip relax "$relaxing" --ref 'v(ref)' --fb 'v(fb)' --origin 2n --tau-slow 1.2u --tau-fast 0.12u --skip 4
expect_figures relax_skip "lock_ps 50 0.05" "slow_ps 20 0.15" "fast_ps 30 0.3" "first_error_ps 100 1e-3" \
    "fit_rms_ps 0 0.02" "window_start_us 0.7 1e-6" "window_cycles 115 0"

run relax_skip_zero relax "$relaxing" --ref 'v(ref)' --fb 'v(fb)' --origin 2n --tau-slow 1.2u --tau-fast 0.12u --skip 0
expect_failure relax_skip_zero "--skip must be a whole number of at least 1"

run relax_swapped relax "$relaxing" --ref 'v(ref)' --fb 'v(fb)' --origin 2n --tau-slow 0.1u --tau-fast 0.12u
expect_failure relax_swapped "the slow one the longer"

run relax_short relax "$relaxing" --ref 'v(ref)' --fb 'v(fb)' --origin 2n --tau-slow 1.2u --tau-fast 0.6u --min-window 40
expect_failure relax_short "falls below the limit only at"

run relax_missing relax "$relaxing" --ref 'v(ref)' --fb 'v(fb)' --origin 2n --tau-fast 0.12u
expect_failure relax_missing "missing option --tau-slow"

# one exponential with its time constant free, from 1 us on
run expfit_known expfit "$relaxing" --ref 'v(ref)' --fb 'v(fb)' --from 1.01u --origin 2n
if [ "$status" -eq 0 ] && awk '$1 == "tau_us" { t = $3 } $1 == "lock_ps" { l = $3 } $1 == "amplitude_ps" { a = $3 }
      END { exit !(t > 1.194 && t < 1.206 && l > 49.9 && l < 50.1 && a > 19.8 && a < 20.2) }' "$scratch/expfit_known.out"; then
    pass expfit_known
else
    fail expfit_known "expected 1.2 us, 50 ps and 20 ps: $(tr '\n' ';' <"$scratch/expfit_known.out")"
fi

run expfit_short expfit "$cases/loop_long.txt" --ref 'v(ref)' --fb 'v(fb)' --from 0 --to 100n
expect_failure expfit_short "needs 8"

run window_outside window "$cases/loop_long.txt" --ref 'v(ref)' --fb 'v(fb)' --from 400n --to 900n
expect_failure window_outside "outside the data"

run window_missing_feedback window "$loop" --ref 'v(ref)' --fb 'v(fbgap)' --from 0 --to 500n
expect_failure window_missing_feedback "no feedback edge"

# lock point from block records
run lockpoint_up lockpoint "$cases/lock_params.txt" --code 8 --fref 50e6
expect_figures lockpoint_up "static_phase_pred_ps 6 1e-6" "qi_zero_fc -0.03 1e-9" "qp_lock_fc 5.75 1e-6" \
    "vmid_v 0.9 0" "vp_lock_v 0.908769 1e-6"

run lockpoint_down lockpoint "$cases/lock_params.txt" --code 9 --fref 50meg
expect_figures lockpoint_down "static_phase_pred_ps -15.5556 1e-4" "qi_zero_fc 0.07 1e-9" \
    "qp_lock_fc 3.25778 1e-5" "vmid_v 0.9 0" "vp_lock_v 0.904968 1e-6"

run lockpoint_missing lockpoint "$cases/lock_params_missing.txt" --code 8 --fref 50e6
expect_failure lockpoint_missing "no record 'qsw_i 8'"

run lockpoint_garbled lockpoint "$cases/lock_params_garbled.txt" --code 8 --fref 50e6
expect_failure lockpoint_garbled "'4e-6x' is not a number"

run lockpoint_no_code lockpoint "$cases/lock_params.txt" --code 7 --fref 50e6
expect_failure lockpoint_no_code "no record 'ip_up 7'"

run lockpoint_bad_code lockpoint "$cases/lock_params.txt" --code 8.5 --fref 50e6
expect_failure lockpoint_bad_code "--code"

run lockpoint_missing_file lockpoint "$cases/nonexistent.txt" --code 8 --fref 50e6
expect_failure lockpoint_missing_file "cannot open"

# phases

# expect_phases NAME COUNT "line time error"...: the listed lines of the phase table, in range
expect_phases() {
    local name=$1 count=$2
    shift 2
    local out="$scratch/$name.out"
    if [ "$status" -ne 0 ]; then
        fail "$name" "exit $status: $(head -n 1 "$scratch/$name.err")"
        return
    fi
    if [ "$(wc -l <"$out")" -ne "$count" ]; then
        fail "$name" "$(wc -l <"$out") lines, expected $count"
        return
    fi
    local spec line time error
    for spec in "$@"; do
        read -r line time error <<<"$spec"
        if ! sed -n "${line}p" "$out" | awk -v t="$time" -v e="$error" \
            '{ exit !(NF == 2 && ($1 - t) ^ 2 < 1e-24 && ($2 - e) ^ 2 < 1e-4) }'; then
            fail "$name" "line $line is '$(sed -n "${line}p" "$out")', expected $time $error"
            return
        fi
    done
    pass "$name"
}

run phases_step phases "$loop" --ref 'v(ref)' --fb 'v(fb)'
expect_phases phases_step 26 "1 2e-9 200" "2 22e-9 120" "5 82e-9 9" "26 502e-9 30"

run phases_from phases "$loop" --ref 'v(ref)' --fb 'v(fb)' --from 50n
expect_phases phases_from 23 "1 62e-9 22"

run phases_missing_column phases "$loop" --ref 'v(ref)' --fb 'v(nothing)'
expect_failure phases_missing_column "no column 'v(nothing)'"

# bands
run bands_table bands "$bands" --vmid 0.9
expect_figures bands_table "f_low_mhz 189 1e-6" "f_high_mhz 999 1e-6" "overlap_min_pct -1.11111 1e-4" \
    "c0_over_cu 4.5 1e-5" "c15_over_c0 4.33333 1e-5" "reach_min_steps 0.495 1e-5"

run bands_missing_band bands "$cases/bands_missing.txt" --vmid 0.9
expect_failure bands_missing_band "band 7 has no points"

run bands_garbled bands "$cases/bands_garbled.txt" --vmid 0.9
expect_failure bands_garbled "line 16"

run bands_wrong_vmid bands "$bands" --vmid 0.8
expect_failure bands_wrong_vmid "no point at vi = vp = Vmid"

run bands_missing_file bands "$cases/nonexistent.txt" --vmid 0.9
expect_failure bands_missing_file "cannot open"

# broken tables
run table_missing freq "$cases/nonexistent.txt" 'v(a)' --from 0 --to 1n
expect_failure table_missing "cannot open"

run table_directory freq "$cases" 'v(a)' --from 0 --to 1n
expect_failure table_directory "directory"

run table_empty freq "$cases/empty.txt" 'v(a)' --from 0 --to 1n
expect_failure table_empty "empty file"

run table_header_only freq "$cases/header_only.txt" 'v(a)' --from 0 --to 1n
expect_failure table_header_only "fewer than two data rows"

run table_no_time freq "$cases/no_time.txt" 'v(a)' --from 0 --to 1n
expect_failure table_no_time "must begin with 'time'"

run table_short_row freq "$cases/short_row.txt" 'v(a)' --from 0 --to 1n
expect_failure table_short_row "line 3"

run table_bad_number freq "$cases/bad_number.txt" 'v(a)' --from 0 --to 1n
expect_failure table_bad_number "line 4"

run table_time_repeats freq "$cases/time_repeats.txt" 'v(a)' --from 0 --to 1n
expect_failure table_time_repeats "line 4"

# usage
run help --help
if [ "$status" -eq 0 ] && grep -q "loopmeas loop FILE" "$scratch/help.out"; then
    pass help
else
    fail help "exit $status or no usage text"
fi

run no_command
expect_failure no_command "no command"

run unknown_command spectrum "$clock"
expect_failure unknown_command "unknown command 'spectrum'"

[ "$failures" -eq 0 ]
