# SWALT sign-off. Each target runs alone (`make -C signoff drc`), reads $(CELLS)/*.mag, writes under
# $(OUT), prints the measured counts and exits non-zero on any miss.
#   arrange  rows tap|cell|tap and a 3-row array (row 2 mirrored, MX) as .mag under $(OUT)/arr
#   drc      Magic drc(full) on every arrangement (flattened), zero errors; GDS of cells + arrangements
#   kdrc     KLayout sky130A_mr.drc (feol beol offgrid) on the arrangements' GDS, zero items
#   lvs      Magic ext2spice lvs + netgen against cells/<short>.cdl, per cell and per row
#   pex      R+C extraction (extresist) -> $(OUT)/<cell>.pex.spice, C only -> $(OUT)/<cell>.c.spice
#   xor      no-copy check: XOR diff/poly/li1/met1 against kit hd cells of the same width, none empty
#   nocopy   no-copy check against every kit sky130_fd_sc_* cell, 8 orientations, bbox-aligned shifts
#            (GDS=<file.gds> CELL=<name>; default: every $(OUT)/gds/swalt_*.gds); non-zero on a copy
ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CELLS  ?= $(ROOT)/build/cells
OUT    ?= $(ROOT)/build/signoff
PYTHON ?= python3
RUN     = $(PYTHON) $(ROOT)/signoff/signoff.py

.PHONY: all arrange drc kdrc lvs pex xor nocopy clean
all:
	$(RUN) all --cells $(CELLS) --out $(OUT)
arrange drc kdrc lvs pex xor:
	$(RUN) $@ --cells $(CELLS) --out $(OUT)
# a relative GDS= is taken from where make was called ($(PWD)), not from signoff/
nocopy:
	$(PYTHON) $(ROOT)/signoff/nocopy_check.py --out $(OUT)/nocopy $(if $(GDS),--gds \
	  $(abspath $(if $(filter /%,$(GDS)),$(GDS),$(PWD)/$(GDS))) $(if $(CELL),--cell $(CELL)),--dir $(OUT)/gds --cells $(CELLS))
clean:
	rm -rf $(OUT)
