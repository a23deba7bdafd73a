#!/bin/sh
# Trim logic through the stock OpenROAD flow to a routed block, then its slack and routing figures
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow="make -f ${FLOW_HOME:?FLOW_HOME is not set}/Makefile DESIGN_CONFIG=$root/flow/config.mk NUM_CORES=${NUM_CORES:-2}"

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

# tools
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts in $FLOW_HOME"
[ -d "${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "no sky130_fd_sc_hd in $PDK_ROOT"

# Start from an empty work folder every time, so that no figure comes from an earlier run. Yosys's abc hangs with a
# long TMPDIR, so it is set to /tmp.
mkdir -p "$work"
cd "$work"
rm -rf results logs reports objects flow.log timing_*.log
export LDO_ROOT="$root" WORK_HOME="$work" TMPDIR=/tmp

# RTL to routed layout
$flow > flow.log 2>&1 || { tail -n 40 flow.log >&2; fail "the flow failed; see $work/flow.log"; }

# one corner per session
for corner in slow fast; do
    $flow run RUN_SCRIPT="$root/flow/timing.tcl" TIMING_CORNER=$corner RUN_LOG_NAME_STEM=timing_$corner \
        > timing_$corner.log 2>&1 || { tail -n 20 timing_$corner.log >&2; fail "timing at $corner failed"; }
done

python3 "$root/tools/flow_figures.py" "$work"
