"""The independent Liberty bench (characterisation/libcheck.py) and the arc gate built on it (arc.py).

Real simulations run once per Liberty file, in make's libcheck and arc steps, and are kept in their
records (measure.to_json): every committed view, and the bench's own case file
tests/cases/libbench_tt_025C_1v80.lib (nand2 with an arc sensitised by `when`, nor2 and st6 with
max_capacitance below the default, the stuck tist_k5 without timing; tests/cases/libbench_case.py).
Every damage is applied to a copy of a file in the test's tmp_path and judged against those
simulations, since the damage is on the Liberty, not the netlist. Two tests simulate: the stuck cell
given a timing arc (the bench must find by simulation that it does not switch) and the inverter
claiming not to switch (it must find that it does), a handful of decks each.
Every limit is tested with numbers on its rule and, for each kind, on an edited real file.
"""
import functools
import json
import math
import re
import sys

import pytest

from conftest import ROOT, rec

CHAR = ROOT / "characterisation"
sys.path.insert(0, str(CHAR))
import arc  # noqa: E402
import libcheck  # noqa: E402
from libbench import boolexpr, compare, fit, liberty, measure, plan  # noqa: E402
from libbench.corner import parse_name  # noqa: E402

VIEWLIB = ROOT / "views" / "lib"
CASEDIR = ROOT / "tests" / "cases"
VIEWS = sorted(VIEWLIB.glob("swalt_*.lib"))
CASES = sorted(CASEDIR.glob("libbench_*.lib"))
FILES = VIEWS + CASES
CASE = CASEDIR / "libbench_tt_025C_1v80.lib"
PEXDIR = ROOT / "build" / "signoff"


def ids(paths):
    return [p.stem for p in paths]


# ---------------------------------------------------------------- editing a Liberty text
def close_of(text, brace):
    """Index just past the '}' that closes the '{' at `brace`."""
    depth = 0
    for k in range(brace, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return k + 1
    raise AssertionError("unbalanced braces")


def groups(text, kind, name=None, start=0, end=None):
    """(start, end) of every `kind (name) { ... }` group inside text[start:end]."""
    end = len(text) if end is None else end
    arg = re.escape(name) if name is not None else r"[^)]*"
    out = []
    for m in re.finditer(rf"\b{kind}\s*\(\s*{arg}\s*\)\s*\{{", text[start:end]):
        s = start + m.start()
        out.append((s, close_of(text, start + m.end() - 1)))
    return out


def cell_span(text, cell):
    (span,) = groups(text, "cell", cell)
    return span


def edit_cell(text, cell, fn):
    s, e = cell_span(text, cell)
    return text[:s] + fn(text[s:e]) + text[e:]


def arc_group(text, kind, rel):
    """(start, end) of the timing / internal_power group of related pin `rel` in a cell's text."""
    got = [(s, e) for s, e in groups(text, kind) if re.search(rf'related_pin\s*:\s*"{rel}"', text[s:e])]
    assert len(got) == 1, (kind, rel, len(got))
    return got[0]


def _table_block(text, kind, nth=0):
    """(start, end) of the values(...) body of the nth `kind` table."""
    ms = list(re.finditer(rf"\b{kind}\s*\([^)]*\)\s*\{{[^}}]*?values\s*\((.*?)\);", text, re.S))
    assert len(ms) > nth, f"no {kind} table"
    return ms[nth].span(1)


def swap_tables(text, a, b):
    (a0, a1), (b0, b1) = _table_block(text, a), _table_block(text, b)
    va, vb = text[a0:a1], text[b0:b1]
    if a0 < b0:
        return text[:a0] + vb + text[a1:b0] + va + text[b1:]
    return text[:b0] + va + text[b1:a0] + vb + text[a1:]


def scale_table(text, kind, factor):
    s, e = _table_block(text, kind)
    body = re.sub(r"-?\d[\d.]*(?:e[-+]?\d+)?", lambda m: f"{float(m.group(0)) * factor:.6g}", text[s:e])
    return text[:s] + body + text[e:]


def set_table_value(text, kind, i, j, value, nth=0):
    s, e = _table_block(text, kind, nth)
    rows = re.findall(r'"([^"]*)"', text[s:e])
    nums = [x.strip() for x in rows[i].split(",")]
    nums[j] = f"{value:.12g}"
    body = text[s:e].replace(f'"{rows[i]}"', '"' + ", ".join(nums) + '"', 1)
    return text[:s] + body + text[e:]


def set_attr(text, attr, value, nth=0):
    """The nth `attr : x;` set to value (a number, or text written as is)."""
    ms = list(re.finditer(rf"(\b{attr}\s*:\s*)([^;\n]+);", text))
    m = ms[nth]
    v = value if isinstance(value, str) else f"{value:.17g}"
    return text[:m.start(2)] + v + text[m.end(2):]


def get_attr(text, attr, nth=0):
    return float(re.findall(rf"\b{attr}\s*:\s*([-\d.e+]+);", text)[nth])


def set_leak(text, when, value):
    new, n = re.subn(rf'(when\s*:\s*"{re.escape(when)}";\s*value\s*:\s*)([-\d.e+]+)',
                     lambda m: f"{m.group(1)}{value:.12g}", text, count=1)
    assert n == 1, when
    return new


def swap_leak_states(text, a=0, b=1):
    whens = re.findall(r'when\s*:\s*"([^"]*)";\s*value', text)
    wa, wb = whens[a], whens[b]
    text = text.replace(f'when : "{wa}";\n      value', "when : \0;\n      value", 1)
    text = text.replace(f'when : "{wb}";\n      value', f'when : "{wa}";\n      value', 1)
    return text.replace("when : \0;\n      value", f'when : "{wb}";\n      value', 1)


def flip_sense(text):
    m = re.search(r"timing_sense\s*:\s*(\w+)", text)
    other = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}[m.group(1)]
    return text[:m.start(1)] + other + text[m.end(1):]


def drop_line(text, pattern):
    new, n = re.subn(rf"\n[ \t]*{pattern}[^\n]*", "", text, count=1)
    assert n == 1, pattern
    return new


# ---------------------------------------------------------------- simulations, once per file (make)
@functools.lru_cache(maxsize=None)
def _recorded(step, path):
    r = rec(step, path.stem)
    return r, measure.from_json(r.data["sims"]) if r.data["sims"] else None


def recorded_sims(step, lib):
    """The simulations make's `step` (libcheck or arc) made of the file `lib`."""
    r, sims = _recorded(step, lib)
    nets = measure.netlists(lib, PEXDIR, timed_only=step == "arc")
    want = {str(lib.relative_to(ROOT))} | {str(n.relative_to(ROOT)) for n in nets}
    assert want <= set(r.inputs), sorted(want - set(r.inputs))
    assert sims, f"{step}/{lib.stem} kept no simulations"
    return r, sims


def sims_of(lib):
    return recorded_sims("libcheck", lib)[1]


@pytest.fixture(scope="module", params=FILES, ids=ids(FILES))
def bench(request):
    return request.param, sims_of(request.param)


def run_check(path, sims):
    lines = []
    fails = libcheck.check(path, sims, out=lines.append)
    return fails, lines


def judged(lines):
    return [ln for ln in lines if ln.startswith(("ok ", "FAIL "))]


def of_kind(lines, kind):
    return [ln for ln in judged(lines) if ln.split()[1] == kind]


def line_of(lines, kind, where):
    got = [ln for ln in of_kind(lines, kind) if where in ln]
    assert len(got) == 1, (kind, where, got)
    return got[0]


def write(tmp_path, lib, text):
    path = tmp_path / lib.name
    path.write_text(text)
    return path


def cells_of(lib, timed=None):
    p = measure.Plan(lib)
    return [cp for cp in p.cells if timed is None or cp.timed == timed]


def files_with(cell, timed=True):
    return [f for f in FILES if any(cp.name == cell and cp.timed == timed for cp in cells_of(f))]


def first_arc(lib):
    """(cell plan, arc) of the first timed cell's first arc, and its timing / internal_power groups."""
    lb = liberty.read(lib)
    cp = cells_of(lib, timed=True)[0]
    cell = lb.one("cell", cp.name)
    pin, t = [(p, t) for p in cell.groups("pin") for t in p.groups("timing")][0]
    rel = t.need("related_pin")
    (ip,) = [g for g in pin.groups("internal_power") if g.get("related_pin") == rel]
    return lb, cp, (rel, pin.name), t, ip


def sim_at(lib, sims, kind, i, j):
    """(simulated value, slew, load) at [i][j] of the first arc's `kind` table (its own indices)."""
    lb, cp, arcname, t, ip = first_arc(lib)
    tab = (t if kind in plan.DELAY_TABLES else ip).one(kind)
    s_idx, l_idx, _ = liberty.axes(lb, tab)
    return sims["cells"][cp.name]["arcs"][arcname][(s_idx[i], l_idx[j])][kind], s_idx[i], l_idx[j]


# ---------------------------------------------------------------- every file as make checked it
UNMET = ROOT / "UNMET.md"


def test_unchanged_committed_file_passes(bench):
    """make's verdict on the file, and the same verdict from the recorded simulations (the record
    keeps every figure the judgement needs). A figure UNMET.md names as not yet met for this file is
    still judged and printed, and reported as expected to fail; nothing else may fail."""
    lib, sims = bench
    r = rec("libcheck", lib.stem)
    expected = {tuple(e) for e in r.data.get("expected", [])}
    assert expected == libcheck.expected_failures(UNMET, lib.stem), (expected, "UNMET.md changed since make")
    fails, lines = run_check(lib, sims)
    print("\n".join(lines))
    unexpected, hit, stale = libcheck.judge_expected(fails, expected)
    assert not unexpected and not stale, "\n".join(unexpected) + f"\nnamed, yet passing: {stale}"
    assert len(judged(lines)) == r.counts["figures"] and r.counts["figures"] > 40, r.counts
    if hit:
        assert not r.passed and r.counts["failed"] == len(hit), r.counts
        pytest.xfail("named in UNMET.md as not yet met: " + "; ".join(fails))
    assert r.passed and r.counts["failed"] == 0, r.counts


FAIL_LINE = "FAIL fall_power        swalt_inv_1 A->Y [0][0]            liberty -3.4e-06 simulated -3.29e-06 ratio 1.035"


@pytest.mark.parametrize("fails,named,want", (
    ([FAIL_LINE], {("fall_power", "swalt_inv_1 A->Y [0][0]")}, ([], 1, 0)),           # named and failing
    ([], {("fall_power", "swalt_inv_1 A->Y [0][0]")}, ([], 0, 1)),                    # named, yet passing
    ([FAIL_LINE], set(), ([FAIL_LINE], 0, 0)),                                         # failing, not named
    ([FAIL_LINE], {("fall_power", "swalt_inv_1 A->Y [0][4]")}, ([FAIL_LINE], 0, 1)),  # another point named
    ([FAIL_LINE], {("rise_power", "swalt_inv_1 A->Y [0][0]")}, ([FAIL_LINE], 0, 1)),  # another kind named
))
def test_expected_failures_are_exactly_the_named_ones(fails, named, want):
    """Only a figure UNMET.md names is expected to fail; a named figure that passes is an error too (its
    row must go)."""
    unexpected, hit, stale = libcheck.judge_expected(fails, named)
    assert (unexpected, len(hit), len(stale)) == want


