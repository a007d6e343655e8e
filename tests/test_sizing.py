"""Sizing (science/sizing.py): the schematics use the unit and the st6 feedback the sweeps
chose (make's sizing step, its record sizing/choice), the selection gates on numbers, and the
committed report is the fresh one."""
import json
import sys

import pytest

from conftest import ROOT, rec

SCI = ROOT / "science"
sys.path.insert(0, str(SCI))
import sizing  # noqa: E402

SCHMITT = ("inv_1", "tist_k5", "tist_k1", "tist_k1o5", "st6")


REPORT, JSON = "build/reports/sizing.md", "build/reports/sizing.json"


@pytest.fixture(scope="module")
def choice():
    r = rec("sizing", "choice")
    assert r.passed and {REPORT, JSON} <= set(r.outputs), (r.data, sorted(r.outputs))
    assert json.loads((ROOT / JSON).read_text()) == r.data["choice"]
    return r.data["choice"]


def devices(cell):
    for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        if line[:1] == "X":
            t = line.split()
            kv = dict(x.split("=") for x in t[6:])
            yield t[0], t[5], float(kv["w"]), float(kv["l"]), int(kv.get("m", 1))


@pytest.mark.parametrize("cell", SCHMITT)
def test_schematics_use_the_chosen_unit(choice, cell):
    for name, model, w, l, m in devices(cell):
        want = choice["nfet_w_um"] if "nfet" in model else choice["pfet_w_um"]
        assert (w, l) == (want, choice["l_um"]), (cell, name)


def test_st6_uses_the_chosen_feedback(choice):
    ms = {name: m for name, *_, m in devices("st6")}
    assert ms["XMN3"] == ms["XMP3"] == choice["st6_feedback_m"]
    assert all(ms[d] == choice["st6_stack_m"] for d in ("XMN1", "XMN2", "XMP1", "XMP2"))


def test_committed_report_is_fresh(choice):
    assert (SCI / "reports" / "sizing.md").read_text() == (ROOT / REPORT).read_text()


def test_widths_from_the_template():
    from rules import Rules
    assert sizing.width_limits(Rules()) == (1.215, 1.56)  # psd.5a above implant.split 2.08


@pytest.mark.parametrize("vm_mv,passes", [(30.99, True), (31.01, False), (29.01, True), (28.99, False)])
def test_balance_gate(vm_mv, passes):
    assert sizing.is_balanced(vm_mv * 1e-3, 0.060) == passes


def test_unit_pick_band():
    """Within two standard errors of the smallest sigma (x 1.1414 at 100 samples) the largest area wins."""
    band = 1 + 2 / (2 * sizing.MC_SAMPLES) ** 0.5
    small = (0.26, 1.0, 0.6, 0.030, 0.008, 0)
    inside = (0.22, 1.0, 1.2, 0.030, 0.008 * band * 0.999, 0)
    outside = (0.22, 1.0, 1.2, 0.030, 0.008 * band * 1.001, 0)
    assert sizing.pick_unit([small, inside]) == inside
    assert sizing.pick_unit([small, outside]) == small


def test_feedback_pick():
    assert sizing.pick_feedback({(1, 1): (118, 6.0), (1, 2): (114, 8.9), (2, 1): (None, None)}) == (1, 2)
    assert sizing.pick_feedback({(1, 2): (114, 8.9), (1, 3): (114, 9.0)}) == (1, 3)   # tie: wider window
    with pytest.raises(sizing.SizingError):
        sizing.pick_feedback({(1, 1): (None, None)})


def test_ratio_for_balance():
    rs = (0.5, 1.0, 2.0)
    assert abs(sizing.ratio_for_balance([0.020, 0.030, 0.040], rs, 0.060) - 1.0) < 1e-12
    assert sizing.ratio_for_balance([0.031, 0.035, 0.040], rs, 0.060) is None
    assert sizing.ratio_for_balance([None, None, None], rs, 0.060) is None
