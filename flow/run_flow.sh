#!/bin/sh
# Stock ORFS flow on vco_sequencer, then its slack at both library corners and its routing violations
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -f "$flow_home/Makefile" ] || { echo "error: no ORFS Makefile in $flow_home"; exit 1; }
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
[ -z "$TERM" ] || [ "$TERM" = dumb ] && export TERM=xterm
export SEQUENCER_ROOT="$root"

make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 > flow.log 2>&1 || {
    tail -30 flow.log
    echo "error: flow failed, see $work/flow.log"
    exit 1
}

# each library corner alone, under the flow's final SDC with its derates
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
RESULTS=$work/results/sky130hd/vco_sequencer/base \
SLOW_LIB=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -no_init -exit "$root/flow/slack.tcl" > slack.log 2>&1 || {
    tail -20 slack.log
    echo "error: corner timing failed, see $work/slack.log"
    exit 1
}

times > times.txt
python3 - logs/sky130hd/vco_sequencer/base slack.log times.txt <<'PY'
import json, math, re, sys
from pathlib import Path

logs, slack_log, times = (Path(name) for name in sys.argv[1:])


def number(source, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        sys.exit(f"error: {source} is {value!r}, not a number")
    if not math.isfinite(value):
        sys.exit(f"error: {source} is {value}")
    return value


def metric(report, key):
    data = json.loads((logs / report).read_text())
    if key not in data:
        sys.exit(f"error: no {key} in {logs / report}")
    return number(key, data[key])


corners = {}
for line in slack_log.read_text().splitlines():
    match = re.fullmatch(r"(\w+_slack_(?:slow|fast)_ns) = (\S+)", line.strip())
    if match:
        corners[match[1]] = number(match[1], match[2])
for check in ("setup", "hold"):
    for corner in ("slow", "fast"):
        if f"{check}_slack_{corner}_ns" not in corners:
            sys.exit(f"error: no {check} slack at the {corner} corner in {slack_log}")

# the flow's own figures span both corners; the worse of theirs and ours counts
setup = min(metric("6_report.json", "finish__timing__setup__ws"),
            corners["setup_slack_slow_ns"], corners["setup_slack_fast_ns"])
hold = min(metric("6_report.json", "finish__timing__hold__ws"),
           corners["hold_slack_slow_ns"], corners["hold_slack_fast_ns"])
drc = metric("5_2_route.json", "detailedroute__route__drc_errors")
antenna = metric("5_2_route.json", "detailedroute__antenna__violating__nets")
instances = metric("6_report.json", "finish__design__instance__count__stdcell")

# shell and children, user and system, as written by the shell's times
seconds = 0.0
for minutes, secs in re.findall(r"(\d+)m([\d.]+)s", times.read_text()):
    seconds += 60 * int(minutes) + float(secs)

for name, value in corners.items():
    print(f"{name} = {value:.4f}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"drc_violations = {drc:.0f}")
print(f"antenna_violations = {antenna:.0f}")
print(f"instances = {instances:.0f}")
print(f"cpu_s = {seconds:.1f}")
PY
