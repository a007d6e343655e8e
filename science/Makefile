# SWALT science, use case 1: where the Schmitt cells stop amplifying and show hysteresis. Sizing sweeps,
# the slope factor n, the equations, the hysteresis bench (DC up/down over stepped VDD, one ngspice
# session) proved against a ramp transient, mismatch, and the faults drawn in layout that must be caught.
# Every step writes a record (record/record.py), $(REC)/<step>/<item>.json, which is its make target.
#
#   make -C science all        sizing slope hysteresis-schematic ramp mismatch-schematic   (the CDLs)
#   make -C science extracted  hysteresis-extracted ramp-extracted extracted-report mismatch-extracted faults
#                              (the cells: sign-off's extraction, build/signoff; CORNER=tt)
#   make -C science extracted-corners   the extracted bench and ramp at ss and ff too, and the report of
#                              the three corners ($(REPORTS)/hysteresis_extracted_corners.md; update-reports)
#   and each alone; outputs under build/hysteresis and build/reports; short reports committed in reports/
#   (`make update-reports` at the top). The top make runs `extracted` after `all` and after pex.
#
#   step/item   sizing/choice slope/unit hysteresis/<netlist> ramp/<netlist> mismatch/<netlist>_x<k>
#               hysteresis/extracted_<corner> ramp/extracted_<corner> (corners other than tt)
#               hysteresis/report_extracted[_corners] mismatch/extracted faults/<fault> faults/report
#
# The extracted netlists (build/signoff/swalt_<cell>.pex.spice) are sign-off's pex step's: the top make
# makes them before this make starts.
# Decks load the kit's model entries of characterisation's `models` step (build/models); the schematic
# bench netlist is made by characterisation/bench.py, as the Liberty's bench netlist is.

ROOT    := $(abspath ..)
PY      ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
REC     := $(or $(SWALT_RECORD),$(ROOT)/build/record)
JOBS    ?= 2
RULES   := $(ROOT)/rules/sky130_swalt.rules $(ROOT)/rules/rules.py
HERE    := $(CURDIR)
CHARDIR := $(ROOT)/characterisation
RECSRC  := $(CHARDIR)/recorded.py $(CHARDIR)/models.py
HYSTSRC := $(HERE)/hysteresis.py $(HERE)/theory.py $(RECSRC)
comma   := ,
space   := $(subst ,, )
MODELS  := $(REC)/models/sky130.json

.PHONY: FORCE all extracted extracted-corners extracted-report slope sizing hysteresis-schematic hysteresis-extracted \
        mismatch-schematic mismatch-extracted ramp ramp-schematic ramp-extracted faults clean
.DELETE_ON_ERROR:
all: sizing slope hysteresis-schematic ramp mismatch-schematic
extracted: hysteresis-extracted ramp-extracted extracted-report mismatch-extracted faults
FORCE:

# Made by characterisation's models step (the top make runs it first).
$(MODELS):
	$(MAKE) -C $(CHARDIR) models PY=$(PY)

HYST     := $(ROOT)/build/hysteresis
REPORTS  := $(ROOT)/build/reports
SCHMITT  := tist_k5 tist_k1 tist_k1o5 st6 inv_1
SCHEMNET := $(HYST)/schematic.spice
# Coarse VDD grid of both hysteresis benches; each refines around its changes of state down to REFINE mV.
VGRID    ?= 30:250:5
REFINE   ?= 0.25
CORNER   ?= tt
# record item of an extracted run: `extracted` at tt, `extracted_<corner>` elsewhere
XITEM    := extracted$(if $(filter-out tt,$(CORNER)),_$(CORNER))
MM_VDD   ?= 50,55,60
MM_N     ?= 200
MM_SCALE ?= 1

# Slope factor n of the unit devices (cells/inv_1.cdl) at tt/ss/ff, 27 C: gm/Id and swing, gated to agree.
SLOPE   := $(HYST)/slope.csv $(HYST)/slope.md
slope: $(REC)/slope/unit.json
$(REC)/slope/unit.json $(SLOPE) &: $(ROOT)/cells/inv_1.cdl $(HERE)/slope.py $(RULES) $(RECSRC) $(MODELS)
	$(PY) slope.py --cdl $< --corners tt,ss,ff --temp 27 --rundir $(HYST)/slope-runs \
	    --csv $(HYST)/slope.csv --report $(HYST)/slope.md --jobs $(if $(filter 1,$(JOBS)),1,2) --record unit

