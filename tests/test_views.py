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


# ---------------------------------------------------------------- the LEF header (Magic's lock)
MERGE = [sys.executable, str(ROOT / "views" / "merge_lef.py")]


def _magic(args, cwd, env=None):
    import os
    from conftest import KIT
    rc = KIT / "libs.tech" / "magic" / "sky130A.magicrc"
    return subprocess.Popen(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), *args], cwd=cwd,
                            env={**os.environ, **(env or {})}, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)


def _cell_lefs(tmp_path, cells=("swalt_inv_1", "swalt_tap")):
    """Per-cell LEFs as make's views step writes them (views/lef.tcl), into tmp_path/lef."""
    d = tmp_path / "lef"
    d.mkdir(exist_ok=True)
    p = _magic([str(ROOT / "views" / "lef.tcl")], d, {"SWALT_CELLDIR": str(tmp_path / "cells"),
                                                       "SWALT_CELLS": " ".join(cells)})
    out, _ = p.communicate(timeout=600)
    assert p.returncode == 0, out[-2000:]
    return d, out


def test_lef_header_written_while_another_magic_holds_the_cell(tmp_path):
    """Sign-off's Magic runs read the .mag files while the views step writes LEF: a cell another Magic holds
    was opened read-only, and Magic then wrote its LEF with no header (the first cell's, so the library's).
    lef.tcl turns locking off; here a Magic holds swalt_inv_1 while it runs."""
    need_kit()
    import shutil
    import time
    cells = tmp_path / "cells"
    shutil.copytree(BUILD / "cells", cells, ignore=shutil.ignore_patterns("*.report", "*.ext"))
    (tmp_path / "hold.tcl").write_text(f"addpath {cells}\nload swalt_inv_1\nputs SWALT_HELD\nflush stdout\n"
                                       "after 20000\nquit -noprompt\n")
    holder = _magic([str(tmp_path / "hold.tcl")], tmp_path)
    try:
        for line in holder.stdout:               # the lock is taken once the cell is loaded
            if "SWALT_HELD" in line:
                break
        else:
            pytest.fail("the holding Magic never loaded the cell")
        t0 = time.time()
        d, out = _cell_lefs(tmp_path)
        assert time.time() - t0 < 20, "the LEF was written after the lock was let go: the case proves nothing"
    finally:
        holder.kill()
        holder.wait()
    assert "locked" not in out, out[-2000:]
    for c in ("swalt_inv_1", "swalt_tap"):
        assert (d / f"{c}.lef").read_text().startswith("VERSION "), f"{c}.lef has no header"
    r = subprocess.run(MERGE + [str(d), "swalt_inv_1", "swalt_tap"], capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout.startswith("VERSION "), r.stderr


@pytest.mark.parametrize("which, why", [(0, "has no LEF header"), (1, "has no LEF header"),
                                        (2, "header differs")])
def test_merge_refuses_a_cell_lef_without_the_header(tmp_path, which, why):
    """A per-cell LEF with its header cut (what Magic wrote for a read-only cell), first or later, or with
    another header, fails the merge naming the file; nothing is printed as a library."""
    d = tmp_path / "lef"
    d.mkdir()
    text = COMMITTED.read_text()
    head, rest = text.split("MACRO swalt_inv_1", 1)
    inv = head + "MACRO swalt_inv_1" + rest.split("END swalt_inv_1", 1)[0] + "END swalt_inv_1\nEND LIBRARY\n"
    tap = head + "MACRO swalt_tap" + text.split("MACRO swalt_tap", 1)[1].split("END swalt_tap", 1)[0] + \
        "END swalt_tap\nEND LIBRARY\n"
    (d / "swalt_inv_1.lef").write_text(inv)
    (d / "swalt_tap.lef").write_text(tap)
    ok = subprocess.run(MERGE + [str(d), "swalt_inv_1", "swalt_tap"], capture_output=True, text=True)
    assert ok.returncode == 0 and ok.stdout.startswith("VERSION "), ok.stderr
    if which == 0:
        (d / "swalt_inv_1.lef").write_text(inv[len(head):])
    elif which == 1:
        (d / "swalt_tap.lef").write_text(tap[len(head):])
    else:
        (d / "swalt_tap.lef").write_text(tap.replace("VERSION 5.7", "VERSION 5.8", 1))
    r = subprocess.run(MERGE + [str(d), "swalt_inv_1", "swalt_tap"], capture_output=True, text=True)
    assert r.returncode != 0 and why in r.stderr and not r.stdout, (r.stderr, r.stdout[:200])
