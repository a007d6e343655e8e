"""Contact count: licon cuts per electrical node, counted on the layout alone, against the generator's report.

    python3 signoff/signoff.py contacts CELL   (make -C signoff contacts: every cell)

Nothing of the generator is used but its .mag and its report: in make, the cell's GDS is the one its
Magic DRC run wrote (drc/<cell>, a prerequisite, whose record's hashes keep it fresh); step_contacts
(the tests' damaged copies) has Magic write a fresh GDS the same way. KLayout connectivity (li1-licon-diffusion/poly/tap,
li1-mcon-met1) groups the cuts into nets. A net is named by the li1/met1 label texts on it; a net with
cuts but no label, a net with two names, or one name on two nets is an error (SignoffError). A cut is
"gate" on poly, "n diffusion"/"p diffusion" on diff inside nsdm/psdm, "tap" on tap; a cut on none or
on two of these is an error. Every (net, kind) in the layout or in build/cells/<cell>.report
(`contacts NET "KIND" N`) must have the same count in both; a cell without a report or without any
cut is a miss.
"""
import shlex
import time
from pathlib import Path

import klayout.db as kdb

from tools import TAP, SignoffError, cell_list, flat_netlister
from tools import write_gds as tools_write_gds

# GDS layer/datatype, as in $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp and Magic's
# cifoutput style gdsii (sky130A.tech: LITXT 67/5 takes the locali labels, LIPIN 67/16 the port boxes).
GDS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
       "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20)}
# Texts that name a net, by the conductor they sit on (pin datatypes too, in case a writer puts texts there).
LABELS = {"li1": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)]}
KINDS = ("gate", "n diffusion", "p diffusion", "tap")


def write_gds(cells_dir, out, cells):
    """Fresh GDS of `cells` from their .mag (tools.write_gds), in out/contacts; {cell: path}."""
    return tools_write_gds(cells_dir, Path(out) / "contacts", cells)


def layout_contacts(gds, cell):
    """{(net, kind): cuts} of `cell` in `gds`, from KLayout connectivity and the label texts."""
    ly, top, l2n = flat_netlister(gds, cell)
    L = {n: l2n.make_layer(ly.layer(*ld), n) for n, ld in GDS.items()}
    # poly splits diff into source and drain: only diff outside the gate conducts from a cut
    sd = L["diff"] - L["poly"]
    l2n.register(sd, "sd")
    # (met2 joins the parts of a cell drawn in parts: generator/src/parts.cpp)
    conductors = [sd, L["tap"], L["poly"], L["licon"], L["li1"], L["mcon"], L["met1"], L["via1"], L["met2"]]
    for r in conductors:
        l2n.connect(r)  # touching shapes of one layer are one conductor (Magic writes li1 as abutting boxes)
    for a, b in (("li1", "licon"), ("licon", "tap"), ("licon", "poly"), ("li1", "mcon"), ("mcon", "met1"),
                 ("met1", "via1"), ("via1", "met2")):
        l2n.connect(L[a], L[b])
    l2n.connect(L["licon"], sd)
    texts = []
    for on, lds in LABELS.items():
        for ld in lds:
            t = l2n.make_text_layer(ly.layer(*ld), f"{on}_{ld[0]}_{ld[1]}")
            l2n.connect(L[on], t)
            texts.append(t)
    l2n.extract_netlist()

    flat = {n: kdb.Region(top.begin_shapes_rec(ly.layer(*ld))).merged() for n, ld in GDS.items()}
    um = ly.dbu
    counts, owner = {}, {}
    for net in next(l2n.netlist().each_circuit()).each_net():
        tx = kdb.Shapes()
        for t in texts:
            l2n.shapes_of_net(net, t, True, tx)
        names = sorted({s.text_string for s in tx.each() if s.is_text()})
        cuts = l2n.shapes_of_net(net, L["licon"], True).merged()
        where = ", ".join(f"({b.center().x * um:.3f}, {b.center().y * um:.3f})" for b in
                          (p.bbox() for p in cuts.each()))
        if len(names) > 1:
            raise SignoffError(f"{cell}: one net has two names {names} (cuts at {where or 'none'})")
        for n in names:
            if n in owner:  # a split node would hide its missing cuts in the other half
                raise SignoffError(f"{cell}: label {n} is on two separate nets")
            owner[n] = net
        if cuts.is_empty():
            continue
        if not names:
            raise SignoffError(f"{cell}: net with {cuts.count()} licon cut(s) at {where} has no label")
        for p in cuts.each():
            k = kind(kdb.Region(p), flat)
            if k is None:
                c = p.bbox().center()
                raise SignoffError(f"{cell}: licon at ({c.x * um:.3f}, {c.y * um:.3f}) um on net {names[0]} "
                                   f"is on no single one of poly, diff in nsdm/psdm, tap")
            counts[(names[0], k)] = counts.get((names[0], k), 0) + 1
    return counts


