"""Functional check of swalt_inv_1 on a netlist (meant for the Magic-extracted one).

    python3 func.py --netlist N --rundir R --report F [--jobs 2]

Per corner (tt 1.8 V, ss 1.6 V): Y equals the Verilog function ~A at DC and in a transient.
At VLOW (both corner models and temperatures): DC sweep up and down, proved against a slow triangle
ramp transient; it must switch (peak gain > 1, swing stated below) with no hysteresis.
"""
import argparse
import pathlib
import sys

from common import OPTIONS_TRAN, CORNERS, CharError, header, instance, run_all, subckt_ports, template

VLOW = 0.350          # V: stated low supply of the sweep (--vlow / make VLOW=); below both Vth.
#   inv_1 is sized for 1.8 V logic (P 0.96 / N 0.64): at 100 mV its NMOS carries ~180x less than its
#   PMOS and it does not switch; 300 mV misses the 90 % swing at ss. Low-VDD sizing is the Schmitt work.
VSTEP = 1e-4          # V: DC sweep step (0.1 mV)
TRAMP = 1000.0        # s per ramp direction (TOOL-FACTS: slow enough to be quasi-static)
TSTEP = 0.5           # s: transient step, 0.05 mV of input per step
HYST_MAX = 1e-3       # V: up and down switching points must agree within 1 mV
METHOD_MAX = 1e-3     # V: DC and ramp switching points must agree within 1 mV
SWING_MIN = 0.90      # Y must reach 90 % of VLOW at A=0 and 10 % at A=VLOW
LOGIC_DC = 0.01       # DC logic levels within 1 % of VDD of the rail
LOGIC_TRAN = 0.10     # transient samples within 10 % of VDD of the rail (1 ns after each edge, 3 fF)
LOAD = 0.003          # pF on the transient output


def set_vlow(v):
    """The sweep supply; the ramp keeps its 1000 s a direction, the step stays 0.1 mV."""
    global VLOW
    VLOW = v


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


def logic_job(corner, netlist, ports, rundir):
    _, _, vdd = CORNERS[corner]
    c = lambda a, y: {"A": a, "VGND": "0", "VNB": "0", "VPB": "vb", "VPWR": "vp", "Y": y}
    deck = template("logic.sp", header=header(corner, netlist, f"logic {corner}", OPTIONS_TRAN), vdd=f"{vdd:g}",
                    inst_l0=instance("l0", ports, c("al0", "yl0")),
                    inst_l1=instance("l1", ports, c("al1", "yl1")),
                    inst_t=instance("t", ports, c("a", "y")), load=f"{LOAD:g}")
    want = ["dc_y_a0", "dc_y_a1", "tr_y_a0_start", "tr_y_a1", "tr_y_a0_end"]
    return (pathlib.Path(rundir) / corner / "logic", deck, want)


def lowvdd_job(corner, netlist, ports, rundir):
    deck = template("lowvdd.sp", header=header(corner, netlist, f"low VDD {corner}"), vdd=f"{VLOW:g}",
                    vstep=f"{VSTEP:g}", tramp=f"{TRAMP:g}", tramp2=f"{2 * TRAMP:g}", tstep=f"{TSTEP:g}",
                    inst_d=instance("d", ports, {"A": "ad", "VGND": "0", "VNB": "0", "VPB": "vb",
                                                 "VPWR": "vp", "Y": "yd"}),
                    inst_r=instance("r", ports, {"A": "ar", "VGND": "0", "VNB": "0", "VPB": "vb",
                                                 "VPWR": "vp", "Y": "yr"}))
    return (pathlib.Path(rundir) / corner / "lowvdd", deck, [])


def judge_logic(corner, r, lines):
    _, _, vdd = CORNERS[corner]
    errs = []
    for name, want in (("dc_y_a0", 1), ("dc_y_a1", 0)):
        if abs(r[name] - want * vdd) > LOGIC_DC * vdd:
            errs.append(f"{corner}: DC {name} = {r[name]:.4g} V, ~A = {want}")
    for name, want in (("tr_y_a0_start", 1), ("tr_y_a1", 0), ("tr_y_a0_end", 1)):
        if abs(r[name] - want * vdd) > LOGIC_TRAN * vdd:
            errs.append(f"{corner}: transient {name} = {r[name]:.4g} V, ~A = {want}")
    lines.append(f"{corner} {vdd:g} V: DC Y(A=0)={r['dc_y_a0']:.6g} Y(A=1)={r['dc_y_a1']:.3g}; "
                 f"tran Y={r['tr_y_a0_start']:.4g}/{r['tr_y_a1']:.3g}/{r['tr_y_a0_end']:.4g} V")
    return errs


