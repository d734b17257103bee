#!/usr/bin/env bash
# Trim search through the stock OpenROAD flow

set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
export TMPDIR=/tmp

for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME holds no flow" >&2; exit 1; }

# Run the flow from a clean work folder on two cores
rm -rf "$work"
mkdir -p "$work"
echo "flow: ORFS in $FLOW_HOME, work in $work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: done in $(( $(date +%s) - start )) s"

# Judge the routed database at each corner
export FLOW_RESULTS="$work/results/ihp-sg13g2/trim_search/base"
export FLOW_REPORTS="$work/reports/ihp-sg13g2/trim_search/base"
export FLOW_LOGS="$work/logs/ihp-sg13g2/trim_search/base"
export FLOW_PLATFORM="$FLOW_HOME/platforms/ihp-sg13g2"
export TRIM_SDC="$root/flow/trim_search.sdc"
openroad -no_init -no_splash -exit "$root/flow/judge.tcl" 2>&1 | tee "$work/judge.log"
for figure in route_violations setup_slack_ns hold_slack_ns; do
    grep -Eq "^$figure = -?[0-9.]+$" "$work/judge.log" || { echo "flow: $figure not measured" >&2; exit 1; }
done
