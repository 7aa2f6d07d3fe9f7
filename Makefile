# blellip build

PYTHON ?= python3
JOBS ?= 8

.PHONY: all deps gmid rtl layout layout-png sim test signoff pytest crossings datasheet clean

all: deps gmid rtl

# Install Python packages
build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

deps: build/.deps

# Generate gm/ID tables at the three corners
build/gmid/.done: scripts/gmid.py | build/.deps
	$(PYTHON) scripts/gmid.py --out build/gmid --jobs $(JOBS)
	touch $@

gmid: build/gmid/.done

# Compile the sequencer for the co-simulated benches
build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/sequencer.vvp

# Draw the core
build/layout/core.gds: layout/core.py circuits/core.spice | build/.deps
	$(PYTHON) layout/core.py --spice circuits/core.spice --out $@

layout: build/layout/core.gds

# Picture of the drawn core, made with KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

doc/core_layout.png: build/layout/core.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/core.gds $@ --width 1200

layout-png: doc/core_layout.png

# Run the whole circuit with the Hall-plate bench at tt
sim: deps layout
	signoff sim signoff/blellip.toml hall --corner tt
	$(PYTHON) -m blellip.plot hall build/signoff/blellip.sim.hall/spec/hall/tt build/hall_tt.png

pytest: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Run every configuration, and fail at the end if any failed
signoff: all layout
	status=0; \
	for config in signoff/core.toml signoff/blellip.toml; do \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	exit $$status

# Run each block's shortest bench at the crossing corners, outside CI
# Writes doc/crossings.rst, which is committed with its generator.
crossings: deps layout
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

# Datasheet tables and plots from the records of the last whole sign-off run, outside CI
# Writes doc/results.rst and the datasheet's PNGs, which are committed with their generator.
# RUN_LABEL names the run, for example RUN_LABEL="CI run of commit 0123abc".
datasheet: deps
	$(PYTHON) scripts/datasheet.py --run build/signoff/blellip --core-run build/signoff/core --label "$(RUN_LABEL)"

# Run what CI runs
test: all pytest signoff

clean:
	rm -rf build

# Passband gain of the whole filter at each corner against the model, outside CI
# Writes doc/response_CORNER.csv, which is committed with its generator. The tones run through the start-up file
# of the corner's model bench run, as sign-off runs them.
RESPONSE_CORNERS ?= tt slow_cold fast_hot

.PHONY: response
response: deps layout
	for corner in $(RESPONSE_CORNERS); do \
	  signoff sim signoff/blellip.toml model --corner $$corner -j 2 --out build/signoff/response_$$corner && \
	  $(PYTHON) -m blellip.response --folder build/signoff/response_$$corner/spec/model/$$corner \
	    --out doc/response_$$corner.csv --jobs 2 || exit 1; \
	done

# Interface figures of the whole filter with the extracted core, outside CI
# Writes doc/interface.rst, which is committed with its generator. The runs and their times are kept in
# build/signoff/interface/CORNER.
INTERFACE_CORNERS ?= tt slow_cold fast_hot

.PHONY: interface
interface: deps layout
	$(PYTHON) -m blellip.interface run --corners $(INTERFACE_CORNERS) --jobs 2
	$(PYTHON) -m blellip.interface table --out doc/interface.rst
