PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

LEAVES := switch_pair switch_driver input_latch clock_gate bias load
CELL_NETLISTS := $(LEAVES:%=build/cells/%.spice) build/cells/current_array.spice

.PHONY: all cells check clean
all: cells

cells: $(CELL_NETLISTS)

build/cells/%.spice: xschem/%.sch tresdac/netlist.py
	$(PYTHON) -m tresdac.netlist $< -o $@

# the drawn block's file holds its unit cell too
build/cells/current_array.spice: xschem/unit_source.sch spice/current_array.spice tresdac/netlist.py
	$(PYTHON) -m tresdac.netlist xschem/unit_source.sch -o $@.unit
	cat $@.unit spice/current_array.spice > $@
	rm -f $@.unit

include rtl/rules.mk

clean:
	rm -rf build
