# blellip sequencer on sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_CONFIG_DIR)/../rtl/sequencer.sv)
export SDC_FILE = $(FLOW_CONFIG_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast libraries, both repaired
# The slow library is the slow_cold corner's process and temperature at 1.60 V, just under its 1.62 V.
# The fast one is the fastest that the kit gives at 1.95 V, which is cold at that supply.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# A fixed floorplan large enough for one met4 and one met5 strap
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5

# Buffer the ports with a plain buffer
# Left to choose, the resizer took a delay buffer that spent 1.1 ns of STROBE's 3 ns at the slow corner.
export BUFFER_PORTS_ARGS = -inputs -outputs -buffer_cell sky130_fd_sc_hd__buf_2

export NUM_CORES = 2
export OR_SEED = 1

# Per-corner slack for the bench, written after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_slack.tcl
