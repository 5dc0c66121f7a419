"""Selection bench: the chip's selection, on the drawn tile in the converter's loading, ranked by flip counts.

One deck a level (benches/select_tile.sp): the level's tile with the whole ladder, the clock
buffer and the calibration network's pads and bond wires. The converter's other 14 levels are
there as loads: on VIN, this tile's VIN current mirrored 14 times (the converting gates of the
other levels, on the same node at the same instants); on each other level's own tap, the mean
tap current of this tile's clocked slices, scaled to that tap's voltage by the drawn slice's
charge law. The run has four phases, each with one slice on VCAL and another converting on VIN
beside it, the two that the chip clocks in a level while it measures the first: A on VCAL beside B,
B beside A (each other's substitutes in the first pass), L beside H and H beside L, so each slice
is measured once on each path. The converting slice's conversion threshold is VIN's 200 Ohm source
at its balance (referred to the source); the measured slice's calibration threshold is VCAL at its
balance, behind the bond wire.

In each phase a successive-approximation search on each path moves its source once a cycle after
the logic's capture instant: down after a 1, up after a 0, by steps that halve. Each threshold
is the interval [highest value that read 0, lowest that read 1]; a search whose reads are not
ordered by their values widens the interval over them, and one whose reads are all alike lies
outside its range and raises.

Each calibration threshold becomes the flip count at which the run's own loaded exponential
(benches/core_run.py's loaded_exponential, this sample's draw) first reaches it at a sampling
instant; the logic's rule (hurdleflash/rule.py) ranks the four counts of each level in the first
pass's order, and the figures are taken on the picks' conversion thresholds
(hurdleflash/selection.py).
"""

import math
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from core_run import loaded_exponential  # noqa: E402
from model_run import Q_CAPTURE, calnet_values, transistor_picks  # noqa: E402,F401
from hurdleflash.selection import FIRST_EDGE, WARMUP, selection_figures, tile_seed  # noqa: E402,F401
from hurdleflash import gate, measure, params, rule  # noqa: E402
from hurdleflash.spicerun import SPICEINIT, fill_template, run_deck, seeded_header, subckt_names  # noqa: E402

TEMPLATE = ROOT / "benches" / "select_tile.sp"
T = params.T_CLK
L, A, B, H = rule.L, rule.A, rule.B, rule.H

# (slice on VCAL, slice converting beside it): A and B each other's substitutes, as in the first
# pass; L and H beside each other, where the chip has the pick (A or B) beside them, so that each
# slice converts in one phase
PHASES = ((A, B), (B, A), (L, H), (H, L))
# cycles clocked before a phase's first decision: the first phase lets the taps take up the
# load from the operating point (the ladder's slowest mode is under a cycle); later phases wait
# WARMUP (hurdleflash/selection.py), as a newly clocked slice's first two decisions are not used in the logic
FIRST_WARMUP = 5
# decisions a search: steps of STEP0, STEP0/2, ... reach STEP0/2^(DECISIONS-1), 0.31 mV, and the
# range is the centre +- 2 STEP0, which holds a 5-sigma offset of the slice (7 to 9 mV) beside
# the taps' sag; a decision cycle of the extracted tile costs about 4.5 s
DECISIONS = 7
STEP0 = 20e-3
# Q is read at the model bench's Q_CAPTURE after the CLK pin's rise, as the logic captures it;
# the drawn gates open 0.67 (VCAL) to 0.72 ns (VIN) after the CLK pin at tt (path_lone's slice A)
GATE_OPENS = 0.7e-9
# the pump's window after each decision's capture, before the falling edge
PUMP_START = 4.6e-9
PUMP_WIDTH = 0.25e-9
PWL_EDGE = 10e-12
# a phase's gating, centres and reset change this long after the previous phase's last rise
PHASE_CHANGE = 6e-9
RESET_WIDTH = 1e-9
# the converter's other converting levels
OTHERS = params.LEVELS - 1
# charge a converting slice's gate takes from its input a cycle, q(V) = Q0 + Q1 V: the straight
# line through the drawn slice's draws at 0.7 and 1.1 V (17.02 and 23.07 fC, tt, nominal,
# benches/vcal_draw.sp, the run that hurdleflash/params.py's exponential comes from); only its
# ratio between two taps enters the loads
Q1 = (23.07e-15 - 17.02e-15) / 0.4
Q0 = 17.02e-15 - Q1 * 0.7
# the tile's tap resistor (cells/hf_tile.spice, 206 Ohm design value) and the reference pins'
# source resistance (benches/select_tile.sp)
TAP_RESISTOR = 206.0
REFERENCE_OHM = 10.0

# the 15 decks of a sample wait at the machine's gate (hurdleflash/gate.py)
JOBS = params.LEVELS


# ---- the run's plan ---------------------------------------------------------------------------

