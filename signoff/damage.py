"""Damaged copies of a generated .mag, for the tests that prove the sign-off checks can fail.

Only text edits of the .mag tile lists: no layout is drawn here except the minimal damage. Each DRC
damage takes the gap (or enclosure) to make as a parameter, so the same edit is made exactly at the
rule (must pass: nothing else was disturbed) and one grid step inside it (must fail on that rule).
Distances are in .mag units (0.005 um); the tests take them from rules/sky130_swalt.rules.
"""
import re

from magtext import components, covered, read_tiles, touch  # noqa: F401

# Types whose tiles sit on the li1 plane (contacts are on two planes, locali is li1 itself).
LI_TYPES = ("locali", "viali", "ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont")


def add_rects(text, layer, rects):
    """Append rects to the `layer` section (made before << labels >>/<< properties >>/<< end >> if absent)."""
    lines = "".join(f"rect {x1} {y1} {x2} {y2}\n" for x1, y1, x2, y2 in rects)
    head = f"<< {layer} >>\n"
    if head in text:
        return text.replace(head, head + lines, 1)
    for anchor in ("<< labels >>\n", "<< properties >>\n", "<< end >>\n"):
        if anchor in text:
            return text.replace(anchor, head + lines + anchor, 1)
    raise ValueError("no place for a new section")


def remove_rects(text, layer, rects):
    out, cur = [], None
    for line in text.splitlines(keepends=True):
        m = re.match(r"^<< (\S+) >>$", line.strip())
        if m:
            cur = m.group(1)
        m = re.match(r"^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", line.strip())
        if m and cur == layer and tuple(map(int, m.groups())) in rects:
            continue
        out.append(line)
    return "".join(out)


def li_spacing_cut(text, space, grid, width, gap=None):
    """Extend one li1 shape towards a shape of another li1 net until the gap is `gap` (default
    `space - grid`, one grid step below the rule). Picks the closest facing pair whose gap is above
    the rule now (so the same pair is taken for any gap up to the rule), whose facing overlap is at
    least `width` and whose bridge comes near no other net. Returns (new text, description)."""
    want = space - grid if gap is None else gap
    tiles = read_tiles(text)
    rects = [r for t in LI_TYPES for r in tiles.get(t, [])]
    comp = components(rects)
    best = None
    for i, a in enumerate(rects):
        for j, b in enumerate(rects):
            if comp[i] == comp[j]:
                continue
            lo, hi = max(a[1], b[1]), min(a[3], b[3])  # horizontal neighbours: a left of b
            if b[0] - a[2] > space and hi - lo >= width:
                bridge = (a[2], lo, b[0] - want, hi)
                gap_now = b[0] - a[2]
            else:
                lo, hi = max(a[0], b[0]), min(a[2], b[2])  # vertical: a below b
                if not (b[1] - a[3] > space and hi - lo >= width):
                    continue
                bridge = (lo, a[3], hi, b[1] - want)
                gap_now = b[1] - a[3]
            # the bridge must not come near any other li1 net (only the pair a-b is cut)
            grown = (bridge[0] - space, bridge[1] - space, bridge[2] + space, bridge[3] + space)
            if any(comp[k] not in (comp[i], comp[j]) and grown[0] < r[2] and r[0] < grown[2]
                   and grown[1] < r[3] and r[1] < grown[3] for k, r in enumerate(rects)):
                continue
            if best is None or gap_now < best[0]:
                best = (gap_now, bridge, a, b)
    if best is None:
        raise ValueError("no facing li1 pair found")
    gap_now, bridge, a, b = best
    return add_rects(text, "locali", [bridge]), f"li1 {a} extended by {bridge} to {want} units of {b}"


