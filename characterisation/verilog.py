"""Verilog models of every SWALT cell (cells/cells.toml), specify delays taken from the tt Liberty file.

    python3 verilog.py LIB OUT.v        write the models
    python3 verilog.py --check LIB V [--fresh OUT.v --record ITEM]
                                        check (d): every specify path of V equals the delay LIB gives for
                                        that arc (every arc, none missing, none extra); with --fresh, V
                                        also equals the models regenerated from LIB (written to OUT.v);
                                        --record writes the record of step `verilog`

Pins come from the table and each cell's CDL (celltable.py): signal pins in the CDL's order, the power
pins (CDL order) only under USE_POWER_PINS, as in the sky130 cell libraries. The logic is the table's
function (! & | ^ written as Verilog ~ & | ^, fully parenthesised: the table binds ^ tighter than &,
Verilog the other way round). Each timing group of the Liberty is one specify path, `(A => Y) = (rise,
fall);`, with `if (...)` when the group has a `when`. The delay is the table's value at its OWN
index_1[SLEW_I] and index_2[LOAD_I] (a table without indices of its own takes its template's, as Liberty
reads it); a point of the table, so no interpolation is involved, rounded to the 1 ps timescale
precision. A cell the Liberty gives no timing (dont_use with swalt_noswitch: it does not switch at that
corner) gets its logic and no specify block, with the reason in a comment.

An oscillator (cells.toml kind = "oscillator") is behavioural: in its static state (the enable off) its
output holds the table's static level; with the enable on it toggles every HALF_PERIOD_NS, a parameter; with
the enable X or Z the output is X. No specify block: its output is an unclocked source with no timing arcs,
and the Liberty must give it none (dont_use, its reason starting "oscillator:").
"""
import pathlib
import re
import sys

import celltable
import libparse

SLEW_I, LOAD_I = 2, 1   # 0.15 ns slew; the second load of the pin's own index (a few fF)
PS = 1000               # ps per ns: the timescale precision is 1 ps
# An oscillator model's half period when the user sets none (#(.HALF_PERIOD_NS(..)) or defparam): a round
# figure that keeps a simulation's events apart, not a measurement. The measured frequency of each cell
# against VDD at tt, ss and ff is the oscillator stage's (make oscillators, oscillators/report.md).
OSC_HALF_PERIOD_NS = 1.0


class VerilogError(Exception):
    pass


# ---------------------------------------------------------------- functions: table / Liberty -> Verilog
def to_verilog(expr):
    """A Liberty boolean expression of the table (celltable.parse) as a Verilog expression, every
    operation parenthesised so Verilog's precedence cannot differ."""
    try:
        tree = celltable.parse(expr)
    except celltable.TableError as e:
        raise VerilogError(str(e)) from None

    def emit(n, top=False):
        if n[0] == "p":
            return n[1]
        if n[0] == "c":
            return f"1'b{n[1]}"
        if n[0] == "~":
            return "~" + emit(n[1])
        s = f"{emit(n[1])} {n[0]} {emit(n[2])}"
        return s if top else f"({s})"

    return emit(tree, top=True)


# ---------------------------------------------------------------- what the Liberty gives
class Arc:
    """One timing group: related pin -> output pin, optional `when`, delays in whole ps at the point."""

    def __init__(self, src, dst, when, rise_ps, fall_ps, rise_at, fall_at):
        self.src, self.dst, self.when = src, dst, when
        self.rise_ps, self.fall_ps = rise_ps, fall_ps
        self.rise_at, self.fall_at = rise_at, fall_at      # (slew ns, load pF) of each table's point

    @property
    def key(self):
        return (self.when or "", self.src, self.dst)

    def path(self):
        cond = f"if ({to_verilog(self.when)}) " if self.when else ""
        return f"{cond}({self.src} => {self.dst}) = ({self.rise_ps / PS:.3f}, {self.fall_ps / PS:.3f});"


class LibCell:
    def __init__(self, name, arcs, noswitch, dont_use, functions):
        self.name, self.arcs, self.noswitch, self.dont_use, self.functions = name, arcs, noswitch, dont_use, functions


def _point(t, name, templates, what):
    """(value ns, slew ns, load pF) of table `name` of timing group t at [SLEW_I][LOAD_I]."""
    try:
        return libparse.point(t, name, templates, SLEW_I, LOAD_I, what)
    except libparse.TableError as e:
        raise VerilogError(str(e)) from None


