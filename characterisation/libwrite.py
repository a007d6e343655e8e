"""A corner's Liberty file from the cells' fragments char.py measured (no figure is typed here).

    python3 libwrite.py --corner tt_025C_1v80 --fragments DIR --magdir D --out F.lib [--record ITEM]

Every cell of cells/cells.toml is written: a cell with logic from DIR/<cell>.json (timed, or dont_use
with the measured reason where it does not switch), an oscillator from DIR/<cell>.json too (dont_use, its
output an unclocked source with no function and no arcs, the static state's leakage, the inputs'
capacitance), a cell without logic (the tap) from the table alone.
"""
import argparse
import json
import pathlib
import sys
import textwrap
import time

import celltable
import char
from common import BLOCK_CORNERS, CORNERS, CharError, cell_width, read_scale


def _fmt(x):
    return f"{x:.6g}"


def _row(v):
    return '"' + ", ".join(_fmt(x) for x in v) + '"'


def _table(name, tmpl, slews, loads, rows, ind):
    lines = [f"{ind}{name} ({tmpl}) {{", f"{ind}  index_1 ({_row(slews)});", f"{ind}  index_2 ({_row(loads)});",
             f"{ind}  values ( \\"]
    # Liberty continues a line with a backslash; rows are separated by commas
    ends = [", \\"] * (len(rows) - 1) + [" \\"]
    lines += [f"{ind}    {_row(r)}{e}" for r, e in zip(rows, ends)]
    lines += [f"{ind}  );", f"{ind}}}"]
    return "\n".join(lines)


def _pg_pins(pg, ind="    "):
    kinds = {p: celltable.POWER[p][0] for p in pg}
    out = []
    for p in sorted(pg):
        body = [f"pg_type : {kinds[p]};"]
        if kinds[p] in ("nwell", "pwell"):
            body.append("physical_connection : device_layer;")
        body.append(f"voltage_name : {p};")
        out.append(f"{ind}pg_pin ({p}) {{\n" + "".join(f"{ind}  {b}\n" for b in body) + f"{ind}}}")
    return "\n".join(out)



def _input_pins(f, tm):
    """The input pins of a cell fragment: capacitance rise, fall and their mean, the corner's max_transition."""
    L = []
    for p in f["inputs"]:
        rise, fall = f["caps"][p]
        L += [f"    pin ({p}) {{", "      direction : input;", "      related_power_pin : VPWR;",
              "      related_ground_pin : VGND;", f"      capacitance : {_fmt((rise + fall) / 2)};",
              f"      rise_capacitance : {_fmt(rise)};", f"      fall_capacitance : {_fmt(fall)};",
              f"      max_transition : {tm.max_transition:g};", "    }"]
    return L

def limits_text(corner, scale):
    """The header's paragraph on the default_max_* limits and the time scale, and why."""
    if corner in BLOCK_CORNERS:
        return (f""" * Limits: default_max_* are the spec's [limits] for the block corners ({char.MAX_TRANSITION_NS:g} ns,
 *   {char.MAX_CAPACITANCE_PF:g} pF, fanout {char.MAX_FANOUT:g}); times as characterisation/char.py writes them (time scale 1).""")
    dev = scale[scale["reference"]], scale[corner]
    return (f""" * Limits of this low-supply corner (the spec's [limits] hold at the block corners only), from what the
 *   cells can drive here. The unit inverter swalt_inv_1 drives {dev[1]['i_drive_a']:.3g} A here (mean of pull-down and
 *   pull-up, output held at the far rail) against {dev[0]['i_drive_a']:.3g} A at {scale['reference']}: the time it takes to
 *   swing a load, C x VDD / I, is {scale['raw']:.3g} times as long (characterisation/timescale.py). Every time of the
 *   characterisation (slew indices, edge holds, time step) is the block corners' times x the time scale
 *   {scale['scale']:g}, the first 1-2-5 step at or above that ratio, and so is default_max_transition:
 *   {char.MAX_TRANSITION_NS:g} ns x {scale['scale']:g} = {char.MAX_TRANSITION_NS * scale['scale']:g} ns. In that time the cells
 *   drive what they drive at the block corners in {char.MAX_TRANSITION_NS:g} ns, so default_max_capacitance stays
 *   {char.MAX_CAPACITANCE_PF:g} pF and default_max_fanout {char.MAX_FANOUT:g}; an output pin whose slowest transition
 *   would pass max_transition first has its own, lower, max_capacitance.""")


