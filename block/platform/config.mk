# rukeep platform for OpenROAD-flow-scripts.
# rukeep.platform copies the installed ihp-sg13g2 platform (technology files only:
# tech LEF, KLayout tech, RC, routing set-up) into build/block/platform and puts
# this file, pdn.tcl, tapcell.tcl, make_tracks.tcl and the map files beside it,
# with the @...@ placeholders filled in (row numbers from rukeep.row, absolute
# paths of the views folder and of the cells' GDS).
export PROCESS = ihp-sg13g2

export RUKEEP_VIEWS = @VIEWS@
export RUKEEP_GDS = @GDS@

export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(RUKEEP_VIEWS)/rukeep.lef
# one Liberty file per sign-off corner (rukeep.corners): <CORNER>_LIB_FILES; the flow runs on the first
@CORNER_LIBS@
export LIB_FILES = @LIB_FILES@
export GDS_FILES = $(RUKEEP_GDS)
export CDL_FILE = $(RUKEEP_VIEWS)/rukeep.cdl

export PLACE_SITE = @SITE@
# taps and fill are placed by the flow only; memory-side, dynamic and hold cells
# are instantiated by the design, never picked by synthesis or the resizer.
# (rukeep.platform keeps only the names the Liberty holds.)
export DONT_USE_CELLS = @DONT_USE@
export FILL_CELLS = @FILL@
export TIEHI_CELL_AND_PORT = rk_tiehi HI
export TIELO_CELL_AND_PORT = rk_tielo LO
export MIN_BUF_CELL_AND_PORTS = rk_buf_1 A Y
export ABC_DRIVER_CELL = rk_buf_4
export ABC_LOAD_IN_FF = 6.0
# present only once the library has the latch / clock-gate cells
export LATCH_MAP_FILE = $(wildcard $(PLATFORM_DIR)/cells_latch.v)
export CLKGATE_MAP_FILE = $(wildcard $(PLATFORM_DIR)/cells_clkgate.v)
export MATCH_CELL_FOOTPRINT = 0
ifeq ($(origin ABC_CLOCK_PERIOD_IN_PS), undefined)
  ifneq ($(wildcard $(SDC_FILE)),)
    export ABC_CLOCK_PERIOD_IN_PS ?= $(shell sed -nE "s/^set clk_period (.+)|.* -period (.+) .*/\1\2/p" $(SDC_FILE) | head -1 | awk '{print $$1*1000}')
  endif
endif

export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export CORE_MARGIN ?= 17.5
export PLACE_DENSITY ?= 0.65
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD 3.3
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
export KLAYOUT_DRC_FILE ?= $(PLATFORM_DIR)/drc/sg13g2_minimal.lydrc
