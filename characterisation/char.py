"""Liberty characterisation of one cell at one corner, from our own ngspice runs; no cell has code here.

    python3 char.py --cell swalt_nand2_1 --corner tt_025C_1v80 --netlist N --magdir D --out F.json
                    --rundir R [--jobs 2] [--record ITEM]

The cell's pins and functions come from cells/cells.toml (celltable.py), its devices from the netlist.
Each Liberty quantity has its own small procedure:
  arcs            every input -> output arc, with the side-input states that let it through
  operating_range does the cell switch at this corner, at full or reduced swing? DC sweeps up and down and
                  a transient, per arc; the swing a reduced-swing output states
  load_limit      an output pin's max_capacitance: the spec's limit, or lower where the transition
                  would pass max_transition first
  timing          cell_rise/fall, rise/fall_transition (one deck a slew, one cell copy a load)
  energy          internal power per output edge, split as the kit does
  input_cap       pin capacitance, rise and fall
  leakage         per input state, and per held output level where the cell is bistable
An oscillator (cells.toml kind = "oscillator": an output that is no function of the inputs, an unclocked
source) has no arcs, no operating range and no tables; it gets two procedures of its own:
  osc_static      the leakage of its static state (the enable off) and the level its output holds there
  osc_cap         the enable's capacitance, from the static state to the oscillating one and back
The figures go to a JSON fragment; libwrite.py assembles a corner's Liberty from the fragments.
"""
import argparse
import json
import math
import pathlib
import sys
import time

import celltable
from common import OPTIONS, OPTIONS_HELD, OPTIONS_LEAK, BLOCK_CORNERS, CORNERS, CharError, cell_width, header, \
    instance, ns, read_scale, run_all, subckt_ports, template, tran_options

# Design limits the library states (default_max_*), the project's own values: a test compares them with
# the spec's [limits]; they are not read from the spec here.
MAX_TRANSITION_NS = 1.5
MAX_CAPACITANCE_PF = 0.10
MAX_FANOUT = 8
# Slews: 20-80 % times from a sharp edge up to the transition limit, the same for every cell. Loads: these
# fractions of the output pin's max_capacitance, from a bare output up to the limit; the last index of
# each is the limit, so a timer never extrapolates inside the limits.
SLEWS = (0.01, 0.05, 0.15, 0.5, MAX_TRANSITION_NS)     # ns
LOAD_FRACTIONS = (0.005, 0.02, 0.07, 0.25, 1.0)
DELAY_PCT = 50.0
SLEW_LO_PCT, SLEW_HI_PCT = 20.0, 80.0
CAP_AT = (2, 0)          # input capacitance at this (slew, load) index pair
HOLD_NS = 12.0           # each edge is held this long; the settle gate checks it was enough
SETTLE_FRAC = 0.001      # output within 0.1 % of VDD of its rail before the next edge
# Operating range, two bands. Full swing: the output follows the function both ways, to within SWING of
# VDD of each rail, in the DC sweeps and in the transient alike. Reduced swing: the same to within REDUCED,
# the slew thresholds (the output then crosses both, so every timing figure is measurable): such a cell is
# timed at that corner and each output pin states the swing it reaches (stated_swing, libwrite.py's
# swalt_swing_low/high). A cell short of the reduced band does not switch there.
SWING = 0.10
REDUCED = min(SLEW_LO_PCT, 100.0 - SLEW_HI_PCT) / 100.0
# A band: (distance from 0 V of a low level, distance from VDD of a high level), fractions of VDD
FULL_BAND = (SWING, SWING)
REDUCED_BAND = (REDUCED, REDUCED)
DC_STEPS = 200           # DC sweep step = VDD / DC_STEPS
BEYOND = 1.0             # the sweeps run this many VDD past the rails (thresholds of a stuck cell)
RANGE_HOLD_NS = 20.0
# Time resolution of the edge decks: against a 0.3 ps step everywhere (12x the run time), the delays moved
# by less than 0.1 %, and the 25 ps transitions of the fastest edge by 0.4 % (0.1 ps).
RAMP_POINTS = 50
MAX_STEP_NS = 0.005
# A pin's limit below the spec's: the load at which the slowest transition reaches max_transition,
# from two loads (transition is linear in the load there), cut to LIMIT_DIGITS significant digits.
LIMIT_PROBE = (0.5, 1.0)  # fractions of MAX_CAPACITANCE_PF
# Where the transition passes max_transition at the first probe already, a second round of loads below it (the
# first is the smallest load index): the limit is interpolated inside the bracket that holds it, never
# extrapolated. Transition is convex in the load there (tist_k5 at 60 mV, slowest edge: 0.49 s at no load,
# 1.13 s at 0.05 pF, 1.82 s at 0.1 pF): a line through the probes put the limit at 0.023 pF, where it is
# 0.770 s, past 0.75 s; a chord inside the bracket stays on the safe side of a convex curve.
LIMIT_LADDER = (0.005, 0.05, 0.1, 0.2, 0.3, 0.4)
LIMIT_DIGITS = 2
T0_NS = 0.1              # the first edge starts here


class Times:
    """Every time of the characterisation at one corner (ns): the values above x the corner's time scale
    (timescale.py: 1 at the block corners; at a low-supply corner how much slower the unit inverter's drive
    is there, on a 1-2-5 step). The slew and load indices, the holds and the time step keep their
    proportions to the cells' own speed, so one set of rules serves a corner of ps and one of ms."""

    def __init__(self, scale=1.0):
        if not scale > 0:
            raise CharError(f"time scale {scale!r}: must be a positive number")
        self.scale = scale
        x = lambda t: float(f"{t * scale:.12g}")  # noqa: E731  (exact for a 1-2-5 step)
        self.slews = tuple(x(v) for v in SLEWS)
        self.max_transition = x(MAX_TRANSITION_NS)
        self.hold = x(HOLD_NS)
        self.range_hold = x(RANGE_HOLD_NS)
        self.max_step = x(MAX_STEP_NS)
        self.t0 = x(T0_NS)


def ramp(slew):
    """Full-swing duration of a linear ramp whose 20-80 % time is `slew`."""
    return slew / ((SLEW_HI_PCT - SLEW_LO_PCT) / 100.0)


def edges(tm, slew, hold=None):
    """t0 (rise starts), t0e, t1 (fall starts), t1e, tend, in ns; hold tm.hold unless given."""
    r = ramp(slew)
    hold = tm.hold if hold is None else hold
    t0 = tm.t0
    t1 = t0 + r + hold
    return t0, t0 + r, t1, t1 + r, t1 + r + hold


def tran_args(tm, slew, vdd, hold=None, off=0.0):
    """The input source (a PWL rise then fall) and the .tran steps of an edge deck. Each ramp is drawn as
    RAMP_POINTS segments, so every ramp has at least that many time points (the source's corners are
    breakpoints); the step elsewhere is at most tm.max_step, where ngspice's error control refines it. off:
    the deck's levels sit this much lower (Dut.off)."""
    t0, t0e, t1, t1e, tend = edges(tm, slew, hold)
    pts = [f"0 {0.0 - off:g}"]
    for a, b, v0, v1 in ((t0, t0e, 0.0, vdd), (t1, t1e, vdd, 0.0)):
        pts += [f"{ns(a + (b - a) * k / RAMP_POINTS, 9)} {v0 + (v1 - v0) * k / RAMP_POINTS - off:.9g}"
                for k in range(RAMP_POINTS + 1)]
    return dict(pwl=f"pwl({' '.join(pts)})", t0=ns(t0), t0e=ns(t0e), t1=ns(t1), t1e=ns(t1e), tend=ns(tend),
                tstep=ns(tm.max_step), tmax=ns(tm.max_step))


