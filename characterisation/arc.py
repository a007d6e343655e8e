"""Check (b), the mission's arc gate, on the independent bench (libbench/):
"one arc a cell re-simulates within 5 % or 2 ps of its table, whichever is larger".

    python3 arc.py --lib L.lib --pexdir build/signoff --rundir R [--point I,J] [--also I,J ..] [--jobs 2]
        [--record ITEM]

For every cell with timing in the file: its first timing arc, re-simulated at one point of its
cell_rise table (default the centre; --point picks another index pair of that table's own indices),
one DUT in its own deck at the file's corner, input edge from the file's trip points and slew derate.
Both delays of the arc, cell_rise and cell_fall, must lie within max(5 % of the table value, 2 ps) of
the simulation. A cell without timing has no arc (libcheck.py checks its claim not to switch).
Nothing of char.py's decks, templates or measurements is used.

--also simulates further index pairs in the same run (not judged here): with --record, the record of
step `arc` keeps every simulated figure (measure.to_json), so the tests of this gate judge edited
copies of the file at those points without simulating again.
"""
import argparse
import sys
import time

from libbench import measure, spice, wave
from libbench.liberty import LibertyError, axes, value_at

REL = 0.05
ABS_S = 2e-12


def judge(table, sim, time_unit):
    """-> (ok, tolerance in the file's time unit)."""
    tol = max(REL * abs(table), ABS_S / time_unit)
    return abs(sim - table) <= tol, tol


def choose(plan, point):
    """{cell: [(arc, (slew, load), (i, j))]}: the first arc of each timed cell at the index pair `point`
    of its cell_rise table."""
    only = {}
    for cp in plan.cells:
        if not cp.timed:
            continue
        cell = plan.lib.one("cell", cp.name)
        t = [t for p in cell.groups("pin") for t in p.groups("timing")][0]
        out = [p for p in cell.groups("pin") if t in p.groups("timing")][0]
        s_idx, l_idx, _ = axes(plan.lib, t.one("cell_rise"))
        i, j = point if point else (len(s_idx) // 2, len(l_idx) // 2)
        only[cp.name] = [((t.need("related_pin"), out.name), (s_idx[i], l_idx[j]), (i, j))]
    return only


def simulate(lib_path, pexdir, rundir, point=None, jobs=2, also=()):
    """Simulations of the arc at `point` (default the centre) and at every pair in `also`."""
    plan = measure.Plan(lib_path)
    picks = {}
    for pt in [point] + list(also):
        for c, v in choose(plan, pt).items():
            picks.setdefault(c, [])
            picks[c] += [(a, p) for a, p, _ in v if (a, p) not in picks[c]]
    return measure.simulate(lib_path, pexdir, rundir, jobs, only=picks)


def check(lib_path, sims, point=None, out=print):
    """Judge the file's tables against the simulations -> list of failure lines."""
    plan = measure.Plan(lib_path)
    fails = []
    if plan.global_key() != sims["plan"]["global"]:
        return [f"arc: {lib_path}: simulations were planned from a different file"]
    for name, picks in choose(plan, point).items():
        if sims["plan"]["cells"].get(name) != plan.cell(name).key():
            fails.append(f"arc: {lib_path}: {name}: simulations were planned from a different file")
            out(fails[-1])
            continue
        cell = plan.lib.one("cell", name)
        for arc, (s, c), (i, j) in picks:
            f = sims["cells"][name]["arcs"][arc][(s, c)]
            t = [t for p in cell.groups("pin") if p.name == arc[1] for t in p.groups("timing")
                 if t.need("related_pin") == arc[0]][0]
            for kind in ("cell_rise", "cell_fall"):
                table = value_at(plan.lib, t.one(kind), s, c)
                where = f"arc: {plan.corner.name} {name} {arc[0]}->{arc[1]} {kind}[{i}][{j}] (slew {s:g}, load {c:g})"
                if "error" in f:
                    fails.append(f"{where}: table {table:.5g}, not re-simulated: {f['error']}: FAIL")
                    out(fails[-1])
                    continue
                ok, tol = judge(table, f[kind], plan.units.time)
                ps = plan.units.time / 1e-12
                msg = (f"{where}: table {table:.5g}, re-simulated {f[kind]:.5g} (diff {(table - f[kind]) * ps:+.3f} ps,"
                       f" tol {tol * ps:.3f} ps)")
                out(msg + ("" if ok else ": FAIL"))
                if not ok:
                    fails.append(msg + ": FAIL")
    if not any(cp.timed for cp in plan.cells):
        fails.append(f"arc: {lib_path}: no cell with timing")
    return fails


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", required=True)
    ap.add_argument("--pexdir", required=True)
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--point", help="table index pair I,J (default: the centre)")
    ap.add_argument("--also", nargs="*", default=[], help="further index pairs I,J to simulate")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--record", help="record item (record/record.py) of step `arc`")
    a = ap.parse_args()
    t0 = time.time()
    pair = lambda s: tuple(int(x) for x in s.split(","))
    point = pair(a.point) if a.point else None
    also = [pair(s) for s in a.also]
    lines, sims, fails = [], None, []

    def out(ln):
        print(ln)
        lines.append(ln)
    try:
        sims = simulate(a.lib, a.pexdir, a.rundir, point, a.jobs, also)
        fails = check(a.lib, sims, point, out=out)
    except (LibertyError, spice.SimError, wave.WaveError, IndexError) as e:
        fails = [f"arc: FAIL: {e}"]
        out(fails[0])
    if a.record:
        import recorded
        ins = [a.lib]
        try:
            ins += [n for n in measure.netlists(a.lib, a.pexdir, timed_only=True) if n.exists()]
        except LibertyError:
            pass
        recorded.write("arc", a.record, "fail" if fails else "pass",
                       {"delays": sum(1 for ln in lines if ln.startswith("arc: ") and " table " in ln),
                        "failed": len(fails)}, ins,
                       data={"point": list(point) if point else None, "also": [list(p) for p in also],
                             "lines": lines, "sims": measure.to_json(sims) if sims else None}, started=t0)
    if fails:
        sys.exit("\n".join(fails))


if __name__ == "__main__":
    main()
