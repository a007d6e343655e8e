"""Functional check of a SWALT cell on a netlist (meant for the Magic-extracted one) against its Verilog model.

    python3 func.py --netlist N --rundir R --report F [--cell C] [--verilog V] [--libdir D | --lib F]
                    [--jobs 2] [--vlow 0.35] [--corners c1,c2] [--timescale-dir T] [--record ITEM]
    python3 func.py --tap [--magdir M | --netlist N] --rundir R --report F [--corners ..] [--record ITEM]
    python3 func.py --timescale CORNER --netlist INV_1 --out F.json --rundir R [--record ITEM]
    python3 func.py --datasheet-corners      (cell:corner of the table below, for make)

A logic cell (cells/cells.toml), per corner: the outputs the committed Verilog model gives for every input
combination, found by SIMULATING the model with Icarus Verilog (a generated testbench applies each
combination and prints the outputs), against ngspice on the netlist: a DC operating point per combination
and a transient through every combination in a Gray-code cycle (every input rises and falls; EDGE edges,
LOAD on every output; each output sampled SAMPLE before the next change). The levels:
  - at a block corner, full swing: DC within LOGIC_DC of VDD of its rail, the transient within LOGIC_TRAN;
  - at a low-supply Liberty corner (0.2 V, 60 mV) every time is x the corner's time scale, and each level
    within LOGIC_LOW of VDD of its rail (the library's full swing), DC and transient alike, unless the
    output pin states a reduced swing (swalt_swing_low / swalt_swing_high, fractions of VDD, as the file's
    header says): then a logic 0 at most swalt_swing_low x VDD and a logic 1 at least swalt_swing_high x VDD,
    DC and transient alike;
  - at a datasheet corner (DATASHEET_CORNERS below: a corner where the cell's datasheet says it works
    but the library has no Liberty file), the time scale timescale.py's way (`--timescale`, make items
    timescale/<corner>) and the swing the table states.
The corners: the Liberty corners FUNC_CORNERS for every logic cell (the block corners and the two lowest
supplies), and DATASHEET_CORNERS for the cells that switch at no block corner. Every logic cell so
matches its model at a typical (tt) and a slow (ss) corner where it works:
  - every cell but the two below: tt_025C_1v80 and ss_100C_1v60.
  - swalt_tist_k5 is stuck at every supply from its stuck onset up (the extracted hysteresis bench,
    science/reports/hysteresis_extracted.md, `make hysteresis NETLIST=extracted [CORNER=ss]`: hysteresis
    from 51.75 mV (tt) / 57.5 mV (ss) up to 65.5 mV at both, stuck above). It works at 60 mV: tt_025C_0v06
    (a Liberty corner) and ss_025C_0v06 (a datasheet corner), 8.25 mV (tt) / 2.5 mV (ss) above the onset,
    5.5 mV below the stuck onset at both; 60 mV is the mission's aim (hysteresis at <= 60 mV) and the
    library's lowest corner. At tt_025C_0v06 the Liberty times it with a reduced swing (swalt_swing_low/high
    on X, 13 %..86 % of VDD in the file of the reduced-swing characterisation) and the model check runs at
    that swing; a file that marks it dont_use there instead gets that reason's DC test.
  - swalt_tist_k1 switches with hysteresis from 60.25 mV (tt) / 66.75 mV (ss) up to 248.25 mV (tt) /
    119.75 mV (ss), stuck above (so at every block corner and at 0.4 V). tt: tt_025C_0v20 (a Liberty
    corner, width 182.8 mV at 200 mV in the bench). ss: ss_025C_0v10, 100 mV (a datasheet corner, width
    51.0 mV in the bench): 33.25 mV above the onset and 19.75 mV below the stuck onset, the supply at which
    the bench states the width ("width at 100 mV").
  The bench runs at 27 C, the corners at 25 C. By hand at 25 C (func_dc.sp's two sweeps at the corner,
  VDD/2 crossings; not a make step): k5 tt 60 mV up 49.6 / down 8.3 mV; k5 ss 60 mV up 22.4 / down 15.8 mV
  started low and 15.2 / 11.7 mV started high (gmin 1e-15 S; at 1e-22 S both 23.0 / 10.8 mV); k1 tt 200 mV
  185.5 / 2.5 mV; k1 ss 100 mV 57.3 / 6.3 mV: hysteresis inside the supply at each. At k5 ss 60 mV the sweeps'
  high level, 41.8 mV at A = VDD (42.1 mV at 1e-22 S), lies below the 45.45 mV of the model check's operating
  point and transient: the cell has more than one high state there, and the check states the swing it reaches.

A cell the corner's Liberty marks dont_use with a swalt_noswitch reason does not switch there; the check
recorded at that corner is then the stated DC test of the reason on the extracted netlist, per arc the
reason names (its side inputs held). Each output level gets one DC sweep (func_dc.sp), the related input
run 0 -> VDD -> 0 from the rail where the level is natural (VDD -> 0 -> VDD for the other), the output set
to that level at the first point by .nodeset; the decks run without ngbehavior=hs (run_dc says why), so
every point continues from the one before and a level the cell holds stays held.
  "stuck: ..."                        both levels hold over their whole sweep (within the rule's band,
                                      the header's first "within N % of VDD");
  "stuck at O = VDD|0 once there: ..." that level holds over its whole sweep; started at the other, the
                                      output gets within the band of that level;
  "swing: O spans a to b V in the sweeps" and
    ", short of N% of V V from a rail ..." over both sweeps the output never comes within N % of VDD of
                                      each rail the stated span is short of;
    "; at the input rails its low level, w V, stays above P % of V V [and its high level, w V, stays
    below Q % of V V], so O does not cross the slew thresholds ..."
                                      the worst level of each side named, at the points where the input
                                      sits at a rail, stays short of P % of VDD from 0 V (100 - Q % from
                                      VDD) and is the stated w;
  "transition: O follows the function [at reduced swing (L%..H% of VDD)], but ... past max_transition ..."
                                      (a cell too slow to time) every arc of O: at the points where the input
                                      sits at a rail the output is at the function's level, within L % of 0 V
                                      and 100 - H % of VDD (the rule's band at full swing); the transition is a
                                      transient figure, which the independent bench (libcheck) re-simulates.
Each band a reason names must be one the file's header states; the span the sweeps give, and each w, is the
stated figure to within one unit of the last digit the reason prints (its own precision: the rounding takes
half of it).
A reason of another kind, or one that names no arc of the cell, another output, pin or supply, fails. A
claim the DC test contradicts fails. A check that cannot run fails; a func item in which no check ran at
all records the verdict 'not run' (data not_run_reason), never 'pass'.

An oscillator (cells.toml kind = "oscillator") has no function to check: at every corner of FUNC_CORNERS the
check recorded is the stated DC test of its static state. The corner's Liberty must give it no timing,
dont_use with a swalt_noswitch reason starting "oscillator:", and swalt_static, the state in which it holds
still, the table's (cells.toml static and static_output); an operating point of the extracted netlist at
that state's inputs, with no nodeset, must put the output within the rule's band (the header's first
"within N % of VDD") of the static level, or within the swing the output pin states (swalt_swing_low for
a static 0, swalt_swing_high for a static 1). Its Verilog model, simulated by Icarus, must give the static
level at the static state and toggle with the enable on (OSC_TB_TOGGLES changes at least).

swalt_inv_1 also gets the low-VDD check at VLOW (each block corner's models and temperature): DC sweep up
and down, proved against a slow triangle ramp transient; it must switch (peak gain > 1, swing stated
below) with no hysteresis.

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
from common import OPTIONS, OPTIONS_LEAK, BLOCK_CORNERS, CORNERS, CharError, header, ns, read_scale, run_all, template, \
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
# Datasheet corners: where a cell that switches at no block corner works, the library has no Liberty file
# (the docstring says why each was chosen). (cell, corner): (time scale, a logic 0 at most this % of VDD, a
# logic 1 at least this % of VDD). The corner's name gives its models, temperature and VDD as a Liberty
# corner's does. The time scale is the one `func.py --timescale` measures (timescale.py's procedure, make
# item timescale/<corner>), stated here and checked against that measurement. The swing is the one the
# corner's func run measures (`make -C characterisation func`, build/char/func/<corner>.<cell>.txt: "measured
# swing", the highest logic 0 and the lowest logic 1 of the DC points and transient samples), rounded outward
# to a whole percent (the logic 0 up, the logic 1 down): what the cell reaches, with under 1 % of VDD to spare.
#   swalt_tist_k5 ss 60 mV: the unit inverter 6.39e8 x slower than at tt 1.8 V (timescale/ss_025C_0v06) -> 1e9;
#     X 6.904 mV (11.51 %) and 45.45 mV (75.75 %) -> 12 %, 75 %. Its high level is the weak one at ss.
#   swalt_tist_k1 ss 100 mV: 3.09e8 (timescale/ss_025C_0v10) -> 5e8; X 1.412 mV (1.41 %) and 95.96 mV
#     (95.96 %) -> 2 %, 95 %.
DATASHEET_CORNERS = {
    ("swalt_tist_k5", "ss_025C_0v06"): (1e9, 12, 75),
    ("swalt_tist_k1", "ss_025C_0v10"): (5e8, 2, 95),
}
# The stated DC test of a no-switch reason (func_dc.sp): DC_STEPS points a leg, as char.py's operating range
DC_STEPS = 200
# An oscillator's model in Icarus: the enable on for OSC_TB_HALVES of its HALF_PERIOD_NS (the model's own
# parameter, as the committed file sets it), in which the output must change OSC_TB_TOGGLES times at least (a
# half of slack for where the count starts), then back at the static state, where it must be the static level.
OSC_TB_HALVES = 10
OSC_TB_TOGGLES = 8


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
def gate_logic(corner, vdd, points, swing=None):
    """points: (kind "DC" or "transient", label, measured V, logic value the model gives[, output]). Each
    within LOGIC_DC (DC) / LOGIC_TRAN (transient) of VDD of that rail, either side; LOGIC_LOW at a
    low-supply corner. swing {output: (low V, high V)}: the swing stated for that output at the corner (a
    pin's swalt_swing_low/high, or DATASHEET_CORNERS'), DC and transient alike: a logic 0 within `low` of
    0 V, a logic 1 within VDD - `high` of VDD, either side."""
    lim = {"DC": LOGIC_DC, "transient": LOGIC_TRAN} if corner in BLOCK_CORNERS else \
        {"DC": LOGIC_LOW, "transient": LOGIC_LOW}
    errs = []
    for kind, label, v, want, *out in points:
        stated = (swing or {}).get(out[0]) if out else None
        if stated is not None:
            if abs(v - want * vdd) > (stated[0] if want == 0 else vdd - stated[1]):
                errs.append(f"{corner}: logic: {kind} {label} = {v:.4g} V, the model gives {want}; the stated "
                            f"swing {stated[0]:.4g}..{stated[1]:.4g} V")
        elif abs(v - want * vdd) > lim[kind] * vdd:
            errs.append(f"{corner}: logic: {kind} {label} = {v:.4g} V, the model gives {want}")
    return errs


def swing_of(vdd, low_pct, high_pct):
    """A stated swing in % of VDD -> (low V, high V); a logic 0 below a logic 1, either inside the supply."""
    if not 0 <= low_pct < 50 < high_pct <= 100:
        raise CharError(f"stated swing {low_pct} % .. {high_pct} % of VDD: a logic 0 at most, a logic 1 at least, "
                        "each on its side of VDD/2")
    return low_pct / 100 * vdd, high_pct / 100 * vdd


def measured_swing(points):
    """{output: (highest logic 0, lowest logic 1)} of (kind, label, V, logic value, output) points; None for
    a level no point has."""
    out = {}
    for _, _, v, want, o in points:
        lo, hi = out.get(o, (None, None))
        if want == 0:
            lo = v if lo is None else max(lo, v)
        else:
            hi = v if hi is None else min(hi, v)
        out[o] = (lo, hi)
    return out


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


def corner_spec(name):
    """(model section, temperature C, VDD V) from a corner's name, as the Liberty corners are named
    (tt_025C_1v80, ff_n40C_1v95, ss_025C_0v06)."""
    m = re.fullmatch(r"(tt|ss|ff|sf|fs)_(n\d\d|\d{3})C_(\d)v(\d\d)", name)
    if not m:
        raise CharError(f"corner {name!r}: not a corner name (<models>_<temperature>C_<V>v<decimals>)")
    model, temp, vi, vf = m.groups()
    return model, -float(temp[1:]) if temp[0] == "n" else float(temp), float(f"{vi}.{vf}")


def datasheet_corners(cell):
    return [c for (n, c) in DATASHEET_CORNERS if n == cell]


class known_corners:
    """The datasheet corners `corners` added to common.CORNERS for as long as the block runs, so the
    shared deck header, tran_options and timescale.py see them as they see a Liberty corner."""

    def __init__(self, corners):
        self.added = {c: corner_spec(c) for c in corners if c not in CORNERS}

    def __enter__(self):
        CORNERS.update(self.added)

    def __exit__(self, *exc):
        for c in self.added:
            CORNERS.pop(c, None)


# ---------------------------------------------------------------- what a Liberty file states
def lib_cell(lib_path, cell):
    (g,) = libparse.load(lib_path).groups
    found = g.find("cell", cell)
    if len(found) != 1:
        raise CharError(f"{lib_path}: {len(found)} cells {cell}")
    return g, found[0]


def stated_bands(lib_path):
    """(the operating-range rule's band, every band the file's header names), fractions of VDD. The header
    (the comment that opens the file) states the rule: a cell switches when its output comes "within N % of
    VDD of each rail"; the first such N is the rule's band (a level holds while it stays inside it)."""
    head = header_text(lib_path)
    if not head:
        raise CharError(f"{lib_path}: no header comment: the operating range's band is not stated")
    rule = re.search(r"within (\d+(?:\.\d+)?) ?% of VDD", head)
    if not rule:
        raise CharError(f"{lib_path}: the header states no band of the operating range (\"within N % of VDD\")")
    bands = {float(x) / 100 for x in re.findall(r"(\d+(?:\.\d+)?) ?% of VDD", head)}
    return float(rule.group(1)) / 100, bands