def state_text(state):
    """{'A': 1, 'B': 0} -> 'A&!B' (Liberty when syntax), '' for no pins."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


# ---------------------------------------------------------------- the cell as the decks see it
# The supplies of a deck with one copy of the cell (or copies that share them)
SHARED_PG = {"VPWR": "vp", "VPB": "vb", "VGND": "0", "VNB": "0"}


def states(pins):
    """Every assignment of `pins`, as dicts, in binary counting order (the first pin most significant)."""
    n = len(pins)
    return [{p: (m >> (n - 1 - b)) & 1 for b, p in enumerate(pins)} for m in range(2 ** n)]


class Dut:
    def __init__(self, cell, corner, netlist, tm=None):
        self.cell, self.corner, self.netlist = cell, corner, netlist
        self.vdd = CORNERS[corner][2]
        self.tm = tm or Times()
        # At a low-supply corner the edge decks sit VDD lower (ground rail gn at -VDD, supplies at 0 V), as
        # the leakage deck does, so the supply currents are read at nodes near 0 V. Unshifted at 0.2 V they
        # carried the noise of ulp(0.2 V) x the rail's conductance at every time point, and an edge window's
        # supply charge moved by 1 % with the time step: 10-20 % of the internal energy there.
        self.off = 0.0 if corner in BLOCK_CORNERS else self.vdd
        self.gnd = "gn" if self.off else "0"
        self.ports = subckt_ports(netlist, cell.name, cell.ports)

    def inst(self, k, pins, pg=None):
        """An X line; `pins` maps each input/output to a node, supplies vp<k>/vb<k> unless given."""
        pg = pg or {"VPWR": f"vp{k}", "VPB": f"vb{k}", "VGND": self.gnd, "VNB": self.gnd}
        conn = dict(pg, **pins)
        # an output not measured is left on a node of its own
        for p in self.cell.outputs:
            conn.setdefault(p, f"nc_{p.lower()}{k}")
        return instance(k, self.ports, conn, self.cell.name)

    def head(self, title, options=None):
        """The deck's header; a switching transient's settings (tran_options) unless given."""
        return header(self.corner, self.netlist, f"{self.cell.name} {title} {self.corner}",
                      options or tran_options(self.corner))

    def sides(self, k, side, off=0.0):
        """DC sources of the side inputs of copy k (levels `off` lower), and their node map."""
        lines, nodes = [], {}
        for p, v in side.items():
            n = f"s{k}_{p.lower()}"
            lines.append(f"Vs{k}_{p.lower()} {n} 0 {(self.vdd if v else 0) - off:g}")
            nodes[p] = n
        return "\n".join(lines), nodes


class Arc:
    """rel -> out with the side inputs held at `side`; sense from the function; `when` where the arc has
    several sensitising states (one Liberty timing group each)."""

    def __init__(self, rel, out, side, positive, when):
        self.rel, self.out, self.side, self.positive, self.when = rel, out, side, positive, when

    @property
    def name(self):
        s = f" ({state_text(self.side)})" if self.side else ""
        return f"{self.rel}->{self.out}{s}"

    def level(self, out_rel):
        """Output logic level for the related input at `out_rel` (0/1)."""
        return out_rel if self.positive else 1 - out_rel


def arcs(cell):
    """Every arc of the cell: for each output and input, each side state under which the output follows
    the input (one state: no `when`; several: each its own `when`). An oscillator has none: its output is no
    function of its inputs."""
    out = []
    if getattr(cell, "oscillator", False):
        return out
    for o in cell.outputs:
        f = cell.functions[o]
        for rel in cell.inputs:
            others = [p for p in cell.inputs if p != rel]
            found = []
            for side in states(others):
                lo = celltable.evaluate(f, dict(side, **{rel: 0}))
                hi = celltable.evaluate(f, dict(side, **{rel: 1}))
                if lo != hi:
                    found.append((side, hi == 1))
            for side, positive in found:
                when = state_text(side) if len(found) > 1 else None
                out.append(Arc(rel, o, side, positive, when))
    return out


# ---------------------------------------------------------------- procedure: operating range
def range_jobs(dut, arc, rundir):
    vdd = dut.vdd
    step = vdd / DC_STEPS
    srcs, nodes = dut.sides("s", arc.side)
    dc = template("range_dc.sp", header=dut.head(f"operating range DC {arc.name}", OPTIONS), cell=dut.cell.name,
                  arc=arc.name, rel=arc.rel, vdd=f"{vdd:g}", hi=f"{(1 + BEYOND) * vdd:.6g}",
                  lo=f"{-BEYOND * vdd:.6g}", step=f"{step:.6g}", sides=srcs,
                  inst_u=dut.inst("u", dict(nodes, **{arc.rel: "inu", arc.out: "outu"}), SHARED_PG),
                  inst_d=dut.inst("d", dict(nodes, **{arc.rel: "ind", arc.out: "outd"}), SHARED_PG),
                  start_u=f"{vdd * arc.level(0):g}", start_d=f"{vdd * arc.level(1):g}")
    tm = dut.tm
    s = tm.slews[-1]
    ta = tran_args(tm, s, vdd, tm.range_hold)
    tr = template("range_tran.sp", header=dut.head(f"operating range transient {arc.name}"), cell=dut.cell.name,
                  arc=arc.name, vdd=f"{vdd:g}", ramp=f"{ramp(s):g}", hold=f"{tm.range_hold:g}", sides=srcs,
                  inst=dut.inst("t", dict(nodes, **{arc.rel: "in", arc.out: "out"}), SHARED_PG),
                  load=f"{LOAD_FRACTIONS[0] * MAX_CAPACITANCE_PF:g}", start=f"{vdd * arc.level(0):g}",
                  tstop=ns(edges(tm, s, tm.range_hold)[-1] + tm.t0), **ta)
    d = pathlib.Path(rundir) / f"range_{safe(arc)}"
    return {("range_dc", arc.name): (d / "dc", dc, []), ("range_tran", arc.name): (d / "tran", tr, ["y0", "y1", "y2"])}


def read_sweep(path):
    rows = []
    if not pathlib.Path(path).exists():
        raise CharError(f"{path}: ngspice wrote no charge")
    for line in pathlib.Path(path).read_text().splitlines():
        f = line.split()
        try:
            rows.append((float(f[0]), float(f[1])))
        except (ValueError, IndexError):
            continue
    if len(rows) < DC_STEPS:
        raise CharError(f"{path}: {len(rows)} points, the sweep did not run whole")
    return rows


def at(rows, x):
    """y at the sweep point nearest x (the sweep grid holds 0 and VDD)."""
    return min(rows, key=lambda r: abs(r[0] - x))[1]


def near(y, level, vdd, band=FULL_BAND):
    """y within band[level] x VDD of the rail of logic `level`."""
    return abs(y - vdd * level) <= band[level] * vdd


def first_flip(rows, level, vdd, band=FULL_BAND):
    """Input at which the output first leaves the band of `level` (None if it never does)."""
    for x, y in rows:
        if not near(y, level, vdd, band):
            return x
    return None


def range_levels(arc, vdd, up, down, tran):
    """The levels the operating range reads along an arc, as (where, logic level the function gives, V): the
    DC sweeps at the input rails, then the transient's three samples."""
    lo, hi = arc.level(0), arc.level(1)
    dc = [("DC up, input 0", lo, at(up, 0)), ("DC up, input VDD", hi, at(up, vdd)),
          ("DC down, input VDD", hi, at(down, vdd)), ("DC down, input 0", lo, at(down, 0))]
    tr = [("transient before the rise", lo, tran["y0"]), ("transient after the rise", hi, tran["y1"]),
          ("transient after the fall", lo, tran["y2"])]
    return dc, tr


