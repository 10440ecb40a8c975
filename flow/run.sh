#!/usr/bin/env bash
# sar_cal through the stock ORFS flow to a routed block, then its slack at each corner and the router's count
set -euo pipefail

root=$(pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
results="$out/results/sky130hd/sar_cal/base"
flow=(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2)
test -d "$FLOW_HOME"

# fresh flow folders
mkdir -p "$out"
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"

# up to the final step; the flow's own LVS fails as installed, so it is never asked for
if ! "${flow[@]}" finish >"$out/flow.log" 2>&1; then
  tail -n 20 "$out/flow.log" >&2
  exit 1
fi

# slack at each corner, one Liberty at a time
for corner in slow fast; do
  key="${corner^^}_LIB_FILES"
  lib=$("${flow[@]}" "print-$key" | sed -n "s|^$key: ||p")
  test -f "$lib"
  SAR_CORNER=$corner SAR_LIB=$lib SAR_RESULTS=$results SAR_SDC="$root/flow/constraint.sdc" \
    openroad -no_splash -no_init -threads 2 -exit "$root/flow/sta.tcl" >"$out/sta_$corner.log" 2>&1
  for name in setup_slack_${corner}_ns hold_slack_${corner}_ns; do
    grep -E "^$name = -?[0-9]+\.[0-9]+$" "$out/sta_$corner.log"
  done
done
grep -E '^derate_pct = [0-9.]+$' "$out/sta_slow.log"

# the router's last count, which must agree with its final report
route_log="$out/logs/sky130hd/sar_cal/base/5_2_route.log"
route_report="$out/reports/sky130hd/sar_cal/base/5_route_drc.rpt"
count=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)
test -n "$count" -a -f "$route_report"
listed=$(grep -c '^violation type:' "$route_report" || true)
if [ "$listed" != "$count" ]; then
  echo "the router's log gives $count violations and its report lists $listed" >&2
  exit 1
fi
echo "route_violations = $count"
