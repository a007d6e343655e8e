"""The bench's pass/fail rule for one figure, and the report it prints.

A Liberty figure passes when |liberty - simulated| <= max(REL * |simulated|, floor).
REL = 3 %: the models and the extracted netlist are the same on both sides, so what is left is
method (source element, window, integration, time points); on the inverter at tt, ss and ff the
bench and the characterisation agreed within 0.12 % on every table and capacitance figure.

Floors (absolute), by kind:
- capacitance: none.
- leakage: LEAK_FLOOR_W = 1e-17 W (1e-8 nW). Leakage is read on the supply side, in a deck whose supply
  nodes sit near 0 V (runs.leak_run). The smallest states, nand2 at ff_n40C_1v95 with A=0 (14 aA,
  2.8e-17 W) and A=1, B=0 (8e-17 W), lie where double precision no longer resolves an operating point:
  A=0, B=0 read 2.43e-17 W at abstol 1e-19 and 2.80e-17 W at 1e-17 in this bench, and 2.77e-17 W in the
  characteriser's deck, a spread of 3.7e-18 W. The floor is a few times that spread; it is 1/4000 of the
  inverter's A=0 state at tt (3.9e-14 W), so every other state is held to 3 % of itself.
- time: TIME_FLOOR_S = 0.05 ps. A delay can cross zero inside a table: swalt_inv_1's cell_fall at slew
  1.5 ns and the smallest load is 0.36 ps at tt. Near zero the ratio asks more than either bench
  resolves: the bench's own reading there moved by 0.013 ps (3.6 %) between a 1 ps and a 0.25 ps time
  step, and the characteriser's by 0.014 and 0.003 ps from 5 to 2 to 1 ps. 0.05 ps is a few times
  that, 1/40 of the mission's 2 ps arc gate and 1/200 of the smallest delay away from a zero crossing.
- internal energy: REL * C_min * V^2 / 2, with C_min the smallest load index of the table and V the
  supply. fall_power crosses zero (the kit split takes C*V^2/2 off an edge whose supply energy can
  be smaller), so a ratio alone is meaningless there. C*V^2/2 at the smallest load is the smallest
  switching energy a tool books for one edge; an error below 3 % of it is below 3 % of that.

Limits (libbench/fit.py, libcheck.py):
- a simulated transition may pass its output pin's max_transition by REL of the limit (the share the
  figures allow), and no more: sim <= max_transition * (1 + REL);
- where an output pin's max_capacitance is below default_max_capacitance the limit was set by the
  transition, so the largest simulated transition at that load is at least NEAR of max_transition;
- a level "reaches" a rail when it comes within LEVEL * VDD of it (full swing: the output level an
  operating point holds, every level of a timed output that states no swing); the two-band rule of the
  file's operating range: a cell switches when its output reaches each rail to within LEVEL (full swing)
  or to within the file's slew thresholds (reduced swing, Trips.band: 20 % of VDD at 20/80 %, so every
  transition is measurable). A cell that claims not to switch must fall short of the reduced band after
  some input edge, or, reaching it after every edge, have an output transition past max_transition by
  more than REL at the file's largest slew and no load (a cell that cannot be timed within the library's
  limits: within_limit fails); a timed output that states swalt_swing_low/high must reach low x VDD and high x VDD at
  every level the bench simulates (operating points of every input state, every timed run before and
  after each edge), a statement itself within the reduced band and low < high;
- an output held after an input edge is settled when it drifts by at most DRIFT * VDD over the last
  10 ns of the hold (measure.DRIFT_S);
- pin limits and the last index of each table are compared exactly (the same number written twice).
"""
REL = 0.03
TIME_FLOOR_S = 0.05e-12
LEAK_FLOOR_W = 1e-17
NEAR = 0.90
LEVEL = 0.10
DRIFT = 0.01


def not_above(value, limit):
    """A pin's own limit against the library default: no margin."""
    return value <= limit


def same(a, b):
    """The last index of a table against the pin limit it must end at: the same number."""
    return a == b


def within_limit(sim, limit):
    return sim <= limit * (1 + REL)


def near_limit(largest, limit):
    return largest >= NEAR * limit


def settled(drift, vdd):
    return drift <= DRIFT * vdd


