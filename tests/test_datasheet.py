"""The datasheets, views/datasheet/<cell>.md and their plots: every number read back from its source.

This file reads each page itself (none of datasheet/'s code): every table cell and every line of prose
with a figure goes through a check against where the figure comes from, and what is left after the
checks may hold no number (and no name with a digit that is not a cell, a corner or a plot). Sources:
the committed Liberty file of each of the spec's [[lib_corner]] (read here by a reader of this file's
own), cells/cells.toml, the rule table, the Verilog models' comments (the table point of their specify
delays), and the records of science's hysteresis bench and ramp on the extracted cells at tt, ss, ff.
An oscillator's page (OSC) is read against the oscillator stage's records osc/<cell>_<corner> at tt, ss
and ff, the committed LEF (its size) and the cell's schematic, analysed here by a method of this file's own
(every level of the stage outputs tried with the enable low: exactly one must hold; the loops of stages
found by a search of this file's own), and the Liberty (pins, the enable's capacitance, the leakage with
the enable low, no timing arcs).

Printed precision, the gate (a figure passes when it lies within half a unit of its last printed digit
of the source, and must be printed with exactly this many digits, so one unit off in the last digit fails):
  Liberty figures (capacitance, slew, load, delay, energy, leakage): 3 significant digits with the
    engineering prefix that puts the mantissa in [1, 1000);
  area 4 decimals (um^2), width and height 2 decimals, sites a whole number (sites x site = width);
  onsets, stuck ranges 2 decimals (mV); widths, predictions 1 decimal (mV); n 3 decimals;
  oscillators: frequency and current as the Liberty figures (Hz, A), VDD 3 decimals (V), swing and its
    bound 1 decimal (% of VDD), the least periods rounded down, stages whole numbers.
The damage tests change every number of every page by one unit in its last digit, each way, and add
numbers; each must fail. The committed pages and plots must equal those `make datasheets` wrote (its
records datasheet/<cell>).
"""
import functools
import itertools
import json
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
# The oscillators of use case 2 (issue 19), whose page shows the oscillator stage, and the paper each is
# drawn from, cited by title and section in its function (None: from no paper).
OSC = {"swalt_ring": None,
       "swalt_relosc": "the three-inverter Schmitt trigger paper (Section IV, Fig. 14)"}
OSC_CORNERS = ("tt", "ss", "ff")
OSC_HEADINGS = {"Oscillation", "Capacitor"}
LEF = ROOT / "views" / "lef" / "swalt.lef"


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

    @functools.lru_cache(maxsize=None)
    def osc(self, cell):
        """{corner: data} of the oscillator stage's records of `cell` at tt, ss, ff."""
        return {c: rec("osc", f"{cell}_{c}").data for c in OSC_CORNERS}

    @functools.lru_cache(maxsize=None)
    def osc_cap(self, cell):
        """The oscillator stage's capacitor record of `cell` (one for every corner)."""
        return rec("osc", f"{cell}_cap").data

    @functools.lru_cache(maxsize=None)
    def lef_size(self, cell):
        """(width, height) of the LEF macro, read here: the SIZE line inside MACRO .. END <cell>."""
        inside, got = False, []
        for line in LEF.read_text().splitlines():
            f = line.split()
            if f[:2] == ["MACRO", cell]:
                inside = True
            elif inside and f[:2] == ["END", cell]:
                break
            elif inside and f[:1] == ["SIZE"]:
                got.append((float(f[1]), float(f[3])))
        assert len(got) == 1, f"{LEF}: MACRO {cell} has {len(got)} SIZE lines"
        return got[0]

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
PFX = {"G": 1e9, "M": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "µ": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
       "a": 1e-18, "z": 1e-21, "y": 1e-24}
ENG = re.compile(r"(-?\d+(?:\.\d+)?) ([GMkmµnpfazy]?)(Hz|[WJFsA])")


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


# ---------------------------------------------------------------- an oscillator's schematic, read here
RAIL = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


def cdl_fets(cdl, name):
    """[(kind, drain, gate, source)] of .SUBCKT name and its ports (X or M lines of nfet/pfet models)."""
    lines = re.sub(r"\n\+", " ", pathlib.Path(cdl).read_text()).splitlines()
    start = next(i for i, s in enumerate(lines) if s.split()[:2] == [".SUBCKT", name])
    ports = [x for x in lines[start].split()[2:] if "=" not in x]
    fets = []
    for s in lines[start + 1:]:
        f = s.split()
        if f and f[0].upper() == ".ENDS":
            break
        if f and f[0][0] in "XMxm":
            kind = "n" if "nfet" in f[5] else "p" if "pfet" in f[5] else None
            assert kind, f"{cdl}: {f[0]} is no MOSFET"
            fets.append((kind, f[1], f[2], f[3]))
    return fets, ports


