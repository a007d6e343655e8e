"""A measured FO4 against a Liberty file: its NLDM delay at the same input slew and load, and the 20 % gate.

Used by kitcmp.py as the sanity check of its bench: at each supply a Liberty file is given for, the mean of the
rise and fall delays the bench measured must lie within GATE (20 %) of the mean the file gives at the input
transition measured at the cell's input and the FO4's load. The load is 4 x the file's own input capacitance
of the cell's input pin for that edge (rise_capacitance for an output rising, since the four loads' inputs then
rise; fall_capacitance for falling; `capacitance` where those are missing), plus no wiring: the bench has
none (the loads sit on the cell's output node; its own extracted parasitics are inside its netlist). The
tables are read bilinearly (linear in each index between its neighbours, extended linearly from the end
segment outside the table, as a timer does, and said so).

A cell the file marks dont_use with swalt_noswitch is not timed there: reported with the file's reason, not
compared. Any Liberty file is read (the kit's 13 MB ones too): only the library's head and the one cell's
group are parsed.
"""
import math
import pathlib
import re

import libparse

GATE = 0.20                      # |mean ratio - 1| at most this
# what the bench measures: 50 % delays, 20-80 % transitions, used as they are
DELAY_PCT = 50.0
SLEW_PCT = (20.0, 80.0)


class LibError(Exception):
    pass


def within(ratio, gate=GATE):
    """The gate: measured/file within 1 -/+ gate, limits included."""
    return (1.0 - gate) <= ratio <= (1.0 + gate)


def judge(rise, fall, lib_rise, lib_fall, gate=GATE):
    """The measured rise and fall delays against the file's (any one unit): the gate on the ratio of the
    means; each edge's ratio reported beside it."""
    for what, v in (("rise", rise), ("fall", fall), ("file rise", lib_rise), ("file fall", lib_fall)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise LibError(f"FO4 check: {what} delay {v!r} is not a positive number")
    ratio = ((rise + fall) / 2) / ((lib_rise + lib_fall) / 2)
    return {"ratio_mean": ratio, "ratio_rise": rise / lib_rise, "ratio_fall": fall / lib_fall,
            "pass": within(ratio, gate), "gate": gate}


def _brace_end(text, start):
    """Index just past the '}' closing the group whose '{' is at `start` (strings and comments skipped)."""
    depth, i, n = 0, start, len(text)
    while i < n:
        c = text[i]
        if c == '"':
            j = text.find('"', i + 1)
            while j > 0 and text[j - 1] == "\\":
                j = text.find('"', j + 1)
            if j < 0:
                break
            i = j + 1
            continue
        if text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                break
            i = j + 2
            continue
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise LibError("unbalanced braces")


_CELL = r'\bcell\s*\(\s*"?{name}"?\s*\)\s*\{{'


def read(path, cell):
    """(library group, cell group) of `cell` in the Liberty file `path`: the library's own attributes and
    templates (the text before its first cell) and the one cell, each parsed by libparse."""
    path = pathlib.Path(path)
    if not path.exists():
        raise LibError(f"{path}: no such Liberty file")
    text = path.read_text(errors="replace")
    first = re.search(_CELL.format(name=r'[^"\s)]+'), text)
    m = re.search(_CELL.format(name=re.escape(cell)), text)
    if not first or not m:
        raise LibError(f"{path}: no cell {cell}")
    try:
        lib, = libparse.parse(text[:first.start()] + "}").find("library")
        body = text[m.start():_brace_end(text, m.end() - 1)]
        grp, = libparse.parse(body).find("cell")
    except (ValueError, LibError) as e:
        raise LibError(f"{path}: cannot read cell {cell}: {e}") from None
    return lib, grp


def _num(g, name):
    v = g.attr(name)
    return float(v[0] if isinstance(v, list) else v)


def units(lib):
    """(seconds per time unit, farads per capacitance unit) of the file."""
    scale = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "pf": 1e-12, "ff": 1e-15}
    m = re.fullmatch(r"(1|10|100)(ms|us|ns|ps|s)", str(lib.attr("time_unit")).strip().lower())
    cu = lib.attr("capacitive_load_unit")
    if not m or not (isinstance(cu, list) and len(cu) == 2 and cu[1].strip().lower() in ("pf", "ff")):
        raise LibError(f"units: time {lib.attr('time_unit')!r}, capacitance {cu!r}: not 1/10/100 s..ps and pf/ff")
    return int(m.group(1)) * scale[m.group(2)], float(cu[0]) * scale[cu[1].strip().lower()]


def conditions(lib):
    """{'vdd', 'temp'} the file states (nom_voltage, nom_temperature); its thresholds must be the bench's."""
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall"):
        if abs(_num(lib, k) - DELAY_PCT) > 1e-9:
            raise LibError(f"{k} is {_num(lib, k)}, the bench measures {DELAY_PCT:g} % delays")
    for k, want in (("slew_lower_threshold_pct_rise", SLEW_PCT[0]), ("slew_lower_threshold_pct_fall", SLEW_PCT[0]),
                    ("slew_upper_threshold_pct_rise", SLEW_PCT[1]), ("slew_upper_threshold_pct_fall", SLEW_PCT[1])):
        if abs(_num(lib, k) - want) > 1e-9:
            raise LibError(f"{k} is {_num(lib, k)}, the bench measures {SLEW_PCT[0]:g}-{SLEW_PCT[1]:g} % transitions")
    if abs(_num(lib, "slew_derate_from_library") - 1.0) > 1e-12:
        raise LibError("slew_derate_from_library is not 1: the table's slews are not the measured transitions")
    return {"vdd": _num(lib, "nom_voltage"), "temp": _num(lib, "nom_temperature")}


