"""The text of one cell's datasheet (Markdown), from what libread and hystdata read; no figure is typed here.

Printed precision (tests/test_datasheet.py reads every number back at it):
  Liberty figures (capacitance, delay, slew, load, energy, leakage): 3 significant digits, engineering
    prefix (mantissa 1 <= |m| < 1000), units F, s, J, W;
  area 4 decimals (um^2), width and height 2 decimals (um), sites a whole number;
  onsets and stuck ranges 2 decimals (mV, the bench refines to 0.25 mV), widths and predictions
    1 decimal (mV), n 3 decimals; a stated swing in whole percent of VDD (the Liberty states whole percent).
"""
import math

import paths  # noqa: F401  (characterisation/ on the path)
from verilog import LOAD_I, SLEW_I

PREFIXES = ((1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "µ"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"),
            (1e-18, "a"), (1e-21, "z"), (1e-24, "y"))
SIG = 3
WIDTH_AT_MV = (100, 200)


def eng(x, unit):
    """x (SI) with SIG significant digits and the prefix that puts the mantissa in [1, 1000)."""
    if x == 0:
        return f"0 {unit}"
    r = float(f"{x:.{SIG - 1}e}")          # rounded first, so 999.6 f is 1.00 p, not 1000 f
    scale, p = next(((s, p) for s, p in PREFIXES if abs(r) >= s * (1 - 1e-12)), PREFIXES[-1])
    m = r / scale
    return f"{m:.{max(0, SIG - 1 - math.floor(math.log10(abs(m)) + 1e-12))}f} {p}{unit}"


def mv2(x):
    return f"{x:.2f}"


def _state(when):
    return when.replace("|", "\\|") if when else "always"


def _cell(s):
    return s.replace("|", "\\|")


def header(name, notes, functions, lib, lib_corner, height, site):
    """Title, function, and the table of size, pins and input capacitance (at lib_corner)."""
    c = lib["cells"][name]
    width = c["area"] / height
    sites = round(width / site)
    if abs(sites * site - width) > 1e-6:
        raise ValueError(f"{name}: area {c['area']} / height {height} um = {width} um, not a whole number of "
                         f"{site} um sites")
    ins = [p for p, v in c["pins"].items() if v["direction"] == "input"]
    outs = [p for p, v in c["pins"].items() if v["direction"] == "output"]
    fn = "; ".join(f"{o} = {functions[o]}" for o in sorted(functions)) or "no logic"
    pins = "; ".join(x for x in (("in " + ", ".join(ins)) if ins else "", ("out " + ", ".join(outs)) if outs else "",
                                 "power " + ", ".join(c["pg"])) if x)
    caps = ", ".join(f"{p} {eng(c['pins'][p]['cap'], 'F')}" for p in ins) or "-"
    return [f"# {name}", "", f"{notes[0].upper()}{notes[1:]}. Function: {fn}.", "",
            f"| size | pins | input capacitance ({lib_corner}) |", "|---|---|---|",
            f"| {sites} site{'' if sites == 1 else 's'}: {width:.2f} µm x {height:.2f} µm = {c['area']:.4f} µm² | "
            f"{pins} | {caps} |"]


def switches_text(c):
    """'yes', or for a cell whose outputs state a reduced swing 'yes, reduced swing: X 11..88 % of VDD'."""
    sw = [(p, v["swing"]) for p, v in c["pins"].items() if v["swing"]]
    if not sw:
        return "yes"
    return "yes, reduced swing: " + ", ".join(f"{p} {pct(lo)}..{pct(hi)} % of VDD" for p, (lo, hi) in sw)


def pct(fraction):
    """A stated swing in whole percent; one that is not whole percent would print as another claim."""
    v = fraction * 100
    if abs(v - round(v)) > 1e-9:
        raise ValueError(f"stated swing {fraction!r} of VDD is not whole percent")
    return f"{round(v):d}"


def corners_table(name, libs):
    """At every Liberty corner: does the cell switch (else why not), and its leakage per state."""
    rows = ["| corner | switches | leakage min (state) | leakage max (state) | leakage mean |", "|---|---|---|---|---|"]
    why = []
    for corner, lib in libs.items():
        c = lib["cells"][name]
        sw = "no, below" if c["noswitch"] is not None else (switches_text(c) if c["arcs"] else "no logic")
        if c["noswitch"] is not None:
            why.append(f"- {corner}: {c['noswitch']}")
        lk = c["leakage"]
        if lk:
            lo, hi = min(lk, key=lambda s: s[1]), max(lk, key=lambda s: s[1])
            mean = sum(v for _, v in lk) / len(lk)
            rows.append(f"| {corner} | {sw} | {eng(lo[1], 'W')} ({_state(lo[0])}) | {eng(hi[1], 'W')} "
                        f"({_state(hi[0])}) | {eng(mean, 'W')} |")
        else:
            rows.append(f"| {corner} | {sw} | - | - | - |")
    reduced = any(p["swing"] for lib in libs.values() for p in lib["cells"][name]["pins"].values())
    head = ["## Operating range and leakage", "",
            "Per Liberty corner (views/lib): switches, or dont_use with the measured reason (swalt_noswitch) "
            "listed below; leakage per state, supply side."
            + (" Reduced swing: the band the output states it reaches at that corner (swalt_swing_low.."
               "swalt_swing_high, % of VDD); without it, full swing." if reduced else ""), ""]
    return head + rows + ([""] + why if why else [])


def timing_table(name, libs, corners):
    """Delay and internal energy per arc at the tt corners, at one point of each table."""
    rows = ["| corner | arc | slew | load | delay rise | delay fall | energy rise | energy fall |",
            "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        c = libs[corner]["cells"][name]
        if not c["arcs"]:
            rows.append(f"| {corner} | does not switch | - | - | - | - | - | - |")
        for a in c["arcs"]:
            arc = f"{a['from']} → {a['to']}" + (f" when {_cell(a['when'])}" if a["when"] else "")
            rows.append(f"| {corner} | {arc} | {eng(a['slew'], 's')} | {eng(a['load'], 'F')} | "
                        f"{eng(a['cell_rise'], 's')} | {eng(a['cell_fall'], 's')} | {eng(a['rise_power'], 'J')} | "
                        f"{eng(a['fall_power'], 'J')} |")
    return ["## Delay and internal energy", "",
            f"Every table read at index_1[{SLEW_I}] (input slew) and index_2[{LOAD_I}] (load), the point of the "
            f"Verilog model's delays; energy: rise_power / fall_power, internal, per output transition.", ""] + rows


def width_text(sweep, vdd):
    for v, s, w in sweep:
        if v == vdd:
            return f"{w:.1f} mV" if s == "hysteresis" else s
    return "not swept"


def hysteresis_table(name, hyst, equation, plots):
    """Onsets (DC, ramp, predicted), widths at WIDTH_AT_MV and the stuck ranges, one row a corner."""
    any_c = next(iter(hyst.values()))
    lo, hi = any_c["grid"]
    eq = f"eq. ({equation})" if equation else "none"
    rows = [f"| corner | onset DC | onset ramp | predicted, {eq} | n | "
            + " | ".join(f"width at {v} mV" for v in WIDTH_AT_MV) + " | stuck |",
            "|---|---|---|---|---|" + "---|" * len(WIDTH_AT_MV) + "---|"]
    for corner, h in hyst.items():
        c = h["cells"][name]
        on = lambda x: "none" if x is None else f"{mv2(x)} mV"  # noqa: E731
        pr = "-" if c["predicted"] is None else f"{c['predicted']:.1f} mV"
        stuck = ", ".join(f"{mv2(a)}..{mv2(b)} mV" for a, b in c["stuck"]) or "-"
        rows.append(f"| {h['label']} | {on(c['onset_dc'])} | {on(c['onset_ramp'])} | {pr} | {h['n']:.3f} | "
                    + " | ".join(width_text(c["sweep"], v) for v in WIDTH_AT_MV) + f" | {stuck} |")
    using = {"6": " with the corner's n (gm/Id)", "1": ", the classical limit (no n)"}.get(equation, "")
    return ["## Hysteresis", "",
            f"RC-extracted cell, science/'s DC bench (VDD {lo:g}..{hi:g} mV) and ramp. Onset: the lowest VDD with "
            f"hysteresis from which every higher VDD is hysteresis or stuck (window past a rail). Predicted: "
            f"{eq}{using}; never a pass mark.", ""] + rows + ["", " ".join(f"![{t}]({f})" for t, f in plots)]


def page(name, notes, functions, libs, lib_corner, tt_corners, height, site, hyst=None, equation=None,
         hyst_plots=(), timing_plots=()):
    lines = header(name, notes, functions, libs[lib_corner], lib_corner, height, site) + [""]
    if not functions:
        dt = [k for k, lib in libs.items() if lib["cells"][name]["dont_use"] and lib["cells"][name]["dont_touch"]]
        lines += [f"No logic: dont_use and dont_touch at the Liberty corners {', '.join(dt)}."]
        return "\n".join(lines) + "\n"
    if hyst:
        lines += hysteresis_table(name, hyst, equation, hyst_plots) + [""]
    lines += corners_table(name, libs) + [""]
    lines += timing_table(name, libs, tt_corners)
    if timing_plots:
        lines += ["", " ".join(f"![{t}]({f})" for t, f in timing_plots)]
    return "\n".join(lines) + "\n"
