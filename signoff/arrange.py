"""Arrangements for sign-off: each logic cell in a row tap|cell|tap, and the abutment array.

    python3 signoff/signoff.py arrange row_<cell>|array   (writes <out>/arr/<name>.mag)

The arrangements only place (use) the generated cells; nothing is drawn here.

The abutment array puts every cell beside every other cell, itself and the tap included, in both
orientations (N, and FN = mirrored about its vertical axis) and in both row kinds (upright, and
mirrored MX about the shared rail). The symbols are (cell, orientation); an Eulerian circuit of the
complete directed graph with loops on them passes every ordered pair (a, b) exactly once, so laying
the circuit's symbols side by side abuts every pair. The sequence is cut into rows (each new row
repeats the last symbol of the previous one, so no pair is lost at a cut; rows start and end with a
tap, and taps are put in where latch-up needs one, see lay_rows), each row is laid twice,
upright and mirrored, one over the other, and `missing_pairs` reads the written .mag files back to
show that every pair abuts in both row kinds.
"""
import math
import re
from pathlib import Path

from tools import TAP, Rules, SignoffError, cell_list, mag_bbox, units

ORIENTS = ("N", "FN")               # FN: mirrored about the cell's vertical axis
KINDS = ("upright", "mirrored")     # mirrored: MX about the rail shared with the row below
# Rows are balanced to about this length. The whole array is one arrangement: for 10 cells (20
# symbols, 400 pairs, 26 rows of 100 um) Magic drc(full) took 5 s and KLayout 6 s on one core;
# cut into arrangements of 16 rows each, 20 cells took longer (35 s + 24 s) than as one (26 s + 10 s).
ROW_UM = 100.0


def _use_block(cell, inst, x, y, w, h, mirror, flip=False):
    # Magic transform a b c d e f: x' = a x + b y + c, y' = d x + e y + f.
    # MX about the shared rail: y' = -y + (row base + height), so the mirrored row's VPWR is the
    # lower row's VPWR (rows abut at y = cell.height).
    # FN (flip): x' = -x + (x + w), so the cell still spans x .. x + w.
    a, c = (-1, x + w) if flip else (1, x)
    e, f = (-1, y + h) if mirror else (1, y)
    return f"use {cell} {inst}\ntimestamp 0\ntransform {a} 0 {c} 0 {e} {f}\nbox 0 0 {w} {h}\n"


_LABEL = re.compile(r"^(?:flabel\s+(\S+)\s+(?:s\s+)?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ \S+ \S+ \S+ \S+ \S+ (\S+)"
                    r"|rlabel\s+(\S+)\s+(?:s\s+)?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+))$", re.M)


def mag_labels(path):
    """[(layer, x1, y1, x2, y2, name)] of the port labels (flabel/rlabel followed by a `port` line) of
    a .mag; plain labels name inner nodes and stay inside the cell."""
    out = []
    text = Path(path).read_text()
    for m in _LABEL.finditer(text):
        if not text[m.end():].lstrip("\n").startswith("port "):
            continue
        g = [v for v in m.groups() if v is not None]
        out.append((g[0], *map(int, g[1:5]), g[5]))
    return out


def _sym(item):
    """A row item is a cell name (N) or a (cell, orientation) symbol."""
    return (item, "N") if isinstance(item, str) else tuple(item)


def write_arrangement(path, rows, cells_dir, pins=None):
    """rows: list of (list of cells, mirrored?) stacked from y=0 upward, each row one cell
    height; a cell is a name (placed N) or (name, "N"|"FN"). Writes a hierarchical .mag that only
    places (uses) the generated cells.
    pins (rows for LVS): top-level port labels copied from the cells' own labels -- the rails only
    on the first cell (so a rail broken at an abutment leaves the other cells' rail unnamed and
    LVS fails), logic pins of every logic cell (suffixed _<index> when the row holds several)."""
    r = Rules()
    h = units(r["cell.height"])
    site = units(r["site.width"])
    body, labels, n = [], [], 0
    nlogic = sum(_sym(c)[0] != TAP for cells, _ in rows for c in cells)
    for k, (cells, mirror) in enumerate(rows):
        x, y = 0, k * h
        for item in cells:
            c, orient = _sym(item)
            if orient not in ORIENTS:
                raise SignoffError(f"{c}: orientation {orient!r} is not one of {ORIENTS}")
            flip = orient == "FN"
            x0, y0, w, top = mag_bbox(Path(cells_dir) / f"{c}.mag")
            if (x0, y0, top) != (0, 0, h) or w % site:
                raise SignoffError(f"{c}: FIXED_BBOX {x0} {y0} {w} {top} is not 0 0 k*site height")
            body.append(_use_block(c, f"{c}_{n}", x, y, w, h, mirror, flip))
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
                    xl, xr = (x + w - cc, x + w - a) if flip else (x + a, x + cc)
                    labels.append(f"rlabel {layer} {xl} {yb} {xr} {yt} 0 {name}\n"
                                  f"port {len(labels) + 1} nsew\n")
            n += 1
            x += w
    lab = "<< labels >>\n" + "".join(labels) if labels else ""
    Path(path).write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n" + "".join(body) + lab
                          + "<< end >>\n")


