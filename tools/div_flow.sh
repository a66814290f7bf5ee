#!/bin/sh
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/div/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
if [ ! -f "$flow_home/Makefile" ]; then
    echo "div_flow.sh: no OpenROAD flow scripts at $flow_home (set FLOW_HOME)" >&2
    exit 1
fi

# ORFS tracks its own stages only, so every run starts clean
rm -rf "$work"
mkdir -p "$work"

make -C "$flow_home" \
    DESIGN_CONFIG="$root/flow/kulm_div/config.mk" \
    KULM_ROOT="$root" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES=2 \
    finish
