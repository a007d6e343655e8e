"""What a datasheet takes from one Liberty file: per cell its area, functions, pins and their
capacitance, whether it switches (dont_use with swalt_noswitch: the measured reason) and the swing each
output of a reduced-swing cell states (swalt_swing_low/high, fractions of VDD), an oscillator's static
state (swalt_static), leakage per state,
and per arc the delay and internal energy at one table point, in SI units (s, F, J, W).

The point is characterisation/verilog.py's (index_1[SLEW_I], index_2[LOAD_I] of each table's own
indices, or its template's), so the datasheet and the Verilog specify delays read the same entry.
"""
import re

import libparse
from verilog import LOAD_I, SLEW_I

# Liberty unit strings -> SI factor
_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TABLES = ("cell_rise", "cell_fall", "rise_power", "fall_power")


class LibError(Exception):
    pass


def _unit(text, base, what):
    m = re.fullmatch(r"\s*([0-9.]+)\s*([munpf]?)" + base + r"\s*", text, re.I)
    if not m or m.group(2).lower() not in _PREFIX:
        raise LibError(f"{what} {text!r}: not a number with a prefix of {base}")
    return float(m.group(1)) * _PREFIX[m.group(2).lower()]


def units(lib, path):
    """SI factors of the file's time, capacitance, leakage power and energy (capacitance x voltage^2)."""
    try:
        t = _unit(lib.attr("time_unit"), "s", f"{path}: time_unit")
        v = _unit(lib.attr("voltage_unit"), "V", f"{path}: voltage_unit")
        w = _unit(lib.attr("leakage_power_unit"), "W", f"{path}: leakage_power_unit")
        num, cu = lib.attr("capacitive_load_unit")
    except KeyError as e:
        raise LibError(f"{path}: {e}") from None
    c = _unit(f"{num}{cu}", "f", f"{path}: capacitive_load_unit")
    return {"time": t, "cap": c, "leak": w, "energy": c * v * v, "volt": v}


def _point(group, name, templates, what):
    """(value, slew, load) of table `name` at [SLEW_I][LOAD_I], in the file's units."""
    try:
        return libparse.point(group, name, templates, SLEW_I, LOAD_I, what)
    except libparse.TableError as e:
        raise LibError(str(e)) from None


def _arcs(cell, u, templates, path):
    """Per timing group of every output pin: related pin, output, when, and the four figures at the point,
    with the internal_power group of the same related pin (and when)."""
    out = []
    for pin in cell.find("pin"):
        powers = {}
        for p in pin.find("internal_power"):
            key = (p.attr("related_pin"), dict(p.attrs).get("when"))
            if key in powers:
                raise LibError(f"{path}: {cell.args[0]} pin {pin.args[0]}: two internal_power groups for {key}")
            powers[key] = p
        for t in pin.find("timing"):
            rel, when = t.attr("related_pin"), dict(t.attrs).get("when")
            what = f"{path}: {cell.args[0]} {rel} -> {pin.args[0]}" + (f" when {when}" if when else "")
            if (rel, when) not in powers:
                raise LibError(f"{what}: no internal_power group of this arc")
            arc = {"from": rel, "to": pin.args[0], "when": when}
            at = set()
            for name in TABLES:
                grp = t if name.startswith("cell_") else powers[(rel, when)]
                v, s, c = _point(grp, name, templates, what)
                arc[name] = v * (u["time"] if name.startswith("cell_") else u["energy"])
                at.add((s, c))
            if len(at) != 1:
                raise LibError(f"{what}: the tables' points [{SLEW_I}][{LOAD_I}] differ: {sorted(at)}")
            (s, c), = at
            arc["slew"], arc["load"] = s * u["time"], c * u["cap"]
            out.append(arc)
    return out


SWING_ATTRS = ("swalt_swing_low", "swalt_swing_high")


def _swing(attrs, what, static=False):
    """(low, high) fractions of VDD an output states (both attributes), or None (full swing). An oscillator's
    output (static) states only the level it holds still at, one of them: the other is None."""
    given = [a for a in SWING_ATTRS if a in attrs]
    if not given:
        return None
    if len(given) != 2 and not static:
        raise LibError(f"{what}: {given[0]} without {({*SWING_ATTRS} - {given[0]}).pop()}")
    if len(given) != 1 and static:
        raise LibError(f"{what}: an oscillator's output states one level, not {given}")
    try:
        low, high = (None if a not in attrs else float(attrs[a]) for a in SWING_ATTRS)
    except ValueError:
        raise LibError(f"{what}: {given}: {[attrs[a] for a in given]!r}: not numbers") from None
    if not 0 <= (low if low is not None else 0) < (high if high is not None else 1) <= 1:
        raise LibError(f"{what}: swing {low}..{high} of VDD is no band")
    return low, high


def read(path):
    """{'name', 'vdd', 'units', 'cells': {cell: {...}}} of one Liberty file, in SI units."""
    try:
        (lib,) = libparse.load(path).groups
    except OSError as e:
        raise LibError(f"{path}: {e.strerror}") from None
    except ValueError as e:
        raise LibError(f"{path}: {e}") from None
    u = units(lib, path)
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for tg in lib.find(kind):
            templates[tg.args[0]] = {n: v for n, v in tg.attrs if n in ("index_1", "index_2")}
    cells = {}
    try:
        vdd = float(lib.attr("nom_voltage")) * u["volt"]
        for c in lib.find("cell"):
            a = dict(c.attrs)
            pins = {}
            for p in c.find("pin"):
                pa = dict(p.attrs)
                if pa.get("direction") == "input" and "capacitance" not in pa:
                    raise LibError(f"{path}: {c.args[0]} input {p.args[0]} has no capacitance")
                pins[p.args[0]] = {"direction": pa["direction"], "function": pa.get("function"),
                                   "cap": float(pa["capacitance"]) * u["cap"] if "capacitance" in pa else None,
                                   "swing": _swing(pa, f"{path}: {c.args[0]} pin {p.args[0]}",
                                                   static="swalt_static" in a and pa.get("direction") == "output")}
            leak = [(dict(g.attrs).get("when", ""), float(g.attr("value")) * u["leak"])
                    for g in c.find("leakage_power")]
            cells[c.args[0]] = {
                "area": float(a["area"]), "dont_use": a.get("dont_use") == "true",
                "dont_touch": a.get("dont_touch") == "true", "noswitch": a.get("swalt_noswitch"),
                "static": a.get("swalt_static"),
                "leakage": leak, "pins": pins,
                "pg": [g.args[0] for g in c.find("pg_pin")],
                "arcs": _arcs(c, u, templates, path)}
    except KeyError as e:
        raise LibError(f"{path}: {e}") from None
    return {"name": lib.args[0], "vdd": vdd, "units": u, "cells": cells}
