"""Measurements that the bench post scripts make on ngspice waveforms."""

import argparse
import math
import sys

import numpy as np

from hurdleflash.params import BITS, LEVELS
from hurdleflash.wrdata import WrdataError, read_wrdata

__all__ = [
    "WrdataError",
    "read_wrdata",
    "edge_times",
    "clocked_run",
    "sample",
    "digital",
    "codes_from_thermometer",
    "codes_from_binary",
    "missing_codes",
    "out_of_order",
    "thresholds_from_ramp",
    "balance_sample",
    "ramp_threshold_at_balance",
    "exponential_flip",
    "fit_tau",
    "fit_exponential",
    "worst",
    "supply_power",
    "disturbance",
]


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform has values that are not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    return t, v


def _bits(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("no bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.astype(int)


def _window(t, v, window):
    """Samples inside window, with interpolated end points."""
    start, stop = window
    if not start < stop:
        raise ValueError(f"empty window {window}")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {window} outside the waveform {t[0]:g} to {t[-1]:g}")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def _trapezoid_weights(times):
    """Weights w with sum(w * y) the trapezoidal integral of y over times."""
    spacing = np.diff(times)
    weights = np.zeros_like(times)
    weights[:-1] += spacing / 2
    weights[1:] += spacing / 2
    return weights


def edge_times(t, v, level, edge="rise"):
    """Linearly interpolated times at which v crosses level on the given edge."""
    t, v = _waveform(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clocked_run(path, vdd, first=0.0, read=0.0, clock="clk", min_cycles=1):
    """A bench's wrdata file and its clock's rising edges after first.

    Edges whose value read after them (read seconds later) would fall past the end of the run
    are dropped. Fewer than min_cycles edges raise, because a short run is a failed run.
    """
    wave = read_wrdata(path)
    if clock not in wave:
        raise WrdataError(f"{path}: no clock column {clock!r}")
    t = wave["time"]
    rises = edge_times(t, wave[clock], vdd / 2, "rise")
    rises = rises[(rises > first) & (rises + read <= t[-1])]
    if rises.size < min_cycles:
        raise ValueError(f"{path}: {rises.size} clock cycles after {first:g} s, {min_cycles} needed")
    return wave, t, rises


def sample(t, v, times, delay=0.0):
    """Values of v at times + delay, linearly interpolated."""
    t, v = _waveform(t, v)
    instants = np.asarray(times, dtype=float) + delay

    # np.interp would hold the end value silently
    if np.any(instants < t[0]) or np.any(instants > t[-1]):
        raise ValueError(f"sampling instant outside the waveform {t[0]:g} to {t[-1]:g}")
    return np.interp(instants, t, v)


def digital(v, vdd, strict=True, margin=0.2):
    """0 or 1 by the half-supply threshold.

    Strict, a value within margin * vdd of the threshold (0.3 to 0.7 vdd by
    default) raises, because an unsettled decision is a failure and not a bit.
    """
    v = np.asarray(v, dtype=float)
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, not {vdd}")
    if not np.all(np.isfinite(v)):
        raise ValueError("logic levels that are not finite")

    threshold = vdd / 2
    if strict:
        unsettled = np.abs(v - threshold) < margin * vdd
        if np.any(unsettled):
            first = int(np.flatnonzero(unsettled.ravel())[0])
            raise ValueError(
                f"{int(unsettled.sum())} logic levels in the forbidden band, "
                f"first {v.ravel()[first]:.4g} V at index {first}")
    return (v > threshold).astype(int)


def codes_from_thermometer(bits):
    """Ones count of LEVELS thermometer bits, along the last axis."""
    bits = _bits(bits)
    if bits.shape[-1] != LEVELS:
        raise ValueError(f"{bits.shape[-1]} thermometer bits, {LEVELS} expected")
    return bits.sum(axis=-1)


def codes_from_binary(d3, d2, d1, d0):
    """Code from the binary output bits, D3 the most significant."""
    d3, d2, d1, d0 = (_bits(d) for d in (d3, d2, d1, d0))
    if not d3.shape == d2.shape == d1.shape == d0.shape:
        raise ValueError("binary bits of different lengths")
    return 8 * d3 + 4 * d2 + 2 * d1 + d0


def missing_codes(codes, expected=None):
    """Sorted codes of expected (all codes by default) that never occur."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("no codes")
    if expected is None:
        expected = range(2**BITS)
    present = set(int(code) for code in codes.ravel())
    return sorted(int(code) for code in expected if int(code) not in present)


def out_of_order(codes, rising=True):
    """Number of steps against the ramp direction (decreases on a rising ramp)."""
    codes = np.asarray(codes, dtype=int)
    if codes.ndim != 1 or codes.size < 2:
        raise ValueError("out_of_order needs a sequence of at least two codes")
    steps = np.diff(codes)
    return int(np.sum(steps < 0) if rising else np.sum(steps > 0))


def thresholds_from_ramp(vin, bits, rising=True):
    """Input voltage at each bit's first transition on a ramp.

    The threshold is the midpoint of the last sample before and the first
    sample after the transition, which is 0 to 1 on a rising ramp and 1 to 0
    on a falling one. bits has one row per sample and one column per bit (a
    single bit may be a flat array, which gives a float).
    """
    vin = np.asarray(vin, dtype=float)
    bits = _bits(bits)
    single = bits.ndim == 1
    if single:
        bits = bits[:, None]
    if vin.ndim != 1 or bits.ndim != 2 or bits.shape[0] != vin.size:
        raise ValueError(f"{vin.size} input samples for bits of shape {bits.shape}")
    if vin.size < 2 or not np.all(np.isfinite(vin)):
        raise ValueError("the ramp needs at least two finite samples")

    # the sampled input may step back by a dump residual, so only the overall sense is checked
    sense = vin[-1] - vin[0]
    if (rising and not sense > 0) or (not rising and not sense < 0):
        direction = "rising" if rising else "falling"
        raise ValueError(f"ramp from {vin[0]:.4g} V to {vin[-1]:.4g} V read as {direction}")

    before, after = (0, 1) if rising else (1, 0)
    thresholds = np.empty(bits.shape[1])
    for column in range(bits.shape[1]):
        bit = bits[:, column]
        index = np.flatnonzero((bit[:-1] == before) & (bit[1:] == after))
        if index.size == 0:
            raise ValueError(f"bit {column} never goes from {before} to {after}")
        i = index[0]
        thresholds[column] = (vin[i] + vin[i + 1]) / 2
    return float(thresholds[0]) if single else thresholds


def balance_sample(levels, vdd, margin=0.2):
    """Bits of one slice's output levels on a rising input, and the sample at its balance.

    A sample whose output is still between the logic levels (within margin * vdd of half
    supply, as digital reads it) had its input at the slice's balance. There may be one such
    sample, with only 0s before it and only 1s after it; any other unsettled output raises.
    Returns (bits, index of that sample or None); the balance sample's bit is 1.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1:
        raise ValueError("one output level a sample")
    bits = digital(levels, vdd, strict=False)
    unsettled = np.flatnonzero(np.abs(levels - vdd / 2) < margin * vdd)
    if unsettled.size == 0:
        return bits, None
    if unsettled.size > 1:
        raise ValueError(f"{unsettled.size} unsettled outputs, at most one allowed")
    i = int(unsettled[0])
    if i == 0 or i == levels.size - 1 or bits[:i].any() or not bits[i + 1:].all():
        raise ValueError(f"an unsettled output at sample {i} that is not between the last 0 and the first 1")
    bits[i] = 1
    return bits, i


def ramp_threshold_at_balance(vin, levels, vdd, margin=0.2):
    """One slice's threshold on a slow rising ramp from its output levels at each sample.

    With a sample at the slice's balance (balance_sample), that sample's input is the
    threshold; without one, thresholds_from_ramp's midpoint of the last 0 and the first 1.
    """
    vin = np.asarray(vin, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if vin.ndim != 1 or vin.shape != levels.shape:
        raise ValueError(f"{vin.size} input samples for {levels.size} output levels")
    bits, i = balance_sample(levels, vdd, margin)
    if i is None:
        return float(thresholds_from_ramp(vin, bits, rising=True))
    if not np.all(np.isfinite(vin)):
        raise ValueError("the ramp needs finite samples")
    return float(vin[i])


def exponential_flip(path, node, first, t_chg, vdd, q_read, gate_opens, dropped):
    """Count of a slice's first flip in a window on the calibration exponential, and VCAL at
    the samples on either side of it (the last that decided 0 and the first that decided 1).

    The window's run starts t_chg before its first rise, which is count first + 1, so a rise at t
    is count first + round((t - t_chg) / T + 0.5). Q (column node) is read q_read after each rise,
    as the logic captures it, and VCAL as the gate opens, gate_opens after it; the first dropped
    decisions are not used. A decision still at balance when read counts as the flip.
    """
    from hurdleflash.params import T_CLK
    wave, t, rises = clocked_run(path, vdd, read=q_read, min_cycles=dropped + 2)
    if node not in wave or "vcal" not in wave:
        raise KeyError(f"{path}: no {node} or vcal column")
    rises = rises[dropped:]
    bits, _ = balance_sample(sample(t, wave[node], rises, q_read), vdd)
    if bits[0] == 1:
        raise ValueError(f"{path}: the slice had flipped before its clocked window")
    if not bits.any():
        raise ValueError(f"{path}: no flip inside the clocked window")
    index = int(np.argmax(bits))
    edge = rises[index]
    vcal = sample(t, wave["vcal"], rises[index - 1:index + 1], gate_opens)
    return first + int(round((edge - t_chg) / T_CLK + 0.5)), (float(vcal[0]), float(vcal[1]))


def _gauss_newton(times, values, weight, guess, model, scales, iterations, max_residual, what):
    """Weighted Gauss-Newton of values = model(p)[0] from guess; model(p) also gives the Jacobian.

    scales(p) gives each parameter's scale, which must stay above zero (an asymptote, or tau for
    tau and t0); every step must fall below 1e-9 of its scale within iterations, and the
    weighted rms residual must be at most max_residual (volts).
    """
    p = np.array(guess, dtype=float)
    root = np.sqrt(weight)
    for _ in range(iterations):
        predicted, jacobian = model(p)
        step = np.linalg.lstsq(jacobian * root[:, None], (values - predicted) * root, rcond=None)[0]
        p += step
        scale = np.asarray(scales(p), dtype=float)
        if not np.all(scale > 0):
            raise ValueError(f"{what} diverged")
        if np.all(np.abs(step) < 1e-9 * scale):
            break
    else:
        raise ValueError(f"{what} did not converge in {iterations} iterations")
    residual = values - model(p)[0]
    rms = math.sqrt(np.sum(weight * residual**2) / np.sum(weight))
    if rms > max_residual:
        raise ValueError(f"{what} residual {rms * 1e3:.3g} mV rms, over {max_residual * 1e3:.3g} mV")
    return [float(x) for x in p]


def fit_tau(t, v, vstim, t0, window, fit_t0=False, max_residual=5e-3, iterations=50):
    """Least-squares tau of v = vstim (1 - exp(-(t - t0) / tau)) over window.

    Returns tau, or (tau, t0) with fit_t0, where t0 is then the first guess.
    Each sample is weighted by its share of the window, so that the simulator's
    uneven time steps do not weigh the fast edges more. A fit whose rms
    residual exceeds max_residual (volts) raises, because a wrong shape or a
    wrong vstim still gives a tau.
    """
    t, v = _waveform(t, v)
    times, values = _window(t, v, window)
    if times.size < 4:
        raise ValueError(f"{times.size} points in the fit window, at least 4 needed")
    weight = _trapezoid_weights(times)
    if not fit_t0 and window[0] < t0:
        raise ValueError(f"fit window starts at {window[0]:g}, before t0 = {t0:g}")

    # first guess from the log-linear form
    usable = values < vstim * (1 - 1e-9)
    if usable.sum() < 2:
        raise ValueError("the waveform reaches vstim throughout the fit window")
    depth = -np.log1p(-values[usable] / vstim)
    if fit_t0:
        slope, intercept = np.polyfit(times[usable], depth, 1, w=np.sqrt(weight[usable]))
        if not slope > 0:
            raise ValueError("the waveform does not rise toward vstim")
        tau, t0 = 1 / slope, -intercept / slope
    else:
        elapsed = times[usable] - t0
        tau = np.sum(weight[usable] * elapsed**2) / np.sum(weight[usable] * elapsed * depth)
    if not (np.isfinite(tau) and tau > 0):
        raise ValueError(f"no rising exponential in the fit window (first guess tau = {tau:g})")

    def model(p):
        tau_now, t0_now = (p[0], p[1]) if fit_t0 else (p[0], t0)
        decay = np.exp(-(times - t0_now) / tau_now)
        columns = [-vstim * decay * (times - t0_now) / tau_now**2]
        if fit_t0:
            columns.append(-vstim * decay / tau_now)
        return vstim * (1 - decay), np.column_stack(columns)

    guess = [tau, t0] if fit_t0 else [tau]
    fitted = _gauss_newton(times, values, weight, guess, model, lambda p: [p[0]] * len(p),
                           iterations, max_residual, "tau fit")
    return (fitted[0], fitted[1]) if fit_t0 else fitted[0]


def fit_exponential(t, v, window, vstim_guess, max_residual=0.5e-3, iterations=50):
    """Least-squares (asymptote, tau, t0) of v = asymptote (1 - exp(-(t - t0) / tau)) over window.

    The asymptote is free, so a load on the charging node shows as an asymptote below the
    stimulus and a shorter tau. The first guess is fit_tau's with vstim_guess.
    """
    t, v = _waveform(t, v)
    times, values = _window(t, v, window)
    if times.size < 6:
        raise ValueError(f"{times.size} points in the fit window, at least 6 needed")
    weight = _trapezoid_weights(times)
    tau, t0 = fit_tau(t, v, vstim_guess, window[0], window, fit_t0=True, max_residual=np.inf)

    def model(p):
        a_now, tau_now, t0_now = p
        decay = np.exp(-(times - t0_now) / tau_now)
        jacobian = np.column_stack((1 - decay,
                                    -a_now * decay * (times - t0_now) / tau_now**2,
                                    -a_now * decay / tau_now))
        return a_now * (1 - decay), jacobian

    asymptote, tau, t0 = _gauss_newton(times, values, weight, [float(vstim_guess), tau, t0], model,
                                       lambda p: [p[0], p[1], p[1]], iterations, max_residual,
                                       "exponential fit")
    return asymptote, tau, t0


def worst(values_by_name):
    """(name, value) of the largest magnitude, whatever its sign."""
    if not values_by_name:
        raise ValueError("no values")
    name_worst, value_worst = None, None
    for name, value in values_by_name.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value} is not finite")
        if value_worst is None or abs(value) > abs(value_worst):
            name_worst, value_worst = name, value
    return name_worst, value_worst


def supply_power(t, current, voltage, window):
    """Mean power drawn from a supply source over window, positive when drawn.

    current is the source's own ngspice current, i(VDD), which is negative
    while the source delivers power. voltage is a number or a waveform on t.
    """
    t, current = _waveform(t, current)
    if np.ndim(voltage) == 0:
        power = -float(voltage) * current
    else:
        t, voltage = _waveform(t, voltage)
        power = -voltage * current
    times, power = _window(t, power, window)
    return float(np.sum(_trapezoid_weights(times) * power) / (times[-1] - times[0]))


def disturbance(a, b):
    """Largest |a - b| of two waveforms sampled at the same instants."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if a.shape != b.shape:
        raise ValueError(f"waveforms of shapes {a.shape} and {b.shape}")
    if a.size == 0:
        raise ValueError("no samples")
    difference = np.abs(a - b)
    if not np.all(np.isfinite(difference)):
        raise ValueError("samples that are not finite")
    return float(difference.max())


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hurdleflash.measure",
        description="Print the size and range of each vector of a wrdata file.")
    parser.add_argument("path")
    parser.add_argument("names", nargs="*", help="vectors to read (every one if a header is there)")
    options = parser.parse_args(arguments)

    try:
        columns = read_wrdata(options.path, options.names or None)
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, values in columns.items():
        values = np.abs(values) if np.iscomplexobj(values) else values
        print(f"{name}_points = {values.size}")
        print(f"{name}_min = {values.min():.6g}")
        print(f"{name}_max = {values.max():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