def header_text(lib_path):
    """The comment that opens a Liberty file, on one line."""
    m = re.match(r"\s*/\*(.*?)\*/", pathlib.Path(lib_path).read_text(), re.S)
    return re.sub(r"\s*\n\s*\*?\s*", " ", m.group(1)) if m else ""


def pin_swing(lib_path, cell, vdd):
    """{output: (low V, high V)}: the reduced swing the file states on an output pin of a timed cell
    (swalt_swing_low and swalt_swing_high, fractions of VDD, as the file's header must say); {} where it
    states none. Half a pair, an input pin, a figure that is no fraction on its side of one half, or a
    file whose header does not state the unit is an error."""
    g, c = lib_cell(lib_path, cell.name)
    out = {}
    for pin in c.find("pin"):
        attrs = dict(pin.attrs)
        lo, hi = attrs.get("swalt_swing_low"), attrs.get("swalt_swing_high")
        if lo is None and hi is None:
            continue
        name = pin.args[0] if pin.args else "?"
        if lo is None or hi is None:
            raise CharError(f"{lib_path}: {cell.name} pin {name}: swalt_swing_low {lo!r}, swalt_swing_high {hi!r}: "
                            "a swing needs both")
        if name not in cell.outputs:
            raise CharError(f"{lib_path}: {cell.name} pin {name}: a stated swing on a pin that is no output")
        if not re.search(r"swalt_swing_low and swalt_swing_high \(fractions of VDD\)", header_text(lib_path)):
            raise CharError(f"{lib_path}: the header does not state swalt_swing_low/high's unit (\"swalt_swing_low "
                            "and swalt_swing_high (fractions of VDD)\")")
        try:
            lo, hi = float(lo), float(hi)
        except ValueError:
            raise CharError(f"{lib_path}: {cell.name} pin {name}: swing {lo!r}..{hi!r} is no number") from None
        if not 0 <= lo < 0.5 < hi <= 1:
            raise CharError(f"{lib_path}: {cell.name} pin {name}: swing {lo:g}..{hi:g} of VDD: a logic 0 at most, a "
                            "logic 1 at least, fractions of VDD each on its side of one half")
        out[name] = (lo * vdd, hi * vdd)
    return out


