"""make cal LEVEL=k: the four measurements of level k on hf_core with the logic, while the rest
convert a 1 MHz sine.

Each measurement is a run of its own (benches/typ.sp's converter with its d_cosim logic), in the
loop's order A, B, L, H. It starts from the bench preload LEAD counts before the crossing of the
slice's own tap on the loaded exponential, with the level's earlier results ranked and its pick
converting as the loop leaves them (rtl/hf_ctrl_cosim.sv, tests/logic/build_harness.py), and it
stops at the result. The next run's preload takes that result, so the runs go one after another.
The pick after each result is the logic's rule (hurdleflash/rule.py) on the results so far; each
run stops before the logic's own pick moves.

The core carries the kit's mismatch with a fixed seed (SEED, default 1), so the four slices
differ as on a chip; the sign-off's own runs of a bench that no row samples are nominal.

Not in CI: a sign-off bench that no row uses, run by `signoff sim signoff/hurdleflash.toml cal`
with LEVEL and SEED in the environment (make cal LEVEL=7).
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from build_harness import compile_preload, preload_header  # noqa: E402
from converter_post import word  # noqa: E402
from core_run import core_deck, loaded_exponential  # noqa: E402
from hurdleflash import gate, measure, params, pins, rule  # noqa: E402
from hurdleflash.spicerun import SPICEINIT, run_deck, subckt_names  # noqa: E402

# counts between the preload and the crossing of the slice's tap
LEAD = 20
T = params.T_CLK


def preload(level, candidate, loop):
    """(pick while measuring, substitute or None, enabled candidates) before candidate's run."""
    results = loop.results[level - 1]
    pick = loop.picks[level - 1]
    if pick == candidate:
        sub = rule.substitute(results, candidate)
        return sub, sub, (candidate, sub)
    return pick, None, (candidate, pick)


def start_count(level, candidate):
    """Counter value at the preload: LEAD counts before the crossing of the slice's own tap."""
    v = params.tap_voltage(2 * level + params.TAP_OFFSET[params.CANDIDATES[candidate]])
    count = int(pins.crossing_periods(v)) + pins.PIPELINE_COUNTS - LEAD
    if count < 1:
        raise ValueError(f"lead {LEAD} lies before the charge starts")
    return count


def cal_deck(deck_text, folder, name, vcal_preload, stop_counts, vdd):
    """typ's deck for one measurement: its own preloaded image, V_C and a stop at the result."""
    image = folder / f"{name}.vvp"
    text, count = re.subn(r'(?<=sim_args=\[")[^"]*/build/logic/hf_ctrl_preload\.vvp(?=")', str(image), deck_text)
    if count != 1:
        raise ValueError("the converter deck has no one preloaded logic image")
    text = text.replace("wrdata typ.txt", f"wrdata {name}.txt")
    text = re.sub(r"^\.tran .*$", f".tran 1n {stop_counts * T:.6g}", text, count=1, flags=re.MULTILINE)
    # stop 30 ns after the result, so that the status port can be read
    # after the reset's release: stop at the result, then 30 ns later, so that the status port
    # can be read
    stop = ("\nstop when time > 60n\nrun\ndelete all\nstop when v(st_valid) > {half}\nresume\n"
            "let until = time[length(time) - 1] + 30n\ndelete all\nstop when time > $&until\nresume\n"
            ).format(half=vdd / 2)
    if text.count("\nrun\n") != 1:
        raise ValueError("the converter deck has no one run line")
    text = text.replace("\nrun\n", stop)
    return text.replace(".control", f".param vcal_preload = {vcal_preload:.6f}\n.control", 1)


def result(path, vdd):
    """(count, error8, saturated) of the run's one result."""
    wave, t, rises = measure.clocked_run(path, vdd, first=0.0, min_cycles=2)
    valid = measure.edge_times(t, wave["st_valid"], vdd / 2, "rise")
    if valid.size != 1:
        raise ValueError(f"{path}: {valid.size} results, one expected")
    # the status port is launched with st_valid: read it 1 ns later, after the bridges' delay
    at = valid[0] + 1e-9
    if at > t[-1]:
        raise ValueError(f"{path}: the run stops before the status port can be read")
    count = word(wave, "st_count", 10, at, vdd)
    error8 = word(wave, "st_error", 10, at, vdd)
    error8 -= 1024 if error8 >= 512 else 0
    saturated = bool(measure.digital(measure.sample(t, wave["st_saturated"], [at]), vdd)[0])
    return count, error8, saturated


