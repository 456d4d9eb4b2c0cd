#!/usr/bin/env bash
# usage: flow/run.sh RUN_DIR
set -euo pipefail

run=${1:?usage: flow/run.sh RUN_DIR}
here=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

mkdir -p "$run"
run=$(cd "$run" && pwd)

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$run" \
  NUM_CORES="${NUM_CORES:-2}" finish
