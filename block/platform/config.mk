# rukeep platform for OpenROAD-flow-scripts.
# rukeep.platform copies the installed ihp-sg13g2 platform (technology files only:
# tech LEF, KLayout tech, RC, routing set-up) into build/block/platform and puts
# this file, pdn.tcl, tapcell.tcl and the map files beside it.  RUKEEP_VIEWS and
# RUKEEP_GDS are set by rukeep.platform to absolute paths.
export PROCESS = ihp-sg13g2

export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(RUKEEP_VIEWS)/rukeep.lef
export TYP_LIB_FILES = $(RUKEEP_VIEWS)/rukeep_typ_3p30V_25C.lib
export SLOW_LIB_FILES = $(RUKEEP_VIEWS)/rukeep_slow_3p00V_125C.lib
export FAST_LIB_FILES = $(RUKEEP_VIEWS)/rukeep_fast_3p60V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(RUKEEP_GDS)
export CDL_FILE = $(RUKEEP_VIEWS)/rukeep.cdl

export PLACE_SITE = rukeep_site
export DONT_USE_CELLS += rk_tap rk_fill_1 rk_fill_2 rk_fill_4 rk_fill_8
export FILL_CELLS = rk_fill_1 rk_fill_2 rk_fill_4 rk_fill_8
export TIEHI_CELL_AND_PORT = rk_tiehi HI
export TIELO_CELL_AND_PORT = rk_tielo LO
export MIN_BUF_CELL_AND_PORTS = rk_buf_1 A Y
export ABC_DRIVER_CELL = rk_buf_4
export ABC_LOAD_IN_FF = 6.0
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
export CLKGATE_MAP_FILE = $(PLATFORM_DIR)/cells_clkgate.v
export MATCH_CELL_FOOTPRINT = 0

export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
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
