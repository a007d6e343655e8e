"""The report of the hysteresis onsets on the RC-extracted cells, one section a corner.

    python3 hystreport.py --corners tt[,ss,ff] --out REPORT.md [--record ITEM]

Reads the records only (never runs a bench): hysteresis/extracted[_<corner>] (the DC bench,
hysteresis.py), ramp/extracted[_<corner>] (the ramp transient, hystramp.py) and, at tt,
hysteresis/schematic. Per cell: the extracted onset by both methods and their difference, the
schematic onset, the prediction of eq. (6) or (1) (n of that corner), the widths at 100 and 200 mV, the
VDDs where the cell is stuck; then the acceptance on the extracted sweep. No CPU seconds here (they
differ run to run, and CI compares the committed tt section with its own): they are in the records.
CI writes the tt section alone; `make update-reports` the three, and commits them
(science/reports/hysteresis_extracted.md); a test compares the committed tt section with CI's.
"""
import argparse
import pathlib
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "record"))
sys.path.insert(0, str(HERE.parent / "characterisation"))
import record  # noqa: E402

import hysteresis as hb  # noqa: E402  (the onset rule, the acceptance and the states it reports)

TITLE = "# Hysteresis onsets on the extracted cells, "
AGREE_MV = 2.0      # the two methods' onsets agree within this (tests/test_hysteresis_extracted.py)


def item(corner):
    return "extracted" if corner == "tt" else f"extracted_{corner}"


def mv(x):
    return "none" if x is None else f"{x:g}"


def section(corner):
    """The report of one corner and the records it read."""
    dc = record.load("hysteresis", item(corner))
    rp = record.load("ramp", item(corner))
    used = [dc, rp]
    sch = record.load("hysteresis", "schematic" if corner == "tt" else f"schematic_{corner}")
    used.append(sch)
    cells = dc["data"]["cells"]
    ron = rp["data"]["onset_mV"]
    lines = [f"{TITLE}{dc['data']['corner']}", "",
             f"RC-extracted netlists (sign-off's pex, the Liberty's): DC bench (hysteresis.py, one ngspice session, "
             f"coarse grid {dc['data']['vdd_mV'][0]:g}..{dc['data']['vdd_mV'][-1]:g} mV in "
             f"{dc['data']['vdd_mV'][1] - dc['data']['vdd_mV'][0]:g} mV steps, every change of state "
             f"bisected to {dc['data']['refine_mV']:g} mV) and ramp transient (hystramp.py, its own bench, grid "
             f"{rp['data']['vdd']}, each onset's bracket refined to {rp['data']['refine_mV']:g} mV). Onset: the lowest "
             f"VDD with hysteresis (window > {hb.HYST_MIN_MV:g} mV inside the supply) from which every higher VDD "
             f"is hysteresis or stuck. Predicted: eq. (6) with n = {dc['data']['n']:.3f} (gm/Id at {corner}), eq. (1) "
             f"for swalt_st6; never a pass mark. Schematic: the DC bench on the CDLs written as source at {corner}.", "",
             "| cell | onset DC (mV) | onset ramp (mV) | DC - ramp (mV) | schematic onset (mV) | predicted (mV) "
             "| width at 100 mV | width at 200 mV | stuck (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for c, v in cells.items():
        on, r = v["onset_mV"], ron.get(c)
        diff = f"{on - r:+.2f}" if on is not None and r is not None else "-"
        s_on = mv(sch["data"]["cells"][c]["onset_mV"]) if sch and c in sch["data"]["cells"] else "-"
        pr = "-" if v["predicted_mV"] is None else f"{v['predicted_mV']:.1f}"
        res = [tuple(row) for row in v["sweep"]]
        lines.append(f"| {c} | {mv(on)} | {mv(r)} | {diff} | {s_on} | {pr} | {hb.width_at(res, 100)} | "
                     f"{hb.width_at(res, 200)} | {hb.ranges_text([tuple(x) for x in v['stuck_mV']])} |")
    errs = dc["data"]["acceptance"]
    lines += ["", "Acceptance on the extracted sweep (K5 < K1 < K1/5, st6 above K5, no hysteresis on swalt_inv_1): "
              + ("PASS" if not errs else "FAIL: " + "; ".join(errs)),
              "", f"VDDs swept: DC {sum(len(v['sweep']) for v in cells.values())}, ramp "
              f"{sum(len(x) for x in rp['data']['cells'].values())} (cell-VDDs; each run's CPU seconds are in its "
              f"record, data.cpu_s). DC sweeps swept again with another input step (a step against the cell's "
              f"sense): {', '.join(dc['data']['retried']) or 'none'}. DC states seen at one VDD alone, swept at "
              f"every input step (the state most sweeps show stands): {', '.join(dc['data']['alone']) or 'none'}."]
    return "\n".join(lines) + "\n", used


def sections(text):
    """{corner label: section text} of a report (the committed one is compared corner by corner)."""
    out, cur = {}, None
    for line in text.splitlines(keepends=True):
        if line.startswith(TITLE):
            cur = line[len(TITLE):].strip()
            out[cur] = ""
        if cur is not None:
            out[cur] += line
    return {k: v.rstrip("\n") + "\n" for k, v in out.items()}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="tt")
    ap.add_argument("--out", required=True)
    ap.add_argument("--record", help="record item of step `hysteresis`")
    a = ap.parse_args(argv)
    t0 = time.time()
    parts, used = [], []
    try:
        for corner in a.corners.split(","):
            text, recs = section(corner)
            parts.append(text)
            used += recs
    except record.RecordError as e:
        sys.exit(f"hystreport: {e}")
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))
    if a.record:
        ins = [record.folder() / r["step"] / f"{r['item']}.json" for r in used] + [pathlib.Path(__file__)]
        record.write("hysteresis", a.record, "pass", {"corners": len(parts)}, ins, [out],
                     {"corners": a.corners.split(",")}, started=t0)
    print(out.read_text())


if __name__ == "__main__":
    main()
