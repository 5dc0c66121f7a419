"""The calibration node's loaded exponential at a bench's own corner and tile.

The slice under calibration takes charge from VCAL each cycle through its sampling gate and dumps
it to ground, and the other 59 slices' VCAL gates are off and leak. Their current I(V) lowers the
exponential's asymptote below VSTIM and shortens its tau (design review E1, E8). Two runs under the
bench's own header and netlist work out the exponential that its circuit sees:

1. benches/vcal_draw.sp clocks three tiles, each on its own VCAL source held at each of LEVELS:
   A on VCAL with L, B and H gated (the slice under calibration), all four converting on VIN, and
   all four gated. Each source's mean current over READ_CYCLES gives the draws, and during a
   measurement the node carries I(V) = (q_cuc(V) + 15 q_conv(V)) / T + 44 i_gated(V).
2. benches/vcal_net.sp charges the calibration network (benches/include/calnet.spice and
   cells/hf_calsw.spice at the corner) from 0 V with I(V) on VCAL as a table current source.
   V_C(t) is its VCAL, t counted from the CHG pin's rise.

Windows that start part-way through an exponential take their first V_C from this curve, and the
pins (hurdleflash.params) take the asymptote and tau fitted to it at the typical corner.
"""

import math

import numpy as np

from hurdleflash import measure, params, pins

# VCAL levels of benches/vcal_draw.sp, over the charge from 0 V to the asymptote
LEVELS = (0.0, 0.35, 0.7, 0.9, 1.1, 1.3, 1.45)
# cycles left to settle from the operating point, then cycles read
SETTLE_CYCLES = 3
READ_CYCLES = 3
# during a measurement: the slice under calibration, one converting slice a level, the rest gated
CONVERTING = params.LEVELS
GATED = 4 * params.LEVELS - 1 - CONVERTING
# the fit of the pins' exponential spans level 1's target to level 15's, 20 mV beyond each
FIT_MARGIN = 0.020


def draw_file(level):
    return f"vcal_draw_{level:g}.txt"


def draws(path, vdd):
    """(q_cuc, q_conv, i_gated) at one level: C a cycle, C a cycle, A; a draw is positive.

    q_cuc is the slice under calibration's charge a cycle (its tile less three gated slices),
    q_conv a converting slice's (a quarter of its tile), i_gated a gated slice's leakage.
    """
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


def node_current(q_cuc, q_conv, i_gated):
    """The node's load during a measurement, in A, from one level's draws."""
    return (q_cuc + CONVERTING * q_conv) / params.T_CLK + GATED * i_gated


def load_table(folder, vdd, levels=LEVELS):
    """[(level, (q_cuc, q_conv, i_gated), I)] from the draw run's files in folder."""
    table = []
    for level in levels:
        drawn = draws(folder / draw_file(level), vdd)
        table.append((level, drawn, node_current(*drawn)))
    return table


def load_source(table, node="vcal"):
    """The table current source that puts I(V) on the node (benches/vcal_net.sp)."""
    if len(table) < 2 or any(b[0] <= a[0] for a, b in zip(table, table[1:])):
        raise ValueError("the load table needs two or more levels in rising order")
    points = ", ".join(f"{level:g}, {current:.6e}" for level, _, current in table)
    return f"BLOAD {node} 0 I = pwl(V({node}), {points})"


