"""Independent Liberty bench: a Liberty file against fresh simulations of the extracted netlists.

    python3 libcheck.py --lib F.lib --pexdir build/signoff --rundir R [--jobs 2] [--record ITEM]

With --record, the record of step `libcheck` keeps the verdict, the counts, the report (rundir/report.txt)
and every simulated figure (measure.to_json): tests judge damaged copies of the file against them.

Shares no deck, template, reader or measurement code with char.py / libwrite.py / libparse.py (see
libbench/measure.py for the methods). Everything it simulates is planned from the file it checks
(libbench/plan.py): the corner, trip points, slew derate, units, each table's own indices, cells,
pins, functions and `when` states. It checks:
- the library's default_max_* against the spec's [limits] (SWALT_SPEC overrides the spec path);
  every pin's max_capacitance / max_transition against the defaults; every table's last indices
  against the related input's max_transition and the output's max_capacitance (libbench/fit.py);
- every cell with timing, at the four corners and the centre of each table: cell_rise, cell_fall,
  rise_transition, fall_transition, rise_power, fall_power (kit split, C*V^2/2 off each edge),
  timing_sense; every simulated transition against the output's max_transition, and where its
  max_capacitance is below the default, the largest transition at it near max_transition; input pin
  capacitances (rise, fall, mean) along the pin's first arc;
- every timed output's swing: with swalt_swing_low and swalt_swing_high (both, numbers declared by
  define(<attr>, pin, float), low within the reduced-swing band (the file's lower slew thresholds),
  high within its upper ones, low < high) the output must reach at most low x VDD and at least
  high x VDD at every level the bench simulates (the operating point of every input state, every
  timed run before and after each edge); without them, to within 10 % of VDD of each rail;
- every cell with pins but no timing: dont_use and a swalt_noswitch string (declared by
  define(swalt_noswitch, cell, string)), no stated swing, then the claim by its own transients at
  the file's largest slew and no load: it stands where, by the same two-band rule, after at least
  one input edge the output does not reach the rail the function asks to within the reduced band
  (the slew thresholds), or where it does on every edge but an output transition passes
  max_transition (by more than the share a timed cell is allowed): a cell that cannot be timed
  within the library's limits; input capacitances with the output started where the function puts
  it at all inputs 0;
- every oscillator (swalt_noswitch starting "oscillator:"): dont_use and the reason (declared), no
  timing and no internal power on any pin, no function on an output, a declared swalt_static fixing
  every pin to one state; an output may state its static level's swing (swalt_swing_low for a static 0,
  swalt_swing_high for a 1; that one alone, a declared number within the reduced-swing band); each
  input's capacitance (rise, fall, mean) against the bench's own run from the static state to the
  oscillating one and back (measure.osc_figures); its leakage states are exactly the static state's
  inputs, and the operating point there, found with no nodeset, puts each output at its static level
  (within 10 % of VDD, or the stated swing);
- every cell: each leakage `when` fixes one state (inputs, and any output it names, which the
  operating point must hold), the states cover every input state (an oscillator's: its static state
  alone), each value and cell_leakage_power (their mean) against the simulation.
Tolerance and limits: libbench/compare.py. Exit status 1 on any failing figure.
"""
import argparse
import pathlib
import re
import sys
import time

from libbench import boolexpr, compare, fit, measure, spice, wave
from libbench.corner import spec_limits
from libbench.liberty import LibertyError, axes, value_at
from libbench.plan import DELAY_TABLES, OSC_PREFIX, POWER_TABLES, items


def _points(lib, tab):
    """(position label, slew, load) of the five checked points of a table."""
    s_idx, l_idx, _ = axes(lib, tab)
    return [(f"[{s_idx.index(s)}][{l_idx.index(c)}]", s, c) for s, c in measure.five_points(s_idx, l_idx)]


