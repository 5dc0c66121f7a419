"""A lone drawn slice's path offset at levels 1 and 15 (benches/path_lone.sp)."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tools.path_offset import held_inputs, path_offset  # noqa: E402

LEVELS = (1, 15)


def lone_offsets(folder, vdd):
    """{level: (VIN hold, VCAL hold, path offset)} in volts."""
    result = {}
    for level in LEVELS:
        vin_hold, _ = held_inputs(folder / f"path_lone_{level}_0.txt", "", "a", vdd, tile="xt")
        vcal_hold, _ = held_inputs(folder / f"path_lone_{level}_1.txt", "", "a", vdd, tile="xt")
        result[level] = (vin_hold, vcal_hold, path_offset(vin_hold, vcal_hold))
    return result


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    for level, (vin_hold, vcal_hold, offset) in lone_offsets(folder, vdd).items():
        print(f"lone_l{level}_vin_hold_mv = {vin_hold * 1e3:.4f}")
        print(f"lone_l{level}_vcal_hold_mv = {vcal_hold * 1e3:.4f}")
        print(f"lone_l{level}_path_offset_mv = {offset * 1e3:.4f}")


if __name__ == "__main__":
    main()
