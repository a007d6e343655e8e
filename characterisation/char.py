"""Liberty characterisation of swalt_inv_1 from our own ngspice runs.

    python3 char.py --corner tt_025C_1v80 --netlist N --magdir D --out F.lib --rundir R --jobs 2

Each Liberty quantity has its own procedure (timing tables, output transition, internal energy,
input capacitance, leakage per state). The timing decks carry one copy of the cell per load index, so
a slew index is one ngspice start (the models load in about 0.2 s through models.py's entry, 8 s
through the kit's whole section); the copies have separate supplies and inputs, so they do not interact.
"""
import argparse
import pathlib
import sys
import time

from common import OPTIONS_LEAK, OPTIONS_TRAN, CORNERS, CELL, CharError, cell_width, header, instance, run_all, subckt_ports, template
import libwrite

# Design limits the library states (default_max_transition / default_max_capacitance /
# default_max_fanout, and the pins' max_*). The project's own values: a test elsewhere compares them
# with the spec's [limits]; they are not read from the spec here.
MAX_TRANSITION_NS = 1.5
MAX_CAPACITANCE_PF = 0.10
MAX_FANOUT = 8
# Table indices. Slews: 20-80 % times from a sharp edge up to the transition limit. Loads: from a bare
# output (0.5 fF) up to the capacitance limit (about 37 inputs of this inverter). Same in every
# corner; the last index of each is the limit, so a timer never extrapolates inside the limits.
SLEWS = (0.01, 0.05, 0.15, 0.5, MAX_TRANSITION_NS)     # ns
LOADS = (0.0005, 0.002, 0.007, 0.025, MAX_CAPACITANCE_PF)   # pF
# Trip points written into the Liberty header, and used by every measurement here.
DELAY_PCT = 50.0
SLEW_LO_PCT, SLEW_HI_PCT = 20.0, 80.0
# Input capacitance is measured at this slew/load index (stated in the Liberty file).
CAP_AT = (2, 0)
# Time an edge is given to settle; the settle check below fails the run if it was too short.
HOLD_NS = 12.0
SETTLE_FRAC = 0.001   # output must be within 0.1 % of VDD of its rail before the next edge


def ramp(slew):
    """Full-swing duration of a linear ramp whose 20-80 % time is `slew`."""
    return slew / ((SLEW_HI_PCT - SLEW_LO_PCT) / 100.0)


def edges(slew):
    """t0 (rise starts), t0e, t1 (fall starts), t1e, tend, in ns."""
    r = ramp(slew)
    t0 = 0.1
    t1 = t0 + r + HOLD_NS
    return t0, t0 + r, t1, t1 + r, t1 + r + HOLD_NS


def tran_args(slew):
    t0, t0e, t1, t1e, tend = edges(slew)
    # max step: fine enough for the 10 ps edge, and at least 50 points on any input ramp
    tmax = min(0.002, ramp(slew) / 50)
    return dict(t0=f"{t0}n", t0e=f"{t0e:.6g}n", t1=f"{t1:.6g}n", t1e=f"{t1e:.6g}n",
                tend=f"{tend:.6g}n", tstep=f"{tmax:.6g}n", tmax=f"{tmax:.6g}n")


def conn(k, a=None):
    return {"A": a or f"a{k}", "VGND": "0", "VNB": "0", "VPB": f"vb{k}", "VPWR": f"vp{k}", "Y": f"y{k}"}


def timing_jobs(corner, netlist, ports, rundir):
    """Procedure 1 (cell_rise/fall, rise/fall_transition, rise/fall energy): one deck per slew."""
    _, _, vdd = CORNERS[corner]
    jobs = {}
    for i, s in enumerate(SLEWS):
        ta = tran_args(s)
        copies = []
        want = []
        for j, c in enumerate(LOADS):
            copies.append(template("timing_copy.sp", k=j, load=f"{c:g}", vdd=f"{vdd:g}",
                                   inst=instance(j, ports, conn(j)), vmid=f"{vdd * DELAY_PCT / 100:g}",
                                   vlo=f"{vdd * SLEW_LO_PCT / 100:g}", vhi=f"{vdd * SLEW_HI_PCT / 100:g}",
                                   **ta))
            want += [f"{n}{j}" for n in ("cf", "ft", "qpf", "qbf", "yf", "cr", "rt", "qpr", "qbr", "yr")]
        deck = template("timing.sp", header=header(corner, netlist, f"{CELL} timing {corner}", OPTIONS_TRAN),
                        slew=s, copies="\n".join(copies), tstep=ta["tstep"], tend=ta["tend"],
                        tmax=ta["tmax"])
        jobs[("timing", i)] = (pathlib.Path(rundir) / corner / f"timing_s{i}", deck, want)
    return jobs


