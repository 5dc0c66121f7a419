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

# Switching activity: the routed netlist in the activity bench (converting and calibrating,
# flow/activity), dumped over its window as a VCD
results="$root/$work/results/sky130hd/hf_ctrl/base"
if ! make -C flow/activity netlist OUT="$root/$work/activity" NETLIST="$results/6_final.v" \
    > "$work/activity.log" 2>&1; then
  tail -20 "$work/activity.log" >&2
  echo "activity bench failed (see $work/activity.log)" >&2
  exit 1
fi
# The slices' output slack from the CLK pin at the slow corner, and power at tt with the
# default activity and with the VCD's (flow/power.tcl)
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
if ! HF_RESULTS="$results" HF_REPORTS="$root/$work/reports/sky130hd/hf_ctrl/base" \
    HF_SDC_FILE="$root/flow/constraint.sdc" HF_VCD="$root/$work/activity/activity.vcd" \
    HF_VCD_SCOPE=tb_activity/dut SLOW_LIB="$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib" \
    FAST_LIB="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" TT_LIB="$lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
    openroad -no_init -exit flow/power.tcl > "$work/power.log" 2>&1; then
  tail -20 "$work/power.log" >&2
  echo "power annotation failed (see $work/power.log)" >&2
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


def figures(name, keys):
    """'key = value' lines of one of this script's logs."""
    path = work / name
    found = dict(re.findall(r"^(\w+) = (-?[\d.]+)$", path.read_text(), re.MULTILINE)) if path.is_file() else {}
    missing = [k for k in keys if k not in found]
    if missing:
        sys.exit(f"no {', '.join(missing)} in {path}")
    return {k: float(found[k]) for k in keys}


window = figures("activity.log", ["window_cycles", "window_measurements", "window_code_changes"])
power = figures("power.log", ["output_slack_ns", "annotated_pins", "unannotated_pins",
                              "power_default_mw", "power_mw"])
# the VCD must cover the netlist: every cell pin but the few without a net in the dump
pins = power["annotated_pins"] + power["unannotated_pins"]
if power["annotated_pins"] < 0.95 * pins:
    sys.exit(f"the VCD annotates {power['annotated_pins']:.0f} of {pins:.0f} pins (see {work}/power.log)")
# the netlist must convert and calibrate in the bench, or its activity says nothing
if window["window_measurements"] < 1 or window["window_code_changes"] < 1:
    sys.exit(f"the netlist did not convert and calibrate in the activity bench (see {work}/activity.log)")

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
print(f"output_slack_ns = {power['output_slack_ns']:.3f}")
print(f"activity_cycles = {window['window_cycles']:.0f}")
print(f"activity_measurements = {window['window_measurements']:.0f}")
print(f"annotated_pins = {power['annotated_pins']:.0f}")
print(f"unannotated_pins = {power['unannotated_pins']:.0f}")
print(f"power_default_mw = {power['power_default_mw']:.3f}")
print(f"power_mw = {power['power_mw']:.3f}")
EOF
