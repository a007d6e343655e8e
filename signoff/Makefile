# SWALT sign-off: one tool run a target. Each target is the record of one item (record/record.py):
# $(REC)/<step>/<item>.json, written by `signoff.py STEP ITEM` with the tool's counts, the verdict and
# the hashes of what it read and wrote. `make -C signoff all` runs JOBS (2) items at a time; each step also alone
# (`make -C signoff kdrc`: its items and what they need). Items (cells = every $(CELLS)/swalt_*.mag):
#   arrange  row_<cell>, array     arrange.py      rows tap|cell|tap; the abutment array (every ordered pair
#                                                  of cell x N/FN side by side in upright and mirrored rows,
#                                                  checked from the written file)          -> $(OUT)/arr/
#   drc      <cell>, row_<cell>,   magic_drc.py    Magic drc(full) (asserted in force), flattened; zero errors
#            array                                 for an arrangement, a lone cell's count kept -> $(OUT)/gds/
#   kdrc     row_<cell>, array     klayout_drc.py  kit sky130A_mr.drc (feol beol offgrid, thr=1) + extra.drc
#                                                  (difftap.8, licon.5a) on drc's GDS, zero items; both decks
#                                                  in one KLayout start (kdrc.drc)
#   lvs      <cell>, row_<cell>    lvs.py          Magic ext2spice lvs + netgen (netgen_setup.tcl: FET W/L
#                                                  tolerance 1e-4) against cells/<short>.cdl, and the
#                                                  extracted .subckt port order equal to the CDL's (netgen
#                                                  pairs a top's pins by name; users instantiate by position)
#   contacts <cell>                contacts.py     licon cuts per (net, kind) by KLayout connectivity on drc's
#                                                  GDS, equal to $(CELLS)/<cell>.report
#   islands  <cell>                islands.py      no conductor island (metal, poly, diffusion reaching no device
#                                                  terminal, tap or pin) by KLayout connectivity on drc's GDS
#   pex      <logic cell>          pex.py          R+C (extresist) and C-only netlists from one .ext -> $(OUT)/<cell>.pex.spice,
#                                                  $(OUT)/<cell>.c.spice; the coupling extresist counts twice
#                                                  taken off the R+C one (magic#550)
#   pexcap   <logic cell>          pexcap.py       per net, the R+C netlist's total capacitance within 1 % of the
#                                                  C-only one's and the same coupling pairs (reads pex's netlists)
#   nocopy   <cell>                nocopy_check.py not a copy of any kit sky130_fd_sc_* cell, 8 orientations,
#                                                  bbox-aligned shifts, on drc's GDS
# `make nocopy GDS=<file.gds> CELL=<name>` checks one GDS alone (no record; the tests' damaged copies).
# Shared: tools.py (kit paths, units, tool runs; no time limits), damage.py (test damage), magtext.py.
ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CELLS  ?= $(ROOT)/build/cells
OUT    ?= $(ROOT)/build/signoff
REC    ?= $(or $(SWALT_RECORD),$(ROOT)/build/record)
REC    := $(REC)
export SWALT_RECORD := $(REC)
PYTHON ?= python3
S      := $(ROOT)/signoff
RULES  := $(ROOT)/rules/sky130_swalt.rules
RUN     = $(PYTHON) $(S)/signoff.py
TAP    := swalt_tap
NAMES  ?= $(sort $(basename $(notdir $(wildcard $(CELLS)/swalt_*.mag))))
LOGIC  := $(filter-out $(TAP),$(NAMES))
ROWS   := $(LOGIC:%=row_%)
ARR    := $(ROWS) array
MAG     = $(CELLS)/$(1).mag
COMMON := $(S)/signoff.py $(S)/tools.py $(ROOT)/record/record.py
R      := $(REC)
# JOBS items at a time when run alone; under the top make, its job slots
JOBS   ?= 2
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(JOBS)
endif

# a failed item leaves no record, so it runs again
.DELETE_ON_ERROR:
.PHONY: all arrange drc kdrc lvs contacts islands pex pexcap nocopy clean