# ---------------------------------------------------------------- a no-switch reason and its DC test
def cell_arcs(cell):
    """{name: (related input, output, side state)}: every input -> output arc with each side state that
    lets it through, named as the Liberty's reasons name them: "A->Y", or "A->Y (B)", "A->Y (!B)" where
    the arc has side inputs (the side state in the inputs' order, joined by &)."""
    out = {}
    for o in cell.outputs:
        for rel in cell.inputs:
            others = [p for p in cell.inputs if p != rel]
            for m in range(1 << len(others)):
                side = {p: (m >> (len(others) - 1 - b)) & 1 for b, p in enumerate(others)}
                f = [celltable.evaluate(cell.functions[o], dict(side, **{rel: v})) for v in (0, 1)]
                if f[0] != f[1]:
                    text = "&".join(p if v else f"!{p}" for p, v in side.items())
                    out[f"{rel}->{o}" + (f" ({text})" if text else "")] = (rel, o, side)
    return out


ARC_PREFIX = r"\w+->\w+(?: \([!&\w]+\))?: "


def top_level_parts(text):
    """`text` split where "; " outside parentheses starts another arc's reason ("B->Y (A): ...") or another
    output's ("transition: ..."): the figures in parentheses hold "; ", and so does one wording of a swing
    reason."""
    parts, depth, start = [], 0, 0
    for k, ch in enumerate(text):
        depth += {"(": 1, ")": -1}.get(ch, 0)
        if depth == 0 and text.startswith("; ", k) and re.match(ARC_PREFIX + "|transition: ", text[k + 2:]):
            parts.append(text[start:k])
            start = k + 2
    return parts + [text[start:]]


def groups_only(tail):
    """True when `tail` is nothing or parenthesised groups alone (" (a) (b)"), each closed where it ends:
    the figures a reason adds, and no further claim after them."""
    depth, k = 0, 0
    while k < len(tail):
        if depth == 0:
            if not tail.startswith(" (", k):
                return False
            k += 1
        depth += {"(": 1, ")": -1}.get(tail[k], 0)
        if depth < 0:
            return False
        k += 1
    return depth == 0


_N = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def same_supply(text, vdd):
    return f"{float(text):g}" == f"{vdd:g}"


def _band(x):
    return round(x, 9)


def swing_claim(rest, what, out, vdd, bands, span):
    """What a "swing" reason says beyond its span, in either of the characteriser's wordings:
      ", short of N% of V V from a rail ...": over the whole sweeps the output never comes within N % of VDD
        of each rail the span is short of -> {band};
      "; at the input rails its low level, w V, stays above P % of V V [and its high level, w V, stays below
        Q % of V V], so O does not cross the slew thresholds ...": the worst level of each side named, read at
        the input rails, stays short of the band (P %, 100 - Q %) -> {rails: [{level, w, digit, band}]}.
    Each band must be one the file's header states."""
    def stated(band, pct):
        if _band(band) not in {_band(b) for b in bands}:
            raise CharError(f"{what}: a band of {pct} % of VDD, which the file's header does not state "
                            f"({', '.join(f'{b:.0%}' for b in sorted(bands))})")
        return _band(band)
    if m := re.fullmatch(rf", short of ({_N}) ?% of ({_N}) V from a rail(.*)", rest, re.S):
        pct, v, tail = m.groups()
        if not same_supply(v, vdd) or not groups_only(tail):
            raise CharError(f"{what}: garbled (VDD {vdd:g} V)")
        band = stated(float(pct) / 100, pct)
        if not (span[0] > band * vdd or span[1] < (1 - band) * vdd):
            raise CharError(f"{what}: garbled: the stated span reaches within {pct} % of VDD of both rails")
        return {"band": band}
    m = re.fullmatch(r"; at the input rails (.*?), so (\w+) does not cross the slew thresholds(.*)", rest, re.S)
    if not m or m.group(2) != out or not groups_only(m.group(3)):
        raise CharError(f"{what}: not a reason of a kind the DC test knows (a swing short of a stated band)")
    rails = []
    for part in m.group(1).split(" and "):
        r = re.fullmatch(rf"its (low|high) level, ({_N}) V, stays (above|below) ({_N}) ?% of ({_N}) V", part)
        if not r or (r.group(1), r.group(3)) not in (("low", "above"), ("high", "below")) or \
                not same_supply(r.group(5), vdd):
            raise CharError(f"{what}: garbled ({part!r}: its low level stays above, its high level below, a % of "
                            f"{vdd:g} V)")
        level, w, pct = int(r.group(1) == "high"), float(r.group(2)), float(r.group(4))
        band = stated(1 - pct / 100 if level else pct / 100, f"{100 - pct:g}" if level else r.group(4))
        if not (w > band * vdd if level == 0 else w < (1 - band) * vdd) or any(x["level"] == level for x in rails):
            raise CharError(f"{what}: garbled ({part!r})")
        rails.append({"level": level, "w": w, "digit": last_digit(r.group(2)), "band": band})
    return {"rails": rails}


def transition_claims(part, cell, vdd, bands, arcs):
    """A "transition:" reason: the output switches (at full swing, or at the reduced swing it states) but is
    too slow to be timed within max_transition. Its claim on the levels is the DC test's, for every arc of
    that output: {kind "transition", swing (low, high) fractions of VDD or None for the full swing}. The
    transition itself is a transient figure: the independent bench (libcheck) re-simulates it."""
    m = re.fullmatch(rf"transition: (\w+) follows the function(?: at reduced swing \(({_N})%\.\.({_N})% of VDD\))?, "
                     rf"but with the input at max_transition ({_N}) ns its slowest transition at the smallest load "
                     rf"index, ({_N}) pF, is ({_N}) ns, past max_transition: no load keeps it within(.*)", part, re.S)
    what = f"swalt_noswitch of {cell.name}: {part!r}"
    if not m:
        raise CharError(f"{what}: not a reason of a kind the DC test knows (transition: O follows the function ...)")
    out, lo, hi, mt, _, tr, tail = m.groups()
    if out not in cell.outputs or not float(tr) > float(mt) or not groups_only(tail):
        raise CharError(f"{what}: garbled (an output of {cell.name}, a transition past max_transition)")
    swing = None
    if lo is not None:
        swing = (float(lo) / 100, float(hi) / 100)
        if not 0 <= swing[0] < 0.5 < swing[1] <= 1 or \
                not max(swing[0], 1 - swing[1]) <= max(_band(b) for b in bands) + 1e-9:
            raise CharError(f"{what}: garbled: a swing {lo}%..{hi}% of VDD within no band the header states "
                            f"({', '.join(f'{b:.0%}' for b in sorted(bands))})")
    return [dict(arc=name, rel=rel, out=o, side=side, text=part, kind="transition", swing=swing)
            for name, (rel, o, side) in arcs.items() if o == out]


