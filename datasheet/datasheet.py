"""A half-page datasheet of one cell: views/datasheet/<cell>.md and its plots <cell>_<plot>.png.

    python3 datasheet.py --cell swalt_inv_1 --out DIR [--libdir views/lib] [--record]
    python3 datasheet.py --corners          the spec's Liberty corners, for make

Reads, and never measures: the committed Liberty file of every corner of the spec's [[lib_corner]] list
(libread.py: function, area, pins, capacitance, the operating range, leakage, and delay and energy at
the Verilog model's table point), cells/cells.toml (what the cell is), the rule table (height, site) and,
for the cells of the hysteresis bench, the records of science's DC bench and ramp on the RC-extracted
cells at tt, ss and ff (hystdata.py). An oscillator's page (cells.toml kind = "oscillator") reads instead
of the operating range and timing: its schematic (schematic.py: loops, the enable-low state), its size
from the committed LEF (lefread.py), and the records of the oscillator stage at tt, ss and ff
(oscdata.py); from the Liberty its pins, the enable's capacitance, the static state (swalt_static) and its
leakage, and the reason for dont_use. A corner's Liberty file that is missing is an error naming it.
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
import lefread  # noqa: E402
import libread  # noqa: E402
import oscdata  # noqa: E402
import page  # noqa: E402
import schematic  # noqa: E402
import record  # noqa: E402
from rules import Rules  # noqa: E402

LIBDIR = ROOT / "views" / "lib"
LEF = ROOT / "views" / "lef" / "swalt.lef"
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
    cdl = ROOT / "cells" / f"{cell[len('swalt_'):]}.cdl"
    reads = list(files.values()) + [celltable.TABLE, cdl, ROOT / "rules" / "sky130_swalt.rules", spec]
    try:
        if tcell.oscillator:
            made = _make_osc(cell, stage, libs, tcell, corners, cdl, site, reads)
        else:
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


def _rel(path):
    p = pathlib.Path(path)
    p = p if p.is_absolute() else ROOT / p
    try:
        return str(p.resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def _make_osc(cell, stage, libs, tcell, corners, cdl, site, reads):
    """An oscillator's page and its plots in `stage`; the LEF and the osc records read are added to `reads`."""
    import plots
    try:
        sch = schematic.oscillator(cdl, cell, tcell.enable, tcell.outputs[0])
        width, height = lefread.size(LEF, cell)
    except (schematic.SchematicError, lefread.LefError) as e:
        raise DatasheetError(str(e)) from None
    try:
        osc, cap, recs = oscdata.load(cell, bool(sch["capacitor_nodes"]))
    except (record.RecordError, oscdata.OscError) as e:
        raise DatasheetError(f"oscillator records: {e}") from None
    if cap is not None and [cap["node"]] != sch["capacitor_nodes"]:
        raise DatasheetError(f"{cell}: the capacitor's record is of node {cap['node']}, the schematic's MOS "
                             f"capacitors are on {sch['capacitor_nodes']}")
    reads += recs + [LEF]
    for c, lib in libs.items():
        if abs(lib["cells"][cell]["area"] - width * height) > 5e-5:
            raise DatasheetError(f"{cell}: area {lib['cells'][cell]['area']} um^2 at {c}, the LEF's SIZE "
                                 f"{width} x {height} um = {width * height:.4f} um^2")
    made = []
    for kind, draw, title in (("frequency", plots.frequency, "frequency against VDD"),
                              ("swing", plots.swing, "swing against VDD")):
        png = stage / f"{cell}_{kind}.png"
        draw(cell, osc, png)
        made.append((png, title))
    netlists = sorted({_rel(d["netlist"]) for d in osc.values()})
    if cap is not None:
        cap["netlist"] = _rel(cap["netlist"])
    (y,) = tcell.outputs
    text = page.osc_page(cell, tcell.notes, tcell.enable, y, _rel(cdl), sch, libs, corners[0], _rel(LEF), width,
                         height, site, osc, cap, netlists, [(t, p.name) for p, t in made])
    md = stage / f"{cell}.md"
    md.write_text(text)
    return [md] + [p for p, _ in made]


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell")
    ap.add_argument("--out")
    ap.add_argument("--libdir", default=str(LIBDIR))
    ap.add_argument("--corners", action="store_true")
    ap.add_argument("--osc-records", action="store_true",
                    help="the items of the oscillator stage's records the pages read, for make")
    ap.add_argument("--record", action="store_true", help="write the record datasheet/<cell>")
    a = ap.parse_args(argv)
    try:
        if a.corners:
            print(" ".join(lib_corners()))
            return
        if a.osc_records:
            print(" ".join(i for n, c in celltable.load().items() if c.oscillator for i in oscdata.items(
                n, bool(schematic.oscillator(ROOT / "cells" / f"{n[len('swalt_'):]}.cdl", n, c.enable,
                                             c.outputs[0])["capacitor_nodes"]))))
            return
        if not a.cell or not a.out:
            ap.error("--cell and --out are needed")
        t0 = time.time()
        reads, written = build(a.cell, a.out, a.libdir)
    except (DatasheetError, celltable.TableError, schematic.SchematicError, ValueError) as e:
        sys.exit(f"datasheet: {e}")
    if a.record:
        record.write("datasheet", a.cell, "pass", {"files": len(written), "plots": len(written) - 1},
                     reads + record.loaded_code(), written, {"files": [p.name for p in written]}, started=t0)
    print(f"datasheet {a.cell}: " + ", ".join(str(p) for p in written))


if __name__ == "__main__":
    main()
