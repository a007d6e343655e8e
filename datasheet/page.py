"""The text of one cell's datasheet (Markdown), from what libread and hystdata read; no figure is typed here.

Printed precision (tests/test_datasheet.py reads every number back at it):
  Liberty figures (capacitance, delay, slew, load, energy, leakage): 3 significant digits, engineering
    prefix (mantissa 1 <= |m| < 1000), units F, s, J, W;
  area 4 decimals (um^2), width and height 2 decimals (um), sites a whole number;
  onsets and stuck ranges 2 decimals (mV, the bench refines to 0.25 mV), widths and predictions
    1 decimal (mV), n 3 decimals; a stated swing in whole percent of VDD (the Liberty states whole percent).
  Oscillators (the osc records): frequency (Hz) and supply current (A) 3 significant digits with the
    prefix as above; VDD 3 decimals (V); swing and its bound 1 decimal (% of VDD); periods a whole number
    (the least, rounded down); stages a whole number; the capacitor's area 2 decimals (um^2) and its
    capacitance 3 significant digits (F).
"""
import math

import paths  # noqa: F401  (characterisation/ on the path)
from verilog import LOAD_I, SLEW_I

PREFIXES = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "µ"), (1e-9, "n"), (1e-12, "p"),
            (1e-15, "f"), (1e-18, "a"), (1e-21, "z"), (1e-24, "y"))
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


# ---------------------------------------------------------------- oscillators (use case 2)
def volts(v):
    return f"{v:.3f} V"


def percent(fraction):
    return f"{fraction * 100:.1f} %"


def osc_header(name, notes, en, y, cdl, sch, lib, lef, width, height, site):
    """Title, function (the enable, the output's level when stopped, from the schematic and the Liberty), the
    loops of the schematic, and the size from the LEF."""
    c = lib["cells"][name]
    sites = round(width / site)
    if abs(sites * site - width) > 1e-6:
        raise ValueError(f"{name}: LEF width {width} um is not a whole number of {site} um sites")
    loops = sch["loops"]

    def loop(lp):
        s = f"{lp['stages']} stage{'' if lp['stages'] == 1 else 's'}"
        extra = [x for x, on in (("through the MOS capacitor's node", lp["capacitor"]),
                                 (f"{en} into one of them", lp["enable"])) if on]
        return s + (" (" + ", ".join(extra) + ")" if extra else "")
    shape = f"a loop of {loop(loops[0])}" + "".join(f" and one of {loop(lp)}" for lp in loops[1:])
    if not sch["output_outside"]:
        raise ValueError(f"{name}: the output {y} is on a loop of the schematic; the page states a buffer")
    pins = f"in {en}; out {y}; power " + ", ".join(c["pg"])
    return [f"# {name}", "",
            f"{notes[0].upper()}{notes[1:]}. Function: an oscillator, output {y}: {en} = 1 runs it; {en} = 0 "
            f"stops it with {y} = {sch['output_off']} and every stage output at a rail.", "",
            f"Schematic ({cdl}): {shape}; {y} through a stage outside the loop{'' if len(loops) == 1 else 's'}.", "",
            f"| size ({lef}) | pins |", "|---|---|",
            f"| {sites} site{'' if sites == 1 else 's'}: {width:.2f} µm x {height:.2f} µm = "
            f"{width * height:.4f} µm² | {pins} |"]


def least_swing(points, lowest):
    """The point of least swing (fraction of VDD) from the stated lowest VDD up, where the stated bound
    holds; the lowest VDD of them on a tie."""
    judged = [p for p in points if p["vdd_v"] >= lowest]
    if not all(p["oscillates"] for p in judged):
        raise ValueError(f"a point at or above the stated lowest VDD {lowest} V does not oscillate")
    return min(judged, key=lambda p: (p["swing_frac"], p["vdd_v"]))


