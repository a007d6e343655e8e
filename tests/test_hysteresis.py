"""Use case 1 on the schematics: the hysteresis bench's gates on numbers (inside and just past every
limit), the onset order on the real sweep, and the agreement of the DC method with the ramp transient.
The inner-node fault that must make the acceptance fail is drawn in layout: tests/test_faults.py.

The real sweeps are make's (`make science`): the records hysteresis/schematic and ramp/schematic hold
every cell's onset and its state at every VDD. The proof that the one ngspice session writes what a
run of each cell's deck alone writes runs its own benches in tmp_path."""
import csv
import subprocess
import sys

import pytest

from conftest import ROOT, need_kit, rec

SCI = ROOT / "science"
CHAR = ROOT / "characterisation"
sys.path.insert(0, str(SCI))
sys.path.insert(0, str(CHAR))
import hysteresis as hb  # noqa: E402

CORNER = "tt_027C"
METHOD_AGREE_MV = 2.0     # the two methods' onsets agree within this, every cell
TISTS = ("swalt_tist_k5", "swalt_tist_k1", "swalt_tist_k1o5")
SCHEMNET = "build/hysteresis/schematic.spice"


def dc_record():
    r = rec("hysteresis", "schematic")
    assert r.passed and r.data["label"] == "schematic" and r.data["corner"] == CORNER, r.data.get("error")
    assert SCHEMNET in r.inputs
    return r


def onsets_states(r):
    """(cell -> onset mV or None, cell -> [state per VDD]) of a hysteresis or ramp record."""
    if r.step == "ramp":
        return dict(r.data["onset_mV"]), {c: [row[4] for row in rows] for c, rows in r.data["cells"].items()}
    cells = r.data["cells"]
    return {c: v["onset_mV"] for c, v in cells.items()}, {c: [row[1] for row in v["sweep"]] for c, v in cells.items()}


@pytest.fixture(scope="module")
def schematic():
    return onsets_states(dc_record())


# ---------------------------------------------------------------- gates on numbers
@pytest.mark.parametrize("w,state", [(1.01, "hysteresis"), (0.99, "amplifier"), (1.0, "amplifier"),
                                     (-0.5, "amplifier")])
def test_width_threshold(w, state):
    assert hb.classify([20.0 + w], [20.0])[0] == state


@pytest.mark.parametrize("up,dn,bistable,state", [
    ([30.0], [], None, "stuck"),            # switches up, never back: window past the lower rail
    ([], [], True, "stuck"),                # never switches, two states at A = 0
    ([], [], False, "noswitch"),            # never switches, one state: misses VDD/2
    ([30.0, 31.0], [20.0], None, "erratic"),
    ([30.0], [20.0, 21.0], None, "erratic"),
    ([], [20.0], None, "erratic")])
def test_states(up, dn, bistable, state):
    assert hb.classify(up, dn, bistable)[0] == state


A, H, S, N = "amplifier", "hysteresis", "stuck", "noswitch"


@pytest.mark.parametrize("states,expect", [
    ([A, A, H, H, H], 34),
    ([A, A, H, S, S], 34),                  # stuck above the onset keeps it (window wider than VDD)
    ([A, H, A, H, H], 36),                  # an amplifier step above an early window breaks that run
    ([A, A, H, H, A], None),                # ends as an amplifier: no onset
    ([A, A, H, N, S], None),                # noswitch is not hysteresis
    ([H, H, H, H, H], None),                # below the grid: not resolved
    ([S, S, S, S, S], None),
    ([A, A, A, A, A], None)])
def test_onset_rule(states, expect):
    assert hb.onset(list(zip((30, 32, 34, 36, 38), states))) == expect


GOOD = {"swalt_tist_k5": 54, "swalt_tist_k1": 62, "swalt_tist_k1o5": 84, "swalt_st6": 114}
INV_OK = {"swalt_inv_1": [A] * 5}


@pytest.mark.parametrize("change,passes", [
    ({}, True),
    ({"swalt_tist_k5": 60}, True), ({"swalt_tist_k5": 62}, False),          # K5 < K1, strictly
    ({"swalt_tist_k1": 82}, True), ({"swalt_tist_k1": 84}, False),          # K1 < K1/5
    ({"swalt_st6": 56}, True), ({"swalt_st6": 54}, False),                  # st6 above K5
    ({"swalt_tist_k1o5": None}, False), ({"swalt_st6": None}, False)])
