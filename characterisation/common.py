"""Shared pieces of the SWALT characterisation: corners, the DUT netlist, deck writing, ngspice runs.

Why one module: every procedure (timing, capacitance, leakage, functional, arc) needs the same corner
table, the same way of wiring the cell and the same run discipline (one folder a job, single-threaded
ngspice, exit status and every measurement checked), so none of them can drift from the others.
"""
import concurrent.futures
import pathlib
import re
import string
import subprocess
import sys

import models

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "rules"))
TEMPLATES = HERE / "templates"

# Corner name -> (model section, temperature C, supply V). The name is the Liberty operating condition.
CORNERS = {
    "tt_025C_1v80": ("tt", 25.0, 1.80),
    "ss_100C_1v60": ("ss", 100.0, 1.60),
    "ff_n40C_1v95": ("ff", -40.0, 1.95),
    "tt_025C_0v40": ("tt", 25.0, 0.40),
    "ss_025C_0v40": ("ss", 25.0, 0.40),
    "tt_025C_0v20": ("tt", 25.0, 0.20),
    "tt_025C_0v06": ("tt", 25.0, 0.06),
}
# The corners the block is timed at: the spec's [limits] hold there. The others are the low-supply
# corners, each with the time scale of timescale.py and limits of its own.
BLOCK_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")

# Tight solver settings (TOOL-FACTS): default tolerances are too coarse for sub-nA leakage and low-VDD
# sweeps; gear for transients. Used by every deck so that all figures share one numerical set-up.
OPTIONS = ("gmin=1e-15 abstol=1e-17 reltol=1e-4 vntol=1e-7 chgtol=1e-20 itl1=1000 itl2=1000 "
           "method=gear")
# Switching transients (mA-range currents): with abstol=1e-17 ngspice stopped at the first time
# point ("timestep too small" on an input source branch) once several copies share a deck; 1e-15 A is
# still 1e-11 of the switching current. Everything else (DC, leakage, low-VDD) keeps OPTIONS.
OPTIONS_TRAN = OPTIONS.replace("abstol=1e-17", "abstol=1e-15")
# Leakage: gmin adds gmin * VDD through every off junction (about 2 fA at 1e-15 S, 40 % of the inverter's
# ff A=0 leakage). The smallest state of the nine cells, nand2 at ff with A=0, B=0, draws 14 aA: there
# gmin=1e-18 S and abstol=1e-17 A (the current's own size) read 2.77e-17 W, gmin=1e-22 S and abstol=1e-19 A
# 2.67e-17 W, and A=1, B=0 moved from 1.60e-16 to 1.52e-16 W. So gmin=1e-22 S (2e-22 A through a
# junction) and abstol=1e-19 A; a tighter abstol no longer converges at that state.
OPTIONS_LEAK = OPTIONS.replace("gmin=1e-15", "gmin=1e-22").replace("abstol=1e-17", "abstol=1e-19")
# The held readings (a DC sweep into a state from where the other output level is natural) do not converge
# at those settings at ff (nand2: gmin and source stepping fail on the way); they decide which levels a
# state holds and give the held states' power, a contention current of uA at 1.8 V, so gmin=1e-18 S.
OPTIONS_HELD = OPTIONS.replace("gmin=1e-15", "gmin=1e-18")


# A low-supply corner's switching transients: the unit inverter drives 30 fA (60 mV) to 1 nA (0.4 V), so
# abstol=1e-15 A would be 3 % of the current (1e-17 A is 3e-4 of the smallest), and gmin=1e-15 S across
# every junction draws gmin x VDD from the supply, a few % of the 6 fA the inverter leaks at 60 mV: over
# the 6 s edge window that was 1e-4 pJ, the size of the inverter's energy per edge there. gmin=1e-22 S,
# as for the leakage operating points.
OPTIONS_LOW_TRAN = OPTIONS.replace("gmin=1e-15", "gmin=1e-22")


def tran_options(corner):
    """A switching transient's settings: OPTIONS_TRAN at a block corner, OPTIONS_LOW_TRAN at a low-supply one."""
    return OPTIONS_TRAN if corner in BLOCK_CORNERS else OPTIONS_LOW_TRAN


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class CharError(Exception):
    pass


def subckt_ports(netlist, cell, pins):
    """Port order of `cell` as the netlist declares it (Magic may order ports differently from the CDL);
    `pins` are the CDL's, which the netlist must carry, no more and no fewer."""
    import celltable
    try:
        ports = celltable.cdl_ports(netlist, cell)
    except celltable.TableError:
        raise CharError(f"{netlist}: no .subckt {cell}") from None
    if sorted(ports) != sorted(pins):
        raise CharError(f"{netlist}: {cell} ports {ports}, expected {sorted(pins)}")
    return ports


def instance(name, ports, conn, cell):
    """One X line wiring `cell` by port name: conn maps port -> node."""
    return f"X{name} " + " ".join(conn[p] for p in ports) + f" {cell}"


