# bs_block flow settings

export DESIGN_NAME = bs_block
export DESIGN_NICKNAME = bs_block
export PLATFORM = ihp-sg13g2

# the block is already a netlist of library cells, so synthesis only copies it
export SYNTH_NETLIST_FILES = $(BLOCK_HOME)/bs_block.v
export VERILOG_FILES = $(BLOCK_HOME)/bs_block.v
export SDC_FILE = $(BLOCK_HOME)/bs_block.sdc

# A core of 8 rows of 416 sites: the last row holds the bias cell's 386 sites
# with a short row of taps and fill on either side, and the inner rows keep
# free runs of 142 sites between their taps, room for one SRMCML cell each.
export DIE_AREA = 0 0 208.32 35.28
export CORE_AREA = 4.32 5.88 204.00 29.40

# place the bias cell before the rows are cut and tapped around it
export MACRO_PLACEMENT_TCL = $(BLOCK_HOME)/place_bias.tcl
export MACRO_PLACE_HALO = 0 0

# nets that the resizer must never buffer, split or resize
export DONT_TOUCH_NETS = spread IREF
export POST_SYNTH_TCL = $(BLOCK_HOME)/dont_touch.tcl
