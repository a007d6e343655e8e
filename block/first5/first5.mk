# SWALT first5 block (included by block/Makefile, which gives ROOT, BUILD, S, RECORD, the platform, the
# kit paths and the block corners). The first five cells as devices under test on their own supply
# VDD_DUT beside an inv_1 chain on VPWR; block/first5/README.md tells the floorplan and each check.
#
#   make first5           everything below
#   make first5-flow      ORFS, synthesis .. final GDS                               block-flow/swalt_first5
#   make first5-domains   every instance kept, in its region, on its supply          block-domains/swalt_first5
#   make first5-kitcheck  no kit cell                                                block-kitcheck/swalt_first5
#   make first5-drc       Magic drc(full) and the KLayout deck on the merged GDS     block-drc-magic|klayout/swalt_first5
#   make first5-lvs       Magic extraction vs the flow's netlist, both supplies      block-lvs/swalt_first5
#   make first5-sta       OpenRCX + OpenSTA at each block corner, logic region       block-sta/swalt_first5.<corner>
#   make first5-sim       Icarus, RTL and routed netlist with our models             block-sim/swalt_first5
#   make first5-supply    ngspice on the extracted block: VDD_DUT apart from VPWR,   block-supply/swalt_first5
#                         a DUT switching at 60 mV
#   make first5-report    build/block/first5/report.md from the records (committed as block/first5/report.md)
F5          := swalt_first5
F5_DIR      := $(BLOCK_DIR)/first5
F5_BUILD    := $(BUILD)/first5
F5_WORK     := $(F5_BUILD)/flow
F5_RES      := $(F5_WORK)/results/swalt/$(F5)/base
F5_GDS      := $(F5_RES)/6_final.gds
# Floorplan, in rows of cell.height and sites of site.width (rule table): two logic rows (0, 1), the
# empty row 2 between the supplies, two DUT rows (3, 4); 80 sites of core, a row and 10 sites of margin.
F5_DUT_ROW0 := 3
F5_DUT_ROWS := 2
F5_CORE_AREA:= $(call fmul,10,$(SITE_W)) $(ROW_H) $(call fmul,90,$(SITE_W)) $(call fmul,6,$(ROW_H))
F5_DIE_AREA := 0 0 $(call fmul,100,$(SITE_W)) $(call fmul,7,$(ROW_H))
F5_DUTS     := dut_k5 dut_k1 dut_st6 dut_inv
F5_CDL      := $(addprefix $(ROOT)/cells/,inv_1.cdl tap.cdl tist_k5.cdl tist_k1.cdl st6.cdl)
F5_HOOKS    := $(addprefix $(F5_DIR)/,config.mk constraint.sdc swalt_first5.v floorplan_pre.tcl \
               floorplan_post.tcl pdn.tcl pdn_post.tcl supplies.tcl place_post.tcl)
F5_ORFS = MAKEFLAGS= $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(F5_DIR)/config.mk \
       PLATFORM_DIR=$(PLATFORM_DIR) WORK_HOME=$(F5_WORK) BLOCK_DIR=$(BLOCK_DIR) SWALT_FIRST5_DIR=$(F5_DIR) \
       SWALT_DIE_AREA="$(F5_DIE_AREA)" SWALT_CORE_AREA="$(F5_CORE_AREA)" SWALT_ROW_H=$(ROW_H) \
       SWALT_DUT_ROW0=$(F5_DUT_ROW0) SWALT_DUT_ROWS=$(F5_DUT_ROWS) SWALT_DUT_INSTANCES="$(F5_DUTS)" \
       SWALT_RAIL_W=$(call RULE,rail.met1.width) NUM_CORES=$(ORFS_THREADS) OR_SEED=$(OR_SEED)
F5_REC      = $(RECORD)/$(1)/$(F5)$(2).json
F5_FLOW_REC := $(call F5_REC,block-flow)
F5_STA_RECS := $(STA_CORNERS:%=$(RECORD)/block-sta/$(F5).%.json)

.PHONY: first5 first5-flow first5-domains first5-kitcheck first5-drc first5-lvs first5-sta first5-sim \
        first5-supply first5-report
first5: first5-flow first5-drc first5-lvs first5-domains first5-sta first5-kitcheck first5-sim \
        first5-supply first5-report

# The floorplan the flow runs with, rewritten only when it changes (as FLOW_PARAMS).
F5_PARAMS := $(F5_BUILD)/flow.params
$(F5_PARAMS): FORCE
	@mkdir -p $(F5_BUILD)
	@printf 'DIE_AREA=%s\nCORE_AREA=%s\nDUT_ROWS=%s+%s\nDUTS=%s\nOR_SEED=%s\n' "$(F5_DIE_AREA)" "$(F5_CORE_AREA)" \
	  "$(F5_DUT_ROW0)" "$(F5_DUT_ROWS)" "$(F5_DUTS)" "$(OR_SEED)" > $@.tmp
	@if cmp -s $@.tmp $@; then rm $@.tmp; else mv $@.tmp $@; fi