def _table_figure(rep, kind, where, lib_value, f, floor=0.0):
    if "error" in f:
        return rep.check(kind, where, False, f"liberty {lib_value:.5g}, not measured: {f['error']}")
    return rep.figure(kind, where, lib_value, f[kind], floor)


def _cap_figures(rep, cp, pin, runs):
    """rise/fall/mean input capacitance of `pin` against runs [(label, figures)]."""
    for attr in ("rise_capacitance", "fall_capacitance", "capacitance"):
        if attr not in pin.simple:
            rep.error(f"{cp.name} {pin.name}: no {attr}")
            continue
        for lab, f in runs:
            where = f"{cp.name} {pin.name} ({lab})"
            if "error" in f:
                rep.check(attr, where, False, f"not measured: {f['error']}")
                continue
            sim = f[attr] if attr != "capacitance" else (f["rise_capacitance"] + f["fall_capacitance"]) / 2
            rep.figure(attr, where, pin.num(attr), sim)


SWING_ATTRS = ("swalt_swing_low", "swalt_swing_high")


def stated_swings(plan, cp, cell, rep):
    """{output: (low, high)} of the outputs that state a swing (swalt_swing_low/high), each statement judged
    (kind swing_attr): both given, unquoted numbers, declared, low in [0, the band's low], high in [the
    band's high, 1], low < high; on an output pin only, and only of a timed cell. An output whose statement
    fails is judged at the full band (absent: full swing)."""
    band_lo, band_hi = plan.trips.band()
    defines = [a for a in plan.lib.complex.get("define", []) if a and a[0] in SWING_ATTRS]
    out = {}
    for pin in cell.groups("pin"):
        given = [a for a in SWING_ATTRS if a in pin.simple]
        if not given:
            continue
        where = f"{cp.name} {pin.name}"
        if pin.get("direction") != "output":
            rep.check("swing_attr", where, False, f"{', '.join(given)} on a pin of direction {pin.get('direction')}")
            continue
        if not cp.timed:
            rep.check("swing_attr", where, False, f"{', '.join(given)} on a cell without timing (it claims not to "
                      "switch)")
            continue
        errs, v = [], {}
        for a in SWING_ATTRS:
            if a not in pin.simple:
                errs.append(f"{a} missing")
                continue
            if a in pin.quoted:
                errs.append(f"{a} {pin.simple[a]!r} is a string, not a number")
                continue
            try:
                v[a] = float(pin.simple[a])
            except ValueError:
                errs.append(f"{a} {pin.simple[a]!r} is not a number")
                continue
            if v[a] != v[a]:
                errs.append(f"{a} is not a number")
            if [a, "pin", "float"] not in defines:
                errs.append(f"{a} not declared by define ({a}, pin, float)")
        if len(v) == 2:
            low, high = v["swalt_swing_low"], v["swalt_swing_high"]
            if not 0 <= low <= band_lo:
                errs.append(f"swalt_swing_low {low:g} outside [0, {band_lo:g}] (the reduced-swing band)")
            if not band_hi <= high <= 1:
                errs.append(f"swalt_swing_high {high:g} outside [{band_hi:g}, 1] (the reduced-swing band)")
            if not low < high:
                errs.append(f"swalt_swing_low {low:g} not below swalt_swing_high {high:g}")
        ok = rep.check("swing_attr", where, not errs, "; ".join(errs) if errs else
                       f"states swing {v['swalt_swing_low']:g}..{v['swalt_swing_high']:g} of VDD")
        if ok:
            out[pin.name] = (v["swalt_swing_low"], v["swalt_swing_high"])
    return out


