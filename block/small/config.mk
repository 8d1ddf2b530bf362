# rk_small on the rukeep platform (OpenROAD-flow-scripts design config): a few flip-flops,
# three hand-placed rk_nand3_1 and their logic (block/small/src/rk_small.v).  rukeep.block
# runs it through the same flow as rk_aon (rukeep.block.SMALL) and sets PLATFORM_DIR,
# VERILOG_DEFINES, DIE_AREA / CORE_AREA and NUM_CORES on the make command line.
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = rk_small
export DESIGN_NICKNAME = rk_small
export PLATFORM = rukeep

export VERILOG_FILES = $(BLOCK_DIR)/src/rk_small.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

export PLACE_DENSITY = 0.60
export USE_FILL = 0
export GPL_TIMING_DRIVEN = 0