def band_of(levels, vdd):
    """'full' when every level is within SWING of VDD of the rail the function gives, else 'reduced' when
    within REDUCED, else None."""
    for name, band in (("full", FULL_BAND), ("reduced", REDUCED_BAND)):
        if all(near(y, lvl, vdd, band) for _, lvl, y in levels):
            return name
    return None


def worst_levels(levels):
    """(the highest low level, the lowest high level), V, of readings (where, level, V)."""
    return max(y for _, lvl, y in levels if lvl == 0), min(y for _, lvl, y in levels if lvl == 1)


def stated_swing(low, high, vdd):
    """The swing an output pin states, (low, high) fractions of VDD: its worst levels rounded outward to whole
    percent (low up, high down), so the statement is one the cell meets; never past the reduced band, which
    the levels are within (a level at the band's edge reads 20.000000000000004 % in floating point)."""
    edge = round(REDUCED * 100)
    lo = min(math.ceil(low / vdd * 100), edge)
    hi = max(math.floor(high / vdd * 100), 100 - edge)
    return lo / 100, hi / 100


def pin_swings(outputs, all_arcs, ranges, vdd):
    """{output: stated swing} of the outputs with an arc in the reduced band: the highest low level and the
    lowest high level over all their arcs (judge_range's figures), rounded outward (stated_swing)."""
    out = {}
    for o in outputs:
        rs = [ranges[a.name] for a in all_arcs if a.out == o]
        if any(x["band"] == "reduced" for x in rs):
            out[o] = stated_swing(max(x["low"] for x in rs), min(x["high"] for x in rs), vdd)
    return out


def judge_range(arc, vdd, up, down, tran):
    """-> (switches, reason, figures). up/down: (A, Y) rows of the two DC sweeps (each running BEYOND x VDD
    past the far rail); tran: the transient's output y0/y1/y2 before the rise, after it, after the fall.
    figures['band']: 'full' or 'reduced' where the arc switches (the worse of the DC sweeps' band and the
    transient's), None where it does not; 'low'/'high': the worst levels read (range_levels); the
    thresholds: where the sweeps first leave the band the arc switches in (the reduced band where it does
    not switch)."""
    o, r = arc.out, arc.rel
    lo_lvl, hi_lvl = arc.level(0), arc.level(1)
    dc, tr = range_levels(arc, vdd, up, down, tran)
    dc_band, tr_band = band_of(dc, vdd), band_of(tr, vdd)
    if (dc_band is None) != (tr_band is None):
        raise CharError(f"{arc.name}: the DC sweeps say the cell {'does not switch' if dc_band is None else 'switches'}"
                        f", the transient says it {'switches' if tr_band else 'does not'} "
                        f"(transient {o} = {tran['y0']:.4g}/{tran['y1']:.4g}/{tran['y2']:.4g} V)")
    verdict = None if dc_band is None else "full" if dc_band == tr_band == "full" else "reduced"
    band = FULL_BAND if verdict == "full" else REDUCED_BAND
    fu, fd = first_flip(up, lo_lvl, vdd, band), first_flip(down, hi_lvl, vdd, band)
    low, high = worst_levels(dc + tr)
    figs = {"dc_up_end": at(up, vdd), "dc_down_end": at(down, 0), "threshold_up": fu, "threshold_down": fd,
            "tran": [tran["y0"], tran["y1"], tran["y2"]], "band": verdict, "low": low, "high": high}
    if verdict:
        return True, None, figs
    up_ok = near(at(up, 0), lo_lvl, vdd, band) and near(at(up, vdd), hi_lvl, vdd, band)
    dn_ok = near(at(down, vdd), hi_lvl, vdd, band) and near(at(down, 0), lo_lvl, vdd, band)
    lvl = lambda x: "VDD" if x else "0"
    th_u = f"{fu:.3g} V" if fu is not None else f"none up to {up[-1][0]:.3g} V"
    th_d = f"{fd:.3g} V" if fd is not None else f"none down to {down[-1][0]:.3g} V"
    both = f"{r} thresholds: up {th_u}, down {th_d}"
    width = f"{fu - fd:.3g} V" if fu is not None and fd is not None else "unbounded in the sweeps"
    # held: the output stayed in its starting band over the whole supply range of the sweep
    held_up = all(near(y, lo_lvl, vdd, band) for x, y in up if x <= vdd * (1 + 1e-9))
    held_dn = all(near(y, hi_lvl, vdd, band) for x, y in down if x >= -1e-9 * vdd)
    if held_up and held_dn:
        why = (f"stuck: window wider than the supply, {width} at {vdd:g} V: both levels of {o} hold for every "
               f"{r} from 0 to {vdd:g} V ({both})")
    elif up_ok and held_dn:
        why = (f"stuck at {o} = {lvl(hi_lvl)} once there: the down threshold lies past the 0 V rail (window "
               f"{width} at {vdd:g} V; {both})")
    elif dn_ok and held_up:
        why = (f"stuck at {o} = {lvl(lo_lvl)} once there: the up threshold lies past the {vdd:g} V rail (window "
               f"{width} at {vdd:g} V; {both})")
    else:
        ys = [y for x, y in up if 0 <= x <= vdd] + [y for x, y in down if 0 <= x <= vdd]
        # the level farthest from its rail, each side, at the input rails
        w0 = max((y for _, lv, y in dc if lv == 0), key=abs)
        w1 = max((y for _, lv, y in dc if lv == 1), key=lambda y: abs(y - vdd))
        short = [f"its {name} level, {w:.3g} V, stays {side} {pct:g} % of {vdd:g} V"
                 for name, w, lv, side, pct in (("low", w0, 0, "above", SLEW_LO_PCT), ("high", w1, 1, "below", SLEW_HI_PCT))
                 if not near(w, lv, vdd, REDUCED_BAND)]
        at_rails = " and ".join(short) or f"it reaches {w0:.3g} V low and {w1:.3g} V high"
        why = (f"swing: {o} spans {min(ys):.3g} to {max(ys):.3g} V in the sweeps; at the input rails {at_rails}, "
               f"so {o} does not cross the slew thresholds ({SLEW_LO_PCT:g}/{SLEW_HI_PCT:g} %, the reduced-swing "
               f"band) ({both})")
    return False, why, figs


