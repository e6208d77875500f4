#!/usr/bin/env bash
# CPU seconds of each command bench at each corner of a sign-off run, from the user and system
# times that the benches write for every ngspice run (NAME.time), as a markdown table.
# usage: doc/cpu_table.sh RUN_FOLDER   (for example build/signoff/rovringclock)
set -euo pipefail

run=${1:?usage: doc/cpu_table.sh RUN_FOLDER}
spec=$run/spec
[ -d "$spec" ] || { echo "cpu_table: no spec folder in $run" >&2; exit 1; }

# sum FOLDER...: the seconds of every NAME.time under the folders, or nothing without one
sum() {
  local files
  files=$(find "$@" -name '*.time' -type f 2>/dev/null | sort)
  [ -n "$files" ] || return 0
  # shellcheck disable=SC2086
  awk 'NF != 2 || $1 !~ /^[0-9.]+$/ || $2 !~ /^[0-9.]+$/ { bad = FILENAME; exit 1 }
       { total += $1 + $2 }
       END { if (bad != "") { print "cpu_table: unreadable " bad > "/dev/stderr"; exit 1 }
             printf "%.0f", total }' $files
}

echo "| Bench | tt | ss | ff | All |"
echo "|---|---|---|---|---|"
found=0
for bench in $(cd "$spec" && find . -mindepth 1 -maxdepth 1 -type d | sed 's|^\./||' | sort); do
  line="| $bench"
  any=0
  for corner in tt ss ff; do
    folders=$(find "$spec/$bench" -mindepth 1 -maxdepth 1 -type d \( -name "$corner" -o -name "${corner}_*" \) | sort)
    value=""
    if [ -n "$folders" ]; then
      # shellcheck disable=SC2086
      value=$(sum $folders)
    fi
    [ -n "$value" ] && any=1
    line+=" | ${value:--}"
  done
  all=$(sum "$spec/$bench")
  if [ "$any" = 1 ]; then
    echo "$line | $all |"
    found=1
  else
    echo "| $bench | no times written | | | |"
  fi
done
if [ -d "$run/faults" ]; then
  all=$(sum "$run/faults")
  [ -z "$all" ] || { echo "| planted faults' reruns | | | | $all |"; found=1; }
fi
[ "$found" = 1 ] || { echo "cpu_table: no NAME.time file under $spec" >&2; exit 1; }
