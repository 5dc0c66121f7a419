#!/usr/bin/env python3
"""Conversion less calibration threshold of one slice, from its held inputs (benches/blocks/path_offset.sp)."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from hurdleflash import measure  # noqa: E402

# holds read 4 ns after the clock pin rises: both gates have opened by then at every
# corner, and it is read before the slice resets at the falling edge
READ = 4.0e-9
# cycles dropped while the bootstraps and the hold capacitors settle from the operating point
SETTLE_CYCLES = 4
# per level: the slice calibrating on VCAL and the slice converting on VIN beside it
SLICES = {1: ("l", "a"), 15: ("a", "h")}


def held_inputs(path, level, name, vdd, tile="xt"):
    """Mean signal-side and tap-side hold voltages of one slice at READ after each clock rise.

    The slice is x{name} in tile instance {tile}{level} (xt1, xt15; or xt with level "").
    """
    nodes = (f"{tile}{level}.x{name}_hp", f"{tile}{level}.x{name}_hn")
    wave, t, rises = measure.clocked_run(path, vdd, read=READ, min_cycles=SETTLE_CYCLES + 2)
    missing = [node for node in nodes if node not in wave]
    if missing:
        raise ValueError(f"{path}: no {' '.join(missing)}")
    rises = rises[SETTLE_CYCLES:]
    held = [measure.sample(t, wave[node], rises, READ) for node in nodes]
    if not all(np.all(np.isfinite(values)) for values in held):
        raise ValueError(f"{path}: a hold voltage is not finite")
    return float(np.mean(held[0])), float(np.mean(held[1]))


def path_offset(converting_hold, calibrating_hold):
    """Conversion less calibration threshold: a hold higher through VIN flips at a lower VIN."""
    return calibrating_hold - converting_hold


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder holding the deck's path_*.txt files")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(arguments)
    folder = pathlib.Path(args.folder)
    for level, (calibrating, converting) in SLICES.items():
        path = folder / f"path_{level}.txt"
        cal_signal, cal_tap = held_inputs(path, level, calibrating, args.vdd)
        conv_signal, conv_tap = held_inputs(path, level, converting, args.vdd)
        print(f"{calibrating}{level}_vcal_hold_mv = {cal_signal * 1e3:.3f}")
        print(f"{converting}{level}_vin_hold_mv = {conv_signal * 1e3:.3f}")
        print(f"{calibrating}{level}_tap_hold_mv = {cal_tap * 1e3:.3f}")
        print(f"{converting}{level}_tap_hold_mv = {conv_tap * 1e3:.3f}")
        print(f"level{level}_vin_minus_vcal_mv = {path_offset(conv_signal, cal_signal) * 1e3:.3f}")


if __name__ == "__main__":
    main()
