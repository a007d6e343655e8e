#!/usr/bin/env python3
"""One generator run for one cell, and its record cells/swalt_<cell> (record/record.py).

    python3 generator/record_cell.py GEN RULES CDL OUTDIR     (make cells: one a cell, $(JOBS) at a time)

Runs GEN --rules RULES --cdl CDL --out OUTDIR, which writes OUTDIR/swalt_<cell>.mag and .report, then
records the report's figures (width, sites, rlimit used of the limit, placements tried, contacts per
node, single-contact nodes, yield rules met of total and each rule's outcome) with the hashes of the
CDL, the rule table and the generator binary read, and of the .mag and .report written. The tests read
this record instead of generating the cell again. A generator that fails, or a report that lacks a
figure, exits non-zero and leaves no record.
"""
import time

T0 = time.time()
import shlex  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
from pathlib import Path  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "record"))
import record  # noqa: E402

NUMBERS = ("width_um", "width_sites", "placements_tried", "single_contact_nodes")
OF = ("rlimit_used", "yield_rules_met")  # "<name> N of M"


class ReportError(Exception):
    pass


def read_report(path):
    """The figures of a generator report as a dict; raises ReportError on a missing or unreadable one."""
    r = {"contacts": [], "yields": []}
    for i, line in enumerate(Path(path).read_text().splitlines(), 1):
        t = shlex.split(line)
        if not t:
            continue
        try:
            if t[0] == "cell":
                r["cell"] = t[1]
            elif t[0] in NUMBERS:
                r[t[0]] = float(t[1]) if t[0] == "width_um" else int(t[1])
            elif t[0] in OF and len(t) == 4 and t[2] == "of":
                r[t[0]], r[t[0].replace("_used", "").replace("_met", "") + "_total"] = int(t[1]), int(t[3])
            elif t[0] == "contacts" and len(t) == 4:
                r["contacts"].append([t[1], t[2], int(t[3])])
            elif t[0] == "yield" and len(t) == 3 and t[1] in ("met", "missed"):
                r["yields"].append([t[1], t[2]])
        except (IndexError, ValueError):
            raise ReportError(f"{path}:{i}: unreadable line: {line}")
    missing = [k for k in ("cell",) + NUMBERS + OF if k not in r]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return r


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    gen, rules, cdl, out = (Path(a) for a in argv)
    cell = f"swalt_{cdl.stem}"
    mag, rep = out / f"{cell}.mag", out / f"{cell}.report"
    p = subprocess.run([str(gen), "--rules", str(rules), "--cdl", str(cdl), "--out", str(out)],
                       stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    if p.returncode != 0:
        print(f"cells {cell}: generator failed (rc={p.returncode}):\n{p.stderr}", file=sys.stderr)
        return p.returncode
    try:
        r = read_report(rep)
        if r["cell"] != cell or not mag.exists():
            raise ReportError(f"{rep} is of {r['cell']}, or {mag} was not written")
    except (OSError, ReportError) as e:
        print(f"cells {cell}: {e}", file=sys.stderr)
        return 2
    counts = {k: r[k] for k in ("width_sites", "rlimit_used", "rlimit_total", "placements_tried",
                                "yield_rules_met", "yield_rules_total", "single_contact_nodes")}
    counts["contacts"] = sum(n for _, _, n in r["contacts"])
    record.write("cells", cell, "pass", counts, [cdl, rules, gen], [mag, rep], data=r, started=T0)
    print(f"cells {cell}: {r['width_um']:.3f} um ({r['width_sites']} sites), rlimit {r['rlimit_used']} of "
          f"{r['rlimit_total']}, {r['placements_tried']} placement(s) tried, yield rules met {r['yield_rules_met']} "
          f"of {r['yield_rules_total']}, {counts['contacts']} contacts, {r['single_contact_nodes']} single-contact "
          f"node(s) ({time.time() - T0:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
