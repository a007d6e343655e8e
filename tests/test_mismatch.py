"""Mismatch sample (science/mismatch.py): the binomial interval, the aim's gate on numbers,
the device scaling, and the real sample's counts."""
import csv
import subprocess
import sys

import pytest

from conftest import ROOT, need_kit, rec

SCI = ROOT / "science"
CHAR = ROOT / "characterisation"
sys.path.insert(0, str(SCI))
sys.path.insert(0, str(CHAR))
import mismatch  # noqa: E402


@pytest.mark.parametrize("x,n,lo,hi", [(0, 20, 0.0, 0.16843), (20, 20, 0.83157, 1.0), (10, 20, 0.27196, 0.72804),
                                       (190, 200, 0.90997, 0.97577)])
def test_clopper_pearson(x, n, lo, hi):
    """Expected: the Beta quantiles B(a/2; x, n-x+1) and B(1-a/2; x+1, n-x), computed apart (mpmath)."""
    a, b = mismatch.clopper_pearson(x, n)
    assert abs(a - lo) < 5e-5 and abs(b - hi) < 5e-5, (a, b)


def row(cell="swalt_tist_k5", vdd=60, fraction=0.95):
    return dict(cell=cell, vdd_mV=vdd, fraction=fraction)


@pytest.mark.parametrize("rows,met", [
    ([row()], True), ([row(fraction=0.945)], False),            # at least 95 %
    ([row(vdd=58)], True), ([row(vdd=62)], False),              # at 60 mV or less
    ([row(cell="swalt_tist_k1")], False),                       # of K5
    ([row(fraction=0.5), row(vdd=56, fraction=0.96)], True)])
def test_aim_gate(rows, met):
    assert mismatch.aim_met(rows) == met


def test_scaled_netlist(tmp_path):
    src = tmp_path / "a.spice"
    src.write_text("* c\nXA d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25\n"
                   "XB d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.22 m=5 ad=0.25 mult=5\n")
    dst = tmp_path / "b.spice"
    mismatch.scaled(src, dst, 4)
    a, b = dst.read_text().splitlines()[1:]
    assert a.endswith("m=4 mult=4") and b.endswith("m=20 mult=20") and "m=5" not in b


def test_sample_counts():
    """make's mismatch-schematic step (record mismatch/schematic_x1): every count of the sample, its
    interval, and the committed report is the fresh one."""
    r = rec("mismatch", "schematic_x1")
    out = "build/hysteresis/mismatch_schematic_x1"
    assert r.passed and {f"{out}.csv", f"{out}.md"} <= set(r.outputs), (r.data, sorted(r.outputs))
    assert (r.data["seed"], r.data["scale"]) == (1, 1)
    with (ROOT / f"{out}.csv").open() as f:
        rows = list(csv.DictReader(f))
    assert [(x["cell"], int(x["vdd_mV"]), int(x["hysteresis"])) for x in rows] == \
        [(x["cell"], x["vdd_mV"], x["hysteresis"]) for x in r.data["rows"]]
    assert {(r["cell"], int(r["vdd_mV"])) for r in rows} == {(c, v) for c in ("swalt_tist_k5", "swalt_tist_k1")
                                                              for v in (50, 55, 60)}
    for r in rows:
        n = sum(int(r[k]) for k in ("hysteresis", "amplifier", "stuck", "noswitch", "erratic"))
        assert n == int(r["samples"]) == 200, r
        assert int(r["erratic"]) == 0, r
        lo, hi = mismatch.clopper_pearson(int(r["hysteresis"]), n)
        assert abs(float(r["ci_lo"]) - lo) < 1e-4 and abs(float(r["ci_hi"]) - hi) < 1e-4
    print((ROOT / "build" / "hysteresis" / "mismatch_schematic_x1.md").read_text())
    assert (SCI / "reports" / "mismatch_schematic.md").read_text() == \
        (ROOT / "build" / "hysteresis" / "mismatch_schematic_x1.md").read_text()


def test_parts_tally_the_samples_one_session_tallies(tmp_path):
    """Samples split in sessions of contiguous seeds: every sweep file equals the one-session file byte
    for byte, so the tally is the same; a part run with other settings is refused."""
    need_kit()
    net = tmp_path / "k5.spice"
    subprocess.run([sys.executable, str(CHAR / "bench.py"), str(net), str(ROOT / "cells" / "tist_k5.cdl")], check=True)

    def mm(rundir, *args):
        p = subprocess.run([sys.executable, str(SCI / "mismatch.py"), "--netlist", str(net), "--label", "x",
                            "--cells", "swalt_tist_k5", "--vdd", "55", "--samples", "5", "--rundir", str(rundir),
                            "--csv", str(rundir) + ".csv", "--report", str(rundir) + ".md", *args],
                           capture_output=True, text=True, cwd=SCI)
        return p.returncode, p.stdout + p.stderr

    for k in (0, 1):
        assert mm(tmp_path / "parts", "--parts", "2", "--part", str(k))[0] == 0
    assert mm(tmp_path / "parts", "--parts", "2")[0] == 0
    assert mm(tmp_path / "one")[0] == 0
    one = sorted(f.name for f in (tmp_path / "one").glob("c*_s*.txt"))
    split = {f.name: f.read_bytes() for f in (tmp_path / "parts").glob("part*/c*_s*.txt")}
    assert len(one) >= 5 and sorted(split) == one
    assert all(split[f] == (tmp_path / "one" / f).read_bytes() for f in one)
    assert (tmp_path / "one.csv").read_text() == (tmp_path / "parts.csv").read_text()
    rc, out = mm(tmp_path / "parts", "--parts", "2", "--samples", "6")
    assert rc != 0 and "part 0 of 2 has not run with these settings" in out, out
