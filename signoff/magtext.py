"""Reading Magic .mag tile lists, which tiles touch, what they cover: shared by the damage maker and the LEF check."""
import re


def read_tiles(text):
    """{type: [(x1, y1, x2, y2), ...]} of the paint sections of a .mag."""
    tiles, cur = {}, None
    for line in text.splitlines():
        m = re.match(r"^<< (\S+) >>$", line)
        if m:
            cur = m.group(1)
            continue
        m = re.match(r"^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", line)
        if m and cur not in (None, "checkpaint"):
            tiles.setdefault(cur, []).append(tuple(map(int, m.groups())))
    return tiles


def touch(a, b):
    """Rectangles overlap or share an edge (connected)."""
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3] and \
        (min(a[2], b[2]) - max(a[0], b[0]) > 0 or min(a[3], b[3]) - max(a[1], b[1]) > 0)


def components(rects, linked=None):
    """Connected groups: the root index of each rect; `linked(a, b)` may narrow what connects."""
    linked = linked or touch
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i in range(len(rects)):
        for j in range(i + 1, len(rects)):
            if linked(rects[i], rects[j]):
                parent[find(i)] = find(j)
    return [find(i) for i in range(len(rects))]


def covered(rect, shapes):
    """True when the union of shapes covers rect (checked on the grid of all edges)."""
    xs = sorted({rect[0], rect[2], *[c for s in shapes for c in (s[0], s[2]) if rect[0] < c < rect[2]]})
    ys = sorted({rect[1], rect[3], *[c for s in shapes for c in (s[1], s[3]) if rect[1] < c < rect[3]]})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            if not any(s[0] <= cx <= s[2] and s[1] <= cy <= s[3] for s in shapes):
                return False
    return True