def test_order_gate(change, passes):
    errs = hb.judge({**GOOD, **change}, INV_OK)
    assert (errs == []) == passes, errs


@pytest.mark.parametrize("inv,passes", [([A] * 5, True), ([A, A, H, A, A], False), ([A, S, A, A, A], False),
                                        ([A, A, A, A, N], False)])
def test_inverter_gate(inv, passes):
    assert (hb.judge(GOOD, {"swalt_inv_1": inv}) == []) == passes


@pytest.mark.parametrize("d,passes", [(0.0, True), (2.0, True), (-2.0, True), (2.01, False), (-2.01, False)])
def test_method_agreement_gate(d, passes):
    assert (abs(d) <= METHOD_AGREE_MV) == passes


# ---------------------------------------------------------------- the real sweep
def test_sweep_is_whole(schematic):
    """Every cell at every VDD of the stated grid, 30..250 mV in 2 mV steps."""
    cells = dc_record().data["cells"]
    assert sorted(cells) == sorted(hb.CELLS)
    for c in hb.CELLS:
        assert sorted(row[0] for row in cells[c]["sweep"]) == list(range(30, 251, 2)), c


def test_onset_order_on_schematics(schematic):
    ons, states = schematic
    print({c: ons.get(c) for c in hb.CELLS})
    assert hb.judge(ons, states) == []


def test_predictions_stand_beside(schematic):
    """Eq. (6) with the extracted n beside every TI-ST onset, eq. (1) beside st6; not a pass mark, but
    present and from the code (46 mV at n = 1.3, K = 5 is tested in test_theory)."""
    import theory
    r = dc_record()
    n = r.data["n"]
    for cell, v in r.data["cells"].items():
        kind = hb.CELLS[cell][1]
        if kind is None:
            assert v["predicted_mV"] is None
            continue
        want = theory.vddh_classical(27) if kind == "classical" else theory.vddh_tist(n, kind, 27)
        assert abs(v["predicted_mV"] - want * 1e3) < 1e-3


def test_dc_method_agrees_with_ramp(schematic):
    r = rec("ramp", "schematic")
    assert r.passed and r.data["label"] == "schematic" and r.data["corner"] == CORNER and SCHEMNET in r.inputs
    dc, _ = schematic
    ramp, _ = onsets_states(r)
    for c in hb.CELLS:
        print(c, dc.get(c), ramp.get(c))
        assert (dc.get(c) is None) == (ramp.get(c) is None), c
        if dc.get(c) is not None:
            assert abs(dc[c] - ramp[c]) <= METHOD_AGREE_MV, (c, dc[c], ramp[c])


# ---------------------------------------------------------------- committed reports
@pytest.mark.parametrize("committed,step,item,fresh", [
    ("hysteresis_schematic.md", "hysteresis", "schematic", "build/hysteresis/schematic_tt_027C.md"),
    ("slope.md", "slope", "unit", "build/hysteresis/slope.md")])
def test_committed_report_is_fresh(committed, step, item, fresh):
    """science/reports/ changes only through `make update-reports`: the committed report is the
    one make's step wrote (its record fresh)."""
    r = rec(step, item)
    assert r.passed and fresh in r.outputs, sorted(r.outputs)
    assert (SCI / "reports" / committed).read_text() == (ROOT / fresh).read_text()


# ---------------------------------------------------------------- one session, a circuit a cell
CELLS2, GRID2 = ["swalt_tist_k5", "swalt_inv_1"], "50:70:10"


def _hyst(tmp_path, rundir, env=None):
    """The bench on K5 and the inverter over a short grid, as make runs it (its own process)."""
    net = tmp_path / "k5.spice"
    if not net.exists():
        subprocess.run([sys.executable, str(CHAR / "bench.py"), str(net), str(ROOT / "cells" / "tist_k5.cdl"),
                        str(ROOT / "cells" / "inv_1.cdl")], check=True)
    p = subprocess.run([sys.executable, str(SCI / "hysteresis.py"), "--netlist", str(net), "--label", "x",
                        "--cells", ",".join(CELLS2), "--vdd", GRID2, "--n", "1.3", "--rundir", str(rundir),
                        "--out", str(tmp_path / "out")], capture_output=True, text=True, cwd=SCI, env=env)
    assert p.returncode == 0, p.stdout + p.stderr
    return net