# ---------------------------------------------------------------- the abutment array
def symbols(cells_dir):
    """Every (cell, orientation), the tap included."""
    return [(c, o) for c in cell_list(cells_dir) + [TAP] for o in ORIENTS]


def euler_circuit(syms):
    """Hierholzer's circuit of the complete directed graph with loops on `syms`: every vertex has
    in-degree = out-degree, so the circuit exists. Returns len(syms)**2 + 1 symbols, first = last,
    in which each ordered pair (a, b) occurs exactly once as neighbours."""
    m = len(syms)
    nxt = [0] * m                   # next unused out-edge of each vertex (to vertex nxt[v])
    stack, circ = [0], []
    while stack:
        v = stack[-1]
        if nxt[v] < m:
            stack.append(nxt[v])
            nxt[v] += 1
        else:
            circ.append(stack.pop())
    circ.reverse()
    return [syms[i] for i in circ]


def lay_rows(seq, width, span_max, row_len):
    """Cut `seq` (symbols whose neighbours must abut) into rows of about `row_len` (.mag units),
    each starting and ending with a tap, each new row starting with the previous row's last symbol.
    Latch-up: no diffusion further than latchup.max from a tap, checked on cell boxes: the outer edges
    of two successive taps in a row stay within span_max = 2 x latchup.max, so every point between
    them lies within latchup.max of one of them. Where the next symbol would break that, a tap is
    put in and the previous symbol repeated after it, so that pair still abuts."""
    tap = (TAP, "N")
    rows, row = [], []
    x = t0 = 0                      # row length so far; outer (left) edge of the row's last tap

    def put(s):
        nonlocal x, t0
        if s[0] == TAP:
            t0 = x
        row.append(s)
        x += width[s[0]]

    put(tap)
    put(seq[0])
    for prev, s in zip(seq, seq[1:]):
        if x >= row_len:            # cut: close this row, open the next with prev again
            put(tap)
            rows.append(row)
            row, x = [], 0
            put(tap)
            put(prev)
        if s[0] != TAP and x + width[s[0]] + width[TAP] - t0 > span_max:
            put(tap)
            put(prev)
            if x + width[s[0]] + width[TAP] - t0 > span_max:
                raise SignoffError(f"{prev[0]} and {s[0]} do not fit between two taps within latch-up")
        put(s)
    put(tap)
    rows.append(row)
    return rows


def array_rows(cells_dir):
    """The circuit cut into rows (lists of symbols)."""
    r = Rules()
    syms = symbols(cells_dir)
    width = {c: mag_bbox(Path(cells_dir) / f"{c}.mag")[2] for c, _ in syms}
    seq = euler_circuit(syms)
    total = sum(width[c] for c, _ in seq)
    # at least two rows, so rows also stack over each other across the VGND rail, not only VPWR
    n = max(2, math.ceil(total / units(ROW_UM)))
    return lay_rows(seq, width, 2 * units(r["latchup.max"]), math.ceil(total / n))


def arrangements(cells_dir):
    """name -> rows. row_<cell>: tap cell tap (every logic cell between taps). array: each row of
    the circuit laid twice, upright then mirrored (MX) over it, so the two copies share VPWR and
    each mirrored row shares VGND with the next upright row."""
    return {n: arrangement_rows(cells_dir, n) for n in [f"row_{c}" for c in cell_list(cells_dir)] + ["array"]}


# ---------------------------------------------------------------- reading an array back
_USE = re.compile(r"^use (\S+) (\S+)\n(?:timestamp \S+\n)?transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)\n"
                  r"box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", re.M)


def read_rows(path):
    """Rows of a written arrangement from its `use` lines alone: [(row index, kind, [(cell, orient,
    x1, x2)])] bottom up, each row sorted by x. Raises on a rotation, a placement off the row grid, a row of
    mixed kinds, or overlapping cells."""
    h = units(Rules()["cell.height"])
    rows = {}
    text = Path(path).read_text()
    if text.count("\nuse ") != len(_USE.findall(text)):
        raise SignoffError(f"{path}: a use block not understood")
    for cell, inst, a, b, c, d, e, f, bx1, by1, bx2, by2 in _USE.findall(text):
        a, b, c, d, e, f, bx1, by1, bx2, by2 = map(int, (a, b, c, d, e, f, bx1, by1, bx2, by2))
        if b or d or abs(a) != 1 or abs(e) != 1 or (by1, by2) != (0, h):
            raise SignoffError(f"{path}: {inst}: transform {a} {b} {c} {d} {e} {f} box {by1} {by2} "
                               f"is not N/FN in an upright or mirrored row")
        kind = "upright" if e == 1 else "mirrored"
        base = f if e == 1 else f - h
        if base % h:
            raise SignoffError(f"{path}: {inst} is off the row grid (y {base})")
        x1, x2 = (c + bx1, c + bx2) if a == 1 else (c - bx2, c - bx1)
        k = base // h
        rk, cells = rows.setdefault(k, (kind, []))
        if rk != kind:
            raise SignoffError(f"{path}: row {k} holds upright and mirrored cells")
        cells.append((cell, "N" if a == 1 else "FN", x1, x2))
    out = []
    for k in sorted(rows):
        kind, cells = rows[k]
        cells.sort(key=lambda t: t[2])
        for p, q in zip(cells, cells[1:]):
            if q[2] < p[3]:
                raise SignoffError(f"{path}: row {k}: {p[0]} and {q[0]} overlap")
        out.append((k, kind, cells))
    return out


