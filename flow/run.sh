#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# every output of the flow stays under build/flow, which starts empty
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish 2>&1 \
    | tee "$work/flow.log"
