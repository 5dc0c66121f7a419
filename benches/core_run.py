"""A large deck as a sign-off command bench, within the machine's memory.

    python3 benches/core_run.py [--kind KIND] DECK -- POST [ARGUMENTS]

Runs DECK (benches/typ.sp, convert.sp, caldist.sp, calerr.sp) in $SIGNOFF_DIR under
$SIGNOFF_HEADER's corner, with the leaf cells that the bench's `cell` list has the sign-off supply
in $SIGNOFF_NETLIST; every other cell comes from the deck's own includes. With hf_tile in the list
the deck is built of extracted tiles, without it of the tile's schematic (cells/hf_tile.spice and
its leaves). Then it runs the bench's post script (POST, from the project root, with the same
environment) and prints what both print. It exits non-zero when ngspice or the post script fails.

ngspice starts only once the machine's gate (hurdleflash/gate.py) grants the run its memory and
a core under KIND (core, the default, for whole-core decks; calerr), so the sign-off can start
every bench at once.
"""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hurdleflash import gate  # noqa: E402
from hurdleflash.spicerun import SPICEINIT, inline_includes, run_deck, subckt_names  # noqa: E402


def core_deck(deck, header, netlist, supplied, root=ROOT):
    """The deck's text with the header and the netlist after its title line, includes inlined.

    Returns (text, cells taken from the deck's own includes).
    """
    lines, own = inline_includes(deck, supplied, root)
    if "hf_tile" not in own and "hf_tile" not in supplied:
        raise ValueError(f"{deck} has no hf_tile: neither its own include nor the sign-off's")
    body = [lines[0],
            "* corner and parameters, then the leaf cells that the sign-off supplies",
            f".include {header}", f".include {netlist}"] + lines[1:]
    return "\n".join(body) + "\n", own


def main(arguments):
    kind = "core"
    if arguments[:1] == ["--kind"] and len(arguments) > 1:
        kind, arguments = arguments[1], arguments[2:]
    if "--" not in arguments or arguments.index("--") != 1 or len(arguments) < 3 or kind not in gate.GIB:
        sys.exit(f"usage: core_run.py [--kind {'|'.join(gate.GIB)}] DECK -- POST [ARGUMENTS]")
    deck = pathlib.Path(arguments[0])
    post = arguments[2:]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    supplied = subckt_names(netlist.read_text())

    text, own = core_deck(deck, header, netlist, supplied)
    tile = "extracted" if "hf_tile" in supplied else "schematic"
    name = deck.stem
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    with gate.share(kind) as waited:
        start = os.times()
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
