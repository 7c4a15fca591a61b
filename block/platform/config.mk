# blocksynth platform for OpenROAD-flow-scripts

# The kit's technology LEF, layer map and KLayout technology, and the library's
# own views, are copied into PLATFORM_DIR by python3 -m blocksynth.platform
export PROCESS = ihp-sg13g2
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/blocksynth.lef
# each corner holds the row cells' library and a block cell's own library
export TYP_LIB_FILES = $(sort $(wildcard $(PLATFORM_DIR)/lib/*_typ_1p20V_25C.lib))
export SLOW_LIB_FILES = $(sort $(wildcard $(PLATFORM_DIR)/lib/*_slow_1p08V_125C.lib))
export FAST_LIB_FILES = $(sort $(wildcard $(PLATFORM_DIR)/lib/*_fast_1p32V_m40C.lib))
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt

# Rows of bs_site, tapped by bs_tap and filled with bs_fill_1
export PLACE_SITE = bs_site
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export FILL_CELLS = bs_fill_1
export DONT_USE_CELLS = bs_tap bs_fill_1
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export PLACE_DENSITY ?= 0.50

# Buffers for the resizer and clock tree
export MIN_BUF_CELL_AND_PORTS = bs_buf_1 A X
export CTS_BUF_LIST = bs_buf_1

# The library has no tie cell and no antenna diode yet
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_ANTENNA_REPAIR = 1

# Routing
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal2
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl

# Power analysis
export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
