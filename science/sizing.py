"""Sizing of the unit inverter and of the classical Schmitt trigger's feedback, from ngspice sweeps.

    python3 sizing.py --rundir R --report OUT.md --json OUT.json [--jobs 2]

1. Ratio sweep: at every gate length L (0.15 .. 0.65 um), the P/N strength ratio r = m_P/m_N (one
   unit device of each at gate.w.min, built up by multiplicity) that puts VM at VDD/2 at VDD_S.
2. Width scan, one finger each, at the L where r is near 1: every (W_N, W_P) the template's diffusion
   rows hold (maxima derived from the rule table); the balanced ones (|VM - VDD/2| <= VM_TOL) go on.
3. Mismatch of the balanced candidates: sigma(VM) from MC_SAMPLES tt_mm samples. The unit is the one
   with the smallest sigma(VM): at tens of mV the cells fail by offset long before they fail by gain.
4. The chosen unit inverter: VM and peak gain against VDD (50 mV .. 1.8 V), and VM and FO4 delay at
   1.8 V, tt 25 C (inv_1 stays a logic cell of the block).
5. swalt_st6: feedback-to-stack strength ratios swept with the hysteresis bench (hysteresis.py); the
   lowest onset wins (the classical cell gets its best case).
All at tt, 27 C (the paper's temperature) unless stated. Decks run JOBS at a time, one folder each.

Deck sizes, for the CPU: ngspice's subckt expansion grows with the square of the devices in a deck
(the kit's devices are subckts: 370 devices took 3.5 s to expand, 740 took 15 s, 1110 took 33 s),
so the ratio sweep and the width scan run one deck a gate length (74 and 216 devices; VM moved by
at most 0.03 mV, none across VM_TOL, every reported figure the same). Each st6
variant runs in a circuit of its own, as the hysteresis bench runs every cell. The mismatch deck stays
one circuit: tt_mm draws each device's offset in instance order at `reset`, so a candidate's samples
depend on the candidates before it in the deck.
"""
import argparse
import concurrent.futures
import json
import math
import pathlib
import re
import statistics
import sys
import time

# The kit's model entries (models step) and the record writer belong to characterisation/
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "characterisation"))

import hysteresis as hb

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rules"))
from rules import Rules  # noqa: E402

VDD_S = 0.060            # V: the low supply at which VM is centred (stated: the K5 onset region)
TEMP = 27.0
VM_TOL = 0.001           # V: |VM - VDD/2| for a balanced candidate
MC_SAMPLES = 100         # tt_mm samples for sigma(VM)
MC_SEED = 1
L_RATIO = (0.15, 0.18, 0.20, 0.21, 0.22, 0.23, 0.24, 0.25, 0.26, 0.28, 0.30, 0.35, 0.40, 0.50, 0.65)
R_GRID = tuple(2 ** (k / 2) for k in range(-18, 19))      # 1/512 .. 512
L_SCAN = (0.20, 0.21, 0.22, 0.23, 0.24, 0.25, 0.26)
W_STEP = 0.1
VDD_CURVE_MV = (50, 60, 75, 100, 150, 200, 300, 500, 1000, 1800)
ST6_FEEDBACK = ((1, 1), (1, 2), (1, 3), (2, 1))            # (stack m, feedback m)
ST6_VDD = (96, 140, 2)                                       # mV grid for the st6 onsets
FO4_CORNER, FO4_TEMP, FO4_VDD = "tt", 25.0, 1.8


class SizingError(Exception):
    pass


# ---------------------------------------------------------------- template limits
def width_limits(r):
    """Largest NMOS and PMOS widths the template's diffusion rows hold (um), from the rule table: the
    same facts the generator states as constraints (implant enclosure, well spacing, endcaps)."""
    n_lo = max(r["implant.inset.y"] + r["implant.encl.diff"], r["edge.inset.poly"] + r["poly.ext.gate"])
    n_hi = min(r["nwell.bottom"] - r["nwell.space.ndiff"], r["implant.split"] - r["implant.encl.diff"])
    p_lo = max(r["nwell.bottom"] + r["nwell.encl.pdiff"], r["implant.split"] + r["implant.encl.diff"])
    p_hi = min(r["cell.height"] - r["edge.inset.poly"] - r["poly.ext.gate"], r["nwell.top"] - r["nwell.encl.pdiff"],
               r["cell.height"] - r["implant.inset.y"] - r["implant.encl.diff"])
    return round(n_hi - n_lo, 3), round(p_hi - p_lo, 3)