def cap_job(corner, netlist, ports, rundir):
    _, _, vdd = CORNERS[corner]
    s, c = SLEWS[CAP_AT[0]], LOADS[CAP_AT[1]]
    deck = template("cap.sp", header=header(corner, netlist, f"{CELL} input capacitance {corner}", OPTIONS_TRAN),
                    slew=s, load=f"{c:g}", vdd=f"{vdd:g}",
                    inst=instance("dut", ports, {"A": "a", "VGND": "0", "VNB": "0", "VPB": "vb",
                                                 "VPWR": "vp", "Y": "y"}), **tran_args(s))
    return {("cap",): (pathlib.Path(rundir) / corner / "cap", deck, ["qar", "qaf"])}


def leak_job(corner, netlist, ports, rundir):
    _, _, vdd = CORNERS[corner]
    # the whole deck sits VDD lower (ground rail at -VDD): the supply currents are then read at nodes near
    # 0 V, where the current balance resolves fA; near VDD it held only to about 1e-16 A
    gnd = {"VGND": "gn", "VNB": "gn"}
    deck = template("leak.sp", header=header(corner, netlist, f"{CELL} leakage {corner}", OPTIONS_LEAK),
                    vdd=f"{vdd:g}", inst0=instance(0, ports, dict(conn(0), **gnd)),
                    inst1=instance(1, ports, dict(conn(1), **gnd)))
    return {("leak",): (pathlib.Path(rundir) / corner / "leak", deck, ["p0", "p1", "y0", "y1"])}


def leakage(res, vdd):
    """Procedure: leakage power per input state, nW. Also checks the DC logic levels it sits on."""
    r = res[("leak",)]
    if not (r["y0"] > 0.99 * vdd and r["y1"] < 0.01 * vdd):
        raise CharError(f"leakage op: Y={r['y0']:.4g}/{r['y1']:.4g} V is not !A")
    return {"!A": r["p0"] * 1e9, "A": r["p1"] * 1e9}


def input_cap(res, vdd):
    """Procedure: input pin capacitance, pF = charge from the input source / VDD."""
    r = res[("cap",)]
    rise = -r["qar"] / vdd * 1e12
    fall = r["qaf"] / vdd * 1e12
    return rise, fall


def delay_tables(res, vdd):
    """Procedures: cell_rise/cell_fall (50-50 %), rise/fall_transition (20-80 %), ns; settle check.

    Also returns the worst settle residual (fraction of VDD, slew, load) so the margin is reported.
    """
    worst = (0.0, None, None)
    t = {n: [[0.0] * len(LOADS) for _ in SLEWS] for n in ("cell_rise", "cell_fall", "rise_transition",
                                                          "fall_transition")}
    for i in range(len(SLEWS)):
        r = res[("timing", i)]
        for j in range(len(LOADS)):
            err = settle_error(r[f"yf{j}"], r[f"yr{j}"], vdd)
            if err:
                raise CharError(f"slew {SLEWS[i]} load {LOADS[j]}: {err}")
            worst = max(worst, (settle_residual(r[f"yf{j}"], r[f"yr{j}"], vdd), SLEWS[i], LOADS[j]),
                        key=lambda w: w[0])
            t["cell_fall"][i][j] = r[f"cf{j}"] * 1e9
            t["cell_rise"][i][j] = r[f"cr{j}"] * 1e9
            t["fall_transition"][i][j] = r[f"ft{j}"] * 1e9
            t["rise_transition"][i][j] = r[f"rt{j}"] * 1e9
    return t, worst


def settle_residual(yf, yr, vdd):
    """How far (fraction of VDD) the output sits from its rail at the end of each edge window."""
    return max(abs(yf) / vdd, abs(vdd - yr) / vdd)


def settle_error(yf, yr, vdd):
    """The settle gate: Y within SETTLE_FRAC of VDD of its rail (either side of it) when the next edge
    starts (yf: after the fall, yr: at the end of the rise). None when settled, else the reason."""
    if abs(yf) > SETTLE_FRAC * vdd:
        return f"output not settled before next edge: Y = {yf:.4g} V after the fall"
    if abs(vdd - yr) > SETTLE_FRAC * vdd:
        return f"output not settled before next edge: Y = {yr:.4g} V after the rise"
    return None