# The Schmitt cells' schematics written as source as one bench netlist (diffusion areas, mult for mismatch).
$(SCHEMNET): $(SCHMITT:%=$(ROOT)/cells/%.cdl) $(CHARDIR)/bench.py
	$(PY) $(CHARDIR)/bench.py $@ $(SCHMITT:%=$(ROOT)/cells/%.cdl)

# Unit inverter and st6 feedback from sweeps; `make update-reports` (top level) commits the report.
sizing: $(REC)/sizing/choice.json
$(REC)/sizing/choice.json $(REPORTS)/sizing.md $(REPORTS)/sizing.json &: $(HERE)/sizing.py $(HYSTSRC) \
        $(ROOT)/cells/st6.cdl $(RULES) $(MODELS)
	$(PY) sizing.py --rundir $(ROOT)/build/sizing --report $(REPORTS)/sizing.md --json $(REPORTS)/sizing.json \
	    --jobs $(JOBS) --record choice

# One ngspice session (hysteresis.py drives it through a pipe): DC sweeps up and down of every cell over the
# coarse grid, each cell's circuit loaded in turn, then VDDs chosen from those results around every change
# of state. At CORNER (CI: tt; ss and ff for the extracted report's corners).
SITEM    := schematic$(if $(filter-out tt,$(CORNER)),_$(CORNER))
hysteresis-schematic: $(REC)/hysteresis/$(SITEM).json
$(REC)/hysteresis/$(SITEM).json $(HYST)/schematic_$(CORNER)_027C.md &: $(SCHEMNET) $(REC)/slope/unit.json $(HYSTSRC) \
        $(MODELS)
	$(PY) hysteresis.py --netlist $(SCHEMNET) --label schematic --corner $(CORNER) --vdd $(VGRID) --refine $(REFINE) \
	    --slope $(HYST)/slope.csv --rundir $(HYST)/run-schematic-$(CORNER) --out $(HYST) --record $(SITEM)
	@cat $(HYST)/schematic_$(CORNER)_027C.md

# On the extracted netlists of the Schmitt cells (sign-off's pex step), the same netlists the Liberty
# uses, at CORNER.
EXTRACTED := $(SCHMITT:%=$(ROOT)/build/signoff/swalt_%.pex.spice)
XMISSING   = @missing="$(filter-out $(wildcard $(EXTRACTED)),$(EXTRACTED))"; \
	  if [ -n "$$missing" ]; then echo "$@: no extracted netlist for: $$missing (make pex at the top)" >&2; exit 1; fi
hysteresis-extracted: $(REC)/hysteresis/$(XITEM).json
$(REC)/hysteresis/$(XITEM).json $(HYST)/extracted_$(CORNER)_027C.md &: $(REC)/slope/unit.json $(HYSTSRC) $(MODELS) \
        $(wildcard $(EXTRACTED))
	$(XMISSING)
	$(PY) hysteresis.py $(EXTRACTED:%=--netlist %) --label extracted --corner $(CORNER) --vdd $(VGRID) \
	    --refine $(REFINE) --slope $(HYST)/slope.csv --rundir $(HYST)/run-extracted-$(CORNER) --out $(HYST) \
	    --record $(XITEM)
	@cat $(HYST)/extracted_$(CORNER)_027C.md

# The ramp on the same extracted netlists (its own bench), and the report of the extracted onsets: both
# methods, the schematic's, the prediction, widths and stuck ranges (hystreport.py). CI: tt.
ramp-extracted: $(REC)/ramp/$(XITEM).json
$(REC)/ramp/$(XITEM).json $(HYST)/ramp_extracted_$(CORNER)_sweep.csv $(HYST)/ramp_extracted_$(CORNER)_onset.csv &: \
        $(HERE)/hystramp.py $(RECSRC) $(MODELS) $(wildcard $(EXTRACTED))
	$(XMISSING)
	$(PY) hystramp.py $(EXTRACTED:%=--netlist %) --cells $(subst $(space),$(comma),$(SCHMITT:%=swalt_%)) \
	    --label extracted --corner $(CORNER) --temp 27 --vdd $(VGRID) --refine $(REFINE) \
	    --rundir $(HYST)/ramp_runs_extracted_$(CORNER) --sweep $(HYST)/ramp_extracted_$(CORNER)_sweep.csv \
	    --onset $(HYST)/ramp_extracted_$(CORNER)_onset.csv --jobs $(JOBS) --record $(XITEM)
