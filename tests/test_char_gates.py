"""Every numeric gate of the characterisation, fed numbers directly: a case just inside its limit
(passes) and one just outside (fails), on each side. No kit needed: no simulation runs here.

Gates: libcmp's tolerance per figure kind, func.py's logic / tap / sweep / gain / swing / crossing /
hysteresis / method gates, char.py's settle gate. The limits are written out here, not read from
the modules, so a changed limit fails these tests.
"""
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "characterisation"))
import char  # noqa: E402
import func  # noqa: E402
import libcmp  # noqa: E402

IN, OUT = 0.99, 1.01   # fractions of a tolerance: just inside, just outside


# ---------------------------------------------------------------- libcmp: every figure kind
FRESH = dict(index=0.007, area=5.6304, cap=0.00268499, rcap=0.00268503, leak_a=0.475042,
             leak_na=0.000201809, cell_leak=0.237622, maxcap=0.1,
             t_big=1.0, t_small=0.010, p_pos=0.00733223, p_neg=-0.00115819, p_zero=2.0e-6, p_zneg=-1.0e-6)
# The tolerance each must get: 1 % of |fresh|, 0.5 ps floor for time, 5e-6 pJ floor for power.
TOL = {k: 0.01 * abs(v) for k, v in FRESH.items()}
TOL.update(t_small=0.0005, p_zero=5e-6, p_zneg=5e-6)
KIND = dict(index="index", area="area", cap="capacitance", rcap="rise_capacitance", leak_a="leakage state A",
            leak_na="leakage state !A", cell_leak="cell_leakage_power", maxcap="max_capacitance",
            t_big="time table, 1 % regime", t_small="time table, 0.5 ps floor regime",
            p_pos="power, positive, 1 %", p_neg="power, negative fresh, 1 % of |fresh|",
            p_zero="power near zero, floor (crosses zero)", p_zneg="power near zero, negative fresh, floor")


def _mini(v):
    return f"""library (x) {{
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (t) {{ index_1 ("0.01, {v['index']!r}"); }}
  cell (c) {{
    area : {v['area']!r};
    cell_leakage_power : {v['cell_leak']!r};
    leakage_power () {{ when : "!A"; value : {v['leak_na']!r}; }}
    leakage_power () {{ when : "A"; value : {v['leak_a']!r}; }}
    pin (A) {{ capacitance : {v['cap']!r}; rise_capacitance : {v['rcap']!r}; }}
    pin (Y) {{
      max_capacitance : {v['maxcap']!r};
      timing () {{ cell_rise (t) {{ values ("{v['t_big']!r}, {v['t_small']!r}"); }} }}
      internal_power () {{
        rise_power (t) {{ values ("{v['p_pos']!r}, 0.01"); }}
        fall_power (t) {{ values ("{v['p_neg']!r}, {v['p_zero']!r}, {v['p_zneg']!r}"); }}
      }}
    }}
  }}
}}
"""


LIBCMP_CASES = [(k, sign, frac) for k in FRESH for sign in (+1, -1) for frac in (IN, OUT)]


@pytest.mark.parametrize("key,sign,frac", LIBCMP_CASES,
                         ids=[f"{KIND[k]}|{'+' if s > 0 else '-'}|{'inside' if f < 1 else 'outside'}"
                              for k, s, f in LIBCMP_CASES])
def test_libcmp_every_kind_both_sides(tmp_path, key, sign, frac):
    fresh, committed = tmp_path / "fresh.lib", tmp_path / "committed.lib"
    fresh.write_text(_mini(FRESH))
    v = dict(FRESH)
    v[key] = FRESH[key] + sign * frac * TOL[key]
    committed.write_text(_mini(v))
    errs = libcmp.compare(committed, fresh)
    if frac < 1:
        assert errs == [], errs
    else:
        assert len(errs) == 1, errs


def test_libcmp_power_floor_crosses_zero(tmp_path):
    """A power figure near zero may change sign within the floor, and fails past it."""
    assert libcmp.within("power", -2.9e-6, 2.0e-6) and not libcmp.within("power", -3.1e-6, 2.0e-6)
    # the floor is for power only: a time or capacitance figure of that size keeps 1 %
    assert not libcmp.within("other", 2.0e-6 + 1e-7, 2.0e-6)
    assert libcmp.within("time", 2.0e-6 + 4.9e-4, 2.0e-6) and not libcmp.within("time", 2.0e-6 + 5.1e-4, 2.0e-6)