def remove_node_contacts(text, contact, pin):
    """Delete every `contact` (e.g. ndiffc) tile of the net of li1 label `pin`; the contact is
    replaced by its bottom layer and li1, so only the cut is gone (the real fault, not a hole)."""
    bottom = {"ndiffc": "ndiff", "pdiffc": "pdiff", "polycont": "poly",
              "psubdiffcont": "psubdiff", "nsubdiffcont": "nsubdiff"}[contact]
    tiles = read_tiles(text)
    # The node through li1 and met1 (mcon joins them): its li1 pieces may meet only on met1.
    typed = [(t, r) for t in LI_TYPES + ("metal1",) for r in tiles.get(t, [])]
    li, m1 = set(LI_TYPES), {"metal1", "viali"}
    comp = components(typed, lambda a, b: touch(a[1], b[1]) and ({a[0], b[0]} <= li or {a[0], b[0]} <= m1))
    lab = None
    for m in re.finditer(r"^(?:flabel|rlabel)\s+(\S+)\s+(?:s\s+)?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$",
                         text, re.M):
        if m.group(6) == pin and m.group(1) in LI_TYPES:
            lab = tuple(map(int, m.group(2, 3, 4, 5)))
    if lab is None:
        raise ValueError(f"no li1 label {pin}")
    lx, ly = (lab[0] + lab[2]) / 2, (lab[1] + lab[3]) / 2
    net = {comp[k] for k, (t, r) in enumerate(typed) if t in LI_TYPES and r[0] <= lx <= r[2] and r[1] <= ly <= r[3]}
    cuts = [r for k, (t, r) in enumerate(typed) if comp[k] in net and t == contact]
    if not cuts:
        raise ValueError(f"net {pin} has no {contact}")
    text = remove_rects(text, contact, cuts)
    text = add_rects(text, bottom, cuts)
    return add_rects(text, "locali", cuts), cuts


def remove_node_contacts_any(text, contact):
    """Delete every `contact` tile of the cell (e.g. all nsubdiffcont of a tap), keeping the
    bottom layer and li1 in its place."""
    bottom = {"ndiffc": "ndiff", "pdiffc": "pdiff", "polycont": "poly",
              "psubdiffcont": "psubdiff", "nsubdiffcont": "nsubdiff"}[contact]
    cuts = read_tiles(text).get(contact, [])
    if not cuts:
        raise ValueError(f"no {contact}")
    text = add_rects(remove_rects(text, contact, cuts), bottom, cuts)
    return add_rects(text, "locali", cuts), cuts


# ---------------------------------------------------------------- shapes facing a shape at a gap
def poly_spacing(text, gap, width):
    """A separate poly shape `width` tall facing the top of the highest poly rect (the gate's end
    cap) at `gap`, over the end cap's x range (widened to `width`). Returns (text, description)."""
    polys = read_tiles(text).get("poly", [])
    if not polys:
        raise ValueError("no poly")
    cap = max(polys, key=lambda r: (r[3], r[2] - r[0]))
    x1, x2 = cap[0], max(cap[2], cap[0] + width)
    isl = (x1, cap[3] + gap, x2, cap[3] + gap + width)
    return add_rects(text, "poly", [isl]), f"poly {isl} at {gap} units above the end cap {cap}"


def diff_spacing(text, layer, gap, width):
    """A separate `layer` (ndiff) shape `width` tall facing the bottom of the lowest, widest rect of
    that layer at `gap`, over its x range. Returns (text, description)."""
    rs = read_tiles(text).get(layer, [])
    if not rs:
        raise ValueError(f"no {layer}")
    low = min(rs, key=lambda r: (r[1], -(r[2] - r[0])))
    isl = (low[0], low[1] - gap - width, low[2], low[1] - gap)
    return add_rects(text, layer, [isl]), f"{layer} {isl} at {gap} units below {low}"


def nwell_pdiff_encl(text, encl, poly_space, width):
    """Extend the widest top pdiff rect upward until the nwell top edge encloses it by exactly `encl`,
    keeping `poly_space` (poly.4) from any poly. Returns (text, description)."""
    tiles = read_tiles(text)
    top = max(r[3] for r in tiles["nwell"])
    pd = tiles.get("pdiff", [])
    y = max(r[3] for r in pd)
    base = max((r for r in pd if r[3] == y), key=lambda r: r[2] - r[0])
    x1, x2 = base[0], base[2]
    ext_top = top - encl
    for p in tiles.get("poly", []):  # clip the extension to poly.4 from every poly it would pass
        if p[1] < ext_top + poly_space and p[3] > y - poly_space:
            if p[0] >= x1:
                x2 = min(x2, p[0] - poly_space)
            elif p[2] <= x2:
                x1 = max(x1, p[2] + poly_space)
    if x2 - x1 < width or ext_top <= y:
        raise ValueError(f"no room to extend pdiff {base} up to {ext_top}")
    ext = (x1, y, x2, ext_top)
    return add_rects(text, "pdiff", [ext]), f"pdiff {base} extended by {ext}; nwell top at {top}"


