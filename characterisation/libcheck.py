"""Independent Liberty bench: a Liberty file against fresh simulations of the extracted netlists.

    python3 libcheck.py --lib F.lib --pexdir build/signoff --rundir R [--jobs 2] [--record ITEM]

With --record, the record of step `libcheck` keeps the verdict, the counts, the report (rundir/report.txt)
and every simulated figure (measure.to_json): tests judge damaged copies of the file against them.

Shares no deck, template, reader or measurement code with char.py / libwrite.py / libparse.py (see
libbench/measure.py for the methods). Everything it simulates is planned from the file it checks: the
corner (process from the operating_conditions name; temperature and voltage from the file, checked
against the name), trip points, slew derate, units, indices, cells, pins and `when` states. For every
cell with timing it checks, at the four corners and the centre of each table:
cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power (kit split, C*V^2/2 off
each edge), the input pin capacitances (rise, fall and their mean), timing_sense, every leakage
`when` state, and the library's default_max_* against the spec's [limits] (SWALT_SPEC overrides the
spec path). Tolerance: libbench/compare.py (3 %, with a stated floor for internal energy only).
Exit status 1 on any failing figure.
"""
import argparse
import pathlib
import sys
import time

from libbench import boolexpr, compare, measure, spice, wave
from libbench.corner import spec_limits
from libbench.liberty import LibertyError, axes, value_at


def _points(lib, tab):
    """(position label, slew, load) of the five checked points of a table."""
    s_idx, l_idx, _ = axes(lib, tab)
    out = []
    for s, c in measure.five_points(s_idx, l_idx):
        out.append((f"[{s_idx.index(s)}][{l_idx.index(c)}]", s, c))
    return out


def check_limits(plan, rep):
    path, lim = spec_limits()
    lib, u = plan.lib, plan.units
    rep.out(f"spec limits from {path}")
    for attr, key, scale in (("default_max_transition", "max_transition_ns", 1e-9 / u.time),
                             ("default_max_capacitance", "max_capacitance_pf", 1e-12 / u.cap),
                             ("default_max_fanout", "max_fanout", 1.0)):
        if key not in lim:
            rep.error(f"spec [limits] has no {key}")
        elif attr not in lib.simple:
            rep.error(f"{attr} missing from the library (spec {key} = {lim[key]})")
        else:
            got, want = float(lib.simple[attr]), float(lim[key]) * scale
            rep.text("limit", attr, f"{got:g}", f"{want:g}")


def check_cell(plan, cp, res, rep):
    lib, u = plan.lib, plan.units
    cell = lib.one("cell", cp.name)
    vdd = cp.vdd
    for pin in cell.groups("pin"):
        if pin.get("direction") != "output":
            continue
        for t in pin.groups("timing"):
            rel = t.need("related_pin")
            arc = (rel, pin.name)
            sims = res["arcs"].get(arc, {})
            tag = f"{cp.name} {rel}->{pin.name}"
            senses = {f["sense"] for f in sims.values()}
            if len(senses) != 1:
                rep.error(f"{tag}: simulated sense differs between points: {sorted(senses)}")
            else:
                rep.text("timing_sense", tag, t.get("timing_sense", "(none)"), senses.pop())
            for kind in measure.DELAY_TABLES:
                tabs = t.groups(kind)
                if len(tabs) != 1:
                    rep.error(f"{tag}: {len(tabs)} {kind} tables")
                    continue
                for lab, s, c in _points(lib, tabs[0]):
                    rep.figure(kind, f"{tag} {lab}", value_at(lib, tabs[0], s, c), sims[(s, c)][kind])
            ips = [g for g in pin.groups("internal_power") if g.get("related_pin") == rel]
            if len(ips) != 1:
                rep.error(f"{tag}: {len(ips)} internal_power groups")
                continue
            for kind in measure.POWER_TABLES:
                tabs = ips[0].groups(kind)
                if len(tabs) != 1:
                    rep.error(f"{tag}: {len(tabs)} {kind} tables")
                    continue
                floor = compare.power_floor(min(axes(lib, tabs[0])[1]), vdd)
                for lab, s, c in _points(lib, tabs[0]):
                    rep.figure(kind, f"{tag} {lab}", value_at(lib, tabs[0], s, c), sims[(s, c)][kind], floor)
    # input capacitance: every simulated point of every arc the pin drives
    for pin in cell.groups("pin"):
        if pin.get("direction") != "input":
            continue
        runs = [(arc, pt, f) for arc, pts in res["arcs"].items() if arc[0] == pin.name for pt, f in pts.items()]
        if not runs:
            rep.error(f"{cp.name} {pin.name}: no arc from this input, capacitance not measured")
            continue
        for attr in ("rise_capacitance", "fall_capacitance", "capacitance"):
            if attr not in pin.simple:
                rep.error(f"{cp.name} {pin.name}: no {attr}")
                continue
            for arc, (s, c), f in runs:
                sim = f[attr] if attr != "capacitance" else (f["rise_capacitance"] + f["fall_capacitance"]) / 2
                rep.figure(attr, f"{cp.name} {pin.name} (->{arc[1]} s={s:g} c={c:g})", float(pin.simple[attr]), sim)
    # leakage per when state
    groups = [g for g in cell.groups("leakage_power") if "when" in g.simple]
    if not groups:
        rep.error(f"{cp.name}: no leakage_power with a when state")
    for g in groups:
        w = boolexpr.parse(g.simple["when"])
        full = [s for s in boolexpr.states(cp.inputs) if w(s)]
        if len(full) != 1:
            rep.error(f"{cp.name}: when {g.simple['when']!r} is {len(full)} input states, expected one")
            continue
        sim = res["leak"][tuple(sorted(full[0].items()))]["gnd_w"] / u.power
        rep.figure("leakage", f"{cp.name} when {g.simple['when']}", float(g.need("value")), sim)