def parse_reason(reason, cell, vdd, bands):
    """The claims of a swalt_noswitch reason: [{arc, rel, out, side, kind, level | band, span}], one per
    arc it names. `bands`: the file's stated_bands(). A reason func cannot test is an error."""
    arcs = cell_arcs(cell)
    claims, seen = [], set()
    for part in top_level_parts(reason.strip()):
        if part.startswith("transition: "):
            for c in transition_claims(part, cell, vdd, bands, arcs):
                if c["arc"] in seen:
                    raise CharError(f"swalt_noswitch names the arc {c['arc']} twice")
                seen.add(c["arc"])
                claims.append(c)
            continue
        m = re.fullmatch(r"(\w+->\w+(?: \([!&\w]+\))?): (.*)", part, re.S)
        if m:
            name, body = m.groups()
            if name not in arcs:
                raise CharError(f"swalt_noswitch names the arc {name!r}, no arc of {cell.name} ({', '.join(arcs)})")
        elif len(arcs) == 1:
            (name,), body = list(arcs), part
        else:
            raise CharError(f"swalt_noswitch {part!r} names no arc of {cell.name} ({', '.join(arcs)})")
        if name in seen:
            raise CharError(f"swalt_noswitch names the arc {name} twice")
        seen.add(name)
        rel, out, side = arcs[name]
        c = dict(arc=name, rel=rel, out=out, side=side, text=body)
        what = f"swalt_noswitch of {cell.name}, {name}: {body!r}"
        if m := re.fullmatch(rf"stuck at (\w+) = (VDD|0) once there: the (up|down) threshold lies past the "
                             rf"({_N}) V rail(.*)", body, re.S):
            pin, lvl, way, rail, tail = m.groups()
            level = 1 if lvl == "VDD" else 0
            if pin != out or way != ("down" if level else "up") or not same_supply(rail, 0.0 if level else vdd) \
                    or not groups_only(tail):
                raise CharError(f"{what}: garbled (the output {out}; stuck at VDD: the down threshold past the 0 V "
                                f"rail; stuck at 0: the up threshold past the {vdd:g} V rail; figures in parentheses)")
            c.update(kind="stuck at", level=level)
        elif m := re.fullmatch(rf"stuck: window wider than the supply, (.+?) at ({_N}) V: both levels of (\w+) hold "
                               rf"for every (\w+) from 0 to ({_N}) V(.*)", body, re.S):
            _, v1, pin, inp, v2, tail = m.groups()
            if pin != out or inp != rel or not same_supply(v1, vdd) or not same_supply(v2, vdd) or \
                    not groups_only(tail):
                raise CharError(f"{what}: garbled (names another pin or supply than {rel}->{out} at {vdd:g} V, or "
                                "more than figures in parentheses)")
            c.update(kind="stuck")
        elif m := re.fullmatch(rf"swing: (\w+) spans ({_N}) to ({_N}) V in the sweeps(.*)", body, re.S):
            pin, lo_t, hi_t, rest = m.groups()
            lo, hi = float(lo_t), float(hi_t)
            if pin != out or not lo <= hi:
                raise CharError(f"{what}: garbled (the output {out}, a span low to high)")
            c.update(kind="swing", span=(lo, hi), digit=(last_digit(lo_t), last_digit(hi_t)))
            c.update(swing_claim(rest, what, out, vdd, bands, (lo, hi)))
        else:
            raise CharError(f"{what}: not a reason of a kind the DC test knows (stuck, stuck at, swing, transition)")
        claims.append(c)
    return claims


def leaves(rows, level, vdd, band):
    """The first (input, output) of a sweep at which the output is further than band x VDD from `level`."""
    return next(((x, y) for x, y in rows if abs(y - level * vdd) > band * vdd), None)


def _lvl(level):
    return "VDD" if level else "0"


def gate_stuck(corner, tag, vdd, band, runs):
    """"stuck": runs {level: (input, output) rows of the sweep started at that level}: each level holds,
    the output within band x VDD of it at every point."""
    errs = []
    for level, rows in sorted(runs.items()):
        p = leaves(rows, level, vdd, band)
        if p:
            errs.append(f"{corner}: DC test {tag}: 'stuck' contradicted: started at {_lvl(level)}, the output "
                        f"leaves {band:.0%} of VDD of it at input {p[0]:.4g} V ({p[1]:.4g} V)")
    return errs


def gate_stuck_at(corner, tag, vdd, band, level, runs):
    """"stuck at `level` once there": that level holds over the whole sweep; the other does not: started
    there, the output comes within band x VDD of `level` somewhere (it gets there, not merely away)."""
    errs = []
    p = leaves(runs[level], level, vdd, band)
    if p:
        errs.append(f"{corner}: DC test {tag}: 'stuck at {_lvl(level)}' contradicted: started there, the output "
                    f"leaves {band:.0%} of VDD of it at input {p[0]:.4g} V ({p[1]:.4g} V)")
    if not any(abs(y - level * vdd) <= band * vdd for _, y in runs[1 - level]):
        errs.append(f"{corner}: DC test {tag}: 'stuck at {_lvl(level)}' contradicted: started at {_lvl(1 - level)}, "
                    f"the output never comes within {band:.0%} of VDD of {_lvl(level)}")
    return errs


def last_digit(text):
    """One unit of the last digit a number is printed to: '0.00621' -> 1e-05, '5.3e-2' -> 0.001."""
    import decimal
    return float(decimal.Decimal(1).scaleb(decimal.Decimal(text).as_tuple().exponent))


def gate_short(corner, tag, vdd, band, span, digit, rows):
    """"swing": over every point of the sweeps the output never comes within band x VDD of each rail the
    stated span is short of, and the sweeps' span is the stated one to within `digit` (one unit of the last
    digit the reason prints each end to)."""
    ys = [y for _, y in rows]
    lo, hi = min(ys), max(ys)
    errs = []
    if span[0] > band * vdd and not lo > band * vdd:
        errs.append(f"{corner}: DC test {tag}: 'swing' contradicted: the output reaches {lo:.4g} V, within "
                    f"{band:.0%} of VDD of 0")
    if span[1] < (1 - band) * vdd and not hi < (1 - band) * vdd:
        errs.append(f"{corner}: DC test {tag}: 'swing' contradicted: the output reaches {hi:.4g} V, within "
                    f"{band:.0%} of VDD of VDD")
    return errs + gate_span(corner, tag, span, digit, rows)


def gate_span(corner, tag, span, digit, rows):
    """The sweeps' span (every point) is the stated one to within `digit`, one unit of each end's last
    printed digit."""
    ys = [y for _, y in rows]
    lo, hi = min(ys), max(ys)
    if abs(lo - span[0]) > digit[0] or abs(hi - span[1]) > digit[1]:
        return [f"{corner}: DC test {tag}: the output spans {lo:.6g} to {hi:.6g} V, the reason states "
                f"{span[0]:g} to {span[1]:g} V (each to within {digit[0]:g} / {digit[1]:g} V, its last digit)"]
    return []


def gate_rails(corner, tag, vdd, rails, points):
    """A swing reason's levels at the input rails: points (logic level, output V) of the sweeps where the
    input is at a rail; per stated side, the worst level (farthest from its rail) stays short of its band
    and is the stated one to within its last printed digit."""
    errs = []
    for r in rails:
        ys = [y for lvl, y in points if lvl == r["level"]]
        if not ys:
            errs.append(f"{corner}: DC test {tag}: no point at the input rails gives the {_lvl(r['level'])} level")
            continue
        w = max(ys, key=lambda y: abs(y - r["level"] * vdd))
        name = "high" if r["level"] else "low"
        if abs(w - r["level"] * vdd) <= r["band"] * vdd:
            errs.append(f"{corner}: DC test {tag}: 'swing' contradicted: the {name} level at the input rails reaches "
                        f"{w:.4g} V, within {r['band']:.0%} of VDD of {_lvl(r['level'])}")
        if abs(w - r["w"]) > r["digit"]:
            errs.append(f"{corner}: DC test {tag}: the {name} level at the input rails is {w:.6g} V, the reason states "
                        f"{r['w']:g} V (to within {r['digit']:g} V, its last digit)")
    return errs


