"""Slope factor extraction (science/slope.py): every gate fed numbers just inside and just past
its limit, both methods on synthetic curves, the CDL reader and its errors, one real run at tt, and a
damaged CDL (NMOS without l=) that must stop the script. Only the real run needs the kit.

The limits are written out here, not read from the module, so a changed limit fails these tests.
"""
import csv
import math
import os
import pathlib
import subprocess
import sys

import pytest

from conftest import ROOT, need_kit

SCI = ROOT / "science"
sys.path.insert(0, str(SCI))
import slope  # noqa: E402

SCRIPT = SCI / "slope.py"
INV = ROOT / "cells" / "inv_1.cdl"
TOL = 0.01              # agreement of the two methods, relative
N_LO, N_HI = 1.0, 2.0   # physical range, both ends excluded
EPS = 1e-3


def run(*args, env=None):
    p = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                       env=env)
    return p.returncode, p.stdout + p.stderr


def args(cdl, tmp, corners="tt"):
    return ["--cdl", cdl, "--corners", corners, "--temp", "27", "--rundir", tmp / "runs",
            "--csv", tmp / "slope.csv", "--report", tmp / "slope.md"]


# ---------------------------------------------------------------- gates on numbers
def test_limits_are_the_stated_ones():
    assert (slope.AGREE_TOL, slope.N_LO, slope.N_HI, slope.FIT_MIN_POINTS) == (TOL, N_LO, N_HI, 20)


@pytest.mark.parametrize("sign", (+1, -1))
@pytest.mark.parametrize("frac,ok", ((0.99, True), (1.01, False)))
def test_gate_agree(sign, frac, ok):
    n2 = 1.3
    n1 = n2 * (1 + sign * frac * TOL)
    assert (slope.gate_agree("x", n1, n2) == []) is ok


@pytest.mark.parametrize("n,ok", ((N_LO - EPS, False), (N_LO, False), (N_LO + EPS, True),
                                  (N_HI - EPS, True), (N_HI, False), (N_HI + EPS, False)))
def test_gate_range(n, ok):
    assert (slope.gate_range("x", "n", n) == []) is ok


@pytest.mark.parametrize("v,ok", ((0.100 - 1e-6, False), (0.100 + 1e-6, True),
                                  (0.180 - 1e-6, True), (0.180 + 1e-6, False)))
def test_gate_region(v, ok):
    assert (slope.gate_region("x", v, 0.100, 0.180) == []) is ok


@pytest.mark.parametrize("k,ok", ((0, False), (1, True), (1199, True), (1200, False)))
def test_gate_interior(k, ok):
    assert (slope.gate_interior("x", k, 1201) == []) is ok


@pytest.mark.parametrize("npts,ok", ((19, False), (20, True)))
def test_gate_fit_points(npts, ok):
    assert (slope.gate_fit_points("x", npts) == []) is ok


def test_gate_sweep():
    step = 1e-3
    whole = [k * step for k in range(601)]
    assert slope.gate_sweep("x", whole, step) == []
    assert slope.gate_sweep("x", whole[:-1], step)                       # cut short: one point missing
    assert slope.gate_sweep("x", [x + 0.51 * step for x in whole], step)  # runs off the range
    assert slope.gate_sweep("x", [x + 0.49 * step for x in whole], step) == []


@pytest.mark.parametrize("bad", (0.0, -1e-15, float("nan"), float("inf")))
def test_gate_values(bad):
    assert slope.gate_values("x", "Id", [1e-15, 2e-15]) == []
    assert slope.gate_values("x", "Id", [1e-15, bad, 2e-15])


# ---------------------------------------------------------------- both methods on synthetic curves
PHIT = slope.phi_t(27.0)


def test_phi_t():
    assert PHIT == pytest.approx(1.380649e-23 * 300.15 / 1.602176634e-19, rel=1e-12)
    assert PHIT == pytest.approx(0.025865, abs=1e-6)


def test_diffusion_from_ext():
    assert slope.diffusion(1.0, 0.25) == pytest.approx((0.25, 0.25, 2.5, 2.5))
    assert slope.diffusion(1.2, 0.25) == pytest.approx((0.3, 0.3, 2.9, 2.9))


def _ekv(n, step, vt=0.55, i_s=1e-8, leak=1e-16):
    """EKV-shaped drain current (weak to moderate inversion) plus a Vgs-independent leakage floor, and
    its exact gm: the gm/Id maximum sits between the floor and moderate inversion, like the devices."""
    vs, ids, gms = [], [], []
    for k in range(int(round(0.6 / step)) + 1):
        v = k * step
        x = (v - vt) / (2 * n * PHIT)
        lg = math.log1p(math.exp(x))
        vs.append(v)
        ids.append(i_s * lg * lg + leak)
        gms.append(i_s * 2 * lg * (1 / (1 + math.exp(-x))) / (2 * n * PHIT))
    return vs, ids, gms


