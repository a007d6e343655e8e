# SWALT test block: eight swalt_inv_1 in a chain, Verilog -> GDS with OpenROAD-flow-scripts on our
# own platform, then sign-off checks. Runnable alone: `make -C block all`. Outputs: build/block/.
# Reads only the committed views (views/lef, views/lib, views/verilog) and the generator's .mag files
# (build/cells), so it can run as soon as `make cells` is done.
#
#   make platform    our ORFS platform (copy of sky130hd with SWALT site, cells, taps, tracks, PDN)
#   make flow        synthesis .. final GDS (merged with the cells' GDS)             record block-flow
#   make kitcheck    no kit (sky130_fd_sc_*) cell in netlist, DEF or GDS              block-kitcheck
#   make sta         at each block corner: OpenRCX SPEF with the corner's rules, OpenSTA with the corner's
#                    Liberty (make sta-<corner> for one); readout in the record        block-sta/<corner>
#   make drc         Magic drc(full) + KLayout sky130A_mr.drc on the merged GDS        block-drc-magic,
#                    (drc-magic, drc-klayout)                                          block-drc-klayout
#   make lvs         Magic extraction of the merged GDS vs the flow's netlist (netgen) block-lvs
#   make sim         Icarus: RTL and routed netlist with our Verilog models          block-sim
#   make all         all of the above
# Each step writes one record per item, build/record/<step>/<item>.json (record/record.py: verdict,
# the tool's counts, hashes of every file read and written), as its make target, and fails when its
# check fails; an item not named above is inv_chain. After the flow the checks are independent and
# run side by side, each tool on one thread.
#
# Inputs (override only to debug: never point them at kit cells):
ROOT        := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BLOCK_DIR   := $(ROOT)/block
BUILD       := $(ROOT)/build/block
SWALT_LEF   ?= $(ROOT)/views/lef/swalt.lef
SWALT_LIB   ?= $(ROOT)/views/lib/swalt_tt_025C_1v80.lib
SWALT_MAG_DIR ?= $(ROOT)/build/cells
SWALT_VMODEL ?= $(ROOT)/views/verilog/swalt_cells.v
SWALT_CDL   ?= $(ROOT)/cells/inv_1.cdl $(ROOT)/cells/tap.cdl
# Every cell of the LEF has its GDS in the platform (ORFS's merge needs one for each cell it places).
CELLS       := $(sort $(shell sed -n 's/^MACRO \(swalt_[a-z0-9_]*\).*/\1/p' $(SWALT_LEF)))
# GDS of the cells: written by Magic from the generator's .mag files (SWALT_CELL_GDS overrides).
SWALT_CELL_GDS ?= $(foreach c,$(CELLS),$(BUILD)/cells/$(c).gds)

PDK_ROOT    ?= /opt/pdk
FLOW_HOME   ?= /opt/orfs/flow
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# netgen: the kit's setup with our FET W/L tolerance of one grid step (signoff/netgen_setup.tcl)
NETGEN_SETUP:= $(ROOT)/signoff/netgen_setup.tcl
export SWALT_NETGEN_KIT_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
KLAYOUT_DRC := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
PYTHON      ?= python3
# The steps run NUM_CORES at a time unless the caller gave -j (or shares its job slots with us); every
# tool here runs on one thread, ORFS too (ORFS_THREADS: this small block routes no faster on two).
NUM_CORES   ?= 2
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS   += -j$(NUM_CORES)
endif
ORFS_THREADS ?= 1
OR_SEED     ?= 42
export TMPDIR := /tmp
# Records (record/record.py); the scripts write where $SWALT_RECORD says, so both agree.
RECORD      ?= $(or $(SWALT_RECORD),$(ROOT)/build/record)
export SWALT_RECORD := $(RECORD)
MAGIC_KIT   := $(MAGICRC) $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tcl