@functools.lru_cache(maxsize=None)
def osc_schematic(cdl, name, en, out):
    """{'loops': [(stages, enable drives one of them, a MOS capacitor's gate on it)] largest first,
    'outside': out on no loop, 'off': out's level with en = 0}. Stage outputs: nodes on the channels of both
    an NMOS and a PMOS. The level: every 0/1 of the stage outputs tried with en = 0; a stage output holds
    when exactly one rail reaches it through devices that conduct (NMOS gate 1, PMOS gate 0) and nodes
    that are no stage output, and that rail is its level; exactly one such assignment must exist."""
    fets, ports = cdl_fets(cdl, name)
    assert en in ports and out in ports, f"{cdl}: {name} ports {ports}"
    chan = [f for f in fets if f[1] != f[3]]
    kinds = {}
    for k, d, _, s in chan:
        kinds.setdefault(d, set()).add(k)
        kinds.setdefault(s, set()).add(k)
    outs = sorted(n for n, ks in kinds.items() if ks == {"n", "p"} and n not in RAIL)

    def stack(o):
        """The devices of stage o: those whose channel reaches o through nodes that are no stage output."""
        nodes, todo, devs = {o}, [o], set()
        while todo:
            n = todo.pop()
            for i, (_, d, _, s) in enumerate(chan):
                if n in (d, s):
                    devs.add(i)
                    m = s if n == d else d
                    if m not in nodes and m not in RAIL and m not in outs:
                        nodes.add(m)
                        todo.append(m)
        return devs
    inputs = {o: {chan[i][2] for i in stack(o)} for o in outs}
    cycles = set()
    for path in itertools.chain.from_iterable(itertools.permutations(outs, k) for k in range(1, len(outs) + 1)):
        if all(path[j] in inputs[path[j + 1]] for j in range(len(path) - 1)) and path[-1] in inputs[path[0]]:
            cycles.add(path[path.index(min(path)):] + path[:path.index(min(path))])
    caps = {g for _, d, g, s in fets if d == s}
    loops = sorted(((len(c), any(en in inputs[o] for o in c), bool(caps & set(c))) for c in cycles), reverse=True)

    def reach(rail, kind, vals):
        on = 0 if kind == "p" else 1
        got, todo = {rail}, [rail]
        while todo:
            n = todo.pop()
            for k, d, g, s in chan:
                if k == kind and vals[g] == on and n in (d, s):
                    m = s if n == d else d
                    if m not in got and m not in RAIL:
                        got.add(m)
                        if m not in outs:
                            todo.append(m)
        return got
    held = []
    for bits in itertools.product((0, 1), repeat=len(outs)):
        vals = {**RAIL, **dict(zip(outs, bits)), en: 0}
        up, dn = reach("VPWR", "p", vals), reach("VGND", "n", vals)
        if all((o in up) != (o in dn) and vals[o] == int(o in up) for o in outs):
            held.append(vals)
    assert len(held) == 1, f"{cdl}: {name} with {en} = 0 holds {len(held)} states of its stage outputs"
    return {"loops": loops, "outside": all(out not in c for c in cycles), "off": held[0][out],
            "capacitor_nodes": sorted(caps - set(RAIL))}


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
            h = s[3:]
            self.seen.add(h)
            if self.cell in OSC:
                m = re.fullmatch(r"Input capacitance and leakage, (\w+) = 0", h)
                if m:
                    self.seen.add("static heading")
                    self.err(self.enable_err(m.group(1), "static heading"))
                    return self.left.append(h.removesuffix(" = 0"))
                if h not in OSC_HEADINGS:
                    self.err(f"heading {h!r} unknown on an oscillator's page")
            elif h not in HEADINGS:
                self.err(f"heading {h!r} unknown")
            return self.left.append(h)
        m = re.fullmatch(r"(.*)\. Function: (.*)\.", s)
        if m:
            return self.osc_notes(m.group(1), m.group(2)) if self.cell in OSC else self.notes(m.group(1), m.group(2))
        if self.cell in OSC:
            for pat, check in ((r"Schematic \((\S+)\): (.*); (\w+) through a stage outside the (loops?)\.",
                                self.osc_structure),
                               (r"(RC-extracted netlist|netlist) (.*) at (\S+) °C, records osc/(\w+)_<corner> of "
                                r"`make oscillators`: each frequency over at least (\d+) periods; swing of (\w+), peak "
                                r"to peak, as a fraction of VDD, the least from the lowest VDD up; lowest VDD and swing "
                                r"bound as the stage states them \(below it each VDD is measured, not judged\); IDD the "
                                r"mean supply current, oscillating\.", self.osc_prose),
                               (r"MOS capacitor on node (\w+): gate area (\S+) µm² \((.*)\)\. Capacitance by AC with "
                                r"(\w+) low \(the loop open\), (\S+) at (\S+) °C, record osc/(\w+)_cap: the "
                                r"capacitor's devices alone and the whole node (\w+), each the charge-average over "
                                r"V\((\w+)\) from 0 to VDD, against VDD\.", self.cap_prose),
                               (r"Per Liberty corner \(views/lib\); dont_use at each, swalt_noswitch \"(.*)\"\.",
                                self.osc_unclocked)):
                m = re.fullmatch(pat, s)
                if m:
                    return check(*m.groups())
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

    # -- an oscillator's lines
    def osc_pins(self):
        """(enable, output) of cells.toml, each the Liberty cell's one input and one output at every corner."""
        t = self.src.table[self.cell]
        for corner in self.src.corners:
            c = self.src.cell(corner, self.cell)
            ins = [p.args[0] for p in c.sub("pin") if p.one("direction") == "input"]
            outs = [p.args[0] for p in c.sub("pin") if p.one("direction") == "output"]
            assert (ins, outs) == ([t["enable"]], [t["output"]]), \
                f"{corner}: {self.cell} has inputs {ins}, outputs {outs}; cells.toml: {t['enable']}, {t['output']}"
        return t["enable"], t["output"]

    def enable_err(self, en, what):
        return None if en == self.osc_pins()[0] else f"{what}: {en!r} is not the cell's enable {self.osc_pins()[0]}"

    @functools.cached_property
    def sch(self):
        en, y = self.osc_pins()
        return osc_schematic(ROOT / "cells" / f"{self.cell.removeprefix('swalt_')}.cdl", self.cell, en, y)

    def osc_notes(self, notes, fn):
        self.seen.add("notes")
        want = self.src.table[self.cell].get("notes", "")
        if notes != want[:1].upper() + want[1:]:
            self.err(f"notes {notes!r}, cells.toml: {want!r}")
        cite = OSC[self.cell]
        if (cite is None and "paper" in notes) or (cite is not None and cite not in notes):
            self.err(f"{self.cell}: the function cites {cite!r}; the notes {notes!r}")
        en, y = self.osc_pins()
        m = re.fullmatch(r"an oscillator, output (\w+): (\w+) = 1 runs it; (\w+) = 0 stops it with (\w+) = (\d+) and "
                         r"every stage output at a rail", fn)
        if not m or (m.group(1), m.group(2), m.group(3), m.group(4)) != (y, en, en, y):
            return self.err(f"function {fn!r}: not the oscillator's of enable {en}, output {y}")
        t = self.src.table[self.cell]
        if int(m.group(5)) != self.sch["off"] or t["static"] != {en: 0} or int(m.group(5)) != t["static_output"][y]:
            self.err(f"{y} = {m.group(5)} with {en} = 0; the schematic holds {y} = {self.sch['off']}, cells.toml "
                     f"states {t['static']} -> {t['static_output']}")

    def osc_structure(self, cdl, loops, out, plural):
        self.seen.add("schematic")
        if cdl != f"cells/{self.cell.removeprefix('swalt_')}.cdl":
            self.err(f"schematic {cdl!r} is not the cell's")
        en, y = self.osc_pins()
        got = []
        parts = re.fullmatch(r"a loop of (.*?)((?: and one of .*)?)", loops)
        for part in [parts.group(1)] + (parts.group(2).split(" and one of ")[1:] if parts else []):
            m = re.fullmatch(r"(\d+) stages?(?: \((.*)\))?", part)
            extras = m.group(2).split(", ") if m and m.group(2) else []
            known = {"through the MOS capacitor's node", f"{en} into one of them"}
            if not m or set(extras) - known or len(set(extras)) != len(extras) or \
                    (m.group(1) == "1") != part.startswith("1 stage "):
                return self.err(f"loops {loops!r}: {part!r} is not 'N stages (...)'")
            got.append((int(m.group(1)), f"{en} into one of them" in extras,
                        "through the MOS capacitor's node" in extras))
        if sorted(got) != sorted(self.sch["loops"]):
            self.err(f"loops {got} (stages, {en} into one, capacitor on it); the schematic's {self.sch['loops']}")
        if out != y or not self.sch["outside"] or (plural == "loops") != (len(self.sch["loops"]) > 1):
            self.err(f"{out} through a stage outside the {plural}: the schematic's output {y}, outside every loop "
                     f"{self.sch['outside']}, {len(self.sch['loops'])} loop(s)")

    def osc_prose(self, kind, netlists, temp, cell, periods, y):
        self.seen.add("oscillation prose")
        data = self.src.osc(self.cell)
        want = sorted({record.key(d["netlist"]) for d in data.values()})
        if netlists.split(", ") != want:
            self.err(f"netlist(s) {netlists!r}, the records': {want}")
        if want != [f"build/signoff/{self.cell}.pex.spice"] or kind != "RC-extracted netlist":
            self.err(f"{kind} {want}: the oscillators are accepted on sign-off's RC-extracted netlist")
        temps = {d["temp_c"] for d in data.values()}
        if len(temps) != 1 or float(temp) != temps.pop():
            self.err(f"at {temp} °C; the records: {sorted({d['temp_c'] for d in data.values()})}")
        if cell != self.cell or y != self.osc_pins()[1]:
            self.err(f"records osc/{cell}_<corner>, swing of {y}: not this cell's")
        least = min(p["periods"] for d in data.values() for p in d["points"] if p["oscillates"])
        if int(periods) != math.floor(least):
            self.err(f"at least {periods} periods; the records' least is {least}")

    def cap_prose(self, node, area, kinds, en, netlist, temp, cell, node2, node3):
        self.seen.add("capacitor prose")
        if not self.sch["capacitor_nodes"]:
            return          # finish_osc() names it: no record to read
        cap = self.src.osc_cap(self.cell)
        want = self.sch["capacitor_nodes"]
        if {node, node2, node3} != {cap["node"]} or [cap["node"]] != want:
            self.err(f"node {node}/{node2}/{node3}; the record's {cap['node']}, the schematic's capacitors on {want}")
        self.err(dec_err(area, 2, cap["gate_area_um2"], "gate area"))
        got = re.findall(r"(\w+) (\S+) µm²", kinds)
        if [k for k, _ in got] != sorted(cap["gate_area_by_kind_um2"]) or \
                re.sub(r"(\w+) (\S+) µm²", "", kinds).replace(",", "").strip():
            self.err(f"gate area by kind {kinds!r}; the record's {cap['gate_area_by_kind_um2']}")
        for k, a in got:
            self.err(dec_err(a, 2, cap["gate_area_by_kind_um2"].get(k), f"gate area of {k}"))
        if en != self.osc_pins()[0]:
            self.err(f"{en} low: not the enable")
        if netlist != record.key(cap["netlist"]) or netlist != f"build/signoff/{self.cell}.pex.spice":
            self.err(f"capacitance on {netlist!r}; the record's {cap['netlist']}, sign-off's RC-extracted netlist")
        if float(temp) != cap["temp_c"]:
            self.err(f"capacitance at {temp} °C; the record's {cap['temp_c']}")
        if cell != self.cell:
            self.err(f"record osc/{cell}_cap: not this cell's")

    def osc_unclocked(self, reason):
        """The reason each corner's file gives for dont_use, once; and there are no arcs to give."""
        self.seen.add("unclocked")
        for corner in self.src.corners:
            c = self.src.cell(corner, self.cell)
            arcs = [t for p in c.sub("pin") for t in p.sub("timing")]
            if arcs or c.one("dont_use") != "true" or c.one("swalt_noswitch") != reason:
                self.err(f"{corner}: dont_use {c.one('dont_use')}, swalt_noswitch {c.one('swalt_noswitch')!r}, "
                         f"{len(arcs)} timing arcs; the page: dont_use, {reason!r}")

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
        if self.cell in OSC:
            kind = {"size (views/lef/swalt.lef)": self.t_osc_size, "lowest VDD": self.t_osc, "": self.t_cap,
                    "capacitance": self.t_static}.get(head[0] if head[0] != "corner" else
                                                      re.sub(r"^\w+ (capacitance)$", r"\1", head[1]))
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

    def t_osc_size(self, head, body):
        """Size from the LEF (width and height as its SIZE, area their product and the Liberty's at every
        corner) and pins from the Liberty."""
        self.seen.add("size")
        if head != ["size (views/lef/swalt.lef)", "pins"] or len(body) != 1:
            return self.err(f"size table {head}: not size (views/lef/swalt.lef) | pins, one row")
        size, pins = body[0]
        m = re.fullmatch(r"(\d+) sites?: (\S+) µm x (\S+) µm = (\S+) µm²", size)
        if not m or ("site:" if m.group(1) == "1" else "sites:") not in size:
            return self.err(f"size {size!r}")
        w, h = self.src.lef_size(self.cell)
        self.err(dec_err(m.group(2), 2, w, "width (LEF)"))
        self.err(dec_err(m.group(3), 2, h, "height (LEF)"))
        self.err(dec_err(m.group(4), 4, w * h, "area (LEF)"))
        for k in self.src.corners:
            self.err(dec_err(m.group(4), 4, float(self.src.cell(k, self.cell).one("area")), f"area ({k})"))
        if abs(int(m.group(1)) * self.src.site - float(m.group(2))) > 1e-9:
            self.err(f"{m.group(1)} sites of {self.src.site} um are not {m.group(2)} um")
        c = self.src.cell(self.src.corners[0], self.cell)
        en, y = self.osc_pins()
        want = f"in {en}; out {y}; power " + ", ".join(g.args[0] for g in c.sub("pg_pin"))
        if pins != want:
            self.err(f"pins {pins!r}, the Liberty: {want!r}")

    def t_osc(self, head, body):
        """One row a corner of the oscillator stage's records."""
        self.seen.add("oscillation table")
        data = self.src.osc(self.cell)
        fixed = ["corner", "lowest VDD", "frequency at lowest VDD", None, "least swing (at VDD)", "swing bound",
                 "no oscillation at"]
        m_top = re.fullmatch(r"frequency at (\S+) V", head[3]) if len(head) > 3 else None
        m_idd = [re.fullmatch(r"IDD at (\S+) V", x) for x in head[7:]]
        if [h for h, f in zip(head, fixed) if f is not None] != [f for f in fixed if f is not None] or \
                len(head) < 8 or not m_top or not all(m_idd):
            return self.err(f"oscillation table {head}")
        for corner, d in data.items():
            top = max(p["vdd_v"] for p in d["points"])
            self.err(dec_err(m_top.group(1), 3, top, f"{corner}: the grid's top VDD"))
            keys = sorted(float(k) for k in d["current_a"])
            if len(keys) != len(m_idd):
                self.err(f"IDD at {[x.group(1) for x in m_idd]} V; the record states {keys}")
            for x, k in zip(m_idd, keys):
                self.err(dec_err(x.group(1), 3, k, f"{corner}: IDD's supply"))
        if [b[0] for b in body] != list(OSC_CORNERS):
            self.err(f"oscillation rows {[b[0] for b in body]}, the corners {list(OSC_CORNERS)}")
        for row in body:
            if row[0] not in data:
                continue
            d, w = data[row[0]], f"{self.cell} {row[0]}"
            pts = d["points"]
            at = {p["vdd_v"]: p for p in pts}
            low, top = d["lowest_vdd_v"], max(at)
            self.err(self.volts_err(row[1], low, f"{w} lowest VDD"))
            if low not in at or not at[low]["oscillates"]:
                self.err(f"{w}: the record has no oscillating point at its lowest VDD {low}")
            else:
                self.err(eng_err(row[2], "Hz", at[low]["freq_hz"], f"{w} frequency at lowest VDD"))
            if at[top]["oscillates"]:
                self.err(eng_err(row[3], "Hz", at[top]["freq_hz"], f"{w} frequency at {top} V"))
            elif row[3] != "none":
                self.err(f"{w} frequency at {top} V {row[3]!r}: the record has none")
            judged = [p for p in pts if p["vdd_v"] >= low]
            if not all(p["oscillates"] for p in judged):
                self.err(f"{w}: a point from the lowest VDD up does not oscillate")
                continue
            least = min(p["swing_frac"] for p in judged)
            m = re.fullmatch(r"(\S+) % \((\S+ V)\)", row[4])
            if not m:
                self.err(f"{w} least swing {row[4]!r}")
            else:
                self.err(dec_err(m.group(1), 1, 100 * least, f"{w} least swing"))
                if all(self.volts_err(m.group(2), p["vdd_v"], "") for p in judged if p["swing_frac"] == least):
                    self.err(f"{w}: least swing at {m.group(2)}; the record's least is at "
                             f"{[p['vdd_v'] for p in judged if p['swing_frac'] == least]} V")
            m = re.fullmatch(r"(\S+) %", row[5])
            self.err(dec_err(m.group(1), 1, 100 * d["swing_bound"], f"{w} swing bound") if m
                     else f"{w} swing bound {row[5]!r}")
            dead = sorted(p["vdd_v"] for p in pts if not p["oscillates"])
            got = [] if row[6] == "-" else row[6].split(", ")
            if len(got) != len(dead) or (not dead and row[6] != "-"):
                self.err(f"{w} no oscillation at {row[6]!r}; the record: {dead}")
            for text, v in zip(got, dead):
                self.err(self.volts_err(text, v, f"{w} no oscillation at"))
            cur = {float(k): v for k, v in d["current_a"].items()}
            for text, k in zip(row[7:], sorted(cur)):
                if cur[k] is None or text == "-":
                    self.err(None if cur[k] is None and text == "-" else f"{w} IDD at {k} V {text!r}, source {cur[k]}")
                else:
                    self.err(eng_err(text, "A", cur[k], f"{w} IDD at {k} V"))

    @staticmethod
    def volts_err(text, want, what):
        if not text.endswith(" V"):
            return f"{what}: {text!r} is not in V"
        return dec_err(text.removesuffix(" V"), 3, want, what)

    def t_cap(self, head, body):
        """The capacitor's and its node's charge-averaged capacitance: a column a VDD of the record, a row
        per quantity and corner."""
        self.seen.add("capacitor table")
        if not self.sch["capacitor_nodes"]:
            self.left += head + [c for b in body for c in b]
            return          # finish_osc() names it: no record to read
        cap = self.src.osc_cap(self.cell)
        vdds = sorted(float(v) for v in cap["corners"][OSC_CORNERS[0]])
        if len(head) != len(vdds) + 1:
            return self.err(f"capacitor table {head}: the record's VDDs {vdds}")
        for text, v in zip(head[1:], vdds):
            self.err(self.volts_err(text, v, "capacitor table VDD"))
        want = [f"{what}, {k}" for what in ("capacitor", f"node {cap['node']}") for k in OSC_CORNERS]
        if [b[0] for b in body] != want:
            return self.err(f"capacitor rows {[b[0] for b in body]}, expected {want}")
        for row in body:
            what, k = row[0].rsplit(", ", 1)
            key = "cap_mean_f" if what == "capacitor" else "node_mean_f"
            by = {float(v): s for v, s in cap["corners"][k].items()}
            for text, v in zip(row[1:], vdds):
                self.err(eng_err(text, "F", by[v][key], f"{row[0]} at {v} V"))

    def t_static(self, head, body):
        """Per Liberty corner: the enable's capacitance, the output's level stopped (swalt_static, and the swing
        its pin states), and the one leakage state with the enable low."""
        self.seen.add("static")
        en, y = self.osc_pins()
        if head != ["corner", f"{en} capacitance", f"{y} at {en} = 0", f"leakage ({en} = 0)"]:
            return self.err(f"static table {head}: not corner | {en} capacitance | {y} at {en} = 0 | "
                            f"leakage ({en} = 0)")
        if [b[0] for b in body] != self.src.corners:
            self.err(f"static table corners {[b[0] for b in body]}, the spec's {self.src.corners}")
        for corner, cap, level, leak in body:
            if corner not in self.src.corners:
                continue
            c, u = self.src.cell(corner, self.cell), lib_units(self.src.lib(corner))
            (pin,) = c.sub("pin", en)
            self.err(eng_err(cap, "F", float(pin.one("capacitance")) * u["F"], f"{corner} capacitance of {en}"))
            st = c.one("swalt_static")
            (out,) = c.sub("pin", y)
            lo, hi = out.one("swalt_swing_low"), out.one("swalt_swing_high")
            m = re.fullmatch(r"([01])(?: \(at (most|least) (\d+) % of VDD\))?", level)
            if not m or st != f"!{en}&{'' if m.group(1) == '1' else '!'}{y}":
                self.err(f"{corner}: {y} at {en} = 0 {level!r}; the Liberty's swalt_static {st!r}")
            elif m.group(2) is None:
                if lo is not None or hi is not None:
                    self.err(f"{corner}: {y} at {en} = 0 {level!r}; its pin states swing {lo}..{hi}")
            else:
                stated, other = (lo, hi) if m.group(1) == "0" else (hi, lo)
                if m.group(2) != ("most" if m.group(1) == "0" else "least") or stated is None or other is not None:
                    self.err(f"{corner}: {y} at {en} = 0 {level!r}; its pin states swing {lo}..{hi}")
                else:
                    self.err(dec_err(m.group(3), 0, 100 * float(stated), f"{corner} {y}'s stated static level"))
            states = [g for g in c.sub("leakage_power") if g.one("when") == f"!{en}"]
            if len(states) != 1:
                self.err(f"{corner}: {len(states)} leakage_power groups when !{en} in the Liberty")
                continue
            self.err(eng_err(leak, "W", float(states[0].one("value")) * u["W"], f"{corner} leakage, {en} = 0"))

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
        if self.cell in OSC:
            return self.finish_osc()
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
        self.finish_left()
        self.finish_plots()

    def finish_left(self):
        """Whatever text the checks left holds no number and no name with a digit but a cell, corner or plot."""
        allowed = self.allowed_names()
        for text in self.left:
            for ident in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text):
                if re.search(r"\d", ident) and ident not in allowed:
                    self.err(f"{ident!r}: a name with a digit that is no cell, corner or plot")
            stray = re.findall(r"\d+(?:\.\d+)?", re.sub(r"[A-Za-z_][A-Za-z0-9_]*", " ", text))
            if stray:
                self.err(f"number(s) {stray} in {text!r} accounted for by no check")

    def finish_osc(self):
        need = {"title", "notes", "schematic", "size", "oscillation prose", "oscillation table", "static heading",
                "static", "unclocked", "Oscillation"}
        capacitor = {"Capacitor", "capacitor prose", "capacitor table"}
        if self.sch["capacitor_nodes"]:
            need |= capacitor
        elif capacitor & self.seen:
            self.err(f"a capacitor on the page of {self.cell}, whose schematic has none")
        for s in sorted(need - self.seen):
            self.err(f"no {s} on the page")
        self.finish_left()
        want = {f"{self.cell}_frequency.png", f"{self.cell}_swing.png"}
        if self.plots != want:
            self.err(f"plots {sorted(self.plots)}, expected {sorted(want)}")

    def finish_plots(self):
        name = self.src.table[self.cell]
        logic = bool(name.get("outputs"))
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
    # an oscillator's page read the LEF and the oscillator stage's records, so a new one makes it stale
    if cell in OSC:
        e = table_cells()[cell]
        sch = osc_schematic(ROOT / "cells" / f"{cell.removeprefix('swalt_')}.cdl", cell, e["enable"], e["output"])
        caps = ["cap"] if sch["capacitor_nodes"] else []
        for f in [LEF] + [record.folder() / "osc" / f"{cell}_{k}.json" for k in list(OSC_CORNERS) + caps]:
            assert record.key(f) in r.inputs, f"datasheet/{cell} did not read {f}"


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
    ("1.31 GHz", "Hz", 1.3149e9, True), ("1.31 GHz", "Hz", 1.3051e9, True),      # oscillators: just inside
    ("1.31 GHz", "Hz", 1.3151e9, False), ("1.31 GHz", "Hz", 1.3049e9, False),    # just past
    ("1310 MHz", "Hz", 1.31e9, False), ("1.31 GHz", "A", 1.31e9, False),
    ("126 µA", "A", 126.49e-6, True), ("126 µA", "A", 125.51e-6, True),
    ("126 µA", "A", 126.51e-6, False), ("126 µA", "A", 125.49e-6, False),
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
    for x, unit in ((999.6e6, "Hz"), (1.3149e9, "Hz"), (2.5, "Hz"), (126.4e-6, "A"), (61.0e-15, "A")):
        assert eng_err(page.eng(x, unit), unit, x, "x") is None, page.eng(x, unit)
    assert page.eng(999.6e6, "Hz") == "1.00 GHz"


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


