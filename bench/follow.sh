#!/usr/bin/env bash
# follow.sh LOG COMMAND...: runs COMMAND and prints LOG as it grows. signoff keeps a command
# bench's output in the bench's folder, so a long bench would print nothing until it ends.
set -euo pipefail
[ $# -ge 2 ] || { echo "usage: follow.sh LOG COMMAND..." >&2; exit 2; }
log=$1
shift
rm -f "$log"
"$@" &
pid=$!
tail -n +1 -F --pid="$pid" "$log" 2> /dev/null &
follower=$!
status=0
wait "$pid" || status=$?
wait "$follower" 2> /dev/null || true
exit "$status"
