"""Sign-off of the generated cells, and damage tests proving each check can fail.

The clean library is judged on the records `make signoff` wrote (arrange/, drc/, kdrc/, lvs/, pex/;
conftest.rec): no test runs a step again, and a stale record fails. Cells come from build/cells
(make cells), or from $SWALT_CELLS. Every damage is made on a copy in a
tmp folder; a damage that the checks do not catch fails its test. Each DRC damage is made twice by
the same edit: exactly at its rule (the row tap|cell|tap must stay clean in Magic and KLayout, which
also shows the edit disturbed nothing else) and one grid step past it (both tools must name the rule).
"""
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

from conftest import ROOT, need_kit, rec

sys.path.insert(0, str(ROOT / "signoff"))
import arrange  # noqa: E402
import damage  # noqa: E402
import islands  # noqa: E402
import lvs  # noqa: E402
import tools  # noqa: E402
from arrange import step_arrange  # noqa: E402
from klayout_drc import klayout_drc  # noqa: E402
from magic_drc import magic_drc  # noqa: E402
from pex import canonical_caps, count_elements, spice_pins  # noqa: E402
from rules import Rules  # noqa: E402
from tools import TAP, SignoffError, cdl_subckt, cell_list, schematic, units  # noqa: E402

CELLS = Path(os.environ.get("SWALT_CELLS", ROOT / "build" / "cells"))
R = Rules()
GRID = units(R["grid"])


def cells_dir():
    need_kit()
    if not (CELLS / f"{TAP}.mag").exists():
        pytest.fail(f"no generated cells in {CELLS}: run `make cells` first")
    return CELLS


def logic_cells():
    try:
        return cell_list(CELLS)
    except SignoffError:
        return ["swalt_inv_1"]


def damaged_copy(tmp_path, cell, edit):
    """Copy all cells to tmp_path/cells and apply edit(text) -> (text, info) to `cell`."""
    d = tmp_path / "cells"
    shutil.copytree(cells_dir(), d, ignore=shutil.ignore_patterns("*.ext", "*.report"))
    p = d / f"{cell}.mag"
    text, info = edit(p.read_text())
    p.write_text(text)
    return d, info


def drc_row(cells, out, cell):
    """(Magic (count, whys), KLayout (count, {rule: count})) of the row tap|cell|tap."""
    row = f"row_{cell}"
    arrange.arrange_one(cells, out, row)
    mg = magic_drc(cells, out, [row])[row]
    kl = klayout_drc(out / "gds" / f"{row}.gds", row, out / "k.lyrdb", out / "k.log")
    return mg, kl


def arrangement_names():
    return [f"row_{c}" for c in logic_cells()] + ["array"]


def output(r, name):
    """The file record `r` lists as written whose path ends with `name` (rec() checked its hash)."""
    hits = [k for k in r.outputs if k.endswith(name)]
    assert len(hits) == 1, f"{r.step}/{r.item} wrote {list(r.outputs)}, not one *{name}"
    p = Path(hits[0])
    return p if p.is_absolute() else ROOT / p


# ---------------------------------------------------------------- the clean cells pass (make's records)
def test_arrangements_have_mirrored_abutting_rows():
    r = rec("arrange", "array")
    h = units(R["cell.height"])
    text = output(r, "arr/array.mag").read_text()
    assert f"transform 1 0 0 0 -1 {2 * h}" in text      # row 2 mirrored about the rail at y = height
    assert f"transform 1 0 0 0 1 {2 * h}" in text       # row 3 upright on the shared VGND rail
    # every ordered pair in both row kinds, as the step read it back from the written file
    assert r.counts["pairs_upright"] == r.counts["pairs_mirrored"] == r.counts["pairs"] and \
        r.counts["row_faults"] == 0, r.counts
    for cell in cell_list(cells_dir()):
        rr = rec("arrange", f"row_{cell}")
        assert rr.counts == {"rows": 1, "cells": 3}, rr.counts


