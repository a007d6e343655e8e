"""Check (b): one arc of a Liberty table re-simulated on its own, on the given (extracted) netlist.

    python3 arc.py --lib L.lib --netlist N --rundir R

A single copy of the cell, a deck written here (not by char.py's templates), input ramp built from
the Liberty header's own slew thresholds, delay measured at its own delay thresholds. The simulated
cell_rise at index (SLEW_I, LOAD_I) must lie within max(5 %, 2 ps) of the table value.
"""
import argparse
import sys

import libparse
from common import OPTIONS_TRAN, CORNERS, CharError, header, instance, run_deck, subckt_ports

SLEW_I, LOAD_I = 2, 2
REL, ABS_NS = 0.05, 0.002


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--rundir", required=True)
    a = ap.parse_args()
    (g,) = libparse.load(a.lib).groups
    corner = g.attr("default_operating_conditions")
    vdd = CORNERS[corner][2]
    if float(g.attr("nom_voltage")) != vdd:
        sys.exit(f"arc: {a.lib} nom_voltage {g.attr('nom_voltage')} != {vdd}")
    lo = float(g.attr("slew_lower_threshold_pct_fall")) / 100
    hi = float(g.attr("slew_upper_threshold_pct_fall")) / 100
    dth_in = float(g.attr("input_threshold_pct_fall")) / 100
    dth_out = float(g.attr("output_threshold_pct_rise")) / 100
    derate = float(g.attr("slew_derate_from_library"))
    (tmpl,) = g.find("lu_table_template")
    slew = libparse.numbers(tmpl.attr("index_1")[0])[0][SLEW_I]
    load = libparse.numbers(tmpl.attr("index_2")[0])[0][LOAD_I]
    (cell,) = g.find("cell", "swalt_inv_1")
    (t,) = cell.find("pin", "Y")[0].find("timing")
    table = libparse.table(t, "cell_rise")[SLEW_I][LOAD_I]
    # falling input: full swing lasts (index * derate) / (hi - lo)
    full = slew * derate / (hi - lo)
    t0 = 0.5
    try:
        ports = subckt_ports(a.netlist)
        deck = (header(corner, a.netlist, f"arc check {corner}", OPTIONS_TRAN) +
                f"Vp vp 0 {vdd}\nVa a 0 pwl(0 {vdd} {t0}n {vdd} {t0 + full:.6g}n 0)\n" +
                instance("dut", ports, {"A": "a", "VGND": "0", "VNB": "0", "VPB": "vp", "VPWR": "vp",
                                        "Y": "y"}) +
                f"\nCl y 0 {load}p\n.tran 1p {t0 + full + 10:.6g}n 0 1p\n"
                f".meas tran d trig v(a) val={vdd * dth_in:.6g} fall=1 targ v(y) val={vdd * dth_out:.6g} rise=1\n"
                ".end\n")
        d = run_deck(a.rundir, deck, ["d"])["d"] * 1e9
    except CharError as e:
        sys.exit(f"arc: {e}")
    tol = max(REL * abs(table), ABS_NS)
    msg = (f"arc: {corner} cell_rise at slew {slew:g} ns, load {load:g} pF: table {table:.5g} ns, "
           f"re-simulated {d:.5g} ns on {a.netlist} (diff {abs(d - table) * 1e3:.3f} ps, tol {tol * 1e3:.3f} ps)")
    print(msg)
    if abs(d - table) > tol:
        sys.exit(msg + ": FAIL")


if __name__ == "__main__":
    main()
