DECODER_DIR := build/decoder
VERILATOR_ROOT ?= $(shell verilator --getenv VERILATOR_ROOT)
NGSPICE_COSIM_INCLUDE ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

.PHONY: decoder decoder-gates

decoder: $(DECODER_DIR)/decoder_cosim.so

decoder-gates: $(DECODER_DIR)/decoder_gates.spice

# as ngspice's vlnggen does it, but linked with the shim in rtl/decoder_shim.cpp,
# which keeps d_cosim from dropping input edges
$(DECODER_DIR)/decoder_cosim.so: rtl/decoder_cosim.sv rtl/decoder.sv rtl/decoder_shim.cpp
	@test -f $(NGSPICE_COSIM_INCLUDE)/ngspice/cosim.h || { echo "no ngspice/cosim.h under $(NGSPICE_COSIM_INCLUDE)"; exit 1; }
	rm -rf $(DECODER_DIR)/obj_dir $@
	mkdir -p $(DECODER_DIR)
	verilator --cc --build -j 1 -Wall --Mdir $(DECODER_DIR)/obj_dir -CFLAGS -fpic \
		--top-module decoder_cosim rtl/decoder_cosim.sv rtl/decoder.sv \
		> $(DECODER_DIR)/verilator.log 2>&1 || { cat $(DECODER_DIR)/verilator.log; exit 1; }
	$(CXX) -shared -fpic -Os -I$(DECODER_DIR)/obj_dir -I$(VERILATOR_ROOT)/include \
		-I$(VERILATOR_ROOT)/include/vltstd -I$(NGSPICE_COSIM_INCLUDE) rtl/decoder_shim.cpp \
		$(DECODER_DIR)/obj_dir/Vdecoder_cosim__ALL.a $(DECODER_DIR)/obj_dir/libverilated.a \
		-pthread -latomic -o $@

$(DECODER_DIR)/decoder_gates.json: rtl/decoder.sv rtl/decoder_synth.tcl
	mkdir -p $(DECODER_DIR)
	TMPDIR=/tmp yosys -q -l $(DECODER_DIR)/yosys.log -c rtl/decoder_synth.tcl

$(DECODER_DIR)/decoder_gates.spice: $(DECODER_DIR)/decoder_gates.json tresdac/decoder_gates.py
	$(PYTHON) -m tresdac.decoder_gates $< -o $@