# -------- the oscillators' pages (use case 2): named figures, the least swing, the refusals
GEN_DIR = ROOT / "datasheet"


@pytest.mark.parametrize("cell,what,pat", [
    ("swalt_ring", "stages", r"a loop of (\d+) stages"),
    ("swalt_relosc", "stages of the second loop", r"and one of (\d+) stage"),
    ("swalt_ring", "level with EN low", r"stops it with Y = (\d)"),
    ("swalt_relosc", "figure of the paper", r"Fig\. (\d+)"),
    ("swalt_ring", "width (LEF)", r"sites?: (\d+\.\d+) µm x"),
    ("swalt_relosc", "area", r"= (\d+\.\d+) µm²"),
    ("swalt_ring", "periods", r"at least (\d+) periods"),
    ("swalt_ring", "lowest VDD", r"\| tt \| (\d+\.\d+) V \|"),
    ("swalt_relosc", "frequency at lowest VDD", r"\| ss \|[^|]*\| (\d+(?:\.\d+)?) \S*Hz \|"),
    ("swalt_ring", "frequency at the top VDD", r"\| ff \|(?:[^|]*\|){2} (\d+(?:\.\d+)?) \S*Hz \|"),
    ("swalt_relosc", "least swing", r"\| tt \|(?:[^|]*\|){3} (\d+\.\d) % \("),
    ("swalt_ring", "VDD of the least swing", r"\| ss \|(?:[^|]*\|){3} [^|(]*\((\d+\.\d+) V\)"),
    ("swalt_relosc", "swing bound", r"\| ff \|(?:[^|]*\|){4} (\d+\.\d) % \|"),
    ("swalt_ring", "IDD at 1.8 V", r"\| tt \|(?:[^|]*\|){6}.* (\d+(?:\.\d+)?) \S*A \|$"),
    ("swalt_relosc", "IDD supply in the header", r"IDD at (\d+\.\d+) V"),
    ("swalt_ring", "EN capacitance", r"\| tt_025C_1v80 \| (\d+(?:\.\d+)?) \S*F \|"),
    ("swalt_relosc", "leakage with EN low", r"\| tt_025C_0v06 \|(?:[^|]*\|){2} (\d+(?:\.\d+)?) \S*W \|"),
    ("swalt_ring", "Y's level with EN low", r"\| ss_100C_1v60 \|[^|]*\| (\d)"),
    ("swalt_ring", "temperature", r"at (\d+) °C, records"),
    ("swalt_relosc", "capacitor's gate area", r"gate area (\d+\.\d+) µm²"),
    ("swalt_relosc", "gate area of a kind", r"\(nfet (\d+\.\d+) µm²"),
    ("swalt_relosc", "capacitor's temperature", r"at (\d+) °C, record osc/"),
    ("swalt_relosc", "VDD of the capacitance", r"^\| \| (\d+\.\d+) V"),
    ("swalt_relosc", "capacitance at the lowest VDD", r"^\| capacitor, ss \| (\d+(?:\.\d+)?) \S*F"),
    ("swalt_relosc", "node's capacitance at the top VDD", r"^\| node A, ff \|.* (\d+(?:\.\d+)?) \S*F \|$"),
])
def test_damage_named_oscillator_figures_fail(src, cell, what, pat, tmp_path):
    """One figure of each kind of an oscillator's page, changed in its last digit in a copy, caught."""
    text = page_text(cell)
    m = re.search(pat, text, re.M)
    assert m, f"{cell}: no {what} on the page ({pat})"
    for step in (1, -1):
        copy = tmp_path / f"{cell}.{step}.md"
        copy.write_text(bump(text, m.span(1), step))
        bad = copy.read_text()
        errs = check_page(bad, cell, src)
        assert errs, f"{cell}: {what} {m.group(1)} -> {bad[m.start(1):m.end(1)]} passed"
        print(f"{cell}: {what} {m.group(1)} -> {bad[m.start(1):m.end(1)]}: {errs[0]}")