def test_array_gds_places_cells_where_the_mag_says():
    # Magic's reading of the N/FN and upright/mirrored transforms, seen in the GDS it wrote: each
    # instance's areaid.standardc box (0 0 W H in every cell) where read_rows puts that cell
    import klayout.db as db
    mag, gds = output(rec("arrange", "array"), "arr/array.mag"), output(rec("drc", "array"), "gds/array.gds")
    ly = db.Layout()
    ly.read(str(gds))
    s, h = round(tools.UNIT / ly.dbu), units(R["cell.height"])
    want = sorted((cell, o, kind, x1 * s, x2 * s, k * h * s)
                  for k, kind, cells in arrange.read_rows(mag) for cell, o, x1, x2 in cells)
    got = []
    for inst in ly.top_cell().each_inst():
        t = inst.trans
        b = inst.cell.bbox_per_layer(ly.find_layer(81, 4)).transformed(t)
        e = t * db.Point(1, 1) - t * db.Point(0, 0)
        got.append((inst.cell.name, "N" if e.x > 0 else "FN", "upright" if e.y > 0 else "mirrored",
                    b.left, b.right, b.bottom))
        assert b.height() == h * s, inst.cell.name
    assert sorted(got) == want


def test_magic_drc_zero():
    for t in arrangement_names():
        r = rec("drc", t)
        assert r.passed and r.counts["errors"] == 0 and r.data["judged"], f"{t}: {r.counts} {r.data['whys']}"
        assert r.data["style"] == "drc(full)", r.data


def test_magic_drc_counts_lone_cell_errors():
    # a lone logic cell has no tap: nwell.4/LU.2/LU.3 must show, or the count is not looking
    for cell in logic_cells():
        r = rec("drc", cell)
        assert r.data["style"] == "drc(full)" and not r.data["judged"], r.data
        assert r.counts["errors"] > 0 and any("(LU.2)" in w for w in r.data["whys"]), (cell, r.counts, r.data)


@pytest.mark.parametrize("style", ["drc(fast)", "drc(nosuch)"])
def test_magic_drc_refuses_a_style_other_than_full(tmp_path, style):
    # drc(fast) skips rules; an unknown name leaves the previous style in force with only a message.
    # magic_drc judges the style of each top before its count, the first top first: one row shows it.
    c = cells_dir()
    row = f"row_{logic_cells()[0]}"
    arrange.arrange_one(c, tmp_path, row)
    with pytest.raises(SignoffError, match=re.escape("not drc(full)")):
        magic_drc(c, tmp_path, [row], style=style)


def test_klayout_drc_zero():
    for t in arrangement_names():
        r = rec("kdrc", t)
        assert r.passed and r.counts["items"] == 0, f"{t}: {r.data['rules']}"
        assert r.data["thr"] == 1


@pytest.mark.parametrize("cell", logic_cells())
def test_lvs_cell_and_row_match(cell):
    for item in (cell, f"row_{cell}"):
        r = rec("lvs", item)
        assert r.passed and r.counts == {"match": 1, "property_errors": 0, "black_boxes": 0, "port_order_equal": 1}, \
            f"lvs {item}: {r.counts} {r.data}; see {output(r, '.lvs.out')}"
        assert r.data["final"] == "Circuits match uniquely."


@pytest.mark.parametrize("cell", logic_cells())
def test_pex_pins(cell):
    r = rec("pex", cell)
    assert r.passed, r.counts
    want, _ = cdl_subckt(schematic(cell), cell)
    for name, need in ((f"{cell}.pex.spice", "RC"), (f"{cell}.c.spice", "C")):
        net = output(r, name)
        assert spice_pins(net, cell) == want, name
        n = count_elements(net)
        assert n["X"] > 0 and all(n[k] > 0 for k in need), (name, n)
        text = Path(net).read_text()
        assert canonical_caps(text) == text, f"{name}: capacitors not in the canonical order"


