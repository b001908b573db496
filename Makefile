PYTHON ?= python3
PLOT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export PYTHONPATH := $(CURDIR)

LEAVES := switch_pair switch_driver input_latch clock_gate bias load
# drawn blocks one level above their leaves, whose file holds the leaves too
ROWS := current_array switch_row driver_row latch_row
CELL_NETLISTS := $(LEAVES:%=build/cells/%.spice) $(ROWS:%=build/cells/%.spice)
BENCHES := function inl step wake pd walk walk_mode walk_mode_upper segments latch_row
STIMULI := $(BENCHES:%=build/stimulus/%.sp)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build cells stimuli layout layout-plot layout-plot-blocks run check test signoff clean crossings crossing-runs mismatch plots
all: run

build: cells stimuli decoder decoder-gates layout

cells: $(CELL_NETLISTS)

stimuli: $(STIMULI)

build/cells/%.spice: xschem/%.sch tresdac/netlist.py
	$(PYTHON) -m tresdac.netlist $< -o $@

build/cells/current_array.spice: xschem/unit_source.sch
build/cells/switch_row.spice: xschem/switch_pair.sch
build/cells/driver_row.spice: xschem/switch_driver.sch
build/cells/latch_row.spice: xschem/input_latch.sch xschem/clock_gate.sch

$(ROWS:%=build/cells/%.spice): build/cells/%.spice: spice/%.spice tresdac/netlist.py
	$(PYTHON) -m tresdac.netlist $(filter %.sch,$^) -o $@.leaf
	cat $@.leaf $< > $@
	rm -f $@.leaf

build/stimulus/%.sp: tresdac/stimulus.py
	$(PYTHON) -m tresdac.stimulus $* -o $@

DRAWN := current_array switch_row driver_row latch_row load bias
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/sites.txt: tresdac/array_plan.py
	$(PYTHON) -m tresdac.array_plan --sites $@

build/layout/current_array.gds: build/layout/sites.txt

# Each drawing runs in a folder of its own, so one block never loads another's stale cells.
# Magic exits 0 when a script stops on an error, so the old drawing is removed first and the new one checked.
$(LAYOUTS): build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../../layout/$*.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	mv build/layout/$*/$*.gds $@
	test -s $@

layout-plot: build/layout/current_array.gds
	$(PLOT_PYTHON) layout/plot_array.py $< -o doc/plots/current_array_layout.png

# the rows and the load, each at a height that keeps its picture small
layout-plot-blocks: doc/plots/switch_row_layout.png doc/plots/driver_row_layout.png doc/plots/latch_row_layout.png \
	doc/plots/load_layout.png doc/plots/bias_layout.png

doc/plots/switch_row_layout.png: build/layout/switch_row.gds layout/plot_array.py
	$(PLOT_PYTHON) layout/plot_array.py $< -o $@ --height 600

doc/plots/load_layout.png: build/layout/load.gds layout/plot_array.py
	$(PLOT_PYTHON) layout/plot_array.py $< -o $@ --height 500

doc/plots/driver_row_layout.png: build/layout/driver_row.gds layout/plot_array.py
	$(PLOT_PYTHON) layout/plot_array.py $< -o $@ --height 600

doc/plots/bias_layout.png: build/layout/bias.gds layout/plot_array.py
	$(PLOT_PYTHON) layout/plot_array.py $< -o $@ --height 600

doc/plots/latch_row_layout.png: build/layout/latch_row.gds layout/plot_array.py
	$(PLOT_PYTHON) layout/plot_array.py $< -o $@ --height 400

include rtl/rules.mk

.PHONY: logic

logic: decoder-gates
	$(PYTHON) -m tresdac.logic_bench build/logic

run: build
	signoff sim signoff/tresdac.toml function --corner tt

test: build
	$(PYTHON) -m pytest -q tests

# An ngspice run of the macro holds about 2.6 GB, most of it the kit's models, which ngspice copies into
# every device instance, so the runs at once are bounded by the memory as well as the cores. The block
# configurations run one after another on one slot beside the macro's, each printing once it is done.
# Below six slots the macro keeps every slot and the blocks take one more, so no core idles on a small
# machine.
SIGNOFF_SLOTS ?= $(shell awk -v cores=$$(nproc) '/^MemAvailable/ {slots = int($$2 / 2700000); \
	if (slots > cores) slots = cores; if (slots < 1) slots = 1; print slots}' /proc/meminfo)
