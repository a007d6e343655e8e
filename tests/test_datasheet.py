"""The datasheets, views/datasheet/<cell>.md and their plots: every number read back from its source.

This file reads each page itself (none of datasheet/'s code): every table cell and every line of prose
with a figure goes through a check against where the figure comes from, and what is left after the
checks may hold no number (and no name with a digit that is not a cell, a corner or a plot). Sources:
the committed Liberty file of each of the spec's [[lib_corner]] (read here by a reader of this file's
own), cells/cells.toml, the rule table, the Verilog models' comments (the table point of their specify
delays), and the records of science's hysteresis bench and ramp on the extracted cells at tt, ss, ff.

Printed precision, the gate (a figure passes when it lies within half a unit of its last printed digit
of the source, and must be printed with exactly this many digits, so one unit off in the last digit fails):
  Liberty figures (capacitance, slew, load, delay, energy, leakage): 3 significant digits with the
    engineering prefix that puts the mantissa in [1, 1000);
  area 4 decimals (um^2), width and height 2 decimals, sites a whole number (sites x site = width);
  onsets, stuck ranges 2 decimals (mV); widths, predictions 1 decimal (mV); n 3 decimals.
The damage tests change every number of every page by one unit in its last digit, each way, and add
numbers; each must fail. The committed pages and plots must equal those `make datasheets` wrote (its
records datasheet/<cell>).
"""
import functools
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, need_kit, rec

sys.path.insert(0, str(ROOT / "rules"))
from rules import Rules  # noqa: E402
import record  # noqa: E402

VIEWS = ROOT / "views" / "datasheet"
BUILD = ROOT / "build" / "datasheet"
LIBDIR = ROOT / "views" / "lib"
SPEC = ROOT.parent / "shared" / "spec" / "swalt.toml"
VERILOG = ROOT / "views" / "verilog" / "swalt_cells.v"
# The cells of use case 1 whose page shows the hysteresis bench, and the equation of each prediction
# (MISSION.md: eq. (6) for the TI-ST cells, eq. (1) for the classical one; none for the inverter).
BENCH = {"swalt_tist_k5": "6", "swalt_tist_k1": "6", "swalt_tist_k1o5": "6", "swalt_st6": "1", "swalt_inv_1": None}
HYST_ITEMS = ("extracted", "extracted_ss", "extracted_ff")
HEADINGS = {"Hysteresis", "Operating range and leakage", "Delay and internal energy"}


def spec_corners():
    with open(SPEC, "rb") as f:
        return [c["name"] for c in tomllib.load(f)["lib_corner"]]


def table_cells():
    with open(ROOT / "cells" / "cells.toml", "rb") as f:
        return tomllib.load(f)


# ---------------------------------------------------------------- a Liberty reader of this file's own
_LTOK = re.compile(r'/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


class G:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.groups = kind, args, {}, []

    def sub(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or g.args[:1] == [arg])]

    def one(self, name, default=None):
        v = self.attrs.get(name)
        if v is None:
            return default
        assert len(v) == 1, f"{self.kind}({self.args}): {name} given {len(v)} times"
        return v[0]


def _unq(t):
    return t[1:-1] if t.startswith('"') else t


@functools.lru_cache(maxsize=None)
def liberty(path):
    toks = [t for t in _LTOK.findall(pathlib.Path(path).read_text()) if not t.startswith("/*") and t != "\\\n"]
    toks.append("}")

    def body(g, i):
        while toks[i] != "}":
            name = toks[i]
            if toks[i + 1] == ":":
                g.attrs.setdefault(name, []).append(_unq(toks[i + 2]))
                i += 3
            else:
                assert toks[i + 1] == "(", f"{path}: {name} {toks[i + 1]}"
                j, args = i + 2, []
                while toks[j] != ")":
                    if toks[j] != ",":
                        args.append(_unq(toks[j]))
                    j += 1
                j += 1
                if toks[j] == "{":
                    s = G(name, args)
                    j = body(s, j + 1)
                    g.groups.append(s)
                else:
                    g.attrs.setdefault(name, []).append(args)
                i = j
            if toks[i] == ";":
                i += 1
        return i + 1

    root = G("", [])
    body(root, 0)
    (lib,) = root.sub("library")
    return lib


_SI = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def lib_units(lib):
    def unit(text, base):
        m = re.fullmatch(r"([0-9.]+)([munpf]?)" + base, text.strip(), re.I)
        return float(m.group(1)) * _SI[m.group(2).lower()]
    cap = lib.one("capacitive_load_unit")
    c = unit(cap[0] + cap[1], "f")
    v = unit(lib.one("voltage_unit"), "V")
    return {"s": unit(lib.one("time_unit"), "s"), "F": c, "W": unit(lib.one("leakage_power_unit"), "W"),
            "J": c * v * v}


def nums(text):
    return [float(x) for x in text.replace('"', "").split(",")]


