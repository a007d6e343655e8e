"""Slope factor n of the project's unit devices, by two independent methods.

    python3 slope.py --cdl cells/inv_1.cdl --corners tt,ss,ff --temp 27 --rundir R --csv F.csv --report F.md

Why: the TI-ST onset supply V_DDH = 2 phi_t ln(1 + n sqrt((1+K)/K)) (Fernandes et al., eq. (6)) rests
on the weak-inversion law I = I0 exp(V_GB / (n phi_t)) (eq. (2)); the paper's n = 1.3 is for its
0.18 um process, so ours must come from the SKY130 models of the very devices the cells use.

The unit NMOS and PMOS are read from the CDL (their w and l, never written here). Each gets real
diffusion areas (ad = as = w * ext, pd = ps = 2 (w + ext), ext = diff.ext.gate from the rule table):
with zero areas the kit's fixed junction leakage swamps weak-inversion currents (TOOL-FACTS).
Bias: source = bulk = 0, |Vds| = VDS (about 4 phi_t: saturated in weak inversion, as in the inverter
near VDD/2), |Vgs| swept 0..VGS_MAX; the PMOS is the mirror (source = bulk = VSUP_P, both |V| measured
down from it).

Method 1 (gm/Id): n = Id / (gm phi_t) at the maximum of gm/Id (the weak-inversion plateau). gm is the
model's own operating-point value, ngspice's @m.<inst>.m<model>[gm] of the BSIM4 instance inside the
kit's subckt (the analytic dIds/dVgs, no numerical derivative); Id is the drain current the drain
source carries, as a gm/Id measurement sees it. The junction leakage of that current is what ends the
plateau at low |Vgs|, moderate inversion what ends it at high |Vgs|: the maximum lies between.
Method 2 (swing), its own sweep (other step), its own reading and arithmetic: S = dVgs/dlog10(Id) from
a least-squares straight line of log10(Id) against Vgs over one decade of current; of every decade
the sweep holds, the steepest (smallest S) is taken, so method 2 finds its region by itself;
n = S / (phi_t ln 10). A gate then checks that method 1's |Vgs| lies inside method 2's decade.

Every gate is a pure function of numbers (gate_*). Outputs are written only after every gate passed;
any failure (missing kit or CDL, malformed CDL, ngspice error, a gate) exits non-zero, naming it.
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time

# The kit's model entries (models step) and the record writer belong to characterisation/
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "characterisation"))

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "rules"))
from rules import RuleError, Rules  # noqa: E402

import models  # noqa: E402

K_B = 1.380649e-23        # J/K
Q_E = 1.602176634e-19     # C
VDS = 0.100               # V: |Vds|, about 4 phi_t (saturated in weak inversion)
VGS_MAX = 0.600           # V: |Vgs| swept 0..VGS_MAX
STEP_GMID = 0.5e-3        # V: method 1 sweep step
STEP_SWING = 1.0e-3       # V: method 2 sweep step (a different grid on purpose)
VSUP_P = 1.8              # V: PMOS source = bulk (the 1v8 devices' supply; only differences matter)
CORNERS = ("tt", "ss", "ff", "sf", "fs")
MAX_JOBS = 2              # ngspice processes at once (the machine's 2 cores are shared)

# Gate limits.
AGREE_TOL = 0.01          # relative |n_gmid - n_swing| / n_swing; measured worst 0.10 % (pfet, ff):
#   the decade fit averages gm/Id around its maximum, so n_swing sits a little above n_gmid. 1 % is
#   ten times that, and moves V_DDH of eq. (6) by about 0.3 mV (dV_DDH/dn = 23 mV at K = 5, n = 1.3).
N_LO, N_HI = 1.0, 2.0     # physical range of the slope factor, both ends excluded
FIT_MIN_POINTS = 20       # the one-decade fit needs at least this many sweep points

# Solver: the TOOL-FACTS set, with gmin and abstol tightened for gm/Id. Every terminal is held by an
# ideal source, so Newton only solves the BSIM4 body-resistor nodes; what moves the figures is gmin,
# which the kit's BSIM4 adds across each junction: gmin * |Vds| = 1e-16 A at 1e-15 S is 1.3 % of the
# nfet's 8 fA drain current at Vgs = 0 and shifts the leakage floor that bounds the plateau (at
# 1e-15 S the gm/Id maximum moved by up to 7 mV and the pfet n by 0.04 %). At 1e-18 S it is 1e-19 A;
# abstol follows it (1e-19 A, below every current read). A further 100x on gmin/abstol and 100x on
# reltol/vntol changed no n by more than 1e-4.
OPTIONS = "gmin=1e-18 abstol=1e-19 reltol=1e-4 vntol=1e-7 itl1=1000 itl2=1000"
# no ngbehavior=hs/hsa: it made DC sweeps of bistable circuits jump branches.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"


class SlopeError(Exception):
    pass


def phi_t(temp_c):
    """Thermal voltage kT/q in V at temp_c degrees C."""
    return K_B * (273.15 + temp_c) / Q_E


def diffusion(w, ext):
    """(ad, as, pd, ps) in um^2 / um for a device of width w with a source/drain strip ext long."""
    a, p = w * ext, 2 * (w + ext)
    return a, a, p, p


# ---------------------------------------------------------------- the CDL
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FET = re.compile(r"^sky130_fd_pr__([np])fet_\w+$", re.I)


def read_cdl(path):
    """The unit devices of a CDL: {"nfet": dev, "pfet": dev}, dev = dict(inst, model, w, l) (um).

    Exactly one size per polarity (the unit device; ratios in the cells come from m=); a device line
    without a numeric positive w= and l= is an error naming it.
    """
    p = pathlib.Path(path)
    if not p.is_file():
        raise SlopeError(f"CDL {path} not found")
    text = re.sub(r"\n\+", " ", p.read_text())
    found = {"nfet": [], "pfet": []}
    for n, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f or f[0][0] not in "Xx":
            continue
        models = [t for t in f[1:] if _FET.match(t)]
        if not models:
            continue
        if len(models) != 1:
            raise SlopeError(f"{path}: {f[0]}: more than one model name on the line")
        model = models[0]
        params = {}
        for t in f[1:]:
            if "=" in t:
                k, _, v = t.partition("=")
                params[k.lower()] = v
        dev = {"inst": f[0], "model": model}
        for k in ("w", "l"):
            if k not in params:
                raise SlopeError(f"{path}: {f[0]} ({model}) has no {k}=")
            if not re.fullmatch(_NUM, params[k]) or float(params[k]) <= 0:
                raise SlopeError(f"{path}: {f[0]} ({model}) has {k}={params[k]}, not a positive number (um)")
            dev[k] = float(params[k])
        kind = "nfet" if _FET.match(model).group(1).lower() == "n" else "pfet"
        found[kind].append(dev)
    if not re.search(r"^\s*\.subckt\s", text, re.I | re.M):
        raise SlopeError(f"{path}: no .SUBCKT: not a CDL")
    out = {}
    for kind, devs in found.items():
        if not devs:
            raise SlopeError(f"{path}: no {kind} (sky130_fd_pr__{kind}_*) device")
        sizes = {(d["model"].lower(), d["w"], d["l"]) for d in devs}
        if len(sizes) > 1:
            raise SlopeError(f"{path}: {kind} devices of {len(sizes)} sizes/models {sorted(sizes)}: "
                             f"no single unit device")
        out[kind] = devs[0]
    return out


# ---------------------------------------------------------------- deck and run
def model_lib():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / \
        "sky130.lib.spice"


def model_entry(corner):
    """The kit's models of a corner for the deck (models.py: the section without its legacy models)."""
    try:
        return models.entry(corner)
    except models.ModelError as e:
        raise SlopeError(str(e))


