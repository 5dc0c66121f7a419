"""The sampling front of one converting slice, cut out of the extracted tile (hf_gatecut).

calerr's converting slices open VIN's gates as the drawn slices do without being whole drawn
tiles, which would make it a whole-core run (design review E2, E7). The cut keeps, from slice A of
the tile's extraction, every device whose terminals all lie on the slice's clock gate, its VIN and
VCAL mux, its tap gate, the tail clock's first stage, its hold nodes or the tile's VIN, VCAL, CLK
and middle tap; and every wiring capacitor with a plate on one of those nets, its other plate on
ground when that lies outside. The StrongARM, the latch and the other three slices go. So the cut
carries its tile's drawn wiring on VIN, VCAL and CLK, and the front's own drawn nodes.
cells/hf_gatecut.spice is the same front from the schematic, with the same ports.
"""

import re

NAME = "hf_gatecut"
PORTS = ("VDD", "VSS", "VIN", "VCAL", "TAP", "CLK", "EN", "SEL")
# the tile's nets that become the cut's ports (slice A: EN1, SEL1, the middle tap)
TILE_PORTS = {"VDD": "VDD", "VSS": "VSS", "VIN": "VIN", "VCAL": "VCAL", "TAPM": "TAP",
              "CLK": "CLK", "EN1": "EN", "SEL1": "SEL"}
SLICE = "xa_"
# the slice's own nets that stay: clock gate, mux, tap gate, and these single nets
GROUPS = ("xg_", "xms_", "xmt_")
SINGLE = ("clks", "hp", "hn", "c1")
# the middle tap behind its tap resistor, inside the tile
INNER = ("tm",)
RAILS = ("VDD", "VSS")
DEVICE_MODEL = re.compile(r"^sky130_fd_pr__")


def kept(net):
    if net in TILE_PORTS or net in INNER:
        return True
    if not net.startswith(SLICE):
        return False
    rest = net[len(SLICE):]
    return rest in SINGLE or rest.startswith(GROUPS)


def tile_body(text, cell="hf_tile"):
    """The lines of cell's subcircuit in an extracted netlist, and its port list."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise ValueError(f"no .subckt {cell} in the netlist")
    end = next((i for i in range(start, len(lines)) if lines[i].split()[:1] == [".ends"]), None)
    if end is None:
        raise ValueError(f"{cell} has no .ends")
    body = lines[start + 1:end]
    if any(line.startswith("+") for line in body):
        raise ValueError(f"{cell}: continuation lines are not read")
    return body, lines[start].split()[2:]


def gate_cut(text, cell="hf_tile"):
    """The hf_gatecut subcircuit cut out of the extraction of cell (see the module's text)."""
    body, ports = tile_body(text, cell)
    missing = [net for net in TILE_PORTS if net not in ports]
    if missing:
        raise ValueError(f"{cell} has no port {' '.join(missing)}")

    def rename(net):
        return TILE_PORTS.get(net, net)

    out = [f"* {NAME}: slice A's sampling front cut out of the extracted {cell} by hurdleflash/cut.py",
           f".subckt {NAME} {' '.join(PORTS)}"]
    devices = capacitors = 0
    for line in body:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0][0] in "Xx":
            model = next((i for i, f in enumerate(fields) if DEVICE_MODEL.match(f)), None)
            if model is None:
                raise ValueError(f"unread device line: {line!r}")
            nets = fields[1:model]
            if all(kept(net) for net in nets) and not all(net in RAILS for net in nets):
                out.append(" ".join([fields[0]] + [rename(n) for n in nets] + fields[model:]))
                devices += 1
        elif fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ValueError(f"unread capacitor line: {line!r}")
            a, b = fields[1:3]
            if (kept(a) and a not in RAILS) or (kept(b) and b not in RAILS):
                a, b = (rename(n) if kept(n) else "VSS" for n in (a, b))
                if a != b:
                    out.append(" ".join([fields[0], a, b, fields[3]]))
                    capacitors += 1
        else:
            raise ValueError(f"unread line in {cell}: {line!r}")
    if devices == 0:
        raise ValueError(f"no device of slice A's front in {cell}")
    out.insert(1, f"* {devices} devices and {capacitors} wiring capacitors")
    out.append(f".ends {NAME}")
    return "\n".join(out) + "\n"
