#!/usr/bin/env python3
"""Figures of a finished flow run (KEY=VALUE), and the tap-interval check on the final DEF.

    flow_figures.py WORK_HOME RESULTS_DIR [--design NAME]   the flow's figures and the tap check of
                                                             6_final.def (NAME: the ORFS design, inv_chain)
    flow_figures.py --taps DEF --lef LEF         the tap check alone, on any DEF

Fails (exit 1) when the detailed router left DRC errors or antenna violations, or when two taps in a row
(row-end taps included, filler taps not) are farther apart than the latch-up bound
P_max = 2 * (latchup.max - edge.inset.diff) + tap width (make_platform.tap_pitch), or a logic cell lies
outside its row's end taps. The placement aims at a pitch one site below P_max (TAP_PITCH_PLACED_UM);
that margin is the placement's, the check's limit is the bound itself. With --record STEP ITEM the
figures, the verdict and the flow's results (outputs) are written as a record (blockrec.py); make names
what ORFS read with --also-read and when it began with --started.
"""
import argparse
import json
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "rules"))
import blockrec  # noqa: E402
from make_platform import tap_pitch  # noqa: E402
from rules import Rules  # noqa: E402


def taps_by_row(def_text):
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))
    rows = {}
    for name, master, x, y in re.findall(
            r"^\s*-\s+(\S+)\s+(\S+)\s+.*?(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", def_text, re.M):
        rows.setdefault(int(y) / dbu, []).append((int(x) / dbu, name, master))
    return rows


def tap_width(lef_text):
    return float(re.search(r"MACRO swalt_tap\b.*?SIZE\s+([\d.]+)\s+BY", lef_text, re.S).group(1))


def tap_check(def_text, tap_w):
    """Figures of the tap check and whether it passes: worst in-row distance between the left edges of
    successive taps against the latch-up bound."""
    placed, bound = tap_pitch(Rules(), tap_w)
    worst, ntaps, problems = 0.0, 0, []
    for y, insts in sorted(taps_by_row(def_text).items()):
        taps = sorted(x for x, name, m in insts if m == "swalt_tap" and not name.startswith("FILLER"))
        ntaps += len(taps)
        cells = [x for x, name, m in insts if m != "swalt_tap"]
        if cells and (not taps or min(cells) < taps[0] or max(cells) > taps[-1]):
            problems.append(f"row y={y}: a logic cell lies outside the row-end taps")
        for a, b in zip(taps, taps[1:]):
            worst = max(worst, b - a)
    # every row of the floorplan holds taps (a row of only fillers still has wells to tie)
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))
    rows = taps_by_row(def_text)
    for y in re.findall(r"^ROW\s+\S+\s+\S+\s+-?\d+\s+(-?\d+)\s", def_text, re.M):
        if not any(m == "swalt_tap" and not n.startswith("FILLER") for _, n, m in rows.get(int(y) / dbu, [])):
            problems.append(f"row y={int(y) / dbu}: no tap")
    if worst > bound + 1e-6:
        problems.append(f"tap distance {worst:.3f} um > latch-up bound {bound} um")
    fig = {"TAPS": ntaps, "TAP_PITCH_MAX_UM": round(worst, 4), "TAP_PITCH_LIMIT_UM": bound,
           "TAP_PITCH_PLACED_UM": placed, "TAP_PITCH_MARGIN_UM": round(bound - worst, 4)}
    return not problems, fig, problems


def area_figures(def_text, lef_text):
    """Die, row and cell area (um^2) of a placed DEF, and the utilisation: the area of the design's cells
    and taps over the area of the rows. The flow's fillers (FILLER_*) are not counted: they only close
    the rows, and the flow's own utilisation figure counts them."""
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))
    die = [int(v) / dbu for v in re.search(r"DIEAREA\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)",
                                           def_text).groups()]
    sizes = {m: (float(w), float(h)) for m, w, h in
             re.findall(r"^MACRO\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef_text, re.M | re.S)}
    r = Rules()
    rows = re.findall(r"^ROW\s+\S+\s+\S+\s+-?\d+\s+-?\d+\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)", def_text, re.M)
    row_area = sum(int(nx) * int(ny) for nx, ny in rows) * r["site.width"] * r["cell.height"]
    comps = def_text[def_text.index("\nCOMPONENTS"):def_text.index("END COMPONENTS")]
    cells = [(n, m) for n, m in re.findall(r"^\s*-\s+(\S+)\s+(\S+)", comps, re.M) if not n.startswith("FILLER")]
    cell_area = sum(sizes[m][0] * sizes[m][1] for _, m in cells)
    return {"DIE_AREA_UM2": round((die[2] - die[0]) * (die[3] - die[1]), 4), "ROWS": len(rows),
            "ROW_AREA_UM2": round(row_area, 4), "CELL_AREA_UM2": round(cell_area, 4),
            "UTILISATION": round(cell_area / row_area, 4)}


def route_check(route, rep):
    """Figures of the routed block from the flow's JSON metrics; passes with no DRC error left by the
    detailed router and no antenna violation."""
    fig = {
        "ROUTE_DRC_ERRORS": route["detailedroute__route__drc_errors"],
        "WIRELENGTH_UM": route["detailedroute__route__wirelength"],
        "ANTENNA_NETS": route["detailedroute__antenna__violating__nets"],
        "INSTANCES": rep["finish__design__instance__count"],
        "SETUP_WS_NS": rep["finish__timing__setup__ws"],
    }
    return fig["ROUTE_DRC_ERRORS"] == 0 and fig["ANTENNA_NETS"] == 0, fig


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("work", nargs="?")
    ap.add_argument("res", nargs="?")
    ap.add_argument("--taps", help="check only the taps of this DEF")
    ap.add_argument("--lef", help="cell LEF giving the width of swalt_tap (with --taps; else the platform's)")
    ap.add_argument("--design", default="inv_chain", help="the ORFS DESIGN_NICKNAME of WORK_HOME's run")
    blockrec.add_args(ap)
    a = ap.parse_args()
    fig, ok, inputs, outputs = {}, True, [], []
    if a.taps:
        def_path, lef = pathlib.Path(a.taps), pathlib.Path(a.lef)
    else:
        work, res = pathlib.Path(a.work), pathlib.Path(a.res)
        logs = work / "logs" / "swalt" / a.design / "base"
        ok, fig = route_check(json.loads((logs / "5_2_route.json").read_text()),
                             json.loads((logs / "6_report.json").read_text()))
        def_path = res / "6_final.def"
        lef = pathlib.Path(a.lef) if a.lef else res.parents[4] / "platform" / "lef" / "swalt_cells.lef"
        # the flow's results the checks read, and the metrics read here
        outputs = [res / f for f in ("1_2_yosys.v", "1_synth.v", "6_final.v", "6_final.def", "6_final.gds",
                                     "6_final.odb") if (res / f).exists()]
        outputs += [logs / "5_2_route.json", logs / "6_report.json"]
    inputs += [lef, Rules().path]
    taps_ok, tap_fig, problems = tap_check(def_path.read_text(), tap_width(lef.read_text()))
    fig.update(tap_fig)
    if not a.taps:
        fig.update(area_figures(def_path.read_text(), lef.read_text()))
    for k, v in fig.items():
        print(f"{k}={v}")
    for p in problems:
        print(p, file=sys.stderr)
    blockrec.write(a, ok and taps_ok, {k.lower(): v for k, v in fig.items()}, inputs, outputs,
                   {"problems": problems})
    sys.exit(0 if ok and taps_ok else 1)


if __name__ == "__main__":
    main()
