#!/usr/bin/env bash
# ============================================================================
# run_flow.sh   sequencer through the stock OpenROAD flow
# ============================================================================
# Run from anywhere: flow/run_flow.sh. Everything is written under build/flow.

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
config=$root/flow/config.mk
results=$work/results/sky130hd/cicro_seq/base
logs=$work/logs/sky130hd/cicro_seq/base
lib_dir=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "error: $*" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
command -v openroad > /dev/null || fail "openroad not found"
command -v yosys > /dev/null || fail "yosys not found"

# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------
(cd "$root" && yosys -q -c syn/cicro_seq.tcl) || fail "mapping with syn/cicro_seq.tcl failed"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# A fresh run each time, because the flow's own make rules do not see a
# changed configuration.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
# The time-out only ends a hung step. A full run takes about a minute and a half.
if ! timeout --kill-after=30 1800 make -C "$work" -f "$FLOW_HOME/Makefile" \
     DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "stock flow failed, see build/flow/flow.log"
fi
echo "flow_minutes = $(awk -v s="$(( $(date +%s) - start ))" 'BEGIN { printf "%.1f", s / 60 }')"

for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "flow wrote no $file"
done

# ----------------------------------------------------------------------------
# Slack, one corner per session
# ----------------------------------------------------------------------------
setup=""
hold=""
for corner in ss_n40C_1v60 ff_n40C_1v95; do
  report=$work/slack_$corner.log
  SEQ_RESULTS=$results SEQ_CORNER_LIB=$lib_dir/sky130_fd_sc_hd__$corner.lib \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/corner_slack.tcl" \
    > "$report" 2>&1 || fail "timing at $corner failed, see $report"
  ! grep -q '^\[ERROR' "$report" || fail "timing at $corner reported errors, see $report"
  ! grep -qi 'unconstrained endpoints' "$report" || fail "unconstrained endpoints at $corner, see $report"

  corner_setup=$(awk '/^worst slack max/ { print $4 }' "$report")
  corner_hold=$(awk '/^worst slack min/ { print $4 }' "$report")
  [[ $corner_setup =~ ^-?[0-9.]+$ ]] || fail "no setup slack at $corner"
  [[ $corner_hold =~ ^-?[0-9.]+$ ]] || fail "no hold slack at $corner"
  echo "setup_slack_ns_$corner = $corner_setup"
  echo "hold_slack_ns_$corner = $corner_hold"

  setup=$(awk -v a="$corner_setup" -v b="$setup" 'BEGIN { print (b == "" || a < b) ? a : b }')
  hold=$(awk -v a="$corner_hold" -v b="$hold" 'BEGIN { print (b == "" || a < b) ? a : b }')
done

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# The detailed router's count after its last iteration
violations=$({ grep -h 'Number of violations' "$logs/5_2_route.log" 2>/dev/null || true; } \
  | tail -n 1 | sed -E 's/.*= *([0-9]+).*/\1/')
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in the detailed router's log"

cells=$(grep -c '^ *sky130_fd_sc_hd__' "$results/6_final.v" || true)
echo "final_instances = $cells"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
