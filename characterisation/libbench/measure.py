"""The figures the bench measures from its runs (plan.py says which runs, runs.py makes them).

Methods (chosen to differ from characterisation/char.py):
- one device under test per deck, one deck per (arc, slew, load) point; ngspice writes raw waveforms
  (wrdata); delays, transitions, charges and energies are found here (wave.py);
- input capacitance = charge integrated from the input source current over each input edge / swing,
  at every checked point (the charge between two settled states does not depend on slew or load);
- internal energy = supply energy integrated here over each edge window, minus the static supply
  power of the state before and after the input crossing, minus C*V^2/2 on every edge (the kit's
  split); the static powers come from the bench's own operating points;
- leakage per state: the power the supply pins deliver at an operating point, in a deck with every
  level VDD lower so that the supply currents are read at nodes near 0 V (runs.leak_run says why);
- a cell that claims not to switch: per run, each output's closest approach to each rail over the
  window after each input edge, its level and drift at the end of the window, and the input charges.
- an oscillator's input capacitance: the charge the input source has delivered, summed here over the run;
  each state's charge is the line through its means over the two halves of the second half of that state's
  hold (the oscillating state's halves whole periods of the output, split at the middle one of its rising
  VDD/2 crossings there, so the phase at which a window ends does not count): a constant current through the
  source is no charge between the states. Rise: from the start to the oscillating line at the end of the
  rising edge; fall: from that line at the start of the falling edge to the static line at its end; each per
  volt of swing.
A run that fails (ngspice, or a waveform the figures cannot be read from) is kept as {"error": why}
and judged as a failure of that point.
"""
import pathlib
from functools import partial

from . import runs, spice, wave
from .plan import (DELAY_TABLES, POWER_TABLES, Plan, Trips, Units, five_points,  # noqa: F401 (re-exported)
                   items)

# Runs of a cell that claims not to switch: nothing is timed on them, so a coarser step than the timed
# runs' 1 ps; the input charge integrates over settled states.
NOSWITCH_STEP_S = 2e-12
# The drift of a held output is read over the last DRIFT_S of each window (judged by compare.settled).
DRIFT_S = 10e-9
# An oscillator's run: the input held high, then low, OSC_HOLD_S each (x the file's time scale); the oscillating
# state's charge is read over whole periods of the output in the second half of the high hold.
OSC_HOLD_S = 60e-9
OSC_WINDOW = 0.5


def figures(plan, cp, arc, a, slew, load, run, leak):
    """Every Liberty figure of one timed point, in the file's units."""
    rel, out = arc
    u, tr = plan.units, plan.trips
    vdd = cp.vdd
    w = run["w"]
    t = w["time"]
    vin, vout, iin = w[run["vin"]], w[run["vout"][out]], w[run["iin"]]
    # the output must be at a level before each edge and at the end, past the file's slew thresholds (the
    # reduced-swing band, so every transition is measurable; whether it reaches the swing the file states,
    # or the full band, is judged apart on the levels kept here), and move to the other level on each edge;
    # then settled there (within SETTLE of VDD of the bench's own operating point of that state: the rail
    # itself at 1.8 V, 91 % of VDD for the inverter's high output at 60 mV), so the edge energy is complete
    marks = {"start": run["t_up"], "before fall": run["t_dn"], "end": run["t_end"]}
    rel_at = {"start": 0, "before fall": 1, "end": 0}
    band_lo, band_hi = tr.band()
    lvl, ys = {}, {}
    for m, x in marks.items():
        y = ys[m] = wave.at(t, vout, x)
        lvl[m] = 0 if y < band_lo * vdd else 1 if y > band_hi * vdd else None
    if None in lvl.values() or lvl["start"] == lvl["before fall"] or lvl["before fall"] == lvl["end"]:
        got = ", ".join(f"{wave.at(t, vout, x):.4g} V" for x in marks.values())
        raise wave.WaveError(f"the output does not switch: {out} at {got} (start, after the rise of {rel}, "
                             "after its fall)")
    for m, x in marks.items():
        y = wave.at(t, vout, x)
        op = leak.get((items(dict(a.side, **{rel: rel_at[m]})), ()))
        if op is None or "error" in op:
            raise wave.WaveError(f"no operating point of the state at {m}: {op and op['error']}")
        if abs(y - op["out"][out]) >= runs.SETTLE * vdd:
            raise wave.WaveError(f"output {y:.4g} V at {m} ({x * 1e9:.3g} ns) is not settled at its operating "
                                 f"point {op['out'][out]:.4g} V")
    # input rises first: output falls -> negative unate
    sense = "negative_unate" if lvl["before fall"] == 0 else "positive_unate"
    edges = {"up": (run["t_up"], True, run["t_dn"]), "dn": (run["t_dn"], False, run["t_end"])}
    cause = {"rise": "dn", "fall": "up"} if sense == "negative_unate" else {"rise": "up", "fall": "dn"}
    # the worst levels of this run: the highest low level and the lowest high level (V)
    f = dict(sense=sense, levels=dict(low=max(ys[m] for m in marks if lvl[m] == 0),
                                      high=min(ys[m] for m in marks if lvl[m] == 1)))
    static = {}
    for e, (t0, in_rising, t1) in edges.items():
        # input state before and after this edge, for the static supply power
        before = dict(a.side, **{rel: 0 if in_rising else 1})
        after = dict(a.side, **{rel: 1 if in_rising else 0})
        got = [leak[(items(s), ())] for s in (before, after)]
        for g in got:
            if "error" in g:
                raise wave.WaveError(f"static power: {g['error']}")
        static[e] = tuple(g["sup_w"] for g in got)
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
    f.update(charges(plan, cp, run))
    return f