def width_grid(wmin, wmax):
    ws = [wmin] + [round(W_STEP * k, 3) for k in range(1, 100) if wmin < W_STEP * k <= wmax + 1e-9]
    return tuple(ws)


# ---------------------------------------------------------------- decks
def fet(name, d, g, s, b, model, w, l, m, ext):
    a, p = w * ext, 2 * (w + ext)
    mm = "" if m == 1 else f" m={m:.6g} mult={m:.6g}"
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:g} l={l:g} "
            f"ad={a:.6g} as={a:.6g} pd={p:.6g} ps={p:.6g}{mm}")


def header(corner, temp):
    return [f"* SWALT sizing", hb.model_line(corner), f".temp {temp:g}", f".option {hb.OPTIONS}"]


def inverters(invs, ext, vdd="vdd"):
    """invs: [(l, wn, mn, wp, mp)] -> lines; inverter i drives node y<i> from input `in`."""
    out = []
    for i, (l, wn, mn, wp, mp) in enumerate(invs):
        out += [fet(f"n{i}", f"y{i}", "in", "0", "0", "nfet_01v8", wn, l, mn, ext),
                fet(f"p{i}", f"y{i}", "in", vdd, vdd, "pfet_01v8", wp, l, mp, ext)]
    return out


def vtc_deck(invs, ext, vdds_v, corner="tt", temp=TEMP, tag="v", steps=1000):
    """Every inverter on one input sweep (they are independent and monostable), one sweep per VDD."""
    lines = header(corner, temp) + ["Vdd vdd 0 0.1", "Vin in 0 0"] + inverters(invs, ext)
    lines += [".control", "set wr_singlescale"]
    for k, v in enumerate(vdds_v):
        lines += [f"alter vdd {v:.6g}", f"alter vin 0", f"dc vin 0 {v:.6g} {v / steps:.6g}",
                  f"wrdata {tag}{k}.txt " + " ".join(f"v(y{i})" for i in range(len(invs)))]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def mc_deck(invs, ext, vdd):
    lines = header("tt_mm", TEMP) + [f"Vdd vdd 0 {vdd:.6g}", "Vin in 0 0"] + inverters(invs, ext)
    lines += [".control", "set wr_singlescale"]
    for k in range(MC_SAMPLES):
        lines += [f"setseed {MC_SEED + k}", "reset", f"dc vin 0 {vdd:.6g} {vdd / 1000:.6g}",
                  f"wrdata mc{k}.txt " + " ".join(f"v(y{i})" for i in range(len(invs)))]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def fo4_deck(unit, ext):
    """Shaper -> DUT -> 4 loads; each stage also drives 4 inputs (shaper: DUT + 3 dummies)."""
    l, wn, wp = unit
    vdd = FO4_VDD
    inv = lambda nm, a, y: [fet(nm + "n", y, a, "0", "0", "nfet_01v8", wn, l, 1, ext),
                            fet(nm + "p", y, a, "vdd", "vdd", "pfet_01v8", wp, l, 1, ext)]
    lines = header(FO4_CORNER, FO4_TEMP) + [f"Vdd vdd 0 {vdd}",
                                             f"Vin in 0 pulse(0 {vdd} 0.1n 10p 10p 2n 4.2n)"]
    lines += inv("s", "in", "a") + inv("d", "a", "y")
    for j in range(3):
        lines += inv(f"x{j}", "a", f"xx{j}")
    for j in range(4):
        lines += inv(f"l{j}", "y", f"ly{j}") + inv(f"ll{j}", f"ly{j}", f"lly{j}")
    mid = vdd / 2
    lines += [".option method=gear", ".tran 1p 4.4n",
              f".meas tran tphl trig v(a) val={mid} rise=1 targ v(y) val={mid} fall=1",
              f".meas tran tplh trig v(a) val={mid} fall=1 targ v(y) val={mid} rise=1",
              ".end"]
    return "\n".join(lines) + "\n"


