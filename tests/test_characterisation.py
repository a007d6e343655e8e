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
import celltable  # noqa: E402
import func  # noqa: E402
import libcmp  # noqa: E402
import verilog  # noqa: E402

BLOCK = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
CORNERS = BLOCK + ("tt_025C_0v40", "ss_025C_0v40", "tt_025C_0v20", "tt_025C_0v06")
# the functional check: the block corners and the two lowest supplies
FUNC_CORNERS = BLOCK + ("tt_025C_0v20", "tt_025C_0v06")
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
    """make's arc step: cell_rise and cell_fall of one arc of every timed cell of the committed file,
    re-simulated at the centre of its table on the cell's extracted netlist."""
    import libparse
    r = rec("arc", f"swalt_{corner}")
    (g,) = libparse.load(VIEWLIB / f"swalt_{corner}.lib").groups
    timed = [c.args[0] for c in g.find("cell") if any(p.find("timing") for p in c.find("pin"))]
    assert sorted(timed) == sorted(n for n, sw in rec("lib", corner).data["switches"].items() if sw) and timed
    assert key(VIEWLIB / f"swalt_{corner}.lib") in r.inputs
    for name in timed:
        assert key(ROOT / "build" / "signoff" / f"{name}.pex.spice") in r.inputs, name
        assert sum(f" {name} " in ln and " table " in ln for ln in r.data["lines"]) == 2, name
    assert r.passed and r.counts["failed"] == 0, "\n".join(r.data["lines"])
    assert r.counts["delays"] == 2 * len(timed) and r.data["point"] is None, r.data["lines"]


# ---------------------------------------------------------------- (d) Verilog delays from the Liberty
TABLE = celltable.load()
LOGIC = [n for n, c in TABLE.items() if c.logic]
OSC = [n for n, c in TABLE.items() if c.oscillator]
CASES = ROOT / "tests" / "cases"
CASE_LIB = CASES / "lib16_tt_025C_1v80.lib"     # written for the tests: tist_k5 and tist_k1 stuck


def test_verilog_specify_from_liberty():
    """make's verilog step: every specify path of the committed models is an arc of the committed tt
    Liberty at its delay, none missing, none extra, and the committed models are the regenerated ones.
    A timed cell has an arc from every input to every output; a cell without timing says why."""
    r = rec("verilog", "swalt_cells")   # the committed Liberty comes from the kit
    assert {key(VIEWLIB / "swalt_tt_025C_1v80.lib"), key(VIEWV)} <= set(r.inputs)
    assert r.passed and r.counts["errors"] == 0, r.data["errors"]
    assert key(ROOT / "build" / "char" / "verilog" / "swalt_cells.v") in r.outputs
    assert sorted(r.data["cells"]) == sorted(TABLE) and r.counts["modules"] == len(TABLE)
    for name, c in r.data["cells"].items():
        cell = TABLE[name]
        if cell.oscillator:
            assert c["arcs"] == [] and c["noswitch"].startswith("oscillator:"), (name, c)
        elif not cell.logic:
            assert c["arcs"] == [] and c["noswitch"] is None, (name, c)
        elif c["noswitch"] is None:
            got = sorted(set(re.search(r"\((\w+) => (\w+)\)", x["path"]).groups() for x in c["arcs"]))
            assert got == sorted((i, o) for i in cell.inputs for o in cell.outputs), (name, got)
        else:
            assert c["arcs"] == [], (name, c)
    assert r.counts["specify_paths"] == sum(len(c["arcs"]) for c in r.data["cells"].values())


@pytest.fixture(scope="module")
def case_model(tmp_path_factory):
    """The models made from the Liberty written for the tests of tests/cases (every cell; two of them stuck)."""
    v = tmp_path_factory.mktemp("model") / "swalt_cells.v"
    v.write_text(verilog.model(CASE_LIB))
    return v


def _specify(text, cell, src):
    """The specify path from `src` in module `cell` (match positions in the whole text)."""
    a = text.index(f"module {cell} ")
    m = re.compile(rf"\({src} => \w+\) = \(([\d.]+), ([\d.]+)\);").search(text, a, text.index("endmodule", a))
    assert m, f"no specify path from {src} in {cell}"
    return m


@pytest.mark.parametrize("source", ["committed", "case"])
@pytest.mark.parametrize("edge", [0, 1])
@pytest.mark.parametrize("step", [-0.001, 0.001])
def test_altered_specify_is_caught(tmp_path, case_model, source, edge, step):
    """The specify delays are the Liberty's to the 1 ps timescale precision: one step off the rise or
    the fall delay of the nand2's B arc, up or down, fails; the unaltered models pass."""
    lib, v = (VIEWLIB / "swalt_tt_025C_1v80.lib", VIEWV) if source == "committed" else (CASE_LIB, case_model)
    text = v.read_text()
    assert verilog.check(lib, v) == []
    m = _specify(text, "swalt_nand2_1", "B")
    d = [float(m.group(1)), float(m.group(2))]
    d[edge] += step
    bad = tmp_path / "bad.v"
    bad.write_text(text[:m.start()] + f"(B => Y) = ({d[0]:.3f}, {d[1]:.3f});" + text[m.end():])
    errs = verilog.check(lib, bad)
    assert len(errs) == 1 and "swalt_nand2_1: specify (B => Y)" in errs[0], errs


