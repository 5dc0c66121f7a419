"""Selection: every slice's threshold from tile-sized decks, the picks by the logic's rule.

One deck a level (benches/select_tile.sp): the level's tile with the whole ladder, the clock
buffer and a 100 MHz clock, every slice enabled on VIN, and VIN a staircase through 200 Ohm
over the tile's taps' window. Each slice's threshold is the interval [last VIN sample with
Q = 0, first with Q = 1]; the four slices of a level are ranked by the logic's rule on the
midpoints, and the errors are taken on the interval ends.

Left out by the tile decks, and printed with the figures:
- the other 14 tiles' gates on the ladder taps: this deck clocks 4 slices on the ladder where
  the chip clocks 15 picks (plus one under calibration); the ladder bench bounds the tap move;
- the VIN shift of 15 converting slices: this deck has 4 on VIN, and the threshold is read
  against the VIN pin node at the sampling instant, so the tile's own shift drops out too.
Each deck draws its own ladder, so neighbouring levels' taps are not one ladder's.
"""

import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from build_harness import with_junctions  # noqa: E402
from hurdleflash import gate, measure, params, rule  # noqa: E402
from hurdleflash.spicerun import SPICEINIT, check_log, fill_template, run_deck, seeded_header, subckt_names  # noqa: E402,F401

TEMPLATE = ROOT / "benches" / "select_tile.sp"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOAD_CELLS = ["sky130_fd_sc_hd__buf_1"]
SLICES = ("l", "a", "b", "h")

# staircase: 47 steps of 1.95 mV span V_2k +- 44.85 mV, the three taps and 32 mV of offset
STEP = 1.95e-3
HALF_STEPS = 23
# a newly clocked slice's first two decisions are not used, as in the logic
WARMUP = 2
FIRST_EDGE = 5e-9
# VIN moves this long after a rising edge, while the gates hold
MOVE_AT = 2.5e-9
MOVE_TIME = 0.1e-9
# Q is read this long after the sampling instant, before the next edge's decision
Q_READ = 8e-9
# no sampled step may exceed this, so each clean interval is at most 2 mV wide
MAX_STEP = 2e-3

# Every tile deck of a sample asks the machine's gate (hurdleflash/gate.py) for its memory and a
# core, so all fifteen wait there and the gate decides how many run beside the other benches.
JOBS = params.LEVELS

# Tap move that the other 14 tiles' clocked gates would add, which these decks leave out, as
# the ladder load bench bounds it. It includes the tile's own gates, so it bounds from above.
OTHER_TILES_TAP_MOVE_MV = 6.5
OTHER_TILES_TAP_MOVE_SOURCE = ("worst tap move with the chip's 16 tap gates clocked against none, "
                               "benches/blocks/ladder_load.sp, tt_1v8_27, schematic")



# ---- decks ----------------------------------------------------------------------------------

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


def kit_cells(names, kit=KIT_CELLS):
    """The kit's standard cells by name, with estimated junction areas, as one netlist."""
    lines = pathlib.Path(kit).read_text().splitlines()
    text = [f"* {', '.join(names)} from {kit}, junction areas estimated"]
    for cell in names:
        start = next((i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]), None)
        if start is None:
            raise ValueError(f"{cell} not found in {kit}")
        end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
        text += [with_junctions(line) for line in lines[start:end + 1]]
    return "\n".join(text) + "\n"


def tile_deck(template, level, fields, supplied):
    """Level's deck from the template.

    fields fills the @NAME@ slots (HEADER, NETLIST, LOADS, WRDATA, VDD); the level's taps, the
    staircase and the stop time are added here. A leaf include whose cell is in supplied (the
    subcircuits of $SIGNOFF_NETLIST) is dropped; other relative includes resolve in ROOT.
    Returns (deck, cells taken from the deck's own includes).
    """
    edges, values = staircase(level)
    slots = dict(fields)
    slots.update({
        "LEVEL": str(level),
        "TAPL": f"tap{2 * level - 1}", "TAPM": f"tap{2 * level}", "TAPH": f"tap{2 * level + 1}",
        "STEP_MV": f"{STEP * 1e3:g}", "WARMUP": str(WARMUP),
        "VIN_LOW": f"{values[0]:.5f}", "VIN_HIGH": f"{values[-1]:.5f}",
        "VIN_PWL": vin_pwl(edges, values),
        "TSTOP": f"{(edges[-1] + params.T_CLK) * 1e9:.3f}n",
    })
    return fill_template(template, slots, supplied)


# ---- thresholds -----------------------------------------------------------------------------

def read_tile(path, vdd, level):
    """VIN pin and source at each used sampling instant, and the four slices' decisions.

    VIN is read as the clock pin rises, just before the gates open (each slice's CLKS rises
    about 0.3 ns later): VIN has then settled from the tracking phase, and the gates' own kick,
    which follows, is part of each slice's offset. Each slice must have been clocked on every
    edge. Returns (vin, vin_source, bits), bits of shape (n, 4) in L A B H order.
    """
    wave = measure.read_wrdata(path)
    t = wave["time"]
    edges, _ = staircase(level)
    if t[-1] < edges[-1] + Q_READ:
        raise ValueError(f"{path}: the run ends at {t[-1]:g} s, before the last decision is read")
    rises = measure.edge_times(t, wave["clk"], vdd / 2, "rise")
    if rises.size != edges.size or np.any(np.abs(rises - edges) > 0.5e-9):
        raise ValueError(f"{path}: {rises.size} clock edges, {edges.size} expected at the staircase's")
    used = rises[WARMUP:]
    bits = []
    for c, name in enumerate(SLICES):
        key = next((k for k in wave if k.lower() == f"xtile.x{name}.clks"), None)
        if key is None:
            raise KeyError(f"{path}: no gated clock of slice {name.upper()}")
        gated = measure.edge_times(t, wave[key], vdd / 2, "rise")
        if gated.size != edges.size or np.any((gated < rises) | (gated > rises + 2e-9)):
            raise ValueError(f"{path}: slice {name.upper()} was not clocked on every edge")
        bits.append(measure.digital(measure.sample(t, wave[f"q{c}"], used, Q_READ), vdd))
    vin = measure.sample(t, wave["vin"], used)
    source = measure.sample(t, wave["vin_source"], used)
    return vin, source, np.column_stack(bits)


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


