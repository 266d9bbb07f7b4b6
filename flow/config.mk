FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = LINES 240
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slow and fast corners
# ss_100C_1v60 covers 1.62 V at 70 C. No library is characterised at 1.98 V, and ff_n40C_1v95
# is the nearest fast one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export NUM_CORES = 2
export OR_SEED = 1

# finish step metrics
# The rule check of the filled layout runs before extraction, because the extracted wires read
# as shorts to the router's checker.
export PRE_FINAL_REPORT_TCL = $(FLOW_DIR)/final_layout.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
