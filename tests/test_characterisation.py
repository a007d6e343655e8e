"""Characterisation checks: committed Liberty vs fresh runs, one arc on the extracted netlist, the
Verilog specify delays, the functional check, and damaged copies that each check must catch."""
import math
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, need_kit

CHAR = ROOT / "characterisation"
sys.path.insert(0, str(CHAR))
import func  # noqa: E402
import libcmp  # noqa: E402
import verilog  # noqa: E402

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
VIEWLIB = ROOT / "views" / "lib"
VIEWV = ROOT / "views" / "verilog" / "swalt_cells.v"
FRESH = ROOT / "build" / "char" / "lib"


def make(target, **var):
    args = ["make", "-s", "-C", str(CHAR), target] + [f"{k}={v}" for k, v in var.items()]
    p = subprocess.run(args, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


@pytest.fixture(scope="module")
def fresh():
    need_kit()
    rc, out = make("lib", JOBS=2)
    assert rc == 0, out
    return {c: FRESH / f"swalt_{c}.lib" for c in CORNERS}


# ---------------------------------------------------------------- (a) and its damage test (c)
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_matches_fresh(fresh, corner):
    errs = libcmp.compare(VIEWLIB / f"swalt_{corner}.lib", fresh[corner])
    assert errs == [], "\n".join(errs[:20])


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
def test_arc_resimulated_on_extracted_netlist():
    need_kit()
    rc, out = make("check-arc")
    assert rc == 0, out


# ---------------------------------------------------------------- (d) Verilog delays from the Liberty
def test_verilog_specify_from_liberty():
    need_kit()   # the committed Liberty comes from the kit; regeneration itself needs only Python
    rc, out = make("check-verilog")
    assert rc == 0, out


def test_altered_specify_is_caught(tmp_path):
    text = VIEWV.read_text()
    m = re.search(r"\(A => Y\) = \(([\d.]+),", text)
    assert m, "no specify path in the committed model"
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(m.group(0), f"(A => Y) = ({float(m.group(1)) + 0.001:.3f},"))
    with pytest.raises(SystemExit) as e:
        verilog.check(VIEWLIB / "swalt_tt_025C_1v80.lib", bad)
    assert "specify" in str(e.value)


# ---------------------------------------------------------------- (3) functional check, extracted netlist
def test_functional_on_extracted_netlist():
    need_kit()
    rc, out = make("func")
    assert rc == 0, out


# ---------------------------------------------------------------- the checkers themselves
def _lib(value):
    return ('library (x) { time_unit : "1ns"; capacitive_load_unit (1, pf);\n'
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


def _write_fake_sweeps(d, shift_down):
    d.mkdir(parents=True)
    n = int(round(func.VLOW / func.VSTEP))
    up = [k * func.VSTEP for k in range(n + 1)]
    dn = up[::-1]
    (d / "dc_up.txt").write_text("x y\n" + "\n".join(f"{x} {y}" for x, y in zip(up, _curve(up, 0))))
    (d / "dc_down.txt").write_text("x y\n" + "\n".join(f"{x} {y}" for x, y in zip(dn, _curve(dn, shift_down))))
    tr = [(k, x, y) for k, (x, y) in enumerate(zip(up, _curve(up, 0)))]
    tr += [(n + 1 + k, x, y) for k, (x, y) in enumerate(zip(dn[1:], _curve(dn[1:], shift_down)))]
    (d / "tr.txt").write_text("t a y\n" + "\n".join(f"{t} {x} {y}" for t, x, y in tr))


@pytest.mark.parametrize("shift,caught", ((0.0, False), (0.002, True)))
def test_hysteresis_judgement(tmp_path, shift, caught):
    """A 2 mV gap between up and down switching points must fail; none must pass."""
    func.set_vlow(0.1)
    _write_fake_sweeps(tmp_path / "tt_025C_1v80" / "lowvdd", shift)
    lines = []
    errs = func.judge_lowvdd("tt_025C_1v80", tmp_path, lines)
    assert bool(errs) == caught, (errs, lines)
    if caught:
        assert any("hysteresis" in e for e in errs)
