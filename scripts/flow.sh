#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK folder}"

# the flow reads settings.mk and writes scratch files in its working folder, so it runs inside build/
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
echo "flow: finished in $(( $(date +%s) - start )) s"