def lib_point(lib, tbl, i, j):
    """(value, index_1[i], index_2[j]) of a table: its own indices, else its template's."""
    tmpl = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for t in lib.sub(kind):
            tmpl[t.args[0]] = t
    idx = []
    for k in ("index_1", "index_2"):
        own = tbl.attrs.get(k) or (tmpl[tbl.args[0]].attrs.get(k) if tbl.args and tbl.args[0] in tmpl else None)
        assert own and len(own) == 1, f"table {tbl.kind}: {k}"
        idx.append(nums(own[0][0]))
    rows = [nums(r) for r in tbl.one("values")]
    return rows[i][j], idx[0][i], idx[1][j]


# ---------------------------------------------------------------- the sources of one test session
class Sources:
    def __init__(self):
        self.corners = spec_corners()
        self.table = table_cells()
        r = Rules()
        self.height, self.site = r["cell.height"], r["site.width"]
        self.missing = [c for c in self.corners if not (LIBDIR / f"swalt_{c}.lib").is_file()]

    def lib(self, corner):
        return liberty(str(LIBDIR / f"swalt_{corner}.lib"))

    def cell(self, corner, name):
        (c,) = self.lib(corner).sub("cell", name)
        return c

    @functools.cached_property
    def hyst(self):
        """{label: (dc data, ramp data)} of the bench's records at tt, ss, ff."""
        out = {}
        for it in HYST_ITEMS:
            dc, rp = rec("hysteresis", it), rec("ramp", it)
            out[dc.data["corner"]] = (dc.data, rp.data)
        return out

    @functools.cached_property
    def verilog_points(self):
        """{module: {(slew s, load F)}} from the Verilog models' comments."""
        out, pending = {}, set()
        for line in VERILOG.read_text().splitlines():
            m = re.match(r"// Specify delays \(ns\): cell_rise / cell_fall of \w+ at (.*)\.$", line)
            if m:       # the comment stands above its module
                pts = re.findall(r"input slew ([0-9.e-]+) ns, load ([0-9.e-]+) pF", m.group(1))
                pending = {(float(s) * 1e-9, float(c) * 1e-12) for s, c in pts}
            m = re.match(r"module (\w+)", line)
            if m:
                out[m.group(1)], pending = pending, set()
        return out


# ---------------------------------------------------------------- figures at their printed precision
PFX = {"k": 1e3, "": 1.0, "m": 1e-3, "µ": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "z": 1e-21,
       "y": 1e-24}
ENG = re.compile(r"(-?\d+(?:\.\d+)?) ([kmµnpfazy]?)([WJFs])")


def eng_err(text, unit, want, what):
    m = ENG.fullmatch(text.strip())
    if not m or m.group(3) != unit:
        return f"{what}: {text!r} is not a figure in {unit}"
    digits, scale = m.group(1).lstrip("-"), PFX[m.group(2)]
    mant = float(m.group(1))
    if want == 0 or mant == 0:
        return None if want == 0 and digits == "0" and m.group(2) == "" else f"{what}: {text!r}, source {want!r}"
    sig = len(digits.replace(".", "").lstrip("0"))
    if sig != 3 or not 1 <= abs(mant) < 1000:
        return f"{what}: {text!r} is not 3 significant digits with the engineering prefix"
    dec = len(digits.split(".")[1]) if "." in digits else 0
    if abs(mant * scale - want) > 0.5 * 10 ** -dec * scale * (1 + 1e-9):
        return f"{what}: {text!r}, the source gives {want:.6g} {unit}"
    return None


def dec_err(text, decimals, want, what):
    pat = rf"-?\d+\.\d{{{decimals}}}" if decimals else r"-?\d+"
    if not re.fullmatch(pat, text.strip()):
        return f"{what}: {text!r} is not printed with {decimals} decimal(s)"
    if want is None or abs(float(text) - want) > 0.5 * 10 ** -decimals * (1 + 1e-9) + 1e-12:
        return f"{what}: {text!r}, the source gives {want!r}"
    return None


# ---------------------------------------------------------------- one page
def split_row(line):
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


