#!/bin/sh
# Stock ORFS flow on vco_sequencer in build/logic/flow, then its slack and violations
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/logic/flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
[ -z "$TERM" ] || [ "$TERM" = dumb ] && export TERM=xterm
export SEQUENCER_ROOT="$root"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 > flow.log 2>&1 || {
    tail -30 flow.log
    echo "error: flow failed, see $work/flow.log"
    exit 1
}

python3 - logs/sky130hd/vco_sequencer/base <<'PY'
import json, sys
from pathlib import Path

logs = Path(sys.argv[1])
finish = json.loads((logs / "6_report.json").read_text())
route = json.loads((logs / "5_2_route.json").read_text())
figures = {
    "setup_slack_ns": finish["finish__timing__setup__ws"],
    "hold_slack_ns": finish["finish__timing__hold__ws"],
    "drc_violations": route["detailedroute__route__drc_errors"],
    "antenna_violations": route["detailedroute__antenna__violating__nets"],
    "instances": finish["finish__design__instance__count__stdcell"],
}
for name, value in figures.items():
    print(f"{name} = {value}")
PY