# The longest chains first (the array's Magic then KLayout DRC, the no-copy search of the widest cells),
# so that -j keeps every core busy to the end.
all: $(R)/kdrc/array.json nocopy kdrc drc lvs contacts islands pex pexcap
arrange: $(ARR:%=$(R)/arrange/%.json)
drc: $(addprefix $(R)/drc/,$(ARR:=.json) $(NAMES:=.json))
kdrc: $(ARR:%=$(R)/kdrc/%.json)
lvs: $(addprefix $(R)/lvs/,$(LOGIC:=.json) $(ROWS:=.json))
contacts: $(NAMES:%=$(R)/contacts/%.json)
islands: $(NAMES:%=$(R)/islands/%.json)
pex: $(LOGIC:%=$(R)/pex/%.json)
pexcap: $(LOGIC:%=$(R)/pexcap/%.json)
ifdef GDS
# one GDS alone: GDS=<file.gds> CELL=<name>. A relative GDS= is taken from where make was called ($(PWD))
nocopy:
	$(PYTHON) $(S)/nocopy_check.py --out $(OUT)/nocopy --gds \
	  $(abspath $(if $(filter /%,$(GDS)),$(GDS),$(PWD)/$(GDS))) $(if $(CELL),--cell $(CELL))
else
# widest cells first: their searches are the longest
nocopy: $(patsubst %,$(R)/nocopy/%.json,$(shell ls -S $(NAMES:%=$(CELLS)/%.mag) 2>/dev/null | xargs -rn1 basename | sed 's/\.mag$$//'))
endif

$(R)/arrange/row_%.json: $(call MAG,%) $(call MAG,$(TAP)) $(S)/arrange.py $(RULES) $(COMMON)
	$(RUN) arrange row_$* --cells $(CELLS) --out $(OUT)
$(R)/arrange/array.json: $(foreach c,$(NAMES),$(call MAG,$(c))) $(S)/arrange.py $(RULES) $(COMMON)
	$(RUN) arrange array --cells $(CELLS) --out $(OUT)

DRC_DEPS := $(S)/magic_drc.py $(COMMON)
$(R)/drc/row_%.json: $(R)/arrange/row_%.json $(DRC_DEPS)
	$(RUN) drc row_$* --cells $(CELLS) --out $(OUT)
$(R)/drc/array.json: $(R)/arrange/array.json $(DRC_DEPS)
	$(RUN) drc array --cells $(CELLS) --out $(OUT)
$(R)/drc/swalt_%.json: $(call MAG,swalt_%) $(DRC_DEPS)
	$(RUN) drc swalt_$* --cells $(CELLS) --out $(OUT)

# KLayout of a top reads the GDS its Magic run wrote
$(R)/kdrc/%.json: $(R)/drc/%.json $(S)/klayout_drc.py $(S)/kdrc.drc $(S)/extra.drc $(RULES) $(COMMON)
	$(RUN) kdrc $* --cells $(CELLS) --out $(OUT)

LVS_DEPS := $(S)/lvs.py $(S)/netgen_setup.tcl $(COMMON)
$(R)/lvs/row_swalt_%.json: $(R)/arrange/row_swalt_%.json $(ROOT)/cells/%.cdl $(ROOT)/cells/tap.cdl $(LVS_DEPS)
	$(RUN) lvs row_swalt_$* --cells $(CELLS) --out $(OUT)
$(R)/lvs/swalt_%.json: $(call MAG,swalt_%) $(ROOT)/cells/%.cdl $(LVS_DEPS)
	$(RUN) lvs swalt_$* --cells $(CELLS) --out $(OUT)

$(R)/contacts/%.json: $(R)/drc/%.json $(CELLS)/%.report $(S)/contacts.py $(COMMON)
	$(RUN) contacts $* --cells $(CELLS) --out $(OUT)

$(R)/islands/%.json: $(R)/drc/%.json $(S)/islands.py $(COMMON)
	$(RUN) islands $* --cells $(CELLS) --out $(OUT)

$(R)/pex/swalt_%.json: $(call MAG,swalt_%) $(ROOT)/cells/%.cdl $(S)/pex.py $(COMMON)
	$(RUN) pex swalt_$* --cells $(CELLS) --out $(OUT)

$(R)/pexcap/%.json: $(R)/pex/%.json $(S)/pexcap.py $(COMMON)
	$(RUN) pexcap $* --cells $(CELLS) --out $(OUT)

$(R)/nocopy/%.json: $(R)/drc/%.json $(S)/nocopy.py $(S)/nocopy_check.py $(COMMON)
	$(RUN) nocopy $* --cells $(CELLS) --out $(OUT)

clean:
	rm -rf $(OUT) $(addprefix $(R)/,arrange drc kdrc lvs contacts islands pex pexcap nocopy)
