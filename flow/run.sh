#!/usr/bin/env bash
# Phase meter through the stock OpenROAD flow, then its figures from the flow's reports
set -euo pipefail
cd "$(dirname "$0")/.."
project=$PWD

if [ $# -gt 0 ]; then
    work=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/orfs
else
    work=$project/build/flow
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

for tool in openroad yosys klayout make; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-/nonexistent}/Makefile" ] || { echo "flow: no OpenROAD flow under FLOW_HOME" >&2; exit 1; }

# A stale report must never be read, so every run starts empty.
rm -rf "$work"/{logs,objects,reports,results}

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish drc >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow time: $(( $(date +%s) - start )) s"

python3 flow/report.py "$work/reports/ihp-sg13g2/phase_meter/base"