@pytest.mark.parametrize("n", (1.15, 1.3, 1.6))
def test_methods_on_ekv(n):
    v, i, g = _ekv(n, 0.5e-3)
    n1, v1, k1 = slope.n_gmid(v, g, i, PHIT)
    assert slope.gate_interior("x", k1, len(v)) == []
    assert n1 == pytest.approx(n, rel=0.005)
    v2, i2, _ = _ekv(n, 1e-3)
    s, lo, hi, npts = slope.swing_fit(v2, i2)
    n2 = slope.n_from_swing(s, PHIT)
    assert n2 == pytest.approx(n, rel=0.005)
    assert slope.gate_agree("x", n1, n2) == []
    assert slope.gate_region("x", v1, lo, hi) == []
    assert slope.gate_fit_points("x", npts) == []
    assert math.log10(i2[v2.index(hi)] / i2[v2.index(lo)]) <= 1.0 + 1e-12


def test_swing_of_a_pure_exponential():
    n, step = 1.4, 1e-3
    v = [k * step for k in range(401)]
    i = [1e-15 * math.exp(x / (n * PHIT)) for x in v]
    s, lo, hi, npts = slope.swing_fit(v, i)
    assert s == pytest.approx(n * PHIT * math.log(10), rel=1e-9)
    assert slope.n_from_swing(s, PHIT) == pytest.approx(n, rel=1e-9)


def test_swing_needs_a_whole_decade():
    v = [k * 1e-3 for k in range(50)]
    i = [1e-12 * (1 + x) for x in v]       # rises by far less than a decade
    with pytest.raises(slope.SlopeError):
        slope.swing_fit(v, i)


# ---------------------------------------------------------------- the CDL reader
def test_read_cdl_inv_1():
    d = slope.read_cdl(INV)
    assert (d["nfet"]["model"], d["nfet"]["w"], d["nfet"]["l"]) == ("sky130_fd_pr__nfet_01v8", 1.0, 0.22)
    assert (d["pfet"]["model"], d["pfet"]["w"], d["pfet"]["l"]) == ("sky130_fd_pr__pfet_01v8", 1.2, 0.22)


def test_sizes_come_from_the_cdl(tmp_path, monkeypatch):
    monkeypatch.setattr(slope, "model_entry", lambda corner: INV)      # any existing file: no kit needed here
    cdl = tmp_path / "other.cdl"
    cdl.write_text(INV.read_text().replace("w=1 l=0.22", "w=2 l=0.3").replace("w=1.2 l=0.22", "w=0.84 l=0.5"))
    text = slope.deck("tt", 27.0, slope.read_cdl(cdl), 0.25)
    assert "sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.5 as=0.5 pd=4.5 ps=4.5" in text
    assert "sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.21 as=0.21 pd=2.18 ps=2.18" in text
    assert "ngbehavior" not in slope.SPICEINIT and "num_threads=1" in slope.SPICEINIT


@pytest.mark.parametrize("old,new,msg", (
    ("w=1 l=0.22", "w=1", "XMN (sky130_fd_pr__nfet_01v8) has no l="),
    ("w=1.2 l=0.22", "l=0.22", "XMP (sky130_fd_pr__pfet_01v8) has no w="),
    ("w=1 l=0.22", "w=1 l=abc", "has l=abc, not a positive number"),
    ("w=1 l=0.22", "w=0 l=0.22", "has w=0, not a positive number"),
    ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_generic_po", "no pfet"),
    (".SUBCKT", "*.SUBCKT", "no .SUBCKT"),
))
def test_read_cdl_errors(tmp_path, old, new, msg):
    cdl = tmp_path / "bad.cdl"
    cdl.write_text(INV.read_text().replace(old, new, 1))
    with pytest.raises(slope.SlopeError, match=msg.replace("(", r"\(").replace(")", r"\)")):
        slope.read_cdl(cdl)


def test_two_nmos_sizes_is_no_unit(tmp_path):
    cdl = tmp_path / "two.cdl"
    cdl.write_text(INV.read_text().replace(".ENDS", "XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2 l=0.22\n.ENDS"))
    with pytest.raises(slope.SlopeError, match="no single unit device"):
        slope.read_cdl(cdl)


# ---------------------------------------------------------------- the script: failures write nothing
def test_damaged_cdl_fails_clearly(tmp_path):
    """NMOS without l=: non-zero exit naming the device and the missing l=, and no output at all."""
    cdl = tmp_path / "inv_1_nol.cdl"
    text = INV.read_text()
    cdl.write_text(text.replace("sky130_fd_pr__nfet_01v8 w=1 l=0.22", "sky130_fd_pr__nfet_01v8 w=1"))
    assert cdl.read_text() != text
    rc, out = run(*args(cdl, tmp_path))
    assert rc != 0
    assert "slope: FAIL" in out and "XMN" in out and "no l=" in out, out
    assert not (tmp_path / "slope.csv").exists() and not (tmp_path / "slope.md").exists()


def test_missing_cdl_fails(tmp_path):
    rc, out = run(*args(tmp_path / "nothere.cdl", tmp_path))
    assert rc != 0 and "not found" in out, out
    assert not (tmp_path / "slope.csv").exists()


