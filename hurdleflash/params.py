"""Converter constants shared by the pins, the logic reference, the benches and the model."""

# full scale and ladder
VREFN = 0.7
VREFP = 1.1
BITS = 4
LEVELS = 2**BITS - 1
LSB = (VREFP - VREFN) / 2**BITS
TAPS = 2 * 2**BITS
HALF_LSB = LSB / 2

# slices of a level, in index order
CANDIDATES = ("L", "A", "B", "H")
TAP_OFFSET = {"L": -1, "A": 0, "B": 0, "H": 1}

# clock and calibration stimulus
T_CLK = 10e-9
VSTIM = 1.5
# the specification's tau, including the switches and the load; R_ext sets it
TAU = 4.000e-6

# V_C = VCAL_ASYMPTOTE (1 - exp(-t / TAU)), t from the CHG pin's rise, with the slice under
# calibration clocked on VCAL: its sampling gate takes charge from VCAL every cycle and dumps it
# to ground (the drawn slice takes 4.6 fC at 0 V to 27.6 fC at 1.45 V), which lowers the asymptote
# below VSTIM; the other 59 slices' VCAL gates are off. Fitted by hurdleflash/loaded.py to the
# loaded exponential that `signoff sim signoff/hurdleflash.toml calerr --corner tt_1v8_27` works
# out first and prints (loaded_asymptote_v, loaded_tau_us), extracted tile, R_ext 13.483 kOhm
# and C_ext 300 pF (benches/include/calnet.spice).
VCAL_ASYMPTOTE = 1.46062
DIS_CYCLES = 100

# Conversion threshold less calibration threshold of one slice, in volts, at levels 1 and 15,
# which the pins would take out (each level's flip aimed at its tap less this difference; levels
# 2 to 14 on a straight line). It goes into the pins only where it holds within 1 mV over the
# corners. calerr prints it for each measured slice at every corner (its *_path_offset_mv), and
# benches/path_lone.sp gives the part that a lone drawn slice's own two paths make; their
# figures and why they stay out are in signoff/pending (path_offset).
PATH_OFFSET = {1: 0.0, LEVELS: 0.0}


def tap_voltage(p):
    """Voltage of ladder tap p (0 = VREFN, TAPS = VREFP)."""
    return VREFN + p * HALF_LSB


def level_voltage(k):
    """Ideal threshold of level k = 1..LEVELS, on tap 2k."""
    return tap_voltage(2 * k)


def path_offset(k):
    """Conversion less calibration threshold of level k, linear in the level between 1 and 15."""
    if isinstance(k, bool) or not isinstance(k, int) or not 1 <= k <= LEVELS:
        raise ValueError(f"level must be an integer 1..{LEVELS}, got {k!r}")
    low, high = PATH_OFFSET[1], PATH_OFFSET[LEVELS]
    return low + (high - low) * (k - 1) / (LEVELS - 1)


def slice_index(k, candidate):
    """Slice index s = 4(k-1) + {L 0, A 1, B 2, H 3}."""
    return 4 * (k - 1) + CANDIDATES.index(candidate)


def slice_tap(s):
    """Ladder tap of slice s."""
    k = s // 4 + 1
    return 2 * k + TAP_OFFSET[CANDIDATES[s % 4]]
