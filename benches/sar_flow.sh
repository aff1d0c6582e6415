#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work=$run/orfs
design=$root/flow/sar_cal
results=$work/results/ihp-sg13g2/sar_cal/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() { echo "sar_flow: $*" >&2; exit 1; }

# STOCK FLOW
# Every run starts from synthesis, since make would keep results from an
# earlier configuration. The flow's lvs target fails as installed, so it is
# never made and finish stops at the merged GDS.
rm -rf "$work" && mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" \
  NUM_CORES=1 finish > "$run/flow.log" 2>&1 || fail "flow failed, see $run/flow.log"

# ROUTE VIOLATIONS
route_metrics=$work/logs/ihp-sg13g2/sar_cal/base/5_2_route.json
violations=$(jq -e '(."detailedroute__route__drc_errors" | numbers)
  + (."detailedroute__antenna__violating__nets" | numbers)' "$route_metrics") \
  || fail "no route violation count in $route_metrics"

# TIMING
# Each corner is timed in a session of its own on the flow's SPEF, which is
# extracted once at nominal RC and serves both corners.
declare -A corner_lib=(
  [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  CORNER=$corner CORNER_LIB=$kit_lib/${corner_lib[$corner]} RESULTS_DIR=$results \
    SDC_FILE=$design/constraint.sdc RUN_DIR=$run \
    openroad -no_init -no_splash -threads 1 -exit "$design/measure.tcl" \
    > "$run/timing_$corner.log" 2>&1 || fail "timing at $corner failed, see $run/timing_$corner.log"
done
figures=$(awk '
  $1 == "figures" { count++; setup = (count == 1 || $3 < setup) ? $3 : setup
                    hold = (count == 1 || $4 < hold) ? $4 : hold; derates[$5] = 1 }
  END { if (count != 2 || length(derates) != 1) exit 1
        for (derate in derates) printf "%.4f %.4f %g\n", setup, hold, derate }' \
  "$run"/timing_{slow,fast}.log) \
  || fail "timing figures missing or derates differ between corners"
read -r setup hold derate <<< "$figures"

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "derate_pct = $derate"
