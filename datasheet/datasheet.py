"""A half-page datasheet of one cell: views/datasheet/<cell>.md and its plots <cell>_<plot>.png.

    python3 datasheet.py --cell swalt_inv_1 --out DIR [--libdir views/lib] [--record]
    python3 datasheet.py --corners          the spec's Liberty corners, for make

Reads, and never measures: the committed Liberty file of every corner of the spec's [[lib_corner]] list
(libread.py: function, area, pins, capacitance, the operating range, leakage, and delay and energy at
the Verilog model's table point), cells/cells.toml (what the cell is), the rule table (height, site) and,
for the cells of the hysteresis bench, the records of science's DC bench and ramp on the RC-extracted
cells at tt, ss and ff (hystdata.py). A corner's Liberty file that is missing is an error naming it.
Writes DIR/<cell>.md and its PNGs (made in the staging folder DIR/.<cell>.tmp, removed on any error, and
moved in once all are whole) and, with --record, the record datasheet/<cell>.
"""
import argparse
import os
import pathlib
import shutil
import sys
import time
import tomllib

from paths import ROOT, SPEC

sys.path.insert(0, str(ROOT / "rules"))
sys.path.insert(0, str(ROOT / "record"))
import celltable  # noqa: E402
import libread  # noqa: E402
import page  # noqa: E402
import record  # noqa: E402
from rules import Rules  # noqa: E402

LIBDIR = ROOT / "views" / "lib"
TT = "tt_"          # the tt corners of the list get the delay and energy table


class DatasheetError(Exception):
    pass


def lib_corners(spec=SPEC):
    try:
        with open(spec, "rb") as f:
            names = [c["name"] for c in tomllib.load(f).get("lib_corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as e:
        raise DatasheetError(f"{spec}: no [[lib_corner]] names ({e})") from None
    if not names:
        raise DatasheetError(f"{spec}: no [[lib_corner]]")
    return names


def lib_files(libdir, corners):
    files = {c: pathlib.Path(libdir) / f"swalt_{c}.lib" for c in corners}
    missing = [str(f) for f in files.values() if not f.is_file()]
    if missing:
        raise DatasheetError(f"Liberty file(s) of the spec's corners missing: {', '.join(missing)}")
    return files


def build(cell, out, libdir=LIBDIR, spec=SPEC):
    """Write the datasheet of `cell` into `out`; returns (files read, files written)."""
    corners = lib_corners(spec)
    files = lib_files(libdir, corners)
    table = celltable.load()
    if cell not in table:
        raise DatasheetError(f"{cell}: not a cell of {celltable.TABLE}")
    libs = {}
    for c, f in files.items():
        try:
            libs[c] = libread.read(f)
        except libread.LibError as e:
            raise DatasheetError(str(e)) from None
        if cell not in libs[c]["cells"]:
            raise DatasheetError(f"{f}: no cell {cell}")
    r = Rules()
    height, site = r["cell.height"], r["site.width"]
    tcell = table[cell]
    tt = [c for c in corners if c.startswith(TT)]
    out = pathlib.Path(out)
    # every file of the page is made in a staging folder, then all are moved in: never half a page
    stage = out / f".{cell}.tmp"
    shutil.rmtree(stage, ignore_errors=True)
    stage.mkdir(parents=True)
    reads = list(files.values()) + [celltable.TABLE, ROOT / "cells" / f"{cell[len('swalt_'):]}.cdl",
                                    ROOT / "rules" / "sky130_swalt.rules", spec]
    try:
        made = _make(cell, stage, libs, tcell, corners, tt, height, site, reads)
    except BaseException:
        shutil.rmtree(stage, ignore_errors=True)
        raise
    written = [out / f.name for f in made]
    for stale in out.glob(f"{cell}_*.png"):
        if stale not in written:
            stale.unlink()
    for f in made:
        os.replace(f, out / f.name)
    stage.rmdir()
    return reads, written


def _make(cell, stage, libs, tcell, corners, tt, height, site, reads):
    """The page and its plots in `stage`; the hysteresis records read are added to `reads`."""
    import hystdata
    import plots
    made, hyst, eq, hplots, tplots = [], None, None, [], []
    if cell in hystdata.hb.CELLS:
        try:
            hyst, recs = hystdata.load()
        except record.RecordError as e:
            raise DatasheetError(f"hysteresis records: {e}") from None
        reads += recs
        eq = hystdata.equation(cell)
        png = stage / f"{cell}_hysteresis.png"
        plots.hysteresis(cell, hyst, png)
        made.append(png)
        hplots.append(("window width against VDD", png.name))
    switching = [c for c in tt if libs[c]["cells"][cell]["arcs"]]
    if tcell.logic and switching:
        png = stage / f"{cell}_delay.png"
        plots.delay(cell, libs, switching, png)
        made.append(png)
        tplots.append(("delay against VDD", png.name))
    text = page.page(cell, tcell.notes, tcell.functions, libs, corners[0], tt, height, site, hyst, eq,
                     hplots, tplots)
    md = stage / f"{cell}.md"
    md.write_text(text)
    return [md] + made


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell")
    ap.add_argument("--out")
    ap.add_argument("--libdir", default=str(LIBDIR))
    ap.add_argument("--corners", action="store_true")
    ap.add_argument("--record", action="store_true", help="write the record datasheet/<cell>")
    a = ap.parse_args(argv)
    try:
        if a.corners:
            print(" ".join(lib_corners()))
            return
        if not a.cell or not a.out:
            ap.error("--cell and --out are needed")
        t0 = time.time()
        reads, written = build(a.cell, a.out, a.libdir)
    except (DatasheetError, celltable.TableError, ValueError) as e:
        sys.exit(f"datasheet: {e}")
    if a.record:
        record.write("datasheet", a.cell, "pass", {"files": len(written), "plots": len(written) - 1},
                     reads + record.loaded_code(), written, {"files": [p.name for p in written]}, started=t0)
    print(f"datasheet {a.cell}: " + ", ".join(str(p) for p in written))


if __name__ == "__main__":
    main()