def test_specify_added_to_stuck_cell_is_caught(tmp_path, case_model):
    """A cell the Liberty gives no timing (dont_use, swalt_noswitch) has no specify block; one path
    added to it is an arc the Liberty does not have."""
    text = case_model.read_text()
    body = text[text.index("module swalt_tist_k5 "):]
    assert "specify" not in body[:body.index("endmodule")]
    assert "// stuck: window wider than the supply" in text[text.index("three-inverter Schmitt trigger, K = 5"):]
    at = text.index("    assign X = A;\n", text.index("module swalt_tist_k5 ")) + len("    assign X = A;\n")
    bad = tmp_path / "bad.v"
    bad.write_text(text[:at] + "    specify\n        (A => X) = (0.300, 0.300);\n    endspecify\n" + text[at:])
    errs = verilog.check(CASE_LIB, bad)
    assert len(errs) == 1 and "swalt_tist_k5: specify path A => X" in errs[0] and "no such arc" in errs[0], errs


@pytest.mark.parametrize("damage", ["path dropped", "module dropped", "extra module", "unread statement"])
def test_model_structure_is_checked(tmp_path, case_model, damage):
    """None missing, none extra: a path or module removed or added, or a specify statement the reader
    cannot read, fails."""
    text = case_model.read_text()
    if damage == "path dropped":
        m = _specify(text, "swalt_nor2_1", "A")
        text = text[:m.start()] + text[m.end():]
        want = "swalt_nor2_1: specify path A => Y missing"
    elif damage == "module dropped":
        a = text.index("module swalt_buf_2 ")
        text = text[:a] + text[text.index("endmodule", a) + len("endmodule"):]
        want = "no module swalt_buf_2"
    elif damage == "extra module":
        text += "module swalt_extra (input A, output Y); assign Y = A; endmodule\n"
        want = "module swalt_extra is no cell"
    else:
        m = _specify(text, "swalt_inv_1", "A")
        text = text[:m.start()] + "(A *> Y) = (0.1, 0.1);" + text[m.end():]
        want = "specify statement not read"
    bad = tmp_path / "bad.v"
    bad.write_text(text)
    errs = verilog.check(CASE_LIB, bad)
    assert any(want in e for e in errs), errs


def test_noswitch_needs_dont_use(tmp_path):
    """A reason without dont_use, or a cell with neither timing nor reason, is refused by the models."""
    text = CASE_LIB.read_text()
    a = text.index("cell (swalt_tist_k5)")
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:a] + text[a:].replace("dont_use : true;", "", 1))
    with pytest.raises(verilog.VerilogError, match="swalt_noswitch, yet no dont_use"):
        verilog.model(bad)
    bad.write_text(text[:a] + re.sub(r'swalt_noswitch : "[^"]*";', "", text[a:], count=1))
    with pytest.raises(verilog.VerilogError, match="no timing and no swalt_noswitch"):
        verilog.model(bad)


def _osc_case(tmp_path, cell, edit):
    """The Liberty written for the tests with the oscillator `cell`'s text edited by `edit`."""
    text = CASE_LIB.read_text()
    a = text.index(f"  cell ({cell}) {{")
    b = text.index("\n  cell (", a + 1) if "\n  cell (" in text[a + 1:] else text.rindex("\n}")
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:a] + edit(text[a:b]) + text[b:])
    assert bad.read_text() != text, "the damage did not apply"
    return bad


@pytest.mark.parametrize("edit,want", [
    (lambda t: t.replace("      direction : output;\n", '      direction : output;\n      timing () {\n'
                         '        related_pin : "EN";\n        cell_rise (del_5x5) { values ("0.1, 0.1, 0.1, 0.1, 0.1", '
                         '"0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", '
                         '"0.1, 0.1, 0.1, 0.1, 0.1"); }\n        cell_fall (del_5x5) { values ("0.1, 0.1, 0.1, 0.1, 0.1", '
                         '"0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", '
                         '"0.1, 0.1, 0.1, 0.1, 0.1"); }\n      }\n'), "swalt_ring is an oscillator, yet timing groups"),
    (lambda t: t.replace("    dont_use : true;\n", ""), "dont_use : true and a swalt_noswitch reason"),
    (lambda t: t.replace('"oscillator: an', '"stuck: an'), "a swalt_noswitch reason starting 'oscillator:'"),
    (lambda t: t.replace("      direction : output;\n", '      direction : output;\n      function : "EN";\n'),
     "swalt_ring is an oscillator, yet its output has a function"),
], ids=["an arc", "no dont_use", "another reason", "a function"])
def test_models_refuse_a_misstated_oscillator(tmp_path, edit, want):
    """An oscillator in the Liberty has no arcs, is dont_use with a reason starting 'oscillator:' and its output
    no function: each misstatement stops the models (and the check) naming the ring alone; the unedited case
    file makes them."""
    assert "module swalt_ring " in verilog.model(CASE_LIB)
    bad = _osc_case(tmp_path, "swalt_ring", edit)
    with pytest.raises(verilog.VerilogError, match=re.escape(want)) as e:
        verilog.model(bad)
    assert "swalt_relosc" not in str(e.value)


