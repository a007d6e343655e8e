"""Mismatch sample (science/mismatch.py): the binomial interval, the aim's gate on numbers,
the device scaling, and the real samples' counts, on the schematic and on the RC-extracted netlists;
the gates that the mismatch acts (every instance's offset drawn, at the schematic's size), a run
without mismatch failing them, MM_SCALE refused on extracted netlists, parts equal to one session; the
sweeps that step against the cell's sense redone in the same sample, and counted in the records."""
import csv
import os
import subprocess
import sys

import pytest

from conftest import ROOT, need_kit, rec

SCI = ROOT / "science"
CHAR = ROOT / "characterisation"
sys.path.insert(0, str(SCI))
sys.path.insert(0, str(CHAR))
import mismatch  # noqa: E402

hb = mismatch.hb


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
    check_redone(rec("mismatch", "schematic_x1"), rows, f"{out}.md")
    print((ROOT / "build" / "hysteresis" / "mismatch_schematic_x1.md").read_text())
    assert (SCI / "reports" / "mismatch_schematic.md").read_text() == \
        (ROOT / "build" / "hysteresis" / "mismatch_schematic_x1.md").read_text()


def run_mismatch(rundir, *args, env=None):
    """mismatch.py in its own process on `rundir` (its CSV and report beside it)."""
    return subprocess.run([sys.executable, str(SCI / "mismatch.py"), "--rundir", str(rundir), "--csv",
                           f"{rundir}.csv", "--report", f"{rundir}.md", *args], capture_output=True, text=True,
                          cwd=SCI, env=None if env is None else {**os.environ, **env})


def test_parts_tally_the_samples_one_session_tallies(tmp_path):
    """Samples split in sessions of contiguous seeds: every sweep file equals the one-session file byte
    for byte, so the tally is the same; a part run with other settings is refused."""
    need_kit()
    net = tmp_path / "k5.spice"
    subprocess.run([sys.executable, str(CHAR / "bench.py"), str(net), str(ROOT / "cells" / "tist_k5.cdl")], check=True)

    def mm(rundir, *args):
        return run_mismatch(rundir, "--netlist", str(net), "--label", "x", "--cells", "swalt_tist_k5", "--vdd", "55",
                            "--samples", "5", *args)

    for k in (0, 1):
        assert mm(tmp_path / "parts", "--parts", "2", "--part", str(k)).returncode == 0
    assert mm(tmp_path / "parts", "--parts", "2").returncode == 0
    assert mm(tmp_path / "one").returncode == 0
    one = sorted(f.name for f in (tmp_path / "one").glob("c*_s*.txt"))
    split = {f.name: f.read_bytes() for f in (tmp_path / "parts").glob("part*/c*_s*.txt")}
    assert len(one) >= 5 and sorted(split) == one
    assert all(split[f] == (tmp_path / "one" / f).read_bytes() for f in one)
    assert (tmp_path / "one.csv").read_text() == (tmp_path / "parts.csv").read_text()
    p = mm(tmp_path / "parts", "--parts", "2", "--samples", "6")
    assert p.returncode != 0 and "part 0 of 2 has not run with these settings" in p.stdout + p.stderr, p.stdout + p.stderr


# ---------------------------------------------------------------- on the extracted netlists
EXTRACTED = ("swalt_tist_k5", "swalt_tist_k1")


def pex(cell):
    """Sign-off's RC-extracted netlist of a cell (its pex record fresh)."""
    rec("pex", cell)
    return ROOT / "build" / "signoff" / f"{cell}.pex.spice"


def schematic_devices(cell):
    """Device instances of a schematic written as source, each finger (m=k) counted: what layout draws."""
    n = 0
    for line in (ROOT / "cells" / f"{cell[len('swalt_'):]}.cdl").read_text().splitlines():
        if line[:1].upper() == "X" and "sky130_fd_pr__" in line:
            m = [t for t in line.split() if t.lower().startswith("m=")]
            n += int(m[0][2:]) if m else 1
    return n


