#!/usr/bin/env python3
"""Logic bench: writes the cases and their expected results, runs hf_ctrl in Icarus."""

import argparse
import math
import os
import pathlib
import random
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hurdleflash import params, pins, rule  # noqa: E402

SOURCES = ["rtl/hf_pins_pkg.sv", "rtl/hf_ctrl_clock_gate.sv", "rtl/hf_ctrl.sv", "model/hf_model.sv",
           "tests/logic/tb_hf_ctrl.sv"]
SEED = 20261219


def voltage_at(x):
    """V_C after x clock periods of charge."""
    return params.VCAL_ASYMPTOTE * (1 - math.exp(-x * params.T_CLK / params.TAU))


def nominal_thresholds():
    return [params.tap_voltage(params.slice_tap(s)) for s in range(4 * params.LEVELS)]


def scenario(name, kind, level, thresholds, measurements):
    """Case text and the expected results, by the Python rule.

    measurements: (k, candidate, threshold) in loop order.
    """
    loop = rule.Loop()
    lines = [f"scenario {name} {kind} {level} {len(measurements)}",
             "thr " + " ".join(f"{v:.9f}" for v in thresholds)]
    for k, c, v in measurements:
        result = rule.measure(v, k)
        loop.step(k, c, result)
        picks = " ".join(str(p) for p in loop.picks)
        lines.append(f"meas {params.slice_index(k, rule_name(c))} {v:.9f} {result.error8} {int(result.saturated)} {picks}")
    lines.append("end")
    return "\n".join(lines) + "\n"


def rule_name(c):
    return params.CANDIDATES[c]


def phase_sweep(k):
    """16 crossings spread over one count around the level's ideal count; their mean error is 0."""
    ideal = pins.n_ideal8(k) / pins.EIGHTHS - pins.PIPELINE_COUNTS
    order = rule.sequence([k], passes=4)
    measurements = []
    for i, (level, c) in enumerate(order):
        delta = (i + 0.5) / 16 - 0.5
        measurements.append((level, c, voltage_at(ideal + delta)))
    return scenario(f"phase_level{k}", "phase", k, nominal_thresholds(), measurements)


def twice(k):
    """A level calibrated twice; L is best on the first pass, H after L drifts."""
    v = params.level_voltage(k)
    first = {rule.A: v + 0.010, rule.B: v - 0.008, rule.L: v + 0.0015, rule.H: v + 0.0035}
    second = dict(first)
    second[rule.L] = v + 0.006
    measurements = [(k, c, first[c]) for c in rule.ORDER] + [(k, c, second[c]) for c in rule.ORDER]
    return scenario(f"twice_level{k}", "plain", k, nominal_thresholds(), measurements)


def saturated(k):
    """Every result of the level saturates: late, early, time-out."""
    v = params.level_voltage(k)
    lsb = params.LSB
    offsets = {rule.A: 3 * lsb, rule.B: -3 * lsb, rule.L: -2.5 * lsb, rule.H: 6 * lsb}
    measurements = [(k, c, v + offsets[c]) for c in rule.ORDER]
    return scenario(f"saturated_level{k}", "plain", k, nominal_thresholds(), measurements)


def bounds(k):
    """Flips on either side of the +-2 LSB bounds: A and B at the last counts inside, L and H at
    the first counts at or past them (H's is the time-out count)."""
    ideal8, bound8 = pins.n_ideal8(k), pins.n_2lsb8(k)
    inside_high = (ideal8 + bound8 - 1) // pins.EIGHTHS
    inside_low = -(-(ideal8 - bound8 + 1) // pins.EIGHTHS)
    counts = {rule.A: inside_high, rule.B: inside_low, rule.L: inside_low - 1, rule.H: inside_high + 1}
    # count n is read for a crossing n - 1 periods after the CHG edge, mid-way through its bin
    measurements = [(k, c, voltage_at(counts[c] - pins.PIPELINE_COUNTS)) for c in rule.ORDER]
    return scenario(f"bounds_level{k}", "plain", k, nominal_thresholds(), measurements)


def hold(k):
    """CAL_HOLD raised while the second measurement runs."""
    v = params.level_voltage(k)
    measurements = [(k, c, v + d) for c, d in zip(rule.ORDER, (0.004, -0.002, 0.003, -0.001))]
    return scenario(f"hold_level{k}", "hold", k, nominal_thresholds(), measurements)


def full_loop():
    """The first pass after reset over all 60 slices, with random offsets (sigma 8 mV), and the
    loop's wrap to level 1, then a ramp with the picks; the bench checks that every slice is
    ranked and none saturated after the first pass."""
    generator = random.Random(SEED)
    thresholds = [v + generator.gauss(0.0, 0.008) for v in nominal_thresholds()]
    measurements = [(k, c, thresholds[params.slice_index(k, rule_name(c))])
                    for k, c in rule.sequence(list(range(1, params.LEVELS + 1)) + [1])]
    return scenario("full_loop", "ramp", 0, thresholds, measurements)


def model_parameters():
    """The real-number model for this bench: the pins' own exponential, VCAL discharged with
    10 ns, no noise, every decision 3.49 ns after the rise (the decision budget, inside the half
    period), sampled 10 ps after it; thresholds are the bench's, written as each case sets them."""
    lines = [f"asymptote_v {params.VCAL_ASYMPTOTE!r}", f"tau_s {params.TAU!r}", "tau_dis_s 10e-9",
             "noise_rms_v 0", "delay_ref_s 3.49e-9", "overdrive_ref_v 1", "regen_tau_s 0",
             "capture_margin_s 0", "sample_delay_s 0.01e-9", "vin_shift_v 0"]
    lines += [f"slice {s} 2.0 2.0" for s in range(4 * params.LEVELS)]
    return "\n".join(lines) + "\n"


def cases():
    return "".join([phase_sweep(1), phase_sweep(15), phase_sweep(8), twice(7), saturated(4), bounds(1), bounds(15),
                    hold(11), full_loop()])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default_work = os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic"))
    parser.add_argument("--work", default=default_work, help="run folder")
    args = parser.parse_args()
    work = pathlib.Path(args.work)
    work.mkdir(parents=True, exist_ok=True)

    case_file = work / "cases.txt"
    case_file.write_text(cases())
    binary = work / "tb_hf_ctrl.vvp"
    log = work / "logic.log"

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / s) for s in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        sys.exit("iverilog failed")
    model_file = work / "model_parameters.txt"
    model_file.write_text(model_parameters())
    simulated = subprocess.run(["vvp", "-n", str(binary), f"+cases={case_file}", f"+model={model_file}",
                                "+noise_off"], capture_output=True, text=True)
    log.write_text(simulated.stdout + simulated.stderr)
    figures = dict(re.findall(r"^(failures|unknown_outputs|first_pass_cycles) = (\d+)$",
                              simulated.stdout, re.MULTILINE))
    if simulated.returncode != 0 or len(figures) != 3:
        sys.stderr.write(simulated.stdout[-3000:] + simulated.stderr)
        sys.exit(f"simulation did not finish (see {log})")
    for line in simulated.stdout.splitlines():
        if line.startswith("FAIL"):
            sys.stderr.write(line + "\n")
    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"first_pass_cycles = {figures['first_pass_cycles']}")


if __name__ == "__main__":
    main()