def header(corner, netlist, title, options=OPTIONS):
    model, temp, _ = CORNERS[corner]
    try:
        lib = models.line(model)
    except models.ModelError as e:
        raise CharError(str(e))
    return (f"* {title}\n{lib}\n.include \"{pathlib.Path(netlist).resolve()}\"\n"
            f".temp {temp:g}\n.option {options}\n")


def ns(t, digits=6):
    """A time in ns as a SPICE number: `<t>n`, or in seconds where that would need an exponent (ngspice
    misreads an exponent followed by a scale suffix: 4.52e+06n ended a transient at 1.5 ms)."""
    s = f"{t:.{digits}g}"
    return f"{s}n" if "e" not in s else f"{t * 1e-9:.{digits}g}"


def read_scale(path, corner):
    """The time scale timescale.py wrote for `corner` (its JSON file)."""
    import json
    try:
        d = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as e:
        raise CharError(f"time scale {path}: {e}") from None
    if d.get("corner") != corner or not isinstance(d.get("scale"), (int, float)) or not d["scale"] > 0:
        raise CharError(f"time scale {path}: not a scale for {corner} ({d.get('corner')!r}, {d.get('scale')!r})")
    return float(d["scale"])


def template(name, **kw):
    return string.Template((TEMPLATES / name).read_text()).substitute(**kw)


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS = re.compile(rf"^\s*([a-z_][\w]*)\s*=\s*({_NUM})", re.M)


def run_deck(rundir, deck, want):
    """Run one deck in its own folder; return {name: float} for every name in `want`.

    Fails on a non-zero exit, on any ngspice error line and on a missing measurement: a failed .meas
    is not allowed to become a silently absent table entry.
    """
    out = run_ngspice(rundir, deck, SPICEINIT)
    got = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(out)}
    missing = [w for w in want if w.lower() not in got]
    if missing:
        raise CharError(f"{rundir}: measurement(s) missing: {missing[:5]}")
    return {w: got[w.lower()] for w in want}


def run_ngspice(rundir, deck, spiceinit, writes=()):
    """ngspice on `deck` in its own folder with `spiceinit`; returns what it printed. Fails on a non-zero
    exit, on any ngspice error line (but a recovered operating point) and on a file of `writes` (names in
    the folder, removed first so an old one is never read) that the run did not write."""
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(spiceinit)
    (rundir / "deck.sp").write_text(deck)
    for w in writes:
        (rundir / w).unlink(missing_ok=True)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, capture_output=True, text=True)
    out = p.stdout + "\n" + p.stderr
    (rundir / "ngspice.out").write_text(out)
    if p.returncode != 0:
        raise CharError(f"{rundir}: ngspice exit {p.returncode}")
    lines = out.splitlines()
    bad = [l for k, l in enumerate(lines) if re.search(r"\berror\b|failed", l, re.I)
           and "no error" not in l.lower() and not recovered(lines, k)]
    if bad:
        raise CharError(f"{rundir}: {bad[0].strip()}")
    for w in writes:
        if not (rundir / w).exists():
            raise CharError(f"{rundir}: ngspice wrote no {w}")
    return out


def recovered(lines, k):
    """Line k is ngspice's "Dynamic gmin stepping failed" and its next method (true gmin or source
    stepping) then completed the same operating point: the point was found (buf_2's sweeps at 0.2 V)."""
    if "dynamic gmin stepping failed" not in lines[k].lower():
        return False
    for l in lines[k + 1:]:
        low = l.lower()
        if "stepping completed" in low:
            return True
        if "failed" in low or "error" in low or not low.startswith("note:"):
            return False
    return False


def run_all(jobs, workers):
    """jobs: {key: (rundir, deck, want)} -> {key: results}; workers = parallel ngspice count."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, int(workers))) as ex:
        fut = {k: ex.submit(run_deck, *v) for k, v in jobs.items()}
        return {k: f.result() for k, f in fut.items()}


def cell_width(magdir, cell):
    """Cell width in um from the generator's FIXED_BBOX (magscale 1 2: 1 unit = rules grid)."""
    from rules import Rules
    mag = pathlib.Path(magdir) / f"{cell}.mag"
    if not mag.exists():
        raise CharError(f"{mag} not found (run `make cells` first, or pass MAGDIR=)")
    text = mag.read_text()
    if not re.search(r"^magscale 1 2$", text, re.M):
        raise CharError(f"{mag}: expected 'magscale 1 2'")
    m = re.search(r"FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", text)
    if not m:
        raise CharError(f"{mag}: no FIXED_BBOX")
    x1, y1, x2, y2 = map(int, m.groups())
    r = Rules()
    w, h = (x2 - x1) * r["grid"], (y2 - y1) * r["grid"]
    if abs(h - r["cell.height"]) > r["grid"] / 2:
        raise CharError(f"{mag}: FIXED_BBOX height {h} != cell.height {r['cell.height']}")
    return round(w, 4)