class Page:
    """Reads one page: check() returns the errors; every line's text left after its checks is scanned
    for numbers nobody accounted for."""

    def __init__(self, cell, src):
        self.cell, self.src, self.errs, self.left = cell, src, [], []
        self.seen = set()          # sections and tables met
        self.point = None          # (i, j) the timing prose states
        self.plots = set()
        self.reasons_due = set()   # corners whose page must list why the cell does not switch
        self.reduced_rows = set()  # corners whose row states a reduced swing

    def err(self, e):
        if e:
            self.errs.append(e)

    # -- lines
    def line(self, s):
        if not s.strip():
            return
        if s.startswith("# "):
            self.seen.add("title")
            if s[2:] != self.cell:
                self.err(f"title {s[2:]!r} is not {self.cell}")
            return
        if s.startswith("## "):
            self.seen.add(s[3:])
            if s[3:] not in HEADINGS:
                self.err(f"heading {s[3:]!r} unknown")
            return self.left.append(s[3:])
        m = re.fullmatch(r"(.*)\. Function: (.*)\.", s)
        if m:
            return self.notes(m.group(1), m.group(2))
        m = re.fullmatch(r"- (\w+): (.*)", s)
        if m:
            return self.reason(m.group(1), m.group(2))
        if s.startswith("!["):
            return self.images(s)
        if s.startswith("No logic:"):
            return self.nologic(s)
        if "Reduced swing: the band the output states it reaches" in s:
            self.seen.add("reduced prose")
        rest = s
        for m in re.finditer(r"index_1\[(\d+)\] \(input slew\) and index_2\[(\d+)\] \(load\)", s):
            self.point = (int(m.group(1)), int(m.group(2)))
            self.verilog_point(*self.point)
            rest = rest.replace(m.group(0), "")
        for m in re.finditer(r"VDD (\d+)\.\.(\d+) mV", s):
            for label, (dc, _) in self.src.hyst.items():
                lo, hi = dc["vdd_mV"][0], dc["vdd_mV"][-1]
                if (float(m.group(1)), float(m.group(2))) != (lo, hi):
                    self.err(f"grid {m.group(0)!r}, the DC bench at {label} swept {lo:g}..{hi:g} mV")
            rest = rest.replace(m.group(0), "")
        rest = self.equations(rest)
        self.left.append(rest)

    def verilog_point(self, i, j):
        """The stated point is the Verilog models': at it, every timed cell's tables at the first corner (the
        models' Liberty) give the slew and load its module's comment names."""
        corner = self.src.corners[0]
        for mod, pts in self.src.verilog_points.items():
            for p in self.src.cell(corner, mod).sub("pin") if pts else []:
                for t in p.sub("timing"):
                    for name in ("cell_rise", "cell_fall"):
                        try:
                            _, s, c = lib_point(self.src.lib(corner), t.sub(name)[0], i, j)
                        except IndexError:
                            return self.err(f"index_1[{i}], index_2[{j}]: outside {mod}'s {name} table")
                        u = lib_units(self.src.lib(corner))
                        if not any(math.isclose(s * u["s"], a, rel_tol=1e-9)
                                   and math.isclose(c * u["F"], b, rel_tol=1e-9) for a, b in pts):
                            return self.err(f"index_1[{i}], index_2[{j}] of {mod} {name} at {corner} is not "
                                            f"the Verilog model's point {sorted(pts)}")
        if not any(self.src.verilog_points.values()):
            self.err(f"{VERILOG}: no module states its specify point")

    def equations(self, s):
        for m in re.finditer(r"eq\. \((\d+)\)", s):
            if BENCH.get(self.cell) != m.group(1):
                self.err(f"{m.group(0)}: the prediction of {self.cell} is eq. ({BENCH.get(self.cell)})")
        return re.sub(r"eq\. \(\d+\)", "", s)

    def notes(self, notes, fn):
        self.seen.add("notes")
        t = self.src.table[self.cell]
        want = t.get("notes", "")
        if notes != want[:1].upper() + want[1:]:
            self.err(f"notes {notes!r}, cells.toml: {want!r}")
        outs = t.get("outputs", {})
        wfn = "; ".join(f"{o} = {outs[o]}" for o in sorted(outs)) or "no logic"
        if fn != wfn:
            self.err(f"function {fn!r}, cells.toml: {wfn!r}")
        for corner in self.src.corners:
            for o, f in outs.items():
                (pin,) = self.src.cell(corner, self.cell).sub("pin", o)
                if pin.one("function") != f:
                    self.err(f"{corner}: function of {o} {pin.one('function')!r}, the page {f!r}")

    def reason(self, corner, text):
        self.seen.add(f"reason {corner}")
        if corner not in self.src.corners:
            return self.err(f"reason for {corner!r}: not a Liberty corner of the spec")
        got = self.src.cell(corner, self.cell).one("swalt_noswitch")
        if got != text:
            self.err(f"{corner}: reason {text!r}, the Liberty: {got!r}")

    def images(self, s):
        rest = s
        for m in re.finditer(r"!\[([^\]]*)\]\(([^)]*)\)", s):
            self.plots.add(m.group(2))
            self.left.append(m.group(1))
            rest = rest.replace(m.group(0), "")
        if rest.strip():
            self.left.append(rest)

    def nologic(self, s):
        self.seen.add("nologic")
        m = re.fullmatch(r"No logic: dont_use and dont_touch at the Liberty corners (.*)\.", s)
        if not m or m.group(1).split(", ") != self.src.corners:
            return self.err(f"{s!r}: not every corner of the spec, in its order")
        for corner in self.src.corners:
            c = self.src.cell(corner, self.cell)
            if c.one("dont_use") != "true" or c.one("dont_touch") != "true":
                self.err(f"{corner}: {self.cell} is not dont_use and dont_touch")

    # -- tables
    def table(self, rows):
        head = split_row(rows[0])
        if len(rows) < 2 or not re.fullmatch(r"\|(---\|)+", rows[1].strip()):
            return self.err(f"table {head}: no |---| row")
        body = [split_row(r) for r in rows[2:]]
        for b in body:
            if len(b) != len(head):
                return self.err(f"table {head}: row {b} has {len(b)} cells")
        kind = {"size": self.t_size, "switches": self.t_range, "arc": self.t_timing,
                "onset DC": self.t_hyst}.get(head[1] if head[0] == "corner" else head[0])
        if kind is None:
            self.left += head + [c for b in body for c in b]
            return self.err(f"table {head}: unknown")
        kind(head, body)

    def t_size(self, head, body):
        self.seen.add("size")
        m = re.fullmatch(r"input capacitance \((\w+)\)", head[2])
        if head[:2] != ["size", "pins"] or not m or m.group(1) not in self.src.corners or len(body) != 1:
            return self.err(f"size table {head}: not size | pins | input capacitance (<corner>), one row")
        corner, (size, pins, caps) = m.group(1), body[0]
        c = self.src.cell(corner, self.cell)
        m = re.fullmatch(r"(\d+) sites?: (\S+) µm x (\S+) µm = (\S+) µm²", size)
        if not m or ("site:" if m.group(1) == "1" else "sites:") not in size:
            return self.err(f"size {size!r}")
        area = float(c.one("area"))
        for k in self.src.corners:
            self.err(dec_err(m.group(4), 4, float(self.src.cell(k, self.cell).one("area")), f"area ({k})"))
        self.err(dec_err(m.group(3), 2, self.src.height, "height"))
        self.err(dec_err(m.group(2), 2, area / self.src.height, "width"))
        if abs(int(m.group(1)) * self.src.site - float(m.group(2))) > 1e-9:
            self.err(f"{m.group(1)} sites of {self.src.site} um are not {m.group(2)} um")
        pin = {p.args[0]: p for p in c.sub("pin")}
        dirs = {d: [p for p, g in pin.items() if g.one("direction") == d] for d in ("input", "output")}
        want = "; ".join(x for x in (("in " + ", ".join(dirs["input"])) if dirs["input"] else "",
                                     ("out " + ", ".join(dirs["output"])) if dirs["output"] else "",
                                     "power " + ", ".join(g.args[0] for g in c.sub("pg_pin"))) if x)
        if pins != want:
            self.err(f"pins {pins!r}, the Liberty: {want!r}")
        got = dict(re.findall(r"(\w+) (\S+ \S*F)", caps))
        if sorted(got) != sorted(dirs["input"]) or (not got and caps != "-"):
            self.err(f"capacitance of {sorted(got)}, the inputs are {dirs['input']}")
        for p, v in got.items():
            if p in pin:
                self.err(eng_err(v, "F", float(pin[p].one("capacitance")) * lib_units(self.src.lib(corner))["F"],
                                 f"{corner} capacitance of {p}"))
        self.left.append(re.sub(r"(\w+) (\S+ \S*F)", "", caps))

    def t_range(self, head, body):
        self.seen.add("range")
        if head != ["corner", "switches", "leakage min (state)", "leakage max (state)", "leakage mean"]:
            return self.err(f"range table {head}")
        corners = [b[0] for b in body]
        if corners != self.src.corners:
            self.err(f"range table corners {corners}, the spec's {self.src.corners}")
        for corner, sw, lo, hi, mean in body:
            if corner not in self.src.corners:
                continue
            c = self.src.cell(corner, self.cell)
            timed = any(p.sub("timing") for p in c.sub("pin"))
            why = c.one("swalt_noswitch")
            stated = {p.args[0]: (p.one("swalt_swing_low"), p.one("swalt_swing_high")) for p in c.sub("pin")
                      if p.one("swalt_swing_low") is not None or p.one("swalt_swing_high") is not None}
            if stated and sw.startswith("yes, reduced swing: "):
                sw = self.swing(corner, sw, stated)
                self.reduced_rows.add(corner)
            want = "no, below" if why is not None else ("yes" if timed and not stated else
                                                        "reduced" if timed else "no logic")
            if sw != want or (why is not None and (c.one("dont_use") != "true" or timed)):
                self.err(f"{corner}: switches {sw!r}; the Liberty: noswitch {why!r}, timing {timed}, "
                         f"stated swing {stated or None}, dont_use {c.one('dont_use')}")
            if why is not None:
                self.reasons_due.add(corner)
            u = lib_units(self.src.lib(corner))["W"]
            states = {g.one("when", ""): float(g.one("value")) * u for g in c.sub("leakage_power")}
            if not states:
                if (lo, hi, mean) != ("-", "-", "-"):
                    self.err(f"{corner}: leakage given, the Liberty has none")
                continue
            for text, pick, what in ((lo, min, "min"), (hi, max, "max")):
                m = re.fullmatch(r"(.*) \((.*)\)", text)
                if not m or (m.group(2) if m.group(2) != "always" else "") not in states:
                    self.err(f"{corner} leakage {what} {text!r}: no state of the Liberty")
                    continue
                st = m.group(2) if m.group(2) != "always" else ""
                if states[st] != pick(states.values()):
                    self.err(f"{corner}: state {st} is not the {what} leakage")
                self.err(eng_err(m.group(1), "W", states[st], f"{corner} leakage {what}"))
            self.err(eng_err(mean, "W", sum(states.values()) / len(states), f"{corner} leakage mean"))

    def swing(self, corner, text, stated):
        """'yes, reduced swing: X 11..88 % of VDD[, ...]': every output the Liberty states a swing for, each
        figure at its printed precision (whole percent) -> 'reduced', else the text as it was."""
        got = re.findall(r"(\w+) (\S+)\.\.(\S+) % of VDD", text)
        rest = re.sub(r"(\w+) (\S+)\.\.(\S+) % of VDD", "", text.removeprefix("yes, reduced swing: "))
        if rest.replace(",", "").strip() or sorted(p for p, _, _ in got) != sorted(stated):
            self.err(f"{corner}: {text!r}, the Liberty states the swing of {sorted(stated)}")
            return text
        for pin, lo, hi in got:
            lo_l, hi_l = stated[pin]
            for printed, value, what in ((lo, lo_l, "low"), (hi, hi_l, "high")):
                if value is None:
                    self.err(f"{corner} {pin}: swalt_swing_{what} missing from the Liberty")
                    continue
                self.err(dec_err(printed, 0, float(value) * 100, f"{corner} {pin} stated swing {what}"))
        return "reduced"

    def t_timing(self, head, body):
        self.seen.add("timing")
        if head != ["corner", "arc", "slew", "load", "delay rise", "delay fall", "energy rise", "energy fall"]:
            return self.err(f"timing table {head}")
        if self.point is None:
            return self.err("timing table without the stated table point (index_1[i], index_2[j])")
        i, j = self.point
        tt = [k for k in self.src.corners if k.startswith("tt_")]
        rows = [b[0] for b in body]
        if list(dict.fromkeys(rows)) != tt or rows != sorted(rows, key=tt.index):
            self.err(f"timing table corners {rows}, the spec's tt corners {tt} in order, each once a block")
        seen = {}
        for corner, arc, slew, load, dr, df, er, ef in body:
            if corner not in tt:
                continue
            c, lib = self.src.cell(corner, self.cell), self.src.lib(corner)
            u = lib_units(lib)
            groups = {}
            for p in c.sub("pin"):
                pw = {(g.one("related_pin"), g.one("when")): g for g in p.sub("internal_power")}
                for t in p.sub("timing"):
                    key = f"{t.one('related_pin')} → {p.args[0]}" + (f" when {t.one('when')}" if t.one("when") else "")
                    groups[key] = (t, pw.get((t.one("related_pin"), t.one("when"))))
            seen.setdefault(corner, []).append(arc)
            if arc == "does not switch":
                if groups or (slew, load, dr, df, er, ef) != ("-",) * 6:
                    self.err(f"{corner}: 'does not switch', yet the Liberty times {sorted(groups)}")
                continue
            if arc not in groups or groups[arc][1] is None:
                self.err(f"{corner}: arc {arc!r} is no timing group (with its internal_power) of the Liberty")
                continue
            t, pw = groups[arc]
            for text, grp, name, unit in ((dr, t, "cell_rise", "s"), (df, t, "cell_fall", "s"),
                                          (er, pw, "rise_power", "J"), (ef, pw, "fall_power", "J")):
                (tbl,) = grp.sub(name)
                v, s, ld = lib_point(lib, tbl, i, j)
                self.err(eng_err(text, unit, v * u[unit], f"{corner} {arc} {name}"))
                self.err(eng_err(slew, "s", s * u["s"], f"{corner} {arc} slew of {name}"))
                self.err(eng_err(load, "F", ld * u["F"], f"{corner} {arc} load of {name}"))
            if corner == "tt_025C_1v80":
                pts = self.src.verilog_points.get(self.cell, set())
                if not any(eng_err(slew, "s", s, "") is None and eng_err(load, "F", ld, "") is None for s, ld in pts):
                    self.err(f"{corner} {arc}: slew {slew}, load {load} is not the Verilog model's point {pts}")
        for corner in tt:
            c = self.src.cell(corner, self.cell)
            want = sorted(f"{t.one('related_pin')} → {p.args[0]}" + (f" when {t.one('when')}" if t.one("when") else "")
                          for p in c.sub("pin") for t in p.sub("timing")) or ["does not switch"]
            if sorted(seen.get(corner, [])) != want:
                self.err(f"{corner}: arcs {seen.get(corner)}, the Liberty's {want}")

    def t_hyst(self, head, body):
        self.seen.add("hysteresis")
        m = [re.fullmatch(r"width at (\d+) mV", h) for h in head[5:-1]]
        if head[:4] != ["corner", "onset DC", "onset ramp", head[3]] or head[4] != "n" or head[-1] != "stuck" \
                or not all(m) or not m:
            return self.err(f"hysteresis table {head}")
        pred = self.equations(head[3])
        if pred not in ("predicted, ", "predicted, none"):
            self.left.append(pred)
        if (pred == "predicted, none") != (BENCH.get(self.cell) is None):
            self.err(f"predicted by {head[3]!r}, {self.cell}: eq. ({BENCH.get(self.cell)})")
        vdds = [float(x.group(1)) for x in m]
        labels = [b[0] for b in body]
        if sorted(labels) != sorted(self.src.hyst):
            self.err(f"hysteresis rows {labels}, the records' corners {sorted(self.src.hyst)}")
        for row in body:
            if row[0] not in self.src.hyst:
                continue
            dc, rp = self.src.hyst[row[0]]
            c = dc["cells"][self.cell]
            w = f"{row[0]} {self.cell}"
            for text, want, what in ((row[1], c["onset_mV"], "onset DC"),
                                     (row[2], rp["onset_mV"][self.cell], "onset ramp")):
                if want is None or text == "none":
                    self.err(None if (want is None and text == "none") else f"{w} {what} {text!r}, source {want}")
                else:
                    self.err(dec_err(text.removesuffix(" mV"), 2, want, f"{w} {what}") if text.endswith(" mV")
                             else f"{w} {what} {text!r}")
            pr = c["predicted_mV"]
            if pr is None or row[3] == "-":
                self.err(None if (pr is None and row[3] == "-") else f"{w} predicted {row[3]!r}, source {pr}")
            else:
                self.err(dec_err(row[3].removesuffix(" mV"), 1, pr, f"{w} predicted") if row[3].endswith(" mV")
                         else f"{w} predicted {row[3]!r}")
            self.err(dec_err(row[4], 3, dc["n"], f"{w} n"))
            for v, text in zip(vdds, row[5:-1]):
                hit = [r for r in c["sweep"] if r[0] == v]
                if len(hit) != 1:
                    self.err(f"{w}: no single sweep at {v:g} mV")
                    continue
                _, state, width = hit[0][:3]
                if state == "hysteresis":
                    self.err(dec_err(text.removesuffix(" mV"), 1, width, f"{w} width at {v:g} mV")
                             if text.endswith(" mV") else f"{w} width at {v:g} mV {text!r}, source {width}")
                elif text != state:
                    self.err(f"{w} at {v:g} mV: {text!r}, the bench: {state}")
            stuck = row[-1]
            want = c["stuck_mV"]
            got = re.findall(r"(\S+)\.\.(\S+) mV", stuck)
            if (not want and stuck != "-") or len(got) != len(want) or \
                    (want and re.sub(r"(\S+)\.\.(\S+) mV", "", stuck).replace(",", "").strip()):
                self.err(f"{w} stuck {stuck!r}, the bench: {want}")
            for (a, b), (wa, wb) in zip(got, want):
                self.err(dec_err(a, 2, wa, f"{w} stuck from"))
                self.err(dec_err(b, 2, wb, f"{w} stuck to"))

    # -- the whole page
    def allowed_names(self):
        names = set(self.src.table) | set(self.src.corners) | {pathlib.Path(p).stem for p in self.plots}
        return names | set(self.src.hyst) if self.cell in BENCH else names

    def finish(self):
        name = self.src.table[self.cell]
        logic = bool(name.get("outputs"))
        need = {"title", "notes", "size"} | ({"range", "timing"} if logic else {"nologic"}) | \
            ({"hysteresis"} if self.cell in BENCH else set())
        for s in sorted(need - self.seen):
            self.err(f"no {s} on the page")
        listed = {s.removeprefix("reason ") for s in self.seen if s.startswith("reason ")}
        if listed != self.reasons_due:
            self.err(f"reasons listed for {sorted(listed)}, the Liberty's no-switch corners {sorted(self.reasons_due)}")
        if bool(self.reduced_rows) != ("reduced prose" in self.seen):
            self.err(f"reduced-swing rows {sorted(self.reduced_rows)}, yet the prose on the stated swing is "
                     f"{'there' if 'reduced prose' in self.seen else 'missing'}")
        allowed = self.allowed_names()
        for text in self.left:
            for ident in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text):
                if re.search(r"\d", ident) and ident not in allowed:
                    self.err(f"{ident!r}: a name with a digit that is no cell, corner or plot")
            stray = re.findall(r"\d+(?:\.\d+)?", re.sub(r"[A-Za-z_][A-Za-z0-9_]*", " ", text))
            if stray:
                self.err(f"number(s) {stray} in {text!r} accounted for by no check")
        want = {f"{self.cell}_hysteresis.png"} if self.cell in BENCH else set()
        tt = [k for k in self.src.corners if k.startswith("tt_")]
        if logic and any(any(p.sub("timing") for p in self.src.cell(k, self.cell).sub("pin")) for k in tt):
            want.add(f"{self.cell}_delay.png")
        if self.plots != want:
            self.err(f"plots {sorted(self.plots)}, expected {sorted(want)}")


