"""Model bench: the real-number model's parameters from block runs, the model with hf_ctrl in
Icarus, and the model against the transistors on three tiles.

Block runs, all under the run's own header (corner and mismatch sample) and netlist:
- the loaded exponential (benches/vcal_draw.sp and vcal_net.sp, as benches/core_run.py --loaded):
  the model's asymptote and tau;
- benches/noise.sp without mismatch: the model's input-referred noise;
- benches/decision.sp at 6 and 60 mV without mismatch: the decision delay against overdrive;
- for levels 1, 8 and 15, the level's tile with the whole ladder and the calibration network
  (benches/model_tile.sp), five staircase runs each: the four slices on VIN at 1.95 mV a step
  (each one's conversion threshold), then each slice on VCAL at 0.4 mV a step around its
  conversion threshold, with its substitute on VIN as the chip clocks them while it measures that
  slice and VIN parked as in the flip runs (its calibration threshold).
The other twelve levels' slices take offsets drawn with the measured mean and spread, and the
measured levels' path offsets interpolated; they serve the sine records only.

The transistor side: each of the twelve slices on VCAL beside its substitute, flipping on the
run's loaded exponential in a window around its calibration threshold (four flip runs a tile).
threshold_diff_mv is the largest of: each slice's threshold read from the model's flip count on
the model's own exponential against the transistors' flip window (VCAL at the samples either
side of the flip), and each level's selected conversion threshold, the model's pick against the
pick that the transistors' counts give. The model runs with its noise off for this, and with it
on for the sine records.
"""

import math
import os
import pathlib
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from core_run import core_deck, loaded_exponential  # noqa: E402
from hurdleflash.selection import WARMUP, staircase, threshold_interval, tile_seed, vin_pwl  # noqa: E402
from hurdleflash import gate, measure, params, pins, rule  # noqa: E402
from hurdleflash.spicerun import SPICEINIT, fill_template, run_deck, seeded_header, subckt_names  # noqa: E402

TEMPLATE = ROOT / "benches" / "model_tile.sp"
CALNET = ROOT / "benches" / "include" / "calnet.spice"
MODEL_SOURCES = ["rtl/hf_pins_pkg.sv", "rtl/hf_ctrl_clock_gate.sv", "rtl/hf_ctrl.sv",
                 "model/hf_model.sv", "model/tb_model.sv"]
LEVELS_MEASURED = (1, 8, params.LEVELS)
T = params.T_CLK

# calibration-threshold staircases: FINE_STEP a cycle over the conversion threshold
# +- FINE_HALF_STEPS steps, which holds a path offset of up to 8 mV (1.5 to 2.9 mV on the
# schematic tile, model bench, tt, three samples)
FINE_STEP = 0.4e-3
FINE_HALF_STEPS = 20
FIRST_EDGE = 5e-9

# read instants after the CLK pin's rise: the gate opens (the sampling instant), the logic
# captures Q before the falling edge, and a static staircase reads Q once it has settled
GATE_OPENS = 0.3e-9
Q_CAPTURE = 4.5e-9
Q_SETTLED = 8e-9
# flip windows: the run starts T_CHG before its first rise, SETTLE counts ahead of the window's
# lower end, and spans the static threshold +-SPAN; the first DROPPED decisions are not used
T_CHG = 20e-9
SETTLE = 3
SPAN = 4e-3
DROPPED = 2
# VIN while a flip window runs, and VCAL while the four slices convert
VIN_PARKED = 0.9
VCAL_PARKED = 0.5
# decision delay runs: overdrives of the law's two points
OVERDRIVES = (6e-3, 60e-3)
# the conversion staircase has four slices on VIN; the chip converts with fifteen
CONVERTING = params.LEVELS
# discharge: the model only needs VCAL back at 0 V within the 100 DIS cycles, so its tau_dis is
# the discharge switch's design resistance on C_ext, not a measured figure
DISCHARGE_OHM = 210.0
# coherent sine records of the model
RECORD_CYCLES = 4096
PERIODS = 127