# Floorplan from the rule table: 3 rows, 80 sites of core, 10 sites / 1 row of margin for pins.
RULE         = $(shell $(PYTHON) $(ROOT)/rules/rules.py $(1))
SITE_W      := $(call RULE,site.width)
ROW_H       := $(call RULE,cell.height)
fmul         = $(shell $(PYTHON) -c "print(round($(1)*$(2),4))")
CORE_AREA   := $(call fmul,10,$(SITE_W)) $(ROW_H) $(call fmul,90,$(SITE_W)) $(call fmul,4,$(ROW_H))
DIE_AREA    := 0 0 $(call fmul,100,$(SITE_W)) $(call fmul,5,$(ROW_H))

# Block corners (../shared/spec/swalt.toml [[block_corner]], which tests/test_spec.py holds this to):
# each PVT corner's Liberty and the OpenRCX rules of the RC corner it pairs with.
STA_CORNERS     := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
RC_tt_025C_1v80 := nom
RC_ss_100C_1v60 := max
RC_ff_n40C_1v95 := min
# Liberty folder: the committed views (override only to debug; tests/test_spec.py requires views/lib).
SWALT_LIB_DIR   ?= $(ROOT)/views/lib
RCX_RULES_DIR   := $(PDK_ROOT)/sky130A/libs.tech/openlane
STA_DIR         := $(BUILD)/sta

PLATFORM_DIR := $(BUILD)/platform
WORK_HOME    := $(BUILD)/flow
RES          := $(WORK_HOME)/results/swalt/inv_chain/base
FINAL_GDS    := $(RES)/6_final.gds
# ORFS runs its steps one after another: it gets none of our -j (its Makefile is not -j safe).
ORFS = MAKEFLAGS= $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(BLOCK_DIR)/config.mk \
       PLATFORM_DIR=$(PLATFORM_DIR) WORK_HOME=$(WORK_HOME) BLOCK_DIR=$(BLOCK_DIR) \
       SWALT_DIE_AREA="$(DIE_AREA)" SWALT_CORE_AREA="$(CORE_AREA)" NUM_CORES=$(ORFS_THREADS) OR_SEED=$(OR_SEED)

S            := $(BLOCK_DIR)/scripts
FLOW_REC     := $(RECORD)/block-flow/inv_chain.json
KITCHECK_REC := $(RECORD)/block-kitcheck/inv_chain.json
STA_RECS     := $(STA_CORNERS:%=$(RECORD)/block-sta/%.json)
LVS_REC      := $(RECORD)/block-lvs/inv_chain.json
SIM_REC      := $(RECORD)/block-sim/inv_chain.json
# When make began a step, for its record (the stage table of .ci/run reads it).
NOW          := $$(date +%s.%N)

.DELETE_ON_ERROR:
.PHONY: all platform flow kitcheck sta drc drc-magic drc-klayout lvs sim clean
# The longest checks first (KLayout about 8 s each, LVS 4 s, the rest 0.1 to 3 s), so the job slots
# finish together; the first5 block (block/first5/first5.mk) beside them.
all: flow first5-flow drc-klayout lvs drc-magic sta kitcheck sim first5

$(BUILD)/cells/%.gds: $(SWALT_MAG_DIR)/%.mag $(S)/mag2gds.tcl
	@mkdir -p $(BUILD)/cells
	cd $(BUILD)/cells && SWALT_MAG_DIR=$(SWALT_MAG_DIR) SWALT_GDS_DIR=$(BUILD)/cells SWALT_CELLS=$* \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(S)/mag2gds.tcl > $(BUILD)/cells/$*.gds.log 2>&1
	@test -s $@ || { cat $(BUILD)/cells/$*.gds.log; echo "no GDS written for $*"; exit 1; }

platform: $(PLATFORM_DIR)/config.mk
$(PLATFORM_DIR)/config.mk: $(S)/make_platform.py $(ROOT)/rules/sky130_swalt.rules \
		$(SWALT_LEF) $(SWALT_LIB) $(SWALT_CELL_GDS)
	$(PYTHON) $(S)/make_platform.py --src $(FLOW_HOME)/platforms/sky130hd \
	  --dst $(PLATFORM_DIR) --lef $(SWALT_LEF) --lib $(SWALT_LIB) --gds $(SWALT_CELL_GDS)