def test_expected_failures_are_read_from_unmet(tmp_path):
    f = tmp_path / "UNMET.md"
    f.write_text("| a | b | `libcheck swalt_x: fall_power swalt_inv_1 A->Y  [0][0]`; `libcheck swalt_y: leakage c when A` | c |\n")
    assert libcheck.expected_failures(f, "swalt_x") == {("fall_power", "swalt_inv_1 A->Y [0][0]")}
    assert libcheck.expected_failures(f, "swalt_y") == {("leakage", "c when A")}
    assert libcheck.expected_failures(f, "swalt_z") == set() and libcheck.expected_failures(None, "swalt_x") == set()


def test_every_cell_is_checked(bench):
    """Every cell with pins is planned and judged: timed cells by their tables, the others by their
    claim not to switch; the tap alone has nothing to simulate."""
    lib, sims = bench
    p = measure.Plan(lib)
    assert not p.unplanned, p.unplanned
    _, lines = run_check(lib, sims)
    for cp in p.cells:
        kinds = {"cell_rise", "rise_power", "timing_sense", "leakage"} if cp.timed else \
            {"noswitch_attr", "oscillator", "rise_capacitance", "fall_capacitance", "leakage", "op_level",
             "when_coverage"} if cp.oscillator else {"noswitch", "noswitch_attr", "rise_capacitance", "leakage"}
        seen = {ln.split()[1] for ln in judged(lines) if f" {cp.name} " in ln}
        assert kinds <= seen, (cp.name, kinds - seen)
    assert all(c in ("swalt_tap",) for c in p.bare), p.bare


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
    "cell_leakage_power doubled": (lambda t: set_attr(t, "cell_leakage_power", 2 * get_attr(t, "cell_leakage_power")),
                                   ("cell_leakage",)),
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
    fails, lines = run_check(write(tmp_path, lib, bad), sims)
    print(f"{damage}: {len(fails)} failing figure(s), first: {fails[:1]}")
    for k in kinds:
        assert any(f"FAIL {k} " in f for f in fails), (damage, k, fails)


BLOCK_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


def corner_of(lib):
    return lib.stem.split("_", 1)[1]


def test_limit_against_spec(bench, tmp_path, monkeypatch):
    """At a block corner default_max_* must equal the spec's [limits]; a spec with another limit fails the
    file. At a low-supply corner the spec's [limits] do not apply: the same spec changes nothing."""
    lib, sims = bench
    spec = (ROOT.parent / "shared" / "spec" / "swalt.toml").read_text()
    other = tmp_path / "spec.toml"
    other.write_text(re.sub(r"max_transition_ns\s*=\s*[\d.]+", "max_transition_ns  = 1.4", spec))
    monkeypatch.setenv("SWALT_SPEC", str(other))
    fails, _ = run_check(lib, sims)
    if corner_of(lib) in BLOCK_CORNERS:
        assert any("FAIL limit" in f and "default_max_transition" in f for f in fails), fails
    else:
        assert not [f for f in fails if "limit" in f], fails


LOW_VIEWS = [v for v in VIEWS if corner_of(v) not in BLOCK_CORNERS]


@pytest.mark.parametrize("lib", LOW_VIEWS, ids=ids(LOW_VIEWS))
@pytest.mark.parametrize("attr", ("default_max_transition", "default_max_capacitance", "default_max_fanout"))
def test_low_supply_file_states_its_own_limits(lib, attr, tmp_path):
    """A low-supply file must state each default_max_* itself, a positive number: removed, or 0, fails."""
    sims = sims_of(lib)
    text = lib.read_text()
    gone = re.sub(rf"^\s*{attr} : [^;]*;\n", "", text, count=1, flags=re.M)
    zero = re.sub(rf"^(\s*{attr} : )[^;]*;", r"\g<1>0;", text, count=1, flags=re.M)
    assert gone != text and zero != text
    fails, _ = run_check(write(tmp_path, lib, gone), sims)
    assert any(attr in f and "missing" in f for f in fails), fails
    fails, _ = run_check(write(tmp_path, lib, zero), sims)
    assert any(f.startswith("FAIL limit") and attr in f for f in fails), fails


def test_a_corner_the_spec_does_not_ship_is_refused(tmp_path, monkeypatch):
    """A file whose corner is not among the spec's lib corners fails, whatever its figures."""
    lib = VIEWLIB / "swalt_tt_025C_0v20.lib"
    sims = sims_of(lib)
    spec = (ROOT.parent / "shared" / "spec" / "swalt.toml").read_text()
    other = tmp_path / "spec.toml"
    other.write_text(spec.replace('name = "tt_025C_0v20"', 'name = "tt_025C_0v21"'))
    monkeypatch.setenv("SWALT_SPEC", str(other))
    fails, _ = run_check(lib, sims)
    assert any("not one of the spec's lib corners" in f for f in fails), fails


def test_simulations_of_another_plan_are_refused(bench, tmp_path):
    lib, sims = bench
    path = write(tmp_path, lib, lib.read_text().replace("slew_upper_threshold_pct_rise : 80",
                                                        "slew_upper_threshold_pct_rise : 70"))
    fails, _ = run_check(path, sims)
    assert any("planned from a different file" in f for f in fails), fails


# ---------------------------------------------------------------- tolerance edges, real file
SHARES = ((0.99, True), (1.01, False), (-0.99, True), (-1.01, False))   # of the tolerance, each side


@pytest.mark.parametrize("share,ok", SHARES)
@pytest.mark.parametrize("kind", ("cell_rise", "fall_transition", "rise_power", "fall_power"))
@pytest.mark.parametrize("point", ((2, 2), (0, 0)))
def test_table_tolerance_edges_on_real_file(bench, tmp_path, kind, point, share, ok):
    """One entry of the first arc moved to just inside / just past its tolerance, each side; the
    tolerance at that point is 3 % of the simulation, or for energy the floor of the table's own
    smallest load where that is larger."""
    lib, sims = bench
    sim, s, c = sim_at(lib, sims, kind, *point)
    lb, cp, (rel, out), t, ip = first_arc(lib)
    floor = compare.time_floor(1e-9)
    if kind in plan.POWER_TABLES:
        floor = compare.power_floor(min(liberty.axes(lb, ip.one(kind))[1]), cp.vdd)
    tol = max(compare.REL * abs(sim), floor)
    text = edit_cell(lib.read_text(), cp.name, lambda x: set_table_value(x, kind, *point, sim + share * tol))
    _, lines = run_check(write(tmp_path, lib, text), sims)
    ln = line_of(lines, kind, f"{cp.name} {rel}->{out} [{point[0]}][{point[1]}]")
    assert ln.startswith("ok") == ok, ln


def test_power_floor_from_each_tables_own_load_index():
    """The case's nand2 A->Y power tables start at 0.001 pF, its delay tables and B->Y at 0.0005 pF:
    each power figure's floor comes from its own table, and its points from its own indices."""
    sims = sims_of(CASE)
    _, lines = run_check(CASE, sims)
    fa = compare.power_floor(0.001, 1.8)
    fb = compare.power_floor(0.0005, 1.8)
    a = [ln for ln in of_kind(lines, "rise_power") if "swalt_nand2_1 A->Y" in ln]
    b = [ln for ln in of_kind(lines, "rise_power") if "swalt_nand2_1 B->Y" in ln]
    assert len(a) == 5 and all(f"floor {fa:.3g}" in ln for ln in a), a
    assert len(b) == 5 and all(f"floor {fb:.3g}" in ln for ln in b), b
    pts = sims["cells"]["swalt_nand2_1"]["arcs"][("A", "Y")]
    assert (0.01, 0.001) in pts and (0.01, 0.0005) in pts          # power and delay tables' own corners
    assert (0.01, 0.001) not in sims["cells"]["swalt_nand2_1"]["arcs"][("B", "Y")]


def test_per_cell_plan(tmp_path):
    """An index edited in one cell refuses that cell's simulations and no other's."""
    text = CASE.read_text()
    bad = edit_cell(text, "swalt_nand2_1", lambda x: x.replace('index_2 ("0.001,', 'index_2 ("0.0011,', 1))
    assert bad != text
    fails, _ = run_check(write(tmp_path, CASE, bad), sims_of(CASE))
    assert any("swalt_nand2_1: the simulations were planned from a different file" in f for f in fails), fails
    assert all("swalt_nand2_1" in f for f in fails), fails


@pytest.mark.parametrize("factor,ok", ((1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False)))
@pytest.mark.parametrize("attr", ("rise_capacitance", "fall_capacitance", "capacitance"))
@pytest.mark.parametrize("lib", FILES, ids=ids(FILES))
def test_capacitance_tolerance_edges_on_real_file(tmp_path, lib, attr, factor, ok):
    """Every input pin of every cell (timed: each point of the pin's first arc; without timing: its
    one run): just inside for the point farthest away passes, just outside for the nearest fails."""
    sims = sims_of(lib)
    text = lib.read_text()
    for cp in cells_of(lib):
        res = sims["cells"][cp.name]
        for pin in cp.inputs:
            if cp.timed:
                (arc0,) = [a for a in cp.arcs if a[0] == pin][:1]
                pts = list(res["arcs"][arc0].values())
            elif cp.oscillator:
                pts = [res["osc"][pin]]
            else:
                pts = [res["edges"][cp.caps[pin]]]
            vals = [f[attr] if attr != "capacitance" else (f["rise_capacitance"] + f["fall_capacitance"]) / 2
                    for f in pts]
            far = min(vals) if factor > 1 else max(vals)
            near = max(vals) if factor > 1 else min(vals)

            def edit(x, pin=pin, v=(far if ok else near) * factor):
                s, e = groups(x, "pin", pin)[0]
                return x[:s] + set_attr(x[s:e], attr, v) + x[e:]
            bad = edit_cell(text, cp.name, edit)
            _, lines = run_check(write(tmp_path, lib, bad), sims)
            got = [ln for ln in of_kind(lines, attr) if f" {cp.name} {pin} (" in ln]
            assert len(got) == len(vals), got
            assert all(ln.startswith("ok") for ln in got) if ok else any(ln.startswith("FAIL") for ln in got), got


@pytest.mark.parametrize("share,ok", SHARES)
@pytest.mark.parametrize("lib", FILES, ids=ids(FILES))
def test_leakage_tolerance_edges_on_real_file(tmp_path, lib, share, ok):
    """Every when state of every cell, and cell_leakage_power against the mean, moved to just inside /
    just past its tolerance: 3 % of the simulation, or the leakage floor where that is larger (the aA
    states at ff)."""
    sims = sims_of(lib)
    assert liberty.read(lib).need("leakage_power_unit") == "1nW"
    floor = compare.leak_floor(1e-9)
    tol = lambda sim: max(compare.REL * abs(sim), floor)
    text = lib.read_text()
    floored = 0
    for cp in cells_of(lib):
        res = sims["cells"][cp.name]
        vals = []
        for when, ins, held in cp.leak:
            sim = res["leak"][(plan.items(ins), plan.items(held))]["sup_w"] / 1e-9
            vals.append(sim)
            floored += tol(sim) == floor
            bad = edit_cell(text, cp.name, lambda x: set_leak(x, when, sim + share * tol(sim)))
            _, lines = run_check(write(tmp_path, lib, bad), sims)
            ln = line_of(lines, "leakage", f"{cp.name} when {when} ")
            assert ln.startswith("ok") == ok, ln
        mean = sum(vals) / len(vals)
        bad = edit_cell(text, cp.name, lambda x: set_attr(x, "cell_leakage_power", mean + share * tol(mean)))
        _, lines = run_check(write(tmp_path, lib, bad), sims)
        ln = line_of(lines, "cell_leakage", f"{cp.name} (mean")
        assert ln.startswith("ok") == ok, ln
    # the floor sets the limit only on the aA states of the ff file and the sub-fW ones at 60 mV
    assert (floored > 0) == ("ff_n40C" in lib.name or "0v06" in lib.name), floored