def check_swing(plan, cp, res, rep, swings):
    """Every output of a timed cell reaches the swing it states (swings), or the full band: its worst levels
    over the operating points of every input state and the timed runs' levels before and after each
    edge."""
    vdd = cp.vdd
    for out in cp.outputs:
        low, high = swings.get(out, (compare.LEVEL, 1 - compare.LEVEL))
        said = (f"swalt_swing_low {low:g}", f"swalt_swing_high {high:g}") if out in swings else \
            (f"{compare.LEVEL:.0%} of VDD, full swing: no swalt_swing_low", f"{1 - compare.LEVEL:.0%} of VDD, "
             "full swing: no swalt_swing_high")
        lows, highs, missing, n = [], [], [], 0
        func = cp.funcs.get(out)
        for key, r in sorted(res["leak"].items()):
            ins, held = key
            if held or func is None:
                continue
            n += 1
            if "error" in r:
                missing.append(f"operating point {ins}: {r['error']}")
                continue
            (lows if func(dict(ins)) == 0 else highs).append(r["out"][out])
        for (rel, o), pts in sorted(res["arcs"].items()):
            if o != out:
                continue
            for pt, f in sorted(pts.items()):
                n += 1
                if "error" in f:
                    missing.append(f"{rel}->{o} at {pt}: {f['error']}")
                    continue
                lows.append(f["levels"]["low"])
                highs.append(f["levels"]["high"])
        tag = f"{cp.name} {out}"
        if missing or not lows or not highs:
            for side in ("low", "high"):
                rep.check("swing", f"{tag} {side}", False, f"not measured: {len(missing)} of {n} runs failed "
                          f"({missing[:1]}), {len(lows)} low and {len(highs)} high levels read")
            continue
        lo_ok, hi_ok = compare.swing_met(max(lows), min(highs), vdd, low, high)
        rep.check("swing", f"{tag} low", lo_ok, f"highest low level {max(lows):.6g} V = {max(lows) / vdd:.4%} of "
                  f"VDD, at most {said[0]} ({len(lows)} levels)")
        rep.check("swing", f"{tag} high", hi_ok, f"lowest high level {min(highs):.6g} V = {min(highs) / vdd:.4%} of "
                  f"VDD, at least {said[1]} ({len(highs)} levels)")


def check_timed(plan, cp, cell, res, rep, swings):
    lib = plan.lib
    vdd = cp.vdd
    if "swalt_noswitch" in cell.simple:
        rep.error(f"{cp.name}: has timing yet carries swalt_noswitch {cell.simple['swalt_noswitch']!r}")
    for pin in cell.groups("pin"):
        if pin.get("direction") != "output":
            continue
        arcs = [t.get("related_pin") for t in pin.groups("timing")]
        for ip in pin.groups("internal_power"):
            if ip.get("related_pin") not in arcs:
                rep.error(f"{cp.name} {pin.name}: internal_power of {ip.get('related_pin')} has no timing arc "
                          "(not checked)")
        for t in pin.groups("timing"):
            rel = t.get("related_pin")
            arc = (rel, pin.name)
            if arc not in cp.arcs:
                continue                # not planned: cp.problems says why
            sims = res["arcs"].get(arc, {})
            missing = {"error": "not simulated"}
            tag = f"{cp.name} {rel}->{pin.name}"
            senses = {f["sense"] for f in sims.values() if "error" not in f}
            if len(senses) != 1:
                rep.check("timing_sense", tag, False, f"liberty {t.get('timing_sense', '(none)')}, simulated "
                          f"{sorted(senses) or 'none: no point switched'}")
            else:
                rep.text("timing_sense", tag, t.get("timing_sense", "(none)"), senses.pop())
            for kind in DELAY_TABLES:
                tabs = t.groups(kind)
                if len(tabs) != 1:
                    rep.error(f"{tag}: {len(tabs)} {kind} tables")
                    continue
                for lab, s, c in _points(lib, tabs[0]):
                    _table_figure(rep, kind, f"{tag} {lab}", value_at(lib, tabs[0], s, c), sims.get((s, c), missing),
                                  compare.time_floor(plan.units.time, plan.time_scale))
            ips = [g for g in pin.groups("internal_power") if g.get("related_pin") == rel]
            if len(ips) != 1:
                rep.error(f"{tag}: {len(ips)} internal_power groups")
                continue
            for kind in POWER_TABLES:
                tabs = ips[0].groups(kind)
                if len(tabs) != 1:
                    rep.error(f"{tag}: {len(tabs)} {kind} tables")
                    continue
                # C_min of this table's own load index
                floor = compare.power_floor(min(axes(lib, tabs[0])[1]), vdd)
                for lab, s, c in _points(lib, tabs[0]):
                    _table_figure(rep, kind, f"{tag} {lab}", value_at(lib, tabs[0], s, c), sims.get((s, c), missing),
                                  floor)
    fit.check_transitions(plan, cell, res, rep)
    check_swing(plan, cp, res, rep, swings)
    # input capacitance along the pin's first arc (file order), at every point simulated on it
    first = {}
    for pin in cell.groups("pin"):
        for t in pin.groups("timing"):
            first.setdefault(t.get("related_pin"), (t.get("related_pin"), pin.name))
    for pin in cell.groups("pin"):
        if pin.get("direction") != "input":
            continue
        arc = first.get(pin.name)
        if arc is None or arc not in res["arcs"]:
            rep.error(f"{cp.name} {pin.name}: no arc from this input, capacitance not measured")
            continue
        _cap_figures(rep, cp, pin, [(f"->{arc[1]} s={s:g} c={c:g}", f) for (s, c), f in res["arcs"][arc].items()])


