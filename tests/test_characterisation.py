"""Characterisation checks: committed Liberty vs fresh runs, one arc on the extracted netlist, the
Verilog specify delays, the functional check, and damaged copies that each check must catch.

The clean library's checks read the records `make characterise` wrote (characterisation/Makefile:
lib, libcmp, arc, verilog, func); the damage tests judge their own copies in their own tmp_path."""
import math
import re
import subprocess
import sys

import pytest

from conftest import ROOT, need_kit, rec

CHAR = ROOT / "characterisation"
sys.path.insert(0, str(CHAR))
import func  # noqa: E402
import libcmp  # noqa: E402
import verilog  # noqa: E402

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
VIEWLIB = ROOT / "views" / "lib"
VIEWV = ROOT / "views" / "verilog" / "swalt_cells.v"
FRESH = ROOT / "build" / "char" / "lib"


def key(path):
    return str(path.relative_to(ROOT))


@pytest.fixture(scope="module")
def fresh():
    """The fresh Liberty of every corner, as make's `lib` step wrote it (its record fresh and passed)."""
    out = {}
    for c in CORNERS:
        r = rec("lib", c)
        assert r.passed, r.data
        f = FRESH / f"swalt_{c}.lib"
        assert key(f) in r.outputs, (c, list(r.outputs))
        out[c] = f
    return out


# ---------------------------------------------------------------- (a) and its damage test (c)
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_matches_fresh(fresh, corner):
    """make's libcmp step compared the committed file with the fresh one, every figure."""
    r = rec("libcmp", corner)
    assert {key(VIEWLIB / f"swalt_{corner}.lib"), key(fresh[corner])} <= set(r.inputs)
    assert r.passed and r.counts["differences"] == 0, "\n".join(r.data["differences"][:20])
    assert r.counts["figures"] > 200, r.counts


def _halve_one_delay(text, table="cell_fall", row=2, col=2, factor=0.5):
    """Scale (halve by default) one value of `table` in a Liberty text; returns the new text."""
    start = text.index(f"{table} (")
    vals = text.index("values", start)
    end = text.index(");", vals)
    rows = re.findall(r'"([^"]*)"', text[vals:end])
    nums = [x.strip() for x in rows[row].split(",")]
    nums[col] = f"{float(nums[col]) * factor:.6g}"
    new_row = ", ".join(nums)
    block = text[vals:end].replace(f'"{rows[row]}"', f'"{new_row}"', 1)
    return text[:vals] + block + text[end:]


def test_halved_delay_is_caught(fresh, tmp_path):
    damaged = tmp_path / "damaged.lib"
    text = (VIEWLIB / "swalt_tt_025C_1v80.lib").read_text()
    damaged.write_text(_halve_one_delay(text))
    errs = libcmp.compare(damaged, fresh["tt_025C_1v80"])
    assert len(errs) == 1 and "cell_fall" in errs[0] and "[2][2]" in errs[0], errs


# ---------------------------------------------------------------- (b) one arc on the extracted netlist
@pytest.mark.parametrize("corner", CORNERS)
def test_arc_resimulated_on_extracted_netlist(corner):
    """make's arc step: cell_rise and cell_fall of the committed file's arc, re-simulated at the centre."""
    r = rec("arc", f"swalt_{corner}")
    assert key(VIEWLIB / f"swalt_{corner}.lib") in r.inputs
    assert key(ROOT / "build" / "signoff" / "swalt_inv_1.pex.spice") in r.inputs
    assert r.passed and r.counts["failed"] == 0, "\n".join(r.data["lines"])
    assert r.counts["delays"] == 2 and r.data["point"] is None, r.data["lines"]


# ---------------------------------------------------------------- (d) Verilog delays from the Liberty
def test_verilog_specify_from_liberty():
    """make's verilog step: the committed specify delays are the Liberty's, and the committed model is
    the one regenerated from it."""
    r = rec("verilog", "swalt_cells")   # the committed Liberty comes from the kit
    assert {key(VIEWLIB / "swalt_tt_025C_1v80.lib"), key(VIEWV)} <= set(r.inputs)
    assert r.passed and r.counts["errors"] == 0, r.data["errors"]
    assert key(ROOT / "build" / "char" / "verilog" / "swalt_cells.v") in r.outputs