# ---------------------------------------------------------------- procedure: timing and energy
def timing_jobs(dut, arc, loads, rundir, slews=None, tag="timing"):
    """One deck a slew (every slew index unless given), one cell copy a load: edge 1 input rising, edge 2
    input falling."""
    vdd = dut.vdd
    slews = dut.tm.slews if slews is None else slews
    jobs = {}
    dir1 = "rise" if arc.positive else "fall"
    dir2 = "fall" if arc.positive else "rise"
    off = dut.off
    lo, hi = vdd * SLEW_LO_PCT / 100 - off, vdd * SLEW_HI_PCT / 100 - off
    for i, s in enumerate(slews):
        ta = tran_args(dut.tm, s, vdd, off=off)
        copies, want = [], []
        for j, c in enumerate(loads):
            srcs, nodes = dut.sides(j, arc.side, off)
            copies.append(template(
                "timing_copy.sp", k=j, load=f"{c:.6g}", vdd=f"{vdd - off:g}", gnd=dut.gnd, sides=srcs,
                inst=dut.inst(j, dict(nodes, **{arc.rel: f"in{j}", arc.out: f"out{j}"})),
                vmid=f"{vdd * DELAY_PCT / 100 - off:g}", dir1=dir1, dir2=dir2,
                from1=f"{lo if dir1 == 'rise' else hi:g}", to1=f"{hi if dir1 == 'rise' else lo:g}",
                from2=f"{lo if dir2 == 'rise' else hi:g}", to2=f"{hi if dir2 == 'rise' else lo:g}", **ta))
            want += [f"{n}{e}_{j}" for e in (1, 2) for n in ("d", "s", "qp", "qb", "y")]
        deck = template("timing.sp", header=dut.head(f"{tag} {arc.name}"), slew=s, copies="\n".join(copies),
                        ground=f"Vgn gn 0 {-off:g}" if off else "", tstep=ta["tstep"], tend=ta["tend"],
                        tmax=ta["tmax"])
        jobs[(tag, arc.name, i)] = (pathlib.Path(rundir) / f"{tag}_{safe(arc)}_s{i}", deck, want)
    return jobs


def safe(arc):
    return f"{arc.rel}_{arc.out}" + (f"_{state_text(arc.side)}".replace("!", "n").replace("&", "") if arc.side else "")


def settle_error(y_end, settled, vdd):
    """The settle gate: the output within SETTLE_FRAC of VDD of `settled`, the level the cell's operating
    point gives in the state after the edge, when the next edge starts (at 1.8 V that level is the rail to
    within uV; at 60 mV the inverter's high output sits at 91 % of VDD). None when settled, else the reason."""
    if abs(y_end - settled) > SETTLE_FRAC * vdd:
        return f"output not settled before next edge: {y_end:.4g} V, its DC level {settled:.4g} V"
    return None


def dc_levels(res, cell, arc):
    """{related input level: the arc's output voltage at the operating point of that state} (the
    leakage deck's operating points)."""
    r = res[("leak",)]
    all_states = states(cell.inputs)
    return {lvl: r[f"y{all_states.index(dict(arc.side, **{arc.rel: lvl}))}_{arc.out.lower()}"] for lvl in (0, 1)}


def edge_names(arc):
    """(edge 1 output direction, edge 2 output direction) as 'rise'/'fall'."""
    return ("rise", "fall") if arc.positive else ("fall", "rise")


def delay_tables(res, arc, vdd, loads, tm, levels, off=0.0):
    """Procedures cell_rise/cell_fall (50-50 %), rise/fall_transition (20-80 %), ns; the settle gate
    against `levels` (dc_levels; the decks' output levels `off` lower). Returns the tables and the worst
    settle residual (fraction of VDD)."""
    t = {n: [[0.0] * len(loads) for _ in tm.slews] for n in ("cell_rise", "cell_fall", "rise_transition",
                                                             "fall_transition")}
    worst = 0.0
    d1, d2 = edge_names(arc)
    for i in range(len(tm.slews)):
        r = res[("timing", arc.name, i)]
        for j in range(len(loads)):
            for e, rel in ((1, 1), (2, 0)):
                d = d1 if e == 1 else d2
                y = r[f"y{e}_{j}"] + off
                err = settle_error(y, levels[rel], vdd)
                if err:
                    raise CharError(f"{arc.name} slew {tm.slews[i]} load {loads[j]:.4g}: {err}")
                worst = max(worst, abs(y - levels[rel]) / vdd)
                t[f"cell_{d}"][i][j] = r[f"d{e}_{j}"] * 1e9
                t[f"{d}_transition"][i][j] = r[f"s{e}_{j}"] * 1e9
    return t, worst


def energy_tables(res, arc, vdd, loads, static, tm):
    """Procedure: internal energy per output transition, pJ (pF x V^2). For each edge: VDD x the charge
    drawn from VPWR and VPB over the edge window (the input ramp plus tm.hold; the settle gate holds at its
    end), minus the static power of the input state before the edge up to the input's 50 % point and of
    the state after it from there, minus C x VDD^2 / 2 with C the load index: C x VDD^2 / 2 comes off each
    edge, as in the sky130_fd_sc_* libraries. static: {input level: nW of the arc's state at that level}."""
    e = {"rise_power": [[0.0] * len(loads) for _ in tm.slews], "fall_power": [[0.0] * len(loads) for _ in tm.slews]}
    d1, d2 = edge_names(arc)
    for i, s in enumerate(tm.slews):
        r = res[("timing", arc.name, i)]
        t0, _, t1, _, tend = edges(tm, s)
        half = ramp(s) / 2
        for j, c in enumerate(loads):
            half_cv2 = 0.5 * c * 1e-12 * vdd ** 2
            for k, d, start, end, before, after in ((1, d1, t0, t1, 0, 1), (2, d2, t1, tend, 1, 0)):
                e_static = (static[before] * half + static[after] * (end - start - half)) * 1e-18
                en = -vdd * (r[f"qp{k}_{j}"] + r[f"qb{k}_{j}"]) - e_static - half_cv2
                e[f"{d}_power"][i][j] = en * 1e12
    return e


# ---------------------------------------------------------------- procedure: load limit
def limit_jobs(dut, arc, rundir, fractions=LIMIT_PROBE, tag="limit"):
    loads = [f * MAX_CAPACITANCE_PF for f in fractions]
    return timing_jobs(dut, arc, loads, rundir, slews=dut.tm.slews[-1:], tag=tag)


def _worst(res, arcs_of_pin, tag, fractions):
    """[(load pF, the slowest transition of any arc there, ns)] of one probe round."""
    out = []
    for j, f in enumerate(fractions):
        w = 0.0
        for arc in arcs_of_pin:
            r = res[(tag, arc.name, 0)]
            w = max(w, r[f"s1_{j}"] * 1e9, r[f"s2_{j}"] * 1e9)
        out.append((f * MAX_CAPACITANCE_PF, w))
    return out


def needs_ladder(res, arcs_of_pin, tm):
    """The slowest transition passes max_transition at the first probe load already."""
    return _worst(res, arcs_of_pin, "limit", LIMIT_PROBE)[0][1] > tm.max_transition


