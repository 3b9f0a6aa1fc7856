#!/usr/bin/env bash
# usage: flow/rx_ctrl.sh [FOLDER]; the flow runs in FOLDER, build/flow by default
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/rx_ctrl/base
reports=$work/reports/ihp-sg13g2/rx_ctrl/base

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
cd "$work"

make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 finish > flow.log 2>&1

# the kit's rules are checked on the block; the global density rules belong to the chip's fill
klayout -b -r "$platform/drc/sg13g2_minimal.lydrc" -rd in_gds="$results/6_final.gds" \
  -rd report_file="$work/drc.lyrdb" -rd densityRules=false > drc.log 2>&1

RESULTS_DIR=$results REPORTS_DIR=$reports PLATFORM_DIR=$platform \
  openroad -exit -no_init -threads 2 "$root/flow/slack.tcl" > slack.log 2>&1
