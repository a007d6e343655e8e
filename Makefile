# SWALT: one command builds everything (`make`), one tests everything (`make test`).
# Each step also runs alone: make venv | generator | cells | signoff | views | characterise | block.
# Steps write under build/; the committed views (views/) change only through `make update-views`.
SHELL    := /bin/bash
ROOT     := $(abspath .)
BUILD    := $(ROOT)/build
VENV     := $(ROOT)/.venv
PY       := $(VENV)/bin/python
RULES    := $(ROOT)/rules/sky130_swalt.rules
GEN      := $(BUILD)/generator/swaltgen
CELLS    := inv_1 tap
MAGS     := $(CELLS:%=$(BUILD)/cells/swalt_%.mag)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS     ?= 2

.PHONY: all venv generator cells signoff views characterise block test release update-views kit clean
all: cells signoff views characterise block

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

cells: $(MAGS)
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

# Liberty is characterised on the RC-extracted netlist, which sign-off's pex step writes.
characterise: cells kit
	$(MAKE) -C signoff pex PYTHON=$(PY)
	$(MAKE) -C characterisation all PY=$(PY) JOBS=$(JOBS)

block: views characterise kit
	$(MAKE) -C block all NUM_CORES=$(JOBS) PYTHON=$(PY)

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