def load_limit(res, arcs_of_pin, vdd, tm):
    """max_capacitance of an output pin: the spec's limit, or the load at which the slowest transition of
    any of its arcs reaches tm.max_transition, linear inside the two probe loads that bracket it (the
    LIMIT_PROBE loads, and the LIMIT_LADDER below them where needs_ladder: their runs in `res` too), cut
    to LIMIT_DIGITS significant digits. -> (limit pF, or None where the transition passes max_transition
    at the smallest load index already, {probe load: worst transition ns})."""
    pts = _worst(res, arcs_of_pin, "limit", LIMIT_PROBE)
    if pts[0][1] > tm.max_transition:
        if ("ladder", arcs_of_pin[0].name, 0) not in res:
            raise CharError(f"transition {pts[0][1]:.4g} ns at {pts[0][0]:g} pF passes {tm.max_transition:g} ns: "
                            "the loads below it (LIMIT_LADDER) were not run")
        pts = _worst(res, arcs_of_pin, "ladder", LIMIT_LADDER) + pts
    probe = {f"{c:g}": w for c, w in pts}
    if pts[-1][1] <= tm.max_transition:
        return MAX_CAPACITANCE_PF, probe
    if pts[0][1] > tm.max_transition:
        return None, probe
    (c0, w0), (c1, w1) = next((a, b) for a, b in zip(pts, pts[1:]) if b[1] > tm.max_transition)
    slope = (w1 - w0) / (c1 - c0)
    c = c0 + (tm.max_transition - w0) / slope
    if not 0 < c < MAX_CAPACITANCE_PF:
        raise CharError(f"transition {[w for _, w in pts]} ns at {[x for x, _ in pts]} pF: no load keeps it within "
                        f"{tm.max_transition:g} ns")
    from math import floor, log10
    q = 10 ** (floor(log10(c)) - LIMIT_DIGITS + 1)
    return round(floor(c / q) * q, 12), probe


def too_slow(o, probe, tm, swing):
    """The reason an output that switches cannot be timed: with the input at max_transition its slowest
    transition passes it at the smallest load index already. swing: its stated swing where reduced."""
    c, w = min(((float(k), v) for k, v in probe.items()))
    how = f" at reduced swing ({swing[0]:.0%}..{swing[1]:.0%} of VDD)" if swing else ""
    return (f"transition: {o} follows the function{how}, but with the input at max_transition {tm.max_transition:g} "
            f"ns its slowest transition at the smallest load index, {c:g} pF, is {w:.4g} ns, past max_transition: no "
            f"load keeps it within")


# ---------------------------------------------------------------- procedure: input capacitance
def cap_job(dut, pin, arc, load, rundir):
    """Charge from the input source over a full rise and a full fall. Along `arc` (timed cell), at slew
    index CAP_AT[0]; or, for a cell that does not switch (arc None), with the other inputs at 0, the outputs
    starting in the level the function gives with every input at 0, and the largest slew, the operating
    range's edges: an output that moves without switching (a cell short of the swing at 60 mV) then
    follows the input as at DC, and the charge its Miller capacitance draws does not hang on how far it
    lagged (tist_k5 at 60 mV: 3.20 fF at the middle slew, 3.31 fF at the largest)."""
    vdd = dut.vdd
    s = dut.tm.slews[CAP_AT[0]] if arc else dut.tm.slews[-1]
    nodeset = ""
    if arc:
        side, out = arc.side, arc.out
    else:
        side = {p: 0 for p in dut.cell.inputs if p != pin}
        out = dut.cell.outputs[0]
        nodeset = f".nodeset v(out)={vdd * celltable.evaluate(dut.cell.functions[out], dict(side, **{pin: 0})):g}"
    srcs, nodes = dut.sides("c", side)
    deck = template("cap.sp", header=dut.head(f"input capacitance {pin}"), pin=pin, slew=s, load=f"{load:.6g}",
                    vdd=f"{vdd:g}", sides=srcs, sides_text=state_text(side) or "(none)", nodeset=nodeset,
                    inst=dut.inst("c", dict(nodes, **{pin: "in", out: "out"}), SHARED_PG),
                    **tran_args(dut.tm, s, vdd))
    return {("cap", pin): (pathlib.Path(rundir) / f"cap_{pin}", deck, ["qar", "qaf"])}


def input_cap(res, pin, vdd):
    """Procedure: input pin capacitance, pF = charge from the input source / VDD."""
    r = res[("cap", pin)]
    return -r["qar"] / vdd * 1e12, r["qaf"] / vdd * 1e12


# ---------------------------------------------------------------- procedure: leakage
def leak_jobs(dut, rundir):
    """Two readings of every input state, each deck shifted VDD down (ground rail at -VDD, supplies at 0 V:
    the supply currents are then read at nodes near 0 V, where the current balance resolves fA).
    ("leak",): one copy a state, an operating point from the level the function gives.
    ("held", m): the state reached by a DC sweep of one input from where the function gives the other
    level; a cell whose window is wider than the supply still holds that level at the end. A state no
    single input can flip has no held reading. (An operating point started at the other level may land on
    the unstable equilibrium between the two, so the held level is reached by continuation instead.)"""
    vdd, cell = dut.vdd, dut.cell
    copies, lets, names = [], [], []
    jobs = {}
    pg = lambda k: {"VPWR": f"vp{k}", "VPB": f"vb{k}", "VGND": "gn", "VNB": "gn"}
    for m, st in enumerate(states(cell.inputs)):
        lines = [f"Vp{m} vp{m} 0 0", f"Vb{m} vb{m} 0 0"]
        nodes, ns = {}, []
        for p, v in st.items():
            lines.append(f"Va{m}_{p.lower()} a{m}_{p.lower()} 0 {0 if v else -vdd:g}")
            nodes[p] = f"a{m}_{p.lower()}"
        for o in cell.outputs:
            nodes[o] = f"y{m}_{o.lower()}"
            ns.append(f"v(y{m}_{o.lower()})={vdd * celltable.evaluate(cell.functions[o], st) - vdd:g}")
        lines += [dut.inst(m, nodes, pg(m)), ".nodeset " + " ".join(ns)]
        copies.append("\n".join(lines))
        lets.append(f"let p{m} = -{vdd:g} * (i(vp{m}) + i(vb{m}))")
        names.append(f"p{m}")
        for o in cell.outputs:
            lets.append(f"let y{m}_{o.lower()} = v(y{m}_{o.lower()}) + {vdd:g}")
            names.append(f"y{m}_{o.lower()}")
        # the held reading: the first input whose flip flips every output
        f0 = {o: celltable.evaluate(cell.functions[o], st) for o in cell.outputs}
        rel = next((p for p in cell.inputs
                    if all(celltable.evaluate(cell.functions[o], dict(st, **{p: 1 - st[p]})) != f0[o]
                           for o in cell.outputs)), None)
        if rel is None:
            continue
        hsrcs, hnodes = [], {}
        for p, v in st.items():
            if p != rel:
                hsrcs.append(f"Va_{p.lower()} a_{p.lower()} 0 {0 if v else -vdd:g}")
                hnodes[p] = f"a_{p.lower()}"
        hsrcs.append("Vrel arel 0 0")
        hnodes[rel] = "arel"
        hns, hlets, hnames = [], [], []
        for o in cell.outputs:
            hnodes[o] = f"y_{o.lower()}"
            hns.append(f"v(y_{o.lower()})={vdd * (1 - f0[o]) - vdd:g}")
            hlets.append(f"let y_{o.lower()} = v(y_{o.lower()})[n] + {vdd:g}")
            hnames.append(f"y_{o.lower()}")
        v_from, v_to = (0 if 1 - st[rel] else -vdd), (0 if st[rel] else -vdd)
        deck = template("leak_held.sp", header=dut.head(f"held leakage {state_text(st)}", OPTIONS_HELD),
                        cell=cell.name, state=state_text(st), rel=rel, rel_from=1 - st[rel], vdd=f"{vdd:g}",
                        srcs="\n".join(hsrcs), inst=dut.inst("h", hnodes, {"VPWR": "vp", "VPB": "vb", "VGND": "gn",
                                                                            "VNB": "gn"}),
                        nodeset=" ".join(hns), v_from=f"{v_from:g}", v_to=f"{v_to:g}",
                        step=f"{(v_to - v_from) / DC_STEPS:.6g}", lets="\n".join(hlets), names=" ".join(hnames))
        jobs[("held", m)] = (pathlib.Path(rundir) / f"leak_held_{m}", deck, ["p"] + hnames)
    deck = template("leak.sp", header=dut.head("leakage", OPTIONS_LEAK), vdd=f"{vdd:g}", copies="\n".join(copies),
                    lets="\n".join(lets), names=" ".join(names))
    jobs[("leak",)] = (pathlib.Path(rundir) / "leak", deck, names)
    return jobs