# ---------------------------------------------------------------- diffusion enclosure of a contact
DIFF_OF = {"ndiffc": ("ndiff", "ndiffc", "scnmos"), "pdiffc": ("pdiff", "pdiffc", "scpmos")}
# Frames that turn each side of a contact into the +x side, and back.
_FWD = {"right": lambda r: r, "left": lambda r: (-r[2], r[1], -r[0], r[3]),
        "top": lambda r: (r[1], r[0], r[3], r[2]), "bottom": lambda r: (-r[3], r[0], -r[1], r[2])}
_INV = {"right": lambda r: r, "left": lambda r: (-r[2], r[1], -r[0], r[3]),
        "top": lambda r: (r[1], r[0], r[3], r[2]), "bottom": lambda r: (r[1], -r[2], r[3], -r[0])}
_PERP = {"right": ("top", "bottom"), "left": ("top", "bottom"), "top": ("left", "right"),
         "bottom": ("left", "right")}


def subtract(r, b):
    """r minus box b, as up to four rectangles."""
    if not (r[0] < b[2] and b[0] < r[2] and r[1] < b[3] and b[1] < r[3]):
        return [r]
    out = []
    if r[1] < b[1]:
        out.append((r[0], r[1], r[2], b[1]))
    if b[3] < r[3]:
        out.append((r[0], b[3], r[2], r[3]))
    y1, y2 = max(r[1], b[1]), min(r[3], b[3])
    if r[0] < b[0]:
        out.append((r[0], y1, b[0], y2))
    if b[2] < r[2]:
        out.append((b[2], y1, r[2], y2))
    return out


def _reach(diff, c):
    """How far the diffusion reaches past the +x side of contact c over its whole span."""
    d = 0
    while covered((c[2] + d, c[1], c[2] + d + 1, c[3]), diff):
        d += 1
    return d


def _hits(rects, box):
    return any(r[0] < box[2] and box[0] < r[2] and r[1] < box[3] and box[1] < r[3] for r in rects)


def licon_diff_encl(text, contact, rule, encl1, encl):
    """Move the outer diffusion edge in front of one side of a `contact` (ndiffc/pdiffc) so that
    side's enclosure is `encl` (licon.5a is `rule`). The side is one whose enclosure is above
    `rule` now, whose two perpendicular sides keep at least `encl1` (licon.5c, so only 5a is
    touched) and whose edge can be cut back as a step to the end of the diffusion (a notch would
    break the diffusion spacing) without coming within `encl1` of another contact.
    Returns (text, description)."""
    tiles = read_tiles(text)
    types = DIFF_OF[contact]
    diff0 = [r for t in types for r in tiles.get(t, [])]
    cons0 = [r for t in DIFF_OF for r in tiles.get(t, [])]
    for side in ("right", "left", "top", "bottom"):
        f = _FWD[side]
        diff, cons = [f(r) for r in diff0], [f(r) for r in cons0]
        gates = [f(r) for t in ("scnmos", "scpmos") for r in tiles.get(t, [])]
        for c in sorted(f(r) for r in tiles.get(contact, [])):
            reach = _reach(diff, c)
            if reach <= rule:
                continue
            if any(_reach([_FWD[p](_INV[side](r)) for r in diff], _FWD[p](_INV[side](c))) < encl1
                   for p in _PERP[side]):
                continue
            e = c[2] + reach
            for down in (True, False):  # extend the cut along the side to the end of the diffusion
                y1, y2 = c[1], c[3]
                if down:
                    while covered((c[2] + rule, y1 - 1, e, y1), diff):
                        y1 -= 1
                    edge = (c[2] + rule, y1 - 1, e, y1)
                else:
                    while covered((c[2] + rule, y2, e, y2 + 1), diff):
                        y2 += 1
                    edge = (c[2] + rule, y2, e, y2 + 1)
                box = (c[2] + encl, y1, e, y2)
                if _hits(diff, edge) or _hits(diff, (e, y1, e + 1, y2)):
                    continue  # not the end of the diffusion: cutting would leave a notch or a slot
                if _hits(gates, box):
                    continue  # the cut would shorten a transistor, not only the contact's enclosure
                if any(o != c and _hits([o], (box[0] - encl1, box[1] - encl1, box[2] + encl1, box[3] + encl1))
                       for o in cons):
                    continue
                inv = _INV[side]
                for t in types:
                    rs = tiles.get(t, [])
                    new = [inv(p) for r in rs for p in subtract(f(r), box)]
                    text = remove_rects(text, t, set(rs))
                    if new:
                        text = add_rects(text, t, new)
                return text, f"{contact} {inv(c)}: {side} enclosure {reach} -> {encl}, cut {inv(box)}"
    raise ValueError(f"no {contact} side to cut")


