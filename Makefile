# SWALT: one command builds everything (`make`), one tests everything (`make test`).
# Each step also runs alone: make venv | generator | cells | signoff | pex | views | models | characterise |
# kit-comparison | block | science | science-extracted | faults | sizing | slope | hysteresis [NETLIST=schematic|extracted] | ramp | mismatch [NETLIST=...]
# | oscillators | datasheets.
# Steps write under build/; the committed views (views/) change only through `make update-views`.
#
# One make runs the whole build as one graph, JOBS jobs at a time: the sub-makes of signoff/,
# characterisation/, science/ and block/ share its job slots, so a step starts as soon as what it reads is made
# (the block and the science beside sign-off and characterisation) and no core idles while work waits.
# Every tool run is its own target and writes a record, build/record/<step>/<item>.json (record/record.py):
# its verdict, its counts and the hashes of what it read and wrote. The tests read the records.
#
#   venv -> generator -> cells -+-> pex -+-> characterise (Liberty and its checks)
#                               |        +-> signoff (DRC, KLayout, LVS, contacts, islands, pexcap, no-copy)
#                               +-> views (LEF, CDL)
#                               +-> block (committed views + the cells' .mag)
#   venv -> models -+-> characterise
#                   +-> science (science/: sizing, slope, hysteresis, ramp, mismatch on the CDLs of cells/)
#   pex + science -> science-extracted (science/: the bench on the extracted cells, mismatch, layout faults)
#   pex + models -> oscillators (oscillators/: the ring and the relaxation oscillator on their extracted netlists)
#   science-extracted (+ its ss and ff) + oscillators + committed views -> datasheets (datasheet/)
SHELL    := /bin/bash
ROOT     := $(abspath .)
BUILD    := $(ROOT)/build
VENV     := $(ROOT)/.venv
PY       := $(VENV)/bin/python
RULES    := $(ROOT)/rules/sky130_swalt.rules
GEN      := $(BUILD)/generator/swaltgen
# Every cell the generator draws and sign-off checks (layout, LEF, CDL); Liberty and Verilog hold every one
# (characterisation/, its pins and functions from cells/cells.toml); the blocks hold inv_1, tap, tist_k5, tist_k1 and st6 so far.
# ring and relosc are the oscillators of use case 2 (oscillators/: `make oscillators`).
CELLS    := inv_1 tap tist_k5 tist_k1 tist_k1o5 st6 nand2_1 nor2_1 buf_2 ring relosc
MAGS     := $(CELLS:%=$(BUILD)/cells/swalt_%.mag)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS     ?= 2
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(JOBS)
endif
REC      := $(or $(SWALT_RECORD),$(BUILD)/record)
# When a recipe began, for its record (the stage-time table of .ci/run is made from the records).
NOW      := $$(date +%s.%N)

.PHONY: all venv generator cells signoff pex views models characterise block science science-extracted faults sizing slope \
        hysteresis ramp mismatch kit-comparison oscillators science-extracted-ss science-extracted-ff datasheets update-datasheets test test-durations release update-views update-reports kit clean
all: cells signoff views characterise block science science-extracted kit-comparison oscillators datasheets

kit:
	@test -f $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc || \
	  { echo "no SKY130 kit at $(PDK_ROOT)/sky130A (set PDK_ROOT)"; exit 1; }

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	@t0=$(NOW); rm -rf $(VENV) && python3 -m venv $(VENV) && $(VENV)/bin/pip install -q -r requirements.txt && \
	  touch $@ && python3 record/record.py write venv python --verdict pass --started $$t0 --in $< --out $@