def op_vec(inst, model, what):
    """ngspice's name of an operating-point value of the BSIM4 instance inside the kit's subckt."""
    return f"@m.{inst}.m{model.lower()}[{what}]"


def deck(corner, temp, devs, ext):
    """One deck a corner: the NMOS and PMOS benches side by side, four sweeps (2 methods x 2 devices).

    Sweep variable = |Vgs| for both: the PMOS gate source sits between source and gate (V(s) - V(g)),
    its drain source between source and drain, so both benches read the same way. Drain current =
    -i(vd*) for both (current leaves the + end of each drain source).
    """
    n, p = devs["nfet"], devs["pfet"]
    an, _, pn, _ = diffusion(n["w"], ext)
    ap, _, pp, _ = diffusion(p["w"], ext)
    geo = lambda d, a, pr: f"w={d['w']:g} l={d['l']:g} ad={a:.6g} as={a:.6g} pd={pr:.6g} ps={pr:.6g}"
    gmn, gmp = op_vec("xdn", n["model"], "gm"), op_vec("xdp", p["model"], "gm")
    sweep = lambda src, step: f"dc {src} 0 {VGS_MAX:g} {step:g}"
    return f"""* slope factor bench, corner {corner}, {temp:g} C (science/slope.py)
.include "{model_entry(corner)}"
.temp {temp:g}
.option {OPTIONS}
* NMOS: source = bulk = 0
xdn dn gn 0 0 {n['model']} {geo(n, an, pn)}
vdn dn 0 dc {VDS:g}
vgn gn 0 dc 0
* PMOS mirrored: source = bulk = sp; vgp = V(sp) - V(gp) = |Vgs|, vdp = V(sp) - V(dp) = |Vds|
vsp sp 0 dc {VSUP_P:g}
xdp dp gp sp sp {p['model']} {geo(p, ap, pp)}
vdp sp dp dc {VDS:g}
vgp sp gp dc 0
.control
set wr_singlescale
set wr_vecnames
set wr_precision=10
save {gmn} {gmp} i(vdn) i(vdp)
{sweep('vgn', STEP_GMID)}
wrdata gmid_nfet.txt {gmn} i(vdn)
{sweep('vgp', STEP_GMID)}
wrdata gmid_pfet.txt {gmp} i(vdp)
{sweep('vgn', STEP_SWING)}
wrdata swing_nfet.txt i(vdn)
{sweep('vgp', STEP_SWING)}
wrdata swing_pfet.txt i(vdp)
.endc
.end
"""


