#!/usr/bin/env bash
# SAR logic through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
reports=$work/reports/sky130hd/sar_logic/base
log=$work/flow.log
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow directory}"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# Yosys's abc hangs without these
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# Keep the flow's output in its log, since the bench reads every "name = value" line it prints
step() {
    echo "flow: $1"
    shift
    if ! "$@" >> "$log" 2>&1; then
        tail -n 40 "$log"
        echo "flow: failed, see $log"
        exit 1
    fi
}

# Start from a clean run
rm -rf "$work"/{logs,objects,reports,results}/sky130hd/sar_logic
mkdir -p "$work"
: > "$log"

step "synthesis to final report, into $work" "${flow[@]}" finish

# Time each corner in its own session. The flow's run target pipes through tee, which hides a
# failed session, so the report's presence is checked instead.
for corner in slow fast; do
    step "timing at the $corner corner" env TIMING_CORNER=$corner "${flow[@]}" run \
        RUN_SCRIPT="$root/flow/corner_timing.tcl" RUN_LOG_NAME_STEM="7_timing_$corner"
    test -s "$reports/timing_$corner.rpt" || { echo "flow: no $corner timing report, see $log"; exit 1; }
done
echo "flow: done"
