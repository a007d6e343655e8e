"""The kit comparison (characterisation/kitcmp.py, make kit-comparison): what its records hold, the committed
report against the one the step wrote, the bench's sanity gate (20 % on the mean of rise and fall) each side of
its limits, a copy of the kit's Liberty with the inverter's cell_rise doubled caught, our Liberty files at 0.4 and
0.2 V checked once they are there (a cell they mark not switching reported, not compared), the bench's settle
and rail gates each side, and the table lookup; the committed report's comparison with the fresh one, each side
of its gate and on damaged reports, and the extraction byte for byte the same in two copies of the tree. No test
runs a simulation: the figures are the records'."""
import re
import shutil
import subprocess
import sys
from decimal import Decimal

import pytest

from conftest import ROOT, need_kit, rec

CHAR = ROOT / "characterisation"
sys.path.insert(0, str(CHAR))
sys.path.insert(0, str(ROOT / "signoff"))
import fo4lib  # noqa: E402
import kitcmp  # noqa: E402
import kitreport  # noqa: E402
import pex  # noqa: E402

ITEMS = ("extract", "devices", *kitcmp.PAIRS, "report")
COMMITTED = CHAR / "reports" / "kit_comparison.md"
FRESH = ROOT / "build" / "kitcmp" / "kit_comparison.md"


def ios(data):
    """(input, output, positive, pins) of both sides, from a pair's record."""
    return [(*data["sides"][s]["pins"], data["sides"][s]["fo4"]["1.8"]["positive"], None) for s in kitcmp.SIDES]


# ---------------------------------------------------------------- what make's step found
@pytest.mark.parametrize("item", ITEMS)
def test_record_passes(item):
    r = rec("kitcmp", item)
    assert r.passed, r.data.get("error") or r.data.get("errors")
    assert r.data["cpu_s"] >= 0


def test_cells_extracted_by_our_magic_from_their_gds():
    r = rec("kitcmp", "extract")
    assert str(kitcmp.KIT_GDS) in r.inputs and "signoff/pex.py" in r.inputs
    for ours, kit in kitcmp.PAIRS.values():
        assert f"build/signoff/gds/{ours}.gds" in r.inputs
        for cell in (ours, kit):
            assert f"build/kitcmp/netlists/{cell}.pex.spice" in r.outputs
            n = r.data[cell][f"{cell}.pex.spice"]
            assert n["X"] > 0 and n["R"] > 0 and n["C"] > 0
            assert r.data[cell]["fixed_nets"], f"{cell}: extresist's double count was not taken off any net"
    # the kit's netlists and GDS never enter the repository
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    assert not [f for f in tracked if "sky130_fd_sc_hd" in f and not f.endswith(".md")]


def test_models_keep_the_hvt_pmos_and_the_note_states_the_currents():
    r = rec("kitcmp", "devices")
    assert r.data["entry_defines"] == {d: True for d in kitcmp.DEVICES}
    cur = r.data["currents"]
    for s in ("combined", "ngspice"):
        for key in (f"{d}@{side}" for d in kitcmp.DEVICES for side in kitcmp.SIDES):
            assert all(cur[s][key][f"{v:g}"] > 0 for v in kitcmp.VDDS), (s, key)
    hvt = [cur["ngspice"]["pfet_01v8_hvt@kit"][v] / cur["combined"]["pfet_01v8_hvt@kit"][v] for v in ("0.2", "0.4")]
    text = FRESH.read_text()
    assert f"draws {kitreport.sig(min(hvt), 2)} to {kitreport.sig(max(hvt), 2)} times" in text
    assert "| pfet_01v8_hvt | 1/0.15 (kit) | 0.2 |" in text


def test_committed_report_is_the_one_the_step_wrote():
    """Compared as text (kitreport.differences), tolerance none. The one step whose output moved between runs was
    the extraction: in Magic's own capacitor order the kit buf_2's netlist came in two versions over 16 runs
    (`C A VNB` 0.08026 or 0.08027 fF), and with them the report's kit buf_2 input transition at 0.2 V (842 or
    843 us). With the .ext's capacitors sorted (signoff/pex.py), `cd characterisation; for n in 1 8 20 45 90 180;
    do python3 kitcmp.py extract --out /tmp/kx/spread/$(printf 'p%.0s' $(seq $n)); done` gave the four cells'
    netlists byte for byte the same in all 6 folders, and 24 runs of the kit buf_2 alone (pex.extract, folders
    of 7 to 168 characters, half of them with an empty environment) gave one netlist: a spread of none. So a
    figure one unit off in its last printed digit fails (test_report_comparison_gate), and every copy of the tree
    extracts the same netlists (test_kit_extraction_same_in_two_clones)."""
    r = rec("kitcmp", "report")
    assert "build/kitcmp/kit_comparison.md" in r.outputs
    d = kitreport.differences(COMMITTED, FRESH)
    assert not d, "the committed report differs from the fresh one (make -C characterisation update-kit-report):\n" \
        + "\n".join(d[:20])