FILES = ("gmid_nfet.txt", "gmid_pfet.txt", "swing_nfet.txt", "swing_pfet.txt")


def run_ngspice(rundir, text):
    """Run one deck in its own folder; fail on a non-zero exit, an error line or a missing output."""
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    for f in FILES:                      # a stale file from an earlier run must not be read
        (rundir / f).unlink(missing_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    (rundir / "deck.sp").write_text(text)
    try:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, capture_output=True, text=True)
    except FileNotFoundError:
        raise SlopeError("ngspice not found on PATH")
    out = p.stdout + "\n" + p.stderr
    (rundir / "ngspice.out").write_text(out)
    if p.returncode != 0:
        raise SlopeError(f"{rundir}: ngspice exit {p.returncode} (see ngspice.out)")
    bad = [l for l in out.splitlines() if re.search(r"\berror\b|failed|not found|unknown|no such", l, re.I)
           and "no error" not in l.lower()]
    if bad:
        raise SlopeError(f"{rundir}: ngspice: {bad[0].strip()}")
    missing = [f for f in FILES if not (rundir / f).exists()]
    if missing:
        raise SlopeError(f"{rundir}: ngspice wrote no {', '.join(missing)}")
    return rundir


def read_columns(path):
    """wrdata file with wr_vecnames/wr_singlescale -> {column name: [floats]} (names lower case)."""
    lines = pathlib.Path(path).read_text().split("\n")
    names = [x.lower() for x in lines[0].split()]
    cols = {k: [] for k in names}
    for line in lines[1:]:
        f = line.split()
        if not f:
            continue
        if len(f) != len(names):
            raise SlopeError(f"{path}: row with {len(f)} values, header has {len(names)}")
        for k, v in zip(names, f):
            cols[k].append(float(v))
    return cols


# ---------------------------------------------------------------- method 1: gm/Id
def n_gmid(vgs, gm, idrain, phit):
    """Method 1 on numbers: (n, |Vgs| at the gm/Id maximum, index of it). n = Id / (gm phi_t) there."""
    ratio = [g / i for g, i in zip(gm, idrain)]
    k = max(range(len(ratio)), key=ratio.__getitem__)
    return 1.0 / (ratio[k] * phit), vgs[k], k


def plateau(vgs, gm, idrain, phit, within=0.01):
    """|Vgs| range around the maximum where n stays within `within` of its minimum (for the report)."""
    n = [i / (g * phit) for g, i in zip(gm, idrain)]
    k = min(range(len(n)), key=n.__getitem__)
    lo = hi = k
    while lo > 0 and n[lo - 1] <= n[k] * (1 + within):
        lo -= 1
    while hi < len(n) - 1 and n[hi + 1] <= n[k] * (1 + within):
        hi += 1
    return vgs[lo], vgs[hi]


