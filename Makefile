# hurdleflash: build, benches and sign-off
PYTHON ?= python3
CONFIG := signoff/hurdleflash.toml
CORNER ?= tt_1v8_27
LEVEL ?= 7
# a whole-core ngspice run holds about 3.7 GB, so five at once fit the machine's 24 GB
SIGNOFF_JOBS ?= 5

.PHONY: all harness pins typ cal noise layout test pytest logic signoff flow clean

all: harness

# d_cosim image of hf_ctrl and the kit's logic cells for the benches
harness: pins
	$(PYTHON) tests/logic/build_harness.py

# the committed package is compared with this one by the sign-off's rebuilt check
pins:
	mkdir -p build/pins
	$(PYTHON) tools/gen_pins.py --out build/pins/hf_pins_pkg.sv

typ: harness
	signoff sim $(CONFIG) typ --corner tt_1v8_27

cal: harness
	@echo "make cal LEVEL=$(LEVEL) is not built yet (listed in signoff/pending)" >&2; exit 1

noise:
	signoff sim $(CONFIG) noise --corner $(CORNER)

layout:
	@echo "make layout is not built yet (listed in signoff/pending)" >&2; exit 1

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) tests/logic/run.py

flow:
	flow/run.sh

signoff: harness
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS)

test: pytest logic signoff

clean:
	rm -rf build
