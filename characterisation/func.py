"""Functional check of a SWALT cell on a netlist (meant for the Magic-extracted one) against its Verilog model.

    python3 func.py --netlist N --rundir R --report F [--cell C] [--verilog V] [--libdir D | --lib F]
                    [--jobs 2] [--vlow 0.35] [--corners c1,c2] [--record ITEM]
    python3 func.py --tap [--magdir M | --netlist N] --rundir R --report F [--corners ..] [--record ITEM]

A logic cell (cells/cells.toml), per corner (tt 1.8 V, ss 1.6 V, ff 1.95 V, and tt at 0.2 V and 60 mV, where
every time is x the corner's time scale and the levels are judged at the library's 10 % swing): the outputs the committed
Verilog model gives for every input combination, found by SIMULATING the model with Icarus Verilog (a
generated testbench applies each combination and prints the outputs), against ngspice on the netlist:
a DC operating point per combination (each output within LOGIC_DC of VDD of its rail) and a transient
through every combination in a Gray-code cycle (every input rises and falls; EDGE edges, LOAD on every
output; each output sampled SAMPLE before the next change, within LOGIC_TRAN of VDD of its rail).
A cell the corner's committed Liberty marks dont_use with a swalt_noswitch reason does not switch
there: it is not run, and the report says so with the reason.
swalt_inv_1 also gets the low-VDD check at VLOW (each corner's models and temperature): DC sweep up and
down, proved against a slow triangle ramp transient; it must switch (peak gain > 1, swing stated below)
with no hysteresis.

The tap (--tap) has no devices and no pex netlist: Magic extracts it here (C only), its pins must be
VGND and VPWR, and at tt and ss, with VPWR at VDD and VGND at 0, the DC current in either pin must be
below TAP_IMAX. --netlist instead of --magdir judges a given netlist (the damage tests).

--corners runs a subset (the tests of the gates use one corner). Each gate is a pure function of numbers
(gate_*), so every limit can be tested just inside and just outside without a simulation; judge_* only
extract those numbers from the runs.
"""
import argparse
import pathlib
import re
import subprocess
import sys
import time

import celltable
import libparse
import common
from common import OPTIONS, BLOCK_CORNERS, CORNERS, CharError, header, ns, read_scale, run_all, template, \
    tran_options