def abutting_pairs(path):
    """{(left (cell, orient), right (cell, orient), row kind)} of the cells that abut side by side
    (left cell's right edge = right cell's left edge) in the written arrangement."""
    pairs = set()
    for _, kind, cells in read_rows(path):
        for p, q in zip(cells, cells[1:]):
            if p[3] == q[2]:
                pairs.add(((p[0], p[1]), (q[0], q[1]), kind))
    return pairs


def missing_pairs(cells_dir, paths):
    """Every ordered pair of (cell, orientation) symbols of the cells folder, in each row kind, that
    abuts in none of the written arrangements `paths`."""
    found = set().union(*(abutting_pairs(p) for p in paths))
    syms = symbols(cells_dir)
    return sorted((a, b, k) for k in KINDS for a in syms for b in syms if (a, b, k) not in found)


def row_faults(path):
    """What is wrong with the rows of a written array: a row not starting or ending with a tap, a
    gap between neighbours, two rows of one kind over each other (VPWR would face VGND), or two
    successive taps whose outer edges are further apart than 2 x latchup.max."""
    span_max = 2 * units(Rules()["latchup.max"])
    faults, last = [], None
    for k, kind, cells in read_rows(path):
        if kind == last:
            faults.append(f"row {k}: {kind} over {kind}")
        last = kind
        if cells[0][0] != TAP or cells[-1][0] != TAP:
            faults.append(f"row {k}: starts with {cells[0][0]}, ends with {cells[-1][0]}")
        faults += [f"row {k}: gap {p[3]} .. {q[2]}" for p, q in zip(cells, cells[1:]) if p[3] != q[2]]
        taps = [c for c in cells if c[0] == TAP]
        faults += [f"row {k}: taps at {p[2]} .. {q[3]} are {q[3] - p[2]} > {span_max} apart"
                   for p, q in zip(taps, taps[1:]) if q[3] - p[2] > span_max]
    return faults


def arrangement_rows(cells_dir, name):
    """The rows of one arrangement: row_<cell> (tap cell tap) or array (see arrangements)."""
    if name == "array":
        return [(row, m) for row in array_rows(cells_dir) for m in (False, True)]
    cell = name[len("row_"):]
    if not name.startswith("row_") or cell not in cell_list(cells_dir):
        raise SignoffError(f"{name}: not row_<logic cell> nor array")
    return [([TAP, cell, TAP], False)]


def arrange_one(cells_dir, out, name):
    """Write <out>/arr/<name>.mag; returns its figures (rows, cells; for the array, read back from the
    written file: ordered pairs abutting in each row kind of all, and row faults). Raises on a pair
    that never abuts or a row fault."""
    d = Path(out) / "arr"
    d.mkdir(parents=True, exist_ok=True)
    rows = arrangement_rows(cells_dir, name)
    path = d / f"{name}.mag"
    write_arrangement(path, rows, cells_dir, pins=name.startswith("row_"))
    fig = {"rows": len(rows), "cells": sum(len(c) for c, _ in rows)}
    line = f"arrange {name}: {fig['rows']} row(s), {fig['cells']} cells"
    if name == "array":
        # read back from the file: what abuts is what DRC will see
        miss = missing_pairs(cells_dir, [path])
        faults = row_faults(path)
        n = len(symbols(cells_dir)) ** 2
        fig.update(pairs=n, pairs_upright=n - sum(m[2] == "upright" for m in miss),
                   pairs_mirrored=n - sum(m[2] == "mirrored" for m in miss), row_faults=len(faults))
        line += (f"; {fig['pairs_upright']} of {n} ordered pairs of (cell, N/FN) abut in upright rows, "
                 f"{fig['pairs_mirrored']} of {n} in mirrored rows; {len(faults)} row fault(s)")
        if miss or faults:
            print(line)
            raise SignoffError(f"array: {len(miss)} pair(s) never abut {miss[:3]}; row faults {faults[:3]}")
    print(line)
    return fig


def step_arrange(cells_dir, out):
    """Every arrangement (the tests' damaged copies); returns their names."""
    names = sorted(arrangements(cells_dir))
    for name in names:
        arrange_one(cells_dir, out, name)
    return names
