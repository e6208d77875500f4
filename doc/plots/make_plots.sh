#!/usr/bin/env bash
# Generates doc/plots/tuning_tt.png and doc/plots/lock_tt.png from the osc and loop
# runs of a sign-off at tt, doc/plots/phase_noise_ss.png from the model bench at ss and
# doc/plots/step_ss.png and doc/plots/step_ff.png from the loop bench at ss and ff (the run
# folders can be given as arguments).
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
osc=${1:-$root/build/signoff/rovringclock/spec/osc/tt}
loop=${2:-$root/build/signoff/rovringclock/spec/loop/tt}
model=${3:-$root/build/signoff/rovringclock/spec/model/ss}
loop_ss=${4:-$root/build/signoff/rovringclock/spec/loop/ss}
loop_ff=${5:-$root/build/signoff/rovringclock/spec/loop/ff}
run=${PLOT_RUN:-the last sign-off run}
meas=$root/build/bin/loopmeas
out=$root/doc/plots
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

for file in "$osc/table.txt" "$loop/main.txt" "$loop/main.sp" "$loop/model_trace.txt" "$loop/command.log" \
  "$model/jitter_spectrum.txt" "$model/command.log" "$loop_ss/main.txt" "$loop_ss/model_trace.txt" \
  "$loop_ss/model_step.fig" "$loop_ss/command.log" "$loop_ff/main.txt" "$loop_ff/model_trace.txt" \
  "$loop_ff/model_step.fig" "$loop_ff/command.log"; do
  [ -s "$file" ] || { echo "missing $file" >&2; exit 1; }
done
command -v gnuplot >/dev/null || { echo "gnuplot is missing" >&2; exit 1; }
make -s -C "$root" tools

# tuning curves, one line per band
sort -k1,1n -k2,2g "$osc/table.txt" | awk '
  $1 != band { if (NR > 1) printf "\n\n"; band = $1 }
  { print $2, $4 }' > "$work/tuning.dat"

gnuplot <<EOF
set terminal pngcairo size 640,420 font ",10"
set output "$out/tuning_tt.png"
set title "Ring tuning at tt, bands 0 to 15 (extracted ring, osc bench)"
set xlabel "vi (V)"
set ylabel "frequency (MHz)"
set grid
set key off
set yrange [200:1300]
set arrow from graph 0, first 500 to graph 1, first 500 nohead dt 2
set arrow from graph 0, first 800 to graph 1, first 800 nohead dt 2
plot for [b=0:15] "$work/tuning.dat" index b using 1:2 with linespoints pt 7 ps 0.5
EOF

# lock transient: phase error at the PFD per reference edge, and the control voltages
first=$(awk '/^ven / { gsub(/n/, "", $6); print $6 * 1e-9 }' "$loop/main.sp")
"$meas" phases "$loop/main.txt" --ref "v(xcore.refo)" --fb "v(fb)" --from "$first" > "$work/phase.dat"
awk 'NR > 1 && NR % 50 == 0 { print $1, $6, $7 }' "$loop/main.txt" > "$work/control.dat"

# figure NAME FILE: the value of 'NAME = number' in a bench's log or figure file
figure() {
  awk -v key="$1" '$1 == key && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2" || {
    echo "no $1 in $2" >&2; exit 1; }
}

# the model's run starts at the stepped edge at the PFD
step_edge() {
  "$meas" edges "$1/main.txt" "v(xcore.refo)" | awk -v t="$(figure step_at_ns "$1/command.log")" \
    '$1 > t * 1e-9 { print $1; found = 1; exit } END { exit !found }' || { echo "no stepped edge in $1" >&2; exit 1; }
}
stop=$(tail -n 1 "$loop/main.txt" | awk '{ print $1 }')
awk -v t0="$(step_edge "$loop")" -v stop="$stop" '!/^#/ && t0 + $1 <= stop { print t0 + $1, $2 }' \
  "$loop/model_trace.txt" > "$work/model.dat"

gnuplot <<EOF
set terminal pngcairo size 640,520 font ",10"
set output "$out/lock_tt.png"
set multiplot layout 2,1 title "800 MHz lock and a 200 ps reference step at tt, $run (extracted ring, schematic blocks, loop bench)"
set grid
set key off
set ylabel "phase error (ps)"
set xrange [0:*]
set key top right
plot "$work/phase.dat" using (\$1 * 1e6):2 title "transistors" with linespoints pt 7 ps 0.4, \
     "$work/model.dat" using (\$1 * 1e6):2 title "model" with lines lw 1.5
