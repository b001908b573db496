PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

LEAVES := switch_pair switch_driver input_latch clock_gate bias load
CELL_NETLISTS := $(LEAVES:%=build/cells/%.spice) build/cells/current_array.spice
BENCHES := function inl step wake pd walk
STIMULI := $(BENCHES:%=build/stimulus/%.sp)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build cells stimuli run check test signoff clean
all: run

build: cells stimuli decoder decoder-gates

cells: $(CELL_NETLISTS)

stimuli: $(STIMULI)

build/cells/%.spice: xschem/%.sch tresdac/netlist.py
	$(PYTHON) -m tresdac.netlist $< -o $@

# the drawn block's file holds its unit cell too
build/cells/current_array.spice: xschem/unit_source.sch spice/current_array.spice tresdac/netlist.py
	$(PYTHON) -m tresdac.netlist xschem/unit_source.sch -o $@.unit
	cat $@.unit spice/current_array.spice > $@
	rm -f $@.unit

build/stimulus/%.sp: tresdac/stimulus.py
	$(PYTHON) -m tresdac.stimulus $* -o $@

include rtl/rules.mk

run: build
	signoff sim signoff/tresdac.toml function --corner tt

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
