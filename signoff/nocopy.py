"""No-copy check, in Python with klayout.db (the pip package of the klayout binary's version, in .venv):

    python3 signoff/nocopy.py --ours GDS --cell CELL --kits KIT1.gds:KIT2.gds --report JSON [--exhaustive]

(It ran under `klayout -b -r` before; the same klayout.db without the binary's start-up, about 4 s a
cell.)

Our cell is compared with every cell of every kit GDS given (signoff/nocopy_check.py globs
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_*/gds/*.gds). Each kit cell is taken in all 8 orientations and at
every translation that lines up a corner (ll, lr, ul, ur) of the bounding box of diff, poly or li1 of the
oriented kit cell with the same corner of ours. The sum that is minimised is
    S = area(XOR diff 65/20) + area(XOR poly 66/20) + area(XOR li1 67/20)
of the flattened, merged layers, in integer database units (exact); met1 (68/20) XOR is reported at
the best alignment, not summed.

Why these translations are enough for the copy verdict: if our layers equal an oriented, translated kit
cell, their bounding boxes are equal too, so lining up any corner of any non-empty layer's bbox gives
exactly that translation. The extra corners and li1 only make the reported minimum tighter for near copies.

Copy rule: S == 0 and at least one of diff/poly/li1 of our cell is non-empty. If all three are empty the
verdict is "empty" (nothing to judge; the wrapper fails it): empty-vs-empty is never a pass nor a copy.

Branch and bound (exact): the area of a layer does not change under orientation or translation, so
LB = sum |area_ours - area_kit| over diff/poly/li1 <= S for every alignment. Kit cells are visited in
order of LB and the search stops at the first LB > best S; inside a cell, an alignment is dropped once
its partial sum plus the LB of its remaining layers exceeds the best. Ties are kept (strict >), so every
zero match is listed. --exhaustive turns both prunings off (the tests compare the two).
The kit GDS is only read, in place.
"""
import argparse
import json
import os
import time

import klayout.db as db

SUMMED = [("diff", (65, 20)), ("poly", (66, 20)), ("li1", (67, 20))]
EXTRA = [("met1", (68, 20))]
# KLayout Trans(rot, mirror): mirror about the x axis first, then rotate by rot*90 deg counter-clockwise
ORIENT = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
          "MX": (0, True), "MXR90": (1, True), "MY": (2, True), "MYR90": (3, True)}
CORNERS = {"ll": lambda b: (b.left, b.bottom), "lr": lambda b: (b.right, b.bottom),
           "ul": lambda b: (b.left, b.top), "ur": lambda b: (b.right, b.top)}
MAX_LISTED = 50

t_start = time.time()
ap = argparse.ArgumentParser(description="no-copy search of one cell against kit cells")
ap.add_argument("--ours", required=True, help="our GDS")
ap.add_argument("--cell", required=True, help="our cell in it")
ap.add_argument("--kits", required=True, help=f"kit GDS files, joined by {os.pathsep!r}")
ap.add_argument("--report", required=True, help="JSON report to write")
ap.add_argument("--exhaustive", action="store_true", help="no pruning (the tests compare)")
args = ap.parse_args()
ours_path, cell_name, report_path = args.ours, args.cell, args.report
kit_paths = [p for p in args.kits.split(os.pathsep) if p]
exhaustive = args.exhaustive

ours_l = db.Layout()
ours_l.read(ours_path)
kit_ls = []
for p in kit_paths:
    kl = db.Layout()
    kl.read(p)
    kit_ls.append((p, kl))
if not kit_ls:
    raise SystemExit("no kit GDS given")
oc = ours_l.cell(cell_name)
if oc is None:
    raise SystemExit(f"{ours_path}: no cell {cell_name}")

# One common database unit, so every area is an exact integer: the finest dbu, others must be multiples.
dbu = min([ours_l.dbu] + [kl.dbu for _, kl in kit_ls])
for lay in [ours_l] + [kl for _, kl in kit_ls]:
    f = lay.dbu / dbu
    if abs(f - round(f)) > 1e-9:
        raise SystemExit(f"database units {lay.dbu} and {dbu} are not multiples of each other")


def regions(layout, c, layers):
    mag = round(layout.dbu / dbu)
    out = {}
    for name, lp in layers:
        li = layout.find_layer(*lp)
        r = db.Region() if li is None else db.Region(c.begin_shapes_rec(li))
        if mag != 1:
            r = r.transformed(db.ICplxTrans(mag))
        out[name] = r.merged()
    return out


