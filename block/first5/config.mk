# ORFS design config of the SWALT first5 block (read by `make -f $(FLOW_HOME)/Makefile`, from
# block/first5/first5.mk, which gives PLATFORM_DIR, WORK_HOME and the SWALT_* floorplan values).
export DESIGN_NAME     = swalt_first5
export DESIGN_NICKNAME = swalt_first5
export PLATFORM        = swalt
export VERILOG_FILES   = $(SWALT_FIRST5_DIR)/swalt_first5.v
export SDC_FILE        = $(SWALT_FIRST5_DIR)/constraint.sdc
export DIE_AREA        = $(SWALT_DIE_AREA)
export CORE_AREA       = $(SWALT_CORE_AREA)
export OR_SEED        ?= 42
export NUM_CORES      ?= 1
export SYNTH_HIERARCHICAL = 0
export ABC_AREA = 1
# Two supplies: the DUT domain and its rows (floorplan_*.tcl), a grid for each (pdn*.tcl), and the
# supply pins of every cell set by its place after placement and fill (place_post.tcl).
export PRE_FLOORPLAN_TCL  = $(SWALT_FIRST5_DIR)/floorplan_pre.tcl
export POST_FLOORPLAN_TCL = $(SWALT_FIRST5_DIR)/floorplan_post.tcl
export PDN_TCL            = $(SWALT_FIRST5_DIR)/pdn.tcl
export POST_PDN_TCL       = $(SWALT_FIRST5_DIR)/pdn_post.tcl
export POST_DETAIL_PLACE_TCL = $(SWALT_FIRST5_DIR)/place_post.tcl
# (fillcell.tcl writes its odb before its POST hook: the fillers are connected before the final report)
export PRE_FINAL_REPORT_TCL = $(SWALT_FIRST5_DIR)/place_post.tcl
# A second supply for DUT rows was seen to work with the placement optimiser off (the shared tool facts).
export ENABLE_DPO = 0
# The final report's IR-drop run names the block's supplies; VDD_DUT at the lowest lib corner's supply.
export PWR_NETS_VOLTAGES = VPWR 1.8 VDD_DUT 0.06
export GND_NETS_VOLTAGES = VGND 0.0
# As the inv_chain block: the resizer is off (block/hooks/no_buffers.tcl says why).
export PRE_RESIZE_TCL                   = $(BLOCK_DIR)/hooks/no_buffers.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(BLOCK_DIR)/hooks/no_buffers.tcl
export PRE_CTS_TCL                      = $(BLOCK_DIR)/hooks/no_buffers.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(BLOCK_DIR)/hooks/no_buffers.tcl