# ---------------------------------------------------------------- tolerance edges, numbers
EDGES = ((1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False))


@pytest.mark.parametrize("sim", (0.1187, 0.0026849, 2.0e-4, 0.4750, -0.0127))   # time, cap, leakage, power
@pytest.mark.parametrize("factor,ok", EDGES)
def test_ratio_edges(sim, factor, ok):
    assert compare.judge(sim * factor, sim)[0] == ok


def test_power_floor_value():
    # 3 % of C_min * V^2 / 2 at the smallest load, 0.5 fF, and 1.8 V: 2.43e-5 pJ
    assert compare.power_floor(0.0005, 1.8) == pytest.approx(0.03 * 0.0005 * 1.8 ** 2 / 2)
    assert compare.power_floor(0.0005, 1.8) == pytest.approx(2.43e-5)


@pytest.mark.parametrize("sim", (0.0, 2e-6, -3e-6))                  # fall_power near its zero crossing
@pytest.mark.parametrize("share,ok", SHARES)
def test_power_floor_edges(sim, share, ok):
    floor = compare.power_floor(0.0005, 1.8)
    assert compare.REL * abs(sim) < floor            # the floor, not the ratio, sets the limit here
    assert compare.judge(sim + share * floor, sim, floor)[0] == ok


def test_time_floor_value():
    # 0.05 ps in the file's time unit: 5e-5 in a 1ns file, 0.05 in a 1ps file
    assert compare.time_floor(1e-9) == pytest.approx(5e-5)
    assert compare.time_floor(1e-12) == pytest.approx(0.05)


@pytest.mark.parametrize("sim", (0.00036, 0.0, -0.0004))            # a delay near its zero crossing (ns)
@pytest.mark.parametrize("share,ok", SHARES)
def test_time_floor_edges(sim, share, ok):
    floor = compare.time_floor(1e-9)
    assert compare.REL * abs(sim) < floor            # the floor, not the ratio, sets the limit here
    assert compare.judge(sim + share * floor, sim, floor)[0] == ok


def test_time_floor_gives_way_to_the_ratio():
    """Away from zero (any delay above 1.7 ps) 3 % is the larger: a delay halved still fails."""
    floor = compare.time_floor(1e-9)
    assert compare.REL * 0.0017 > floor
    assert not compare.judge(0.05, 0.1, floor)[0] and not compare.judge(0.0103 * 1.001, 0.01, floor)[0]


def test_no_floor_for_other_kinds():
    # without a floor a near-zero figure is held to 3 % of itself: 3e-6 off 1e-4 fails
    assert not compare.judge(1.03e-4 + 1e-7, 1e-4)[0]
    assert compare.judge(1.0299e-4, 1e-4)[0]


@pytest.mark.parametrize("limit", (1.5, 0.9, 0.07))
def test_limit_rules_numbers(limit):
    """max_transition 3 % above the limit at most; near the limit: at least 90 % of it; a rail
    reached within 10 % of VDD; settled: drift at most 1 % of VDD."""
    assert compare.within_limit(1.0299 * limit, limit) and not compare.within_limit(1.0301 * limit, limit)
    assert compare.near_limit(0.9001 * limit, limit) and not compare.near_limit(0.8999 * limit, limit)
    assert compare.reaches(0.0999 * limit, limit) and not compare.reaches(0.1001 * limit, limit)
    assert compare.settled(0.0099 * limit, limit) and not compare.settled(0.0101 * limit, limit)


@pytest.mark.parametrize("limit", (1.5, 0.1, 0.048))
def test_pin_limit_and_fit_numbers(limit):
    """A pin's limit at most the default, no margin; a table's last index the pin's limit exactly:
    equal passes, the next float either way fails (above only for the pin limit)."""
    up, down = math.nextafter(limit, math.inf), math.nextafter(limit, 0)
    assert compare.not_above(limit, limit) and compare.not_above(down, limit) and not compare.not_above(up, limit)
    assert compare.same(limit, limit) and not compare.same(up, limit) and not compare.same(down, limit)


# ---------------------------------------------------------------- limits and table fit, real file
def _pin_edit(text, cell, pin, attr, value):
    def edit(x):
        s, e = groups(x, "pin", pin)[0]
        return x[:s] + set_attr(x[s:e], attr, value) + x[e:]
    return edit_cell(text, cell, edit)


@pytest.mark.parametrize("lib", FILES, ids=ids(FILES))
@pytest.mark.parametrize("attr,default", fit.PIN_LIMITS)
@pytest.mark.parametrize("up,ok", ((0, True), (1, False)))
def test_pin_limit_edges_on_real_file(tmp_path, lib, attr, default, up, ok):
    """A pin's own limit equal to the default passes; the next float above fails."""
    text = lib.read_text()
    d = liberty.read(lib).num(default)
    cp = cells_of(lib)[0]
    pin = cp.outputs[0]
    v = math.nextafter(d, math.inf) if up else d
    _, lines = run_check(write(tmp_path, lib, _pin_edit(text, cp.name, pin, attr, v)), sims_of(lib))
    ln = line_of(lines, "pin_limit", f"{cp.name} {pin} {attr}")
    assert ln.startswith("ok") == ok, ln


@pytest.mark.parametrize("lib", FILES, ids=ids(FILES))
@pytest.mark.parametrize("which", ("slew", "load"))
@pytest.mark.parametrize("step", (0, -1, 1))
def test_table_fit_edges_on_real_file(tmp_path, lib, which, step):
    """Each table's last slew index is the related input's max_transition, its last load index the
    output's max_capacitance: equal passes, one float off either way fails (every table of the arc)."""
    lb, cp, (rel, out), t, ip = first_arc(lib)
    pin, attr = (rel, "max_transition") if which == "slew" else (out, "max_capacitance")
    d = fit.limit(lb, lb.one("cell", cp.name).one("pin", pin), attr)
    v = d if step == 0 else math.nextafter(d, step * math.inf)
    _, lines = run_check(write(tmp_path, lib, _pin_edit(lib.read_text(), cp.name, pin, attr, v)), sims_of(lib))
    got = [ln for ln in of_kind(lines, "table_fit") if f"{cp.name} {rel}->{out} " in ln and f" {which} " in ln]
    assert len(got) == 6, got
    assert all(ln.startswith("ok") for ln in got) if step == 0 else all(ln.startswith("FAIL") for ln in got), got


def _largest_transition(sims, cp, out, load=None):
    return max(f[k] for (rel, o), pts in sims["cells"][cp.name]["arcs"].items() if o == out
               for (s, c), f in pts.items() if load is None or c == load
               for k in ("rise_transition", "fall_transition"))


@pytest.mark.parametrize("lib", FILES, ids=ids(FILES))
@pytest.mark.parametrize("factor,ok", ((1.0299, True), (1.0301, False)))
def test_max_transition_edges_on_real_file(tmp_path, lib, factor, ok):
    """Every timed output: max_transition set so that the largest simulated transition is just
    inside / just past 3 % above it."""
    sims = sims_of(lib)
    for cp in cells_of(lib, timed=True):
        for out in {a[1] for a in cp.arcs}:
            top = _largest_transition(sims, cp, out)
            bad = _pin_edit(lib.read_text(), cp.name, out, "max_transition", top / factor)
            _, lines = run_check(write(tmp_path, lib, bad), sims)
            ln = line_of(lines, "max_transition", f"{cp.name} {out} ")
            assert ln.startswith("ok") == ok, ln


LOWERED = [f for f in FILES if any(
    liberty.read(f).one("cell", cp.name).one("pin", o).num("max_capacitance") <
    liberty.read(f).num("default_max_capacitance") for cp in cells_of(f, timed=True) for o in cp.outputs)]


def test_some_file_lowers_max_capacitance():
    assert LOWERED, "no file with a max_capacitance below the default: the 90 % rule untested"


@pytest.mark.parametrize("lib", LOWERED, ids=ids(LOWERED))
@pytest.mark.parametrize("factor,ok", ((0.9001, True), (0.8999, False)))
def test_limit_by_slew_edges_on_real_file(tmp_path, lib, factor, ok):
    """Where max_capacitance is below the default, the largest simulated transition at it is at
    least 90 % of max_transition: max_transition moved to just inside / just past."""
    sims = sims_of(lib)
    lb = liberty.read(lib)
    n = 0
    for cp in cells_of(lib, timed=True):
        for out in cp.outputs:
            cmax = lb.one("cell", cp.name).one("pin", out).num("max_capacitance")
            if cmax >= lb.num("default_max_capacitance"):
                continue
            top = _largest_transition(sims, cp, out, cmax)
            bad = _pin_edit(lib.read_text(), cp.name, out, "max_transition", top / factor)
            _, lines = run_check(write(tmp_path, lib, bad), sims)
            ln = line_of(lines, "limit_by_slew", f"{cp.name} {out} ")
            assert ln.startswith("ok") == ok, ln
            n += 1
    assert n


# ---------------------------------------------------------------- multi-input cells
def test_side_inputs_from_function_and_when():
    p = measure.Plan(CASE)
    nand, nor = p.cell("swalt_nand2_1"), p.cell("swalt_nor2_1")
    assert nand.arcs[("A", "Y")].side == {"B": 1}            # from the function
    assert nand.arcs[("B", "Y")].side == {"A": 1}            # from when : "A"
    assert nor.arcs[("A", "Y")].side == {"B": 0} and nor.arcs[("B", "Y")].side == {"A": 0}
    assert nand.arcs[("A", "Y")].init == {"Y": 1} and nor.arcs[("B", "Y")].init == {"Y": 1}


def test_arc_when_that_does_not_sensitise_is_refused(tmp_path):
    bad = edit_cell(CASE.read_text(), "swalt_nand2_1", lambda x: x.replace('when : "A";\n        sdf_cond',
                                                                            'when : "!A";\n        sdf_cond', 1))
    fails, _ = run_check(write(tmp_path, CASE, bad), sims_of(CASE))
    assert any("swalt_nand2_1" in f and "never depends on B" in f for f in fails), fails


def _table_in(x, group, rel, kind):
    """(start, end) of the values body of `kind` in the `group` of related pin `rel`, in x."""
    g0, g1 = arc_group(x, group, rel)
    s, e = _table_block(x[g0:g1], kind)
    return s + g0, e + g0


