"""Contact count (signoff/contacts.py): the clean cells agree with their reports, and each damage is
caught: a report off by one, every contact of one node removed (caught by the count and by netgen
LVS), and labels that leave a net without a name, give it two, or put one name on two nets.

The clean cells are judged on make's records contacts/<cell>; cells come from build/cells (make cells)
or $SWALT_CELLS, damaged on copies as in test_signoff.py.
"""
import shlex
import shutil
import sys

import pytest

from conftest import ROOT, rec
from test_signoff import CELLS, cells_dir, damaged_copy, logic_cells

sys.path.insert(0, str(ROOT / "signoff"))
import contacts  # noqa: E402
import damage  # noqa: E402
import lvs  # noqa: E402
import record  # noqa: E402
from arrange import arrange_one  # noqa: E402
from magic_drc import magic_drc  # noqa: E402
from tools import TAP, SignoffError  # noqa: E402

# the contact type a damage removes -> the report's kind of contact
KIND = {"ndiffc": "n diffusion", "pdiffc": "p diffusion", "polycont": "gate", "nsubdiffcont": "tap"}


def all_cells():
    return sorted(p.stem for p in CELLS.glob("swalt_*.mag")) or ["swalt_inv_1", TAP]


def pin_of(cell, klass):
    """The first port of a cell's .mag with LEF class `klass` (input / output)."""
    lines = (cells_dir() / f"{cell}.mag").read_text().splitlines()
    for lab, port in zip(lines, lines[1:]):
        if lab.startswith("flabel") and port.startswith("port") and port.split()[-1] == klass:
            return lab.split()[-1]
    raise AssertionError(f"{cell} has no {klass} port")


def run_step(cells, out, capsys, only=None):
    """(pass, printed lines) of the contacts step on a cells folder (on cell `only` of it: the damaged
    one; the clean ones are judged on make's records)."""
    capsys.readouterr()
    ok = contacts.step_contacts(cells, out, [only] if only else None)
    text = capsys.readouterr().out
    print(text)
    return ok, text.splitlines()


def node_line(lines, cell, net, kind):
    found = [l for l in lines if l.startswith(f'contacts {cell} {net} "{kind}":')]
    assert len(found) == 1, f"no single line for {cell} {net} {kind!r} in {lines}"
    return found[0]


def with_reports(d):
    """The generator's reports of the clean cells beside damaged copies (damaged_copy leaves them out)."""
    for r in cells_dir().glob("swalt_*.report"):
        shutil.copy(r, d / r.name)
    return d


# ---------------------------------------------------------------- the clean cells agree (make's records)
@pytest.mark.parametrize("cell", all_cells())
def test_clean_cell_agrees_with_report(cell):
    r = rec("contacts", cell)
    nodes = r.data["nodes"]  # [net, kind, layout, report]
    print("\n".join(f'contacts {cell} {n} "{k}": layout {a}, report {b}' for n, k, a, b in nodes))
    assert r.passed and r.counts["disagreements"] == 0 and nodes, r.counts
    assert all(a == b for _, _, a, b in nodes) and r.counts["cuts"] == sum(a for _, _, a, _ in nodes) > 0
    # the count ran on the GDS the cell's Magic run wrote
    assert {k: v for k, v in r.inputs.items() if k.endswith(f"/{cell}.gds")} == \
        {k: v for k, v in rec("drc", cell).outputs.items()}


def test_step_passes_on_clean_cells():
    # the step is one record a cell: every generated cell has one, and each passed
    cells = all_cells()
    assert all(rec("contacts", c).passed for c in cells)
    assert set(record.items("contacts")) >= set(cells)


# ---------------------------------------------------------------- a report off by one
@pytest.mark.parametrize("cell", all_cells())
def test_report_changed_by_one_is_named(tmp_path, capsys, cell):
    d = tmp_path / "cells"
    shutil.copytree(cells_dir(), d, ignore=shutil.ignore_patterns("*.ext"))
    rpt = d / f"{cell}.report"
    lines = rpt.read_text().splitlines()
    idx = [i for i, l in enumerate(lines) if l.startswith("contacts ")]
    assert len(idx) >= 2, f"{rpt}: fewer than two contacts lines"
    changed = {}
    for i, delta in zip(idx[:2], (+1, -1)):
        kw, net, kind, n = shlex.split(lines[i])
        lines[i] = f'{kw} {net} "{kind}" {int(n) + delta}'
        changed[(net, kind)] = (int(n), int(n) + delta)
    rpt.write_text("\n".join(lines) + "\n")
    ok, out = run_step(d, tmp_path / "out", capsys, only=cell)
    assert not ok
    for (net, kind), (lay, rep) in changed.items():
        line = node_line(out, cell, net, kind)
        assert f"layout {lay}, report {rep}" in line and "DISAGREE" in line, line
    assert f"contacts {cell}: 2 disagreement(s)" in "\n".join(out)