REPSRC := $(HERE)/hystreport.py $(ROOT)/record/record.py
extracted-report: $(REC)/hysteresis/report_extracted.json
$(REC)/hysteresis/report_extracted.json $(REPORTS)/hysteresis_extracted.md &: $(REPSRC) \
        $(REC)/hysteresis/extracted.json $(REC)/ramp/extracted.json $(REC)/hysteresis/schematic.json
	$(PY) hystreport.py --corners tt --out $(REPORTS)/hysteresis_extracted.md --record report_extracted
# ss and ff (a developer's step, through update-reports): each corner a make of its own, then the report
extracted-corners: extracted
	$(MAKE) hysteresis-schematic hysteresis-extracted ramp-extracted CORNER=ss
	$(MAKE) hysteresis-schematic hysteresis-extracted ramp-extracted CORNER=ff
	$(PY) hystreport.py --corners tt,ss,ff --out $(REPORTS)/hysteresis_extracted_corners.md \
	    --record report_extracted_corners

# Mismatch (tt_mm): fraction of K5 and K1 samples with hysteresis, 95 % interval, and every instance's drawn
# Vth offset (mismatch.py checks that it varies). MM_SCALE=k: devices x k.
# The samples split in MM_PARTS sessions of contiguous seeds, run side by side, then tallied. Both cells
# stay in one circuit: tt_mm draws in instance order at `reset`, so K1 alone would get other samples.
MM_PARTS := 4
MMOUT    := $(HYST)/mismatch_schematic_x$(MM_SCALE)
MMRUN    := $(HYST)/run-mismatch-x$(MM_SCALE)
MMARGS    = --netlist $(SCHEMNET) --label schematic --vdd $(MM_VDD) --samples $(MM_N) --scale $(MM_SCALE) \
            --rundir $(MMRUN) --csv $(MMOUT).csv --report $(MMOUT).md --parts $(MM_PARTS)
mismatch-schematic: $(REC)/mismatch/schematic_x$(MM_SCALE).json
$(MMRUN)/part%/done: $(SCHEMNET) $(HERE)/mismatch.py $(HYSTSRC) $(MODELS) $(MMRUN)/args.stamp
	$(PY) mismatch.py $(MMARGS) --part $*
$(MMRUN)/args.stamp: FORCE
	@mkdir -p $(dir $@); echo "$(MMARGS)" | cmp -s - $@ 2>/dev/null || echo "$(MMARGS)" > $@
$(REC)/mismatch/schematic_x$(MM_SCALE).json $(MMOUT).md $(MMOUT).csv $(MMOUT)_draws.csv &: $(SCHEMNET) $(HERE)/mismatch.py $(HYSTSRC) $(MODELS) \
        $(foreach k,$(shell seq 0 $$(($(MM_PARTS) - 1))),$(MMRUN)/part$(k)/done)
	$(PY) mismatch.py $(MMARGS) --record schematic_x$(MM_SCALE)

# The same sample on the RC-extracted netlists of K5 and K1 (sign-off's pex, as the acceptance's
# hysteresis run), reported beside the schematic's (x1): fractions, spreads of the rising threshold, and
# the spread of every instance's drawn Vth offset against the schematic's. Each cell in a circuit of its
# own (--apart: 0.55 times the CPU of one circuit), cell i's seeds after cell i-1's. MM_SCALE draws a
# schematic's devices larger and is refused here: the extracted netlists are the layout as drawn.
MMXNET  := $(ROOT)/build/signoff/swalt_tist_k5.pex.spice $(ROOT)/build/signoff/swalt_tist_k1.pex.spice
MMSCH   := $(HYST)/mismatch_schematic_x1
MMXOUT  := $(HYST)/mismatch_extracted
MMXRUN  := $(HYST)/run-mismatch-extracted
MMXARGS  = $(MMXNET:%=--netlist %) --label extracted --vdd $(MM_VDD) --samples $(MM_N) --apart \
           --beside $(MMSCH).csv --rundir $(MMXRUN) --csv $(MMXOUT).csv --report $(MMXOUT).md --parts $(MM_PARTS)
ifeq ($(MM_SCALE),1)
mismatch-extracted: $(REC)/mismatch/extracted.json
else
mismatch-extracted:
	@echo "mismatch-extracted: MM_SCALE=$(MM_SCALE) refused: it draws a schematic's devices $(MM_SCALE) times" \
	  "larger, and an extracted netlist is the layout as drawn (MM_SCALE is for NETLIST=schematic)" >&2; exit 2
