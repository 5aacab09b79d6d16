#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=1

rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$cores \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: OpenROAD-flow-scripts failed, see build/flow/flow.log" >&2
  exit 1
fi

# both corners are loaded in the final session, so each worst slack covers slow and fast
python3 - "$work/logs/sky130hd/wrachop_logic/base" <<'PYTHON'
import json
import math
import sys
from pathlib import Path

logs = Path(sys.argv[1])


def metric(stage, name):
    path = logs / f"{stage}.json"
    try:
        value = json.loads(path.read_text())[name]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"flow: no {name} in {path}: {error!r}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"flow: {name} = {value!r} in {path} is not a number")
    return value


def count(stage, name):
    value = metric(stage, name)
    if value < 0 or value != int(value):
        sys.exit(f"flow: {name} = {value!r} is not a count")
    return int(value)


setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")
violations = count("5_2_route", "detailedroute__route__drc_errors")
violations += count("5_2_route", "detailedroute__antenna__violating__nets")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {violations}")
PYTHON
