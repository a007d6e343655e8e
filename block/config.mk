# ORFS design config for the SWALT test block (read by `make -f $(FLOW_HOME)/Makefile`).
# PLATFORM_DIR (our platform, made by scripts/make_platform.py) and WORK_HOME come from block/Makefile.
export DESIGN_NAME     = inv_chain
export DESIGN_NICKNAME = inv_chain
export PLATFORM        = swalt
export VERILOG_FILES   = $(BLOCK_DIR)/src/inv_chain.v
export SDC_FILE        = $(BLOCK_DIR)/constraint.sdc
# Three rows of cell.height; die margin for the I/O pins. Areas from block/Makefile (rule table).
export DIE_AREA        = $(SWALT_DIE_AREA)
export CORE_AREA       = $(SWALT_CORE_AREA)
export OR_SEED        ?= 42
export NUM_CORES      ?= 2
export SYNTH_HIERARCHICAL = 0
export ABC_AREA = 1
# The resizer finds no buffer in our library: see hooks/no_buffers.tcl.
export PRE_RESIZE_TCL                   = $(BLOCK_DIR)/hooks/no_buffers.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(BLOCK_DIR)/hooks/no_buffers.tcl
export PRE_CTS_TCL                      = $(BLOCK_DIR)/hooks/no_buffers.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(BLOCK_DIR)/hooks/no_buffers.tcl