def with_mismatch(header, seed):
    """The sign-off's nominal header with the kit's mismatch on, drawn from seed."""
    text, switched = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", header,
                             flags=re.MULTILINE | re.IGNORECASE)
    text, seeded = re.subn(r"^\.options?\s+seed\s*=\s*\S+\s*$", f".option seed={seed}", text,
                           flags=re.MULTILINE | re.IGNORECASE)
    if switched != 1 or seeded != 1:
        raise ValueError("the header has no one mismatch switch and seed line")
    return text


def main():
    level = int(os.environ.get("LEVEL", "7"))
    seed = int(os.environ.get("SEED", "1"))
    if not 1 <= level <= params.LEVELS:
        sys.exit(f"LEVEL must be 1..{params.LEVELS}")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = folder / "mismatch_header.spice"
    header.write_text(with_mismatch(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(), seed))
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    supplied = subckt_names(netlist.read_text())
    (folder / ".spiceinit").write_text(SPICEINIT)
    start = os.times()

    curve, report = loaded_exponential(folder, header, netlist, supplied, vdd)
    print("\n".join(report))
    deck_text, _ = core_deck(ROOT / "benches" / "typ.sp", header, netlist, supplied)
    tile = "extracted" if "hf_tile" in supplied else "schematic"

    loop = rule.Loop()
    lines = []
    for order, candidate in enumerate(rule.ORDER):
        pick, sub, enabled = preload(level, candidate, loop)
        results = loop.results[level - 1]
        measured = [c for c in range(4) if results[c] is not None]
        count = start_count(level, candidate)
        name = f"cal{level:02d}{params.CANDIDATES[candidate].lower()}"
        (folder / name).mkdir(exist_ok=True)
        (folder / name / "hf_preload.svh").write_text(preload_header(
            f"generated by benches/cal_run.py for level {level}, slice {params.CANDIDATES[candidate]}",
            level, count, order=order, pick=pick, aux=sub if sub is not None else pick, enabled=enabled,
            measured=measured, errors8={c: results[c].error8 for c in measured},
            saturated=[c for c in measured if results[c].saturated]))
        compile_preload(folder / name, folder / f"{name}.vvp")
        vcal = curve.at(pins.preload_time(count))
        stop = pins.late_count(level) - count + LEAD
        (folder / f"{name}.sp").write_text(cal_deck(deck_text, folder, name, vcal, stop, vdd))
        with gate.share("core"):
            run_deck(folder, name)
        flip, error8, saturated = result(folder / f"{name}.txt", vdd)
        loop.step(level, candidate, rule.Result(error8, saturated))
        error_lsb = error8 / pins.EIGHTHS / pins.n_2lsb(level) * 2
        lines.append(f"{params.CANDIDATES[candidate]}: preload count {count} (V_C {vcal:.5f} V), flip count {flip}, "
                     f"error {error8 / 8:+.3f} counts = {error_lsb:+.3f} LSB{' (saturated)' if saturated else ''}; "
                     f"pick {params.CANDIDATES[loop.picks[level - 1]]}")
        print(f"flip_count_{params.CANDIDATES[candidate].lower()} = {flip}")
        print(f"error_lsb_{params.CANDIDATES[candidate].lower()} = {error_lsb:.4f}")
        sys.stdout.flush()

    end = os.times()
    cpu = (end.children_user + end.children_system) - (start.children_user + start.children_system)
    print(f"cal: level {level}, {tile} tile with mismatch seed {seed}, four runs from the bench preload {LEAD} "
          "counts ahead of each slice's tap crossing on the loaded exponential, a 1 MHz sine on VIN")
    print("\n".join(lines))
    print(f"pick_slice = {4 * (level - 1) + loop.picks[level - 1]}")
    print(f"cpu_minutes = {cpu / 60:.4g}")


if __name__ == "__main__":
    main()