def st6_variants(src, ext):
    """Bench subckts of the st6 schematic with the stack and feedback multiplicities of ST6_FEEDBACK."""
    text = pathlib.Path(src).read_text()
    body = re.search(r"^\.SUBCKT swalt_st6 .*?^\.ENDS", text, re.M | re.S | re.I)
    if not body:
        raise SizingError(f"{src}: no .SUBCKT swalt_st6")
    out, names = [], []
    for ms, mf in ST6_FEEDBACK:
        name = f"st6_s{ms}_f{mf}"
        names.append(name)
        for line in body.group(0).splitlines():
            if line.upper().startswith(".SUBCKT"):
                out.append(line.replace("swalt_st6", name))
            elif line[:1].upper() == "X":
                t = re.sub(r"\s(m|mult)=\d+", "", line).split()
                w = float(re.search(r"\bw=([\d.]+)", line).group(1))
                m = mf if t[0] in ("XMN3", "XMP3") else ms
                a, p = w * ext, 2 * (w + ext)
                out.append(" ".join(t) + f" ad={a:.6g} as={a:.6g} pd={p:.6g} ps={p:.6g}" +
                           ("" if m == 1 else f" m={m} mult={m}"))
            else:
                out.append(line)
    return "\n".join(out) + "\n", names


# ---------------------------------------------------------------- reading results
def read_cols(path):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            continue
    if not rows:
        raise SizingError(f"{path}: no data")
    return rows


def vm_and_gain(x, y, vdd):
    """Switching point (input where y = VDD/2, None if it never gets there) and peak |dy/dx|."""
    c = hb.crossings(x, y, vdd / 2)
    gain = max(abs((y[k] - y[k - 1]) / (x[k] - x[k - 1])) for k in range(1, len(x)))
    return (c[0] if len(c) == 1 else None), gain


def is_balanced(vm, vdd):
    """A candidate unit: VM within VM_TOL of VDD/2."""
    return vm is not None and abs(vm - vdd / 2) <= VM_TOL


def clamped_vm(x, y, vdd):
    """(VM, outside): VM of one sample, clamped to the rail its output never leaves when it never
    crosses VDD/2 (a sample whose switching point left the supply counts at the supply's edge)."""
    vm, _ = vm_and_gain(x, y, vdd)
    if vm is not None:
        return vm, False
    return (0.0 if y[0] < vdd / 2 else vdd), True


def ratio_for_balance(vms, rs, vdd):
    """r where VM(r) crosses VDD/2, by interpolation in log r; None if it does not within the grid."""
    pts = [(math.log(r), vm) for r, vm in zip(rs, vms) if vm is not None]
    for (l0, v0), (l1, v1) in zip(pts, pts[1:]):
        if (v0 - vdd / 2) * (v1 - vdd / 2) <= 0 and v0 != v1:
            return math.exp(l0 + (vdd / 2 - v0) * (l1 - l0) / (v1 - v0))
    return None


def pick_unit(cands, samples=MC_SAMPLES):
    """cands: [(l, wn, wp, vm, sigma, samples outside)] balanced ones. sigma(VM) from N samples has a
    relative standard error of 1/sqrt(2N) (7 % at 100): every candidate within two of them of the
    smallest sigma is as good on Vth mismatch, and of those the largest gate area wins (tt_mm draws Vth
    only; current-factor mismatch also falls with area). Ties: the smaller sigma."""
    best = min(c[4] for c in cands)
    band = best * (1 + 2 / math.sqrt(2 * samples))
    return max((c for c in cands if c[4] <= band), key=lambda c: (round((c[1] + c[2]) * c[0], 6), -c[4]))


def pick_feedback(onsets):
    """onsets: {(ms, mf): (onset mV or None, width at the top of the grid)} -> the lowest onset; ties by
    the wider window."""
    ok = {k: v for k, v in onsets.items() if v[0] is not None}
    if not ok:
        raise SizingError("no swalt_st6 variant shows hysteresis in the sizing grid")
    return min(ok, key=lambda k: (ok[k][0], -(ok[k][1] or 0)))


# ---------------------------------------------------------------- the steps
def ratio_dir(rd, l):
    return pathlib.Path(rd) / "ratio" / f"L{l:g}"


def scan_dir(rd, l):
    return pathlib.Path(rd) / "scan" / f"L{l:g}"