@pytest.mark.parametrize("edge", [0, 1])
@pytest.mark.parametrize("step", [-0.001, 0.001])
def test_altered_specify_is_caught(tmp_path, edge, step):
    """The specify delays are the Liberty's to the 1 ps timescale precision: one step off either
    delay, up or down, fails (the committed model, equal, passes in test_verilog_specify_from_liberty)."""
    text = VIEWV.read_text()
    m = re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\)", text)
    assert m, "no specify path in the committed model"
    d = [float(m.group(1)), float(m.group(2))]
    d[edge] += step
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(m.group(0), f"(A => Y) = ({d[0]:.3f}, {d[1]:.3f})"))
    with pytest.raises(SystemExit) as e:
        verilog.check(VIEWLIB / "swalt_tt_025C_1v80.lib", bad)
    assert "specify" in str(e.value)


# ---------------------------------------------------------------- (3) functional check, extracted netlist
@pytest.mark.parametrize("corner", CORNERS)
def test_functional_on_extracted_netlist(corner):
    """make's func step on the extracted netlist: logic at the corner's supply, the low-VDD sweeps."""
    r = rec("func", corner)
    assert key(ROOT / "build" / "signoff" / "swalt_inv_1.pex.spice") in r.inputs
    assert r.passed and r.counts["failures"] == 0, "\n".join(r.data["report"])
    assert r.data["corners"] == [corner] and r.data["report"][-1] == "PASS", r.data["report"]


# Netlists we wrote to break func.py's gates (tests/cases/), each run at one corner, and the gates each
# must trip. `clean` lists gates that must NOT trip, so the damage reaches the gate it aims at and the
# netlist is otherwise sane (logic passes at 1.8 V for all but the buffer).
FUNC_CASES = {
    "func_buffer.spice": dict(trip=["logic: DC", "logic: transient"], clean=[]),
    "func_weak_swing.spice": dict(trip=["swing"], clean=["logic:", "gain:", "crosses", "hysteresis:"]),
    "func_no_crossing.spice": dict(trip=["crosses VDD/2 0 times"], clean=["logic:", "gain:"]),
    "func_low_gain.spice": dict(trip=["gain:"], clean=["logic:"]),
    "func_schmitt.spice": dict(trip=["hysteresis:"], clean=["logic:", "gain:", "swing", "crosses"]),
}


@pytest.mark.parametrize("case", sorted(FUNC_CASES))
def test_functional_gates_trip_on_broken_netlists(tmp_path, case):
    need_kit()
    report = tmp_path / "report.txt"
    p = subprocess.run([sys.executable, str(CHAR / "func.py"), "--netlist", str(ROOT / "tests" / "cases" / case),
                        "--rundir", str(tmp_path / "runs"), "--report", str(report),
                        "--corners", "tt_025C_1v80", "--jobs", "2"], capture_output=True, text=True, cwd=CHAR)
    text = report.read_text()
    print(text)
    fails = [l for l in text.splitlines() if l.startswith("FAIL ")]
    assert p.returncode == 1 and fails, p.stdout + p.stderr
    for want in FUNC_CASES[case]["trip"]:
        assert any(want in l for l in fails), f"{case}: no '{want}' failure"
    for clean in FUNC_CASES[case]["clean"]:
        assert not any(clean in l for l in fails), f"{case}: unexpected '{clean}' failure"


# ---------------------------------------------------------------- limits and power convention
@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_limits_and_tables_cover_them(corner):
    """default_max_* are the project's limits, the pins agree, and the tables reach them."""
    import char
    import libparse
    (g,) = libparse.load(VIEWLIB / f"swalt_{corner}.lib").groups
    assert float(g.attr("default_max_transition")) == char.MAX_TRANSITION_NS == 1.5
    assert float(g.attr("default_max_capacitance")) == char.MAX_CAPACITANCE_PF == 0.10
    assert float(g.attr("default_max_fanout")) == char.MAX_FANOUT == 8
    for tmpl in g.find("lu_table_template") + g.find("power_lut_template"):
        assert libparse.numbers(tmpl.attr("index_1"))[0][-1] == 1.5
        assert libparse.numbers(tmpl.attr("index_2"))[0][-1] == 0.10
    (cell,) = g.find("cell", "swalt_inv_1")
    (a,), (y,) = cell.find("pin", "A"), cell.find("pin", "Y")
    assert float(a.attr("max_transition")) == 1.5
    assert float(y.attr("max_transition")) == 1.5 and float(y.attr("max_capacitance")) == 0.10