# ---------------------------------------------------------------- labels (the contact count names nets by them)
_LABEL = r"^((?:flabel|rlabel) (\S+) (-?\d+ -?\d+ -?\d+ -?\d+) .* ){name}\n(port .*\n)?"


def drop_label(text, name):
    """Delete label `name` (and its port line): its net is left without a name."""
    new, n = re.subn(_LABEL.format(name=re.escape(name)), "", text, flags=re.M)
    if n == 0:
        raise ValueError(f"no label {name}")
    return new, f"label {name} removed"


def rename_label(text, name, new):
    """Label `name` now says `new` (its port line kept)."""
    out, n = re.subn(_LABEL.format(name=re.escape(name)), lambda m: m.group(1) + new + "\n" + (m.group(4) or ""),
                     text, flags=re.M)
    if n == 0:
        raise ValueError(f"no label {name}")
    return out, f"label {name} renamed {new}"


def add_label(text, name, new):
    """A plain (non-port) label `new` on the layer and box of label `name`: one net, two names."""
    m = re.search(_LABEL.format(name=re.escape(name)), text, flags=re.M)
    if not m:
        raise ValueError(f"no label {name}")
    return text.replace("<< properties >>\n", f"rlabel {m.group(2)} {m.group(3)} 0 {new}\n<< properties >>\n", 1), \
        f"label {new} added on {m.group(2)} {m.group(3)} of {name}"


# ---------------------------------------------------------------- dead metal (islands.py)
def free_spot(text, parts, margin):
    """The lowest, then leftmost, centre (x, y) where every part (box (x1, y1, x2, y2) about the centre,
    {tile type: clearance}) keeps its clearance from the cell's tiles of those types, inside the
    FIXED_BBOX less `margin`. None when there is no room."""
    tiles = read_tiles(text)
    m = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M)
    bx1, by1, bx2, by2 = map(int, m.groups())
    lo_x = max(bx1 + margin - p[0][0] for p in parts)
    hi_x = min(bx2 - margin - p[0][2] for p in parts)
    lo_y = max(by1 + margin - p[0][1] for p in parts)
    hi_y = min(by2 - margin - p[0][3] for p in parts)
    # each tile grown by the part and its clearance: a centre strictly inside one is too close
    grown = [(r[0] - c - b[2], r[1] - c - b[3], r[2] + c - b[0], r[3] + c - b[1])
             for b, clear in parts for t, c in clear.items() for r in tiles.get(t, [])]
    for y in sorted({lo_y} | {g[3] for g in grown if lo_y <= g[3] <= hi_y}):
        spans = [g for g in grown if g[1] < y < g[3]]
        for x in sorted({lo_x} | {g[2] for g in spans if lo_x <= g[2] <= hi_x}):
            if not any(g[0] < x < g[2] for g in spans):
                return x, y
    return None


