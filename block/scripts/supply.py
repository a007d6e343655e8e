#!/usr/bin/env python3
"""The block's two supplies in ngspice: VDD_DUT apart from VPWR, and the DUTs switching on VDD_DUT.

Extraction: Magic reads the routed, merged GDS and extracts the whole block flat with its parasitic
  capacitance (ext2spice hierarchy off, cthresh 0) as one .subckt with the top's ports. Magic must
  finish its script, write the netlist, and report no error (a GDS layer it does not know is one) and
  no two ports shorted; the ports must hold VDD_DUT, VPWR, VGND and every pin the bench drives or reads.
  Magic gives a node's junction area to one device on it and 0 to the others; a 0 is harmless only
  where the terminal sits on the device's own bulk (no junction bias, no junction current), so any
  other zero-area terminal fails the extraction. --netlist reads an extraction made earlier (the make
  step's, for cases that change only the netlist) instead of running Magic.
Corner: the Liberty file given (--lib, the 60 mV corner tt_025C_0v06) names the corner: its VDD
  (VDD_DUT), temperature and model section (`.lib <kit>/combined/sky130.lib.spice tt`). VPWR is the
  logic region's supply at the block's tt corner, 1.8 V.
Bench 1, separation: VGND = 0, VDD_DUT = 60 mV, `in` held at 0, every DUT input held low, then high;
  VPWR at 60 mV, then 1.8 V. The current between the supplies is the change of I(VDD_DUT) when VPWR
  goes from 60 mV to 1.8 V with everything else held; it must stay below BOUND_A (its reason below)
  in both input states. I(VPWR) and I(VDD_DUT) at each operating point are reported.
Bench 2, switching: VPWR = 1.8 V, each DUT input ramps 0 -> 60 mV -> 0 (hold, ramp, hold, ramp, hold;
  RAMP_FACTOR and the hold below). A DUT is judged where the Liberty times it at this corner (not
  dont_use): its output starts at its input-low level, goes past its high level and back below its
  low level (an inverter the other way round), each in its own window, the levels being the pin's
  stated swing (swalt_swing_low/high) or, for a pin without them, 10 % of VDD from each rail (the
  library's operating range). A DUT whose cell is dont_use here (st6 at 60 mV: its transition passes
  max_transition, so the library times it not at all and states no swing for it) is measured and
  reported with the library's reason, not judged.
Independent confirmation of the separation: KLayout's connectivity of the GDS's conducting layers
  (nwell, taps, diffusion cut by poly, poly, li1 .. met5 and their contacts and vias) puts the labels
  VDD_DUT, VPWR and VGND on three different nets. It reads the GDS, not Magic's extraction.
Pass only when the extraction ran (or --netlist was read whole), both benches ran to their end
(ngspice exit 0, no error line, both end markers, every measurement present), the supply current is
below the bound in both input states, every judged DUT switches, and KLayout finds three nets.
Prints KEY=VALUE lines; exit 1 unless it passes. --record STEP ITEM writes the record (blockrec.py).
"""
import argparse
import math
import pathlib
import re
import string
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "characterisation"))
sys.path.insert(0, str(HERE))
import blockrec  # noqa: E402
import common  # noqa: E402  (corner table, solver settings shared with the Liberty's own runs)
import libparse  # noqa: E402
import models  # noqa: E402  (the files `.lib ... tt` reads, for the record)