def plan():
    """(first edge index, decision edge indices) of each phase, and the run's edge count."""
    phases, edge = [], 0
    for p in range(len(PHASES)):
        warm = FIRST_WARMUP if p == 0 else WARMUP
        phases.append((edge, list(range(edge + warm, edge + warm + DECISIONS))))
        edge += warm + DECISIONS
    return phases, edge


def edge_time(index):
    return FIRST_EDGE + index * T


def phase_start(first_edge):
    """When a phase's gating takes effect: after the previous cycle's capture and pump."""
    return 0.0 if first_edge == 0 else edge_time(first_edge - 1) + PHASE_CHANGE


def steps(n):
    """The search's step after decision n = 0..DECISIONS-1."""
    return STEP0 / 2 ** n


def pwl_text(points):
    return " ".join(f"{t * 1e9:.5f}n {v:.6g}" for t, v in points)


def held(levels, starts):
    """PWL points of a piecewise-constant signal: levels[i] from starts[i] on."""
    points = [(0.0, levels[0])]
    for value, start in zip(levels[1:], starts[1:]):
        points += [(start - PWL_EDGE, points[-1][1]), (start, value)]
    return points


def slice_tap(level, c):
    """Ladder tap of candidate c of level (hurdleflash.params.slice_tap by level and candidate)."""
    return params.slice_tap(4 * (level - 1) + c)


def slots(level, vdd):
    """The template's slots for level, except the deck's file names."""
    phases, edges = plan()
    starts = [phase_start(first) for first, _ in phases]
    pump = [(0.0, 0.0)]
    for _, decisions in phases:
        for n, edge in enumerate(decisions[:-1]):
            start = edge_time(edge) + PUMP_START
            pump += [(start - PWL_EDGE, 0.0), (start, steps(n)), (start + PUMP_WIDTH, steps(n)),
                     (start + PUMP_WIDTH + PWL_EDGE, 0.0)]
    reset = [(0.0, 0.0)]
    for start in starts[1:]:
        reset += [(start - PWL_EDGE, 0.0), (start, 1.0), (start + RESET_WIDTH, 1.0),
                  (start + RESET_WIDTH + PWL_EDGE, 0.0)]
    fields = {
        "LEVEL": str(level), "STEP0": f"{STEP0:g}",
        "TAPL": f"tap{2 * level - 1}", "TAPM": f"tap{2 * level}", "TAPH": f"tap{2 * level + 1}",
        "CLK_START": f"{FIRST_EDGE * 1e9:g}n", "TSTOP": f"{(edge_time(edges - 1) + T) * 1e9:.3f}n",
        "RESET_PWL": pwl_text(reset), "STEPV_PWL": pwl_text(pump), "STEPC_PWL": pwl_text(pump),
        "PUMP_WIDTH": f"{PUMP_WIDTH:g}", "OTHERS": str(OTHERS),
        "CENTV_PWL": pwl_text(held([params.tap_voltage(slice_tap(level, s)) for _, s in PHASES], starts)),
        "CENTC_PWL": pwl_text(held([params.tap_voltage(slice_tap(level, x)) for x, _ in PHASES], starts)),
        "REXT": f"{calnet_values()[0]:g}", "Q0": f"{Q0:.4g}", "Q1": f"{Q1:.4g}",
    }
    for c in range(4):
        fields[f"FV{c}_PWL"] = pwl_text(held([float(s == c) for _, s in PHASES], starts))
        fields[f"FC{c}_PWL"] = pwl_text(held([float(x == c) for x, _ in PHASES], starts))
        fields[f"EN{c}_PWL"] = pwl_text(held([vdd if c in phase else 0.0 for phase in PHASES], starts))
        fields[f"SEL{c}_PWL"] = pwl_text(held([vdd if x == c else 0.0 for x, _ in PHASES], starts))
    fields["LOADS"] = "\n".join(tap_loads(level))
    return fields


def tap_loads(level):
    """One behavioural load a converting level on its own tap, all levels but this one."""
    lines = []
    for j in range(1, params.LEVELS + 1):
        if j != level:
            tap = f"tap{2 * j}"
            lines.append(f"BLOAD{j} {tap} 0 I = 1e-6 * v(imean) * ({Q0:.5g} + {Q1:.5g} * v({tap})) / "
                         f"({Q0:.5g} + {Q1:.5g} * v(tap{2 * level}))")
    return lines


# ---- reading ----------------------------------------------------------------------------------

