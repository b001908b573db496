PYTHON ?= python3
PLOT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export PYTHONPATH := $(CURDIR)

LEAVES := switch_pair switch_driver input_latch clock_gate bias load
CELL_NETLISTS := $(LEAVES:%=build/cells/%.spice) build/cells/current_array.spice
BENCHES := function inl step wake pd walk
STIMULI := $(BENCHES:%=build/stimulus/%.sp)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build cells stimuli layout layout-plot run check test signoff clean
all: run

build: cells stimuli decoder decoder-gates layout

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

layout: build/layout/current_array.gds

build/layout/sites.txt: tresdac/array_plan.py
	$(PYTHON) -m tresdac.array_plan --sites $@

# magic exits 0 when a script stops on an error, so the old drawing is removed first and the new one checked
build/layout/current_array.gds: layout/current_array.tcl build/layout/sites.txt
	rm -f build/layout/*.gds build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/current_array.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	test -s $@

layout-plot: build/layout/current_array.gds
	$(PLOT_PYTHON) layout/plot_array.py $< -o doc/plots/current_array_layout.png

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