# The floorplan and seed the flow runs with, rewritten only when they change (so the flow depends on
# them, not on every edit of this Makefile).
FLOW_PARAMS := $(BUILD)/flow.params
$(FLOW_PARAMS): FORCE
	@mkdir -p $(BUILD)
	@printf 'DIE_AREA=%s\nCORE_AREA=%s\nOR_SEED=%s\n' "$(DIE_AREA)" "$(CORE_AREA)" "$(OR_SEED)" > $@.tmp
	@if cmp -s $@.tmp $@; then rm $@.tmp; else mv $@.tmp $@; fi
FORCE:

# What the flow reads: the platform (and what it is made of), the design, its constraints and hooks.
FLOW_IN := $(BLOCK_DIR)/config.mk $(BLOCK_DIR)/constraint.sdc $(BLOCK_DIR)/src/inv_chain.v \
           $(BLOCK_DIR)/hooks/no_buffers.tcl $(FLOW_PARAMS) $(S)/make_platform.py $(S)/mag2gds.tcl \
           $(ROOT)/rules/sky130_swalt.rules $(SWALT_LEF) $(SWALT_LIB) $(CELLS:%=$(SWALT_MAG_DIR)/%.mag)

# The whole flow reruns from scratch when an input changes (a stale ORFS log would skip a step).
flow: $(FLOW_REC)
$(FLOW_REC): $(PLATFORM_DIR)/config.mk $(FLOW_IN) $(S)/flow_figures.py $(S)/blockrec.py
	rm -rf $(WORK_HOME)
	@mkdir -p $(BUILD)
	@t0=$(NOW); in="$(FLOW_IN) $$(find $(PLATFORM_DIR) -type f)"; \
	  if ! $(ORFS) > $(BUILD)/flow.log 2>&1; then tail -40 $(BUILD)/flow.log; \
	    $(PYTHON) $(ROOT)/record/record.py write block-flow inv_chain --verdict fail --started $$t0 --in $$in; \
	    exit 1; fi; \
	  $(PYTHON) $(S)/flow_figures.py $(WORK_HOME) $(RES) --record block-flow inv_chain --started $$t0 \
	    --also-read $$in

kitcheck: $(KITCHECK_REC)
$(KITCHECK_REC): $(FLOW_REC) $(S)/kitcheck.py $(S)/blockrec.py
	$(PYTHON) $(S)/kitcheck.py $(RES) $(PLATFORM_DIR) --record block-kitcheck inv_chain --started $(NOW)

# OpenRCX then OpenSTA at one corner. sta.tcl's exit status goes into its log: sta_check.py alone
# judges the run. sta-<corner> runs one corner.
sta: $(STA_RECS)
sta-%: $(RECORD)/block-sta/%.json ;
.SECONDEXPANSION:
$(RECORD)/block-sta/%.json: $(FLOW_REC) $(SWALT_LIB_DIR)/swalt_%.lib $(BLOCK_DIR)/constraint.sdc \
		$$(RCX_RULES_DIR)/rules.openrcx.sky130A.$$(RC_$$*).calibre \
		$(S)/rcx.tcl $(S)/sta.tcl $(S)/sta_check.py $(S)/blockrec.py
	@test -n "$(RC_$*)" || { echo "no RC corner for $*"; exit 1; }
	@mkdir -p $(STA_DIR)/$*
	@t0=$(NOW); cd $(STA_DIR)/$* && \
	  SWALT_ODB=$(RES)/6_final.odb SWALT_SPEF=$(STA_DIR)/$*/inv_chain.spef \
	  SWALT_RCX_RULES=$(RCX_RULES_DIR)/rules.openrcx.sky130A.$(RC_$*).calibre \
	  openroad -threads 1 -no_init -no_splash -exit $(S)/rcx.tcl > rcx.log 2>&1 || { cat rcx.log; exit 1; }; \
	  SWALT_TOP=inv_chain SWALT_LIB=$(SWALT_LIB_DIR)/swalt_$*.lib SWALT_NETLIST=$(RES)/6_final.v \
	  SWALT_SDC=$(BLOCK_DIR)/constraint.sdc SWALT_SPEF=$(STA_DIR)/$*/inv_chain.spef \
	  sta -no_init -exit $(S)/sta.tcl > sta.log 2>&1; echo "SWALT_STA_EXIT=$$?" >> sta.log; \
	  $(PYTHON) $(S)/sta_check.py --corner $* --log sta.log --rcx-log rcx.log --json readout.json \
	    --spef inv_chain.spef --record block-sta $* --started $$t0 \
	    --also-read $(RES)/6_final.odb $(RES)/6_final.v $(SWALT_LIB_DIR)/swalt_$*.lib \
	      $(RCX_RULES_DIR)/rules.openrcx.sky130A.$(RC_$*).calibre $(BLOCK_DIR)/constraint.sdc \
	      $(S)/rcx.tcl $(S)/sta.tcl

