"""Damaged copies of a generated .mag, for the tests that prove the sign-off checks can fail.

Only text edits of the .mag tile lists: no layout is drawn here except the minimal damage.
"""
import re

from magtext import components, read_tiles, touch  # noqa: F401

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


def li_spacing_cut(text, space, grid, width):
    """Extend one li1 shape towards a shape of another li1 net until the gap is `space - grid`
    (one grid step below the rule). Picks the closest facing pair whose facing overlap is at least
    `width` and whose bridge touches nothing else. Returns (new text, description)."""
    tiles = read_tiles(text)
    rects = [r for t in LI_TYPES for r in tiles.get(t, [])]
    comp = components(rects)
    want = space - grid
    best = None
    for i, a in enumerate(rects):
        for j, b in enumerate(rects):
            if comp[i] == comp[j]:
                continue
            lo, hi = max(a[1], b[1]), min(a[3], b[3])  # horizontal neighbours: a left of b
            if b[0] - a[2] > want and hi - lo >= width:
                bridge = (a[2], lo, b[0] - want, hi)
                gap = b[0] - a[2]
            else:
                lo, hi = max(a[0], b[0]), min(a[2], b[2])  # vertical: a below b
                if not (b[1] - a[3] > want and hi - lo >= width):
                    continue
                bridge = (lo, a[3], hi, b[1] - want)
                gap = b[1] - a[3]
            # the bridge must not come near any other li1 net (only the pair a-b is cut)
            grown = (bridge[0] - space, bridge[1] - space, bridge[2] + space, bridge[3] + space)
            if any(comp[k] not in (comp[i], comp[j]) and grown[0] < r[2] and r[0] < grown[2]
                   and grown[1] < r[3] and r[1] < grown[3] for k, r in enumerate(rects)):
                continue
            if best is None or gap < best[0]:
                best = (gap, bridge, a, b)
    if best is None:
        raise ValueError("no facing li1 pair found")
    gap, bridge, a, b = best
    return add_rects(text, "locali", [bridge]), f"li1 {a} extended by {bridge} to {want} units of {b}"


def remove_node_contacts(text, contact, pin):
    """Delete every `contact` (e.g. ndiffc) tile of the net of li1 label `pin`; the contact is
    replaced by its bottom layer and li1, so only the cut is gone (the real fault, not a hole)."""
    bottom = {"ndiffc": "ndiff", "pdiffc": "pdiff", "polycont": "poly",
              "psubdiffcont": "psubdiff", "nsubdiffcont": "nsubdiff"}[contact]
    tiles = read_tiles(text)
    rects = [r for t in LI_TYPES for r in tiles.get(t, [])]
    comp = components(rects)
    lab = None
    for m in re.finditer(r"^(?:flabel|rlabel)\s+(\S+)\s+(?:s\s+)?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$",
                         text, re.M):
        if m.group(6) == pin and m.group(1) in LI_TYPES:
            lab = tuple(map(int, m.group(2, 3, 4, 5)))
    if lab is None:
        raise ValueError(f"no li1 label {pin}")
    lx, ly = (lab[0] + lab[2]) / 2, (lab[1] + lab[3]) / 2
    net = {comp[k] for k, r in enumerate(rects) if r[0] <= lx <= r[2] and r[1] <= ly <= r[3]}
    cuts = [r for k, r in enumerate(rects) if comp[k] in net and r in tiles.get(contact, [])]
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