def test_damage_oscillator_text_fails(src):
    """The claims without a figure: the paper cited on relosc and on no other page, the schematic named, the
    capacitor and the enable placed on their loop, the output outside it, the reason for dont_use, the
    netlist extracted."""
    ring, relosc = page_text("swalt_ring"), page_text("swalt_relosc")
    cite = OSC["swalt_relosc"]
    reason = re.search(r'swalt_noswitch "(.*)"', ring).group(1)
    cases = [("swalt_relosc", relosc.replace(cite, "the paper")),
             ("swalt_relosc", relosc.replace("Section IV", "Section III")),
             ("swalt_ring", ring.replace("Function: an oscillator", f"After {cite}. Function: an oscillator")),
             ("swalt_ring", ring.replace("(cells/ring.cdl)", "(cells/relosc.cdl)")),
             ("swalt_relosc", relosc.replace(" (through the MOS capacitor's node, EN into one of them)",
                                             " (EN into one of them)")),
             ("swalt_relosc", relosc.replace("and one of 2 stages",
                                             "and one of 2 stages (through the MOS capacitor's node)")),
             ("swalt_ring", ring.replace(" (EN into one of them)", "")),
             ("swalt_ring", ring.replace("and every stage output at a rail", "")),
             ("swalt_ring", ring.replace(reason, reason.replace("unclocked", "clocked"))),
             ("swalt_ring", ring.replace("dont_use at each, ", "")),
             ("swalt_ring", ring.replace("RC-extracted netlist", "netlist")),
             ("swalt_relosc", relosc.replace("MOS capacitor on node A", "MOS capacitor on node B")),
             ("swalt_relosc", relosc.replace("| capacitor, ss |", "| capacitor, ff |")),
             ("swalt_relosc", relosc[:relosc.index("## Capacitor")] + relosc[relosc.index("## Input capacitance"):]),
             ("swalt_ring", ring.replace("## Input capacitance",
                                         relosc[relosc.index("## Capacitor"):relosc.index("## Input capacitance")]
                                         + "## Input capacitance"))]
    for cell, bad in cases:
        assert bad != {"swalt_ring": ring, "swalt_relosc": relosc}[cell], "the damage did not apply"
        assert check_page(bad, cell, src), f"{cell}: a damaged page passed"