def check_untimed(plan, cp, cell, res, rep, swings):
    """A cell with pins and no timing: it must say it does not switch, and not switch by the two-band rule:
    after some input edge its output does not reach the rail the function asks to within the reduced band
    (stated_swings has failed any swing it states)."""
    lib, vdd = plan.lib, cp.vdd
    band_lo, band_hi = plan.trips.band()
    reach = {0: band_lo, 1: 1 - band_hi}
    defined = [a for a in lib.complex.get("define", []) if a and a[0] == "swalt_noswitch"]
    rep.check("noswitch_attr", f"{cp.name} dont_use", cell.get("dont_use") == "true",
              f"dont_use : {cell.get('dont_use', '(missing)')}")
    note = cell.get("swalt_noswitch")
    rep.check("noswitch_attr", f"{cp.name} swalt_noswitch", bool(note and note.strip()) and
              "swalt_noswitch" in cell.quoted and defined == [["swalt_noswitch", "cell", "string"]],
              f"swalt_noswitch : {note!r}; library define {defined or '(missing)'}")
    for pin in cell.groups("pin"):
        if pin.groups("internal_power"):
            rep.error(f"{cp.name} {pin.name}: internal_power without timing (not checked)")
    if not cp.noswitch:
        rep.error(f"{cp.name}: no input -> output pair to check the claim on")
    follows, slowest = [], []
    for (rel, out), key in sorted(cp.noswitch.items()):
        f = res["edges"][key]
        tag = f"{cp.name} {rel}->{out}"
        if "error" in f:
            rep.check("noswitch", tag, False, f"not measured: {f['error']}")
            follows.append(None)
            continue
        side = dict(cp.edges[key][1])
        func = cp.funcs[out]
        ok_both = True
        for edge, lvl in (("rise", 1), ("fall", 0)):
            want = func(dict(side, **{rel: lvl}))
            o = f["out"][out][edge]
            rep.check("noswitch_settle", f"{tag} {edge}", compare.settled(o["drift"], vdd),
                      f"{out} {o['end']:.4g} V at the end, drift {o['drift']:.3g} V over the last "
                      f"{measure.DRIFT_S * plan.time_scale * 1e9:g} ns <= {compare.DRIFT * vdd:.3g} V")
            got = compare.reaches(o[f"to{want}"], vdd, reach[want])
            ok_both &= got
            tr = o["transition"]
            mt = fit.limit(lib, cell.one("pin", out), "max_transition")
            slowest.append((tr, mt, f"{tag} {edge}"))
            rep.out(f"     {tag}: after the {edge} of {rel}, {out} comes within {o[f'to{want}']:.4g} V of "
                    f"{'VDD' if want else '0'} (the function's level; reached = within {reach[want] * vdd:.3g} V, "
                    f"the reduced-swing band): {'reached' if got else 'not reached'}; transition "
                    f"{'none' if tr is None else f'{tr:.4g}'} (max_transition {mt:g})")
        follows.append(ok_both)
    if follows and None not in follows:
        # switching within the library's limits: the levels of the two-band rule, and a transition no slower
        # than the output's max_transition allows (within the share compare.within_limit gives a timed cell)
        # with the input at the file's largest slew and no load
        short = False in follows
        unread = [w for tr, _, w in slowest if tr is None]
        slow = [(tr, mt, w) for tr, mt, w in slowest if tr is not None and not compare.within_limit(tr, mt)]
        if short:
            stands, why = True, ("claim stands: the output does not follow the function to within the reduced band "
                                 "after an input edge")
        elif unread:
            stands, why = False, (f"not decided: the output reaches the reduced band after every edge, yet no "
                                  f"transition was read ({unread[0]})")
        elif slow:
            stands, why = True, (f"claim stands: the output follows the function, but its transition passes "
                                 f"max_transition at the file's largest slew and no load ({slow[0][2]}: "
                                 f"{slow[0][0]:.4g} > {slow[0][1]:g} x {1 + compare.REL:g})")
        else:
            stands, why = False, ("claims not to switch but switches: the output follows the function both ways "
                                  "on every pair, to within the reduced band at least, and within max_transition")
        rep.check("noswitch", cp.name, stands, why)
    for pin in cell.groups("pin"):
        if pin.get("direction") != "input":
            continue
        key = cp.caps[pin.name]
        init = ",".join(f"{o}={v}" for o, v in key[2])
        _cap_figures(rep, cp, pin, [(f"others 0, from {init}", res["edges"][key])])


