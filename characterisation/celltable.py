"""The table of cells (cells/cells.toml) joined with each cell's CDL written as source: pins, direction, function.

    celltable.load() -> {name: Cell}

A pin is an output when the table gives it a function, a power pin when its name is one of the kit's
four (VPWR, VGND, VPB, VNB), and an input otherwise; every pin the table names must be on the CDL's
.SUBCKT line, and every function may read inputs only.

An oscillator (kind = "oscillator") has an output with no function: `output` names it, `enable` the input
that starts it, `static` the input state in which it holds still (every input named) and `static_output`
the level its output then holds. It has no logic: no arcs, no function, a cell of its own kind
(Cell.oscillator) that the characteriser, the models and the functional check treat as such.
"""
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "cells" / "cells.toml"
# name -> (pg_type of Liberty, level): the level is "vdd" or 0
POWER = {"VPWR": ("primary_power", "vdd"), "VGND": ("primary_ground", 0), "VPB": ("nwell", "vdd"),
         "VNB": ("pwell", 0)}


class TableError(Exception):
    pass


KINDS = ("logic", "oscillator")
# The keys an oscillator's entry carries beside footprint and notes (and only an oscillator's)
OSC_KEYS = ("enable", "output", "static", "static_output")


class Cell:
    def __init__(self, name, entry, cdl):
        self.name = name
        self.kind = entry.get("kind", "logic")
        if self.kind not in KINDS:
            raise TableError(f"{TABLE}: {name}: kind {self.kind!r}, not one of {KINDS}")
        self.footprint = entry.get("footprint", name)
        self.notes = entry.get("notes", "")
        self.functions = dict(entry.get("outputs", {}))
        self.ports = cdl_ports(cdl, name)
        self.pg = [p for p in self.ports if p in POWER]
        self.enable, self.static, self.static_output = None, {}, {}
        if self.oscillator:
            self._oscillator(entry, cdl)
            self.outputs = [entry["output"]]
        else:
            extra = [k for k in OSC_KEYS if k in entry]
            if extra:
                raise TableError(f"{TABLE}: {name}: {extra} belong to an oscillator (kind = \"oscillator\")")
            self.outputs = sorted(self.functions)
        self.inputs = sorted(p for p in self.ports if p not in POWER and p not in self.outputs)
        missing = [p for p in self.outputs if p not in self.ports]
        if missing:
            raise TableError(f"{TABLE}: {name}: output(s) {missing} are not pins of {cdl}")
        for out, f in self.functions.items():
            names = set(re.findall(r"[A-Za-z_]\w*", f))
            bad = names - set(self.inputs)
            if bad:
                raise TableError(f"{TABLE}: {name}: function of {out} {f!r} reads {sorted(bad)}, not inputs")
            if not names:
                raise TableError(f"{TABLE}: {name}: function of {out} {f!r} reads no input")
        if self.outputs and not self.inputs:
            raise TableError(f"{TABLE}: {name}: outputs but no inputs")
        if self.oscillator:
            got = sorted(self.static)
            if got != self.inputs:
                raise TableError(f"{TABLE}: {name}: static {self.static} must set every input {self.inputs}")

    def _oscillator(self, entry, cdl):
        miss = [k for k in OSC_KEYS if k not in entry]
        if miss:
            raise TableError(f"{TABLE}: {self.name}: an oscillator needs {miss}")
        if self.functions:
            raise TableError(f"{TABLE}: {self.name}: an oscillator's output has no function (outputs = "
                             f"{self.functions})")
        out, en = entry["output"], entry["enable"]
        for what, pin in (("output", out), ("enable", en)):
            if not isinstance(pin, str) or pin not in self.ports or pin in POWER:
                raise TableError(f"{TABLE}: {self.name}: {what} {pin!r} is no signal pin of {cdl}")
        if out == en:
            raise TableError(f"{TABLE}: {self.name}: the enable {en} cannot be the output")
        self.enable = en
        for key, want in (("static", None), ("static_output", [out])):
            d = entry[key]
            if not isinstance(d, dict) or any(v not in (0, 1) or isinstance(v, bool) for v in d.values()):
                raise TableError(f"{TABLE}: {self.name}: {key} {d!r} is not a table of pins at 0 or 1")
            if want is not None and sorted(d) != want:
                raise TableError(f"{TABLE}: {self.name}: static_output {d} must set the output {out} alone")
        self.static, self.static_output = dict(entry["static"]), dict(entry["static_output"])
        if en not in self.static:
            raise TableError(f"{TABLE}: {self.name}: static {self.static} does not set the enable {en}")

    @property
    def logic(self):
        """A cell with logic: outputs that are functions of the inputs (an oscillator's output is none)."""
        return bool(self.functions)

    @property
    def oscillator(self):
        return self.kind == "oscillator"

    def static_when(self):
        """The static state's inputs as a Liberty when ("!EN"), in the inputs' order."""
        return "&".join(p if self.static[p] else f"!{p}" for p in self.inputs)


