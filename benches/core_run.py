"""A large deck as a sign-off command bench, within the machine's memory.

    python3 benches/core_run.py [--kind KIND] [--loaded WINDOWS] [--split] DECK -- POST [ARGUMENTS]

Runs DECK (benches/typ.sp, convert.sp, caldist.sp, calerr.sp) in $SIGNOFF_DIR under
$SIGNOFF_HEADER's corner, with the leaf cells that the bench's `cell` list has the sign-off supply
in $SIGNOFF_NETLIST; every other cell comes from the deck's own includes. With hf_tile in the list
the deck is built of extracted tiles, without it of the tile's schematic (cells/hf_tile.spice and
its leaves). Then it runs the bench's post script (POST, from the project root, with the same
environment) and prints what both print. It exits non-zero when ngspice or the post script fails.

ngspice starts only once the machine's gate (hurdleflash/gate.py) grants the run its memory and
a core under KIND (core, the default, for whole-core decks; calerr), so the sign-off can start
every bench at once.

With the extracted tile, a deck that uses hf_gatecut (a converting slice's sampling front) gets
it cut out of the tile's extraction (hurdleflash/cut.py) in place of cells/hf_gatecut.spice.

With --loaded, the deck's windows start part-way through the calibration exponential, and the
run first works out that exponential at its own corner and with its own tile (hurdleflash/loaded.py:
benches/vcal_draw.sp through the gate as a load run, then benches/vcal_net.sp) and prints it.
WINDOWS names what the deck takes from it: calerr (V_C at each measured slice's window start,
vstart_NAME) or preload (V_C at the logic's preloaded count, vcal_preload).

With --split, a deck whose control block runs several analyses one after another (calerr's two
ramps and four exponentials) runs as one deck an analysis, all asking the gate at once, so that
they run side by side; each keeps the parameters that the whole deck gave its analysis.
"""

import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hurdleflash import cut, gate, loaded, pins  # noqa: E402
from hurdleflash.spicerun import SPICEINIT, inline_includes, run_deck, subckt_names  # noqa: E402


def core_deck(deck, header, netlist, supplied, root=ROOT, extra=()):
    """The deck's text with the header, the netlist and the extra lines after its title line,
    includes inlined.

    Returns (text, cells taken from the deck's own includes).
    """
    lines, own = inline_includes(deck, supplied, root)
    if "hf_tile" not in own and "hf_tile" not in supplied:
        raise ValueError(f"{deck} has no hf_tile: neither its own include nor the sign-off's")
    body = [lines[0],
            "* corner and parameters, then the leaf cells that the sign-off supplies",
            f".include {header}", f".include {netlist}"] + list(extra) + lines[1:]
    return "\n".join(body) + "\n", own


def window_params(windows, curve):
    """The deck's .param lines for its windows' first V_C, from the loaded exponential."""
    if windows == "calerr":
        from tools.gen_calerr import MEASURED, start_time
        return [f".param vstart_{name} = {curve.at(start_time(name)):.6f}" for name, _, _ in MEASURED]
    if windows == "preload":
        count = pins.preload_count(pins.PRELOAD_LEVEL, pins.PRELOAD_LEAD)
        return [f".param vcal_preload = {curve.at(pins.preload_time(count)):.6f}"]
    raise ValueError(f"unknown windows {windows!r}: calerr or preload")


def draw_decks(text, levels=loaded.LEVELS):
    """The draw deck's text cut into one deck a VCAL level: {name: text}. Each keeps the deck's
    loop over its one level, so its file is the one that the whole loop writes."""
    loop = "foreach level " + " ".join(f"{level:g}" for level in levels)
    if text.count(loop + "\n") != 1:
        raise ValueError(f"the draw deck has no single line '{loop}'")
    return {f"vcal_draw_{level:g}": text.replace(loop + "\n", f"foreach level {level:g}\n") for level in levels}


def split_analyses(text):
    """A deck whose control block runs several analyses one after another, each ending in
    'destroy all', cut into one deck each: [text, ...] in order. Each keeps every alterparam
    line that came before its analysis, so it runs with the parameters that the whole deck gave
    that analysis; what the control block sets up first is in each."""
    head, control = text.split("\n.control\n", 1)
    body, tail = control.split("\n.endc", 1)
    lines = body.split("\n")
    ends = [i for i, line in enumerate(lines) if line.strip() == "destroy all"]
    if len(ends) < 2 or lines[ends[-1] + 1:] and any(l.strip() for l in lines[ends[-1] + 1:]):
        raise ValueError("no two analyses that each end in 'destroy all', or lines after the last")
    first = next(i for i, line in enumerate(lines) if line.strip().startswith(("save", "tran", "run", "alterparam", "*")))
    setup, decks, start, altered = lines[:first], [], first, []
    for end in ends:
        block = lines[start:end + 1]
        decks.append("\n".join([head, ".control"] + setup + altered + block) + "\n.endc" + tail)
        altered += [line for line in block if line.strip().startswith("alterparam")]
        start = end + 1
    return decks


