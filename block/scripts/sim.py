#!/usr/bin/env python3
"""Icarus simulation of a block with our Verilog cell models.

Runs the testbench (top module --tb-top) on the RTL netlist and on the routed netlist from the flow;
both must print `SWALT_SIM PASS vectors=N mismatches=0` and exit 0. A netlist that does not compile,
a run without the result line, a vector count of zero, or a non-zero exit status is a failure.
Prints KEY=VALUE (SIM_RTL=..., SIM_ROUTED=...); exit 1 unless both pass. --record STEP ITEM writes both
outcomes and their vector counts as a record (blockrec.py). The tests run it on damaged copies of the
routed netlist (tests/test_block.py, tests/test_first5_lvs_sim.py): the product plants no fault.
"""
import argparse
import pathlib
import re
import subprocess
import sys

import blockrec


def run(name, netlist, a, work):
    """(outcome, (vectors, mismatches) or None when there was no result line)."""
    exe = work / f"{name}.vvp"
    exe.unlink(missing_ok=True)
    try:
        comp = subprocess.run(["iverilog", "-g2012", "-o", str(exe), "-s", a.tb_top,
                               str(a.tb), str(netlist), str(a.model)], capture_output=True, text=True)
    except OSError as e:   # iverilog not installed
        (work / f"{name}.log").write_text(f"iverilog: {e}\n")
        return "COMPILE_ERROR", None
    log = comp.stdout + comp.stderr
    if comp.returncode != 0 or not exe.exists():
        (work / f"{name}.log").write_text(log)
        return "COMPILE_ERROR", None
    sim = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    log += sim.stdout + sim.stderr
    (work / f"{name}.log").write_text(log)
    found = re.findall(r"SWALT_SIM (PASS|FAIL) vectors=(\d+) mismatches=(\d+)", log)
    if len(found) != 1:   # none, or two testbenches' worth: nothing to judge
        return "NO_RESULT" if not found else f"NO_RESULT({len(found)} result lines)", None
    status, vectors, mismatches = found[0][0], int(found[0][1]), int(found[0][2])
    if status == "PASS" and (sim.returncode != 0 or vectors == 0 or mismatches != 0):
        status = "FAIL"
    return f"{status}({vectors} vectors, {mismatches} mismatches)", (vectors, mismatches)


def main():
    ap = argparse.ArgumentParser()
    for k in ("model", "tb", "rtl", "routed", "work"):
        ap.add_argument("--" + k, required=True)
    ap.add_argument("--tb-top", required=True, help="the testbench's top module")
    blockrec.add_args(ap)
    a = ap.parse_args()
    work = pathlib.Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    out, counts = {}, {}
    for name, net in (("rtl", a.rtl), ("routed", a.routed)):
        missing = [f for f in (a.model, a.tb, net) if not pathlib.Path(f).is_file()]
        if missing:   # iverilog would stop on it too; say which file
            out[name] = f"NO_INPUT({', '.join(map(str, missing))})"
            (work / f"{name}.log").write_text(f"missing input: {missing}\n")
            continue
        out[name], n = run(name, net, a, work)
        if n:
            counts[f"{name}_vectors"], counts[f"{name}_mismatches"] = n
    print(f"SIM_RTL={out['rtl']}\nSIM_ROUTED={out['routed']}")
    ok = out["rtl"].startswith("PASS(") and out["routed"].startswith("PASS(")
    blockrec.write(a, ok, counts, [f for f in (a.model, a.tb, a.rtl, a.routed) if pathlib.Path(f).is_file()],
                   [work / f"{n}.log" for n in out],
                   {"rtl": out["rtl"], "routed": out["routed"], "tb_top": a.tb_top})
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
