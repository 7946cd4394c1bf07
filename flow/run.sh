#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh               Sequencer through the stock ORFS flow
# -----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

export SEQUENCER_SDC=$root/flow/constraint.sdc

# Flow
# One core, because the flow runs in CI beside the ngspice benches.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log"
    echo "flow: ORFS stopped, see build/flow/flow.log" >&2
    exit 1
fi

# Routed timing, one corner a session
for corner in slow fast; do
    case $corner in
        slow) lib=$kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    rm -f "$work/slack_$corner.rpt"
    if ! SLACK_LIB=$lib SLACK_RESULTS=$results SLACK_REPORT=$work/slack_$corner.rpt \
            openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" \
            > "$work/slack_$corner.log" 2>&1; then
        tail -20 "$work/slack_$corner.log"
        echo "flow: timing at $corner stopped" >&2
        exit 1
    fi
done

# Figures
PYTHONPATH=$root/python python3 -m betsinc.flow_report "$work"