def test_the_oscillators_are_the_issues():
    """cells.toml's oscillators are exactly those this file reads against the oscillator stage."""
    osc = {n for n, e in table_cells().items() if e.get("kind") == "oscillator"}
    assert osc == set(OSC), f"cells.toml's oscillators {sorted(osc)}, this file's {sorted(OSC)}"


class OscOnly:
    """A source of oscillator records only, for checking one table of figures chosen here."""

    def __init__(self, data):
        self.data = data

    def osc(self, cell):
        return self.data


def osc_data(swings):
    """Records of the oscillator stage's shape: from the top down, a point below the stated lowest VDD that
    oscillates with less swing than any above it, and one that does not oscillate (no figures)."""
    pts = [{"vdd_v": v, "oscillates": True, "freq_hz": 1e3 * (k + 1), "periods": 5, "swing_v": s * v,
            "swing_frac": s, "idd_a": 1e-12 * (k + 1)} for k, (v, s) in enumerate(zip((0.06, 0.1), swings))][::-1]
    pts += [{"vdd_v": 0.055, "oscillates": True, "freq_hz": 500.0, "periods": 6, "swing_v": 0.02, "swing_frac": 0.4,
             "idd_a": 1e-13}, {"vdd_v": 0.05, "oscillates": False, "periods": 1}]
    return {c: {"cell": "swalt_ring", "corner": c, "netlist": "n", "temp_c": 25.0, "lowest_vdd_v": 0.06,
                "swing_bound": 0.8, "points": pts, "current_a": {"0.06": 1e-12, "0.1": 2e-12}} for c in OSC_CORNERS}


