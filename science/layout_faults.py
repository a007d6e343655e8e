"""Faults drawn into a copy of a cell's layout (.mag), found on the layout alone.

What to damage is found by KLayout connectivity on a GDS that Magic writes from the copy (as the
contact count reads a cell): the transistors are the gates (poly over diffusion), each with the
source/drain pieces of diffusion beside it, and every net is named by its li1/met1 labels. Nothing of
the generator is read but the .mag, so the same code finds the shapes whatever the placer chose.

cut_feedback: the TI-ST's feedback inverter (inverter 3: gates on the output X, drains on the inner
node Z) loses its output. Its drains cannot be cut off in li1 or met1 alone: the placer shares the
drain diffusion of inverter 3 with inverter 1's drain (both drive Z), in swalt_tist_k1 all of it and
in swalt_tist_k5 one finger of five in each row, so above the diffusion inverter 1 and 3 are one
node. The cut is therefore a gap across the drain diffusion beside each gate of inverter 3, between
the gate and the first contact: each of its drains is left as a thin strip along its gate, on a node
of its own, and inverter 1's drain, inverter 2's gate and every contact stay on Z.

remove_diffusion_contacts: every licon of one diffusion node (one piece of source/drain diffusion,
whose contacts are each other's spares) is removed; the li1 above it stays where it was, on its net
through its other contacts and mcons (removing an mcon as well would leave a dead li1 island, a node
of capacitors only that stops ngspice, and cut nothing more).

Both raise FaultError, naming what was looked for, when the cell, the net or the shape is not there.
Coordinates of the edits are .mag units (0.005 um).
"""
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "signoff"))
from damage import add_rects, remove_rects, subtract  # noqa: E402
from tools import SignoffError, flat_netlister  # noqa: E402
from magtext import covered, read_tiles  # noqa: E402

# GDS layer/datatype of Magic's cifoutput style gdsii (as signoff/contacts.py reads them).
GDS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
       "mcon": (67, 44), "met1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20)}
LABELS = {"li1": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)]}
MAG_UM = 0.005
# .mag types: source/drain diffusion (cut by the gap), its contacts, and what a gap must never touch
SD_TYPES = ("ndiff", "pdiff")
CONTACT_OF = {"n": ("ndiffc", "ndiff"), "p": ("pdiffc", "pdiff")}
KEEP_TYPES = ("ndiffc", "pdiffc", "scnmos", "scpmos", "nmos", "pmos", "poly", "polycont")
SLIVER = 2   # units of drain diffusion left along the gate: the transistor keeps a drain
MARGIN = 2   # units of diffusion kept in front of the contact: its enclosure is not touched


class FaultError(Exception):
    pass


def inside_point(poly):
    c = poly.bbox().center()
    return c if poly.inside(c) else poly.decompose_trapezoids()[0].bbox().center()


