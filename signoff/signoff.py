#!/usr/bin/env python3
"""SWALT sign-off: one tool run an item, each writing its record (record/record.py,
<record>/<step>/<item>.json). signoff/Makefile makes each record a target and runs them $(JOBS) at a time.

    python3 signoff/signoff.py STEP ITEM [--cells build/cells] [--out build/signoff]

    step      item                 what                                               outputs (under --out)
    arrange   row_<cell> | array   arrange.py: rows tap|cell|tap, the abutment array    arr/<item>.mag
    drc       <cell> | <arrangement>  magic_drc.py: Magic drc(full), flattened; zero    gds/<item>.gds
                                   errors for an arrangement, a lone cell's count kept
    kdrc      <arrangement>        klayout_drc.py: kit deck + extra.drc on drc's GDS    klayout/<item>*.lyrdb
    lvs       <cell> | row_<cell>  lvs.py: Magic ext2spice lvs + netgen, and the        lvs/<item>/
                                   extracted .subckt port order = the schematic's
    contacts  <cell>               contacts.py: licon per node on drc's GDS = report
    islands   <cell>               islands.py: no conductor island (dead metal) on drc's GDS
    pex       <logic cell>         pex.py: R+C and C-only extraction (the R+C netlist     <item>.pex.spice, .c.spice
                                   without extresist's double-counted coupling)
    pexcap    <logic cell>         pexcap.py: per net, the R+C netlist's total capacitance
                                   within 1 % of the C-only one's, the same coupling pairs
    nocopy    <cell>               nocopy_check.py: not a copy of any kit cell          nocopy/<item>.nocopy.json

Every item prints its counts, writes its record with the verdict, and exits 1 when the check fails
(make then deletes the record, so the item runs again) or 2 on a miss (missing input, a tool that
produced nothing: never a pass). The tests read the records; damaged copies go through the same
functions in the tests' own folders, so a check that cannot fail shows up there.
"""
import time

T0 = time.time()  # the item's time includes loading the step's modules (klayout.db for some)
import argparse  # noqa: E402
import sys  # noqa: E402
from pathlib import Path  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "record"))
import record  # noqa: E402
from arrange import arrange_one  # noqa: E402
from contacts import cell_counts, compare  # noqa: E402
from islands import layout_islands, lines as island_lines  # noqa: E402
from klayout_drc import EXTRA_DECK, ONE_RUN, klayout_drc  # noqa: E402
from lvs import NETGEN_SETUP, check_cell, check_row  # noqa: E402
from magic_drc import FULL, magic_drc  # noqa: E402
from nocopy_check import NocopyError, kit_gds, nocopy_check, summary  # noqa: E402
from pex import pex_cell  # noqa: E402
import pexcap  # noqa: E402
from tools import (KLAYOUT_DECK, MAGIC_KIT, NETGEN_KIT_SETUP, ROOT, TAP, SignoffError,  # noqa: E402
                   cell_list, schematic, used_mags)

RULES = ROOT / "rules" / "sky130_swalt.rules"
COMMON = [HERE / "signoff.py", HERE / "tools.py"]


def arr_dir(out):
    return Path(out) / "arr"


def is_arrangement(item):
    return item == "array" or item.startswith("row_")


def mags(cells, out, top):
    return used_mags(top, [cells, arr_dir(out)])


# Each returns (verdict, counts, inputs, outputs, data).
def do_arrange(cells, out, item):
    fig = arrange_one(cells, out, item)
    path = arr_dir(out) / f"{item}.mag"
    used = [p for p in mags(cells, out, item) if p != path]
    return "pass", fig, used + [RULES, HERE / "arrange.py"], [path], {}


