#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh   sar_logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sar_logic/base

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
test -f "$root/build/sar_logic.v" || { echo "run.sh: build/sar_logic.v is missing" >&2; exit 1; }

# Every run starts clean, because the flow's own make rules do not follow the
# configuration and hook scripts.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    NUM_CORES="${NUM_CORES:-$(nproc)}" > flow.log 2>&1 || {
    tail -n 40 flow.log >&2
    echo "run.sh: the flow failed, see build/flow/flow.log" >&2
    exit 1
}

for file in 6_final.odb 6_final.v 6_final.gds; do
    test -s "$results/$file" || { echo "run.sh: the flow left no $file" >&2; exit 1; }
done
cp "$results/6_final.v" "$work/sar_logic.v"
echo "build/flow/sar_logic.v: routed netlist"
