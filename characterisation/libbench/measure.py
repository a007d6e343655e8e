"""What the bench simulates, planned from the Liberty file alone, and the figures it measures.

Plan: for every cell with timing, every arc (related pin -> output pin) at the four corners and the
centre of each of its tables, plus every input state for leakage. Everything that shapes a run
(corner, trip points, slew derate, units, index values, supply levels, side inputs) is read from the
file being checked. The measured figures are in the Liberty file's own units.

Methods (chosen to differ from characterisation/char.py):
- one device under test per deck, one deck per (arc, slew, load) point; a PULSE source (not PWL)
  whose ramp is built from the file's slew thresholds and slew_derate_from_library;
- ngspice writes raw waveforms (wrdata); delays, transitions, charges and energies are found here;
- input capacitance = charge integrated from the input source current over each input edge / swing,
  at every checked point (the charge between two settled states does not depend on slew or load);
- internal energy = supply energy integrated here over each edge window, minus the static supply
  power of the state before and after the input crossing, minus C*V^2/2 on every edge (the kit's
  split); the static powers come from the bench's own operating points;
- leakage per input state from the ground-side current of an operating point (the characterisation
  uses the supply side), one DUT whose input sources are stepped with `alter`. The ground side is
  also the better-conditioned reading: node voltages near 0 V carry tiny floating-point steps, while
  at nodes near VDD Kirchhoff's current law holds only to about sum(1/R) * ulp(VDD), some 1e-16 A in
  the extracted inverter -- seen as the supply-side A=0 current at ff moving by 1e-16 A (3 % of the
  2.9 fA) when an unrelated source was added to the deck; the ground-side current did not move.
"""
import pathlib

from . import boolexpr, spice, wave
from .corner import Corner
from .liberty import LibertyError, axes, read

TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1us": 1e-6}
CAP_UNITS = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}
POWER_UNITS = {"1nW": 1e-9, "1pW": 1e-12, "1uW": 1e-6, "1mW": 1e-3, "1W": 1.0}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
# The input is held this long after each edge; the run fails unless the output has settled to
# within SETTLE of its rail by the end of the hold (so the edge energy is complete).
HOLD_S = 15e-9
DELAY_S = 0.2e-9
SETTLE = 1e-4


class Units:
    def __init__(self, lib):
        try:
            self.time = TIME_UNITS[lib.need("time_unit")]
            self.power = POWER_UNITS[lib.need("leakage_power_unit")]
            (num, unit), = lib.complex["capacitive_load_unit"]
            self.cap = float(num) * CAP_UNITS[unit.lower()]
        except (KeyError, ValueError) as e:
            raise LibertyError(f"units the bench does not know: {e}") from None
        if lib.need("voltage_unit") != "1V":
            raise LibertyError(f"voltage_unit {lib.need('voltage_unit')}, the bench expects 1V")
        self.energy = self.cap  # internal power tables: energy in capacitive_load_unit * V^2

    def key(self):
        return (self.time, self.power, self.cap)


class Trips:
    """Trip points (fractions of the swing) and derate, from the library header."""

    def __init__(self, lib):
        p = lambda n: lib.num(n) / 100.0
        self.in_rise, self.in_fall = p("input_threshold_pct_rise"), p("input_threshold_pct_fall")
        self.out_rise, self.out_fall = p("output_threshold_pct_rise"), p("output_threshold_pct_fall")
        self.lo_rise, self.hi_rise = p("slew_lower_threshold_pct_rise"), p("slew_upper_threshold_pct_rise")
        self.lo_fall, self.hi_fall = p("slew_lower_threshold_pct_fall"), p("slew_upper_threshold_pct_fall")
        self.derate = lib.num("slew_derate_from_library") if "slew_derate_from_library" in lib.simple else 1.0
        for lo, hi in ((self.lo_rise, self.hi_rise), (self.lo_fall, self.hi_fall)):
            if not 0 <= lo < hi <= 1:
                raise LibertyError(f"slew thresholds {lo * 100:g}/{hi * 100:g} %")

    def ramp(self, index, rising):
        """Full-swing time of a linear edge whose lo-hi time is index * derate (seconds given)."""
        lo, hi = (self.lo_rise, self.hi_rise) if rising else (self.lo_fall, self.hi_fall)
        return index * self.derate / (hi - lo)

    def key(self):
        return tuple(vars(self).values())


