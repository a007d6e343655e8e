"""What the bench simulates, planned from the Liberty file alone.

Everything that shapes a run (corner, trip points, slew derate, units, index values, supply levels,
side inputs, initial output levels, leakage states) is read from the file being checked.

Per cell with input and output pins:
- timed (it has timing groups): every arc (related pin -> output pin) at the four corners and the
  centre of EACH of its tables, with that table's own index_1/index_2; side inputs from the arc's
  `when`, else the first assignment under which the output function depends on the related pin;
  every leakage `when` state, and every input state (the static power the energy subtracts).
- without timing (a cell that claims not to switch): one transient per input -> output (side inputs
  by the function, as for an arc) at the file's largest slew index, and one per input with the side
  inputs at 0 for the input capacitance (the same run when they coincide), outputs started at the
  level the function gives; every leakage `when` state.
- an oscillator (its swalt_noswitch starts with "oscillator:"): no arcs to plan (any timing group is judged
  a failure); its static state from swalt_static (every input and output fixed to one level); one transient
  per input from that state, the input rising to start the cell, held, and falling back (the other inputs
  and the outputs' start at the static state), for the input capacitance; every leakage `when` state, its
  operating point found with no nodeset, so the output's static level is the cell's own.
A leakage `when` fixes every input, and any output it names, to one state; a named output is held at
that level for the operating point.

A cell's plan has a key: simulations are used for a cell only while its key is the one they were made
from, so a copy of a file edited in one cell can be judged on recorded simulations of the others.
"""
from . import boolexpr
from .corner import Corner
from .liberty import LibertyError, axes, floats, read

TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1us": 1e-6}
CAP_UNITS = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}
POWER_UNITS = {"1nW": 1e-9, "1pW": 1e-12, "1uW": 1e-6, "1mW": 1e-3, "1W": 1.0}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")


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

    def band(self):
        """(low, high) fractions of VDD an output must reach for every transition of the file to be
        measurable, the reduced-swing band: below both lower slew thresholds, above both upper ones."""
        return min(self.lo_rise, self.lo_fall), max(self.hi_rise, self.hi_fall)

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


def items(d):
    return tuple(sorted(d.items()))


def when_state(text, inputs, outputs):
    """(inputs, held outputs) of the one state a leakage `when` fixes: every input, and each output
    it names, to one level."""
    w = boolexpr.parse(text)
    unknown = sorted(w.pins - set(inputs) - set(outputs))
    if unknown:
        raise LibertyError(f"when {text!r} names {unknown}, not pins of the cell")
    named = sorted(w.pins & set(outputs))
    pins = list(inputs) + named
    got = [s for s in boolexpr.states(pins) if w(s)]
    if len(got) != 1:
        raise LibertyError(f"when {text!r} fixes {len(got)} states of {'/'.join(pins)}, expected one")
    return {p: got[0][p] for p in inputs}, {p: got[0][p] for p in named}


class Arc:
    """A timed arc: side inputs, initial output levels and the (slew, load) points it is run at."""

    def __init__(self, side, init, points):
        self.side, self.init, self.points = side, init, points

    def key(self):
        return (items(self.side), items(self.init), tuple(self.points))