def _nand2_swap(text):
    """The table bodies of nand2's A arc and B arc exchanged, all six tables."""
    def edit(x):
        for group, kinds in (("timing", plan.DELAY_TABLES), ("internal_power", plan.POWER_TABLES)):
            for kind in kinds:
                (sa, ea), (sb, eb) = _table_in(x, group, "A", kind), _table_in(x, group, "B", kind)
                assert ea < sb
                x = x[:sa] + x[sb:eb] + x[ea:sb] + x[sa:ea] + x[eb:]
        return x
    return edit_cell(text, "swalt_nand2_1", edit)


NAND2 = files_with("swalt_nand2_1")


@pytest.mark.parametrize("lib", NAND2, ids=ids(NAND2))
def test_nand2_arcs_swapped_are_caught(tmp_path, lib):
    """A's and B's tables exchanged: caught by the table figures, by more than the tolerance."""
    sims = sims_of(lib)
    bad = _nand2_swap(lib.read_text())
    assert bad != lib.read_text()
    fails, lines = run_check(write(tmp_path, lib, bad), sims)
    nand = [ln for ln in judged(lines) if " swalt_nand2_1 " in ln and ln.split()[1] in
            plan.DELAY_TABLES + plan.POWER_TABLES]
    worst = max(nand, key=lambda ln: float(ln.split(" use ")[1].split()[0]))
    use = float(worst.split(" use ")[1].split()[0])
    print(f"{lib.name}: {sum(ln.startswith('FAIL') for ln in nand)} of {len(nand)} nand2 table figures fail; "
          f"worst: {worst}")
    assert use > 1 and all("swalt_nand2_1" in f for f in fails), fails
    for kind in ("cell_rise", "cell_fall", "rise_transition", "rise_power"):
        assert any(f"FAIL {kind} " in f for f in fails), kind
    # the worst entry is off by more than the tolerance itself: |lib - sim| > 3 % of sim, several times
    assert use > 5, worst


def _leak_values(lib, cell):
    return {w: float(v) for w, v in re.findall(r'when\s*:\s*"([^"]*)";\s*value\s*:\s*([-\d.e+]+)',
                                               edit_cell_text(lib.read_text(), cell))}


def edit_cell_text(text, cell):
    s, e = cell_span(text, cell)
    return text[s:e]


@pytest.mark.parametrize("lib", NAND2, ids=ids(NAND2))
def test_leakage_when_states_swapped_are_caught(tmp_path, lib):
    """Two when states of nand2 with different leakages exchanged: the leakage figures fail."""
    vals = _leak_values(lib, "swalt_nand2_1")
    (a, va), (b, vb) = list(vals.items())[:2]
    assert abs(va / vb - 1) > 0.1, vals
    bad = edit_cell(lib.read_text(), "swalt_nand2_1", swap_leak_states)
    fails, _ = run_check(write(tmp_path, lib, bad), sims_of(lib))
    assert any(f"FAIL leakage" in f and f"when {a} " in f for f in fails), fails
    assert any(f"FAIL leakage" in f and f"when {b} " in f for f in fails), fails


ST6 = files_with("swalt_st6")


@pytest.mark.parametrize("lib", ST6, ids=ids(ST6))
def test_st6_timing_sense_flipped_is_caught(tmp_path, lib):
    bad = edit_cell(lib.read_text(), "swalt_st6", flip_sense)
    fails, _ = run_check(write(tmp_path, lib, bad), sims_of(lib))
    assert len(fails) == 1 and "FAIL timing_sense" in fails[0] and "swalt_st6" in fails[0], fails


# ---------------------------------------------------------------- leakage when states
def test_when_must_fix_one_state(tmp_path):
    bad = edit_cell(CASE.read_text(), "swalt_nand2_1", lambda x: x.replace('when : "!A&!B";', 'when : "!A";', 1))
    fails, _ = run_check(write(tmp_path, CASE, bad), sims_of(CASE))
    assert any("when '!A' fixes 2 states of A/B" in f for f in fails), fails
    bad = edit_cell(CASE.read_text(), "swalt_tist_k5", lambda x: x.replace('when : "!A&X";', 'when : "X";', 1))
    fails, _ = run_check(write(tmp_path, CASE, bad), sims_of(CASE))
    assert any("when 'X' fixes 2 states of A/X" in f for f in fails), fails


def test_when_states_cover_every_input_state(tmp_path):
    text = edit_cell_text(CASE.read_text(), "swalt_nand2_1")
    s, e = [g for g in groups(text, "leakage_power") if '"A&B"' in text[g[0]:g[1]]][0]
    bad = edit_cell(CASE.read_text(), "swalt_nand2_1", lambda x: x[:s] + x[e:])
    fails, _ = run_check(write(tmp_path, CASE, bad), sims_of(CASE))
    assert any("FAIL when_coverage" in f and "'A': 1, 'B': 1" in f for f in fails), fails


def test_held_output_states_planned():
    cp = measure.Plan(CASE).cell("swalt_tist_k5")
    assert [(w, i, h) for w, i, h in cp.leak] == [("!A&!X", {"A": 0}, {"X": 0}), ("!A&X", {"A": 0}, {"X": 1}),
                                                  ("A&!X", {"A": 1}, {"X": 0}), ("A&X", {"A": 1}, {"X": 1})]


@pytest.mark.parametrize("share,ok", ((0.0999, True), (0.1001, False)))
def test_held_level_edges(tmp_path, share, ok):
    """The operating point of a when naming an output must hold it within 10 % of VDD: the recorded
    level of K5's A=0, X=1 state moved to just inside / just past."""
    sims = json.loads(json.dumps(measure.to_json(sims_of(CASE))))
    sims = measure.from_json(sims)
    key = ((("A", 0),), (("X", 1),))
    sims["cells"]["swalt_tist_k5"]["leak"][key]["out"]["X"] = 1.8 - share * 1.8
    _, lines = run_check(CASE, sims)
    ln = line_of(lines, "op_level", "swalt_tist_k5 when !A&X X")
    assert ln.startswith("ok") == ok, ln


def test_when_naming_a_level_the_cell_cannot_hold_fails_by_simulation(tmp_path):
    """The inverter's whens made to name its output at the other level ("!A&!Y", "A&Y"): the bench's
    operating points (held by nodeset; four ops, the arcs' recorded runs kept) land on the level the
    inverter holds, and both states fail."""
    lib = VIEWLIB / "swalt_tt_025C_1v80.lib"
    bad = edit_cell(lib.read_text(), "swalt_inv_1",
                    lambda x: x.replace('when : "!A";', 'when : "!A&!Y";').replace('when : "A";', 'when : "A&Y";'))
    path = write(tmp_path, lib, bad)
    fresh = measure.simulate(path, PEXDIR, tmp_path / "runs", jobs=1, only={"swalt_inv_1": []})
    fresh["cells"]["swalt_inv_1"]["arcs"] = sims_of(lib)["cells"]["swalt_inv_1"]["arcs"]
    fails, lines = run_check(path, measure.merge(sims_of(lib), fresh))
    assert len(fails) == 2 and all(f.startswith("FAIL op_level") for f in fails), fails
    assert "when !A&!Y Y" in fails[0] and "when A&Y Y" in fails[1], fails


# ---------------------------------------------------------------- cells without timing
def _k5(text, fn):
    return edit_cell(text, "swalt_tist_k5", fn)


NOSWITCH_ATTR = {
    "dont_use dropped": lambda t: _k5(t, lambda x: drop_line(x, "dont_use")),
    "dont_use false": lambda t: _k5(t, lambda x: x.replace("dont_use : true", "dont_use : false")),
    "swalt_noswitch dropped": lambda t: _k5(t, lambda x: drop_line(x, "swalt_noswitch")),
    "swalt_noswitch empty": lambda t: _k5(t, lambda x: re.sub(r'swalt_noswitch : "[^"]*"', 'swalt_noswitch : ""', x)),
    "swalt_noswitch not a string": lambda t: _k5(t, lambda x: re.sub(r'swalt_noswitch : "[^"]*"',
                                                                     "swalt_noswitch : stuck", x)),
    "define dropped": lambda t: drop_line(t, r"define \(swalt_noswitch"),
}


@pytest.mark.parametrize("damage", sorted(NOSWITCH_ATTR))
def test_noswitch_attributes(tmp_path, damage):
    bad = NOSWITCH_ATTR[damage](CASE.read_text())
    fails, _ = run_check(write(tmp_path, CASE, bad), sims_of(CASE))
    assert len(fails) == 1 and "FAIL noswitch_attr" in fails[0] and "swalt_tist_k5" in fails[0], fails


def test_timed_cell_with_noswitch_is_refused(tmp_path):
    note = '    swalt_noswitch : "stuck";\n    cell_leakage_power'
    bad = edit_cell(CASE.read_text(), "swalt_st6", lambda x: x.replace("    cell_leakage_power", note, 1))
    fails, _ = run_check(write(tmp_path, CASE, bad), sims_of(CASE))
    assert len(fails) == 1 and "swalt_st6: has timing yet carries swalt_noswitch" in fails[0], fails


def test_internal_power_without_timing_is_refused(tmp_path):
    text = CASE.read_text()
    st6 = edit_cell_text(text, "swalt_st6")
    s, e = arc_group(st6, "internal_power", "A")
    power = st6[s:e]

    def edit(x):
        (s, e), = [g for g in groups(x, "pin") if "direction : output" in x[g[0]:g[1]]]
        close = x.rindex("}", s, e)
        return x[:close] + power + "\n    " + x[close:]
    bad = _k5(text, edit)
    fails, _ = run_check(write(tmp_path, CASE, bad), sims_of(CASE))
    assert any("swalt_tist_k5 X: internal_power without timing" in f for f in fails), fails


def _edge_sims(edit):
    """The case's recorded simulations with K5's A->X run edited by edit(figures)."""
    sims = measure.from_json(json.loads(json.dumps(measure.to_json(sims_of(CASE)))))
    cp = measure.Plan(CASE).cell("swalt_tist_k5")
    edit(sims["cells"]["swalt_tist_k5"]["edges"][cp.noswitch[("A", "X")]])
    return sims


def _follows(f, to1=0.0, to0=0.0, tr=0.1):
    """K5's recorded run edited to follow the function: the closest approach to VDD after the rise and to
    0 after the fall, and each edge's transition (ns; the case's max_transition is 1.5 ns)."""
    f["out"]["X"]["rise"].update(to1=to1, transition=tr)
    f["out"]["X"]["fall"].update(to0=to0, transition=tr)


@pytest.mark.parametrize("edge", ("rise", "fall"))
@pytest.mark.parametrize("share,ok", ((0.2001, True), (0.1999, False), (0.1001, False), (0.0999, False)))
def test_noswitch_claim_edges(edge, share, ok):
    """The two-band rule: the recorded stuck K5 moved to following the function on both edges, its closest
    approach to the rail the function asks after one edge just outside the reduced band, 20 % of VDD (the
    claim stands), just inside it (it switches, at reduced swing), and about the full band's 10 % (it
    switches: a claim not to switch must fall short of the reduced band, not of the full one)."""
    def edit(f):
        _follows(f, **{"to1" if edge == "rise" else "to0": share * 1.8})
    _, lines = run_check(CASE, _edge_sims(edit))
    ln = line_of(lines, "noswitch", "swalt_tist_k5 ")
    assert ln.startswith("ok") == ok, ln
    if not ok:
        assert "claims not to switch but switches" in ln