class Layout:
    """A cell's GDS read by KLayout: its transistors, each source/drain piece with its net and kind."""

    def __init__(self, gds, cell):
        try:
            ly, top, l2n = flat_netlister(gds, cell)
        except SignoffError as e:
            raise FaultError(str(e))
        self.cell, self.dbu = cell, ly.dbu
        self.unit = round(MAG_UM / ly.dbu)
        L = {n: l2n.make_layer(ly.layer(*ld), n) for n, ld in GDS.items()}
        sd = L["diff"] - L["poly"]
        l2n.register(sd, "sd")
        for r in (sd, L["tap"], L["poly"], L["licon"], L["li1"], L["mcon"], L["met1"]):
            l2n.connect(r)
        for a, b in (("li1", "licon"), ("licon", "tap"), ("licon", "poly"), ("li1", "mcon"), ("mcon", "met1")):
            l2n.connect(L[a], L[b])
        l2n.connect(L["licon"], sd)
        self.texts = []
        for on, lds in LABELS.items():
            for ld in lds:
                t = l2n.make_text_layer(ly.layer(*ld), f"{on}_{ld[0]}_{ld[1]}")
                l2n.connect(L[on], t)
                self.texts.append(t)
        l2n.extract_netlist()
        self.l2n = l2n
        flat = {n: kdb.Region(top.begin_shapes_rec(ly.layer(*ld))) for n, ld in GDS.items()}
        self.licon = flat["licon"].merged()
        self.gates = (flat["diff"] & flat["poly"]).merged()
        self.sds = []   # (polygon, net name, "n" | "p")
        for s in sd.merged().each():
            imp = [k for k, n in (("n", "nsdm"), ("p", "psdm")) if not kdb.Region(s).inside(flat[n]).is_empty()]
            self.sds.append((s, self.name(sd, s), imp[0] if len(imp) == 1 else None))
        self.devices = []  # (gate polygon, gate net name, [(sd polygon, net, kind)])
        for g in self.gates.each():
            beside = [x for x in self.sds if not kdb.Region(x[0]).interacting(kdb.Region(g)).is_empty()]
            self.devices.append((g, self.name(L["poly"], g), beside))

    def name(self, layer, poly):
        """The label name of the net of `layer` at a point inside `poly` ('' when unlabelled)."""
        p = inside_point(poly)
        net = self.l2n.probe_net(layer, kdb.DPoint(p.x * self.dbu, p.y * self.dbu))
        if net is None:
            return ""
        tx = kdb.Shapes()
        for t in self.texts:
            self.l2n.shapes_of_net(net, t, True, tx)
        names = sorted({s.text_string for s in tx.each() if s.is_text()})
        return names[0] if len(names) == 1 else "/".join(names)

    def units(self, v):
        if v % self.unit:
            raise FaultError(f"{self.cell}: {v} dbu is off the .mag grid")
        return v // self.unit

    def mag_box(self, b):
        return tuple(self.units(v) for v in (b.left, b.bottom, b.right, b.top))

    def um(self, p):
        return f"({p.x * self.dbu:.3f}, {p.y * self.dbu:.3f})"


def _gap(lay, g, s):
    """The gap box (dbu) across drain piece `s` beside gate `g`: from SLIVER past the shared edge to
    MARGIN before the nearest contact in `s`, over the whole of `s` along the edge."""
    edges = (kdb.Region(g).edges() & kdb.Region(s).edges()).merged()
    if edges.count() != 1:
        raise FaultError(f"{lay.cell}: gate at {lay.um(g.bbox().center())} meets its drain in {edges.count()} edges")
    e = next(edges.each())
    cuts = lay.licon & kdb.Region(s)
    if cuts.is_empty():
        raise FaultError(f"{lay.cell}: drain beside the gate at {lay.um(g.bbox().center())} has no contact")
    sb, cb, u = s.bbox(), cuts.bbox(), lay.unit
    if e.dx() == 0:  # vertical edge: the drain lies left or right of it
        if sb.center().x > e.p1.x:
            lo, hi = e.p1.x + SLIVER * u, min(c.bbox().left for c in cuts.each()) - MARGIN * u
        else:
            lo, hi = max(c.bbox().right for c in cuts.each()) + MARGIN * u, e.p1.x - SLIVER * u
        box = kdb.Box(lo, sb.bottom, hi, sb.top)
    elif e.dy() == 0:
        if sb.center().y > e.p1.y:
            lo, hi = e.p1.y + SLIVER * u, min(c.bbox().bottom for c in cuts.each()) - MARGIN * u
        else:
            lo, hi = max(c.bbox().top for c in cuts.each()) + MARGIN * u, e.p1.y - SLIVER * u
        box = kdb.Box(sb.left, lo, sb.right, hi)
    else:
        raise FaultError(f"{lay.cell}: gate edge {e} is not straight along x or y")
    if hi - lo < u:
        raise FaultError(f"{lay.cell}: no room for a gap between the gate at {lay.um(g.bbox().center())} "
                         f"and its contact at {lay.um(cb.center())}")
    return box


