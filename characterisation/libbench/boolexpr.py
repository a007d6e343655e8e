"""Liberty boolean expressions (function, when): parse once, evaluate on an input assignment.

Operators, tightest first: postfix ' and prefix ! (not), ^ (xor), & * or plain juxtaposition (and),
| + (or); parentheses; constants 0 and 1. Enough for `function` and `when` of combinational cells.
"""
from .liberty import LibertyError


def _tokens(s):
    out, i = [], 0
    while i < len(s):
        c = s[i]
        if c.isspace():
            i += 1
        elif c in "!'^&*|+()":
            out.append(c)
            i += 1
        elif c.isalnum() or c in "_[]":
            j = i
            while j < len(s) and (s[j].isalnum() or s[j] in "_[]"):
                j += 1
            out.append(s[i:j])
            i = j
        else:
            raise LibertyError(f"expression {s!r}: cannot read {c!r}")
    return out


def parse(s):
    """-> a function of a dict {pin: 0/1} returning 0/1; .pins is the set of names used."""
    toks = _tokens(s)
    k = 0
    pins = set()

    def peek():
        return toks[k] if k < len(toks) else None

    def take():
        nonlocal k
        k += 1
        return toks[k - 1]

    def atom():
        t = peek()
        if t is None:
            raise LibertyError(f"expression {s!r} ends early")
        take()
        if t == "!":
            f = atom()
            g = lambda v, f=f: 1 - f(v)
        elif t == "(":
            g = orx()
            if take() != ")":
                raise LibertyError(f"expression {s!r}: ')' missing")
        elif t in ("0", "1"):
            g = lambda v, c=int(t): c
        elif t[0].isalpha() or t[0] == "_":
            pins.add(t)
            g = lambda v, t=t: int(v[t])
        else:
            raise LibertyError(f"expression {s!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            g = lambda v, g=g: 1 - g(v)
        return g

    def xor():
        g = atom()
        while peek() == "^":
            take()
            h = atom()
            g = lambda v, g=g, h=h: g(v) ^ h(v)
        return g

    def andx():
        g = xor()
        # '&', '*' or two operands side by side
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", ")")):
            if peek() in ("&", "*"):
                take()
            h = xor()
            g = lambda v, g=g, h=h: g(v) & h(v)
        return g

    def orx():
        g = andx()
        while peek() in ("|", "+"):
            take()
            h = andx()
            g = lambda v, g=g, h=h: g(v) | h(v)
        return g

    f = orx()
    if k != len(toks):
        raise LibertyError(f"expression {s!r}: text left after {toks[:k]}")
    f.pins = pins
    return f


def states(inputs):
    """Every assignment of the input pins, as dicts, in binary counting order."""
    n = len(inputs)
    return [{p: (m >> (n - 1 - b)) & 1 for b, p in enumerate(inputs)} for m in range(2 ** n)]