def test_capacitor_order_is_canonical():
    """Magic's order of the capacitors and of each one's two nodes (both vary between runs of one layout)
    leaves no trace: any order of the same capacitors, nodes swapped or not, gives the same netlist; other
    lines and a different value do not move."""
    head = ".subckt c A Y VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.22\n"
    caps = ["C0 A Y 0.10f", "C1 Y VGND 0.05f", "C2 A VGND 0.04f", "C3 A Y 0.02f"]
    one = canonical_caps(head + "\n".join(caps) + "\nR0 Y Y.t0 12.5\n.ends\n")
    other = canonical_caps(head + "\n".join(reversed(caps)) + "\nR0 Y Y.t0 12.5\n.ends\n")
    assert one == other and one.startswith(head) and one.endswith("\nR0 Y Y.t0 12.5\n.ends\n")
    assert one.count("\nC") == 4 and "C0 A VGND 0.04f\nC1 A Y 0.02f\nC2 A Y 0.10f\nC3 VGND Y 0.05f" in one
    swapped = ["C0 Y A 0.10f", "C1 VGND Y 0.05f", "C2 VGND A 0.04f", "C3 Y A 0.02f"]
    assert canonical_caps(head + "\n".join(swapped) + "\nR0 Y Y.t0 12.5\n.ends\n") == one
    changed = canonical_caps(head + "\n".join(caps[:-1] + ["C3 A Y 0.03f"]) + "\nR0 Y Y.t0 12.5\n.ends\n")
    assert changed != one


# The no-copy check and its damage tests are in test_nocopy.py.


# ---------------------------------------------------------------- the abutment array (no tool runs)
def built_cells():
    """The generated cells; arranging only reads their boxes, so no kit is needed."""
    if not (CELLS / f"{TAP}.mag").exists():
        pytest.fail(f"no generated cells in {CELLS}: run `make cells` first")
    return CELLS


def all_symbols(cells):
    return [(c, o) for c in cell_list(cells) + [TAP] for o in ("N", "FN")]


def lu_uncovered(mag):
    """Per logic cell, the length (.mag units) of it that lies further than latchup.max from the
    outer side of both its nearest taps (left and right): on boxes, an upper bound for diffusion."""
    lu, out = units(R["latchup.max"]), []
    for _, _, cells in arrange.read_rows(mag):
        for i, c in enumerate(cells):
            if c[0] != TAP:
                left = next(t for t in reversed(cells[:i]) if t[0] == TAP)
                right = next(t for t in cells[i + 1:] if t[0] == TAP)
                out.append(max(0, min(c[3], right[3] - lu) - max(c[2], left[2] + lu)))
    return out


def missing(cells, mag):
    """{row kind: ordered pairs of (cell, N/FN) of the cells folder that never abut in `mag`}."""
    found, syms = arrange.abutting_pairs(mag), all_symbols(cells)
    return {k: [(a, b) for a in syms for b in syms if (a, b, k) not in found] for k in ("upright", "mirrored")}


def test_array_abuts_every_pair_in_both_row_kinds(tmp_path):
    # every ordered pair of (cell, N/FN) of the cells folder, the tap and a cell with itself included,
    # side by side in an upright and in a mirrored row, as read back from the written array
    c = built_cells()
    step_arrange(c, tmp_path)
    mag = tmp_path / "arr" / "array.mag"
    assert missing(c, mag) == {"upright": [], "mirrored": []}
    assert arrange.row_faults(mag) == []
    rows = arrange.read_rows(mag)
    assert len(rows) >= 4 and [k for _, k, _ in rows[:2]] == ["upright", "mirrored"]  # both rails shared
    assert not any(lu_uncovered(mag))


def test_array_of_ten_cells_abuts_every_pair_within_latchup(tmp_path):
    # ten cells of 2..9 sites (only their boxes: enough to arrange) need taps put in for latch-up
    d = tmp_path / "cells"
    d.mkdir()
    h, site = units(R["cell.height"]), units(R["site.width"])
    sites = {TAP: 2, "swalt_fake_a": 3, "swalt_fake_b": 9, **{f"swalt_fake_{k}": k for k in range(3, 10)}}
    for name, n in sites.items():
        (d / f"{name}.mag").write_text(f"magic\n<< properties >>\nstring FIXED_BBOX 0 0 {n * site} {h}\n<< end >>\n")
    step_arrange(d, tmp_path / "out")
    mag = tmp_path / "out" / "arr" / "array.mag"
    assert len(all_symbols(d)) == 20 and missing(d, mag) == {"upright": [], "mirrored": []}
    assert arrange.row_faults(mag) == []
    assert not any(lu_uncovered(mag))
    # the sequence's own taps would leave cells too far (runs of >= 3-site cells longer than 2 x
    # latchup.max), so the clean result above needed taps put in
    seq = arrange.euler_circuit(all_symbols(d))
    runs = "".join("T" if c == TAP else "x" for c, _ in seq).split("T")
    assert max(len(r) for r in runs) * 3 * site > 2 * units(R["latchup.max"])