def five_points(s_idx, l_idx):
    """Four corners and the centre of a table, as (slew, load) index values."""
    ci, cj = len(s_idx) // 2, len(l_idx) // 2
    pts = [(s_idx[0], l_idx[0]), (s_idx[0], l_idx[-1]), (s_idx[-1], l_idx[0]), (s_idx[-1], l_idx[-1]),
           (s_idx[ci], l_idx[cj])]
    return list(dict.fromkeys(pts))


class CellPlan:
    def __init__(self, lib, cell, corner):
        self.name = cell.name
        self.pg = {}
        for g in cell.groups("pg_pin"):
            net = g.get("voltage_name", g.name)
            if net not in corner.levels:
                raise LibertyError(f"{cell.name}: pg_pin {g.name} voltage {net} not in voltage_map")
            self.pg[g.name] = (g.need("pg_type"), corner.levels[net])
        powers = [v for t, v in self.pg.values() if t == "primary_power"]
        if len(powers) != 1 or powers[0] <= 0:
            raise LibertyError(f"{cell.name}: expected one primary_power pin at a positive level")
        self.vdd = powers[0]
        pins = cell.groups("pin")
        self.inputs = sorted(p.name for p in pins if p.get("direction") == "input")
        self.outputs = sorted(p.name for p in pins if p.get("direction") == "output")
        self.arcs = {}          # (related, out) -> (side-input dict, [points])
        for p in pins:
            if p.get("direction") != "output":
                continue
            func = boolexpr.parse(p.get("function")) if p.get("function") else None
            for t in p.groups("timing"):
                rel = t.need("related_pin")
                pts = []
                for kind in DELAY_TABLES:
                    for tab in t.groups(kind):
                        pts += five_points(*axes(lib, tab)[:2])
                for ip in p.groups("internal_power"):
                    if ip.get("related_pin") == rel:
                        for kind in POWER_TABLES:
                            for tab in ip.groups(kind):
                                pts += five_points(*axes(lib, tab)[:2])
                side = self._side(rel, p.name, func, t.get("when"))
                old = self.arcs.get((rel, p.name), (side, []))[1]
                self.arcs[(rel, p.name)] = (side, list(dict.fromkeys(old + pts)))

    def _side(self, rel, out, func, when):
        """Levels of the other inputs that let `rel` switch `out`: the arc's `when`, else the first
        assignment under which the output function depends on `rel`."""
        others = [i for i in self.inputs if i != rel]
        if rel not in self.inputs:
            raise LibertyError(f"{self.name}: related_pin {rel} is not an input")
        cands = boolexpr.states(others)
        if when:
            w = boolexpr.parse(when)
            cands = [s for s in cands if w(dict(s, **{rel: 0})) and w(dict(s, **{rel: 1}))]
            if len(cands) != 1:
                raise LibertyError(f"{self.name}: when {when!r} of arc {rel}->{out} fixes {len(cands)} states")
        if func is None:
            if others:
                raise LibertyError(f"{self.name}: output {out} has no function to sensitise {rel}")
            return {}
        for s in cands:
            if func(dict(s, **{rel: 0})) != func(dict(s, **{rel: 1})):
                return s
        raise LibertyError(f"{self.name}: {out} never depends on {rel}")

    def key(self):
        return (self.name, tuple(sorted(self.pg.items())), tuple(self.inputs), tuple(self.outputs),
                tuple(sorted((k, tuple(sorted(v[0].items())), tuple(v[1])) for k, v in self.arcs.items())))