generator: $(GEN)
# (+: cmake's make shares our job slots)
$(GEN): $(VENV)/.done generator/CMakeLists.txt $(wildcard generator/src/*)
	+@t0=$(NOW); cmake -S generator -B $(BUILD)/generator -DZ3_DIR=$$($(PY) -c 'import os,z3; print(os.path.dirname(z3.__file__))') >/dev/null && \
	  cmake --build $(BUILD)/generator && \
	  $(PY) record/record.py write generator swaltgen --verdict pass --started $$t0 \
	    --in generator/CMakeLists.txt $(wildcard generator/src/*) --out $@

# One generator run a cell, $(JOBS) at a time; each writes its record $(REC)/cells/swalt_<cell>.json
# (the report's figures; hashes of the CDL, rule table and generator read, the .mag and .report written).
# (in this make, not a sub-make: `views` reads the same files, and two makes would draw a cell twice at
# once). The longest solves first (the oscillators, drawn in parts; st6 and the wide TI-STs), so the cells
# end together.
cells: $(filter %/swalt_relosc.mag %/swalt_ring.mag %/swalt_st6.mag %/swalt_tist_k5.mag %/swalt_tist_k1.mag,$(MAGS)) $(MAGS)
$(BUILD)/cells/swalt_%.mag $(BUILD)/cells/swalt_%.report $(REC)/cells/swalt_%.json: cells/%.cdl $(RULES) $(GEN) generator/record_cell.py
	$(PY) generator/record_cell.py $(GEN) $(RULES) $< $(BUILD)/cells

# Sign-off: one tool run a target (signoff/Makefile), each with its record. pex first, alone: what
# characterisation reads (build/signoff/swalt_<cell>.pex.spice), made by one make before the other starts.
signoff: pex
	$(MAKE) -C signoff all PYTHON=$(PY) NAMES="$(CELLS:%=swalt_%)"
pex: cells kit
	$(MAKE) -C signoff pex PYTHON=$(PY) NAMES="$(CELLS:%=swalt_%)"

# ---- views: CDL and LEF here, Liberty and Verilog from characterisation/. The LEF check writes the
# record lefcheck/swalt; a LEF that fails it is removed. swalt.mag.sha256: digests of the generated
# cells, committed by update-views, so that a test compares CI's generator run with the developer's.
views: $(BUILD)/views/swalt.lef $(BUILD)/views/swalt.cdl $(BUILD)/views/swalt.mag.sha256
$(BUILD)/views/swalt.lef: $(MAGS) views/lef.tcl views/merge_lef.py signoff/check_lef.py $(RULES) | kit
	mkdir -p $(BUILD)/views/lef
	cd $(BUILD)/views/lef && SWALT_CELLDIR=$(BUILD)/cells SWALT_CELLS="$(CELLS:%=swalt_%)" $(MAGIC) $(ROOT)/views/lef.tcl >magic.out 2>&1; \
	  rc=$$?; [ $$rc = 0 ] || { cat magic.out; exit $$rc; }
	$(PY) views/merge_lef.py $(BUILD)/views/lef $(CELLS:%=swalt_%) > $@.tmp
	mv $@.tmp $@
	$(PY) signoff/check_lef.py $@ $(BUILD)/cells --record swalt --quiet || { rm -f $@; exit 1; }
$(BUILD)/views/swalt.mag.sha256: $(MAGS)
	mkdir -p $(BUILD)/views
	cd $(BUILD)/cells && sha256sum $(notdir $(MAGS)) > $@
$(BUILD)/views/swalt.cdl: $(CELLS:%=cells/%.cdl)
	mkdir -p $(BUILD)/views
	cat $^ > $@

# The kit's model sections without their legacy discrete models (characterisation/models.py): every
# ngspice deck loads these (0.1 s a start instead of 8 s). Made once, before the two makes that read them.
models: $(VENV)/.done kit
	$(MAKE) -C characterisation models PY=$(PY)

# Liberty is characterised on the RC-extracted netlists, which sign-off's pex step writes. Every item
# (a cell at a corner, a corner's file, a committed Liberty file's check) is its own make target and
# record, side by side in our job slots, each running one ngspice at a time (JOBS=1 inside an item).
characterise: pex models
	$(MAKE) -C characterisation all PY=$(PY) JOBS=1

# The kit comparison (characterisation/kitcmp.py): our inv_1 and buf_2 beside the kit's, from the GDS sign-off
# writes; its report is characterisation/reports/kit_comparison.md.
kit-comparison: signoff models
	$(MAKE) -C characterisation kit-comparison PY=$(PY) JOBS=1

# The block reads the committed views and the generator's .mag files only: it needs `cells`, not
# `views` or `characterise`.
block: cells kit
	$(MAKE) -C block all NUM_CORES=$(JOBS) PYTHON=$(PY)

# ---- use case 1 (science/): sizing, n, hysteresis onsets by two methods, mismatch, faults. Outputs under
# build/hysteresis and build/reports. On the CDLs of cells/ (`science`) it needs only the model entries
# and starts early; on the extracted cells (`science-extracted`) it needs pex, and runs after `science`
# (what both read, such as n from slope, is made once, by one make of science/).
# `make hysteresis|ramp|mismatch NETLIST=schematic|extracted` runs one step alone; `CORNER=ss|ff` runs the
# extracted hysteresis and ramp at that corner (records hysteresis/extracted_<corner>, ramp/...).
NETLIST ?= schematic
CORNER  ?= tt
SCI      = $(MAKE) -C science PY=$(PY)
science: models
	$(SCI) JOBS=1 all
science-extracted: science pex
	$(SCI) JOBS=1 extracted
sizing slope: models
	$(SCI) JOBS=$(JOBS) $@
hysteresis ramp mismatch: models $(if $(filter extracted,$(NETLIST)),pex)
	@case "$(NETLIST)" in schematic|extracted) ;; *) echo "$@: NETLIST must be schematic or extracted" >&2; exit 2;; esac
	@case "$(NETLIST)/$(CORNER)/$@" in */tt/*|extracted/ss/[hr]*|extracted/ff/[hr]*|schematic/ss/h*|schematic/ff/h*) ;; \
	  *) echo "$@: CORNER=$(CORNER) runs hysteresis (both netlists) and ramp (extracted) only" >&2; exit 2;; esac
	$(SCI) JOBS=$(JOBS) CORNER=$(CORNER) $@-$(NETLIST)
faults: science-extracted

# ---- use case 2 (oscillators/): swalt_ring and swalt_relosc oscillate on their extracted netlists from
# 1.8 V down to their stated lowest VDD at tt, ss and ff (frequency, swing, current), node A's capacitance,
# and the report (oscillators/report.md is its committed copy).
oscillators: pex models
	$(MAKE) -C oscillators all PY=$(PY)

# Datasheets (datasheet/): a half page a cell from the committed Liberty files and LEF, the bench's records on
# the extracted cells at tt, ss and ff (the ss and ff runs, one sub-make a corner, side by side) and the
# oscillator stage's records (osc/<cell>_<corner>, osc/<cell>_enstart, osc/swalt_relosc_cap).
science-extracted-ss science-extracted-ff: science-extracted-%: science-extracted
	$(SCI) JOBS=1 CORNER=$* hysteresis-extracted ramp-extracted
datasheets: science-extracted-ss science-extracted-ff oscillators
	$(MAKE) -C datasheet all PY=$(PY)
update-datasheets: datasheets
	$(MAKE) -C datasheet views PY=$(PY)

# Copy the fresh reports of the science over the committed ones in science/reports/, and the oscillators' report
# over oscillators/report.md.
update-reports: science science-extracted oscillators
	$(SCI) JOBS=$(JOBS) extracted-corners
	mkdir -p science/reports
	cp $(BUILD)/reports/sizing.md science/reports/sizing.md
	cp $(BUILD)/hysteresis/slope.md science/reports/slope.md
	cp $(BUILD)/hysteresis/schematic_tt_027C.md science/reports/hysteresis_schematic.md
	cp $(BUILD)/hysteresis/mismatch_schematic_x1.md science/reports/mismatch_schematic.md
	cp $(BUILD)/hysteresis/mismatch_extracted.md science/reports/mismatch_extracted.md
	cp $(BUILD)/reports/faults.md science/reports/faults.md
	cp $(BUILD)/reports/hysteresis_extracted_corners.md science/reports/hysteresis_extracted.md
	$(MAKE) -C oscillators update-report PY=$(PY)

# Copy the regenerated views over the committed ones (a developer's step, never CI's).
update-views: views characterise
	cp $(BUILD)/views/swalt.lef views/lef/swalt.lef
	cp $(BUILD)/views/swalt.mag.sha256 views/mag/swalt.mag.sha256
	cp $(BUILD)/views/swalt.cdl views/cdl/swalt.cdl
	$(MAKE) -C characterisation views PY=$(PY) JOBS=$(JOBS)
	$(MAKE) update-datasheets

# The tests read the records `make` wrote; pytest-xdist runs them on JOBS workers, one test handed out at a
# time, longest first (tests/durations.json), so the workers finish together.
test: all
	rm -f $(BUILD)/test-spans.tsv
	$(PY) -m pytest -q -rfE -n $(JOBS) --dist load --maxschedchunk 1 --test-spans=$(BUILD)/test-spans.tsv \
	  $(PYTEST_ARGS) tests

# Each test's seconds from the last `make test`, to order the next one (a developer's step).
test-durations:
	$(PY) tests/durations.py $(BUILD)/test-spans.tsv tests/durations.json

release:
	@rows=$$(grep -cE '^\|[^-]' UNMET.md); rows=$$((rows-1)); \
	if [ $$rows -gt 0 ]; then echo "release refused: UNMET.md has $$rows row(s)"; exit 1; fi
	@echo "release: UNMET.md is empty"

clean:
	rm -rf $(BUILD)
