#!/bin/sh
set -u
cd "$(dirname "$0")/.."
project=$(pwd)

for name in FLOW_HOME PDK_ROOT; do
    eval "value=\${$name:-}"
    if [ -z "$value" ]; then
        echo "flow: $name is not set" >&2
        exit 1
    fi
done

out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
work=$(cd "$out" && pwd)/orfs
rm -rf "$work"
mkdir -p "$work"

# The flow's make lvs fails as installed, so it is not run and the flow ends at finish.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" PROJECT_DIR="$project" \
        WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: make finish failed, log in $work/flow.log" >&2
    exit 1
fi

# figures
stage=sky130hd/tia_search/base
exec python3 - "$work/logs/$stage" "$work/reports/$stage" "$work/results/$stage" <<'EOF'
import json
import math
import sys
from pathlib import Path

logs, reports, results = (Path(arg) for arg in sys.argv[1:4])
PERIOD_NS = 25000.0


def fail(message):
    sys.exit(f"flow: {message}")


def metrics(name):
    path = logs / name
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")


def number(data, key):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{key} is missing or not a number ({value!r})")
    return value


def count(data, key):
    value = number(data, key)
    if value < 0 or value != int(value):
        fail(f"{key} is not a count ({value!r})")
    return int(value)


for path in (results / "6_final.gds", reports / "6_finish.rpt", reports / "drt_antennas.log"):
    if not path.is_file() or (path.suffix != ".log" and path.stat().st_size == 0):
        fail(f"{path} is missing or empty")

final = metrics("6_report.json")
route = metrics("5_2_route.json")

# worst slack over both corners, routed, with extracted parasitics and the derate
# A slack beyond the period means that no path was timed.
slacks = {}
for name, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
    slacks[name] = number(final, key)
    if abs(slacks[name]) >= PERIOD_NS:
        fail(f"{key} is {slacks[name]}, so no {name} path was timed")

# violations: the detailed router's DRC count and the nets that fail check_antennas after routing
drc = count(route, "detailedroute__route__drc_errors")
drc_report = reports / "5_route_drc.rpt"
try:
    listed = sum(line.startswith("violation type") for line in drc_report.read_text().splitlines())
except OSError as error:
    fail(f"cannot read {drc_report}: {error}")
if listed != drc:
    fail(f"{drc_report} lists {listed} violations against {drc} in the router's metrics")
antenna = count(route, "detailedroute__antenna__violating__nets")

print(f"setup_slack_ns = {slacks['setup']:.3f}")
print(f"hold_slack_ns = {slacks['hold']:.3f}")
print(f"violations = {drc + antenna}")
EOF