# ---------------------------------------------------------------- that comparison's own gate, on copies
def committed_text():
    text = COMMITTED.read_text()
    assert not kitreport.missing(text), kitreport.missing(text)
    return text


def nudge(text, section, row, column, nth, units):
    """`text` with the nth number in `column` of the line starting `row` in the section headed `section` moved
    by `units` of its last printed digit ('842 µs' +1 -> '843 µs', '0.0893' -1 -> '0.0892')."""
    lines = text.split("\n")
    head = lines.index(section)
    at = next(k for k in range(head + 1, len(lines)) if lines[k].startswith(row) or lines[k].startswith("## "))
    assert lines[at].startswith(row), (section, row)
    cells = lines[at].split("|")
    m = list(re.finditer(r"-?[0-9]+(\.[0-9]+)?", cells[column]))[nth]
    old = Decimal(m.group())
    new = old + units * Decimal(1).scaleb(old.as_tuple().exponent)
    assert len(str(new).lstrip("-")) == len(m.group().lstrip("-")), "pick a figure that keeps its digits"
    cells[column] = cells[column][:m.start()] + str(new) + cells[column][m.end():]
    lines[at] = "|".join(cells)
    return "\n".join(lines), lines[at]


INV, BUF = (f"## {o} beside {k}" for o, k in kitcmp.PAIRS.values())
# one figure of each kind the report prints: (section, line start, column of the |-separated line, nth number)
FIGURES = {
    "delay, kit": (INV, "| FO4 delay, output rise | 0.2 V |", 4, 0),
    "delay, ours": (BUF, "| FO4 delay, mean | 1.8 V |", 3, 0),
    "energy": (INV, "| energy per transition (cycle / 2) | 0.4 V |", 4, 0),
    "energy, switching": (BUF, "|   of it without the static power | 0.2 V |", 3, 0),
    "leakage": (INV, "| leakage (mean over A = 0, 1) | 1.8 V |", 4, 0),
    "ratio": (BUF, "| FO4 delay, output fall | 0.4 V |", 5, 0),
    "area": (BUF, "| area (LEF SIZE) |", 3, 0),
    "bench: cycle": (INV, "| 0.4 V |", 2, 0),
    # the figure that printed 842 or 843 us with Magic's own capacitor order: the kit buf_2's input transition
    "bench: input transition": (BUF, "| 0.2 V |", 3, 3),
    "bench: load": (BUF, "| 1.8 V |", 4, 1),
    "bench: static share": (INV, "| 0.2 V |", 5, 0),
}


@pytest.mark.parametrize("kind", FIGURES)
@pytest.mark.parametrize("units, ok", [(0, True), (1, False), (-1, False)])
def test_report_comparison_gate(tmp_path, kind, units, ok):
    """Tolerance none: the same figure passes, one unit of its last digit up or down fails, each kind of figure."""
    text = committed_text()
    fresh, line = nudge(text, *FIGURES[kind], units)
    a, b = tmp_path / "committed.md", tmp_path / "fresh.md"
    a.write_text(text)
    b.write_text(fresh)
    d = kitreport.differences(a, b)
    assert (not d) is ok, d
    if not ok:
        assert len(d) == 1 and line in d[0], d


@pytest.mark.parametrize("damage", ["no committed file", "empty", "truncated", "row removed", "row removed from both",
                                    "figure garbled in both", "section removed from both", "line ends"])
