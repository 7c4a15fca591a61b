# bs_block flow settings

export DESIGN_NAME = bs_block
export DESIGN_NICKNAME = bs_block
export PLATFORM = ihp-sg13g2

# the block is already a netlist of library cells, so synthesis only copies it
export SYNTH_NETLIST_FILES = $(BLOCK_HOME)/bs_block.v
export VERILOG_FILES = $(BLOCK_HOME)/bs_block.v
export SDC_FILE = $(BLOCK_HOME)/bs_block.sdc

# a core of 14 rows of 84 sites
export DIE_AREA = 0 0 48.96 52.92
export CORE_AREA = 4.32 5.88 44.64 47.04

# nets that the resizer must never buffer, split or resize
export DONT_TOUCH_NETS = spread
export POST_SYNTH_TCL = $(BLOCK_HOME)/dont_touch.tcl
