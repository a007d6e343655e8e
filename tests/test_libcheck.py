"""The independent Liberty bench (characterisation/libcheck.py) and the arc gate built on it (arc.py).

Real simulations run once per committed Liberty file, in make's libcheck and arc steps, and are kept
in their records (measure.to_json); every damage is applied to a copy of that file in the test's
tmp_path and judged against those simulations, since the damage is on the Liberty, not the netlist.
The tolerance edges are tested with numbers on the comparison rule and, for each kind, on a real file.
"""
import re
import sys

import pytest

from conftest import ROOT, rec

CHAR = ROOT / "characterisation"
sys.path.insert(0, str(CHAR))
import arc  # noqa: E402
import libcheck  # noqa: E402
from libbench import boolexpr, compare, liberty  # noqa: E402
from libbench.corner import parse_name  # noqa: E402

VIEWLIB = ROOT / "views" / "lib"
CORNERS = sorted(p.stem for p in VIEWLIB.glob("swalt_*.lib"))
PEX = "build/signoff/swalt_inv_1.pex.spice"


# ---------------------------------------------------------------- editing a Liberty text
def _table_block(text, kind, nth=0):
    """(start, end) of the values(...) body of the nth `kind` table."""
    ms = list(re.finditer(rf"\b{kind}\s*\([^)]*\)\s*\{{\s*values\s*\((.*?)\);", text, re.S))
    assert len(ms) > nth, f"no {kind} table"
    return ms[nth].span(1)


def swap_tables(text, a, b):
    (a0, a1), (b0, b1) = _table_block(text, a), _table_block(text, b)
    va, vb = text[a0:a1], text[b0:b1]
    if a0 < b0:
        return text[:a0] + vb + text[a1:b0] + va + text[b1:]
    return text[:b0] + va + text[b1:a0] + vb + text[a1:]


def scale_table(text, kind, factor, cell=None):
    s, e = _table_block(text, kind)
    body = re.sub(r"-?\d[\d.]*(?:e[-+]?\d+)?", lambda m: f"{float(m.group(0)) * factor:.6g}", text[s:e])
    return text[:s] + body + text[e:]


def set_table_value(text, kind, i, j, value):
    s, e = _table_block(text, kind)
    rows = re.findall(r'"([^"]*)"', text[s:e])
    nums = [x.strip() for x in rows[i].split(",")]
    nums[j] = f"{value:.9g}"
    body = text[s:e].replace(f'"{rows[i]}"', '"' + ", ".join(nums) + '"', 1)
    return text[:s] + body + text[e:]


def set_attr(text, attr, value):
    """The first `attr : x;` (a pin capacitance) set to value."""
    new, n = re.subn(rf"(\b{attr}\s*:\s*)([-\d.e+]+)", lambda m: f"{m.group(1)}{value:.9g}", text, count=1)
    assert n == 1, attr
    return new


def get_attr(text, attr):
    return float(re.search(rf"\b{attr}\s*:\s*([-\d.e+]+)", text).group(1))


def set_leak(text, when, value):
    new, n = re.subn(rf'(when\s*:\s*"{re.escape(when)}";\s*value\s*:\s*)([-\d.e+]+)',
                     lambda m: f"{m.group(1)}{value:.9g}", text, count=1)
    assert n == 1, when
    return new


def swap_leak_states(text):
    whens = re.findall(r'when\s*:\s*"([^"]*)"', text)
    assert len(whens) >= 2
    a, b = whens[0], whens[1]
    text = text.replace(f'when : "{a}"', "when : \0", 1)
    text = text.replace(f'when : "{b}"', f'when : "{a}"', 1)
    return text.replace("when : \0", f'when : "{b}"', 1)


def flip_sense(text):
    m = re.search(r"timing_sense\s*:\s*(\w+)", text)
    other = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}[m.group(1)]
    return text[:m.start(1)] + other + text[m.end(1):]


# ---------------------------------------------------------------- simulations, once per corner (make)
def recorded_sims(step, lib):
    """The simulations make's `step` (libcheck or arc) made of the committed file `lib`."""
    r = rec(step, lib.stem)
    assert {f"views/lib/{lib.name}", PEX} <= set(r.inputs), sorted(r.inputs)
    assert r.data["sims"], f"{step}/{lib.stem} kept no simulations"
    return r, libcheck.measure.from_json(r.data["sims"])


@pytest.fixture(scope="module", params=CORNERS)
def bench(request):
    lib = VIEWLIB / f"{request.param}.lib"
    _, sims = recorded_sims("libcheck", lib)
    return lib, sims


def run_check(path, sims):
    lines = []
    fails = libcheck.check(path, sims, out=lines.append)
    return fails, lines


def line_of(lines, kind, where):
    got = [ln for ln in lines if ln.startswith(("ok ", "FAIL ")) and f" {kind} " in ln and where in ln]
    assert len(got) == 1, (kind, where, got)
    return got[0]


