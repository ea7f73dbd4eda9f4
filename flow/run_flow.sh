#!/bin/bash
# Calibration logic through the stock ihp-sg13g2 flow, then timing at both corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/kedlo_cal/base
logs=$work/logs/ihp-sg13g2/kedlo_cal/base

fail() {
  echo "$*" >&2
  exit 1
}

# Everything the flow writes stays under build/flow
export TMPDIR=/tmp
rm -rf "$work"
mkdir -p "$work"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="$(nproc)" finish > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log" >&2; fail "flow failed, see $work/flow.log"; }

for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "missing $results/$file"
done

export KEDLO_RESULTS=$results KEDLO_SDC=$root/flow/constraint.sdc
export KEDLO_DRC_REPORT=$work/final_drc.rpt

# Violations left by the router and found again on the final layout
routed=$(sed -nE 's/^\s*"detailedroute__route__drc_errors": ([0-9]+),?$/\1/p' "$logs/5_2_route.json")
[ -n "$routed" ] || fail "no violation count in $logs/5_2_route.json"
openroad -exit -no_init -no_splash "$root/flow/drc.tcl" > "$work/drc.log" 2>&1 \
  || fail "final design rule check failed, see $work/drc.log"
final=$(sed -nE 's/^final violations ([0-9]+)$/\1/p' "$work/drc.log")
[ -n "$final" ] || fail "no count in $work/drc.log"
violations=$(( routed > final ? routed : final ))

# Slack with derates, one corner a session
setups=()
holds=()
for corner in slow fast; do
  log=$work/sta_$corner.log
  KEDLO_CORNER=$corner openroad -exit -no_init -no_splash "$root/flow/sta.tcl" > "$log" 2>&1 \
    || fail "timing at $corner failed, see $log"
  corner_setup=$(sed -nE "s/^$corner setup (-?[0-9.]+)$/\1/p" "$log")
  corner_hold=$(sed -nE "s/^$corner hold (-?[0-9.]+)$/\1/p" "$log")
  [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || fail "no slack in $log"
  setups+=("$corner_setup")
  holds+=("$corner_hold")
done
setup=$(printf '%s\n' "${setups[@]}" | sort -g | head -n 1)
hold=$(printf '%s\n' "${holds[@]}" | sort -g | head -n 1)

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