def li1_island(text, w, h, space, margin=0):
    """A li1 rectangle w x h keeping li.3 `space` from every li1-plane tile. Returns (text, rect)."""
    at = free_spot(text, [((-(w // 2), -(h // 2), w - w // 2, h - h // 2), {t: space for t in LI_TYPES})], margin)
    if at is None:
        raise ValueError("no room for a li1 island")
    r = (at[0] - w // 2, at[1] - h // 2, at[0] + w - w // 2, at[1] + h - h // 2)
    return add_rects(text, "locali", [r]), r


def met1_stack_island(text, li, mcon, m1, li_space, mcon_space, m1_space, margin=0):
    """An mcon stack joined to nothing: li1 li=(w, h), the mcon (square `mcon`) at its centre and met1
    m1=(w, h) over it, each clear of its own layer's tiles. Written as Magic keeps it (li1 and met1
    less the contact). Returns (text, {layer: rect})."""
    def box(w, h):
        return (-(w // 2), -(h // 2), w - w // 2, h - h // 2)
    parts = [(box(*li), {t: li_space for t in LI_TYPES}), (box(mcon, mcon), {"viali": mcon_space}),
             (box(*m1), {"metal1": m1_space, "viali": m1_space})]
    at = free_spot(text, parts, margin)
    if at is None:
        raise ValueError("no room for a met1 island")
    r = {n: (at[0] + b[0], at[1] + b[1], at[0] + b[2], at[1] + b[3])
         for n, (b, _) in zip(("locali", "viali", "metal1"), parts)}
    text = add_rects(text, "locali", subtract(r["locali"], r["viali"]))
    text = add_rects(text, "viali", [r["viali"]])
    return add_rects(text, "metal1", subtract(r["metal1"], r["viali"])), r


def li1_beside(text, w, h, gap):
    """A li1 rectangle w x h beside a li1 tile, `gap` units from it (0: touching), coming within one
    grid step of no other li1-plane tile at any gap up to 1. Returns (text, rect, the tile)."""
    tiles = read_tiles(text)
    rects = [r for t in LI_TYPES for r in tiles.get(t, [])]
    comp = components(rects)
    m = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M)
    bx1, by1, bx2, by2 = map(int, m.groups())

    def near(a, b, d):  # within d of each other (d=0: touching or overlapping)
        return a[0] - d <= b[2] and b[0] - d <= a[2] and a[1] - d <= b[3] and b[1] - d <= a[3]
    for i, t in enumerate(sorted(rects)):
        k = rects.index(t)
        for side in ("above", "below", "right", "left"):
            def at(g):
                return {"above": (t[0], t[3] + g, t[0] + w, t[3] + g + h),
                        "below": (t[0], t[1] - g - h, t[0] + w, t[1] - g),
                        "right": (t[2] + g, t[1], t[2] + g + w, t[1] + h),
                        "left": (t[0] - g - w, t[1], t[0] - g, t[1] + h)}[side]
            r0, r1 = at(0), at(1)
            if not (bx1 <= min(r0[0], r1[0]) and max(r0[2], r1[2]) <= bx2 and by1 <= min(r0[1], r1[1])
                    and max(r0[3], r1[3]) <= by2):
                continue
            others = [o for j, o in enumerate(rects) if comp[j] != comp[k]]
            own = [o for j, o in enumerate(rects) if comp[j] == comp[k] and o != t]
            # r0 shares an edge with t alone; r1 then touches nothing
            if any(near(o, r0, 1) or near(o, r1, 1) for o in others) or any(near(o, r1, 0) for o in own):
                continue
            if any(min(o[2], r0[2]) > max(o[0], r0[0]) and min(o[3], r0[3]) > max(o[1], r0[1]) for o in own):
                continue  # overlaps its own net: not only beside it
            r = at(gap)
            return add_rects(text, "locali", [r]), r, t
    raise ValueError("no li1 tile with room beside it")



def contact_island(text, contact, li, cont, pad, li_space, clear, margin=0):
    """A `contact` (polycont, ndiffc) square `cont` on a pad of its bottom layer pad=(w, h) clear of
    the `clear` {tile type: distance}, li1 li=(w, h) over it clear of li1: a poly pad (no gate) or a
    diffusion (no transistor beside it) joined to nothing. Returns (text, {layer: rect})."""
    bottom = {"polycont": "poly", "ndiffc": "ndiff", "pdiffc": "pdiff"}[contact]

    def box(w, h):
        return (-(w // 2), -(h // 2), w - w // 2, h - h // 2)
    parts = [(box(*li), {t: li_space for t in LI_TYPES}), (box(cont, cont), {}), (box(*pad), clear)]
    at = free_spot(text, parts, margin)
    if at is None:
        raise ValueError(f"no room for a {bottom} island")
    r = {n: (at[0] + b[0], at[1] + b[1], at[0] + b[2], at[1] + b[3])
         for n, (b, _) in zip(("locali", contact, bottom), parts)}
    text = add_rects(text, "locali", subtract(r["locali"], r[contact]))
    text = add_rects(text, contact, [r[contact]])
    return add_rects(text, bottom, subtract(r[bottom], r[contact])), r