ROOT = pathlib.Path(__file__).resolve().parent.parent
VLOW = 0.350          # V: default low supply of the sweep (--vlow / make VLOW=); below both Vth.
#   The lowest 50 mV step at which every gate passes at all three corners, measured on the extracted
#   unit inv_1 (N 1/0.22, P 1.2/0.22). tt 25 C alone passes down to 100 mV (switches at 48.8 mV, peak
#   gain 4.4); ss 100 C down to 150 mV (at 100 mV Y(A=VDD) stays at 19.3 mV, short of the 10 % swing).
#   ff -40 C fails at every step up to 300 mV: its switching current at 300 mV is 2.3 fA, of the order
#   of gmin (1e-15 S) times VDD, the DC operating point needs gmin/source stepping ("gmin stepping
#   failed") and the DC up sweep jumps (peak gain 683) 4.5 mV away from the ramp's switching point; at
#   100 mV Y(A=0) reaches only 80 mV (DC) / 27 mV (ramp). At 350 mV ff switches at 150.3 mV, gain 24.6.
LOWVDD_CELLS = ("swalt_inv_1",)   # the unit devices of the library: the low-VDD claim is made on them
VSTEP = 1e-4          # V: DC sweep step (0.1 mV)
TRAMP = 1000.0        # s per ramp direction (TOOL-FACTS: slow enough to be quasi-static)
TSTEP = 0.5           # s: transient step, 0.05 mV of input per step
HYST_MAX = 1e-3       # V: up and down switching points must agree within 1 mV
METHOD_MAX = 1e-3     # V: DC and ramp switching points must agree within 1 mV
SWING_MIN = 0.90      # Y must reach 90 % of VLOW at A=0 and 10 % at A=VLOW
GAIN_MIN = 1.0        # peak |dY/dA| of the DC up sweep must exceed this: it switches, not follows
LOGIC_DC = 0.01       # DC logic levels within 1 % of VDD of the rail
LOGIC_TRAN = 0.10     # transient samples within 10 % of VDD of the rail
# At a low-supply corner the stated swing is the library's (char.SWING: a cell switches there when its
# output reaches within 10 % of VDD of each rail), for the DC points as for the transient: at 60 mV the
# inverter's high output sits at 91 % of VDD.
LOGIC_LOW = 0.10
LOAD = 0.003          # pF on every output in the transient
# Times at a block corner; at a low-supply corner each x the corner's time scale (timescale.py), as in char.py
EDGE = 0.1            # ns: input edges
PERIOD = 5.0          # ns each combination holds in the transient: 10 times the slowest 50 % delay seen
#                       at 3 fF (st6 at ss, Y rising: 0.49 ns; tist_k1o5 at ss 0.27 ns, nor2_1 0.07 ns)
SAMPLE = 0.1          # ns: each output sampled this long before the next input change
TSTEP, TMAX = 0.001, 0.002   # ns: the transient's print step and largest step
TB_HOLD = 100         # ns each combination holds in the Verilog testbench: past every specify delay
# The tap: no devices, so no DC path between its pins. 1 fA: 1/20 of the smallest leakage of any cell
# state in the tt Liberty (swalt_inv_1 at A=0, 3.92e-5 nW / 1.8 V = 21.8 fA; at ss 3 pA), so a tap
# conducting past it would show beside one cell's leakage; and 100 times the solver's abstol (1e-17 A),
# so a tap without a conducting element (0 A) passes with the solver's error far inside. At 1.8 V it is
# the current of 1.8e15 ohm.
TAP_IMAX = 1e-15      # A
TAP_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
# The logic check runs at the block corners and at the two lowest supplies the library ships
FUNC_CORNERS = BLOCK_CORNERS + ("tt_025C_0v20", "tt_025C_0v06")
TAP = "swalt_tap"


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
def gate_logic(corner, vdd, points):
    """points: (kind "DC" or "transient", label, measured V, logic value the model gives). Each within
    LOGIC_DC (DC) / LOGIC_TRAN (transient) of VDD of that rail, either side; LOGIC_LOW at a low-supply
    corner."""
    lim = {"DC": LOGIC_DC, "transient": LOGIC_TRAN} if corner in BLOCK_CORNERS else \
        {"DC": LOGIC_LOW, "transient": LOGIC_LOW}
    errs = []
    for kind, label, v, want in points:
        if abs(v - want * vdd) > lim[kind] * vdd:
            errs.append(f"{corner}: logic: {kind} {label} = {v:.4g} V, the model gives {want}")
    return errs


def gate_tap(corner, i_vpwr, i_vgnd):
    """The DC current in each tap pin below TAP_IMAX, either sign."""
    return [f"{corner}: tap: DC current in {pin} {i:.4g} A, limit {TAP_IMAX:g} A"
            for pin, i in (("VPWR", i_vpwr), ("VGND", i_vgnd)) if not abs(i) < TAP_IMAX]


def gate_tap_pins(ports, want):
    """The extracted tap carries exactly the CDL's pins, each a net of its own."""
    if sorted(ports) != sorted(want) or len(set(ports)) != len(ports):
        return [f"tap: pins {ports}, the CDL has {want}"]
    return []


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


# ---------------------------------------------------------------- inputs: combinations, Liberty, model
def gray_cycle(n):
    """Input combinations (bit i = input i) in Gray-code order and back to the first: each step changes
    one input, every input rises and falls."""
    seq = [k ^ (k >> 1) for k in range(1 << n)] + [0]
    for i in range(n):
        bits = [(s >> i) & 1 for s in seq]
        if not (any(a < b for a, b in zip(bits, bits[1:])) and any(a > b for a, b in zip(bits, bits[1:]))):
            raise CharError(f"Gray cycle of {n} inputs: input {i} does not both rise and fall")
    return seq


def combo(inputs, k):
    return {p: (k >> i) & 1 for i, p in enumerate(inputs)}


def label(inputs, k):
    return " ".join(f"{p}={v}" for p, v in combo(inputs, k).items()) if inputs else "-"


def noswitch(lib_path, cell):
    """The swalt_noswitch reason of `cell` in a Liberty file, or None when it is timed there. A cell
    missing from the file, or a reason without dont_use, is an error."""
    (g,) = libparse.load(lib_path).groups
    found = g.find("cell", cell)
    if len(found) != 1:
        raise CharError(f"{lib_path}: {len(found)} cells {cell}")
    attrs = dict(found[0].attrs)
    reason, dont_use = attrs.get("swalt_noswitch"), attrs.get("dont_use") == "true"
    if reason is not None and not dont_use:
        raise CharError(f"{lib_path}: {cell} carries swalt_noswitch without dont_use : true")
    return reason