def test_report_comparison_fails_a_missing_or_garbled_report(tmp_path, damage):
    text = committed_text()
    row = "| FO4 delay, mean | 0.2 V |"
    line = next(l for l in text.split("\n") if l.startswith(row))
    bench = text.index("## The bench")
    committed = {"no committed file": None, "empty": "", "truncated": text[:len(text) // 2],
                 "row removed": text.replace(line + "\n", "", 1),
                 "row removed from both": text.replace(line + "\n", "", 1),
                 "figure garbled in both": text.replace(line, line.replace(" ms |", " ms? |", 1), 1),
                 "section removed from both": text[:bench] + text[text.index("## Sanity check"):],
                 "line ends": text.replace("\n", "\r\n")}[damage]
    fresh = committed if "both" in damage else text
    a, b = tmp_path / "committed.md", tmp_path / "fresh.md"
    if committed is not None:
        a.write_bytes(committed.encode())
    b.write_bytes(fresh.encode())
    d = kitreport.differences(a, b)
    assert d, damage
    if damage == "no committed file":
        assert "committed report" in d[0]
    if "both" in damage:
        assert any(x.startswith("committed report lacks") for x in d) and any(x.startswith("fresh report lacks")
                                                                           for x in d), d


# ---------------------------------------------------------------- the extraction: the same in every folder
def test_ext_capacitors_sorted_in_their_lines():
    ext = ("tech sky130A\nnode \"A\" 1 2 3\ncap \"X\" \"VPWR\" 169.096\ncap \"VGND\" \"VPWR\" 51.7529\n"
           "cap \"VPB\" \"A\" 69.7269\ndevice msubckt x\n")
    out = pex.sort_ext_caps(ext)
    assert out.split("\n")[:2] == ext.split("\n")[:2] and out.split("\n")[5:] == ext.split("\n")[5:]
    assert out.split("\n")[2:5] == sorted(ext.split("\n")[2:5])
    assert pex.sort_ext_caps(out) == out
    shuffled = ext.split("\n")
    shuffled[2], shuffled[4] = shuffled[4], shuffled[2]
    assert pex.sort_ext_caps("\n".join(shuffled)) == out


def clone(at):
    """A copy of the working tree (the files git tracks or would: a clean clone of this state) at `at`, with our
    two cells' GDS where sign-off's drc step writes it in that copy."""
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT, capture_output=True,
                           check=True).stdout.decode().split("\0")
    for f in filter(None, files):
        if (ROOT / f).is_file():
            (at / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / f, at / f)
    (at / "build" / "signoff" / "gds").mkdir(parents=True)
    for ours, _ in kitcmp.PAIRS.values():
        shutil.copy2(ROOT / "build" / "signoff" / "gds" / f"{ours}.gds", at / "build" / "signoff" / "gds")
    return at


def test_kit_extraction_same_in_two_clones(tmp_path):
    """The step `kitcmp.py extract`, as make runs it, in two copies of the working tree whose paths differ by 120
    characters: every netlist byte for byte the same in both and as the make step's here. With Magic's own
    order of the .ext's capacitors the kit buf_2's netlist differed from run to run, so two runs could differ
    in any folder; a test cannot force that order, so it also checks the sort happened: each .ext extresist
    read has its capacitors sorted."""
    need_kit()
    rec("kitcmp", "extract")
    clones = [clone(tmp_path / "a"), clone(tmp_path / ("b" * 120) / "c")]
    for c in clones:
        p = subprocess.run([sys.executable, "kitcmp.py", "extract", "--out", str(c / "build" / "kitcmp"), "--jobs",
                            "2"], cwd=c / "characterisation", capture_output=True, text=True)
        assert p.returncode == 0, p.stdout + p.stderr
    cells = [c for pair in kitcmp.PAIRS.values() for c in pair]
    names = sorted(f"{c}.{k}.spice" for c in cells for k in ("pex", "c"))
    made = FRESH.parent / "netlists"
    for c in clones:
        out = c / "build" / "kitcmp"
        assert sorted(p.name for p in (out / "netlists").iterdir()) == names
        for n in names:
            assert (out / "netlists" / n).read_bytes() == (made / n).read_bytes(), (c, n)
        for cell in cells:
            ext = (out / "extract" / cell / f"{cell}.ext").read_text()
            caps = [l for l in ext.splitlines() if l.startswith("cap ")]
            assert caps and caps == sorted(caps), cell


def test_extraction_fails_when_extresist_does_not_run(tmp_path, monkeypatch):
    """A copy of the recipe without its box: extresist then writes nothing, and the extraction is a miss (never the
    .res.ext of the first Magic run)."""
    need_kit()
    assert "box values 0 0 0 0\n" in pex.RESIST_TCL
    monkeypatch.setattr(pex, "RESIST_TCL", pex.RESIST_TCL.replace("box values 0 0 0 0\n", ""))
    cell = kitcmp.PAIRS["inv_1"][1]
    with pytest.raises(kitcmp.CharError, match="extresist wrote no"):
        kitcmp.extract_one(cell, kitcmp.KIT_GDS, tmp_path)


