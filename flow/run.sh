#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
# The flow does not rerun a stage after a change of its configuration or SDC, so it starts clean.
rm -rf "$work/objects" "$work/results" "$work/logs" "$work/reports"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "${@:-finish}"
