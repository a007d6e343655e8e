"""Dead metal: every conductor island of a cell, found on the layout alone.

    python3 signoff/signoff.py islands CELL   (make -C signoff islands: every cell)

An island is a connected piece of conductor (diffusion, tap, poly, li1, met1, met2, joined through
licon, mcon and via) that reaches none of: a device terminal (source/drain diffusion beside a gate,
poly over diffusion), a tap (its well or substrate: the rail), a pin (a port box of li1/met1/met2,
which the rails carry too). Magic extracts such a piece as a node joined to the rest by capacitors
only, and ngspice stops on a singular matrix; DRC, LVS and the contact count all pass it. A plain
label (an inner node's name, no port box) does not connect anything.

In make the cell's GDS is the one its Magic DRC run wrote (drc/<cell>, a prerequisite); step_islands
(the tests' damaged copies) has Magic write a fresh one the same way. Each island is named by its
pieces, one line a merged polygon of a conductor layer (of its cuts only if it has nothing else), at
a point inside the piece in um: `swalt_st6: island li1 at (1.230, 2.040)`.
"""
import time
from pathlib import Path

import klayout.db as kdb

from tools import TAP, SignoffError, cell_list, flat_netlister, write_gds

# GDS layer/datatype of Magic's cifoutput style gdsii (as contacts.py).
CONDUCTORS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20),
              "met2": (69, 20)}
CUTS = {"licon": (66, 44), "mcon": (67, 44), "via": (68, 44)}
# Magic writes a port's box on the pin datatype of its layer; a plain label is a text only.
PINS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16)}
JOINS = (("licon", "sd"), ("licon", "tap"), ("licon", "poly"), ("licon", "li1"), ("li1", "mcon"),
         ("mcon", "met1"), ("met1", "via"), ("via", "met2"))
# The order pieces are named in.
NAMED = ("li1", "met1", "met2", "poly", "sd", "tap")


def inside_point(poly):
    """A point inside a polygon (its box's centre if that is in it), for naming a piece."""
    c = poly.bbox().center()
    if poly.inside(c):
        return c
    return poly.decompose_trapezoids()[0].bbox().center()


def layout_islands(gds, cell):
    """(islands, nets) of `cell` in `gds`: each island a list of (layer, x um, y um) pieces."""
    ly, top, l2n = flat_netlister(gds, cell)
    L = {n: l2n.make_layer(ly.layer(*ld), n) for n, ld in {**CONDUCTORS, **CUTS}.items()}
    # the gate splits diffusion into source and drain: only diff outside poly conducts
    L["sd"] = L["diff"] - L["poly"]
    l2n.register(L["sd"], "sd")
    P = {n: l2n.make_layer(ly.layer(*ld), f"pin_{n}") for n, ld in PINS.items()}
    for n in ("sd", "tap", "poly", "li1", "met1", "met2", *CUTS):
        l2n.connect(L[n])  # touching shapes of one layer are one conductor
    for a, b in JOINS:
        l2n.connect(L[a], L[b])
    for n, p in P.items():
        l2n.connect(p)
        l2n.connect(L[n], p)
    l2n.extract_netlist()

    diff = kdb.Region(top.begin_shapes_rec(ly.layer(*CONDUCTORS["diff"])))
    poly = kdb.Region(top.begin_shapes_rec(ly.layer(*CONDUCTORS["poly"])))
    gate = diff & poly
    um = ly.dbu
    islands, nets = [], 0
    for net in next(l2n.netlist().each_circuit()).each_net():
        of = {n: l2n.shapes_of_net(net, L[n], True).merged() for n in NAMED + tuple(CUTS)}
        if all(of[n].is_empty() for n in of):
            continue  # a pin box over no conductor: nothing drawn to be dead
        nets += 1
        terminal = (not (of["poly"] & diff).is_empty()                     # a gate
                    or not of["sd"].interacting(gate).is_empty()           # a source or drain
                    or not of["tap"].is_empty()                            # the well or substrate
                    or any(not l2n.shapes_of_net(net, p, True).is_empty() for p in P.values()))
        if terminal:
            continue
        shown = [n for n in NAMED if not of[n].is_empty()] or [n for n in CUTS if not of[n].is_empty()]
        pieces = []
        for n in shown:
            for p in of[n].each():
                c = inside_point(p)
                pieces.append(("diff" if n == "sd" else n, round(c.x * um, 3), round(c.y * um, 3)))
        islands.append(pieces)
    if nets == 0:
        raise SignoffError(f"{cell}: no conductor found in {gds}")
    return islands, nets


def lines(cell, islands):
    return [f"{cell}: island {layer} at ({x:.3f}, {y:.3f})" for isl in islands for layer, x, y in isl]


def step_islands(cells_dir, out, cells=None):
    """The check on every cell of a folder (or on `cells` of it), with a fresh GDS; True when no cell
    has an island. make runs one item a cell instead (signoff.py islands CELL, on drc's GDS); the
    tests run this on damaged copies."""
    cells = cells or cell_list(cells_dir) + [TAP]
    t0 = time.time()
    gds = write_gds(cells_dir, Path(out) / "islands", cells)
    bad = miss = 0
    for c in cells:
        try:
            isl, nets = layout_islands(gds[c], c)
        except SignoffError as e:
            print(f"islands {c}: MISS: {e}")
            miss += 1
            continue
        for line in lines(c, isl):
            print(line)
        print(f"islands {c}: {len(isl)} island(s) in {nets} net(s)")
        bad += len(isl)
    print(f"islands: {len(cells)} cell(s), {bad} island(s), {miss} miss(es), {time.time() - t0:.1f} s")
    return bad == 0 and miss == 0
