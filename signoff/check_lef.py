"""LEF check: every pin shape in a LEF lies on the layout shapes of its own net.

For each MACRO of the LEF, the cell's .mag is read; shapes on one Magic plane that touch form
one net (union-find); the net of a pin is the one under its label. Each RECT of the pin's PORT
must be covered by that net's shapes on the same layer. Also the SIZE must equal FIXED_BBOX.
Usage: signoff/check_lef.py LEF MAGDIR  -> prints one line a pin, exits 1 on any miss.
"""
import os
import sys

from magtext import components, covered, read_tiles, touch

GRID = 0.005  # Magic unit at magscale 1 2
# Magic types that carry each LEF layer (contacts own both of their planes).
PLANE = {
    "li1": {"locali", "ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont", "viali"},
    "met1": {"metal1", "viali"},
    "nwell": {"nwell"},
    "pwell": {"pwell"},
}
LABEL_LAYER = {"locali": "li1", "metal1": "met1", "nwell": "nwell", "pwell": "pwell"}


def read_mag(path):
    """Typed tiles [(type, x0, y0, x1, y1)], labels [(layer, x0, y0, x1, y1, text)], properties."""
    text = open(path).read()
    rects = [(t, *r) for t, rs in read_tiles(text).items() for r in rs]
    labels, props = [], {}
    for line in text.splitlines():
        t = line.split()
        if t and t[0] == "flabel":
            labels.append((t[1], *map(int, t[2:6]), t[-1]))
        elif t and t[0] == "string":
            props[t[1]] = t[2:]
    return rects, labels, props


# Magic types that are one conductor when they touch (contacts join their two planes).
CONNECT = [
    PLANE["li1"], PLANE["met1"], {"ndiff", "ndiffc"}, {"pdiff", "pdiffc"},
    {"poly", "polycont"}, {"psubdiff", "psubdiffcont", "pwell"}, {"nsubdiff", "nsubdiffcont", "nwell"},
]


def nets(rects):
    """Connected groups of (type, x0, y0, x1, y1) shapes."""
    roots = components(rects, lambda a, b: touch(a[1:], b[1:]) and any(a[0] in g and b[0] in g for g in CONNECT))
    groups = {}
    for root, r in zip(roots, rects):
        groups.setdefault(root, []).append(r)
    return list(groups.values())


def read_lef(path):
    macros, cur, pin, layer = {}, None, None, None
    for line in open(path):
        t = line.replace(";", " ").split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = macros[t[1]] = {"pins": {}, "size": None}
        elif t[0] == "SIZE" and cur is not None:
            cur["size"] = (float(t[1]), float(t[3]))
        elif t[0] == "PIN" and cur is not None:
            pin = cur["pins"][t[1]] = []
        elif t[0] == "LAYER" and pin is not None:
            layer = t[1]
        elif t[0] == "RECT" and pin is not None:
            pin.append((layer, *[round(float(v) / GRID) for v in t[1:5]]))
        elif t[0] == "END" and len(t) > 1 and pin is not None and t[1] in cur["pins"]:
            pin = None
    return macros


def check(lef, magdir):
    bad = 0
    for cell, m in read_lef(lef).items():
        rects, labels, props = read_mag(os.path.join(magdir, cell + ".mag"))
        box = [int(v) for v in props["FIXED_BBOX"]]
        size = (round(m["size"][0] / GRID), round(m["size"][1] / GRID))
        if size != (box[2] - box[0], box[3] - box[1]):
            print(f"MISS {cell}: SIZE {m['size']} differs from the layout box {box}")
            bad += 1
        for name, shapes in m["pins"].items():
            lab = [l for l in labels if l[5] == name]
            if not lab:
                print(f"MISS {cell}/{name}: no label in the layout")
                bad += 1
                continue
            groups = nets(rects)
            own = [g for g in groups for l in lab
                   if any(s[0] in PLANE[LABEL_LAYER[l[0]]] and touch(l[1:5], s[1:]) for s in g)]
            for layer, *r in shapes:
                ok = bool(own) and covered(r, [s[1:] for g in own for s in g if s[0] in PLANE[layer]])
                print(f"{'ok  ' if ok else 'MISS'} {cell}/{name} {layer} {' '.join(f'{v * GRID:.3f}' for v in r)}")
                bad += not ok
    return bad


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: check_lef.py LEF MAGDIR")
    n = check(sys.argv[1], sys.argv[2])
    print(f"lef check: {n} pin shape(s) off their net")
    sys.exit(1 if n else 0)