def cdl_ports(cdl, name):
    text = re.sub(r"\n\+", " ", pathlib.Path(cdl).read_text())
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == name:
            return [p for p in f[2:] if "=" not in p]
    raise TableError(f"{cdl}: no .SUBCKT {name}")


def load(table=TABLE, cdl_dir=ROOT / "cells"):
    try:
        with open(table, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise TableError(f"{table}: {e}") from None
    out = {}
    for name, entry in data.items():
        if not name.startswith("swalt_"):
            raise TableError(f"{table}: cell {name!r} is not named swalt_<cell>")
        cdl = pathlib.Path(cdl_dir) / f"{name[len('swalt_'):]}.cdl"
        if not cdl.exists():
            raise TableError(f"{table}: {name} has no schematic {cdl}")
        out[name] = Cell(name, entry, cdl)
    return out


def parse(expr):
    """A function of the table (! & | ^, parentheses, 0 and 1; ! binds tightest, then ^, &, |) as a tree:
    ("p", pin), ("c", "0"|"1"), ("~", x) or (op, x, y). Written here, apart from the bench's reader
    (libbench/boolexpr.py); verilog.py prints the same tree as Verilog."""
    toks = re.findall(r"[A-Za-z_]\w*|[01]|[!&|^()]", expr)
    if "".join(toks) != re.sub(r"\s+", "", expr):
        raise TableError(f"function {expr!r}: characters outside ! & | ^ ( ) 0 1 and pin names")
    pos = 0

    def take():
        nonlocal pos
        if pos >= len(toks):
            raise TableError(f"function {expr!r}: ends early")
        pos += 1
        return toks[pos - 1]

    def peek():
        return toks[pos] if pos < len(toks) else None

    def unary():
        t = take()
        if t == "!":
            return ("~", unary())
        if t == "(":
            v = binary(0)
            if take() != ")":
                raise TableError(f"function {expr!r}: ')' missing")
            return v
        if t in ("0", "1"):
            return ("c", t)
        if re.fullmatch(r"[A-Za-z_]\w*", t):
            return ("p", t)
        raise TableError(f"function {expr!r}: unexpected {t!r}")

    ops = ("|", "&", "^")                     # loosest first

    def binary(level):
        if level == len(ops):
            return unary()
        v = binary(level + 1)
        while peek() == ops[level]:
            take()
            v = (ops[level], v, binary(level + 1))
        return v

    tree = binary(0)
    if pos != len(toks):
        raise TableError(f"function {expr!r}: text left over")
    return tree


def evaluate(expr, values):
    """A function of the table at {pin: 0/1} -> 0/1."""
    def ev(n):
        if n[0] == "p":
            if n[1] not in values:
                raise TableError(f"function {expr!r}: {n[1]!r} is not a pin with a value")
            return int(values[n[1]])
        if n[0] == "c":
            return int(n[1])
        if n[0] == "~":
            return 1 - ev(n[1])
        a, b = ev(n[1]), ev(n[2])
        return {"|": a | b, "&": a & b, "^": a ^ b}[n[0]]
    return ev(parse(expr))


if __name__ == "__main__":
    # `python3 celltable.py logic|oscillator|all`: the cell names, for make
    import sys
    cells = load()
    which = sys.argv[1] if len(sys.argv) > 1 else "all"
    pick = {"all": lambda c: True, "logic": lambda c: c.logic, "oscillator": lambda c: c.oscillator}
    if which not in pick:
        sys.exit(f"celltable: {which!r}: logic, oscillator or all")
    print(" ".join(n for n, c in cells.items() if pick[which](c)))
