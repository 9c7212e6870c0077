#!/usr/bin/env bash
# Sequencer through the OpenROAD flow, then slack at slow and fast and routing checks
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}

flow() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}
setting() {
  flow -s "print-$1" | sed -n "s/^$1: //p"
}

# Flow from a clean folder
rm -rf "$work"
mkdir -p "$work"
flow finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  exit 1
}

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
sdc=$(setting SDC_FILE)

# Final timing, one corner per session
export FLOW_RESULTS=$results FLOW_SDC=$sdc
for corner in slow fast; do
  FLOW_LIB=$(setting "${corner^^}_LIB_FILES")
  export FLOW_CORNER=$corner FLOW_LIB
  openroad -exit -no_init -no_splash "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
    tail -n 20 "$work/timing_$corner.log" >&2
    exit 1
  }
done

# Figures
value() {
  local found
  found=$(sed -n "s/^$1 = \([-0-9.e+]*\)$/\1/p" "$2" | tail -n 1)
  [ -n "$found" ] || { echo "no $1 in $2" >&2; return 1; }
  echo "$found"
}
least() {
  printf '%s\n' "$@" | sort -g | head -n 1
}

[ -f "$reports/5_route_drc.rpt" ] || { echo "no routing DRC report in $reports" >&2; exit 1; }
route_violations=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
[[ $route_violations =~ ^[0-9]+$ ]] || { echo "unreadable routing DRC report" >&2; exit 1; }
antenna_violations=$(value antenna_violations "$work/timing_slow.log")
setup_slow=$(value setup_slack_slow_ns "$work/timing_slow.log")
hold_slow=$(value hold_slack_slow_ns "$work/timing_slow.log")
setup_fast=$(value setup_slack_fast_ns "$work/timing_fast.log")
hold_fast=$(value hold_slack_fast_ns "$work/timing_fast.log")
cells=$(value cells "$work/timing_slow.log")
area=$(value area_um2 "$work/timing_slow.log")

echo "setup_slack_ns = $(least "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(least "$hold_slow" "$hold_fast")"
echo "violations = $((route_violations + antenna_violations))"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "route_violations = $route_violations"
echo "antenna_violations = $antenna_violations"
echo "cells = $cells"
echo "area_um2 = $area"