def test_specify_added_to_an_oscillator_is_caught(tmp_path, case_model):
    """An oscillator's model has no specify block: one path added is an arc the Liberty does not have."""
    text = case_model.read_text()
    a = text.index("module swalt_ring ")
    assert "specify" not in re.sub(r"//[^\n]*", "", text[a:text.index("endmodule", a)])
    at = text.index("    reg osc;\n", a)
    bad = tmp_path / "bad.v"
    bad.write_text(text[:at] + "    specify\n        (EN => Y) = (0.300, 0.300);\n    endspecify\n" + text[at:])
    errs = verilog.check(CASE_LIB, bad)
    assert len(errs) == 1 and "swalt_ring: specify path EN => Y" in errs[0] and "no such arc" in errs[0], errs


def _osc_tb(tmp_path, v, cell, half=None, steps=()):
    """Icarus on `cell`'s model: EN through `steps` [(EN value, ns held)], Y printed at every change."""
    par = f" #(.HALF_PERIOD_NS({half}))" if half is not None else ""
    body = "".join(f"        en = 1'b{x}; #{t};\n" for x, t in steps)
    (tmp_path / "tb.v").write_text(
        "`timescale 1ns / 1ps\nmodule tb;\n    reg en;\n    wire y;\n"
        f"    {cell}{par} dut (.EN(en), .Y(y));\n    always @(y) $display(\"%0t %b %b\", $realtime, en, y);\n"
        f"    initial begin\n{body}        $finish;\n    end\nendmodule\n")
    subprocess.run(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", str(v)], cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    return [(int(t), e, y) for t, e, y in re.findall(r"^(\d+) (\S) (\S)$", out, re.M)]


@pytest.mark.parametrize("cell", ("swalt_ring", "swalt_relosc"))
@pytest.mark.parametrize("half", (None, 0.25), ids=("default", "set"))
def test_oscillator_model_behaves(tmp_path, cell, half):
    """The committed model: EN = 0 gives Y = 0 (the table's static level); EN = 1 toggles Y every
    HALF_PERIOD_NS (1 ns unless set; set here to 0.25 ns), from 0; EN back to 0 gives Y = 0 at once, a toggle
    never lands after it; EN = X gives Y = X. No specify path."""
    h = 1.0 if half is None else half
    ps = round(h * 1000)
    steps = [("0", 5), ("1", 3.6 * h), ("0", 3), ("x", 2), ("1", 2.2 * h), ("0", 1)]
    got = _osc_tb(tmp_path, VIEWV, cell, half, steps)
    t_on = 5000
    t_off = t_on + round(3.6 * h * 1000)
    want = [(0, "0", "0")] + [(t_on + k * ps, "1", "01"[k % 2]) for k in range(1, 4)] + [(t_off, "0", "0")]
    t_x = t_off + 3000
    t_on2 = t_x + 2000
    want += [(t_x, "x", "x"), (t_on2, "1", "0")] + [(t_on2 + k * ps, "1", "01"[k % 2]) for k in range(1, 3)]
    assert got == want, got
    text = VIEWV.read_text()
    a = text.index(f"module {cell} ")
    assert "specify" not in re.sub(r"//[^\n]*", "", text[a:text.index("endmodule", a)])
    assert f"no timing arcs" in text[text.rindex("\n// ", 0, a) - 2000:a]


def _xor_case(tmp_path):
    """A table, CDL and Liberty of an XOR cell (not in the library): each arc has two sensitising states,
    so its timing groups carry `when`, and its models state-dependent paths."""
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "xor2.cdl").write_text(".SUBCKT swalt_xor2 A B VGND VNB VPB VPWR Y\n.ENDS\n")
    (tmp_path / "cells.toml").write_text('[swalt_xor2]\noutputs = { Y = "A^B" }\n')
    arcs = ""
    for k, (rel, when) in enumerate((("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A"))):
        tbl = lambda n, v: (f'{n} (del_5x5) {{ index_1 ("0.01, 0.05, 0.15"); index_2 ("0.001, 0.004"); '
                            f'values ("1, 1", "1, 1", "1, {v}"); }}')
        arcs += (f'timing () {{ related_pin : "{rel}"; when : "{when}"; sdf_cond : "x"; timing_type : combinational; '
                 f'{tbl("cell_rise", 0.1 + k / 100)} {tbl("cell_fall", 0.2 + k / 100)} }}\n')
    lib = tmp_path / "xor.lib"
    lib.write_text('library (x) { time_unit : "1ns"; define (swalt_noswitch, cell, string);\n'
                   'cell (swalt_xor2) { pin (A) { direction : input; } pin (B) { direction : input; }\n'
                   f'pin (Y) {{ direction : output; function : "(A^B)"; {arcs} }} }} }}\n')
    return celltable.load(tmp_path / "cells.toml", tmp_path / "cells"), lib