class CellPlan:
    def __init__(self, lib, cell, corner, edge_slew):
        self.name = cell.name
        self.problems = []          # what the bench cannot plan, reported as failures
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
        if not self.inputs or not self.outputs:
            raise LibertyError(f"{cell.name}: {len(self.inputs)} input and {len(self.outputs)} output pins; "
                               "the bench plans cells with both")
        self.funcs = {}
        for p in pins:
            if p.get("direction") == "output" and p.get("function"):
                try:
                    self.funcs[p.name] = boolexpr.parse(p.get("function"))
                except LibertyError as e:
                    self.problems.append(f"output {p.name}: {e}")
        # an oscillator is planned as one whatever else the cell carries: a timing group on it is a failure
        # the check reports, not a plan of arcs
        self.oscillator = str(cell.get("swalt_noswitch", "")).startswith(OSC_PREFIX)
        self.timed = any(p.groups("timing") for p in pins) and not self.oscillator
        self.edge_slew = None if self.timed else edge_slew
        self.arcs = {}              # (related, out) -> Arc
        self.edges = {}             # untimed: run key -> (related, side, init)
        self.noswitch = {}          # untimed: (related, out) -> run key
        self.caps = {}              # untimed: input -> run key
        self.static = {}            # oscillator: {pin: level} of swalt_static
        self.osc = {}               # oscillator: input -> (side inputs, output start levels)
        if self.oscillator:
            self._plan_oscillator(cell)
        elif self.timed:
            self._plan_arcs(lib, pins)
        else:
            self._plan_edges()
        self.leak = []              # (when text, inputs, held) per leakage group with a when, file order
        for g in cell.groups("leakage_power"):
            if "when" not in g.simple:
                continue
            try:
                self.leak.append((g.simple["when"],) + when_state(g.simple["when"], self.inputs, self.outputs))
            except LibertyError as e:
                self.problems.append(str(e))
        # states to simulate: every when state; for a timed cell every input state too (the energy's
        # static part)
        self.leak_runs = {}
        for _, ins, held in self.leak:
            self.leak_runs[(items(ins), items(held))] = (ins, held)
        if self.timed:
            for s in boolexpr.states(self.inputs):
                self.leak_runs.setdefault((items(s), ()), (s, {}))

    def _init(self, levels):
        """Output levels the function gives at an input assignment."""
        return {o: f(levels) for o, f in self.funcs.items()}

    def _plan_arcs(self, lib, pins):
        for p in pins:
            if p.get("direction") != "output":
                continue
            for t in p.groups("timing"):
                try:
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
                    side = self._side(rel, p.name, t.get("when"))
                except LibertyError as e:
                    self.problems.append(f"timing of {p.name}: {e}")
                    continue
                old = self.arcs.get((rel, p.name))
                if old and old.side != side:
                    self.problems.append(f"arc {rel}->{p.name} given twice with different side inputs")
                    continue
                init = self._init(dict(side, **{rel: 0}))
                self.arcs[(rel, p.name)] = Arc(side, init, list(dict.fromkeys((old.points if old else []) + pts)))

    def _plan_edges(self):
        for out in self.outputs:
            if out not in self.funcs:
                self.problems.append(f"output {out} has no function: its claim not to switch cannot be checked")
                continue
            for rel in self.inputs:
                try:
                    side = self._side(rel, out, None)
                except LibertyError:
                    continue            # the output does not depend on this input
                init = self._init(dict(side, **{rel: 0}))
                key = (rel, items(side), items(init))
                self.edges[key] = (rel, side, init)
                self.noswitch[(rel, out)] = key
        zeros = {i: 0 for i in self.inputs}
        init = self._init(zeros)
        for rel in self.inputs:
            side = {i: 0 for i in self.inputs if i != rel}
            key = (rel, items(side), items(init))
            self.edges[key] = (rel, side, init)
            self.caps[rel] = key

    def _plan_oscillator(self, cell):
        text = cell.get("swalt_static")
        if text is None:
            self.problems.append("an oscillator without swalt_static: its static state is not stated")
            return
        try:
            w = boolexpr.parse(text)
        except LibertyError as e:
            self.problems.append(f"swalt_static {text!r}: {e}")
            return
        pins = self.inputs + self.outputs
        got = [st for st in boolexpr.states(pins) if w(st)]
        if len(got) != 1 or not w.pins <= set(pins):
            self.problems.append(f"swalt_static {text!r} fixes {len(got)} states of {'/'.join(pins)}, expected one")
            return
        self.static = dict(got[0])
        init = {o: self.static[o] for o in self.outputs}
        for rel in self.inputs:
            side = {i: self.static[i] for i in self.inputs if i != rel}
            self.osc[rel] = (side, init)

    def _side(self, rel, out, when):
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
        func = self.funcs.get(out)
        if func is None:
            if others:
                raise LibertyError(f"{self.name}: output {out} has no function to sensitise {rel}")
            return {}
        for s in cands:
            if func(dict(s, **{rel: 0})) != func(dict(s, **{rel: 1})):
                return s
        raise LibertyError(f"{self.name}: {out} never depends on {rel}")

    def key(self):
        return (self.name, items(self.pg), tuple(self.inputs), tuple(self.outputs), self.timed, self.edge_slew,
                tuple(sorted((k, a.key()) for k, a in self.arcs.items())),
                tuple(sorted(self.edges)), tuple(sorted(self.noswitch.items())), tuple(sorted(self.caps.items())),
                tuple(sorted(self.leak_runs)), tuple(self.problems), self.oscillator, items(self.static),
                tuple(sorted((k, items(a), items(b)) for k, (a, b) in self.osc.items())))


