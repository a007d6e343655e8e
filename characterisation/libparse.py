"""Small Liberty reader (enough for our own files): a tree of groups, simple and complex attributes.

Used by the checks and by the Verilog generator, so the figures are read back from the Liberty text
itself, not from the characterisation's memory.
"""
import re

_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs = []      # (name, value-or-list)
        self.groups = []

    def find(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def attr(self, name):
        v = [a for n, a in self.attrs if n == name]
        if len(v) != 1:
            raise KeyError(f"{self.kind}({','.join(self.args)}): attribute {name} found {len(v)} times")
        return v[0]


def _tokens(text):
    pos = 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise ValueError(f"liberty: cannot read at {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) or m.group(4):
            continue
        yield m.group(2) or m.group(3) or m.group(5)


def _unq(s):
    return s[1:-1] if s.startswith('"') else s


def parse(text):
    toks = list(_tokens(text))
    i = 0

    def group_body(g):
        nonlocal i
        while toks[i] != "}":
            name = toks[i]
            i += 1
            if toks[i] == ":":
                g.attrs.append((name, _unq(toks[i + 1])))
                i += 2
                if toks[i] == ";":
                    i += 1
            elif toks[i] == "(":
                i += 1
                args = []
                while toks[i] != ")":
                    if toks[i] != ",":
                        args.append(_unq(toks[i]))
                    i += 1
                i += 1
                if toks[i] == "{":
                    i += 1
                    sub = Group(name, args)
                    group_body(sub)
                    g.groups.append(sub)
                else:
                    g.attrs.append((name, args))
                    if toks[i] == ";":
                        i += 1
            else:
                raise ValueError(f"liberty: unexpected {toks[i]!r} after {name!r}")
        i += 1

    root = Group("", [])
    group_body_wrapper = toks + ["}"]
    toks = group_body_wrapper
    group_body(root)
    if i != len(toks):
        raise ValueError("liberty: text after the last group")
    return root


def numbers(v):
    """'0.1, 0.2' or ['0.1, 0.2', ...] -> list of rows of floats."""
    rows = v if isinstance(v, list) else [v]
    return [[float(x) for x in r.split(",")] for r in rows]


def table(timing_group, name):
    """values of a table group inside timing()/internal_power(): list of rows."""
    (t,) = timing_group.find(name)
    return numbers(t.attr("values"))


class TableError(ValueError):
    pass


def indices(tbl, templates, what):
    """index_1, index_2 of a table group: its own, else its template's (Liberty's rule); templates:
    {template name: {attribute: value}}."""
    tmpl = templates.get(tbl.args[0] if tbl.args else None, {})
    out = []
    for k in ("index_1", "index_2"):
        own = [v for n, v in tbl.attrs if n == k]
        if len(own) > 1:
            raise TableError(f"{what}: {k} given {len(own)} times")
        v = own[0] if own else tmpl.get(k)
        if v is None:
            raise TableError(f"{what}: no {k}, in the table or its template {tbl.args}")
        out.append(numbers(v)[0])
    return out


def point(group, name, templates, i, j, what):
    """(value, index_1[i], index_2[j]) of the one table `name` inside `group`, in the file's units."""
    tbls = group.find(name)
    if len(tbls) != 1:
        raise TableError(f"{what}: {len(tbls)} {name} tables")
    i1, i2 = indices(tbls[0], templates, f"{what} {name}")
    vals = numbers(tbls[0].attr("values"))
    if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
        raise TableError(f"{what} {name}: values are not {len(i1)} x {len(i2)} (index_1 x index_2)")
    if len(i1) <= i or len(i2) <= j:
        raise TableError(f"{what} {name}: table smaller than the point [{i}][{j}]")
    return vals[i][j], i1[i], i2[j]


def flatten(g, path=""):
    """Every attribute as (path, value) with the group path; equal groups are told apart by position."""
    here = f"{path}/{g.kind}({','.join(g.args)})" if g.kind else ""
    out = []
    for n, v in g.attrs:
        out.append((f"{here}/{n}", v))
    seen = {}
    for sub in g.groups:
        key = (sub.kind, tuple(sub.args))
        seen[key] = seen.get(key, 0) + 1
        out += flatten(sub, here + (f"#{seen[key]}" if seen[key] > 1 else ""))
    return out


def load(path):
    with open(path) as f:
        return parse(f.read())
