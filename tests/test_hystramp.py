"""Triangle-ramp hysteresis (science/hystramp.py), the independent check of the DC-sweep bench.

Rules as pure functions, each with a case just inside and just past its limit; the netlist reader
(ports by name, any order, continuation lines, key=value tokens; a missing cell or port, or a node with
no DC path, is an error that writes nothing); then real ngspice runs: tist_k5 has hysteresis at 60 mV and
none at 40 mV, its onset refined to 0.25 mV between them, and doubling the ramp time (half the ramp speed)
moves no switching point by more than one input step (VDD/1000).
"""
import csv
import subprocess
import sys

import pytest

from conftest import ROOT, need_kit

SCI = ROOT / "science"
CHAR = ROOT / "characterisation"
sys.path.insert(0, str(SCI))
sys.path.insert(0, str(CHAR))
import hystramp as hr  # noqa: E402

CELLS = ["swalt_tist_k5", "swalt_tist_k1", "swalt_tist_k1o5", "swalt_st6", "swalt_inv_1"]
CDLS = ["tist_k5", "tist_k1", "tist_k1o5", "st6", "inv_1"]


# ---------------------------------------------------------------- state and width
@pytest.mark.parametrize("width, state", [(0.99, "amplifier"), (1.0, "amplifier"), (1.01, "hysteresis")])
def test_width_limit(width, state):
    up, dn = 30.0 + width / 2, 30.0 - width / 2
    vin_up, vin_dn, w, s = hr.classify([up], [dn])
    assert s == state and w == pytest.approx(width) and (vin_up, vin_dn) == (up, dn)


def test_negative_width_is_amplifier():
    assert hr.classify([29.9], [30.1])[3] == "amplifier"


LO, HI, VR = 0.006, 0.054, 0.060


def rev(f_start=LO, f_top=LO, r_start=HI, r_end=HI, r_cross=(), lo=None, hi=None):
    outs = [f_start, f_top, r_start, r_end]
    return {"vdd": VR, "f_start": f_start, "f_top": f_top, "r_start": r_start, "r_end": r_end,
            "r_cross": list(r_cross), "lo": min(outs) if lo is None else lo, "hi": max(outs) if hi is None else hi}


@pytest.mark.parametrize("up, dn, r, state", [
    ([40.0], [20.0], None, "hysteresis"),                        # one and one
    ([40.0], [], rev(f_top=HI), "stuck"),                        # up, never back; A = VDD power-up held to 0
    ([40.0], [], rev(f_top=HI, r_end=LO, r_cross=[5.0]), "erratic"),   # the reverse fall comes back
    ([40.0], [], None, "erratic"),                               # no reverse ramp to tell
    ([], [], rev(), "stuck"),                                    # two states over the whole input
    ([], [], rev(r_end=LO, r_cross=[20.0]), "stuck"),            # two states at A = VDD
    ([], [], rev(r_start=LO, r_end=LO), "noswitch"),             # one state, on its rail
    ([], [], rev(f_start=0.02, f_top=0.025, r_start=0.025, r_end=0.02), "amplifier"),
    ([], [], rev(r_start=LO, r_end=LO, r_cross=[10.0, 12.0]), "erratic"),
    ([40.0, 41.0], [20.0], None, "erratic"),                     # two on the rise
    ([40.0], [20.0, 19.0], None, "erratic"),                     # two on the fall
    ([], [20.0], rev(), "erratic"),                              # on the fall only
    ([40.0, 41.0], [], rev(), "erratic"),                        # two on the rise, none on the fall
])
def test_crossing_count(up, dn, r, state):
    vin_up, vin_dn, width, s = hr.classify(up, dn, r)
    assert s == state
    if state != "hysteresis":
        assert width is None              # a stuck (or erratic) cell never has a width