OSC_HEAD = ["corner", "lowest VDD", "frequency at lowest VDD", "frequency at 0.100 V", "least swing (at VDD)",
            "swing bound", "no oscillation at", "IDD at 0.060 V", "IDD at 0.100 V"]


@pytest.mark.parametrize("swings", [(0.95, 0.85), (0.85, 0.95)])
def test_least_swing_is_the_least_in_either_order(swings):
    """The least swing, on points of unequal swing in both orders: the page's reader accepts the least
    (and its VDD) and refuses the greatest, and the page's writer picks the least; a point below the stated
    lowest VDD, of still less swing, is not judged and counts for neither."""
    data = osc_data(swings)
    least_v = (0.06, 0.1)[swings.index(min(swings))]
    most_v = (0.06, 0.1)[swings.index(max(swings))]

    def errs(swing_cell):
        p = Page("swalt_ring", OscOnly(data))
        p.t_osc(OSC_HEAD, [[c, "0.060 V", "1.00 kHz", "2.00 kHz", swing_cell, "80.0 %", "0.050 V", "1.00 pA",
                            "2.00 pA"] for c in OSC_CORNERS])
        return p.errs
    assert errs(f"{100 * min(swings):.1f} % ({least_v:.3f} V)") == []
    assert errs(f"{100 * max(swings):.1f} % ({most_v:.3f} V)")
    assert errs(f"{100 * min(swings):.1f} % ({most_v:.3f} V)")
    assert errs("40.0 % (0.055 V)")
    sys.path.insert(0, str(GEN_DIR))
    import oscdata
    import page
    pts = oscdata.check("swalt_ring", "tt", data["tt"], "x")["points"]
    assert page.least_swing(pts, 0.06)["vdd_v"] == least_v


