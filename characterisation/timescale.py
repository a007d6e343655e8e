"""The time scale of a Liberty corner: how much slower the cells are there than at the reference corner.

    python3 timescale.py --corner tt_025C_0v20 --netlist swalt_inv_1.pex.spice --out F.json --rundir R
                         [--record ITEM]

At a block corner the spec's [limits] hold and every time of the characterisation (slews, holds, time
step, max_transition) is as written in char.py: scale 1. At a low-supply corner the same cells switch
orders of magnitude slower (the unit devices in weak inversion), so each of those times is multiplied by
the corner's scale:

    raw   = (VDD / I_drive at the corner) / (VDD / I_drive at tt_025C_1v80)
    scale = the first of 1, 2, 5 x 10^n at or above raw

I_drive is the mean of the unit inverter's (swalt_inv_1's) pull-down and pull-up currents with its output
held at the far rail: C x VDD / I_drive is the time its drive takes to swing a load C, so the ratio is
the ratio of the time it takes at the two corners to drive the same load. The 1-2-5 step keeps the
indices round and rounds up, so the tables reach at least as far as the reference corner's do. A time
limit scaled so leaves the capacitance limits where they are: what the cells can drive in the scaled time
is the same load.
"""
import argparse
import json
import math
import pathlib
import sys
import time

from common import CORNERS, BLOCK_CORNERS, CharError, header, instance, run_deck, subckt_ports, template

CELL = "swalt_inv_1"
REFERENCE = "tt_025C_1v80"
STEPS = (1, 2, 5)


def drive(corner, netlist, rundir):
    """(I_down, I_up) of the unit inverter at the corner, A."""
    vdd = CORNERS[corner][2]
    ports = subckt_ports(netlist, CELL, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    pg = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}
    deck = template("timescale.sp", header=header(corner, netlist, f"{CELL} drive currents {corner}"), cell=CELL,
                    vdd=f"{vdd:g}", inst_n=instance("n", ports, dict(pg, A="ahi", Y="yn"), CELL),
                    inst_p=instance("p", ports, dict(pg, A="0", Y="yp"), CELL))
    r = run_deck(pathlib.Path(rundir), deck, ["i_down", "i_up"])
    if r["i_down"] <= 0 or r["i_up"] <= 0:
        raise CharError(f"{corner}: drive currents {r['i_down']:.4g} A down, {r['i_up']:.4g} A up: not both "
                        "positive (is the netlist an inverter?)")
    return r["i_down"], r["i_up"]


def step_up(x):
    """The first of 1, 2, 5 x 10^n at or above x (x > 0)."""
    e = math.floor(math.log10(x))
    for m in STEPS + (10,):
        s = m * 10.0 ** e
        if s >= x * (1 - 1e-12):
            return float(f"{s:.12g}")
    raise AssertionError(x)


def scale_of(corner, netlist, rundir):
    """-> dict(scale, raw, currents...) for the corner."""
    if corner in BLOCK_CORNERS:
        return {"corner": corner, "scale": 1.0, "raw": None,
                "why": "a block corner: the spec's [limits] and char.py's times as written"}
    out = {"corner": corner, "reference": REFERENCE}
    t = {}
    for c in (corner, REFERENCE):
        # each item its own folder, the reference's too (the corners' items run side by side)
        dn, up = drive(c, netlist, pathlib.Path(rundir) / corner / c)
        vdd = CORNERS[c][2]
        mean = (dn + up) / 2
        t[c] = vdd / mean
        out[c] = {"vdd": vdd, "i_down_a": dn, "i_up_a": up, "i_drive_a": mean, "vdd_over_i_s_per_f": t[c]}
    raw = t[corner] / t[REFERENCE]
    out.update(raw=raw, scale=step_up(raw),
               why=(f"{CELL}'s VDD / I_drive is {raw:.3g} x that at {REFERENCE}; the first 1-2-5 step at or "
                    f"above it"))
    return out


def write_scale(corner, netlist, rundir, out, record_item, who):
    """scale_of(corner) written to `out` whole or not at all, and recorded (step `timescale`, item
    `record_item`, if given) as pass, or as fail with the error, which then ends the run naming `who`."""
    t0 = time.time()
    out = pathlib.Path(out)
    out.unlink(missing_ok=True)
    try:
        res = scale_of(corner, netlist, rundir)
    except CharError as e:
        if record_item:
            import recorded
            recorded.write("timescale", record_item, "fail", {"errors": 1}, [netlist], data={"error": str(e)},
                           started=t0)
        sys.exit(f"{who}: {corner}: {e}")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(res, indent=1) + "\n")
    tmp.replace(out)
    if record_item:
        import recorded
        recorded.write("timescale", record_item, "pass", {"errors": 0}, [netlist], [out],
                       {"scale": res["scale"], "raw": res["raw"]}, started=t0)
    return res


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--netlist", required=True, help=f"{CELL}'s extracted netlist")
    ap.add_argument("--out", required=True)
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--record", help="record item of step `timescale`")
    a = ap.parse_args()
    res = write_scale(a.corner, a.netlist, a.rundir, a.out, a.record, "timescale")
    print(f"timescale: {a.corner}: scale {res['scale']:g}" + (f" (raw {res['raw']:.4g})" if res["raw"] else ""))


if __name__ == "__main__":
    main()
