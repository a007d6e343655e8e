#!/usr/bin/env python3
"""The first5 block's short report, written from the records of its make steps.

Every figure is read from a record (record/record.py, checked fresh: a missing or stale record, or one
whose check did not pass, stops the report with an error naming it) and the report names that record
beside the figure. `make -C block first5-report` writes build/block/first5/report.md; the committed
copy is block/first5/report.md, and tests/test_first5.py requires the two to be equal.

    first5_report.py --out FILE [--record STEP ITEM]
"""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "record"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blockrec  # noqa: E402
import record  # noqa: E402

TOP = "swalt_first5"
# The block corners, in the spec's order (block/Makefile's STA_CORNERS).
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
CHECKS = (("block-domains", TOP, "every instance kept, in its region, on its supply"),
          ("block-kitcheck", TOP, "no kit cell in netlists, DEF, GDS, platform"),
          ("block-drc-magic", TOP, "Magic drc(full) on the merged GDS"),
          ("block-drc-klayout", TOP, "KLayout sky130A_mr.drc on the merged GDS"),
          ("block-lvs", TOP, "Magic extraction vs the flow's netlist (netgen), three supplies"),
          ("block-sim", TOP, "Icarus: RTL and routed netlist with our models"),
          ("block-supply", TOP, "ngspice on the extracted block: supplies apart, DUTs switching at 60 mV"))


def load(step, item, used):
    try:
        r = record.load(step, item)
    except record.RecordError as e:
        raise SystemExit(f"first5 report: {e}")
    if not r.passed:
        raise SystemExit(f"first5 report: {step}/{item} did not pass ({r.verdict}): nothing to report")
    used.append(record.folder() / step / f"{item}.json")
    return r


def num(v, unit="", nd=None):
    return (f"{v:.{nd}f}" if nd is not None else f"{v:g}") + (f" {unit}" if unit else "")


def report():
    used = []
    f = load("block-flow", TOP, used)
    c = f.counts
    rows = [
        ("die area", num(c["die_area_um2"], "um^2", 2), "block-flow"),
        ("row area (2 logic rows, 2 DUT rows)", num(c["row_area_um2"], "um^2", 2), "block-flow"),
        ("cell area (the design's cells and taps; fillers not counted)", num(c["cell_area_um2"], "um^2", 2),
         "block-flow"),
        ("utilisation (cell area / row area)", f"{100 * c['utilisation']:.1f} %", "block-flow"),
        ("wire length (detailed router)", num(c["wirelength_um"], "um"), "block-flow"),
        ("router DRC errors / antenna nets", f"{c['route_drc_errors']} / {c['antenna_nets']}", "block-flow"),
        ("taps", num(c["taps"]), "block-flow"),
        ("widest in-row tap distance, all rows / latch-up limit",
         f"{num(c['tap_pitch_max_um'], 'um', 2)} / {num(c['tap_pitch_limit_um'], 'um', 2)}", "block-flow"),
    ]
    d = load("block-domains", TOP, used).counts
    rows.append(("cells on VPWR / on VDD_DUT (taps and fillers included)",
                 f"{d['cells_on_vpwr']} / {d['cells_on_vdd_dut']}", "block-domains"))
    for corner in CORNERS:
        w = load("block-sta", f"{TOP}.{corner}", used).data["readout"]["worst"]
        rows.append((f"STA worst setup / hold slack, {corner}",
                     f"{num(w['worst_slack_max_ns'], 'ns', 3)} / {num(w['worst_slack_min_ns'], 'ns', 3)}",
                     f"block-sta/{TOP}.{corner}"))
    s = load("block-supply", TOP, used).counts
    rows.append(("current between VPWR and VDD_DUT (VDD_DUT 60 mV, VPWR 60 mV to 1.8 V), DUT inputs low / high",
                 f"{s['supply_current_A_inputs_lo']:g} A / {s['supply_current_A_inputs_hi']:g} A "
                 f"(bound {s['bound_A']:g} A)", "block-supply"))
    for dut, name in (("k5", "tist_k5"), ("k1", "tist_k1"), ("inv", "inv_1"), ("st6", "st6")):
        rows.append((f"{name} output at VDD_DUT 60 mV, VPWR 1.8 V: start / input high / end"
                     + (" (dont_use at 60 mV: not judged)" if dut == "st6" else ""),
                     " / ".join(f"{1000 * s[f'{dut}_v{k}_V']:.1f} mV" for k in range(3)), "block-supply"))
    out = ["# swalt_first5: figures", "",
           "Written by `make -C block first5-report` (block/scripts/first5_report.py) from the records of "
           "the block's make steps, build/record/<step>/<item>.json; each row names its record "
           f"(item {TOP} unless given).", "",
           "| figure | value | record |", "|---|---|---|"]
    out += [f"| {a} | {b} | {r} |" for a, b, r in rows]
    out += ["", "Checks (each passed in the run its record names):", ""]
    for step, item, what in CHECKS:
        load(step, item, used)
        out.append(f"- {step}: {what}")
    return "\n".join(out) + "\n", used


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True)
    blockrec.add_args(ap)
    a = ap.parse_args()
    text, used = report()
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    print(text)
    blockrec.write(a, True, {"records": len(used)}, used, [out], {})


if __name__ == "__main__":
    main()