def test_oscillator_table_reader_catches_each_column():
    """On records chosen here: the right row passes, and each column changed fails (the reader's own gate)."""
    data = osc_data((0.95, 0.85))
    good = ["0.060 V", "1.00 kHz", "2.00 kHz", "85.0 % (0.100 V)", "80.0 %", "0.050 V", "1.00 pA", "2.00 pA"]

    def errs(row, head=OSC_HEAD):
        p = Page("swalt_ring", OscOnly(data))
        p.t_osc(head, [[c] + row for c in OSC_CORNERS])
        return p.errs
    assert errs(good) == []
    for k, bad in enumerate(["0.070 V", "1.01 kHz", "2.01 kHz", "85.1 % (0.100 V)", "80.1 %", "-",
                             "1.01 pA", "-"]):
        assert errs(good[:k] + [bad] + good[k + 1:]), f"column {OSC_HEAD[k + 1]}: {bad!r} passed"
    assert errs(good, OSC_HEAD[:3] + ["frequency at 0.200 V"] + OSC_HEAD[4:])
    assert errs(good, OSC_HEAD[:7] + ["IDD at 0.070 V", "IDD at 0.100 V"])


@pytest.mark.parametrize("damage,why", [
    (lambda d: d.pop("points"), "no ['points']"),
    (lambda d: d.pop("temp_c"), "no ['temp_c']"),
    (lambda d: d["points"][1].pop("swing_frac"), "no ['swing_frac']"),
    (lambda d: d["points"][0].pop("periods"), "no ['periods']"),
    (lambda d: d["points"][1].update(freq_hz=None), "freq_hz: None is not a number"),
    (lambda d: d["points"][1].update(oscillates="yes"), "is not true or false"),
    (lambda d: d["points"].append(dict(d["points"][0])), "not one grid"),
    (lambda d: d.update(lowest_vdd_v=0.05), "no oscillating point at the stated lowest VDD"),
    (lambda d: d["points"][1].update(oscillates=False), "no oscillating point at the stated lowest VDD"),
    (lambda d: d.update(corner="ss"), "not swalt_ring at tt"),
    (lambda d: d.update(current_a={}), "holds no supply"),
    (lambda d: d["current_a"].update({"x": 1e-9}), "is not a VDD"),
])
def test_oscillator_record_refused_when_garbled(damage, why):
    """The writer's reader of the osc records (datasheet/oscdata.py) refuses a record short of a field, of
    the wrong kind or with one VDD twice, naming it; the clean record (points from the top down, one that
    does not oscillate without figures) passes."""
    sys.path.insert(0, str(GEN_DIR))
    import oscdata
    d = osc_data((0.9, 0.9))["tt"]
    oscdata.check("swalt_ring", "tt", json.loads(json.dumps(d)), "x")
    damage(d)
    with pytest.raises(oscdata.OscError, match=re.escape(why)):
        oscdata.check("swalt_ring", "tt", d, "x")


def cap_data():
    return {"cell": "swalt_relosc", "netlist": "n", "node": "A", "temp_c": 25.0, "gate_area_um2": 11.0,
            "gate_area_by_kind_um2": {"nfet": 4.8, "pfet": 6.2},
            "corners": {k: {"1.8": {"cap_mean_f": 9e-14, "node_mean_f": 1e-13},
                            "0.06": {"cap_mean_f": 3e-14, "node_mean_f": 4e-14}} for k in OSC_CORNERS}}


@pytest.mark.parametrize("damage,why", [
    (lambda d: d.pop("gate_area_um2"), "no ['gate_area_um2']"),
    (lambda d: d["corners"].pop("ss"), "not ['tt', 'ss', 'ff']"),
    (lambda d: d["corners"]["ff"]["1.8"].pop("node_mean_f"), "no ['node_mean_f']"),
    (lambda d: d["corners"]["tt"]["0.06"].update(cap_mean_f="30f"), "is not a number"),
    (lambda d: d["corners"]["tt"].pop("0.06"), "the corners' VDDs differ"),
    (lambda d: d.update(cell="swalt_ring"), "not swalt_relosc"),
])
def test_capacitor_record_refused_when_garbled(damage, why):
    sys.path.insert(0, str(GEN_DIR))
    import oscdata
    d = cap_data()
    oscdata.check_cap("swalt_relosc", json.loads(json.dumps(d)), "x")
    damage(d)
    with pytest.raises(oscdata.OscError, match=re.escape(why)):
        oscdata.check_cap("swalt_relosc", d, "x")


