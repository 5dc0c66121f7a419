"""Calibration-node disturbance: the held input of the slice under calibration, converting against gated."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from hurdleflash import measure  # noqa: E402

HELD = "xcore.xt8.xa_hp"
# The sampling gates open about 0.3 ns after the CLK pin's rise, the tail about 0.3 ns later.
# VIN is read both just before the gates open (what the dumps of the last cycle left) and as
# they open (the injection of the 15 opening gates).
AFTER_RISE = 0.3e-9
BEFORE_OPENING = 0.15e-9
# The rises at 5 and 15 ns settle the hold capacitors from the operating point (VIN 0.1 mV off
# its later value at 15 ns, full sign-off run of 31c7716, tt); 25, 35 and 45 ns are read.
FIRST_SAMPLE = 20e-9
SAMPLES = 3
# VIN source of each pair of runs (benches/caldist.sp's VIN and its alter)
VIN_LEVELS = {"low": 0.7, "high": 1.1}


def held_at_samples(path, vdd):
    wave, t, rises = measure.clocked_run(path, vdd, first=FIRST_SAMPLE, read=AFTER_RISE,
                                         min_cycles=SAMPLES)
    held = measure.sample(t, wave[HELD], rises, AFTER_RISE)
    vin = {"settled": measure.sample(t, wave["vin"], rises, BEFORE_OPENING),
           "opening": measure.sample(t, wave["vin"], rises, AFTER_RISE)}
    return rises, held, vin


def caldist_figures(folder, vdd, vin_levels):
    figures = {}
    worst_mv = 0.0
    for extreme, vin_level in vin_levels.items():
        rises, converting, vin = held_at_samples(folder / f"caldist_conv_{extreme}.txt", vdd)
        rises_gated, gated, _ = held_at_samples(folder / f"caldist_gated_{extreme}.txt", vdd)
        if rises.size != rises_gated.size or np.max(np.abs(rises - rises_gated)) > 1e-12:
            raise ValueError(f"{extreme}: the two runs sample at different instants")
        disturbance_mv = measure.disturbance(converting, gated) * 1e3
        figures[f"disturbance_{extreme}_mv"] = disturbance_mv
        figures[f"vin_residual_{extreme}_mv"] = float(np.max(np.abs(vin["settled"] - vin_level))) * 1e3
        figures[f"vin_injection_{extreme}_mv"] = float(np.max(np.abs(vin["opening"] - vin_level))) * 1e3
        # signed means, which calerr prints alike for its VIN (benches/calerr_post.py)
        for instant in ("settled", "opening"):
            figures[f"vin_{instant}_{extreme}_mv"] = float(np.mean(vin[instant] - vin_level)) * 1e3
        worst_mv = max(worst_mv, disturbance_mv)
    figures["disturbance_mv"] = worst_mv
    return figures


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = caldist_figures(folder, vdd, VIN_LEVELS)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
