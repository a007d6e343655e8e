"""Parasitic extraction of each logic cell: R+C (extresist) and C only, as SPICE subcircuits.

    python3 signoff/signoff.py pex CELL   -> <out>/<cell>.pex.spice (R+C), <out>/<cell>.c.spice (C only)

Each netlist must carry the CDL's pins in the CDL's order, the devices, and R and/or C elements.
"""
import re
import shutil
from pathlib import Path

from tools import SignoffError, cdl_subckt, magic, schematic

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


def canonical_caps(text):
    """The netlist with its capacitors in one order: Magic writes them in hash order, which differs from
    run to run for the same layout (same elements and values), and every step reading the netlist would
    then run again. Sorted by nodes and value and numbered C0.. in that order, in the lines they held."""
    lines = text.split("\n")
    at = [k for k, l in enumerate(lines) if l[:1] in "Cc" and len(l.split()) == 4]
    caps = sorted(lines[k].split()[1:] for k in at)
    for i, (k, c) in enumerate(zip(at, caps)):
        lines[k] = f"C{i} {' '.join(c)}"
    return "\n".join(lines)


def pex_cell(cells_dir, out, cell):
    """Both extractions of `cell`; returns (ok, {netlist path: {"pins": [...], "R": n, "C": n, "X": n,
    "ok": bool}}). A netlist Magic did not write is a miss (SignoffError)."""
    out = Path(out)
    job = out / "pex" / cell
    if job.exists():
        shutil.rmtree(job)
    rc_sp, c_sp = (out / f"{cell}.pex.spice").resolve(), (out / f"{cell}.c.spice").resolve()
    for f in (rc_sp, c_sp):
        if f.exists():
            f.unlink()
    magic(PEX_TCL.format(cells=Path(cells_dir).resolve(), cell=cell, rc=rc_sp, c=c_sp), job, "pex")
    want, _ = cdl_subckt(schematic(cell), cell)
    res = {}
    for f, need in ((rc_sp, "RC"), (c_sp, "C")):
        if not f.exists():
            raise SignoffError(f"pex {cell}: Magic wrote no {f.name}; see {job / 'pex.log'}")
        f.write_text(canonical_caps(f.read_text()))
        pins, n = spice_pins(f, cell), count_elements(f)
        ok = pins == want and n["X"] > 0 and all(n[k] > 0 for k in need)
        print(f"pex {cell}: {f.name} pins {' '.join(pins)} devices {n['X']} R {n['R']} C {n['C']} "
              f"{'ok' if ok else 'MISS (pins must be ' + ' '.join(want) + ', R/C present)'}")
        res[f] = {"pins": pins, **n, "ok": ok}
    return all(r["ok"] for r in res.values()), res
