"""Power that the calibration stimulus draws from VSTIM, averaged over the loop.

Each measurement charges the calibration node from 0 V to the slice's flip voltage through
R_ext, so it takes Q = C v_flip from VSTIM and E = Q VSTIM of energy, whatever the resistor
(half of it is lost in R_ext, the rest dumped by the discharge switch). A short bench window
sees only the part of a charge that falls inside it, so the power sum takes the loop's
average: the energy of one pass over all slices over the pass's length.
"""

import math

from hurdleflash import params


def _check(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")


def measurement_energy(c_node, v_flip, vstim=params.VSTIM):
    """Energy from VSTIM of one measurement that flips at v_flip, in joules."""
    _check("c_node", c_node)
    _check("vstim", vstim)
    _check("v_flip", v_flip)
    if v_flip >= vstim:
        raise ValueError(f"v_flip {v_flip} V is never reached below VSTIM {vstim} V")
    return c_node * v_flip * vstim


def loop_power(c_node, v_flips, pass_cycles, period=params.T_CLK, vstim=params.VSTIM):
    """Average power from VSTIM of a pass of measurements at v_flips lasting pass_cycles."""
    if not v_flips:
        raise ValueError("a pass needs at least one measurement")
    _check("pass_cycles", pass_cycles)
    _check("period", period)
    return sum(measurement_energy(c_node, v, vstim) for v in v_flips) / (pass_cycles * period)


def pass_flip_voltages():
    """Flip voltage of every slice of a pass, each at its level's ideal crossing."""
    return [params.level_voltage(k) for k in range(1, params.LEVELS + 1)
            for _ in params.CANDIDATES]