def _level(y, vdd, band=FULL_BAND):
    """The logic level of an operating point: 1 or 0 within the band of that rail (the library's one
    definition of a level, the operating range's `near`: SWING, or the stated swing of a reduced-swing
    output), else None."""
    return next((lvl for lvl in (1, 0) if near(y, lvl, vdd, band)), None)


def _band_text(band):
    return f"{band[0]:.0%} of VDD" if band[0] == band[1] else f"{band[0]:.0%} of VDD of 0 V, {band[1]:.0%} of VDD"


def _rail(y, vdd, what, band=FULL_BAND):
    lvl = _level(y, vdd, band)
    if lvl is None:
        raise CharError(f"leakage: {what} = {y:.4g} V is at no rail (within {_band_text(band)})")
    return lvl


def leakage(res, dut, switches, bands=None):
    """Procedure: leakage power, nW, per state: {when text: nW}. A state whose held reading keeps the other
    output level is bistable: one state per output level, the outputs named in `when`. The operating point
    must sit at the level the function gives, and a cell that switches must never hold the other one. A
    cell that does not switch because its output falls short of the swing (an output at no logic level at
    a state) has one leakage figure per input state, its outputs where they are. bands: {output: band} of
    the reduced-swing outputs (their stated swing); the others' levels are read within SWING."""
    vdd, cell = dut.vdd, dut.cell
    band = lambda o: (bands or {}).get(o, FULL_BAND)  # noqa: E731
    r = res[("leak",)]
    out = {}
    for m, st in enumerate(states(cell.inputs)):
        want = {o: celltable.evaluate(cell.functions[o], st) for o in cell.outputs}
        ys = {o: r[f"y{m}_{o.lower()}"] for o in cell.outputs}
        if not switches and any(_level(y, vdd, band(o)) is None for o, y in ys.items()):
            out[state_text(st)] = r[f"p{m}"] * 1e9
            continue
        got = {o: _rail(y, vdd, f"{state_text(st)}: {o}", band(o)) for o, y in ys.items()}
        if got != want:
            raise CharError(f"leakage: at {state_text(st)} the outputs settle at {got}, the function gives {want}")
        h = res.get(("held", m))
        held = h and {o: _rail(h[f"y_{o.lower()}"], vdd, f"{state_text(st)} (held): {o}", band(o))
                      for o in cell.outputs}
        if not held or held == want:
            out[state_text(st)] = r[f"p{m}"] * 1e9
            continue
        if switches:
            raise CharError(f"leakage: the cell switches at this corner, yet holds {held} at {state_text(st)}")
        out[state_text(dict(st, **want))] = r[f"p{m}"] * 1e9
        out[state_text(dict(st, **held))] = h["p"] * 1e9
    return out


# ---------------------------------------------------------------- the whole cell
def characterise(cell, corner, netlist, rundir, workers, tm=None):
    dut = Dut(cell, corner, netlist, tm)
    tm = dut.tm
    vdd = dut.vdd
    rundir = pathlib.Path(rundir)
    all_arcs = arcs(cell)
    if not all_arcs:
        raise CharError(f"{cell.name}: no arc (is every output's function constant?)")
    # 1. does it switch, along every arc?
    jobs = {}
    for a in all_arcs:
        jobs.update(range_jobs(dut, a, rundir))
    res = run_all(jobs, workers)
    ranges, reasons = {}, []
    for a in all_arcs:
        d = pathlib.Path(jobs[("range_dc", a.name)][0])
        ok, why, figs = judge_range(a, vdd, read_sweep(d / "dc_up.txt"), read_sweep(d / "dc_down.txt"),
                                    res[("range_tran", a.name)])
        ranges[a.name] = dict(switches=ok, reason=why, **figs)
        if not ok:
            reasons.append(f"{a.name}: {why}" if len(all_arcs) > 1 else why)
    switches = not reasons
    swing = pin_swings(cell.outputs, all_arcs, ranges, vdd) if switches else {}
    # a level downstream (leakage, held states) of a reduced-swing output is read within its stated band
    bands = {o: (lo, 1 - hi) for o, (lo, hi) in swing.items()}
    frag = dict(cell=cell.name, corner=corner, vdd=vdd, switches=switches, ranges=ranges,
                reason="; ".join(reasons) or None, swing=SWING, reduced=REDUCED, stated_swing=swing, too_slow=False)
    # 2. limits, then the tables at loads that end at each pin's limit; an output whose transition passes
    # max_transition at every load cannot be timed: the cell does not switch within the library's limits
    jobs = {}
    if switches:
        for a in all_arcs:
            jobs.update(limit_jobs(dut, a, rundir))
    res = run_all(jobs, workers)
    of_pin = {o: [a for a in all_arcs if a.out == o] for o in cell.outputs}
    jobs = {}
    for o in cell.outputs if switches else ():
        if needs_ladder(res, of_pin[o], tm):
            for a in of_pin[o]:
                jobs.update(limit_jobs(dut, a, rundir, LIMIT_LADDER, "ladder"))
    res.update(run_all(jobs, workers))
    limits, probes = {}, {}
    for o in cell.outputs:
        if switches:
            limits[o], probes[o] = load_limit(res, of_pin[o], vdd, tm)
    slow = [too_slow(o, probes[o], tm, swing.get(o)) for o in cell.outputs if switches and limits[o] is None]
    if slow:
        switches, swing, bands = False, {}, {}
        frag.update(switches=False, reason="; ".join(slow), stated_swing={}, too_slow=True)
    for o in cell.outputs:
        if not switches:
            limits[o] = MAX_CAPACITANCE_PF
    loads = {o: [round(f * limits[o], 9) for f in LOAD_FRACTIONS] for o in cell.outputs}
    jobs = {}
    jobs.update(leak_jobs(dut, rundir))
    for pin in cell.inputs:
        first = next((a for a in all_arcs if a.rel == pin), None) if switches else None
        load = loads[first.out if first else cell.outputs[0]][CAP_AT[1]]
        jobs.update(cap_job(dut, pin, first, load, rundir))
    if switches:
        for a in all_arcs:
            jobs.update(timing_jobs(dut, a, loads[a.out], rundir))
    res = run_all(jobs, workers)
    leak = leakage(res, dut, switches, bands)
    caps = {p: input_cap(res, p, vdd) for p in cell.inputs}
    timing, settle = [], 0.0
    if switches:
        for a in all_arcs:
            t, w = delay_tables(res, a, vdd, loads[a.out], tm, dc_levels(res, cell, a), dut.off)
            settle = max(settle, w)
            static = {1: _leak_of(leak, cell, a, 1), 0: _leak_of(leak, cell, a, 0)}
            worst_tr = max(max(row[-1] for row in t["rise_transition"]), max(row[-1] for row in t["fall_transition"]))
            if worst_tr > tm.max_transition:
                raise CharError(f"{a.name}: transition {worst_tr:.4g} ns at the load limit {limits[a.out]:g} pF "
                                f"passes max_transition {tm.max_transition:g} ns")
            timing.append(dict(rel=a.rel, out=a.out, side=a.side, when=a.when,
                               sense="positive_unate" if a.positive else "negative_unate",
                               tables=t, power=energy_tables(res, a, vdd, loads[a.out], static, tm)))
    frag.update(inputs=cell.inputs, outputs=cell.outputs, functions=cell.functions, slews=list(tm.slews),
                time_scale=tm.scale, max_transition=tm.max_transition, hold=tm.hold,
                loads=loads, limits=limits, limit_probes=probes, leakage=leak,
                caps={p: list(v) for p, v in caps.items()}, timing=timing, settle=settle)
    return frag