def gate_follows(corner, tag, vdd, swing, points):
    """"transition: O follows the function [at reduced swing (L%..H% of VDD)]": at every point of the sweeps
    where the input sits at a rail the output is at the function's level, a low level within swing[0] x VDD
    of 0 V and a high level within (1 - swing[1]) x VDD of VDD."""
    errs = []
    for lvl, y in points:
        lim = swing[0] if lvl == 0 else 1 - swing[1]
        if abs(y - lvl * vdd) > lim * vdd:
            errs.append(f"{corner}: DC test {tag}: 'follows the function' contradicted: at an input rail the output is "
                        f"{y:.4g} V where the function gives {_lvl(lvl)}, past {lim:.0%} of VDD from it")
    if {lvl for lvl, _ in points} != {0, 1}:
        errs.append(f"{corner}: DC test {tag}: the sweeps hold no point at an input rail for each level")
    return errs


def gate_sweep(corner, tag, vdd, start, rows):
    """A DC test's sweep ran whole: 2 x DC_STEPS + 1 points, the input at `start` (0/1), the other rail and
    back at its first, middle and last point."""
    n = 2 * DC_STEPS + 1
    if len(rows) != n:
        return [f"{corner}: DC test {tag}: the sweep from {_lvl(start)} has {len(rows)} points, expected {n}"]
    want = ((0, start), (DC_STEPS, 1 - start), (n - 1, start))
    if any(abs(rows[k][0] - v * vdd) > vdd / DC_STEPS / 2 for k, v in want):
        return [f"{corner}: DC test {tag}: the sweep from {_lvl(start)} runs " + " -> ".join(
            f"{rows[k][0]:.4g}" for k, _ in want) + f" V, expected {_lvl(start)} -> {_lvl(1 - start)} -> {_lvl(start)}"]
    return []


# The DC test's decks run without ngbehavior=hs, as science/hysteresis.py runs its sweeps: under hs ngspice
# solves every point of a DC sweep afresh from the .nodeset (dctrcurv.c: `if (newcompat.hs) CKTop(...
# MODEINITJCT ...)`), so a sweep never holds a level by continuation. Seen here: swalt_tist_k5 at ss 25 C
# 60 mV under hsa, swept up from A = 0 with no nodeset, jumped high at A = 10.2 mV, where the high level
# first exists, though the low level holds up to 30.2 mV; with the nodeset at 0 it then fell back low at
# 30.0 mV on the way down. Without hs each point starts from the one before (a fresh operating point, from
# the nodeset, only where that does not converge), and the sweeps jump at the folds alone.
DC_SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"


def run_dc(rundir, deck):
    """Run one DC-test deck in its folder (DC_SPICEINIT); fails on an exit status, an error line or no
    sweep file, as common.run_deck does for the other decks."""
    common.run_ngspice(rundir, deck, DC_SPICEINIT, writes=("sweep.txt",))


def run_dc_all(jobs, workers):
    import concurrent.futures
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, int(workers))) as ex:
        for f in [ex.submit(run_dc, d, deck) for d, deck, _ in jobs.values()]:
            f.result()


def dc_dir(rundir, corner, claim, start):
    safe = re.sub(r"\W+", "_", claim["arc"]).strip("_")
    return pathlib.Path(rundir) / corner / f"dc_{safe}_from_{_lvl(start).lower()}"


def dc_jobs(corner, cell, netlist, ports, rundir, claim):
    """The two sweeps of a claim's arc: the related input 0 -> VDD -> 0 and VDD -> 0 -> VDD, the side
    inputs at their state, the output starting at the level the function gives at the first point."""
    _, _, vdd = CORNERS[corner]
    rel, out, side = claim["rel"], claim["out"], claim["side"]
    jobs = {}
    for start in (0, 1):
        conn = {p: ("vp" if v else "0") for p, v in side.items()}
        conn.update({o: f"nc_{o.lower()}" for o in cell.outputs}, **{rel: "in", out: "out"})
        level = celltable.evaluate(cell.functions[out], dict(side, **{rel: start}))
        shape = f"{vdd:g} * (1 - abs(v(t) - 1))" if start == 0 else f"{vdd:g} * abs(v(t) - 1)"
        deck = template("func_dc.sp", header=header(corner, netlist, f"DC test {cell.name} {claim['arc']} {corner}"),
                        cell=cell.name, arc=claim["arc"], claim=claim["text"], rel=rel, out=out, vdd=f"{vdd:g}",
                        path=" -> ".join(_lvl(x) for x in (start, 1 - start, start)), shape=shape,
                        inst=instance("x", cell, ports, conn), start=f"{level * vdd:g}", level=_lvl(level),
                        step=f"{1 / DC_STEPS:g}")
        jobs[("dc", corner, claim["arc"], start)] = (dc_dir(rundir, corner, claim, start), deck, [])
    return jobs


def rail_points(cell, claim, vdd, runs):
    """(logic level the function gives, output V) at every point of the sweeps where the input sits at a rail."""
    level = {v: celltable.evaluate(cell.functions[claim["out"]], dict(claim["side"], **{claim["rel"]: v}))
             for v in (0, 1)}
    return [(level[v], y) for rows in runs.values() for x, y in rows for v in (0, 1)
            if abs(x - v * vdd) <= vdd / DC_STEPS / 2]


def judge_dc(corner, cell, claim, rundir, lines):
    """The claim against its two sweeps; -> (errors, figures for the record)."""
    _, _, vdd = CORNERS[corner]
    tag = claim["arc"]
    runs, errs, figs = {}, [], {"kind": claim["kind"], "claim": claim["text"]}
    for start in (0, 1):
        rows = [(r[1], r[2]) for r in read_wrdata(dc_dir(rundir, corner, claim, start) / "sweep.txt") if len(r) >= 3]
        errs += gate_sweep(corner, tag, vdd, start, rows)
        level = celltable.evaluate(cell.functions[claim["out"]], dict(claim["side"], **{claim["rel"]: start}))
        runs[level] = rows
    if errs:
        return errs, figs
    band = claim.get("band", claim["rule_band"])
    for level, rows in sorted(runs.items()):
        ys = [y for _, y in rows]
        p = leaves(rows, level, vdd, band)
        figs[f"from_{_lvl(level)}"] = {"min": min(ys), "max": max(ys), "leaves_at": p and list(p)}
        lines.append(f"{corner} DC test {tag}: started at {claim['out']} = {_lvl(level)}, {claim['out']} spans "
                     f"{min(ys):.4g}..{max(ys):.4g} V over {claim['rel']} 0..{vdd:g} V and back; "
                     + (f"leaves {band:.0%} of VDD of {_lvl(level)} at {claim['rel']} = {p[0]:.4g} V ({p[1]:.4g} V)"
                        if p else f"holds {_lvl(level)} (within {band:.0%} of VDD) throughout"))
    if claim["kind"] == "stuck":
        errs = gate_stuck(corner, tag, vdd, band, runs)
    elif claim["kind"] == "stuck at":
        errs = gate_stuck_at(corner, tag, vdd, band, claim["level"], runs)
    elif claim["kind"] == "transition":
        pts = rail_points(cell, claim, vdd, runs)
        swing = claim["swing"] or (claim["rule_band"], 1 - claim["rule_band"])
        figs["rails"] = {_lvl(l): max((y for lv, y in pts if lv == l), key=lambda y: abs(y - l * vdd), default=None)
                         for l in (0, 1)}
        figs["swing"] = list(swing)
        errs = gate_follows(corner, tag, vdd, swing, pts)
        lines.append(f"{corner} DC test {tag}: the levels at the input rails, {figs['rails']['0']:.4g} V low and "
                     f"{figs['rails']['VDD']:.4g} V high, against {swing[0]:.0%}..{swing[1]:.0%} of VDD; the transition "
                     "the reason states is a transient figure, the independent bench's (libcheck)")
    elif "rails" in claim:
        pts = rail_points(cell, claim, vdd, runs)
        figs["rails"] = {_lvl(l): max((y for lv, y in pts if lv == l), key=lambda y: abs(y - l * vdd), default=None)
                         for l in (0, 1)}
        errs = gate_span(corner, tag, claim["span"], claim["digit"], runs[0] + runs[1]) + \
            gate_rails(corner, tag, vdd, claim["rails"], pts)
    else:
        errs = gate_short(corner, tag, vdd, band, claim["span"], claim["digit"], runs[0] + runs[1])
    figs["band"] = band
    lines.append(f"{corner} DC test {tag} ({claim['kind']}): " + ("the claim stands" if not errs else "CONTRADICTED"))
    return errs, figs


