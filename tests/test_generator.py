"""The generator: its outputs for the library cells, and clear errors with nothing written on bad input."""
import pathlib
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

GEN = ROOT / "build" / "generator" / "swaltgen"
RULES = ROOT / "rules" / "sky130_swalt.rules"
CASES = ROOT / "tests" / "cases"
CUTS = ("ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont")


def run(cdl, out, rules=RULES, *extra):
    return subprocess.run([str(GEN), "--rules", str(rules), "--cdl", str(cdl), "--out", str(out), *extra],
                          capture_output=True, text=True)


def report(path):
    r = {"contacts": []}
    for line in open(path):
        t = line.split()
        if t[0] == "contacts":
            r["contacts"].append((t[1], " ".join(t[2:-1]).strip('"'), int(t[-1])))
        elif t[0] in ("width_um", "width_sites", "single_contact_nodes"):
            r[t[0]] = float(t[1])
    return r


def mag_cuts(path):
    n, layer = 0, None
    for line in open(path):
        if line.startswith("<<"):
            layer = line.split()[1]
        elif line.startswith("rect") and layer in CUTS:
            n += 1
    return n


@pytest.mark.parametrize("cell", ["inv_1", "tap"])
def test_cell_generates_with_report(cell, tmp_path):
    r = run(ROOT / "cells" / f"{cell}.cdl", tmp_path)
    assert r.returncode == 0, r.stderr
    mag = tmp_path / f"swalt_{cell}.mag"
    rep = report(tmp_path / f"swalt_{cell}.report")
    print(f"{cell}: width {rep['width_um']} um ({int(rep['width_sites'])} sites), contacts {rep['contacts']}, "
          f"single-contact nodes {int(rep['single_contact_nodes'])}")
    # The report counts what the layout holds.
    assert sum(c[2] for c in rep["contacts"]) == mag_cuts(mag)
    assert rep["single_contact_nodes"] == sum(1 for c in rep["contacts"] if c[2] == 1)
    assert rep["width_um"] == pytest.approx(rep["width_sites"] * 0.46)
    text = mag.read_text()
    assert "magscale 1 2" in text and "FIXED_BBOX" in text
    # Deterministic: fixed seed and rlimit give the same layout twice.
    again = tmp_path / "again"
    assert run(ROOT / "cells" / f"{cell}.cdl", again).returncode == 0
    assert (again / f"swalt_{cell}.mag").read_text() == text


def test_inv_1_meets_the_two_contact_rule(tmp_path):
    assert run(ROOT / "cells" / "inv_1.cdl", tmp_path).returncode == 0
    rep = report(tmp_path / "swalt_inv_1.report")
    assert {(n, w) for n, w, _ in rep["contacts"]} == {
        ("VGND", "n diffusion"), ("Y", "n diffusion"), ("VPWR", "p diffusion"), ("Y", "p diffusion"), ("A", "gate")}
    assert rep["single_contact_nodes"] == 0


def broken_table(tmp_path, edit):
    text = RULES.read_text()
    path = tmp_path / "broken.rules"
    path.write_text(edit(text))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda t: re.sub(r"(?m)^poly\.space\s.*\n", "", t), "entry 'poly.space' is missing"),
    (lambda t: re.sub(r"(?m)^(li1\.space\s+)0\.17", r"\g<1>abc", t), "entry 'li1.space' has non-numeric value"),
    (lambda t: re.sub(r"(?m)^(licon\.size\s+0\.17)\s+licon\.1", r"\1", t), "entry 'licon.size' is not 'name value rule-id'"),
    (lambda t: re.sub(r"(?m)^(mcon\.size\s+)0\.17", r"\g<1>0.171", t), "entry 'mcon.size' = 0.171"),
    (lambda t: t + "poly.width 0.15 poly.1a\n", "entry 'poly.width' is defined twice"),
])
def test_broken_rule_table_names_the_entry(tmp_path, edit, message):
    out = tmp_path / "out"
    r = run(ROOT / "cells" / "inv_1.cdl", out, broken_table(tmp_path, edit))
    assert r.returncode == 1
    assert message in r.stderr, r.stderr
    assert not out.exists() or not any(out.iterdir()), "nothing may be written for a broken table"


def test_python_reader_names_the_entry(tmp_path):
    from rules import Rules, RuleError
    path = broken_table(tmp_path, lambda t: re.sub(r"(?m)^poly\.space\s.*\n", "", t))
    with pytest.raises(RuleError, match="entry 'poly.space' is missing"):
        Rules(str(path))["poly.space"]
    assert Rules()["cell.height"] == 4.08 and Rules().rule_id("li1.space") == "li.3"


def test_unsatisfiable_cell_writes_nothing(tmp_path):
    out = tmp_path / "out"
    r = run(CASES / "inv_too_wide.cdl", out)
    assert r.returncode == 1
    assert "unsatisfiable cell" in r.stderr and "difftap.9" in r.stderr, r.stderr
    assert not out.exists() or not any(out.iterdir())


def test_unsupported_topology_is_named(tmp_path):
    r = run(CASES / "nand_break.cdl", tmp_path / "out")
    assert r.returncode == 1 and "diffusion break" in r.stderr, r.stderr


def test_rlimit_is_a_count(tmp_path):
    r = run(ROOT / "cells" / "inv_1.cdl", tmp_path / "out", RULES, "--rlimit", "1000")
    assert r.returncode == 1 and "rlimit 1000" in r.stderr
    assert not (tmp_path / "out").exists()
