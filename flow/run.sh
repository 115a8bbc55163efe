#!/bin/bash
# Logic through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"
target=${1:-finish}

# Run the stock flow on two threads, as on a CI host of two cores
mkdir -p "$work"
echo "flow: $target of phy_ctrl in $work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$target"

# Time the routed logic at each corner
if [ "$target" = finish ]; then
  echo "flow: timing report at slow and fast"
  FLOW_RESULTS="$work/results/ihp-sg13g2/phy_ctrl/base" FLOW_PLATFORM="$FLOW_HOME/platforms/ihp-sg13g2" \
    openroad -no_init -exit "$root/flow/report.tcl" > "$work/reports/ihp-sg13g2/phy_ctrl/base/corners.rpt"
fi