def osc_swings(plan, cp, cell, rep):
    """{output: (low, high)} of an oscillator's outputs that state their static level's swing, judged (kind
    swing_attr): the attribute of the static level's side alone (swalt_swing_low for a 0, swalt_swing_high
    for a 1), an unquoted number declared by define(<attr>, pin, float), within the reduced-swing band.
    The other side reads as the rail itself (it is no level the cell holds still at)."""
    band_lo, band_hi = plan.trips.band()
    defines = [a for a in plan.lib.complex.get("define", []) if a and a[0] in SWING_ATTRS]
    out = {}
    for pin in cell.groups("pin"):
        given = [a for a in SWING_ATTRS if a in pin.simple]
        if not given:
            continue
        where = f"{cp.name} {pin.name}"
        if pin.name not in cp.outputs or pin.name not in cp.static:
            rep.check("swing_attr", where, False, f"{', '.join(given)} on a pin with no static output level")
            continue
        side = SWING_ATTRS[cp.static[pin.name]]
        errs = [f"{a} on a static {cp.static[pin.name]}: its side is {side} alone" for a in given if a != side]
        v = None
        if side in pin.simple:
            try:
                v = float(pin.simple[side])
            except ValueError:
                errs.append(f"{side} {pin.simple[side]!r} is not a number")
            if side in pin.quoted:
                errs.append(f"{side} {pin.simple[side]!r} is a string, not a number")
            if [side, "pin", "float"] not in defines:
                errs.append(f"{side} not declared by define ({side}, pin, float)")
            lo, hi = (0.0, band_lo) if side == SWING_ATTRS[0] else (band_hi, 1.0)
            if v is not None and not lo <= v <= hi:
                errs.append(f"{side} {v:g} outside [{lo:g}, {hi:g}] (the reduced-swing band)")
        ok = rep.check("swing_attr", where, not errs, "; ".join(errs) if errs else f"states its static level's swing "
                       f"{side} {v:g} of VDD")
        if ok:
            out[pin.name] = (v, 1.0) if side == SWING_ATTRS[0] else (0.0, v)
    return out