endif
$(MMXNET):
	@echo "mismatch: no extracted netlist $@ (sign-off's pex step: make pex at the top)" >&2; exit 1
$(MMXRUN)/part%/done: $(MMXNET) $(HERE)/mismatch.py $(HYSTSRC) $(MODELS) $(MMXRUN)/args.stamp
	$(PY) mismatch.py $(MMXARGS) --part $*
$(MMXRUN)/args.stamp: FORCE
	@mkdir -p $(dir $@); echo "$(MMXARGS)" | cmp -s - $@ 2>/dev/null || echo "$(MMXARGS)" > $@
$(REC)/mismatch/extracted.json $(MMXOUT).md $(MMXOUT).csv $(MMXOUT)_draws.csv &: $(MMXNET) $(HERE)/mismatch.py \
        $(HYSTSRC) $(MODELS) $(REC)/mismatch/schematic_x1.json \
        $(foreach k,$(shell seq 0 $$(($(MM_PARTS) - 1))),$(MMXRUN)/part$(k)/done)
	$(PY) mismatch.py $(MMXARGS) --record extracted

# Hysteresis by a slow triangle-ramp transient (hystramp.py): the independent check of the DC-sweep
# bench, on the same schematic netlist, the same coarse grid, its own refinement of every onset. JOBS > 2
# runs the coarse grid in 2 ngspice.
ramp ramp-schematic: $(REC)/ramp/schematic.json
$(REC)/ramp/schematic.json $(HYST)/ramp_sweep.csv $(HYST)/ramp_onset.csv &: $(SCHEMNET) $(HERE)/hystramp.py $(RECSRC) $(MODELS)
	$(PY) hystramp.py --netlist $< --cells swalt_tist_k5,swalt_tist_k1,swalt_tist_k1o5,swalt_st6,swalt_inv_1 \
	    --label schematic --corner tt --temp 27 --vdd $(VGRID) --refine $(REFINE) --rundir $(HYST)/ramp_runs \
	    --sweep $(HYST)/ramp_sweep.csv --onset $(HYST)/ramp_onset.csv --jobs $(JOBS) --record schematic

# Faults drawn in layout (faults.py, layout_faults.py), each on copies of a generated cell in
# build/faults/<fault>/{fault,clean}: the feedback inverter's output cut in K5 and K1 (LVS, the bench on
# the extracted cell and the acceptance must fail), every contact of one diffusion node of K5 removed
# (LVS and the contact count must fail); the clean copy must pass the same checks. The bench on the
# damaged cell alone, on a coarse grid. The report of the three: $(REPORTS)/faults.md.
FAULTS    := cut_tist_k5 cut_tist_k1 contacts_tist_k5
FAULT_VDD ?= 30:250:10
GENCELLS  := $(ROOT)/build/cells
FAULTSRC  := $(HERE)/faults.py $(HERE)/layout_faults.py $(HYSTSRC) $(MODELS) $(REC)/slope/unit.json \
             $(REC)/hysteresis/extracted.json $(addprefix $(ROOT)/signoff/,lvs.py pex.py contacts.py tools.py \
             damage.py magtext.py netgen_setup.tcl)
FAULTRUN   = $(PY) faults.py $(1) --vdd $(FAULT_VDD) --slope $(HYST)/slope.csv --work $(ROOT)/build/faults
faults: $(FAULTS:%=$(REC)/faults/%.json) $(REC)/faults/report.json
$(REC)/faults/cut_%.json: $(GENCELLS)/swalt_%.mag $(GENCELLS)/swalt_%.report $(ROOT)/cells/%.cdl $(FAULTSRC)
	$(call FAULTRUN,cut_$*)
$(REC)/faults/contacts_%.json: $(GENCELLS)/swalt_%.mag $(GENCELLS)/swalt_%.report $(ROOT)/cells/%.cdl $(FAULTSRC)
	$(call FAULTRUN,contacts_$*)
$(REC)/faults/report.json $(REPORTS)/faults.md &: $(FAULTS:%=$(REC)/faults/%.json) $(HERE)/faults.py
	$(PY) faults.py report --out $(REPORTS)/faults.md

clean:
	rm -rf $(HYST) $(REPORTS) $(ROOT)/build/sizing $(ROOT)/build/faults \
	    $(addprefix $(REC)/,sizing slope hysteresis ramp mismatch faults)
