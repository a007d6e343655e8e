"""Dead metal (signoff/islands.py): the clean cells have no conductor island, and each damage is named.

The clean cells are judged on make's records islands/<cell>. Damage is made on copies (as in
test_signoff.py): a legal li1 rectangle joined to nothing, and an mcon stack (li1, mcon, met1) joined
to nothing, each clean in both DRCs and LVS yet named by layer and position; and the boundary of
"connected": a li1 rectangle touching a net is part of it, the same one grid step away is an island.
"""
import sys

import pytest

from conftest import ROOT, rec
from test_signoff import GRID, R, damaged_copy, drc_row, logic_cells, run_item
from test_contacts import all_cells

sys.path.insert(0, str(ROOT / "signoff"))
import damage  # noqa: E402
import islands  # noqa: E402
import lvs  # noqa: E402
import record  # noqa: E402
from tools import UNIT, units  # noqa: E402

LI_W, LI_SPACE = units(R["li1.width"]), units(R["li1.space"])
LI_H = units(R["li1.area"] / R["li1.width"])          # li.6: the least area at the least width
MCON, MCON_SPACE = units(R["mcon.size"]), units(R["mcon.space"])
M1_SIDE = MCON + 2 * units(R["met1.encl.mcon1"])      # m1.5 on every side: 0.29 um, above m1.6
M1_SPACE = units(R["met1.space"])


def um(u):
    return f"{u * UNIT:.3f}"


def centre(r):
    return um((r[0] + r[2]) / 2), um((r[1] + r[3]) / 2)


def run_step(cells, out, capsys, cell):
    """(pass, printed lines) of the islands step on one cell of a folder."""
    capsys.readouterr()
    ok = islands.step_islands(cells, out, [cell])
    text = capsys.readouterr().out
    print(text)
    return ok, text.splitlines()


def first_with_room(tmp_path, edit, cells=None):
    """The first cell (of logic cells by default) the damage fits in, clear of everything (a dense
    cell has no free spot): (cell, folder, info)."""
    for cell in cells or logic_cells():
        try:
            d, info = damaged_copy(tmp_path / cell, cell, edit)
        except ValueError:
            continue
        return cell, d, info
    pytest.fail("no logic cell has room for the damage")


def legal(tmp_path, d, cell):
    """The damage is legal: the row is clean in Magic and KLayout, and LVS matches."""
    (mn, whys), (kn, cats) = drc_row(d, tmp_path / "drc", cell)
    assert mn == 0 and kn == 0, f"the damage broke a rule: Magic {whys}, KLayout {cats}"
    ok, _, _, rpt = lvs.lvs_cell(d, tmp_path / "lvs", cell)
    assert ok, f"the damage broke LVS; see {rpt}"


# ---------------------------------------------------------------- the clean cells (make's records)
@pytest.mark.parametrize("cell", all_cells())
def test_clean_cell_has_no_island(cell):
    r = rec("islands", cell)
    print(r.counts, r.data)
    assert r.passed and r.counts["islands"] == 0 and r.counts["pieces"] == 0 and r.data["islands"] == [], r.counts
    assert r.counts["nets"] >= 2  # at least the two rails: the check saw the cell
    # it ran on the GDS the cell's Magic run wrote
    assert {k: v for k, v in r.inputs.items() if k.endswith(f"/{cell}.gds")} == dict(rec("drc", cell).outputs)


def test_every_cell_has_a_record():
    assert set(record.items("islands")) >= set(all_cells())


# ---------------------------------------------------------------- damage: each island named
def test_li1_island_is_named(tmp_path, capsys):
    cell, d, rect = first_with_room(tmp_path, lambda t: damage.li1_island(t, LI_W, LI_H, LI_SPACE, margin=LI_SPACE))
    ok, lines = run_step(d, tmp_path / "out", capsys, cell)
    x, y = centre(rect)
    assert not ok and f"{cell}: island li1 at ({x}, {y})" in lines, lines
    assert f"islands {cell}: 1 island(s)" in "\n".join(lines)
    legal(tmp_path, d, cell)  # DRC and LVS pass it: only this step sees it


def test_met1_island_on_an_mcon_stack_is_named(tmp_path, capsys):
    def stack(t):
        return damage.met1_stack_island(t, (LI_W, LI_H), MCON, (M1_SIDE, M1_SIDE), LI_SPACE, MCON_SPACE, M1_SPACE,
                                        margin=LI_SPACE)
    cell, d, r = first_with_room(tmp_path, stack)
    ok, lines = run_step(d, tmp_path / "out", capsys, cell)
    found = [l for l in lines if l.startswith(f"{cell}: island ")]
    # one island of two pieces: the met1 and the li1 under its mcon
    assert not ok and sorted(found) == sorted([f"{cell}: island li1 at ({', '.join(centre(r['locali']))})",
                                               f"{cell}: island met1 at ({', '.join(centre(r['metal1']))})"]), lines
    assert f"islands {cell}: 1 island(s)" in "\n".join(lines)
    legal(tmp_path, d, cell)