def do_drc(cells, out, item):
    n, whys = magic_drc(cells, out, [item])[item]
    judged = is_arrangement(item)
    if judged:
        print(f"magic drc {item}: {n} error(s) ({FULL})")
    else:  # a lone logic cell always shows nwell.4/LU.2/LU.3: counted, not judged
        print(f"magic drc (lone cell, not judged) {item}: {n}")
    for w in whys:
        print(f"    {w}")
    verdict = "fail" if judged and n else "pass"
    return (verdict, {"errors": n}, mags(cells, out, item) + MAGIC_KIT + [HERE / "magic_drc.py"],
            [Path(out) / "gds" / f"{item}.gds"], {"style": FULL, "judged": judged, "whys": whys})


def do_kdrc(cells, out, item):
    d = Path(out) / "klayout"
    d.mkdir(parents=True, exist_ok=True)
    gds, rpt = Path(out) / "gds" / f"{item}.gds", d / f"{item}.lyrdb"
    n, cats = klayout_drc(gds, item, rpt, d / f"{item}.log")
    print(f"klayout drc {item}: {n} item(s) {cats if cats else ''}")
    return ("fail" if n else "pass", {"items": n}, [gds, KLAYOUT_DECK, EXTRA_DECK, ONE_RUN, RULES, HERE / "klayout_drc.py"],
            [rpt, rpt.with_suffix(".extra.lyrdb")], {"rules": cats, "thr": 1})


def do_lvs(cells, out, item):
    row = item.startswith("row_")
    cell = item[len("row_"):] if row else item
    if row:
        r = check_row(cells, out, cell, arranged=True)
        schs = [schematic(TAP), schematic(cell)]
    else:
        r = check_cell(cells, out, cell)
        schs = [schematic(cell)]
    print(f"lvs {item}: {r.final} {'property errors' if r.props else 'no property errors'}, "
          f"{len(r.boxes)} black box(es): {r.rpt}")
    print(f"lvs {item}: {r.ports_msg}" + ("" if r.ports_same else " (FAIL: a user instantiates the cell by position)"))
    return ("pass" if r.ok else "fail",
            {"match": int(r.match), "property_errors": int(r.props), "black_boxes": len(r.boxes),
             "port_order_equal": int(r.ports_same)},
            mags(cells, out, item) + schs + MAGIC_KIT + [NETGEN_SETUP, NETGEN_KIT_SETUP, HERE / "lvs.py"],
            [r.rpt, r.rpt.parent / f"{item}.spice"],
            {"final": r.final, "black_boxes": r.boxes, "ports_layout": r.lay_ports, "ports_schematic": r.sch_ports,
             "port_order": r.ports_msg})


def do_contacts(cells, out, item):
    gds, rep = Path(out) / "gds" / f"{item}.gds", Path(cells) / f"{item}.report"
    layout, report = cell_counts(gds, item, rep)
    lines, bad = compare(item, layout, report)
    print("\n".join(lines))
    print(f"contacts {item}: {len(bad)} disagreement(s) in {len(lines)} node(s)")
    nodes = [[net, k, layout.get((net, k), 0), report.get((net, k), 0)] for net, k in sorted(set(layout) | set(report))]
    return ("fail" if bad else "pass",
            {"nodes": len(lines), "disagreements": len(bad), "cuts": sum(layout.values())},
            [gds, rep, HERE / "contacts.py"], [], {"nodes": nodes})


def do_islands(cells, out, item):
    gds = Path(out) / "gds" / f"{item}.gds"
    isl, nets = layout_islands(gds, item)
    found = island_lines(item, isl)
    if found:
        print("\n".join(found))
    print(f"islands {item}: {len(isl)} island(s) in {nets} net(s)")
    return ("fail" if isl else "pass", {"islands": len(isl), "pieces": len(found), "nets": nets},
            [gds, HERE / "islands.py"], [], {"islands": [[list(p) for p in i] for i in isl]})