def test_latchup_span_at_and_past_the_limit(tmp_path):
    # row_faults' limit (taps' outer sides 2 x latchup.max apart) against Magic's LU.2/LU.3: the most
    # logic cells between two taps that it allows is clean, one more fails both
    c = cells_dir()
    cell = logic_cells()[0]
    w = {x: tools.mag_bbox(c / f"{x}.mag")[2] for x in (TAP, cell)}
    k = (2 * units(R["latchup.max"]) - 2 * w[TAP]) // w[cell]
    (tmp_path / "arr").mkdir()
    for name, n in (("inside", k), ("outside", k + 1)):
        arrange.write_arrangement(tmp_path / "arr" / f"{name}.mag", [([TAP] + [cell] * n + [TAP], False)], c)
    res = magic_drc(c, tmp_path, ["inside", "outside"])
    assert arrange.row_faults(tmp_path / "arr" / "inside.mag") == [] and res["inside"][0] == 0, res["inside"]
    assert arrange.row_faults(tmp_path / "arr" / "outside.mag")
    assert any("(LU.2)" in y for y in res["outside"][1]) and any("(LU.3)" in y for y in res["outside"][1]), res


def test_array_pair_check_sees_fn_cells_placed_n(tmp_path):
    # damage: every FN cell of the mirrored rows placed N in the same box; exactly the mirrored
    # pairs with an FN cell must go missing
    c = built_cells()
    step_arrange(c, tmp_path)
    mag = tmp_path / "arr" / "array.mag"
    text, n = re.subn(r"transform -1 0 (\d+) 0 -1 (\d+)\nbox 0 0 (\d+) ",
                      lambda m: f"transform 1 0 {int(m[1]) - int(m[3])} 0 -1 {m[2]}\nbox 0 0 {m[3]} ",
                      mag.read_text())
    assert n > 0
    mag.write_text(text)
    syms = all_symbols(c)
    want = sorted((a, b, "mirrored") for a in syms for b in syms if "FN" in (a[1], b[1]))
    assert arrange.missing_pairs(c, [mag]) == want


# ---------------------------------------------------------------- DRC damage at and past each rule
def _u(name):
    return units(R[name])


# rule-table entry -> edit(text, gap) making that gap/enclosure (in .mag units)
DRC_DAMAGE = {
    "li1.space": lambda t, g: damage.li_spacing_cut(t, _u("li1.space"), GRID, _u("li1.width"), g),
    "poly.space": lambda t, g: damage.poly_spacing(t, g, _u("poly.width")),
    "diff.space": lambda t, g: damage.diff_spacing(t, "ndiff", g, _u("diff.width")),
    "licon.diff.encl/ndiffc": lambda t, g: damage.licon_diff_encl(
        t, "ndiffc", _u("licon.diff.encl"), _u("licon.diff.encl1"), g),
    "licon.diff.encl/pdiffc": lambda t, g: damage.licon_diff_encl(
        t, "pdiffc", _u("licon.diff.encl"), _u("licon.diff.encl1"), g),
    "nwell.encl.pdiff": lambda t, g: damage.nwell_pdiff_encl(t, g, _u("poly.space.diff"), _u("diff.width")),
}


# The checks are the same for every cell: damage the smallest cell and the largest Schmitt cell (its
# fingers, runs of gates and met1), which keeps CI's two cores within the hour.
DAMAGE_CELLS = [c for c in ("swalt_inv_1", "swalt_tist_k5") if c in logic_cells()] or logic_cells()[:1]