TEMPLATE = HERE / "supply_bench.sp"
SUPPLIES = ("VDD_DUT", "VPWR", "VGND")
# The logic region's supply: VPWR at the block's tt corner, the one the logic chain is timed at.
VPWR_CORNER = "tt_025C_1v80"
# The bound on the current between the supplies. At 60 mV the smallest static current a timed DUT
# draws is swalt_inv_1's with A high: 3.27e-7 nW / 0.06 V = 5.4 fA (swalt_tt_025C_0v06.lib). A leak
# of a tenth of that would move no DUT's supply current reading by more than 10 %: 0.5 fA, which a
# path of 1.74 V / 0.5 fA = 3.5e15 ohm or less between VPWR and VDD_DUT would pass. The script checks
# this reason against the Liberty it reads (BOUND_SHARE) and fails if the bound no longer meets it.
BOUND_A = 0.5e-15
BOUND_SHARE = 0.1
# Input ramp time = RAMP_FACTOR x the longest max_transition of the DUT input pins (7.5e8 ns at
# 60 mV): the DUTs' delays there are at most about one max_transition, so the output lags the input
# by about 1/RAMP_FACTOR of a ramp, 1 % of VDD in the input level it crosses at.
RAMP_FACTOR = 100
# Points per ramp (the time step's ceiling): the crossing's input level to 0.1 % of VDD.
STEPS_PER_RAMP = 1000
# How far past VDD_DUT's rails a DUT's settled output may lie: 1 % of VDD (a DC level of a gate on
# VDD_DUT stays within its rails; one fed from VPWR would be 30 times VDD).
RAIL_MARGIN = 0.01
# A pin without stated swing reaches 10 % of VDD from each rail (the Liberty's operating range).
FULL_SWING = (0.10, 0.90)
MAGIC_DONE = "SWALT_EXTRACT_DONE"
MARKERS = ("SWALT_SEPARATION_DONE", "SWALT_SWITCHING_DONE")


class Fail(Exception):
    """A check that could not be made: it fails, naming why."""


# ---------------------------------------------------------------- inputs: Liberty and RTL
def corner_of(lib_path):
    """(corner, model section, temperature C, VDD V, {cell: facts}, edge hold s) from the Liberty."""
    try:
        lib = libparse.load(lib_path)
    except (OSError, ValueError, IndexError) as e:
        raise Fail(f"Liberty {lib_path}: {e}") from None
    if not lib.groups or lib.groups[0].kind != "library":
        raise Fail(f"Liberty {lib_path}: no library group")
    g = lib.groups[0]
    name = g.args[0] if g.args else ""
    corner = name.removeprefix("swalt_")
    if corner not in common.CORNERS:
        raise Fail(f"Liberty {lib_path}: library {name!r} is no corner of characterisation/common.py")
    section, temp, vdd = common.CORNERS[corner]
    try:
        # times (max_transition, the edge hold) are read in ns, leakage in nW
        units = (g.attr("time_unit"), g.attr("leakage_power_unit"), g.attr("voltage_unit"))
        if units != ("1ns", "1nW", "1V"):
            raise Fail(f"Liberty {lib_path}: units {units}, not ('1ns', '1nW', '1V')")
        if not (math.isclose(float(g.attr("nom_voltage")), vdd) and math.isclose(float(g.attr("nom_temperature")), temp)):
            raise Fail(f"Liberty {lib_path}: nom_voltage/nom_temperature differ from corner {corner}")
        hold = float(g.attr("swalt_edge_hold_ns")) * 1e-9
        default_tr = float(g.attr("default_max_transition"))
    except (KeyError, ValueError) as e:
        raise Fail(f"Liberty {lib_path}: {e}") from None
    cells = {}
    for c in g.find("cell"):
        facts = {"dont_use": any(n == "dont_use" and v == "true" for n, v in c.attrs),
                 "reason": next((v for n, v in c.attrs if n == "swalt_noswitch"), ""),
                 "leak_w": [float(lp.attr("value")) * 1e-9 for lp in c.find("leakage_power")],
                 "inputs": {}, "outputs": {}}
        for p in c.find("pin"):
            attrs = dict(p.attrs)
            if attrs.get("direction") == "input":
                facts["inputs"][p.args[0]] = float(attrs.get("max_transition", default_tr)) * 1e-9
            elif attrs.get("direction") == "output":
                lo, hi = attrs.get("swalt_swing_low"), attrs.get("swalt_swing_high")
                facts["outputs"][p.args[0]] = {
                    "function": attrs.get("function", ""),
                    "swing": (float(lo), float(hi)) if lo is not None and hi is not None else FULL_SWING,
                    "stated": lo is not None and hi is not None}
        cells[c.args[0]] = facts
    return corner, section, temp, vdd, cells, hold


