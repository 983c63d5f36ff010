#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
flow_home=${FLOW_HOME:?FLOW_HOME is not set}

mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make -C "$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