@pytest.mark.parametrize("edge", ("rise", "fall"))
@pytest.mark.parametrize("factor,ok", ((1.0301, True), (1.0299, False)))
def test_noswitch_claim_by_transition_edges(edge, factor, ok):
    """A cell that follows the function within the band yet claims not to switch: the claim stands where an
    output transition at the file's largest slew and no load passes max_transition (1.5 ns) by more than the
    3 % a timed cell is allowed; just inside, it switches."""
    def edit(f):
        _follows(f)
        f["out"]["X"][edge]["transition"] = 1.5 * factor
    _, lines = run_check(CASE, _edge_sims(edit))
    ln = line_of(lines, "noswitch", "swalt_tist_k5 ")
    assert ln.startswith("ok") == ok, ln
    assert ("its transition passes max_transition" in ln) if ok else ("claims not to switch but switches" in ln)


def test_noswitch_claim_with_no_transition_read_fails():
    """Levels reached after every edge, yet no transition read: undecided, a failure."""
    def edit(f):
        _follows(f)
        f["out"]["X"]["fall"]["transition"] = None
    _, lines = run_check(CASE, _edge_sims(edit))
    ln = line_of(lines, "noswitch", "swalt_tist_k5 ")
    assert ln.startswith("FAIL") and "not decided" in ln, ln


@pytest.mark.parametrize("share,ok", ((0.0099, True), (0.0101, False)))
def test_noswitch_settle_edges(share, ok):
    def edit(f):
        f["out"]["X"]["rise"]["drift"] = share * 1.8
    _, lines = run_check(CASE, _edge_sims(edit))
    ln = line_of(lines, "noswitch_settle", "swalt_tist_k5 A->X rise")
    assert ln.startswith("ok") == ok, ln


def test_stuck_k5_recorded_run():
    """What the recorded run of the case's K5 shows: started at X=0 (A=0), X stays at 0 after the
    rise of A (more than 10 % of VDD from VDD), and at 0 after the fall."""
    sims = sims_of(CASE)
    cp = measure.Plan(CASE).cell("swalt_tist_k5")
    f = sims["cells"]["swalt_tist_k5"]["edges"][cp.noswitch[("A", "X")]]
    assert f["start"]["X"] < 0.01 and f["out"]["X"]["rise"]["to1"] > 0.9 * 1.8, f
    assert cp.edge_slew == 1.5 and cp.caps["A"] == cp.noswitch[("A", "X")]


def _stuck_cases():
    """(file, stuck cell, donor): a cell without timing and a timed single-input cell of the same
    input pin name, in each file that has both."""
    out = []
    for lib in FILES:
        cells = cells_of(lib)
        stuck = [cp for cp in cells if not cp.timed and len(cp.inputs) == 1]
        donor = [cp for cp in cells if cp.timed and len(cp.inputs) == 1 and len(cp.arcs) == 1]
        for s in stuck[:1]:
            d = [cp for cp in donor if cp.inputs == s.inputs]
            if d:
                out.append((lib, s.name, d[0].name))
    return out


# The simulating damage runs on one file: the committed tt view where it has a stuck cell, else the case.
STUCK = sorted(_stuck_cases(), key=lambda c: (c[0] != VIEWLIB / "swalt_tt_025C_1v80.lib", c[0] != CASE))[:1]


def test_a_stuck_case_exists():
    assert STUCK and any(lib == CASE for lib, _, _ in _stuck_cases()), STUCK


def give_arc(text, stuck, donor):
    """The stuck cell given the donor's timing and internal_power groups, dont_use/swalt_noswitch gone."""
    cell = edit_cell_text(text, donor)
    groups_text = ""
    for kind in ("timing", "internal_power"):
        (s, e), = groups(cell, kind)
        groups_text += "      " + cell[s:e] + "\n"

    def edit(x):
        x = drop_line(drop_line(x, "dont_use"), "swalt_noswitch")
        (out_s, out_e), = [g for g in groups(x, "pin") if "direction : output" in x[g[0]:g[1]]]
        close = x.rindex("}", out_s, out_e)
        return x[:close] + groups_text.lstrip() + "    " + x[close:]
    return edit_cell(text, stuck, edit)


@pytest.mark.parametrize("lib,stuck,donor", STUCK, ids=[f"{a.stem}-{b}" for a, b, _ in STUCK])
def test_stuck_cell_given_an_arc_fails_by_simulation(tmp_path, lib, stuck, donor):
    """The damaged file plans the stuck cell as timed; the bench simulates that cell's points (only
    those, jobs 2) and finds the output does not switch: every table figure of it fails as not
    measured. The other cells are judged on the recorded simulations and pass."""
    bad = write(tmp_path, lib, give_arc(lib.read_text(), stuck, donor))
    cp = measure.Plan(bad).cell(stuck)
    assert cp.timed and len(cp.arcs) == 1
    fresh = measure.simulate(bad, PEXDIR, tmp_path / "runs", jobs=2, cells=[stuck])
    f = fresh["cells"][stuck]["arcs"]
    assert f and all("does not switch" in x.get("error", "") for pts in f.values() for x in pts.values()), f
    fails, lines = run_check(bad, measure.merge(sims_of(lib), fresh))
    print("\n".join(fails))
    assert all(stuck in x for x in fails), fails
    for kind in plan.DELAY_TABLES + plan.POWER_TABLES:
        assert any(x.startswith(f"FAIL {kind} ") and "does not switch" in x for x in fails), kind
    assert any("FAIL timing_sense" in x for x in fails)


def test_inverter_claiming_not_to_switch_fails_by_simulation(tmp_path):
    """The inverter of the committed tt file given dont_use and swalt_noswitch, its timing dropped:
    the bench's own transient shows it follows the function both ways."""
    lib = VIEWLIB / "swalt_tt_025C_1v80.lib"
    text = lib.read_text()
    if "define (swalt_noswitch" not in text:
        text = text.replace("  input_threshold_pct_rise", "  define (swalt_noswitch, cell, string);\n"
                            "  input_threshold_pct_rise", 1)

    def edit(x):
        for kind in ("internal_power", "timing"):
            (s, e), = groups(x, kind)
            x = x[:s] + x[e:]
        return x.replace("    cell_leakage_power", '    dont_use : true;\n    swalt_noswitch : "claimed";\n'
                         "    cell_leakage_power", 1)
    bad = write(tmp_path, lib, edit_cell(text, "swalt_inv_1", edit))
    fresh = measure.simulate(bad, PEXDIR, tmp_path / "runs", jobs=2, cells=["swalt_inv_1"])
    fails, lines = run_check(bad, measure.merge(sims_of(lib), fresh))
    print("\n".join(lines))
    assert [x for x in fails if "noswitch" in x] == [x for x in fails], fails
    ln = line_of(lines, "noswitch", "swalt_inv_1 ")
    assert ln.startswith("FAIL") and "claims not to switch but switches" in ln, ln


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
    lb = liberty.read(CASE)
    k5 = lb.one("cell", "swalt_tist_k5")
    assert "swalt_noswitch" in k5.quoted and "dont_use" not in k5.quoted
    assert ["swalt_noswitch", "cell", "string"] in lb.complex["define"]


@pytest.mark.parametrize("lib", FILES, ids=ids(FILES))
def test_corner_name_disagreeing_with_file_is_refused(tmp_path, lib):
    text = lib.read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(re.sub(r"(operating_conditions \([^)]*\) \{\s*process : \S+\s*temperature : )([-\d.]+)",
                          lambda m: m.group(1) + str(float(m.group(2)) + 10), text))
    with pytest.raises(liberty.LibertyError, match="temperature"):
        measure.Plan(bad)


@pytest.mark.parametrize("lib", FILES, ids=ids(FILES))
def test_make_libcheck_end_to_end(lib):
    """The make target on every file, through the command line: the record of make's run and the
    report it printed."""
    r = rec("libcheck", lib.stem)
    (report,) = [ROOT / k for k in r.outputs if k.endswith("report.txt")]
    out = report.read_text()
    print(out[-3000:])
    assert "worst per entry type" in out
    if r.data.get("expected"):
        assert not r.passed and out.rstrip().splitlines()[-1].startswith("libcheck: EXPECTED TO FAIL (UNMET.md)")
        pytest.xfail(f"named in UNMET.md as not yet met: {r.data['expected']}")
    assert r.passed and out.rstrip().splitlines()[-1].startswith("libcheck: PASS"), out[-3000:]


# ---------------------------------------------------------------- the arc gate: max(5 %, 2 ps)
@pytest.mark.parametrize("lib", FILES, ids=ids(FILES))
def test_arc_every_timed_cell(lib):
    """make's arc step: one arc of every timed cell (its first), both delays; none for a cell without
    timing."""
    r, sims = recorded_sims("arc", lib)
    timed = [cp.name for cp in cells_of(lib, timed=True)]
    assert r.passed and r.counts["failed"] == 0, "\n".join(r.data["lines"])
    assert r.counts["delays"] == 2 * len(timed) and r.data["point"] is None, r.data["lines"]
    assert sorted(sims["cells"]) == sorted(timed)
    lines = []
    assert arc.check(lib, sims, out=lines.append) == []
    assert sorted({ln.split()[2] for ln in lines}) == sorted(timed), lines


def test_arc_not_simulated_fails():
    """A point whose re-simulation failed is a failure of the gate, not a pass."""
    r, sims = recorded_sims("arc", CASE)
    sims = measure.from_json(json.loads(json.dumps(measure.to_json(sims))))
    pts = sims["cells"]["swalt_st6"]["arcs"][("A", "Y")]
    for k in pts:
        pts[k] = {"error": "the output does not switch"}
    fails = arc.check(CASE, sims, out=lambda _: None)
    assert len(fails) == 2 and all("swalt_st6" in f and "not re-simulated" in f for f in fails), fails


def recorded_arc(lib, points):
    """make's arc step on `lib`: one run holding the centre and --also 0,0; each point judged alone."""
    r, sims = recorded_sims("arc", lib)
    assert r.data["also"] == [[0, 0]], r.data["also"]
    return lib, {pt: sims for pt in points}


@pytest.fixture(scope="module", params=["swalt_tt_025C_1v80", CASE.stem])
def arc_sims(request):
    lib = VIEWLIB / f"{request.param}.lib" if request.param.startswith("swalt") else CASE
    return recorded_arc(lib, ((2, 2), (0, 0)))


def _arc_case(arc_sims, tmp_path, point, table_of):
    lib, sims = arc_sims
    s = sims[point]
    sim = sim_at(lib, s, "cell_rise", *point)[0]
    table = table_of(sim)
    cp = cells_of(lib, timed=True)[0]
    path = write(tmp_path, lib, edit_cell(lib.read_text(), cp.name,
                                          lambda x: set_table_value(x, "cell_rise", *point, table)))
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
    """What make's libcheck and arc steps keep in their records: every key the judgement reads
    (plans, arcs by (related, output), points by (slew, load), leakage by (inputs, held outputs),
    edge runs by (related, side, start)) and every float, exact."""
    sims = sims_of(CASE)
    back = measure.from_json(json.loads(json.dumps(measure.to_json(sims))))
    assert back == sims
    made = {"plan": {"global": ("tt_025C_1v80", "tt", 25.0, 1.8), "cells": {"x": ("x", (("A", 0),), True)}},
            "corner": "tt", "cells": {"x": {
                "leak": {((("A", 0),), (("X", 1),)): {"gnd_w": 2.0181e-16 / 3, "out": {"X": 1.8}}},
                "arcs": {("A", "Y"): {(0.15, 0.007): {"sense": "negative_unate", "cell_rise": 2 / 3},
                                      (0.01, 0.001): {"error": "the output does not switch"}}},
                "edges": {("A", (), (("X", 0),)): {"out": {"X": {"rise": {"to1": 1 / 7}}}}}}}}
    assert measure.from_json(json.loads(json.dumps(measure.to_json(made)))) == made