def duts_of(rtl, names, cells):
    """[{inst, cell, in_pin, in_net, out_pin, out_net, sense, ...}] of the DUT instances named."""
    try:
        text = pathlib.Path(rtl).read_text()
    except OSError as e:
        raise Fail(f"RTL {rtl}: {e}") from None
    text = re.sub(r"//.*", "", text)
    out = []
    for name in names:
        m = re.findall(rf"\b(\w+)\s+{re.escape(name)}\s*\(([^;]*)\)\s*;", text)
        if len(m) != 1:
            raise Fail(f"RTL {rtl}: instance {name} found {len(m)} times")
        cell, body = m[0]
        conn = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", body))
        facts = cells.get(cell)
        if facts is None:
            raise Fail(f"{name}: cell {cell} is not in the Liberty")
        if len(facts["inputs"]) != 1 or len(facts["outputs"]) != 1:
            raise Fail(f"{name}: {cell} is not a one-input, one-output cell")
        (in_pin, in_tr), = facts["inputs"].items()
        (out_pin, o), = facts["outputs"].items()
        sense = {in_pin: +1, f"!{in_pin}": -1, f"!({in_pin})": -1}.get(o["function"].replace(" ", ""))
        if sense is None:
            raise Fail(f"{name}: {cell} {out_pin} = {o['function']!r}, neither {in_pin} nor !{in_pin}")
        if in_pin not in conn or out_pin not in conn:
            raise Fail(f"RTL {rtl}: {name} does not connect {in_pin} and {out_pin}")
        out.append({"inst": name, "tag": name.removeprefix("dut_"), "cell": cell, "in_pin": in_pin,
                    "in_net": conn[in_pin], "out_pin": out_pin, "out_net": conn[out_pin], "sense": sense,
                    "max_transition": in_tr, "swing": o["swing"], "stated_swing": o["stated"],
                    "judged": not facts["dont_use"], "reason": facts["reason"], "leak_w": facts["leak_w"]})
    return out


# ---------------------------------------------------------------- extraction
def extract(a, work):
    """Magic's flat extraction of the GDS; returns the netlist."""
    ext = work / "ext"
    ext.mkdir(parents=True, exist_ok=True)
    for f in ext.glob("*.ext"):
        f.unlink()
    spice = work / f"{a.top}.flat.spice"
    spice.unlink(missing_ok=True)
    if not pathlib.Path(a.gds).is_file():
        raise Fail(f"no GDS {a.gds}")
    tcl = work / "extract.tcl"
    tcl.write_text(f"""
gds read {{{pathlib.Path(a.gds).resolve()}}}
load {a.top}
select top cell
extract path {{{ext}}}
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -p {{{ext}}} -o {{{spice}}}
puts "{MAGIC_DONE}"
quit -noprompt
""")
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", a.magicrc, str(tcl)], cwd=work,
                           capture_output=True, text=True)
    except OSError as e:
        raise Fail(f"magic: {e}") from None
    log = p.stdout + p.stderr
    (work / "extract.log").write_text(log)
    where = f"; see {work / 'extract.log'}"
    if p.returncode != 0 or MAGIC_DONE not in p.stdout:
        raise Fail(f"magic stopped (exit {p.returncode}){where}")
    shorted = re.findall(r"Ports \"(\S+)\" and \"(\S+)\" are electrically shorted", log)
    if shorted:
        raise Fail("Magic: ports shorted in the layout: " + ", ".join(sorted({f"{x}-{y}" for x, y in shorted})) + where)
    errors = [l for l in log.splitlines() if re.search(r"\berror\b", l, re.I)]
    if errors:
        raise Fail(f"Magic: {errors[0].strip()}{where}")
    if re.search(rf"(couldn't be read|No such file|Cell {re.escape(a.top)} .*not found)", log):
        raise Fail(f"Magic could not read {a.top} from {a.gds}{where}")
    if not spice.is_file():
        raise Fail(f"Magic wrote no netlist{where}")
    return spice