def swing_text(reduced, slow=()):
    """The header's lines on the reduced-swing band and on cells too slow to be timed, in a file where some
    output states its swing (`reduced`: [(cell, pin, low, high)]) or some cell is too slow (`slow`: names);
    none elsewhere, where every timed output is full swing and every untimed cell short of the bands."""
    if not reduced and not slow:
        return ""
    lo, hi = char.SLEW_LO_PCT, char.SLEW_HI_PCT
    cells = ", ".join(f"{c} {p} {l * 100:g}..{h * 100:g} %" for c, p, l, h in reduced)
    text = (f"Reduced swing: a cell whose output follows the function both ways, in the DC sweeps and the "
            f"transient alike, to within {char.REDUCED * 100:g} % of VDD of each rail but not {char.SWING * 100:g} % (it then "
            f"crosses the {lo:g} % and {hi:g} % slew thresholds, so every figure below is measurable) is timed as "
            f"well; each such output pin states the swing it reaches, swalt_swing_low and swalt_swing_high "
            f"(fractions of VDD): its highest low level and its lowest high level over every arc, in the DC sweeps "
            f"at the input rails and in the transient, rounded outward to whole percent. An output pin without them "
            f"reaches {char.SWING * 100:g} % of each rail; a cell short of {char.REDUCED * 100:g} % does not switch. A cell that "
            f"switches, but whose slowest transition passes max_transition at the smallest load index with its "
            f"input at max_transition, cannot be timed within the limits either: dont_use, its reason starting "
            f"'transition:'. Reduced swing here: {cells or 'none'}."
            + (f" Too slow here: {', '.join(slow)}." if slow else ""))
    lines = textwrap.wrap(text, 104, initial_indent=" * ", subsequent_indent=" *   ", break_on_hyphens=False)
    return "\n" + "\n".join(lines)


def osc_text(oscs):
    """The header's paragraph on the oscillators (`oscs`: their fragments), in a file that has any."""
    if not oscs:
        return ""
    text = (f"Oscillators ({', '.join(f['cell'] for f in oscs)}): the output is an unclocked source: no function and "
            f"no timing arcs, so the cell is dont_use with swalt_noswitch \"{char.OSC_REASON}\"; the oscillator stage "
            f"(oscillators/, make oscillators) measures its frequency, swing and current against VDD. swalt_static "
            f"names the state in which the cell holds still, its enable off, with its output's level there: at that "
            f"state's operating point the output sits within the operating range's full-swing band of that rail"
            + (", or, where the pin states swalt_swing_low (a static 0) or swalt_swing_high (a static 1) (fractions "
               "of VDD, its distance from the rail rounded up to whole percent), as far as that, within the "
               "reduced-swing band" if any(osc_swing(f) for f in oscs) else "")
            + f". Leakage: that state "
            f"alone (its when, and cell_leakage_power); with the enable on the cell oscillates and draws its "
            f"switching current, which is no leakage, and no figure is stated for it here. Input capacitance: the "
            f"charge the input source delivers between the static state and the oscillating state / VDD, rise and "
            f"fall, each state's charge the line through its means over the two halves of the last "
            f"{char.OSC_HOLD_NS * char.OSC_AVG_FRACTION:g} ns x the time scale of a {char.OSC_HOLD_NS:g} ns hold (whole "
            f"periods of the output where it oscillates, so the phase at which an edge ends does not count; a "
            f"constant current through the source is no charge), taken at the edge's end, at input slew "
            f"{char.SLEWS[char.CAP_AT[0]]:g} ns x the time scale and {char.LOAD_FRACTIONS[char.CAP_AT[1]] * char.MAX_CAPACITANCE_PF:g} "
            f"pF on the output.")
    lines = textwrap.wrap(text, 104, initial_indent=" * ", subsequent_indent=" *   ", break_on_hyphens=False)
    return "\n" + "\n".join(lines)


