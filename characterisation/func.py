"""Functional check of swalt_inv_1 on a netlist (meant for the Magic-extracted one).

    python3 func.py --netlist N --rundir R --report F [--jobs 2] [--vlow 0.35] [--corners c1,c2] [--record ITEM]

Per corner (tt 1.8 V, ss 1.6 V, ff 1.95 V): Y equals the Verilog function ~A at DC and in a transient.
At VLOW (each corner's models and temperature): DC sweep up and down, proved against a slow triangle
ramp transient; it must switch (peak gain > 1, swing stated below) with no hysteresis.
--corners runs a subset (the tests of the gates use one corner); the check itself runs them all.

Each gate is a pure function of numbers (gate_*), so every limit can be tested just inside and just
outside without a simulation; judge_* only extract those numbers from the runs.
"""
import argparse
import pathlib
import sys
import time

from common import OPTIONS_TRAN, CORNERS, CharError, header, instance, run_all, subckt_ports, template

VLOW = 0.350          # V: default low supply of the sweep (--vlow / make VLOW=); below both Vth.
#   The lowest 50 mV step at which every gate passes at all three corners, measured on the extracted
#   unit inv_1 (N 1/0.22, P 1.2/0.22). tt 25 C alone passes down to 100 mV (switches at 48.8 mV, peak
#   gain 4.4); ss 100 C down to 150 mV (at 100 mV Y(A=VDD) stays at 19.3 mV, short of the 10 % swing).
#   ff -40 C fails at every step up to 300 mV: its switching current at 300 mV is 2.3 fA, of the order
#   of gmin (1e-15 S) times VDD, the DC operating point needs gmin/source stepping ("gmin stepping
#   failed") and the DC up sweep jumps (peak gain 683) 4.5 mV away from the ramp's switching point; at
#   100 mV Y(A=0) reaches only 80 mV (DC) / 27 mV (ramp). At 350 mV ff switches at 150.3 mV, gain 24.6.
VSTEP = 1e-4          # V: DC sweep step (0.1 mV)
TRAMP = 1000.0        # s per ramp direction (TOOL-FACTS: slow enough to be quasi-static)
TSTEP = 0.5           # s: transient step, 0.05 mV of input per step
HYST_MAX = 1e-3       # V: up and down switching points must agree within 1 mV
METHOD_MAX = 1e-3     # V: DC and ramp switching points must agree within 1 mV
SWING_MIN = 0.90      # Y must reach 90 % of VLOW at A=0 and 10 % at A=VLOW
GAIN_MIN = 1.0        # peak |dY/dA| of the DC up sweep must exceed this: it switches, not follows
LOGIC_DC = 0.01       # DC logic levels within 1 % of VDD of the rail
LOGIC_TRAN = 0.10     # transient samples within 10 % of VDD of the rail (1 ns after each edge, 3 fF)
LOAD = 0.003          # pF on the transient output
# (measurement name, expected logic value of Y): A=0 and A=1 at DC; before, during, after A=1 in the
# transient.
LOGIC_DC_POINTS = (("dc_y_a0", 1), ("dc_y_a1", 0))
LOGIC_TRAN_POINTS = (("tr_y_a0_start", 1), ("tr_y_a1", 0), ("tr_y_a0_end", 1))


def read_wrdata(path):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        f = line.split()
        try:
            rows.append([float(x) for x in f])
        except ValueError:
            continue   # the header line of wr_vecnames
    return rows


def crossing(xs, ys, level):
    """x where y first crosses level (linear interpolation) along the given order; all crossings."""
    out = []
    for k in range(1, len(xs)):
        if (ys[k - 1] - level) * (ys[k] - level) < 0 or ys[k] == level:
            x0, x1, y0, y1 = xs[k - 1], xs[k], ys[k - 1], ys[k]
            out.append(x0 + (level - y0) * (x1 - x0) / (y1 - y0) if y1 != y0 else x1)
    return out


# ---------------------------------------------------------------- the gates, on numbers
def gate_logic(corner, vdd, r):
    """Y within LOGIC_DC (DC) / LOGIC_TRAN (transient) of VDD of the rail ~A gives, either side."""
    errs = []
    for pts, lim, what in ((LOGIC_DC_POINTS, LOGIC_DC, "DC"), (LOGIC_TRAN_POINTS, LOGIC_TRAN, "transient")):
        for name, want in pts:
            if abs(r[name] - want * vdd) > lim * vdd:
                errs.append(f"{corner}: logic: {what} {name} = {r[name]:.4g} V, ~A = {want}")
    return errs


