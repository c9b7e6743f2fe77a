#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=${1:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=(make -C "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"
      DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work")

# STOCK FLOW
"${orfs[@]}" clean_all
"${orfs[@]}" finish

# SLACK AND ROUTING
"${orfs[@]}" run RUN_SCRIPT="$here/report.tcl"
