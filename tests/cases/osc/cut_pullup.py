# Deliberate test bug (the oscillators' fault b): the feedback path of swalt_relosc cut in layout, on a COPY of
# build/cells/swalt_relosc.mag in a test's tmp_path (tests/test_oscillators.py); nothing in the product runs it.
# The current source's pull-up (the PMOS gated by B whose drain is node A) loses its drain to node A: a gap
# across its drain diffusion between the gate and the first contact, as science/layout_faults.py cuts the
# TI-ST's feedback. Node A can then only be pulled low, so with EN high the loop stops (A low, Z high, B low):
# the copy, extracted as sign-off extracts (signoff/pex.py), must fail its acceptance as "does not oscillate".
# Only the pull-up: cutting the NMOS too would leave A a node of gates and capacitors only, which ngspice
# cannot solve (a singular matrix: the bench would fail as "could not measure", not as the fault it is).
"""cut(cells_dir, work, cell) draws the cut into cells_dir/<cell>.mag; returns the gaps drawn."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "signoff"))
sys.path.insert(0, str(ROOT / "science"))
import klayout.db as kdb  # noqa: E402

import contacts  # noqa: E402
import layout_faults as lf  # noqa: E402
from tools import flat_netlister  # noqa: E402

NODE, GATE, KIND = "A", "B", "p"


class Layout:
    """The cell's GDS by KLayout connectivity, met2 included (the generator joins a cell's parts in met2):
    its gates with their nets and the source/drain pieces beside them, the attributes lf._gap reads."""

    def __init__(self, gds, cell):
        ly, top, l2n = flat_netlister(gds, cell)
        self.cell, self.dbu, self.unit = cell, ly.dbu, round(lf.MAG_UM / ly.dbu)
        L = {n: l2n.make_layer(ly.layer(*ld), n) for n, ld in contacts.GDS.items()}
        sd = L["diff"] - L["poly"]
        l2n.register(sd, "sd")
        for r in (sd, L["tap"], L["poly"], L["licon"], L["li1"], L["mcon"], L["met1"], L["via1"], L["met2"]):
            l2n.connect(r)
        for a, b in (("li1", "licon"), ("licon", "tap"), ("licon", "poly"), ("li1", "mcon"), ("mcon", "met1"),
                     ("met1", "via1"), ("via1", "met2")):
            l2n.connect(L[a], L[b])
        l2n.connect(L["licon"], sd)
        self.texts = []
        for on, lds in contacts.LABELS.items():
            for ld in lds:
                t = l2n.make_text_layer(ly.layer(*ld), f"{on}_{ld[0]}_{ld[1]}")
                l2n.connect(L[on], t)
                self.texts.append(t)
        l2n.extract_netlist()
        self.l2n = l2n
        flat = {n: kdb.Region(top.begin_shapes_rec(ly.layer(*ld))) for n, ld in contacts.GDS.items()}
        self.licon = flat["licon"].merged()
        sds = []
        for s in sd.merged().each():
            imp = [k for k, n in (("n", "nsdm"), ("p", "psdm")) if not kdb.Region(s).inside(flat[n]).is_empty()]
            sds.append((s, self.name(sd, s), imp[0] if len(imp) == 1 else None))
        self.devices = []
        for g in (flat["diff"] & flat["poly"]).merged().each():
            beside = [x for x in sds if not kdb.Region(x[0]).interacting(kdb.Region(g)).is_empty()]
            self.devices.append((g, self.name(L["poly"], g), beside))

    name = lf.Layout.name
    units = lf.Layout.units
    mag_box = lf.Layout.mag_box
    um = lf.Layout.um


def gaps(gds, cell):
    lay = Layout(gds, cell)
    out = []
    for g, gnet, beside in lay.devices:
        if gnet != GATE:
            continue
        for s, net, kind in beside:
            if net == NODE and kind == KIND:
                out.append((lay.mag_box(lf._gap(lay, g, s)), f"{kind} drain on {NODE} of the gate on {GATE} at "
                                                                f"{lay.um(g.bbox().center())} um"))
    if not out:
        raise SystemExit(f"cut_pullup: {cell}: no {KIND}-type transistor gated by {GATE} with a drain on {NODE}")
    return out, lay


def cut(cells_dir, work, cell="swalt_relosc"):
    cells_dir, work = Path(cells_dir), Path(work)
    gds = contacts.write_gds(cells_dir, work / "before", [cell])[cell]
    planned, _ = gaps(gds, cell)
    mag = cells_dir / f"{cell}.mag"
    mag.write_text(lf.apply_gaps(mag.read_text(), [b for b, _ in planned]))
    after = contacts.write_gds(cells_dir, work / "after", [cell])[cell]
    left = [x for x in gaps_left(after, cell)]
    if left:
        raise SystemExit(f"cut_pullup: the cut left {left}")
    return planned


def gaps_left(gds, cell):
    """Pull-up drains still on the node after the cut ([] when the cut took)."""
    lay = Layout(gds, cell)
    return [lay.um(g.bbox().center()) for g, gnet, beside in lay.devices if gnet == GATE
            for s, net, kind in beside if net == NODE and kind == KIND]