def check_page(text, cell, src):
    """Errors of one page's text (empty: every number accounted for and right)."""
    if src.missing:
        return [f"Liberty file of corner(s) {src.missing} missing in {LIBDIR}"]
    p = Page(cell, src)
    lines = text.split("\n")
    i = 0
    while i < len(lines):
        if lines[i].startswith("|"):
            j = i
            while j < len(lines) and lines[j].startswith("|"):
                j += 1
            p.table(lines[i:j])
            i = j
        else:
            p.line(lines[i])
            i += 1
    p.finish()
    return p.errs


# ---------------------------------------------------------------- the tests
CELLS = sorted(table_cells())


@pytest.fixture(scope="module")
def src():
    need_kit()
    s = Sources()
    if s.missing:
        pytest.fail(f"Liberty file(s) of the spec's corners missing: "
                    f"{', '.join(str(LIBDIR / f'swalt_{c}.lib') for c in s.missing)}", pytrace=False)
    return s


def page_text(cell):
    p = VIEWS / f"{cell}.md"
    if not p.is_file():
        pytest.fail(f"{p}: no datasheet (make datasheets && make update-datasheets)", pytrace=False)
    return p.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_every_number_of_the_datasheet_is_its_source(src, cell):
    errs = check_page(page_text(cell), cell, src)
    assert not errs, "\n".join(errs)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_datasheet_equals_the_fresh_one(cell):
    r = rec("datasheet", cell)
    assert r.passed
    fresh = [BUILD / f for f in r.data["files"]]
    for f in fresh:
        assert record.key(f) in r.outputs, f"datasheet/{cell} did not write {f}"
        committed = VIEWS / f.name
        assert committed.is_file(), f"{committed} missing: run `make update-datasheets` and commit"
        assert committed.read_bytes() == f.read_bytes(), \
            f"{committed} differs from {f}: run `make update-datasheets` and commit"
    # the record read every corner's committed Liberty file
    for c in spec_corners():
        assert record.key(LIBDIR / f"swalt_{c}.lib") in r.inputs, f"datasheet/{cell} did not read corner {c}"


