#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/waimea_ctrl/base

# STOCK FLOW
# Every run starts clean, so that no stage is taken from an earlier run.
rm -rf "$work"
mkdir -p "$work/tmp"
cd "$work"

# Yosys keeps a Liberty cache and Qt a runtime folder in /tmp. Both go into the run's own folder, so
# that nothing outlives the run or lands outside build/.
export TMPDIR=$work/tmp XDG_RUNTIME_DIR=$work/tmp
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=4 finish \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }

# SLACK AT EACH CORNER
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  CORNER_NAME=$corner CORNER_LIBERTY=$liberty FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
    WAIMEA_SDC=$root/flow/waimea_ctrl.sdc \
    /usr/bin/time -f "CPU time: user %U sys %S (%P)" -o "$work/slack_$corner.time" \
    openroad -no_init -no_splash -exit -threads 2 "$root/flow/slack.tcl" > "$work/slack_$corner.rpt" 2>&1 \
    || { tail -n 20 "$work/slack_$corner.rpt" >&2; exit 1; }
done
