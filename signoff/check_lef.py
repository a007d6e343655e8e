"""LEF check: every pin shape in a LEF lies on the layout shapes of its own net.

For each MACRO of the LEF, the cell's .mag is read; shapes on one Magic plane that touch form
one net (union-find); the net of a pin is the one under its label. Each RECT of the pin's PORT
must be covered by that net's shapes on the same layer. Also the SIZE must equal FIXED_BBOX.
Usage: signoff/check_lef.py LEF MAGDIR [--record ITEM] [--quiet]
  -> prints one line a pin shape (--quiet: the misses only) and a total, exits 1 on any miss.
  --record ITEM writes the record lefcheck/ITEM (record/record.py): the counts, the LEF and every
  .mag read (make views checks the regenerated LEF this way; the tests read that record).
"""
import os
import sys
import time
from functools import lru_cache
from pathlib import Path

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


@lru_cache(maxsize=None)
def _layout(path, stamp):
    rects, labels, props = read_mag(path)
    return rects, labels, props, nets(rects)


def layout(path):
    """read_mag and nets of a .mag, kept while the file is unchanged (the tests check many damaged
    LEFs against one set of cells)."""
    st = os.stat(path)
    return _layout(os.path.abspath(path), (st.st_size, st.st_mtime_ns))


def check_lines(lef, magdir):
    """(lines, misses, figures): one line a pin shape ('ok  ' or 'MISS'), a SIZE or label miss."""
    lines, bad = [], 0
    fig = {"macros": 0, "pins": 0, "rects": 0, "mags": []}
    for cell, m in read_lef(lef).items():
        mag = os.path.join(magdir, cell + ".mag")
        rects, labels, props, groups = layout(mag)
        fig["macros"] += 1
        fig["mags"].append(mag)
        box = [int(v) for v in props["FIXED_BBOX"]]
        size = (round(m["size"][0] / GRID), round(m["size"][1] / GRID))
        if size != (box[2] - box[0], box[3] - box[1]):
            lines.append(f"MISS {cell}: SIZE {m['size']} differs from the layout box {box}")
            bad += 1
        for name, shapes in m["pins"].items():
            fig["pins"] += 1
            lab = [l for l in labels if l[5] == name]
            if not lab:
                lines.append(f"MISS {cell}/{name}: no label in the layout")
                bad += 1
                continue
            own = [g for g in groups for l in lab
                   if any(s[0] in PLANE[LABEL_LAYER[l[0]]] and touch(l[1:5], s[1:]) for s in g)]
            for layer, *r in shapes:
                fig["rects"] += 1
                ok = bool(own) and covered(r, [s[1:] for g in own for s in g if s[0] in PLANE[layer]])
                lines.append(f"{'ok  ' if ok else 'MISS'} {cell}/{name} {layer} {' '.join(f'{v * GRID:.3f}' for v in r)}")
                bad += not ok
    return lines, bad, fig


def check(lef, magdir):
    lines, bad, _ = check_lines(lef, magdir)
    print("\n".join(lines))
    return bad


def main(argv):
    t0 = time.time()
    import argparse
    ap = argparse.ArgumentParser(description="LEF pin shapes on their nets")
    ap.add_argument("lef")
    ap.add_argument("magdir")
    ap.add_argument("--record", metavar="ITEM", help="write the record lefcheck/ITEM")
    ap.add_argument("--quiet", action="store_true", help="print the misses only")
    a = ap.parse_args(argv)
    lines, n, fig = check_lines(a.lef, a.magdir)
    shown = [l for l in lines if not a.quiet or l.startswith("MISS")]
    if shown:
        print("\n".join(shown))
    print(f"lef check: {n} pin shape(s) off their net ({fig['rects']} shapes of {fig['pins']} pins in "
          f"{fig['macros']} macros)")
    if a.record:
        here = Path(__file__).resolve().parent
        sys.path.insert(0, str(here.parent / "record"))
        import record
        record.write("lefcheck", a.record, "fail" if n else "pass",
                     {"misses": n, "rects": fig["rects"], "pins": fig["pins"], "macros": fig["macros"]},
                     [a.lef, *fig["mags"], here / "check_lef.py", here / "magtext.py"],
                     data={"misses": [l for l in lines if l.startswith("MISS")]}, started=t0)
    return 1 if n else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
