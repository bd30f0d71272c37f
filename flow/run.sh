#!/usr/bin/env bash
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
results=$work/results/sky130hd/wanstep/base
derate_pct=5

# Keep the tools away from the user's HOME, and give yosys-abc a short TMPDIR, where it hangs otherwise
export HOME=$work/home TMPDIR=/tmp PYTHON_EXE=/usr/bin/python3
mkdir -p "$HOME"

stock() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" "$@"
}

# STOCK FLOW
# Start from an empty run, so that nothing of an earlier run is reused
rm -rf "$work"/{results,logs,reports,objects} "$work"/timing_*.log "$work"/timed_*.sdc
stock finish > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log"; echo "flow: the stock flow failed, see $work/flow.log"; exit 1; }

# TIMING AT EACH CORNER
# The corners and their Liberty are those that config.mk gives the flow
corners=$(stock -s print-CORNERS | sed -n 's/^CORNERS: //p')
[ -n "$corners" ] || { echo "flow: config.mk names no corners"; exit 1; }
for corner in $corners; do
    key=$(tr '[:lower:]' '[:upper:]' <<<"$corner")_LIB_FILES
    lib=$(stock -s "print-$key" | sed -n "s/^$key: //p")
    [ -n "$lib" ] || { echo "flow: no Liberty for corner $corner"; exit 1; }
    FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=$lib FLOW_DERATE_PCT=$derate_pct \
        FLOW_TIMED_SDC=$work/timed_$corner.sdc \
        openroad -no_init -exit -threads 1 "$flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || { tail -n 20 "$work/timing_$corner.log"; echo "flow: timing at $corner failed"; exit 1; }
done