def check(lib_path, sims, out=print):
    """Compare a Liberty file with simulations made from (a file with) the same plan -> fail lines."""
    rep = compare.Report(out)
    try:
        plan = measure.Plan(lib_path)
        if plan.key() != sims["plan"]:
            rep.error(f"{lib_path}: the simulations were planned from a different file (corner, trip "
                      "points, indices or pins differ)")
            return rep.fails
        out(f"libcheck {lib_path}: corner {plan.corner}; tolerance {compare.REL * 100:g} % of the "
            "simulated value (internal energy: floor 3 % of C_min*V^2/2)")
        check_limits(plan, rep)
        if not plan.cells:
            rep.error("no cell with timing in the file")
        for cp in plan.cells:
            check_cell(plan, cp, sims["cells"][cp.name], rep)
    except (LibertyError, KeyError, ValueError) as e:
        rep.error(f"{lib_path}: {type(e).__name__}: {e}")
    rep.summary()
    return rep.fails


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", required=True)
    ap.add_argument("--pexdir", required=True, help="folder holding <cell>.pex.spice")
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--record", help="record item (record/record.py) of step `libcheck`")
    a = ap.parse_args()
    t0 = time.time()
    lines = []

    def out(ln):
        print(ln)
        lines.append(ln)

    def record(verdict, counts, sims=None):
        if not a.record:
            return
        import recorded
        report = pathlib.Path(a.rundir) / "report.txt"
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text("\n".join(lines) + "\n")
        ins = [a.lib]
        try:
            ins += [n for n in measure.netlists(a.lib, a.pexdir) if n.exists()] + [spec_limits()[0]]
        except LibertyError:
            pass
        recorded.write("libcheck", a.record, verdict, counts, ins, [report],
                       {"sims": measure.to_json(sims) if sims else None}, started=t0)

    try:
        sims = measure.simulate(a.lib, a.pexdir, a.rundir, a.jobs)
    except (LibertyError, spice.SimError, wave.WaveError) as e:
        out(f"libcheck: FAIL: {e}")
        record("fail", {"figures": 0, "failed": 1})
        sys.exit(1)
    fails = check(a.lib, sims, out=out)
    dt = time.time() - t0
    n = sum(1 for ln in lines if ln.startswith(("ok ", "FAIL ")))
    if fails:
        out(f"libcheck: FAIL: {len(fails)} figure(s) outside tolerance in {a.lib} ({dt:.0f} s)")
    else:
        out(f"libcheck: PASS {pathlib.Path(a.lib).name} ({dt:.0f} s)")
    record("fail" if fails else "pass", {"figures": n, "failed": len(fails)}, sims)
    if fails:
        sys.exit(1)


if __name__ == "__main__":
    main()
