#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
if [ ! -f "$root/rtl/lamina_trim.sv" ]; then
    echo "trim_flow: run from the project root" >&2
    exit 1
fi
: "${FLOW_HOME:?trim_flow: FLOW_HOME is not set}"
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi
platform=$FLOW_HOME/platforms/ihp-sg13g2
design=ihp-sg13g2/lamina_trim/base

rm -rf "$work"
mkdir -p "$work"

# SYNTHESIS TO ROUTING
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" \
        route > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "trim_flow: the flow failed; see $work/flow.log" >&2
    exit 1
fi

# TIMING
# Setup at the slow corner and hold at the fast one, each in an OpenSTA run of its own.
sta() {
    CORNER_LIB=$2 CHECK=$3 ROUTED_DB=$work/results/$design/5_route.odb SDC_FILE=$root/flow/lamina_trim.sdc \
        PLATFORM_DIR=$platform RCX_RULES=$platform/rcx_patterns.rules \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/trim_sta.tcl" > "$work/sta_$1.log" 2>&1 || {
        tail -n 30 "$work/sta_$1.log" >&2
        echo "trim_flow: OpenSTA failed at the $1 corner; see $work/sta_$1.log" >&2
        exit 1
    }
}
sta slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" max
sta fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" min

# FIGURES
python3 "$root/flow/flow_figures.py" \
    --setup "$work/sta_slow.log" --hold "$work/sta_fast.log" \
    --route-log "$work/logs/$design/5_2_route.log" --drc "$work/reports/$design/5_route_drc.rpt"