def test_no_other_files_in_views_datasheet():
    want = {f for c in CELLS for f in rec("datasheet", c).data["files"]}
    got = {p.name for p in VIEWS.iterdir()} if VIEWS.is_dir() else set()
    assert got == want, f"views/datasheet: extra {sorted(got - want)}, missing {sorted(want - got)}"


def test_plots_are_small():
    for p in VIEWS.glob("*.png"):
        assert p.stat().st_size < 40_000, f"{p}: {p.stat().st_size} bytes"


# -------- damage: one number changed by one unit in its last digit, either way, must fail; so must one added
NUM = re.compile(r"(?<![A-Za-z0-9_.])(-?\d+(?:\.\d+)?)")


def number_spans(text):
    """Every number of the page outside names (the ones check_page must account for)."""
    return [m.span(1) for m in NUM.finditer(text)]


def bump(text, span, step):
    a, b = span
    d = int(text[b - 1])
    return text[:b - 1] + str((d + step) % 10) + text[b:]


@pytest.mark.parametrize("cell", CELLS)
def test_damage_every_number_one_unit_off_fails(src, cell):
    text = page_text(cell)
    assert not check_page(text, cell, src)
    spans = number_spans(text)
    assert len(spans) >= 4, f"{cell}: only {len(spans)} numbers read"
    passed = []
    for span in spans:
        for step in (1, -1):
            bad = bump(text, span, step)
            if not check_page(bad, cell, src):
                passed.append(f"{text[span[0]:span[1]]} -> {bad[span[0]:span[1]]} at {span[0]}")
    assert not passed, f"{cell}: changed numbers that passed: {passed}"