# ---------------------------------------------------------------- method 2: swing
def swing_fit(vgs, idrain):
    """Method 2 on numbers: the steepest one-decade straight-line fit of log10(Id) against Vgs.

    For each sweep point k, the decade is every point j >= k with Id_k <= Id_j <= 10 Id_k (only if
    the sweep reaches past 10 Id_k, so the window spans a whole decade). Least squares gives the slope
    b (decades/V); S = 1/b. Returns (S in V/dec, vgs_lo, vgs_hi, points in the fit) of the smallest S.
    """
    y = [math.log10(i) for i in idrain]
    best = None
    for k in range(len(y)):
        j = k
        while j + 1 < len(y) and y[j + 1] <= y[k] + 1.0:
            j += 1
        if j + 1 >= len(y) or any(y[m + 1] <= y[m] for m in range(k, j)):
            continue  # decade not complete within the sweep, or current not rising through it
        xs, ys = vgs[k:j + 1], y[k:j + 1]
        npts = len(xs)
        if npts < 2:
            continue
        mx, my = sum(xs) / npts, sum(ys) / npts
        sxx = sum((x - mx) ** 2 for x in xs)
        sxy = sum((x - mx) * (yy - my) for x, yy in zip(xs, ys))
        b = sxy / sxx
        if b <= 0:
            continue
        s = 1.0 / b
        if best is None or s < best[0]:
            best = (s, xs[0], xs[-1], npts)
    if best is None:
        raise SlopeError("no whole decade of rising drain current in the sweep")
    return best


def n_from_swing(s, phit):
    return s / (phit * math.log(10))


# ---------------------------------------------------------------- the gates, on numbers
def gate_agree(label, n1, n2, tol=AGREE_TOL):
    """The two methods agree: |n_gmid - n_swing| <= tol * n_swing."""
    d = abs(n1 - n2) / n2
    if not d <= tol:
        return [f"{label}: methods disagree: n_gmid {n1:.4f}, n_swing {n2:.4f} ({d:.2%} > {tol:.2%})"]
    return []


def gate_range(label, what, n):
    """Physical range: N_LO < n < N_HI (n = 1 is the ideal gate coupling; 2 is no longer weak-inversion
    control of the channel by the gate)."""
    if not (N_LO < n < N_HI):
        return [f"{label}: {what} = {n:.4f} outside ({N_LO:g}, {N_HI:g})"]
    return []


def gate_region(label, vgs, lo, hi):
    """Method 1's |Vgs| lies inside method 2's decade (both look at the same region)."""
    if not (lo <= vgs <= hi):
        return [f"{label}: gm/Id maximum at {vgs * 1e3:.1f} mV outside the swing decade "
                f"{lo * 1e3:.1f}..{hi * 1e3:.1f} mV"]
    return []


def gate_interior(label, k, npts):
    """The gm/Id maximum is not an end of the sweep: a maximum at an end is no plateau."""
    if not 0 < k < npts - 1:
        return [f"{label}: gm/Id maximum at sweep point {k} of {npts}, an end of the sweep: plateau not found"]
    return []


def gate_fit_points(label, npts, nmin=FIT_MIN_POINTS):
    if npts < nmin:
        return [f"{label}: swing fit on {npts} points < {nmin}"]
    return []


def gate_sweep(label, xs, step, x1=VGS_MAX):
    """A sweep ran whole: round(x1/step)+1 points from 0 to x1 (a sweep cut short fails here)."""
    n = int(round(x1 / step)) + 1
    if len(xs) != n:
        return [f"{label}: sweep has {len(xs)} points, expected {n}"]
    if abs(xs[0]) > step / 2 or abs(xs[-1] - x1) > step / 2:
        return [f"{label}: sweep runs {xs[0]:.6g}..{xs[-1]:.6g} V, expected 0..{x1:g}"]
    return []


def gate_values(label, name, xs):
    """Every value finite and > 0 (drain currents after the sign flip, gm)."""
    bad = [x for x in xs if not (math.isfinite(x) and x > 0)]
    if bad:
        return [f"{label}: {len(bad)} {name} value(s) not finite and > 0, first {bad[0]:.4g}"]
    return []


