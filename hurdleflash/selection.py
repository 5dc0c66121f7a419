"""Selection helpers shared by the benches: fixed seeds a tile, VIN staircases and their
threshold intervals, and the figures of a selection from the 60 slices' threshold intervals.

benches/select_run.py (selection as the chip makes it) takes the seeds and the figures;
benches/model_run.py takes the seeds, the staircases and their intervals.
"""

import numpy as np

from hurdleflash import params, rule

# staircase: 47 steps of 1.95 mV span V_2k +- 44.85 mV, the three taps and 32 mV of offset
STEP = 1.95e-3
HALF_STEPS = 23
# a newly clocked slice's first two decisions are not used, as in the logic
WARMUP = 2
FIRST_EDGE = 5e-9
# VIN moves this long after a rising edge, while the gates hold
MOVE_AT = 2.5e-9
MOVE_TIME = 0.1e-9
# no sampled step may exceed this, so each clean interval is at most 2 mV wide
MAX_STEP = 2e-3


def tile_seed(sample_seed, level):
    """Mismatch seed of level's deck: distinct for every level and sample, the same every run."""
    if not isinstance(sample_seed, int) or sample_seed < 0:
        raise ValueError(f"sample seed must be a non-negative integer, not {sample_seed!r}")
    if level not in range(1, params.LEVELS + 1):
        raise ValueError(f"level must be 1..{params.LEVELS}, not {level!r}")
    return 1000 * sample_seed + level


def staircase(level):
    """(edge times, VIN source value at each edge) of level's deck, warm-up edges included."""
    centre = params.level_voltage(level)
    steps = np.arange(-HALF_STEPS, HALF_STEPS + 1)
    values = np.concatenate((np.full(WARMUP, steps[0]), steps)) * STEP + centre
    edges = FIRST_EDGE + params.T_CLK * np.arange(values.size)
    return edges, values


def vin_pwl(edges, values):
    """PWL points that hold each value over its edge and move after it, while CLK is high."""
    points = [(0.0, values[0])]
    for i in range(1, values.size):
        if values[i] != values[i - 1]:
            t = edges[i - 1] + MOVE_AT
            points += [(t, values[i - 1]), (t + MOVE_TIME, values[i])]
    return " ".join(f"{t * 1e9:.4f}n {v:.6f}" for t, v in points)


def threshold_interval(vin, bits):
    """[last VIN sample with Q = 0, first with Q = 1] of one slice on a rising staircase.

    Where the decisions chatter (0 1 0 1), the interval spans every transition: from the
    sample before the first 1 to the sample after the last 0, each end the last (first)
    sample beyond which the decisions are all 0 (all 1). Also returns the number of 0-1
    transitions. A threshold outside the staircase (Q = 1 at its first sample, or never 1)
    raises.
    """
    vin = np.asarray(vin, dtype=float)
    bits = np.asarray(bits)
    if vin.ndim != 1 or vin.shape != bits.shape or vin.size < 2:
        raise ValueError(f"{vin.size} VIN samples for {bits.size} decisions")
    if not np.all(np.isfinite(vin)):
        raise ValueError("VIN samples that are not finite")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("decisions must be 0 or 1")
    steps = np.diff(vin)
    if not np.all(steps > 0):
        raise ValueError(f"VIN steps back by {-steps.min() * 1e3:.3g} mV: not a rising staircase")
    if steps.max() > MAX_STEP:
        raise ValueError(f"a VIN step of {steps.max() * 1e3:.3g} mV, over {MAX_STEP * 1e3:g} mV")
    if bits[0] == 1:
        raise ValueError(f"threshold below the staircase: Q = 1 at its first sample, {vin[0]:.4f} V")
    if bits[-1] == 0:
        raise ValueError(f"threshold above the staircase: Q = 0 at its last sample, {vin[-1]:.4f} V")
    first_one = int(np.flatnonzero(bits == 1)[0])
    last_zero = int(np.flatnonzero(bits == 0)[-1])
    transitions = int(np.sum((bits[:-1] == 0) & (bits[1:] == 1)))
    return float(vin[first_one - 1]), float(vin[last_zero + 1]), transitions


def selection_figures(low, high, picks=None):
    """Figures of the selection from the 60 slices' threshold intervals, in slice order.

    Without picks the logic ranks on the midpoints; with them (one candidate a level) they are
    the selection. Each error is the worse interval end against V_2k, and error_best_lsb is that
    of the best of each level's four. A code is missing when the picked intervals of neighbouring
    levels meet or cross. Returns (figures, picks).
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    count = 4 * params.LEVELS
    if low.shape != (count,) or high.shape != (count,):
        raise ValueError(f"need {count} threshold intervals, got {low.shape} and {high.shape}")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ValueError("threshold interval ends that are not finite")
    if np.any(high < low):
        raise ValueError("a threshold interval whose ends are swapped")
    mid = (low + high) / 2
    if picks is None:
        picks = rule.picks_from_thresholds(list(mid))
    elif len(picks) != params.LEVELS or any(p not in range(4) for p in picks):
        raise ValueError(f"need one candidate 0..3 a level, got {picks!r}")
    ideal = np.array([params.level_voltage(k) for k in range(1, params.LEVELS + 1)])
    levels = np.arange(params.LEVELS)

    def worst_end(choice):
        index = 4 * levels + np.asarray(choice)
        return np.maximum(np.abs(low[index] - ideal), np.abs(high[index] - ideal)), index

    after, picked = worst_end(picks)
    before, _ = worst_end([params.CANDIDATES.index("A")] * params.LEVELS)
    best = np.min([worst_end([c] * params.LEVELS)[0] for c in range(4)], axis=0)
    missing = int(np.sum(high[picked][:-1] >= low[picked][1:]))
    taps = np.array([params.tap_voltage(params.slice_tap(s)) for s in range(count)])
    offsets = (mid - taps) * 1e3
    figures = {
        "error_after_lsb": float(after.max() / params.LSB),
        "error_before_lsb": float(before.max() / params.LSB),
        "error_best_lsb": float(best.max() / params.LSB),
        "missing_codes": missing,
        # sample standard deviation over the 60 slices
        "raw_offset_sigma_mv": float(np.std(offsets, ddof=1)),
        "raw_offset_mean_mv": float(np.mean(offsets)),
        "worst_after_level": int(np.argmax(after)) + 1,
        "worst_before_level": int(np.argmax(before)) + 1,
    }
    return figures, picks
