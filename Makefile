# hurdleflash: build, benches and sign-off
PYTHON ?= python3
CONFIG := signoff/hurdleflash.toml
CORNER ?= tt_1v8_27
LEVEL ?= 7
# The sign-off starts all of its runs at once: the large ones wait at the machine's gate
# (hurdleflash/gate.py), which shares the memory and the cores among them, so no run holds a
# sign-off job while it waits. The small decks and the flow start at once.
SIGNOFF_JOBS ?= 24

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all harness pins typ cal noise layout layout-draw crossed test pytest logic signoff flow clean

all: harness layout-draw

# d_cosim image of hf_ctrl and the kit's logic cells for the benches
harness: pins
	$(PYTHON) tests/logic/build_harness.py

# the committed package is compared with this one by the sign-off's rebuilt check
pins:
	mkdir -p build/pins
	$(PYTHON) tools/gen_pins.py --out build/pins/hf_pins_pkg.sv

typ: harness layout-draw
	signoff sim $(CONFIG) typ --corner tt_1v8_27

# four measurements of level LEVEL, one run each on the whole core with mismatch seed SEED
# (about an hour at tt)
SEED ?= 1
cal: harness layout-draw
	LEVEL=$(LEVEL) SEED=$(SEED) signoff sim $(CONFIG) cal --corner tt_1v8_27

noise: layout-draw
	signoff sim $(CONFIG) noise --corner $(CORNER)

# hf_tile and hf_ladder_seg drawn from layout/hf_layout.tcl into build/layout/
layout-draw:
	$(MAGIC) layout/hf_layout.tcl
	@for cell in hf_tile hf_ladder_seg; do \
	  test -s build/layout/$$cell.gds || { echo "layout: build/layout/$$cell.gds not written" >&2; exit 1; }; \
	done

# drawn, then DRC, LVS and extraction by the sign-off; the benches simulate the extracted tile
layout: layout-draw
	signoff run signoff/hf_tile.toml --only drc,lvs,pex

# block benches at the crossed corners, outside CI (doc/crossed_corners.md)
CROSSINGS := sf_1v7_m40 sf_1v7_85 fs_1v7_m40 fs_1v7_85 ss_1v7_m40_rclow ff_1v9_85_rchigh
CROSSED_BENCHES := tgmux clkgate clkbuf calsw ladder
crossed:
	@for bench in $(CROSSED_BENCHES); do for crossing in $(CROSSINGS); do \
	  tclsh tools/crossed_corners.tcl benches/blocks/$$bench.sp $$crossing build/crossed || exit 1; \
	done; done

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) tests/logic/run.py

flow:
	flow/run.sh

# every configuration runs, whatever the others' verdicts; the exit status is the worst
signoff: harness layout-draw
	status=0; \
	signoff run signoff/hf_tile.toml || status=1; \
	signoff run signoff/hf_crossed.toml -j $(SIGNOFF_JOBS) || status=1; \
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS) || status=1; \
	exit $$status

test: pytest logic signoff

clean:
	rm -rf build