@pytest.mark.parametrize("cell", CELLS)
def test_damage_a_number_added_fails(src, cell):
    text = page_text(cell)
    lines = text.split("\n")
    cases = []
    # in the prose (the notes line), in a table cell, and as a line of its own
    k = next(i for i, s in enumerate(lines) if ". Function: " in s)
    cases.append("\n".join(lines[:k] + [lines[k] + " 2 mV"] + lines[k + 1:]))
    k = next(i for i, s in enumerate(lines) if s.startswith("| ") and " site" in s)
    cases.append("\n".join(lines[:k] + [lines[k].replace(" | ", " | 7 ", 1)] + lines[k + 1:]))
    cases.append(text + "\nLeakage at 0.9 V: 5 pW.\n")
    cases.append(text.replace("## ", "## x4 ", 1) if "## " in text else text.replace("# ", "# x4 ", 1))
    for bad in cases:
        assert check_page(bad, cell, src), f"{cell}: a page with a number added passed"


@pytest.mark.parametrize("what", ["delay", "leakage", "width", "area", "swing low", "swing high"])
def test_damage_named_figures_fail(src, what, tmp_path):
    """One figure of each kind named in the brief, changed in its last digit in a copy of the page, caught."""
    cell, pat = {"delay": ("swalt_inv_1", r"\| tt_025C_1v80 \| A → Y \|[^|]*\|[^|]*\| (\d+(?:\.\d+)?) "),
                 "leakage": ("swalt_nand2_1", r"\| tt_025C_1v80 \| yes \| (\d+(?:\.\d+)?) "),
                 "width": ("swalt_tist_k1", r"\| tt_027C \|(?:[^|]*\|){4} (\d+\.\d) mV"),
                 "area": ("swalt_st6", r"= (\d+\.\d+) µm²"),
                 "swing low": ("swalt_buf_2", r"\| tt_025C_0v06 \| yes, reduced swing: X (\d+)\.\."),
                 "swing high": ("swalt_tist_k5", r"\| tt_025C_0v06 \| yes, reduced swing: X \d+\.\.(\d+) %")}[what]
    text = page_text(cell)
    m = re.search(pat, text)
    assert m, f"{cell}: no {what} on the page ({pat})"
    for step in (1, -1):
        copy = tmp_path / f"{cell}.{step}.md"
        copy.write_text(bump(text, m.span(1), step))
        bad = copy.read_text()
        errs = check_page(bad, cell, src)
        assert errs, f"{cell}: {what} {m.group(1)} -> {bad[m.start(1):m.end(1)]} passed"
        print(f"{cell}: {what} {m.group(1)} -> {bad[m.start(1):m.end(1)]}: {errs[0]}")