def slice_table(low, high, transitions, picks):
    """One line a slice: interval, its width, its offset from its tap, and the picks."""
    lines = ["# select bench (benches/select_run.py), schematic: slice thresholds as intervals",
             "# slice level candidate tap low_V high_V width_mV offset_mV transitions picked"]
    for s in range(4 * params.LEVELS):
        k, c = s // 4 + 1, s % 4
        tap = params.slice_tap(s)
        mid = (low[s] + high[s]) / 2
        lines.append(f"{s:2d} {k:2d} {params.CANDIDATES[c]} {tap:2d} {low[s]:.6f} {high[s]:.6f} "
                     f"{(high[s] - low[s]) * 1e3:.3f} {(mid - params.tap_voltage(tap)) * 1e3:+.3f} "
                     f"{transitions[s]} {'*' if picks[k - 1] == c else '-'}")
    return "\n".join(lines) + "\n"


# ---- runs -----------------------------------------------------------------------------------

def run_gated(folder, name):
    # the tile decks fill the cores that the whole-core and calerr runs leave, at a lower priority
    with gate.share("tile"):
        run_deck(folder, name, nice=5)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in (("VREFN", params.VREFN), ("VREFP", params.VREFP)):
        given = float(os.environ.get(f"SIGNOFF_{name}", value))
        if abs(given - value) > 1e-9:
            raise ValueError(f"SIGNOFF_{name} = {given}, but the bench's window assumes {value}")
    seed = os.environ.get("SIGNOFF_SEED")
    seed = int(seed) if seed not in (None, "") else None
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    supplied = subckt_names(netlist.read_text())
    template = TEMPLATE.read_text()

    # the project's [spice] init, and one thread a run
    (folder / ".spiceinit").write_text(SPICEINIT)
    loads = folder / "select_loads.spice"
    loads.write_text(kit_cells(LOAD_CELLS))

    names = []
    own = set()
    for k in range(1, params.LEVELS + 1):
        name = f"tile{k:02d}"
        level_seed = None if seed is None else tile_seed(seed, k)
        (folder / f"{name}_header.spice").write_text(seeded_header(header, level_seed))
        deck, cells = tile_deck(template, k, {
            "HEADER": str(folder / f"{name}_header.spice"), "NETLIST": str(netlist),
            "LOADS": str(loads), "WRDATA": f"{name}.txt", "VDD": f"{vdd:g}"}, supplied)
        own.update(cells)
        (folder / f"{name}.sp").write_text(deck)
        names.append(name)

    start = os.times()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for future in [pool.submit(run_gated, folder, name) for name in names]:
            future.result()
    end = os.times()
    cpu = (end.children_user + end.children_system) - (start.children_user + start.children_system)

    low, high, transitions, shift = [], [], [], []
    for k, name in enumerate(names, start=1):
        vin, source, bits = read_tile(folder / f"{name}.txt", vdd, k)
        for c in range(4):
            try:
                lo, hi, n = threshold_interval(vin, bits[:, c])
            except ValueError as error:
                raise ValueError(f"level {k} slice {params.CANDIDATES[c]}: {error}") from None
            low.append(lo)
            high.append(hi)
            transitions.append(n)
        shift.append(float(np.mean(source - vin)))
    low, high = np.array(low), np.array(high)
    figures, picks = selection_figures(low, high)
    (folder / "select_slices.txt").write_text(slice_table(low, high, transitions, picks))

    print("select: 15 tile decks (one level's tile, whole ladder, 4 slices clocked on VIN), "
          f"VIN staircase of {STEP * 1e3:g} mV a cycle through 200 Ohm, read as the clock pin rises")
    print("left out: the other 14 tiles' clocked gates on the ladder taps; "
          + (f"ladder bench bound {OTHER_TILES_TAP_MOVE_MV} mV ({OTHER_TILES_TAP_MOVE_SOURCE})"
             if OTHER_TILES_TAP_MOVE_MV is not None else "ladder bench bound: not yet entered"))
    print("left out: the VIN shift of 15 converting slices (thresholds read on the VIN pin node)")
    if own:
        print(f"cells from the deck's own schematic includes: {', '.join(sorted(own))}")
    print("picks: " + "".join(params.CANDIDATES[p] for p in picks))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"chattering_slices = {sum(n > 1 for n in transitions)}")
    print(f"widest_interval_mv = {float(np.max(high - low)) * 1e3:.4g}")
    # mean VIN source minus pin at the sampling instants: the tile's own 4 slices' draw
    print(f"tile_vin_shift_mv = {max(shift, key=abs) * 1e3:.4g}")
    print(f"cpu_minutes = {cpu / 60:.4g}")


if __name__ == "__main__":
    main()