def interp(index_1, index_2, values, x1, x2):
    """Bilinear value of the table at (x1, x2), extended linearly outside it; -> (value, inside)."""
    def seg(ix, x):
        if len(ix) < 2:
            raise LibError("a table index needs two points to interpolate")
        k = 0
        while k < len(ix) - 2 and x > ix[k + 1]:
            k += 1
        return k, (x - ix[k]) / (ix[k + 1] - ix[k])
    i, u = seg(index_1, x1)
    j, w = seg(index_2, x2)
    v = [[values[i + a][j + b] for b in (0, 1)] for a in (0, 1)]
    val = (v[0][0] * (1 - u) * (1 - w) + v[1][0] * u * (1 - w) + v[0][1] * (1 - u) * w + v[1][1] * u * w)
    inside = index_1[0] <= x1 <= index_1[-1] and index_2[0] <= x2 <= index_2[-1]
    return val, inside


def _table(lib, timing, name):
    """(index along input transition, index along load, values[transition][load]) of one table."""
    grp, = timing.find(name)
    tmpl = lib.find("lu_table_template", grp.args[0]) if grp.args else []
    if len(tmpl) != 1:
        raise LibError(f"{name}: template {grp.args} not defined once in the library")
    var = (tmpl[0].attr("variable_1"), tmpl[0].attr("variable_2"))
    i1, i2 = (libparse.numbers(grp.attr(k))[0] for k in ("index_1", "index_2"))
    vals = libparse.numbers(grp.attr("values"))
    if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
        raise LibError(f"{name}: values are not {len(i1)} x {len(i2)}")
    if var == ("input_net_transition", "total_output_net_capacitance"):
        return i1, i2, vals
    if var == ("total_output_net_capacitance", "input_net_transition"):
        return i2, i1, [list(r) for r in zip(*vals)]
    raise LibError(f"{name}: template variables {var}, not input transition and load")


def pin_cap(cell, pin, edge):
    """The file's input capacitance of `pin` for its input's edge 'rise' or 'fall' (file units)."""
    p, = cell.find("pin", pin)
    names = [a for a, _ in p.attrs]
    return _num(p, f"{edge}_capacitance" if f"{edge}_capacitance" in names else "capacitance")


def noswitch(cell):
    """The file's reason why the cell is not timed (dont_use with swalt_noswitch), else None."""
    names = dict(cell.attrs)
    if str(names.get("dont_use", "false")).lower() == "true":
        return names.get("swalt_noswitch", "dont_use (no reason given)")
    return None


def check(path, cell, rel, out, fo4, vdd):
    """The measured FO4 of `cell` (arc rel -> out) at supply `vdd` against the Liberty file `path`.

    fo4: {'rise', 'fall': output delays s; 'tin_rise', 'tin_fall': 20-80 % transition at the cell's input,
    s, of the input edge that makes the output rise / fall; 'positive': the arc's sense}. Returns a dict
    for the record and the report."""
    lib, grp = read(path, cell)
    cond = conditions(lib)
    if abs(cond["vdd"] - vdd) > 1e-6 or abs(cond["temp"] - 25.0) > 1e-6:
        raise LibError(f"{path}: states {cond['vdd']:g} V, {cond['temp']:g} C; the bench ran at {vdd:g} V, 25 C")
    res = {"lib": pathlib.Path(path).name, "cell": cell, "vdd": vdd}
    why = noswitch(grp)
    if why is not None:
        return dict(res, switches=False, reason=why)
    t_unit, c_unit = units(lib)
    o, = grp.find("pin", out)
    arcs = [t for t in o.find("timing") if t.attr("related_pin") == rel and "when" not in dict(t.attrs)]
    if len(arcs) != 1:
        raise LibError(f"{path}: {cell}: {len(arcs)} timing groups {rel} -> {out} without `when`, expected 1")
    sense = arcs[0].attr("timing_sense")
    if sense not in ("positive_unate", "negative_unate") or (sense == "positive_unate") != fo4["positive"]:
        raise LibError(f"{path}: {cell}: {rel} -> {out} is {sense}, the bench's arc is "
                       f"{'positive' if fo4['positive'] else 'negative'}")
    edges = {}
    for edge in ("rise", "fall"):
        # the loads' inputs make the same edge as the output
        load = 4 * pin_cap(grp, rel, edge)
        slew = fo4[f"tin_{edge}"] / t_unit
        v, inside = interp(*_table(lib, arcs[0], f"cell_{edge}"), slew, load)
        edges[edge] = {"measured_s": fo4[edge], "file_s": v * t_unit, "slew_s": slew * t_unit,
                       "load_f": load * c_unit, "inside": inside}
    j = judge(edges["rise"]["measured_s"], edges["fall"]["measured_s"], edges["rise"]["file_s"],
              edges["fall"]["file_s"])
    return dict(res, switches=True, edges=edges, **j)