# ---------------------------------------------------------------- an oscillator
# Its reason for dont_use (swalt_noswitch), the same at every corner: whether and how fast it oscillates at a
# supply is the oscillator stage's measurement (oscillators/, `make oscillators`), on a VDD grid of its own.
OSC_REASON = "oscillator: an unclocked source, no timing arcs (make oscillators gives its frequency)"
# The enable is held high this long (x the corner's time scale), then low as long. Each state's charge is the
# line through the charge's means over the two halves of the second half of its hold (state_charge), taken at
# the end of the edge into that state. A line, not a mean: the source also carries a constant current, which is
# no charge between the states (at 60 mV some 4e-19 A in the hold where the input sits at VDD, the solver's
# current error at a node away from 0 V: over holds of 20 s there it moved a mean by 3 %, and put rise and fall
# 3 % apart; with the line the independent bench's figures were within 0.4 % at all seven corners). Where the
# output oscillates each half is taken over its whole periods (the extracted cells' periods, in ns x the time
# scale, where they oscillate: ring 0.45-1.8, relosc 0.67-2.5, as the bench counts them; 10 ns holds 4 of the
# slowest), so the phase at which a window ends does not count.
OSC_HOLD_NS = 40.0
OSC_AVG_FRACTION = 0.5


def osc_static_level(y, level, vdd):
    """The static output level `y` (V) where the table puts the output at logic `level`: None within the full
    band (the operating range's SWING of VDD of that rail, either side), else the fraction of VDD the output
    states: its distance from the rail rounded up to whole percent, as swalt_swing_low for a 0, 1 minus it as
    swalt_swing_high for a 1 (so the statement is one the cell meets), within the reduced band. Past that the
    cell does not hold its static state here: an error."""
    if near(y, level, vdd, FULL_BAND):
        return None
    if not near(y, level, vdd, REDUCED_BAND):
        raise CharError(f"static state: the output sits at {y:.4g} V = {y / vdd:.2%} of VDD, past {REDUCED:.0%} of VDD "
                        f"of {'VDD' if level else '0 V'}, where the table puts it: the cell does not hold still there")
    pct = min(math.ceil(abs(y - level * vdd) / vdd * 100), round(REDUCED * 100))
    return (100 - pct) / 100 if level else pct / 100


def osc_jobs(dut, rundir):
    """The static state's operating point (leakage, output level; the deck VDD lower, as leak_jobs'), and one
    transient per input for its capacitance (the other inputs at their static levels)."""
    cell, vdd, tm = dut.cell, dut.vdd, dut.tm
    out = cell.outputs[0]
    lvl = cell.static_output[out]
    pg = {"VPWR": "vp0", "VPB": "vb0", "VGND": "gn", "VNB": "gn"}
    lines = ["Vp0 vp0 0 0", "Vb0 vb0 0 0"]
    nodes = {}
    for p, v in cell.static.items():
        lines.append(f"Va0_{p.lower()} a0_{p.lower()} 0 {0 if v else -vdd:g}")
        nodes[p] = f"a0_{p.lower()}"
    nodes[out] = f"y0_{out.lower()}"
    lines += [dut.inst(0, nodes, pg), f".nodeset v(y0_{out.lower()})={vdd * lvl - vdd:g}"]
    names = ["p0", f"y0_{out.lower()}"]
    lets = [f"let p0 = -{vdd:g} * (i(vp0) + i(vb0))", f"let y0_{out.lower()} = v(y0_{out.lower()}) + {vdd:g}"]
    jobs = {("leak",): (pathlib.Path(rundir) / "leak",
                        template("leak.sp", header=dut.head("leakage of the static state", OPTIONS_LEAK),
                                 vdd=f"{vdd:g}", copies="\n".join(lines), lets="\n".join(lets), names=" ".join(names)),
                        names)}
    s = tm.slews[CAP_AT[0]]
    hold = float(f"{OSC_HOLD_NS * tm.scale:.12g}")
    load = LOAD_FRACTIONS[CAP_AT[1]] * MAX_CAPACITANCE_PF
    for pin in cell.inputs:
        side = {p: v for p, v in cell.static.items() if p != pin}
        srcs, sn = dut.sides("c", side)
        ta = tran_args(tm, s, vdd, hold)
        deck = template("osc_cap.sp", header=dut.head(f"input capacitance {pin}"), pin=pin, cell=cell.name,
                        static=state_text(cell.static), slew=s, load=f"{load:.6g}",
                        vdd=f"{vdd:g}", sides=srcs, inst=dut.inst("c", dict(sn, **{pin: "in", out: "out"}), SHARED_PG),
                        start=f"{vdd * lvl:g}", **ta)
        jobs[("cap", pin)] = (pathlib.Path(rundir) / f"cap_{pin}", deck, [])
    return jobs


def read_charge(path):
    """(time, q, output) of the capacitance deck's q.txt (its header line skipped); a run cut short is an
    error."""
    rows = []
    if not pathlib.Path(path).exists():
        raise CharError(f"{path}: ngspice wrote no charge")
    for line in pathlib.Path(path).read_text().splitlines():
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            continue
    if len(rows) < 100 or any(len(r) < 3 for r in rows):
        raise CharError(f"{path}: {len(rows)} time points, the run did not write its charge whole")
    return [r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows]


def _interp(t, y, x):
    k = next((k for k in range(1, len(t)) if t[k] >= x), len(t) - 1)
    return y[k - 1] + (y[k] - y[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])


def _mean(t, q, a, b):
    """The time mean of q over [a, b], the samples joined straight, the ends interpolated."""
    pts = [(a, _interp(t, q, a))] + [(x, y) for x, y in zip(t, q) if a < x < b] + [(b, _interp(t, q, b))]
    return sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(pts, pts[1:])) / (b - a)


