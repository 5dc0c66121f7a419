#!/usr/bin/env python3
"""Draws doc/model_transfer.png: the model's transfer function after its own selection, and each
level's threshold error before selection (slice A) and after.

    python3 tools/plot_model.py RUN_FOLDER [--out doc/model_transfer.png]

RUN_FOLDER is a model bench run folder (its model_parameters.txt); the model runs there again
with its noise off: the first pass over the 60 slices, then a slow staircase with the
calibration held (model/tb_model.sv, +mode=ramp).
"""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_run  # noqa: E402
from hurdleflash import params  # noqa: E402


def transitions(vin, codes):
    """VIN at which the code first reaches each of 1..15 on a rising staircase."""
    result = []
    for k in range(1, params.LEVELS + 1):
        above = np.flatnonzero(codes >= k)
        if above.size == 0 or above[0] == 0:
            raise ValueError(f"code {k} never reached inside the staircase")
        result.append((vin[above[0] - 1] + vin[above[0]]) / 2)
    return np.array(result)


def slice_a_thresholds(path):
    thresholds = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["slice"]:
            thresholds[int(words[1])] = float(words[2])
    return np.array([thresholds[params.slice_index(k, "A")] for k in range(1, params.LEVELS + 1)])


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "model_transfer.png")
    args = parser.parse_args()
    parameters = args.run / "model_parameters.txt"
    model_run.run_model(args.run, parameters, "ramp", noise=False)
    data = np.loadtxt(args.run / "ramp.txt")
    vin, codes = data[:, 0], data[:, 1].astype(int)
    ideal = np.array([params.level_voltage(k) for k in range(1, params.LEVELS + 1)])
    after = (transitions(vin, codes) - ideal) / params.LSB
    before = (slice_a_thresholds(parameters) - ideal) / params.LSB

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), height_ratios=(3, 2))
    top.step(vin, codes, where="post", label="model, after selection")
    top.step(vin, np.clip(np.floor((vin - params.VREFN) / params.LSB), 0, params.LEVELS),
             where="post", linestyle=":", color="gray", label="ideal")
    top.set_xlabel("VIN (V)")
    top.set_ylabel("code")
    top.legend(loc="upper left")
    levels = np.arange(1, params.LEVELS + 1)
    bottom.plot(levels, before, "o", label="before selection (slice A)")
    bottom.plot(levels, after, "s", label="after selection")
    for bound in (-0.5, 0.5):
        bottom.axhline(bound, color="gray", linewidth=0.8, linestyle="--")
    bottom.set_xlabel("level")
    bottom.set_ylabel("threshold error (LSB)")
    bottom.legend(loc="lower left", fontsize="small")
    figure.suptitle(f"real-number model, noise off ({args.run.name})", fontsize="medium")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}: worst after {np.max(np.abs(after)):.3f} LSB, before {np.max(np.abs(before)):.3f} LSB")


if __name__ == "__main__":
    main()