@pytest.mark.parametrize("where", ["inside", "outside"])
@pytest.mark.parametrize("case", list(DRC_DAMAGE))
@pytest.mark.parametrize("cell", DAMAGE_CELLS)
def test_drc_damage_at_and_past_the_rule(tmp_path, cell, case, where):
    name = case.split("/")[0]
    rid = R.rule_id(name)                       # e.g. difftap.3: KLayout's name
    mname = f"({rid.replace('difftap.', 'diff/tap.')})"   # Magic writes diff/tap.N
    gap = _u(name) - (GRID if where == "outside" else 0)
    d, info = damaged_copy(tmp_path, cell, lambda t: DRC_DAMAGE[case](t, gap))
    (mn, whys), (kn, cats) = drc_row(d, tmp_path / "out", cell)
    print(f"{case} {where} gap {gap} units: {info}\n  magic {mn} {whys}\n  klayout {kn} {cats}")
    if where == "inside":
        assert mn == 0 and kn == 0, f"{info}: at the rule, Magic {whys}, KLayout {cats}"
    else:
        assert any(mname in w for w in whys), f"Magic missed {rid} for {info}: {whys}"
        assert cats.get(rid, 0) > 0, f"KLayout missed {rid} for {info}: {cats}"


def run_item(tmp_path, step, item, cells, out):
    """One make item (signoff.py STEP ITEM) on a copy, its record in tmp_path/record: (exit status, record)."""
    import json
    import subprocess
    recs = tmp_path / "record"
    p = subprocess.run([sys.executable, str(ROOT / "signoff" / "signoff.py"), step, item, "--cells", str(cells),
                        "--out", str(out)], env=dict(os.environ, SWALT_RECORD=str(recs)), capture_output=True, text=True)
    print(p.stdout[-2000:], p.stderr[-2000:])
    f = recs / step / f"{item}.json"
    return p.returncode, json.loads(f.read_text()) if f.exists() else None


def test_items_record_a_failure(tmp_path):
    # make's items judge as the functions do: on damaged copies, drc and kdrc of a row (li1 one grid
    # step too close), lvs and contacts of a cell (every n-diffusion contact of Y gone) exit 1 and record
    # verdict fail, so make stops, deletes the record (.DELETE_ON_ERROR) and runs the item again next time
    cell = "swalt_inv_1"
    row = f"row_{cell}"
    d, _ = damaged_copy(tmp_path / "a", cell, lambda t: DRC_DAMAGE["li1.space"](t, _u("li1.space") - GRID))
    out = tmp_path / "a" / "out"
    assert run_item(tmp_path, "arrange", row, d, out)[0] == 0
    rc, r = run_item(tmp_path, "drc", row, d, out)
    assert rc == 1 and r["verdict"] == "fail" and r["counts"]["errors"] > 0, r
    assert any("(li.3)" in w for w in r["data"]["whys"]), r["data"]
    rc, r = run_item(tmp_path, "kdrc", row, d, out)
    assert rc == 1 and r["verdict"] == "fail" and r["data"]["rules"].get("li.3", 0) > 0, r
    d, _ = damaged_copy(tmp_path / "b", cell, lambda t: damage.remove_node_contacts(t, "ndiffc", "Y"))
    shutil.copy(cells_dir() / f"{cell}.report", d)
    out = tmp_path / "b" / "out"
    assert run_item(tmp_path, "drc", cell, d, out)[0] == 0  # a lone cell is not judged; its GDS is written
    rc, r = run_item(tmp_path, "contacts", cell, d, out)
    assert rc == 1 and r["verdict"] == "fail" and r["counts"]["disagreements"] > 0, r
    assert ["Y", "n diffusion", 0, 2] in r["data"]["nodes"], r["data"]
    rc, r = run_item(tmp_path, "lvs", cell, d, out)
    assert rc == 1 and r["verdict"] == "fail" and r["data"]["final"] != "Circuits match uniquely.", r


