"""Check (a): every figure of a committed Liberty file against a fresh characterisation.

    python3 libcmp.py COMMITTED.lib FRESH.lib [--record ITEM]

A figure passes when |committed - fresh| <= its tolerance, with fresh the reference:
  - time values (cell_rise/fall, rise/fall_transition tables): max(1 % of |fresh|, 0.5 ps);
  - internal power (rise_power / fall_power tables, pJ): max(1 % of |fresh|, POWER_ABS_PJ);
  - everything else (capacitance, leakage, area, indices, limits): 1 % of |fresh|.
Text attributes and the set of attributes must be equal. Exit 1 with every difference listed.

Why power has a floor: an internal power figure is a difference, E_supply - leakage - C*V^2/2, and
with the per-edge C*V^2/2 split, fall_power changes sign inside a table (tt, slowest slew: +2.4e-3
pJ at 2 fF, -8.0e-3 pJ at 7 fF), so some operating point can give a figure near zero made of two
terms near 1e-3 pJ. 1 % of such a |fresh| would gate the figure far tighter than the terms it is
the difference of: the gate would then flag the last digits of a cancellation, not the simulation. The terms are each at least C_min*V^2/2 = 0.0005 pF x
(1.6 V)^2 / 2 = 6.4e-4 pJ in every shipped corner (smallest load, lowest supply); POWER_ABS_PJ is
set below 1 % of that (6.4e-6 pJ), so it never admits more than 1 % of a simulated term. Above
|fresh| = POWER_ABS_PJ / 1 % = 5e-4 pJ the 1 % rule alone decides, as before. A value may cross zero
(committed -3e-6, fresh +1e-6) and still pass, because only the difference is gated.
Time, capacitance and leakage keep their tolerances (no new floor).
"""
import argparse
import sys
import time

import libparse

REL = 0.01
TIME_ABS_NS = 0.0005   # 0.5 ps in the library time unit (1ns), checked against the header below
POWER_ABS_PJ = 5e-6    # 5 aJ in the library energy unit (pF x V^2 = pJ), see the docstring
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def kind(path):
    """'time', 'power' or 'other' for a flattened attribute path."""
    if path.endswith("/values"):
        if any(f"/{t}(" in path for t in TIME_TABLES):
            return "time"
        if any(f"/{t}(" in path for t in POWER_TABLES):
            return "power"
    return "other"


def tolerance(k, fresh):
    tol = REL * abs(fresh)
    if k == "time":
        tol = max(tol, TIME_ABS_NS)
    elif k == "power":
        tol = max(tol, POWER_ABS_PJ)
    return tol


def within(k, committed, fresh):
    """The gate itself, on numbers: True when committed is close enough to fresh."""
    return abs(committed - fresh) <= tolerance(k, fresh)


def _units(g):
    """The floors assume these units; anything else is an error, not a silent rescale."""
    errs = []
    if g.attr("time_unit") != "1ns":
        errs.append(f"time_unit {g.attr('time_unit')} (the 0.5 ps tolerance assumes 1ns)")
    cap = [x.strip().lower() for x in g.attr("capacitive_load_unit")]
    if cap != ["1", "pf"] or g.attr("voltage_unit") != "1V":
        errs.append(f"capacitive_load_unit {cap} / voltage_unit {g.attr('voltage_unit')} "
                    "(the power floor assumes pF and V, so pJ)")
    return errs


def compare(a_path, b_path, counts=None):
    """Every difference beyond tolerance, as lines; counts (a dict) gets the number of figures compared."""
    a, b = libparse.load(a_path), libparse.load(b_path)
    errs = []
    for lib in (a, b):
        (g,) = lib.groups
        errs += _units(g)
    fa, fb = libparse.flatten(a), libparse.flatten(b)
    ka, kb = [k for k, _ in fa], [k for k, _ in fb]
    if ka != kb:
        only_a = sorted(set(ka) - set(kb))
        only_b = sorted(set(kb) - set(ka))
        errs.append(f"attributes differ: only committed {only_a[:5]}, only fresh {only_b[:5]}")
        return errs
    n = 0
    for (path, va), (_, vb) in zip(fa, fb):
        try:
            ra, rb = libparse.numbers(va), libparse.numbers(vb)
        except (ValueError, AttributeError):
            if va != vb:
                errs.append(f"{path}: {va!r} != {vb!r}")
            continue
        if [len(r) for r in ra] != [len(r) for r in rb]:
            errs.append(f"{path}: table shape differs")
            continue
        k = kind(path)
        for i, (xa, xb) in enumerate(zip(ra, rb)):
            for j, (x, y) in enumerate(zip(xa, xb)):
                n += 1
                if not within(k, x, y):
                    errs.append(f"{path}[{i}][{j}]: committed {x:g} fresh {y:g} (tol {tolerance(k, y):g})")
    if n == 0:
        errs.append("no numeric figure compared")
    if counts is not None:
        counts["figures"] = n
    return errs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("committed")
    ap.add_argument("fresh")
    ap.add_argument("--record", help="record item (record/record.py) of step `libcmp`")
    a = ap.parse_args()
    t0 = time.time()
    counts = {}
    errs = compare(a.committed, a.fresh, counts)
    for e in errs:
        print(f"libcmp: {e}")
    if a.record:
        import recorded
        recorded.write("libcmp", a.record, "fail" if errs else "pass",
                       {"figures": counts.get("figures", 0), "differences": len(errs)},
                       [a.committed, a.fresh], data={"differences": errs[:50]}, started=t0)
    if errs:
        sys.exit(f"libcmp: {a.committed} differs from {a.fresh} ({len(errs)} figure(s))")
    print(f"libcmp: {a.committed} matches {a.fresh} ({counts['figures']} figures)")


if __name__ == "__main__":
    main()
