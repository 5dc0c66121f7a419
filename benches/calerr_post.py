"""Calibration error: the threshold read from the flip count against the slow-ramp threshold."""

import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hurdleflash import measure, params  # noqa: E402
from tools.gen_calerr import MEASURED, T_CHG, window  # noqa: E402

T = params.T_CLK
# the sampling gate opens about 0.3 ns after the CLK pin rises; Q holds through the low phase
GATE_OPENS = 0.3e-9
# VIN before the gates open, as caldist reads it
SETTLED = 0.15e-9
Q_READ = 4.5e-9
NODE = {"l1": "q0", "a1": "q1", "a15": "q57", "h15": "q59"}
# a newly clocked slice's first two decisions are not used, as in the logic
DROPPED = 2


def count_threshold(count, tau=params.TAU):
    """Threshold the logic reads from a first flip at count N (N counts rising edges after CHG).

    Rising edge N lies (N - 0.5) T after the CHG edge, so the crossing lies between edges N - 1
    and N, and the midpoint (N - 1) T stands for it.
    """
    if count < 1:
        raise ValueError(f"flip count {count} is before the first sample")
    return params.VCAL_ASYMPTOTE * (1 - math.exp(-(count - 1) * T / tau))


def conversion_threshold(count, level, tau=params.TAU):
    """Threshold on VIN that the logic reads from a first flip at count N of a slice of level.

    The flip is on VCAL; a slice of that level converts on VIN path_offset(level) higher
    (hurdleflash.params.PATH_OFFSET, benches/blocks/path_offset.sp), which the pins take in.
    """
    return count_threshold(count, tau) + params.path_offset(level)


def ramp_run(folder, vdd):
    """Ramp thresholds of the four slices, and VIN less its source at the sampling instant.

    Level 1's slices are read on the low ramp's run and level 15's on the high one's. VIN is read
    just before the gates open (SETTLED after the rise: what the last cycle's draws left) and as
    they open (GATE_OPENS), as caldist reads it. Returns (thresholds, {figure: mV}).
    """
    result, figures = {}, {}
    for extreme, level in (("low", 1), ("high", params.LEVELS)):
        path = folder / f"calerr_ramp_{extreme}.txt"
        wave, t, rises = measure.clocked_run(path, vdd, first=30e-9, read=Q_READ, min_cycles=5)
        vin = measure.sample(t, wave["vin_src"], rises, GATE_OPENS)
        for name, k, _ in MEASURED:
            if k != level:
                continue
            # Q as the logic captures it at the falling edge; a decision still unsettled there on
            # the ramp had its input at the slice's balance, which is then the threshold
            levels = measure.sample(t, wave[NODE[name]], rises, Q_READ)
            result[name] = measure.ramp_threshold_at_balance(vin, levels, vdd)
        for instant, delay in (("settled", SETTLED), ("opening", GATE_OPENS)):
            offset = (measure.sample(t, wave["vin"], rises, delay)
                      - measure.sample(t, wave["vin_src"], rises, delay))
            figures[f"vin_{instant}_{extreme}_mv"] = float(np.mean(offset)) * 1e3
    return result, figures


def flip(path, name, vdd):
    """Count of the first flip in the slice's exponential window, and VCAL at the samples on
    either side of it (tools/gen_calerr.py's window, measure.exponential_flip)."""
    first, _ = window(name)
    return measure.exponential_flip(path, NODE[name], first, T_CHG, vdd, Q_READ, GATE_OPENS, DROPPED)


def flip_count(path, name, vdd):
    return flip(path, name, vdd)[0]


def path_offset(ramp, vcal_pair):
    """Conversion threshold (the ramp's, on VIN) less the calibration threshold, which lies
    between VCAL at the last 0 and the first 1 of the window: their midpoint stands for it."""
    return ramp - (vcal_pair[0] + vcal_pair[1]) / 2


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    ramp, vin_figures = ramp_run(folder, vdd)
    errors = {}
    for name, level, _ in MEASURED:
        count, vcal_pair = flip(folder / f"calerr_{name}.txt", name, vdd)
        errors[name] = (conversion_threshold(count, level) - ramp[name]) * 1e3
        print(f"{name}_count = {count}")
        print(f"{name}_ramp_mv = {ramp[name] * 1e3:.4f}")
        print(f"{name}_error_mv = {errors[name]:.4f}")
        print(f"{name}_vcal_threshold_mv = {(vcal_pair[0] + vcal_pair[1]) / 2 * 1e3:.4f}")
        print(f"{name}_path_offset_mv = {path_offset(ramp[name], vcal_pair) * 1e3:.4f}")
        print(f"{name}_path_offset_step_mv = {(vcal_pair[1] - vcal_pair[0]) * 1e3:.4f}")
    for figure, value in vin_figures.items():
        print(f"{figure} = {value:.4f}")

    name, worst_mv = measure.worst(errors)
    print(f"worst_slice = {MEASURED.index(next(m for m in MEASURED if m[0] == name))}")
    print(f"error_lsb = {abs(worst_mv) / (params.LSB * 1e3):.4f}")


if __name__ == "__main__":
    main()