# ---------------------------------------------------------------- per corner
def judge(corner, temp, devs, rundir):
    """Read one corner's run: (rows, errors). Method 1 reads only gmid_*.txt, method 2 only swing_*.txt."""
    phit = phi_t(temp)
    rows, errs = [], []
    for kind in ("nfet", "pfet"):
        d = devs[kind]
        label = f"{corner} {kind}"
        inst = "xdn" if kind == "nfet" else "xdp"
        src = "vdn" if kind == "nfet" else "vdp"
        # method 1
        c = read_columns(pathlib.Path(rundir) / f"gmid_{kind}.txt")
        gcol, icol = op_vec(inst, d["model"], "gm"), f"i({src})"
        if gcol not in c or icol not in c or not c:
            errs.append(f"{label}: gmid file lacks {gcol} or {icol}")
            continue
        v1 = c[list(c)[0]]
        gm, i1 = c[gcol], [-x for x in c[icol]]
        e = gate_sweep(label + " gm/Id", v1, STEP_GMID) + gate_values(label, "gm", gm) + \
            gate_values(label, "Id (gm/Id sweep)", i1)
        # method 2
        c2 = read_columns(pathlib.Path(rundir) / f"swing_{kind}.txt")
        if icol not in c2:
            errs.append(f"{label}: swing file lacks {icol}")
            continue
        v2, i2 = c2[list(c2)[0]], [-x for x in c2[icol]]
        e += gate_sweep(label + " swing", v2, STEP_SWING) + gate_values(label, "Id (swing sweep)", i2)
        if e:
            errs += e
            continue
        n1, vg1, k1 = n_gmid(v1, gm, i1, phit)
        plo, phi = plateau(v1, gm, i1, phit)
        try:
            s, lo, hi, npts = swing_fit(v2, i2)
        except SlopeError as x:
            errs.append(f"{label}: {x}")
            continue
        n2 = n_from_swing(s, phit)
        errs += gate_interior(label, k1, len(v1)) + gate_range(label, "n_gmid", n1) + \
            gate_range(label, "n_swing", n2) + gate_agree(label, n1, n2) + \
            gate_region(label, vg1, lo, hi) + gate_fit_points(label, npts)
        rows.append(dict(device=kind, model=d["model"], w_um=d["w"], l_um=d["l"], corner=corner, temp_C=temp,
                         n_gmid=n1, vgs_gmid_mV=vg1 * 1e3, n_swing=n2, swing_mV_dec=s * 1e3,
                         vgs_lo_mV=lo * 1e3, vgs_hi_mV=hi * 1e3,
                         _id_gmid=i1[k1], _plateau=(plo * 1e3, phi * 1e3), _npts=npts, _inst=d["inst"]))
    return rows, errs


COLUMNS = ("device", "model", "w_um", "l_um", "corner", "temp_C", "n_gmid", "vgs_gmid_mV", "n_swing",
           "swing_mV_dec", "vgs_lo_mV", "vgs_hi_mV")
FORMAT = dict(w_um="{:g}", l_um="{:g}", temp_C="{:g}", n_gmid="{:.4f}", vgs_gmid_mV="{:.1f}", n_swing="{:.4f}",
              swing_mV_dec="{:.2f}", vgs_lo_mV="{:.1f}", vgs_hi_mV="{:.1f}")


def csv_text(rows):
    out = [",".join(COLUMNS)]
    for r in rows:
        out.append(",".join(FORMAT.get(k, "{}").format(r[k]) for k in COLUMNS))
    return "\n".join(out) + "\n"