def charges(plan, cp, run):
    """Input charge over each input edge, per volt of swing, in the file's capacitance unit."""
    w = run["w"]
    t, iin = w["time"], w[run["iin"]]
    q_up = -wave.integral(t, iin, run["t_up"], run["t_dn"])
    q_dn = wave.integral(t, iin, run["t_dn"], run["t_end"])
    return dict(rise_capacitance=q_up / cp.vdd / plan.units.cap, fall_capacitance=q_dn / cp.vdd / plan.units.cap)


def transition(plan, cp, t, v, t0, t1):
    """The output's transition over [t0, t1] (the file's slew thresholds and derate, its time unit) in the
    direction it moves there, or None where it does not cross both thresholds."""
    tr = plan.trips
    rising = wave.at(t, v, t1) > wave.at(t, v, t0)
    lo, hi = (tr.lo_rise, tr.hi_rise) if rising else (tr.lo_fall, tr.hi_fall)
    first, second = (lo, hi) if rising else (hi, lo)
    try:
        ta = wave.crossing(t, v, first * cp.vdd, rising, t0)
        tb = wave.crossing(t, v, second * cp.vdd, rising, ta)
    except wave.WaveError:
        return None
    return (tb - ta) / tr.derate / plan.units.time if tb <= t1 else None


def edge_figures(plan, cp, run):
    """A run of a cell that claims not to switch: per output and input edge ('rise': the window from
    the start of the input rise to the start of its fall; 'fall': from there to the end), the closest
    approach to each rail (V), the level at the end and its drift over the window's last DRIFT_S, the
    transition where the output crosses both slew thresholds (else None); and the input charges."""
    w = run["w"]
    t = w["time"]
    f = dict(charges(plan, cp, run), out={})
    for o, name in run["vout"].items():
        v = w[name]
        f["out"][o] = {}
        for edge, (t0, t1) in (("rise", (run["t_up"], run["t_dn"])), ("fall", (run["t_dn"], run["t_end"]))):
            f["out"][o][edge] = dict(to0=wave.closest(t, v, 0.0, t0, t1), to1=wave.closest(t, v, cp.vdd, t0, t1),
                                     end=wave.at(t, v, t1),
                                     drift=abs(wave.at(t, v, t1) - wave.at(t, v, t1 - DRIFT_S * plan.time_scale)),
                                     transition=transition(plan, cp, t, v, t0, t1))
    f["start"] = {o: wave.at(t, w[name], run["t_up"]) for o, name in run["vout"].items()}
    return f


def running_charge(t, i):
    """The charge an input source has delivered from the run's start, at every time point (trapezoids; the
    source current is negative while it delivers)."""
    q = [0.0]
    for k in range(1, len(t)):
        q.append(q[-1] - (t[k] - t[k - 1]) * (i[k] + i[k - 1]) / 2)
    return q