@pytest.mark.parametrize("frac, state", [(0.0999, "noswitch"), (0.1001, "amplifier")])
def test_rail_margin(frac, state):
    """noswitch only while every output stays within RAIL_FRACTION x VDD of one rail, each rail."""
    low = rev(f_start=0.001, f_top=0.002, r_start=0.002, r_end=0.001, hi=frac * VR)
    high = rev(f_start=VR - 0.001, f_top=VR - 0.002, r_start=VR - 0.002, r_end=VR - 0.001, lo=VR - frac * VR)
    assert hr.classify([], [], low)[3] == state and hr.classify([], [], high)[3] == state


def test_crossings_interpolate_and_count():
    vin = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert hr.crossings(vin, [0, 0, 0.4, 1.0, 1.0], 0.5) == [pytest.approx(2 + 0.1 / 0.6)]
    assert hr.crossings(vin, [1, 1, 0, 0, 0], 0.5) == [pytest.approx(1.5)]       # falling output
    assert len(hr.crossings(vin, [0, 1, 0, 1, 1], 0.5)) == 3
    assert hr.crossings(vin, [0, 0.49, 0.49, 0.2, 0], 0.5) == []                 # just below: none
    assert len(hr.crossings(vin, [0, 0.5, 0.5, 0.2, 0], 0.5)) == 2               # at the level: counted


# ---------------------------------------------------------------- onset
V = [30.0, 32.0, 34.0, 36.0, 38.0]


@pytest.mark.parametrize("states, expect", [
    (["amplifier", "amplifier", "hysteresis", "hysteresis", "hysteresis"], 34.0),
    (["amplifier", "amplifier", "amplifier", "amplifier", "hysteresis"], 38.0),     # top VDD only
    (["amplifier"] * 5, None),
    (["hysteresis"] * 5, None),                                                       # below range
    (["amplifier", "hysteresis", "hysteresis", "stuck", "stuck"], 32.0),             # stuck keeps it
    (["amplifier", "hysteresis", "stuck", "hysteresis", "hysteresis"], 32.0),
    (["amplifier", "hysteresis", "hysteresis", "amplifier", "hysteresis"], 38.0),    # amplifier breaks
    (["amplifier", "hysteresis", "hysteresis", "hysteresis", "amplifier"], None),
    (["amplifier", "hysteresis", "erratic", "hysteresis", "hysteresis"], 36.0),      # erratic breaks
    (["erratic", "hysteresis", "hysteresis", "hysteresis", "hysteresis"], None),     # no amplifier below
    (["amplifier", "erratic", "hysteresis", "hysteresis", "hysteresis"], 34.0),
    (["amplifier", "stuck", "stuck", "stuck", "stuck"], None),                       # stuck is no onset
])
def test_onset(states, expect):
    assert hr.onset(V, states) == expect
    assert hr.onset(list(reversed(V)), list(reversed(states))) == expect           # order-free


@pytest.mark.parametrize("lo, hi, step, want", [
    (50.0, 55.0, 1.0, [51.0, 52.0, 53.0, 54.0]),
    (50.0, 51.0, 0.25, [50.25, 50.5, 50.75]),
    (50.0, 50.25, 0.25, []),                    # one step apart: nothing left to fill
    (50.25, 51.0, 1.0, [])])
def test_refinement_fill(lo, hi, step, want):
    assert hr.fill(lo, hi, step) == want


def test_bracket():
    assert hr.bracket(V5, ["amplifier", "amplifier", "hysteresis", "hysteresis", "stuck"]) == (32.0, 34.0)
    assert hr.bracket(V5, ["amplifier"] * 5) is None


V5 = [30.0, 32.0, 34.0, 36.0, 38.0]


def test_grid_and_corner_label():
    g = hr.vdd_grid("30:250:2")
    assert len(g) == 111 and g[0] == 30.0 and g[-1] == 250.0 and g[50] == 130.0
    with pytest.raises(hr.RampError):
        hr.vdd_grid("30:251:2")
    assert hr.corner_label("tt", "27") == "tt_027C"
    assert hr.corner_label("ff", "-40") == "ff_n40C" and hr.corner_label("ss", "100") == "ss_100C"