# ---------------------------------------------------------------- the bench's own time scale, on numbers
@pytest.mark.parametrize("slew_s,scale", ((1.5e-9, 1.0), (1.5e-9 * (1 + 0.99e-9), 1.0), (1.5e-9 * (1 + 1.01e-9), 1 + 1.01e-9),
                                          (0.5e-9, 1.0), (1.5e-4, 1e5), (0.75, 5e8)))
def test_bench_time_scale(slew_s, scale):
    """1 for slews up to 1.5 ns (to a part in 1e9, the float error of 1.5 ns written in ns); past it, the
    file's largest slew over 1.5 ns: the bench's steps, delays, holds and time floor stretch with it."""
    assert plan.bench_time_scale(slew_s) == pytest.approx(scale, rel=1e-12)
    assert (plan.bench_time_scale(slew_s) > 1) == (scale > 1)


def test_low_supply_runs_sit_vdd_lower(tmp_path, monkeypatch):
    """At a file with a time scale above 1 the bench's transient sits VDD lower (ground pins at -VDD,
    supplies at 0 V, the loads on the ground pin), at gmin 1e-22, and reads its voltages back VDD higher;
    at 1.8 V the deck is as it always was."""
    from libbench import runs, spice as bspice
    decks = {}

    def fake_run(rundir, deck, outs):
        decks[rundir] = deck
        p = tmp_path / f"w{len(decks)}.txt"
        # time, v(in), i(in), v(out), and one current a pg pin: levels as the shifted deck would give
        off = -0.2 if "gmin=1e-22" in deck else 0.0
        p.write_text("".join(f"{t:g} {off:g} {t:g} 0 {t:g} {off:g}" + "".join(f" {t:g} 0" for _ in range(4)) + "\n"
                             for t in range(12)))
        return [p]
    monkeypatch.setattr(bspice, "run", fake_run)
    for name, low in (("swalt_tt_025C_1v80", False), ("swalt_tt_025C_0v20", True)):
        pl = plan.Plan(VIEWLIB / f"{name}.lib")
        cp = pl.cell("swalt_inv_1")
        r = runs.edge_run(pl, cp, PEXDIR / "swalt_inv_1.pex.spice", "A", {}, {"Y": 1}, pl.edge_slew, 0.007,
                          tmp_path / name, pl.hold)
        deck = decks[tmp_path / name]
        if low:
            assert "v_vgnd n_vgnd 0 -0.2\n" in deck and "v_vpwr n_vpwr 0 0\n" in deck and "pulse(-0.2 0 " in deck
            assert "c_load_y n_y n_vgnd 7e-15" in deck and "gmin=1e-22 abstol=1e-17" in deck
            assert r["w"]["v(n_a)"][0] == pytest.approx(0.0) and r["w"]["v(n_y)"][0] == pytest.approx(0.0)
        else:
            assert "v_vgnd n_vgnd 0 0\n" in deck and "v_vpwr n_vpwr 0 1.8\n" in deck and "pulse(0 1.8 " in deck
            assert "c_load_y n_y 0 7e-15" in deck and "gmin=1e-15 abstol=1e-15" in deck


# ---------------------------------------------------------------- the stated swing (swalt_swing_low/high)
SWING_DEFINES = "  define (swalt_swing_low, pin, float);\n  define (swalt_swing_high, pin, float);\n"


def with_defines(text):
    """The file with the two defines of the stated swing (once)."""
    if "define (swalt_swing_low" in text:
        return text
    return text.replace("  input_threshold_pct_rise", SWING_DEFINES + "  input_threshold_pct_rise", 1)


def set_swing(text, cell, pin, low=None, high=None, raw=None):
    """The pin's stated swing replaced: low/high as numbers (None: left out), or `raw` lines as they are."""
    def edit(x):
        s, e = groups(x, "pin", pin)[0]
        body = re.sub(r"\n[ \t]*swalt_swing_(low|high)[^\n]*", "", x[s:e])
        lines = raw if raw is not None else "".join(
            f"\n      swalt_swing_{k} : {v!r};" for k, v in (("low", low), ("high", high)) if v is not None)
        k = body.index("{") + 1
        return x[:s] + body[:k] + lines + body[k:] + x[e:]
    return edit_cell(text, cell, edit)


def measured_levels(sims, cp, out):
    """(highest low level, lowest high level), V, of an output over what the bench simulated: the
    operating points of every input state and the timed runs' levels, computed here on their own."""
    res = sims["cells"][cp.name]
    func = cp.funcs[out]
    lows, highs = [], []
    for (ins, held), r in res["leak"].items():
        if not held:
            (highs if func(dict(ins)) else lows).append(r["out"][out])
    for (rel, o), pts in res["arcs"].items():
        if o == out:
            for f in pts.values():
                lows.append(f["levels"]["low"])
                highs.append(f["levels"]["high"])
    return max(lows), min(highs)


def stated_outputs(lib):
    """[(cell plan, output, low, high)] of the outputs a file states a swing for."""
    lb = liberty.read(lib)
    out = []
    for cp in cells_of(lib, timed=True):
        for o in cp.outputs:
            pin = lb.one("cell", cp.name).one("pin", o)
            if "swalt_swing_low" in pin.simple:
                out.append((cp, o, pin.num("swalt_swing_low"), pin.num("swalt_swing_high")))
    return out


REDUCED_FILES = [f for f in FILES if stated_outputs(f)]


def test_some_file_states_a_reduced_swing():
    assert [f.stem for f in REDUCED_FILES] == ["swalt_tt_025C_0v06"], REDUCED_FILES


@pytest.mark.parametrize("lib", FILES, ids=ids(FILES))
def test_every_timed_output_swing_is_checked(lib):
    """Every output of every timed cell gets its swing judged, low and high: against what it states, or the
    full band; the stated values are whole percent and the measured levels meet them."""
    sims = sims_of(lib)
    _, lines = run_check(lib, sims)
    stated = {(cp.name, o): (lo, hi) for cp, o, lo, hi in stated_outputs(lib)}
    for cp in cells_of(lib, timed=True):
        for o in cp.outputs:
            for side in ("low", "high"):
                ln = line_of(lines, "swing", f"{cp.name} {o} {side} ")
                assert ln.startswith("ok"), ln
                assert (f"swalt_swing_{side}" in ln) if (cp.name, o) in stated else "full swing" in ln, ln
            lo, hi = measured_levels(sims, cp, o)
            want = stated.get((cp.name, o), (0.10, 0.90))
            assert lo <= want[0] * cp.vdd and hi >= want[1] * cp.vdd, (cp.name, o, lo, hi, want)
    for (c, o), (lo, hi) in stated.items():
        assert round(lo * 100) == pytest.approx(lo * 100) and round(hi * 100) == pytest.approx(hi * 100)
        assert line_of(lines, "swing_attr", f"{c} {o} ").startswith("ok")


@pytest.mark.parametrize("side", ("low", "high"))
@pytest.mark.parametrize("delta,ok", ((0.01, False), (1e-4, False), (-1e-4, True)))
def test_stated_swing_edges_on_real_file(tmp_path, side, delta, ok):
    """Each stated swing of the reduced-swing file set to what the bench measured, claiming `delta` of VDD
    more (positive: a low level lower, a high level higher than simulated): 1 % and 0.01 % more fail, 0.01 %
    less passes; each side alone."""
    (lib,) = REDUCED_FILES
    sims = sims_of(lib)
    n = 0
    for cp, o, lo, hi in stated_outputs(lib):
        m_lo, m_hi = (x / cp.vdd for x in measured_levels(sims, cp, o))
        low, high = (m_lo - delta, hi) if side == "low" else (lo, m_hi + delta)
        _, lines = run_check(write(tmp_path, lib, set_swing(lib.read_text(), cp.name, o, low, high)), sims)
        assert line_of(lines, "swing_attr", f"{cp.name} {o} ").startswith("ok")
        ln = line_of(lines, "swing", f"{cp.name} {o} {side} ")
        assert ln.startswith("ok") == ok, ln
        other = line_of(lines, "swing", f"{cp.name} {o} {'high' if side == 'low' else 'low'} ")
        assert other.startswith("ok"), other
        n += 1
    assert n >= 3, n


def test_reduced_swing_cell_without_its_statement_fails_the_full_band(tmp_path):
    """A reduced-swing output with its swalt_swing_low/high taken out is judged at the full band: it fails
    (its levels are 10-20 % of VDD from a rail); so does its operating point's level."""
    (lib,) = REDUCED_FILES
    sims = sims_of(lib)
    for cp, o, _, _ in stated_outputs(lib):
        bad = set_swing(lib.read_text(), cp.name, o, raw="")
        fails, lines = run_check(write(tmp_path, lib, bad), sims)
        got = [ln for ln in of_kind(lines, "swing") if f" {cp.name} {o} " in ln]
        assert any(ln.startswith("FAIL") and "full swing" in ln for ln in got), got
        levels = [f for f in fails if f.split()[1] in ("swing", "swing_attr", "op_level")]
        assert levels and all(cp.name in f for f in levels), levels


NAND = "swalt_nand2_1"


@pytest.mark.parametrize("where", ("operating point", "timed run"))
@pytest.mark.parametrize("side", ("low", "high"))
@pytest.mark.parametrize("share,ok", ((0.0999, True), (0.1001, False)))
def test_full_swing_edges_without_a_statement(where, side, share, ok):
    """A timed output that states no swing must reach 10 % of VDD of each rail: the case's nand2 (1.8 V) with
    one recorded level moved just inside / just past, at an operating point or at a timed run's level."""
    sims = measure.from_json(json.loads(json.dumps(measure.to_json(sims_of(CASE)))))
    res = sims["cells"][NAND]
    v = share * 1.8 if side == "low" else 1.8 - share * 1.8
    if where == "operating point":
        key = ((("A", 1), ("B", 1)), ()) if side == "low" else ((("A", 0), ("B", 0)), ())
        res["leak"][key]["out"]["Y"] = v
    else:
        pt = next(iter(res["arcs"][("A", "Y")]))
        res["arcs"][("A", "Y")][pt]["levels"][side] = v
    _, lines = run_check(CASE, sims)
    ln = line_of(lines, "swing", f"{NAND} Y {side} ")
    assert ln.startswith("ok") == ok, ln


