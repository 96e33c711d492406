#!/usr/bin/env bash
# Recolo logic through the stock flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"

# work folder
if [[ -n "${RECOLO_FLOW_WORK:-}" ]]; then
  work=$RECOLO_FLOW_WORK
elif [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
mkdir -p "$work"
echo "flow: working in $work" >&2

# run from the work folder, so that no stray file lands in the flow's own tree
cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  RECOLO_ROOT="$root" \
  NUM_CORES=2 \
  "${@:-finish}"
