#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   control logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=${1:-$here/../build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
export NUM_CORES=${NUM_CORES:-$(nproc)}

# yosys-abc hangs when TMPDIR is long, as it is under signoff
export TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" finish