def plan_cut(gds, cell, inner="Z", out="X"):
    """[(gap box in .mag units, description)]: one gap per gate of net `out` on its `inner` side."""
    lay = Layout(gds, cell)
    gaps = []
    for g, gnet, beside in lay.devices:
        if gnet != out:
            continue
        for s, net, kind in beside:
            if net == inner:
                box = _gap(lay, g, s)
                gaps.append((lay.mag_box(box), f"{kind} drain of the gate at {lay.um(g.bbox().center())} um"))
    if not gaps:
        raise FaultError(f"{cell}: no transistor gated by {out} with a source/drain on {inner}")
    return gaps


def apply_gaps(text, boxes):
    """The .mag text with every box cleared of source/drain diffusion. A box that touches a contact,
    a gate or poly is refused: only diffusion is cut."""
    tiles = read_tiles(text)

    def hits(r, b):
        return r[0] < b[2] and b[0] < r[2] and r[1] < b[3] and b[1] < r[3]
    for b in boxes:
        bad = [(t, r) for t in KEEP_TYPES for r in tiles.get(t, []) if hits(r, b)]
        if bad:
            raise FaultError(f"gap {b} would cut {bad[0][0]} {bad[0][1]}")
    for t in SD_TYPES:
        rs = tiles.get(t, [])
        new = list(rs)
        for b in boxes:
            new = [p for r in new for p in subtract(r, b)]
        if new != rs:
            text = remove_rects(text, t, set(rs))
            text = add_rects(text, t, new)
    return text


def check_cut(gds, cell, inner="Z", out="X"):
    """After the cut: no gate of `out` has a source/drain piece on `inner` any more. Returns the number
    of gates of `out`; raises FaultError if the cut left one on `inner` (or no such gate is left)."""
    lay = Layout(gds, cell)
    n = 0
    for g, gnet, beside in lay.devices:
        if gnet != out:
            continue
        n += 1
        for s, net, _ in beside:
            if net == inner:
                raise FaultError(f"{cell}: the gate at {lay.um(g.bbox().center())} still has a drain on {inner}")
    if not n:
        raise FaultError(f"{cell}: no transistor gated by {out} left")
    return n


def plan_contacts(gds, cell, net, kind, beside):
    """(.mag contact type, [contact boxes], description) of the one diffusion piece of `kind` ("n"/"p")
    on `net` whose gates are exactly the nets `beside` (e.g. {"X", "A"})."""
    lay = Layout(gds, cell)
    found = []
    for s, snet, k in lay.sds:
        if snet != net or k != kind:
            continue
        gates = {gnet for g, gnet, b in lay.devices if any(x[0] == s for x in b)}
        if gates == set(beside):
            found.append(s)
    if len(found) != 1:
        raise FaultError(f"{cell}: {len(found)} {kind} diffusion pieces on {net} beside gates of "
                         f"{sorted(beside)}, need exactly one")
    s = found[0]
    cuts = [lay.mag_box(c.bbox()) for c in (lay.licon & kdb.Region(s)).each()]
    if not cuts:
        raise FaultError(f"{cell}: the {kind} diffusion on {net} at {lay.um(s.bbox().center())} has no contact")
    return CONTACT_OF[kind][0], cuts, f"{kind} diffusion on {net} beside {'/'.join(sorted(beside))} at {lay.um(s.bbox().center())} um"


def remove_contacts(text, contact, boxes):
    """The .mag text without the `contact` tiles over `boxes` (the licons found); their diffusion and
    li1 stay, so only the cut between them is gone (li1 is not repainted where an mcon holds it)."""
    tiles = read_tiles(text)

    def hits(r, b):
        return r[0] < b[2] and b[0] < r[2] and r[1] < b[3] and b[1] < r[3]
    gone = sorted({r for r in tiles.get(contact, []) for b in boxes if hits(r, b)})
    if not gone or any(not any(hits(r, b) for r in gone) for b in boxes):
        raise FaultError(f"no {contact} tile over each of {boxes}")
    bottom = {c: d for c, d in CONTACT_OF.values()}[contact]
    text = add_rects(remove_rects(text, contact, set(gone)), bottom, gone)
    li = [r for r in gone if not covered(r, tiles.get("viali", []))]
    return (add_rects(text, "locali", li) if li else text), gone