# ---------------------------------------------------------------- netlist reading
SHUFFLED = """* extracted-like: other port order, continuation lines, key=value tokens, parasitics
.subckt swalt_tist_k5 VPWR X
+ VGND A VNB VPB par1=2
XM1 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
C0 X VGND 0.1f
.ends
.SUBCKT swalt_st6 y a vgnd vnb vpb vpwr
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
.ENDS
.end
"""


def test_ports_by_name_in_any_order(tmp_path, monkeypatch):
    monkeypatch.setattr(hr, "model_line", lambda corner: f"* models {corner}")   # no kit needed here
    f = tmp_path / "x.spice"
    f.write_text(SHUFFLED)
    defs = hr.read_subckts([f])
    assert hr.cell_pins(defs, "swalt_tist_k5") == {"A": 3, "OUT": 1, "VPWR": 0, "VPB": 5, "VGND": 2, "VNB": 4}
    assert hr.cell_pins(defs, "swalt_st6") == {"A": 1, "OUT": 0, "VPWR": 5, "VPB": 4, "VGND": 2, "VNB": 3}
    pins = {c: hr.cell_pins(defs, c) for c in ("swalt_tist_k5", "swalt_st6")}
    hr.write_deck(tmp_path / "run", defs, ["swalt_tist_k5", "swalt_st6"], pins,
                  {"swalt_tist_k5": [50.0], "swalt_st6": [None]}, 3000.0, 1000, "tt", 27)
    deck = (tmp_path / "run" / "deck.spice").read_text()
    assert "XC0 p0 o0 0 a0 0 p0 swalt_tist_k5" in deck and "XC1 o1 a1 0 0 p1 p1 swalt_st6" in deck
    cells = (tmp_path / "run" / "cells.spice").read_text()
    assert "C0 X VGND 0.1f" in cells and ".end\n" not in cells.replace(".ends", "").replace(".ENDS", "")


