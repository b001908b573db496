export DESIGN_NAME = decoder
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(FLOW_DIR)/../rtl/decoder.sv
export SDC_FILE = $(FLOW_DIR)/decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.06 5.44 64.86 64.6
export PLACE_DENSITY = 0.35

# the resizer's own pick for port buffers is a delay cell (clkdlybuf4s15_1),
# which adds about half a nanosecond to every port
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
