#!/usr/bin/env python3
"""SWALT sign-off: arrangements, Magic DRC, KLayout DRC, LVS, parasitic extraction, no-copy XOR.

    python3 signoff/signoff.py STEP [--cells build/cells] [--out build/signoff]
    STEP: arrange | drc | kdrc | lvs | pex | xor | all

Every step prints the measured count of each check and exits non-zero on any miss (a missing input
or a tool that produced nothing is a miss too, never a pass). The tests (tests/test_signoff.py) call
the same functions on damaged copies of the cells, so a check that cannot fail shows up there.
Each tool run is one job in its own folder, single-threaded.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rules"))
from rules import Rules  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A"
MAGICRC = KIT / "libs.tech/magic/sky130A.magicrc"
KLAYOUT_DECK = KIT / "libs.tech/klayout/drc/sky130A_mr.drc"
NETGEN_SETUP = KIT / "libs.tech/netgen/sky130A_setup.tcl"
KIT_HD_GDS = KIT / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
TAP = "swalt_tap"
UNIT = 0.005  # um per .mag unit under `magscale 1 2`


class SignoffError(Exception):
    """A check could not run (missing input, tool crash, no output): counts as a miss."""


# ---------------------------------------------------------------- helpers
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


def run(cmd, cwd, log, timeout=600):
    """Run one tool job; its whole output goes to `log`. Returns (rc, text)."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       timeout=timeout, env=env)
    Path(log).write_text(p.stdout)
    return p.returncode, p.stdout