def test_missing_report_is_a_miss(tmp_path, capsys):
    d = tmp_path / "cells"
    shutil.copytree(cells_dir(), d, ignore=shutil.ignore_patterns("*.ext", f"{TAP}.report"))
    ok, out = run_step(d, tmp_path / "out", capsys)
    assert not ok and any(l.startswith(f"contacts {TAP}: MISS: no report") for l in out), out


def test_cell_without_contacts_is_a_miss(tmp_path, capsys):
    def no_cuts(t):
        t, _ = damage.remove_node_contacts_any(t, "psubdiffcont")
        return damage.remove_node_contacts_any(t, "nsubdiffcont")
    d, _ = damaged_copy(tmp_path, TAP, no_cuts)
    ok, out = run_step(with_reports(d), tmp_path / "out", capsys)
    assert not ok and any(l.startswith(f"contacts {TAP}: MISS: {TAP}: no licon cut") for l in out), out


# ---------------------------------------------------------------- every contact of a node removed
@pytest.mark.parametrize("contact,klass", [("ndiffc", "output"), ("pdiffc", "output"), ("polycont", "input")])
@pytest.mark.parametrize("cell", logic_cells())
def test_damage_node_contacts_removed_is_caught(tmp_path, capsys, cell, contact, klass):
    pin = pin_of(cell, klass)
    d, cuts = damaged_copy(tmp_path, cell, lambda t: damage.remove_node_contacts(t, contact, pin))
    out = tmp_path / "out"
    ok, lines = run_step(with_reports(d), out, capsys, only=cell)
    line = node_line(lines, cell, pin, KIND[contact])
    assert not ok and f"layout 0, report {len(cuts)}" in line, f"count missed {contact} of {pin}: {line}"
    ok, match, props, rpt = lvs.lvs_cell(d, out, cell)
    if ok:  # the verdict is LVS's; DRC of the row only says, in the failure, whether it saw the damage
        arrange_one(d, out, f"row_{cell}")
        n, whys = magic_drc(d, out, [f"row_{cell}"])[f"row_{cell}"]
        assert n > 0, f"{len(cuts)} {contact} of {pin} removed, LVS {rpt} and DRC both pass"
    assert not ok, f"LVS must see the open node ({contact} of {pin}); see {rpt}"


def test_damage_tap_well_tie_removed_is_caught(tmp_path, capsys):
    # tap has no devices: LVS sees its ties only in a row; the count sees VPWR lose its tap contacts
    cell = logic_cells()[0]
    tap = lambda t: damage.remove_node_contacts_any(t, "nsubdiffcont")  # noqa: E731
    d, cuts = damaged_copy(tmp_path, TAP, tap)
    ok, lines = run_step(with_reports(d), tmp_path / "out", capsys)
    line = node_line(lines, TAP, "VPWR", KIND["nsubdiffcont"])
    assert not ok and f"layout 0, report {len(cuts)}" in line, f"count missed the n-tap contacts: {line}"
    ok, match, props, rpt = lvs.lvs_row(d, tmp_path / "out", cell)
    assert not ok, f"row LVS passed without the tap's n-tap contacts; see {rpt}"


# ---------------------------------------------------------------- nets must be named, once
LABEL_DAMAGE = {  # name -> (edit(text, input pin, output pin), the error it must raise)
    "output_dropped": (lambda t, i, o: damage.drop_label(t, o), "has no label"),
    "QQ_added_on_output": (lambda t, i, o: damage.add_label(t, o, "QQ"), "two names"),
    "input_renamed_output": (lambda t, i, o: damage.rename_label(t, i, o), "is on two separate nets"),
}


@pytest.mark.parametrize("case", list(LABEL_DAMAGE))
@pytest.mark.parametrize("cell", logic_cells())
def test_net_naming_errors(tmp_path, cell, case):
    ed, error = LABEL_DAMAGE[case]
    i, o = pin_of(cell, "input"), pin_of(cell, "output")
    edit = lambda t: ed(t, i, o)  # noqa: E731
    d, info = damaged_copy(tmp_path, cell, edit)
    gds = contacts.write_gds(d, tmp_path / "out", [cell])[cell]
    with pytest.raises(SignoffError, match=error):
        contacts.check_cell(d, gds, cell, report=cells_dir() / f"{cell}.report")
