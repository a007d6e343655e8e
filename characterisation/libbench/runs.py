"""The bench's decks: one device under test per deck, one deck per run, waveforms out by wrdata.

- edge_run: the related input rises, is held, falls, is held; the other inputs at fixed levels; the
  outputs start at the levels the plan gives (a .nodeset for the operating point before the
  transient, so a bistable cell starts where the function says and not on its middle equilibrium).
  A PULSE source (not PWL) whose ramp is built from the file's slew thresholds and derate.
- leak_run: one operating point of one state: inputs fixed, outputs the `when` names held by
  .nodeset; prints the ground- and supply-side currents and every output's voltage.
"""
import pathlib

from . import spice

# Timed runs: the input is held after each edge for the file's hold (plan.file_edge_hold); the output
# must have settled to within SETTLE of its rail by its end.
DELAY_S = 0.2e-9
SETTLE = 1e-4
# Runs of a cell that claims not to switch: held longer (a slow cell gets time to get there), each
# hold checked to be settled by the caller.
NOSWITCH_HOLD_S = 40e-9


def _nodes(cp):
    return {p: f"n_{p.lower()}" for p in list(cp.pg) + cp.inputs + cp.outputs}


def _pg_sources(cp, off=0.0):
    return "".join(f"v_{p.lower()} n_{p.lower()} 0 {v - off:g}\n" for p, (_, v) in sorted(cp.pg.items()))


def _nodeset(cp, levels, off=0.0):
    if not levels:
        return ""
    return ".nodeset " + " ".join(f"v(n_{o.lower()})={cp.vdd * v - off:g}" for o, v in sorted(levels.items())) + "\n"


def edge_run(plan, cp, netlist, rel, side, init, slew, load, rundir, hold, max_step=1e-12):
    """One transient: `rel` rises at DELAY_S, falls after `hold`, is held again; slew in the file's
    time unit, load in its capacitance unit (0: none). DELAY_S, max_step and the tail after the last hold
    x the file's time scale (plan.bench_time_scale); hold as given. A file with a time scale above 1 (a
    low-supply corner, fA to nA currents) has the deck VDD lower, as leak_run does, loads on the ground
    pin's node: unshifted at 0.2 V, the supply currents carried the noise of ulp(0.2 V) x the rail's
    conductance at every time point, and an edge's supply charge moved with the time step by 10-20 % of
    the internal energy. The voltages are read back VDD higher, as the cell sees them."""
    u, tr = plan.units, plan.trips
    vdd = cp.vdd
    ts = plan.time_scale
    delay, max_step = DELAY_S * ts, max_step * ts
    r_up = tr.ramp(slew * u.time, True)
    r_dn = tr.ramp(slew * u.time, False)
    t_dn = delay + r_up + hold              # falling edge starts
    t_end = t_dn + r_dn + hold
    step = min(max_step, min(r_up, r_dn) / 60)
    low = ts > 1
    off = vdd if low else 0.0
    gnd = next(f"n_{p.lower()}" for p, (_, v) in sorted(cp.pg.items()) if v == 0) if off else "0"
    srcs = _pg_sources(cp, off)
    for i in cp.inputs:
        if i != rel:
            srcs += f"v_{i.lower()} n_{i.lower()} 0 {vdd * side[i] - off:g}\n"
    srcs += (f"v_{rel.lower()} n_{rel.lower()} 0 pulse({0.0 - off:g} {vdd - off:g} {delay:.6g} {r_up:.6g} "
             f"{r_dn:.6g} {hold:.6g} {2 * t_end:.6g})\n")
    vecs = [f"v(n_{rel.lower()})", f"i(v_{rel.lower()})"] + [f"v(n_{o.lower()})" for o in cp.outputs] + \
        [f"i(v_{p.lower()})" for p in sorted(cp.pg)]
    cload = "".join(f"c_load_{o.lower()} n_{o.lower()} {gnd} {load * u.cap:.6g}\n" for o in cp.outputs) if load else ""
    deck = (spice.head(f"libcheck {cp.name} {rel} edges slew {slew:g} load {load:g}", plan.corner,
                       netlist, spice.LOW_TRAN_OPTIONS if low else spice.TRAN_OPTIONS)
            + srcs + spice.dut(cp.name, spice.subckt_ports(netlist, cp.name), _nodes(cp)) + cload
            + _nodeset(cp, init, off)
            + f".control\ntran {step:.6g} {t_end + 0.1e-9 * ts:.6g} 0 {step:.6g}\nwrdata wave.txt {' '.join(vecs)}\n"
            + ".endc\n.end\n")
    (path,) = spice.run(rundir, deck, ["wave.txt"])
    w = spice.read_wrdata(path, vecs)
    if off:
        for n in vecs:
            if n.startswith("v("):
                w[n] = [x + off for x in w[n]]
    return dict(w=w, vin=vecs[0], iin=vecs[1], vout={o: f"v(n_{o.lower()})" for o in cp.outputs},
                t_up=delay, t_dn=t_dn, t_end=t_end, r_up=r_up, r_dn=r_dn)