def state_charge(t, q, y, vmid, a, b):
    """The charge of a held state over [a, b], as a function of time: the line through the means of its two
    halves, each taken over whole periods of the output where it crosses vmid rising twice or more there
    (the first to the last crossing: a part period would weigh one phase), else over the half. A line, as a
    constant current through the source (no charge between states) moves the charge steadily."""
    # the run's last time point is the deck's stop time written in 6 digits and read back: a part in 1e9 apart
    if abs(b - t[-1]) <= 1e-9 * t[-1]:
        b = t[-1]
    if not t[0] <= a < b <= t[-1]:
        raise CharError(f"state charge over [{a:.6g}, {b:.6g}] s: outside the run [{t[0]:.6g}, {t[-1]:.6g}] s")
    m = (a + b) / 2
    got = []
    for lo, hi in ((a, m), (m, b)):
        ups = [t[k - 1] + (vmid - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])
               for k in range(1, len(t)) if lo <= t[k - 1] and t[k] <= hi and y[k - 1] < vmid <= y[k]]
        if len(ups) >= 2:
            lo, hi = ups[0], ups[-1]
        got.append(((lo + hi) / 2, _mean(t, q, lo, hi)))
    (c0, q0), (c1, q1) = got
    slope = (q1 - q0) / (c1 - c0)
    return lambda x: q1 + slope * (x - c1)


def osc_caps(t, q, y, t0, t0e, t1, t1e, tend, hold, vdd):
    """(rise, fall) pF from the charge q = the integral of the source's current (negative while it delivers):
    rise from the static state (q at t0, the start, an operating point) to the oscillating state's charge at
    the end of the rising edge; fall from that at the start of the falling edge to the static state's at its
    end (state_charge over the second half of each hold)."""
    on = state_charge(t, q, y, vdd / 2, t1 - hold * OSC_AVG_FRACTION, t1)
    off = state_charge(t, q, y, vdd / 2, tend - hold * OSC_AVG_FRACTION, tend)
    return -(on(t0e) - _interp(t, q, t0)) / vdd * 1e12, (off(t1e) - on(t1)) / vdd * 1e12


def characterise_oscillator(cell, corner, netlist, rundir, workers, tm=None):
    """Procedures osc_static and osc_cap. The static state must hold the output at the table's level, within
    the reduced band at least (osc_static_level); leakage: that state alone. With the enable on the cell
    oscillates and draws its switching current: no leakage, nothing stated. Input capacitance, rise: the
    charge from the static state to the oscillating state's average / VDD; fall: from that average back to
    the static state at the end of the low hold / VDD."""
    dut = Dut(cell, corner, netlist, tm)
    vdd, tm = dut.vdd, dut.tm
    out = cell.outputs[0]
    jobs = osc_jobs(dut, rundir)
    for pin in cell.inputs:     # a file of an earlier run is never read
        (jobs[("cap", pin)][0] / "q.txt").unlink(missing_ok=True)
    res = run_all(jobs, workers)
    r = res[("leak",)]
    y = r[f"y0_{out.lower()}"]
    level = cell.static_output[out]
    swing = osc_static_level(y, level, vdd)
    caps = {}
    hold = float(f"{OSC_HOLD_NS * tm.scale:.12g}")
    s = tm.slews[CAP_AT[0]]
    for pin in cell.inputs:
        t, q, vout = read_charge(pathlib.Path(rundir) / f"cap_{pin}" / "q.txt")
        caps[pin] = list(osc_caps(t, q, vout, *[x * 1e-9 for x in edges(tm, s, hold)], hold * 1e-9, vdd))
    static = state_text(cell.static)
    return dict(cell=cell.name, corner=corner, vdd=vdd, kind="oscillator", switches=False, reason=OSC_REASON,
                enable=cell.enable, static=cell.static, static_output=cell.static_output, static_when=static,
                static_level=y, static_swing=swing, inputs=cell.inputs, outputs=cell.outputs, functions={},
                stated_swing={}, too_slow=False, time_scale=tm.scale, slews=list(tm.slews),
                max_transition=tm.max_transition, hold=tm.hold, osc_hold=float(f"{OSC_HOLD_NS * tm.scale:.12g}"),
                leakage={static: r["p0"] * 1e9}, caps=caps, timing=[], ranges={}, limits={},
                loads={}, settle=0.0)


def _leak_of(leak, cell, arc, rel_level):
    """Leakage (nW) of the input state the arc leaves after its related input reaches rel_level."""
    st = {p: (rel_level if p == arc.rel else arc.side[p]) for p in cell.inputs}
    return leak[state_text(st)]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--magdir", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--timescale", required=True, help="the corner's time scale (timescale.py's JSON)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--record", help="record item (record/record.py) of step `charcell`")
    a = ap.parse_args()
    t0 = time.time()
    out = pathlib.Path(a.out)
    out.unlink(missing_ok=True)
    mag = pathlib.Path(a.magdir) / f"{a.cell}.mag"

    def record(verdict, counts, outputs=(), data=None):
        if a.record:
            import recorded
            recorded.write("charcell", a.record, verdict, counts,
                           [a.netlist, celltable.TABLE, a.timescale] + ([mag] if mag.exists() else []), outputs, data,
                           started=t0)
    try:
        table = celltable.load()
        if a.cell not in table:
            raise CharError(f"{a.cell} is not in {celltable.TABLE}")
        cell = table[a.cell]
        if not cell.logic and not cell.oscillator:
            raise CharError(f"{a.cell} has no logic to characterise")
        width = cell_width(a.magdir, a.cell)
        how = characterise_oscillator if cell.oscillator else characterise
        frag = how(cell, a.corner, a.netlist, pathlib.Path(a.rundir) / a.corner / a.cell, a.jobs,
                   Times(read_scale(a.timescale, a.corner)))
        frag.update(width_um=width, footprint=cell.footprint, netlist=pathlib.Path(a.netlist).name,
                    pg=cell.pg, seconds=round(time.time() - t0, 1))
    except (CharError, celltable.TableError) as e:
        record("fail", {"errors": 1}, data={"error": str(e)})
        sys.exit(f"char: {a.cell} {a.corner}: {e}")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(frag, indent=1) + "\n")
    tmp.replace(out)
    data = {"switches": frag["switches"], "reason": frag["reason"], "swing": frag["stated_swing"], "limits": frag["limits"],
            "settle": frag["settle"]}
    if frag.get("kind") == "oscillator":
        data.update({k: frag[k] for k in ("kind", "static_when", "static_level", "static_swing", "leakage", "caps")})
    record("pass", {"errors": 0, "arcs": len(frag["timing"]), "switches": int(frag["switches"])}, [out], data)
    sw = "".join(f", {o} reduced swing {lo:.0%}..{hi:.0%} of VDD" for o, (lo, hi) in frag["stated_swing"].items())
    if frag.get("kind") == "oscillator":
        o = frag["outputs"][0]
        print(f"char: {a.cell} {a.corner}: oscillator, static at {frag['static_when']} with {o} = "
              f"{frag['static_level']:.4g} V, leakage {frag['leakage'][frag['static_when']]:.4g} nW, capacitance "
              + ", ".join(f"{p} {r * 1e3:.4g}/{f * 1e3:.4g} fF" for p, (r, f) in frag["caps"].items())
              + f" ({frag['seconds']} s)")
        return
    print(f"char: {a.cell} {a.corner}: {'switches' + sw if frag['switches'] else 'does not switch: ' + frag['reason']}"
          f" ({frag['seconds']} s)")


if __name__ == "__main__":
    main()
