# SWALT: one command builds everything (`make`), one tests everything (`make test`).
# Each step also runs alone: make venv | generator | cells | signoff | views | characterise | block |
# sizing | slope | hysteresis [NETLIST=schematic|extracted] | ramp | mismatch [NETLIST=...] (the science).
# Steps write under build/; the committed views (views/) change only through `make update-views`.
SHELL    := /bin/bash
ROOT     := $(abspath .)
BUILD    := $(ROOT)/build
VENV     := $(ROOT)/.venv
PY       := $(VENV)/bin/python
RULES    := $(ROOT)/rules/sky130_swalt.rules
GEN      := $(BUILD)/generator/swaltgen
# Every cell the generator draws and sign-off checks (layout, LEF, CDL). Liberty, Verilog and the block
# hold inv_1 and tap so far (characterisation/, block/); the other cells' Liberty is issue 8's.
CELLS    := inv_1 tap tist_k5 tist_k1 tist_k1o5 st6 nand2_1 nor2_1 buf_2
MAGS     := $(CELLS:%=$(BUILD)/cells/swalt_%.mag)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS     ?= 2

.PHONY: all venv generator cells mags signoff views characterise block science sizing slope hysteresis ramp mismatch \
        test release update-views update-reports kit clean
all: cells signoff views characterise block science

kit:
	@test -f $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc || \
	  { echo "no SKY130 kit at $(PDK_ROOT)/sky130A (set PDK_ROOT)"; exit 1; }

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

generator: $(GEN)
$(GEN): $(VENV)/.done generator/CMakeLists.txt $(wildcard generator/src/*)
	cmake -S generator -B $(BUILD)/generator -DZ3_DIR=$$($(PY) -c 'import os,z3; print(os.path.dirname(z3.__file__))') >/dev/null
	cmake --build $(BUILD)/generator -j $(JOBS)

# One generator run a cell, $(JOBS) at a time.
cells: $(GEN)
	$(MAKE) -j $(JOBS) mags
mags: $(MAGS)
$(BUILD)/cells/swalt_%.mag: cells/%.cdl $(RULES) $(GEN)
	$(GEN) --rules $(RULES) --cdl $< --out $(BUILD)/cells >/dev/null
	@cat $(BUILD)/cells/swalt_$*.report | head -8

signoff: cells kit
	$(MAKE) -C signoff all PYTHON=$(PY)

# ---- views: CDL and LEF here, Liberty and Verilog from characterisation/
views: $(BUILD)/views/swalt.lef $(BUILD)/views/swalt.cdl
$(BUILD)/views/swalt.lef: $(MAGS) views/lef.tcl $(RULES) | kit
	mkdir -p $(BUILD)/views/lef
	cd $(BUILD)/views/lef && SWALT_CELLDIR=$(BUILD)/cells SWALT_CELLS="$(CELLS:%=swalt_%)" $(MAGIC) $(ROOT)/views/lef.tcl >magic.out 2>&1; \
	  rc=$$?; [ $$rc = 0 ] || { cat magic.out; exit $$rc; }
	$(PY) views/merge_lef.py $(BUILD)/views/lef $(CELLS:%=swalt_%) > $@.tmp
	$(PY) signoff/check_lef.py $@.tmp $(BUILD)/cells | tail -1
	mv $@.tmp $@
$(BUILD)/views/swalt.cdl: $(CELLS:%=cells/%.cdl)
	mkdir -p $(BUILD)/views
	cat $^ > $@

# Liberty is characterised on the RC-extracted netlist, which sign-off's pex step writes. Every item
# (corner, committed Liberty file, check) is its own make target and record: $(JOBS) side by side,
# each running one ngspice at a time.
characterise: cells kit
	$(MAKE) -C signoff pex PYTHON=$(PY)
	$(MAKE) -C characterisation -j $(JOBS) all PY=$(PY) JOBS=1

block: views characterise kit
	$(MAKE) -C block all NUM_CORES=$(JOBS) PYTHON=$(PY)

# ---- use case 1 (characterisation/): sizing, n, hysteresis onsets by two methods, mismatch. Outputs
# under build/hysteresis and build/reports. NETLIST=schematic (hand-written CDLs) or extracted (step 4).
NETLIST ?= schematic
CHAR     = $(MAKE) -C characterisation PY=$(PY)
science: $(VENV)/.done kit
	$(CHAR) -j $(JOBS) JOBS=1 science
sizing slope ramp: $(VENV)/.done kit
	$(CHAR) JOBS=$(JOBS) $@
hysteresis mismatch: $(VENV)/.done kit
	@case "$(NETLIST)" in schematic|extracted) ;; *) echo "$@: NETLIST must be schematic or extracted" >&2; exit 2;; esac
	$(CHAR) JOBS=$(JOBS) $@-$(NETLIST)

# Copy the fresh reports of the science over the committed ones in characterisation/reports/.
update-reports: science
	mkdir -p characterisation/reports
	cp $(BUILD)/reports/sizing.md characterisation/reports/sizing.md
	cp $(BUILD)/hysteresis/slope.md characterisation/reports/slope.md
	cp $(BUILD)/hysteresis/schematic_tt_027C.md characterisation/reports/hysteresis_schematic.md
	cp $(BUILD)/hysteresis/mismatch_schematic_x1.md characterisation/reports/mismatch_schematic.md

# Copy the regenerated views over the committed ones (a developer's step, never CI's).
update-views: views characterise
	cp $(BUILD)/views/swalt.lef views/lef/swalt.lef
	cp $(BUILD)/views/swalt.cdl views/cdl/swalt.cdl
	$(MAKE) -C characterisation views PY=$(PY) JOBS=$(JOBS)

test: all
	$(PY) -m pytest -q -rfE $(PYTEST_ARGS) tests

release:
	@rows=$$(grep -cE '^\|[^-]' UNMET.md); rows=$$((rows-1)); \
	if [ $$rows -gt 0 ]; then echo "release refused: UNMET.md has $$rows row(s)"; exit 1; fi
	@echo "release: UNMET.md is empty"

clean:
	rm -rf $(BUILD)
