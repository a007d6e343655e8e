"""The generator: its outputs for the library cells, and clear errors with nothing written on bad input.

The library cells are judged on make's records cells/swalt_<cell> (generator/record_cell.py) and the
files they list; the generator runs here only on the test cases, and twice on inv_1."""
import hashlib
import pathlib
import re
import subprocess

import pytest

from conftest import ROOT, rec
import record  # noqa: E402  (conftest put record/ on the path)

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
DIGESTS = ROOT / "views" / "mag" / "swalt.mag.sha256"   # committed by `make update-views`


def committed_digests():
    """{swalt_<cell>.mag: sha256} of the developer's generator run (sha256sum format)."""
    return {name: h for h, name in (line.split() for line in DIGESTS.read_text().splitlines() if line.strip())}


def output(r, name):
    """The file record `r` lists as written whose path ends with `name` (rec() checked its hash)."""
    hits = [k for k in r.outputs if k.endswith(name)]
    assert len(hits) == 1, f"{r.step}/{r.item} wrote {list(r.outputs)}, not one *{name}"
    p = pathlib.Path(hits[0])
    return p if p.is_absolute() else ROOT / p


@pytest.mark.parametrize("cell", LIBRARY)
def test_cell_generates_with_report(cell):
    # make's generator run of the cell (record cells/swalt_<cell>), never run again here
    r = rec("cells", f"swalt_{cell}", kit=False)
    assert r.passed and r.data["cell"] == f"swalt_{cell}"
    assert {record.key(ROOT / "cells" / f"{cell}.cdl"), record.key(RULES), record.key(GEN)} <= set(r.inputs)
    mag = output(r, f"swalt_{cell}.mag")
    rep = report(output(r, f"swalt_{cell}.report"))
    d = r.data
    print(f"{cell}: width {d['width_um']} um ({d['width_sites']} sites), contacts {d['contacts']}, "
          f"single-contact nodes {d['single_contact_nodes']}")
    # The record holds the report's figures.
    assert [tuple(c) for c in d["contacts"]] == rep["contacts"]
    assert (d["width_um"], d["width_sites"], d["single_contact_nodes"]) == \
        (rep["width_um"], rep["width_sites"], rep["single_contact_nodes"])
    # The report counts what the layout holds.
    assert sum(c[2] for c in d["contacts"]) == mag_cuts(mag) == r.counts["contacts"]
    assert d["single_contact_nodes"] == sum(1 for c in d["contacts"] if c[2] == 1)
    assert d["width_um"] == pytest.approx(d["width_sites"] * 0.46)
    # The report gives the solver's work and every yield rule with its outcome.
    assert 0 < d["rlimit_used"] <= d["rlimit_total"], d
    assert d["yield_rules_total"] == len(d["yields"]) and \
        d["yield_rules_met"] == [y[0] for y in d["yields"]].count("met"), d
    text = mag.read_text()
    assert "magscale 1 2" in text and "FIXED_BBOX" in text
    # Deterministic: fixed seed and rlimit give the bytes of the developer's run (committed digests).
    assert r.outputs[record.key(mag)] == committed_digests().get(mag.name), \
        f"{mag.name} differs from {DIGESTS.name}: run `make update-views` and commit, or the generator is not deterministic"


def test_generates_the_same_bytes_twice(tmp_path):
    # one real generator run twice, on the smallest cell: same bytes both times, and those of the
    # developer's run (the digest test above compares every cell's make run with it)
    assert run(ROOT / "cells" / "inv_1.cdl", tmp_path / "a").returncode == 0
    assert run(ROOT / "cells" / "inv_1.cdl", tmp_path / "b").returncode == 0
    a, b = ((tmp_path / d / "swalt_inv_1.mag").read_bytes() for d in "ab")
    assert a == b
    assert hashlib.sha256(a).hexdigest() == committed_digests()["swalt_inv_1.mag"]
    assert (tmp_path / "a" / "swalt_inv_1.report").read_bytes() == (tmp_path / "b" / "swalt_inv_1.report").read_bytes()


def test_committed_digests_list_every_library_cell():
    assert sorted(committed_digests()) == sorted(f"swalt_{c}.mag" for c in LIBRARY)


def test_inv_1_meets_the_two_contact_rule():
    d = rec("cells", "swalt_inv_1", kit=False).data
    assert {(n, w) for n, w, _ in d["contacts"]} == {
        ("VGND", "n diffusion"), ("Y", "n diffusion"), ("VPWR", "p diffusion"), ("Y", "p diffusion"), ("A", "gate")}
    assert d["single_contact_nodes"] == 0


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


def test_multiplier_becomes_fingers():
    # m=2 on the output devices of buf_2: two gates of X's driver in each row, one gate run.
    text = output(rec("cells", "swalt_buf_2", kit=False), "swalt_buf_2.mag").read_text()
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


# ---------------------------------------------------------------- cells drawn in parts (parts.cpp)
PARTED = ("ring", "relosc")   # more than 6 signal nets: drawn in parts joined on met2


def layers(path):
    return set(re.findall(r"(?m)^<< (\w+) >>$", pathlib.Path(path).read_text()))


@pytest.mark.parametrize("cell", LIBRARY)
def test_parts_only_where_the_nets_are_many(cell):
    """A cell of more than 6 signal nets is drawn in parts and joined on met2 (via1 on each part's pin);
    every other cell is drawn whole, with no met2, as before parts existed."""
    r = rec("cells", f"swalt_{cell}", kit=False)
    got = layers(output(r, f"swalt_{cell}.mag"))
    if cell in PARTED:
        assert {"metal2", "via1"} <= got, got
        assert any(y[1].startswith(f"swalt_{cell}_part1: ") for y in r.data["yields"]), r.data["yields"]
    else:
        assert not {"metal2", "via1"} & got, got


def test_one_group_too_large_for_a_part_is_refused(tmp_path):
    r = run(CASES / "parts_one_group.cdl", tmp_path / "out")
    assert r.returncode == 1, r.stdout + r.stderr
    assert "one channel-connected group of more than 4 fingers a row" in r.stderr, r.stderr
    assert not (tmp_path / "out").exists()