def test_item_records_a_failure(tmp_path):
    # make's item judges as the function does: on drc's GDS of a damaged copy it exits 1 and records
    # verdict fail with the island, so make stops and deletes the record (.DELETE_ON_ERROR)
    cell, d, rect = first_with_room(tmp_path, lambda t: damage.li1_island(t, LI_W, LI_H, LI_SPACE, margin=LI_SPACE))
    out = tmp_path / "out"
    assert run_item(tmp_path, "drc", cell, d, out)[0] == 0  # a lone cell is not judged; its GDS is written
    rc, r = run_item(tmp_path, "islands", cell, d, out)
    x, y = centre(rect)
    assert rc == 1 and r["verdict"] == "fail" and r["counts"]["islands"] == 1, r
    assert r["data"]["islands"] == [[["li1", float(x), float(y)]]], r["data"]


@pytest.mark.parametrize("gap", [0, GRID])
def test_touching_a_net_is_connected_a_grid_step_away_is_not(tmp_path, capsys, gap):
    cell, d, (rect, tile) = first_with_room(
        tmp_path, lambda t: (lambda r: (r[0], (r[1], r[2])))(damage.li1_beside(t, LI_W, LI_H, gap)))
    ok, lines = run_step(d, tmp_path / "out", capsys, cell)
    x, y = centre(rect)
    if gap == 0:  # one conductor with the net's tile
        assert ok and f"islands {cell}: 0 island(s)" in "\n".join(lines), f"{rect} touching {tile}: {lines}"
    else:
        assert not ok and f"{cell}: island li1 at ({x}, {y})" in lines, f"{rect} {gap} unit(s) from {tile}: {lines}"



POLY = ("poly", "polycont", "scnmos", "scpmos")
DIFF = ("ndiff", "pdiff", "ndiffc", "pdiffc", "scnmos", "scpmos", "psubdiff", "nsubdiff", "psubdiffcont",
        "nsubdiffcont")


@pytest.mark.parametrize("contact", ["polycont", "ndiffc"])
def test_li1_on_a_contact_off_any_device_is_named(tmp_path, capsys, contact):
    # poly over no diffusion, diffusion beside no gate: no terminal, so the li1 on the contact and the
    # pad under it are one island. Clear of everything there is room in the tap cell only.
    cont = units(R["licon.size"])
    if contact == "polycont":
        bottom, layer = "poly", "poly"
        pad = (cont + 2 * units(R["licon.poly.encl1"]), cont + 2 * units(R["licon.poly.encl"]))
        clear = {**{t: units(R["poly.space"]) for t in POLY}, **{t: units(R["licon.poly.diff"]) for t in DIFF}}
    else:
        bottom, layer = "ndiff", "diff"
        pad = (cont + 2 * units(R["licon.diff.encl1"]), cont + 2 * units(R["licon.diff.encl1"]))
        clear = {**{t: units(R["poly.space.diff"]) for t in POLY}, **{t: units(R["diff.space"]) for t in DIFF}}

    def edit(t):
        return damage.contact_island(t, contact, (LI_W, LI_H), cont, pad, LI_SPACE, clear, margin=LI_SPACE)
    cell, d, r = first_with_room(tmp_path, edit, all_cells())
    ok, lines = run_step(d, tmp_path / "out", capsys, cell)
    found = [l for l in lines if l.startswith(f"{cell}: island ")]
    assert not ok and sorted(found) == sorted([f"{cell}: island li1 at ({', '.join(centre(r['locali']))})",
                                               f"{cell}: island {layer} at ({', '.join(centre(r[bottom]))})"]), lines


# ---------------------------------------------------------------- terminals without a pin
@pytest.mark.parametrize("cell,labels", [
    ("swalt_inv_1", ["A", "Y"]),         # A's li1 then reaches only gates, Y's only drains
    ("swalt_tap", ["VPWR", "VGND"]),     # the rails then reach only the taps (well and substrate)
])
def test_a_net_without_its_pin_still_reaching_a_terminal_is_no_island(tmp_path, capsys, cell, labels):
    def drop(t):
        for name in labels:
            t, _ = damage.drop_label(t, name)
        return t, labels
    d, _ = damaged_copy(tmp_path, cell, drop)
    ok, lines = run_step(d, tmp_path / "out", capsys, cell)
    assert ok and f"islands {cell}: 0 island(s)" in "\n".join(lines), lines
