#!/bin/sh
# Controller through the stock OpenROAD flow: flow/run.sh OUTPUT_FOLDER
set -eu

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh OUTPUT_FOLDER" >&2
  exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow/run.sh: FLOW_HOME does not point at the flow folder of OpenROAD-flow-scripts" >&2
  exit 2
fi

ROUQA_ROOT=$(cd "$(dirname "$0")/.." && pwd)
export ROUQA_ROOT
mkdir -p "$1"
work=$(cd "$1" && pwd)
flow=$(cd "$FLOW_HOME" && pwd)
case "$work/" in
  "$flow"/*) echo "flow/run.sh: the output folder lies inside FLOW_HOME" >&2; exit 2 ;;
esac

# The flow runs from the output folder, because its tools drop scratch files in the working folder.
# The final report and SDC are the targets, so the GDS merge is left out.
cd "$work"
exec make -f "$flow/Makefile" FLOW_HOME="$flow" DESIGN_CONFIG="$ROUQA_ROOT/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="$(nproc)" \
  "$work/logs/asap7/rouqa_ctrl/base/6_report.log" "$work/results/asap7/rouqa_ctrl/base/6_final.sdc"
