"""No-copy check, run as `klayout -b -r xor.py -rd ours=GDS -rd cell=CELL -rd kit=KITGDS -rd report=JSON`.

XOR of diff (65/20), poly (66/20), li1 (67/20), met1 (68/20) of our cell against the kit hd cell
inv_1 and every kit cell of the same width (by prBoundary 235/4), both at their own origin, and
again inside the common window (kit height 2.72 um < ours 4.08 um). Every XOR must be non-empty.
The kit GDS is only read, in place; nothing of it is written.
"""
import json

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
PR_BOUNDARY = (235, 4)
REFERENCE = "sky130_fd_sc_hd__inv_1"

ours_l = db.Layout()
ours_l.read(ours)  # noqa: F821  (-rd variables are globals)
oc = ours_l.cell(cell)  # noqa: F821
if oc is None:
    raise SystemExit(f"{ours}: no cell {cell}")  # noqa: F821
kit_l = db.Layout()
kit_l.read(kit)  # noqa: F821
dbu = kit_l.dbu


def region(layout, c, lp):
    li = layout.find_layer(*lp)
    r = db.Region() if li is None else db.Region(c.begin_shapes_rec(li))
    return r.transformed(db.ICplxTrans(layout.dbu / dbu)).merged()  # to the kit's dbu


pb = ours_l.find_layer(*PR_BOUNDARY)
box = oc.bbox_per_layer(pb) if pb is not None else oc.bbox()
our_w = round(box.width() * ours_l.dbu / dbu)
kb = kit_l.find_layer(*PR_BOUNDARY)
cands = [kc for kc in kit_l.each_cell() if kc.bbox_per_layer(kb).width() == our_w or kc.name == REFERENCE]
ours_r = {n: region(ours_l, oc, lp) for n, lp in LAYERS.items()}
rows, empty = [], 0
for kc in cands:
    win = db.Region(kc.bbox_per_layer(kb)) & db.Region(db.Box(0, 0, our_w, 10 ** 9))
    for n, lp in LAYERS.items():
        k = region(kit_l, kc, lp)
        full = (ours_r[n] ^ k).area() * dbu * dbu
        clip = ((ours_r[n] & win) ^ (k & win)).area() * dbu * dbu
        rows.append((kc.name, n, round(full, 6), round(clip, 6)))
        empty += (full == 0) + (clip == 0)
with open(report, "w") as f:  # noqa: F821
    json.dump({"cell": cell, "width_um": our_w * dbu, "compared": len(cands), "empty": empty,  # noqa: F821
               "xor": rows}, f, indent=1)
