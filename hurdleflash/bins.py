"""The kit's binned FET models pruned to the bins that a deck's devices use.

Each of the kit's low-voltage FETs (sky130_fd_pr__nfet_01v8 and its kin, in
libs.tech/combined/continuous/models_fet.spice) is a subcircuit that holds 40 to 48 binned
.model cards, and ngspice builds every card of it for every instance: about 0.8 MB an instance,
so a whole-core deck holds about 5 GB. The bin that ngspice picks for an instance is the one whose
[lmin, lmax) and [wmin, wmax) hold its L and W; the others are never evaluated. A copy of the
model file that keeps, in each of those subcircuits, only the bins that hold one of the deck's
device sizes therefore simulates the same devices with the same equations and parameters (200
nfet_01v8 at w = 0.42, l = 0.15: the same drain current to seven digits in 28 MB against 175 MB).

run_deck (hurdleflash/spicerun.py) calls prune_deck on every command bench's deck before ngspice
starts: it reads the deck and the project files that it includes, collects every kit FET's W and
L, writes the pruned copy beside the deck, and points a copy of the deck's header at it. A
device whose size is not a plain number keeps every bin of its kind, and a bin is kept whenever a
size lies within a part in 10^6 of its ranges, so that no device loses the bin it would take.
"""

import functools
import pathlib
import re

MODELS = "libs.tech/combined/continuous/models_fet.spice"
# ngspice's scale in the kit (models_global.spice: .option scale=1.0u)
SCALE = 1e-6
# a size within this fraction of a bin's edge keeps the bin on both sides
EDGE = 1e-6

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
RANGE_KEYS = ("lmin", "lmax", "wmin", "wmax")


