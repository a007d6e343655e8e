# SWALT characterisation: Liberty from our own ngspice runs, the Verilog model and their checks, and the
# kit's model entries every deck loads (use case 1's science is in science/). Every step writes a record
# (record/record.py), $(REC)/<step>/<item>.json, and the record is the make target: `make -j N` runs
# the items side by side, a failed item leaves no record and runs again, and the tests read the records
# instead of running a step twice.
#
#   make -C characterisation all      models lib check-lib libcheck check-arc check-verilog func
#   and each of these alone; `make -C characterisation libcheck LIB=<f.lib>` checks any Liberty file.
#
#   step/item               what
#   models/sky130           the kit's model sections without their legacy models (models.py), build/models
#   timescale/<corner>      the corner's time scale (timescale.py): 1 at a block corner, else how much slower
#                           the unit inverter drives there, on a 1-2-5 step -> build/char/timescale/<corner>.json
#   charcell/<corner>.<cell> one cell at one corner (char.py): does it switch, and its figures; an oscillator's
#                           static state (leakage, output level) and input capacitance -> build/char/cells/<corner>/<cell>.json
#   lib/<corner>            the corner's Liberty from those (libwrite.py) -> build/char/lib/swalt_<corner>.lib
#   libcmp/<corner>         committed views/lib vs the fresh Liberty, every figure (libcmp.py)
#   libcheck/swalt_<corner> the independent bench on a committed Liberty file (libcheck.py), with its simulations
#   libcheck/libbench_<c>   the same on the bench's own test case tests/cases/libbench_<c>.lib (the damage
#                           tests of tests/test_libcheck.py judge copies against its simulations)
#   arc/swalt_<corner>      the mission's arc gate on a committed Liberty file (arc.py), centre and [0][0] kept
#   arc/libbench_<c>        the same on the bench's test case
#   verilog/swalt_cells     specify delays of the committed Verilog from the Liberty, and regenerated equal
#   func/<corner>.<cell>    every logic cell's extracted netlist against its Verilog model at the corner (func.py),
#                           or, where the corner's committed Liberty says the cell does not switch, the stated
#                           DC test of its reason; also at func.py's datasheet corners (DATASHEET_CORNERS); an
#                           oscillator: the DC test of its static state, and its model in Icarus
#   timescale/<corner>      of a datasheet corner too (func.py --timescale, timescale.py's procedure)
#   func/swalt_tap          the tap, extracted by Magic here: its pins, no DC current between them (tt, ss)
#   kitcmp/extract          our cells' sign-off GDS and the kit's inv_1/buf_2 extracted by our Magic run (kitcmp.py)
#   kitcmp/devices          drain currents of the devices at both kits' unit W/L, combined and older models
#   kitcmp/inv_1, buf_2     a pair: area, FO4, energy, leakage at 1.8/0.4/0.2 V; the bench's sanity check
#   kitcmp/report           build/kitcmp/kit_comparison.md (committed as reports/kit_comparison.md by
#                           `make -C characterisation update-kit-report`)
#
#   PEXDIR   folder of the Magic-extracted R+C netlists <cell>.pex.spice, which every step reads
#   GDSDIR   the GDS sign-off's drc step writes (the kit comparison extracts ours from it)
#   PEX      extracted netlist for the functional check
#   MAGDIR   generator output holding <cell>.mag (cell widths for the area)
#   JOBS     ngspice runs at once inside one step (the top Makefile runs steps side by side, -j $(JOBS)
#            with JOBS=1 here);  VLOW  supply of the low-VDD sweep (V)