def test_extracted_sample_counts():
    """make's mismatch-extracted step (record mismatch/extracted): K5 and K1 on sign-off's RC-extracted
    netlists, 200 samples a cell at 50, 55 and 60 mV, seeds apart, beside the schematic's sample; every
    count and interval, and the committed report is the fresh one."""
    r = rec("mismatch", "extracted")
    out = "build/hysteresis/mismatch_extracted"
    assert r.passed and {f"{out}.csv", f"{out}_draws.csv", f"{out}.md"} <= set(r.outputs), (r.data, sorted(r.outputs))
    for c in EXTRACTED:
        assert str(pex(c).relative_to(ROOT)) in r.inputs, (c, sorted(r.inputs))
    assert (r.data["scale"], r.data["apart"]) == (1, True)
    assert r.data["seeds"] == {"swalt_tist_k5": [1, 200], "swalt_tist_k1": [201, 400]}
    with (ROOT / f"{out}.csv").open() as f:
        rows = list(csv.DictReader(f))
    assert [(x["cell"], int(x["vdd_mV"]), int(x["hysteresis"])) for x in rows] == \
        [(x["cell"], x["vdd_mV"], x["hysteresis"]) for x in r.data["rows"]]
    assert [(x["cell"], int(x["vdd_mV"])) for x in rows] == [(c, v) for c in EXTRACTED for v in (50, 55, 60)]
    for x in rows:
        n = sum(int(x[k]) for k in mismatch.STATES)
        assert x["netlist"] == "extracted" and n == int(x["samples"]) == 200, x
        assert int(x["erratic"]) == 0, x
        lo, hi = mismatch.clopper_pearson(int(x["hysteresis"]), n)
        assert abs(float(x["fraction"]) - int(x["hysteresis"]) / n) < 1e-4
        assert abs(float(x["ci_lo"]) - lo) < 1e-4 and abs(float(x["ci_hi"]) - hi) < 1e-4
    # beside: the schematic's own figures, as its (fresh) record has them
    s = {(x["cell"], x["vdd_mV"]): x for x in rec("mismatch", "schematic_x1").data["rows"]}
    assert "build/hysteresis/mismatch_schematic_x1.csv" in r.inputs
    for b in r.data["beside"]["rows"]:
        t = s[(b["cell"], int(b["vdd_mV"]))]
        assert (int(b["hysteresis"]), float(b["ci_lo"]), float(b["ci_hi"])) == \
            (t["hysteresis"], round(t["ci_lo"], 4), round(t["ci_hi"], 4)), (b, t)
    check_redone(r, rows, f"{out}.md")
    fresh = (ROOT / f"{out}.md").read_text()
    print(fresh)
    assert (SCI / "reports" / "mismatch_extracted.md").read_text() == fresh


def check_redone(r, rows, report):
    """A record's sweeps redone (sweeps that stepped against the cell's sense): as many as its CSV's
    `redone` column and its report say, each past the limit before and within it after, with another
    input step, in the sample's own seed."""
    red = r.data["redone"]
    assert r.data["sweeps"] == 1200 and r.counts["redone"] == len(red), (r.counts, r.data["sweeps"])
    assert [int(x["redone"]) for x in rows] == \
        [sum((y["cell"], y["vdd_mV"]) == (x["cell"], int(x["vdd_mV"])) for y in red) for x in rows]
    seed0 = {c: s[0] for c, s in r.data["seeds"].items()} if r.data["apart"] else {}
    for y in red:
        assert y["against_mV"] > hb.AGAINST_MAX_MV >= y["against_after_mV"] and y["steps"] in hb.RETRY_STEPS, y
        assert y["pivrel"] in mismatch.REDO_PIVREL, y
        assert y["seed"] == seed0.get(y["cell"], r.data["seed"]) + y["sample"], y
    line = f"still needed): {len(red)} of 1200"
    assert line in (ROOT / report).read_text(), line
    print(f"{len(red)} of 1200 sweeps redone:", [(y["cell"], y["vdd_mV"], y["sample"], y["against_mV"]) for y in red])