def read_netlist(path, top):
    """(ports, devices, caps) of the flat .subckt `top`: devices as (name, nets, params)."""
    try:
        raw = pathlib.Path(path).read_text()
    except OSError as e:
        raise Fail(f"netlist {path}: {e}") from None
    lines = []
    for l in raw.splitlines():
        if l.startswith("+") and lines:
            lines[-1] += " " + l[1:]
        else:
            lines.append(l)
    heads = [k for k, l in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(top)}\s", l, re.I)]
    if len(heads) != 1:
        raise Fail(f"netlist {path}: .subckt {top} found {len(heads)} times")
    ends = [k for k in range(heads[0] + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)]
    if not ends:
        raise Fail(f"netlist {path}: .subckt {top} has no .ends")
    body = lines[heads[0] + 1:ends[0]]
    ports = lines[heads[0]].split()[2:]
    if len(set(ports)) != len(ports):
        raise Fail(f"netlist {path}: a port named twice")
    devices, caps = [], []
    for l in body:
        t = l.split()
        if not t or t[0].startswith("*"):
            continue
        if re.match(r"\.subckt\b", l, re.I):
            raise Fail(f"netlist {path}: a subcircuit inside {top}: not a flat extraction")
        if t[0][0] in "Xx" and len(t) >= 6 and t[5].startswith("sky130_fd_pr__"):
            devices.append((t[0], t[1:5], t[5], dict(kv.split("=", 1) for kv in t[6:] if "=" in kv)))
        elif t[0][0] in "Cc" and len(t) == 4:
            caps.append((t[1], t[2], t[3]))
    return ports, devices, caps


def cap_fF(v):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise Fail(f"capacitor value {v!r} not read")
    scale = {"": 1e15, "f": 1, "a": 1e-3, "p": 1e3, "n": 1e6}.get(m.group(2).lower())
    if scale is None:
        raise Fail(f"capacitor value {v!r} not read")
    return float(m.group(1)) * scale


def check_netlist(ports, devices, caps, need):
    """Problems of the extraction for this bench ([] when none)."""
    bad = [f"no port {p}" for p in need if p not in ports]
    if not devices:
        bad.append("no device")
    for name, (d, g, s, b), model, par in devices:
        for term, net, area, perim in (("drain", d, "ad", "pd"), ("source", s, "as", "ps")):
            try:
                zero = float(par.get(area, "0")) == 0 or float(par.get(perim, "0")) == 0
            except ValueError:
                bad.append(f"{name}: {area}/{perim} not read")
                continue
            if zero and net != b:
                bad.append(f"{name} {model}: {term} on {net} has no junction area (bulk {b})")
    for c in caps:
        cap_fF(c[2])
    return bad


# ---------------------------------------------------------------- independent: KLayout connectivity
# sky130 GDS layers: drawing (20, 44 for cuts) and the flow's pin shapes (16) conduct alike.
KL_LAYERS = {"nwell": [(64, 20)], "diff": [(65, 20)], "tap": [(65, 44)], "poly": [(66, 20), (66, 16)],
             "licon": [(66, 44)], "li1": [(67, 20), (67, 16)], "mcon": [(67, 44)],
             "met1": [(68, 20), (68, 16)], "via": [(68, 44)], "met2": [(69, 20), (69, 16)], "via2": [(69, 44)],
             "met3": [(70, 20), (70, 16)], "via3": [(70, 44)], "met4": [(71, 20), (71, 16)], "via4": [(71, 44)],
             "met5": [(72, 20), (72, 16)]}
KL_STACK = ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
# A text on x/5 (label) or x/16 (pin) names the conductor of layer x.
LABEL_DATATYPES = (5, 16)
LABEL_CONDUCTOR = {66: "poly", 67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}


