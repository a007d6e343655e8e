# SWALT oscillators (use case 2 of the request): the acceptance of swalt_relosc and swalt_ring on their extracted
# netlists, whether each starts with EN high and no EN edge, the capacitance of the relaxation oscillator's node A,
# and the report. Every item writes a record
# (record/record.py), $(REC)/osc/<item>.json, and the record is the make target: `make -j N` runs the items
# side by side, a failed item leaves no record and runs again, and the tests read the records.
#
#   make -C oscillators all          the six acceptance items, the two EN-high starts, the capacitance, the report
#   make -C oscillators update-report    copy the fresh report over the committed oscillators/report.md
#   make -C oscillators stated-draft     a draft of stated.toml's tables from the last run (a developer's step)
#
#   step/item                 what
#   osc/<cell>_<corner>       osc.py run: one ngspice session walks stated.toml's VDD grid (1.8 V .. 60 mV) on the
#                             cell's extracted netlist at tt, ss or ff, 25 C: frequency over >= 5 periods, swing
#                             of Y, supply current; judged against stated.toml (lowest VDD, swing bound,
#                             frequency band) -> build/oscillators/<item>.json
#   osc/<cell>_enstart        osc.py enstart: one ngspice session a cell, tt, 1.8 V and 100 mV: the DC point with EN
#                             high, then a transient from it with EN high throughout (no EN edge), as long as the
#                             bench's rule makes it for the stated period: does the cell leave that point and give
#                             >= 5 periods? -> build/oscillators/<cell>_enstart.json (the report's reason for EN)
#   osc/swalt_relosc_cap      osc.py cap: C of node A against VDD (AC, the loop open) on the extracted netlist,
#                             and the capacitor's gate area -> build/oscillators/swalt_relosc_cap.json
#   osc/report                report.py: build/oscillators/report.md from the records above
#
#   PEXDIR   folder of the extracted R+C netlists swalt_<cell>.pex.spice (sign-off's pex step writes them)
#   OUT      folder of the measurements, runs and report (build/oscillators)

ROOT    := $(abspath ..)
PY      ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
REC     := $(or $(SWALT_RECORD),$(ROOT)/build/record)
HERE    := $(CURDIR)
OUT     ?= $(ROOT)/build/oscillators
PEXDIR  ?= $(ROOT)/build/signoff
CHARDIR := $(ROOT)/characterisation
MODELS  := $(REC)/models/sky130.json
CELLS   := swalt_relosc swalt_ring
CORNERS := tt ss ff
SRC     := $(HERE)/osc.py $(ROOT)/science/hysteresis.py $(CHARDIR)/models.py $(CHARDIR)/recorded.py $(ROOT)/record/record.py
ITEMS   := $(foreach c,$(CELLS),$(CORNERS:%=$(c)_%))

.PHONY: all items enstart cap report update-report stated-draft clean
# A failed item leaves no record (its target), so it runs again.
.DELETE_ON_ERROR:
all: items enstart cap report

$(PEXDIR)/swalt_%.pex.spice:
	@echo "missing $@: the extracted netlist comes from sign-off (make pex at the top)" >&2; exit 1
# Made by characterisation's models step (the top make runs it first).
$(MODELS):
	$(MAKE) -C $(CHARDIR) models PY=$(PY)

# The relaxation oscillator's items first: their low-VDD points run longest.
items: $(ITEMS:%=$(REC)/osc/%.json)
define ITEM_RULE
$(REC)/osc/$(1)_$(2).json: $(PEXDIR)/$(1).pex.spice $(HERE)/stated.toml $(SRC) $(MODELS)
	$$(PY) osc.py run --cell $(1) --corner $(2) --netlist $(PEXDIR)/$(1).pex.spice --stated $(HERE)/stated.toml \
	    --out $(OUT) --record $(1)_$(2)
endef
$(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(eval $(call ITEM_RULE,$(c),$(k)))))

enstart: $(CELLS:%=$(REC)/osc/%_enstart.json)
define ENSTART_RULE
$(REC)/osc/$(1)_enstart.json: $(PEXDIR)/$(1).pex.spice $(HERE)/stated.toml $(SRC) $(MODELS)
	$$(PY) osc.py enstart --cell $(1) --netlist $(PEXDIR)/$(1).pex.spice --stated $(HERE)/stated.toml \
	    --out $(OUT) --record $(1)_enstart
endef
$(foreach c,$(CELLS),$(eval $(call ENSTART_RULE,$(c))))

cap: $(REC)/osc/swalt_relosc_cap.json
$(REC)/osc/swalt_relosc_cap.json: $(PEXDIR)/swalt_relosc.pex.spice $(SRC) $(MODELS)
	$(PY) osc.py cap --netlist $< --out $(OUT) --record swalt_relosc_cap

report: $(REC)/osc/report.json
$(REC)/osc/report.json $(OUT)/report.md &: $(ITEMS:%=$(REC)/osc/%.json) $(CELLS:%=$(REC)/osc/%_enstart.json) \
        $(REC)/osc/swalt_relosc_cap.json \
        $(HERE)/report.py $(SRC)
	$(PY) report.py report --out $(OUT)/report.md --record report

update-report: report
	cp $(OUT)/report.md $(HERE)/report.md

stated-draft:
	$(PY) report.py stated-draft --results $(OUT) --out $(OUT)/stated.toml

clean:
	rm -rf $(OUT) $(REC)/osc
