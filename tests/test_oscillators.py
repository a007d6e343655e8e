"""The oscillators' acceptance (oscillators/, `make oscillators`, use case 2 of the request): the records of swalt_relosc and
swalt_ring at tt, ss and ff on their extracted netlists, the capacitance of node A, the committed report; the
gates of the verdict (swing bound, frequency band, periods, lowest VDD) on each side of each limit; a missing
or garbled netlist and garbled ngspice output; and the faults (the capacitor removed, the feedback path cut) on copies (tests/cases/osc/)."""
import copy
import importlib.util
import json
import math
import os
import re
import shutil
import stat
import subprocess
import sys

import pytest

from conftest import ROOT, inner_pytest, need_kit, rec

sys.path.insert(0, str(ROOT / "oscillators"))
sys.path.insert(0, str(ROOT / "record"))
import osc  # noqa: E402
import record  # noqa: E402

ITEMS = [f"{c}_{k}" for c in osc.CELLS for k in osc.CORNERS]
STATED = ROOT / "oscillators" / "stated.toml"
CASES = ROOT / "tests" / "cases" / "osc"
SIGNOFF = ROOT / "build" / "signoff"


def case_module(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def stated_for(cell, corner):
    st = osc.stated(STATED)
    return st, st["cells"][cell], st["cells"][cell][corner]


# ---------------------------------------------------------------- the records of the clean library
@pytest.mark.parametrize("item", ITEMS)
def test_item_passes(item):
    """Each cell and corner passed, on the extracted netlist, over the whole stated grid; the verdict agrees
    with the judge run again on the recorded points, and every judged point has >= 5 periods."""
    r = rec("osc", item)
    d = r.data
    cell, corner = d["cell"], d["corner"]
    assert item == f"{cell}_{corner}"
    net = SIGNOFF / f"{cell}.pex.spice"
    assert d["netlist"] == str(net) or record.key(d["netlist"]) == record.key(net), \
        f"{item} read {d['netlist']}, not the extracted netlist {net}"
    assert record.key(net) in r.inputs
    st, cs, ck = stated_for(cell, corner)
    assert [p["vdd_v"] for p in d["points"]] == st["grid_v"]
    assert d["lowest_vdd_v"] == ck["lowest_vdd_v"] and d["swing_bound"] == cs["swing_bound"]
    assert osc.judge(d["points"], ck["lowest_vdd_v"], cs["swing_bound"], ck["freq_hz"], st["freq_factor"]) == []
    assert r.verdict == "pass" and d["reasons"] == []
    for p in d["points"]:
        if p["vdd_v"] >= d["lowest_vdd_v"] - 1e-9:
            assert p["oscillates"] and p["periods"] >= osc.PERIODS and p["swing_frac"] >= d["swing_bound"]
    for v in ("0.06", "0.1", "1.8"):
        assert d["current_a"][v] is not None and d["current_a"][v] > 0
        assert d["standby_a"][v] is not None


def test_capacitance_of_node_a():
    """The capacitor was found on node A of the extracted relosc (8 devices, 11 um^2 of gate as drawn:
    4 x 1.2 x 1 nfet, 4 x 1.55 x 1 pfet), and node A's capacitance exceeds its capacitor's at every VDD."""
    r = rec("osc", "swalt_relosc_cap")
    d = r.data
    assert r.verdict == "pass"
    assert record.key(SIGNOFF / "swalt_relosc.pex.spice") in r.inputs
    assert sorted(d["gate_area_by_kind_um2"]) == ["nfet", "pfet"]
    assert math.isclose(d["gate_area_um2"], sum(x["w"] * x["l"] * x["m"] for x in d["devices"]), rel_tol=1e-9)
    for corner in osc.CORNERS:
        tab = d["corners"][corner]
        assert sorted(tab, key=float) == sorted((osc.vkey(v) for v in osc.CAP_VDDS), key=float)
        for v, s in tab.items():
            assert 0 < s["cap_mean_f"] < s["node_mean_f"], (corner, v, s)


def test_committed_report_is_the_one_the_step_wrote():
    r = rec("osc", "report")
    fresh = ROOT / "build" / "oscillators" / "report.md"
    assert record.key(fresh) in r.outputs
    committed = ROOT / "oscillators" / "report.md"
    assert committed.read_text() == fresh.read_text(), \
        "oscillators/report.md differs from the fresh one: `make -C oscillators update-report` and review"


def test_stale_record_fails_the_library_test(tmp_path):
    """A copy of the records in which an input of osc/swalt_relosc_tt has another hash: the library test
    reading it must fail, naming it stale (as tests/test_record.py shows for the other stages)."""
    src = record.folder()
    assert (src / "osc" / "swalt_relosc_tt.json").exists(), "no record osc/swalt_relosc_tt: run `make` first"
    d = tmp_path / "record"
    shutil.copytree(src, d)
    p = d / "osc" / "swalt_relosc_tt.json"
    r = json.loads(p.read_text())
    r["inputs"][sorted(r["inputs"])[0]] = "0" * 64
    p.write_text(json.dumps(r))
    target = "tests/test_oscillators.py::test_item_passes[swalt_relosc_tt]"
    ok = inner_pytest(target, {"SWALT_RECORD": str(src)})
    assert ok.returncode == 0, ok.stdout[-3000:]
    bad = inner_pytest(target, {"SWALT_RECORD": str(d)})
    assert bad.returncode != 0 and "osc/swalt_relosc_tt is stale" in bad.stdout, bad.stdout[-3000:]


# ---------------------------------------------------------------- the gates of judge()
REF = {"1.8": 1e9, "1": 1e8, "0.1": 10.0, "0.07": 5.0}


def pts(**change):
    """A clean synthetic grid: 1.8, 1.0, 0.1, 0.07, 0.065 V, all oscillating at the stated frequencies with
    a swing of 0.9; change: {vkey: {field: value}}."""
    out = []
    for v, f in ((1.8, 1e9), (1.0, 1e8), (0.1, 10.0), (0.07, 5.0), (0.065, 4.0)):
        p = {"vdd_v": v, "oscillates": True, "periods": 5, "freq_hz": f, "swing_frac": 0.9}
        p.update(change.get(osc.vkey(v), {}))
        out.append(p)
    return out


def verdict(points, lowest=0.07, bound=0.5, factor=1.25):
    return osc.judge(points, lowest, bound, REF, factor)


def test_clean_synthetic_grid_passes():
    assert verdict(pts()) == []


@pytest.mark.parametrize("swing,ok", [(0.5 * (1 - 1e-6), False), (0.5, True), (0.5 * (1 + 1e-6), True)])
def test_swing_bound(swing, ok):
    why = verdict(pts(**{"0.1": {"swing_frac": swing}}))
    assert (why == []) == ok, why
    if not ok:
        assert why == [f"swing {swing:.3f} of VDD at 100 mV, below the stated 0.5"]


@pytest.mark.parametrize("x,ok", [(1.25 * (1 + 1e-6), False), (1.25 * (1 - 1e-6), True),
                                  (1 / 1.25 * (1 + 1e-6), True), (1 / 1.25 * (1 - 1e-6), False)])
def test_frequency_band_each_side(x, ok):
    why = verdict(pts(**{"1": {"freq_hz": 1e8 * x}}))
    assert (why == []) == ok, why
    if not ok:
        assert len(why) == 1 and why[0].startswith("frequency") and "at 1000 mV outside the band" in why[0]


def test_frequency_without_a_stated_value_fails():
    p = pts()
    p.insert(1, {"vdd_v": 1.5, "oscillates": True, "periods": 7, "freq_hz": 5e8, "swing_frac": 0.9})
    assert verdict(p) == ["no stated frequency at 1500 mV"]


@pytest.mark.parametrize("periods,ok", [(4, False), (5, True)])
def test_periods(periods, ok):
    # judge() reads the periods the measurement counted; measure() (below) counts them
    why = verdict(pts(**{"0.07": {"periods": periods}}))
    assert (why == []) == ok, why


@pytest.mark.parametrize("where,ok", [("0.065", True), ("0.07", False), ("0.1", False)])
def test_lowest_vdd(where, ok):
    """A point that stops oscillating just below the stated lowest VDD is reported, not judged; at it or
    above it the item fails."""
    why = verdict(pts(**{where: {"oscillates": False, "periods": 0, "freq_hz": None}}))
    assert (why == []) == ok, why
    if not ok:
        assert why == [f"does not oscillate at {float(where) * 1e3:g} mV (0 periods, 5 wanted)"]


def test_lowest_vdd_not_measured_fails():
    p = [x for x in pts() if x["vdd_v"] != 0.07]
    assert "the stated lowest VDD 70 mV was not measured" in verdict(p)


def test_lowest_measured_in_both_orders():
    """The lowest VDD of an unbroken run from the top: a stuck point ends it, whatever the order given."""
    p = pts(**{"0.1": {"oscillates": False, "periods": 1, "freq_hz": None}})
    assert osc.lowest_measured(p, 0.5) == 1.0
    assert osc.lowest_measured(list(reversed(p)), 0.5) == 1.0
    q = pts(**{"0.065": {"swing_frac": 0.4}})
    assert osc.lowest_measured(q, 0.5) == 0.07 and osc.lowest_measured(list(reversed(q)), 0.5) == 0.07
    assert osc.lowest_measured(q, 0.3) == 0.065 and osc.lowest_measured(list(reversed(q)), 0.3) == 0.065
    top = pts(**{"1.8": {"oscillates": False, "periods": 0}})
    assert osc.lowest_measured(top, 0.5) is None and osc.lowest_measured(list(reversed(top)), 0.5) is None


def test_currents_in_both_orders():
    p = [{"vdd_v": v, "idd_a": i} for v, i in ((1.8, 1e-4), (0.1, 1e-13), (0.06, 5e-14))]
    want = {"0.06": 5e-14, "0.1": 1e-13, "1.8": 1e-4}
    assert osc.currents(p) == want and osc.currents(list(reversed(p))) == want
    assert osc.currents(p[:1])["0.06"] is None


def test_planted_single_point_failure_in_one_corner():
    """The recorded points of all six items judged again with one judged point of swalt_relosc at ss made
    stuck: that item alone fails, naming that VDD; the other five still pass."""
    st = osc.stated(STATED)
    recs = {i: rec("osc", i) for i in ITEMS}
    target = "swalt_relosc_ss"
    lo = recs[target].data["lowest_vdd_v"]
    for i, r in recs.items():
        d = copy.deepcopy(r.data)
        if i == target:
            p = next(p for p in d["points"] if abs(p["vdd_v"] - lo) < 1e-9)
            p.update(oscillates=False, periods=3)
        cs, ck = st["cells"][d["cell"]], st["cells"][d["cell"]][d["corner"]]
        why = osc.judge(d["points"], ck["lowest_vdd_v"], cs["swing_bound"], ck["freq_hz"], st["freq_factor"])
        if i == target:
            assert why == [f"does not oscillate at {lo * 1e3:g} mV (3 periods, 5 wanted)"]
        else:
            assert why == [], (i, why)


# ---------------------------------------------------------------- measuring a waveform
def wave(vdd, period, n_cross, t_on=1.0, amp=0.45, idd=-1e-12, steps=200):
    """Rows (t, y, i) of a sine about VDD/2 that crosses VDD/2 exactly n_cross times after t_on."""
    rows = [[0.0, vdd / 2 + amp * vdd, idd]]
    t_end = t_on + period / 4 + (n_cross - 1) * period / 2 + period / 4   # between two crossings
    n = int(steps * (t_end - t_on) / period)
    for k in range(n + 1):
        t = t_on + (t_end - t_on) * k / n
        rows.append([t, vdd / 2 + amp * vdd * math.cos(2 * math.pi * (t - t_on) / period), idd])
    return rows


@pytest.mark.parametrize("n_cross,periods", [(12, 4), (13, 5), (14, 5), (15, 6)])
def test_measure_counts_whole_periods(n_cross, periods):
    m = osc.measure(wave(0.1, 2.0, n_cross), 0.1, 1.0)
    assert m["crossings"] == n_cross - osc.SKIP and m["periods"] == periods
    if periods >= 5:
        assert math.isclose(m["freq_hz"], 0.5, rel_tol=1e-4)
        assert math.isclose(m["swing_frac"], 0.9, rel_tol=1e-3)
        assert math.isclose(m["idd_a"], 1e-12, rel_tol=1e-9)
    else:
        assert "freq_hz" not in m


def test_measure_stuck_output():
    rows = [[t * 0.1, 0.05 + 1e-4 * t, -1e-12] for t in range(100)]
    m = osc.measure(rows, 0.2, 1.0)
    assert m == {"crossings": 0, "periods": 0}


def test_measure_skips_the_start_up_and_what_precedes_en():
    rows = wave(0.1, 2.0, 13)
    # an edge before EN rose is not counted
    early = [[0.2, 0.0, 0.0], [0.4, 0.1, 0.0], [0.6, 0.0, 0.0]]
    rows = [rows[0]] + early + rows[1:]
    assert osc.measure(rows, 0.1, 1.0)["periods"] == 5


# ---------------------------------------------------------------- what the bench must not read as a pass
def test_garbled_waveform_fails(tmp_path):
    f = tmp_path / "w.txt"
    f.write_text("0 0.1 -1e-12\n1e-9 0.1 -1e-12\n2e-9 garbage -1e-12\n")
    with pytest.raises(osc.BenchError, match="not numbers"):
        osc.read_wave(f)
    f.write_text("0 0.1 -1e-12\n1e-9 0.1\n2e-9 0.1 -1e-12\n")
    with pytest.raises(osc.BenchError, match="expected time"):
        osc.read_wave(f)
    f.write_text("0 0.1 -1e-12\n1e-9 0.1 -1e-12\n2e-9 0.1 -1e-12\n")
    with pytest.raises(osc.BenchError, match="stop time"):
        osc.read_wave(f, tstop=3e-9)
    f.write_text("0 0.1 -1e-12\n2e-9 0.1 -1e-12\n1e-9 0.1 -1e-12\n")
    with pytest.raises(osc.BenchError, match="does not rise"):
        osc.read_wave(f)
    f.write_text("")
    with pytest.raises(osc.BenchError):
        osc.read_wave(f)
    with pytest.raises(osc.BenchError, match="no waveform"):
        osc.read_wave(tmp_path / "none.txt")


def test_garbled_print_fails():
    with pytest.raises(osc.BenchError):
        osc.printed("i(vdd) = 1e-12\ni(vdn) = garbage\n", ["i(vdd)", "i(vdn)"])
    with pytest.raises(osc.BenchError):
        osc.printed("i(vdd) = 1e-12\ni(vdd) = 2e-12\n", ["i(vdd)"])
    assert osc.printed("i(vdd) = -1.5e-12\n", ["i(vdd)"]) == {"i(vdd)": -1.5e-12}


def run_item(tmp_path, netlist, cell="swalt_relosc", corner="tt", env=None):
    """osc.py run in its own process (no record): (exit status, the result file's data)."""
    out = tmp_path / "bench"
    p = subprocess.run([sys.executable, str(ROOT / "oscillators" / "osc.py"), "run", "--cell", cell, "--corner",
                        corner, "--netlist", str(netlist), "--stated", str(STATED), "--out", str(out)],
                       capture_output=True, text=True, env={**os.environ, **(env or {})})
    return p.returncode, json.loads((out / f"{cell}_{corner}.json").read_text()), p.stdout + p.stderr


def test_missing_netlist_fails_the_item(tmp_path):
    need_kit()
    rc, d, out = run_item(tmp_path, tmp_path / "no.pex.spice")
    assert rc == 1 and d["reasons"] and d["reasons"][0].startswith("could not measure: no netlist"), out


@pytest.mark.parametrize("how", ["cut", "ports"])
def test_garbled_netlist_fails_the_item(tmp_path, how):
    need_kit()
    src = (CASES / "relosc_schematic.spice").read_text()
    f = tmp_path / "swalt_relosc.pex.spice"
    if how == "cut":      # the file ends inside the subcircuit
        f.write_text(src[: src.index("XMN7")])
    else:                 # a pin renamed
        f.write_text(src.replace(".SUBCKT swalt_relosc EN ", ".SUBCKT swalt_relosc ENB ", 1))
    rc, d, out = run_item(tmp_path, f)
    assert rc == 1 and d["reasons"][0].startswith("could not measure"), out
    assert "points" not in d


def test_capacitance_without_a_capacitor_fails(tmp_path):
    """osc.py cap on a netlist with no capacitor on node A, or none at all: a fail, never an empty table."""
    need_kit()
    rm = case_module("remove_capacitor")
    text, gone = rm.remove((CASES / "relosc_schematic.spice").read_text())
    assert sorted(gone) == ["XMC1", "XMC2"]
    f = tmp_path / "swalt_relosc.pex.spice"
    f.write_text(text)
    for net in (f, tmp_path / "none.spice"):
        out = tmp_path / f"cap_{net.stem}"
        rc = osc.main(["cap", "--netlist", str(net), "--out", str(out)])
        d = json.loads((out / "swalt_relosc_cap.json").read_text())
        assert rc == 1 and d["reasons"] and d["reasons"][0].startswith("could not measure"), d["reasons"]
        assert "gate_area_um2" not in d


def test_report_refuses_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SWALT_RECORD", str(tmp_path / "record"))
    import report
    with pytest.raises(SystemExit, match="no record"):
        report.main(["report", "--out", str(tmp_path / "report.md")])
    assert not (tmp_path / "report.md").exists()


FAKE = r'''#!{py}
# A stand-in for ngspice that answers the bench's commands wrongly: {how}
import sys
how = "{how}"
if how == "crash":
    sys.exit(3)
for line in sys.stdin:
    t = line.split()
    if not t:
        continue
    if t[0] == "echo":
        print(" ".join(t[1:]), flush=True)
    elif t[0] == "print":
        print(f"{{t[1]}} = " + ("1.0e-12" if how != "print" else "1.0e-1x2"), flush=True)
    elif t[0] == "wrdata":
        open(t[1], "w").write("0 0.9 -1e-12\n1e-10 0.9 -1e-12\n2e-10 0,9 -1e-12\n")
    elif t[0] == "quit":
        break
'''


@pytest.mark.parametrize("how", ["wave", "print", "crash"])
def test_garbled_ngspice_output_fails_the_item(tmp_path, how):
    need_kit()
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    fake = bin_ / "ngspice"
    fake.write_text(FAKE.format(py=sys.executable, how=how))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    rc, d, out = run_item(tmp_path, CASES / "relosc_schematic.spice", env={"PATH": f"{bin_}:{os.environ['PATH']}"})
    assert rc == 1 and d["reasons"] and d["reasons"][0].startswith("could not measure"), out
    assert "points" not in d


# ---------------------------------------------------------------- the enable: a start with EN high, no EN edge
EN_ITEMS = [f"{c}_enstart" for c in osc.CELLS]


@pytest.mark.parametrize("item", EN_ITEMS)
def test_en_high_start_record(item):
    """The record osc/<cell>_enstart read back: measured on the extracted netlist at tt, 1.8 V and 100 mV; each
    point's start agrees with its periods, its transient is at least as long as the bench's first one for the
    stated period, and its figures fit (a cell that starts left its DC point by a tenth of VDD before the end;
    one that stays moved less than that); the reason recorded is the one osc.en_reason makes of those points,
    and the committed report states it under the record's name."""
    r = rec("osc", item)
    d = r.data
    cell = d["cell"]
    assert item == f"{cell}_enstart" and r.verdict == "pass" and d["reasons"] == []
    net = SIGNOFF / f"{cell}.pex.spice"
    assert record.key(net) in r.inputs and record.key(STATED) in r.inputs
    assert d["corner"] == osc.ENSTART_CORNER == "tt"
    assert [p["vdd_v"] for p in d["points"]] == list(osc.ENSTART_VDDS) == [1.8, 0.1]
    _, _, ck = stated_for(cell, "tt")
    for p in d["points"]:
        v = p["vdd_v"]
        assert math.isclose(p["stated_period_s"], 1 / ck["freq_hz"][osc.vkey(v)], rel_tol=1e-12)
        assert p["tstop_s"] >= (osc.PERIODS + osc.SKIP + 2) * p["stated_period_s"]
        assert sorted(p["dc_v"]) == sorted(("Y",) + osc.NETS[cell])
        assert all(-0.01 * v < x < 1.01 * v for x in p["dc_v"].values()), p["dc_v"]
        assert math.isclose(p["y_dc_v"], p["dc_v"]["Y"], rel_tol=1e-5, abs_tol=1e-9)
        assert p["dc_idd_a"] > 0
        assert p["starts"] == (p["periods"] >= osc.PERIODS) == p["oscillates"]
        if p["starts"]:
            assert p["t_leave_s"] is not None and 0 < p["t_leave_s"] < p["tstop_s"] and p["y_dev_v"] > 0.1 * v
            assert p["freq_hz"] > 0 and p["swing_frac"] > 0.5
        else:
            assert p["t_leave_s"] is None and p["y_dev_v"] <= 0.1 * v
    needed, reason = osc.en_reason(cell, d["points"])
    assert d["en_needed"] == needed == (not all(p["starts"] for p in d["points"]))
    assert d["reason"] == reason
    report = (ROOT / "oscillators" / "report.md").read_text()
    assert f"### {cell} (record osc/{item}: pass)\n\n{reason}\n" in report


def stand_in(points, stuck_at):
    """The record's points with the one at `stuck_at` (V; -1: none) as a cell that stays at its DC point, and every other
    one as a cell that starts."""
    out = copy.deepcopy(points)
    for p in out:
        if abs(p["vdd_v"] - stuck_at) < 1e-9:
            p.update(starts=False, oscillates=False, periods=0, t_leave_s=None, y_dev_v=3e-7, crossings=0)
            for k in ("freq_hz", "swing_v", "swing_frac"):
                p.pop(k, None)
        else:
            p.update(starts=True, oscillates=True, periods=6, t_leave_s=p["stated_period_s"],
                     y_dev_v=p["vdd_v"], freq_hz=1 / p["stated_period_s"])
    return out


@pytest.mark.parametrize("cell", osc.CELLS)
def test_en_reason_follows_the_result(cell):
    """The stated reason is the measured one: the record's points changed into a stand-in where the cell starts
    at both VDDs, and into one where it stays at its DC point at 100 mV (or at 1.8 V), give opposite reasons,
    whichever the record holds; a stuck point makes EN needed in either order of the points."""
    d = rec("osc", f"{cell}_enstart").data
    starts = stand_in(d["points"], stuck_at=-1)
    n0, r0 = osc.en_reason(cell, starts)
    assert n0 is False and r0.startswith(f"{cell} starts without an EN edge") and "needs an EN edge" not in r0
    for at in (0.1, 1.8):
        stuck = stand_in(d["points"], stuck_at=at)
        for order in (stuck, list(reversed(stuck))):
            n1, r1 = osc.en_reason(cell, order)
            assert n1 is True and r1.startswith(f"{cell} needs an EN edge to start") and r1 != r0
            assert f"at {at * 1e3:g} mV it stays at its DC operating point" in r1
    # the report's section says what the record says
    import report
    fake = {f"{c}_enstart": {"verdict": "pass", "data": {**rec("osc", f"{c}_enstart").data}} for c in osc.CELLS}
    fake[f"{cell}_enstart"]["data"]["points"] = starts
    assert r0 in "\n".join(report.en_section(fake))
    fake[f"{cell}_enstart"]["data"]["points"] = stand_in(d["points"], stuck_at=0.1)
    text = "\n".join(report.en_section(fake))
    assert r0 not in text and f"{cell} needs an EN edge to start" in text


def run_enstart(tmp_path, netlist, stated=STATED, cell="swalt_relosc", env=None):
    """osc.py enstart in its own process (no record): (exit status, the result file's data, its output)."""
    out = tmp_path / "bench"
    p = subprocess.run([sys.executable, str(ROOT / "oscillators" / "osc.py"), "enstart", "--cell", cell,
                        "--netlist", str(netlist), "--stated", str(stated), "--out", str(out)],
                       capture_output=True, text=True, env={**os.environ, **(env or {})})
    return p.returncode, json.loads((out / f"{cell}_enstart.json").read_text()), p.stdout + p.stderr


@pytest.mark.parametrize("how", ["missing", "no stated frequency", "wave", "print", "crash"])
def test_en_high_start_that_cannot_measure_fails(tmp_path, how):
    """A missing netlist, a VDD with no stated frequency (the transient's length comes from it), or garbled
    ngspice output: the item fails, with no points and no reason."""
    need_kit()
    net, stated, env = CASES / "relosc_schematic.spice", STATED, None
    if how == "missing":
        net = tmp_path / "none.pex.spice"
    elif how == "no stated frequency":
        stated = tmp_path / "stated.toml"
        text = STATED.read_text()
        head = text.index("[swalt_relosc.tt.freq_hz]")
        one = text.index('"1.8" = ', head)
        stated.write_text(text[:one] + text[text.index("\n", one) + 1:])
    else:
        bin_ = tmp_path / "bin"
        bin_.mkdir()
        fake = bin_ / "ngspice"
        fake.write_text(FAKE.format(py=sys.executable, how=how))
        fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
        env = {"PATH": f"{bin_}:{os.environ['PATH']}"}
    rc, d, out = run_enstart(tmp_path, net, stated, env=env)
    assert rc == 1 and d["reasons"] and d["reasons"][0].startswith("could not measure"), out
    assert "points" not in d and "reason" not in d
    if how == "no stated frequency":
        assert "no stated frequency of swalt_relosc at tt, 1800 mV" in d["reasons"][0]


# ---------------------------------------------------------------- faults on copies: the capacitor removed, the feedback path cut
def test_fault_capacitor_removed_fails_by_the_frequency_band(tmp_path):
    """tests/cases/osc/remove_capacitor.py on a copy of the extracted relosc: the acceptance at tt fails, and
    by its frequency band: every judged point that still oscillates is faster than the band allows, 1.8 V
    among them. The devices removed are the ones the capacitance item found."""
    need_kit()
    src = SIGNOFF / "swalt_relosc.pex.spice"
    assert src.exists(), f"no {src}: run `make`"
    rm = case_module("remove_capacitor")
    text, gone = rm.remove(src.read_text())
    capr = rec("osc", "swalt_relosc_cap")
    assert sorted(gone) == sorted(x["name"] for x in capr.data["devices"])
    f = tmp_path / "swalt_relosc.pex.spice"
    f.write_text(text)
    rc, d, out = run_item(tmp_path, f)
    assert rc == 1, out
    lo = d["lowest_vdd_v"]
    judged = [p for p in d["points"] if p["vdd_v"] >= lo - 1e-9]
    fast = [p for p in judged if p["oscillates"]]
    assert any(abs(p["vdd_v"] - 1.8) < 1e-9 for p in fast)
    st, _, ck = stated_for("swalt_relosc", "tt")
    for p in fast:
        assert p["freq_hz"] > ck["freq_hz"][osc.vkey(p["vdd_v"])] * st["freq_factor"], p
    band = [w for w in d["reasons"] if w.startswith("frequency")]
    assert len(band) == len(fast) and "at 1800 mV outside the band" in band[0]


def same_up_to_subnodes(a, b):
    """Two extracted netlists with the same lines, once each resistor sub-node's number is dropped
    (`VPWR.t9` and `VPWR.t10` are both `VPWR.t*`) and with it the element numbers that follow their order
    (`C144`, `R12`, `X3` are `C`, `R`, `X`)."""
    def lines(text):
        return sorted(re.sub(r"^([CRX])\d+ ", r"\1 ", re.sub(r"\b(\w+)\.([tn])\d+\b", r"\1.\2*", line))
                      for line in text.splitlines())
    return lines(a) == lines(b)


def test_same_up_to_subnodes_sees_a_changed_line():
    base = "X0 VPWR.t9 A VPWR.t9 VPB.t8 sky130_fd_pr__pfet_01v8 w=1.55 l=0.8\nR1 A.n1 A.t2 12.5\n"
    assert same_up_to_subnodes(base, base.replace("t9", "t10").replace("n1", "n7"))
    assert not same_up_to_subnodes(base, base.replace("w=1.55", "w=1.5"))
    assert not same_up_to_subnodes(base, base.replace("A.n1", "B.n1"))
    assert not same_up_to_subnodes(base, base + "C1 A 0 1f\n")
    assert same_up_to_subnodes(base + "C1 A 0 1f\nC2 B 0 2f\n", base + "C1 B 0 2f\nC2 A 0 1f\n")
    assert not same_up_to_subnodes(base + "C1 A 0 1f\nC2 B 0 2f\n", base + "C1 B 0 1f\nC2 A 0 2f\n")


def test_fault_feedback_cut_in_layout_does_not_oscillate(tmp_path):
    """tests/cases/osc/cut_pullup.py on a copy of build/cells/swalt_relosc.mag, extracted as sign-off
    extracts (signoff/pex.py): the acceptance at tt fails as "does not oscillate" at every judged point.
    The control: the clean copy extracted the same way gives sign-off's netlist, whose record
    (osc/swalt_relosc_tt) passes, line for line up to the numbers of the resistor network's sub-nodes
    (`VPWR.t9`) and of the elements: Magic numbers those in an order that follows its memory layout, which
    moved with the length of the folder's path (a 62-character folder gave sign-off's names, a 64-character
    one `VPWR.t10`)."""
    need_kit()
    sys.path.insert(0, str(ROOT / "signoff"))
    import pex
    mag = ROOT / "build" / "cells" / "swalt_relosc.mag"
    assert mag.exists(), f"no {mag}: run `make cells`"
    assert rec("osc", "swalt_relosc_tt").verdict == "pass"
    clean, bad = tmp_path / "clean", tmp_path / "cut"
    for d in (clean, bad):
        (d / "cells").mkdir(parents=True)
        for ext in ("mag", "report"):
            shutil.copy(mag.with_suffix(f".{ext}"), d / "cells")
    ok, _ = pex.pex_cell(clean / "cells", clean / "out", "swalt_relosc")
    assert ok
    assert same_up_to_subnodes((clean / "out" / "swalt_relosc.pex.spice").read_text(),
                               (SIGNOFF / "swalt_relosc.pex.spice").read_text())
    planned = case_module("cut_pullup").cut(bad / "cells", bad / "work")
    assert planned
    ok, _ = pex.pex_cell(bad / "cells", bad / "out", "swalt_relosc")
    assert ok
    net = bad / "out" / "swalt_relosc.pex.spice"
    assert net.read_text() != (SIGNOFF / "swalt_relosc.pex.spice").read_text()
    rc, d, out = run_item(tmp_path, net)
    assert rc == 1, out
    lo = d["lowest_vdd_v"]
    judged = [p for p in d["points"] if p["vdd_v"] >= lo - 1e-9]
    assert judged and not any(p["oscillates"] for p in judged)
    assert d["reasons"] == [f"does not oscillate at {p['vdd_v'] * 1e3:g} mV ({p['periods']} periods, 5 wanted)"
                            for p in judged]
