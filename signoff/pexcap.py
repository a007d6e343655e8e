"""Extraction that adds up: per net, the R+C netlist (<cell>.pex.spice) carries the capacitance of the
C-only netlist (<cell>.c.spice, written from the same .ext) within LIMIT, and the same coupling pairs.

    python3 signoff/signoff.py pexcap CELL

Reads the two netlists alone (nothing of pex.py, which writes and fixes them): each capacitor's nodes are
folded to their net (a resistor node N.t<k> or N.n<k> to N); a net's total is the sum of its capacitors to
every other net (the substrate node is a net like the others); a pair is two distinct nets with a capacitor
between them. A net whose totals differ by more than LIMIT of the C-only one, or a pair in one netlist only,
fails the cell, named with both figures.
"""
import re
from pathlib import Path

from tools import SignoffError

LIMIT = 0.01  # of the C-only total, each side
RESNODE = re.compile(r"\.[tn][0-9]+$")
SUFFIX = {"meg": 1e6, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def farads(token):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[afpnumk])?F?", token, re.I)
    if not m:
        raise SignoffError(f"capacitor value {token!r} is not a SPICE number")
    return float(m.group(1)) * (SUFFIX[m.group(2).lower()] if m.group(2) else 1.0)


def net_caps(path):
    """({net: total fF}, {(net, net): fF}) of the capacitors of a netlist, nodes folded to nets."""
    totals, pairs = {}, {}
    for l in Path(path).read_text().splitlines():
        f = l.split()
        if not f or f[0][0] not in "Cc":
            continue
        if len(f) != 4:
            raise SignoffError(f"{path}: capacitor line {l!r}: not `C<name> node node value`")
        a, b = RESNODE.sub("", f[1]), RESNODE.sub("", f[2])
        v = farads(f[3]) * 1e15
        if v < 0:
            raise SignoffError(f"{path}: negative capacitor {l!r}")
        if a == b:
            continue
        for n in (a, b):
            totals[n] = totals.get(n, 0.0) + v
        k = tuple(sorted((a, b)))
        pairs[k] = pairs.get(k, 0.0) + v
    return totals, pairs


def within(x, ref):
    return x == 0 if ref == 0 else ref * (1 - LIMIT) <= x <= ref * (1 + LIMIT)


def compare(rc_path, c_path):
    """Per net: [R+C total, C-only total] (fF); `off` the nets outside LIMIT; `missing` the pairs of the
    C-only netlist the R+C one lacks, `extra` the reverse; `ok` when none."""
    rt, rp = net_caps(rc_path)
    ct, cp = net_caps(c_path)
    if not ct:
        raise SignoffError(f"{c_path}: no capacitor")
    nets = {n: [round(rt.get(n, 0.0), 6), round(ct.get(n, 0.0), 6)] for n in sorted(set(rt) | set(ct))}
    off = [n for n, (r, c) in nets.items() if not within(r, c)]
    missing = [list(p) for p in sorted(set(cp) - set(rp))]
    extra = [list(p) for p in sorted(set(rp) - set(cp))]
    return {"nets": nets, "off": off, "pairs": [list(p) for p in sorted(set(cp) | set(rp))],
            "missing": missing, "extra": extra, "ok": not (off or missing or extra)}


def lines(cell, r):
    out = []
    for n, (rc, c) in r["nets"].items():
        ratio = f"x{rc / c:.4f}" if c else "C-only 0"
        out.append(f"pexcap {cell}: net {n}: R+C {rc:.5f} fF, C-only {c:.5f} fF ({ratio})"
                   f"{'' if n not in r['off'] else f', more than {LIMIT:.0%} apart'}")
    out += [f"pexcap {cell}: coupling {a}-{b} in the C-only netlist, missing in the R+C one" for a, b in r["missing"]]
    out += [f"pexcap {cell}: coupling {a}-{b} in the R+C netlist, not in the C-only one" for a, b in r["extra"]]
    out.append(f"pexcap {cell}: {len(r['nets'])} net(s), {len(r['off'])} more than {LIMIT:.0%} apart; "
               f"{len(r['pairs'])} pair(s), {len(r['missing'])} missing, {len(r['extra'])} extra")
    return out
