"""The kit comparison (issue 17): swalt_inv_1 beside sky130_fd_sc_hd__inv_1, swalt_buf_2 beside sky130_fd_sc_hd__buf_2.

    python3 kitcmp.py extract --out DIR [--gdsdir D] [--jobs N] [--record extract]
    python3 kitcmp.py devices --out DIR [--jobs N] [--record devices]
    python3 kitcmp.py pair inv_1|buf_2 --out DIR [--jobs N] [--record <pair>]
    python3 kitcmp.py report --out DIR [--record report]       -> DIR/kit_comparison.md

One make item each (characterisation/Makefile, `make kit-comparison`), records kitcmp/<item>:
  extract  both cells of every pair extracted by our Magic run from their GDS, sign-off's recipe (signoff/pex.py
           `extract`: R+C, extresist's double-counted coupling taken off, capacitors in canonical order): ours
           from the GDS sign-off's drc step wrote (build/signoff/gds), the kit's from its library GDS. The
           kit's netlists stay under build/ and never enter our cells. The recipe sorts the .ext's capacitors
           before extresist: in Magic's own order the kit buf_2's `C A VNB` came out 0.08026 or 0.08027 fF
           from run to run, and that moved its input transition at 0.2 V (output fall) from 841.75 to
           842.68 us (the bench's time steps, not the 0.01 aF): printed 842 or 843 us. Sorted, the netlists
           are the same in every run and folder (tests/test_kitcmp.py runs this step in two), and so is the
           report.
  devices  drain current of nfet_01v8, pfet_01v8 and pfet_01v8_hvt at |Vgs| = |Vds| = each supply, at our unit
           W/L and the kit's (the devices of each side's inv_1, with their extracted diffusion areas), in the
           kit's combined models (models.py, as every deck of the project) and in its older libs.tech/ngspice
           models (`.lib ... tt` as a new user would load them).
  <pair>   area, FO4 delays and energy per transition at each supply, leakage; the sanity check of the bench
           against the kit's Liberty (1.8 V) and ours (views/lib, every supply a file is there for).
  report   the comparison, characterisation/reports/kit_comparison.md when committed.

The bench (also stated in the report): a ramp drives a copy of the cell (the shaping copy), which drives the
cell under test and three more copies; the cell under test drives four copies through a 0 V source (the
charge into the loads); every copy the shaping copy or the cell under test drives itself drives four copies
(outputs open), so each load's input sees an FO4 stage's Miller charge (without them inv_1's delays were 5 to
12 % longer). That second rank uses the C-only netlist extracted with the cell (its R left out: the delays
moved by less than 0.1 %, at half the cost). Only the cell under test has its own supplies (VPWR and VPB);
every deck sits VDD lower (ground rail at -VDD, supplies at 0 V), so that the supply currents resolve fA.
Edges: the input ramp rises, is held, falls, is held. Time scales with the supply:
t_u = 1 fF x VDD / I_weak, I_weak the smallest drain current of the pair's devices at |Vgs| = |Vds| = VDD
(combined models, from `devices`): both cells of a pair share t_u, so they run the same input cycle. The
ramp is RAMP_TU t_u, each hold HOLD_TU t_u, the longest time step STEP_TU t_u; the settle gate proves the
holds long enough (the output at the end of each hold within SETTLE of VDD of its operating point, computed
in the same deck with the input at that level).
"""
import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import resource
import sys
import time

import celltable
import fo4lib
import models
from common import OPTIONS_HELD, OPTIONS_LEAK, CharError, instance, run_all, subckt_ports

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_REF = KIT / "libs.ref" / "sky130_fd_sc_hd"
KIT_GDS = KIT_REF / "gds" / "sky130_fd_sc_hd.gds"
KIT_LEF = KIT_REF / "lef" / "sky130_fd_sc_hd.lef"
KIT_LIB = KIT_REF / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
OLD_MODELS = KIT / "libs.tech" / "ngspice" / "sky130.lib.spice"
OUR_LEF = ROOT / "views" / "lef" / "swalt.lef"
OUR_LIBDIR = ROOT / "views" / "lib"

