# SWALT test block: eight swalt_inv_1 in a chain, Verilog -> GDS with OpenROAD-flow-scripts on our
# own platform, then sign-off checks. Runnable alone: `make -C block all`. Outputs: build/block/.
#
#   make platform    our ORFS platform (copy of sky130hd with SWALT site, cells, taps, tracks, PDN)
#   make flow        synthesis .. final GDS (merged with the cells' GDS)
#   make kitcheck    no kit (sky130_fd_sc_*) cell in netlist, DEF or GDS
#   make sta         at each block corner: OpenRCX SPEF with the corner's rules, OpenSTA with the corner's
#                    Liberty (make sta-<corner> for one); readouts build/block/sta/<corner>/readout.json
#   make drc         Magic drc(full) + KLayout sky130A_mr.drc on the merged GDS (drc-magic, drc-klayout)
#   make drc-inject  both DRCs on copies with a met1 rectangle one grid step below met1.width (must be
#                    reported as m1.1) and one at met1.width (must add no error)
#   make lvs         Magic extraction of the merged GDS vs the flow's netlist (netgen)
#   make sim         Icarus: RTL and routed netlist with our Verilog models
#   make all         all of the above
# Each check writes build/block/<check>.result (KEY=VALUE lines) and fails when its check fails.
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
CELLS       := swalt_inv_1 swalt_tap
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
NUM_CORES   ?= 2
OR_SEED     ?= 42
export TMPDIR := /tmp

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
FLOW_STAMP   := $(BUILD)/flow.done
ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(BLOCK_DIR)/config.mk \
       PLATFORM_DIR=$(PLATFORM_DIR) WORK_HOME=$(WORK_HOME) BLOCK_DIR=$(BLOCK_DIR) \
       SWALT_DIE_AREA="$(DIE_AREA)" SWALT_CORE_AREA="$(CORE_AREA)" NUM_CORES=$(NUM_CORES) OR_SEED=$(OR_SEED)

.PHONY: all platform flow kitcheck sta drc drc-magic drc-klayout drc-inject lvs sim clean
all: flow kitcheck sta drc drc-inject lvs sim

$(BUILD)/cells/%.gds: $(SWALT_MAG_DIR)/%.mag $(BLOCK_DIR)/scripts/mag2gds.tcl
	@mkdir -p $(BUILD)/cells
	cd $(BUILD)/cells && SWALT_MAG_DIR=$(SWALT_MAG_DIR) SWALT_GDS_DIR=$(BUILD)/cells SWALT_CELLS=$* \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(BLOCK_DIR)/scripts/mag2gds.tcl > $(BUILD)/cells/$*.gds.log 2>&1
	@test -s $@ || { cat $(BUILD)/cells/$*.gds.log; echo "no GDS written for $*"; exit 1; }

platform: $(PLATFORM_DIR)/config.mk
$(PLATFORM_DIR)/config.mk: $(BLOCK_DIR)/scripts/make_platform.py $(ROOT)/rules/sky130_swalt.rules \
		$(SWALT_LEF) $(SWALT_LIB) $(SWALT_CELL_GDS)
	$(PYTHON) $(BLOCK_DIR)/scripts/make_platform.py --src $(FLOW_HOME)/platforms/sky130hd \
	  --dst $(PLATFORM_DIR) --lef $(SWALT_LEF) --lib $(SWALT_LIB) --gds $(SWALT_CELL_GDS)

# The whole flow reruns from scratch when an input changes (a stale ORFS log would skip a step).
flow: $(FLOW_STAMP)
$(FLOW_STAMP): $(PLATFORM_DIR)/config.mk $(BLOCK_DIR)/config.mk $(BLOCK_DIR)/constraint.sdc \
		$(BLOCK_DIR)/src/inv_chain.v $(BLOCK_DIR)/hooks/no_buffers.tcl
	rm -rf $(WORK_HOME) $(FLOW_STAMP)
	@mkdir -p $(BUILD)
	@start=$$(date +%s); $(ORFS) > $(BUILD)/flow.log 2>&1 || { tail -40 $(BUILD)/flow.log; exit 1; }; \
	  echo "FLOW_SECONDS=$$(( $$(date +%s) - start ))" > $(BUILD)/flow.result
	$(PYTHON) $(BLOCK_DIR)/scripts/flow_figures.py $(WORK_HOME) $(RES) >> $(BUILD)/flow.result
	@cat $(BUILD)/flow.result
	touch $@