def search_interval(values, bits):
    """[highest value that read 0, lowest that read 1] of one search, and whether its reads
    were out of order (a 1 at or below a 0), in which case the interval spans them."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.ndim != 1 or values.shape != bits.shape or values.size < 2:
        raise ValueError(f"{values.size} values for {bits.size} decisions")
    if not np.all(np.isfinite(values)):
        raise ValueError("search values that are not finite")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("decisions must be 0 or 1")
    if not bits.any():
        raise ValueError(f"every decision read 0, up to {values.max():.4f} V: the threshold lies above the search")
    if bits.all():
        raise ValueError(f"every decision read 1, down to {values.min():.4f} V: the threshold lies below the search")
    low, high = float(values[bits == 0].max()), float(values[bits == 1].min())
    if high > low:
        return low, high, False
    return high, low, True


def ladder_transfer(segment, taps=params.TAPS, end=REFERENCE_OHM):
    """Transfer resistances between the ladder's inner taps 1..taps-1: a unit current drawn at
    tap j lowers tap i by R[i-1, j-1]. A string of equal segments between two pins of source
    resistance end."""
    if not segment > 0 or not end >= 0:
        raise ValueError(f"segment {segment!r} and end {end!r} must be positive")
    n = taps - 1
    g = np.zeros((n, n))
    for i in range(n):
        g[i, i] = 2 / segment
        if i > 0:
            g[i, i - 1] = g[i - 1, i] = -1 / segment
    for i in (0, n - 1):
        g[i, i] += 1 / (segment + end) - 1 / segment
    return np.linalg.inv(g)


def read_run(path, vdd, level):
    """Per phase: the converting slice's VIN interval and the measured slice's VCAL interval
    (low, high, out of order), the mean tap current of one clocked slice, and the taps' mean at
    the decisions' rises; and the ladder's mean current."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    phases, edges = plan()
    rises = measure.edge_times(t, wave["clk"], vdd / 2, "rise")
    expected = np.array([edge_time(i) for i in range(edges)])
    if rises.size != edges or np.any(np.abs(rises - expected) > 0.5e-9) or t[-1] < rises[-1] + Q_CAPTURE:
        raise ValueError(f"{path}: {rises.size} clock edges, {edges} expected")
    columns = {k.lower(): k for k in wave}
    pins = [columns.get(f"i({name})", columns.get(f"{name}#branch")) for name in ("vrefn_source", "vrefp_source")]
    if None in pins or "imean" not in wave:
        raise KeyError(f"{path}: no reference currents or imean column")
    taps = [f"tap{2 * level + d}" for d in (-1, 0, 1)]
    result = []
    for (x, s), (_, decisions) in zip(PHASES, phases):
        at = rises[decisions]
        found = {}
        for kind, c, node in (("conv", s, "vin_source"), ("cal", x, "vcal")):
            values = measure.sample(t, wave[node], at)
            bits = measure.digital(measure.sample(t, wave[f"q{c}"], at, Q_CAPTURE), vdd, strict=False)
            try:
                found[kind] = search_interval(values, bits)
            except ValueError as error:
                raise ValueError(f"{path}: {kind} search of slice {params.CANDIDATES[c]}: {error}") from None
        window = (at[0], at[-1])
        draw = measure.supply_power(t, -wave["imean"], 1.0, window) * 1e-6
        tap_means = tuple(float(np.mean(measure.sample(t, wave[tap], at))) for tap in taps)
        result.append((found["conv"], found["cal"], draw, tap_means))
    # the mean of the current that VREFP sources and VREFN sinks: the loads take the difference
    ladder = np.mean([abs(measure.supply_power(t, wave[pin], 1.0, (rises[0], rises[-1]))) for pin in pins])
    return result, float(ladder)


def beside_correction(level, converting, measured, draw, segment):
    """How much higher the converting slice's threshold would read without the measured slice's
    tap draw beside it: that draw times the ladder's transfer resistance between their taps, plus
    the tile's tap resistor when they share a tap input."""
    transfer = ladder_transfer(segment)
    tc, tm = slice_tap(level, converting), slice_tap(level, measured)
    return draw * (transfer[tc - 1, tm - 1] + (TAP_RESISTOR if tc == tm else 0.0))


def flip_count(curve, threshold):
    """The first count whose sample on the loaded exponential reaches threshold: count n samples
    V_C as its gate opens, GATE_OPENS after the rise at (n - 1/2) T from the CHG pin's rise."""
    crossing = curve.crossing(threshold)
    return max(1, math.ceil((crossing - GATE_OPENS) / T + 0.5))


# ---- runs -------------------------------------------------------------------------------------