def header(corner, netlists, tm, scale, reduced=(), slow=(), oscs=()):
    model, temp, vdd = CORNERS[corner]
    from rules import Rules
    height = Rules()["cell.height"]
    lo, hi = char.SLEW_LO_PCT, char.SLEW_HI_PCT
    n = len(tm.slews)
    defines = (SWING_DEFINES if reduced or any(osc_swing(f) for f in oscs) else "") + (OSC_DEFINE if oscs else "")
    i1 = _row(tm.slews)
    i2 = _row([f * char.MAX_CAPACITANCE_PF for f in char.LOAD_FRACTIONS])
    return f"""/* SWALT standard cells, corner {corner}: SKY130 {model} models, {temp:g} C, {vdd:g} V.
 * Made by characterisation/char.py (one cell at a time, no cell has code of its own; pins and functions from
 * cells/cells.toml) and libwrite.py, from ngspice runs on the Magic-extracted R+C netlists
 * ({", ".join(netlists)}). Do not edit: regenerate.
 * Operating range: a cell switches at this corner when, along each arc, a DC sweep of the input up and
 *   down and a transient (input edges of the largest slew index) both flip the output the way the function
 *   says, to within {char.SWING * 100:g} % of VDD of each rail. A cell that does not switch carries
 *   dont_use, no timing, and swalt_noswitch: the measured reason.{swing_text(reduced, slow)}{osc_text(oscs)}
{limits_text(corner, scale)}
 * Delays {char.DELAY_PCT:g}-{char.DELAY_PCT:g} %; transitions are the {lo:g}-{hi:g} % times, used as they are
 *   (slew_derate_from_library 1). Every table carries its own indices: slews end at max_transition, loads
 *   at the output pin's max_capacitance ({", ".join(f"{f:g}" for f in char.LOAD_FRACTIONS)} of it). An output
 *   pin's max_capacitance is the default, or lower where its slowest transition would reach max_transition
 *   first (the load where it does, from loads {" and ".join(f"{f * char.MAX_CAPACITANCE_PF:g}" for f in char.LIMIT_PROBE)} pF, cut to {char.LIMIT_DIGITS} digits).
 * Input capacitance: charge from the input source / VDD over a full input rise and fall at the pin's
 *   smallest load: along the pin's first arc at input slew {tm.slews[char.CAP_AT[0]]:g} ns; for a cell that does not
 *   switch, at input slew {tm.slews[-1]:g} ns (the operating range's edges), with the other inputs at 0 and the
 *   output starting in the level the function gives there.
 * Leakage per state, supply side. Where a cell holds both output levels at an input state (a Schmitt
 *   trigger whose window is wider than the supply), one state per output level, the output named in when.
 * Area = width (FIXED_BBOX) x {height:g} um.
 * Internal power (rise_power / fall_power: energy per output transition, pJ = pF x V^2):
 *   E_supply = VDD x the time integral of the current drawn from VPWR and VPB (not from the input source)
 *   over the edge window: the input ramp plus {tm.hold:g} ns (swalt_edge_hold_ns), after which the output is within
 *   {char.SETTLE_FRAC * 100:g} % of VDD of its DC level (the operating point of the state after the edge). value = E_supply - the static power of the input state before
 *   the edge x the time to the input's 50 % point - that of the state after it x the rest of the window
 *   - C x VDD^2 / 2, C = the load index. C x VDD^2 / 2 comes off EACH edge, as in the
 *   sky130_fd_sc_* libraries, so fall_power goes negative (about -C x VDD^2 / 2) at large loads.
 *   The window is part of the figure's definition: an inner node that a pass device leaves slowly (the
 *   stack node of nor2 after A rises) still draws charge, decaying as 1/t, when the output has settled.
 */
library (swalt_{corner}) {{
  delay_model : table_lookup;
  technology (cmos);
  revision : 1.0;
  define (swalt_noswitch, cell, string);{defines}
  define (swalt_edge_hold_ns, library, float);
  swalt_edge_hold_ns : {tm.hold:g};
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : {temp:g};
  nom_voltage : {vdd:g};
  operating_conditions ({corner}) {{
    process : 1;
    temperature : {temp:g};
    voltage : {vdd:g};
    tree_type : balanced_tree;
  }}
  default_operating_conditions : {corner};
  voltage_map (VPWR, {vdd:g});
  voltage_map (VGND, 0);
  voltage_map (VPB, {vdd:g});
  voltage_map (VNB, 0);
  input_threshold_pct_rise : {char.DELAY_PCT:g};
  input_threshold_pct_fall : {char.DELAY_PCT:g};
  output_threshold_pct_rise : {char.DELAY_PCT:g};
  output_threshold_pct_fall : {char.DELAY_PCT:g};
  slew_lower_threshold_pct_rise : {lo:g};
  slew_upper_threshold_pct_rise : {hi:g};
  slew_lower_threshold_pct_fall : {lo:g};
  slew_upper_threshold_pct_fall : {hi:g};
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_fanout_load : 1;
  default_max_transition : {tm.max_transition:g};
  default_max_capacitance : {char.MAX_CAPACITANCE_PF:g};
  default_max_fanout : {char.MAX_FANOUT:g};
  lu_table_template (del_{n}x{n}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ({i1});
    index_2 ({i2});
  }}
  power_lut_template (pwr_{n}x{n}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ({i1});
    index_2 ({i2});
  }}
"""