def check_oscillator(plan, cp, cell, res, rep, swings):
    """An oscillator: an unclocked source with no arcs, dont_use with its reason, its static state stated;
    the input capacitance against the bench's own runs (what its output did with the input on is printed)."""
    lib = plan.lib
    rep.check("noswitch_attr", f"{cp.name} dont_use", cell.get("dont_use") == "true",
              f"dont_use : {cell.get('dont_use', '(missing)')}")
    note = cell.get("swalt_noswitch")
    defined = [a for a in lib.complex.get("define", []) if a and a[0] == "swalt_noswitch"]
    rep.check("noswitch_attr", f"{cp.name} swalt_noswitch", "swalt_noswitch" in cell.quoted and
              defined == [["swalt_noswitch", "cell", "string"]] and len(note.strip()) > len(OSC_PREFIX),
              f"swalt_noswitch : {note!r} (an oscillator's reason); library define {defined or '(missing)'}")
    arcs = [f"{p.name} {g.kind}({g.get('related_pin', '')})" for p in cell.groups("pin")
            for g in p.groups("timing") + p.groups("internal_power")]
    rep.check("oscillator", f"{cp.name} arcs", not arcs, "no timing and no internal power: an unclocked source"
              if not arcs else f"an unclocked source has no arcs, yet {', '.join(arcs)}")
    funcs = [p.name for p in cell.groups("pin") if p.get("direction") == "output" and "function" in p.simple]
    rep.check("oscillator", f"{cp.name} function", not funcs, "no function on an output" if not funcs else
              f"an unclocked source has no function, yet {', '.join(funcs)} states one")
    sdef = [a for a in lib.complex.get("define", []) if a and a[0] == "swalt_static"]
    rep.check("oscillator", f"{cp.name} swalt_static", bool(cp.static) and "swalt_static" in cell.quoted and
              sdef == [["swalt_static", "cell", "string"]],
              f"swalt_static : {cell.get('swalt_static')!r} -> {cp.static or 'no one state'}; library define "
              f"{sdef or '(missing)'}")
    for pin in cell.groups("pin"):
        if pin.get("direction") != "input":
            continue
        f = res["osc"].get(pin.name, {"error": "not simulated"})
        if "error" not in f:
            rep.out(f"     {cp.name}: with {pin.name} on, {', '.join(cp.outputs)} crossed VDD/2 rising {f['crossings']} "
                    f"times in the second half of the hold, spanning {f['span'][0]:.4g}..{f['span'][1]:.4g} V; the "
                    f"charge averaged over {f['window'][1] - f['window'][0]:.4g} s")
        _cap_figures(rep, cp, pin, [(f"static {','.join(f'{k}={v}' for k, v in sorted(cp.static.items()))}", f)])


