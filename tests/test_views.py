"""Committed views against regenerated ones, and the LEF pin check with its damage.

The regenerated LEF was checked by `make views` (record lefcheck/swalt); the committed LEF must equal it
byte for byte. The damage cases call check_lef's own function in-process (its command line, which make
runs, is the same function plus the exit status; test_damage_lef_pin_moved_off_its_shape_is_caught
runs the command)."""
import hashlib
import re
import subprocess
import sys
from types import SimpleNamespace

import pytest

from conftest import ROOT, need_kit, rec

sys.path.insert(0, str(ROOT / "signoff"))
import check_lef as lefcheck  # noqa: E402
import record  # noqa: E402

BUILD = ROOT / "build"
CHECK_LEF = [sys.executable, str(ROOT / "signoff" / "check_lef.py")]
COMMITTED = ROOT / "views" / "lef" / "swalt.lef"


def check_lef(lef):
    """check_lef.py's verdict on `lef` against build/cells, in this process: (returncode, stdout)."""
    lines, bad, _ = lefcheck.check_lines(str(lef), str(BUILD / "cells"))
    r = SimpleNamespace(returncode=1 if bad else 0, stdout="\n".join(lines) + "\n")
    print(f"lef check: {bad} pin shape(s) off their net")
    return r


def check_lef_command(lef):
    r = subprocess.run(CHECK_LEF + [str(lef), str(BUILD / "cells")], capture_output=True, text=True)
    print(r.stdout.splitlines()[-1] if r.stdout else r.stderr)
    return r


def test_committed_lef_equals_regenerated():
    r = rec("lefcheck", "swalt")
    fresh = BUILD / "views" / "swalt.lef"
    assert record.key(fresh) in r.inputs, f"lefcheck/swalt did not check {fresh}"
    assert COMMITTED.read_bytes() == fresh.read_bytes(), \
        "views/lef/swalt.lef is stale: run `make update-views` and commit"


def test_committed_cdl_equals_schematics():
    cells = re.search(r"(?m)^CELLS\s*:=\s*(.*)$", (ROOT / "Makefile").read_text()).group(1).split()
    fresh = "".join((ROOT / "cells" / f"{c}.cdl").read_text() for c in cells)
    assert (ROOT / "views" / "cdl" / "swalt.cdl").read_text() == fresh


def test_lef_pins_lie_on_their_nets():
    # make views checked the regenerated LEF; the committed one has the same bytes (hash in the record)
    r = rec("lefcheck", "swalt")
    assert r.inputs[record.key(BUILD / "views" / "swalt.lef")] == hashlib.sha256(COMMITTED.read_bytes()).hexdigest()
    assert r.passed and r.counts["misses"] == 0 and not r.data["misses"], r.data
    assert r.counts["rects"] >= 12 and r.counts["macros"] == len(
        re.search(r"(?m)^CELLS\s*:=\s*(.*)$", (ROOT / "Makefile").read_text()).group(1).split())


