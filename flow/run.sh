#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh               Sequencer through the stock ORFS flow
# -----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base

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
# Each corner's Liberty comes from config.mk, so the flow and the timing
# cannot part.
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    lib=$(make -s -f "$root/flow/config.mk" --eval "show: ; @echo \$($variable)" show)
    if [ ! -f "$lib" ]; then
        echo "flow: no Liberty file for the $corner corner ('$lib')" >&2
        exit 1
    fi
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