def test_unchanged_committed_file_passes(bench):
    """make's verdict on the committed file, and the same verdict from the recorded simulations (the
    record keeps every figure the judgement needs)."""
    lib, sims = bench
    r = rec("libcheck", lib.stem)
    assert r.passed and r.counts["failed"] == 0 and r.counts["figures"] > 40, r.counts
    fails, lines = run_check(lib, sims)
    print("\n".join(lines))
    assert fails == [], "\n".join(fails)
    assert sum(ln.startswith(("ok ", "FAIL ")) for ln in lines) == r.counts["figures"]


DAMAGES = {
    "cell_rise/cell_fall swapped": (lambda t: swap_tables(t, "cell_rise", "cell_fall"), ("cell_rise", "cell_fall")),
    "transitions swapped": (lambda t: swap_tables(t, "rise_transition", "fall_transition"),
                            ("rise_transition", "fall_transition")),
    "timing_sense flipped": (flip_sense, ("timing_sense",)),
    "capacitance doubled": (lambda t: set_attr(t, "capacitance", 2 * get_attr(t, "capacitance")), ("capacitance",)),
    "rise_capacitance doubled": (lambda t: set_attr(t, "rise_capacitance", 2 * get_attr(t, "rise_capacitance")),
                                 ("rise_capacitance",)),
    "fall_capacitance doubled": (lambda t: set_attr(t, "fall_capacitance", 2 * get_attr(t, "fall_capacitance")),
                                 ("fall_capacitance",)),
    "leakage states swapped": (swap_leak_states, ("leakage",)),
    "rise/fall power swapped": (lambda t: swap_tables(t, "rise_power", "fall_power"), ("rise_power", "fall_power")),
    "cell_fall table halved": (lambda t: scale_table(t, "cell_fall", 0.5), ("cell_fall",)),
    "rise_transition table halved": (lambda t: scale_table(t, "rise_transition", 0.5), ("rise_transition",)),
    "rise_power table halved": (lambda t: scale_table(t, "rise_power", 0.5), ("rise_power",)),
}


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_damage_is_caught(bench, tmp_path, damage):
    lib, sims = bench
    edit, kinds = DAMAGES[damage]
    text = lib.read_text()
    bad = edit(text)
    assert bad != text
    path = tmp_path / lib.name
    path.write_text(bad)
    fails, lines = run_check(path, sims)
    print(f"{damage}: {len(fails)} failing figure(s), first: {fails[:1]}")
    for k in kinds:
        assert any(f"FAIL {k} " in f for f in fails), (damage, k, fails)


def test_limit_against_spec(bench, tmp_path, monkeypatch):
    """default_max_* must equal the spec's [limits]; a spec with another limit fails the file."""
    lib, sims = bench
    spec = (ROOT.parent / "shared" / "spec" / "swalt.toml").read_text()
    other = tmp_path / "spec.toml"
    other.write_text(re.sub(r"max_transition_ns\s*=\s*[\d.]+", "max_transition_ns  = 1.4", spec))
    monkeypatch.setenv("SWALT_SPEC", str(other))
    fails, _ = run_check(lib, sims)
    assert any("FAIL limit" in f and "default_max_transition" in f for f in fails), fails


def test_simulations_of_another_plan_are_refused(bench, tmp_path):
    lib, sims = bench
    path = tmp_path / lib.name
    path.write_text(lib.read_text().replace("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 70"))
    fails, _ = run_check(path, sims)
    assert any("planned from a different file" in f for f in fails), fails


# ---------------------------------------------------------------- tolerance edges, real file
def _sim_of(sims, kind, i, j, lib):
    lb = liberty.read(lib)
    t = lb.one("cell", "swalt_inv_1").one("pin", "Y").one("timing")
    s_idx, l_idx, _ = liberty.axes(lb, t.one("cell_rise"))
    return sims["cells"]["swalt_inv_1"]["arcs"][("A", "Y")][(s_idx[i], l_idx[j])][kind]


EDGES = ((1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False))


@pytest.mark.parametrize("factor,ok", EDGES)
@pytest.mark.parametrize("kind", ("cell_rise", "fall_transition", "rise_power"))
def test_table_tolerance_edges_on_real_file(bench, tmp_path, kind, factor, ok):
    lib, sims = bench
    sim = _sim_of(sims, kind, 2, 2, lib)
    path = tmp_path / lib.name
    path.write_text(set_table_value(lib.read_text(), kind, 2, 2, sim * factor))
    _, lines = run_check(path, sims)
    ln = line_of(lines, kind, "A->Y [2][2]")
    assert ln.startswith("ok") == ok, ln


