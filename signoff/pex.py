"""Parasitic extraction of each logic cell: R+C (extresist) and C only, as SPICE subcircuits.

    python3 signoff/signoff.py pex   -> <out>/<cell>.pex.spice (R+C), <out>/<cell>.c.spice (C only)

Each netlist must carry the CDL's pins in the CDL's order, the devices, and R and/or C elements.
"""
import re
import shutil
import time
from pathlib import Path

from tools import SignoffError, cdl_subckt, cell_list, magic, schematic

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
