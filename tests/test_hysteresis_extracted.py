"""Use case 1 on the RC-extracted cells (issue 15, parts 2 and 5): the acceptance on the extracted sweep,
the DC bench against the ramp transient on every extracted onset, the resolution that makes that a real
test, and the committed report of the three corners.

Reads the records make wrote (`make`, science-extracted): hysteresis/extracted (DC, tt), ramp/extracted,
hysteresis/report_extracted; never runs a bench."""
import sys

import pytest

from conftest import ROOT, rec

SCI = ROOT / "science"
sys.path.insert(0, str(SCI))
sys.path.insert(0, str(ROOT / "characterisation"))
import hysteresis as hb  # noqa: E402
import hystreport  # noqa: E402

CORNER = "tt_027C"
AGREE_MV = 2.0       # the DC and ramp onsets of every extracted cell agree within this
EXTRACTED = [f"build/signoff/{c}.pex.spice" for c in hb.CELLS]


def agree(dc, ramp):
    """The two methods agree on one cell: both without an onset, or onsets within AGREE_MV."""
    if dc is None or ramp is None:
        return dc is None and ramp is None
    return abs(dc - ramp) <= AGREE_MV


@pytest.mark.parametrize("dc,ramp,ok", [
    (60.0, 62.0, True), (60.0, 58.0, True),            # just inside, each side
    (60.0, 62.01, False), (60.0, 57.99, False),        # just past
    (None, None, True), (60.0, None, False), (None, 60.0, False)])
def test_agreement_gate(dc, ramp, ok):
    assert agree(dc, ramp) == ok
    assert AGREE_MV == hystreport.AGREE_MV


@pytest.fixture(scope="module")
def dc():
    r = rec("hysteresis", "extracted")
    assert r.passed and r.data["label"] == "extracted" and r.data["corner"] == CORNER, r.data.get("error")
    assert all(f in r.inputs for f in EXTRACTED), sorted(r.inputs)
    return r


@pytest.fixture(scope="module")
def ramp():
    r = rec("ramp", "extracted")
    assert r.passed and r.data["label"] == "extracted" and r.data["corner"] == CORNER
    assert all(f in r.inputs for f in EXTRACTED), sorted(r.inputs)
    return r


def test_onset_order_on_the_extracted_sweep(dc):
    """K5 < K1 < K1/5, st6 above K5, and the inverter an amplifier at every VDD swept."""
    cells = dc.data["cells"]
    ons = {c: v["onset_mV"] for c, v in cells.items()}
    print(ons)
    assert hb.judge(ons, {c: [row[1] for row in v["sweep"]] for c, v in cells.items()}) == []
    assert dc.data["acceptance"] == []


def test_no_hysteresis_on_the_inverter(dc, ramp):
    assert {row[1] for row in dc.data["cells"]["swalt_inv_1"]["sweep"]} == {"amplifier"}
    assert {row[4] for row in ramp.data["cells"]["swalt_inv_1"]} == {"amplifier"}


def test_methods_agree_on_every_extracted_onset(dc, ramp):
    for c in hb.CELLS:
        d, r = dc.data["cells"][c]["onset_mV"], ramp.data["onset_mV"][c]
        print(f"{c}: DC {d}, ramp {r}")
        assert agree(d, r), (c, d, r)


def test_onsets_resolved_finer_than_the_agreement(dc, ramp):
    """Both methods swept a VDD within 0.25 mV under every onset, so 2 mV compares onsets, not grids."""
    for c in hb.CELLS:
        for on, vdds in ((dc.data["cells"][c]["onset_mV"], [row[0] for row in dc.data["cells"][c]["sweep"]]),
                         (ramp.data["onset_mV"][c], [row[0] for row in ramp.data["cells"][c]])):
            if on is not None:
                assert on - max(v for v in vdds if v < on) <= 0.25 + 1e-9, (c, on)


def test_stuck_above_k5_onset_is_proved(dc):
    """Above K5's window the DC bench says stuck, never noswitch: from power-up with A = 0 and with
    A = VDD the cell holds two states (the rule of hysteresis.classify); and each stuck VDD is listed
    in the record's stuck ranges."""
    rows = dc.data["cells"]["swalt_tist_k5"]["sweep"]
    on = dc.data["cells"]["swalt_tist_k5"]["onset_mV"]
    above = [row[1] for row in rows if row[0] > on]
    assert "noswitch" not in above and "stuck" in above and set(above) <= {"hysteresis", "stuck"}
    ranges = dc.data["cells"]["swalt_tist_k5"]["stuck_mV"]
    assert all(any(a <= row[0] <= b for a, b in ranges) for row in rows if row[1] == "stuck")


def test_cost_is_recorded(dc, ramp):
    assert dc.data["cpu_s"] > 0 and ramp.data["cpu_s"] > 0


def test_committed_report_tt_is_fresh(dc, ramp):
    """science/reports/hysteresis_extracted.md holds tt, ss and ff (`make update-reports`); CI makes tt
    alone, and the committed tt section is the one it made."""
    r = rec("hysteresis", "report_extracted")
    fresh = ROOT / "build" / "reports" / "hysteresis_extracted.md"
    assert r.passed and "build/reports/hysteresis_extracted.md" in r.outputs
    now = hystreport.sections(fresh.read_text())
    committed = hystreport.sections((SCI / "reports" / "hysteresis_extracted.md").read_text())
    assert list(now) == [CORNER] and sorted(committed) == ["ff_027C", "ss_027C", "tt_027C"]
    assert committed[CORNER] == now[CORNER]