def icarus(workdir, tb, verilog, name):
    """Compile and run the testbench `tb` (module swalt_func_tb) with the models in `verilog`, in
    `workdir` (each tool's output kept beside it); the finished vvp run, or CharError naming the tool."""
    (workdir / "tb.v").write_text(tb)
    for cmd in (["iverilog", "-gspecify", "-o", "tb.vvp", "-s", "swalt_func_tb", "tb.v",
                 str(pathlib.Path(verilog).resolve())], ["vvp", "-n", "tb.vvp"]):
        p = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True)
        (workdir / f"{cmd[0]}.out").write_text(p.stdout + p.stderr)
        if p.returncode != 0:
            raise CharError(f"{cmd[0]} on the model of {name}: exit {p.returncode}: "
                            f"{(p.stdout + p.stderr).strip()[-300:]}")
    return p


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
    p = icarus(workdir, tb, verilog, cell.name)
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


def judge_logic(corner, points, r, want, lines, swing=None):
    """points of logic_job, r its measurements, want {combination: {output: 0/1}} of the model; swing the
    stated {output: (low V, high V)} at the corner (None or {}: the full swing of gate_logic)."""
    _, _, vdd = CORNERS[corner]
    pts = [(kind, lab, r[name], want[k][o], o) for kind, lab, name, k, o in points]
    for kind in ("DC", "transient"):
        lines.append(f"{corner} {vdd:g} V {kind}: " + "; ".join(
            f"{lab} = {v:.4g} V (model {w})" for knd, lab, v, w, _ in pts if knd == kind))
    got = measured_swing(pts)
    lines.append(f"{corner}: measured swing: " + "; ".join(
        f"{o}: logic 0 at most {lo:.4g} V ({lo / vdd:.2%} of VDD), logic 1 at least {hi:.4g} V ({hi / vdd:.2%})"
        for o, (lo, hi) in sorted(got.items())))
    return gate_logic(corner, vdd, pts, swing), got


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


def plan_corner(a, cell, c, libs, lines, data):
    """What runs at corner c: ("logic", stated swing or {}) or ("dc", claims)."""
    _, _, vdd = CORNERS[c]
    if c not in libs:
        scale, lo, hi = DATASHEET_CORNERS[(cell.name, c)]
        swing = {o: swing_of(vdd, lo, hi) for o in cell.outputs}
        measured = time_scale(a, c)
        if measured != scale:
            raise CharError(f"{c}: the time scale measured is {measured:g} (timescale/{c}), DATASHEET_CORNERS "
                            f"states {scale!r}")
        lines.append(f"{c}: a datasheet corner of {cell.name} (no Liberty file): the transient's times x {scale:g} "
                     f"(its time scale), the swing DATASHEET_CORNERS states: a logic 0 at most {lo} % of VDD "
                     f"({lo * vdd / 100:.4g} V), a logic 1 at least {hi} % ({hi * vdd / 100:.4g} V)")
        data["swing"][c] = {o: list(v) for o, v in swing.items()}
        return "logic", swing
    reason = noswitch(libs[c], cell.name)
    if reason is not None:
        rule, bands = stated_bands(libs[c])
        claims = parse_reason(reason, cell, vdd, bands)
        for cl in claims:
            cl["rule_band"] = rule
        lines.append(f"{c}: {libs[c].name} marks {cell.name} dont_use, it does not switch there: {reason}")
        lines.append(f"{c}: the check recorded here is the reason's DC test on the netlist: " + "; ".join(
            f"{cl['arc']}: {cl['kind']}" for cl in claims))
        return "dc", claims
    swing = pin_swing(libs[c], cell, vdd)
    if c not in BLOCK_CORNERS:
        lines.append(f"{c}: a low-supply corner: the transient's times x {time_scale(a, c):g} (its time scale) and "
                     + (f"every level within {LOGIC_LOW:.0%} of VDD of its rail (swing {LOGIC_LOW:.0%} of VDD, the "
                        "library's stated swing)" if not swing else "the levels at the swing the Liberty states"))
    if swing:
        lines.append(f"{c}: {libs[c].name} states a reduced swing: " + "; ".join(
            f"{o}: a logic 0 at most {lo:.4g} V ({lo / vdd:.2%} of VDD), a logic 1 at least {hi:.4g} V ({hi / vdd:.2%})"
            for o, (lo, hi) in sorted(swing.items())) + " (swalt_swing_low/high), DC and transient alike")
        data["swing"][c] = {o: list(v) for o, v in swing.items()}
    return "logic", swing


def check_cell(a, cell, corners, libs, lines, data):
    """The check of one cell at `corners` ({corner: Liberty file} for the Liberty ones; the others are its
    datasheet corners): the logic check, or the DC test of a no-switch reason. Returns errors, fills report
    lines and record data."""
    errs, jobs, pts, run, tests = [], {}, {}, {}, {}
    for c in corners:
        kind, what = plan_corner(a, cell, c, libs, lines, data)
        (run if kind == "logic" else tests)[c] = what
    ports = common.subckt_ports(a.netlist, cell.name, cell.ports)
    for c, claims in tests.items():
        for cl in claims:
            jobs.update(dc_jobs(c, cell, a.netlist, ports, a.rundir, cl))
    if run:
        seq = gray_cycle(len(cell.inputs))
        want = model_outputs(a.verilog, cell, pathlib.Path(a.rundir) / "verilog", seq)
        data["model"] = {label(cell.inputs, k): want[k] for k in sorted(want)}
        lines.append(f"model {cell.name} ({a.verilog}, Icarus): " + "; ".join(
            f"{label(cell.inputs, k)} -> " + " ".join(f"{o}={v}" for o, v in want[k].items())
            for k in sorted(want)))
    lowvdd = cell.name in LOWVDD_CELLS
    for c in run:
        jobs[("logic", c)], pts[c] = logic_job(c, cell, a.netlist, ports, a.rundir, seq, time_scale(a, c))
        if lowvdd and c in BLOCK_CORNERS:
            for m, job in lowvdd_jobs(c, cell, a.netlist, ports, a.rundir, a.vlow).items():
                jobs[("lowvdd", m, c)] = job
    dc = {k: v for k, v in jobs.items() if k[0] == "dc"}
    res = run_all({k: v for k, v in jobs.items() if k[0] != "dc"}, a.jobs)
    run_dc_all(dc, a.jobs)
    for c, swing in run.items():
        e, got = judge_logic(c, pts[c], res[("logic", c)], want, lines, swing)
        errs += e
        data["measured"][c] = res[("logic", c)]
        data["swing_measured"][c] = {o: list(v) for o, v in got.items()}
        if lowvdd and c in BLOCK_CORNERS:
            errs += judge_lowvdd(c, a.rundir, a.vlow, lines)
    for c, claims in tests.items():
        data["dc_test"][c] = {}
        for cl in claims:
            e, figs = judge_dc(c, cell, cl, a.rundir, lines)
            errs += e
            data["dc_test"][c][cl["arc"]] = figs
    data["run"] = list(run)
    return errs