def run_side_by_side(folder, names, kind):
    """Runs folder/NAME.sp for each name at once, each through the gate under kind; returns the
    longest wait at the gate in s."""
    def run(name):
        with gate.share(kind) as waited:
            run_deck(folder, name)
        return waited

    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        return max(job.result() for job in [pool.submit(run, name) for name in names])


def loaded_exponential(folder, header, netlist, supplied, vdd, kind="load"):
    """Runs the draw decks (one a VCAL level, in parallel, each through the gate under kind: load
    for the whole-core and calerr runs that wait for the curve, tileload for the tile benches')
    and then the network deck in folder; returns the curve and its report lines."""
    text, _ = core_deck(ROOT / "benches" / "vcal_draw.sp", header, netlist, supplied)
    (folder / "vcal_draw.sp").write_text(text)
    decks = draw_decks(text)
    for name, deck in decks.items():
        (folder / f"{name}.sp").write_text(deck)
    run_side_by_side(folder, list(decks), kind)
    table = loaded.load_table(folder, vdd)
    lines, _ = inline_includes(ROOT / "benches" / "vcal_net.sp", supplied)
    body = [lines[0], f".include {header}", f".include {netlist}", loaded.load_source(table)] + lines[1:]
    (folder / "vcal_net.sp").write_text("\n".join(body) + "\n")
    run_deck(folder, "vcal_net")
    curve = loaded.read_net(folder / "vcal_net.txt", vdd)
    return curve, loaded.report(table, curve)


def main(arguments):
    options = {"--kind": "core", "--loaded": None}
    split = False
    while arguments[:1] and (arguments[0] in options and len(arguments) > 1 or arguments[0] == "--split"):
        if arguments[0] == "--split":
            split, arguments = True, arguments[1:]
        else:
            options[arguments[0]], arguments = arguments[1], arguments[2:]
    kind, windows = options["--kind"], options["--loaded"]
    if ("--" not in arguments or arguments.index("--") != 1 or len(arguments) < 3 or kind not in gate.GIB
            or windows not in (None, "calerr", "preload")):
        sys.exit(f"usage: core_run.py [--kind {'|'.join(gate.GIB)}] [--loaded calerr|preload] [--split] "
                 "DECK -- POST [ARGUMENTS]")
    deck = pathlib.Path(arguments[0])
    post = arguments[2:]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    supplied = subckt_names(netlist.read_text())
    (folder / ".spiceinit").write_text(SPICEINIT)

    start = os.times()
    extra = []
    if windows:
        curve, report = loaded_exponential(folder, header, netlist, supplied, float(os.environ["SIGNOFF_VDD"]))
        print("\n".join(report))
        extra = window_params(windows, curve)
        # each window's first V_C, as the deck takes it
        print("\n".join(line[len(".param "):] for line in extra))
    if "hf_tile" in supplied and cut.NAME in deck.read_text():
        # the deck's converting fronts, cut out of the extracted tile
        (folder / f"{cut.NAME}.spice").write_text(cut.gate_cut(netlist.read_text()))
        supplied = supplied | {cut.NAME}
        extra = [f".include {folder / f'{cut.NAME}.spice'}"] + extra
    text, own = core_deck(deck, header, netlist, supplied, extra=extra)
    tile = "extracted" if "hf_tile" in supplied else "schematic"
    name = deck.stem
    (folder / f"{name}.sp").write_text(text)
    if split:
        # each analysis in a deck of its own, all at the gate together
        parts = split_analyses(text)
        for i, part in enumerate(parts, start=1):
            (folder / f"{name}_{i}.sp").write_text(part)
        waited = run_side_by_side(folder, [f"{name}_{i}" for i in range(1, len(parts) + 1)], kind)
    else:
        with gate.share(kind) as waited:
            run_deck(folder, name)
    end = os.times()
    cpu = (end.children_user + end.children_system) - (start.children_user + start.children_system)

    print(f"{name}: {tile} tile; from the sign-off's netlist: "
          f"{', '.join(sorted(supplied))}; from the deck's includes: {', '.join(own) or 'none'}")
    print(f"{name}: waited {waited / 60:.1f} minutes for the gate's {gate.GIB[kind]} GiB ({kind})")
    sys.stdout.flush()
    result = subprocess.run([sys.executable, str(ROOT / post[0])] + post[1:], cwd=ROOT)
    if result.returncode != 0:
        sys.exit(f"post script {post[0]} exited with {result.returncode}")
    print(f"cpu_minutes = {cpu / 60:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