F5_FLOW_IN := $(F5_HOOKS) $(BLOCK_DIR)/hooks/no_buffers.tcl $(F5_PARAMS) $(S)/make_platform.py $(S)/mag2gds.tcl \
              $(ROOT)/rules/sky130_swalt.rules $(SWALT_LEF) $(SWALT_LIB) $(CELLS:%=$(SWALT_MAG_DIR)/%.mag)
first5-flow: $(F5_FLOW_REC)
$(F5_FLOW_REC): $(PLATFORM_DIR)/config.mk $(F5_FLOW_IN) $(S)/flow_figures.py $(S)/blockrec.py
	rm -rf $(F5_WORK)
	@mkdir -p $(F5_BUILD)
	@t0=$(NOW); in="$(F5_FLOW_IN) $$(find $(PLATFORM_DIR) -type f)"; \
	  if ! $(F5_ORFS) > $(F5_BUILD)/flow.log 2>&1; then tail -40 $(F5_BUILD)/flow.log; \
	    $(PYTHON) $(ROOT)/record/record.py write block-flow $(F5) --verdict fail --started $$t0 --in $$in; \
	    exit 1; fi; \
	  $(PYTHON) $(S)/flow_figures.py $(F5_WORK) $(F5_RES) --design $(F5) --lef $(PLATFORM_DIR)/lef/swalt_cells.lef \
	    --record block-flow $(F5) \
	    --started $$t0 --also-read $$in

first5-domains: $(call F5_REC,block-domains)
$(call F5_REC,block-domains): $(F5_FLOW_REC) $(S)/domains.py $(S)/blockrec.py
	$(PYTHON) $(S)/domains.py --odb $(F5_RES)/6_final.odb --rtl $(F5_DIR)/swalt_first5.v --top $(F5) \
	  --dut $(F5_DUTS) --work $(F5_BUILD)/domains --record block-domains $(F5) --started $(NOW)

first5-kitcheck: $(call F5_REC,block-kitcheck)
$(call F5_REC,block-kitcheck): $(F5_FLOW_REC) $(S)/kitcheck.py $(S)/blockrec.py
	$(PYTHON) $(S)/kitcheck.py $(F5_RES) $(PLATFORM_DIR) --top $(F5) --record block-kitcheck $(F5) --started $(NOW)

first5-drc: $(call F5_REC,block-drc-magic) $(call F5_REC,block-drc-klayout)
$(call F5_REC,block-drc-magic): $(F5_FLOW_REC) $(S)/drc.py $(S)/blockrec.py $(MAGIC_KIT)
	$(PYTHON) $(S)/drc.py magic --gds $(F5_GDS) --top $(F5) --work $(F5_BUILD)/drc_magic \
	  --magicrc $(MAGICRC) --record block-drc-magic $(F5) --started $(NOW) --also-read $(MAGIC_KIT)
$(call F5_REC,block-drc-klayout): $(F5_FLOW_REC) $(S)/drc.py $(S)/blockrec.py $(KLAYOUT_DRC)
	$(PYTHON) $(S)/drc.py klayout --gds $(F5_GDS) --top $(F5) --work $(F5_BUILD)/drc_klayout \
	  --deck $(KLAYOUT_DRC) --threads 1 --record block-drc-klayout $(F5) --started $(NOW)

