# How the parts meet (for everyone working on the tree)

- Rule table: `rules/sky130_swalt.rules` (name value rule-id). Python: `sys.path.insert(0, "rules"); from rules import Rules; r = Rules(); r["cell.height"]`.
  Shell/Tcl: `python3 rules/rules.py cell.height site.width` prints the values. Never repeat a number from it.
- Cells: names `swalt_inv_1`, `swalt_tap`. Schematics written as source: `cells/<short>.cdl` (inv_1.cdl, tap.cdl),
  subckt `swalt_inv_1 A VGND VNB VPB VPWR Y`, `swalt_tap VGND VPWR`.
- Schmitt cells (schematics only until the generator draws them): `swalt_tist_k5`, `swalt_tist_k1`, `swalt_tist_k1o5`
  (`A VGND VNB VPB VPWR X`, non-inverting, inner node `Z`) and `swalt_st6` (`A VGND VNB VPB VPWR Y`, inner nodes
  `ZN`, `ZP`). Every device is the unit NMOS or PMOS of `swalt_inv_1`; ratios are the multiplicity `m=`.
- Generator output (make target `cells`): `build/cells/<cell>.mag` (Magic text, `magscale 1 2`, 1 unit = 0.005 um,
  FIXED_BBOX 0 0 W H), `build/cells/<cell>.report` (contact / spacing report).
  Cell height 4.08 um; width a multiple of the 0.46 um site. VGND met1 rail centred on y=0, VPWR on y=4.08, each
  0.48 wide, with li1 rails under them. nwell from y=1.87 up; logic cells: nsdm below y=2.04, psdm above.
  Pins A, Y: li1 labels; VPWR/VGND: met1 labels; VPB label on nwell, VNB on the substrate.
- Everything generated goes under `build/` (ignored). Committed views go under `views/` (cdl, lef, lib, verilog, datasheet).
- Python venv: `.venv` (made by `make venv`); tests are pytest under `tests/`, one file per concern.
  A test needing the kit calls `need_kit()` from `tests/conftest.py` (ends `nokit` without the kit).
- Each folder owns a Makefile runnable alone (`make -C signoff drc`), the top Makefile calls them.
- ngspice: `set num_threads=1` (a `.spiceinit` in the run folder), one run folder per job, fixed seeds.