def gate_points(corner, vlow, vstep, xu, xd):
    """The DC sweeps ran whole: round(vlow/vstep)+1 points each, from one end of [0, vlow] to the other
    (a sweep ngspice cut short, or that ran on, fails before any curve figure is read)."""
    n = int(round(vlow / vstep)) + 1
    errs = []
    for name, xs, x0, x1 in (("up", xu, 0.0, vlow), ("down", xd, vlow, 0.0)):
        if len(xs) != n:
            errs.append(f"{corner}: DC sweep {name} has {len(xs)} points, expected {n}")
        elif abs(xs[0] - x0) > vstep / 2 or abs(xs[-1] - x1) > vstep / 2:
            errs.append(f"{corner}: DC sweep {name} runs {xs[0]:.6g}..{xs[-1]:.6g} V, expected {x0:g}..{x1:g}")
    return errs


def gate_gain(corner, gain):
    if not gain > GAIN_MIN:
        return [f"{corner}: gain: peak {gain:.3f} <= {GAIN_MIN:g}: no switching"]
    return []


def gate_swing(corner, vlow, yhi, ylo):
    """Y(A=0) at least SWING_MIN of VLOW, Y(A=VLOW) at most 1 - SWING_MIN of it."""
    if yhi < SWING_MIN * vlow or ylo > (1 - SWING_MIN) * vlow:
        return [f"{corner}: swing {ylo:.4g}..{yhi:.4g} V short of {SWING_MIN:.0%} of {vlow:g} V"]
    return []


def gate_crossings(corner, counts):
    """counts: {curve name: number of VDD/2 crossings}; each curve must cross exactly once."""
    return [f"{corner}: {name} crosses VDD/2 {n} times" for name, n in counts.items() if n != 1]


def gate_hysteresis(corner, cu, cd, ru, rd):
    """Up and down switching points agree within HYST_MAX, by DC and by ramp, either order."""
    if abs(cu - cd) > HYST_MAX or abs(ru - rd) > HYST_MAX:
        return [f"{corner}: hysteresis: DC {(cd - cu) * 1e3:+.3f} mV, ramp {(rd - ru) * 1e3:+.3f} mV (down - up)"]
    return []


def gate_method(corner, cu, cd, ru, rd):
    """DC and ramp switching points agree within METHOD_MAX, each direction, either sign."""
    if abs(cu - ru) > METHOD_MAX or abs(cd - rd) > METHOD_MAX:
        return [f"{corner}: method: DC and ramp disagree: up {(cu - ru) * 1e3:+.3f} mV, "
                f"down {(cd - rd) * 1e3:+.3f} mV"]
    return []


def judge_sweeps(corner, vlow, up, dn, tr, vstep=VSTEP):
    """All low-VDD gates on the curves: up/dn rows (A, Y) of the DC sweeps, tr rows (t, A, Y) of the
    triangle ramp. Returns (errors, report line)."""
    mid = vlow / 2
    xu, yu = [r[0] for r in up], [r[1] for r in up]
    xd, yd = [r[0] for r in dn], [r[1] for r in dn]
    errs = gate_points(corner, vlow, vstep, xu, xd)
    if errs:
        return errs, f"{corner} models at {vlow * 1e3:g} mV: DC sweeps incomplete"
    gain = max(abs((yu[k] - yu[k - 1]) / (xu[k] - xu[k - 1])) for k in range(1, len(xu)))
    yhi, ylo = yu[0], yu[-1]
    cu, cd = crossing(xu, yu, mid), crossing(xd, yd, mid)
    # the ramp: split at the apex; columns time, v(a), v(y)
    half = max(range(len(tr)), key=lambda k: tr[k][1])
    ru = crossing([r[1] for r in tr[:half + 1]], [r[2] for r in tr[:half + 1]], mid)
    rd = crossing([r[1] for r in tr[half:]], [r[2] for r in tr[half:]], mid)
    mv = lambda c: "/".join(f"{x * 1e3:.3f}" for x in c) or "none"
    line = (f"{corner} models at {vlow * 1e3:g} mV: VDD/2 crossings (mV) DC up {mv(cu)}, DC down "
            f"{mv(cd)}, ramp up {mv(ru)}, ramp down {mv(rd)}; peak gain {gain:.3f}; "
            f"Y(A=0) {yhi * 1e3:.3f} mV, Y(A=VDD) {ylo * 1e3:.3f} mV")
    errs = gate_gain(corner, gain) + gate_swing(corner, vlow, yhi, ylo)
    cross = gate_crossings(corner, {"DC up": len(cu), "DC down": len(cd), "ramp up": len(ru),
                                    "ramp down": len(rd)})
    if cross:
        return errs + cross, line
    errs += gate_hysteresis(corner, cu[0], cd[0], ru[0], rd[0])
    errs += gate_method(corner, cu[0], cd[0], ru[0], rd[0])
    return errs, line


