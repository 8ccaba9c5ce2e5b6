#!/bin/bash
# stock OpenROAD flow of cal_sequencer on ihp-sg13g2, then its routing violations and worst slack
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"

orfs() {
  make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" REGCPA_ROOT="$root" NUM_CORES=1 "$@"
}

rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects"
mkdir -p "$work"

TIMEFORMAT='flow CPU time %U s user, %S s system, %R s elapsed'
time orfs finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; exit 1; }

# detailed routing's rule and antenna violations
violations=$(python3 - "$work/logs/ihp-sg13g2/cal_sequencer/base/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]) + int(metrics["detailedroute__antenna__violating__nets"]))
PY
)
echo "route_violations = $violations"

# OpenSTA on the final database at each of the flow's corners; the flow's run target drops the exit status
orfs run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM=sta > "$work/sta.log" 2>&1 || true
grep -E '^[a-z]+ corner: ' "$work/sta.log" || { tail -20 "$work/sta.log"; exit 1; }
for figure in setup_slack_ns hold_slack_ns; do
  grep -E "^$figure = -?[0-9]+\.[0-9]+$" "$work/sta.log" || { tail -20 "$work/sta.log"; exit 1; }
done
