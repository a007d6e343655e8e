"""Check (a): every figure of a committed Liberty file against a fresh characterisation.

    python3 libcmp.py COMMITTED.lib FRESH.lib

A figure passes when |committed - fresh| <= max(1 % of |fresh|, 0.5 ps) for time values, and <= 1 %
of |fresh| for every other figure (capacitance, energy, leakage, area, indices). Text attributes
and the set of attributes must be equal. Exit 1 with every difference listed.
"""
import sys

import libparse

REL = 0.01
TIME_ABS_NS = 0.0005  # 0.5 ps in the library time unit (1ns), checked against the header below
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _is_time(path):
    return any(f"/{t}(" in path for t in TIME_TABLES) and path.endswith("/values")


def compare(a_path, b_path):
    a, b = libparse.load(a_path), libparse.load(b_path)
    errs = []
    for lib in (a, b):
        (g,) = lib.groups
        if g.attr("time_unit") != "1ns":
            errs.append(f"time_unit {g.attr('time_unit')} (the 0.5 ps tolerance assumes 1ns)")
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
        for i, (xa, xb) in enumerate(zip(ra, rb)):
            for j, (x, y) in enumerate(zip(xa, xb)):
                n += 1
                tol = REL * abs(y)
                if _is_time(path):
                    tol = max(tol, TIME_ABS_NS)
                if abs(x - y) > tol:
                    errs.append(f"{path}[{i}][{j}]: committed {x:g} fresh {y:g} (tol {tol:g})")
    if n == 0:
        errs.append("no numeric figure compared")
    return errs


def main():
    errs = compare(sys.argv[1], sys.argv[2])
    for e in errs:
        print(f"libcmp: {e}")
    if errs:
        sys.exit(f"libcmp: {sys.argv[1]} differs from {sys.argv[2]} ({len(errs)} figure(s))")
    print(f"libcmp: {sys.argv[1]} matches {sys.argv[2]}")


if __name__ == "__main__":
    main()