ROOT    := $(abspath ..)
OUT     := $(ROOT)/build/char
PY      ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
REC     := $(or $(SWALT_RECORD),$(ROOT)/build/record)
PEX     ?= $(ROOT)/build/signoff/swalt_inv_1.pex.spice
PEXDIR  ?= $(ROOT)/build/signoff
MAGDIR  ?= $(ROOT)/build/cells
JOBS    ?= 2
# VLOW as func.py's VLOW: the lowest 50 mV step at which all three corners pass (ff -40 C fails below it)
VLOW    ?= 0.35
# The spec's [[lib_corner]] list: the three block corners, then the low-supply ones (a time scale each,
# timescale.py)
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_025C_0v40 ss_025C_0v40 tt_025C_0v20 tt_025C_0v06
# the cells with logic, and the oscillators, from cells/cells.toml (the tap has no figures to measure): each is
# characterised and checked at every corner, an oscillator by procedures of its own (char.py, func.py)
LOGIC   := $(shell $(PY) $(CURDIR)/celltable.py logic)
OSC     := $(shell $(PY) $(CURDIR)/celltable.py oscillator)
MEASURED := $(LOGIC) $(OSC)
LIBS    := $(foreach c,$(CORNERS),$(OUT)/lib/swalt_$(c).lib)
VIEWLIB := $(ROOT)/views/lib
VIEWV   := $(ROOT)/views/verilog/swalt_cells.v
VIEWS   := $(notdir $(basename $(wildcard $(VIEWLIB)/swalt_*.lib)))
CASEDIR := $(ROOT)/tests/cases
CASES   := $(notdir $(basename $(wildcard $(CASEDIR)/libbench_*.lib)))
PEXES   := $(sort $(PEX) $(wildcard $(PEXDIR)/swalt_*.pex.spice))
SPEC    := $(or $(SWALT_SPEC),$(ROOT)/../shared/spec/swalt.toml)
RULES   := $(ROOT)/rules/sky130_swalt.rules $(ROOT)/rules/rules.py
HERE    := $(CURDIR)
# What each step reads of ours (its record lists the same and more, hashed)
RECSRC   := $(HERE)/recorded.py $(HERE)/models.py
TABLE    := $(ROOT)/cells/cells.toml $(HERE)/celltable.py
CHARSRC  := $(HERE)/char.py $(HERE)/common.py $(wildcard $(HERE)/templates/*.sp) $(RULES) $(RECSRC) $(TABLE)
# func and the models read each cell's pins from its CDL as well (celltable.py)
TABLESRC := $(TABLE) $(wildcard $(ROOT)/cells/*.cdl)
FUNCSRC  := $(HERE)/func.py $(HERE)/common.py $(HERE)/libparse.py $(wildcard $(HERE)/templates/*.sp) $(TABLESRC) $(RECSRC)
VERSRC   := $(HERE)/verilog.py $(HERE)/libparse.py $(TABLESRC)
BENCHSRC := $(wildcard $(HERE)/libbench/*.py) $(RECSRC)

# The kit's model sections the decks use (models.py); every deck step depends on them.
MODELDIR := $(or $(SWALT_MODELS),$(ROOT)/build/models)
SECTIONS := tt ss ff sf fs tt_mm
KITLIB   := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
MODELS   := $(REC)/models/sky130.json

.PHONY: all check models lib cells views verilog func check-lib check-arc check-verilog \
        libcheck kit-comparison update-kit-report clean
# A failed step leaves no record (its target), so it runs again.
.DELETE_ON_ERROR:
all: lib check
check: check-lib libcheck check-arc check-verilog func

$(PEXDIR)/swalt_%.pex.spice:
	@echo "missing $@: the extracted netlist comes from signoff (make pex)" >&2; exit 1
$(PEX):
	@echo "missing $@: the extracted netlist comes from signoff (make -C signoff), or pass PEX=/NETLIST=" >&2; exit 1
$(KITLIB):
	@echo "no SKY130 kit: $@ not found (set PDK_ROOT)" >&2; exit 1

models: $(MODELS)
$(MODELS) $(SECTIONS:%=$(MODELDIR)/sky130_%.spice) &: $(KITLIB) $(RECSRC)
	$(PY) models.py --out $(MODELDIR) --record sky130 $(SECTIONS)

# One item a (corner, cell), JOBS decks at a time inside it; the longest first, so the corners end together.
cells: $(foreach c,$(CORNERS),$(foreach n,$(MEASURED),$(REC)/charcell/$(c).$(n).json))
define CORNER_RULES
$(REC)/timescale/$(1).json: $(PEXDIR)/swalt_inv_1.pex.spice $(HERE)/timescale.py $(CHARSRC) $(MODELS)
	$$(PY) timescale.py --corner $(1) --netlist $$< --out $(OUT)/timescale/$(1).json --rundir $(OUT)/timescale/runs \
	    --record $(1)
$(REC)/charcell/$(1).%.json: $(PEXDIR)/%.pex.spice $(CHARSRC) $(MAGDIR)/%.mag $(MODELS) $(REC)/timescale/$(1).json
	$$(PY) char.py --cell $$* --corner $(1) --netlist $$< --magdir $(MAGDIR) --out $(OUT)/cells/$(1)/$$*.json \
	    --timescale $(OUT)/timescale/$(1).json --rundir $(OUT)/runs --jobs $(JOBS) --record $(1).$$*
$(REC)/lib/$(1).json: $(foreach n,$(MEASURED),$(REC)/charcell/$(1).$(n).json) $(HERE)/libwrite.py $(CHARSRC) \
    $(MAGDIR)/swalt_tap.mag $(REC)/timescale/$(1).json
	$$(PY) libwrite.py --corner $(1) --fragments $(OUT)/cells/$(1) --magdir $(MAGDIR) --out $(OUT)/lib/swalt_$(1).lib \
	    --timescale $(OUT)/timescale/$(1).json --record $(1)
endef
$(foreach c,$(CORNERS),$(eval $(call CORNER_RULES,$(c))))
lib: $(CORNERS:%=$(REC)/lib/%.json)
$(LIBS): $(OUT)/lib/swalt_%.lib: $(REC)/lib/%.json

# Install the fresh Liberty as the committed views, and the Verilog made from it.
views: lib
	mkdir -p $(VIEWLIB) $(dir $(VIEWV))
	cp $(LIBS) $(VIEWLIB)/
	$(PY) verilog.py $(VIEWLIB)/swalt_tt_025C_1v80.lib $(VIEWV)

verilog: $(OUT)/verilog/swalt_cells.v
$(OUT)/verilog/swalt_cells.v: $(VIEWLIB)/swalt_tt_025C_1v80.lib $(VERSRC)
	mkdir -p $(dir $@)
	$(PY) verilog.py $< $@

# (3) Every logic cell's extracted netlist against its committed Verilog model (simulated by Icarus) at
# every corner, one item a cell and corner, each reading its own pex netlist; where the corner's committed
# Liberty says the cell does not switch, the reason's stated DC test on the netlist is the check recorded
# there. swalt_inv_1 adds the low-VDD up/down sweep proved against a slow ramp. The tap: extracted here,
# its DC check. The datasheet corners (func.py's DATASHEET_CORNERS, cell:corner): the cells that switch at
# no block corner, against their models where their datasheet says they work; each corner's time scale
# measured by func.py --timescale the way timescale.py measures a Liberty corner's (item timescale/<corner>).
FUNCCORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_025C_0v20 tt_025C_0v06
FUNCEXTRA   := $(shell $(PY) $(CURDIR)/func.py --datasheet-corners)
EXTRACORNERS := $(sort $(foreach x,$(FUNCEXTRA),$(word 2,$(subst :, ,$(x)))))
FUNCS := $(foreach k,$(FUNCCORNERS),$(MEASURED:%=$(REC)/func/$(k).%.json)) $(REC)/func/swalt_tap.json \
    $(foreach x,$(FUNCEXTRA),$(REC)/func/$(word 2,$(subst :, ,$(x))).$(word 1,$(subst :, ,$(x))).json)
func: $(FUNCS)
define FUNC_RULE
$(REC)/func/$(2).$(1).json: $(PEXDIR)/$(1).pex.spice $(VIEWLIB)/swalt_$(2).lib $(VIEWV) $(FUNCSRC) $(MODELS) \
    $(REC)/timescale/$(2).json
	$(PY) func.py --cell $(1) --netlist $(PEXDIR)/$(1).pex.spice --corners $(2) --libdir $(VIEWLIB) \
	    --verilog $(VIEWV) --rundir $(OUT)/func/runs/$(2).$(1) --report $(OUT)/func/$(2).$(1).txt \
	    --jobs $(JOBS) --vlow $(VLOW) --timescale-dir $(OUT)/timescale --record $(2).$(1)
endef
$(foreach c,$(MEASURED),$(foreach k,$(FUNCCORNERS),$(eval $(call FUNC_RULE,$(c),$(k)))))
# a datasheet corner: no Liberty file; the swing and time scale func.py's table states
define FUNC_EXTRA_RULE
$(REC)/func/$(2).$(1).json: $(PEXDIR)/$(1).pex.spice $(VIEWV) $(FUNCSRC) $(MODELS) $(REC)/timescale/$(2).json
	$(PY) func.py --cell $(1) --netlist $(PEXDIR)/$(1).pex.spice --corners $(2) \
	    --verilog $(VIEWV) --rundir $(OUT)/func/runs/$(2).$(1) --report $(OUT)/func/$(2).$(1).txt \
	    --jobs $(JOBS) --timescale-dir $(OUT)/timescale --record $(2).$(1)
endef
$(foreach x,$(FUNCEXTRA),$(eval $(call FUNC_EXTRA_RULE,$(word 1,$(subst :, ,$(x))),$(word 2,$(subst :, ,$(x))))))
define FUNC_TIMESCALE_RULE
$(REC)/timescale/$(1).json: $(PEXDIR)/swalt_inv_1.pex.spice $(HERE)/timescale.py $(FUNCSRC) $(CHARSRC) $(MODELS)
	$$(PY) func.py --timescale $(1) --netlist $$< --out $(OUT)/timescale/$(1).json --rundir $(OUT)/timescale/runs \
	    --record $(1)
endef
$(foreach k,$(EXTRACORNERS),$(eval $(call FUNC_TIMESCALE_RULE,$(k))))
$(REC)/func/swalt_tap.json: $(MAGDIR)/swalt_tap.mag $(FUNCSRC) $(ROOT)/signoff/tools.py $(MODELS)
	$(PY) func.py --tap --magdir $(MAGDIR) --rundir $(OUT)/func/runs/swalt_tap --report $(OUT)/func/swalt_tap.txt \
	    --jobs $(JOBS) --record swalt_tap

# (a) committed Liberty vs fresh characterisation, every figure.
check-lib: $(CORNERS:%=$(REC)/libcmp/%.json)
$(REC)/libcmp/%.json: $(REC)/lib/%.json $(VIEWLIB)/swalt_%.lib $(HERE)/libcmp.py $(HERE)/libparse.py $(RECSRC)
	$(PY) libcmp.py $(VIEWLIB)/swalt_$*.lib $(OUT)/lib/swalt_$*.lib --record $*

# (b) one arc a cell of every committed Liberty re-simulated on the independent bench (arc.py); [0][0]
# is simulated too and kept in the record for the tests of the 2 ps edge.
ARC = $(PY) arc.py --lib $< --pexdir $(PEXDIR) --rundir $(OUT)/arc/$(notdir $(basename $<)) --also 0,0 \
    --jobs $(JOBS) --record $(notdir $(basename $<))
check-arc: $(VIEWS:%=$(REC)/arc/%.json) $(CASES:%=$(REC)/arc/%.json)
$(REC)/arc/%.json: $(VIEWLIB)/%.lib $(PEXES) $(HERE)/arc.py $(BENCHSRC) $(MODELS)
	$(ARC)
$(REC)/arc/libbench_%.json: $(CASEDIR)/libbench_%.lib $(PEXES) $(HERE)/arc.py $(BENCHSRC) $(MODELS)
	$(ARC)

# Independent Liberty bench: every committed Liberty file against fresh simulations at its own corner
# (recorded, simulations kept); or LIB= any file (absolute, or relative to the project root), not recorded.
# A figure UNMET.md names as not yet met (`libcheck <file>: <kind> <where>`) is judged and printed, and reported as
# expected to fail; any other failure stops make.
UNMET   := $(ROOT)/UNMET.md
LIBCHECK = $(PY) libcheck.py --lib $< --pexdir $(PEXDIR) --jobs $(JOBS) --rundir $(OUT)/libcheck/$(notdir $(basename $<)) \
    --unmet $(UNMET) --record $(notdir $(basename $<))
ifeq ($(LIB),)
libcheck: $(VIEWS:%=$(REC)/libcheck/%.json) $(CASES:%=$(REC)/libcheck/%.json)
else
LIBFILE  = $(if $(filter /%,$(LIB)),$(LIB),$(ROOT)/$(LIB))
libcheck: $(MODELS)
	$(PY) libcheck.py --lib $(LIBFILE) --pexdir $(PEXDIR) --jobs $(JOBS) \
	    --rundir $(OUT)/libcheck/$(notdir $(basename $(LIB)))-$(shell echo $(LIBFILE) | cksum | cut -d' ' -f1)
endif
$(REC)/libcheck/%.json: $(VIEWLIB)/%.lib $(PEXES) $(HERE)/libcheck.py $(BENCHSRC) $(SPEC) $(MODELS) $(UNMET)
	$(LIBCHECK)
$(REC)/libcheck/libbench_%.json: $(CASEDIR)/libbench_%.lib $(PEXES) $(HERE)/libcheck.py $(BENCHSRC) $(SPEC) $(MODELS) \
    $(UNMET)
	$(LIBCHECK)

# (d) specify delays of the committed Verilog equal those the committed Liberty gives, and the
# committed model equals the regenerated one.
check-verilog: $(REC)/verilog/swalt_cells.json
$(REC)/verilog/swalt_cells.json: $(VIEWLIB)/swalt_tt_025C_1v80.lib $(VIEWV) $(VERSRC) $(RECSRC)
	$(PY) verilog.py --check $(VIEWLIB)/swalt_tt_025C_1v80.lib $(VIEWV) --fresh $(OUT)/verilog/swalt_cells.v \
	    --record swalt_cells

# The kit comparison (kitcmp.py, fo4lib.py, kitreport.py): swalt_inv_1 and swalt_buf_2 beside the kit's inv_1 and
# buf_2, each item a record kitcmp/<item>; the pairs see our Liberty files at 1.8, 0.4 and 0.2 V as they appear.
GDSDIR   ?= $(ROOT)/build/signoff/gds
KITOUT   := $(ROOT)/build/kitcmp
KITREF   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KITPAIRS := inv_1 buf_2
KITSRC   := $(HERE)/kitcmp.py $(HERE)/fo4lib.py $(HERE)/libparse.py $(HERE)/common.py $(wildcard $(HERE)/templates/*.sp) \
    $(TABLESRC) $(RECSRC)
KITLIBS  := $(wildcard $(foreach v,1v80 0v40 0v20,$(VIEWLIB)/swalt_tt_025C_$(v).lib))
KITCMP    = $(PY) kitcmp.py --out $(KITOUT) --jobs $(JOBS)
kit-comparison: $(REC)/kitcmp/report.json
$(GDSDIR)/swalt_%.gds:
	@echo "missing $@: the GDS comes from sign-off's drc step (make signoff)" >&2; exit 1
$(REC)/kitcmp/extract.json: $(KITPAIRS:%=$(GDSDIR)/swalt_%.gds) $(KITREF)/gds/sky130_fd_sc_hd.gds $(KITSRC) \
    $(ROOT)/signoff/pex.py $(ROOT)/signoff/tools.py
	$(KITCMP) extract --gdsdir $(GDSDIR) --record extract
$(REC)/kitcmp/devices.json: $(REC)/kitcmp/extract.json $(KITSRC) $(MODELS)
	$(KITCMP) devices --record devices
$(KITPAIRS:%=$(REC)/kitcmp/%.json): $(REC)/kitcmp/%.json: $(REC)/kitcmp/devices.json $(REC)/kitcmp/extract.json \
    $(KITSRC) $(KITLIBS) $(KITREF)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(ROOT)/views/lef/swalt.lef $(MODELS)
	$(KITCMP) pair $* --record $*
$(REC)/kitcmp/report.json: $(KITPAIRS:%=$(REC)/kitcmp/%.json) $(HERE)/kitreport.py $(KITSRC)
	$(KITCMP) report --record report
# Install the fresh report as the committed one (a developer's step; the tests compare the two).
update-kit-report: kit-comparison
	mkdir -p $(HERE)/reports
	cp $(KITOUT)/kit_comparison.md $(HERE)/reports/kit_comparison.md

clean:
	rm -rf $(OUT) $(MODELDIR) $(KITOUT) $(addprefix $(REC)/,models timescale charcell lib libcmp libcheck arc verilog func kitcmp)