def test_state_dependent_paths(tmp_path):
    """An arc with `when` becomes `if (...) (A => Y)`; each is checked apart, so a delay off by 1 ps in
    one state fails, and the model compiles with specify on."""
    table, lib = _xor_case(tmp_path)
    text = verilog.model(lib, table)
    assert "if (~B) (A => Y) = (0.100, 0.200);" in text and "if (A) (B => Y) = (0.130, 0.230);" in text
    v = tmp_path / "m.v"
    v.write_text(text)
    assert verilog.check(lib, v, table) == []
    p = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "m"), str(v)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    v.write_text(text.replace("if (B) (A => Y) = (0.110, 0.210);", "if (B) (A => Y) = (0.111, 0.210);"))
    errs = verilog.check(lib, v, table)
    assert len(errs) == 1 and "specify if (B) (A => Y) = (0.111, 0.210)" in errs[0], errs


@pytest.mark.parametrize("expr,want", [("!A", "~A"), ("!(A&B)", "~(A & B)"), ("A&B^C", "A & (B ^ C)"),
                                       ("!A|B&C", "~A | (B & C)"), ("A^B&C|!D", "((A ^ B) & C) | ~D")])
def test_function_translation(expr, want):
    """The table binds ^ tighter than &, Verilog the other way round: every operation parenthesised."""
    assert verilog.to_verilog(expr) == want