SMALL_MACHINE := $(filter 1 2 3 4 5,$(SIGNOFF_SLOTS))
BLOCK_JOBS := 1
MACRO_JOBS := $(if $(SMALL_MACHINE),$(SIGNOFF_SLOTS),$(shell echo $$(($(SIGNOFF_SLOTS) - 1))))
BLOCK_CONFIGS := $(filter-out signoff/tresdac.toml,$(CONFIGS))

signoff: build
	@mkdir -p build/signoff_logs; status=0; \
	echo "signoff: the macro with $(MACRO_JOBS) simulations at once, the blocks one after another with $(BLOCK_JOBS)"; \
	( blocks=0; for config in $(BLOCK_CONFIGS); do \
		log=build/signoff_logs/$$(basename $$config .toml).log; \
		signoff run $$config -j $(BLOCK_JOBS) > $$log 2>&1 || blocks=1; cat $$log; \
	done; exit $$blocks ) & pid=$$!; \
	signoff run signoff/tresdac.toml -j $(MACRO_JOBS) || status=1; \
	wait $$pid || status=1; \
	exit $$status

check: test signoff

# block benches at the crossings of the ranges, outside CI

CROSSINGS_CONFIG := benches/blocks/crossings.toml
CROSSINGS := ss_cold_1v98 ff_hot_1v62 ss_cold_rclow ss_hot_rclow ff_hot_rchigh
CROSSING_BENCHES := driver latch decoder zunit bias bias_wake
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/$(bench)/%.csv))
CROSSING_RUN = signoff sim $(CROSSINGS_CONFIG) $(notdir $(@D)) --corner $* -j 1 --out $(@D)/$* && \
	$(PYTHON) -m tresdac.crossings $(CROSSINGS_CONFIG) collect $(notdir $(@D)) $* $(@D)/$* -o $@

# Each run keeps its own figures, so a rerun simulates only the benches whose cells or decks changed.
# The sub-make holds it to two simulations at once, whatever -j this make was given.
crossings:
	@status=0; \
	$(MAKE) --no-print-directory -k -j2 --output-sync=target crossing-runs || status=1; \
	$(PYTHON) -m tresdac.crossings $(CROSSINGS_CONFIG) table build/crossings -o build/crossings/table.md || status=1; \
	exit $$status

crossing-runs: $(CROSSING_RUNS)

build/crossings/driver/%.csv: benches/blocks/driver.sp $(addprefix build/cells/,switch_driver.spice input_latch.spice clock_gate.spice) $(CROSSINGS_CONFIG)
	$(CROSSING_RUN)

build/crossings/latch/%.csv: benches/blocks/latch.sp $(addprefix build/cells/,input_latch.spice clock_gate.spice) $(CROSSINGS_CONFIG)
	$(CROSSING_RUN)

build/crossings/decoder/%.csv: benches/blocks/decoder.sp spice/decoder.spice $(DECODER_DIR)/decoder_cosim.so $(CROSSINGS_CONFIG)
	$(CROSSING_RUN)

build/crossings/zunit/%.csv: benches/zunit.sp $(addprefix build/cells/,current_array.spice switch_row.spice bias.spice load.spice) $(CROSSINGS_CONFIG)
	$(CROSSING_RUN)

build/crossings/bias/%.csv: benches/blocks/bias.sp benches/reference.sp $(addprefix build/cells/,current_array.spice switch_row.spice bias.spice load.spice) $(CROSSINGS_CONFIG)
	$(CROSSING_RUN)

build/crossings/bias_wake/%.csv: benches/blocks/bias_wake.sp benches/reference.sp $(addprefix build/cells/,current_array.spice switch_row.spice bias.spice load.spice) $(CROSSINGS_CONFIG)
	$(CROSSING_RUN)

# model yield over mismatch samples, outside CI

MISMATCH_SAMPLES := 200
MISMATCH_CORNERS := tt,ss_cold,ss_hot
MISMATCH_JOBS ?= 4

