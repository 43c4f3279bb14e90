# hv_sar on sky130hd, for the OpenROAD-flow-scripts Makefile

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
STD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hv_sar
export DESIGN_NICKNAME = hv_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/hv_sar.sv
export SDC_FILE = $(FLOW_DIR)/hv_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The fast corner takes the cold library, because at 1.95 V it is a little faster than the 100 C one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(STD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# The core is wider than 30 flops need, so that the power straps (27 um pitch) cross it twice.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 65.28

# repair
# The hold margin covers the small gap between the flow's timing, with both corners in one
# session, and the bench's, which loads each corner with its own extraction.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export OR_SEED = 7