# pair -> (ours, the kit's)
PAIRS = {"inv_1": ("swalt_inv_1", "sky130_fd_sc_hd__inv_1"), "buf_2": ("swalt_buf_2", "sky130_fd_sc_hd__buf_2")}
UNIT_PAIR = "inv_1"          # its two devices are each side's unit W/L
SIDES = ("ours", "kit")
VDDS = (1.8, 0.4, 0.2)
SECTION, TEMP = "tt", 25.0
DEVICES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")
# Time scale t_u = T_CAP x VDD / I_weak: the FO4 delays measured 1.8 to 16 t_u (14 ps at 1.8 V, 0.77 ms at
# 0.2 V). Holds of HOLD_TU: at 50 t_u our cells at 1.8 V failed the settle gate; at 200 every output ends
# within 0.0001 % of VDD of its operating point. Steps of STEP_TU: a quarter of it moved the delays by less
# than 0.2 %, the cycle's charge by less than 0.12 % and the input transitions by less than 2 %.
T_CAP = 1e-15
RAMP_TU, HOLD_TU, STEP_TU, LEAD_TU = 10.0, 200.0, 0.2, 1.0
STATIC_AT = 0.05             # static power read this fraction of a hold before its end
SETTLE = 0.001               # settle gate: the output within 0.1 % of VDD of its operating point
SWING = 0.10                 # a cell holds a level when its output is within 10 % of VDD of the rail
# The edge decks at gmin = 1e-18 S: at 1e-15 S the gmin currents (0.2 fA a node at 0.2 V) over the long cycles
# of the low supplies moved the cycle's charge by up to 1.2 % (kit buf_2, 0.2 V); from 1e-18 to 1e-20 S, by
# less than 0.003 %. abstol 1e-17 A where the devices carry pA to nA (0.4, 0.2 V); where they carry uA to mA
# (1.8 V), 1e-15 A as the characteriser's switching decks (OPTIONS_TRAN): at 1e-17 A a quarter of the step
# stopped there at the first time point ("timestep too small"), while 1e-15 A moved no figure by more than
# 0.03 %.
OPTIONS_EDGE = OPTIONS_HELD
OPTIONS_EDGE_STRONG = OPTIONS_HELD.replace("abstol=1e-17", "abstol=1e-15")
STRONG_A = 1e-6              # I_weak from which a deck takes OPTIONS_EDGE_STRONG
OPTIONS_DEV = OPTIONS_HELD


def vtag(v):
    """1.8 -> '1v80' (the Liberty corner names' style)."""
    return f"{int(v)}v{round((v - int(v)) * 100):02d}"


def our_lib(v, libdir=OUR_LIBDIR):
    return pathlib.Path(libdir) / f"swalt_tt_025C_{vtag(v)}.lib"


def cpu():
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def write_json(path, data):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(tmp, path)


