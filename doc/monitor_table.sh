#!/usr/bin/env bash
# The duty-cycle monitor's readings over the mismatch samples of each corner, as the markdown
# table of the datasheet's monitor section: for each case the lowest and highest reading and
# the worst error, from the monitor bench's command logs of a sign-off run.
# usage: doc/monitor_table.sh RUN_FOLDER   (for example build/signoff/rovringclock)
set -euo pipefail

run=${1:?usage: doc/monitor_table.sh RUN_FOLDER}
spec=$run/spec/monitor
[ -d "$spec" ] || { echo "monitor_table: no monitor folder in $run" >&2; exit 1; }

cases="800_40:40% at 800 MHz
800_40h:40.4% at 800 MHz
800_50:50% at 800 MHz
800_51:51% at 800 MHz
800_60h:59.6% at 800 MHz
800_60:60% at 800 MHz
500_40:40% at 500 MHz
500_60:60% at 500 MHz
skewed_800_40:40% at 800 MHz, comparator skewed by 3 sigma
skewed_800_60:60% at 800 MHz, comparator skewed by 3 sigma"

echo "| Case | tt: reading, worst error (%) | ss: reading, worst error (%) | ff: reading, worst error (%) |"
echo "|---|---|---|---|"
while IFS=: read -r key label; do
  line="| $label"
  for corner in tt ss ff; do
    logs=$(find "$spec" -mindepth 2 -maxdepth 2 -path "*/${corner}_sample_*/command.log" | sort)
    [ -n "$logs" ] || { echo "monitor_table: no samples at $corner" >&2; exit 1; }
    # shellcheck disable=SC2086
    cell=$(awk -v r="reading_${key}_pct" -v e="error_${key}_pct" '
      FNR == 1 { files++ }
      $1 == r && $2 == "=" { n++; if (nr == 0 || $3 < lo) lo = $3; if (nr == 0 || $3 > hi) hi = $3; nr++ }
      $1 == e && $2 == "=" { ne++; a = $3 < 0 ? -$3 : $3; if (a > worst) worst = a }
      END { if (nr != files || ne != files) exit 1; printf "%.1f to %.1f, %.2f", lo, hi, worst }' $logs) ||
      { echo "monitor_table: case $key is missing from a sample at $corner" >&2; exit 1; }
    line+=" | $cell"
  done
  echo "$line |"
done <<< "$cases"
