"""Selection: thresholds of all 60 slices, picks by the logic's rule, errors before and after."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from hurdleflash import measure, params, rule  # noqa: E402

GATE_OPENS = 0.3e-9
Q_READ = 4.5e-9
FIRST_SAMPLE = 40e-9


# the bench puts taps 1 to 16 on the VCAL ramp and taps 17 to 31 on the VIN ramp
LAST_VCAL_TAP = 16


def slice_thresholds(path, vdd):
    """Threshold of every slice: the held VCAL or the VIN source at its first 1."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    rises = measure.edge_times(t, wave["clk"], vdd / 2, "rise")
    rises = rises[(rises > FIRST_SAMPLE) & (rises + Q_READ < t[-1])]
    ramps = {"vcal": measure.sample(t, wave["vcal"], rises, GATE_OPENS),
             "vin": measure.sample(t, wave["vin_src"], rises, GATE_OPENS)}
    thresholds = []
    for s in range(4 * params.LEVELS):
        ramp = ramps["vcal" if params.slice_tap(s) <= LAST_VCAL_TAP else "vin"]
        bits = measure.digital(measure.sample(t, wave[f"q{s}"], rises, Q_READ), vdd)
        thresholds.append(float(measure.thresholds_from_ramp(ramp, bits, rising=True)))
    return np.array(thresholds), ramps["vcal"], rises


def selection_figures(thresholds):
    """Errors of the default (A) slices and of the picks, in LSB, and the missing codes."""
    ideal = np.array([params.level_voltage(k) for k in range(1, params.LEVELS + 1)])
    picks = rule.picks_from_thresholds(list(thresholds))
    picked = np.array([thresholds[4 * k + picks[k]] for k in range(params.LEVELS)])
    default = np.array([thresholds[4 * k + params.CANDIDATES.index("A")] for k in range(params.LEVELS)])
    # a code is missing when its two thresholds meet or cross
    missing = int(np.sum(np.diff(picked) <= 0))
    return {
        "error_before_lsb": float(np.max(np.abs(default - ideal))) / params.LSB,
        "error_after_lsb": float(np.max(np.abs(picked - ideal))) / params.LSB,
        "missing_codes": missing,
    }, picks


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    thresholds, vcal, rises = slice_thresholds(folder / "select.txt", vdd)
    figures, picks = selection_figures(thresholds)
    taps = np.array([params.tap_voltage(params.slice_tap(s)) for s in range(4 * params.LEVELS)])
    offsets = (thresholds - taps) * 1e3
    print(f"raw_offset_sigma_mv = {np.std(offsets):.4f}")
    print(f"raw_offset_mean_mv = {np.mean(offsets):.4f}")
    (folder / "picks.txt").write_text("".join(params.CANDIDATES[p] for p in picks) + "\n")
    # dumps of the 60 slices on VCAL: the held samples about the straight line of the ramp
    line = np.polyval(np.polyfit(rises, vcal, 1), rises)
    figures["vcal_residual_mv"] = float(np.max(np.abs(vcal - line))) * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