@pytest.mark.parametrize("cell", sorted(OSC))
def test_oscillator_page_refused_without_its_records(cell, tmp_path):
    """The writer on the real cell in a copy of its records: with the record at ss missing, then garbled, and
    (the relaxation oscillator) with the capacitor's missing: an error naming the record, and no page."""
    need_kit()
    recs = tmp_path / "record"
    (recs / "osc").mkdir(parents=True)
    items = [f"{cell}_{k}" for k in OSC_CORNERS] + ([f"{cell}_cap"] if cell == "swalt_relosc" else [])
    env = {**__import__("os").environ, "SWALT_RECORD": str(recs), "MPLCONFIGDIR": str(tmp_path / "cfg")}

    def refused(copies, why):
        for f in (recs / "osc").iterdir():
            f.unlink()
        for it, text in copies.items():
            (recs / "osc" / f"{it}.json").write_text(text)
        r = subprocess.run(GEN + ["--cell", cell, "--out", str(tmp_path / "out")], capture_output=True, text=True,
                           env=env)
        assert r.returncode != 0 and all(w in r.stderr for w in why), r.stderr
        assert not (tmp_path / "out" / f"{cell}.md").exists()
    real = {it: (record.folder() / "osc" / f"{it}.json").read_text() for it in items}
    refused({it: x for it, x in real.items() if it != f"{cell}_ss"}, [f"osc/{cell}_ss"])
    garbled = json.loads(real[f"{cell}_ss"])
    top = next(p for p in garbled["data"]["points"] if p["oscillates"])
    top.pop("idd_a")
    refused({**real, f"{cell}_ss": json.dumps(garbled)}, [f"osc/{cell}_ss", "idd_a"])
    if cell == "swalt_relosc":
        refused({it: x for it, x in real.items() if it != f"{cell}_cap"}, [f"osc/{cell}_cap"])


def test_datasheet_make_depends_on_the_oscillator_records(tmp_path):
    """datasheet/Makefile (dry runs on a copy of the records it reads, nothing written): up to date as make
    left it; with an oscillator's record newer, that page is made again; with one missing, make names it."""
    need_kit()
    import os
    import shutil
    recs = tmp_path / "record"
    for step in ("datasheet", "hysteresis", "ramp", "osc"):
        shutil.copytree(record.folder() / step, recs / step)       # copy2: the records keep their times
    cmd = ["make", "-s", "-n", "-C", str(GEN_DIR), "all", f"PY={sys.executable}"]
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    env["SWALT_RECORD"] = str(recs)
    r = subprocess.run(cmd, capture_output=True, text=True, env=env)
    assert r.returncode == 0 and "--cell" not in r.stdout, \
        f"the datasheets are not up to date as make left them (run make):\n{r.stdout}{r.stderr}"
    for cell in sorted(OSC):
        items = [f"{cell}_{k}" for k in OSC_CORNERS] + ([f"{cell}_cap"] if cell == "swalt_relosc" else [])
        for it in items:
            r = subprocess.run(cmd + [f"--what-if={recs / 'osc' / f'{it}.json'}"], capture_output=True, text=True,
                               env=env)
            assert r.returncode == 0 and f"--cell {cell} " in r.stdout, f"osc/{it}: {r.stdout}{r.stderr}"
        gone = recs / "osc" / f"{items[-1]}.json"
        gone.unlink()
        r = subprocess.run(cmd, capture_output=True, text=True, env=env)
        assert f"no record {gone}" in r.stdout + r.stderr, r.stdout + r.stderr


def test_oscillator_plots_are_byte_reproducible(tmp_path):
    """The frequency and swing plots, on records chosen here, drawn in two processes: the same bytes."""
    data = {c: {"lowest": 0.06, "bound": 0.8, "points": [
        {"vdd_v": 0.05, "oscillates": False, "freq_hz": None, "swing_frac": None},
        {"vdd_v": 0.06, "oscillates": True, "freq_hz": 2e3 * (k + 1), "swing_frac": 0.85},
        {"vdd_v": 1.8, "oscillates": True, "freq_hz": 3e8 * (k + 1), "swing_frac": 0.97}]}
        for k, c in enumerate(OSC_CORNERS)}
    code = ("import sys, json; sys.path.insert(0, {d!r}); import plots; d = json.loads({j!r}); "
            "plots.frequency('x', d, {f!r}); plots.swing('x', d, {s!r})")
    outs = []
    for k in range(2):
        f, s = tmp_path / f"f{k}.png", tmp_path / f"s{k}.png"
        env = {"MPLCONFIGDIR": str(tmp_path / f"cfg{k}"), "PATH": "/usr/bin:/bin"}
        r = subprocess.run([sys.executable, "-c", code.format(d=str(GEN_DIR), j=json.dumps(data), f=str(f), s=str(s))],
                           capture_output=True, text=True, env=env)
        assert r.returncode == 0, r.stderr
        outs.append((f.read_bytes(), s.read_bytes()))
    assert outs[0] == outs[1]
    assert all(b"Software" not in x and b"matplotlib" not in x for x in outs[0]), "a version in the PNG's metadata"


@pytest.mark.parametrize("edit,why", [
    (lambda s: s.replace('swalt_static : "!EN&!Y";', 'swalt_static : "!EN&Y";'), "the schematic holds Y = 0"),
    (lambda s: s.replace('when : "!EN";', 'when : "EN";'), "0 leakage_power groups when '!EN'"),
    (lambda s: s.replace("dont_use : true;", ""), "not dont_use"),
    (lambda s: s.replace("pin (EN) {", "pin (E) {"), "the table: enable EN"),
])
def test_oscillator_page_refused_on_a_liberty_that_disagrees(edit, why, tmp_path):
    """The writer on a copy of the committed Liberty files whose swalt_ring, at the last corner, disagrees
    with the schematic or the table, or lacks the state it reports: an error, and no page."""
    need_kit()
    libdir = tmp_path / "lib"
    libdir.mkdir()
    corners = spec_corners()
    for c in corners:
        text = (LIBDIR / f"swalt_{c}.lib").read_text()
        if c == corners[-1]:
            a = text.index("cell (swalt_ring)")
            b = text.index("\n  cell (", a + 1) if "\n  cell (" in text[a + 1:] else len(text)
            text = text[:a] + edit(text[a:b]) + text[b:]
            assert text != (LIBDIR / f"swalt_{c}.lib").read_text(), "the edit did not apply"
        (libdir / f"swalt_{c}.lib").write_text(text)
    env = {**__import__("os").environ, "MPLCONFIGDIR": str(tmp_path / "cfg")}
    r = subprocess.run(GEN + ["--cell", "swalt_ring", "--out", str(tmp_path / "out"), "--libdir", str(libdir)],
                       capture_output=True, text=True, env=env)
    assert r.returncode != 0 and why in r.stderr, r.stderr
    assert not (tmp_path / "out" / "swalt_ring.md").exists()