def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in (("VREFN", params.VREFN), ("VREFP", params.VREFP)):
        given = float(os.environ.get(f"SIGNOFF_{name}", value))
        if abs(given - value) > 1e-9:
            raise ValueError(f"SIGNOFF_{name} = {given}, but the bench's searches assume {value}")
    seed = os.environ.get("SIGNOFF_SEED")
    seed = int(seed) if seed not in (None, "") else None
    if seed is None:
        # the selection rows are mismatch-sample rows at tt
        print("select: measured on the mismatch samples at tt_1v8_27 only; this corner run measures nothing")
        return
    levels = [int(k) for k in os.environ.get("SELECT_LEVELS", "").split()] or list(range(1, params.LEVELS + 1))
    header_path = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    header = header_path.read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    supplied = subckt_names(netlist.read_text())
    if "hf_tile" not in supplied:
        raise ValueError("select simulates the drawn tile: $SIGNOFF_NETLIST has no hf_tile")
    template = TEMPLATE.read_text()
    (folder / ".spiceinit").write_text(SPICEINIT)
    start = os.times()

    def run_level(k):
        name = f"chip{k:02d}"
        (folder / f"{name}_header.spice").write_text(seeded_header(header, tile_seed(seed, k)))
        fields = slots(k, vdd)
        fields.update({"HEADER": str(folder / f"{name}_header.spice"), "NETLIST": str(netlist),
                       "WRDATA": f"{name}.txt"})
        deck, _ = fill_template(template, fields, supplied)
        (folder / f"{name}.sp").write_text(deck)
        with gate.share("tile"):
            run_deck(folder, name, nice=5)
        return read_run(folder / f"{name}.txt", vdd, k)

    with ThreadPoolExecutor(max_workers=JOBS + 1) as pool:
        curve_job = pool.submit(loaded_exponential, folder, header_path, netlist, supplied, vdd, "tileload")
        jobs = {k: pool.submit(run_level, k) for k in levels}
        results = {k: job.result() for k, job in jobs.items()}
        curve, report = curve_job.result()
    end = os.times()
    cpu = (end.children_user + end.children_system) - (start.children_user + start.children_system)

    conv, cal, counts, picks, lines = {}, {}, {}, {}, []
    ambiguous = disorder = 0
    for k in levels:
        phases, ladder = results[k]
        segment = ((params.VREFP - params.VREFN) / ladder - 2 * REFERENCE_OHM) / params.TAPS
        counts[k] = {}
        for (x, s), (vin_found, vcal_found, draw, taps) in zip(PHASES, phases):
            shift = beside_correction(k, s, x, draw, segment)
            conv[4 * (k - 1) + s] = (vin_found[0] + shift, vin_found[1] + shift)
            cal[4 * (k - 1) + x] = vcal_found[:2]
            disorder += vin_found[2] + vcal_found[2]
            counts[k][x] = flip_count(curve, sum(vcal_found[:2]) / 2)
            ambiguous += flip_count(curve, vcal_found[0]) != flip_count(curve, vcal_found[1])
            lines.append(f"{k:2d} {params.CANDIDATES[s]} converting beside {params.CANDIDATES[x]}: "
                         f"taps {' '.join(f'{(v - params.tap_voltage(2 * k + d)) * 1e3:+.3f}' for v, d in zip(taps, (-1, 0, 1)))} mV "
                         f"from ideal, {draw * 1e6:.3f} uA a slice, its threshold +{shift * 1e3:.3f} mV without "
                         f"{params.CANDIDATES[x]}")
        picks[k] = transistor_picks(k, counts[k])
        for c in range(4):
            sl = 4 * (k - 1) + c
            mid_conv, mid_cal = sum(conv[sl]) / 2, sum(cal[sl]) / 2
            lines.append(f"{k:2d} {params.CANDIDATES[c]} conv {conv[sl][0]:.6f} {conv[sl][1]:.6f} "
                         f"({(mid_conv - params.tap_voltage(slice_tap(k, c))) * 1e3:+.3f} mV from its tap) "
                         f"cal {cal[sl][0]:.6f} {cal[sl][1]:.6f} path {(mid_conv - mid_cal) * 1e3:+.3f} mV "
                         f"count {counts[k][c]} error8 {rule.error8(counts[k][c], k).error8:+d}"
                         f"{' picked' if picks[k] == c else ''}")

    print("select: the drawn tile of each level in the converter's loading (14 levels' converting "
          "gates mirrored on VIN and on their taps), ranked by flip counts on this run's loaded exponential")
    print("\n".join(report))
    print("\n".join(lines))
    print(f"ambiguous_counts = {ambiguous}")
    print(f"out_of_order_searches = {disorder}")
    if levels != list(range(1, params.LEVELS + 1)):
        print(f"levels {levels} only (SELECT_LEVELS): no selection figures")
        print(f"cpu_minutes = {cpu / 60:.4g}")
        return
    low = np.array([conv[s][0] for s in range(4 * params.LEVELS)])
    high = np.array([conv[s][1] for s in range(4 * params.LEVELS)])
    chosen = [picks[k] for k in range(1, params.LEVELS + 1)]
    figures, _ = selection_figures(low, high, chosen)
    print("picks: " + "".join(params.CANDIDATES[p] for p in chosen))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {cpu / 60:.4g}")


if __name__ == "__main__":
    main()