def test_report_has_a_table_per_pair_at_every_supply():
    text = COMMITTED.read_text()
    for ours, kit in kitcmp.PAIRS.values():
        assert f"## {ours} beside {kit}" in text
    for v in kitcmp.VDDS:
        for q in ("FO4 delay, output rise", "FO4 delay, output fall", "FO4 delay, mean",
                  "energy per transition (cycle / 2)", "leakage (mean over A = 0, 1)"):
            assert text.count(f"| {q} | {v:g} V |") == len(kitcmp.PAIRS), (q, v)
    assert text.count("| area (LEF SIZE) |") == len(kitcmp.PAIRS)


@pytest.mark.parametrize("pair", kitcmp.PAIRS)
def test_sanity_checks_of_the_bench(pair):
    """The kit's cell against its Liberty at 1.8 V, ours at every supply views/lib has a file for; each edge
    reported, the gate passed on the mean."""
    r = rec("kitcmp", pair)
    checks = r.data["checks"]
    kit = [c for c in checks if c["side"] == "kit"]
    assert [(c["vdd"], c["lib"]) for c in kit] == [(1.8, kitcmp.KIT_LIB.name)]
    assert {c["vdd"] for c in checks if c["side"] == "ours"} == {v for v in kitcmp.VDDS if kitcmp.our_lib(v).exists()}
    text = FRESH.read_text()
    for c in checks:
        if not c["switches"]:
            assert "not switching" in kitreport.check_line(c)
            continue
        assert c["pass"] and fo4lib.within(c["ratio_mean"])
        e = c["edges"]
        assert c["ratio_rise"] == pytest.approx(e["rise"]["measured_s"] / e["rise"]["file_s"])
        assert c["ratio_fall"] == pytest.approx(e["fall"]["measured_s"] / e["fall"]["file_s"])
        assert kitreport.check_line(c) in text


# ---------------------------------------------------------------- the 20 % gate, without simulation
@pytest.mark.parametrize("ratio, ok", [(0.799, False), (0.801, True), (1.199, True), (1.201, False)])
def test_gate_on_the_mean_of_rise_and_fall(ratio, ok):
    # the edges 30 % apart, their mean at `ratio` of the file's
    j = fo4lib.judge(ratio * 100 + 30, ratio * 100 - 30, 100.0, 100.0)
    assert j["ratio_mean"] == pytest.approx(ratio) and j["pass"] is ok
    assert j["ratio_rise"] == pytest.approx(ratio + 0.3) and j["ratio_fall"] == pytest.approx(ratio - 0.3)


@pytest.mark.parametrize("bad", [0.0, -1e-10, float("nan"), None])
def test_gate_refuses_what_is_no_delay(bad):
    with pytest.raises(fo4lib.LibError):
        fo4lib.judge(1e-10, bad, 1e-10, 1e-10)


def kit_lib_damaged(tmp_path, cell="sky130_fd_sc_hd__inv_1", table="cell_rise", factor=2.0):
    """A copy of the kit's tt Liberty with `table` of `cell`'s timing scaled by `factor`."""
    text = kitcmp.KIT_LIB.read_text()
    m = re.search(rf'\bcell\s*\(\s*"{cell}"\s*\)\s*\{{', text)
    end = fo4lib._brace_end(text, m.end() - 1)
    body = text[m.start():end]
    i = body.index(f"{table} (")
    a = body.index("values(", i)
    b = body.index(");", a)
    vals = re.sub(r"-?\d+\.\d+(?:[eE][-+]?\d+)?", lambda x: repr(factor * float(x.group())), body[a:b])
    out = tmp_path / kitcmp.KIT_LIB.name
    out.write_text(text[:m.start()] + body[:a] + vals + body[b:] + text[end:])
    return out