def check_leakage(plan, cp, cell, res, rep, swings):
    u, vdd = plan.units, cp.vdd
    if not cp.leak:
        rep.error(f"{cp.name}: no leakage_power with a usable when state")
        return
    seen = {}
    sims = []
    for when, ins, held in cp.leak:
        key = (items(ins), items(held))
        if key in seen:
            rep.error(f"{cp.name}: when {when!r} is the state of when {seen[key]!r} again")
        seen[key] = when
        g = [x for x in cell.groups("leakage_power") if x.get("when") == when][0]
        r = res["leak"].get(key)
        where = f"{cp.name} when {when}"
        if r is None or "error" in r:
            rep.check("leakage", where, False, f"not measured: {r['error'] if r else 'no run'}")
            continue
        sim = r["sup_w"] / u.power
        sims.append(sim)
        rep.figure("leakage", where, g.num("value"), sim, compare.leak_floor(u.power))
        # the output an operating point holds: the named level, for a timed cell the function's, for an
        # oscillator its static level
        if held:
            want, why = dict(held), "held by nodeset"
        elif cp.oscillator:
            want, why = {o: cp.static[o] for o in cp.outputs if o in cp.static}, "the static level, no nodeset"
        else:
            want, why = ({o: f(ins) for o, f in cp.funcs.items()} if cp.timed else {}), "the function"
        for o, lvl in sorted(want.items()):
            v = r["out"][o]
            # within the swing the output states (reduced swing), else the full band
            frac = compare.LEVEL if o not in swings else swings[o][0] if lvl == 0 else 1 - swings[o][1]
            rep.check("op_level", f"{where} {o}", compare.reaches(abs(v - lvl * vdd), vdd, frac),
                      f"{o} = {v:.4g} V, asked {lvl * vdd:g} V ({why}; within {frac * vdd:.3g} V)")
    covered = {k[0] for k in seen}
    if cp.oscillator:
        # its static state alone: oscillating, it draws its switching current, which is no leakage
        static = items({i: cp.static[i] for i in cp.inputs}) if cp.static else None
        rep.check("when_coverage", cp.name, covered == {static} and not any(k[1] for k in seen),
                  f"leakage when of the static state alone ({dict(static or ())})" if covered == {static} and
                  not any(k[1] for k in seen) else f"leakage when states {sorted(covered)}: an oscillator states its "
                  f"static state's {static} alone, its outputs not named")
    else:
        missing = [s for s in boolexpr.states(cp.inputs) if items(s) not in covered]
        rep.check("when_coverage", cp.name, not missing,
                  "every input state has a leakage when" if not missing else f"no leakage when for {missing}")
    if "cell_leakage_power" not in cell.simple:
        rep.error(f"{cp.name}: no cell_leakage_power")
    elif sims and len(sims) == len(cp.leak):
        rep.figure("cell_leakage", f"{cp.name} (mean of {len(sims)})", cell.num("cell_leakage_power"),
                   sum(sims) / len(sims), compare.leak_floor(u.power))


def check(lib_path, sims, out=print):
    """Compare a Liberty file with simulations made from (a file with) the same plan -> fail lines."""
    rep = compare.Report(out)
    try:
        plan = measure.Plan(lib_path)
        out(f"libcheck {lib_path}: corner {plan.corner}; tolerance {compare.REL * 100:g} % of the "
            "simulated value (internal energy: floor 3 % of C_min*V^2/2)")
        fit.check_spec(plan, rep)
        fit.check_pins(plan, rep)
        fit.check_tables(plan, rep)
        same = plan.global_key() == sims["plan"]["global"]
        if not same:
            rep.error(f"{lib_path}: the simulations were planned from a different file (corner, units or "
                      "trip points differ)")
        for name, why in plan.unplanned.items():
            rep.error(f"{name}: not planned: {why}")
        for name in plan.bare:
            out(f"     {name}: no signal pins, nothing to simulate")
        if not plan.cells:
            rep.error("no cell with input and output pins in the file")
        for cp in plan.cells:
            cell = plan.lib.one("cell", cp.name)
            for p in cp.problems:
                rep.error(f"{cp.name}: {p}")
            if not same:
                continue
            if sims["plan"]["cells"].get(cp.name) != cp.key():
                rep.error(f"{cp.name}: the simulations were planned from a different file (indices, pins, "
                          "arcs, functions or when states differ)")
                continue
            res = sims["cells"][cp.name]
            if cp.oscillator:
                swings = osc_swings(plan, cp, cell, rep)
                check_oscillator(plan, cp, cell, res, rep, swings)
            else:
                swings = stated_swings(plan, cp, cell, rep)
                (check_timed if cp.timed else check_untimed)(plan, cp, cell, res, rep, swings)
            check_leakage(plan, cp, cell, res, rep, swings)
    except (LibertyError, KeyError, ValueError) as e:
        rep.error(f"{lib_path}: {type(e).__name__}: {e}")
    rep.summary()
    return rep.fails