ours_r = regions(ours_l, oc, SUMMED + EXTRA)
ours_a = {n: r.area() for n, r in ours_r.items()}
ours_bb = {n: r.bbox() for n, r in ours_r.items()}
ours_empty = all(ours_r[n].is_empty() for n, _ in SUMMED)

# Kit cells with their (orientation-invariant) areas and lower bound.
kit = []
for path, kl in kit_ls:
    lib = os.path.basename(os.path.dirname(os.path.dirname(path)))
    for kc in kl.each_cell():
        r = regions(kl, kc, SUMMED)
        dA = {n: abs(ours_a[n] - r[n].area()) for n, _ in SUMMED}
        kit.append({"name": kc.name, "lib": lib, "layout": kl, "cell": kc, "r": r, "dA": dA,
                    "lb": sum(dA.values())})
kit.sort(key=lambda k: (k["lb"], k["lib"], k["name"]))

best = None  # smallest S found
matches = []  # every (kit, orientation, translation) that reaches `best`
visited = evaluated = 0
stop_lb = None
names = [n for n, _ in SUMMED]
for k in kit:
    if not exhaustive and best is not None and k["lb"] > best:
        stop_lb = k["lb"]
        break
    visited += 1
    for oname, (rot, mir) in ORIENT.items():
        tr = db.Trans(rot, mir, 0, 0)
        kr = {n: k["r"][n].transformed(tr) for n in names}
        shifts = {}
        for n in names:
            if ours_r[n].is_empty() or kr[n].is_empty():
                continue  # no bbox to line up on this layer
            ob, kb = ours_bb[n], kr[n].bbox()
            for cn, corner in CORNERS.items():
                (ox, oy), (kx, ky) = corner(ob), corner(kb)
                shifts.setdefault((ox - kx, oy - ky), []).append(f"{n} bbox {cn}")
        if not shifts:
            # no layer non-empty on both sides: every XOR is the plain sum of areas whatever the shift
            shifts[(0, 0)] = ["none (no layer drawn on both sides)"]
        for (dx, dy), labels in shifts.items():
            evaluated += 1
            s, per, rest = 0, {}, k["lb"]
            for n in names:
                rest -= k["dA"][n]
                per[n] = (ours_r[n] ^ kr[n].moved(dx, dy)).area()
                s += per[n]
                if not exhaustive and best is not None and s + rest > best:
                    break
            else:
                if best is None or s < best:
                    best, matches = s, []
                if s == best:
                    matches.append({"kit": k["name"], "lib": k["lib"], "orient": oname, "align": labels,
                                    "dx_um": dx * dbu, "dy_um": dy * dbu, "per_dbu2": per, "k": k})

# met1 at the best alignments (reported only)
for m in matches:
    k = m.pop("k")
    km = regions(k["layout"], k["cell"], EXTRA)["met1"]
    tr = db.Trans(*ORIENT[m["orient"]], 0, 0)
    dx, dy = round(m["dx_um"] / dbu), round(m["dy_um"] / dbu)
    m["per_dbu2"]["met1"] = (ours_r["met1"] ^ km.transformed(tr).moved(dx, dy)).area()
    m["per_um2"] = {n: v * dbu * dbu for n, v in m["per_dbu2"].items()}

if ours_empty:
    verdict = "empty"
elif best is None:
    verdict = "no kit cells"
else:
    verdict = "copy" if best == 0 else "not a copy"
out = {
    "cell": cell_name, "gds": ours_path, "dbu_um": dbu, "kits": kit_paths,
    "libs": sorted({k["lib"] for k in kit}), "kit_cells": len(kit),
    "summed": "diff+poly+li1 XOR area (65/20 + 66/20 + 67/20), merged, at one alignment; met1 (68/20) "
              "XOR at that alignment reported, not summed",
    "ours_area_um2": {n: a * dbu * dbu for n, a in ours_a.items()},
    "verdict": verdict,
    "best_xor_dbu2": best, "best_xor_um2": None if best is None else best * dbu * dbu,
    "matches": matches[:MAX_LISTED], "n_matches": len(matches),
    "visited_kit_cells": visited, "alignments_evaluated": evaluated, "exhaustive": exhaustive,
    "stopped_at_bound_um2": None if stop_lb is None else stop_lb * dbu * dbu,
    "seconds": round(time.time() - t_start, 3),
}
with open(report_path, "w") as f:
    json.dump(out, f, indent=1)