def test_extracted_mismatch_acts():
    """The draws of the extracted run (record mismatch/extracted): one offset per device instance, as
    many instances as the schematic has fingers; every instance's offset varies and no two samples draw
    alike; the offsets' spread per device kind is the schematic's, and so is the spread of the cells'
    rising threshold. Mismatch that did nothing gives spreads of 0 and fails every one of these."""
    r = rec("mismatch", "extracted")
    for c in EXTRACTED:
        d = r.data["draws"][c]
        assert len(d["instances"]) == len(d["sd_mV"]) == schematic_devices(c), d["instances"]
        assert d["distinct"] == 200
        assert min(d["sd_mV"]) > 5, d["sd_mV"]          # every unit device: 11..15 mV (kit: 13.9 n, 11.4 p)
    sizes = r.data["beside"]["sizes"]
    assert {k[0] for k, *_ in sizes} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
    assert all(1 / mismatch.SIZE_TOL <= ratio <= mismatch.SIZE_TOL for *_, ratio in sizes), sizes
    spreads = r.data["beside"]["spreads"]
    assert {c for c, *_ in spreads} == set(EXTRACTED)
    assert all(o > 0 and 1 / mismatch.SPREAD_TOL <= ratio <= mismatch.SPREAD_TOL for _, _, o, _, ratio in spreads), spreads


def draws(rows):
    return {"c": (["X0", "X1"], rows)}


@pytest.mark.parametrize("rows,errors", [
    ([[0.001, 0.002], [0.003, 0.004], [0.005, 0.006]], 0),
    ([[0.001, 0.002], [0.003, 0.004], [0.001, 0.002]], 1),            # one sample draws another's offsets
    ([[0.001, 0.002], [0.001, 0.004], [0.001 + 1e-12, 0.006]], 0),    # an instance varies, barely
    ([[0.001, 0.002], [0.001, 0.004], [0.001, 0.006]], 1),            # an instance never varies
    ([[0.001, 0.002], [0.001, 0.002], [0.001, 0.002]], 3)])           # nothing drawn
def test_draw_gate(rows, errors):
    assert len(mismatch.draw_errors(draws(rows))) == errors


def grp(sd, model="sky130_fd_pr__nfet_01v8", mult=1):
    return {(model, 1.0, 0.22, mult): (5, sd)}


@pytest.mark.parametrize("ours,theirs,ok", [
    (grp(1.149), grp(1.0), True), (grp(1.151), grp(1.0), False),
    (grp(1.0), grp(1.149), True), (grp(1.0), grp(1.151), False),
    (grp(1.0, mult=5), grp(1.0), False),                                    # nothing shared to compare
    ({**grp(1.0), **grp(1.0, "sky130_fd_pr__pfet_01v8")}, grp(1.0), False)])  # pfet not compared
def test_size_gate(ours, theirs, ok):
    errs, cmp = mismatch.size_errors(ours, theirs)
    assert (not errs) == ok, errs


def spr(sd, n=20, cell="c"):
    return dict(cell=cell, vdd_mV=60, n_vin_up=n, sd_vin_up_mV=sd)


@pytest.mark.parametrize("ours,theirs,ok", [
    (spr(14.99), spr("10.0000"), True), (spr(15.01), spr("10.0000"), False),
    (spr(10.0), spr("14.9900"), True), (spr(10.0), spr("15.0100"), False),
    (spr(0.0), spr("10.0000"), False),                        # mismatch did nothing
    (spr(10.0, n=19), spr("10.0000"), False),                 # too few thresholds: nothing compared
    (spr(10.0), spr("10.0000", n=19), False)])
def test_spread_gate(ours, theirs, ok):
    errs, cmp = mismatch.spread_errors([ours], {("c", 60): theirs})
    assert (not errs) == ok, errs


def test_extracted_netlists_are_told_apart(tmp_path):
    """--scale is refused on what `extracted` finds: Magic's header or parasitic R/C; a bench netlist made
    from the schematics has neither."""
    need_kit()
    net = tmp_path / "k1.spice"
    subprocess.run([sys.executable, str(CHAR / "bench.py"), str(net), str(ROOT / "cells" / "tist_k1.cdl")], check=True)
    assert not mismatch.extracted(net)
    assert mismatch.extracted(pex("swalt_tist_k1"))
    for extra in ("C7 Z VGND 0.1f", "R3 X X.n1 12.5", "* NGSPICE file created from swalt_tist_k1.ext - technology: sky130A"):
        f = tmp_path / "x.spice"
        f.write_text(net.read_text() + extra + "\n")
        assert mismatch.extracted(f), extra