# -------- the gate: half a unit of the last printed digit, each side
@pytest.mark.parametrize("text,unit,want,ok", [
    ("4.42 fF", "F", 4.42e-15, True),
    ("4.42 fF", "F", 4.4249e-15, True), ("4.42 fF", "F", 4.4151e-15, True),      # just inside
    ("4.42 fF", "F", 4.4251e-15, False), ("4.42 fF", "F", 4.4149e-15, False),    # just past
    ("-14.0 fJ", "J", -14.04e-15, True), ("-14.0 fJ", "J", -14.06e-15, False),
    ("4.4 fF", "F", 4.4e-15, False),        # 2 significant digits printed
    ("4420 aF", "F", 4.42e-15, False),      # not the engineering prefix
    ("0.00442 pF", "F", 4.42e-15, False),
    ("4.42 fW", "F", 4.42e-15, False),      # wrong unit
])
def test_precision_gate_liberty_figures(text, unit, want, ok):
    assert (eng_err(text, unit, want, "x") is None) == ok


@pytest.mark.parametrize("text,dec,want,ok", [
    ("51.75", 2, 51.75, True), ("51.75", 2, 51.7549, True), ("51.75", 2, 51.7451, True),
    ("51.75", 2, 51.7551, False), ("51.75", 2, 51.7449, False),
    ("51.8", 2, 51.75, False),              # fewer decimals than the quantity's
    ("57.3", 1, 57.349, True), ("57.3", 1, 57.351, False), ("57.3", 1, 57.249, False),
])
def test_precision_gate_fixed_decimals(text, dec, want, ok):
    assert (dec_err(text, dec, want, "x") is None) == ok


