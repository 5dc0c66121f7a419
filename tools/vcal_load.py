#!/usr/bin/env python3
"""The calibration node's load and its loaded exponential (benches/blocks/vcal_load.sp).

From each VCAL level's run: the charge a cycle that the slice under calibration takes (A of the
first tile, less its three gated neighbours), that a converting slice takes (the second tile's
four, each), and the leakage of a gated slice (the third tile's four, each). During a
measurement the node carries the slice under calibration, the 15 converting slices and 44 gated
ones, so their current at V is I(V) = (q_cuc(V) + 15 q_conv(V)) / T + 44 i_gated(V), linear
between the levels. V_C(t) then follows from C dV/dt = (VSTIM - V) / R - I(V) from 0 V, and the
fit over the measurement's window gives the loaded asymptote and tau.
"""

import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from hurdleflash import measure, params  # noqa: E402

LEVELS = (0.5, 0.7, 0.9, 1.1, 1.3, 1.45)
# cycles left to settle from the operating point, then cycles read
SETTLE_CYCLES = 3
READ_CYCLES = 3
CONVERTING = params.LEVELS
GATED = 4 * params.LEVELS - 1 - CONVERTING

# the network of benches/include/calnet.spice and cells/hf_calsw.spice: R_ext with the VSTIM
# source's 10 ohm and the charge switch's 24 ohm (calsw.sp, tt); C_ext with the VCAL pad, the
# snubber's MIM and the VCAL bus
R_NETWORK = 19.908e3 + 10 + 24
C_NODE = 200e-12 + 1e-12 + 1.5e-12 + 0.12e-12
# the fit spans level 1's crossing to past level 15's, as tools/fit_calsw.py
WINDOW = (0.08e-6, 4.98e-6)
STEP = 1e-9


def draws(path, vdd):
    """(q_cuc, q_conv, i_gated) at one level: C a cycle, C a cycle, A; the draw is positive."""
    wave, t, rises = measure.clocked_run(path, vdd, min_cycles=SETTLE_CYCLES + READ_CYCLES + 1)
    start, stop = rises[SETTLE_CYCLES], rises[SETTLE_CYCLES + READ_CYCLES]
    charge = {}
    for name in ("vcalu#branch", "vcalc#branch", "vcalg#branch"):
        if name not in wave:
            raise ValueError(f"{path}: no {name}")
        # the mean current drawn from the source (its power at 1 V), over the cycles read
        charge[name] = measure.supply_power(t, wave[name], 1.0, (start, stop)) * (stop - start) / READ_CYCLES
    gated = charge["vcalg#branch"] / 4
    return (charge["vcalu#branch"] - 3 * gated, charge["vcalc#branch"] / 4,
            gated / params.T_CLK)


def load_current(levels, table):
    """I(V) of the node during a measurement, from the table of draws at levels."""
    levels = np.asarray(levels, dtype=float)
    total = np.array([(q_cuc + CONVERTING * q_conv) / params.T_CLK + GATED * i_gated
                      for q_cuc, q_conv, i_gated in table])
    return lambda v: np.interp(v, levels, total)


def loaded_exponential(current, vstim=params.VSTIM, r=R_NETWORK, c=C_NODE, step=STEP,
                       window=WINDOW):
    """(asymptote, tau) of V_C charged from 0 V through r into c with the load current(V)."""
    count = int(round(window[1] / step)) + 1
    times = np.arange(count) * step
    v = np.zeros(count)
    for i in range(1, count):
        # midpoint step: the load changes slowly against the 1 ns step
        slope = ((vstim - v[i - 1]) / r - current(v[i - 1])) / c
        half = v[i - 1] + 0.5 * step * slope
        v[i] = v[i - 1] + step * ((vstim - half) / r - current(half)) / c
    asymptote, tau, _ = measure.fit_exponential(times, v, window, vstim)
    return asymptote, tau


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=".", help="folder holding vcal_load_LEVEL.txt")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the run, for the clock edges")
    args = parser.parse_args(arguments)
    folder = pathlib.Path(args.folder)

    table = []
    for level in LEVELS:
        q_cuc, q_conv, i_gated = draws(folder / f"vcal_load_{level:g}.txt", args.vdd)
        table.append((q_cuc, q_conv, i_gated))
        print(f"vcal {level:g} V: slice under calibration {q_cuc * 1e15:.3f} fC a cycle, "
              f"converting slice {q_conv * 1e15:.4f} fC a cycle, gated slice {i_gated * 1e9:.4f} nA")
    current = load_current(LEVELS, table)
    asymptote, tau = loaded_exponential(current)
    unloaded_asymptote, unloaded_tau = loaded_exponential(lambda v: 0.0 * v)
    without_off = load_current(LEVELS, [(q, 0.0, 0.0) for q, _, _ in table])
    off_asymptote, _ = loaded_exponential(without_off)
    print(f"loaded_asymptote_v = {asymptote:.6f}")
    print(f"loaded_tau_us = {tau * 1e6:.6f}")
    print(f"unloaded_asymptote_v = {unloaded_asymptote:.6f}")
    print(f"unloaded_tau_us = {unloaded_tau * 1e6:.6f}")
    print(f"off_slices_asymptote_shift_mv = {(asymptote - off_asymptote) * 1e3:.4f}")
    r_draw = 0.9 / current(0.9) if current(0.9) > 0 else math.inf
    print(f"draw_resistance_at_0v9_mohm = {r_draw / 1e6:.4f}")


if __name__ == "__main__":
    main()