class Plan:
    def __init__(self, lib_path):
        self.lib = read(lib_path)
        self.corner = Corner(self.lib)
        self.units = Units(self.lib)
        self.trips = Trips(self.lib)
        self.cells = [CellPlan(self.lib, c, self.corner) for c in self.lib.groups("cell")
                      if any(p.groups("timing") for p in c.groups("pin"))]

    def key(self):
        return (self.corner.name, self.corner.process, self.corner.temp, self.corner.vdd, self.units.key(),
                self.trips.key(), tuple(c.key() for c in self.cells))


# ---------------------------------------------------------------- decks
def _nodes(cp, extra):
    nodes = {p: f"n_{p.lower()}" for p in list(cp.pg) + cp.inputs + cp.outputs}
    nodes.update(extra)
    return nodes


def _pg_sources(cp):
    return "".join(f"v_{p.lower()} n_{p.lower()} 0 {v:g}\n" for p, (_, v) in sorted(cp.pg.items()))


def point_run(plan, cp, netlist, arc, side, slew, load, rundir):
    """One transient: the related input rises, then falls; the rest held at `side`."""
    rel, out = arc
    u, tr = plan.units, plan.trips
    vdd = cp.vdd
    r_up = tr.ramp(slew * u.time, True)
    r_dn = tr.ramp(slew * u.time, False)
    t_dn = DELAY_S + r_up + HOLD_S          # falling edge starts
    t_end = t_dn + r_dn + HOLD_S
    step = min(1e-12, min(r_up, r_dn) / 60)
    srcs = _pg_sources(cp)
    for i in cp.inputs:
        if i != rel:
            srcs += f"v_{i.lower()} n_{i.lower()} 0 {vdd * side[i]:g}\n"
    srcs += (f"v_{rel.lower()} n_{rel.lower()} 0 pulse(0 {vdd:g} {DELAY_S:.6g} {r_up:.6g} {r_dn:.6g} "
             f"{HOLD_S:.6g} {2 * t_end:.6g})\n")
    vecs = [f"v(n_{rel.lower()})", f"v(n_{out.lower()})", f"i(v_{rel.lower()})"] + \
        [f"i(v_{p.lower()})" for p in sorted(cp.pg)]
    deck = (spice.head(f"libcheck {cp.name} {rel}->{out} slew {slew:g} load {load:g}", plan.corner,
                       netlist, spice.TRAN_OPTIONS)
            + srcs + spice.dut(cp.name, spice.subckt_ports(netlist, cp.name), _nodes(cp, {}))
            + f"c_load n_{out.lower()} 0 {load * u.cap:.6g}\n"
            + f".control\ntran {step:.6g} {t_end + 0.1e-9:.6g} 0 {step:.6g}\nwrdata wave.txt {' '.join(vecs)}\n"
            + ".endc\n.end\n")
    (path,) = spice.run(rundir, deck, ["wave.txt"])
    w = spice.read_wrdata(path, vecs)
    return dict(w=w, vecs=vecs, t_up=DELAY_S, t_dn=t_dn, t_end=t_end, r_up=r_up, r_dn=r_dn)


