"""Sign-off of the generated cells, and damage tests proving each check can fail.

Cells come from build/cells (make cells), or from $SWALT_CELLS. Every damage is made on a copy in a
tmp folder; a damage that the checks do not catch fails its test.
"""
import os
import shutil
import sys
from pathlib import Path

import pytest

from conftest import ROOT, need_kit

sys.path.insert(0, str(ROOT / "signoff"))
import damage  # noqa: E402
import signoff as so  # noqa: E402
from rules import Rules  # noqa: E402

CELLS = Path(os.environ.get("SWALT_CELLS", ROOT / "build" / "cells"))


def cells_dir():
    need_kit()
    if not (CELLS / f"{so.TAP}.mag").exists():
        pytest.fail(f"no generated cells in {CELLS}: run `make cells` first")
    return CELLS


def logic_cells():
    try:
        return so.cell_list(CELLS)
    except so.SignoffError:
        return ["swalt_inv_1"]


def damaged_copy(tmp_path, cell, edit):
    """Copy all cells to tmp_path/cells and apply edit(text) -> (text, info) to `cell`."""
    d = tmp_path / "cells"
    shutil.copytree(cells_dir(), d, ignore=shutil.ignore_patterns("*.ext", "*.report"))
    p = d / f"{cell}.mag"
    text, info = edit(p.read_text())
    p.write_text(text)
    return d, info


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """Sign-off of the undamaged cells, once for the module."""
    c = cells_dir()
    out = tmp_path_factory.mktemp("signoff")
    arr = so.step_arrange(c, out)
    return c, out, arr, so.magic_drc(c, out, so.cell_list(c) + [so.TAP] + arr)


# ---------------------------------------------------------------- the clean cells pass
def test_arrangements_have_mirrored_abutting_rows(clean):
    c, out, arr, _ = clean
    h = so.units(Rules()["cell.height"])
    text = (out / "arr" / "array.mag").read_text()
    assert f"transform 1 0 0 0 -1 {2 * h}" in text      # row 2 mirrored about the rail at y = height
    assert f"transform 1 0 0 0 1 {2 * h}" in text       # row 3 upright on the shared VGND rail
    for cell in so.cell_list(c):
        assert f"row_{cell}" in arr


def test_magic_drc_zero(clean):
    c, out, arr, res = clean
    for t in arr:
        assert res[t][0] == 0, f"{t}: {res[t]}"


def test_magic_drc_counts_lone_cell_errors(clean):
    # a lone logic cell has no tap: nwell.4/LU.2/LU.3 must show, or the count is not looking
    c, out, arr, res = clean
    for cell in so.cell_list(c):
        assert res[cell][0] > 0 and any("LU.2" in w for w in res[cell][1]), res[cell]


def test_klayout_drc_zero(clean):
    c, out, arr, _ = clean
    for t in arr:
        n, cats = so.klayout_drc(out / "gds" / f"{t}.gds", t, out / f"{t}.lyrdb", out / f"{t}.klog")
        assert n == 0, f"{t}: {cats}"


@pytest.mark.parametrize("cell", logic_cells())
def test_lvs_cell_and_row_match(clean, cell):
    c, out, _, _ = clean
    for fn in (so.lvs_cell, so.lvs_row):
        ok, match, props, rpt = fn(c, out, cell)
        assert ok, f"{fn.__name__} {cell}: see {rpt}"


@pytest.mark.parametrize("cell", logic_cells())
def test_pex_pins(clean, cell):
    c, out, _, _ = clean
    assert so.step_pex(c, out)
    want, _ = so.cdl_subckt(so.schematic(cell), cell)
    assert so.spice_pins(out / f"{cell}.pex.spice", cell) == want
    n = so.count_elements(out / f"{cell}.pex.spice")
    assert n["R"] > 0 and n["C"] > 0


# The no-copy check and its damage tests are in test_nocopy.py.


# ---------------------------------------------------------------- damage is caught
@pytest.mark.parametrize("cell", logic_cells())
def test_damage_li1_spacing_fails_drc(tmp_path, cell):
    r = Rules()
    cut = lambda t: damage.li_spacing_cut(t, so.units(r["li1.space"]), so.units(r["grid"]),  # noqa: E731
                                          so.units(r["li1.width"]))
    d, info = damaged_copy(tmp_path, cell, cut)
    out = tmp_path / "out"
    so.step_arrange(d, out)
    res = so.magic_drc(d, out, [f"row_{cell}"])
    n, whys = res[f"row_{cell}"]
    assert n > 0 and any("li.3" in w for w in whys), f"Magic missed {info}: {res}"
    kn, cats = so.klayout_drc(out / "gds" / f"row_{cell}.gds", f"row_{cell}", out / "k.lyrdb", out / "k.log")
    assert kn > 0 and any("li.3" in k for k in cats), f"KLayout missed {info}: {cats}"


@pytest.mark.parametrize("contact,pin", [("ndiffc", "Y"), ("pdiffc", "Y"), ("polycont", "A")])
@pytest.mark.parametrize("cell", logic_cells())
def test_damage_node_contacts_removed_is_caught(tmp_path, cell, contact, pin):
    d, cuts = damaged_copy(tmp_path, cell, lambda t: damage.remove_node_contacts(t, contact, pin))
    out = tmp_path / "out"
    ok, match, props, rpt = so.lvs_cell(d, out, cell)
    so.step_arrange(d, out)
    n, whys = so.magic_drc(d, out, [f"row_{cell}"])[f"row_{cell}"]
    assert not ok or n > 0, f"{len(cuts)} {contact} of {pin} removed, LVS {rpt} and DRC both pass"
    assert not ok, f"LVS must see the open node ({contact} of {pin}); see {rpt}"


def test_damage_tap_well_tie_removed_fails_row_lvs(tmp_path):
    # tap has no devices: its ties are only seen in a row; removing the n-tap contact must fail
    cell = logic_cells()[0]
    tap = lambda t: damage.remove_node_contacts_any(t, "nsubdiffcont")  # noqa: E731
    d, cuts = damaged_copy(tmp_path, so.TAP, tap)
    ok, match, props, rpt = so.lvs_row(d, tmp_path / "out", cell)
    assert not ok, f"row LVS passed without the tap's n-tap contacts; see {rpt}"