def liberty(lib_path):
    """(library name, {cell: LibCell}) of a Liberty file, delays in whole ps."""
    (g,) = libparse.load(lib_path).groups
    if g.attr("time_unit") != "1ns":
        raise VerilogError(f"{lib_path}: time_unit {g.attr('time_unit')!r}, expected 1ns")
    templates = {}
    for tg in g.find("lu_table_template"):
        templates[tg.args[0]] = {n: v for n, v in tg.attrs if n in ("index_1", "index_2")}
    cells = {}
    for c in g.find("cell"):
        name = c.args[0]
        attrs = dict(c.attrs)
        arcs, functions = [], {}
        for pin in c.find("pin"):
            fn = [v for n, v in pin.attrs if n == "function"]
            if fn:
                functions[pin.args[0]] = fn[0]
            for t in pin.find("timing"):
                what = f"{lib_path}: {name} pin {pin.args[0]} timing"
                when = [v for n, v in t.attrs if n == "when"]
                rise, rs, rl = _point(t, "cell_rise", templates, what)
                fall, fs, fl = _point(t, "cell_fall", templates, what)
                rise_ps, fall_ps = round(rise * PS), round(fall * PS)
                if rise_ps < 0 or fall_ps < 0:
                    raise VerilogError(f"{what}: negative delay at the point ({rise}, {fall} ns)")
                arcs.append(Arc(t.attr("related_pin"), pin.args[0], when[0] if when else None, rise_ps, fall_ps,
                                (rs, rl), (fs, fl)))
        cells[name] = LibCell(name, arcs, attrs.get("swalt_noswitch"), attrs.get("dont_use") == "true", functions)
        keys = [a.key for a in arcs]
        if len(set(keys)) != len(keys):
            raise VerilogError(f"{lib_path}: {name}: two timing groups for one arc and state")
    return g.args[0], cells


def consistent(table, lib_path, libcells):
    """What the models need of the Liberty beyond the delays: every cell, the table's function on each
    output (same truth table), and a reason for every logic cell without timing. Returns errors."""
    errs = []
    for name, cell in table.items():
        lc = libcells.get(name)
        if lc is None:
            errs.append(f"{lib_path}: no cell {name}")
            continue
        if cell.oscillator:
            if lc.arcs:
                errs.append(f"{lib_path}: {name} is an oscillator, yet timing groups (its output is an unclocked "
                            "source with no arcs)")
            if not lc.dont_use or not (lc.noswitch or "").startswith("oscillator:"):
                errs.append(f"{lib_path}: {name} is an oscillator: dont_use : true and a swalt_noswitch reason "
                            f"starting 'oscillator:' (dont_use {lc.dont_use}, swalt_noswitch {lc.noswitch!r})")
            if lc.functions:
                errs.append(f"{lib_path}: {name} is an oscillator, yet its output has a function {lc.functions}")
            continue
        if not cell.logic:
            if lc.arcs:
                errs.append(f"{lib_path}: {name} has no logic, yet timing groups")
            continue
        for out, fn in cell.functions.items():
            lf = lc.functions.get(out)
            if lf is None:
                errs.append(f"{lib_path}: {name} pin {out} has no function")
                continue
            for k in range(1 << len(cell.inputs)):
                v = {p: (k >> i) & 1 for i, p in enumerate(cell.inputs)}
                if celltable.evaluate(lf, v) != celltable.evaluate(fn, v):
                    errs.append(f"{lib_path}: {name} {out} = {lf!r}, the table gives {fn!r} (differ at {v})")
                    break
        if lc.noswitch is not None:
            if lc.arcs or not lc.dont_use:
                errs.append(f"{lib_path}: {name} carries swalt_noswitch, yet "
                            f"{'timing groups' if lc.arcs else 'no dont_use : true'}")
        elif not lc.arcs:
            errs.append(f"{lib_path}: {name} has no timing and no swalt_noswitch reason")
        for a in lc.arcs:
            if a.src not in cell.inputs or a.dst not in cell.outputs:
                errs.append(f"{lib_path}: {name} arc {a.src} -> {a.dst}: not input -> output of the table")
    return errs


# ---------------------------------------------------------------- the models
def _osc_body(cell):
    """The behaviour of an oscillator: the static level while the enable is at its static value, toggling
    every HALF_PERIOD_NS from the static level while it is at the other, X while it is X or Z (or another
    input leaves its static value: the table states no other behaviour). One thread: it reads the inputs'
    levels, does what they give until one of them changes, and reads them again, so no change is missed
    (at time 0 either) and no toggle lands after the enable fell."""
    out, en = cell.outputs[0], cell.enable
    lvl = cell.static_output[out]
    others = [p for p in cell.inputs if p != en]
    held = "".join(f" && {p} === 1'b{cell.static[p]}" for p in others)
    sens = " or ".join(cell.inputs)
    return [f"    parameter real HALF_PERIOD_NS = {OSC_HALF_PERIOD_NS:.3f};",
            "    reg osc;",
            f"    assign {out} = osc;",
            "    always begin : run",
            f"        if ({en} === 1'b{1 - cell.static[en]}{held}) begin",
            f"            osc = 1'b{lvl};",
            "            fork : toggle",
            "                forever #(HALF_PERIOD_NS) osc = ~osc;",
            f"                @({sens}) disable toggle;",
            "            join",
            "        end else begin",
            f"            osc = ({en} === 1'b{cell.static[en]}{held}) ? 1'b{lvl} : 1'bx;",
            f"            @({sens});",
            "        end",
            "    end"]


