"""Calibration pins: ideal flip counts, 2-LSB windows and their inverse."""

import math

from hurdleflash import params

# Pipeline offset of hf_ctrl, in counts. CHG and the counter start at falling edge F0 (count 0).
# The slices sample at the rises, half a period after each fall, and a flip sampled at the
# rise after F(j-1) is captured at Fj, where the counter reads j. The first count is therefore
# N = floor(x + t_chg/T - 1/2) + 2, whose mean over the crossing's phase is x + t_chg/T + 1.
PIPELINE_COUNTS = 1

# errors and ideal counts are kept in eighths of a count
EIGHTHS = 8

COUNTER_BITS = 10


def _check_level(k):
    if isinstance(k, bool) or not isinstance(k, int) or not 1 <= k <= params.LEVELS:
        raise ValueError(f"level must be an integer 1..{params.LEVELS}, got {k!r}")


def _check_positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0 or math.isinf(value):
        raise ValueError(f"{name} must be a positive number, got {value!r}")


def crossing_periods(v, tau=params.TAU):
    """Time for V_C to reach v from 0, in clock periods: tau/T ln(A/(A - v)), A the asymptote."""
    _check_positive("tau", tau)
    top = params.VCAL_ASYMPTOTE
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not 0 <= v < top:
        raise ValueError(f"voltage must lie in [0, {top}), got {v!r}")
    return tau / params.T_CLK * math.log(top / (top - v))


def target_voltage(k):
    """V_C at which a slice of level k that converts exactly on its level flips."""
    _check_level(k)
    return params.level_voltage(k) - params.path_offset(k)


def n_ideal(k, t_chg=0.0, tau=params.TAU):
    """Ideal flip count of level k, in counts (not rounded)."""
    _check_level(k)
    if not isinstance(t_chg, (int, float)) or isinstance(t_chg, bool) or not 0 <= t_chg < params.T_CLK * 100:
        raise ValueError(f"t_chg must be a delay in seconds, got {t_chg!r}")
    return crossing_periods(target_voltage(k), tau) + PIPELINE_COUNTS + t_chg / params.T_CLK


def n_ideal8(k, t_chg=0.0, tau=params.TAU):
    """Ideal flip count of level k in eighths of a count, as the logic keeps it."""
    return round(EIGHTHS * n_ideal(k, t_chg, tau))


def n_2lsb(k, tau=params.TAU):
    """Counts that 2 LSB of threshold move the flip of level k: 2 LSB tau / (T (A - V_target))."""
    _check_level(k)
    _check_positive("tau", tau)
    return 2 * params.LSB * tau / (params.T_CLK * (params.VCAL_ASYMPTOTE - target_voltage(k)))


def n_2lsb8(k, tau=params.TAU):
    """Saturation bound of level k in eighths of a count."""
    return round(EIGHTHS * n_2lsb(k, tau))


def late_count(k, t_chg=0.0, tau=params.TAU):
    """Time-out of level k: the first count whose error reaches the saturation bound."""
    return -(-(n_ideal8(k, t_chg, tau) + n_2lsb8(k, tau)) // EIGHTHS)


def count_to_voltage(n, t_chg=0.0, tau=params.TAU):
    """V_C that a slice crosses at (mean) count n: the inverse of n_ideal on the stimulus."""
    _check_positive("tau", tau)
    if not isinstance(n, (int, float)) or isinstance(n, bool) or math.isnan(n) or math.isinf(n):
        raise ValueError(f"count must be a number, got {n!r}")
    x = n - PIPELINE_COUNTS - t_chg / params.T_CLK
    if x < 0:
        raise ValueError(f"count {n} lies before the charge starts")
    return params.VCAL_ASYMPTOTE * (1 - math.exp(-x * params.T_CLK / tau))


def conversion_threshold(n, k, t_chg=0.0, tau=params.TAU):
    """Threshold on VIN that the logic reads for a slice of level k flipping at (mean) count n."""
    _check_level(k)
    return count_to_voltage(n, t_chg, tau) + params.path_offset(k)


def flip_count(v, t_chg=0.0, tau=params.TAU):
    """Count that hf_ctrl reads for a slice of threshold v when CHG rises on a falling edge."""
    x = crossing_periods(v, tau) + t_chg / params.T_CLK
    return max(1, math.floor(x - 0.5) + 2)


def table(t_chg=0.0, tau=params.TAU):
    """Rows (k, n_ideal8, n_2lsb8, late_count) for every level."""
    return [(k, n_ideal8(k, t_chg, tau), n_2lsb8(k, tau), late_count(k, t_chg, tau))
            for k in range(1, params.LEVELS + 1)]


# Bench preload of typ and convert: the internal reset of hf_ctrl releases at the fourth falling
# edge of the benches' clock (first rise at 5 ns, RST_N released at 22 ns, two synchroniser
# stages), and the preload takes effect there.
PRELOAD_EDGE = 40e-9
# typ and convert start in the charge phase of level 1's slice A, this many counts before its
# ideal flip, so that each run spans the flip, the ranking and the pick's move back
PRELOAD_LEVEL = 1
PRELOAD_LEAD = 12


def preload_count(k, lead, t_chg=0.0, tau=params.TAU):
    """Counter value at the preload edge, lead counts before the ideal flip of level k."""
    if isinstance(lead, bool) or not isinstance(lead, int) or lead < 1:
        raise ValueError(f"lead must be a positive number of counts, got {lead!r}")
    count = math.floor(n_ideal(k, t_chg, tau)) - lead
    if count < 1:
        raise ValueError(f"lead {lead} lies before the charge starts")
    return count


def preload_time(count, t=0.0):
    """Time since the CHG rise at bench time t, when the counter reads count just after
    PRELOAD_EDGE: CHG rose count periods before that edge."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    since = count * params.T_CLK - (PRELOAD_EDGE - t)
    if since < 0:
        raise ValueError(f"count {count} puts the CHG rise after t = {t:g} s")
    return since


def preload_vcal(count, t=0.0, t_chg=0.0, tau=params.TAU):
    """V_C of the pins' exponential at bench time t when the counter reads count just after
    PRELOAD_EDGE, the charge starting t_chg after the CHG rise. The benches start from their own
    corner's loaded exponential instead (hurdleflash/loaded.py); this is the pins' view of it.
    """
    charged = preload_time(count, t) - t_chg
    if charged < 0:
        raise ValueError(f"count {count} puts the charge start after t = {t:g} s")
    return params.VCAL_ASYMPTOTE * (1 - math.exp(-charged / tau))