def run_all(jobs, workers):
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        fut = {k: ex.submit(hb.run, d, text) for k, (d, text) in jobs.items()}
        for f in fut.values():
            f.result()


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--st6", default=str(ROOT / "cells" / "st6.cdl"))
    ap.add_argument("--record", help="record item (record/record.py) of step `sizing`")
    a = ap.parse_args(argv)
    t0 = time.time()

    def record(verdict, counts, outputs=(), data=None):
        if a.record:
            import recorded
            recorded.write("sizing", a.record, verdict, counts, [a.st6], outputs, data, started=t0)
    rd = pathlib.Path(a.rundir)
    try:
        r = Rules()
        ext, wmin = r["diff.ext.gate"], r["gate.w.min"]
        wn_max, wp_max = width_limits(r)
        # 1 + 2: ratio sweep and width scan, one deck a gate length
        ratio_invs = {l: [(l, wmin, 1, wmin, rr) for rr in R_GRID] for l in L_RATIO}
        scan = {l: [(l, wn, 1, wp, 1) for wn in width_grid(wmin, wn_max) for wp in width_grid(wmin, wp_max)]
                for l in L_SCAN}
        run_all({**{("ratio", l): (ratio_dir(rd, l), vtc_deck(invs, ext, [VDD_S])) for l, invs in ratio_invs.items()},
                 **{("scan", l): (scan_dir(rd, l), vtc_deck(invs, ext, [VDD_S])) for l, invs in scan.items()}},
                a.jobs)
        ratio = {}
        for l in L_RATIO:
            d = read_cols(ratio_dir(rd, l) / "v0.txt")
            x = [row[0] for row in d]
            vms = [vm_and_gain(x, [row[1 + j] for row in d], VDD_S)[0] for j in range(len(R_GRID))]
            ratio[l] = ratio_for_balance(vms, R_GRID, VDD_S)
        scanned = []
        for l, invs in scan.items():
            d = read_cols(scan_dir(rd, l) / "v0.txt")
            x = [row[0] for row in d]
            for i, (_, wn, _, wp, _) in enumerate(invs):
                vm, g = vm_and_gain(x, [row[1 + i] for row in d], VDD_S)
                scanned.append((l, wn, wp, vm, g))
        balanced = [s for s in scanned if is_balanced(s[3], VDD_S)]
        if not balanced:
            raise SizingError(f"no one-finger unit in the scan puts VM within {VM_TOL * 1e3:g} mV of VDD/2")
        # 3: sigma(VM) of the balanced candidates
        mc_invs = [(l, wn, 1, wp, 1) for l, wn, wp, _, _ in balanced]
        st6_text, st6_names = st6_variants(a.st6, ext)
        (rd / "st6").mkdir(parents=True, exist_ok=True)
        (rd / "st6" / "variants.spice").write_text(st6_text)
        lo, hi, step = ST6_VDD
        st6_vdds = list(range(lo, hi + 1, step))
        st6_decks = hb.cell_decks([rd / "st6" / "variants.spice"], st6_names, "tt", TEMP, st6_vdds,
                                  outputs={n: "Y" for n in st6_names})
        run_all({"mc": (rd / "mc", mc_deck(mc_invs, ext, VDD_S)),
                 **{n: (hb.cell_dir(rd / "st6", n), text) for n, text in st6_decks.items()}}, a.jobs)
        samples = [read_cols(rd / "mc" / f"mc{k}.txt") for k in range(MC_SAMPLES)]
        sig, outside = [], []
        for i in range(len(mc_invs)):
            vms = [clamped_vm([row[0] for row in dd], [row[1 + i] for row in dd], VDD_S) for dd in samples]
            sig.append(statistics.pstdev(v for v, _ in vms))
            outside.append(sum(o for _, o in vms))
        cands = [(l, wn, wp, vm, s, o) for (l, wn, wp, vm, _), s, o in zip(balanced, sig, outside)]
        unit = pick_unit(cands)
        feedback = {}
        for name, (ms, mf) in zip(st6_names, ST6_FEEDBACK):
            res = hb.measure_cell(hb.cell_dir(rd / "st6", name), 0, st6_vdds)
            feedback[(ms, mf)] = (hb.onset([(v, s) for v, s, *_ in res]), res[-1][2])
        fb = pick_feedback(feedback)
        # 4: the chosen unit against VDD, and at 1.8 V
        l, wn, wp = unit[:3]
        run_all({"curve": (rd / "curve", vtc_deck([(l, wn, 1, wp, 1)], ext, [v * 1e-3 for v in VDD_CURVE_MV],
                                                   steps=2000)),
                 "curve18": (rd / "curve18", vtc_deck([(l, wn, 1, wp, 1)], ext, [FO4_VDD], corner=FO4_CORNER,
                                                      temp=FO4_TEMP, steps=2000)),
                 "fo4": (rd / "fo4", fo4_deck((l, wn, wp), ext))}, a.jobs)
        curve = []
        for k, v in enumerate(VDD_CURVE_MV):
            dd = read_cols(rd / "curve" / f"v{k}.txt")
            vm, g = vm_and_gain([row[0] for row in dd], [row[1] for row in dd], v * 1e-3)
            curve.append((v, vm, g))
        dd = read_cols(rd / "curve18" / "v0.txt")
        vm18, g18 = vm_and_gain([row[0] for row in dd], [row[1] for row in dd], FO4_VDD)
        out = (rd / "fo4" / "ngspice.out").read_text()
        fo4 = {}
        for k in ("tphl", "tplh"):
            m = re.search(rf"^\s*{k}\s*=\s*([-+\d.eE]+)", out, re.M)
            if not m:
                raise SizingError(f"fo4: no {k} measured")
            fo4[k] = float(m.group(1))
    except (hb.BenchError, SizingError, OSError, KeyError, ValueError) as e:
        record("fail", {"errors": 1}, data={"error": str(e)})
        sys.exit(f"sizing: {e}")

    choice = dict(vdd_mV=VDD_S * 1e3, temp_C=TEMP, l_um=l, nfet_w_um=wn, pfet_w_um=wp, fingers_n=1, fingers_p=1,
                  vm_mV=round(unit[3] * 1e3, 2), sigma_vm_mV=round(unit[4] * 1e3, 2),
                  st6_stack_m=fb[0], st6_feedback_m=fb[1], nfet_w_max_um=wn_max, pfet_w_max_um=wp_max)
    pathlib.Path(a.json).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(a.json).write_text(json.dumps(choice, indent=1, sort_keys=True) + "\n")
    pathlib.Path(a.report).write_text(report(ratio, scanned, cands, unit, curve, vm18, g18, fo4, feedback, fb,
                                             wn_max, wp_max, wmin))
    record("pass", {"errors": 0, "candidates": len(scanned), "balanced": len(cands),
                    "st6_variants": len(feedback)}, [a.report, a.json], {"choice": choice})
    print(f"sizing: unit L {l:g} um, NMOS {wn:g} um, PMOS {wp:g} um (VM {unit[3] * 1e3:.2f} mV at "
          f"{VDD_S * 1e3:g} mV, sigma {unit[4] * 1e3:.2f} mV); st6 stack x{fb[0]}, feedback x{fb[1]}")