def one(values, what):
    """The one value every corner's record gives (the page states it once)."""
    vs = set(values)
    if len(vs) != 1:
        raise ValueError(f"the records give different {what}: {sorted(vs)}")
    return vs.pop()


def osc_table(name, osc, netlists, plots, y):
    """One row a corner: lowest VDD, frequency there and at the grid's top, least swing, bound, the VDDs
    that do not oscillate, and the supply current at the stated supplies."""
    top = one((max(p["vdd_v"] for p in d["points"]) for d in osc.values()), "tops of the VDD grid")
    supplies = list(one((tuple(d["current"]) for d in osc.values()), "supplies of the current"))
    temp = one((d["temp_c"] for d in osc.values()), "temperatures")
    periods = min(p["periods"] for d in osc.values() for p in d["points"] if p["oscillates"])
    rows = ["| corner | lowest VDD | frequency at lowest VDD | frequency at " + volts(top)
            + " | least swing (at VDD) | swing bound | no oscillation at | "
            + " | ".join(f"IDD at {volts(v)}" for v in supplies) + " |",
            "|---|---|---|---|---|---|---|" + "---|" * len(supplies)]
    for corner, d in osc.items():
        pts = {p["vdd_v"]: p for p in d["points"]}
        ls = least_swing(d["points"], d["lowest"])
        stop = ", ".join(volts(p["vdd_v"]) for p in d["points"] if not p["oscillates"]) or "-"
        top_f = eng(pts[top]["freq_hz"], "Hz") if pts[top]["oscillates"] else "none"
        cur = " | ".join("-" if d["current"][v] is None else eng(d["current"][v], "A") for v in supplies)
        rows.append(f"| {corner} | {volts(d['lowest'])} | {eng(pts[d['lowest']]['freq_hz'], 'Hz')} | {top_f} | "
                    f"{percent(ls['swing_frac'])} ({volts(ls['vdd_v'])}) | {percent(d['bound'])} | {stop} | {cur} |")
    kind = "RC-extracted netlist" if all(n.endswith(".pex.spice") for n in netlists) else "netlist"
    return ["## Oscillation", "",
            f"{kind} {', '.join(netlists)} at {temp:g} °C, records osc/{name}_<corner> of `make oscillators`: "
            f"each frequency over at least {math.floor(periods)} periods; swing of {y}, peak to peak, as a "
            f"fraction of VDD, the least from the lowest VDD up; lowest VDD and swing bound as the stage states "
            f"them (below it each VDD is measured, not judged); IDD the mean supply current, oscillating.", ""] + rows + ["", " ".join(f"![{t}]({f})" for t, f in plots)]


def cap_table(name, cap, netlists, en):
    """The MOS capacitor: gate area (total and per device kind) and the capacitance of the capacitor and of
    its whole node against VDD at each corner (charge-averages over the node from 0 to VDD)."""
    vdds = list(next(iter(cap["corners"].values())))
    kinds = ", ".join(f"{k} {v:.2f} µm²" for k, v in cap["by_kind"].items())
    rows = ["| | " + " | ".join(volts(v) for v in vdds) + " |", "|---|" + "---|" * len(vdds)]
    for what, key in (("capacitor", "cap_mean_f"), (f"node {cap['node']}", "node_mean_f")):
        for k, c in cap["corners"].items():
            rows.append(f"| {what}, {k} | " + " | ".join(eng(c[v][key], "F") for v in vdds) + " |")
    return ["## Capacitor", "",
            f"MOS capacitor on node {cap['node']}: gate area {cap['area']:.2f} µm² ({kinds}). Capacitance by AC with "
            f"{en} low (the loop open), {', '.join(netlists)} at {cap['temp_c']:g} °C, record osc/{name}_cap: the "
            f"capacitor's devices alone and the whole node {cap['node']}, each the charge-average over "
            f"V({cap['node']}) from 0 to VDD, against VDD.", ""] + rows


