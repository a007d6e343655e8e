#!/usr/bin/env python3
"""No kit standard cell in the block: every instance in the netlists and the DEF, every cell
in the final GDS and every macro in the platform's LEF must be ours (swalt_*), and the platform
must hold no sky130_fd_sc view. And nothing foreign in the GDS either: every layer/datatype that holds
a shape is one of the kit's layers, as the platform's KLayout layer map names them (a layer the merge
invents, e.g. for a DEF region, would go to the mask shop unnamed). Prints KEY=VALUE; exit 1 on any
foreign cell or layer.

    kitcheck.py RESULTS_DIR PLATFORM_DIR [--top NAME] [--record STEP ITEM]   (NAME: the block, inv_chain)
"""
import argparse
import pathlib
import re
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blockrec  # noqa: E402

ap = argparse.ArgumentParser()
ap.add_argument("res")
ap.add_argument("plat")
ap.add_argument("--top", default="inv_chain", help="the block's top cell in the GDS")
blockrec.add_args(ap)
a = ap.parse_args()
res, plat = pathlib.Path(a.res), pathlib.Path(a.plat)
foreign = set()
masters = set()
netlists = [res / ("1_synth.v" if (res / "1_synth.v").exists() else "1_2_yosys.v"), res / "6_final.v"]
for v in netlists:
    for m in re.findall(r"^\s*(\w+)\s+\\?\S+\s*\(", v.read_text(), re.M):
        if m not in ("module", "input", "output", "wire", "inout", "assign"):
            masters.add(m)
text = (res / "6_final.def").read_text()
comps = text[text.index("\nCOMPONENTS"):text.index("END COMPONENTS")]
masters |= set(re.findall(r"^\s*-\s+\S+\s+(\S+)", comps, re.M))
foreign |= {m for m in masters if not m.startswith("swalt_")}
ly = db.Layout()
ly.read(str(res / "6_final.gds"))
gds_cells = {c.name for c in ly.each_cell()}
gds_foreign = {c for c in gds_cells
               if c != a.top and not c.startswith("swalt_") and not c.startswith("VIA")}
foreign |= gds_foreign
lyt = (plat / "swalt.lyt").read_text()
kit_layers = {(int(n), int(d)) for n, d in re.findall(r"'[\w.]+ : (\d+)/(\d+)'", lyt)}
if not kit_layers:
    raise SystemExit(f"{plat / 'swalt.lyt'}: no layer map")
gds_layers = {(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()
              if any(not c.shapes(li).is_empty() for c in ly.each_cell())}
foreign_layers = sorted(gds_layers - kit_layers)
plat_files = sorted(p for p in plat.rglob("*") if p.is_file())
kit_files = [str(p) for p in plat.rglob("*") if "sky130_fd_sc" in p.name]
lef_macros = set(re.findall(r"^MACRO\s+(\S+)", (plat / "lef" / "swalt_cells.lef").read_text(), re.M))
foreign |= {m for m in lef_macros if not m.startswith("swalt_")}
print(f"MASTERS={','.join(sorted(masters))}")
print(f"GDS_CELLS={len(gds_cells)}")
print(f"FOREIGN_CELLS={len(foreign)}{(' ' + ','.join(sorted(foreign))) if foreign else ''}")
print(f"KIT_FILES_IN_PLATFORM={len(kit_files)}")
print(f"FOREIGN_LAYERS={len(foreign_layers)}{(' ' + ','.join(f'{l}/{d}' for l, d in foreign_layers)) if foreign_layers else ''}")
ok = not foreign and not kit_files and not foreign_layers
blockrec.write(a, ok, {"masters": len(masters), "gds_cells": len(gds_cells), "foreign_cells": len(foreign),
                       "kit_files_in_platform": len(kit_files), "foreign_layers": len(foreign_layers),
                       "gds_layers": len(gds_layers)},
               [*netlists, res / "6_final.def", res / "6_final.gds", *plat_files],
               data={"foreign_layers": [f"{l}/{d}" for l, d in foreign_layers], "masters": sorted(masters), "foreign": sorted(foreign), "kit_files": kit_files,
                     "lef_macros": sorted(lef_macros)})
sys.exit(0 if ok else 1)