def calnet_values(path=CALNET):
    """(rext, cext) of the board network, from its subcircuit line."""
    text = pathlib.Path(path).read_text()
    found = re.search(r"^\.subckt\s+hf_calnet\b.*\brext=(\S+)\s+cext=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ValueError(f"{path}: no hf_calnet line with rext and cext")

    def value(word):
        scale = {"k": 1e3, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
        number = re.match(r"([0-9.eE+-]+)([a-zA-Z]?)", word)
        return float(number.group(1)) * scale.get(number.group(2).lower(), 1.0)

    return value(found.group(1)), value(found.group(2))


# ---- decks ----------------------------------------------------------------------------------

def tile_slots(level, enables, selects, vdd):
    rext, _ = calnet_values()
    return {
        "LEVEL": str(level),
        "TAPL": f"tap{2 * level - 1}", "TAPM": f"tap{2 * level}", "TAPH": f"tap{2 * level + 1}",
        "EN": " ".join("vdd" if e else "0" for e in enables),
        "SEL": " ".join("vdd" if s else "0" for s in selects),
        "REXT": f"{rext:g}", "VDD": f"{vdd:g}",
    }


def fine_staircase(centre):
    """(edge times, VCAL source value at each edge) of a calibration-threshold run: FINE_STEP a
    cycle over centre +- FINE_HALF_STEPS steps, warm-up edges included."""
    steps = np.arange(-FINE_HALF_STEPS, FINE_HALF_STEPS + 1)
    values = np.concatenate((np.full(WARMUP, steps[0]), steps)) * FINE_STEP + centre
    return FIRST_EDGE + T * np.arange(values.size), values


def staircase_deck(template, level, candidate, fields, supplied, vdd, centre=None):
    """A staircase run of the level's tile. With candidate None, the four slices convert on
    select's VIN staircase and VCAL stands still. Otherwise candidate is on VCAL and its
    substitute on VIN, the two that the chip clocks in the level while it measures candidate, VIN
    stands where the flip runs park it, and the VCAL side of the board network (in place of C_ext)
    steps finely around centre. Returns (deck, own cells, edges)."""
    edges, values = staircase(level) if candidate is None else fine_staircase(centre)
    pwl = f"pwl({vin_pwl(edges, values)})"
    if candidate is None:
        enables, selects = [1, 1, 1, 1], [0, 0, 0, 0]
        vin, network = pwl, f"VCAL_STAIR vcal_ext 0 {VCAL_PARKED:g}"
    else:
        enables = [c in (candidate, substitute_of(candidate)) for c in range(4)]
        selects = [c == candidate for c in range(4)]
        vin, network = f"{VIN_PARKED:g}", f"VCAL_STAIR vcal_ext 0 {pwl}"
    slots = tile_slots(level, enables, selects, vdd)
    slots.update(fields)
    slots.update({"VIN": vin, "NETWORK": network, "IC": "",
                  "CLK_START": f"{FIRST_EDGE * 1e9:g}n", "TSTOP": f"{(edges[-1] + T) * 1e9:.3f}n"})
    deck, own = fill_template(template, slots, supplied)
    return deck, own, edges


def substitute_of(candidate):
    """The slice that converts while candidate is measured, on a level not yet ranked."""
    return rule.B if candidate == rule.A else rule.A


def flip_window(curve, threshold):
    """(first, stop) counts of a slice's window on the loaded exponential around threshold."""
    low = curve.crossing(threshold - SPAN) / T
    high = curve.crossing(threshold + SPAN) / T
    first = max(3, math.floor(low) - SETTLE)
    return first, math.ceil(high) + 1


def flip_deck(template, level, candidate, curve, threshold, fields, supplied, vdd):
    """The slice alone on VCAL from the loaded exponential's V_C at its window's start."""
    _, cext = calnet_values()
    first, stop = flip_window(curve, threshold)
    vstart = curve.at(first * T - T_CHG)
    enables = [c in (candidate, substitute_of(candidate)) for c in range(4)]
    slots = tile_slots(level, enables, [c == candidate for c in range(4)], vdd)
    slots.update(fields)
    slots.update({"VIN": f"{VIN_PARKED:g}", "NETWORK": f"CEXT vcal_ext 0 {cext:g}",
                  "IC": f".ic v(vcal)={vstart:.6f} v(vcal_ext)={vstart:.6f} v(xcs.snubber)={vstart:.6f}",
                  "CLK_START": f"{(T_CHG + T / 2) * 1e9:g}n",
                  "TSTOP": f"{(T_CHG + (stop - first) * T) * 1e9:.3f}n"})
    deck, own = fill_template(template, slots, supplied)
    return deck, own, first


def nominal(header):
    """The header with the kit's mismatch switched off."""
    text, count = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", ".param MC_MM_SWITCH=0", header,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count > 1:
        raise ValueError("the header switches mismatch on more than once")
    return text


# ---- reading --------------------------------------------------------------------------------

def staircase_thresholds(path, vdd, edges, candidate):
    """({slice: (low, high)}, mean VIN source less pin) of one staircase run with its clock edges
    at edges, read at the clock pin's rise: with candidate None the four slices' intervals on
    VIN, else candidate's on VCAL."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    rises = measure.edge_times(t, wave["clk"], vdd / 2, "rise")
    if rises.size != edges.size or np.any(np.abs(rises - edges) > 0.5e-9) or t[-1] < edges[-1] + Q_SETTLED:
        raise ValueError(f"{path}: {rises.size} clock edges, {edges.size} expected at the staircase's")
    used = rises[WARMUP:]
    result = {}
    for c in (range(4) if candidate is None else [candidate]):
        bits = measure.digital(measure.sample(t, wave[f"q{c}"], used, Q_SETTLED), vdd)
        node = "vin" if candidate is None else "vcal"
        try:
            low, high, _ = threshold_interval(measure.sample(t, wave[node], used), bits)
        except ValueError as error:
            raise ValueError(f"{path}: slice {params.CANDIDATES[c]} on {node}: {error}") from None
        result[c] = (low, high)
    shift = float(np.mean(measure.sample(t, wave["vin_source"], used) - measure.sample(t, wave["vin"], used)))
    return result, shift


def model_read(count, asymptote, tau):
    """V_C that the model's exponential reaches at count's mean crossing: the threshold that a
    flip at count stands for, as the pins read it, on the model's own curve."""
    if count < pins.PIPELINE_COUNTS:
        raise ValueError(f"count {count} lies before the charge starts")
    return asymptote * (1 - math.exp(-(count - pins.PIPELINE_COUNTS) * T / tau))


def window_distance(value, window):
    """How far value lies outside [low, high]; 0 inside."""
    low, high = window
    if high < low:
        raise ValueError(f"window ends swapped: {low} > {high}")
    return max(0.0, low - value, value - high)


def transistor_picks(level, counts):
    """The level's pick after its four measurements in loop order, from flip counts."""
    loop = rule.Loop()
    for c in rule.ORDER:
        loop.step(level, c, rule.error8(counts[c], level))
    return loop.picks[level - 1]


def parse_model_levels(text):
    """{slice: (count, error8, saturated)} and {level: pick} from the model's levels run."""
    results, picks = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["result"] and len(words) == 5:
            results[int(words[1])] = (int(words[2]), int(words[3]), bool(int(words[4])))
        elif words[:1] == ["pick"] and len(words) == 3:
            picks[int(words[1])] = int(words[2])
    for level in LEVELS_MEASURED:
        if level not in picks or any(4 * (level - 1) + c not in results for c in range(4)):
            raise ValueError(f"the model's levels run has no complete result for level {level}")
    return results, picks


def sndr_db(codes, periods):
    """SNDR of a coherent record of codes with the sine in bin periods (no window)."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 64 or not 0 < periods < codes.size // 2:
        raise ValueError(f"a record of {codes.size} codes with {periods} periods cannot be read")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[periods]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("a record with no sine or no error")
    return 10 * math.log10(signal / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02


# ---- the model ------------------------------------------------------------------------------

def model_parameters(curve, noise_v, delay, vin_shift, thr_vin, thr_cal, cext):
    """The model's parameter file text."""
    asymptote, tau = curve.fit()
    (small, d_small), (large, d_large) = delay
    regen = (d_small - d_large) / math.log(large / small)
    lines = [f"asymptote_v {asymptote:.7f}", f"tau_s {tau:.6e}", f"tau_dis_s {DISCHARGE_OHM * cext:.4e}",
             f"noise_rms_v {noise_v:.4e}", f"delay_ref_s {d_large:.4e}", f"overdrive_ref_v {large:g}",
             f"regen_tau_s {regen:.4e}", f"capture_margin_s {params.T_CLK / 2 - Q_CAPTURE:.3e}",
             f"sample_delay_s {GATE_OPENS:.3e}", f"vin_shift_v {vin_shift:.5e}"]
    lines += [f"slice {s} {thr_vin[s]:.7f} {thr_cal[s]:.7f}" for s in range(4 * params.LEVELS)]
    return "\n".join(lines) + "\n"


def fill_unmeasured(measured_vin, measured_cal, seed):
    """60 conversion and calibration thresholds: measured where there are, else drawn.

    An unmeasured slice's offset from its tap is drawn from the measured offsets' mean and
    spread (fixed seed), and its calibration threshold lies the level's path offset below,
    interpolated between the measured levels.
    """
    offsets = [measured_vin[s] - params.tap_voltage(params.slice_tap(s)) for s in measured_vin]
    mean, spread = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    path = {k: float(np.mean([measured_vin[s] - measured_cal[s] for s in measured_vin if s // 4 + 1 == k]))
            for k in LEVELS_MEASURED}
    generator = random.Random(seed)
    thr_vin, thr_cal = [], []
    for s in range(4 * params.LEVELS):
        k = s // 4 + 1
        if s in measured_vin:
            thr_vin.append(measured_vin[s])
            thr_cal.append(measured_cal[s])
            continue
        v = params.tap_voltage(params.slice_tap(s)) + generator.gauss(mean, spread)
        thr_vin.append(v)
        thr_cal.append(v - float(np.interp(k, list(path), list(path.values()))))
    return thr_vin, thr_cal, mean, spread, path


def run_model(folder, parameters, mode, noise):
    binary = folder / "tb_model.vvp"
    if not binary.exists():
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / s) for s in MODEL_SOURCES],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise RuntimeError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    command = ["vvp", "-n", str(binary), f"+model={parameters}", f"+mode={mode}", f"+out={folder}",
               f"+record_cycles={RECORD_CYCLES}", f"+periods={PERIODS}"]
    if not noise:
        command.append("+noise_off")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"model_{mode}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout:
        raise RuntimeError(f"the model's {mode} run failed (see model_{mode}.log)")
    return result.stdout


# ---- runs -----------------------------------------------------------------------------------

def echo_figure(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", pathlib.Path(log).read_text(), re.MULTILINE)
    if not found:
        raise ValueError(f"{log}: no {name}")
    return float(found[-1])


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = os.environ.get("SIGNOFF_SEED")
    seed = int(seed) if seed not in (None, "") else None
    header_path = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    header = header_path.read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    supplied = subckt_names(netlist.read_text())
    if seed is None:
        # The model's figures come from its three mismatch samples; a corner run would repeat
        # their 18 CPU-minutes at ss and ff for the stretch rows alone (signoff/pending).
        print("model: measured on the mismatch samples at tt_1v8_27 only; this corner run measures nothing")
        return
    template = TEMPLATE.read_text()
    (folder / ".spiceinit").write_text(SPICEINIT)
    _, cext = calnet_values()
    start = os.times()

    def gated(name, kind="tile"):
        with gate.share(kind):
            run_deck(folder, name, nice=5)

    # block runs that need no threshold: the loaded exponential, noise, decision delay
    def exponential():
        return loaded_exponential(folder, header_path, netlist, supplied, vdd, kind="tileload")

    # noise and decision delay of the slice without mismatch: a sample's offset latches the
    # noise deck's frozen StrongARM and moves the decision deck's overdrive
    (folder / "nominal_header.spice").write_text(nominal(header))

    def noise():
        text, _ = core_deck(ROOT / "benches" / "noise.sp", folder / "nominal_header.spice", netlist, supplied)
        (folder / "noise.sp").write_text(text)
        gated("noise")
        return echo_figure(folder / "noise.log", "vn_mv") * 1e-3

    def decision(overdrive):
        name = f"decision_{overdrive * 1e3:g}mv"
        text, _ = core_deck(ROOT / "benches" / "decision.sp", folder / "nominal_header.spice", netlist, supplied)
        text, count = re.subn(r"^\.param overdrive=\S+$", f".param overdrive={overdrive:g}", text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError("benches/decision.sp has no one overdrive parameter")
        (folder / f"{name}.sp").write_text(text)
        gated(name)
        if echo_figure(folder / f"{name}.log", "wrong_decisions") != 0:
            raise ValueError(f"{name}: wrong decisions at {overdrive * 1e3:g} mV without mismatch")
        return overdrive, echo_figure(folder / f"{name}.log", "delay_ns") * 1e-9

    def header_of(k):
        return str(folder / f"tile{k:02d}_header.spice")

    for k in LEVELS_MEASURED:
        (folder / f"tile{k:02d}_header.spice").write_text(seeded_header(header, None if seed is None else tile_seed(seed, k)))

    with ThreadPoolExecutor(max_workers=4 * len(LEVELS_MEASURED) + 4) as pool:
        curve_job = pool.submit(exponential)
        noise_job = pool.submit(noise)
        delay_jobs = [pool.submit(decision, v) for v in OVERDRIVES]

        # the four slices of each tile on VIN: conversion thresholds
        runs = {}
        for k in LEVELS_MEASURED:
            name = f"stair{k:02d}vin"
            deck, _, edges = staircase_deck(template, k, None, {"HEADER": header_of(k), "NETLIST": str(netlist),
                                                                "WRDATA": f"{name}.txt"}, supplied, vdd)
            (folder / f"{name}.sp").write_text(deck)
            runs[k] = (name, edges, pool.submit(gated, name))
        measured_vin, shift = {}, 0.0
        for k, (name, edges, job) in runs.items():
            job.result()
            intervals, run_shift = staircase_thresholds(folder / f"{name}.txt", vdd, edges, None)
            for c, interval in intervals.items():
                measured_vin[4 * (k - 1) + c] = sum(interval) / 2
            shift = max(shift, run_shift, key=abs)

        # each slice on VCAL, finely around its conversion threshold: calibration thresholds
        runs = {}
        for k in LEVELS_MEASURED:
            for c in range(4):
                s = 4 * (k - 1) + c
                name = f"stair{k:02d}{params.CANDIDATES[c].lower()}"
                deck, _, edges = staircase_deck(template, k, c, {"HEADER": header_of(k), "NETLIST": str(netlist),
                                                                 "WRDATA": f"{name}.txt"}, supplied, vdd,
                                                centre=measured_vin[s])
                (folder / f"{name}.sp").write_text(deck)
                runs[s] = (name, edges, c, pool.submit(gated, name))
        thr_cal = {}
        for s, (name, edges, c, job) in runs.items():
            job.result()
            thr_cal[s] = staircase_thresholds(folder / f"{name}.txt", vdd, edges, c)[0][c]
        curve, report = curve_job.result()

        # flip windows on the loaded exponential, around each slice's static threshold
        flips = {}
        for s in thr_cal:
            k, c = s // 4 + 1, s % 4
            name = f"flip{k:02d}{params.CANDIDATES[c].lower()}"
            deck, _, first = flip_deck(template, k, c, curve, sum(thr_cal[s]) / 2,
                                       {"HEADER": header_of(k), "NETLIST": str(netlist), "WRDATA": f"{name}.txt"},
                                       supplied, vdd)
            (folder / f"{name}.sp").write_text(deck)
            flips[s] = (name, first, pool.submit(gated, name))
        for name, first, job in flips.values():
            job.result()
        noise_v = noise_job.result()
        delay = sorted(job.result() for job in delay_jobs)

    windows, counts = {}, {}
    for s, (name, first, _) in flips.items():
        counts[s], windows[s] = measure.exponential_flip(folder / f"{name}.txt", f"q{s % 4}", first, T_CHG, vdd,
                                                         Q_CAPTURE, GATE_OPENS, DROPPED)

    # the model's parameters
    measured_cal = {s: sum(i) / 2 for s, i in thr_cal.items()}
    vin_shift = shift * CONVERTING / 4
    model_vin, model_cal, mean, spread, path = fill_unmeasured(measured_vin, measured_cal, 1000 + (seed or 0))
    parameters = folder / "model_parameters.txt"
    parameters.write_text(model_parameters(curve, noise_v, delay, vin_shift, model_vin, model_cal, cext))

    # the model against the transistors, noise off
    asymptote, tau = curve.fit()
    results, model_picks = parse_model_levels(run_model(folder, parameters, "levels", noise=False))
    diffs = {}
    lines = []
    for k in LEVELS_MEASURED:
        level_counts = {c: counts[4 * (k - 1) + c] for c in range(4)}
        for c in range(4):
            s = 4 * (k - 1) + c
            count = results[s][0]
            read = model_read(count, asymptote, tau)
            diffs[f"s{s}"] = window_distance(read, windows[s])
            lines.append(f"slice {s:2d} level {k:2d} {params.CANDIDATES[c]}: counts model {count} transistors "
                         f"{counts[s]}, read {read * 1e3:.3f} mV, window {windows[s][0] * 1e3:.3f} to "
                         f"{windows[s][1] * 1e3:.3f} mV, static {measured_cal[s] * 1e3:.3f} mV")
        picked = transistor_picks(k, level_counts)
        model_pick = model_picks[k]
        diffs[f"pick{k}"] = abs(measured_vin[4 * (k - 1) + model_pick] - measured_vin[4 * (k - 1) + picked])
        lines.append(f"level {k:2d} picks: model {params.CANDIDATES[model_pick]}, transistors "
                     f"{params.CANDIDATES[picked]}")

    # the model's sine records, noise on
    run_model(folder, parameters, "sine", noise=True)
    hold = sndr_db(np.loadtxt(folder / "codes_hold.txt"), PERIODS)
    running = sndr_db(np.loadtxt(folder / "codes_run.txt"), PERIODS)
    end = os.times()
    cpu = (end.children_user + end.children_system) - (start.children_user + start.children_system)

    tile = "extracted" if "hf_tile" in supplied else "schematic"
    print(f"model: real-number model (model/hf_model.sv) with hf_ctrl in Icarus; parameters from this run's "
          f"block runs on the {tile} tile; transistors: tiles of levels 1, 8 and 15 with the whole ladder")
    print("\n".join(report))
    print("\n".join(lines))
    print(f"model_noise_mv = {noise_v * 1e3:.4f}")
    for overdrive, value in delay:
        print(f"model_delay_{overdrive * 1e3:g}mv_ns = {value * 1e9:.4f}")
    print(f"model_offset_mean_mv = {mean * 1e3:.4f}")
    print(f"model_offset_sigma_mv = {spread * 1e3:.4f}")
    for k, value in path.items():
        print(f"model_path_offset_l{k}_mv = {value * 1e3:.4f}")
    print(f"model_vin_shift_mv = {vin_shift * 1e3:.4f}")
    worst, value = max(diffs.items(), key=lambda item: item[1])
    print(f"worst_item = {worst}")
    print(f"threshold_diff_mv = {value * 1e3:.4f}")
    print(f"sndr_hold_db = {hold:.4f}")
    print(f"sndr_running_db = {running:.4f}")
    print(f"enob_bits = {enob(hold):.4f}")
    print(f"sndr_shift_db = {abs(hold - running):.4f}")
    print(f"cpu_minutes = {cpu / 60:.4g}")


if __name__ == "__main__":
    main()