first5-lvs: $(call F5_REC,block-lvs)
$(call F5_REC,block-lvs): $(F5_FLOW_REC) $(F5_CDL) $(NETGEN_SETUP) $(SWALT_NETGEN_KIT_SETUP) $(MAGIC_KIT) \
		$(S)/lvs.py $(S)/blockrec.py $(wildcard $(ROOT)/signoff/*.py)
	$(PYTHON) $(S)/lvs.py --gds $(F5_GDS) --odb $(F5_RES)/6_final.odb --top $(F5) \
	  --cdl $(F5_CDL) --work $(F5_BUILD)/lvs --magicrc $(MAGICRC) --setup $(NETGEN_SETUP) \
	  --record block-lvs $(F5) --started $(NOW) --also-read $(MAGIC_KIT)

# OpenRCX then OpenSTA at one corner, as the inv_chain block's; the DUT ports are the untimed ones.
first5-sta: $(F5_STA_RECS)
$(RECORD)/block-sta/$(F5).%.json: $(F5_FLOW_REC) $(SWALT_LIB_DIR)/swalt_%.lib $(F5_DIR)/constraint.sdc \
		$$(RCX_RULES_DIR)/rules.openrcx.sky130A.$$(RC_$$*).calibre \
		$(S)/rcx.tcl $(S)/sta.tcl $(S)/sta_check.py $(S)/blockrec.py
	@test -n "$(RC_$*)" || { echo "no RC corner for $*"; exit 1; }
	@mkdir -p $(F5_BUILD)/sta/$*
	@t0=$(NOW); cd $(F5_BUILD)/sta/$* && \
	  SWALT_ODB=$(F5_RES)/6_final.odb SWALT_SPEF=$(F5_BUILD)/sta/$*/$(F5).spef \
	  SWALT_RCX_RULES=$(RCX_RULES_DIR)/rules.openrcx.sky130A.$(RC_$*).calibre \
	  openroad -threads 1 -no_init -no_splash -exit $(S)/rcx.tcl > rcx.log 2>&1 || { cat rcx.log; exit 1; }; \
	  SWALT_TOP=$(F5) SWALT_LIB=$(SWALT_LIB_DIR)/swalt_$*.lib SWALT_NETLIST=$(F5_RES)/6_final.v \
	  SWALT_SDC=$(F5_DIR)/constraint.sdc SWALT_SPEF=$(F5_BUILD)/sta/$*/$(F5).spef \
	  sta -no_init -exit $(S)/sta.tcl > sta.log 2>&1; echo "SWALT_STA_EXIT=$$?" >> sta.log; \
	  $(PYTHON) $(S)/sta_check.py --corner $* --log sta.log --rcx-log rcx.log --json readout.json \
	    --spef $(F5).spef --untimed k5_a k5_x k1_a k1_x st6_a st6_y inv_a inv_y \
	    --record block-sta $(F5).$* --started $$t0 \
	    --also-read $(F5_RES)/6_final.odb $(F5_RES)/6_final.v $(SWALT_LIB_DIR)/swalt_$*.lib \
	      $(RCX_RULES_DIR)/rules.openrcx.sky130A.$(RC_$*).calibre $(F5_DIR)/constraint.sdc \
	      $(S)/rcx.tcl $(S)/sta.tcl

first5-sim: $(call F5_REC,block-sim)
$(call F5_REC,block-sim): $(F5_FLOW_REC) $(SWALT_VMODEL) $(F5_DIR)/tb_swalt_first5.v $(F5_DIR)/swalt_first5.v \
		$(S)/sim.py $(S)/blockrec.py
	$(PYTHON) $(S)/sim.py --model $(SWALT_VMODEL) --tb $(F5_DIR)/tb_swalt_first5.v --tb-top tb_swalt_first5 \
	  --rtl $(F5_DIR)/swalt_first5.v --routed $(F5_RES)/6_final.v --work $(F5_BUILD)/sim \
	  --record block-sim $(F5) --started $(NOW)

first5-supply: $(call F5_REC,block-supply)
# The DUTs' corner is the 60 mV one (VDD_DUT); the bench reads its Liberty for VDD, temperature, model
# section, each DUT's stated swing and which DUTs it times, and the kit's model library.
F5_DUT_LIB  := $(SWALT_LIB_DIR)/swalt_tt_025C_0v06.lib
$(call F5_REC,block-supply): $(F5_FLOW_REC) $(S)/supply.py $(wildcard $(S)/supply_*.sp) $(S)/blockrec.py $(MAGIC_KIT) \
		$(F5_DIR)/swalt_first5.v $(F5_DUT_LIB) $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice \
		$(addprefix $(ROOT)/characterisation/,common.py models.py libparse.py)
	$(PYTHON) $(S)/supply.py --gds $(F5_GDS) --top $(F5) --work $(F5_BUILD)/supply --magicrc $(MAGICRC) \
	  --lib $(F5_DUT_LIB) --rtl $(F5_DIR)/swalt_first5.v --dut $(F5_DUTS) \
	  --record block-supply $(F5) --started $(NOW) --also-read $(MAGIC_KIT)

F5_CHECK_RECS := $(F5_FLOW_REC) $(foreach s,domains kitcheck drc-magic drc-klayout lvs sim supply,$(call F5_REC,block-$(s))) \
                 $(F5_STA_RECS)
first5-report: $(call F5_REC,block-report)
$(call F5_REC,block-report): $(F5_CHECK_RECS) $(S)/first5_report.py $(S)/blockrec.py
	$(PYTHON) $(S)/first5_report.py --out $(F5_BUILD)/report.md --record block-report $(F5) --started $(NOW)
