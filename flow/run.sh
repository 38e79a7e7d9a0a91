#!/usr/bin/env bash
# The logic (rtl/*.sv, top tt_logic) through the stock OpenROAD flow on sky130hd, to the routed
# block under build/flow/ (never committed): `make flow`, and the flow bench (bench/flow.py) before
# it reads the reports. ORFS's make leaves the block as it is when nothing it depends on has
# changed, so a second call is a no-op. Settings: flow/config.mk; constraints: flow/constraint.sdc
# (doc/flow.md, "The logic's flow").
#   flow/run.sh [ORFS target ...]     default: finish
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set (the stock OpenROAD flow)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$WORK"
cd "$WORK"
exec make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
    WORK_HOME="$WORK" "${@:-finish}"