def leak_run(plan, cp, netlist, inputs, held, rundir):
    """Operating point of one state -> {gnd_w, sup_w, out: {pin: V}}.

    Leakage is the power the supply pins deliver (sup_w). Kirchhoff's law holds at a node only to about
    sum(1/R) * ulp(V), some 1e-16 A at nodes near 1.8 V, while the smallest state (nand2 at A=0, B=0,
    ff) draws 14 aA; so this deck has every level VDD lower (the >0 V pg pins at 0 V, the 0 V ones and
    low inputs at -VDD), and the supply currents are read at nodes near 0 V. The ground-side current
    differs from the supply side by the gate current that leaves through the input sources, which is the
    driver's, not the supply's (at that state the two sides differ by about 10 %)."""
    vdd = cp.vdd
    gnd = [p for p, (_, v) in cp.pg.items() if v == 0]
    sup = [p for p, (_, v) in cp.pg.items() if v > 0]
    ctl = ["op",
           # ground side: current leaving the cell through every 0 V pg pin
           f"let lk_g = {' + '.join(f'i(v_{p.lower()})' for p in gnd)}",
           # supply side: power the >0 V pg sources deliver (level above the 0 V pins x current)
           f"let lk_s = -({' + '.join(f'{cp.pg[p][1]:g} * i(v_{p.lower()})' for p in sup)})"]
    ctl += [f"let lk_o_{o.lower()} = v(n_{o.lower()}) + {vdd:g}" for o in cp.outputs]
    ctl += ["print lk_g lk_s " + " ".join(f"lk_o_{o.lower()}" for o in cp.outputs)]
    srcs = "".join(f"v_{p.lower()} n_{p.lower()} 0 {v - vdd:g}\n" for p, (_, v) in sorted(cp.pg.items()))
    srcs += "".join(f"v_{i.lower()} n_{i.lower()} 0 {vdd * inputs[i] - vdd:g}\n" for i in cp.inputs)
    nodeset = "" if not held else (".nodeset " + " ".join(f"v(n_{o.lower()})={vdd * v - vdd:g}"
                                                          for o, v in sorted(held.items())) + "\n")
    deck = (spice.head(f"libcheck {cp.name} leakage {inputs} held {held}", plan.corner, netlist,
                       spice.OP_OPTIONS) + srcs
            + spice.dut(cp.name, spice.subckt_ports(netlist, cp.name), _nodes(cp)) + nodeset
            + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    spice.run(rundir, deck, [])
    got = {}
    for ln in (pathlib.Path(rundir) / "ngspice.log").read_text().splitlines():
        f = ln.split()
        if len(f) == 3 and f[1] == "=" and f[0].startswith("lk_"):
            got[f[0]] = float(f[2])
    need = ["lk_g", "lk_s"] + [f"lk_o_{o.lower()}" for o in cp.outputs]
    if any(n not in got for n in need):
        raise spice.SimError(f"{rundir}: operating point not printed ({sorted(got)})")
    return dict(gnd_w=vdd * got["lk_g"], sup_w=got["lk_s"], out={o: got[f"lk_o_{o.lower()}"] for o in cp.outputs})