def state_line(t, q, spans):
    """The line through the time means of q over the two spans [(lo, hi), (lo, hi)]: -> (value, slope) at the
    second span's middle."""
    (a0, b0), (a1, b1) = spans
    m0, m1 = wave.integral(t, q, a0, b0) / (b0 - a0), wave.integral(t, q, a1, b1) / (b1 - a1)
    c0, c1 = (a0 + b0) / 2, (a1 + b1) / 2
    return m1, (m1 - m0) / (c1 - c0), c1


def osc_figures(plan, cp, run):
    """A run of an oscillator: the input capacitance rise and fall (the file's capacitance unit), the span of
    whole periods the oscillating state's line was drawn over, the output's rising crossings of VDD/2 in it,
    the output's span there, and each state's slope (a constant current, A)."""
    w = run["w"]
    t, i = w["time"], w[run["iin"]]
    q = running_charge(t, i)
    hold = run["t_dn"] - run["t_up"] - run["r_up"]
    a, b = run["t_dn"] - OSC_WINDOW * hold, run["t_dn"]
    out = cp.outputs[0]
    v = w[run["vout"][out]]
    ups = []
    for k in range(1, len(t)):
        if a <= t[k] <= b and v[k - 1] < cp.vdd / 2 <= v[k]:
            ups.append(t[k - 1] + (cp.vdd / 2 - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
    if len(ups) >= 3:
        mid = ups[len(ups) // 2]
        on_spans = [(ups[0], mid), (mid, ups[-1])]
    else:
        on_spans = [(a, (a + b) / 2), ((a + b) / 2, b)]
    end = min(run["t_end"], t[-1])
    off_a = end - OSC_WINDOW * (run["t_end"] - run["t_dn"] - run["r_dn"])
    on_q, on_slope, on_c = state_line(t, q, on_spans)
    off_q, off_slope, off_c = state_line(t, q, [(off_a, (off_a + end) / 2), ((off_a + end) / 2, end)])
    unit = cp.vdd * plan.units.cap
    span = [wave.at(t, v, a)] + [vk for tk, vk in zip(t, v) if a < tk < b] + [wave.at(t, v, b)]
    rise = on_q + on_slope * (run["t_up"] + run["r_up"] - on_c) - wave.at(t, q, run["t_up"])
    fall = on_q + on_slope * (run["t_dn"] - on_c) - (off_q + off_slope * (run["t_dn"] + run["r_dn"] - off_c))
    return dict(rise_capacitance=rise / unit, fall_capacitance=fall / unit, window=[on_spans[0][0], on_spans[1][1]],
                crossings=len(ups), span=[min(span), max(span)], slopes=[on_slope, off_slope])


def _guard(fn, *args):
    """fn(*args), or {'error': why} when ngspice or the waveform reading fails."""
    try:
        return fn(*args)
    except (spice.SimError, wave.WaveError) as e:
        return {"error": str(e)}


def _bits(d):
    return "".join(f"{k}{v}" for k, v in sorted(d.items())) or "none"


def simulate(lib_path, pexdir, rundir, jobs=2, cells=None, only=None):
    """Run every deck the plan needs -> {'plan': key, 'corner': text, 'cells': {cell: results}}.

    cells: names of the cells to simulate (default: every planned cell); only: {cell: [(arc, (slew,
    load))]} runs those timed points alone (and the cell's leakage states), for the arc gate."""
    plan = Plan(lib_path)
    rundir = pathlib.Path(rundir)
    if only is not None:
        cells = list(only)
    chosen = [cp for cp in plan.cells if cells is None or cp.name in cells]
    todo = {}
    for cp in chosen:
        netlist = pathlib.Path(pexdir) / f"{cp.name}.pex.spice"
        if not netlist.exists():
            raise spice.SimError(f"{netlist} not found (make -C signoff pex, or PEXDIR=)")
        d = rundir / cp.name
        for key, (ins, held) in cp.leak_runs.items():
            todo[(cp.name, "leak", key)] = partial(_guard, runs.leak_run, plan, cp, netlist, ins, held,
                                                   d / f"leak_{_bits(ins)}_held_{_bits(held)}")
        for arc, a in cp.arcs.items():
            pts = a.points if only is None else [p for x, p in only.get(cp.name, []) if x == arc]
            for (s, c) in pts:
                todo[(cp.name, "arc", arc, (s, c))] = partial(_guard, runs.edge_run, plan, cp, netlist, arc[0], a.side,
                                                              a.init, s, c, d / f"{arc[0]}_{arc[1]}_s{s:g}_c{c:g}",
                                                              plan.hold)
        if only is None:
            for rel, (side, init) in cp.osc.items():
                r = d / f"osc_{rel}_side_{_bits(side)}_init_{_bits(init)}"
                todo[(cp.name, "osc", rel)] = partial(_guard, runs.edge_run, plan, cp, netlist, rel, side, init,
                                                      cp.edge_slew, 0, r, OSC_HOLD_S * plan.time_scale, NOSWITCH_STEP_S)
            for key, (rel, side, init) in cp.edges.items():
                r = d / f"edges_{rel}_side_{_bits(side)}_init_{_bits(init)}"
                todo[(cp.name, "edge", key)] = partial(_guard, runs.edge_run, plan, cp, netlist, rel, side, init,
                                                       cp.edge_slew, 0, r, runs.NOSWITCH_HOLD_S * plan.time_scale,
                                                       NOSWITCH_STEP_S)
    raw = spice.run_many(todo, jobs)
    out = {}
    for cp in chosen:
        res = dict(leak={}, arcs={}, edges={}, osc={})
        for k, v in raw.items():
            if k[0] == cp.name and k[1] == "leak":
                res["leak"][k[2]] = v
        for k, v in raw.items():
            if k[0] != cp.name:
                continue
            if k[1] == "arc":
                arc, (s, c) = k[2], k[3]
                f = v if "error" in v else _guard(figures, plan, cp, arc, cp.arcs[arc], s, c, v, res["leak"])
                res["arcs"].setdefault(arc, {})[(s, c)] = f
            elif k[1] == "edge":
                res["edges"][k[2]] = v if "error" in v else _guard(edge_figures, plan, cp, v)
            elif k[1] == "osc":
                res["osc"][k[2]] = v if "error" in v else _guard(osc_figures, plan, cp, v)
        out[cp.name] = res
    key = plan.key()
    return dict(plan={"global": key["global"], "cells": {cp.name: key["cells"][cp.name] for cp in chosen}},
                corner=str(plan.corner), cells=out)


def merge(base, extra):
    """Simulations `base` with the cells of `extra` (same corner) put in their place."""
    if base["plan"]["global"] != extra["plan"]["global"]:
        raise ValueError("simulations of different corners or headers")
    plan = dict(base["plan"], cells=dict(base["plan"]["cells"], **extra["plan"]["cells"]))
    return dict(base, plan=plan, cells=dict(base["cells"], **extra["cells"]))


# ---------------------------------------------------------------- simulations kept in a record
def _enc(x):
    if isinstance(x, dict):
        if all(isinstance(k, str) for k in x):
            return {k: _enc(v) for k, v in x.items()}
        return {"__items__": [[_enc(k), _enc(v)] for k, v in x.items()]}
    if isinstance(x, tuple):
        return {"__tuple__": [_enc(v) for v in x]}
    if isinstance(x, list):
        return [_enc(v) for v in x]
    return x


def _dec(x):
    if isinstance(x, dict):
        if set(x) == {"__items__"}:
            return {_dec(k): _dec(v) for k, v in x["__items__"]}
        if set(x) == {"__tuple__"}:
            return tuple(_dec(v) for v in x["__tuple__"])
        return {k: _dec(v) for k, v in x.items()}
    if isinstance(x, list):
        return [_dec(v) for v in x]
    return x


def to_json(sims):
    """simulate()'s result as JSON-safe data (tuples and tuple-keyed dicts tagged); from_json undoes
    it. Floats survive exactly (json writes their repr)."""
    return _enc(sims)


def from_json(d):
    return _dec(d)


def netlists(lib_path, pexdir, timed_only=False):
    """The extracted netlists simulate() reads for a file: one per planned cell (timed ones only for
    the arc gate)."""
    return [pathlib.Path(pexdir) / f"{cp.name}.pex.spice" for cp in Plan(lib_path).cells
            if cp.timed or not timed_only]