def spice_number(text):
    """A SPICE number with its scale suffix (650000u is 0.65); None if it is not a plain number."""
    match = NUMBER.match(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def binned_kinds(models_text):
    """{subcircuit name: [(lmin, lmax, wmin, wmax), ...]} of each subcircuit with two or more bins."""
    kinds, name, bins, card = {}, None, [], None
    for line in logical_lines(models_text):
        low = line.strip().lower()
        match = SUBCKT.match(line.strip())
        if match:
            name, bins = match.group(1).lower(), []
        elif low.startswith(".model") and name:
            bins.append(_ranges(line))
        elif low.startswith(".ends") and name:
            if len(bins) > 1:
                if any(b is None for b in bins):
                    raise ValueError(f"{name}: a binned model card without its lmin, lmax, wmin and wmax")
                kinds[name] = bins
            name = None
    return kinds


def _ranges(card):
    found = {}
    for key in RANGE_KEYS:
        match = re.search(rf"\b{key}\s*=\s*(\S+)", card, re.IGNORECASE)
        if not match or spice_number(match.group(1)) is None:
            return None
        found[key] = spice_number(match.group(1))
    return tuple(found[key] for key in RANGE_KEYS)


def device_sizes(text, kinds):
    """{kind: set of (L, W) in metres, or None for a size that is not a plain number} of the
    instances of the binned kinds in a netlist's text."""
    sizes = {}
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        kind = next((w.lower() for w in words[1:] if "=" not in w and w.lower() in kinds), None)
        if kind is None:
            continue
        values = dict(w.lower().split("=", 1) for w in words if "=" in w and not w.startswith("="))
        l, w = spice_number(values.get("l", "")), spice_number(values.get("w", ""))
        nf = spice_number(values.get("nf", "1"))
        if None in (l, w, nf) or nf <= 0:
            sizes.setdefault(kind, set()).add(None)
            continue
        # ngspice bins a multi-finger device by W / NF; the whole W is kept too
        for width in {w, w / nf}:
            sizes.setdefault(kind, set()).add((l * SCALE, width * SCALE))
    return sizes


def holds(ranges, size):
    lmin, lmax, wmin, wmax = ranges
    l, w = size
    return lmin * (1 - EDGE) <= l <= lmax * (1 + EDGE) and wmin * (1 - EDGE) <= w <= wmax * (1 + EDGE)


def pruned_models(models_text, sizes, kinds=None):
    """The model file's text with each binned subcircuit of sizes cut to the bins that hold one of
    its sizes. A kind with a size that is not a number, or absent from sizes, keeps every bin; a
    size that no bin holds raises. kinds, where given, is binned_kinds(models_text)."""
    kinds = binned_kinds(models_text) if kinds is None else kinds
    for kind, found in sizes.items():
        if kind in kinds and None not in found:
            for size in found:
                if not any(holds(r, size) for r in kinds[kind]):
                    raise ValueError(f"no bin of {kind} holds L = {size[0]:.4g} m, W = {size[1]:.4g} m")
    out, name, keep, index = [], None, True, -1
    for line in models_text.splitlines():
        stripped = line.strip()
        match = SUBCKT.match(stripped)
        if match:
            name, index, keep = match.group(1).lower(), -1, True
        elif stripped.lower().startswith(".model") and name in kinds:
            index += 1
            found = sizes.get(name)
            keep = found is None or None in found or any(holds(kinds[name][index], s) for s in found)
        elif stripped.lower().startswith(".ends"):
            name, keep = None, True
        elif not line.startswith("+"):
            keep = True
        if keep:
            out.append(line)
    return "\n".join(out) + "\n"


@functools.lru_cache(maxsize=None)
def _kit_models(path):
    """The kit's model file and its binned kinds, read and parsed once a process: a bench runs
    up to fifteen decks against it."""
    text = path.read_text()
    return text, binned_kinds(text)


def _included(text, base, pdk_root):
    """Paths of the deck's includes, the kit's apart."""
    paths = []
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            path = pathlib.Path(match.group(1).strip("\"'"))
            path = path if path.is_absolute() else base / path
            if not str(path).startswith(str(pdk_root)):
                paths.append(path)
    return paths


def prune_deck(folder, name, pdk_root):
    """Points folder/name.sp at a pruned copy of its header's FET models, written beside it.

    Returns the pruned model file, or None where the deck includes no header that loads the
    kit's models_fet.spice (the deck is then left as it is).
    """
    deck_path = folder / f"{name}.sp"
    deck = deck_path.read_text()
    models = pathlib.Path(pdk_root) / "sky130A" / MODELS
    header, texts, queue, seen = None, [deck], _included(deck, folder, pdk_root), set()
    while queue:
        path = queue.pop(0)
        if path in seen:
            continue
        seen.add(path)
        text = path.read_text()
        if any(INCLUDE.match(line.strip()) and line.strip().split()[1].strip("\"'") == str(models)
               for line in text.splitlines()):
            if header is not None and header != path:
                raise ValueError(f"{deck_path}: two headers load {models}")
            header = path
            continue
        texts.append(text)
        queue += _included(text, path.parent, pdk_root)
    if header is None:
        return None
    models_text, kinds = _kit_models(models)
    sizes = {}
    for text in texts:
        for kind, found in device_sizes(text, kinds).items():
            sizes.setdefault(kind, set()).update(found)
    pruned = folder / f"{name}_fets.spice"
    pruned.write_text(f"* {models}, each binned FET cut to the bins of {name}.sp's devices "
                      f"(hurdleflash/bins.py)\n" + pruned_models(models_text, sizes, kinds))
    header_text = header.read_text()
    new_header = folder / f"{name}_pruned_header.spice"
    new_header.write_text(re.sub(rf"^\.include\s+[\"']?{re.escape(str(models))}[\"']?\s*$",
                                 f".include {pruned}", header_text, flags=re.MULTILINE | re.IGNORECASE))
    lines = deck.splitlines()
    pointed = 0
    for i, line in enumerate(lines):
        match = INCLUDE.match(line.strip())
        if match:
            path = pathlib.Path(match.group(1).strip("\"'"))
            path = path if path.is_absolute() else folder / path
            if path == header:
                lines[i] = f".include {new_header}"
                pointed += 1
    if pointed != 1:
        raise ValueError(f"{deck_path}: the header {header} is included {pointed} times, once expected")
    deck_path.write_text("\n".join(lines) + "\n")
    return pruned
