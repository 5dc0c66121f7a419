"""Codes, missing codes, power and calibration status of a converter run (typ, convert)."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from hurdleflash import measure  # noqa: E402
from hurdleflash.params import VREFN, VREFP, VSTIM  # noqa: E402

# first sampled rise: reset is released at 22 ns and D lags two falling edges
FIRST_SAMPLE = 55e-9


def converter_figures(path, vdd, ramp=False):
    """Figures of one run; names as the bench prints them."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    rises = measure.edge_times(t, wave["clk"], vdd / 2, "rise")
    rises = rises[rises > FIRST_SAMPLE]
    if rises.size < 10:
        raise ValueError(f"only {rises.size} clock cycles after {FIRST_SAMPLE:g} s")

    # D is launched on the falling edge, so it is steady at the next rise
    bits = [measure.digital(measure.sample(t, wave[f"d{i}"], rises), vdd) for i in (3, 2, 1, 0)]
    codes = measure.codes_from_binary(*bits)
    figures = {
        "cycles": rises.size,
        "missing_codes": len(measure.missing_codes(codes)),
        "code_min": int(codes.min()),
        "code_max": int(codes.max()),
    }
    if ramp:
        figures["out_of_order"] = measure.out_of_order(codes, rising=True)

    window = (FIRST_SAMPLE, t[-1])
    power = measure.supply_power(t, wave["vdd#branch"], vdd, window)
    for name, volts in (("vrefp", VREFP), ("vrefn", VREFN), ("vstim", VSTIM)):
        power += measure.supply_power(t, wave[f"{name}#branch"], volts, window)
    figures["power_mw"] = power * 1e3

    valid = measure.edge_times(t, wave["st_valid"], vdd / 2, "rise")
    figures["valid_measurements"] = valid.size
    return figures, codes


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file of the run, in $SIGNOFF_DIR")
    parser.add_argument("--ramp", action="store_true", help="input is a rising ramp")
    args = parser.parse_args(arguments)
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    figures, codes = converter_figures(folder / args.file, vdd, args.ramp)
    (folder / "codes.txt").write_text(" ".join(str(c) for c in codes) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
