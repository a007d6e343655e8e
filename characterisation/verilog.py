"""Verilog model of the SWALT cells, specify delays taken from a Liberty file.

    python3 verilog.py LIB OUT.v        write the model
    python3 verilog.py --check LIB V [--fresh OUT.v --record ITEM]
                                        check (d): the specify delays in V equal those LIB gives; with
                                        --fresh, V also equals the model regenerated from LIB (written
                                        to OUT.v); --record writes the record of step `verilog`

The delay of A->Y is the Liberty table value at input slew index_1[SLEW_I] and load index_2[LOAD_I]
(a point of the table, so no interpolation is involved), rounded to the 1 ps timescale precision.
"""
import pathlib
import re
import sys

import libparse

SLEW_I, LOAD_I = 2, 1   # 0.15 ns slew, 2 fF load: about one inverter input
CELL = "swalt_inv_1"


def delays(lib_path):
    lib = libparse.load(lib_path)
    (g,) = lib.groups
    (tmpl,) = g.find("lu_table_template")
    slew = libparse.numbers(tmpl.attr("index_1")[0])[0][SLEW_I]
    load = libparse.numbers(tmpl.attr("index_2")[0])[0][LOAD_I]
    (cell,) = g.find("cell", CELL)
    (y,) = cell.find("pin", "Y")
    (t,) = y.find("timing")
    if g.attr("time_unit") != "1ns":
        raise SystemExit("verilog: expected time_unit 1ns")
    rise = libparse.table(t, "cell_rise")[SLEW_I][LOAD_I]
    fall = libparse.table(t, "cell_fall")[SLEW_I][LOAD_I]
    return g.args[0], slew, load, round(rise, 3), round(fall, 3)


def model(lib_path):
    name, slew, load, rise, fall = delays(lib_path)
    return f"""// SWALT cell models. Made by characterisation/verilog.py: do not edit, regenerate.
// Specify delays (ns) from {name}: cell_rise / cell_fall at input slew {slew:g} ns, load {load:g} pF.
// Power pins appear only with USE_POWER_PINS, as in the sky130 cell libraries.
`timescale 1ns / 1ps
`default_nettype none

module {CELL} (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input  A,
    output Y
);
    assign Y = ~A;
    specify
        (A => Y) = ({rise:.3f}, {fall:.3f});
    endspecify
endmodule

// Well and substrate tie: no logic.
module swalt_tap (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VPWR
`endif
);
endmodule

`default_nettype wire
"""


def check(lib_path, v_path):
    _, _, _, rise, fall = delays(lib_path)
    text = open(v_path).read()
    m = re.findall(r"\(\s*A\s*=>\s*Y\s*\)\s*=\s*\(\s*([-\d.eE+]+)\s*,\s*([-\d.eE+]+)\s*\)", text)
    if len(m) != 1:
        sys.exit(f"verilog: {v_path}: expected one (A => Y) specify path, found {len(m)}")
    got = tuple(float(x) for x in m[0])
    if got != (rise, fall):
        sys.exit(f"verilog: {v_path}: specify (A => Y) = {got}, Liberty gives {(rise, fall)}")
    print(f"verilog: {v_path} specify (A => Y) = {got} equals {lib_path}")


def main(argv):
    import argparse
    import time
    ap = argparse.ArgumentParser()
    ap.add_argument("--check", action="store_true")
    ap.add_argument("lib")
    ap.add_argument("v")
    ap.add_argument("--fresh")
    ap.add_argument("--record")
    a = ap.parse_args(argv)
    if not a.check:
        open(a.v, "w").write(model(a.lib))
        return
    t0 = time.time()
    errs, outs = [], []
    try:
        check(a.lib, a.v)
    except SystemExit as e:
        errs.append(str(e))
    if a.fresh:
        pathlib.Path(a.fresh).parent.mkdir(parents=True, exist_ok=True)
        pathlib.Path(a.fresh).write_text(model(a.lib))
        outs.append(a.fresh)
        if pathlib.Path(a.fresh).read_bytes() != pathlib.Path(a.v).read_bytes():
            errs.append(f"verilog: {a.v} differs from the model regenerated from {a.lib} ({a.fresh})")
        else:
            print(f"verilog: {a.v} equals the model regenerated from {a.lib}")
    if a.record:
        import recorded
        _, slew, load, rise, fall = delays(a.lib)
        recorded.write("verilog", a.record, "fail" if errs else "pass",
                       {"specify_paths": 1, "errors": len(errs)}, [a.lib, a.v], outs,
                       {"rise_ns": rise, "fall_ns": fall, "slew_ns": slew, "load_pf": load, "errors": errs},
                       started=t0)
    if errs:
        sys.exit("\n".join(errs))


if __name__ == "__main__":
    main(sys.argv[1:])
