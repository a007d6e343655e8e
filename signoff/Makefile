# SWALT sign-off. Each target runs alone (`make -C signoff drc`), reads $(CELLS)/*.mag, writes under
# $(OUT), prints the measured counts and exits non-zero on any miss. One Python file a step, called
# through the dispatcher signoff.py:
#   arrange  arrange.py      rows tap|cell|tap, and the abutment array (every ordered pair of cell x N/FN side by
#                            side in upright and in mirrored (MX) rows; checked from the written file) as .mag
#                            under $(OUT)/arr
#   drc      magic_drc.py    Magic drc(full) (asserted in force) on every arrangement (flattened), zero
#                            errors; GDS of cells + arrangements
#   kdrc     klayout_drc.py  KLayout sky130A_mr.drc (feol beol offgrid) + extra.drc (difftap.8, licon.5a,
#                            which the kit deck lacks) on the arrangements' GDS, zero items
#   lvs      lvs.py          Magic ext2spice lvs + netgen (netgen_setup.tcl: kit setup, FET W/L tolerance
#                            1e-4) against cells/<short>.cdl, per cell and per row; judged on the last
#                            `Final result:` line and `Property errors were found`
#   contacts contacts.py     licon cuts per (net, kind) from KLayout connectivity (li1/met1 label texts name the
#                            nets) on a fresh Magic GDS, equal to $(CELLS)/<cell>.report; generator code unused
#   pex      pex.py          R+C extraction (extresist) -> $(OUT)/<cell>.pex.spice, C only -> $(OUT)/<cell>.c.spice
#   nocopy   nocopy_check.py no-copy check against every kit sky130_fd_sc_* cell, 8 orientations, bbox-aligned
#                            shifts (GDS=<file.gds> CELL=<name>; default: every $(OUT)/gds/swalt_*.gds)
# Shared: tools.py (kit paths, units, tool runs; no time limits), damage.py (test damage), magtext.py.
ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CELLS  ?= $(ROOT)/build/cells
OUT    ?= $(ROOT)/build/signoff
PYTHON ?= python3
RUN     = $(PYTHON) $(ROOT)/signoff/signoff.py

.PHONY: all arrange drc kdrc lvs contacts pex nocopy clean
all:
	$(RUN) all --cells $(CELLS) --out $(OUT)
arrange drc kdrc lvs contacts pex:
	$(RUN) $@ --cells $(CELLS) --out $(OUT)
# nocopy alone: GDS=<file.gds> CELL=<name>, or every swalt_*.gds already in $(OUT)/gds (make all writes
# them afresh). A relative GDS= is taken from where make was called ($(PWD)), not from signoff/
nocopy:
	$(PYTHON) $(ROOT)/signoff/nocopy_check.py --out $(OUT)/nocopy $(if $(GDS),--gds \
	  $(abspath $(if $(filter /%,$(GDS)),$(GDS),$(PWD)/$(GDS))) $(if $(CELL),--cell $(CELL)),--dir $(OUT)/gds --cells $(CELLS))
clean:
	rm -rf $(OUT)
