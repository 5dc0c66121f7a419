#!/bin/bash
# hf_ctrl through the stock ORFS flow (sky130hd, slow and fast corners), then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=build/flow
mkdir -p "$work"
export HF_ROOT="$root"
# yosys-abc hangs with a long TMPDIR and no TERM
export TMPDIR=/tmp
export TERM=${TERM:-dumb}
# The flow has an hour of slack beside the simulations, whose longest chain sets the run's time:
# it yields to them when the cores are short.
renice -n 5 $$ > /dev/null

flow() {
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$root/$work" NUM_CORES="${NUM_CORES:-4}" "$@"
}

start=$(date +%s)
if ! flow finish > "$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log" >&2
  echo "flow failed (see $work/flow.log)" >&2
  exit 1
fi
# KLayout's DRC deck on the final GDS, from a run-time copy set to one thread
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
if ! flow drc KLAYOUT_DRC_FILE="$root/$work/sky130hd.lydrc" > "$work/drc.log" 2>&1; then
  tail -20 "$work/drc.log" >&2
  echo "DRC run failed (see $work/drc.log)" >&2
  exit 1
fi
echo "flow run time: $(( $(date +%s) - start )) s" >&2

python3 - "$work" <<'EOF'
import json
import pathlib
import re
import sys

work = pathlib.Path(sys.argv[1])
logs = work / "logs/sky130hd/hf_ctrl/base"
reports = work / "reports/sky130hd/hf_ctrl/base"


def metrics(name):
    path = logs / name
    if not path.is_file():
        sys.exit(f"missing {path}")
    return json.loads(path.read_text())


final = metrics("6_report.json")
route = metrics("5_2_route.json")


def worst(prefix):
    """Worst value of a finish metric over the corners (per-corner keys where the flow writes them)."""
    values = [v for k, v in final.items() if k == prefix or k.startswith(prefix + "__corner:")]
    values = [float(v) for v in values if isinstance(v, (int, float))]
    if not values:
        sys.exit(f"no {prefix} in 6_report.json")
    return values


setup = min(worst("finish__timing__setup__ws"))
hold = min(worst("finish__timing__hold__ws"))
power = max(worst("finish__power__total")) * 1e3

route_drc = route.get("detailedroute__route__drc_errors")
if not isinstance(route_drc, (int, float)):
    sys.exit("no detailedroute__route__drc_errors in 5_2_route.json")
count_file = reports / "6_drc_count.rpt"
if not count_file.is_file():
    sys.exit(f"missing {count_file}")
found = re.search(r"\d+", count_file.read_text())
if not found:
    sys.exit(f"cannot read {count_file}")
drc = int(found.group())

print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"violations = {int(route_drc) + drc}")
print(f"power_mw = {power:.3f}")
EOF
