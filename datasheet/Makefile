# SWALT datasheets: a half page a cell (datasheet.py), views/datasheet/<cell>.md and its PNG plots, from
# the committed Liberty files of the spec's corners, cells/cells.toml and the records of science's
# hysteresis bench and ramp on the extracted cells at tt, ss and ff; the oscillators' pages also from the
# committed LEF, their schematics and the oscillator stage's records osc/<cell>_<corner> (and osc/<cell>_cap
# for a cell whose schematic has a MOS capacitor). Nothing is measured here.
#
#   make -C datasheet all     build/datasheet/<cell>.md and <cell>_<plot>.png, record datasheet/<cell>
#   make -C datasheet views   copy them over views/datasheet/ (a developer's step: `make update-datasheets`)
#
# The bench's records at ss and ff are made by science/ (CORNER=ss|ff), the oscillators' by oscillators/;
# the top make's `datasheets` runs them first.

ROOT    := $(abspath ..)
PY      ?= python3
REC     := $(or $(SWALT_RECORD),$(ROOT)/build/record)
OUT     := $(ROOT)/build/datasheet
VIEWDIR := $(ROOT)/views/datasheet
LIBDIR  := $(ROOT)/views/lib
HERE    := $(CURDIR)
# a script that failed would drop pages or prerequisites without a word: its exit status stops make
CELLS   := $(shell $(PY) $(ROOT)/characterisation/celltable.py all)
$(if $(filter 0,$(.SHELLSTATUS)),,$(error datasheet: celltable.py all failed))
CORNERS := $(shell $(PY) $(HERE)/datasheet.py --corners)
$(if $(filter 0,$(.SHELLSTATUS)),,$(error datasheet: datasheet.py --corners failed))
OSCITEMS := $(shell $(PY) $(HERE)/datasheet.py --osc-records)
$(if $(filter 0,$(.SHELLSTATUS)),,$(error datasheet: datasheet.py --osc-records failed))
LIBS    := $(CORNERS:%=$(LIBDIR)/swalt_%.lib)
LEF     := $(ROOT)/views/lef/swalt.lef
OSCREC  := $(OSCITEMS:%=$(REC)/osc/%.json)
HYSTREC := $(foreach s,hysteresis ramp,$(foreach i,extracted extracted_ss extracted_ff,$(REC)/$(s)/$(i).json))
SRC     := $(wildcard $(HERE)/*.py) $(ROOT)/cells/cells.toml $(ROOT)/characterisation/celltable.py \
           $(ROOT)/characterisation/libparse.py $(ROOT)/characterisation/verilog.py $(ROOT)/science/hysteresis.py \
           $(ROOT)/rules/sky130_swalt.rules

.PHONY: all views clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:
all: $(CELLS:%=$(REC)/datasheet/%.json)

$(LIBS):
	@echo "datasheet: the Liberty file $@ of the spec's corner is missing" >&2; exit 1
$(HYSTREC):
	@echo "datasheet: no record $@ (science's bench on the extracted cells: make datasheets at the top)" >&2; exit 1
$(OSCREC):
	@echo "datasheet: no record $@ (the oscillator stage on the extracted cells: make oscillators at the top)" >&2; exit 1
$(LEF):
	@echo "datasheet: the committed LEF $@ is missing" >&2; exit 1

# Every cell reads the bench's and the oscillator stage's records: only their cells use them, but a cell
# leaving the bench or the stage would otherwise keep an old page.
$(REC)/datasheet/%.json: $(LIBS) $(HYSTREC) $(OSCREC) $(LEF) $(SRC) $(ROOT)/cells/$$(subst swalt_,,$$*).cdl
	$(PY) datasheet.py --cell $* --out $(OUT) --record

views: all
	mkdir -p $(VIEWDIR)
	rm -f $(VIEWDIR)/*.md $(VIEWDIR)/*.png
	cp $(foreach c,$(CELLS),$(OUT)/$(c).md $(wildcard $(OUT)/$(c)_*.png)) $(VIEWDIR)/

clean:
	rm -rf $(OUT) $(REC)/datasheet
