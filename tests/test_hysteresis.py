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


VDD = 60.0
LO, HI = 0.006, 0.054        # a state near each rail (V), 10 % of VDD from it


def ev(f_start=LO, f_top=LO, r_start=None, r_end=None, r_cross=(), lo=None, hi=None, against=0.0):
    """Evidence of one VDD (60 mV): the forward sweep's outputs at A = 0 and at A = VDD, the reverse
    sweep's at A = VDD and at A = 0 (None: it did not run) and its crossings, the extremes."""
    outs = [x for x in (f_start, f_top, r_start, r_end) if x is not None]
    return hb.Evidence(VDD, f_start, f_top, r_start, r_end, list(r_cross), min(outs) if lo is None else lo,
                       max(outs) if hi is None else hi, against)


@pytest.mark.parametrize("up,dn,e,state", [
    # the window's lower edge past 0: up at 30, never back; power-up with A = VDD holds high to A = 0
    ([30.0], [], ev(f_top=HI, r_start=HI, r_end=HI), "stuck"),
    ([30.0], [], ev(f_top=HI, r_start=HI, r_end=LO, r_cross=[5.0]), "erratic"),   # reverse comes back
    ([30.0], [], None, "erratic"),                                               # no reverse sweep
    # never switches: low over the whole rise, high over the whole reverse fall: wider than the supply
    ([], [], ev(r_start=HI, r_end=HI), "stuck"),
    # low over the whole rise, and power-up with A = VDD high, coming down at 20: edge past VDD
    ([], [], ev(r_start=HI, r_end=LO, r_cross=[20.0]), "stuck"),
    ([], [], ev(r_start=LO, r_end=LO), "noswitch"),                       # one state, on its rail
    ([], [], ev(f_start=0.02, f_top=0.025, r_start=0.025, r_end=0.02), "amplifier"),   # one state, off it
    ([], [], ev(r_start=LO, r_end=LO, r_cross=[20.0, 21.0]), "erratic"),
    ([], [], None, "erratic"),
    ([30.0, 31.0], [20.0], None, "erratic"),
    ([30.0], [20.0, 21.0], None, "erratic"),
    ([], [20.0], ev(r_start=HI, r_end=HI), "erratic")])
def test_states(up, dn, e, state):
    assert hb.classify(up, dn, e)[0] == state


@pytest.mark.parametrize("frac,state", [(0.0999, "noswitch"), (0.1001, "amplifier")])
def test_leaves_a_rail(frac, state):
    """`noswitch` only while the output stays within RAIL_MARGIN x VDD of one rail: just inside and just
    past, at the low rail and at the high one."""
    v = VDD * 1e-3
    low = ev(f_start=0.001, f_top=0.002, r_start=0.002, r_end=0.001, hi=frac * v)
    high = ev(f_start=v - 0.001, f_top=v - 0.002, r_start=v - 0.002, r_end=v - 0.001, lo=v - frac * v)
    assert hb.classify([], [], low)[0] == state
    assert hb.classify([], [], high)[0] == state


@pytest.mark.parametrize("bad,state", [(0.0199, "hysteresis"), (0.0201, "erratic")])
def test_step_against_the_sense(bad, state):
    """A sweep whose output steps against the cell's sense by more than AGAINST_MAX_MV is a false DC
    point (erratic); just below, the window counts."""
    assert hb.classify([30.0], [20.0], ev(against=bad))[0] == state


def test_against_is_measured_along_the_input():
    """Rows (s, A, out): a non-inverting output falling while A rises steps against it; rising while A
    falls too; the inverting sense the other way."""
    rise = [(0, 0.0, 0.0), (1, 1.0, 0.1), (2, 2.0, 0.07), (3, 3.0, 0.2)]
    fall = [(0, 3.0, 0.2), (1, 2.0, 0.25), (2, 1.0, 0.1)]
    assert hb.against(rise, +1) == pytest.approx(0.03) and hb.against(fall, +1) == pytest.approx(0.05)
    assert hb.against(rise, -1) == pytest.approx(0.13) and hb.against(fall, -1) == pytest.approx(0.15)


A, H, S, N, E = "amplifier", "hysteresis", "stuck", "noswitch", "erratic"


@pytest.mark.parametrize("states,expect", [
    ([A, A, H, H, H], 34),
    ([A, A, H, S, S], 34),                  # stuck above the onset keeps it (window wider than VDD)
    ([A, H, A, H, H], 36),                  # an amplifier step above an early window breaks that run
    ([A, A, H, H, A], None),                # ends as an amplifier: no onset
    ([A, A, H, N, S], None),                # noswitch is not hysteresis
    ([A, A, H, E, S], None),                # nor is erratic
    ([H, H, H, H, H], None),                # below the grid: not resolved
    ([S, S, S, S, S], None),
    ([A, A, A, A, A], None)])
