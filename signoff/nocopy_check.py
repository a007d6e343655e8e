"""No-copy check: is a cell a copy of any kit standard cell, in any orientation, at any position?

    python3 signoff/nocopy_check.py --gds FILE.gds --cell NAME [--out DIR]
    python3 signoff/nocopy_check.py --dir build/signoff/gds [--cells build/cells] [--out DIR]
    python3 signoff/signoff.py nocopy CELL    (make -C signoff nocopy: every cell, with its record)

The second form checks every swalt_*.gds of DIR (cell = file stem); with --cells it refuses a GDS older
than its .mag (stale: run `make -C signoff drc`). The geometry work is signoff/nocopy.py, run by this
Python (klayout.db, the pip package of the binary's version); see its docstring for what is compared and why the search is exact. Exit status: 0 when
every cell is "not a copy", 1 when one is a copy, 2 when one could not be judged (no kit, no cell,
the search failed, or diff/poly/li1 all empty).
"""
import argparse
import json
import os
import sys
import time
from pathlib import Path

from tools import run  # one way to run a tool job: single-threaded, whole output to its log

HERE = Path(__file__).resolve().parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A"


class NocopyError(Exception):
    pass


def kit_gds(kit=KIT):
    """Every GDS of every sky130_fd_sc_* library under libs.ref (globbed, not a fixed list)."""
    return sorted((Path(kit) / "libs.ref").glob("sky130_fd_sc_*/gds/*.gds"))


def nocopy_check(gds, cell, report, kits=None, exhaustive=False):
    """Run signoff/nocopy.py on `cell` of `gds`; write the JSON report to `report` and return it as a dict
    (plus "wall_seconds", start-up included). Raises NocopyError when nothing could be judged."""
    kits = kit_gds() if kits is None else [Path(k) for k in kits]
    if not kits:
        raise NocopyError(f"no sky130_fd_sc_* GDS under {KIT / 'libs.ref'}")
    report = Path(report).resolve()  # never next to the kit GDS
    report.parent.mkdir(parents=True, exist_ok=True)
    if report.exists():
        report.unlink()
    cmd = [sys.executable, str(HERE / "nocopy.py"), "--ours", str(Path(gds).resolve()), "--cell", cell,
           "--kits", os.pathsep.join(str(k) for k in kits), "--report", str(report)]
    if exhaustive:
        cmd += ["--exhaustive"]
    t0 = time.time()
    log = report.with_suffix(".log")
    rc, _ = run(cmd, report.parent, log)
    if rc != 0 or not report.exists():
        raise NocopyError(f"nocopy {cell}: nocopy.py rc={rc}, no report; see {log}")
    r = json.loads(report.read_text())
    r["wall_seconds"] = round(time.time() - t0, 2)
    if r["kit_cells"] == 0 or r["verdict"] == "no kit cells":
        raise NocopyError(f"nocopy {cell}: no kit cell compared in {', '.join(map(str, kits))}")
    return r


def align_text(labels):
    """["diff bbox ll", "diff bbox lr", "li1 bbox ll"] -> "diff bbox ll/lr = li1 bbox ll"."""
    by = {}
    for a in labels:
        layer, _, corner = a.rpartition(" ")
        by.setdefault(layer, []).append(corner)
    return " = ".join(f"{layer} {'/'.join(c)}" for layer, c in by.items())


def summary(r):
    """One line per cell: verdict, the smallest XOR sum and what gave it, met1 there, time."""
    head = f"nocopy {r['cell']}: {r['verdict'].upper()}"
    if r["verdict"] == "empty":
        return head + " (diff, poly and li1 all empty: nothing to compare, not judged)"
    m = r["matches"][0]
    p = m["per_um2"]
    more = f" (+{r['n_matches'] - 1} more at the same area)" if r["n_matches"] > 1 else ""
    return (f"{head}; smallest XOR diff+poly+li1 = {r['best_xor_um2']:.6f} um2 "
            f"(diff {p['diff']:.6f}, poly {p['poly']:.6f}, li1 {p['li1']:.6f}; met1 there {p['met1']:.6f}) "
            f"vs {m['lib']}/{m['kit']} {m['orient']} aligned on {align_text(m['align'])} "
            f"shift ({m['dx_um']:.3f}, {m['dy_um']:.3f}) um{more}; {r['kit_cells']} kit cells in "
            f"{','.join(r['libs'])}, {r['visited_kit_cells']} visited, {r['alignments_evaluated']} alignments, "
            f"{r['seconds']:.2f} s search, {r['wall_seconds']:.2f} s with start-up")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds")
    ap.add_argument("--cell")
    ap.add_argument("--dir", help="check every swalt_*.gds here")
    ap.add_argument("--cells", help=".mag folder, to refuse stale GDS in --dir mode")
    ap.add_argument("--out", default="build/signoff/nocopy")
    a = ap.parse_args()
    if a.gds:
        jobs = [(Path(a.gds), a.cell or Path(a.gds).stem)]
    elif a.dir:
        jobs = [(g, g.stem) for g in sorted(Path(a.dir).glob("swalt_*.gds"))]
        if not jobs:
            print(f"nocopy: MISS: no swalt_*.gds in {a.dir} (run `make -C signoff drc`)")
            return 2
    else:
        ap.error("give --gds/--cell or --dir")
    rc = 0
    for gds, cell in jobs:
        mag = Path(a.cells) / f"{cell}.mag" if a.cells else None
        if mag and mag.exists() and mag.stat().st_mtime > gds.stat().st_mtime:
            print(f"nocopy {cell}: MISS: {gds} is older than {mag} (run `make -C signoff drc`)")
            rc = max(rc, 2)
            continue
        try:
            r = nocopy_check(gds, cell, Path(a.out) / f"{cell}.nocopy.json")
        except NocopyError as e:
            print(f"nocopy {cell}: MISS: {e}")
            rc = max(rc, 2)
            continue
        print(summary(r))
        if r["verdict"] == "copy":
            for m in r["matches"]:
                print(f"    COPY of {m['lib']}/{m['kit']} orientation {m['orient']} aligned on "
                      f"{align_text(m['align'])}, shift ({m['dx_um']:.3f}, {m['dy_um']:.3f}) um")
            rc = max(rc, 1)
        elif r["verdict"] == "empty":
            rc = max(rc, 2)
    return rc


if __name__ == "__main__":
    sys.exit(main())