def test_libcmp_units_are_checked(tmp_path):
    """The floors assume ns and pJ: another unit is an error, not a silent rescale."""
    fresh, other = tmp_path / "fresh.lib", tmp_path / "other.lib"
    fresh.write_text(_mini(FRESH))
    other.write_text(_mini(FRESH).replace("(1, pf)", "(1, ff)"))
    assert any("capacitive_load_unit" in e for e in libcmp.compare(other, fresh))
    other.write_text(_mini(FRESH).replace('"1ns"', '"1ps"'))
    assert any("time_unit" in e for e in libcmp.compare(other, fresh))


# ---------------------------------------------------------------- func.py: logic levels
VDD = 1.8
# (kind, label, ideal level, logic value): a DC point and a transient sample at each rail
IDEAL = [("DC", "Y(A=0)", VDD, 1), ("DC", "Y(A=1)", 0.0, 0), ("transient", "Y(A=0, step 0)", VDD, 1),
         ("transient", "Y(A=1, step 1)", 0.0, 0)]
# of VDD: at a block corner; at a low-supply corner the library's swing, 10 %, for both
LIMIT = {"tt_025C_1v80": {"DC": 0.01, "transient": 0.10}, "tt_025C_0v06": {"DC": 0.10, "transient": 0.10}}
LOGIC_CASES = [(c, k, sign, frac) for c in LIMIT for k in range(len(IDEAL)) for sign in (+1, -1) for frac in (IN, OUT)]


@pytest.mark.parametrize("corner,k,sign,frac", LOGIC_CASES)
def test_logic_gate(corner, k, sign, frac):
    """LOGIC_DC 1 % / LOGIC_TRAN 10 % of VDD at a block corner, LOGIC_LOW 10 % for both at a low-supply one,
    above and below the rail."""
    pts = [(kind, lab, v, w) for kind, lab, v, w in IDEAL]
    kind, lab, v, w = pts[k]
    pts[k] = (kind, lab, v + sign * frac * LIMIT[corner][kind] * VDD, w)
    errs = func.gate_logic(corner, VDD, pts)
    assert (errs == []) == (frac < 1), errs
    if errs:
        assert len(errs) == 1 and f"logic: {kind} {lab} =" in errs[0]


def test_logic_gate_ideal_passes():
    assert func.gate_logic("tt_025C_1v80", VDD, IDEAL) == []


@pytest.mark.parametrize("kind", ("DC", "transient"))
def test_logic_gate_wrong_rail(kind):
    """An output at the other rail fails whatever the tolerance."""
    for c in LIMIT:
        assert func.gate_logic(c, VDD, [(kind, "Y", 0.0, 1)]) and func.gate_logic(c, VDD, [(kind, "Y", VDD, 0)])


# ---------------------------------------------------------------- func.py: the tap
TAP_IMAX = 1e-15   # A


@pytest.mark.parametrize("pin", ("VPWR", "VGND"))
@pytest.mark.parametrize("sign", (+1, -1))
@pytest.mark.parametrize("frac", (IN, OUT))
def test_tap_gate(pin, sign, frac):
    """The DC current in either tap pin below 1 fA, either sign."""
    i = sign * frac * TAP_IMAX
    errs = func.gate_tap("c", i if pin == "VPWR" else 0.0, i if pin == "VGND" else 0.0)
    assert (errs == []) == (frac < 1), errs
    if errs:
        assert len(errs) == 1 and pin in errs[0]


@pytest.mark.parametrize("ports,ok", ((["VGND", "VPWR"], True), (["VPWR", "VGND"], True), (["VGND"], False),
                                      (["VGND", "VPWR", "VPB"], False), (["VGND", "VGND"], False),
                                      (["VGND", "VPWR1"], False)))
def test_tap_pins_gate(ports, ok):
    assert (func.gate_tap_pins(ports, ["VGND", "VPWR"]) == []) == ok


# ---------------------------------------------------------------- func.py: DC sweep completeness
VLOW, VSTEP = 0.35, 1e-4
N = 3501   # 0 .. 350 mV in 0.1 mV steps, both ends included


def _sweep(n=N, first=0.0, last=VLOW):
    return [first + (last - first) * k / (n - 1) for k in range(n)]


@pytest.mark.parametrize("which", ("up", "down"))
@pytest.mark.parametrize("n,ok", ((N, True), (N - 1, False), (N + 1, False)))
def test_points_gate_count(which, n, ok):
    up, dn = _sweep(), _sweep(first=VLOW, last=0.0)
    if which == "up":
        up = _sweep(n)
    else:
        dn = _sweep(n, first=VLOW, last=0.0)
    errs = func.gate_points("c", VLOW, VSTEP, up, dn)
    assert (errs == []) == ok, errs