class Exponential:
    """V_C against the time since the CHG pin's rise, from the network run."""

    def __init__(self, times, volts):
        times = np.asarray(times, dtype=float)
        volts = np.asarray(volts, dtype=float)
        if times.size < 100 or times.shape != volts.shape or np.any(np.diff(times) <= 0):
            raise ValueError("the exponential needs 100 or more points at rising times")
        if not np.all(np.isfinite(volts)):
            raise ValueError("the exponential holds a value that is not finite")
        self.times, self.volts = times, volts

    def at(self, t):
        """V_C at t after the CHG rise; outside the run it raises."""
        if not self.times[0] <= t <= self.times[-1]:
            raise ValueError(f"{t:g} s lies outside the exponential's run "
                             f"({self.times[0]:g} to {self.times[-1]:g} s)")
        return float(np.interp(t, self.times, self.volts))

    def crossing(self, v):
        """The first time V_C reaches v."""
        above = np.nonzero(self.volts >= v)[0]
        if above.size == 0 or above[0] == 0:
            raise ValueError(f"the exponential does not cross {v:g} V inside its run")
        i = above[0]
        t0, t1, v0, v1 = self.times[i - 1], self.times[i], self.volts[i - 1], self.volts[i]
        return float(t0 + (v - v0) * (t1 - t0) / (v1 - v0))

    def fit(self, low=None, high=None):
        """(asymptote, tau) of A (1 - exp(-t / tau)), t from the CHG rise, least squares over the
        times at which V_C runs from low to high (the pins' form, with no delay of its own)."""
        low = pins.target_voltage(1) - FIT_MARGIN if low is None else low
        high = pins.target_voltage(params.LEVELS) + FIT_MARGIN if high is None else high
        window = (self.times >= self.crossing(low)) & (self.times <= self.crossing(high))
        t, v = self.times[window], self.volts[window]

        def asymptote_and_error(tau):
            shape = 1 - np.exp(-t / tau)
            a = float(np.dot(shape, v) / np.dot(shape, shape))
            return a, float(np.sum((v - a * shape) ** 2))

        # golden-section search on tau; A is linear for a given tau
        lo, hi = 0.2 * t[-1], 5.0 * t[-1]
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(200):
            m1, m2 = hi - ratio * (hi - lo), lo + ratio * (hi - lo)
            if asymptote_and_error(m1)[1] < asymptote_and_error(m2)[1]:
                hi = m2
            else:
                lo = m1
        tau = (lo + hi) / 2
        return asymptote_and_error(tau)[0], tau


def read_net(path, vdd):
    """The Exponential of a network run: VCAL from the CHG pin's rise on."""
    wave = measure.read_wrdata(path)
    for name in ("chg", "vcal"):
        if name not in wave:
            raise ValueError(f"{path}: no {name}")
    t = wave["time"]
    edges = measure.edge_times(t, wave["chg"], vdd / 2, "rise")
    if edges.size != 1:
        raise ValueError(f"{path}: {edges.size} CHG rises, one needed")
    after = t >= edges[0]
    times = np.concatenate(([0.0], t[after] - edges[0]))
    volts = np.concatenate(([float(np.interp(edges[0], t, wave["vcal"]))], wave["vcal"][after]))
    keep = np.concatenate(([True], np.diff(times) > 0))
    return Exponential(times[keep], volts[keep])


def residual(curve, level):
    """V_C of the curve less the pins' target, at the time that the pins give level's target.

    A slice of that level which is exactly on its target reads this much low on the chip.
    """
    target = pins.target_voltage(level)
    return curve.at(pins.crossing_periods(target) * params.T_CLK) - target


def level_name(level):
    return f"{level:g}".replace(".", "v")


def report(table, curve):
    """The printed lines of the loaded exponential: at each level, the charge a cycle that the
    slice under calibration draws and the current of the 59 off gates (15 converting, 44 gated);
    then the fit and the residuals at levels 1 and 15."""
    lines = []
    for level, (q_cuc, q_conv, i_gated), _ in table:
        off = node_current(0.0, q_conv, i_gated)
        lines.append(f"draw_fc_{level_name(level)} = {q_cuc * 1e15:.4f}")
        lines.append(f"off_gates_na_{level_name(level)} = {off * 1e9:.4f}")
    asymptote, tau = curve.fit()
    lines.append(f"loaded_asymptote_v = {asymptote:.6f}")
    lines.append(f"loaded_tau_us = {tau * 1e6:.6f}")
    ends = [residual(curve, level) * 1e3 for level in (1, params.LEVELS)]
    lines.append(f"residual_l1_mv = {ends[0]:.4f}")
    lines.append(f"residual_l{params.LEVELS}_mv = {ends[1]:.4f}")
    lines.append(f"residual_mv = {max(abs(e) for e in ends):.4f}")
    return lines
