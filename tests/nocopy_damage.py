"""Test helper, run by the klayout binary: damaged copies of kit cells, written to a tmp folder only.

    klayout -b -r tests/nocopy_damage.py -rd src=KIT.gds -rd spec=SPEC.json

SPEC.json is a list of {"cell": kit cell, "out": GDS path, "name": new cell name, "orient": "MX",
"dx": um, "dy": um, "add": [["67/20", x1, y1, x2, y2], ...], "keep": ["68/20", ...]} (all but cell, out
and name optional). The kit cell is flattened (all layers, or only `keep`), the `add` boxes (um, kit
coordinates) are OR-ed onto their layers, then the whole is oriented (mirror about x first, then
rotation, as KLayout's Trans) and moved by (dx, dy) um, and written as cell `name`. One klayout start
for all cases (it costs about 2 s).
"""
import json

import klayout.db as db

ORIENT = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
          "MX": (0, True), "MXR90": (1, True), "MY": (2, True), "MYR90": (3, True)}
src_l = db.Layout()
src_l.read(src)  # noqa: F821  (-rd variables are globals)
dbu = src_l.dbu
layers = {(src_l.get_info(li).layer, src_l.get_info(li).datatype): li for li in src_l.layer_indexes()}


def lp(s):
    return tuple(int(v) for v in s.split("/"))


for case in json.load(open(spec)):  # noqa: F821
    sc = src_l.cell(case["cell"])
    if sc is None:
        raise SystemExit(f"no cell {case['cell']} in {src}")  # noqa: F821
    keep = {lp(s) for s in case.get("keep", [])}
    adds = {}
    for layer, *xy in case.get("add", []):
        adds.setdefault(lp(layer), []).append(db.Box(*(round(v / dbu) for v in xy)))
    rot, mir = ORIENT[case.get("orient", "R0")]
    tr = db.Trans(rot, mir, round(case.get("dx", 0) / dbu), round(case.get("dy", 0) / dbu))
    out_l = db.Layout()
    out_l.dbu = dbu
    oc = out_l.create_cell(case["name"])
    for key in set(layers) | set(adds):
        if keep and key not in keep:
            continue
        r = db.Region(sc.begin_shapes_rec(layers[key])) if key in layers else db.Region()
        for b in adds.get(key, []):
            r.insert(b)
        oc.shapes(out_l.layer(*key)).insert(r.transformed(tr))
    out_l.write(case["out"])