def model_outputs(verilog, cell, workdir, seq):
    """{combination: {output: 0/1}} of the Verilog model of `cell`, simulated by Icarus Verilog: a
    generated testbench applies the combinations in the order of `seq` and prints the outputs."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    ins, outs = cell.inputs, cell.outputs
    conn = ", ".join([f".{p}(i_{p})" for p in ins] + [f".{o}(o_{o})" for o in outs])
    body = []
    for k in seq:
        body += [f"        i_{p} = 1'b{v};" for p, v in combo(ins, k).items()]
        body.append(f'        #{TB_HOLD} $display("SWALT {k} %b", {{{", ".join("o_" + o for o in outs)}}});')
    tb = (f"// Made by characterisation/func.py: every input combination of {cell.name} through its model.\n"
          "`timescale 1ns / 1ps\nmodule swalt_func_tb;\n"
          + "".join(f"    reg i_{p};\n" for p in ins) + "".join(f"    wire o_{o};\n" for o in outs)
          + f"    {cell.name} dut ({conn});\n    initial begin\n" + "\n".join(body)
          + "\n        $finish;\n    end\nendmodule\n")
    (workdir / "tb.v").write_text(tb)
    for cmd in (["iverilog", "-gspecify", "-o", "tb.vvp", "-s", "swalt_func_tb", "tb.v",
                 str(pathlib.Path(verilog).resolve())], ["vvp", "-n", "tb.vvp"]):
        p = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True)
        (workdir / f"{cmd[0]}.out").write_text(p.stdout + p.stderr)
        if p.returncode != 0:
            raise CharError(f"{cmd[0]} on the model of {cell.name}: exit {p.returncode}: "
                            f"{(p.stdout + p.stderr).strip()[-300:]}")
    got = {}
    for m in re.finditer(r"^SWALT (\d+) (\S+)$", p.stdout, re.M):
        bits = m.group(2)
        if len(bits) != len(outs) or set(bits) - {"0", "1"}:
            raise CharError(f"model of {cell.name}: outputs {outs} = {bits} at {label(ins, int(m.group(1)))}")
        k, v = int(m.group(1)), {o: int(b) for o, b in zip(outs, bits)}
        if got.setdefault(k, v) != v:
            raise CharError(f"model of {cell.name}: outputs {got[k]} and {v} at {label(ins, k)}: not combinational")
    if sorted(got) != sorted(set(seq)):
        raise CharError(f"model of {cell.name}: the testbench printed {len(got)} of {len(set(seq))} combinations")
    return got


# ---------------------------------------------------------------- decks and reading the runs
RAILS = {"VPWR": "vp", "VPB": "vb", "VGND": "0", "VNB": "0"}


def instance(name, cell, ports, conn):
    """One X line wiring the cell: conn maps signal pins to nodes; power pins go to their RAILS."""
    return common.instance(name, ports, dict(RAILS, **conn), cell.name)


def logic_job(corner, cell, netlist, ports, rundir, seq, scale=1.0):
    """One deck: a copy of the cell per combination for the DC operating point, one copy for the transient
    (its times x `scale`, the corner's time scale). Returns (job, points): points (kind, label, measurement
    name, combination, output)."""
    _, _, vdd = CORNERS[corner]
    period, edge, sample = PERIOD * scale, EDGE * scale, SAMPLE * scale
    ins, outs = cell.inputs, cell.outputs
    lines, points, dcm, trm = [], [], [], []
    for k in range(1 << len(ins)):
        conn = {p: ("vp" if v else "0") for p, v in combo(ins, k).items()}
        conn.update({o: f"d{k}_{o.lower()}" for o in outs})
        lines.append(instance(f"d{k}", cell, ports, conn))
        for o in outs:
            name = f"dc_{o.lower()}_{k}"
            dcm.append(f"let {name} = v(d{k}_{o.lower()})\nprint {name}")
            points.append(("DC", f"{o}({label(ins, k)})", name, k, o))
    # the transient: each input a PWL through the Gray cycle, an edge at every step where it changes
    for i, p in enumerate(ins):
        bits = [(s >> i) & 1 for s in seq]
        pwl = [f"0 {bits[0] * vdd:g}"]
        for s in range(1, len(seq)):
            if bits[s] != bits[s - 1]:
                t = s * period
                pwl.append(f"{ns(t)} {bits[s - 1] * vdd:g} {ns(t + edge)} {bits[s] * vdd:g}")
        lines.append(f"Vt_{p.lower()} t_{p.lower()} 0 pwl({' '.join(pwl)})")
    conn = {p: f"t_{p.lower()}" for p in ins}
    conn.update({o: f"t_{o.lower()}" for o in outs})
    lines.append(instance("t", cell, ports, conn))
    lines += [f"Cl_{o.lower()} t_{o.lower()} 0 {LOAD:g}p" for o in outs]
    for s, k in enumerate(seq):
        at = (s + 1) * period - sample
        for o in outs:
            name = f"tr_{o.lower()}_{s}"
            trm.append(f"meas tran {name} find v(t_{o.lower()}) at={ns(at)}")
            points.append(("transient", f"{o}({label(ins, k)}, step {s}, {at:g} ns)", name, k, o))
    deck = template("logic.sp", header=header(corner, netlist, f"logic {cell.name} {corner}", tran_options(corner)),
                    cell=cell.name, vdd=f"{vdd:g}", load=f"{LOAD:g}", edge=f"{edge:g}", period=f"{period:g}",
                    circuit="\n".join(lines), dc="\n".join(dcm), tstop=ns(len(seq) * period),
                    tstep=ns(TSTEP * scale), tmax=ns(TMAX * scale), tran="\n".join(trm))
    return (pathlib.Path(rundir) / corner / "logic", deck, [p[2] for p in points]), points


def lowvdd_dir(rundir, corner, method):
    return pathlib.Path(rundir) / corner / f"lowvdd_{method}"


def lowvdd_jobs(corner, cell, netlist, ports, rundir, vlow):
    """The DC sweeps and the ramp, each its copy of the cell in a deck of its own: in one circuit, every
    Newton iteration of either analysis also evaluated the idle copy, and the deck of a bistable cell
    (tests/cases/func_schmitt.spice, its DC sweeps failing Newton and gmin-stepping again and again)
    took 44 s of CPU; apart, the DC deck took 12 s and the ramp's 0.4 s."""
    kw = dict(vdd=f"{vlow:g}", vstep=f"{VSTEP:g}", tramp=f"{TRAMP:g}", tramp2=f"{2 * TRAMP:g}", tstep=f"{TSTEP:g}")
    conn = lambda k: {"A": f"a{k}", "Y": f"y{k}"}
    return {"dc": (lowvdd_dir(rundir, corner, "dc"),
                   template("lowvdd_dc.sp", header=header(corner, netlist, f"low VDD {corner}, DC"),
                            inst_d=instance("d", cell, ports, conn("d")), **kw), []),
            "ramp": (lowvdd_dir(rundir, corner, "ramp"),
                     template("lowvdd_ramp.sp", header=header(corner, netlist, f"low VDD {corner}, ramp"),
                              inst_r=instance("r", cell, ports, conn("r")), **kw), [])}


