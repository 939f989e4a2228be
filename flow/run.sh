#!/usr/bin/env bash
# trim_sar through the kit's stock ORFS flow, its final DRC, and its timing at each Liberty corner
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}"

# ORFS does not track its configuration, so every run starts clean. The parasitic
# extraction leaves a scratch file in the working folder, and Yosys keeps a history under
# XDG_STATE_HOME, so both are pointed into build/flow.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
export XDG_STATE_HOME=$work/state
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
  WORK_HOME="$work" NUM_CORES=1)

"${orfs[@]}" finish

results=$work/results/ihp-sg13g2/trim_sar/base
reports=$work/reports/ihp-sg13g2/trim_sar/base
logs=$work/logs/ihp-sg13g2/trim_sar/base

# final DRC
# The global density rules are left out, as sign-off leaves them out of a block that is not
# a finished tile. The trim logic is filled with the chip around it, and the flow's own fill
# covers only the metals, not Activ or GatPoly.
klayout -b -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
  -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd densityRules=false > "$logs/6_drc.log" 2>&1

for corner in slow fast; do
  REPORT_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$root/flow/corner_report.tcl" \
    RUN_LOG_NAME_STEM="6_timing_$corner"
done