@pytest.mark.parametrize("end", ("first", "last"))
@pytest.mark.parametrize("sign", (+1, -1))
@pytest.mark.parametrize("frac", (0.49, 0.51))
def test_points_gate_span(end, sign, frac):
    """The sweep must reach both ends of [0, VLOW] within half a step."""
    xs = _sweep()
    k = 0 if end == "first" else -1
    xs[k] += sign * frac * VSTEP
    errs = func.gate_points("c", VLOW, VSTEP, xs, _sweep(first=VLOW, last=0.0))
    assert (errs == []) == (frac < 0.5), errs


# ---------------------------------------------------------------- func.py: gain, swing, crossings
@pytest.mark.parametrize("gain,ok", ((1.01, True), (1.0, False), (0.99, False)))
def test_gain_gate(gain, ok):
    assert (func.gate_gain("c", gain) == []) == ok


@pytest.mark.parametrize("end", ("high", "low"))
@pytest.mark.parametrize("frac", (IN, OUT))
def test_swing_gate(end, frac):
    """Y(A=0) >= 90 % of VLOW and Y(A=VLOW) <= 10 % of it; 0.1 mV either side of each limit."""
    d = 1e-4 * (1 if frac < 1 else -1)
    yhi, ylo = (0.9 * VLOW + d, 0.0) if end == "high" else (VLOW, 0.1 * VLOW - d)
    assert (func.gate_swing("c", VLOW, yhi, ylo) == []) == (frac < 1)


@pytest.mark.parametrize("curve", ("DC up", "DC down", "ramp up", "ramp down"))
@pytest.mark.parametrize("n,ok", ((1, True), (0, False), (2, False)))
def test_crossing_gate(curve, n, ok):
    counts = {"DC up": 1, "DC down": 1, "ramp up": 1, "ramp down": 1}
    counts[curve] = n
    errs = func.gate_crossings("c", counts)
    assert (errs == []) == ok, errs


# ---------------------------------------------------------------- func.py: hysteresis and method
UP = 0.2735   # an up switching point, V
MV = 1e-3


@pytest.mark.parametrize("method", ("DC", "ramp"))
@pytest.mark.parametrize("sign", (+1, -1))        # down point above / below the up point
@pytest.mark.parametrize("frac", (IN, OUT))
def test_hysteresis_gate(method, sign, frac):
    down = UP + sign * frac * MV
    args = (UP, down, UP, UP) if method == "DC" else (UP, UP, UP, down)
    errs = func.gate_hysteresis("c", *args)
    assert (errs == []) == (frac < 1), errs


@pytest.mark.parametrize("direction", ("up", "down"))
@pytest.mark.parametrize("sign", (+1, -1))        # DC point above / below the ramp point
@pytest.mark.parametrize("frac", (IN, OUT))
def test_method_gate(direction, sign, frac):
    dc = UP + sign * frac * MV
    args = (dc, UP, UP, UP) if direction == "up" else (UP, dc, UP, UP)
    errs = func.gate_method("c", *args)
    assert (errs == []) == (frac < 1), errs


# ---------------------------------------------------------------- char.py: settle gate
@pytest.mark.parametrize("level", (0.0, 1.0, 0.91))  # the output fell / rose to the rail / to 91 % of VDD
@pytest.mark.parametrize("sign", (+1, -1))        # beyond its DC level / short of it
@pytest.mark.parametrize("frac", (IN, OUT))
def test_settle_gate(level, sign, frac):
    """The output within 0.1 % of VDD of its DC level (the operating point of the state after the edge)
    when the next edge starts; at 60 mV the inverter's high level is 91 % of VDD."""
    y = level * VDD + sign * frac * 0.001 * VDD
    err = char.settle_error(y, level * VDD, VDD)
    assert (err is None) == (frac < 1), err


# ---------------------------------------------------------------- common.run_deck: a recovered operating point
@pytest.mark.parametrize("after,ok", (
    (["Note: Starting true gmin stepping", "Note: True gmin stepping completed"], True),
    (["Note: Starting source stepping", "Note: Source stepping completed"], True),
    (["Note: Starting true gmin stepping", "Warning: True gmin stepping failed"], False),
    (["Note: Starting true gmin stepping"], False),
    (["Error: no convergence", "Note: True gmin stepping completed"], False),
))
def test_gmin_stepping_failure_counts_only_when_not_recovered(after, ok):
    """"Dynamic gmin stepping failed" is no failure when ngspice's next method completes the same point;
    any other outcome, or any other error line, is one."""
    import common
    lines = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed"] + after
    assert common.recovered(lines, 1) == ok
    assert not common.recovered(lines, 0)
