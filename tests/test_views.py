"""Committed views against regenerated ones, and the LEF pin check with its damage."""
import re
import subprocess
import sys

import pytest

from conftest import ROOT, need_kit

BUILD = ROOT / "build"
CHECK_LEF = [sys.executable, str(ROOT / "signoff" / "check_lef.py")]


def check_lef(lef):
    r = subprocess.run(CHECK_LEF + [str(lef), str(BUILD / "cells")], capture_output=True, text=True)
    print(r.stdout.splitlines()[-1] if r.stdout else r.stderr)
    return r


def test_committed_lef_equals_regenerated():
    need_kit()
    fresh = BUILD / "views" / "swalt.lef"
    assert fresh.exists(), "run `make views` first"
    assert (ROOT / "views" / "lef" / "swalt.lef").read_text() == fresh.read_text(), \
        "views/lef/swalt.lef is stale: run `make update-views` and commit"


def test_committed_cdl_equals_schematics():
    fresh = "".join((ROOT / "cells" / f"{c}.cdl").read_text() for c in ("inv_1", "tap"))
    assert (ROOT / "views" / "cdl" / "swalt.cdl").read_text() == fresh


def test_lef_pins_lie_on_their_nets():
    need_kit()
    r = check_lef(ROOT / "views" / "lef" / "swalt.lef")
    assert r.returncode == 0, r.stdout
    assert "MISS" not in r.stdout and r.stdout.count("ok  ") >= 12


def moved(text, cell, pin, dx, dy):
    """The LEF with the first RECT of cell/pin shifted by (dx, dy) um."""
    start = text.index(f"MACRO {cell}")
    at = text.index(f"PIN {pin}", start)
    m = re.compile(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;").search(text, at)
    x0, y0, x1, y1 = map(float, m.groups())
    new = f"RECT {x0 + dx:.3f} {y0 + dy:.3f} {x1 + dx:.3f} {y1 + dy:.3f} ;"
    return text[:m.start()] + new + text[m.end():]


@pytest.mark.parametrize("pin, dx, dy", [("Y", 0.30, 0.0), ("A", 0.0, 0.50), ("A", 0.68, 0.0)])
def test_damage_lef_pin_moved_off_its_shape_is_caught(tmp_path, pin, dx, dy):
    need_kit()
    lef = tmp_path / "damaged.lef"
    lef.write_text(moved((ROOT / "views" / "lef" / "swalt.lef").read_text(), "swalt_inv_1", pin, dx, dy))
    r = check_lef(lef)
    assert r.returncode == 1 and f"MISS swalt_inv_1/{pin}" in r.stdout, r.stdout