def reaches(distance, vdd, frac=LEVEL):
    """A level `distance` volts from a rail is at that rail: within frac x VDD of it (LEVEL, full swing,
    unless a band is given)."""
    return distance <= frac * vdd


def swing_met(low_level, high_level, vdd, low, high):
    """The swing an output states, (low, high) fractions of VDD, against the worst levels simulated (V): the
    highest low level at most low x VDD, the lowest high level at least high x VDD. -> (low met, high met)."""
    return low_level <= low * vdd, high_level >= high * vdd


def time_floor(time_unit, time_scale=1.0):
    """Absolute tolerance of a delay or transition, in the file's time unit (seconds per unit given), x
    the file's time scale (plan.bench_time_scale: the bench's time step grows with it)."""
    return TIME_FLOOR_S * time_scale / time_unit


def leak_floor(power_unit):
    """Absolute tolerance of a leakage figure, in the file's power unit (watts per unit given)."""
    return LEAK_FLOOR_W / power_unit


def power_floor(c_min, vdd):
    """Absolute tolerance of an internal-energy figure (in the file's energy unit when c_min is in
    its capacitance unit)."""
    return REL * c_min * vdd ** 2 / 2


def judge(lib, sim, floor=0.0):
    """-> (ok, ratio lib/sim or None, use = |diff| / tolerance)."""
    tol = max(REL * abs(sim), floor)
    if tol <= 0:
        return lib == sim, None, 0.0 if lib == sim else float("inf")
    diff = abs(lib - sim)
    ratio = lib / sim if sim != 0 else None
    return diff <= tol, ratio, diff / tol


class Report:
    """One line per figure; the worst ratio and the worst use of the tolerance per entry type."""

    def __init__(self, out):
        self.out = out
        self.fails = []
        self.ratio = {}     # kind -> (|ratio - 1|, ratio, where): the ratio farthest from 1
        self.use = {}       # kind -> (use, where): the largest share of the tolerance used
        self.named = {}     # kind -> [checked, failed] for values that must be equal

    def _keep(self, kind, where, ratio, use):
        dev = abs(ratio - 1) if ratio is not None else float("inf")
        if kind not in self.ratio or dev > self.ratio[kind][0]:
            self.ratio[kind] = (dev, ratio, where)
        if kind not in self.use or use > self.use[kind][0]:
            self.use[kind] = (use, where)

    def figure(self, kind, where, lib, sim, floor=0.0):
        ok, ratio, use = judge(lib, sim, floor)
        r = f"{ratio:.4f}" if ratio is not None else "n/a"
        fl = f" floor {floor:.3g}" if floor else ""
        line = (f"{'ok  ' if ok else 'FAIL'} {kind:17s} {where:34s} liberty {lib:11.5g} simulated {sim:11.5g} "
                f"ratio {r} use {use:.2f}{fl}")
        self.out(line)
        self._keep(kind, where, ratio, use)
        if not ok:
            self.fails.append(line)
        return ok

    def text(self, kind, where, lib, sim):
        """A named value (timing_sense, a limit) that must be equal."""
        return self.check(kind, where, lib == sim, f"liberty {lib} simulated/spec {sim}")

    def check(self, kind, where, ok, detail):
        """A pass/fail judgement other than a figure's ratio (limits, fit, claims, levels)."""
        line = f"{'ok  ' if ok else 'FAIL'} {kind:17s} {where:34s} {detail}"
        self.out(line)
        n = self.named.setdefault(kind, [0, 0])
        n[0] += 1
        if not ok:
            n[1] += 1
            self.fails.append(line)
        return ok

    def error(self, msg):
        line = f"FAIL {msg}"
        self.out(line)
        self.fails.append(line)

    def summary(self):
        self.out("worst per entry type (ratio = liberty / simulated; use = |diff| / tolerance, 1 = at the limit):")
        for kind in sorted(self.ratio):
            dev, ratio, where = self.ratio[kind]
            use, uwhere = self.use[kind]
            r = f"{ratio:.4f}" if ratio is not None else "n/a"
            self.out(f"  {kind:17s} worst ratio {r:>8s} ({where})   worst use {use:.2f} ({uwhere})")
        for kind, (n, bad) in sorted(self.named.items()):
            self.out(f"  {kind:17s} {n - bad} of {n} pass")
