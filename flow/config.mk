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
# The power-down logic took the cells to 3112 um2 after synthesis, and on the 70 um die global
# placement stopped at 103 % utilisation, so the die is 80 um. The core edges stay on the site
# and row grid (0.46 and 2.72 um).
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.06 73.44

# repair
# The hold margin covers the small gap between the flow's timing, with both corners in one
# session, and the bench's, which loads each corner with its own extraction.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export OR_SEED = 7
