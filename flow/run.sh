#!/usr/bin/env bash
# Controller through the stock OpenROAD flow, then its worst slack at the slow and fast corners
set -euo pipefail
cd "$(dirname "$0")/.."

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
orfs=$work/orfs
results=$orfs/results/sky130hd/pll_ctrl/base
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$orfs" "$work"/sta_*.log
mkdir -p "$orfs"

# Stock flow up to the final report, without the GDS
# Yosys's abc hangs under a long TMPDIR, so it gets /tmp.
if ! TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=1 \
        "$orfs/logs/sky130hd/pll_ctrl/base/6_report.log" >"$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log"
    fail "the stock flow stopped, see $work/flow.log"
fi

# Timing, one corner a session
for corner in ss_100C_1v60 ff_n40C_1v95; do
    log=$work/sta_$corner.log
    if ! FLOW_LIBERTY=$liberty_dir/sky130_fd_sc_hd__$corner.lib FLOW_ODB=$results/6_final.odb \
            FLOW_SPEF=$results/6_final.spef FLOW_SDC=$PWD/flow/constraint.sdc \
            openroad -no_init -no_splash -exit flow/slack.tcl >"$log" 2>&1; then
        tail -n 5 "$log"
        fail "timing at $corner stopped, see $log"
    fi
done

bash flow/figures.sh "$work"
