# blellip build

PYTHON ?= python3
JOBS ?= 8

.PHONY: all deps gmid rtl sim test signoff pytest crossings clean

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

# Run the whole circuit with the Hall-plate bench at tt
sim: deps
	signoff sim signoff/blellip.toml hall --corner tt
	$(PYTHON) -m blellip.plot hall build/signoff/blellip.sim.hall/spec/hall/tt doc/hall_tt.png

pytest: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: all
	signoff run signoff/blellip.toml -j $(JOBS)

# Run each block's shortest bench at the crossing corners, outside CI
# Writes doc/crossings.rst, which is committed with its generator.
crossings: deps
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

# Run what CI runs
test: all pytest signoff

clean:
	rm -rf build