def judge_lowvdd(corner, rundir, lines):
    d = pathlib.Path(rundir) / corner / "lowvdd"
    up, dn, tr = (read_wrdata(d / f) for f in ("dc_up.txt", "dc_down.txt", "tr.txt"))
    errs = []
    mid = VLOW / 2
    xu, yu = [r[0] for r in up], [r[1] for r in up]
    xd, yd = [r[0] for r in dn], [r[1] for r in dn]
    if len(xu) < 0.9 * VLOW / VSTEP or len(xd) < 0.9 * VLOW / VSTEP:
        return [f"{corner}: DC sweep has {len(xu)}/{len(xd)} points"]
    gain = max(abs((yu[k] - yu[k - 1]) / (xu[k] - xu[k - 1])) for k in range(1, len(xu)))
    yhi, ylo = yu[0], yu[-1]
    cu, cd = crossing(xu, yu, mid), crossing(xd, yd, mid)
    # the ramp: split at the apex; columns time, v(a), v(y)
    half = max(range(len(tr)), key=lambda k: tr[k][1])
    ru = crossing([r[1] for r in tr[:half + 1]], [r[2] for r in tr[:half + 1]], mid)
    rd = crossing([r[1] for r in tr[half:]], [r[2] for r in tr[half:]], mid)
    mv = lambda c: "/".join(f"{x * 1e3:.3f}" for x in c) or "none"
    lines.append(f"{corner} models at {VLOW * 1e3:g} mV: VDD/2 crossings (mV) DC up {mv(cu)}, DC down "
                 f"{mv(cd)}, ramp up {mv(ru)}, ramp down {mv(rd)}; peak gain {gain:.3f}; "
                 f"Y(A=0) {yhi * 1e3:.3f} mV, Y(A=VDD) {ylo * 1e3:.3f} mV")
    if gain <= 1:
        errs.append(f"{corner}: peak gain {gain:.3f} <= 1: no switching")
    if yhi < SWING_MIN * VLOW or ylo > (1 - SWING_MIN) * VLOW:
        errs.append(f"{corner}: swing {ylo:.4g}..{yhi:.4g} V short of {SWING_MIN:.0%} of {VLOW} V")
    for name, c in (("DC up", cu), ("DC down", cd), ("ramp up", ru), ("ramp down", rd)):
        if len(c) != 1:
            errs.append(f"{corner}: {name} crosses VDD/2 {len(c)} times")
    if errs:
        return errs
    cu, cd, ru, rd = cu[0], cd[0], ru[0], rd[0]
    if abs(cu - cd) > HYST_MAX or abs(ru - rd) > HYST_MAX:
        errs.append(f"{corner}: hysteresis: DC {abs(cu - cd) * 1e3:.3f} mV, ramp {abs(ru - rd) * 1e3:.3f} mV")
    if abs(cu - ru) > METHOD_MAX or abs(cd - rd) > METHOD_MAX:
        errs.append(f"{corner}: DC and ramp disagree: up {cu - ru:.2e} V, down {cd - rd:.2e} V")
    return errs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--vlow", type=float, default=VLOW)
    a = ap.parse_args()
    set_vlow(a.vlow)
    lines, errs = [f"functional check of {a.netlist}"], []
    try:
        ports = subckt_ports(a.netlist)
        jobs = {}
        for c in CORNERS:
            jobs[("logic", c)] = logic_job(c, a.netlist, ports, a.rundir)
            jobs[("lowvdd", c)] = lowvdd_job(c, a.netlist, ports, a.rundir)
        res = run_all(jobs, a.jobs)
        for c in CORNERS:
            errs += judge_logic(c, res[("logic", c)], lines)
            errs += judge_lowvdd(c, a.rundir, lines)
    except CharError as e:
        errs.append(str(e))
    lines += [f"FAIL {e}" for e in errs] or ["PASS"]
    pathlib.Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(a.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if errs:
        sys.exit(1)


if __name__ == "__main__":
    main()
