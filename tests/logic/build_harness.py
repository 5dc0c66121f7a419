#!/usr/bin/env python3
"""Build what benches/include/hf_logic.spice needs: hf_ctrl's d_cosim image and the kit's output driver."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = ["rtl/hf_pins_pkg.sv", "rtl/hf_ctrl_clock_gate.sv", "rtl/hf_ctrl.sv", "rtl/hf_ctrl_cosim.sv"]
CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"]
# diffusion length beside a gate for the junction estimate, um
DIFFUSION = 0.29


def with_junctions(line):
    """A kit device line with estimated junction areas, which the kit's netlist leaves at zero."""
    found = re.search(r"\bw=([0-9.e+-]+)u\b", line)
    if not line.startswith("X") or not found:
        return line
    width = float(found.group(1)) * 1e-6
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def main():
    out = ROOT / "build" / "logic"
    out.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(out / "hf_ctrl_cosim.vvp")] + SOURCES, cwd=ROOT, check=True)

    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines = kit.read_text().splitlines()
    text = ["* sky130_fd_sc_hd cells taken from the kit at build time, junction areas estimated"]
    for cell in CELLS:
        start = next((i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", cell]), None)
        if start is None:
            sys.exit(f"{cell} not found in {kit}")
        end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
        text += [with_junctions(l) for l in lines[start:end + 1]]
    (out / "sky130_fd_sc_hd_cells.spice").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
