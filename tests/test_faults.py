"""Faults drawn in layout (science/faults.py, science/layout_faults.py): each caught by the checks that
own it, its clean copy passing the same checks (the control).

The faults ran once in make (`make faults`: each on copies of a generated cell in build/faults/<item>);
the tests read the records faults/<item>, print what each fault became, and judge the acceptance again
with hysteresis.judge on the clean extracted onsets (record hysteresis/extracted). The tests of the
layout edits themselves run on GDS written from copies in their own tmp_path.
"""
import re
import shutil
import sys

import pytest

from conftest import ROOT, need_kit, rec

SCI = ROOT / "science"
sys.path.insert(0, str(SCI))
sys.path.insert(0, str(ROOT / "characterisation"))
sys.path.insert(0, str(ROOT / "signoff"))
import faults  # noqa: E402
import hysteresis as hb  # noqa: E402
import layout_faults as lf  # noqa: E402

CELLS = ROOT / "build" / "cells"
CUTS = ["cut_tist_k5", "cut_tist_k1"]
NO_HYST = ("hysteresis", "stuck")


def fault(item):
    r = rec("faults", item)
    print("\n".join(faults.describe(item, r.data)))
    return r, r.data


def clean_extracted():
    r = rec("hysteresis", "extracted")
    cells = r.data["cells"]
    return {c: v["onset_mV"] for c, v in cells.items()}, {c: [row[1] for row in v["sweep"]] for c, v in cells.items()}


def feedback_fingers(cell):
    """Transistors of inverter 3 (gate X, a terminal on Z) in the CDL written as source, m counted."""
    n = 0
    for line in (ROOT / "cells" / f"{cell[len('swalt_'):]}.cdl").read_text().splitlines():
        t = line.split()
        if t and t[0].upper().startswith("XM") and t[2] == "X" and "Z" in (t[1], t[3]):
            m = re.search(r"\bm=(\d+)", line)
            n += int(m.group(1)) if m else 1
    return n


def grid_whole(sweep, vdd):
    lo, hi, st = (int(x) for x in vdd.split(":"))
    return [v for v, _, _ in sweep] == list(range(lo, hi + 1, st))


# ---------------------------------------------------------------- the feedback inverter's output cut
@pytest.mark.parametrize("item", CUTS)
def test_feedback_cut_is_caught(item):
    r, d = fault(item)
    cell, fl, cl = d["cell"], d["damaged"], d["clean"]
    # one gap beside each of inverter 3's gates, on its Z side; the clean copy has Z there
    assert d["drawn"]["gates"] == len(d["drawn"]["shapes"]) == feedback_fingers(cell)
    assert [n["node"] for n in cl["feedback_nodes"]] == ["Z"]
    assert len(fl["feedback_nodes"]) == feedback_fingers(cell)
    assert all(n["node"] != "Z" and n["gates"] == ["X"] for n in fl["feedback_nodes"]), fl["feedback_nodes"]
    # LVS sees it; the clean copy matches
    assert not fl["lvs"]["pass"] and fl["lvs"]["final"] != "Circuits match uniquely.", fl["lvs"]
    assert cl["lvs"]["pass"] and cl["lvs"]["final"] == "Circuits match uniquely.", cl["lvs"]
    # the cut is in diffusion, every contact is still there
    assert fl["contacts"]["pass"] and cl["contacts"]["pass"]
    # the extracted cell never shows hysteresis on the grid; the clean copy does
    assert grid_whole(fl["bench"]["sweep"], d["vdd"]) and grid_whole(cl["bench"]["sweep"], d["vdd"])
    states = [s for _, s, _ in fl["bench"]["sweep"]]
    assert not set(states) & set(NO_HYST), states
    assert hb.onset([(v, s) for v, s, _ in fl["bench"]["sweep"]]) is None
    assert "hysteresis" in [s for _, s, _ in cl["bench"]["sweep"]]
    assert hb.onset([(v, s) for v, s, _ in cl["bench"]["sweep"]]) is not None
    # the acceptance passes on the clean extracted onsets, and fails, naming the cell, with the cut
    # cell's onset none and with the cell missing
    ons, sts = clean_extracted()
    assert hb.judge(ons, sts) == [], "the clean extracted cells fail the acceptance: the fault shows nothing"
    errs = hb.judge({**ons, cell: None}, {**sts, cell: states})
    assert any(e.startswith(f"{cell}:") for e in errs), errs
    errs = hb.judge({c: v for c, v in ons.items() if c != cell}, {c: v for c, v in sts.items() if c != cell})
    assert any(e.startswith(f"{cell}:") for e in errs), errs
    assert faults.new_errors(d), d["acceptance"]
    assert r.passed and all(d["caught"].values()) and all(d["control"].values())


# ---------------------------------------------------------------- every contact of one node removed
def test_contact_removal_is_caught():
    r, d = fault("contacts_tist_k5")
    fl, cl = d["damaged"], d["clean"]
    gone = len(d["drawn"]["shapes"])
    assert gone >= 2  # every contact of the node: one spare would change nothing
    assert not fl["lvs"]["pass"] and cl["lvs"]["pass"], (fl["lvs"], cl["lvs"])
    # the count names the node's net and kind, short by exactly the contacts removed
    report = (CELLS / f"{d['cell']}.report").read_text()
    want = int(re.search(r'^contacts Z "n diffusion" (\d+)$', report, re.M).group(1))
    assert fl["contacts"]["disagree"] == [
        f'contacts {d["cell"]} Z "n diffusion": layout {want - gone}, report {want}  DISAGREE'], fl["contacts"]
    assert cl["contacts"]["pass"] and not cl["contacts"]["disagree"]
    # what the cell's hysteresis became: the bench ran the whole grid on both copies (printed above)
    assert grid_whole(fl["bench"]["sweep"], d["vdd"]) and grid_whole(cl["bench"]["sweep"], d["vdd"])
    assert cl["bench"]["onset_mV"] is not None
    assert r.passed and all(d["caught"].values()) and all(d["control"].values())


