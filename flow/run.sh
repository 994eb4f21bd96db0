#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME is not set}"

work=$PWD/build/flow
results=$work/results/ihp-sg13g2/adc_logic/base
reports=$work/reports/ihp-sg13g2/adc_logic/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2)

# a fresh run every time, so no report of an earlier one is read
rm -rf "$work"
mkdir -p "$work"

# stock flow, RTL to GDS
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || {
  tail -30 "$work/flow.log" >&2
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
}

for file in "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  if [ ! -f "$file" ]; then
    echo "missing from the flow: $file" >&2
    exit 1
  fi
done

# detailed-route violations, one record each
violations=$(grep -c "^violation type" "$reports/5_route_drc.rpt" || true)

# timing, one library corner at a time, with the Liberty that the flow repaired against
declare -A setup hold
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  lib=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  if [ -z "$lib" ]; then
    echo "no $variable in the flow's configuration" >&2
    exit 1
  fi

  log=$work/timing_$corner.log
  FLOW_RESULTS=$results CORNER_LIB=$lib SDC=$PWD/flow/adc_logic.sdc \
    openroad -no_init -no_splash -threads 2 -exit flow/timing.tcl > "$log" 2>&1 || {
    tail -20 "$log" >&2
    echo "timing at $corner failed, see $log" >&2
    exit 1
  }
  setup[$corner]=$(sed -n 's/^setup_slack_ns = //p' "$log")
  hold[$corner]=$(sed -n 's/^hold_slack_ns = //p' "$log")
  if [ -z "${setup[$corner]}" ] || [ -z "${hold[$corner]}" ]; then
    echo "no slack in $log" >&2
    exit 1
  fi
done

echo "route_violations = $violations"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${setup[$corner]}"
  echo "hold_slack_${corner}_ns = ${hold[$corner]}"
done
