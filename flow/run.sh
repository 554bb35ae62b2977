#!/usr/bin/env bash
# Runs the stock OpenROAD-flow-scripts flow on the counter from the start; its work, results, logs and
# reports go to build/flow. Arguments, if any, are make targets of the flow (default: finish).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
rm -rf "$work/objects" "$work/results" "$work/logs" "$work/reports"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "${@:-finish}"
