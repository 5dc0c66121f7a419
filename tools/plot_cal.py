#!/usr/bin/env python3
"""Draws doc/cal_flips.png: the ideal flip count of every level with its 2-LSB saturation bounds,
and the flip counts of one level's four slices from a make cal run.

    python3 tools/plot_cal.py CAL_RUN_LOG [--out doc/cal_flips.png]

CAL_RUN_LOG is the command.log of a cal bench run (benches/cal_run.py, make cal LEVEL=k).
"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hurdleflash import params, pins  # noqa: E402


def read_run(path):
    """(level, {candidate: flip count}) of a cal run's log."""
    text = pathlib.Path(path).read_text()
    found = re.search(r"^cal: level (\d+),", text, re.MULTILINE)
    if not found:
        raise ValueError(f"{path}: no cal summary line")
    counts = {name.upper(): int(value) for name, value in re.findall(r"^flip_count_([labh]) = (\d+)$", text, re.MULTILINE)}
    if sorted(counts) != sorted(params.CANDIDATES):
        raise ValueError(f"{path}: flip counts of {sorted(counts)}, four expected")
    return int(found.group(1)), counts


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("log", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "cal_flips.png")
    args = parser.parse_args()
    level, counts = read_run(args.log)
    levels = list(range(1, params.LEVELS + 1))
    ideal = [pins.n_ideal8(k) / pins.EIGHTHS for k in levels]
    bound = [pins.n_2lsb8(k) / pins.EIGHTHS for k in levels]

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(levels, ideal, "-", color="C0", label="ideal count N_ideal(k)")
    axis.fill_between(levels, [i - b for i, b in zip(ideal, bound)], [i + b for i, b in zip(ideal, bound)],
                      color="C0", alpha=0.15, label="+-2 LSB (saturation)")
    for i, name in enumerate(params.CANDIDATES):
        axis.plot(level + (i - 1.5) * 0.12, counts[name], "o", label=f"level {level} {name} (transistors)")
    axis.set_xlabel("level")
    axis.set_ylabel("flip count")
    axis.legend(fontsize="small")
    axis.set_title("flip counts: the pins, and make cal on hf_core with the logic (extracted tile, tt)",
                   fontsize="small")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