# each signoff sim empties its own output folder, so the nominal runs keep one of their own
mismatch: build
	signoff sim benches/model/mismatch.toml nominal --corner $(MISMATCH_CORNERS) -j $(MISMATCH_JOBS) \
		--out build/mismatch_nominal > build/mismatch_nominal.log 2>&1 || { tail -n 20 build/mismatch_nominal.log; exit 1; }
	signoff sim benches/model/mismatch.toml mismatch --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) \
		-j $(MISMATCH_JOBS) --out build/mismatch > build/mismatch.log 2>&1 || { tail -n 20 build/mismatch.log; exit 1; }
	$(PYTHON) -m tresdac.mismatch build/mismatch/spec/mismatch --nominal build/mismatch_nominal/spec/nominal \
		--corners $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) --jobs $(MISMATCH_JOBS) \
		--revision $$(git rev-parse --short HEAD) -o doc/mismatch.md

# decoder flow bench on its own

.PHONY: flow
flow:
	flow/flow.sh build/flow

# datasheet plots from runs of their own, outside CI; matplotlib is needed here only

PLOT = $(PYTHON) doc/plots/plots.py
PLOT_RUN = signoff sim signoff/tresdac.toml $(1) --corner $(2) -j 1 --out build/plots/$(1) && test -s $@
MACRO_RUN_INPUTS := benches/harness.sp benches/reference.sp $(wildcard spice/*.spice) $(CELL_NETLISTS) \
	build/layout/current_array.gds $(DECODER_DIR)/decoder_cosim.so signoff/tresdac.toml signoff/tresdac.limits.toml

plots: doc/plots/step.png doc/plots/glitch.png doc/plots/wake.png doc/plots/model_inl.png doc/plots/model_spectrum.png \
	doc/plots/model_mismatch.png

build/plots/step/spec/step/tt/step.txt: benches/step.sp build/stimulus/step.sp $(MACRO_RUN_INPUTS)
	$(call PLOT_RUN,step,tt)

build/plots/wake/spec/wake/tt/wake.txt: benches/wake.sp build/stimulus/wake.sp $(MACRO_RUN_INPUTS)
	$(call PLOT_RUN,wake,tt)

# the model bench writes model_inl.txt and sine.txt at every corner, and transistor_inl.txt at tt
# signoff sim judges model_agreement at ss_hot too, where the bench runs no transistors, and exits 1,
# so the run is judged here by the records that the plots read, each checked again by plots.py
build/plots/model/spec/model/tt/model_inl.txt: $(MACRO_RUN_INPUTS)
	mkdir -p build/plots; signoff sim signoff/tresdac.toml model --corner tt,ss_hot -j 1 --out build/plots/model > build/plots/model.log 2>&1; \
		tail -n 5 build/plots/model.log; test -s $@ && test -s build/plots/model/spec/model/tt/transistor_inl.txt && \
		test -s build/plots/model/spec/model/ss_hot/sine.txt

build/plots/model/spec/model/ss_hot/sine.txt: build/plots/model/spec/model/tt/model_inl.txt
	test -s $@

doc/plots/step.png doc/plots/glitch.png: build/plots/step/spec/step/tt/step.txt doc/plots/plots.py
	$(PLOT) $(basename $(notdir $@)) $(<D) -o $@

doc/plots/wake.png: build/plots/wake/spec/wake/tt/wake.txt doc/plots/plots.py
	$(PLOT) wake $(<D) -o $@

doc/plots/model_inl.png: build/plots/model/spec/model/tt/model_inl.txt doc/plots/plots.py
	$(PLOT) linearity $(<D) -o $@

doc/plots/model_spectrum.png: build/plots/model/spec/model/ss_hot/sine.txt doc/plots/plots.py
	$(PLOT) spectrum $(<D) -o $@

# the mismatch campaign takes about an hour of CPU, so this plot waits for make mismatch
doc/plots/model_mismatch.png: doc/plots/plots.py
	@test -d build/mismatch/spec/mismatch || { echo "make mismatch first"; exit 1; }
	$(PLOT) mismatch build/mismatch/spec/mismatch -o $@

clean:
	rm -rf build