def klayout_supplies(gds, top, names=SUPPLIES):
    """{supply: net id} from KLayout's connectivity; raises Fail when a label is missing or on nothing."""
    try:
        import klayout.db as db
    except ImportError as e:
        raise Fail(f"klayout: {e}") from None
    if not pathlib.Path(gds).is_file():
        raise Fail(f"no GDS {gds}")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise Fail(f"{gds} not read: {str(e).splitlines()[0]}") from None
    cell = ly.cell(top)
    if cell is None:
        raise Fail(f"{gds}: no cell {top}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    reg = {}
    for name, lds in KL_LAYERS.items():
        parts = [l2n.make_polygon_layer(li, f"{name}_{dt}") for li, dt in
                 ((ly.find_layer(num, dt), dt) for num, dt in lds) if li is not None]
        if not parts:   # a layer the GDS does not have: an empty one, so every connection still stands
            parts = [l2n.make_polygon_layer(ly.layer(), f"{name}_none")]
        r = parts[0]
        if len(parts) > 1:
            for q in parts[1:]:
                r = r + q
            l2n.register(r, name)
        reg[name] = r
    sd = reg["diff"] - reg["poly"]
    l2n.register(sd, "sd")
    for r in (*reg.values(), sd):
        l2n.connect(r)
    pairs = [("nwell", "tap"), ("tap", "licon"), ("sd", "licon"), ("poly", "licon"), ("licon", "li1")]
    pairs += list(zip(KL_STACK, KL_STACK[1:]))
    for x, y in pairs:
        l2n.connect(sd if x == "sd" else reg[x], reg[y])
    l2n.extract_netlist()
    found = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype not in LABEL_DATATYPES or info.layer not in LABEL_CONDUCTOR:
            continue
        for s in cell.shapes(li).each():
            if s.is_text() and s.text_string in names:
                found.setdefault(s.text_string, []).append((LABEL_CONDUCTOR[info.layer], s.text_pos))
    nets = {}
    for n in names:
        if n not in found:
            raise Fail(f"klayout: no label {n} in {top}")
        ids = set()
        for layer, pos in found[n]:
            net = l2n.probe_net(reg[layer], pos)
            if net is None:
                raise Fail(f"klayout: label {n} at {pos} is on no {layer} shape")
            ids.add(net.cluster_id)
        if len(ids) != 1:
            raise Fail(f"klayout: the labels {n} sit on {len(ids)} different nets")
        nets[n] = ids.pop()
    return nets


# ---------------------------------------------------------------- the bench
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def num(x):
    """A number as ngspice reads it: plain, in seconds or volts (no scale suffix after an exponent)."""
    return f"{x:.9g}"


def deck(top, ports, netlist, duts, corner, section, temp, vdd, vpwr, hold, ramp, held):
    """(deck text, [measurement names], timing)."""
    t1 = hold                       # input starts rising
    t2 = t1 + ramp                  # input high
    t3 = t2 + hold                  # input starts falling
    t4 = t3 + ramp                  # input low
    t5 = t4 + hold                  # end
    pwl = f"pwl(0 0 {num(t1)} 0 {num(t2)} {vdd} {num(t3)} {vdd} {num(t4)} 0 {num(t5)} 0)"
    inputs = [d["in_net"] for d in duts]
    src = lambda n: f"v{n}".lower()
    input_sources = "\n".join(f"V{n} {n} 0 dc 0 {pwl}" for n in inputs)
    held_sources = "\n".join(f"V{n} {n} 0 0" for n in held)
    want, sep = [], []
    # one DC sweep of VPWR a state: both operating points in one plot, the difference taken there
    for state, level in (("lo", 0), ("hi", vdd)):
        sep += [f"alter {src(n)} dc={level}" for n in inputs]
        sep.append(f"dc vvpwr {num(vdd)} {num(vpwr)} {num(vpwr - vdd)}")
        for k, vp_name in enumerate(("vlo", "vhi")):
            sep += [f"let sep_{state}_{vp_name}_idut = -i(vvdd_dut)[{k}]",
                    f"let sep_{state}_{vp_name}_ipwr = -i(vvpwr)[{k}]",
                    f"let sep_{state}_{vp_name}_vpwr = v(vpwr)[{k}]"]
        sep.append(f"let sep_{state}_delta = sep_{state}_vhi_idut - sep_{state}_vlo_idut")
        for k in ("vlo_vpwr", "vlo_idut", "vlo_ipwr", "vhi_vpwr", "vhi_idut", "vhi_ipwr", "delta"):
            sep.append(f'echo "sep_{state}_{k} = $&sep_{state}_{k}"')
            want.append(f"sep_{state}_{k}")
    sw = []
    half = vdd / 2
    for d in duts:
        o, i, tg = d["out_net"], d["in_net"], d["tag"]
        first, second = ("rise", "fall") if d["sense"] > 0 else ("fall", "rise")
        sw += [f"meas tran {tg}_v0 find v({o}) at={num(t1)}",
               f"meas tran {tg}_v1 find v({o}) at={num(t3)}",
               f"meas tran {tg}_v2 find v({o}) at={num(t5)}",
               f"meas tran {tg}_t1 when v({o})={num(half)} {first}=1",
               f"meas tran {tg}_in1 find v({i}) when v({o})={num(half)} {first}=1",
               f"meas tran {tg}_t2 when v({o})={num(half)} {second}=1",
               f"meas tran {tg}_in2 find v({i}) when v({o})={num(half)} {second}=1"]
        want += [f"{tg}_{k}" for k in ("v0", "v1", "v2", "t1", "in1", "t2", "in2")]
    tstep = ramp / STEPS_PER_RAMP
    text = string.Template(TEMPLATE.read_text()).substitute(
        top=top, corner=corner, vdd=num(vdd), vpwr=num(vpwr), half=num(half), hold=num(hold), ramp=num(ramp),
        held=", ".join(held) or "nothing", kit_lib=models.kit_lib(), section=section,
        netlist=pathlib.Path(netlist).resolve(), temp=num(temp), op_options=common.OPTIONS_LEAK,
        tran_options=common.OPTIONS_LOW_TRAN, ports=" ".join(ports), held_sources=held_sources,
        input_sources=input_sources, separation="\n".join(sep),
        inputs_low="\n".join(f"alter {src(n)} dc=0" for n in inputs),
        tstep=num(tstep), tstop=num(t5), switching="\n".join(sw))
    return text, want, {"t1": t1, "t2": t2, "t3": t3, "t4": t4, "t5": t5}


def run_bench(rundir, text, want):
    """ngspice on the deck, one thread: ({name: value}, [problems]). A problem is a non-zero exit, an
    error line (but an operating point that gmin stepping's next method recovered), a missing end
    marker or a missing measurement."""
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(common.SPICEINIT)
    (rundir / "deck.sp").write_text(text)
    try:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, capture_output=True, text=True)
    except OSError as e:
        return {}, [f"ngspice: {e}"]
    out = p.stdout + "\n" + p.stderr
    (rundir / "ngspice.out").write_text(out)
    problems = [] if p.returncode == 0 else [f"ngspice exit {p.returncode}"]
    lines = out.splitlines()
    problems += [l.strip() for k, l in enumerate(lines) if re.search(r"\berror\b|failed", l, re.I)
                 and "no error" not in l.lower() and not common.recovered(lines, k)]
    problems += [f"{m} not reached" for m in MARKERS if not re.search(rf"^{m}$", out, re.M)]
    got = {m.group(1).lower(): float(m.group(2))
           for m in re.finditer(rf"^\s*([a-z_]\w*)\s*=\s*({_NUM})\s*$", out, re.M | re.I)}
    missing = [w for w in want if w not in got]
    if missing:
        problems.append(f"{len(missing)} measurement(s) missing: {', '.join(missing[:6])}")
    return got, problems