def test_kit_liberty_with_cell_rise_doubled_fails_the_check(tmp_path):
    need_kit()
    r = rec("kitcmp", "inv_1")
    cell = r.data["sides"]["kit"]["cell"]
    fo4 = r.data["sides"]["kit"]["fo4"]["1.8"]
    clean = fo4lib.check(kitcmp.KIT_LIB, cell, "A", "Y", fo4, 1.8)
    damaged = kit_lib_damaged(tmp_path)
    bad = fo4lib.check(damaged, cell, "A", "Y", fo4, 1.8)
    assert clean["pass"] and not bad["pass"]
    assert bad["edges"]["rise"]["file_s"] == pytest.approx(2 * clean["edges"]["rise"]["file_s"])
    assert bad["edges"]["fall"]["file_s"] == pytest.approx(clean["edges"]["fall"]["file_s"])
    # the step's own function on the pair's figures: the damage is an error
    _, _, errs = kitcmp.sanity(r.data, ios(r.data), libdir=tmp_path / "none", kit_lib=damaged)
    assert errs and "sky130_fd_sc_hd__inv_1 at 1.8 V" in errs[0]
    _, _, errs = kitcmp.sanity(r.data, ios(r.data), libdir=tmp_path / "none")
    assert errs == []


# ---------------------------------------------------------------- our Liberty at 0.4 and 0.2 V, once there
def low_vdd_lib(src, v, dont_use=None):
    """Our tt Liberty restated at supply v (its tables kept): the check's code path, not its verdict."""
    t = src.replace("nom_voltage : 1.8;", f"nom_voltage : {v:g};")
    if dont_use:
        t = t.replace("  cell (swalt_inv_1) {\n",
                      f'  cell (swalt_inv_1) {{\n    dont_use : true;\n    swalt_noswitch : "{dont_use}";\n', 1)
    return t


def test_our_low_vdd_liberty_files_are_checked_once_there(tmp_path):
    r = rec("kitcmp", "inv_1")
    src = kitcmp.our_lib(1.8).read_text()
    (tmp_path / kitcmp.our_lib(0.4).name).write_text(low_vdd_lib(src, 0.4))
    (tmp_path / kitcmp.our_lib(0.2).name).write_text(low_vdd_lib(src, 0.2, dont_use="swing: test"))
    checks, libs, errs = kitcmp.sanity(r.data, ios(r.data), libdir=tmp_path)
    ours = {c["vdd"]: c for c in checks if c["side"] == "ours"}
    assert set(ours) == {0.4, 0.2} and tmp_path / kitcmp.our_lib(0.4).name in libs
    # 0.4 V compared (these tables are the 1.8 V ones: far off, an error), 0.2 V reported as not switching
    assert ours[0.4]["switches"] and not ours[0.4]["pass"]
    assert any("swalt_inv_1 at 0.4 V" in e for e in errs)
    assert ours[0.2] == dict(ours[0.2], switches=False, reason="swing: test")
    assert not any("at 0.2 V" in e for e in errs)
    assert "not switching (swing: test): not compared" in kitreport.check_line(ours[0.2])


def test_a_liberty_file_of_another_supply_is_refused(tmp_path):
    r = rec("kitcmp", "inv_1")
    (tmp_path / kitcmp.our_lib(0.4).name).write_text(low_vdd_lib(kitcmp.our_lib(1.8).read_text(), 0.2))
    with pytest.raises(kitcmp.CharError, match="states 0.2 V"):
        kitcmp.sanity(r.data, ios(r.data), libdir=tmp_path)


# ---------------------------------------------------------------- the bench's own gates
@pytest.mark.parametrize("off, ok", [(0.00099, True), (0.00101, False), (-0.00099, True), (-0.00101, False)])
def test_settle_gate(off, ok):
    vdd, ref = 0.2, 0.1979
    assert (kitcmp.settle_error(ref + off * vdd, ref, vdd, "a hold") is None) is ok


@pytest.mark.parametrize("level, off, ok", [(1, -0.099, True), (1, -0.101, False), (1, 0.099, True), (1, 0.101, False),
                                            (0, 0.099, True), (0, 0.101, False), (0, -0.099, True), (0, -0.101, False)])
def test_rail_gate(level, off, ok):
    vdd = 0.4
    assert (kitcmp.rail_error(level * vdd + off * vdd, level, vdd, "y") is None) is ok