def do_pex(cells, out, item):
    ok, res = pex_cell(cells, out, item)
    counts = {f"{'rc' if p.name.endswith('.pex.spice') else 'c'}_{k}": v[k]
              for p, v in res.items() for k in ("R", "C", "X")}
    fixed = {n: v for r in res.values() for n, v in r["fixed"].items()}
    counts["fixed_nets"] = len(fixed)
    return ("pass" if ok else "fail", counts,
            [Path(cells) / f"{item}.mag", schematic(item)] + MAGIC_KIT + [HERE / "pex.py"], list(res),
            {"pins": {p.name: v["pins"] for p, v in res.items()},
             "coupling_fix_fF": {n: [float(x) for x in v] for n, v in fixed.items()}})


def do_pexcap(cells, out, item):
    rc, c = Path(out) / f"{item}.pex.spice", Path(out) / f"{item}.c.spice"
    r = pexcap.compare(rc, c)
    print("\n".join(pexcap.lines(item, r)))
    return ("pass" if r["ok"] else "fail",
            {"nets": len(r["nets"]), "nets_off": len(r["off"]), "pairs": len(r["pairs"]),
             "pairs_missing": len(r["missing"]), "pairs_extra": len(r["extra"])},
            [rc, c, HERE / "pexcap.py"], [],
            {"limit": pexcap.LIMIT, "nets": r["nets"], "off": r["off"], "missing": r["missing"], "extra": r["extra"]})


def do_nocopy(cells, out, item):
    gds, rpt = Path(out) / "gds" / f"{item}.gds", Path(out) / "nocopy" / f"{item}.nocopy.json"
    try:
        r = nocopy_check(gds, item, rpt)
    except NocopyError as e:
        raise SignoffError(str(e))
    print(summary(r))
    data = {k: r[k] for k in ("verdict", "best_xor_dbu2", "best_xor_um2", "kit_cells", "libs", "n_matches",
                              "visited_kit_cells", "alignments_evaluated", "matches", "dbu_um", "seconds")}
    return ("pass" if r["verdict"] == "not a copy" else "fail",
            {"kit_cells": r["kit_cells"], "best_xor_dbu2": r["best_xor_dbu2"] or 0, "n_matches": r["n_matches"],
             "visited_kit_cells": r["visited_kit_cells"], "alignments": r["alignments_evaluated"]},
            [gds] + kit_gds() + [HERE / "nocopy.py", HERE / "nocopy_check.py"], [rpt], data)


def items(step, cells):
    """The items of a step for the cells folder (signoff/Makefile lists the same)."""
    logic = cell_list(cells)
    rows = [f"row_{c}" for c in logic]
    return {"arrange": rows + ["array"], "drc": logic + [TAP] + rows + ["array"], "kdrc": rows + ["array"],
            "lvs": logic + rows, "contacts": logic + [TAP], "islands": logic + [TAP], "pex": logic, "pexcap": logic,
            "nocopy": logic + [TAP]}[step]


STEPS = {"arrange": do_arrange, "drc": do_drc, "kdrc": do_kdrc, "lvs": do_lvs, "contacts": do_contacts, "islands": do_islands,
         "pex": do_pex, "pexcap": do_pexcap, "nocopy": do_nocopy}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=list(STEPS))
    ap.add_argument("item")
    ap.add_argument("--cells", default=str(ROOT / "build/cells"))
    ap.add_argument("--out", default=str(ROOT / "build/signoff"))
    a = ap.parse_args()
    t0 = T0
    Path(a.out).mkdir(parents=True, exist_ok=True)
    try:
        if a.item not in items(a.step, a.cells):
            raise SignoffError(f"{a.item} is not an item of {a.step} for the cells in {a.cells}")
        judged, counts, inputs, outputs, data = STEPS[a.step](a.cells, a.out, a.item)
    except SignoffError as e:
        print(f"{a.step} {a.item}: MISS: {e}")
        sys.exit(2)
    record.write(a.step, a.item, judged, counts, inputs + COMMON, outputs, data, started=t0)
    print(f"== {a.step} {a.item}: {judged.upper()} ({time.time() - t0:.1f} s)")
    sys.exit(0 if judged == "pass" else 1)


if __name__ == "__main__":
    main()