def judge_logic(corner, points, r, want, lines):
    """points of logic_job, r its measurements, want {combination: {output: 0/1}} of the model."""
    _, _, vdd = CORNERS[corner]
    pts = [(kind, lab, r[name], want[k][o]) for kind, lab, name, k, o in points]
    for kind in ("DC", "transient"):
        lines.append(f"{corner} {vdd:g} V {kind}: " + "; ".join(
            f"{lab} = {v:.4g} V (model {w})" for knd, lab, v, w in pts if knd == kind))
    return gate_logic(corner, vdd, pts)


def judge_lowvdd(corner, rundir, vlow, lines):
    dc, ramp = lowvdd_dir(rundir, corner, "dc"), lowvdd_dir(rundir, corner, "ramp")
    up, dn, tr = read_wrdata(dc / "dc_up.txt"), read_wrdata(dc / "dc_down.txt"), read_wrdata(ramp / "tr.txt")
    errs, line = judge_sweeps(corner, vlow, up, dn, tr)
    lines.append(line)
    return errs


def time_scale(a, corner):
    """The corner's time scale: 1 at a block corner, else timescale.py's (--timescale-dir)."""
    if corner in BLOCK_CORNERS:
        return 1.0
    if not a.timescale_dir:
        raise CharError(f"{corner} is a low-supply corner: its time scale is needed (--timescale-dir)")
    return read_scale(pathlib.Path(a.timescale_dir) / f"{corner}.json", corner)


