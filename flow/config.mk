export DESIGN_NAME = ladder_ctrl
export DESIGN_NICKNAME = ladder_ctrl
export PLATFORM = sky130hd

export LADDER_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export LADDER_ROOT := $(patsubst %/,%,$(dir $(LADDER_FLOW_DIR)))

export VERILOG_FILES = $(LADDER_ROOT)/rtl/ladder_ctrl.sv
export SDC_FILE = $(LADDER_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing is repaired at both corners, as the bench times them
export LADDER_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LADDER_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LADDER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the stock PDN stripes are 27 um apart, so the core is kept wider than two pitches
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10.12 10.88 69.92 68.0
export PLACE_DENSITY = 0.45

# timing is repaired after the tree, once the port delays follow the clock latency
export SKIP_CTS_REPAIR_TIMING = 1
export LADDER_SDC = $(LADDER_FLOW_DIR)/constraint.sdc
export POST_CTS_TCL = $(LADDER_FLOW_DIR)/post_cts.tcl
