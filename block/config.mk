# rk_aon on the rukeep platform (OpenROAD-flow-scripts design config).
# rukeep.block runs the flow with PLATFORM_DIR (the platform made by
# rukeep.platform), VERILOG_DEFINES (RK_HAVE_<cell> for every cell in the views),
# DIE_AREA / CORE_AREA (sized from the synthesised area, on the site and track
# grid) and NUM_CORES set on the make command line.
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = rk_aon
export DESIGN_NICKNAME = rk_aon
export PLATFORM = rukeep

export VERILOG_FILES = $(BLOCK_DIR)/src/rk_aon.v $(BLOCK_DIR)/src/rk_aon_mem.v $(BLOCK_DIR)/src/rk_aon_cells.v
export VERILOG_INCLUDE_DIRS = $(BLOCK_DIR)/src
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# hand-placed drivers (rkx_* buffers and inverters) and the precharged lines stay as chosen
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100
export USE_FILL = 0
export SYNTH_INSBUF = 1
export GPL_TIMING_DRIVEN = 0
# hold is repaired on the typ Liberty only; the margin covers the fast corner
# (without it: worst hold slack -0.22 ns at fast, clock gate GATE after its CLK edge; 0.3: -0.04)
export HOLD_SLACK_MARGIN = 0.5
# repair_design works on the typ Liberty with the platform's layer RC, which is lighter than the kit's
# OpenRCX rules the sign-off STA extracts with; the margins cover it at typ (without them: 20 pins over the
# max transition and 2 over the max capacitance at typ, nom rules; with 40 %: none)
export SLEW_MARGIN = 40
export CAP_MARGIN = 40