set key off
set xlabel "time (us)"
set ylabel "control voltage (V)"
set key top right
plot "$work/control.dat" using (\$1 * 1e6):2 title "vp" with lines, \
     "" using (\$1 * 1e6):3 title "vi" with lines
unset multiplot
EOF
# closed-loop phase noise by source, the vp and vi parts of a source summed
awk '
  NR == 1 {
    for (k = 2; k <= NF; k++) { name = $k; sub(/_v[pi]$/, "", name); source[k] = name
      if (!(name in seen)) { seen[name] = ++count; order[count] = name } }
    printf "hz"; for (k = 1; k <= count; k++) printf " %s", order[k]; printf "\n"; next }
  { delete power
    for (k = 2; k <= NF; k++) power[source[k]] += 10 ^ ($k / 10)
    printf "%s", $1; for (k = 1; k <= count; k++) printf " %.3f", 10 * log(power[order[k]]) / log(10); printf "\n" }
' "$model/jitter_spectrum.txt" > "$work/phase_noise.dat"
sources=$(head -n 1 "$work/phase_noise.dat" | wc -w)
total=$(awk '$1 == "jitter_rms_ps" { printf "%.2f", $3 }' "$model/command.log")
[ -n "$total" ] || { echo "no jitter_rms_ps in $model/command.log" >&2; exit 1; }

gnuplot <<EOF
set terminal pngcairo size 640,420 font ",10"
set output "$out/phase_noise_ss.png"
set title "Phase noise by source, 800 MHz at ss, $total ps rms (ISF and .noise estimate)"
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set grid
set key bottom left
set xrange [1e4:2.5e7]
plot for [k=2:$sources] "$work/phase_noise.dat" using 1:k title columnhead(k) with lines lw 1.5
EOF
# both step trajectories of one corner, each about its own lock: the transistors' about the
# mean of the 40 cycles before the step, the model's about its locked point
# step_plot CORNER LOOP_FOLDER: writes doc/plots/step_CORNER.png
step_plot() {
  local corner=$1 folder=$2 step peak_diff settling_diff band
  step=$(step_edge "$folder")
  "$meas" phases "$folder/main.txt" --ref "v(xcore.refo)" --fb "v(fb)" --from "$step" |
    awk -v t0="$step" -v lock="$(figure locked_phase_ps "$folder/command.log")" \
      '{ printf "%.6g %.4f\n", ($1 - t0) * 1e6, $2 - lock }' > "$work/step_transistors.dat"
  awk -v lock="$(figure locked_phase_ps "$folder/model_step.fig")" '!/^#/ { printf "%.6g %.4f\n", $1 * 1e6, $2 - lock }' \
    "$folder/model_trace.txt" > "$work/step_model.dat"
  peak_diff=$(figure model_peak_diff_pct "$folder/command.log")
  settling_diff=$(figure model_settling_diff_pct "$folder/command.log")
  band=$(figure settle_band_ps "$folder/command.log")
  gnuplot <<EOF2
set terminal pngcairo size 640,560 font ",10"
set output "$out/step_$corner.png"
set multiplot layout 2,1 title "200 ps reference step at $corner, $run\nmodel against transistors: peak ${peak_diff}%, settling ${settling_diff}% apart"
set grid
set xlabel "time after the step (us)"
set ylabel "error about lock (ps)"
set key top right
plot "$work/step_transistors.dat" using 1:2 title "transistors (extracted ring, loop bench)" with linespoints pt 7 ps 0.4, \
     "$work/step_model.dat" using 1:2 title "model" with lines lw 1.5
set yrange [-30:30]
set arrow from graph 0, first $band to graph 1, first $band nohead dt 2
set arrow from graph 0, first -$band to graph 1, first -$band nohead dt 2
plot "$work/step_transistors.dat" using 1:2 title "transistors, settling band dashed" with linespoints pt 7 ps 0.4, \
     "$work/step_model.dat" using 1:2 title "model" with lines lw 1.5
unset multiplot
EOF2
}
step_plot ss "$loop_ss"
step_plot ff "$loop_ff"
echo "wrote $out/tuning_tt.png, $out/lock_tt.png, $out/phase_noise_ss.png, $out/step_ss.png and $out/step_ff.png"
