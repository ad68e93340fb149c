# wake_sequencer on sky130hd, run by flow/run.py
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/wake_sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

export CORE_UTILIZATION = 40

# Corners
# The stock flow repairs the typical corner only, so both extremes are given. Cold 1.60 V is
# the slowest and hot 1.95 V the fastest of the kit's hd Liberty near our supply, and they
# bracket the specification's slow (1.62 V, 0 C) and fast (70 C) corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Per-corner slack report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