def energy_tables(res, vdd, leak):
    """Procedure: internal energy per output transition, pJ (the Liberty unit with pF and V).

    For each edge: E_supply = VDD x the charge drawn from VPWR and VPB over the edge window (output
    fall: from the start of the input rise to the start of the input fall; output rise: from there to
    the end; each window is the input ramp plus HOLD_NS, and the settle gate holds at its end), minus
    the leakage of the state after the edge times the window length, minus C*V^2/2 with C the load
    index. Half of C*V^2 off each edge is the sky130_fd_sc_* libraries' split: the supply's C*V^2 on
    a rising output is booked by power tools as switching power (C*V^2/2 per edge), so fall_power goes
    negative, by about C*V^2/2, at large loads; rise + fall = supply energy - leakage - C*V^2.
    """
    e = {"rise_power": [[0.0] * len(LOADS) for _ in SLEWS], "fall_power": [[0.0] * len(LOADS) for _ in SLEWS]}
    for i, s in enumerate(SLEWS):
        r = res[("timing", i)]
        t0, _, t1, _, tend = edges(s)
        for j, c in enumerate(LOADS):
            half_cv2 = 0.5 * c * 1e-12 * vdd ** 2
            ef = -vdd * (r[f"qpf{j}"] + r[f"qbf{j}"]) - leak["A"] * 1e-9 * (t1 - t0) * 1e-9 - half_cv2
            er = -vdd * (r[f"qpr{j}"] + r[f"qbr{j}"]) - leak["!A"] * 1e-9 * (tend - t1) * 1e-9 - half_cv2
            e["fall_power"][i][j] = ef * 1e12
            e["rise_power"][i][j] = er * 1e12
    return e


def characterise(corner, netlist, rundir, workers):
    _, _, vdd = CORNERS[corner]
    ports = subckt_ports(netlist)
    jobs = {}
    jobs.update(timing_jobs(corner, netlist, ports, rundir))
    jobs.update(cap_job(corner, netlist, ports, rundir))
    jobs.update(leak_job(corner, netlist, ports, rundir))
    res = run_all(jobs, workers)
    leak = leakage(res, vdd)
    tables, worst = delay_tables(res, vdd)
    print(f"char: {corner}: worst settle residual {worst[0]:.2e} of VDD (gate {SETTLE_FRAC:g}) at slew "
          f"{worst[1]:g} ns, load {worst[2]:g} pF")
    return dict(tables=tables, power=energy_tables(res, vdd, leak), leak=leak, cap=input_cap(res, vdd),
                settle=dict(residual=worst[0], slew=worst[1], load=worst[2]), decks=len(jobs))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--magdir", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--record", help="record item (record/record.py) of step `lib`")
    a = ap.parse_args()
    t0 = time.time()
    mags = [pathlib.Path(a.magdir) / f"{c}.mag" for c in (CELL, "swalt_tap")]

    def record(verdict, counts, outputs=(), data=None):
        if a.record:
            import recorded
            recorded.write("lib", a.record, verdict, counts, [a.netlist] + [m for m in mags if m.exists()],
                           outputs, data, started=t0)
    try:
        widths = {c: cell_width(a.magdir, c) for c in (CELL, "swalt_tap")}
        d = characterise(a.corner, a.netlist, a.rundir, a.jobs)
        text = libwrite.liberty(a.corner, d, widths, netlist=pathlib.Path(a.netlist).name,
                                slews=SLEWS, loads=LOADS, delay_pct=DELAY_PCT,
                                slew_pct=(SLEW_LO_PCT, SLEW_HI_PCT),
                                cap_at=(SLEWS[CAP_AT[0]], LOADS[CAP_AT[1]]), hold_ns=HOLD_NS,
                                settle_frac=SETTLE_FRAC,
                                limits=(MAX_TRANSITION_NS, MAX_CAPACITANCE_PF, MAX_FANOUT))
    except CharError as e:
        record("fail", {"errors": 1}, data={"error": str(e)})
        sys.exit(f"char: {e}")
    pathlib.Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(a.out).write_text(text)
    record("pass", {"errors": 0, "decks": d["decks"], "cells": 1}, [a.out],
           {"corner": a.corner, "settle": d["settle"], "widths_um": widths})
    print(f"char: wrote {a.out}")


if __name__ == "__main__":
    main()
