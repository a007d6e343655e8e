#!/usr/bin/env python3
"""No kit standard cell in the block: every instance in the netlists and the DEF, every cell
in the final GDS and every macro in the platform's LEF must be ours (swalt_*), and the platform
must hold no sky130_fd_sc view. Prints KEY=VALUE; exit 1 on any foreign cell."""
import pathlib
import re
import sys

import klayout.db as db

res, plat = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
foreign = set()
masters = set()
for v in ("1_synth.v" if (res / "1_synth.v").exists() else "1_2_yosys.v", "6_final.v"):
    for m in re.findall(r"^\s*(\w+)\s+\\?\S+\s*\(", (res / v).read_text(), re.M):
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
               if c != "inv_chain" and not c.startswith("swalt_") and not c.startswith("VIA")}
foreign |= gds_foreign
kit_files = [str(p) for p in plat.rglob("*") if "sky130_fd_sc" in p.name]
lef_macros = set(re.findall(r"^MACRO\s+(\S+)", (plat / "lef" / "swalt_cells.lef").read_text(), re.M))
foreign |= {m for m in lef_macros if not m.startswith("swalt_")}
print(f"MASTERS={','.join(sorted(masters))}")
print(f"GDS_CELLS={len(gds_cells)}")
print(f"FOREIGN_CELLS={len(foreign)}{(' ' + ','.join(sorted(foreign))) if foreign else ''}")
print(f"KIT_FILES_IN_PLATFORM={len(kit_files)}")
sys.exit(1 if foreign or kit_files else 0)
