SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/anidi.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/anidi_cosim.v rtl/sar_sequencer.sv rtl/lfsr16.sv
CORNER ?= tt

# Twice the cores, so that the sine run, the longest, starts at once rather than behind the eight dc
# runs, and each planted fault gets more than one core for its corners.
JOBS ?= $(shell echo $$((2 * $$(nproc))))

.PHONY: all venv cosim layout layout-png tables test check signoff dc crossed flow clean

all: venv cosim layout tables

# the benches' post-processing runs python3 from this environment too
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

cosim: build/cosim/anidi_cosim.so

# vlnggen names the library after the first .v argument
build/cosim/anidi_cosim.so: $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -- vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f $@ || (tail -20 build/cosim/vlnggen.log; exit 1)

layout: build/gds/cdac.gds

build/gds/cdac.gds: layout/cdac.py $(VENV)/installed
	$(PYTHON) layout/cdac.py

layout-png: layout
	klayout -zz -r doc/layout_png.py

tables: venv
	$(PYTHON) -m anidi.tables

test: venv cosim
	$(PYTHON) -m pytest -q tests

check: all test signoff

signoff: venv cosim layout
	for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config || exit 1; done

dc: venv cosim layout
	$(SIGNOFF) sim $(CONFIG) dc --corner $(CORNER) --samples 0
	cat build/signoff/anidi.sim.dc/spec/dc/$(CORNER)/post.log

# block benches at the crossed corners, four runs at a time; each run's figures in build/crossed/
CROSSED_CORNERS := sf fs ss_cold_low_passives ff_hot_low_supply
CROSSED_BENCHES := block_comparator comparator_noise block_bootstrap block_top_switch block_sampling_driver block_ref_driver
crossed: venv cosim
	rm -rf build/crossed && mkdir -p build/crossed
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -P 4 -n 2 sh -c '$(SIGNOFF) sim benches/crossed.toml $$0 --corner $$1 --samples 0 --out build/crossed/$$0.$$1 > build/crossed/$$0.$$1.log 2>&1 || touch build/crossed/$$0.$$1.failed'
	grep -h "^[a-z_]* [a-z_]*: " build/crossed/*.log
	@! ls build/crossed/*.failed 2>/dev/null

# logic top through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	@python3 flow/run_flow.py

clean:
	rm -rf build