def test_onset_rule(states, expect):
    assert hb.onset(list(zip((30, 32, 34, 36, 38), states))) == expect
    assert hb.onset(list(zip((30.25, 32.25, 34.25, 36.25, 38.25), states))) == \
        (None if expect is None else expect + 0.25)


@pytest.mark.parametrize("rows,res,want", [
    ([(50, A), (55, H)], 0.25, [52.5]),
    ([(50, A), (50.25, H)], 0.25, []),                   # one refine step apart: resolved
    ([(50, A), (50.5, H)], 0.25, [50.25]),               # two: halved
    ([(50, A), (55, A), (60, H), (65, S)], 0.25, [57.5, 62.5]),
    ([(50, H), (55, H)], 0.25, []),
    ([(50.25, A), (51.25, H)], 0.25, [50.75])])
def test_bisection(rows, res, want):
    assert hb.bisect_points(rows, res) == want


def test_bisection_reaches_the_step():
    """Halving from a 5 mV grid step lands within 0.25 mV of a change of state, on multiples of 0.25."""
    rows, true = [(50.0, A), (55.0, H)], 51.3
    for _ in range(10):
        new = hb.bisect_points(rows, 0.25)
        if not new:
            break
        rows += [(v, H if v >= true else A) for v in new]
    a = max(v for v, s in rows if s == A)
    h = min(v for v, s in rows if s == H)
    assert h - a == 0.25 and a < true <= h and all((v * 4) == int(v * 4) for v, _ in rows)


def test_stuck_ranges():
    assert hb.stuck_ranges([(60, H), (65, S), (70, S), (75, H), (80, S)]) == [(65, 70), (80, 80)]
    assert hb.stuck_ranges([(60, H)]) == []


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


# ---------------------------------------------------------------- nodes with no DC path
ISLAND = ROOT / "tests" / "cases" / "hyst_island.spice"


def test_no_dc_path_names_the_islands():
    """The cell written as a test case in tests/cases holds a li1 piece joined by a capacitor only, a node joined to
    the cell by a MOS gate only, and a node behind a resistor (which has a path)."""
    assert hb.no_dc_path([ISLAND], "swalt_inv_1") == ["gate_only", "li_10_20#"]


def test_singular_matrix_stops_the_bench():
    """ngspice only warns on a singular matrix and goes on; the bench stops, naming the node."""
    with pytest.raises(hb.BenchError, match=r"check node x0\.m1_1_2#"):
        hb.check_output("run", "Note: x\nWarning: singular matrix:  check node x0.m1_1_2#\n")
    hb.check_output("run", "Warning: Dynamic gmin stepping failed\nNote: Transient op finished successfully\n")


def test_bench_refuses_a_netlist_with_an_island(tmp_path):
    """The bench stops before ngspice starts, naming every node with no DC path, and writes no sweep."""
    p = subprocess.run([sys.executable, str(SCI / "hysteresis.py"), "--netlist", str(ISLAND), "--label", "x",
                        "--cells", "swalt_inv_1", "--n", "1.3", "--rundir", str(tmp_path / "run"),
                        "--out", str(tmp_path / "out")], capture_output=True, text=True, cwd=SCI)
    assert p.returncode != 0 and "li_10_20#" in p.stderr and "gate_only" in p.stderr, p.stderr
    assert not (tmp_path / "out").exists() and not (tmp_path / "run" / "ngspice.out").exists()


# ---------------------------------------------------------------- the real sweep
def test_sweep_is_whole(schematic):
    """Every cell at every VDD of the coarse grid (30..250 mV in 5 mV steps), and every onset resolved
    to the refinement step: the highest VDD swept below it lies within REFINE_MV."""
    r = dc_record()
    cells = r.data["cells"]
    assert sorted(cells) == sorted(hb.CELLS) and r.data["refine_mV"] <= 0.25
    for c in hb.CELLS:
        vdds = sorted(row[0] for row in cells[c]["sweep"])
        assert set(range(30, 251, 5)) <= set(vdds), c
        on = cells[c]["onset_mV"]
        if on is not None:
            assert on - max(v for v in vdds if v < on) <= r.data["refine_mV"] + 1e-9, (c, on)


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
                        "--cells", ",".join(CELLS2), "--vdd", GRID2, "--refine", "0.25", "--n", "1.3", "--rundir", str(rundir),
                        "--out", str(tmp_path / "out")], capture_output=True, text=True, cwd=SCI, env=env)
    assert p.returncode == 0, p.stdout + p.stderr
    return net