# ---------------------------------------------------------------- an oscillator
def osc_static(lib_path, cell):
    """What a Liberty file states of an oscillator: -> (swalt_static as {pin: level}, the swing its output
    states for the static level {attribute: fraction} ({} at full swing)). The cell must be dont_use with a
    reason starting 'oscillator:', have no timing and no internal power, no function on its output, and a
    swalt_static that fixes every input and the output to the table's static state; anything else fails."""
    _, c = lib_cell(lib_path, cell.name)
    attrs = dict(c.attrs)
    errs = []
    if attrs.get("dont_use") != "true" or not str(attrs.get("swalt_noswitch", "")).startswith("oscillator:"):
        errs.append(f"dont_use {attrs.get('dont_use')!r} and swalt_noswitch {attrs.get('swalt_noswitch')!r}: an "
                    "oscillator is dont_use with a reason starting 'oscillator:'")
    for pin in c.find("pin"):
        if pin.find("timing") or pin.find("internal_power"):
            errs.append(f"pin {pin.args[0]} has timing or internal power: an oscillator has no arcs")
        if any(n == "function" for n, _ in pin.attrs):
            errs.append(f"pin {pin.args[0]} has a function: an oscillator's output is an unclocked source")
    text = attrs.get("swalt_static")
    pins = cell.inputs + cell.outputs
    state = None
    if not isinstance(text, str):
        errs.append(f"swalt_static {text!r}: the static state is not stated")
    else:
        try:
            got = [st for st in (dict(zip(pins, (k >> (len(pins) - 1 - b) & 1 for b in range(len(pins)))))
                                 for k in range(1 << len(pins))) if celltable.evaluate(text, st)]
        except celltable.TableError as e:
            got = []
            errs.append(f"swalt_static {text!r}: {e}")
        if len(got) != 1:
            errs.append(f"swalt_static {text!r} fixes {len(got)} states of {'/'.join(pins)}, not one")
        else:
            state = got[0]
            want = dict(cell.static, **cell.static_output)
            if state != want:
                errs.append(f"swalt_static {text!r} is {state}, the table's static state is {want}")
    out = cell.outputs[0]
    swing = {}
    found = c.find("pin", out)
    if len(found) != 1:
        errs.append(f"{len(found)} pins {out}")
    else:
        pin = found[0]
        pa = dict(pin.attrs)
        for a in ("swalt_swing_low", "swalt_swing_high"):
            if a in pa:
                try:
                    swing[a] = float(pa[a])
                except ValueError:
                    errs.append(f"pin {out}: {a} {pa[a]!r} is no number")
        side = "swalt_swing_high" if cell.static_output[out] else "swalt_swing_low"
        if set(swing) - {side}:
            errs.append(f"pin {out}: {sorted(swing)}: the static level {cell.static_output[out]} states {side} alone")
        if swing and not re.search(r"swalt_swing_low and swalt_swing_high \(fractions of VDD\)|swalt_swing_low \(a "
                                   r"static 0\) or swalt_swing_high \(a static 1\) \(fractions of VDD",
                                   header_text(lib_path)):
            errs.append("the header does not state swalt_swing_low/high's unit (fractions of VDD)")
        if side in swing and not (0 <= swing[side] < 0.5 if side == "swalt_swing_low" else 0.5 < swing[side] <= 1):
            errs.append(f"pin {out}: {side} {swing[side]:g}: a fraction of VDD on its side of one half")
    if errs:
        raise CharError(f"{lib_path}: {cell.name}: " + "; ".join(errs))
    return state, swing


def gate_static(corner, vdd, level, y, band, stated=None):
    """The oscillator's output at its static state: a static 0 at most `stated` x VDD (the pin's
    swalt_swing_low), a static 1 at least `stated` x VDD (swalt_swing_high); without one, within band x VDD
    of its rail (the rule's band). Either side of the rail."""
    if stated is not None:
        ok = abs(y - level * vdd) <= (stated if level == 0 else 1 - stated) * vdd
        lim = f"as far from {_lvl(level)} as the stated {'swalt_swing_low' if level == 0 else 'swalt_swing_high'} " \
              f"{stated:g} of VDD"
    else:
        ok = abs(y - level * vdd) <= band * vdd
        lim = f"within {band:.0%} of VDD of {_lvl(level)}"
    if ok:
        return []
    return [f"{corner}: static state: the output sits at {y:.4g} V ({y / vdd:.2%} of VDD), not {lim}"]


def osc_model(verilog, cell, workdir):
    """The oscillator's Verilog model in Icarus: the static state, then the enable on for OSC_TB_HALVES of its
    HALF_PERIOD_NS, then the static state again. -> {"static": level, "toggles": n, "after": level,
    "half_period_ns": as the model states it}."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    out, en = cell.outputs[0], cell.enable
    conn = ", ".join([f".{p}(i_{p})" for p in cell.inputs] + [f".{out}(o)"])
    st = "\n".join(f"        i_{p} = 1'b{v};" for p, v in cell.static.items())
    tb = (f"// Made by characterisation/func.py: the model of the oscillator {cell.name}, static, enabled, static.\n"
          "`timescale 1ns / 1ps\nmodule swalt_func_tb;\n" + "".join(f"    reg i_{p};\n" for p in cell.inputs)
          + f"    wire o;\n    integer n;\n    real h;\n    {cell.name} dut ({conn});\n"
          + "    always @(o) n = n + 1;\n    initial begin\n        h = dut.HALF_PERIOD_NS;\n" + st + "\n"
          + f"        #(10 * h) $display(\"SWALT static %b half %0f\", o, h);\n        n = 0;\n"
          + f"        i_{en} = 1'b{1 - cell.static[en]};\n        #({OSC_TB_HALVES} * h + h / 2) "
          + "$display(\"SWALT toggles %0d\", n);\n" + st + "\n        #(h / 2) $display(\"SWALT after %b\", o);\n"
          + "        $finish;\n    end\nendmodule\n")
    p = icarus(workdir, tb, verilog, cell.name)
    m = {k: re.search(rf"^SWALT {k} (\S+)", p.stdout, re.M) for k in ("static", "toggles", "after")}
    h = re.search(r"^SWALT static \S+ half (\S+)", p.stdout, re.M)
    if not all(m.values()) or not h:
        raise CharError(f"model of {cell.name}: the testbench printed {p.stdout.strip()[-200:]!r}")
    got = {"static": m["static"].group(1), "toggles": int(m["toggles"].group(1)), "after": m["after"].group(1),
           "half_period_ns": float(h.group(1))}
    return got


def gate_osc_model(cell, got):
    """The model gives the static level at the static state (before and after) and toggles with the enable on."""
    out = cell.outputs[0]
    want = str(cell.static_output[out])
    errs = [f"model of {cell.name}: {out} = {got[k]} at the static state ({when}), the table gives {want}"
            for k, when in (("static", "before the enable"), ("after", "after the enable")) if got[k] != want]
    if got["toggles"] < OSC_TB_TOGGLES:
        errs.append(f"model of {cell.name}: {out} changed {got['toggles']} times in {OSC_TB_HALVES} half periods with "
                    f"the enable on, fewer than {OSC_TB_TOGGLES}")
    return errs


def check_oscillator(a, cell, corners, libs, lines, data):
    """An oscillator's check at `corners` (each a Liberty corner): its model in Icarus once, then per corner
    what the Liberty states of it (osc_static) and the DC test of its static state on the netlist. The
    operating point takes the leakage decks' solver settings (OPTIONS_LEAK): at 60 mV the output is held by
    fA currents, and gmin x VDD at 1e-15 S moved the ring's static output (schematic with diffusion areas)
    from 7.87 to 7.97 mV, against a stated level rounded outward by under 1 % of VDD."""
    errs = []
    out = cell.outputs[0]
    level = cell.static_output[out]
    got = osc_model(a.verilog, cell, pathlib.Path(a.rundir) / "verilog")
    data["model"] = got
    lines.append(f"model {cell.name} ({a.verilog}, Icarus): at {cell.static_when()} {out} = {got['static']}, then "
                 f"{cell.enable} on: {got['toggles']} changes in {OSC_TB_HALVES} half periods of {got['half_period_ns']:g} "
                 f"ns, then {out} = {got['after']} at the static state again")
    errs += gate_osc_model(cell, got)
    ports = common.subckt_ports(a.netlist, cell.name, cell.ports)
    jobs, plan = {}, {}
    for c in corners:
        if c not in libs:
            raise CharError(f"{c}: an oscillator is checked at the Liberty corners only")
        _, _, vdd = CORNERS[c]
        state, swing = osc_static(libs[c], cell)
        rule, _ = stated_bands(libs[c])
        stated = next(iter(swing.values()), None)
        plan[c] = (rule, stated)
        lines.append(f"{c}: {libs[c].name} states {cell.name} an oscillator (dont_use, no arcs), static at "
                     f"{cell.static_when()} with {out} = {level}"
                     + (f", {out} stating {next(iter(swing))} {stated:g}" if swing else "")
                     + f"; the check recorded here is the DC test of that state on the netlist")
        srcs = "\n".join(f"Vs_{p.lower()} s_{p.lower()} 0 {vdd if v else 0:g}" for p, v in cell.static.items())
        conn = dict({p: f"s_{p.lower()}" for p in cell.inputs}, **{out: "out"})
        deck = template("func_static.sp", header=header(c, a.netlist, f"static state {cell.name} {c}", OPTIONS_LEAK),
                        cell=cell.name, vdd=f"{vdd:g}", static=cell.static_when(), out=out, level=_lvl(level),
                        srcs=srcs, inst=instance("x", cell, ports, conn))
        jobs[c] = (pathlib.Path(a.rundir) / c / "static", deck, ["y_static"])
    res = run_all(jobs, a.jobs)
    for c in corners:
        _, _, vdd = CORNERS[c]
        rule, stated = plan[c]
        y = res[c]["y_static"]
        e = gate_static(c, vdd, level, y, rule, stated)
        lines.append(f"{c} DC test static: at {cell.static_when()} {out} = {y:.4g} V ({y / vdd:.3%} of VDD), against "
                     + (f"the stated {stated:g} of VDD" if stated is not None else f"{rule:.0%} of VDD of {_lvl(level)}")
                     + (": the claim stands" if not e else ": CONTRADICTED"))
        errs += e
        data["dc_test"][c] = {"static": {"kind": "static", "state": cell.static_when(), "level": level, "y": y,
                                         "band": rule, "stated": stated}}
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


def measure_timescale(corner, netlist, out, rundir, record_item):
    """A datasheet corner's time scale, by timescale.py's own procedure (scale_of) on the unit inverter;
    written and recorded as timescale.py writes a Liberty corner's (step `timescale`, item `corner`)."""
    import timescale
    if corner in CORNERS or corner not in {c for _, c in DATASHEET_CORNERS}:
        sys.exit(f"func: --timescale {corner}: not a datasheet corner (a Liberty corner's is timescale.py's)")
    with known_corners([corner]):
        res = timescale.write_scale(corner, netlist, rundir, out, record_item, "func: timescale")
    print(f"func: timescale {corner}: scale {res['scale']:g} (raw {res['raw']:.4g})")


