#!/usr/bin/env python3
"""Draws doc/block_curves.png: the input-referred noise's parts at each corner, and the decision
delay against overdrive.

    python3 tools/plot_blocks.py SIGNOFF_SPEC MODEL_RUN [--out doc/block_curves.png]

SIGNOFF_SPEC is a sign-off run's spec folder (its noise/CORNER/run.log and
decision/ss_1v7_m40/run.log); MODEL_RUN a model bench run folder (its decision_6mv.log and
decision_60mv.log, tt without mismatch, and the law that the model takes from them).
"""

import argparse
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model_run import echo_figure as figure_of  # noqa: E402

CORNERS = ("tt_1v8_27", "ss_1v7_m40", "ff_1v9_85")
PARTS = (("vn_strongarm_mv", "StrongARM"), ("vn_sampled_mv", "sampled kT/C"),
         ("vn_source_and_ladder_mv", "source and ladder"))


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("spec", type=pathlib.Path)
    parser.add_argument("model", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "block_curves.png")
    args = parser.parse_args()

    figure, (noise, delay) = plt.subplots(1, 2, figsize=(8.0, 3.2))
    for i, corner in enumerate(CORNERS):
        log = args.spec / "noise" / corner / "run.log"
        bottom = 0.0
        for j, (name, label) in enumerate(PARTS):
            # the parts add in power; each bar shows its share of the total's square
            value = figure_of(log, name) ** 2
            noise.bar(i, value, bottom=bottom, color=f"C{j}", label=label if i == 0 else None)
            bottom += value
        total = figure_of(log, "vn_mv")
        noise.text(i, bottom, f"{total:.3f} mV", ha="center", va="bottom", fontsize="small")
    noise.set_xticks(range(len(CORNERS)), CORNERS, fontsize="small")
    noise.set_ylabel("noise power (mV$^2$)")
    noise.set_title("input-referred noise, .noise estimate (extracted)", fontsize="small")
    noise.legend(fontsize="small")

    points = [(od, figure_of(args.model / f"decision_{od}mv.log", "delay_ns")) for od in (6, 60)]
    (small, d_small), (large, d_large) = points
    regen = (d_small - d_large) / math.log(large / small)
    grid = [0.1 * 1.2 ** i for i in range(40)]
    delay.semilogx(grid, [d_large + regen * math.log(large / v) for v in grid], label="model's law")
    delay.semilogx([p[0] for p in points], [p[1] for p in points], "o", label="decision deck, tt (schematic)")
    ss = figure_of(args.spec / "decision" / "ss_1v7_m40" / "run.log", "delay_ns")
    delay.semilogx([6], [ss], "s", label="decision row, ss_1v7_m40 (extracted)")
    delay.set_xlabel("overdrive (mV)")
    delay.set_ylabel("CLK pin to Q (ns)")
    delay.set_title("decision delay, level-1 tile", fontsize="small")
    delay.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