def report(ratio, scanned, cands, unit, curve, vm18, g18, fo4, feedback, fb, wn_max, wp_max, wmin):
    mv = lambda v: "none" if v is None else f"{v * 1e3:.1f}"
    l, wn, wp = unit[:3]
    lines = ["# Sizing of the unit inverter and of swalt_st6 (`make sizing`)", "",
             f"tt models at {TEMP:g} C unless stated. Stated low supply for the balance: VDD = {VDD_S * 1e3:g} mV "
             "(where the K = 5 TI-ST starts to show hysteresis). Diffusion areas: ad = as = W x diff.ext.gate.", "",
             "## 1. P/N strength ratio against gate length",
             "",
             f"One unit NMOS and one unit PMOS at W = {wmin:g} um (gate.w.min), the PMOS multiplied by r = m_P/m_N "
             f"(2^(k/2), 1/512..512); r_bal puts VM at VDD/2. Weak-inversion currents of the two devices cross "
             "over with L: SKY130's PMOS is far stronger at L = 0.15 um and far weaker from L = 0.3 um.", "",
             "| L (um) | " + " | ".join(f"{x:g}" for x in L_RATIO) + " |",
             "|---|" + "---|" * len(L_RATIO),
             "| r_bal | " + " | ".join("out of 1/512..512" if ratio[x] is None else f"{ratio[x]:.3g}" for x in L_RATIO)
             + " |", "",
             "Only near L = 0.22..0.25 um does a balanced unit need no more than a few fingers; there, one finger each "
             "suffices once the widths are chosen.", "",
             "## 2. Widths, one finger each",
             "",
             f"Template limits from the rule table: NMOS W <= {wn_max:g} um, PMOS W <= {wp_max:g} um. Scanned: L "
             f"{', '.join(f'{x:g}' for x in L_SCAN)} um, W in {W_STEP:g} um steps from {wmin:g} um. Balanced "
             f"(|VM - VDD/2| <= {VM_TOL * 1e3:g} mV): {len(cands)} of {len(scanned)}. sigma(VM): {MC_SAMPLES} tt_mm "
             f"samples (seeds {MC_SEED}..{MC_SEED + MC_SAMPLES - 1}).", "",
             "| L (um) | W_N (um) | W_P (um) | VM (mV) | sigma(VM) (mV) | samples with VM outside the supply | "
             "gate area (um2) |", "|---|---|---|---|---|---|---|"]
    for c in sorted(cands, key=lambda c: c[4]):
        mark = " **chosen**" if c == unit else ""
        lines.append(f"| {c[0]:g} | {c[1]:g} | {c[2]:g} | {c[3] * 1e3:.2f} | {c[4] * 1e3:.2f}{mark} | {c[5]} | "
                     f"{(c[1] + c[2]) * c[0]:.3f} |")
    band = min(c[4] for c in cands) * (1 + 2 / math.sqrt(2 * MC_SAMPLES))
    lines += ["", f"**Unit: NMOS W = {wn:g} um, PMOS W = {wp:g} um, L = {l:g} um, one finger each.** Why: VM sits "
              f"{abs(unit[3] - VDD_S / 2) * 1e3:.2f} mV from VDD/2 at {VDD_S * 1e3:g} mV; the spread of VM under "
              "mismatch decides whether a TI-ST shows hysteresis at tens of mV, and this unit's sigma(VM) is within "
              f"two standard errors of the smallest (sigma <= {band * 1e3:.2f} mV; the standard error of sigma from "
              f"{MC_SAMPLES} samples is {100 / math.sqrt(2 * MC_SAMPLES):.0f} %), where it has the largest gate area "
              "(tt_mm draws Vth only; current-factor mismatch falls with area too). Ratios (K = 5, 1/5; st6's "
              "feedback) are built from this unit by multiplicity.", "",
              "## 3. The unit inverter against VDD", "",
              "| VDD (mV) | " + " | ".join(str(v) for v, _, _ in curve) + " |",
              "|---|" + "---|" * len(curve),
              "| VM (mV) | " + " | ".join(mv(vm) for _, vm, _ in curve) + " |",
              "| VM / VDD | " + " | ".join("-" if vm is None else f"{vm / (v * 1e-3):.3f}" for v, vm, _ in curve) + " |",
              "| peak gain | " + " | ".join(f"{g:.2f}" for _, _, g in curve) + " |", "",
              f"swalt_inv_1 (the unit inverter) at {FO4_VDD:g} V, {FO4_CORNER} {FO4_TEMP:g} C: VM = {mv(vm18)} mV, "
              f"peak gain {g18:.1f}; FO4 delay (each stage drives four of itself) t_pHL = {fo4['tphl'] * 1e12:.1f} ps, "
              f"t_pLH = {fo4['tplh'] * 1e12:.1f} ps.", "",
              "## 4. swalt_st6: feedback strength", "",
              f"Each stack device one unit, each feedback device m_f units; onsets from the hysteresis bench "
              f"(width > {hb.HYST_MIN_MV:g} mV), VDD {ST6_VDD[0]}..{ST6_VDD[1]} mV in {ST6_VDD[2]} mV steps.", "",
              "| stack m | feedback m | feedback / stack | onset (mV) | width at the top of the grid (mV) |",
              "|---|---|---|---|---|"]
    for (ms, mf), (on, w) in feedback.items():
        mark = " **chosen**" if (ms, mf) == fb else ""
        lines.append(f"| {ms} | {mf} | {mf / ms:g} | {on if on is not None else 'none'}{mark} | "
                     f"{'-' if w is None else f'{w:.2f}'} |")
    lines += ["", f"Chosen: feedback {fb[1] / fb[0]:g} x the stack device: the lowest onset (ties: the wider window), "
              "so the classical cell is compared with the TI-ST at its best."]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    main()