def test_missing_kit_fails(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    rc, out = run(*args(INV, tmp_path), env=env)
    assert rc != 0 and "no SKY130 kit" in out, out
    assert not (tmp_path / "slope.csv").exists() and not (tmp_path / "slope.md").exists()


def test_unknown_corner_fails(tmp_path):
    rc, out = run(*args(INV, tmp_path, corners="tt,xx"))
    assert rc != 0 and "unknown corner" in out, out


# ---------------------------------------------------------------- the whole script on synthetic runs
def _fake_runs(gm_scale):
    """Stand-in for run_ngspice: writes the four wrdata files from EKV curves (n = 1.3); gm_scale
    distorts method 1's gm only, as a wrong operating-point value would."""
    def fake(rundir, text):
        rundir = pathlib.Path(rundir)
        rundir.mkdir(parents=True, exist_ok=True)
        for kind, inst, src, model in (("nfet", "xdn", "vdn", "sky130_fd_pr__nfet_01v8"),
                                       ("pfet", "xdp", "vdp", "sky130_fd_pr__pfet_01v8")):
            v, i, g = _ekv(1.3, slope.STEP_GMID)
            rows = [f"v-sweep {slope.op_vec(inst, model, 'gm')} i({src})"]
            rows += [f"{a:.10e} {b * gm_scale:.10e} {-c:.10e}" for a, b, c in zip(v, g, i)]
            (rundir / f"gmid_{kind}.txt").write_text("\n".join(rows) + "\n")
            v, i, _ = _ekv(1.3, slope.STEP_SWING)
            rows = [f"v-sweep i({src})"] + [f"{a:.10e} {-c:.10e}" for a, c in zip(v, i)]
            (rundir / f"swing_{kind}.txt").write_text("\n".join(rows) + "\n")
        return rundir
    return fake


@pytest.mark.parametrize("gm_scale,ok", ((1.0, True), (1.005, True), (1.05, False)))
def test_script_gates_and_writes_only_on_pass(tmp_path, monkeypatch, gm_scale, ok):
    monkeypatch.setattr(slope, "run_ngspice", _fake_runs(gm_scale))
    monkeypatch.setattr(slope, "model_lib", lambda: INV)     # any existing file: no kit needed here
    monkeypatch.setattr(slope, "model_entry", lambda corner: INV)
    a = [str(x) for x in args(INV, tmp_path, corners="tt,ss")]
    if ok:
        slope.main(a)
        rows = list(csv.DictReader(open(tmp_path / "slope.csv")))
        assert [(r["device"], r["corner"]) for r in rows] == [("nfet", "tt"), ("pfet", "tt"), ("nfet", "ss"),
                                                              ("pfet", "ss")]
        assert float(rows[0]["n_swing"]) == pytest.approx(1.3, rel=0.005)
    else:
        with pytest.raises(SystemExit) as e:
            slope.main(a)
        assert e.value.code not in (0, None) and "methods disagree" in str(e.value)
        assert not (tmp_path / "slope.csv").exists() and not (tmp_path / "slope.md").exists()


# ---------------------------------------------------------------- one real run at tt
def test_run_tt(tmp_path):
    need_kit()
    rc, out = run(*args(INV, tmp_path))
    assert rc == 0, out
    with open(tmp_path / "slope.csv") as f:
        rd = csv.DictReader(f)
        assert rd.fieldnames == ["device", "model", "w_um", "l_um", "corner", "temp_C", "n_gmid", "vgs_gmid_mV",
                                 "n_swing", "swing_mV_dec", "vgs_lo_mV", "vgs_hi_mV"]
        rows = list(rd)
    assert [(r["device"], r["model"], float(r["w_um"]), float(r["l_um"]), r["corner"], float(r["temp_C"]))
            for r in rows] == [("nfet", "sky130_fd_pr__nfet_01v8", 1.0, 0.22, "tt", 27.0),
                               ("pfet", "sky130_fd_pr__pfet_01v8", 1.2, 0.22, "tt", 27.0)]
    for r in rows:
        assert all(r[k] != "" for k in r), r
        nums = {k: float(r[k]) for k in ("n_gmid", "vgs_gmid_mV", "n_swing", "swing_mV_dec", "vgs_lo_mV",
                                         "vgs_hi_mV")}
        assert all(math.isfinite(x) for x in nums.values()), r
        assert N_LO < nums["n_gmid"] < N_HI and N_LO < nums["n_swing"] < N_HI, r
        assert nums["vgs_lo_mV"] <= nums["vgs_gmid_mV"] <= nums["vgs_hi_mV"], r
        assert nums["n_swing"] == pytest.approx(nums["swing_mV_dec"] * 1e-3 / (PHIT * math.log(10)), rel=1e-3)
    assert "| nfet" in (tmp_path / "slope.md").read_text()
    init = (tmp_path / "runs" / "tt" / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "set ng_nomodcheck" in init and "ngbehavior" not in init