def leak_run(plan, cp, netlist, rundir):
    """Operating point at every input state, one DUT, inputs stepped with alter."""
    vdd = cp.vdd
    states = boolexpr.states(cp.inputs)
    gnd = [p for p, (_, v) in cp.pg.items() if v == 0]
    sup = [p for p, (_, v) in cp.pg.items() if v > 0]
    ctl = []
    for k, s in enumerate(states):
        ctl += [f"alter v_{i.lower()} dc = {vdd * s[i]:g}" for i in cp.inputs]
        ctl += ["op",
                # ground side: current leaving the cell through every 0 V pg pin
                f"let g{k} = {' + '.join(f'i(v_{p.lower()})' for p in gnd)}",
                # supply side (for the energy's static part): current the >0 V sources deliver
                f"let s{k} = -({' + '.join(f'{cp.pg[p][1]:g} * i(v_{p.lower()})' for p in sup)})",
                f"print g{k} s{k}"]
    srcs = _pg_sources(cp) + "".join(f"v_{i.lower()} n_{i.lower()} 0 0\n" for i in cp.inputs)
    deck = (spice.head(f"libcheck {cp.name} leakage", plan.corner, netlist, spice.OP_OPTIONS) + srcs
            + spice.dut(cp.name, spice.subckt_ports(netlist, cp.name), _nodes(cp, {}))
            + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    spice.run(rundir, deck, [])
    got = {}
    for ln in (pathlib.Path(rundir) / "ngspice.log").read_text().splitlines():
        f = ln.split()
        if len(f) == 3 and f[1] == "=" and f[0][:1] in "gs" and f[0][1:].isdigit():
            got[f[0]] = float(f[2])
    out = {}
    for k, s in enumerate(states):
        if f"g{k}" not in got or f"s{k}" not in got:
            raise spice.SimError(f"{rundir}: operating point {k} not printed")
        out[tuple(sorted(s.items()))] = dict(gnd_w=vdd * got[f"g{k}"], sup_w=got[f"s{k}"])
    return out


# ---------------------------------------------------------------- figures from a run
def figures(plan, cp, arc, side, slew, load, run, leak):
    """Every Liberty figure of one point, in the file's units."""
    rel, out = arc
    u, tr = plan.units, plan.trips
    vdd = cp.vdd
    w = run["w"]
    t = w["time"]
    vin, vout, iin = (w[v] for v in run["vecs"][:3])
    # settled before each edge and at the end; the output must have moved to the other rail
    marks = {"start": run["t_up"], "before fall": run["t_dn"], "end": run["t_end"]}
    lvl = {}
    for m, x in marks.items():
        y = wave.at(t, vout, x)
        if abs(y) < SETTLE * vdd:
            lvl[m] = 0
        elif abs(y - vdd) < SETTLE * vdd:
            lvl[m] = 1
        else:
            raise wave.WaveError(f"{cp.name} {rel}->{out} slew {slew:g} load {load:g}: output "
                                 f"{y:.4g} V at {m} ({x * 1e9:.3g} ns) is not settled at a rail")
    if lvl["start"] == lvl["before fall"] or lvl["before fall"] == lvl["end"]:
        raise wave.WaveError(f"{cp.name} {rel}->{out}: output did not switch on both input edges")
    # input rises first: output falls -> negative unate
    sense = "negative_unate" if lvl["before fall"] == 0 else "positive_unate"
    edges = {"up": (run["t_up"], True, run["t_dn"]), "dn": (run["t_dn"], False, run["t_end"])}
    # which input edge makes the output rise / fall
    cause = {"rise": "dn", "fall": "up"} if sense == "negative_unate" else {"rise": "up", "fall": "dn"}
    f = dict(sense=sense)
    static = {}
    for e, (t0, in_rising, t1) in edges.items():
        # input state before and after this edge, for the static supply power
        before = dict(side, **{rel: 0 if in_rising else 1})
        after = dict(side, **{rel: 1 if in_rising else 0})
        static[e] = tuple(leak[tuple(sorted(s.items()))]["sup_w"] for s in (before, after))
    for o, e in cause.items():
        t0, in_rising, t1 = edges[e]
        out_rising = o == "rise"
        th_in = tr.in_rise if in_rising else tr.in_fall
        t_in = wave.crossing(t, vin, th_in * vdd, in_rising, t0)
        th_out = tr.out_rise if out_rising else tr.out_fall
        t_out = wave.crossing(t, vout, th_out * vdd, out_rising, t0)
        lo, hi = (tr.lo_rise, tr.hi_rise) if out_rising else (tr.lo_fall, tr.hi_fall)
        first, second = (lo, hi) if out_rising else (hi, lo)
        ta = wave.crossing(t, vout, first * vdd, out_rising, t0)
        tb = wave.crossing(t, vout, second * vdd, out_rising, ta)
        f[f"cell_{o}"] = (t_out - t_in) / u.time
        f[f"{o}_transition"] = (tb - ta) / tr.derate / u.time
        # supply energy of the window, from the supply currents (delivered = -i(source))
        e_sup = 0.0
        for p, (_, v) in cp.pg.items():
            if v > 0:
                e_sup += v * -wave.integral(t, w[f"i(v_{p.lower()})"], t0, t1)
        p_before, p_after = static[e]
        e_static = p_before * (t_in - t0) + p_after * (t1 - t_in)
        f[f"{o}_power"] = (e_sup - e_static - load * u.cap * vdd ** 2 / 2) / u.energy
    # input charge over each input edge, per volt of swing
    q_up = -wave.integral(t, iin, run["t_up"], run["t_dn"])
    q_dn = wave.integral(t, iin, run["t_dn"], run["t_end"])
    f["rise_capacitance"] = q_up / vdd / u.cap
    f["fall_capacitance"] = q_dn / vdd / u.cap
    return f


def simulate(lib_path, pexdir, rundir, jobs=2, only=None):
    """Run every deck the plan needs; -> {'plan': key, 'cells': {cell: {...}}}.

    only: optional {cell: [(arc, (slew, load))]} to run a subset (the arc check)."""
    plan = Plan(lib_path)
    rundir = pathlib.Path(rundir)
    todo = {}
    for cp in plan.cells:
        netlist = pathlib.Path(pexdir) / f"{cp.name}.pex.spice"
        if not netlist.exists():
            raise spice.SimError(f"{netlist} not found (make -C signoff pex, or PEXDIR=)")
        todo[(cp.name, "leak")] = (lambda cp=cp, n=netlist: leak_run(plan, cp, n, rundir / cp.name / "leak"))
        for arc, (side, pts) in cp.arcs.items():
            if only is not None:
                pts = [p for a, p in only.get(cp.name, []) if a == arc]
            for (s, c) in pts:
                d = rundir / cp.name / f"{arc[0]}_{arc[1]}_s{s:g}_c{c:g}"
                todo[(cp.name, arc, (s, c))] = (lambda cp=cp, n=netlist, a=arc, sd=side, s=s, c=c, d=d:
                                                point_run(plan, cp, n, a, sd, s, c, d))
    raw = spice.run_many(todo, jobs)
    cells = {}
    for cp in plan.cells:
        leak = raw[(cp.name, "leak")]
        res = dict(leak=leak, arcs={})
        for arc, (side, _) in cp.arcs.items():
            for key in [k for k in raw if k[0] == cp.name and k[1] == arc]:
                s, c = key[2]
                res["arcs"].setdefault(arc, {})[(s, c)] = figures(plan, cp, arc, side, s, c, raw[key], leak)
        cells[cp.name] = res
    return dict(plan=plan.key(), corner=str(plan.corner), cells=cells)


# ---------------------------------------------------------------- simulations kept in a record
def _tuples(x):
    return tuple(_tuples(v) for v in x) if isinstance(x, list) else x


def to_json(sims):
    """simulate()'s result as JSON-safe data (tuple keys as [key, value] pairs); from_json undoes it.
    Floats survive exactly (json writes their repr)."""
    cells = {}
    for name, r in sims["cells"].items():
        cells[name] = {"leak": [[[list(kv) for kv in state], v] for state, v in r["leak"].items()],
                       "arcs": [[list(arc), [[list(pt), f] for pt, f in pts.items()]]
                                for arc, pts in r["arcs"].items()]}
    return {"plan": sims["plan"], "corner": sims["corner"], "cells": cells}


def from_json(d):
    cells = {}
    for name, r in d["cells"].items():
        cells[name] = {"leak": {_tuples(state): v for state, v in r["leak"]},
                       "arcs": {tuple(arc): {tuple(pt): f for pt, f in pts} for arc, pts in r["arcs"]}}
    return dict(plan=_tuples(d["plan"]), corner=d["corner"], cells=cells)


def netlists(lib_path, pexdir):
    """The extracted netlists simulate() reads for a file: one per cell with timing."""
    return [pathlib.Path(pexdir) / f"{cp.name}.pex.spice" for cp in Plan(lib_path).cells]