GARBLED = {
    "low only": ("\n      swalt_swing_low : 0.1;", "swalt_swing_high missing"),
    "high only": ("\n      swalt_swing_high : 0.9;", "swalt_swing_low missing"),
    "not a number": ("\n      swalt_swing_low : 0.1x;\n      swalt_swing_high : 0.9;", "is not a number"),
    "a string": ('\n      swalt_swing_low : "0.1";\n      swalt_swing_high : 0.9;', "is a string"),
    "low past the band": ("\n      swalt_swing_low : 0.2001;\n      swalt_swing_high : 0.9;", "outside [0, 0.2]"),
    "low below zero": ("\n      swalt_swing_low : -0.0001;\n      swalt_swing_high : 0.9;", "outside [0, 0.2]"),
    "high past the band": ("\n      swalt_swing_low : 0.1;\n      swalt_swing_high : 0.7999;", "outside [0.8, 1]"),
    "high above one": ("\n      swalt_swing_low : 0.1;\n      swalt_swing_high : 1.0001;", "outside [0.8, 1]"),
    "low not below high": ("\n      swalt_swing_low : 0.5;\n      swalt_swing_high : 0.5;", "not below"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_statement_fails(tmp_path, case):
    """A statement with one attribute, not a number, past the reduced band (the file's slew thresholds,
    20/80 %) either way, or low not below high: the statement fails, and the output is judged at the full
    band."""
    raw, why = GARBLED[case]
    bad = set_swing(with_defines(CASE.read_text()), NAND, "Y", raw=raw)
    _, lines = run_check(write(tmp_path, CASE, bad), sims_of(CASE))
    ln = line_of(lines, "swing_attr", f"{NAND} Y ")
    assert ln.startswith("FAIL") and why in ln, ln
    assert "full swing" in line_of(lines, "swing", f"{NAND} Y low ")


@pytest.mark.parametrize("low,high,reached", ((0.2, 0.8, True), (0.01, 0.99, True), (0.0, 1.0, None)))
def test_statement_inside_the_band_is_read(tmp_path, low, high, reached):
    """The band's edges are inside: a statement at 20/80 % (or 0/100 %) is well formed; the case's nand2 at
    1.8 V reaches the first two (the rails themselves only to within the simulation's µV)."""
    bad = set_swing(with_defines(CASE.read_text()), NAND, "Y", low, high)
    fails, lines = run_check(write(tmp_path, CASE, bad), sims_of(CASE))
    assert line_of(lines, "swing_attr", f"{NAND} Y ").startswith("ok")
    assert f"swalt_swing_low {low:g}" in line_of(lines, "swing", f"{NAND} Y low ")
    if reached:
        assert not fails, fails


def test_statement_needs_its_define(tmp_path):
    bad = set_swing(CASE.read_text(), NAND, "Y", 0.1, 0.9)
    _, lines = run_check(write(tmp_path, CASE, bad), sims_of(CASE))
    ln = line_of(lines, "swing_attr", f"{NAND} Y ")
    assert ln.startswith("FAIL") and "not declared by define (swalt_swing_low, pin, float)" in ln, ln


@pytest.mark.parametrize("cell,pin", ((NAND, "A"), ("swalt_tist_k5", "X")))
def test_statement_on_an_input_or_an_untimed_cell_fails(tmp_path, cell, pin):
    """A stated swing belongs to an output of a timed cell: on an input pin, or on a cell that claims not to
    switch, it fails."""
    bad = set_swing(with_defines(CASE.read_text()), cell, pin, 0.1, 0.9)
    _, lines = run_check(write(tmp_path, CASE, bad), sims_of(CASE))
    ln = line_of(lines, "swing_attr", f"{cell} {pin} ")
    assert ln.startswith("FAIL") and ("direction input" in ln or "without timing" in ln), ln


@pytest.mark.parametrize("frac,ok", ((0.999, True), (1.001, False)))
@pytest.mark.parametrize("side", ("low", "high"))
def test_swing_met_numbers(side, frac, ok):
    """The highest low level at most low x VDD, the lowest high level at least high x VDD."""
    vdd, low, high = 0.06, 0.13, 0.86
    lo_lvl = low * vdd * (frac if side == "low" else 1)
    hi_lvl = high * vdd * ((2 - frac) if side == "high" else 1)
    got = compare.swing_met(lo_lvl, hi_lvl, vdd, low, high)
    assert got == ((ok, True) if side == "low" else (True, ok))


def test_reduced_band_from_the_slew_thresholds():
    tr = measure.Plan(CASE).trips
    assert tr.band() == (0.2, 0.8)
    tr.lo_fall, tr.hi_rise = 0.25, 0.75
    assert tr.band() == (0.2, 0.8)          # below both lower thresholds, above both upper ones
    tr.lo_rise, tr.hi_fall = 0.15, 0.85
    assert tr.band() == (0.15, 0.85)


# ---------------------------------------------------------------- oscillators
OSC = ("swalt_ring", "swalt_relosc")


def test_every_view_ships_the_oscillators():
    """Each committed file holds the two oscillators, planned as such from the file: no arcs, the static
    state EN = 0, Y = 0 from swalt_static, one run for the enable's capacitance and the static leakage
    state alone."""
    for lib in VIEWS:
        p = measure.Plan(lib)
        for name in OSC:
            cp = p.cell(name)
            assert cp.oscillator and not cp.timed and not cp.arcs and not cp.edges and not cp.problems, (lib, name)
            assert cp.static == {"EN": 0, "Y": 0} and cp.osc == {"EN": ({}, {"Y": 0})}, (lib, name, cp.osc)
            assert [(w, i, h) for w, i, h in cp.leak] == [("!EN", {"EN": 0}, {})], cp.leak
            assert list(cp.leak_runs) == [((("EN", 0),), ())], cp.leak_runs


def _ring(text, fn):
    return edit_cell(text, "swalt_ring", fn)


def unexpected(fails, lib):
    """The failures UNMET.md does not name as not yet met for `lib` (60 mV: two fall_power figures)."""
    return libcheck.judge_expected(fails, libcheck.expected_failures(UNMET, lib.stem))[0]


ARC = ('      timing () {\n        related_pin : "EN";\n        timing_sense : positive_unate;\n'
       '        timing_type : combinational;\n      }\n')
OSC_DAMAGES = {
    "an arc": (lambda t: _ring(t, lambda x: x.replace("      direction : output;\n", "      direction : output;\n"
                                                      + ARC, 1)), ("oscillator",)),
    "internal power": (lambda t: _ring(t, lambda x: x.replace(
        "      direction : output;\n", '      direction : output;\n      internal_power () {\n'
        '        related_pin : "EN";\n      }\n', 1)), ("oscillator",)),
    "a function": (lambda t: _ring(t, lambda x: x.replace("      direction : output;\n",
                                                          '      direction : output;\n      function : "EN";\n', 1)),
                   ("oscillator",)),
    "dont_use removed": (lambda t: _ring(t, lambda x: drop_line(x, "dont_use : true;")), ("noswitch_attr",)),
    "reason cut to its prefix": (lambda t: _ring(t, lambda x: re.sub(r'swalt_noswitch : "[^"]*"',
                                                                     'swalt_noswitch : "oscillator:"', x)),
                                 ("noswitch_attr",)),
    "swalt_static removed": (lambda t: _ring(t, lambda x: drop_line(x, "swalt_static :")), ("oscillator",)),
    "swalt_static of two states": (lambda t: _ring(t, lambda x: x.replace('swalt_static : "!EN&!Y"',
                                                                          'swalt_static : "!EN"')), ("oscillator",)),
    "static level 1": (lambda t: _ring(t, lambda x: x.replace('swalt_static : "!EN&!Y"', 'swalt_static : "!EN&Y"')),
                       ("op_level",)),
    "static enable on": (lambda t: _ring(t, lambda x: x.replace('swalt_static : "!EN&!Y"', 'swalt_static : "EN&!Y"')),
                         ("when_coverage",)),
    "leakage halved": (lambda t: _ring(t, lambda x: set_leak(x, "!EN", get_attr(x, "value") / 2)), ("leakage",)),
    "cell_leakage_power halved": (lambda t: _ring(t, lambda x: set_attr(x, "cell_leakage_power",
                                                                        get_attr(x, "cell_leakage_power") / 2)),
                                  ("cell_leakage",)),
    "a leakage state of the oscillating cell": (lambda t: _ring(t, lambda x: x.replace(
        "    pg_pin (VGND)", '    leakage_power () {\n      when : "EN";\n      value : 1;\n'
        '      related_pg_pin : VPWR;\n    }\n    pg_pin (VGND)', 1)), ("when_coverage",)),
    "EN capacitance doubled": (lambda t: _ring(t, lambda x: set_attr(x, "capacitance", 2 * get_attr(x, "capacitance"))),
                               ("capacitance",)),
    "EN rise_capacitance doubled": (lambda t: _ring(t, lambda x: set_attr(x, "rise_capacitance",
                                                                          2 * get_attr(x, "rise_capacitance"))),
                                    ("rise_capacitance",)),
    "EN fall_capacitance halved": (lambda t: _ring(t, lambda x: set_attr(x, "fall_capacitance",
                                                                         get_attr(x, "fall_capacitance") / 2)),
                                   ("fall_capacitance",)),
    "a swing on the other side": (lambda t: _ring(t, lambda x: x.replace(
        "      direction : output;\n", "      direction : output;\n      swalt_swing_high : 0.86;\n", 1)),
                                  ("swing_attr",)),
}


@pytest.mark.parametrize("damage", sorted(OSC_DAMAGES))
@pytest.mark.parametrize("lib", VIEWS, ids=ids(VIEWS))
def test_oscillator_damage_is_caught(tmp_path, lib, damage):
    """A copy of each committed file with swalt_ring misstated one way: the bench fails it, on the ring alone
    (the relaxation oscillator and every other cell still pass, judged on the same recorded simulations). A
    damage that changes what the bench would run (the static state, a leakage state) fails first as planned
    from another file; judged on the recorded runs under the damaged file's plan (the runs it would make are
    the recorded ones, or missing, which fails too) it fails by the kind named."""
    sims = sims_of(lib)
    edit, kinds = OSC_DAMAGES[damage]
    text = lib.read_text()
    bad = edit(text)
    assert bad != text, "the damage did not apply"
    path = write(tmp_path, lib, bad)
    fails = unexpected(run_check(path, sims)[0], lib)
    assert fails and all("swalt_ring" in f for f in fails), fails
    sims = measure.from_json(json.loads(json.dumps(measure.to_json(sims))))
    sims["plan"]["cells"]["swalt_ring"] = measure.Plan(path).cell("swalt_ring").key()
    fails, lines = run_check(path, sims)
    fails = unexpected(fails, lib)
    for k in kinds:
        assert any(f.startswith(f"FAIL {k} ") and "swalt_ring" in f for f in fails), (damage, k, fails)
    assert all("swalt_ring" in f for f in fails), fails
    assert of_kind(lines, "leakage") and all(ln.startswith("ok") for ln in of_kind(lines, "leakage")
                                              if "swalt_relosc" in ln)


@pytest.mark.parametrize("lib", VIEWS, ids=ids(VIEWS))
def test_oscillator_reason_changed_is_no_oscillator(tmp_path, lib):
    """The ring's reason replaced by a logic cell's: it is then planned as a cell that claims not to switch,
    whose output has no function to check that claim on: a failure (never a pass)."""
    bad = edit_cell(lib.read_text(), "swalt_ring", lambda x: re.sub(r'swalt_noswitch : "oscillator:[^"]*"',
                                                                  'swalt_noswitch : "stuck: made up"', x))
    fails, _ = run_check(write(tmp_path, lib, bad), sims_of(lib))
    assert any("swalt_ring" in f and "no function" in f for f in fails), fails


@pytest.mark.parametrize("share,ok", ((0.0999, True), (0.1001, False)))
@pytest.mark.parametrize("sign", (+1, -1))
def test_oscillator_static_level_edges(tmp_path, sign, share, ok):
    """The static state's operating point: Y within 10 % of VDD of 0 V (no statement), either side; the
    simulated level moved to just inside / just past."""
    lib = VIEWLIB / "swalt_tt_025C_1v80.lib"
    sims = measure.from_json(json.loads(json.dumps(measure.to_json(sims_of(lib)))))
    sims["cells"]["swalt_ring"]["leak"][((("EN", 0),), ())]["out"]["Y"] = sign * share * 1.8
    _, lines = run_check(lib, sims)
    ln = line_of(lines, "op_level", "swalt_ring when !EN Y")
    assert ln.startswith("ok") == ok, ln


LOW = VIEWLIB / "swalt_tt_025C_0v06.lib"


@pytest.mark.parametrize("cell", OSC)
@pytest.mark.parametrize("delta,ok", ((0.0, True), (-0.01, False), (None, False)))
def test_oscillator_stated_level_at_60_mV(tmp_path, cell, delta, ok):
    """At 60 mV each oscillator's Y sits past 10 % of VDD from 0 V with EN = 0, and its pin states that level
    (swalt_swing_low, rounded up): as committed it passes; a whole percent lower, or no statement at all (the
    10 % band), fails the operating point; the other oscillator passes either way."""
    sims = sims_of(LOW)
    text = LOW.read_text()
    stated = float(re.search(r"swalt_swing_low : ([\d.]+);", text[cell_span(text, cell)[0]:cell_span(text, cell)[1]])
                   .group(1))
    if delta is None:
        bad = edit_cell(text, cell, lambda x: drop_line(x, "swalt_swing_low :"))
    else:
        bad = edit_cell(text, cell, lambda x: set_attr(x, "swalt_swing_low", f"{stated + delta:g}"))
    assert (bad != text) == (delta != 0.0)
    fails, lines = run_check(write(tmp_path, LOW, bad), sims)
    ln = line_of(lines, "op_level", f"{cell} when !EN Y")
    assert ln.startswith("ok") == ok, ln
    other = [o for o in OSC if o != cell][0]
    assert line_of(lines, "op_level", f"{other} when !EN Y").startswith("ok")
    assert all(cell in f for f in unexpected(fails, LOW)), fails


@pytest.mark.parametrize("value,ok", (("0.2", True), ("0.21", False), ("-0.01", False), ('"0.14"', False),
                                      ("0.14x", False)))
def test_oscillator_statement_read(tmp_path, value, ok):
    """A static 0's statement: an unquoted number in [0, the reduced band's 0.2]; past it, below 0, quoted or
    no number fails the statement (swing_attr)."""
    text = LOW.read_text()
    bad = edit_cell(text, "swalt_ring", lambda x: re.sub(r"swalt_swing_low : [^;]*;", f"swalt_swing_low : {value};", x))
    _, lines = run_check(write(tmp_path, LOW, bad), sims_of(LOW))
    ln = line_of(lines, "swing_attr", "swalt_ring Y")
    assert ln.startswith("ok") == ok, ln


def test_oscillator_statement_needs_its_define(tmp_path):
    text = LOW.read_text().replace("  define (swalt_swing_low, pin, float);\n", "")
    _, lines = run_check(write(tmp_path, LOW, text), sims_of(LOW))
    assert line_of(lines, "swing_attr", "swalt_ring Y").startswith("FAIL")


@pytest.mark.parametrize("lib", VIEWS, ids=ids(VIEWS))
@pytest.mark.parametrize("factor,ok", ((1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False)))
def test_oscillator_leakage_edges(tmp_path, lib, factor, ok):
    """The static state's leakage, and cell_leakage_power (the same figure), 3 % of the simulation either way,
    or the floor where that is larger."""
    sims = sims_of(lib)
    for cell in OSC:
        sim = sims["cells"][cell]["leak"][((("EN", 0),), ())]["sup_w"] / 1e-9
        v = sim + (factor - 1) / 0.03 * max(0.03 * sim, compare.leak_floor(1e-9))
        for attr, kind, where in (("leak", "leakage", f"{cell} when !EN "), ("cell", "cell_leakage", f"{cell} (mean")):
            bad = edit_cell(lib.read_text(), cell, (lambda x: set_leak(x, "!EN", v)) if attr == "leak" else
                            (lambda x: set_attr(x, "cell_leakage_power", v)))
            _, lines = run_check(write(tmp_path, lib, bad), sims)
            assert line_of(lines, kind, where).startswith("ok") == ok, line_of(lines, kind, where)


# the oscillator's figures, on numbers: a charge that swings about its mean with the cell's period
def _osc_run(phase, period=0.7e-9, mean=5.4e-15, amp=0.12e-15, q_end=-0.04e-15, rising_first=True, step=2e-12,
             drift=(0.0, 0.0)):
    """A run as runs.edge_run returns it: the input rises at 0.2 ns over 0.25 ns, held 60 ns, falls, held 60 ns;
    the source's charge ramps to `mean` and swings by `amp` with the output's period (phase in radians), then
    settles at `q_end`; the output a square wave of the same period while the input is high."""
    import math as m
    t_up, r = 0.2e-9, 0.25e-9
    hold = 60e-9
    t_dn = t_up + r + hold
    t_end = t_dn + r + hold
    # a time point on every edge's corner, as ngspice's breakpoints put one there
    ts = [k * step for k in range(round((t_end + 0.1e-9) / step) + 1)]

    def q(t):
        if t < t_up:
            return 0.0
        if t < t_up + r:
            return mean * (t - t_up) / r
        if t < t_dn:
            return mean + amp * m.sin(2 * m.pi * (t - t_up - r) / period + phase) * (1 if rising_first else -1)
        if t < t_dn + r:
            return mean + (q_end - mean) * (t - t_dn) / r
        return q_end

    def y(t):
        if t_up + r <= t < t_dn:
            return 1.8 if m.sin(2 * m.pi * (t - t_up - r) / period + phase) * (1 if rising_first else -1) > 0 else 0.0
        return 0.0
    def dc(t):      # the charge a constant current (drift[0] with the input high, drift[1] low) has carried
        on = min(max(t - t_up, 0.0), t_dn - t_up)
        return drift[0] * on + drift[1] * max(t - t_dn, 0.0)
    qs = [q(t) + dc(t) for t in ts]
    i = [0.0]
    for k in range(1, len(ts)):
        i.append(-2 * (qs[k] - qs[k - 1]) / (ts[k] - ts[k - 1]) - i[-1])
    w = {"time": ts, "v(n_en)": [0.0] * len(ts), "i(v_en)": i, "v(n_y)": [y(t) for t in ts]}
    return dict(w=w, vin="v(n_en)", iin="i(v_en)", vout={"Y": "v(n_y)"}, t_up=t_up, t_dn=t_dn, t_end=t_end, r_up=r,
                r_dn=r)


def _osc_plan():
    import types
    return (types.SimpleNamespace(units=types.SimpleNamespace(cap=1e-12)),
            types.SimpleNamespace(vdd=1.8, outputs=["Y"]))


@pytest.mark.parametrize("phase", (0.0, 1.1, 2.9, 4.4))
def test_osc_capacitance_does_not_hang_on_the_phase(phase):
    """The oscillating state's charge is averaged over whole periods: whatever the phase at the window's ends,
    the capacitance is the mean's to 1e-3 (the swing is 2 % of it), rise from the start, fall to the end."""
    pl, cp = _osc_plan()
    f = measure.osc_figures(pl, cp, _osc_run(phase))
    assert f["rise_capacitance"] == pytest.approx(5.4e-15 / 1.8 / 1e-12, rel=1e-3)
    assert f["fall_capacitance"] == pytest.approx((5.4e-15 + 0.04e-15) / 1.8 / 1e-12, rel=1e-3)
    assert f["crossings"] >= 40 and f["window"][0] > 30e-9


@pytest.mark.parametrize("drift", ((4.5e-19 / 3e-9, 0.0), (0.0, -4.5e-19 / 3e-9), (-2e-11, 3e-11)),
                         ids=("input high", "input low", "both"))
def test_osc_capacitance_without_a_constant_current(drift):
    """A constant current through the source (the solver's at a node away from 0 V, and the gate's, at 60 mV:
    here as large a share of the charge per ns as 4.5e-19 A was per 3 s there) is no charge between the
    states: each state's line takes it out, rise and fall the same as without it."""
    pl, cp = _osc_plan()
    f = measure.osc_figures(pl, cp, _osc_run(1.1, drift=drift))
    assert f["rise_capacitance"] == pytest.approx(5.4e-15 / 1.8 / 1e-12, rel=1e-3)
    assert f["fall_capacitance"] == pytest.approx((5.4e-15 + 0.04e-15) / 1.8 / 1e-12, rel=1e-3)
    assert f["slopes"] == pytest.approx(list(drift), rel=1e-2, abs=1e-14)


@pytest.mark.parametrize("rising_first", (True, False))
def test_osc_span_is_the_lowest_and_the_highest(rising_first):
    """The output's span with the input on: (lowest, highest), whichever comes first in the window."""
    pl, cp = _osc_plan()
    run = _osc_run(0.3, rising_first=rising_first)
    v = run["w"]["v(n_y)"]
    k = run["w"]["time"].index(next(t for t in run["w"]["time"] if t > 40e-9))
    v[k], v[k + 3] = (-0.2, 2.0) if rising_first else (2.0, -0.2)
    f = measure.osc_figures(pl, cp, run)
    assert f["span"] == [-0.2, 2.0]


def test_osc_capacitance_of_a_cell_that_does_not_oscillate():
    """No crossing: the charge averaged over the window as it is (settled, so the same)."""
    pl, cp = _osc_plan()
    run = _osc_run(0.0, amp=0.0)
    run["w"]["v(n_y)"] = [0.2] * len(run["w"]["time"])
    f = measure.osc_figures(pl, cp, run)
    assert f["crossings"] == 0 and f["rise_capacitance"] == pytest.approx(5.4e-15 / 1.8e-12, rel=1e-9)


def test_oscillator_capacitance_not_simulated_fails(tmp_path):
    """A run of the enable that failed (or was never made) fails its three capacitance figures, never passes."""
    lib = VIEWLIB / "swalt_tt_025C_1v80.lib"
    sims = measure.from_json(json.loads(json.dumps(measure.to_json(sims_of(lib)))))
    sims["cells"]["swalt_ring"]["osc"] = {"EN": {"error": "ngspice exit status 1"}}
    fails, lines = run_check(lib, sims)
    got = [f for f in fails if "swalt_ring EN" in f]
    assert len(got) == 3 and all("not measured" in f for f in got), fails
    sims["cells"]["swalt_ring"]["osc"] = {}
    fails, _ = run_check(lib, sims)
    assert len([f for f in fails if "swalt_ring EN" in f and "not simulated" in f]) == 3, fails