@pytest.mark.parametrize("factor,ok", EDGES)
@pytest.mark.parametrize("attr", ("rise_capacitance", "fall_capacitance", "capacitance"))
def test_capacitance_tolerance_edges_on_real_file(bench, tmp_path, attr, factor, ok):
    """The pin value is checked against each simulated point: just inside means inside for the
    point farthest away, just outside means outside for the nearest one."""
    lib, sims = bench
    pts = sims["cells"]["swalt_inv_1"]["arcs"][("A", "Y")].values()
    vals = [f[attr] if attr != "capacitance" else (f["rise_capacitance"] + f["fall_capacitance"]) / 2
            for f in pts]
    far = min(vals) if factor > 1 else max(vals)
    near = max(vals) if factor > 1 else min(vals)
    path = tmp_path / lib.name
    path.write_text(set_attr(lib.read_text(), attr, (far if ok else near) * factor))
    _, lines = run_check(path, sims)
    got = [ln for ln in lines if ln.startswith(("ok ", "FAIL ")) and f" {attr} " in ln]
    assert len(got) == len(vals)
    if ok:
        assert all(ln.startswith("ok") for ln in got), got
    else:
        assert any(ln.startswith("FAIL") for ln in got), got


@pytest.mark.parametrize("factor,ok", EDGES)
@pytest.mark.parametrize("when", ("!A", "A"))
def test_leakage_tolerance_edges_on_real_file(bench, tmp_path, when, factor, ok):
    lib, sims = bench
    (state,) = [tuple(sorted(s.items())) for s in boolexpr.states(["A"]) if boolexpr.parse(when)(s)]
    sim = sims["cells"]["swalt_inv_1"]["leak"][state]["gnd_w"] / 1e-9   # files use 1nW
    assert liberty.read(lib).need("leakage_power_unit") == "1nW"
    path = tmp_path / lib.name
    path.write_text(set_leak(lib.read_text(), when, sim * factor))
    _, lines = run_check(path, sims)
    ln = line_of(lines, "leakage", f"when {when} ")
    assert ln.startswith("ok") == ok, ln


# ---------------------------------------------------------------- tolerance edges, numbers
@pytest.mark.parametrize("sim", (0.1187, 0.0026849, 2.0e-4, 0.4750, -0.0127))   # time, cap, leakage, power
@pytest.mark.parametrize("factor,ok", EDGES)
def test_ratio_edges(sim, factor, ok):
    assert compare.judge(sim * factor, sim)[0] == ok


def test_power_floor_value():
    # 3 % of C_min * V^2 / 2 at the smallest load, 0.5 fF, and 1.8 V: 2.43e-5 pJ
    assert compare.power_floor(0.0005, 1.8) == pytest.approx(0.03 * 0.0005 * 1.8 ** 2 / 2)
    assert compare.power_floor(0.0005, 1.8) == pytest.approx(2.43e-5)


@pytest.mark.parametrize("sim", (0.0, 2e-6, -3e-6))                  # fall_power near its zero crossing
@pytest.mark.parametrize("share,ok", ((0.99, True), (1.01, False), (-0.99, True), (-1.01, False)))
def test_power_floor_edges(sim, share, ok):
    floor = compare.power_floor(0.0005, 1.8)
    assert compare.REL * abs(sim) < floor            # the floor, not the ratio, sets the limit here
    assert compare.judge(sim + share * floor, sim, floor)[0] == ok


def test_no_floor_for_other_kinds():
    # without a floor a near-zero figure is held to 3 % of itself: 3e-6 off 1e-4 fails
    assert not compare.judge(1.03e-4 + 1e-7, 1e-4)[0]
    assert compare.judge(1.0299e-4, 1e-4)[0]


# ---------------------------------------------------------------- the bench's own reader and corner
def test_reader_and_corner_names():
    assert parse_name("ff_n40C_1v95") == ("ff", -40.0, 1.95)
    assert parse_name("tt_025C_1v80") == ("tt", 25.0, 1.8)
    assert parse_name("ss_100C_1v60") == ("ss", 100.0, 1.6)
    with pytest.raises(liberty.LibertyError):
        parse_name("typical")
    f = boolexpr.parse("!A & (B | C')")
    assert f({"A": 0, "B": 0, "C": 0}) == 1 and f({"A": 1, "B": 1, "C": 0}) == 0
    assert boolexpr.parse("A B")({"A": 1, "B": 0}) == 0 and boolexpr.parse("A ^ B")({"A": 1, "B": 0}) == 1


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_name_disagreeing_with_file_is_refused(tmp_path, corner):
    text = (VIEWLIB / f"{corner}.lib").read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(re.sub(r"(operating_conditions \([^)]*\) \{\s*process : \S+\s*temperature : )([-\d.]+)",
                          lambda m: m.group(1) + str(float(m.group(2)) + 10), text))
    with pytest.raises(liberty.LibertyError, match="temperature"):
        libcheck.measure.Plan(bad)


