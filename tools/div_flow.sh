#!/bin/sh
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/div/flow

# ORFS tracks its own stages only, so every run starts clean
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/kulm_div/config.mk" \
    KULM_ROOT="$root" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES=2 \
    finish