def test_scale_refused_on_extracted(tmp_path):
    """MM_SCALE draws a schematic larger; on an extracted netlist mismatch.py and make refuse it, with
    the reason, before any ngspice run."""
    need_kit()
    run = tmp_path / "run"
    p = run_mismatch(run, "--netlist", str(pex("swalt_tist_k1")), "--label", "extracted", "--cells", "swalt_tist_k1",
                     "--samples", "3", "--scale", "2")
    assert p.returncode != 0 and "--scale 2 (MM_SCALE)" in p.stderr and "extracted netlist" in p.stderr, p.stderr
    assert not run.exists()
    env = {**os.environ, "SWALT_RECORD": str(tmp_path / "record")}
    env.pop("MAKEFLAGS", None)
    p = subprocess.run(["make", "-C", str(SCI), "mismatch-extracted", "MM_SCALE=2", f"PY={sys.executable}"],
                       capture_output=True, text=True, env=env)
    assert p.returncode == 2 and "MM_SCALE=2 refused" in p.stderr, p.stdout + p.stderr
    assert not (tmp_path / "record").exists()


def test_mismatch_that_does_nothing_fails(tmp_path):
    """K1's extracted netlist, 3 samples at 60 mV: with the kit's tt_mm entry the run passes and its
    offsets differ; with the same entry but MC_MM_SWITCH=0 (no mismatch) every sweep is alike, and
    the run fails naming the instances whose offset never varied."""
    need_kit()
    rec("models", "sky130")
    models = ROOT / "build" / "models"
    off = tmp_path / "models"
    off.mkdir()
    for f in models.glob("*.spice"):
        off.joinpath(f.name).write_text(f.read_text())
    entry = off / "sky130_tt_mm.spice"
    assert entry.read_text().count(".param MC_MM_SWITCH=1") == 1
    entry.write_text(entry.read_text().replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0"))
    net = tmp_path / "k1.pex.spice"
    net.write_text(pex("swalt_tist_k1").read_text())

    def mm(name, env):
        r = tmp_path / name
        p = run_mismatch(r, "--netlist", str(net), "--label", "extracted", "--cells", "swalt_tist_k1", "--vdd", "60",
                         "--samples", "3", env=env)
        return p.returncode, p.stdout + p.stderr, r

    rc, out, r = mm("on", {"SWALT_MODELS": str(models)})
    assert rc == 0, out
    assert len({(r / f"c0_60_s{k}.txt").read_bytes() for k in range(3)}) == 3
    rc, out, r = mm("off", {"SWALT_MODELS": str(off)})
    assert rc != 0 and "the same Vth offset" in out and "X0" in out, out
    assert len({(r / f"c0_60_s{k}.txt").read_bytes() for k in range(3)}) == 1


def test_apart_parts_tally_the_samples_one_session_tallies(tmp_path):
    """--apart: each cell in a circuit of its own, cell i seeded after cell i-1's samples; split in
    parts, every sweep and draw file equals the one-session file byte for byte."""
    need_kit()
    k5 = tmp_path / "k5.spice"
    subprocess.run([sys.executable, str(CHAR / "bench.py"), str(k5), str(ROOT / "cells" / "tist_k5.cdl")], check=True)
    k1 = tmp_path / "k1.pex.spice"
    k1.write_text(pex("swalt_tist_k1").read_text())

    def mm(rundir, *args):
        return run_mismatch(rundir, "--netlist", str(k5), "--netlist", str(k1), "--label", "x", "--apart", "--vdd",
                            "55", "--samples", "4", *args)

    for k in (0, 1):
        assert mm(tmp_path / "parts", "--parts", "2", "--part", str(k)).returncode == 0
    assert mm(tmp_path / "parts", "--parts", "2").returncode == 0
    assert mm(tmp_path / "one").returncode == 0
    one = sorted(str(f.relative_to(tmp_path / "one")) for f in (tmp_path / "one").glob("*/c*_s*.txt"))
    split = {str(f.relative_to(f.parents[1])): f.read_bytes() for f in (tmp_path / "parts").glob("part*/*/c*_s*.txt")}
    assert len(one) >= 2 * 4 * 2 and sorted(split) == one     # 2 cells x 4 samples x (sweep, draws), reverse sweeps
    assert all(split[f] == (tmp_path / "one" / f).read_bytes() for f in one)
    assert (tmp_path / "one.csv").read_text() == (tmp_path / "parts.csv").read_text()
    seeds = [ln for ln in (tmp_path / "one" / "swalt_tist_k1" / "bench.sp").read_text().splitlines() if ln.startswith("setseed")]
    assert seeds == [f"setseed {5 + k}" for k in range(4)]


def test_node_without_dc_path_fails(tmp_path):
    """K1's extracted netlist with one li1 piece joined to it by a capacitor only (what Magic extracts
    from a floating piece): ngspice warns of a singular matrix and goes on; the run fails on it."""
    need_kit()
    src = pex("swalt_tist_k1").read_text()
    assert src.count("\n.ends") == 1
    for name, extra in (("clean", ""), ("floating", "C99 li_1_2# X 0.1f\n")):
        net = tmp_path / f"{name}.spice"
        net.write_text(src.replace("\n.ends", f"\n{extra}.ends"))
        p = run_mismatch(tmp_path / name, "--netlist", str(net), "--label", "extracted", "--cells", "swalt_tist_k1",
                         "--vdd", "60", "--samples", "2")
        if extra:
            assert p.returncode != 0 and "singular matrix" in p.stderr and "li_1_2#" in p.stderr, p.stdout + p.stderr
        else:
            assert p.returncode == 0, p.stdout + p.stderr


# ---------------------------------------------------------------- sweeps that step against the sense
def sweep_file(path, back_mv, steps=hb.STEPS, vdd=50):
    """A forward sweep (s, A, out) of a non-inverting cell, its output flat at 1 mV, that steps down by
    back_mv while A rises (at s = 0.6): a step against the sense of back_mv."""
    rows = []
    for k in range(int(round(hb.S_END * steps)) + 1):
        s = k / steps
        a = 0.0 if s < hb.S_UP else (vdd * 1e-3 * (s - hb.S_UP) if s < hb.S_TOP else vdd * 1e-3 * (hb.S_END - s))
        rows.append(f"{s:.8e} {a:.8e} {1e-3 - (back_mv * 1e-3 if hb.S_UP + 0.5 <= s <= hb.S_TOP else 0):.10e}")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("back,redo", [(0.0199, False), (0.0201, True)])
def test_redo_gate(tmp_path, back, redo):
    """The bench's limit (hb.AGAINST_MAX_MV, 0.02 mV) decides which batch sweeps are redone: just inside
    it the batch sweep counts, just past it the sweep is listed, and the tally takes it only redone."""
    sweep_file(tmp_path / "c0_50_s3.txt", back)
    assert [(j, v, k) for j, v, k, _ in mismatch.stepping_back(tmp_path, ["swalt_tist_k5"], [50], [3])] == \
        ([(0, 50, 3)] if redo else [])
    if not redo:
        assert mismatch.sweep_of(tmp_path, 0, "swalt_tist_k5", 50, 3, {})[3] is None
        return
    with pytest.raises(hb.BenchError, match="was not redone"):
        mismatch.sweep_of(tmp_path, 0, "swalt_tist_k5", 50, 3, {})
    (tmp_path / "redo").mkdir()
    row = {"steps": "1020"}
    sweep_file(tmp_path / "redo" / "c0_50_s3.txt", 0.0199, steps=1020)
    assert mismatch.sweep_of(tmp_path, 0, "swalt_tist_k5", 50, 3, {("swalt_tist_k5", 50, 3): row})[3] is row
    sweep_file(tmp_path / "redo" / "c0_50_s3.txt", 0.0201, steps=1020)
    with pytest.raises(hb.BenchError, match="redone sweep .1020 steps. still steps against"):
        mismatch.sweep_of(tmp_path, 0, "swalt_tist_k5", 50, 3, {("swalt_tist_k5", 50, 3): row})


def k5_seeds_27_28(tmp_path, rundir, *args):
    """The extracted K5 at 55 mV, seeds 27 and 28 (the extracted run's samples 26 and 27): seed 28's batch
    sweep steps against the sense (by 16.1 mV), seed 27's does not."""
    return mismatch.main(["--netlist", str(pex("swalt_tist_k5")), "--label", "extracted", "--cells", "swalt_tist_k5",
                          "--vdd", "55", "--samples", "2", "--seed", "27", "--rundir", str(rundir),
                          "--csv", f"{rundir}.csv", "--report", f"{rundir}.md", *args])


def test_redone_in_the_same_sample(tmp_path):
    """Seed 28's sweep redone in the redo session, the sample drawn again with the batch's offsets (equal
    files), clean after; split in parts, the redone sweep is the one session's byte for byte."""
    need_kit()
    rec("models", "sky130")
    k5_seeds_27_28(tmp_path, tmp_path / "one")
    for k in (0, 1):
        k5_seeds_27_28(tmp_path, tmp_path / "parts", "--parts", "2", "--part", str(k))
    k5_seeds_27_28(tmp_path, tmp_path / "parts", "--parts", "2")
    with (tmp_path / "one" / "redo" / "redone.csv").open() as f:
        red = list(csv.DictReader(f))
    assert [(x["sample"], x["seed"]) for x in red] == [("1", "28")], red
    assert all(float(x["against_mV"]) > hb.AGAINST_MAX_MV >= float(x["against_after_mV"]) for x in red), red
    assert (tmp_path / "one" / "redo" / "c0_draws_s1.txt").read_text() == \
        (tmp_path / "one" / "c0_draws_s1.txt").read_text()
    one = sorted(f.name for f in (tmp_path / "one" / "redo").glob("c0_55_s*.txt"))
    assert one and all((tmp_path / "one" / "redo" / f).read_bytes() ==
                       (tmp_path / "parts" / f"part{f.split('_s')[1][0]}" / "redo" / f).read_bytes() for f in one)
    assert (tmp_path / "one.csv").read_text() == (tmp_path / "parts.csv").read_text()
    rows = list(csv.DictReader((tmp_path / "one.csv").open()))
    assert int(rows[0]["redone"]) == 1 and int(rows[0]["erratic"]) == 0, rows
    assert "still needed): 1 of 2;" in (tmp_path / "one.md").read_text()


def test_redo_still_stepping_back_fails(tmp_path, monkeypatch):
    """A redo that can only sweep again as the batch did (its input step, its pivoting) steps back as the
    batch did, and the run stops naming the sample."""
    need_kit()
    rec("models", "sky130")
    monkeypatch.setattr(mismatch, "REDO_PIVREL", ("1e-3",))
    monkeypatch.setattr(hb, "RETRY_STEPS", (hb.STEPS,))
    with pytest.raises(SystemExit) as e:
        k5_seeds_27_28(tmp_path, tmp_path / "run")
    assert "swalt_tist_k5 at 55 mV, sample 1 (seed 28)" in str(e.value) and "and still by" in str(e.value), e.value


def test_redo_falls_back_to_pivrel_1(tmp_path, monkeypatch):
    """When the batch's pivoting steps back again at every input step the redo may use (here only the
    batch's own), the redo's second stage, pivrel=1, sweeps seed 28 clean, and its row says so."""
    need_kit()
    rec("models", "sky130")
    monkeypatch.setattr(hb, "RETRY_STEPS", (hb.STEPS,))
    k5_seeds_27_28(tmp_path, tmp_path / "run")
    with (tmp_path / "run" / "redo" / "redone.csv").open() as f:
        red = list(csv.DictReader(f))
    assert [(x["seed"], x["pivrel"], x["steps"]) for x in red] == [("28", "1", str(hb.STEPS))], red
    assert float(red[0]["against_after_mV"]) <= hb.AGAINST_MAX_MV < float(red[0]["against_mV"]), red