def test_translated_functions_simulate_as_the_table(tmp_path):
    """Each translated function through Icarus equals celltable.evaluate at every input combination."""
    exprs = ["!A", "A", "!(A&B)", "!(A|B)", "A&B^C", "!A|B&C", "A^B&C|!D", "!(A^B)&(C|0)|1&D"]
    mods = "".join(f"module f{k} (input A, input B, input C, input D, output Y); assign Y = "
                   f"{verilog.to_verilog(e)}; endmodule\n" for k, e in enumerate(exprs))
    tb = ("module tb; reg A, B, C, D; " + "".join(f"wire y{k}; f{k} u{k} (A, B, C, D, y{k}); " for k in range(len(exprs)))
          + "integer i; initial begin for (i = 0; i < 16; i = i + 1) begin {D, C, B, A} = i; #1 "
          + "$display(\"%0d " + "%b" * len(exprs) + "\", i, " + ", ".join(f"y{k}" for k in range(len(exprs)))
          + "); end end endmodule\n")
    (tmp_path / "t.v").write_text(mods + tb)
    subprocess.run(["iverilog", "-o", "t.vvp", "t.v"], cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "-n", "t.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    rows = [l.split() for l in out.splitlines() if re.match(r"^\d+ [01]+$", l)]
    assert len(rows) == 16
    for i, bits in rows:
        v = {p: (int(i) >> k) & 1 for k, p in enumerate("ABCD")}
        assert [int(b) for b in bits] == [celltable.evaluate(e, v) for e in exprs], (i, bits)


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_committed_models_compile_and_follow_the_table(tmp_path, defines):
    """The committed models compile with and without power pins (specify on), and each logic cell's
    model, simulated, gives the table's function at every input combination."""
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", *defines, "-o", str(tmp_path / "m"), str(VIEWV)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    if defines:
        return
    for name in OSC:
        got = func.osc_model(VIEWV, TABLE[name], tmp_path / name)
        assert func.gate_osc_model(TABLE[name], got) == [] and got["half_period_ns"] == verilog.OSC_HALF_PERIOD_NS
    for name in LOGIC:
        cell = TABLE[name]
        got = func.model_outputs(VIEWV, cell, tmp_path / name, func.gray_cycle(len(cell.inputs)))
        for k, outs in got.items():
            v = func.combo(cell.inputs, k)
            assert outs == {o: celltable.evaluate(f, v) for o, f in cell.functions.items()}, (name, v, outs)


# ---------------------------------------------------------------- (3) functional check, extracted netlist
def test_functional_corners():
    """The functional check runs where the mission asks (a typical and a slow corner, and ff) and at the
    two lowest supplies of the library, 0.2 V and 60 mV; and at the datasheet corners of the cells that
    switch at no block corner (tist_k5 at ss 60 mV, tist_k1 at ss 100 mV; func.py says why)."""
    assert func.FUNC_CORNERS == FUNC_CORNERS
    assert sorted(func.DATASHEET_CORNERS) == [("swalt_tist_k1", "ss_025C_0v10"), ("swalt_tist_k5", "ss_025C_0v06")]


# every func item make runs: each logic cell at each Liberty corner of func, and the datasheet corners
FUNC_ITEMS = [(cell, corner) for corner in FUNC_CORNERS for cell in LOGIC] + sorted(func.DATASHEET_CORNERS)


@pytest.mark.parametrize("cell,corner", FUNC_ITEMS)
def test_functional_on_extracted_netlist(cell, corner):
    """make's func step: the cell's extracted netlist against its committed Verilog model (Icarus), DC at
    every input combination and a transient through all of them. Where the committed Liberty says the
    cell does not switch, the check recorded there is its reason's DC test on the netlist, one per arc the
    reason names, and the claim stands. inv_1 adds the low-VDD sweeps at the block corners. At a low-supply
    corner the transient's times are x the corner's time scale and the levels are judged at the stated
    swing: the pin's swalt_swing_low/high where the Liberty states one, else 10 % of VDD; at a datasheet
    corner the swing and time scale func.py's table states, the time scale the one make measured."""
    r = rec("func", f"{corner}.{cell}")
    assert key(ROOT / "build" / "signoff" / f"{cell}.pex.spice") in r.inputs and key(VIEWV) in r.inputs
    assert r.verdict == "pass" and r.counts["failures"] == 0, "\n".join(r.data["report"])
    assert r.data["cell"] == cell and r.data["corners"] == [corner] and r.data["report"][-1] == "PASS"
    assert "not_run_reason" not in r.data
    report = "\n".join(r.data["report"])
    vdd = func.corner_spec(corner)[2]
    lib = VIEWLIB / f"swalt_{corner}.lib"
    reason = func.noswitch(lib, cell) if corner in CORNERS else None
    if corner in CORNERS:
        assert key(lib) in r.inputs
    if reason is not None:
        claims = func.parse_reason(reason, TABLE[cell], vdd, func.stated_bands(lib)[1])
        assert r.data["run"] == [] and r.counts["corners_dc_test"] == 1 and r.counts["corners_logic"] == 0
        got = r.data["dc_test"][corner]
        assert sorted(got) == sorted(c["arc"] for c in claims) and reason in report
        for c in claims:
            f = got[c["arc"]]
            assert f["kind"] == c["kind"] and f"{corner} DC test {c['arc']} ({c['kind']}): the claim stands" in report
            held = {lvl: f[f"from_{lvl}"]["leaves_at"] is None for lvl in ("0", "VDD")}
            if c["kind"] == "stuck":
                assert held == {"0": True, "VDD": True}, f
            elif c["kind"] == "stuck at":
                lvl = "VDD" if c["level"] else "0"
                assert held[lvl] and not held["0" if c["level"] else "VDD"], f
            elif c["kind"] == "transition":     # switches, too slow to time: its levels at the input rails
                lo, hi = f["swing"]
                assert f["rails"]["0"] <= lo * vdd and f["rails"]["VDD"] >= hi * vdd, f
            elif "rails" in c:          # the worst level of each side named, at the input rails
                for x in c["rails"]:
                    w = f["rails"]["VDD" if x["level"] else "0"]
                    assert abs(w - x["level"] * vdd) > x["band"] * vdd, (f, x)
            else:
                lo = min(f["from_0"]["min"], f["from_VDD"]["min"])
                hi = max(f["from_0"]["max"], f["from_VDD"]["max"])
                assert lo > c["band"] * vdd or hi < (1 - c["band"]) * vdd, f
        return
    assert r.data["run"] == [corner] and r.data["dc_test"] == {} and r.counts["corners_logic"] == 1
    n, m = len(TABLE[cell].inputs), len(TABLE[cell].outputs)
    got = r.data["measured"][corner]
    assert sum(k.startswith("dc_") for k in got) == (1 << n) * m
    assert sum(k.startswith("tr_") for k in got) == ((1 << n) + 1) * m
    assert len(r.data["model"]) == 1 << n
    if cell in func.LOWVDD_CELLS and corner in BLOCK:
        assert any(l.startswith(f"{corner} models at {func.VLOW * 1e3:g} mV") for l in r.data["report"])
    if corner in BLOCK:
        assert corner not in r.data["swing"]
        return
    scale = rec("timescale", corner).data["scale"]
    assert key(ROOT / "build" / "char" / "timescale" / f"{corner}.json") in r.inputs
    assert any(f"x {scale:g}" in l for l in r.data["report"]), r.data["report"]
    if corner not in CORNERS:
        stated, lo, hi = func.DATASHEET_CORNERS[(cell, corner)]
        assert scale == stated
        swing = {o: list(func.swing_of(vdd, lo, hi)) for o in TABLE[cell].outputs}
        assert r.data["swing"][corner] == swing
    else:
        swing = {o: list(v) for o, v in func.pin_swing(lib, TABLE[cell], vdd).items()}
        assert r.data["swing"].get(corner, {}) == swing
        if not swing:
            assert any(f"(swing {func.LOGIC_LOW:.0%} of VDD" in l for l in r.data["report"]), r.data["report"]
    for o, (lo_v, hi_v) in swing.items():
        got_lo, got_hi = r.data["swing_measured"][corner][o]
        assert got_lo <= lo_v and got_hi >= hi_v, (o, got_lo, got_hi, lo_v, hi_v)


@pytest.mark.parametrize("cell,corner", [(c, k) for k in FUNC_CORNERS for c in OSC])
def test_oscillator_static_state_on_extracted_netlist(cell, corner):
    """make's func step for an oscillator: at every corner of func the committed Liberty states it (no arcs,
    dont_use, the table's static state), the check recorded is the DC test of the static state on its
    extracted netlist (Y within 10 % of VDD of 0 V with EN = 0, or as far as the pin states), and its model
    in Icarus gives Y = 0 there and toggles with EN on."""
    r = rec("func", f"{corner}.{cell}")
    assert key(ROOT / "build" / "signoff" / f"{cell}.pex.spice") in r.inputs and key(VIEWV) in r.inputs
    assert key(VIEWLIB / f"swalt_{corner}.lib") in r.inputs
    assert r.verdict == "pass" and r.counts["failures"] == 0, "\n".join(r.data["report"])
    assert r.data["run"] == [] and r.counts["corners_dc_test"] == 1 and r.data["report"][-1] == "PASS"
    f = r.data["dc_test"][corner]["static"]
    vdd = func.corner_spec(corner)[2]
    _, swing = func.osc_static(VIEWLIB / f"swalt_{corner}.lib", TABLE[cell])
    assert f["stated"] == swing.get("swalt_swing_low") and f["band"] == 0.10
    assert abs(f["y"]) <= (f["stated"] if f["stated"] is not None else 0.10) * vdd, f
    assert f"{corner} DC test static: at !EN Y = " in "\n".join(r.data["report"]) and "the claim stands" in r.data["report"][-2]
    assert func.gate_osc_model(TABLE[cell], r.data["model"]) == []


@pytest.mark.parametrize("cell", LOGIC)
def test_every_logic_cell_matches_its_model_at_a_typical_and_a_slow_corner(cell):
    """The request: every logic cell matches its Verilog model at a typical (tt) and a slow (ss) corner
    where it works, with the swing stated and checked: func's model check ran and passed at one of each."""
    ran = {}
    for corner in FUNC_CORNERS + tuple(c for n, c in func.DATASHEET_CORNERS if n == cell):
        r = rec("func", f"{corner}.{cell}")
        if r.passed and corner in r.data["run"]:
            ran.setdefault(func.corner_spec(corner)[0], []).append(corner)
    assert ran.get("tt") and ran.get("ss"), f"{cell}: the model check ran and passed at {ran}"


def test_tap_dc_check():
    """make's func step for the tap: extracted by Magic, pins VGND and VPWR, no DC current at tt and ss."""
    r = rec("func", "swalt_tap")
    assert key(ROOT / "build" / "cells" / "swalt_tap.mag") in r.inputs
    assert r.passed and r.data["run"] == ["tt_025C_1v80", "ss_100C_1v60"], r.data["report"]
    assert r.data["elements"]["X"] == 0 and r.data["elements"]["M"] == 0
    for c in r.data["run"]:
        assert abs(r.data["measured"][c]["i_vpwr"]) < 1e-15 and abs(r.data["measured"][c]["i_vgnd"]) < 1e-15


def _func(tmp_path, *args, lib=CASE_LIB, corner="tt_025C_1v80"):
    report = tmp_path / "report.txt"
    p = subprocess.run([sys.executable, str(CHAR / "func.py"), *args, "--rundir", str(tmp_path / "runs"),
                        "--report", str(report), "--lib", str(lib), "--corners", corner, "--jobs", "2"],
                       capture_output=True, text=True, cwd=CHAR)
    text = report.read_text() if report.exists() else ""
    print(text, p.stderr)
    return p.returncode, text, [l for l in text.splitlines() if l.startswith("FAIL ")]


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
def test_functional_gates_trip_on_broken_netlists(tmp_path, case_model, case):
    need_kit()
    rc, text, fails = _func(tmp_path, "--cell", "swalt_inv_1", "--netlist", str(CASES / case),
                            "--verilog", str(case_model))
    assert rc == 1 and fails, text
    for want in FUNC_CASES[case]["trip"]:
        assert any(want in l for l in fails), f"{case}: no '{want}' failure"
    for clean in FUNC_CASES[case]["clean"]:
        assert not any(clean in l for l in fails), f"{case}: unexpected '{clean}' failure"


def _cut_nand2(src, dst):
    """A copy of the extracted nand2 with the A NMOS's terminal on the inner stack node renamed to a
    node of its own: the series pull-down is open, Y cannot fall."""
    lines, cut = src.read_text().splitlines(), 0
    for k, l in enumerate(lines):
        f = l.split()
        if f and f[0][0] in "Xx" and "nfet" in l and f[2].split(".")[0] == "A":
            d, s = f[1], f[3]
            inner = d if not d.split(".")[0] in ("Y", "VGND") else s
            assert inner.split(".")[0] not in ("Y", "VGND"), l
            f[1 if inner == d else 3] = "swalt_cut"
            lines[k] = " ".join(f)
            cut += 1
    assert cut == 1, "expected one NMOS driven by A"
    dst.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage", ["none", "inner node cut"])
def test_functional_catches_a_cut_inner_node(tmp_path, case_model, damage):
    """nand2's extracted netlist with the pull-down stack cut between its two NMOS fails exactly where
    Y must fall (A=1 B=1: DC and its transient sample); the unaltered copy passes."""
    need_kit()
    src = ROOT / "build" / "signoff" / "swalt_nand2_1.pex.spice"
    net = tmp_path / "swalt_nand2_1.pex.spice"
    if damage == "none":
        net.write_text(src.read_text())
    else:
        _cut_nand2(src, net)
    rc, text, fails = _func(tmp_path, "--cell", "swalt_nand2_1", "--netlist", str(net), "--verilog", str(case_model))
    if damage == "none":
        assert rc == 0 and text.splitlines()[-1] == "PASS", text
        return
    assert rc == 1 and fails, text
    assert all("Y(A=1 B=1" in l for l in fails), fails
    assert any("logic: DC Y(A=1 B=1)" in l for l in fails) and any("logic: transient Y(A=1 B=1" in l for l in fails)


def test_functional_catches_a_wrong_model(tmp_path, case_model):
    """A Verilog model of nand2 with a wrong function (NOR) fails against the good extracted netlist at
    the two combinations where NAND and NOR differ, DC and transient, and nowhere else."""
    need_kit()
    text = case_model.read_text()
    a = text.index("module swalt_nand2_1 ")
    bad = tmp_path / "wrong.v"
    bad.write_text(text[:a] + text[a:].replace("assign Y = ~(A & B);", "assign Y = ~(A | B);", 1))
    rc, out, fails = _func(tmp_path, "--cell", "swalt_nand2_1", "--netlist",
                           str(ROOT / "build" / "signoff" / "swalt_nand2_1.pex.spice"), "--verilog", str(bad))
    assert rc == 1, out
    assert {l.split("logic: ")[1].split(" = ")[0].split(",")[0] for l in fails} == {
        "DC Y(A=1 B=0)", "DC Y(A=0 B=1)", "transient Y(A=1 B=0", "transient Y(A=0 B=1"}, fails


def test_functional_dc_test_where_the_liberty_says_stuck(tmp_path, case_model, monkeypatch):
    """tist_k5 is stuck in the committed tt 1.8 V Liberty: the check there is that reason's DC test on its
    extracted netlist (no logic deck), both levels held over 0 -> 1.8 V -> 0, recorded as a pass with its
    figures; the Liberty written for the tests's header states no band, so there the DC test cannot run and fails."""
    need_kit()
    monkeypatch.setenv("SWALT_RECORD", str(tmp_path / "record"))
    net = str(ROOT / "build" / "signoff" / "swalt_tist_k5.pex.spice")
    rc, text, fails = _func(tmp_path, "--cell", "swalt_tist_k5", "--netlist", net, "--verilog", str(case_model),
                            "--record", "k5", lib=VIEWLIB / "swalt_tt_025C_1v80.lib")
    assert rc == 0 and not fails and text.splitlines()[-1] == "PASS", text
    assert "does not switch there: stuck: window wider than the supply" in text
    assert "tt_025C_1v80 DC test A->X (stuck): the claim stands" in text
    runs = tmp_path / "runs" / "tt_025C_1v80"
    assert (runs / "dc_A_X_from_0" / "deck.sp").exists() and (runs / "dc_A_X_from_vdd" / "deck.sp").exists()
    assert not (runs / "logic").exists()
    import json
    r = json.loads((tmp_path / "record" / "func" / "k5.json").read_text())
    assert r["verdict"] == "pass" and r["counts"] == {"corners_logic": 0, "corners_dc_test": 1, "failures": 0}
    f = r["data"]["dc_test"]["tt_025C_1v80"]["A->X"]
    assert f["kind"] == "stuck" and f["from_0"]["leaves_at"] is None and f["from_VDD"]["leaves_at"] is None
    assert f["from_0"]["max"] < 0.1 * 1.8 and f["from_VDD"]["min"] > 0.9 * 1.8
    rc, text, fails = _func(tmp_path / "hand", "--cell", "swalt_tist_k5", "--netlist", net, "--verilog",
                            str(case_model))
    assert rc == 1 and any("states no band" in l for l in fails), text


@pytest.mark.parametrize("damage", ["cell missing", "reason without dont_use"])
def test_functional_refuses_an_unclear_liberty(tmp_path, case_model, damage):
    """Whether a cell is run comes from the Liberty: a cell it lacks, or a reason without dont_use, fails."""
    text = CASE_LIB.read_text()
    a = text.index("cell (swalt_tist_k5)")
    lib = tmp_path / "bad.lib"
    if damage == "cell missing":
        lib.write_text(text.replace("cell (swalt_tist_k5)", "cell (swalt_tist_k9)"))
        want = "0 cells swalt_tist_k5"
    else:
        lib.write_text(text[:a] + text[a:].replace("dont_use : true;", "", 1))
        want = "swalt_noswitch without dont_use"
    rc, out, fails = _func(tmp_path, "--cell", "swalt_tist_k5", "--netlist",
                           str(ROOT / "build" / "signoff" / "swalt_tist_k5.pex.spice"), "--verilog", str(case_model),
                           lib=lib)
    assert rc == 1 and any(want in l for l in fails), out


def _tap_netlist(tmp_path, extra="", pins="VGND VPWR"):
    net = tmp_path / "tap.spice"
    net.write_text(f"* the tap as Magic extracts it (C only), a damage added\n.subckt swalt_tap {pins}\n"
                   f"C0 VPWR VGND 0.41325f\n{extra}.ends\n")
    return net


@pytest.mark.parametrize("r_ohm,ok", [(None, True), (1e12, False), (1.8 / 0.99e-15, True), (1.8 / 1.01e-15, False)])
def test_tap_current_through_the_simulation(tmp_path, r_ohm, ok):
    """A resistor between VPWR and VGND: 1 Tohm (1.8 pA) fails; through ngspice at tt, the resistor
    giving 0.99 fA passes and 1.01 fA fails (the limit, 1 fA)."""
    need_kit()
    extra = f"R0 VPWR VGND {r_ohm:.6g}\n" if r_ohm else ""
    rc, text, fails = _func(tmp_path, "--tap", "--netlist", str(_tap_netlist(tmp_path, extra)))
    assert (rc == 0) == ok, text
    if not ok:
        assert fails and all("tap: DC current" in l for l in fails), fails


@pytest.mark.parametrize("pins", ["VGND", "VPWR VGND VPB", "VGND VPWR1"])
def test_tap_pins_checked(tmp_path, pins):
    need_kit()
    rc, text, fails = _func(tmp_path, "--tap", "--netlist", str(_tap_netlist(tmp_path, pins=pins)))
    assert rc == 1 and any("tap: pins" in l for l in fails), text


def test_tap_layout_short_is_caught(tmp_path):
    """Through func's own Magic extraction: a copy of the tap with li1 drawn from the substrate tie to the
    well tie (VGND and VPWR one net) fails the pins gate."""
    need_kit()
    mag = (ROOT / "build" / "cells" / "swalt_tap.mag").read_text()
    x1, y1, x2, y2 = map(int, re.search(r"FIXED_BBOX (\d+) (\d+) (\d+) (\d+)", mag).groups())
    mid = (x1 + x2) // 2
    d = tmp_path / "cells"
    d.mkdir()
    (d / "swalt_tap.mag").write_text(mag.replace("<< locali >>\n", f"<< locali >>\nrect {mid - 15} {y1 + 17} "
                                                                   f"{mid + 15} {y2 - 17}\n", 1))
    rc, text, fails = _func(tmp_path, "--tap", "--magdir", str(d))
    assert rc == 1 and fails and all("tap: pins" in l for l in fails), text


# ---------------------------------------------------------------- limits and power convention
@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_limits_and_tables_cover_them(corner):
    """default_max_* are the project's limits (max_transition x the corner's time scale), the pins
    agree, and the tables reach them."""
    import char
    import libparse
    (g,) = libparse.load(VIEWLIB / f"swalt_{corner}.lib").groups
    mt = 1.5 * rec("timescale", corner).data["scale"]
    assert float(g.attr("default_max_transition")) == char.MAX_TRANSITION_NS * rec("timescale", corner).data["scale"] == mt
    assert float(g.attr("default_max_capacitance")) == char.MAX_CAPACITANCE_PF == 0.10
    assert float(g.attr("default_max_fanout")) == char.MAX_FANOUT == 8
    for tmpl in g.find("lu_table_template") + g.find("power_lut_template"):
        assert libparse.numbers(tmpl.attr("index_1"))[0][-1] == mt
        assert libparse.numbers(tmpl.attr("index_2"))[0][-1] == 0.10
    (cell,) = g.find("cell", "swalt_inv_1")
    (a,), (y,) = cell.find("pin", "A"), cell.find("pin", "Y")
    assert float(a.attr("max_transition")) == mt
    assert float(y.attr("max_transition")) == mt and float(y.attr("max_capacitance")) == 0.10


@pytest.mark.parametrize("corner", BLOCK)
def test_power_split_per_edge(corner):
    """C*V^2/2 comes off each edge: at the largest load fall_power is about -C*V^2/2 and rise_power
    about +C*V^2/2 (the internal part is a few % of it), as in the kit's tables. (At the low-supply
    corners the internal part is no small term: at 60 mV the inverter's output swings 83 % of VDD and
    its energy is mostly the leakage the edge changes; test_char.py checks their split by the swing.)"""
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