def test_make_libcheck_end_to_end():
    """The make target on the committed tt file, through the command line: the record of make's run
    and the report it printed."""
    r = rec("libcheck", "swalt_tt_025C_1v80")
    (report,) = [ROOT / k for k in r.outputs if k.endswith("report.txt")]
    out = report.read_text()
    print(out[-3000:])
    assert "worst per entry type" in out
    assert r.passed and out.rstrip().splitlines()[-1].startswith("libcheck: PASS"), out[-3000:]


# ---------------------------------------------------------------- the arc gate: max(5 %, 2 ps)
def recorded_arc(lib, points):
    """make's arc step on `lib`: one run holding the centre and --also 0,0; each point judged alone."""
    r, sims = recorded_sims("arc", lib)
    assert r.data["also"] == [[0, 0]], r.data["also"]
    return lib, {pt: sims for pt in points}


@pytest.fixture(scope="module")
def arc_sims():
    return recorded_arc(VIEWLIB / "swalt_tt_025C_1v80.lib", ((2, 2), (0, 0)))


def _arc_case(arc_sims, tmp_path, point, table_of):
    lib, sims = arc_sims
    s = sims[point]
    sim = _sim_of(s, "cell_rise", *point, lib)
    table = table_of(sim)
    path = tmp_path / lib.name
    path.write_text(set_table_value(lib.read_text(), "cell_rise", *point, table))
    lines = []
    fails = arc.check(path, s, point, out=lines.append)
    return sim, table, fails, lines


@pytest.mark.parametrize("table_of,ok", (
    (lambda s: s / (1 - 0.0499), True), (lambda s: s / (1 - 0.0501), False),    # table above the simulation
    (lambda s: s / (1 + 0.0499), True), (lambda s: s / (1 + 0.0501), False)))   # table below
def test_arc_5_percent_edges(arc_sims, tmp_path, table_of, ok):
    sim, table, fails, lines = _arc_case(arc_sims, tmp_path, (2, 2), table_of)
    assert 0.05 * table > 0.002, "5 % must be the larger limit at [2][2]"
    assert (fails == []) == ok, lines


@pytest.fixture(scope="module")
def arc_sims_ff():
    # 2 ps binds only below 40 ps: the ff corner's fastest entry ([0][0], about 31 ps) is one.
    return recorded_arc(VIEWLIB / "swalt_ff_n40C_1v95.lib", ((0, 0),))


@pytest.mark.parametrize("delta_ps,ok", ((1.99, True), (2.01, False), (-1.99, True), (-2.01, False)))
def test_arc_2_ps_edges(arc_sims_ff, tmp_path, delta_ps, ok):
    sim, table, fails, lines = _arc_case(arc_sims_ff, tmp_path, (0, 0), lambda s: s + delta_ps * 1e-3)
    assert 0.05 * max(table, sim) < 0.002, "2 ps must be the larger limit at [0][0]"
    assert (fails == []) == ok, lines


def test_arc_judge_numbers():
    assert arc.judge(0.1, 0.1 * 1.0499, 1e-9)[0] and not arc.judge(0.1, 0.1 + 0.1 * 0.0501, 1e-9)[0]
    assert arc.judge(0.02, 0.02 + 0.00199, 1e-9)[0] and not arc.judge(0.02, 0.02 - 0.00201, 1e-9)[0]


def test_simulations_round_trip_through_json():
    """What make's libcheck and arc steps keep in their records: every key the judgement reads (plan,
    arcs by (related, output), points by (slew, load), leakage by input state) and every float, exact."""
    import json
    sims = {"plan": ("tt_025C_1v80", "tt", 25.0, 1.8, (1e-9, 1e-9, 1e-12), (0.5, 0.2, (0.1 / 3, 1))),
            "corner": "tt_025C_1v80 (tt models, 25 C, 1.8 V)",
            "cells": {"swalt_inv_1": {
                "leak": {(("A", 0),): {"gnd_w": 2.0181e-16 / 3, "sup_w": 1e-16}, (("A", 1),): {"gnd_w": 4.75e-13}},
                "arcs": {("A", "Y"): {(0.01, 0.0005): {"sense": "negative_unate", "cell_rise": 0.1 / 7},
                                      (0.15, 0.007): {"sense": "negative_unate", "cell_rise": 2 / 3}}}}}}
    back = libcheck.measure.from_json(json.loads(json.dumps(libcheck.measure.to_json(sims))))
    assert back == sims
    assert back["cells"]["swalt_inv_1"]["arcs"][("A", "Y")][(0.15, 0.007)]["cell_rise"] == 2 / 3
    assert back["cells"]["swalt_inv_1"]["leak"][(("A", 0),)]["gnd_w"] == 2.0181e-16 / 3