def _bench_netlist(path, cdls):
    p = subprocess.run([sys.executable, str(CHAR / "bench.py"), str(path)]
                       + [str(ROOT / "cells" / f"{c}.cdl") for c in cdls], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return path


def _cli(tmp_path, netlists, cells, vdd, extra=()):
    sweep, onset = tmp_path / "sweep.csv", tmp_path / "onset.csv"
    args = sum([["--netlist", str(n)] for n in netlists], []) + [
        "--cells", ",".join(cells), "--label", "schematic", "--corner", "tt", "--temp", "27",
        "--vdd", vdd, "--rundir", str(tmp_path / "runs"), "--sweep", str(sweep), "--onset", str(onset)]
    return hr.main(args + list(extra)), sweep, onset


def test_missing_cell_is_an_error_and_writes_nothing(tmp_path, capsys):
    net = _bench_netlist(tmp_path / "four.spice", ["tist_k5", "tist_k1", "tist_k1o5", "inv_1"])
    rc, sweep, onset = _cli(tmp_path, [net], CELLS, "30:250:2")
    assert rc != 0 and "swalt_st6" in capsys.readouterr().err
    assert not sweep.exists() and not onset.exists() and not (tmp_path / "runs").exists()


@pytest.mark.parametrize("port", ["VPB", "VNB", "A"])
def test_missing_port_is_an_error_and_writes_nothing(tmp_path, capsys, port):
    net = _bench_netlist(tmp_path / "all.spice", CDLS)
    text = net.read_text().replace(".SUBCKT swalt_st6 A VGND VNB VPB VPWR Y",
                                   ".SUBCKT swalt_st6 " + " ".join(
                                       q for q in "A VGND VNB VPB VPWR Y".split() if q != port))
    net.write_text(text)
    rc, sweep, onset = _cli(tmp_path, [net], CELLS, "30:250:2")
    err = capsys.readouterr().err
    assert rc != 0 and "swalt_st6" in err and f"port {port} missing" in err
    assert not sweep.exists() and not onset.exists()


def test_output_port_missing_or_twice(tmp_path):
    f = tmp_path / "x.spice"
    f.write_text(".subckt c1 A VPWR VPB VGND VNB Z\n.ends\n.subckt c2 A VPWR VPB VGND VNB X Y\n.ends\n")
    defs = hr.read_subckts([f])
    with pytest.raises(hr.RampError, match="c1: port X or Y missing"):
        hr.cell_pins(defs, "c1")
    with pytest.raises(hr.RampError, match="c2: both X and Y"):
        hr.cell_pins(defs, "c2")


# ---------------------------------------------------------------- real runs (kit)
def test_tist_k5_hysteresis_at_60_not_at_40(tmp_path):
    """40 and 60 mV on the grid; the onset, between 50 and 60 mV (50 mV: width 0.1), refined on a 1 mV
    then a 0.25 mV grid inside its bracket."""
    need_kit()
    net = _bench_netlist(tmp_path / "k5.spice", ["tist_k5"])
    rc, sweep, onset = _cli(tmp_path, [net], ["swalt_tist_k5"], "40:60:10", ["--refine", "0.25"])
    assert rc == 0
    rows = {float(r["vdd_mV"]): r for r in csv.DictReader(sweep.open())}
    assert {40.0, 50.0, 60.0} <= set(rows) and {51.0, 52.0} <= set(rows) and any(v % 1 for v in rows)
    assert rows[40.0]["state"] == "amplifier" and abs(float(rows[40.0]["width_mV"])) < 1.0
    assert rows[60.0]["state"] == "hysteresis" and float(rows[60.0]["width_mV"]) > 10.0
    assert all(r["corner"] == "tt_027C" and r["netlist"] == "schematic" for r in rows.values())
    (o,) = list(csv.DictReader(onset.open()))
    on = float(o["onset_mV"])
    assert o["cell"] == "swalt_tist_k5" and 50.0 < on < 60.0
    assert on - max(v for v in rows if v < on) == 0.25 and rows[on]["state"] == "hysteresis"


def test_island_is_an_error_and_writes_nothing(tmp_path, capsys):
    """A node with no DC path (tests/cases/hyst_island.spice) stops the ramp before ngspice, naming it."""
    rc, sweep, onset = _cli(tmp_path, [ROOT / "tests" / "cases" / "hyst_island.spice"], ["swalt_inv_1"], "50:60:10")
    err = capsys.readouterr().err
    assert rc != 0 and "li_10_20#" in err and "gate_only" in err, err
    assert not sweep.exists() and not onset.exists() and not (tmp_path / "runs").exists()


RATE_VDDS = [60.0, 100.0, 200.0]


def test_half_ramp_speed_moves_no_switching_point(tmp_path):
    """Every cell at 60, 100 and 200 mV, ramps of 3000 s (the default) and 6000 s a direction: same
    states, and no switching point moves by more than one input step, VDD/1000 (0.06/0.1/0.2 mV)."""
    need_kit()
    net = _bench_netlist(tmp_path / "all.spice", CDLS)
    runs = {t: hr.run_all([net], CELLS, RATE_VDDS, "tt", "27", tmp_path / f"T{t:g}", ramp=t, jobs=2, refine=None)
            for t in (3000.0, 6000.0)}
    moved = []
    for c in CELLS:
        for a, b in zip(runs[3000.0][c], runs[6000.0][c]):
            assert a[0] == b[0] and a[4] == b[4], (c, a, b)
            for x, y in zip(a[1:3], b[1:3]):
                assert (x is None) == (y is None), (c, a, b)
                if x is not None:
                    moved.append((abs(y - x) / (a[0] / 1000), c, a[0]))
    assert len(moved) >= 20
    worst = max(moved)
    print(f"half ramp speed: worst move {worst[0]:.2f} input steps ({worst[1]} at {worst[2]:g} mV)")
    assert worst[0] <= 1.0, worst