def verdict_of(errs, data):
    """The record's verdict: 'fail' on any error; 'pass' only where a check ran (the logic check or a
    reason's DC test) and none failed; else 'not run', with data['not_run_reason'] (never a pass)."""
    if errs:
        return "fail"
    if data["run"] or any(data["dc_test"].values()):
        return "pass"
    data["not_run_reason"] = f"no check ran at {', '.join(data['corners'])}"
    return "not run"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist")
    ap.add_argument("--cell", default="swalt_inv_1")
    ap.add_argument("--tap", action="store_true", help="the tap's DC check (extracted here from --magdir)")
    ap.add_argument("--magdir", default=str(ROOT / "build" / "cells"))
    ap.add_argument("--verilog", default=str(ROOT / "views" / "verilog" / "swalt_cells.v"))
    ap.add_argument("--libdir", default=str(ROOT / "views" / "lib"), help="holds swalt_<corner>.lib")
    ap.add_argument("--lib", help="one Liberty file for every Liberty corner run (instead of --libdir)")
    ap.add_argument("--rundir")
    ap.add_argument("--report")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--vlow", type=float, default=VLOW)
    ap.add_argument("--timescale-dir", help="holds <corner>.json of timescale.py, for the low-supply corners")
    ap.add_argument("--corners", help="comma-separated subset of the corners (default: all; the tap: tt, ss)")
    ap.add_argument("--record", help="record item (record/record.py) of step `func` (of `timescale` with --timescale)")
    ap.add_argument("--timescale", metavar="CORNER", help="measure a datasheet corner's time scale (--netlist: inv_1)")
    ap.add_argument("--out", help="with --timescale: the JSON written")
    ap.add_argument("--datasheet-corners", action="store_true", help="print cell:corner of DATASHEET_CORNERS")
    a = ap.parse_args()
    if a.datasheet_corners:
        print(" ".join(f"{n}:{c}" for n, c in DATASHEET_CORNERS))
        return
    if a.timescale:
        if not (a.netlist and a.out and a.rundir):
            sys.exit("func: --timescale needs --netlist, --out and --rundir")
        return measure_timescale(a.timescale, a.netlist, a.out, a.rundir, a.record)
    if not (a.rundir and a.report):
        sys.exit("func: --rundir and --report are required")
    t0 = time.time()
    corners = a.corners.split(",") if a.corners else (list(TAP_CORNERS) if a.tap else
                                                      list(FUNC_CORNERS) + datasheet_corners(a.cell))
    own = [] if a.tap else datasheet_corners(a.cell)
    bad = [c for c in corners if c not in CORNERS and c not in own]
    if bad or not corners:
        sys.exit(f"func: unknown corner(s) {bad} for {'the tap' if a.tap else a.cell}; known: "
                 f"{', '.join(list(CORNERS) + own)}")
    if not a.tap and not a.netlist:
        sys.exit("func: --netlist is required for a logic cell")
    name = TAP if a.tap else a.cell
    lines = [f"functional check of {name} on {a.netlist or 'its Magic extraction'} (corners {', '.join(corners)})"]
    errs, inputs, outputs = [], [], []
    data = {"cell": name, "corners": corners, "run": [], "dc_test": {}, "measured": {}, "swing": {},
            "swing_measured": {}}
    try:
        if a.tap:
            errs, inputs, outputs = check_tap(a, corners, lines, data)
        else:
            cell = celltable.load().get(a.cell)
            if cell is None or not (cell.logic or cell.oscillator):
                raise CharError(f"{a.cell} is no logic cell or oscillator of {celltable.TABLE}")
            libs = {c: pathlib.Path(a.lib) if a.lib else pathlib.Path(a.libdir) / f"swalt_{c}.lib"
                    for c in corners if c in CORNERS}
            data["liberty"] = {c: str(p) for c, p in libs.items()}
            inputs = [a.verilog, *libs.values(), celltable.TABLE,
                      *[pathlib.Path(a.timescale_dir) / f"{c}.json" for c in corners
                        if c not in BLOCK_CORNERS and a.timescale_dir],
                      celltable.ROOT / "cells" / f"{a.cell[len('swalt_'):]}.cdl"]
            with known_corners(corners):
                errs = (check_oscillator if cell.oscillator else check_cell)(a, cell, corners, libs, lines, data)
    except (CharError, celltable.TableError) as e:
        errs.append(str(e))
    verdict = verdict_of(errs, data)
    lines += [f"FAIL {e}" for e in errs] or (["PASS"] if verdict == "pass" else [f"NOT RUN: {data['not_run_reason']}"])
    pathlib.Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(a.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if a.record:
        import recorded
        data["report"] = lines
        recorded.write("func", a.record, verdict,
                       {"corners_logic": len(data["run"]), "corners_dc_test": len(data["dc_test"]),
                        "failures": len(errs)},
                       ([a.netlist] if a.netlist else []) + [p for p in inputs if pathlib.Path(p).exists()],
                       [a.report] + outputs, data, started=t0)
    if errs:
        sys.exit(1)     # a record with verdict 'not run' is kept (exit 0): the test reading it decides


if __name__ == "__main__":
    main()