kitcheck: $(FLOW_STAMP)
	$(PYTHON) $(BLOCK_DIR)/scripts/kitcheck.py $(RES) $(PLATFORM_DIR) | tee $(BUILD)/kitcheck.result.tmp
	@mv $(BUILD)/kitcheck.result.tmp $(BUILD)/kitcheck.result

sta: $(STA_CORNERS:%=sta-%)
	cat $(STA_CORNERS:%=$(BUILD)/sta-%.result) > $(BUILD)/sta.result

# sta.tcl's exit status goes into its log: sta_check.py alone judges the run. (A pattern rule: not .PHONY.)
sta-%: $(FLOW_STAMP)
	@test -n "$(RC_$*)" || { echo "no RC corner for $*"; exit 1; }
	@mkdir -p $(STA_DIR)/$*
	cd $(STA_DIR)/$* && SWALT_ODB=$(RES)/6_final.odb SWALT_SPEF=$(STA_DIR)/$*/inv_chain.spef \
	  SWALT_RCX_RULES=$(RCX_RULES_DIR)/rules.openrcx.sky130A.$(RC_$*).calibre \
	  openroad -no_init -no_splash -exit $(BLOCK_DIR)/scripts/rcx.tcl > rcx.log 2>&1 || { cat rcx.log; exit 1; }
	cd $(STA_DIR)/$* && SWALT_LIB=$(SWALT_LIB_DIR)/swalt_$*.lib SWALT_NETLIST=$(RES)/6_final.v \
	  SWALT_SDC=$(BLOCK_DIR)/constraint.sdc SWALT_SPEF=$(STA_DIR)/$*/inv_chain.spef \
	  sta -no_init -exit $(BLOCK_DIR)/scripts/sta.tcl > sta.log 2>&1; echo "SWALT_STA_EXIT=$$?" >> sta.log
	$(PYTHON) $(BLOCK_DIR)/scripts/sta_check.py --corner $* --log $(STA_DIR)/$*/sta.log \
	  --rcx-log $(STA_DIR)/$*/rcx.log --json $(STA_DIR)/$*/readout.json --result $(BUILD)/sta-$*.result

drc: drc-magic drc-klayout
drc-magic: $(FLOW_STAMP)
	$(PYTHON) $(BLOCK_DIR)/scripts/drc.py magic --gds $(FINAL_GDS) --top inv_chain \
	  --work $(BUILD)/drc_magic --magicrc $(MAGICRC) --result $(BUILD)/drc-magic.result
drc-klayout: $(FLOW_STAMP)
	$(PYTHON) $(BLOCK_DIR)/scripts/drc.py klayout --gds $(FINAL_GDS) --top inv_chain \
	  --work $(BUILD)/drc_klayout --deck $(KLAYOUT_DRC) --threads $(NUM_CORES) --result $(BUILD)/drc-klayout.result

# Both sides of the met1 width rule on a copy of the block: a rectangle one grid step narrower than
# met1.width (and long enough for met1.area) must be reported as the width rule by both tools; the
# same rectangle at met1.width must add no error.
drc-inject: $(FLOW_STAMP)
	for side in outside inside; do \
	  $(PYTHON) $(BLOCK_DIR)/scripts/drc.py magic --inject $$side --gds $(FINAL_GDS) --top inv_chain \
	    --work $(BUILD)/drc_magic_inject_$$side --magicrc $(MAGICRC) \
	    --result $(BUILD)/drc-magic-inject-$$side.result || exit 1; \
	  $(PYTHON) $(BLOCK_DIR)/scripts/drc.py klayout --inject $$side --gds $(FINAL_GDS) --top inv_chain \
	    --work $(BUILD)/drc_klayout_inject_$$side --deck $(KLAYOUT_DRC) --threads $(NUM_CORES) \
	    --result $(BUILD)/drc-klayout-inject-$$side.result || exit 1; \
	done

lvs: $(FLOW_STAMP)
	$(PYTHON) $(BLOCK_DIR)/scripts/lvs.py --gds $(FINAL_GDS) --odb $(RES)/6_final.odb --top inv_chain \
	  --cdl $(SWALT_CDL) --work $(BUILD)/lvs --magicrc $(MAGICRC) --setup $(NETGEN_SETUP) \
	  --result $(BUILD)/lvs.result

sim: $(FLOW_STAMP)
	$(PYTHON) $(BLOCK_DIR)/scripts/sim.py --model $(SWALT_VMODEL) --tb $(BLOCK_DIR)/tb/tb_inv_chain.v \
	  --rtl $(BLOCK_DIR)/src/inv_chain.v --routed $(RES)/6_final.v --work $(BUILD)/sim --result $(BUILD)/sim.result

clean:
	rm -rf $(BUILD)