def test_generator_prints_what_the_gate_reads():
    """The generator's engineering format at its edges (a mantissa rounding up into the next prefix)."""
    sys.path.insert(0, str(ROOT / "datasheet"))
    import page
    for x, unit in ((999.6e-15, "W"), (999.4e-15, "W"), (-0.0140144e-12, "J"), (1e-24, "W"),
                    (0.15e-9, "s"), (12.5e-3, "s"), (1.0, "s")):
        assert eng_err(page.eng(x, unit), unit, x, "x") is None, page.eng(x, unit)
    assert page.eng(999.6e-15, "W") == "1.00 pW"


# -------- the generator's refusals and the plots' bytes (on copies in tmp_path)
GEN = [sys.executable, str(ROOT / "datasheet" / "datasheet.py")]


def test_a_missing_corner_file_is_an_error_naming_it(tmp_path):
    libdir = tmp_path / "lib"
    libdir.mkdir()
    corners = spec_corners()
    for c in corners[1:]:
        f = LIBDIR / f"swalt_{c}.lib"
        if f.is_file():
            (libdir / f.name).write_bytes(f.read_bytes())
    r = subprocess.run(GEN + ["--cell", "swalt_nand2_1", "--out", str(tmp_path / "out"), "--libdir", str(libdir)],
                       capture_output=True, text=True)
    assert r.returncode != 0 and f"swalt_{corners[0]}.lib" in r.stderr, r.stderr
    assert not (tmp_path / "out" / "swalt_nand2_1.md").exists()


def test_plots_are_byte_reproducible(tmp_path):
    """Two runs in two processes (each its own font cache) write the same PNG bytes."""
    code = ("import sys; sys.path.insert(0, {d!r}); import plots; "
            "plots.delay('x', {{'tt_a': {{'vdd': 1.8, 'cells': {{'x': {{'arcs': [{{'from': 'A', 'to': 'Y', "
            "'when': None, 'cell_rise': 1e-10, 'cell_fall': 5e-11}}]}}}}}}, 'tt_b': {{'vdd': 0.4, 'cells': {{'x': "
            "{{'arcs': [{{'from': 'A', 'to': 'Y', 'when': None, 'cell_rise': 1e-8, 'cell_fall': 4e-9}}]}}}}}}}}, "
            "['tt_a', 'tt_b'], {out!r})")
    outs = []
    for k in range(2):
        out = tmp_path / f"p{k}.png"
        env = {"MPLCONFIGDIR": str(tmp_path / f"cfg{k}"), "PATH": "/usr/bin:/bin"}
        r = subprocess.run([sys.executable, "-c", code.format(d=str(ROOT / "datasheet"), out=str(out))],
                           capture_output=True, text=True, env=env)
        assert r.returncode == 0, r.stderr
        outs.append(out.read_bytes())
    assert outs[0] == outs[1]
    assert b"Software" not in outs[0] and b"matplotlib" not in outs[0], "a version in the PNG's metadata"