def test_a_fault_not_caught_fails_the_step(tmp_path, monkeypatch):
    """The step's verdict can fail: with nothing drawn, the "damaged" copy of K1 is clean, so LVS
    matches, Z keeps inverter 3's drains, the bench shows hysteresis and the acceptance passes; the
    record says fail and names every check as not caught (3 VDDs about the onset keep it short)."""
    import json
    import record
    need_kit()
    rec("hysteresis", "extracted")
    on = rec("faults", "cut_tist_k1").data["clean"]["bench"]["onset_mV"]
    recs = tmp_path / "rec"
    (recs / "hysteresis").mkdir(parents=True)
    shutil.copy(record.folder() / "hysteresis" / "extracted.json", recs / "hysteresis")
    monkeypatch.setenv("SWALT_RECORD", str(recs))
    monkeypatch.setattr(faults, "damage", lambda *a: {"kind": "nothing drawn", "gates": 0, "shapes": []})
    assert not faults.run_item("cut_tist_k1", tmp_path / "work", f"{on - 10}:{on + 10}:10",
                               ROOT / "build" / "hysteresis" / "slope.csv")
    r = json.loads((recs / "faults" / "cut_tist_k1.json").read_text())
    assert r["verdict"] == "fail" and r["data"]["control"] and all(r["data"]["control"].values()), r["data"]["control"]
    assert set(r["data"]["caught"]) == {"lvs", "own_nodes", "bench"}
    assert not any(r["data"]["caught"].values()), r["data"]["caught"]
    assert not faults.new_errors(r["data"]), r["data"]["acceptance"]


def test_committed_report_is_fresh():
    """science/reports/faults.md changes only through `make update-reports`."""
    r = rec("faults", "report")
    assert r.passed and "build/reports/faults.md" in r.outputs, sorted(r.outputs)
    assert (SCI / "reports" / "faults.md").read_text() == (ROOT / "build" / "reports" / "faults.md").read_text()


# ---------------------------------------------------------------- the layout edits, on copies
def gds_of(tmp_path, cell, text=None):
    import contacts
    need_kit()
    d = tmp_path / "cells"
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(CELLS / f"{cell}.mag", d)
    if text is not None:
        (d / f"{cell}.mag").write_text(text)
    return contacts.write_gds(d, tmp_path / "g", [cell])[cell]


def test_cut_separates_every_feedback_drain(tmp_path):
    # the plan, drawn into a copy, leaves no gate of X with a drain on Z; the plan on the clean copy
    # finds them all (check_cut refuses the clean copy)
    cell = "swalt_tist_k1"
    gds = gds_of(tmp_path / "a", cell)
    gaps = lf.plan_cut(gds, cell)
    with pytest.raises(lf.FaultError, match="still has a drain on Z"):
        lf.check_cut(gds, cell)
    text = lf.apply_gaps((CELLS / f"{cell}.mag").read_text(), [b for b, _ in gaps])
    assert lf.check_cut(gds_of(tmp_path / "b", cell, text), cell) == feedback_fingers(cell)


def test_cut_needs_the_feedback_inverter(tmp_path):
    gds = gds_of(tmp_path, "swalt_inv_1")
    with pytest.raises(lf.FaultError, match="no transistor gated by X"):
        lf.plan_cut(gds, "swalt_inv_1")
    with pytest.raises(lf.FaultError, match="no cell swalt_nothing"):
        lf.plan_cut(gds, "swalt_nothing")


def test_gap_never_cuts_a_contact_or_gate():
    text = (CELLS / "swalt_tist_k1.mag").read_text()
    tiles = lf.read_tiles(text)
    for t in ("ndiffc", "scnmos"):
        with pytest.raises(lf.FaultError, match=f"would cut {t}"):
            lf.apply_gaps(text, [tiles[t][0]])


def test_contact_node_must_be_one_piece(tmp_path):
    # K5's Z has two n diffusion pieces beside X alone (inverter 3's fingers): ambiguous, refused;
    # the one beside A and X is found; a net that is not there is named
    cell = "swalt_tist_k5"
    gds = gds_of(tmp_path, cell)
    with pytest.raises(lf.FaultError, match="need exactly one"):
        lf.plan_contacts(gds, cell, "Z", "n", {"X"})
    with pytest.raises(lf.FaultError, match="0 n diffusion pieces on QQ"):
        lf.plan_contacts(gds, cell, "QQ", "n", {"X", "A"})
    ctype, boxes, _ = lf.plan_contacts(gds, cell, "Z", "n", {"X", "A"})
    assert ctype == "ndiffc" and len(boxes) >= 2
    text, gone = lf.remove_contacts((CELLS / f"{cell}.mag").read_text(), ctype, boxes)
    assert sorted(gone) == sorted(boxes) and not set(gone) & set(lf.read_tiles(text)["ndiffc"])