def expected_failures(unmet_path, lib_stem):
    """The figures UNMET.md states as not yet met for this file: every `libcheck <file>: <kind> <where>`
    (in backticks) of its rows, as (kind, where) with single spaces."""
    if not unmet_path:
        return set()
    text = pathlib.Path(unmet_path).read_text()
    return {(m.group(1), " ".join(m.group(2).split()))
            for m in re.finditer(rf"`libcheck {re.escape(lib_stem)}: (\S+) ([^`]+)`", text)}


def judge_expected(fails, expected):
    """-> (unexpected fail lines, expected figures that failed, expected figures that did not fail). A
    fail line is `FAIL <kind> <where> ...`; its figure is expected when (kind, where) is named."""
    hit, unexpected = set(), []
    for f in fails:
        words = f.split()
        key = next(((k, w) for k, w in expected if len(words) > 1 and words[1] == k
                    and " ".join(words[2:]).startswith(w + " ")), None)
        if key:
            hit.add(key)
        else:
            unexpected.append(f)
    return unexpected, sorted(hit), sorted(set(expected) - hit)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", required=True)
    ap.add_argument("--pexdir", required=True, help="folder holding <cell>.pex.spice")
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--record", help="record item (record/record.py) of step `libcheck`")
    ap.add_argument("--unmet", help="UNMET.md: a figure it names (`libcheck <file>: <kind> <where>`) is reported as "
                                    "expected to fail, still judged and printed; any other failure fails the step")
    a = ap.parse_args()
    t0 = time.time()
    lines = []

    def out(ln):
        print(ln)
        lines.append(ln)

    def record(verdict, counts, sims=None, expected=()):
        if not a.record:
            return
        import recorded
        report = pathlib.Path(a.rundir) / "report.txt"
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text("\n".join(lines) + "\n")
        ins = [a.lib] + ([a.unmet] if a.unmet else [])
        try:
            ins += [n for n in measure.netlists(a.lib, a.pexdir) if n.exists()] + [spec_limits()[0]]
        except LibertyError:
            pass
        recorded.write("libcheck", a.record, verdict, counts, ins, [report],
                       {"sims": measure.to_json(sims) if sims else None, "expected": [list(e) for e in expected]},
                       started=t0)

    try:
        sims = measure.simulate(a.lib, a.pexdir, a.rundir, a.jobs)
    except (LibertyError, spice.SimError, wave.WaveError) as e:
        out(f"libcheck: FAIL: {e}")
        record("fail", {"figures": 0, "failed": 1})
        sys.exit(1)
    fails = check(a.lib, sims, out=out)
    dt = time.time() - t0
    n = sum(1 for ln in lines if ln.startswith(("ok ", "FAIL ")))
    unexpected, hit, stale = judge_expected(fails, expected_failures(a.unmet, pathlib.Path(a.lib).stem))
    for k, w in stale:
        unexpected.append(f"{a.unmet} names `libcheck {pathlib.Path(a.lib).stem}: {k} {w}` as not met, yet it "
                          "passes (or is no figure of the file): take its row out")
        out(f"FAIL {unexpected[-1]}")
    if unexpected:
        out(f"libcheck: FAIL: {len(unexpected)} figure(s) outside tolerance in {a.lib} ({dt:.0f} s)")
    elif hit:
        out(f"libcheck: EXPECTED TO FAIL (UNMET.md): {len(hit)} figure(s) of {pathlib.Path(a.lib).name}, "
            f"the rest passes ({dt:.0f} s)")
    else:
        out(f"libcheck: PASS {pathlib.Path(a.lib).name} ({dt:.0f} s)")
    record("fail" if fails or stale else "pass", {"figures": n, "failed": len(fails)}, sims, hit)
    if unexpected:
        sys.exit(1)


if __name__ == "__main__":
    main()