def check_cell(a, cell, corners, libs, lines, data):
    """The logic check of one cell at `corners` ({corner: Liberty file}); returns errors, fills report
    lines and record data."""
    errs, jobs, pts, run = [], {}, {}, []
    for c in corners:
        reason = noswitch(libs[c], cell.name)
        if reason is not None:
            lines.append(f"{c}: not run: {libs[c].name} marks {cell.name} dont_use, it does not switch there: "
                         f"{reason}")
            data["not_run"][c] = reason
        else:
            run.append(c)
    if not run:
        return errs
    seq = gray_cycle(len(cell.inputs))
    want = model_outputs(a.verilog, cell, pathlib.Path(a.rundir) / "verilog", seq)
    data["model"] = {label(cell.inputs, k): want[k] for k in sorted(want)}
    lines.append(f"model {cell.name} ({a.verilog}, Icarus): " + "; ".join(
        f"{label(cell.inputs, k)} -> " + " ".join(f"{o}={v}" for o, v in want[k].items()) for k in sorted(want)))
    ports = common.subckt_ports(a.netlist, cell.name, cell.ports)
    lowvdd = cell.name in LOWVDD_CELLS
    for c in run:
        scale = time_scale(a, c)
        if c not in BLOCK_CORNERS:
            lines.append(f"{c}: a low-supply corner: the transient's times x {scale:g} (its time scale) and every "
                         f"level within {LOGIC_LOW:.0%} of VDD of its rail (swing {LOGIC_LOW:.0%} of VDD, the "
                         "library's stated swing)")
        jobs[("logic", c)], pts[c] = logic_job(c, cell, a.netlist, ports, a.rundir, seq, scale)
        if lowvdd and c in BLOCK_CORNERS:
            for m, job in lowvdd_jobs(c, cell, a.netlist, ports, a.rundir, a.vlow).items():
                jobs[("lowvdd", m, c)] = job
    res = run_all(jobs, a.jobs)
    for c in run:
        errs += judge_logic(c, pts[c], res[("logic", c)], want, lines)
        data["measured"][c] = res[("logic", c)]
        if lowvdd and c in BLOCK_CORNERS:
            errs += judge_lowvdd(c, a.rundir, a.vlow, lines)
    data["run"] = run
    return errs


# ---------------------------------------------------------------- the tap
TAP_PEX_TCL = """
addpath {cells}
load {cell} -dereference
extract path .
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p . -o {out}
"""


def extract_tap(magdir, rundir):
    """C-only Magic extraction of the tap, as signoff/pex.py runs Magic; -> (netlist, files read)."""
    sys.path.insert(0, str(ROOT / "signoff"))
    import tools
    job = pathlib.Path(rundir).resolve() / "magic"
    out = job / f"{TAP}.spice"
    if out.exists():
        out.unlink()
    mag = pathlib.Path(magdir) / f"{TAP}.mag"
    if not mag.exists():
        raise CharError(f"{mag} not found (make cells)")
    try:
        tools.magic(TAP_PEX_TCL.format(cells=pathlib.Path(magdir).resolve(), cell=TAP, out=out), job, "pex")
    except tools.SignoffError as e:
        raise CharError(str(e))
    if not out.exists():
        raise CharError(f"Magic wrote no {out}; see {job / 'pex.log'}")
    return out, [mag, ROOT / "signoff" / "tools.py", *tools.MAGIC_KIT]