def static_state(name, corner, c, en, y):
    """(the enable's level, the output's level) of the Liberty's swalt_static ("!EN&!Y"): the state in which
    the cell holds still, its operating point measured by the characterisation."""
    st = c.get("static")
    terms = dict((t.lstrip("!"), 0 if t.startswith("!") else 1) for t in (st or "").split("&") if t)
    if st is None or sorted(terms) != sorted([en, y]) or len(terms) != len(st.split("&")):
        raise ValueError(f"{corner}: {name}: swalt_static {st!r} is not the state of {en} and {y}")
    return terms[en], terms[y]


def static_table(name, libs, en, y, off):
    """At every Liberty corner: the enable's capacitance, the output's level stopped (its stated swing where
    it is reduced there) and the leakage of that state; the reason each file gives for dont_use, once."""
    rows = [f"| corner | {en} capacitance | {y} at {en} = 0 | leakage ({en} = 0) |", "|---|---|---|---|"]
    reasons = set()
    for corner, lib in libs.items():
        c = lib["cells"][name]
        if c["arcs"] or not c["dont_use"] or c["noswitch"] is None:
            raise ValueError(f"{corner}: {name} is not dont_use with a reason and no arcs: an oscillator's output "
                             f"is an unclocked source")
        reasons.add(c["noswitch"])
        ven, vy = static_state(name, corner, c, en, y)
        if (ven, vy) != (0, off):
            raise ValueError(f"{corner}: {name}: swalt_static {c['static']!r}; the schematic holds {y} = {off} "
                             f"with {en} = 0")
        lk = [v for w, v in c["leakage"] if w == f"!{en}"]
        if len(lk) != 1:
            raise ValueError(f"{corner}: {name} has {len(lk)} leakage_power groups when '!{en}'")
        sw = c["pins"][y]["swing"]
        if sw is None:
            level = f"{vy}"
        elif sw[vy] is None or sw[1 - vy] is not None:     # low for a static 0, high for a static 1
            raise ValueError(f"{corner}: {name}: {y} = {vy} stopped, yet its pin states the swing {sw}")
        else:
            level = f"0 (at most {pct(sw[0])} % of VDD)" if vy == 0 else f"1 (at least {pct(sw[1])} % of VDD)"
        rows.append(f"| {corner} | {eng(c['pins'][en]['cap'], 'F')} | {level} | {eng(lk[0], 'W')} |")
    if len(reasons) != 1:
        raise ValueError(f"{name}: the Liberty corners give different reasons for dont_use: {sorted(reasons)}")
    return [f"## Input capacitance and leakage, {en} = 0", "",
            f"Per Liberty corner (views/lib); dont_use at each, swalt_noswitch \"{reasons.pop()}\".", ""] + rows


def osc_page(name, notes, en, y, cdl, sch, libs, lib_corner, lef, width, height, site, osc, cap, netlists, plots):
    for corner, lib in libs.items():
        pins = lib["cells"][name]["pins"]
        got = ({p for p, v in pins.items() if v["direction"] == "input"},
               {p for p, v in pins.items() if v["direction"] == "output"})
        if got != ({en}, {y}):
            raise ValueError(f"{corner}: {name} has inputs {sorted(got[0])}, outputs {sorted(got[1])}; the table: "
                             f"enable {en}, output {y}")
    lines = osc_header(name, notes, en, y, cdl, sch, libs[lib_corner], lef, width, height, site) + [""]
    lines += osc_table(name, osc, netlists, plots, y) + [""]
    if cap is not None:
        cap_nets = [n for n in netlists if n == cap["netlist"]]
        if not cap_nets:
            raise ValueError(f"{name}: the capacitor's record read {cap['netlist']}, the oscillator's {netlists}")
        lines += cap_table(name, cap, cap_nets, en) + [""]
    lines += static_table(name, libs, en, y, sch["output_off"])
    return "\n".join(lines) + "\n"