def read_json(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as e:
        raise CharError(f"{path}: {e} (run its kitcmp step first)") from None


# ---------------------------------------------------------------- the cells' pins
def io_of(cell):
    """(input pin, output pin, positive, every pin) of a one-input, one-output cell: ours from cells/cells.toml,
    the kit's from its Liberty."""
    if cell.startswith("swalt_"):
        c = celltable.load()[cell]
        ins, outs, ports = c.inputs, c.outputs, c.ports
        fns = [c.functions[o] for o in outs]
    else:
        _, g = fo4lib.read(KIT_LIB, cell)
        ins = [p.args[0] for p in g.find("pin") if p.attr("direction") == "input"]
        outs = [p.args[0] for p in g.find("pin") if p.attr("direction") == "output"]
        ports = ins + outs + [p.args[0] for p in g.find("pg_pin")]
        fns = [g.find("pin", o)[0].attr("function") for o in outs]
    if len(ins) != 1 or len(outs) != 1:
        raise CharError(f"{cell}: inputs {ins}, outputs {outs}: the bench takes one of each")
    fn = fns[0]
    lo, hi = (celltable.evaluate(fn, {ins[0]: v}) for v in (0, 1))
    if lo == hi:
        raise CharError(f"{cell}: {outs[0]} = {fn} does not follow {ins[0]}")
    return ins[0], outs[0], hi == 1, sorted(ports)


def netlist(out, cell):
    return pathlib.Path(out) / "netlists" / f"{cell}.pex.spice"


# ---------------------------------------------------------------- extract
def signoff_module(name):
    """A module of signoff/ (its pex recipe, its tool runs)."""
    if str(ROOT / "signoff") not in sys.path:
        sys.path.insert(0, str(ROOT / "signoff"))
    import importlib
    return importlib.import_module(name)


def extract_one(cell, gds, out):
    """Our Magic run on `cell` of `gds`, sign-off's recipe; -> figures for the record."""
    pex = signoff_module("pex")
    rc, c = netlist(out, cell), netlist(out, cell).with_suffix("").with_suffix(".c.spice")
    rc.parent.mkdir(parents=True, exist_ok=True)
    try:
        fixed = pex.extract(pex.LOAD_GDS.format(gds=pathlib.Path(gds).resolve(), cell=cell),
                            pathlib.Path(out) / "extract" / cell, cell, rc, c)
    except pex.SignoffError as e:
        raise CharError(str(e)) from None
    pins = io_of(cell)[3]
    fig = {}
    for f, need in ((rc, "RC"), (c, "C")):
        subckt_ports(f, cell, pins)
        n = pex.count_elements(f)
        if n["X"] == 0 or any(n[k] == 0 for k in need):
            raise CharError(f"{f}: devices {n['X']}, R {n['R']}, C {n['C']}: the extraction is not whole")
        fig[f.name] = n
    fig["fixed_nets"] = sorted(fixed[rc.resolve()])
    return [rc, c], fig


def do_extract(a):
    jobs = {}
    for ours, kit in PAIRS.values():
        jobs[ours] = pathlib.Path(a.gdsdir) / f"{ours}.gds"
        jobs[kit] = KIT_GDS
    missing = [str(g) for g in set(jobs.values()) if not g.exists()]
    if missing:
        raise CharError(f"no GDS {', '.join(sorted(missing))} (ours: `make signoff` writes it)")
    tools = signoff_module("tools")
    signoff_module("pex")
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        fut = {c: ex.submit(extract_one, c, g, a.out) for c, g in jobs.items()}
        res = {c: f.result() for c, f in fut.items()}
    signoff_code = [ROOT / "signoff" / "pex.py", ROOT / "signoff" / "tools.py"]
    ins = sorted(set(jobs.values())) + tools.MAGIC_KIT + signoff_code + [KIT_LIB]
    outs = [f for files, _ in res.values() for f in files]
    return ins, outs, {c: fig for c, (_, fig) in res.items()}, {"cells": len(res)}


# ---------------------------------------------------------------- devices
def _params(line):
    return {k.lower(): v for k, v in re.findall(r"\b(\w+)=(\S+)", line)}


def unit_devices(path):
    """{'n': {...}, 'p': {...}}: model, w, l, ad, as, pd, ps of the one NMOS and one PMOS of a netlist."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        m = re.match(r"^X\S*\s.*\bsky130_fd_pr__([np])(fet_\w+)\s", line + " ")
        if not m:
            continue
        if m.group(1) in found:
            raise CharError(f"{path}: more than one {m.group(1)}-type device: no single unit device")
        p = _params(line)
        missing = [k for k in ("w", "l", "ad", "as", "pd", "ps") if k not in p]
        if missing:
            raise CharError(f"{path}: device without {missing}: {line}")
        found[m.group(1)] = dict(model=m.group(1) + m.group(2),
                                 **{k: float(p[k]) for k in ("w", "l", "ad", "as", "pd", "ps")})
    if sorted(found) != ["n", "p"]:
        raise CharError(f"{path}: devices {sorted(found)}, expected one NMOS and one PMOS")
    return found


def old_tt_files():
    """The files `.lib <older models> tt` reads (for the record)."""
    text = OLD_MODELS.read_text()
    m = re.search(r"^\.lib\s+tt\s*$(.*?)^\.endl", text, re.M | re.S)
    if not m:
        raise CharError(f"{OLD_MODELS}: no section tt")
    inc = [(OLD_MODELS.parent / f).resolve() for f in re.findall(r'^\.include\s+"([^"]+)"', m.group(1), re.M)]
    return [OLD_MODELS] + models.definitions(inc)[1]


def device_key(dev, side):
    return f"{dev}@{side}"


def device_deck(model_line, geo):
    """One instance a (device, geometry, supply): gate and drain at +/-V, source and body at 0."""
    lines = ["* drain current at |Vgs| = |Vds| = V, source and body at 0", model_line, f".temp {TEMP:g}",
             f".option {OPTIONS_DEV}"]
    lets, names, k = [], [], 0
    for dev in DEVICES:
        for side in SIDES:
            g = geo[side][dev[0]]
            for v in VDDS:
                s = -1 if dev[0] == "p" else 1
                lines += [f"Vd{k} d{k} 0 {s * v:g}",
                          f"X{k} d{k} d{k} 0 0 sky130_fd_pr__{dev} w={g['w']:g} l={g['l']:g} ad={g['ad']:g} "
                          f"as={g['as']:g} pd={g['pd']:g} ps={g['ps']:g}"]
                lets.append(f"let i{k} = abs(i(vd{k}))")
                names.append((dev, side, v, f"i{k}"))
                k += 1
    lines += [".control", "op"] + lets + [f"print {' '.join(n[3] for n in names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def entry_devices():
    """{device: defined} for DEVICES in the model entry of SECTION (models.py): the kit's cells need the hvt
    PMOS from it, ours the other two."""
    defined = models.definitions(models.files(SECTION)[1:])[0]["subckt"]
    return {d: f"sky130_fd_pr__{d}" in defined for d in DEVICES}


def do_devices(a):
    kept = entry_devices()
    if not all(kept.values()):
        raise CharError(f"the model entry {models.path(SECTION)} lacks {[d for d, k in kept.items() if not k]}")
    nets = {s: netlist(a.out, c) for s, c in zip(SIDES, PAIRS[UNIT_PAIR])}
    geo = {s: unit_devices(p) for s, p in nets.items()}
    sets = {"combined": models.line(SECTION), "ngspice": f'.lib "{OLD_MODELS}" {SECTION}'}
    jobs, names = {}, None
    for k, line in sets.items():
        deck, names = device_deck(line, geo)
        jobs[k] = (pathlib.Path(a.out) / "runs" / f"devices_{k}", deck, [n[3] for n in names])
    res = run_all(jobs, a.jobs)
    cur = {k: {device_key(d, s): {} for d in DEVICES for s in SIDES} for k in sets}
    for k in sets:
        for dev, side, v, n in names:
            cur[k][device_key(dev, side)][f"{v:g}"] = res[k][n]
    data = {"geometry": geo, "currents": cur, "vdds": list(VDDS), "entry_defines": kept,
            "models": {"combined": str(models.path(SECTION)), "ngspice": f"{OLD_MODELS} {SECTION}"}}
    write_json(pathlib.Path(a.out) / "devices.json", data)
    return list(nets.values()) + old_tt_files(), [pathlib.Path(a.out) / "devices.json"], data, \
        {"devices": len(DEVICES) * len(SIDES), "decks": len(jobs)}


def i_weak(devs, types, v):
    """The smallest combined-model current at supply v among the (device, side) pairs `types`."""
    return min(devs["currents"]["combined"][device_key(d, s)][f"{v:g}"] for d, s in types)


# ---------------------------------------------------------------- the pair: FO4, energy, leakage
def head(title, nets, options):
    inc = "\n".join(f'.include "{pathlib.Path(n).resolve()}"' for n in nets)
    return f"* {title}\n{models.line(SECTION)}\n{inc}\n.temp {TEMP:g}\n.option {options}\n"


def c_only(net, cell):
    """The C-only netlist of `cell` (extracted with it, from the same .ext) as subckt <cell>__c, for the deck."""
    c = pathlib.Path(net).with_suffix("").with_suffix(".c.spice")
    text, n = re.subn(rf"^\.subckt\s+{re.escape(cell)}(?=\s)", f".subckt {cell}__c", c.read_text(), flags=re.M | re.I)
    if n != 1:
        raise CharError(f"{c}: {n} subckt {cell}, expected 1")
    return c, text


def fo4_deck(cell, net, io, vdd, tu, options=OPTIONS_EDGE):
    """The FO4 deck of `cell` at `vdd` with time scale tu; -> (deck, wanted names, times). The deck sits VDD
    lower (ground rail gn at -VDD, supplies at 0 V), as the leakage decks: the supply currents are then read
    at nodes near 0 V, where they resolve fA. At 0 V to VDD the static current of kit buf_2 at 0.2 V read
    4.0 fA late in a hold and 1.8 fA with a quarter of the step (the operating point: 5.4 fA), and so did
    the cycle's charge by 8 %; shifted, 5.40 fA both ways, and the charge within 0.01 %."""
    rel, out, positive, pins = io
    ports = subckt_ports(net, cell, pins)
    c_net, c_text = c_only(net, cell)
    c_ports = subckt_ports(c_net, cell, pins)

    def x(name, a, y, sup="vs", supb="vs", rank2=False):
        conn = {"VGND": "gn", "VNB": "gn", "VPWR": sup, "VPB": supb, rel: a, out: y}
        return instance(name, c_ports, conn, f"{cell}__c") if rank2 else instance(name, ports, conn, cell)

    ramp, hold = RAMP_TU * tu, HOLD_TU * tu
    t0 = LEAD_TU * tu
    t1 = t0 + ramp + hold
    tend = t1 + ramp + hold
    lines = [head(f"FO4 {cell} at {vdd:g} V", [net], options),
             f"* the second rank's copies: {c_net.name}, the C-only netlist extracted with it", c_text,
             f"Vgn gn 0 {-vdd:g}", "Vs vs 0 0", "Vd vd 0 0", "Vdb vdb 0 0",
             f"Vin in 0 dc {-vdd:g} pwl(0 {-vdd:g} {t0:.6g} {-vdd:g} {t0 + ramp:.6g} 0 {t1:.6g} 0 {t1 + ramp:.6g} "
             f"{-vdd:g})",
             "* the shaping copy drives the cell under test and three copies, each driving four",
             x("s", "in", "a"), x("dut", "a", "y", "vd", "vdb")]
    for k in range(3):
        lines.append(x(f"d{k}", "a", f"d{k}"))
        lines += [x(f"d{k}_{m}", f"d{k}", f"d{k}_{m}", rank2=True) for m in range(4)]
    lines += ["* the four loads, through a 0 V source (their charge), each driving four", "Vm y yl 0"]
    for k in range(4):
        lines.append(x(f"l{k}", "yl", f"l{k}"))
        lines += [x(f"l{k}_{m}", f"l{k}", f"l{k}_{m}", rank2=True) for m in range(4)]
    # the input `a` of the cell under test: its first edge follows the input ramp's rise through the shaping
    # copy; the output `y` then rises (two stages of one sense), and falls on the second
    e1, e2 = ("rise", "fall") if positive else ("fall", "rise")
    mid, lo, hi = (vdd * (pct / 100 - 1) for pct in (fo4lib.DELAY_PCT, *fo4lib.SLEW_PCT))

    def tran_of(name, e):
        a, b = (lo, hi) if e == "rise" else (hi, lo)
        return f"meas tran {name} trig v(a) val={a:g} {e}=1 targ v(a) val={b:g} {e}=1"
    step = STEP_TU * tu
    ctl = [".control",
           "* operating points of the two input levels, in this circuit: the settle gate's references",
           "op", f"let y_s0 = v(y) + {vdd:g}", f"let a_s0 = v(a) + {vdd:g}", "print y_s0 a_s0",
           "alter vin dc = 0", "op", f"let y_s1 = v(y) + {vdd:g}", f"let a_s1 = v(a) + {vdd:g}", "print y_s1 a_s1",
           f"alter vin dc = {-vdd:g}",
           f"tran {step:.6g} {tend + step:.6g} 0 {step:.6g}",
           f"meas tran d_rise trig v(a) val={mid:g} {e1}=1 targ v(y) val={mid:g} rise=1",
           f"meas tran d_fall trig v(a) val={mid:g} {e2}=1 targ v(y) val={mid:g} fall=1",
           tran_of("tin_rise", e1), tran_of("tin_fall", e2),
           f"meas tran ta1 when v(a)={mid:g} {e1}=1", f"meas tran ta2 when v(a)={mid:g} {e2}=1",
           f"meas tran y_h1 find v(y) at={t1:.6g}", f"meas tran y_h2 find v(y) at={tend:.6g}",
           f"meas tran qd integ i(vd) from={t0:.6g} to={tend:.6g}",
           f"meas tran qb integ i(vdb) from={t0:.6g} to={tend:.6g}",
           "* the supply current late in each hold (clear of the breakpoint at its end, where the sampled current",
           "* of kit buf_2 at 0.2 V read 6 % low): the static power of the level held",
           f"meas tran id_h1 find i(vd) at={t1 - STATIC_AT * hold:.6g}",
           f"meas tran ib_h1 find i(vdb) at={t1 - STATIC_AT * hold:.6g}",
           f"meas tran id_h2 find i(vd) at={tend - STATIC_AT * hold:.6g}",
           f"meas tran ib_h2 find i(vdb) at={tend - STATIC_AT * hold:.6g}",
           f"meas tran ql1 integ i(vm) from={t0:.6g} to={t1:.6g}",
           f"meas tran ql2 integ i(vm) from={t1:.6g} to={tend:.6g}",
           ".endc", ".end"]
    want = ["y_s0", "a_s0", "y_s1", "a_s1", "d_rise", "d_fall", "tin_rise", "tin_fall", "ta1", "ta2", "y_h1", "y_h2",
            "id_h1", "ib_h1", "id_h2", "ib_h2", "qd", "qb", "ql1", "ql2"]
    return "\n".join(lines + ctl) + "\n", want, {"t0": t0, "t1": t1, "tend": tend, "ramp": ramp, "hold": hold,
                                                 "step": step, "tu": tu}


def settle_error(y, ref, vdd, what):
    """The settle gate: the output `y` within SETTLE of VDD of its operating point `ref`; None or the reason."""
    if abs(y - ref) > SETTLE * vdd:
        return f"output {y:.6g} V at the end of {what}, its operating point {ref:.6g} V: not settled within " \
               f"{SETTLE:.1%} of VDD"
    return None


def rail_error(y, level, vdd, what):
    """The level gate: `y` within SWING of VDD of the rail of logic `level`; None or the reason."""
    if abs(y - level * vdd) > SWING * vdd:
        return f"{what} {y:.6g} V: not within {SWING:.0%} of VDD of the {'VDD' if level else '0 V'} rail"
    return None


def fo4_figures(r, times, vdd, positive):
    """Delays, energy and loads of one FO4 run; the settle and level gates (their reasons in the list)."""
    r = dict(r, y_h1=r["y_h1"] + vdd, y_h2=r["y_h2"] + vdd)      # the deck sits VDD lower
    errs = [settle_error(r["y_h1"], r["y_s1"], vdd, f"the first hold ({times['hold']:.3g} s)"),
            settle_error(r["y_h2"], r["y_s0"], vdd, f"the second hold ({times['hold']:.3g} s)"),
            rail_error(r["y_s0"], 0, vdd, "operating point with the input low:"),
            rail_error(r["y_s1"], 1, vdd, "operating point with the input high:")]
    errs = [e for e in errs if e]
    e_cycle = -vdd * (r["qd"] + r["qb"])
    t0, tend = times["t0"], times["tend"]
    # (read at the end of the transient's holds: the operating points' supply currents came out in steps of
    # double precision's resolution at fA, 7 to 12 % off the settled transient's at 0.2 V)
    p0, p1 = -vdd * (r["id_h2"] + r["ib_h2"]), -vdd * (r["id_h1"] + r["ib_h1"])
    static = p0 * (r["ta1"] - t0) + p1 * (r["ta2"] - r["ta1"]) + p0 * (tend - r["ta2"])
    fig = {"rise": r["d_rise"], "fall": r["d_fall"], "mean": (r["d_rise"] + r["d_fall"]) / 2,
           "tin_rise": r["tin_rise"], "tin_fall": r["tin_fall"], "positive": positive,
           "energy": e_cycle / 2, "energy_switching": (e_cycle - static) / 2, "static_share": static / e_cycle,
           "cycle_s": tend - t0, "p_static": [p0, p1],
           "load_rise_f": abs(r["ql1"]) / vdd, "load_fall_f": abs(r["ql2"]) / vdd,
           "levels": [r["y_s0"], r["y_s1"]], "settle": [r["y_h1"] - r["y_s1"], r["y_h2"] - r["y_s0"]]}
    return fig, errs


def leak_deck(cells, vdd):
    """Leakage of each (cell, input level): one copy each, the deck shifted VDD down (ground rail at -VDD,
    supplies at 0 V, where the supply currents resolve fA), as char.py's leakage."""
    lines = [head(f"leakage at {vdd:g} V", [n for _, n, _ in cells], OPTIONS_LEAK), f"Vgn gn 0 -{vdd:g}"]
    lets, names = [], []
    for side, (cell, net, io) in zip(SIDES, cells):
        rel, out, positive, pins = io
        ports = subckt_ports(net, cell, pins)
        for st in (0, 1):
            k = f"{side}{st}"
            level = st if positive else 1 - st
            lines += [f"Vp{k} vp{k} 0 0", f"Vb{k} vb{k} 0 0", f"Va{k} a{k} 0 {0 if st else -vdd:g}",
                      instance(k, ports, {"VPWR": f"vp{k}", "VPB": f"vb{k}", "VGND": "gn", "VNB": "gn",
                                          rel: f"a{k}", out: f"y{k}"}, cell),
                      f".nodeset v(y{k})={vdd * level - vdd:g}"]
            lets += [f"let p{k} = -{vdd:g} * (i(vp{k}) + i(vb{k}))", f"let y{k} = v(y{k}) + {vdd:g}"]
            names += [f"p{k}", f"y{k}"]
    lines += [".control", "op"] + lets + [f"print {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def lef_area(path, cell):
    """Width x height (um^2) of a LEF MACRO's SIZE."""
    text = pathlib.Path(path).read_text()
    m = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    s = m and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(1), re.M)
    if not s:
        raise CharError(f"{path}: no MACRO {cell} with a SIZE")
    w, h = float(s.group(1)), float(s.group(2))
    return {"w": w, "h": h, "area": round(w * h, 6)}


def sanity(data, ios, libdir=OUR_LIBDIR, kit_lib=KIT_LIB):
    """The sanity check of the bench on a pair's figures: the kit's cell against its Liberty at 1.8 V, ours
    against views/lib at every supply of VDDS a file swalt_tt_025C_<v>.lib is there for (fo4lib.check; a cell
    the file does not time is reported, not compared). -> (checks, Liberty files read, errors)."""
    checks, libs, errs = [], [], []
    for side, io in zip(SIDES, ios):
        cell = data["sides"][side]["cell"]
        for v in VDDS:
            lib = pathlib.Path(kit_lib) if side == "kit" else our_lib(v, libdir)
            if side == "kit" and v != 1.8 or not lib.exists():
                continue
            libs.append(lib)
            try:
                c = fo4lib.check(lib, cell, io[0], io[1], data["sides"][side]["fo4"][f"{v:g}"], v)
            except fo4lib.LibError as e:
                raise CharError(f"sanity check of {cell} at {v:g} V against {lib}: {e}") from None
            checks.append(dict(c, side=side))
            if c["switches"] and not c["pass"]:
                errs.append(f"sanity: {cell} at {v:g} V: the FO4 mean is {c['ratio_mean']:.3f} x {lib.name}'s, "
                            f"outside 1 -/+ {fo4lib.GATE:g}")
    return checks, libs, errs


def do_pair(a):
    name = a.pair
    cells = PAIRS[name]
    devs = read_json(pathlib.Path(a.out) / "devices.json")
    nets = [netlist(a.out, c) for c in cells]
    ios = [io_of(c) for c in cells]
    if ios[0][2] != ios[1][2]:
        raise CharError(f"{cells}: one is inverting, the other not")
    types = []
    for side, net in zip(SIDES, nets):
        present = sorted(set(re.findall(r"\bsky130_fd_pr__(\w+)\s", net.read_text())))
        unknown = [d for d in present if d not in DEVICES]
        if unknown:
            raise CharError(f"{net}: devices {unknown} have no measured current (DEVICES)")
        types += [(d, side) for d in present]
    jobs, times = {}, {}
    for v in VDDS:
        iw = i_weak(devs, types, v)
        tu = T_CAP * v / iw
        for side, cell, net, io in zip(SIDES, cells, nets, ios):
            opts = OPTIONS_EDGE_STRONG if iw >= STRONG_A else OPTIONS_EDGE
            deck, want, times[(side, v)] = fo4_deck(cell, net, io, v, tu, opts)
            times[(side, v)]["abstol"] = float(re.search(r"abstol=(\S+)", opts).group(1))
            jobs[("fo4", side, v)] = (pathlib.Path(a.out) / "runs" / name / f"fo4_{side}_{vtag(v)}", deck, want)
        deck, want = leak_deck(list(zip(cells, nets, ios)), v)
        jobs[("leak", v)] = (pathlib.Path(a.out) / "runs" / name / f"leak_{vtag(v)}", deck, want)
    # the slowest decks first
    order = sorted(jobs, key=lambda k: (k[0] != "fo4", k[-1]))
    res = run_all({k: jobs[k] for k in order}, a.jobs)
    errs, data = [], {"pair": name, "cells": dict(zip(SIDES, cells)), "vdds": list(VDDS), "sides": {}}
    areas = {"ours": lef_area(OUR_LEF, cells[0]), "kit": lef_area(KIT_LEF, cells[1])}
    for side, cell, io in zip(SIDES, cells, ios):
        d = {"cell": cell, "pins": list(io[:2]), "area": areas[side], "fo4": {}, "leakage": {}, "bench": {}}
        for v in VDDS:
            fig, e = fo4_figures(res[("fo4", side, v)], times[(side, v)], v, io[2])
            errs += [f"{cell} at {v:g} V: {x}" for x in e]
            d["fo4"][f"{v:g}"] = fig
            d["bench"][f"{v:g}"] = times[(side, v)]
            r = res[("leak", v)]
            levels = [r[f"y{side}{st}"] for st in (0, 1)]
            for st in (0, 1):
                e = rail_error(levels[st], st if io[2] else 1 - st, v, f"leakage operating point at input {st}:")
                if e:
                    errs.append(f"{cell} at {v:g} V: {e}")
            ps = [r[f"p{side}{st}"] for st in (0, 1)]
            d["leakage"][f"{v:g}"] = {"states": ps, "mean": sum(ps) / 2, "levels": levels}
        data["sides"][side] = d
    checks, libs, e = sanity(data, ios)
    errs += e
    data["checks"] = checks
    data["errors"] = errs
    data["t_unit"] = {f"{v:g}": times[("ours", v)]["tu"] for v in VDDS}
    write_json(pathlib.Path(a.out) / f"pair_{name}.json", data)
    ins = nets + [c_only(n, c)[0] for n, c in zip(nets, cells)] + [pathlib.Path(a.out) / "devices.json", OUR_LEF,
                                                                   KIT_LEF] + libs
    counts = {"errors": len(errs), "checks": len(checks), "checks_failed": sum(1 for c in checks if c["switches"]
                                                                             and not c["pass"]),
              "decks": len(jobs)}
    return ins, [pathlib.Path(a.out) / f"pair_{name}.json"], data, counts


# ---------------------------------------------------------------- main
def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=("extract", "devices", "pair", "report"))
    ap.add_argument("pair", nargs="?", choices=sorted(PAIRS))
    ap.add_argument("--out", required=True)
    ap.add_argument("--gdsdir", default=str(ROOT / "build" / "signoff" / "gds"))
    ap.add_argument("--report", help="report: also write it here")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--record", help="record item of step kitcmp")
    a = ap.parse_args(argv)
    if a.what == "pair" and not a.pair:
        ap.error("pair: which pair (inv_1, buf_2)")
    t0, c0 = time.time(), cpu()
    item = a.record

    def record(verdict, counts, ins=(), outs=(), data=None):
        if item:
            import recorded
            recorded.write("kitcmp", item, verdict, counts, ins, outs,
                           dict(data or {}, cpu_s=round(cpu() - c0, 2)), started=t0)
    try:
        if a.what == "extract":
            ins, outs, data, counts = do_extract(a)
        elif a.what == "devices":
            ins, outs, data, counts = do_devices(a)
        elif a.what == "pair":
            ins, outs, data, counts = do_pair(a)
        else:
            import kitreport
            ins, outs, data, counts = kitreport.write(a.out, a.report)
    except (CharError, celltable.TableError, fo4lib.LibError, models.ModelError) as e:
        record("fail", {"errors": 1}, data={"error": str(e)})
        sys.exit(f"kitcmp {a.what} {a.pair or ''}: {e}")
    errs = data.get("errors", []) if isinstance(data, dict) else []
    record("fail" if errs else "pass", counts, ins, outs, data)
    for e in errs:
        print(f"kitcmp {a.what} {a.pair or ''}: {e}", file=sys.stderr)
    print(f"kitcmp {a.what} {a.pair or ''}: {'FAIL' if errs else 'pass'} {counts} "
          f"({time.time() - t0:.1f} s, cpu {cpu() - c0:.1f} s)")
    if errs:
        sys.exit(1)


if __name__ == "__main__":
    main()
