#!/usr/bin/env bash
# Decimator OpenROAD flow
set -euo pipefail
root=$PWD
work=${SIGNOFF_DIR:-$root/build/decimator_flow}
mkdir -p "$work"

fail() {
  echo "decimator_flow: $*" >&2
  exit 1
}

# check the tools and the kit
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "required tool '$tool' is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "the sky130_fd_sc_hd Liberty files are not under $PDK_ROOT"

# Yosys's ABC can hang with a long TMPDIR, so keep it short.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}
export PROJECT_ROOT=$root
export WORK_HOME=$work

# run the stock flow to the final layout in the work folder
echo "running the flow in $work on $NUM_CORES cores"
start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi
echo "flow finished in $(( $(date +%s) - start )) s"

results=$work/results/sky130hd/decimator/base
logs=$work/logs/sky130hd/decimator/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [ -f "$file" ] || fail "missing $file"
done

# read the violations left by detailed routing
violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json
import sys

with open(sys.argv[1], encoding="utf-8") as handle:
    metrics = json.load(handle)
print(int(metrics["detailedroute__route__drc_errors"]))
EOF
) || fail "no violation count in $logs/5_2_route.json"

# take each corner's Liberty from the configuration
declare -A corner_lib
for corner in slow fast; do
  key=${corner^^}_LIB_FILES
  corner_lib[$corner]=$(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "print-$key" \
    | sed -n "s/^$key: //p") || fail "the flow's Makefile could not print $key"
  [ -f "${corner_lib[$corner]}" ] || fail "no single Liberty file for the $corner corner in flow/config.mk"
done

# time the routed design at each corner alone
declare -A setup hold
for corner in slow fast; do
  echo "timing the routed design at the $corner corner"
  log=$work/slack_$corner.log
  if ! CORNER_LIB=${corner_lib[$corner]} RESULTS_DIR=$results SDC_FILE=$root/flow/constraint.sdc \
      REPORT_PREFIX=$work/slack_$corner openroad -exit -no_init "$root/flow/slack.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "openroad failed at the $corner corner"
  fi
  if grep -E '^\[ERROR' "$log" >&2; then
    fail "openroad reported an error at the $corner corner"
  fi
  setup[$corner]=$(sed -n 's/^worst slack max \(-\?[0-9.]\+\)$/\1/p' "$log")
  hold[$corner]=$(sed -n 's/^worst slack min \(-\?[0-9.]\+\)$/\1/p' "$log")
  [ -n "${setup[$corner]}" ] || fail "no setup slack in $log"
  [ -n "${hold[$corner]}" ] || fail "no hold slack in $log"
done

echo "route_violations = $violations"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${setup[$corner]}"
  echo "hold_slack_${corner}_ns = ${hold[$corner]}"
done