# The stated swing of a reduced-swing output pin (char.stated_swing), declared where a file uses it
SWING_ATTRS = ("swalt_swing_low", "swalt_swing_high")
SWING_DEFINES = "".join(f"\n  define ({a}, pin, float);" for a in SWING_ATTRS)


OSC_DEFINE = "\n  define (swalt_static, cell, string);"


def osc_swing(f):
    """(attribute, fraction) an oscillator's output states for its static level, or None at full swing."""
    if f["static_swing"] is None:
        return None
    o = f["outputs"][0]
    return SWING_ATTRS[f["static_output"][o]], f["static_swing"]


def osc_cell(f, height, tm):
    """An oscillator: area, dont_use with its reason, the static state (swalt_static) and its leakage, the
    inputs' capacitance, the output with no function and no timing."""
    o = f["outputs"][0]
    lvl = f["static_output"][o]
    static = f["static_when"] + ("&" if f["static_when"] else "") + (o if lvl else f"!{o}")
    leak = f["leakage"]
    if list(leak) != [f["static_when"]]:
        raise CharError(f"{f['cell']}: leakage of {list(leak)}, an oscillator states its static state's alone")
    L = [f"  cell ({f['cell']}) {{",
         f"    /* an oscillator: {f['enable']} = {1 - f['static'][f['enable']]} starts it and {o} is an unclocked source, "
         f"no function and no timing arcs (make oscillators gives its frequency); at {f['static_when']} it holds "
         f"still, {o} = {lvl}. Leakage: that state alone; oscillating it draws its switching current, no leakage. */",
         f"    area : {_fmt(f['width_um'] * height)};", f"    cell_footprint : \"{f['footprint']}\";",
         "    dont_use : true;", f"    swalt_noswitch : \"{f['reason']}\";", f"    swalt_static : \"{static}\";",
         f"    cell_leakage_power : {_fmt(leak[f['static_when']])};", "    leakage_power () {",
         f"      when : \"{f['static_when']}\";", f"      value : {_fmt(leak[f['static_when']])};",
         "      related_pg_pin : VPWR;", "    }", _pg_pins(f["pg"])]
    L += _input_pins(f, tm)
    L += [f"    pin ({o}) {{", f"      /* an unclocked source: no function, no timing arcs */", "      direction : output;",
          "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
    sw = osc_swing(f)
    if sw:
        L.append(f"      {sw[0]} : {sw[1]:g};")
    L += ["    }", "  }"]
    return "\n".join(L)


def reduced_pins(f):
    """[(cell, pin, low, high)] of a fragment's outputs that state a reduced swing."""
    return [(f["cell"], o, *f["stated_swing"][o]) for o in f["outputs"] if o in f["stated_swing"]]


def logic_cell(f, height, tm):
    n = len(f["slews"])
    L = []
    L.append(f"  cell ({f['cell']}) {{")
    if not f["switches"]:
        L.append(f"    /* does not switch at {f['corner']}: {f['reason']} */")
    L.append(f"    area : {_fmt(f['width_um'] * height)};")
    L.append(f"    cell_footprint : \"{f['footprint']}\";")
    if not f["switches"]:
        L.append("    dont_use : true;")
        L.append(f"    swalt_noswitch : \"{f['reason']}\";")
    leak = f["leakage"]
    L.append(f"    cell_leakage_power : {_fmt(sum(leak.values()) / len(leak))};")
    for when, v in leak.items():
        L.append("    leakage_power () {")
        L.append(f"      when : \"{when}\";")
        L.append(f"      value : {_fmt(v)};")
        L.append("      related_pg_pin : VPWR;")
        L.append("    }")
    L.append(_pg_pins(f["pg"]))
    L += _input_pins(f, tm)
    for o in f["outputs"]:
        L += [f"    pin ({o}) {{", "      direction : output;", f"      function : \"{f['functions'][o]}\";",
              "      related_power_pin : VPWR;", "      related_ground_pin : VGND;",
              f"      max_capacitance : {_fmt(f['limits'][o])};", f"      max_transition : {tm.max_transition:g};"]
        if o in f["stated_swing"]:
            L += [f"      {a} : {v:g};" for a, v in zip(SWING_ATTRS, f["stated_swing"][o])]
        loads = f["loads"][o]
        for t in [t for t in f["timing"] if t["out"] == o]:
            L += ["      timing () {", f"        related_pin : \"{t['rel']}\";",
                  f"        timing_sense : {t['sense']};", "        timing_type : combinational;"]
            if t["when"]:
                L += [f"        when : \"{t['when']}\";", f"        sdf_cond : \"{t['when']}\";"]
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L.append(_table(k, f"del_{n}x{n}", f["slews"], loads, t["tables"][k], "        "))
            L.append("      }")
            L += ["      internal_power () {", f"        related_pin : \"{t['rel']}\";"]
            if t["when"]:
                L.append(f"        when : \"{t['when']}\";")
            L.append("        related_pg_pin : VPWR;")
            for k in ("rise_power", "fall_power"):
                L.append(_table(k, f"pwr_{n}x{n}", f["slews"], loads, t["power"][k], "        "))
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return "\n".join(L)


def plain_cell(cell, width, height):
    """A cell with no logic (the tap): area and power pins."""
    return "\n".join([f"  cell ({cell.name}) {{", f"    /* {cell.notes} */",
                      f"    area : {_fmt(width * height)};", f"    cell_footprint : \"{cell.footprint}\";",
                      "    dont_touch : true;", "    dont_use : true;", _pg_pins(cell.pg), "  }"])


def liberty(corner, fragdir, magdir, scale_path):
    from rules import Rules
    height = Rules()["cell.height"]
    table = celltable.load()
    tm = char.Times(read_scale(scale_path, corner))
    scale = json.loads(pathlib.Path(scale_path).read_text())
    frags, body, netlists, inputs, reduced, slow, oscs = {}, [], [], [pathlib.Path(scale_path)], [], [], []
    for name, cell in table.items():
        if cell.oscillator:
            path = pathlib.Path(fragdir) / f"{name}.json"
            if not path.exists():
                raise CharError(f"{path} missing: characterise {name} at {corner} first (char.py)")
            f = json.loads(path.read_text())
            if f["corner"] != corner or f["cell"] != name or f.get("kind") != "oscillator":
                raise CharError(f"{path} holds {f['cell']} at {f['corner']}, not the oscillator {name} at {corner}")
            if f.get("time_scale") != tm.scale:
                raise CharError(f"{path} was characterised at time scale {f.get('time_scale')}, the corner's is "
                                f"{tm.scale:g} ({scale_path}): characterise it again")
            want = dict(static=cell.static, static_output=cell.static_output, inputs=cell.inputs,
                        outputs=cell.outputs, enable=cell.enable)
            if {k: f.get(k) for k in want} != want:
                raise CharError(f"{path}: {name} was characterised with another static state or pins than "
                                f"{celltable.TABLE} gives: characterise it again")
            oscs.append(f)
            inputs.append(path)
            netlists.append(f["netlist"])
            body.append(osc_cell(f, height, tm))
        elif cell.logic:
            path = pathlib.Path(fragdir) / f"{name}.json"
            if not path.exists():
                raise CharError(f"{path} missing: characterise {name} at {corner} first (char.py)")
            f = json.loads(path.read_text())
            if f["corner"] != corner or f["cell"] != name:
                raise CharError(f"{path} holds {f['cell']} at {f['corner']}")
            if f.get("time_scale") != tm.scale:
                raise CharError(f"{path} was characterised at time scale {f.get('time_scale')}, the corner's is "
                                f"{tm.scale:g} ({scale_path}): characterise it again")
            if "stated_swing" not in f or "too_slow" not in f:
                raise CharError(f"{path} was characterised before outputs stated their swing: characterise it again")
            if not f["switches"] and f["stated_swing"]:
                raise CharError(f"{path}: {name} does not switch, yet states a swing")
            frags[name] = f
            inputs.append(path)
            netlists.append(f["netlist"])
            reduced += reduced_pins(f)
            slow += [name] if f["too_slow"] else []
            body.append(logic_cell(f, height, tm))
        else:
            body.append(plain_cell(cell, cell_width(magdir, name), height))
            inputs.append(pathlib.Path(magdir) / f"{name}.mag")
    return header(corner, netlists, tm, scale, reduced, slow, oscs) + "\n".join(body) + "\n}\n", frags, inputs, oscs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--fragments", required=True)
    ap.add_argument("--magdir", required=True)
    ap.add_argument("--timescale", required=True, help="the corner's time scale (timescale.py's JSON)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--record", help="record item (record/record.py) of step `lib`")
    a = ap.parse_args()
    t0 = time.time()
    out = pathlib.Path(a.out)
    try:
        text, frags, inputs, oscs = liberty(a.corner, a.fragments, a.magdir, a.timescale)
    except (CharError, celltable.TableError) as e:
        out.unlink(missing_ok=True)
        sys.exit(f"libwrite: {a.corner}: {e}")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    if a.record:
        import recorded
        sw = {n: f["switches"] for n, f in frags.items()}
        recorded.write("lib", a.record, "pass", {"cells": len(frags) + len(oscs) + 1, "timed": sum(sw.values()),
                                                "not_switching": len(sw) - sum(sw.values()), "oscillators": len(oscs)},
                       inputs + [celltable.TABLE], [out],
                       {"corner": a.corner, "switches": sw,
                        "reasons": {n: f["reason"] for n, f in frags.items() if not f["switches"]},
                        "swing": {n: f["stated_swing"] for n, f in frags.items() if f["stated_swing"]},
                        "limits": {n: f["limits"] for n, f in frags.items()},
                        "seconds": {n: f["seconds"] for n, f in frags.items()},
                        "oscillators": {f["cell"]: {"static_when": f["static_when"], "static_level": f["static_level"],
                                                    "static_swing": f["static_swing"], "leakage": f["leakage"],
                                                    "caps": f["caps"], "seconds": f["seconds"]} for f in oscs}},
                       started=t0)
    print(f"libwrite: wrote {out}")


if __name__ == "__main__":
    main()