# ---------------------------------------------------------------- decks and reading the runs
def logic_job(corner, netlist, ports, rundir):
    _, _, vdd = CORNERS[corner]
    c = lambda a, y: {"A": a, "VGND": "0", "VNB": "0", "VPB": "vb", "VPWR": "vp", "Y": y}
    deck = template("logic.sp", header=header(corner, netlist, f"logic {corner}", OPTIONS_TRAN), vdd=f"{vdd:g}",
                    inst_l0=instance("l0", ports, c("al0", "yl0")),
                    inst_l1=instance("l1", ports, c("al1", "yl1")),
                    inst_t=instance("t", ports, c("a", "y")), load=f"{LOAD:g}")
    want = [n for n, _ in LOGIC_DC_POINTS + LOGIC_TRAN_POINTS]
    return (pathlib.Path(rundir) / corner / "logic", deck, want)


def lowvdd_dir(rundir, corner, method):
    return pathlib.Path(rundir) / corner / f"lowvdd_{method}"


def lowvdd_jobs(corner, netlist, ports, rundir, vlow):
    """The DC sweeps and the ramp, each its copy of the cell in a deck of its own: in one circuit, every
    Newton iteration of either analysis also evaluated the idle copy, and the deck of a bistable cell
    (tests/cases/func_schmitt.spice, its DC sweeps failing Newton and gmin-stepping again and again)
    took 44 s of CPU; apart, the DC deck took 12 s and the ramp's 0.4 s."""
    kw = dict(vdd=f"{vlow:g}", vstep=f"{VSTEP:g}", tramp=f"{TRAMP:g}", tramp2=f"{2 * TRAMP:g}", tstep=f"{TSTEP:g}")
    conn = lambda k: {"A": f"a{k}", "VGND": "0", "VNB": "0", "VPB": "vb", "VPWR": "vp", "Y": f"y{k}"}
    return {"dc": (lowvdd_dir(rundir, corner, "dc"),
                   template("lowvdd_dc.sp", header=header(corner, netlist, f"low VDD {corner}, DC"),
                            inst_d=instance("d", ports, conn("d")), **kw), []),
            "ramp": (lowvdd_dir(rundir, corner, "ramp"),
                     template("lowvdd_ramp.sp", header=header(corner, netlist, f"low VDD {corner}, ramp"),
                              inst_r=instance("r", ports, conn("r")), **kw), [])}


def judge_logic(corner, r, lines):
    _, _, vdd = CORNERS[corner]
    lines.append(f"{corner} {vdd:g} V: DC Y(A=0)={r['dc_y_a0']:.6g} Y(A=1)={r['dc_y_a1']:.3g}; "
                 f"tran Y={r['tr_y_a0_start']:.4g}/{r['tr_y_a1']:.3g}/{r['tr_y_a0_end']:.4g} V")
    return gate_logic(corner, vdd, r)


def judge_lowvdd(corner, rundir, vlow, lines):
    dc, ramp = lowvdd_dir(rundir, corner, "dc"), lowvdd_dir(rundir, corner, "ramp")
    up, dn, tr = read_wrdata(dc / "dc_up.txt"), read_wrdata(dc / "dc_down.txt"), read_wrdata(ramp / "tr.txt")
    errs, line = judge_sweeps(corner, vlow, up, dn, tr)
    lines.append(line)
    return errs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--vlow", type=float, default=VLOW)
    ap.add_argument("--corners", default=",".join(CORNERS),
                    help="comma-separated subset of the corners (default: all)")
    ap.add_argument("--record", help="record item (record/record.py) of step `func`")
    a = ap.parse_args()
    t0 = time.time()
    corners = a.corners.split(",")
    bad = [c for c in corners if c not in CORNERS]
    if bad or not corners:
        sys.exit(f"func: unknown corner(s) {bad}; known: {', '.join(CORNERS)}")
    lines, errs = [f"functional check of {a.netlist} (corners {', '.join(corners)})"], []
    try:
        ports = subckt_ports(a.netlist)
        jobs = {}
        for c in corners:
            jobs[("logic", c)] = logic_job(c, a.netlist, ports, a.rundir)
            for m, job in lowvdd_jobs(c, a.netlist, ports, a.rundir, a.vlow).items():
                jobs[("lowvdd", m, c)] = job
        res = run_all(jobs, a.jobs)
        for c in corners:
            errs += judge_logic(c, res[("logic", c)], lines)
            errs += judge_lowvdd(c, a.rundir, a.vlow, lines)
    except CharError as e:
        errs.append(str(e))
    lines += [f"FAIL {e}" for e in errs] or ["PASS"]
    pathlib.Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(a.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if a.record:
        import recorded
        recorded.write("func", a.record, "fail" if errs else "pass",
                       {"corners": len(corners), "decks": 3 * len(corners), "failures": len(errs)},
                       [a.netlist], [a.report], {"corners": corners, "vlow": a.vlow, "report": lines},
                       started=t0)
    if errs:
        sys.exit(1)


if __name__ == "__main__":
    main()