# A cell whose swalt_noswitch starts so is an oscillator (an unclocked source: no arcs, a static state)
OSC_PREFIX = "oscillator:"
# How long the timed runs hold each input level when the file does not say.
DEFAULT_HOLD_S = 15e-9
# The bench's own times (runs.py, measure.py, the time floor of compare.py) were set for slews up to
# this; a file whose slews run longer (a low-supply corner, slews of us to ms) has every one of them
# stretched by the same factor, its time scale, so the bench resolves a table as finely as at 1.8 V.
REFERENCE_SLEW_S = 1.5e-9


def bench_time_scale(max_slew_s):
    """1 for slews up to REFERENCE_SLEW_S (to a part in 1e9: 1.5 ns in ns units is 1.5000000000000002e-9 s),
    else the file's largest slew over it."""
    r = max_slew_s / REFERENCE_SLEW_S
    return 1.0 if r <= 1 + 1e-9 else r


def file_edge_hold(lib):
    """The hold after each input ramp of a timed run, in seconds: the file's swalt_edge_hold_ns when it
    states one. Internal energy is defined over its window (the ramp plus this hold): an inner node that a
    pass device leaves slowly (the stack node of nor2 after A rises) draws charge decaying as 1/t after
    the output has settled, so a longer window holds more of it."""
    if "swalt_edge_hold_ns" not in lib.simple:
        return DEFAULT_HOLD_S
    hold = lib.num("swalt_edge_hold_ns") * 1e-9
    if not hold > 0:
        raise LibertyError(f"swalt_edge_hold_ns {hold * 1e9:g} is not a positive time")
    return hold


def file_max_slew(lib):
    """The largest slew index anywhere in the file (templates and every table); the transient of a
    cell that claims not to switch uses it."""
    best = None
    tables = list(lib.groups("lu_table_template")) + list(lib.groups("power_lut_template"))
    stack = list(lib.groups("cell"))
    while stack:
        g = stack.pop()
        if g.kind in DELAY_TABLES + POWER_TABLES:
            tables.append(g)
        stack += g.children
    for tab in tables:
        try:
            if tab.kind in DELAY_TABLES + POWER_TABLES:
                s_idx = axes(lib, tab)[0]
            elif "index_1" in tab.complex:
                slew_first = tab.get("variable_1") in SLEW_VARIABLES
                s_idx = floats(tab.complex["index_1" if slew_first else "index_2"][0][0])
            else:
                continue
        except (LibertyError, KeyError):
            continue
        best = max(s_idx) if best is None else max(best, max(s_idx))
    if best is None:
        best = lib.num("default_max_transition")
    return best


class Plan:
    def __init__(self, lib_path):
        self.lib = read(lib_path)
        self.corner = Corner(self.lib)
        self.units = Units(self.lib)
        self.trips = Trips(self.lib)
        self.edge_slew = file_max_slew(self.lib)
        self.time_scale = bench_time_scale(self.edge_slew * self.units.time)
        self.hold = file_edge_hold(self.lib)
        self.cells = []             # CellPlan of every cell with input and output pins
        self.bare = []              # cells without signal pins (the tap): nothing to simulate
        self.unplanned = {}         # cell -> why the bench could not plan it (a failure)
        for c in self.lib.groups("cell"):
            if not c.groups("pin"):
                self.bare.append(c.name)
                continue
            try:
                self.cells.append(CellPlan(self.lib, c, self.corner, self.edge_slew))
            except LibertyError as e:
                self.unplanned[c.name] = str(e)

    def cell(self, name):
        return next(c for c in self.cells if c.name == name)

    def global_key(self):
        return (self.corner.name, self.corner.process, self.corner.temp, self.corner.vdd, self.units.key(),
                self.trips.key(), self.hold, self.time_scale)

    def key(self):
        return {"global": self.global_key(), "cells": {c.name: c.key() for c in self.cells}}