def kind(cut, flat):
    """The report's name for what a cut lands on, or None if not exactly one thing."""
    on = [n for n in ("poly", "diff", "tap") if not cut.overlapping(flat[n]).is_empty()]
    if on == ["poly"]:
        return "gate"
    if on == ["tap"]:
        return "tap"
    if on == ["diff"]:
        imp = [n for n in ("nsdm", "psdm") if not cut.inside(flat[n]).is_empty()]
        if len(imp) == 1:
            return {"nsdm": "n diffusion", "psdm": "p diffusion"}[imp[0]]
    return None


def report_contacts(path):
    """{(net, kind): n} from the generator's `contacts NET "KIND" N` lines (KIND written by std::quoted)."""
    path = Path(path)
    if not path.exists():
        raise SignoffError(f"no report {path}")
    counts = {}
    for i, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("contacts "):
            continue
        f = shlex.split(line)
        if len(f) != 4 or not f[3].isdigit() or (f[1], f[2]) in counts:
            raise SignoffError(f"{path}:{i}: unreadable or repeated contacts line: {line}")
        counts[(f[1], f[2])] = int(f[3])
    return counts


def compare(cell, layout, report):
    """(lines, [disagreeing (net, kind)]) over every node of either side."""
    lines, bad = [], []
    for net, k in sorted(set(layout) | set(report)):
        a, b = layout.get((net, k), 0), report.get((net, k), 0)
        lines.append(f'contacts {cell} {net} "{k}": layout {a}, report {b}' + ("" if a == b else "  DISAGREE"))
        if a != b:
            bad.append((net, k))
    return lines, bad


def cell_counts(gds, cell, report):
    """(layout counts, report counts) of one cell; raises SignoffError on a miss (no report, no cut)."""
    layout = layout_contacts(gds, cell)
    if not layout:
        raise SignoffError(f"{cell}: no licon cut found in {gds}")
    return layout, report_contacts(report)


def check_cell(cells_dir, gds, cell, report=None):
    """(lines, disagreeing nodes) of one cell; raises SignoffError on a miss (no report, no cut)."""
    return compare(cell, *cell_counts(gds, cell, report or Path(cells_dir) / f"{cell}.report"))


def step_contacts(cells_dir, out, cells=None):
    """The count on every cell of a folder (or on `cells` of it), with a fresh GDS; True when all agree.
    make runs one item a cell instead (signoff.py contacts CELL, on drc's GDS); the tests run this on
    damaged copies."""
    cells = cells or cell_list(cells_dir) + [TAP]
    t0 = time.time()
    gds = write_gds(cells_dir, out, cells)
    bad = miss = 0
    for c in cells:
        try:
            lines, nodes = check_cell(cells_dir, gds[c], c)
        except SignoffError as e:
            print(f"contacts {c}: MISS: {e}")
            miss += 1
            continue
        print("\n".join(lines))
        print(f"contacts {c}: {len(nodes)} disagreement(s) in {len(lines)} node(s)")
        bad += len(nodes)
    print(f"contacts: {len(cells)} cell(s), {bad} disagreement(s), {miss} miss(es), {time.time() - t0:.1f} s")
    return bad == 0 and miss == 0