def judge_dut(d, got, vdd, t):
    """(switches, why) of one DUT from its measurements (a missing one is a reason it does not)."""
    tg = d["tag"]
    lo, hi = d["swing"][0] * vdd, d["swing"][1] * vdd
    v0, v1, v2 = (got.get(f"{tg}_{k}") for k in ("v0", "v1", "v2"))
    why = []
    if d["sense"] > 0:
        want = [("start", v0, "<=", lo), ("input high", v1, ">=", hi), ("end", v2, "<=", lo)]
    else:
        want = [("start", v0, ">=", hi), ("input high", v1, "<=", lo), ("end", v2, ">=", hi)]
    for where, v, op, lim in want:
        if v is None:
            why.append(f"{where}: level not measured")
        elif not (v <= lim if op == "<=" else v >= lim):
            why.append(f"{where}: {v * 1e3:.3f} mV, not {op} {lim * 1e3:.3f} mV")
    # A settled level outside VDD_DUT's rails is driven from elsewhere (a DUT on VPWR reaches 1.8 V).
    for where, v, _, _ in want:
        if v is not None and not -RAIL_MARGIN * vdd <= v <= (1 + RAIL_MARGIN) * vdd:
            why.append(f"{where}: {v * 1e3:.3f} mV, outside VDD_DUT's rails (0..{vdd * 1e3:g} mV)")
    for k, what, start, end in (("t1", "first", t["t1"], t["t3"]), ("t2", "second", t["t3"], t["t5"])):
        x = got.get(f"{tg}_{k}")
        if x is None:
            why.append(f"no {what} crossing of VDD/2 measured")
        elif not start < x < end:
            why.append(f"{what} crossing at {x:.4g} s, outside {start:.4g}..{end:.4g} s (its input's "
                       f"{'rise and hold' if k == 't1' else 'fall and hold'})")
    return not why, "; ".join(why) or "switches"