def test_session_writes_the_files_each_cells_own_run_writes(tmp_path):
    """The one session writes, for every cell, the very sweep files that an ngspice run of that cell's
    own deck alone writes (byte for byte), and the reported states and widths are the ones measured
    on those separate runs."""
    need_kit()
    net = _hyst(tmp_path, tmp_path / "session")
    lo, hi, st = (int(x) for x in GRID2.split(":"))
    vdds = list(range(lo, hi + 1, st))
    alone = tmp_path / "alone"
    for c, text in hb.cell_decks([net], CELLS2, "tt", 27.0, vdds).items():
        assert (tmp_path / "session" / c / "bench.sp").read_text() == text, c
        hb.run(alone / c, text)                                   # its own ngspice process
    files = sorted(str(f.relative_to(alone)) for f in alone.glob("swalt_*/c*_*.txt"))
    got = sorted(str(f.relative_to(tmp_path / "session")) for f in (tmp_path / "session").glob("swalt_*/c*_*.txt"))
    assert len(files) >= len(CELLS2) * len(vdds) and got == files
    assert all((tmp_path / "session" / f).read_bytes() == (alone / f).read_bytes() for f in files)
    with (tmp_path / "out" / "sweep.csv").open() as f:
        rows = [(r["cell"], int(r["vdd_mV"]), r["state"], r["width_mV"]) for r in csv.DictReader(f)]
    want = [(c, v, s, hb.fmt(w)) for c in CELLS2 for v, s, w, *_ in hb.measure_cell(alone / c, 0, vdds)]
    assert rows == want


def test_bench_is_one_ngspice_process(tmp_path):
    """One call of the bench starts ngspice once (counted by a stand-in on PATH that logs each start and
    runs the real one), and that one process swept every cell at every VDD."""
    need_kit()
    import os
    import shutil
    real = shutil.which("ngspice")
    assert real
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    log = tmp_path / "starts.log"
    (bin_ / "ngspice").write_text(f'#!/bin/sh\necho "$PWD $*" >> "{log}"\nexec "{real}" "$@"\n')
    (bin_ / "ngspice").chmod(0o755)
    run = tmp_path / "session"
    _hyst(tmp_path, run, env={**os.environ, "PATH": f"{bin_}{os.pathsep}{os.environ['PATH']}"})
    starts = log.read_text().splitlines()
    assert starts == [f"{run} -b session.sp"], starts
    deck = (run / "session.sp").read_text()
    assert [l for l in deck.splitlines() if l.startswith("source")] == ["source bench.sp"] * len(CELLS2)
    for c in CELLS2:
        assert f"cd {c}" in deck
        assert sorted(f.name for f in (run / c).glob("c0_*.txt") if not f.stem.endswith("_r")) == \
            sorted(f"c0_{v}.txt" for v in (50, 60, 70)), c


def test_stale_sweeps_are_not_read(tmp_path, monkeypatch):
    """A cell's sweep files from an earlier run are removed before the session runs: a session that
    writes none (here a stand-in ngspice that does nothing) leaves the sweep missing, which stops the
    bench, instead of reporting the old figures."""
    calls = []
    monkeypatch.setattr(hb.subprocess, "run", lambda argv, **kw: calls.append(argv) or
                        subprocess.CompletedProcess(argv, 0, "", ""))
    old = tmp_path / "swalt_inv_1" / "c0_50.txt"
    old.parent.mkdir()
    old.write_text("stale\n")
    hb.run_session(tmp_path, {"swalt_inv_1": "* deck\n.end\n"})
    assert calls == [["ngspice", "-b", "session.sp"]]
    assert not old.exists() and (tmp_path / "swalt_inv_1" / "bench.sp").read_text() == "* deck\n.end\n"
    with pytest.raises(FileNotFoundError):                     # the stale file would read as 1 point
        hb.measure_cell(tmp_path / "swalt_inv_1", 0, [50])