GRID = 0.005  # um, one manufacturing grid step (rules/sky130_swalt.rules `grid`)
_RECT = re.compile(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;")


def pin_block(text, cell, pin):
    """(start, end) of the PIN block of cell/pin in a LEF text."""
    start = text.index(f"PIN {pin}\n", text.index(f"MACRO {cell}"))
    return start, text.index(f"END {pin}\n", start)


def pin_rects(text, cell, pin):
    a, b = pin_block(text, cell, pin)
    return [tuple(map(float, m.groups())) for m in _RECT.finditer(text, a, b)]


def pin_layers(text, cell, pin):
    """The LAYER of each RECT of cell/pin, in order."""
    a, b = pin_block(text, cell, pin)
    layers, cur = [], None
    for line in text[a:b].splitlines():
        t = line.split()
        if t and t[0] == "LAYER":
            cur = t[1]
        elif t and t[0] == "RECT":
            layers.append(cur)
    return layers


def edit_rects(text, cell, pin, fn):
    """The LEF with each RECT k of cell/pin replaced by fn(k, (x0, y0, x1, y1)) (None: unchanged)."""
    a, b = pin_block(text, cell, pin)
    out, last = [], a
    for k, m in enumerate(_RECT.finditer(text, a, b)):
        r = fn(k, tuple(map(float, m.groups())))
        out.append(text[last:m.start()])
        out.append(m.group(0) if r is None else "RECT " + " ".join(f"{v:.3f}" for v in r) + " ;")
        last = m.end()
    return text[:a] + "".join(out) + text[last:]


def moved(text, cell, pin, dx, dy, only=None):
    """The LEF with RECT `only` of cell/pin (or every RECT of it) shifted by (dx, dy) um."""
    return edit_rects(text, cell, pin, lambda k, r: None if only is not None and k != only
                      else (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy))


def raster(rects):
    """Grid cells (one grid step square) covered by rects: an oracle that reads only the LEF."""
    cells = set()
    for r in rects:
        x0, y0, x1, y1 = (round(v / GRID) for v in r)
        cells |= {(x, y) for x in range(x0, x1) for y in range(y0, y1)}
    return cells


def run_damaged(tmp_path, text):
    lef = tmp_path / "damaged.lef"
    lef.write_text(text)
    return check_lef(lef)


@pytest.mark.parametrize("pin, dx, dy", [("Y", 0.30, 0.0), ("A", 0.0, 0.50), ("A", 0.68, 0.0)])
def test_damage_lef_pin_moved_off_its_shape_is_caught(tmp_path, pin, dx, dy):
    # through the command line, as make views runs it: its exit status must fail too
    need_kit()
    lef = tmp_path / "damaged.lef"
    lef.write_text(moved(COMMITTED.read_text(), "swalt_inv_1", pin, dx, dy))
    r = check_lef_command(lef)
    assert r.returncode == 1 and f"MISS swalt_inv_1/{pin}" in r.stdout, r.stdout


STEPS = {"+x": (GRID, 0.0), "-x": (-GRID, 0.0), "+y": (0.0, GRID), "-y": (0.0, -GRID)}


@pytest.mark.parametrize("step", list(STEPS))
@pytest.mark.parametrize("pin", ["A", "Y"])
def test_lef_pin_moved_one_grid_step_is_caught(tmp_path, pin, step):
    # the whole pin (every RECT of it) moved by 0.005 um: the full shape cannot lie on itself moved
    need_kit()
    r = run_damaged(tmp_path, moved(COMMITTED.read_text(), "swalt_inv_1", pin,
                                    *STEPS[step]))
    assert r.returncode == 1 and f"MISS swalt_inv_1/{pin}" in r.stdout, r.stdout


@pytest.mark.parametrize("step", list(STEPS))
@pytest.mark.parametrize("pin", ["A", "Y"])
def test_lef_pin_rect_moved_one_grid_step(tmp_path, pin, step):
    """Each RECT alone moved by 0.005 um: caught exactly when it leaves the pin's committed shape
    (the raster oracle, from the LEF alone). The oracle keeps each LAYER apart (a li1 RECT
    over met1 is still off li1); a RECT moved into a neighbouring RECT of the same pin and layer stays on."""
    need_kit()
    text = COMMITTED.read_text()
    rects = pin_rects(text, "swalt_inv_1", pin)
    layers = pin_layers(text, "swalt_inv_1", pin)
    shape = {ly: raster([r for r, l in zip(rects, layers) if l == ly]) for ly in set(layers)}  # per layer
    dx, dy = STEPS[step]
    leaves = 0
    for k, rc in enumerate(rects):
        off = not raster([(rc[0] + dx, rc[1] + dy, rc[2] + dx, rc[3] + dy)]) <= shape[layers[k]]
        r = run_damaged(tmp_path, moved(text, "swalt_inv_1", pin, dx, dy, only=k))
        caught = r.returncode == 1 and f"MISS swalt_inv_1/{pin}" in r.stdout
        assert caught == off, f"RECT {k} {rc} moved {step}: off the shape {off}, check says {r.stdout}"
        leaves += off
    print(f"{pin} {step}: {leaves} of {len(rects)} RECT moves leave the shape, all caught")
    assert leaves >= 1


@pytest.mark.parametrize("pin", ["A", "Y"])
def test_lef_pin_rect_shrunk_one_grid_step_passes(tmp_path, pin):
    # inside case: each RECT shrunk by 0.005 um on every side still lies on its shape (RECTs too
    # thin to shrink, the 0.005 um strips of Y, are left as they are)
    need_kit()
    text = COMMITTED.read_text()
    rects = pin_rects(text, "swalt_inv_1", pin)
    shrunk = 0
    for k, rc in enumerate(rects):
        if min(rc[2] - rc[0], rc[3] - rc[1]) <= 2 * GRID + 1e-9:
            continue
        r = run_damaged(tmp_path, edit_rects(text, "swalt_inv_1", pin, lambda i, q: None if i != k else
                                             (q[0] + GRID, q[1] + GRID, q[2] - GRID, q[3] - GRID)))
        assert r.returncode == 0 and "MISS" not in r.stdout, r.stdout
        shrunk += 1
    assert shrunk >= 1


@pytest.mark.parametrize("cell", ["swalt_inv_1", "swalt_tap"])
@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("step", [-0.005, 0.005])
def test_lef_size_one_grid_step_off_is_caught(tmp_path, cell, axis, step):
    """SIZE must equal the layout's FIXED_BBOX: one grid step wider/narrower or taller/shorter fails
    (the committed LEF, equal, passes in test_lef_pins_lie_on_their_nets)."""
    need_kit()
    text = COMMITTED.read_text()
    start = text.index(f"MACRO {cell}\n")
    m = re.compile(r"SIZE ([\d.]+) BY ([\d.]+) ;").search(text, start)
    size = [float(m.group(1)), float(m.group(2))]
    size[axis] += step
    lef = tmp_path / "damaged.lef"
    lef.write_text(text[:m.start()] + f"SIZE {size[0]:.3f} BY {size[1]:.3f} ;" + text[m.end():])
    r = check_lef(lef)
    assert r.returncode == 1 and f"MISS {cell}: SIZE" in r.stdout, r.stdout
