#!/usr/bin/env bash
# flocdc_ctrl through the stock flow, in build/flow. Extra arguments go to make.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
work=${FLOCDC_FLOW_DIR:-$root/build/flow}
mkdir -p "$work"

# Yosys's abc can hang under a long TMPDIR when TERM is unset or dumb.
export TMPDIR=/tmp

# The flow's steps run one after another. Its Makefile has no rule for 2_1_floorplan.sdc, which the
# floorplan step writes beside its .odb, so a make that inherits a parent's -j asks for that file
# before the step has run and stops at once.
unset MAKEFLAGS MFLAGS

cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "$@"
