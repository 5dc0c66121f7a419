"""What the command benches share: decks assembled around the sign-off's header and netlist,
ngspice runs in the run folder, and the checks on their logs.

A command bench (benches/select_run.py, benches/core_run.py) includes $SIGNOFF_HEADER
(kit models, corner, parameters, seed) and $SIGNOFF_NETLIST (the leaf cells that its bench's
`cell` list names) in decks of its own, and must fail when a simulation fails.
"""

import os
import pathlib
import re
import subprocess

from hurdleflash import bins

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# the project's [spice] init (signoff/hurdleflash.toml), one thread a run, and wrdata's numbers
# to ten digits as in the sign-off's own deck runs
SPICEINIT = "set ngbehavior=hs\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"

# ngspice's answers to a failed operating point, which leave latches to chance
OP_FALLBACK = re.compile(r"transient op|gmin stepping failed|source stepping failed|"
                         r"timestep too small|singular matrix", re.IGNORECASE)
# errors, and warnings that drop a line (an .ic on a node that is not there)
LOG_ERROR = re.compile(r"^\s*error|\berror:|not found|unknown subckt|could not find|non-existent|ignored",
                       re.IGNORECASE | re.MULTILINE)

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def seeded_header(text, seed):
    """$SIGNOFF_HEADER with its one '.option seed=N' line set to seed.

    The header draws the kit's mismatch (MC_MM_SWITCH = 1) from ngspice's seed, so each deck
    gets its own draw. Without seed (a nominal run) the header is left as it is.
    """
    pattern = re.compile(r"^\.options?\s+seed\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if seed is None:
        return text
    if len(found) != 1:
        raise ValueError(f"the header has {len(found)} seed lines, one expected")
    return pattern.sub(f".option seed={seed}", text)


def subckt_names(text):
    """Names of the subcircuits that a netlist defines, lower case."""
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def inline_includes(path, supplied, root=ROOT, seen=None):
    """The lines of a project deck with its project includes inlined, depth first.

    A relative include resolves in root, and $ROOT stands for root. A cell file
    (cells/NAME.spice) whose subcircuit is in supplied (lower case) is dropped, so that the
    sign-off's netlist is the only copy; every other cell file is inlined and returned in
    own. Includes outside the project (the kit) stay as lines. An include that is missing, or
    one met twice, raises.
    Returns (lines, own cells in order).
    """
    seen = set() if seen is None else seen
    path = pathlib.Path(path)
    if not path.is_absolute():
        path = root / path
    if not path.is_file():
        raise FileNotFoundError(f"include {path} not found")
    if path in seen:
        raise ValueError(f"{path} is included twice")
    seen.add(path)
    lines, own = [], []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(root))
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        target = pathlib.Path(found.group(1))
        inside = not target.is_absolute() or root in target.parents
        if not inside:
            lines.append(line)
            continue
        relative = target if not target.is_absolute() else target.relative_to(root)
        if relative.parent == pathlib.Path("cells"):
            if relative.stem.lower() in supplied:
                lines.append(f"* {relative}: supplied by the sign-off's netlist")
                continue
            own.append(relative.stem)
        lines.append(f"* ---- {relative}")
        inner, inner_own = inline_includes(root / relative, supplied, root, seen)
        lines += inner
        own += inner_own
    return lines, own


def fill_template(template, slots, supplied, root=ROOT):
    """A deck from a template's text: its @NAME@ slots filled from slots, each cell include
    (cells/NAME.spice) whose cell is in supplied dropped, and relative includes resolved in root.

    Returns (deck, leaf cells taken from the template's own includes, hf_slice and hf_tile
    aside). A slot left unfilled raises.
    """
    own, lines = [], []
    for line in template.splitlines():
        found = INCLUDE.match(line)
        if found and "@" not in found.group(1):
            path = pathlib.Path(found.group(1))
            if path.parent == pathlib.Path("cells"):
                if path.stem.lower() in supplied:
                    continue
                if path.stem not in ("hf_slice", "hf_tile"):
                    own.append(path.stem)
            if not path.is_absolute():
                line = f".include {root / path}"
        lines.append(line)
    deck = "\n".join(lines) + "\n"
    for name, value in slots.items():
        deck = deck.replace(f"@{name}@", value)
    left = sorted(set(re.findall(r"@([A-Z_]+)@", deck)))
    if left:
        raise ValueError(f"template slots left unfilled: {', '.join(left)}")
    return deck, own


def check_log(path):
    """Raise on an ngspice error, or a failed operating point left to the transient."""
    text = pathlib.Path(path).read_text(errors="replace")
    fallback = [line.strip() for line in text.splitlines() if OP_FALLBACK.search(line)]
    if fallback:
        raise RuntimeError(f"{path}: operating point not found directly: {fallback[0]}")
    error = LOG_ERROR.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise RuntimeError(f"{path}: {line}")


def run_deck(folder, name, nice=0):
    """ngspice on folder/name.sp, at the given niceness; its log is name.log. The deck first
    takes the kit's FET models pruned to its devices' bins (hurdleflash/bins.py)."""
    bins.prune_deck(pathlib.Path(folder), name, PDK_ROOT)
    command = ["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"]
    if nice:
        command = ["nice", "-n", str(nice)] + command
    result = subprocess.run(command, cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {folder / name}.sp (see {name}.log)")
    check_log(folder / f"{name}.log")