def report_text(rows, cdl, temp, ext, corners):
    pt = phi_t(temp)
    cdl = pathlib.Path(cdl).resolve()
    cdl = cdl.relative_to(ROOT) if cdl.is_relative_to(ROOT) else cdl   # the committed report is machine-free
    agree = max(abs(r["n_gmid"] - r["n_swing"]) / r["n_swing"] for r in rows)
    lines = [
        "# Slope factor n of the unit devices",
        "",
        f"Unit devices from `{cdl}`; SKY130 corners {', '.join(corners)} at {temp:g} C "
        f"(phi_t = {pt * 1e3:.3f} mV). Made by `science/slope.py`.",
        "",
        "| device | model | W/L (um) | corner | n (gm/Id) | at \\|Vgs\\| (mV) | Id there | n (swing) | S (mV/dec) | decade (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append(f"| {r['device']} ({r['_inst']}) | {r['model']} | {r['w_um']:g}/{r['l_um']:g} | {r['corner']} | "
                     f"{r['n_gmid']:.4f} | {r['vgs_gmid_mV']:.1f} | {r['_id_gmid']:.3g} A | {r['n_swing']:.4f} | "
                     f"{r['swing_mV_dec']:.2f} | {r['vgs_lo_mV']:.1f}..{r['vgs_hi_mV']:.1f} |")
    lines += [
        "",
        f"Largest difference between the methods: {agree:.2%} (gate: {AGREE_TOL:.0%}); every n in "
        f"({N_LO:g}, {N_HI:g}).",
        "",
        "Plateau (|Vgs| where gm/Id-n stays within 1 % of its minimum): " +
        "; ".join(f"{r['corner']} {r['device']} {r['_plateau'][0]:.0f}..{r['_plateau'][1]:.0f} mV" for r in rows) + ".",
        "",
        "## Method",
        "",
        f"- Bias: source = bulk = 0 (PMOS mirrored: source = bulk = {VSUP_P:g} V), |Vds| = {VDS * 1e3:g} mV, "
        f"|Vgs| 0..{VGS_MAX * 1e3:g} mV. Diffusion: ad = as = w * {ext:g} um, pd = ps = 2 (w + {ext:g} um) "
        "(diff.ext.gate).",
        f"- gm/Id: gm = the BSIM4 instance's operating-point `gm` (analytic, inside the kit's subckt), "
        f"Id = the drain terminal current (its voltage source), {STEP_GMID * 1e3:g} mV steps; n = Id / (gm phi_t) at the maximum of gm/Id.",
        f"- Swing: own sweep ({STEP_SWING * 1e3:g} mV steps), least-squares line of log10(Id) against Vgs "
        "over one decade of current; the steepest decade of the sweep; n = S / (phi_t ln 10).",
        f"- The tolerance {AGREE_TOL:.0%}: the fit averages gm/Id over a decade (about 80 mV) around the "
        "maximum, so n_swing is a little above n_gmid (measured at most 0.10 %, pfet ff); 1 % is ten times "
        "that and moves V_DDH of eq. (6) by only about 0.3 mV (dV_DDH/dn = 23 mV at K = 5, n = 1.3).",
        "- Below the plateau gm/Id falls because the drain current there carries the drain junction "
        "leakage (about 1 fA, independent of Vgs), not because n changes: the maximum is the slope factor.",
        f"- ngspice options: `{OPTIONS}`.",
    ]
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".part")
    tmp.write_text(text)
    os.replace(tmp, path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cdl", required=True, help="CDL holding the unit NMOS and PMOS (cells/inv_1.cdl)")
    ap.add_argument("--corners", default="tt,ss,ff", help="comma-separated model corners")
    ap.add_argument("--temp", type=float, default=27.0, help="temperature, C")
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--csv", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    ap.add_argument("--record", help="record item (record/record.py) of step `slope`")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    started = time.time()

    def record(verdict, errs, rows=(), outputs=()):
        if a.record and pathlib.Path(a.cdl).exists():
            import recorded
            recorded.write("slope", a.record, verdict, {"rows": len(rows), "failures": len(errs)}, [a.cdl],
                           outputs, {"rows": [{k: r[k] for k in COLUMNS} for r in rows], "errors": errs},
                           started=started)
    corners = [c for c in a.corners.split(",") if c]
    try:
        bad = [c for c in corners if c not in CORNERS]
        if bad or not corners:
            raise SlopeError(f"unknown corner(s) {bad or a.corners!r}; known: {', '.join(CORNERS)}")
        devs = read_cdl(a.cdl)              # inputs first: a broken CDL is named even without a kit
        ext = Rules()["diff.ext.gate"]
        if not model_lib().exists():
            raise SlopeError(f"no SKY130 kit: model library {model_lib()} not found (set PDK_ROOT)")
        rundir = pathlib.Path(a.rundir)
        with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as ex:
            fut = {c: ex.submit(run_ngspice, rundir / c, deck(c, a.temp, devs, ext)) for c in corners}
            runs = {c: f.result() for c, f in fut.items()}
        rows, errs = [], []
        for c in corners:
            r, e = judge(c, a.temp, devs, runs[c])
            rows += r
            errs += e
    except (SlopeError, RuleError) as e:
        record("fail", [str(e)])
        sys.exit(f"slope: FAIL {e}")
    if errs:
        record("fail", errs, rows)
        sys.exit("slope: FAIL\n" + "\n".join(f"  {e}" for e in errs) + "\nslope: nothing written")
    write_atomic(a.csv, csv_text(rows))
    write_atomic(a.report, report_text(rows, a.cdl, a.temp, ext, corners))
    record("pass", [], rows, [a.csv, a.report])
    print(csv_text(rows), end="")
    print(f"slope: PASS, {len(rows)} rows -> {a.csv}, {a.report} ({time.monotonic() - t0:.1f} s)")


if __name__ == "__main__":
    main()
