#!/usr/bin/env bash
# Known-answer and failure tests of flow/figures.sh on made-up run folders
set -euo pipefail
cd "$(dirname "$0")/.."

scratch=$(mktemp -d "${TMPDIR:-/tmp}/flow_figures.XXXXXX")
trap 'rm -rf "$scratch"' EXIT
failures=0

# Run folder from slack and route values
make_run() {
    local dir=$1 ss_setup=$2 ss_hold=$3 ff_setup=$4 ff_hold=$5 drc=$6 antenna=$7 listed=$8
    local logs=$dir/orfs/logs/sky130hd/pll_ctrl/base
    local reports=$dir/orfs/reports/sky130hd/pll_ctrl/base
    mkdir -p "$logs" "$reports"
    printf '{\n\t"detailedroute__route__drc_errors__iter:0": 594,\n\t"detailedroute__route__drc_errors": %s,\n\t"detailedroute__antenna__violating__nets": %s\n}\n' \
        "$drc" "$antenna" >"$logs/5_2_route.json"
    : >"$reports/5_route_drc.rpt"
    for ((i = 0; i < listed; i++)); do
        printf 'violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1, 1) - (2, 2) on Layer met1\n' \
            >>"$reports/5_route_drc.rpt"
    done
    printf 'Startpoint: x\nslack_setup %s\nslack_hold %s\n' "$ss_setup" "$ss_hold" >"$dir/sta_ss_100C_1v60.log"
    printf 'Startpoint: x\nslack_setup %s\nslack_hold %s\n' "$ff_setup" "$ff_hold" >"$dir/sta_ff_n40C_1v95.log"
}

expect() {
    local name=$1 dir=$2 wanted=$3 got
    if ! got=$(bash flow/figures.sh "$dir" 2>"$scratch/stderr"); then
        echo "FAIL $name: figures.sh stopped: $(cat "$scratch/stderr")"
        failures=$((failures + 1))
    elif [ "$got" != "$wanted" ]; then
        echo "FAIL $name: got"
        echo "$got"
        failures=$((failures + 1))
    else
        echo "ok   $name"
    fi
}

expect_failure() {
    local name=$1 dir=$2 out status=0
    out=$(bash flow/figures.sh "$dir" 2>"$scratch/stderr") || status=$?
    if [ "$status" -eq 0 ] || [ -n "$out" ] || [ "$(wc -l <"$scratch/stderr")" -ne 1 ]; then
        echo "FAIL $name: status $status, output '$out', stderr '$(cat "$scratch/stderr")'"
        failures=$((failures + 1))
    else
        echo "ok   $name"
    fi
}

# Known answers
make_run "$scratch/base" 0.1647 0.2487 2.9285 0.1138 0 0 0
expect "setup at slow, hold at fast" "$scratch/base" \
    $'setup_slack_ns = 0.1647\nhold_slack_ns = 0.1138\nroute_violations = 0'

make_run "$scratch/swapped" 3.0000 0.0500 -0.2500 0.4000 0 0 0
expect "setup at fast, hold at slow, negative" "$scratch/swapped" \
    $'setup_slack_ns = -0.2500\nhold_slack_ns = 0.0500\nroute_violations = 0'

make_run "$scratch/violations" 1.0 1.0 1.0 1.0 3 2 3
expect "DRC and antenna counts add" "$scratch/violations" \
    $'setup_slack_ns = 1.0\nhold_slack_ns = 1.0\nroute_violations = 5'

make_run "$scratch/listed" 1.0 1.0 1.0 1.0 1 0 4
expect "report lists more than the count" "$scratch/listed" \
    $'setup_slack_ns = 1.0\nhold_slack_ns = 1.0\nroute_violations = 4'

# Missing and garbled inputs
expect_failure "empty run folder name" ""

make_run "$scratch/no_json" 1.0 1.0 1.0 1.0 0 0 0
rm "$scratch/no_json/orfs/logs/sky130hd/pll_ctrl/base/5_2_route.json"
expect_failure "route metrics missing" "$scratch/no_json"

make_run "$scratch/no_drc_key" 1.0 1.0 1.0 1.0 0 0 0
sed -i '/"detailedroute__route__drc_errors"/d' "$scratch/no_drc_key/orfs/logs/sky130hd/pll_ctrl/base/5_2_route.json"
expect_failure "DRC count missing" "$scratch/no_drc_key"

make_run "$scratch/text_drc" 1.0 1.0 1.0 1.0 '"many"' 0 0
expect_failure "DRC count not a number" "$scratch/text_drc"

make_run "$scratch/garbled_json" 1.0 1.0 1.0 1.0 0 0 0
echo '{ "detailedroute__route__drc_errors": ' >"$scratch/garbled_json/orfs/logs/sky130hd/pll_ctrl/base/5_2_route.json"
expect_failure "route metrics garbled" "$scratch/garbled_json"

make_run "$scratch/no_report" 1.0 1.0 1.0 1.0 0 0 0
rm "$scratch/no_report/orfs/reports/sky130hd/pll_ctrl/base/5_route_drc.rpt"
expect_failure "DRC report missing" "$scratch/no_report"

make_run "$scratch/no_fast" 1.0 1.0 1.0 1.0 0 0 0
rm "$scratch/no_fast/sta_ff_n40C_1v95.log"
expect_failure "fast timing log missing" "$scratch/no_fast"

make_run "$scratch/no_hold" 1.0 1.0 1.0 1.0 0 0 0
sed -i '/slack_hold/d' "$scratch/no_hold/sta_ss_100C_1v60.log"
expect_failure "hold slack missing" "$scratch/no_hold"

make_run "$scratch/text_slack" 1.0 1.0 INF 1.0 0 0 0
expect_failure "slack not a number" "$scratch/text_slack"

make_run "$scratch/twice" 1.0 1.0 1.0 1.0 0 0 0
echo "slack_setup 0.5000" >>"$scratch/twice/sta_ff_n40C_1v95.log"
expect_failure "slack printed twice" "$scratch/twice"

if [ "$failures" -ne 0 ]; then
    echo "$failures figures tests failed" >&2
    exit 1
fi