def _module(cell, lc, libname):
    sig = [p for p in cell.ports if p not in cell.pg]
    lines = [f"// {cell.notes}." if cell.notes else f"// {cell.name}."]
    if cell.oscillator:
        out, en = cell.outputs[0], cell.enable
        lines += [f"// An oscillator: {en} = {1 - cell.static[en]} toggles {out} every HALF_PERIOD_NS; at "
                  f"{cell.static_when()} {out} = {cell.static_output[out]}; {en} X or Z gives {out} = X.",
                  f"// No specify block: {out} is an unclocked source with no timing arcs ({libname}: {lc.noswitch}).",
                  f"// HALF_PERIOD_NS = {OSC_HALF_PERIOD_NS:g} unless set: a figure for simulation, not a measurement; the "
                  "measured frequency against",
                  "// VDD at tt, ss and ff (1 / (2 HALF_PERIOD_NS)) is in oscillators/report.md (make oscillators)."]
    if cell.logic and lc.arcs:
        pts = sorted({p for a in lc.arcs for p in (a.rise_at, a.fall_at)})
        at = "; ".join(f"input slew {s:g} ns, load {c:g} pF" for s, c in pts)
        lines.append(f"// Specify delays (ns): cell_rise / cell_fall of {libname} at {at}.")
    elif cell.logic:
        lines.append(f"// No specify: {libname} gives no timing (dont_use), the cell does not switch there:")
        lines.append(f"// {lc.noswitch}")
    lines.append(f"module {cell.name} (")
    lines.append("`ifdef USE_POWER_PINS")
    for k, p in enumerate(cell.pg):
        lines.append(f"    inout {p}{',' if sig or k < len(cell.pg) - 1 else ''}")
    lines.append("`endif")
    for k, p in enumerate(sig):
        d = "output" if p in cell.outputs else "input "
        lines.append(f"    {d} {p}{',' if k < len(sig) - 1 else ''}")
    lines.append(");")
    if cell.oscillator:
        lines += _osc_body(cell)
    for out in cell.functions:
        lines.append(f"    assign {out} = {to_verilog(cell.functions[out])};")
    if cell.logic and lc.arcs:
        lines.append("    specify")
        lines += [f"        {a.path()}" for a in sorted(lc.arcs, key=lambda a: (a.dst, a.src, a.when or ""))]
        lines.append("    endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def model(lib_path, table=None):
    table = table if table is not None else celltable.load()
    libname, libcells = liberty(lib_path)
    errs = consistent(table, lib_path, libcells)
    if errs:
        raise VerilogError("\n".join(errs))
    head = f"""// SWALT cell models. Made by characterisation/verilog.py from cells/cells.toml, the CDLs and
// {libname}: do not edit, regenerate.
// Specify delays are cell_rise / cell_fall at one point of each table, rounded to 1 ps.
// Power pins appear only with USE_POWER_PINS, as in the sky130 cell libraries.
`timescale 1ns / 1ps
`default_nettype none
"""
    return head + "".join("\n" + _module(c, libcells[n], libname) for n, c in table.items()) + \
        "\n`default_nettype wire\n"


# ---------------------------------------------------------------- reading a model back, the check
_NUM = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
_PATH = re.compile(rf"^(?:if\s*\((.*)\)\s*)?\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*({_NUM})\s*,\s*({_NUM})\s*\)\s*;$")


def read_models(v_path):
    """{module: {(cond, src, dst): (rise ns text, fall ns text)}} of a Verilog file; every line inside
    a specify block must be a path this reads (anything else is an error, never skipped)."""
    text = re.sub(r"//[^\n]*", "", pathlib.Path(v_path).read_text())
    mods, errs = {}, []
    found = re.findall(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", text, re.S)
    if len(found) != len(re.findall(r"\bmodule\b", text)):
        errs.append(f"{v_path}: a module without endmodule")
    for name, body in found:
        if name in mods:
            errs.append(f"{v_path}: module {name} twice")
        paths = mods.setdefault(name, {})
        blocks = re.findall(r"\bspecify\b(.*?)\bendspecify\b", body, re.S)
        if len(re.findall(r"\bspecify\b", body)) != len(blocks):
            errs.append(f"{v_path}: {name}: specify without endspecify")
        for blk in blocks:
            for stmt in [s.strip() + ";" for s in blk.split(";") if s.strip()]:
                m = _PATH.match(re.sub(r"\s+", " ", stmt))
                if not m:
                    errs.append(f"{v_path}: {name}: specify statement not read: {stmt!r}")
                    continue
                cond = re.sub(r"\s+", "", m.group(1) or "")
                k = (cond, m.group(2), m.group(3))
                if k in paths:
                    errs.append(f"{v_path}: {name}: specify path {k} twice")
                paths[k] = (m.group(4), m.group(5))
    return mods, errs


def _exact_ps(text):
    """Whole ps of a delay written in ns, or None when it is not a whole ps."""
    v = float(text) * PS
    return round(v) if abs(v - round(v)) < 1e-6 else None


def check(lib_path, v_path, table=None):
    """Errors: every specify path of the models in v_path against the Liberty's arcs."""
    table = table if table is not None else celltable.load()
    _, libcells = liberty(lib_path)
    errs = consistent(table, lib_path, libcells)
    mods, e = read_models(v_path)
    errs += e
    for name in sorted(set(mods) - set(table)):
        errs.append(f"{v_path}: module {name} is no cell of the table")
    for name in table:
        if name not in mods:
            errs.append(f"{v_path}: no module {name}")
            continue
        want = {(re.sub(r"\s+", "", to_verilog(a.when)) if a.when else "", a.src, a.dst): a
                for a in libcells[name].arcs} if name in libcells else {}
        got = mods[name]
        for k in sorted(set(want) - set(got)):
            errs.append(f"{v_path}: {name}: specify path {k[1]} => {k[2]}{' if ' + k[0] if k[0] else ''} missing "
                        f"(Liberty: {want[k].rise_ps / PS:.3f}, {want[k].fall_ps / PS:.3f})")
        why = libcells[name].noswitch if name in libcells else None
        for k in sorted(set(got) - set(want)):
            errs.append(f"{v_path}: {name}: specify path {k[1]} => {k[2]}{' if ' + k[0] if k[0] else ''} "
                        f"= {got[k]}: the Liberty gives no such arc{' (' + why + ')' if why else ''}")
        for k in sorted(set(got) & set(want)):
            a, (r, f) = want[k], got[k]
            if (_exact_ps(r), _exact_ps(f)) != (a.rise_ps, a.fall_ps):
                errs.append(f"{v_path}: {name}: specify {'if (' + k[0] + ') ' if k[0] else ''}({k[1]} => {k[2]}) "
                            f"= ({r}, {f}), the Liberty gives "
                            f"({a.rise_ps / PS:.3f}, {a.fall_ps / PS:.3f})")
    return errs


def main(argv):
    import argparse
    import time
    ap = argparse.ArgumentParser()
    ap.add_argument("--check", action="store_true")
    ap.add_argument("lib")
    ap.add_argument("v")
    ap.add_argument("--fresh")
    ap.add_argument("--record")
    a = ap.parse_args(argv)
    if not a.check:
        try:
            text = model(a.lib)
        except (VerilogError, celltable.TableError, KeyError, ValueError) as e:
            sys.exit(f"verilog: {e}")
        pathlib.Path(a.v).write_text(text)
        return
    t0 = time.time()
    errs, outs, cells = [], [], {}
    try:
        table = celltable.load()
        errs += check(a.lib, a.v, table)
        _, libcells = liberty(a.lib)
        for n in table:
            lc = libcells.get(n)
            cells[n] = {"noswitch": lc.noswitch if lc else None,
                        "arcs": [{"path": x.path(), "rise_ps": x.rise_ps, "fall_ps": x.fall_ps,
                                  "rise_at": x.rise_at, "fall_at": x.fall_at} for x in (lc.arcs if lc else [])]}
        if a.fresh:
            pathlib.Path(a.fresh).parent.mkdir(parents=True, exist_ok=True)
            pathlib.Path(a.fresh).write_text(model(a.lib, table))
            outs.append(a.fresh)
            if pathlib.Path(a.fresh).read_bytes() != pathlib.Path(a.v).read_bytes():
                errs.append(f"verilog: {a.v} differs from the models regenerated from {a.lib} ({a.fresh})")
    except (VerilogError, celltable.TableError, KeyError, ValueError, OSError) as e:
        errs.append(f"verilog: {e}")
    paths = sum(len(c["arcs"]) for c in cells.values())
    print("\n".join(errs) or f"verilog: {a.v}: {paths} specify paths equal {a.lib}"
          f"{', and the regenerated models' if a.fresh else ''}")
    if a.record:
        import recorded
        table_files = [celltable.TABLE] + [celltable.ROOT / "cells" / f"{n[len('swalt_'):]}.cdl" for n in cells]
        recorded.write("verilog", a.record, "fail" if errs else "pass",
                       {"modules": len(cells), "specify_paths": paths, "errors": len(errs)},
                       [a.lib, a.v] + table_files, outs, {"cells": cells, "errors": errs}, started=t0)
    if errs:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
