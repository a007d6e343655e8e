#!/usr/bin/env python3
"""Icarus simulation of the block with our Verilog cell models.

Runs the testbench on (1) the RTL netlist, (2) the routed netlist from the flow, and (3) a
negative control: the routed netlist with the last inverter removed (seven inversions, so
out = !in), which the testbench must reject. Prints KEY=VALUE; exit 1 unless 1 and 2 pass and 3 fails.
--record STEP ITEM writes the three outcomes and their vector counts as a record (blockrec.py).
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
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(exe), "-s", "tb_inv_chain",
                           str(a.tb), str(netlist), str(a.model)],
                          capture_output=True, text=True)
    log = comp.stdout + comp.stderr
    if comp.returncode != 0:
        (work / f"{name}.log").write_text(log)
        return "COMPILE_ERROR", None
    sim = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    log += sim.stdout + sim.stderr
    (work / f"{name}.log").write_text(log)
    m = re.search(r"SWALT_SIM (PASS|FAIL) vectors=(\d+) mismatches=(\d+)", log)
    if not m:
        return "NO_RESULT", None
    status = m.group(1)
    if status == "PASS" and sim.returncode != 0:
        status = "FAIL"
    return f"{status}({m.group(2)} vectors, {m.group(3)} mismatches)", (int(m.group(2)), int(m.group(3)))


def mutate(routed_text):
    """Drop the instance that drives `out` and connect its input straight to `out`."""
    insts = list(re.finditer(r"\bswalt_inv_1\s+(\S+)\s*\((.*?)\);", routed_text, re.S))
    for m in insts:
        pins = dict(re.findall(r"\.(\w+)\(([^)]*)\)", m.group(2)))
        if pins.get("Y", "").strip() == "out":
            body = routed_text[:m.start()] + f"assign out = {pins['A'].strip()};" + routed_text[m.end():]
            return body
    raise SystemExit("no inverter drives `out` in the routed netlist")


def main():
    ap = argparse.ArgumentParser()
    for k in ("model", "tb", "rtl", "routed", "work"):
        ap.add_argument("--" + k, required=True)
    blockrec.add_args(ap)
    a = ap.parse_args()
    work = pathlib.Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    if not pathlib.Path(a.model).exists():
        sys.exit(f"no Verilog models at {a.model}")
    mutant = work / "inv_chain_mutant.v"
    mutant.write_text(mutate(pathlib.Path(a.routed).read_text()))
    out, counts = {}, {}
    for name, net in (("rtl", a.rtl), ("routed", a.routed), ("mutant", mutant)):
        out[name], n = run(name, net, a, work)
        if n:
            counts[f"{name}_vectors"], counts[f"{name}_mismatches"] = n
    rejected = "yes" if out["mutant"].startswith("FAIL") else "no: " + out["mutant"]
    print(f"SIM_RTL={out['rtl']}\nSIM_ROUTED={out['routed']}\nSIM_MUTANT_REJECTED={rejected}")
    ok = out["rtl"].startswith("PASS") and out["routed"].startswith("PASS") and out["mutant"].startswith("FAIL")
    blockrec.write(a, ok, counts, [a.model, a.tb, a.rtl, a.routed],
                   [work / f"{n}.log" for n in out] + [mutant],
                   {"rtl": out["rtl"], "routed": out["routed"], "mutant": out["mutant"], "mutant_rejected": rejected})
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
