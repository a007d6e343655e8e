"""Shared pieces of the SWALT sign-off: kit paths, units, the cell list, tool runs, schematics.

Every step (arrange, magic_drc, klayout_drc, lvs, pex, nocopy_check) imports these, so a tool is always
run the same way: one job folder, its whole output kept in a log, single-threaded, and a run that
produced nothing raises SignoffError (a miss, never a pass). No run has a time limit: results must
not depend on how busy the machine is.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rules"))
from rules import Rules  # noqa: E402,F401  (re-exported for the steps)

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A"
MAGICRC = KIT / "libs.tech/magic/sky130A.magicrc"
MAGIC_KIT = [MAGICRC, KIT / "libs.tech/magic/sky130A.tech"]  # what every Magic run reads from the kit
KLAYOUT_DECK = KIT / "libs.tech/klayout/drc/sky130A_mr.drc"
NETGEN_KIT_SETUP = KIT / "libs.tech/netgen/sky130A_setup.tcl"
HERE = ROOT / "signoff"
TAP = "swalt_tap"
UNIT = 0.005  # um per .mag unit under `magscale 1 2`


class SignoffError(Exception):
    """A check could not run (missing input, tool crash, no output): counts as a miss."""


def units(um):
    """um -> .mag units, refusing values off the 0.005 um grid."""
    u = round(um / UNIT)
    if abs(u * UNIT - um) > 1e-9:
        raise SignoffError(f"{um} um is not on the {UNIT} um grid")
    return u


def mag_bbox(path):
    """FIXED_BBOX of a generated .mag (the cell's abutment box)."""
    m = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", Path(path).read_text(), re.M)
    if not m:
        raise SignoffError(f"{path}: no FIXED_BBOX property")
    return tuple(int(v) for v in m.groups())


def cell_list(cells_dir):
    cells_dir = Path(cells_dir)
    names = sorted(p.stem for p in cells_dir.glob("swalt_*.mag"))
    if TAP not in names:
        raise SignoffError(f"{cells_dir}: {TAP}.mag missing")
    logic = [n for n in names if n != TAP]
    if not logic:
        raise SignoffError(f"{cells_dir}: no logic cell")
    return logic


def used_mags(top, dirs):
    """The .mag files Magic reads to load `top`: its own file and, through the `use` lines, every
    subcell's, each taken from the first of `dirs` that holds it (as Magic's addpath). For records."""
    dirs = [Path(d) for d in dirs]
    found, todo = [], [top]
    while todo:
        name = todo.pop()
        path = next((d / f"{name}.mag" for d in dirs if (d / f"{name}.mag").exists()), None)
        if path is None:
            raise SignoffError(f"{name}.mag is in none of {', '.join(map(str, dirs))}")
        if path in found:
            continue
        found.append(path)
        todo += re.findall(r"^use (\S+)", path.read_text(), re.M)
    return found


def run(cmd, cwd, log, env=None):
    """Run one tool job; its whole output goes to `log`. Returns (rc, text)."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1", **(env or {}))
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
    Path(log).write_text(p.stdout)
    return p.returncode, p.stdout


def magic(tcl_text, cwd, name):
    """Batch Magic with the kit rc file. The script must end by printing `SWALT_DONE`; a run
    that exits non-zero or never gets there (crash, Tcl error) raises."""
    cwd = Path(cwd).resolve()  # Magic runs in cwd: a relative script path would be taken from there
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(tcl_text + '\nputs "SWALT_DONE"\nquit -noprompt\n')
    rc, out = run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)], cwd, cwd / f"{name}.log")
    if rc != 0 or "SWALT_DONE" not in out:
        raise SignoffError(f"magic {name}: rc={rc}, see {cwd / (name + '.log')}")
    return out


GDS_TCL = """
addpath {cells}
gds compress 0
foreach top {{{tops}}} {{
    load $top -dereference
    gds write {gds}/$top.gds
}}
"""


def write_gds(cells_dir, job, cells):
    """Fresh GDS of `cells` from their .mag in folder `job` (emptied first), the way magic_drc.py
    writes it; {cell: path}. For steps that read drc's GDS in make, run on the tests' damaged copies."""
    job = Path(job)
    if job.exists():
        shutil.rmtree(job)
    magic(GDS_TCL.format(cells=Path(cells_dir).resolve(), gds=job.resolve(), tops=" ".join(cells)), job, "gds")
    paths = {c: job / f"{c}.gds" for c in cells}
    for c, p in paths.items():
        if not p.exists():
            raise SignoffError(f"magic wrote no GDS for {c}; see {job / 'gds.log'}")
    return paths


def schematic(cell):
    """The CDL written as source of a cell (the LVS reference; never derived from layout)."""
    return ROOT / "cells" / f"{cell.replace('swalt_', '', 1)}.cdl"


def flat_netlister(gds, cell):
    """(layout, top cell, LayoutToNetlist) of `cell` in `gds`, flattened: one circuit of every shape and text
    in the top."""
    import klayout.db as kdb  # only the KLayout steps load it
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise SignoffError(f"{gds}: no cell {cell}")
    top.flatten(-1, True)
    return ly, top, kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))


def cdl_subckt(path, cell):
    """(pins, text) of subckt `cell` in a CDL written as source."""
    txt = Path(path).read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+([^\n]*)$(.*?)^\.ENDS", txt, re.M | re.S | re.I)
    if not m:
        raise SignoffError(f"{path}: no subckt {cell}")
    return m.group(1).split(), txt