def magic(tcl_text, cwd, name):
    """Batch Magic with the kit rc file. The script must end by printing `SWALT_DONE`; a run
    that exits non-zero or never gets there (crash, Tcl error) raises."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(tcl_text + '\nputs "SWALT_DONE"\nquit -noprompt\n')
    rc, out = run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)], cwd, cwd / f"{name}.log")
    if rc != 0 or "SWALT_DONE" not in out:
        raise SignoffError(f"magic {name}: rc={rc}, see {cwd / (name + '.log')}")
    return out


def tcl_str(s):
    return "{" + str(s) + "}"


# ---------------------------------------------------------------- 1. arrangements
def _use_block(cell, inst, x, y, w, h, mirror):
    # Magic transform a b c d e f: x' = a x + b y + c, y' = d x + e y + f.
    # MX about the shared rail: y' = -y + (row base + height), so the mirrored row's VPWR is the
    # lower row's VPWR (rows abut at y = cell.height).
    t = f"1 0 {x} 0 -1 {y + h}" if mirror else f"1 0 {x} 0 1 {y}"
    return f"use {cell} {inst}\ntimestamp 0\ntransform {t}\nbox 0 0 {w} {h}\n"


_LABEL = re.compile(r"^(?:flabel\s+(\S+)\s+(?:s\s+)?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ \S+ \S+ \S+ \S+ \S+ (\S+)"
                    r"|rlabel\s+(\S+)\s+(?:s\s+)?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+))$", re.M)


def mag_labels(path):
    """[(layer, x1, y1, x2, y2, name)] of the flabel/rlabel lines of a .mag."""
    out = []
    for m in _LABEL.finditer(Path(path).read_text()):
        g = [v for v in m.groups() if v is not None]
        out.append((g[0], *map(int, g[1:5]), g[5]))
    return out


def write_arrangement(path, rows, cells_dir, pins=None):
    """rows: list of (list of cell names, mirrored?) stacked from y=0 upward, each row one cell
    height. Writes a hierarchical .mag that only places (uses) the generated cells.
    pins (rows for LVS): top-level port labels copied from the cells' own labels -- the rails only
    on the first cell (so a rail broken at an abutment leaves the other cells' rail unnamed and
    LVS fails), logic pins of every logic cell (suffixed _<index> when the row holds several)."""
    r = Rules()
    h = units(r["cell.height"])
    site = units(r["site.width"])
    body, labels, n = [], [], 0
    nlogic = sum(c != TAP for cells, _ in rows for c in cells)
    for k, (cells, mirror) in enumerate(rows):
        x, y = 0, k * h
        for c in cells:
            x0, y0, w, top = mag_bbox(Path(cells_dir) / f"{c}.mag")
            if (x0, y0, top) != (0, 0, h) or w % site:
                raise SignoffError(f"{c}: FIXED_BBOX {x0} {y0} {w} {top} is not 0 0 k*site height")
            body.append(_use_block(c, f"{c}_{n}", x, y, w, h, mirror))
            if pins:
                for layer, a, b, cc, d, name in mag_labels(Path(cells_dir) / f"{c}.mag"):
                    if name in ("VGND", "VPWR"):
                        if n != 0:
                            continue
                    elif name in ("VPB", "VNB") or c == TAP:
                        continue  # the row ties them to the rails through the taps
                    elif nlogic > 1:
                        name = f"{name}_{n}"
                    yb, yt = (y + h - d, y + h - b) if mirror else (y + b, y + d)
                    labels.append(f"rlabel {layer} {x + a} {yb} {x + cc} {yt} 0 {name}\n"
                                  f"port {len(labels) + 1} nsew\n")
            n += 1
            x += w
    lab = "<< labels >>\n" + "".join(labels) if labels else ""
    Path(path).write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n" + "".join(body) + lab
                          + "<< end >>\n")


def arrangements(cells_dir):
    """name -> rows. row_<cell>: tap cell tap (every logic cell between taps). array: three rows,
    the second mirrored (MX) about the shared VPWR rail, the third upright on the shared VGND rail,
    cells in mixed order so every pair (tap|logic, logic|logic, logic|tap) abuts somewhere."""
    logic = cell_list(cells_dir)
    arr = {f"row_{c}": [([TAP, c, TAP], False)] for c in logic}
    arr["array"] = [
        ([TAP] + logic + logic + [TAP] + logic + [TAP], False),
        ([TAP] + logic + [TAP] + logic + logic + [TAP], True),
        ([TAP] + logic + [TAP] + [TAP] + logic + logic + [TAP], False),
    ]
    return arr


def step_arrange(cells_dir, out):
    d = Path(out) / "arr"
    d.mkdir(parents=True, exist_ok=True)
    arr = arrangements(cells_dir)
    for name, rows in arr.items():
        write_arrangement(d / f"{name}.mag", rows, cells_dir, pins=name.startswith("row_"))
        print(f"arrange {name}: {len(rows)} row(s), {sum(len(c) for c, _ in rows)} cells")
    return sorted(arr)


# ---------------------------------------------------------------- 2. Magic DRC (+ GDS)
DRC_TCL = """
addpath {cells}
addpath {arr}
gds compress 0
set res {{}}
foreach top {{{tops}}} {{
    load $top -dereference
    # GDS of every cell and arrangement (hierarchical, subcells included)
    gds write {gds}/$top.gds
    # Flatten so errors inside subcells and at their abutments are all in one cell's DRC plane.
    select top cell
    flatten ${{top}}__flat
    load ${{top}}__flat
    # `drc check` only checks under the box: the box must cover the whole cell
    select top cell
    puts "SWALT_CHECKED $top [box values]"
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    foreach {{why boxes}} [drc listall why] {{
        incr n [llength $boxes]
        # first boxes in um (flattened top coordinates), to locate the error
        set at {{}}
        foreach b [lrange $boxes 0 3] {{
            set um {{}}
            foreach v $b {{ lappend um [format %.3f [expr {{$v * 0.005}}]] }}
            lappend at "([join $um ,])"
        }}
        puts "SWALT_WHY $top [llength $boxes] $why at [join $at {{ }}]"
    }}
    puts "SWALT_DRC $top $n"
}}
"""


def magic_drc(cells_dir, out, tops):
    """Full Magic DRC of each (flattened) top; returns {top: (count, [why lines])}."""
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    job = out / "magic_drc"
    if job.exists():
        shutil.rmtree(job)
    txt = magic(DRC_TCL.format(cells=Path(cells_dir).resolve(), arr=(out / "arr").resolve(),
                               gds=(out / "gds").resolve(), tops=" ".join(tops)), job, "drc")
    res = {}
    for t in tops:
        m = re.search(rf"^SWALT_DRC {re.escape(t)} (\d+)$", txt, re.M)
        if not m:
            raise SignoffError(f"magic drc: no count for {t}")
        whys = re.findall(rf"^SWALT_WHY {re.escape(t)} (\d+ .*)$", txt, re.M)
        res[t] = (int(m.group(1)), whys)
    return res


def step_drc(cells_dir, out):
    arr = step_arrange(cells_dir, out)
    tops = cell_list(cells_dir) + [TAP] + arr
    t0 = time.time()
    res = magic_drc(cells_dir, out, tops)
    bad = 0
    # Lone cells are only written to GDS: a lone logic cell always shows nwell.4/LU.2/LU.3, so
    # the zero requirement applies to the arrangements, which contain every cell.
    for t in arr:
        n, whys = res[t]
        print(f"magic drc {t}: {n} error(s)")
        for w in whys:
            print(f"    {w}")
        bad += n != 0
    for t in tops:
        if t not in arr:
            print(f"magic drc (lone cell, not judged) {t}: {res[t][0]}")
    print(f"magic drc: {len(arr)} arrangement(s), {bad} with errors, {time.time() - t0:.1f} s")
    return bad == 0


# ---------------------------------------------------------------- 3. KLayout DRC
def klayout_drc(gds, top, report, log):
    gds, report = Path(gds).resolve(), Path(report).resolve()
    if not gds.exists():
        raise SignoffError(f"{gds} missing (run the drc target first)")
    if report.exists():
        report.unlink()
    cmd = ["klayout", "-b", "-r", str(KLAYOUT_DECK), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"]
    rc, txt = run(cmd, report.parent, log)
    if rc != 0 or not report.exists():
        raise SignoffError(f"klayout drc {top}: rc={rc}, no report; see {log}")
    # The deck exits 0 with violations: the number of <item> entries in the lyrdb is the count.
    import xml.etree.ElementTree as ET
    items = ET.parse(report).getroot().findall("./items/item")
    cats = {}
    for it in items:
        c = (it.findtext("category") or "?").strip("'")
        cats[c] = cats.get(c, 0) + 1
    return len(items), cats


def step_kdrc(cells_dir, out):
    out = Path(out)
    arr = step_arrange(cells_dir, out)
    d = out / "klayout"
    d.mkdir(parents=True, exist_ok=True)
    magic_drc(cells_dir, out, arr)  # (re)writes the GDS from the current cells: never a stale one
    bad = 0
    for t in arr:
        t0 = time.time()
        n, cats = klayout_drc(out / "gds" / f"{t}.gds", t, d / f"{t}.lyrdb", d / f"{t}.log")
        print(f"klayout drc {t}: {n} item(s) {cats if cats else ''} ({time.time() - t0:.1f} s)")
        bad += n != 0
    print(f"klayout drc: {len(arr)} arrangement(s), {bad} with items")
    return bad == 0


# ---------------------------------------------------------------- 4. LVS
EXT_TCL = """
addpath {cells}
addpath {arr}
load {top} -dereference
{flatten}
# .ext files into this job folder, never next to the input cells (a stale one could be read back)
extract path .
extract all
ext2spice lvs
ext2spice -p . -o {spice}
"""
FLATTEN = "select top cell\nflatten {top}__flat\nload {top}__flat\n"


def extract_lvs(cells_dir, out, top, job, flat=False):
    """Magic LVS netlist of `top` (flattened for rows, so labels of the cells become its pins)."""
    spice = Path(job).resolve() / f"{top}.spice"
    if spice.exists():
        spice.unlink()
    magic(EXT_TCL.format(cells=Path(cells_dir).resolve(), arr=(Path(out) / "arr").resolve(), top=top,
                         spice=spice, flatten=FLATTEN.format(top=top) if flat else ""), job, f"ext_{top}")
    if not spice.exists() or ".subckt" not in spice.read_text():
        raise SignoffError(f"extraction of {top} wrote no netlist")
    if flat:  # name the flattened top back to the arrangement name
        spice.write_text(spice.read_text().replace(f"{top}__flat", top))
    return spice


def netgen(lay, lay_cell, sch, sch_cell, job, name):
    rpt = Path(job).resolve() / f"{name}.lvs.out"
    if rpt.exists():
        rpt.unlink()
    rc, txt = run(["netgen", "-batch", "lvs", f"{lay} {lay_cell}", f"{sch} {sch_cell}", str(NETGEN_SETUP),
                   str(rpt)], job, Path(job) / f"{name}.netgen.log")
    if not rpt.exists():
        raise SignoffError(f"netgen {name}: no report (rc={rc})")
    rep = rpt.read_text()
    # netgen exits 0 even on a mismatch: judge the report. A wrong W still "matches uniquely"
    # but reports property errors, so both are required.
    match = "Circuits match uniquely." in rep and "Final result: Circuits match uniquely." in txt + rep
    props = "Property errors were found" in rep or "Property errors were found" in txt
    return match and not props, match, props, rpt


def cdl_subckt(path, cell):
    """(pins, text) of subckt `cell` in a hand-written CDL."""
    txt = Path(path).read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+([^\n]*)$(.*?)^\.ENDS", txt, re.M | re.S | re.I)
    if not m:
        raise SignoffError(f"{path}: no subckt {cell}")
    return m.group(1).split(), txt


def schematic(cell):
    return ROOT / "cells" / f"{cell.replace('swalt_', '', 1)}.cdl"


def row_schematic(cells, name, path):
    """Row schematic from the cells' CDLs (never from layout): the taps tie VPB to VPWR and VNB
    (the substrate) to VGND, so a row's logic cells see VPB=VPWR, VNB=VGND. Logic pins get the
    instance index so two logic cells in a row are separate nets."""
    txt, seen, inst, pins = [], set(), [], ["VGND", "VPWR"]
    for k, c in enumerate(cells):
        cpins, ctext = cdl_subckt(schematic(c), c)
        if c not in seen:
            txt.append(ctext)
            seen.add(c)
        conn = []
        for p in cpins:
            if p in ("VGND", "VPWR"):
                conn.append(p)
            elif p == "VNB":
                conn.append("VGND")
            elif p == "VPB":
                conn.append("VPWR")
            else:
                conn.append(p if sum(x != TAP for x in cells) == 1 else f"{p}_{k}")
                if conn[-1] not in pins:
                    pins.append(conn[-1])
        inst.append(f"X{k} {' '.join(conn)} {c}")
    txt.append(f".SUBCKT {name} {' '.join(pins)}\n" + "\n".join(inst) + "\n.ENDS\n")
    Path(path).write_text("\n".join(txt))
    return path


def lvs_cell(cells_dir, out, cell):
    job = Path(out) / "lvs"
    lay = extract_lvs(cells_dir, out, cell, job)
    return netgen(lay, cell, schematic(cell), cell, job, cell)


def lvs_row(cells_dir, out, cell):
    """tap has no devices and netgen does not check an empty cell: the row tap|cell|tap shows
    that the taps tie the wells/substrate to the rails and that abutment connects the rails."""
    name = f"row_{cell}"
    job = Path(out) / "lvs"
    step_arrange(cells_dir, out)
    lay = extract_lvs(cells_dir, out, name, job, flat=True)
    sch = row_schematic([TAP, cell, TAP], name, job / f"{name}.sch.spice")
    return netgen(lay, name, sch, name, job, name)


def step_lvs(cells_dir, out):
    bad = 0
    for c in cell_list(cells_dir):
        for what, fn in (("cell", lvs_cell), ("row", lvs_row)):
            t0 = time.time()
            ok, match, props, rpt = fn(cells_dir, out, c)
            print(f"lvs {what} {c}: {'match' if match else 'MISMATCH'}, "
                  f"{'property errors' if props else 'no property errors'} ({time.time() - t0:.1f} s) {rpt}")
            bad += not ok
    print(f"lvs: {bad} failing comparison(s)")
    return bad == 0


# ---------------------------------------------------------------- 5. parasitic extraction
PEX_TCL = """
addpath {cells}
load {cell} -dereference
# R and C (TOOL-FACTS extresist flow); the .ext/.sim/.res.ext files stay in this job folder
extract path .
extract do resistance
extract all
ext2sim labels on
ext2sim -p .
extresist tolerance 10
extresist all
ext2spice lvs
# `ext2spice lvs` resets the thresholds: keep every C and R
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -p . -o {rc}
# C only, from a fresh extraction without resistance
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist off
ext2spice -p . -o {c}
"""


def spice_pins(path, cell):
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+((?:[^\n]*\n\+[^\n]*)*[^\n]*)$", Path(path).read_text(),
                  re.M | re.I)
    if not m:
        raise SignoffError(f"{path}: no subckt {cell}")
    return m.group(1).replace("\n+", " ").split()


def count_elements(path):
    lines = [l for l in Path(path).read_text().splitlines() if l and l[0] in "RrCcXx"]
    return {k: sum(l[0].upper() == k for l in lines) for k in "RCX"}


def step_pex(cells_dir, out):
    out = Path(out)
    bad = 0
    for c in cell_list(cells_dir):
        t0 = time.time()
        job = out / "pex" / c
        if job.exists():
            shutil.rmtree(job)
        rc_sp, c_sp = (out / f"{c}.pex.spice").resolve(), (out / f"{c}.c.spice").resolve()
        for f in (rc_sp, c_sp):
            if f.exists():
                f.unlink()
        magic(PEX_TCL.format(cells=Path(cells_dir).resolve(), cell=c, rc=rc_sp, c=c_sp), job, "pex")
        want, _ = cdl_subckt(schematic(c), c)
        for f, need in ((rc_sp, "RC"), (c_sp, "C")):
            if not f.exists():
                print(f"pex {c}: {f.name} missing")
                bad += 1
                continue
            pins, n = spice_pins(f, c), count_elements(f)
            ok = pins == want and n["X"] > 0 and all(n[k] > 0 for k in need)
            print(f"pex {c}: {f.name} pins {' '.join(pins)} devices {n['X']} R {n['R']} C {n['C']} "
                  f"{'ok' if ok else 'MISS (pins must be ' + ' '.join(want) + ', R/C present)'}")
            bad += not ok
        print(f"pex {c}: {time.time() - t0:.1f} s")
    return bad == 0


# ---------------------------------------------------------------- 6. no-copy XOR
def xor_check(our_gds, cell, report, kit_gds=KIT_HD_GDS):
    """XOR of diff/poly/li1/met1 of our cell against kit hd cells of the same width (signoff/xor.py,
    run by the klayout binary so no Python package is needed). Returns (kit cells compared,
    empty XORs, [(kit cell, layer, XOR um2, XOR in the common window um2)])."""
    report = Path(report).resolve()  # JSON (and .log) written here, never next to the kit
    if report.exists():
        report.unlink()
    cmd = ["klayout", "-b", "-r", str(ROOT / "signoff" / "xor.py"), "-rd", f"ours={Path(our_gds).resolve()}",
           "-rd", f"cell={cell}", "-rd", f"kit={kit_gds}", "-rd", f"report={report}"]
    rc, txt = run(cmd, report.parent, report.with_suffix(".log"))
    if rc != 0 or not report.exists():
        raise SignoffError(f"xor {cell}: rc={rc}, no report; see {report.with_suffix('.log')}")
    r = json.loads(report.read_text())
    return r["compared"], r["empty"], [tuple(x) for x in r["xor"]]


def step_xor(cells_dir, out):
    out = Path(out)
    bad = 0
    for c in cell_list(cells_dir):
        gds = out / "gds" / f"{c}.gds"
        magic_drc(cells_dir, out, [c])  # (re)writes the GDS from the current cell
        t0 = time.time()
        n, empty, rows = xor_check(gds, c, report=out / f"{c}.xor.json")
        if not rows:
            raise SignoffError(f"xor {c}: nothing compared")
        small = min(rows, key=lambda r: min(r[2], r[3]))
        print(f"xor {c}: {n} kit cell(s) of the same width, {len(rows)} layer comparisons, {empty} empty; "
              f"smallest XOR {min(small[2], small[3]):.4f} um2 ({small[0]} {small[1]}) ({time.time() - t0:.1f} s)")
        for kc, layer, full, clip in rows:
            if kc == "sky130_fd_sc_hd__inv_1":
                print(f"    vs {kc} {layer}: XOR {full:.4f} um2, in common window {clip:.4f} um2")
        bad += n == 0 or empty != 0
    return bad == 0


STEPS = {"arrange": lambda c, o: bool(step_arrange(c, o)), "drc": step_drc, "kdrc": step_kdrc,
         "lvs": step_lvs, "pex": step_pex, "xor": step_xor}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=list(STEPS) + ["all"])
    ap.add_argument("--cells", default=str(ROOT / "build/cells"))
    ap.add_argument("--out", default=str(ROOT / "build/signoff"))
    a = ap.parse_args()
    Path(a.out).mkdir(parents=True, exist_ok=True)
    steps = list(STEPS) if a.step == "all" else [a.step]
    ok = True
    for s in steps:
        t0 = time.time()
        try:
            r = STEPS[s](a.cells, a.out)
        except (SignoffError, subprocess.TimeoutExpired) as e:
            print(f"{s}: MISS: {e}")
            r = False
        print(f"== {s}: {'PASS' if r else 'FAIL'} ({time.time() - t0:.1f} s)")
        ok &= r
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
