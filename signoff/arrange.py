"""Arrangements for sign-off: each logic cell in a row tap|cell|tap, and a 3-row array.

    python3 signoff/signoff.py arrange   (writes <out>/arr/*.mag)

The arrangements only place (use) the generated cells; nothing is drawn here.
"""
import re
from pathlib import Path

from tools import TAP, Rules, SignoffError, cell_list, mag_bbox, units


def _use_block(cell, inst, x, y, w, h, mirror):
    # Magic transform a b c d e f: x' = a x + b y + c, y' = d x + e y + f.
    # MX about the shared rail: y' = -y + (row base + height), so the mirrored row's VPWR is the
    # lower row's VPWR (rows abut at y = cell.height).
    t = f"1 0 {x} 0 -1 {y + h}" if mirror else f"1 0 {x} 0 1 {y}"
    return f"use {cell} {inst}\ntimestamp 0\ntransform {t}\nbox 0 0 {w} {h}\n"


_LABEL = re.compile(r"^(?:flabel\s+(\S+)\s+(?:s\s+)?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ \S+ \S+ \S+ \S+ \S+ (\S+)"
                    r"|rlabel\s+(\S+)\s+(?:s\s+)?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+))$", re.M)


def mag_labels(path):
    """[(layer, x1, y1, x2, y2, name)] of the flabel/rlabel lines of a .mag."""
    out = []
    for m in _LABEL.finditer(Path(path).read_text()):
        g = [v for v in m.groups() if v is not None]
        out.append((g[0], *map(int, g[1:5]), g[5]))
    return out


def write_arrangement(path, rows, cells_dir, pins=None):
    """rows: list of (list of cell names, mirrored?) stacked from y=0 upward, each row one cell
    height. Writes a hierarchical .mag that only places (uses) the generated cells.
    pins (rows for LVS): top-level port labels copied from the cells' own labels -- the rails only
    on the first cell (so a rail broken at an abutment leaves the other cells' rail unnamed and
    LVS fails), logic pins of every logic cell (suffixed _<index> when the row holds several)."""
    r = Rules()
    h = units(r["cell.height"])
    site = units(r["site.width"])
    body, labels, n = [], [], 0
    nlogic = sum(c != TAP for cells, _ in rows for c in cells)
    for k, (cells, mirror) in enumerate(rows):
        x, y = 0, k * h
        for c in cells:
            x0, y0, w, top = mag_bbox(Path(cells_dir) / f"{c}.mag")
            if (x0, y0, top) != (0, 0, h) or w % site:
                raise SignoffError(f"{c}: FIXED_BBOX {x0} {y0} {w} {top} is not 0 0 k*site height")
            body.append(_use_block(c, f"{c}_{n}", x, y, w, h, mirror))
            if pins:
                for layer, a, b, cc, d, name in mag_labels(Path(cells_dir) / f"{c}.mag"):
                    if name in ("VGND", "VPWR"):
                        if n != 0:
                            continue
                    elif name in ("VPB", "VNB") or c == TAP:
                        continue  # the row ties them to the rails through the taps
                    elif nlogic > 1:
                        name = f"{name}_{n}"
                    yb, yt = (y + h - d, y + h - b) if mirror else (y + b, y + d)
                    labels.append(f"rlabel {layer} {x + a} {yb} {x + cc} {yt} 0 {name}\n"
                                  f"port {len(labels) + 1} nsew\n")
            n += 1
            x += w
    lab = "<< labels >>\n" + "".join(labels) if labels else ""
    Path(path).write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n" + "".join(body) + lab
                          + "<< end >>\n")


def arrangements(cells_dir):
    """name -> rows. row_<cell>: tap cell tap (every logic cell between taps). array: three rows,
    the second mirrored (MX) about the shared VPWR rail, the third upright on the shared VGND rail,
    cells in mixed order so every pair (tap|logic, logic|logic, logic|tap) abuts somewhere."""
    logic = cell_list(cells_dir)
    arr = {f"row_{c}": [([TAP, c, TAP], False)] for c in logic}
    arr["array"] = [
        ([TAP] + logic + logic + [TAP] + logic + [TAP], False),
        ([TAP] + logic + [TAP] + logic + logic + [TAP], True),
        ([TAP] + logic + [TAP] + [TAP] + logic + logic + [TAP], False),
    ]
    return arr


def step_arrange(cells_dir, out):
    d = Path(out) / "arr"
    d.mkdir(parents=True, exist_ok=True)
    arr = arrangements(cells_dir)
    for name, rows in arr.items():
        write_arrangement(d / f"{name}.mag", rows, cells_dir, pins=name.startswith("row_"))
        print(f"arrange {name}: {len(rows)} row(s), {sum(len(c) for c, _ in rows)} cells")
    return sorted(arr)
