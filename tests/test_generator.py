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


LIBRARY = sorted(p.stem for p in (ROOT / "cells").glob("*.cdl"))


@pytest.mark.parametrize("cell", LIBRARY)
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
    # The report gives the solver's work and every yield rule with its outcome.
    text_rep = (tmp_path / f"swalt_{cell}.report").read_text()
    used = re.search(r"(?m)^rlimit_used (\d+) of (\d+)$", text_rep)
    assert used and 0 < int(used.group(1)), text_rep
    met = re.search(r"(?m)^yield_rules_met (\d+) of (\d+)$", text_rep)
    lines = re.findall(r'(?m)^yield (met|missed) "', text_rep)
    assert met and int(met.group(2)) == len(lines) and int(met.group(1)) == lines.count("met"), text_rep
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


def test_diffusion_break_and_mixed_widths(tmp_path):
    # Two inverters of different widths share no diffusion: each row breaks (two diffusion runs).
    r = run(CASES / "break_mixed.cdl", tmp_path)
    assert r.returncode == 0, r.stderr
    text = (tmp_path / "swalt_break_mixed.mag").read_text()
    def runs(types):  # diffusion runs: the x spans of diffusion, its contacts and gates, merged
        spans = sorted((int(x0), int(x1)) for layer, body in re.findall(r"(?ms)^<< (\w+) >>\n(.*?)(?=^<<)", text)
                       if layer in types for x0, _, x1, _ in re.findall(r"(?m)^rect (\S+) (\S+) (\S+) (\S+)", body))
        n, end = 0, None
        for x0, x1 in spans:
            n, end = (n + 1, x1) if end is None or x0 > end else (n, max(end, x1))
        return n
    assert runs({"ndiff", "ndiffc", "scnmos"}) == 2 and runs({"pdiff", "pdiffc", "scpmos"}) == 2, text
    rep = report(tmp_path / "swalt_break_mixed.report")
    assert ("VGND", "n diffusion") in {(n, w) for n, w, _ in rep["contacts"]}


def test_multiplier_becomes_fingers(tmp_path):
    # m=2 on the output devices of buf_2: two gates of X's driver in each row, one gate run.
    assert run(ROOT / "cells" / "buf_2.cdl", tmp_path).returncode == 0
    text = (tmp_path / "swalt_buf_2.mag").read_text()
    for fet in ("scnmos", "scpmos"):
        body = re.search(rf"(?ms)^<< {fet} >>\n(.*?)(?=^<<)", text).group(1)
        assert len(re.findall(r"(?m)^rect ", body)) == 3, f"{fet}: {body}"


def test_multiplier_must_be_whole(tmp_path):
    cdl = tmp_path / "bad.cdl"
    cdl.write_text((ROOT / "cells" / "buf_2.cdl").read_text().replace("l=0.22 m=2", "l=0.22 m=1.5", 1))
    r = run(cdl, tmp_path / "out")
    assert r.returncode == 1 and "not a whole multiplier" in r.stderr, r.stderr
    assert not (tmp_path / "out").exists()


def test_rlimit_is_a_count(tmp_path):
    r = run(ROOT / "cells" / "inv_1.cdl", tmp_path / "out", RULES, "--rlimit", "1000")
    assert r.returncode == 1 and "rlimit 1000" in r.stderr
    assert not (tmp_path / "out").exists()