def test_break_and_mixed_widths_case_is_clean(tmp_path):
    """A cell the library does not hold yet: diffusion breaks and two widths and lengths in a row
    (tests/cases/break_mixed.cdl), through the same DRC, LVS and islands check as the library."""
    import subprocess
    d = tmp_path / "cells"
    d.mkdir()
    shutil.copy(cells_dir() / f"{TAP}.mag", d)
    case = ROOT / "tests" / "cases" / "break_mixed.cdl"
    r = subprocess.run([str(ROOT / "build" / "generator" / "swaltgen"), "--rules", str(ROOT / "rules" / "sky130_swalt.rules"),
                        "--cdl", str(case), "--out", str(d)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    (mn, whys), (kn, cats) = drc_row(d, tmp_path / "out", "swalt_break_mixed")
    assert mn == 0 and kn == 0, f"Magic {whys}, KLayout {cats}"
    ok, match, props, rpt = lvs.lvs_cell(d, tmp_path / "out", "swalt_break_mixed", sch=case)
    assert ok, f"LVS of the break case; see {rpt}"
    assert islands.step_islands(d, tmp_path / "out", ["swalt_break_mixed"]), "dead metal in the break case"


# Contact-removal damage (every contact of a node, the tap's n-tap contacts) is in test_contacts.py,
# caught there by netgen LVS and by the contact count.


# ---------------------------------------------------------------- LVS: the final result only
def test_netgen_verdict_reads_only_the_last_final_result():
    sub = "Circuits match uniquely.\nFinal result: Circuits match uniquely.\n"
    assert lvs.verdict(sub)[0]
    assert not lvs.verdict(sub + "Final result: Netlists do not match.\n")[0]
    assert not lvs.verdict("Circuits match uniquely.\nNetlists do not match.\n")[0]  # no final line
    assert not lvs.verdict(sub + "Property errors were found.\n")[0]
    assert not lvs.verdict(sub + "The following cells had property errors:\n swalt_inv_1\n")[0]
    assert not lvs.verdict(sub + "Note: cell swalt_inv_1 is a black box; will not flatten\n")[0]
    assert lvs.verdict(sub + "cell sky130_fd_pr__nfet_01v8 is a black box\n")[0]


# ---------------------------------------------------------------- LVS: one grid step of W or L
def changed_cdl(tmp_path, cell, dev, prop, delta):
    """Copy of the cell's CDL with `prop` (w or l, um) of device line `dev` changed by `delta` um."""
    text = schematic(cell).read_text()
    line = re.search(rf"^{dev}\s.*$", text, re.M)
    assert line, f"no device {dev} in {schematic(cell)}"
    m = re.search(rf"\b{prop}=([0-9.]+)", line.group(0))
    new = line.group(0)[:m.start(1)] + f"{float(m.group(1)) + delta:.3f}" + line.group(0)[m.end(1):]
    p = tmp_path / f"{cell}_{dev}_{prop}_{delta:+.3f}.cdl"
    p.write_text(text[:line.start()] + new + text[line.end():])
    return p


@pytest.mark.parametrize("delta", [0, +1, -1])
@pytest.mark.parametrize("prop", ["w", "l"])
@pytest.mark.parametrize("dev", ["XMN", "XMP"])
def test_lvs_property_one_grid_step(tmp_path, dev, prop, delta):
    cell = "swalt_inv_1"
    c = cells_dir()
    sch = changed_cdl(tmp_path, cell, dev, prop, delta * R["grid"])
    ok, match, props, rpt = lvs.lvs_cell(c, tmp_path / "out", cell, sch=sch)
    if delta == 0:
        assert ok, f"unchanged schematic fails LVS; see {rpt}"
    else:
        assert match and props and not ok, f"{dev} {prop} {delta:+d} grid step passes LVS; see {rpt}"


def test_kit_setup_alone_misses_one_grid_step_of_w(tmp_path):
    # why netgen_setup.tcl exists: the kit's 1 % lets 1.205 um pass for the 1.2 um PMOS (one grid step)
    cell = "swalt_inv_1"
    sch = changed_cdl(tmp_path, cell, "XMP", "w", R["grid"])
    ok, _, props, rpt = lvs.lvs_cell(cells_dir(), tmp_path / "out", cell, sch=sch, setup=tools.NETGEN_KIT_SETUP)
    assert ok and not props, f"the kit setup now catches it; see {rpt}"
