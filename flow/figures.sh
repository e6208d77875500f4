#!/usr/bin/env bash
# Slack and routing figures from a finished flow run folder
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ $# -eq 1 ] || fail "usage: figures.sh RUN_FOLDER"
work=$1
logs=$work/orfs/logs/sky130hd/pll_ctrl/base
reports=$work/orfs/reports/sky130hd/pll_ctrl/base

# Routing: the router's last count, or its report if that lists more, plus antenna nets
route_json=$logs/5_2_route.json
drc_report=$reports/5_route_drc.rpt
[ -f "$route_json" ] || fail "no detailed route metrics in $route_json"
[ -f "$drc_report" ] || fail "no detailed route DRC report in $drc_report"
drc=$(jq -e '."detailedroute__route__drc_errors"' "$route_json" 2>/dev/null) ||
    fail "no DRC count in $route_json"
antenna=$(jq -e '."detailedroute__antenna__violating__nets"' "$route_json" 2>/dev/null) ||
    fail "no antenna count in $route_json"
[[ $drc =~ ^[0-9]+$ && $antenna =~ ^[0-9]+$ ]] || fail "unreadable counts in $route_json"
listed=$(grep -c '^violation type' "$drc_report" || true)
if [ "$listed" -gt "$drc" ]; then
    drc=$listed
fi

# Slack: worst of the two corners
setup=""
hold=""
for corner in ss_100C_1v60 ff_n40C_1v95; do
    log=$work/sta_$corner.log
    [ -f "$log" ] || fail "no timing log for $corner"
    corner_setup=$(sed -n 's/^slack_setup //p' "$log")
    corner_hold=$(sed -n 's/^slack_hold //p' "$log")
    [[ $corner_setup =~ ^-?[0-9]+\.[0-9]+$ && $corner_hold =~ ^-?[0-9]+\.[0-9]+$ ]] ||
        fail "no slack in $log"
    setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a + 0 < b + 0) ? a : b }')
    hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a + 0 < b + 0) ? a : b }')
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((drc + antenna))"
