#!/usr/bin/env bash
# Usage: flow/run.sh, from the project's root; works in $SIGNOFF_DIR, or in
# build/flow outside signoff
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
mkdir -p "$work"
cd "$work"

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
for tool in yosys openroad; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# stock flow
start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
        DESIGN_CONFIG="$root/flow/config.mk" > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "the flow failed; see $work/flow.log" >&2
    exit 1
fi
echo "flow took $((SECONDS - start)) s" >&2

# timing at both corners on the extracted wiring, and the routing checks
export FLOW_RESULTS=$work/results/ihp-sg13g2/necpix_seq/base
export FLOW_SDC=$root/flow/constraint.sdc
openroad -exit -no_init -threads 2 "$root/flow/report.tcl" > report.log 2>&1 || {
    tail -n 30 report.log >&2
    exit 1
}

python3 "$root/flow/figures.py" report.log \
    "$work/logs/ihp-sg13g2/necpix_seq/base/5_2_route.log"