def test_session_writes_the_files_each_cells_own_run_writes(tmp_path):
    """The session, driven through its pipe, refines from what it measured (K5's onset between 50 and
    60 mV bisected to 0.25 mV) and writes, for every cell, the very sweep files that a batch ngspice run
    of that cell's replay deck (<cell>/bench.sp) alone writes, byte for byte; the reported states and
    widths are the ones measured on those separate runs."""
    need_kit()
    _hyst(tmp_path, tmp_path / "session")
    assert "swept again with another input step (a step against the cell's sense): none" in \
        (tmp_path / "out" / "x_tt_027C.md").read_text()
    alone = tmp_path / "alone"
    for c in CELLS2:
        text = (tmp_path / "session" / c / "bench.sp").read_text()
        assert text.startswith((tmp_path / "session" / c / "circuit.sp").read_text().replace(".end\n", ""))
        hb.run(alone / c, text)                                   # its own ngspice process
    files = sorted(str(f.relative_to(alone)) for f in alone.glob("swalt_*/c*_*.txt"))
    got = sorted(str(f.relative_to(tmp_path / "session")) for f in (tmp_path / "session").glob("swalt_*/c*_*.txt"))
    assert got == files
    assert all((tmp_path / "session" / f).read_bytes() == (alone / f).read_bytes() for f in files)
    with (tmp_path / "out" / "sweep.csv").open() as f:
        rows = [(r["cell"], float(r["vdd_mV"]), r["state"], r["width_mV"]) for r in csv.DictReader(f)]
    k5 = sorted(v for c, v, _, _ in rows if c == "swalt_tist_k5")
    assert len(k5) > 3 and any(50 < v < 60 for v in k5) and any(v % 1 for v in k5), k5
    want = []
    for c in CELLS2:
        vdds = sorted(float(f.stem[3:]) for f in (alone / c).glob("c0_*.txt") if not f.stem.endswith("_r"))
        want += [(c, v, s, hb.fmt(w)) for v, s, w, *_ in hb.measure_cell(alone / c, 0, vdds, sense=hb.SENSE[hb.CELLS[c][0]])]
    assert rows == want


def test_bench_is_one_ngspice_process(tmp_path):
    """One call of the bench starts ngspice once, in pipe mode (counted by a stand-in on PATH that logs
    each start and runs the real one), and that one process swept every cell: the coarse grid and the
    VDDs chosen after it."""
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
    assert starts == [f"{run} -p"], starts
    out = (run / "ngspice.out").read_text()
    assert out.count("source circuit.sp") == len(CELLS2) and out.count("remcirc") == len(CELLS2)
    for c in CELLS2:
        swept = {f.stem[3:] for f in (run / c).glob("c0_*.txt") if not f.stem.endswith("_r")}
        assert {"50", "60", "70"} <= swept, (c, swept)


def test_stale_sweeps_are_not_read(tmp_path, monkeypatch):
    """A cell's sweep files from an earlier run are removed before the session runs: a session that
    writes none (here a stand-in that answers every command and runs nothing) leaves the sweep
    missing, which stops the bench, instead of reporting the old figures."""
    need_kit()

    class Dumb:
        def __init__(self, rundir):
            pass

        def do(self, cmds):
            return ""

        def close(self):
            return 0.0
    monkeypatch.setattr(hb, "Session", Dumb)
    net = tmp_path / "inv.spice"
    subprocess.run([sys.executable, str(CHAR / "bench.py"), str(net), str(ROOT / "cells" / "inv_1.cdl")], check=True)
    old = tmp_path / "run" / "swalt_inv_1" / "c0_50.txt"
    old.parent.mkdir(parents=True)
    old.write_text("stale\n")
    with pytest.raises(FileNotFoundError):
        hb.run_session(tmp_path / "run", [net], ["swalt_inv_1"], "tt", 27.0, [50.0])
    assert not old.exists()


@pytest.mark.parametrize("rows, alone", [
    ([(79.75, "stuck"), (80.0, "hysteresis"), (80.25, "stuck")], [80.0]),          # one VDD alone
    ([(79.75, "stuck"), (80.0, "hysteresis"), (80.25, "hysteresis")], []),         # a change of state
    ([(50.5, "amplifier"), (50.75, "hysteresis"), (51.0, "stuck")], []),           # neighbours differ
    ([(80.0, "hysteresis"), (80.25, "stuck"), (80.5, "stuck")], []),               # an end of the grid
    ([(1.0, "stuck"), (2.0, "amplifier"), (3.0, "stuck"), (4.0, "amplifier"), (5.0, "stuck")], [2.0, 3.0, 4.0]),
])
def test_a_state_seen_at_one_vdd_alone(rows, alone):
    """The VDDs the bench sweeps again at every input step (sweep_cell): a state unlike both its
    neighbours, which agree; unordered rows are sorted first."""
    assert hb.isolated(rows) == alone
    assert hb.isolated(list(reversed(rows))) == alone
