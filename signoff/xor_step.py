"""No-copy XOR step (moved here unchanged from signoff.py; to be replaced by the nocopy check).

    python3 signoff/signoff.py xor
"""
import json
import time
from pathlib import Path

from magic_drc import magic_drc
from tools import HERE, KIT_HD_GDS, SignoffError, cell_list, run


def xor_check(our_gds, cell, report, kit_gds=KIT_HD_GDS):
    """XOR of diff/poly/li1/met1 of our cell against kit hd cells of the same width (signoff/xor.py,
    run by the klayout binary so no Python package is needed). Returns (kit cells compared,
    empty XORs, [(kit cell, layer, XOR um2, XOR in the common window um2)])."""
    report = Path(report).resolve()  # JSON (and .log) written here, never next to the kit
    if report.exists():
        report.unlink()
    cmd = ["klayout", "-b", "-r", str(HERE / "xor.py"), "-rd", f"ours={Path(our_gds).resolve()}",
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