# ---------------------------------------------------------------- the table lookup
def test_bilinear_lookup_and_its_extension():
    i1, i2 = [0.1, 0.2, 0.4], [1.0, 3.0]
    vals = [[1.0, 3.0], [2.0, 4.0], [4.0, 8.0]]
    assert fo4lib.interp(i1, i2, vals, 0.1, 1.0) == (1.0, True)
    assert fo4lib.interp(i1, i2, vals, 0.15, 2.0)[0] == pytest.approx(2.5)
    assert fo4lib.interp(i1, i2, vals, 0.3, 3.0)[0] == pytest.approx(6.0)
    v, inside = fo4lib.interp(i1, i2, vals, 0.5, 5.0)          # past both ends: the end segments extended
    # u = 1.5 along [0.2, 0.4], w = 2 along [1, 3]: 2(-0.5)(-1) + 4(1.5)(-1) + 4(-0.5)(2) + 8(1.5)(2)
    assert not inside and v == pytest.approx(15.0)


LIB = """library (t) {
  time_unit : "1ns"; capacitive_load_unit (1, pf); nom_voltage : 1.8; nom_temperature : 25;
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50; output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50; slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80; slew_derate_from_library : 1;
  lu_table_template (t2) { variable_1 : total_output_net_capacitance; variable_2 : input_net_transition;
    index_1 ("0.001, 0.01"); index_2 ("0.1, 0.3"); }
  cell (c) { pin (A) { direction : input; rise_capacitance : 0.002; fall_capacitance : 0.003; capacitance : 0.0025; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (t2) { index_1 ("0.001, 0.01"); index_2 ("0.1, 0.3"); values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (t2) { index_1 ("0.001, 0.01"); index_2 ("0.1, 0.3"); values ("0.1, 0.2", "0.3, 0.4"); } } } }
}
"""


def test_lookup_reads_the_template_variables_and_each_edges_capacitance(tmp_path):
    (tmp_path / "t.lib").write_text(LIB)
    # loads: 4 x 2 fF for the output rising, 4 x 3 fF falling; the template's variables run load first
    fo4 = {"rise": 0.25e-9, "fall": 0.3e-9, "tin_rise": 0.2e-9, "tin_fall": 0.2e-9, "positive": False}
    c = fo4lib.check(tmp_path / "t.lib", "c", "A", "Y", fo4, 1.8)
    r, f = c["edges"]["rise"], c["edges"]["fall"]
    assert r["load_f"] == pytest.approx(8e-15) and f["load_f"] == pytest.approx(12e-15)
    # at load 0.008 pF: between rows 0.001 and 0.01 (7/9 of the way); at slew 0.2 ns: half way along the columns
    assert r["file_s"] == pytest.approx((0.15 + 7 / 9 * 0.2) * 1e-9)
    assert not f["inside"] and r["inside"]
    with pytest.raises(fo4lib.LibError, match="positive"):
        fo4lib.check(tmp_path / "t.lib", "c", "A", "Y", dict(fo4, positive=True), 1.8)
    # a file in us and fF: the same tables read 1000 x slower at 1000 x the slews, loads in fF
    (tmp_path / "us.lib").write_text(LIB.replace('"1ns"', '"1us"').replace("(1, pf)", "(1, ff)")
                                     .replace("0.002; fall_capacitance : 0.003", "2; fall_capacitance : 3")
                                     .replace('"0.001, 0.01"', '"1, 10"'))
    us = fo4lib.check(tmp_path / "us.lib", "c", "A", "Y", dict(fo4, tin_rise=0.2e-6, tin_fall=0.2e-6), 1.8)
    assert us["edges"]["rise"]["file_s"] == pytest.approx(1000 * r["file_s"])
    assert us["edges"]["rise"]["load_f"] == pytest.approx(8e-15)
    (tmp_path / "u.lib").write_text(LIB.replace("slew_upper_threshold_pct_rise : 80",
                                                "slew_upper_threshold_pct_rise : 90"))
    with pytest.raises(fo4lib.LibError, match="slew_upper_threshold_pct_rise"):
        fo4lib.check(tmp_path / "u.lib", "c", "A", "Y", fo4, 1.8)


# ---------------------------------------------------------------- the extraction's reading of Magic's values
def test_capacitor_values_negative_zero_is_zero_and_negative_refused():
    """ext2spice wrote `-0` for a node of the kit's buf_2 to which extresist gave -0.185 aF."""
    assert pex.cap_value("-0") == 0 and pex.cap_value("0") == 0 and pex.cap_value("0.5f") == pex.cap_value("500a")
    for bad in ("-0.1f", "-1e-3f", "-2"):
        with pytest.raises(pex.SignoffError, match="negative"):
            pex.cap_value(bad)