# ---------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True, help="routed, merged GDS (extracted unless --netlist)")
    ap.add_argument("--top", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--magicrc", required=True)
    ap.add_argument("--lib", required=True, help="Liberty of the DUT corner (60 mV)")
    ap.add_argument("--rtl", required=True, help="the block's Verilog (DUT cells and their pin nets)")
    ap.add_argument("--dut", nargs="+", required=True, help="DUT instance names")
    ap.add_argument("--held", nargs="*", default=["in"], help="logic inputs held at 0")
    ap.add_argument("--netlist", help="a flat extraction of --gds made earlier (Magic does not run)")
    blockrec.add_args(ap)
    a = ap.parse_args()
    work = pathlib.Path(a.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    lines, counts, data, problems = [], {}, {"problems": []}, []
    inputs = [a.gds, a.magicrc, a.lib, a.rtl, TEMPLATE] + ([a.netlist] if a.netlist else [])
    outputs = []
    ok = False
    try:
        corner, section, temp, vdd, cells, hold = corner_of(a.lib)
        duts = duts_of(a.rtl, a.dut, cells)
        vpwr = common.CORNERS[VPWR_CORNER][2]
        try:
            lib_section = models.section(section)
            inputs += [models.kit_lib(), *models.definitions(lib_section[1] + lib_section[2])[1]]
        except models.ModelError as e:
            raise Fail(str(e)) from None
        # the bound's reason: a tenth of the smallest static current of a judged DUT here
        leaks = [w / vdd for d in duts if d["judged"] for w in d["leak_w"]]
        if not leaks:
            raise Fail("no judged DUT with a leakage figure in the Liberty: nothing to hold the bound to")
        data["bound_reason_current_A"] = min(leaks)
        if BOUND_A > BOUND_SHARE * min(leaks):
            raise Fail(f"the bound {BOUND_A:.3g} A is more than {BOUND_SHARE:g} of the smallest DUT static "
                       f"current here, {min(leaks):.3g} A: its reason no longer holds")
        # independent: KLayout's connectivity of the GDS
        try:
            nets = klayout_supplies(a.gds, a.top)
            groups = {}
            for n, i in nets.items():
                groups.setdefault(i, []).append(n)
            kl_ok = len(groups) == len(nets)
            shared = [" = ".join(g) for g in groups.values() if len(g) > 1]
            kl = (f"PASS ({', '.join(nets)} on {len(groups)} different nets)" if kl_ok else
                  f"FAIL ({'; '.join(shared)}: one net)")
        except Fail as e:
            kl_ok, kl = False, f"FAIL (could not run: {e})"
        data["klayout"] = kl
        lines.append(f"KLAYOUT_SUPPLY_NETS={kl}")
        if not kl_ok:
            problems.append(f"KLayout: {kl}")
        # the extraction
        if a.netlist:
            netlist = pathlib.Path(a.netlist).resolve()
            data["extraction"] = f"read {netlist}"
        else:
            netlist = extract(a, work)
            outputs += [netlist, work / "extract.log"]
            data["extraction"] = "magic"
        ports, devices, caps = read_netlist(netlist, a.top)
        need = [*SUPPLIES, *a.held, *(d["in_net"] for d in duts), *(d["out_net"] for d in duts)]
        bad = check_netlist(ports, devices, caps, need)
        if bad:
            raise Fail(f"extraction {netlist}: " + "; ".join(bad[:4]) + (" ..." if len(bad) > 4 else ""))
        counts.update(devices=len(devices), capacitors=len(caps),
                      capacitance_fF=round(sum(cap_fF(c[2]) for c in caps), 3),
                      vdd_dut_V=vdd, vpwr_V=vpwr, bound_A=BOUND_A)
        lines.append(f"EXTRACTION={data['extraction']} ({len(devices)} devices, {len(caps)} capacitors, "
                     f"ports {' '.join(ports)})")
        # the benches
        ramp = RAMP_FACTOR * max(d["max_transition"] for d in duts)
        text, want, t = deck(a.top, ports, netlist, duts, corner, section, temp, vdd, vpwr, hold, ramp, a.held)
        got, bench_problems = run_bench(work / "ngspice", text, want)
        outputs += [work / "ngspice" / "deck.sp", work / "ngspice" / "ngspice.out"]
        data["bench_problems"] = bench_problems
        problems += bench_problems
        data["timing_s"] = {"hold": hold, "ramp": ramp, **t}
        # separation
        sep_ok = True
        for state in ("lo", "hi"):
            k = f"sep_{state}_delta"
            if k not in got:
                sep_ok = False
                continue
            delta = got[k]
            swept = (got.get(f"sep_{state}_vlo_vpwr"), got.get(f"sep_{state}_vhi_vpwr"))
            if None in swept or not (math.isclose(swept[0], vdd, rel_tol=1e-6)
                                     and math.isclose(swept[1], vpwr, rel_tol=1e-6)):
                problems.append(f"separation: the sweep's VPWR points are {swept}, not ({vdd}, {vpwr}) V")
                sep_ok = False
            counts[f"supply_current_A_inputs_{state}"] = delta
            for vp in ("vlo", "vhi"):
                for what in ("idut", "ipwr"):
                    if f"sep_{state}_{vp}_{what}" in got:
                        counts[f"{what}_A_inputs_{state}_vpwr_{vp[1:]}"] = got[f"sep_{state}_{vp}_{what}"]
            within = abs(delta) < BOUND_A
            sep_ok &= within
            lines.append(f"SUPPLY_CURRENT_INPUTS_{state.upper()}={delta:.4g} A "
                         f"({'below' if within else 'NOT below'} the bound {BOUND_A:.3g} A); "
                         f"at VPWR {vpwr:g} V: I(VDD_DUT) {got.get(f'sep_{state}_vhi_idut', float('nan')):.4g} A, "
                         f"I(VPWR) {got.get(f'sep_{state}_vhi_ipwr', float('nan')):.4g} A")
        sep_ok &= not any(w.startswith("sep_") for w in want if w not in got)
        # switching
        judged_ok, judged = True, 0
        data["duts"] = {}
        for d in duts:
            tg = d["tag"]
            sw, why = judge_dut(d, got, vdd, t)
            entry = {"cell": d["cell"], "judged": d["judged"], "swing": d["swing"],
                     "stated_swing": d["stated_swing"], "switches": sw, "why": why,
                     **{k: got.get(f"{tg}_{k}") for k in ("v0", "v1", "v2", "t1", "in1", "t2", "in2")}}
            if not d["judged"]:
                entry["not_judged"] = f"dont_use at {corner}: {d['reason']}"
            data["duts"][d["inst"]] = entry
            for k in ("v0", "v1", "v2", "in1", "in2"):
                if got.get(f"{tg}_{k}") is not None:
                    counts[f"{tg}_{k}_V"] = got[f"{tg}_{k}"]
            lvl = " ".join(f"{k}={got[f'{tg}_{k}'] * 1e3:.2f}mV" for k in ("v0", "v1", "v2", "in1", "in2")
                           if f"{tg}_{k}" in got)
            if d["judged"]:
                lines.append(f"SWITCH_{tg.upper()}={'PASS' if sw else 'FAIL'} ({d['cell']}, swing "
                             f"{d['swing'][0]:.0%}..{d['swing'][1]:.0%}{'' if d['stated_swing'] else ' (full-swing band)'}"
                             f"; {lvl}; {why})")
            else:
                lines.append(f"SWITCH_{tg.upper()}=NOT JUDGED ({d['cell']}; {lvl}; dont_use at {corner}: "
                             f"{d['reason'][:60]}...)")
            if d["judged"]:
                judged += 1
                judged_ok &= sw
        counts["duts_judged"] = judged
        counts["duts_switching"] = sum(1 for v in data["duts"].values() if v["judged"] and v["switches"])
        # the judgement's own reasons first, then what stopped a tool or a measurement
        failed = [w for w, bad in (("no DUT is judged at this corner", not judged),
                                   ("separation: the current between the supplies is not shown below the bound",
                                    not sep_ok),
                                   ("switching: a judged DUT does not switch", not judged_ok)) if bad]
        problems[:0] = failed
        ok = not problems and sep_ok and judged_ok and judged > 0 and kl_ok
    except Fail as e:
        problems.append(str(e))
    data["problems"] = problems
    lines.append(f"SUPPLY={'PASS' if ok else 'FAIL'}" + ("" if ok else f" ({'; '.join(problems[:3])})"))
    print("\n".join(lines))
    blockrec.write(a, ok, counts, [f for f in inputs if pathlib.Path(f).is_file()],
                   [f for f in outputs if pathlib.Path(f).is_file()], data)
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