drc: drc-magic drc-klayout
drc-magic: $(RECORD)/block-drc-magic/inv_chain.json
drc-klayout: $(RECORD)/block-drc-klayout/inv_chain.json
DRC_DEPS := $(FLOW_REC) $(S)/drc.py $(S)/blockrec.py
$(RECORD)/block-drc-magic/inv_chain.json: $(DRC_DEPS) $(MAGIC_KIT)
	$(PYTHON) $(S)/drc.py magic --gds $(FINAL_GDS) --top inv_chain --work $(BUILD)/drc_magic \
	  --magicrc $(MAGICRC) --record block-drc-magic inv_chain --started $(NOW) --also-read $(MAGIC_KIT)
$(RECORD)/block-drc-klayout/inv_chain.json: $(DRC_DEPS) $(KLAYOUT_DRC)
	$(PYTHON) $(S)/drc.py klayout --gds $(FINAL_GDS) --top inv_chain --work $(BUILD)/drc_klayout \
	  --deck $(KLAYOUT_DRC) --threads 1 --record block-drc-klayout inv_chain --started $(NOW)

lvs: $(LVS_REC)
$(LVS_REC): $(FLOW_REC) $(SWALT_CDL) $(NETGEN_SETUP) $(SWALT_NETGEN_KIT_SETUP) $(MAGIC_KIT) \
		$(S)/lvs.py $(S)/blockrec.py $(wildcard $(ROOT)/signoff/*.py)
	$(PYTHON) $(S)/lvs.py --gds $(FINAL_GDS) --odb $(RES)/6_final.odb --top inv_chain \
	  --cdl $(SWALT_CDL) --work $(BUILD)/lvs --magicrc $(MAGICRC) --setup $(NETGEN_SETUP) \
	  --record block-lvs inv_chain --started $(NOW) --also-read $(MAGIC_KIT)

sim: $(SIM_REC)
$(SIM_REC): $(FLOW_REC) $(SWALT_VMODEL) $(BLOCK_DIR)/tb/tb_inv_chain.v $(BLOCK_DIR)/src/inv_chain.v \
		$(S)/sim.py $(S)/blockrec.py
	$(PYTHON) $(S)/sim.py --model $(SWALT_VMODEL) --tb $(BLOCK_DIR)/tb/tb_inv_chain.v --tb-top tb_inv_chain \
	  --rtl $(BLOCK_DIR)/src/inv_chain.v --routed $(RES)/6_final.v --work $(BUILD)/sim \
	  --record block-sim inv_chain --started $(NOW)

clean:
	rm -rf $(BUILD) $(RECORD)/block-*

# The first5 block: the first five cells as devices under test on VDD_DUT beside a 1.8 V logic row.
include $(BLOCK_DIR)/first5/first5.mk