@pytest.mark.parametrize("corner", CORNERS)
def test_power_split_per_edge(corner):
    """C*V^2/2 comes off each edge: at the largest load fall_power is about -C*V^2/2 and rise_power
    about +C*V^2/2 (the internal part is a few % of it), as in the kit's tables."""
    import libparse
    (g,) = libparse.load(VIEWLIB / f"swalt_{corner}.lib").groups
    vdd = float(g.attr("nom_voltage"))
    (cell,) = g.find("cell", "swalt_inv_1")
    (ip,) = cell.find("pin", "Y")[0].find("internal_power")
    half = 0.10 * vdd ** 2 / 2
    for row in libparse.table(ip, "fall_power"):
        assert abs(row[-1] + half) < 0.1 * half, (row[-1], -half)
    for row in libparse.table(ip, "rise_power"):
        assert abs(row[-1] - half) < 0.1 * half, (row[-1], half)


# ---------------------------------------------------------------- the checkers themselves
def _lib(value):
    return ('library (x) { time_unit : "1ns"; voltage_unit : "1V"; capacitive_load_unit (1, pf);\n'
            f'  cell (c) {{ area : 1.0; pin (Y) {{ timing () {{ cell_rise (t) {{ values ("{value}"); }} }} }} }} }}\n')


def test_libcmp_tolerances(tmp_path):
    """0.5 ps absolute floor for time values, 1 % otherwise; just outside must fail."""
    ref = tmp_path / "ref.lib"
    ref.write_text(_lib("0.010, 1.0"))
    for value, ok in (("0.0104, 1.0", True), ("0.0106, 1.0", False), ("0.010, 1.009", True),
                      ("0.010, 1.011", False)):
        other = tmp_path / "o.lib"
        other.write_text(_lib(value))
        assert (libcmp.compare(other, ref) == []) == ok, value


def _curve(xs, shift):
    # a smooth inverter-like transfer curve at 100 mV, switching at 50 mV + shift
    return [0.05 * (1 - math.tanh((x - 0.05 - shift) / 0.004)) for x in xs]


def _write_fake_sweeps(rundir, corner, shift_down):
    d, r = func.lowvdd_dir(rundir, corner, "dc"), func.lowvdd_dir(rundir, corner, "ramp")
    d.mkdir(parents=True)
    r.mkdir(parents=True)
    n = int(round(0.1 / func.VSTEP))
    up = [k * func.VSTEP for k in range(n + 1)]
    dn = up[::-1]
    (d / "dc_up.txt").write_text("x y\n" + "\n".join(f"{x} {y}" for x, y in zip(up, _curve(up, 0))))
    (d / "dc_down.txt").write_text("x y\n" + "\n".join(f"{x} {y}" for x, y in zip(dn, _curve(dn, shift_down))))
    tr = [(k, x, y) for k, (x, y) in enumerate(zip(up, _curve(up, 0)))]
    tr += [(n + 1 + k, x, y) for k, (x, y) in enumerate(zip(dn[1:], _curve(dn[1:], shift_down)))]
    (r / "tr.txt").write_text("t a y\n" + "\n".join(f"{t} {x} {y}" for t, x, y in tr))


@pytest.mark.parametrize("shift,caught", ((0.0, False), (0.002, True), (0.00099, False), (0.00101, True),
                                         (-0.00099, False), (-0.00101, True)))
def test_hysteresis_judgement(tmp_path, shift, caught):
    """Through the files and curves: the down point 0.99 mV above or below the up point passes,
    1.01 mV (or 2 mV) fails; none passes."""
    _write_fake_sweeps(tmp_path, "tt_025C_1v80", shift)
    lines = []
    errs = func.judge_lowvdd("tt_025C_1v80", tmp_path, 0.1, lines)
    assert bool(errs) == caught, (errs, lines)
    if caught:
        assert any("hysteresis" in e for e in errs)