def check_tap(a, corners, lines, data):
    """-> (errors, files read, files written)."""
    tap = celltable.load()[TAP]
    inputs, outputs = [celltable.TABLE, celltable.ROOT / "cells" / "tap.cdl"], []
    if a.netlist:
        netlist = pathlib.Path(a.netlist)
    else:
        netlist, read = extract_tap(a.magdir, a.rundir)
        inputs += read
        outputs.append(netlist)
    data["netlist"] = str(netlist)
    text = re.sub(r"\n\+", " ", netlist.read_text())
    n = {k: sum(1 for l in text.splitlines() if l[:1].upper() == k) for k in "XMRCDLQ"}
    data["elements"] = n
    try:
        ports = celltable.cdl_ports(netlist, TAP)
    except celltable.TableError as e:
        raise CharError(str(e))
    lines.append(f"tap netlist {netlist}: pins {' '.join(ports)}; elements "
                 + " ".join(f"{k} {v}" for k, v in n.items() if v))
    errs = gate_tap_pins(ports, tap.ports)
    if errs:
        return errs, inputs, outputs
    jobs = {}
    for c in corners:
        _, _, vdd = CORNERS[c]
        conn = {"VPWR": "vpwr", "VGND": "vgnd"}
        deck = template("tap_dc.sp", header=header(c, netlist, f"tap DC {c}", OPTIONS), vdd=f"{vdd:g}",
                        inst=f"Xt {' '.join(conn[p] for p in ports)} {TAP}")
        jobs[c] = (pathlib.Path(a.rundir) / c / "tap", deck, ["i_vpwr", "i_vgnd"])
    res = run_all(jobs, a.jobs)
    for c in corners:
        r = {k: v + 0.0 for k, v in res[c].items()}     # + 0.0: no "-0" in the report
        _, _, vdd = CORNERS[c]
        lines.append(f"{c} {vdd:g} V: DC current into VPWR {r['i_vpwr']:.4g} A, out of VGND {r['i_vgnd']:.4g} A "
                     f"(limit {TAP_IMAX:g} A)")
        data["measured"][c] = r
        errs += gate_tap(c, r["i_vpwr"], r["i_vgnd"])
    data["run"] = list(corners)
    return errs, inputs, outputs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist")
    ap.add_argument("--cell", default="swalt_inv_1")
    ap.add_argument("--tap", action="store_true", help="the tap's DC check (extracted here from --magdir)")
    ap.add_argument("--magdir", default=str(ROOT / "build" / "cells"))
    ap.add_argument("--verilog", default=str(ROOT / "views" / "verilog" / "swalt_cells.v"))
    ap.add_argument("--libdir", default=str(ROOT / "views" / "lib"), help="holds swalt_<corner>.lib")
    ap.add_argument("--lib", help="one Liberty file for every corner run (instead of --libdir)")
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--vlow", type=float, default=VLOW)
    ap.add_argument("--timescale-dir", help="holds <corner>.json of timescale.py, for the low-supply corners")
    ap.add_argument("--corners", help="comma-separated subset of the corners (default: all; the tap: tt, ss)")
    ap.add_argument("--record", help="record item (record/record.py) of step `func`")
    a = ap.parse_args()
    t0 = time.time()
    corners = a.corners.split(",") if a.corners else list(TAP_CORNERS if a.tap else FUNC_CORNERS)
    bad = [c for c in corners if c not in CORNERS]
    if bad or not corners:
        sys.exit(f"func: unknown corner(s) {bad}; known: {', '.join(CORNERS)}")
    if not a.tap and not a.netlist:
        sys.exit("func: --netlist is required for a logic cell")
    name = TAP if a.tap else a.cell
    lines = [f"functional check of {name} on {a.netlist or 'its Magic extraction'} (corners {', '.join(corners)})"]
    errs, inputs, outputs = [], [], []
    data = {"cell": name, "corners": corners, "run": [], "not_run": {}, "measured": {}}
    try:
        if a.tap:
            errs, inputs, outputs = check_tap(a, corners, lines, data)
        else:
            cell = celltable.load().get(a.cell)
            if cell is None or not cell.logic:
                raise CharError(f"{a.cell} is no logic cell of {celltable.TABLE}")
            libs = {c: pathlib.Path(a.lib) if a.lib else pathlib.Path(a.libdir) / f"swalt_{c}.lib" for c in corners}
            data["liberty"] = {c: str(p) for c, p in libs.items()}
            inputs = [a.verilog, *libs.values(), celltable.TABLE,
                      *[pathlib.Path(a.timescale_dir) / f"{c}.json" for c in corners
                        if c not in BLOCK_CORNERS and a.timescale_dir],
                      celltable.ROOT / "cells" / f"{a.cell[len('swalt_'):]}.cdl"]
            errs = check_cell(a, cell, corners, libs, lines, data)
    except (CharError, celltable.TableError) as e:
        errs.append(str(e))
    # NOT RUN: the Liberty says the cell does not switch at any corner asked for (the reason is above)
    lines += [f"FAIL {e}" for e in errs] or (["PASS"] if data["run"] else ["NOT RUN"])
    pathlib.Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(a.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if a.record:
        import recorded
        data["report"] = lines
        recorded.write("func", a.record, "fail" if errs else "pass",
                       {"corners_run": len(data["run"]), "corners_not_run": len(data["not_run"]),
                        "failures": len(errs)},
                       ([a.netlist] if a.netlist else []) + [p for p in inputs if pathlib.Path(p).exists()],
                       [a.report] + outputs, data, started=t0)
    if errs:
        sys.exit(1)


if __name__ == "__main__":
    main()
