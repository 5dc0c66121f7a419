#!/usr/bin/env python3
"""Draws doc/select_thresholds.png: each slice's conversion threshold error against its level's
ideal threshold, every slice and the picks, for each mismatch sample.

    python3 tools/plot_select.py SAMPLE_FOLDER [SAMPLE_FOLDER ...] [--out doc/select_thresholds.png]

Each SAMPLE_FOLDER is a select bench run folder: its command.log holds a line a slice,
"LEVEL CANDIDATE conv LOW HIGH (...) ... [picked]" (benches/select_run.py).
"""

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hurdleflash import params  # noqa: E402

SLICE = re.compile(r"^\s*(\d+) ([LABH]) conv (\S+) (\S+) \(.*?( picked)?\s*$")


def read_slices(path):
    """(level, threshold midpoint, picked) of the 60 slices, in the log's order."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        match = SLICE.match(line)
        if match:
            rows.append((int(match.group(1)), (float(match.group(3)) + float(match.group(4))) / 2,
                         match.group(5) is not None))
    if len(rows) != 4 * params.LEVELS:
        raise ValueError(f"{path}: {len(rows)} slices, {4 * params.LEVELS} expected")
    if sum(r[2] for r in rows) != params.LEVELS:
        raise ValueError(f"{path}: {sum(r[2] for r in rows)} picks, {params.LEVELS} expected")
    return rows


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("samples", type=pathlib.Path, nargs="+")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "select_thresholds.png")
    args = parser.parse_args()
    figure, axes = plt.subplots(len(args.samples), 1, figsize=(6.4, 1.9 * len(args.samples) + 0.6),
                                sharex=True, squeeze=False)
    for axis, folder in zip(axes[:, 0], args.samples):
        rows = read_slices(folder / "command.log")
        level = np.array([r[0] for r in rows])
        error = np.array([(r[1] - params.level_voltage(r[0])) / params.LSB for r in rows])
        picked = np.array([r[2] for r in rows])
        jitter = np.tile([-0.15, -0.05, 0.05, 0.15], params.LEVELS)
        axis.plot(level + jitter, error, ".", color="gray", label="every slice")
        axis.plot(level[picked] + jitter[picked], error[picked], "o", mfc="none", label="picked")
        for bound in (-0.5, 0.5):
            axis.axhline(bound, color="gray", linewidth=0.8, linestyle="--")
        axis.set_ylabel("error (LSB)")
        axis.set_title(folder.name, fontsize="small")
    axes[0, 0].legend(loc="upper right", fontsize="small")
    axes[-1, 0].set_xlabel("level")
    figure.suptitle("select: slice thresholds against the level's ideal (transistors, schematic tile)",
                    fontsize="medium")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
