#!/usr/bin/env python3
"""Figures of a finished flow run (KEY=VALUE), and the tap-interval check on the final DEF.

Fails (exit 1) when the detailed router left DRC errors or antenna violations, or when two taps
in a row (row-end taps included, filler taps not) are farther apart than the latch-up pitch.
"""
import json
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "rules"))
from make_platform import tap_pitch  # noqa: E402
from rules import Rules  # noqa: E402


def taps_by_row(def_text):
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))
    rows = {}
    for name, master, x, y in re.findall(
            r"^\s*-\s+(\S+)\s+(\S+)\s+.*?(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", def_text, re.M):
        rows.setdefault(int(y) / dbu, []).append((int(x) / dbu, name, master))
    return rows


def main():
    work, res = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    logs = work / "logs" / "swalt" / "inv_chain" / "base"
    route = json.loads((logs / "5_2_route.json").read_text())
    rep = json.loads((logs / "6_report.json").read_text())
    fig = {
        "ROUTE_DRC_ERRORS": route["detailedroute__route__drc_errors"],
        "WIRELENGTH_UM": route["detailedroute__route__wirelength"],
        "ANTENNA_NETS": route["detailedroute__antenna__violating__nets"],
        "INSTANCES": rep["finish__design__instance__count"],
        "SETUP_WS_NS": rep["finish__timing__setup__ws"],
    }
    r = Rules()
    lef = (res.parents[4] / "platform" / "lef" / "swalt_cells.lef")
    tap_w = float(re.search(r"MACRO swalt_tap\b.*?SIZE\s+([\d.]+)\s+BY", lef.read_text(), re.S).group(1))
    pitch, _ = tap_pitch(r, tap_w)
    worst = 0.0
    rows = taps_by_row((res / "6_final.def").read_text())
    ntaps = 0
    for y, insts in sorted(rows.items()):
        taps = sorted(x for x, name, m in insts if m == "swalt_tap" and not name.startswith("FILLER"))
        ntaps += len(taps)
        cells = [x for x, name, m in insts if m != "swalt_tap"]
        if cells and (not taps or min(cells) < taps[0] or max(cells) > taps[-1]):
            print(f"row y={y}: a logic cell lies outside the row-end taps", file=sys.stderr)
            worst = float("inf")
        for a, b in zip(taps, taps[1:]):
            worst = max(worst, b - a)
    fig.update(TAPS=ntaps, TAP_PITCH_MAX_UM=round(worst, 3), TAP_PITCH_LIMIT_UM=pitch)
    for k, v in fig.items():
        print(f"{k}={v}")
    bad = fig["ROUTE_DRC_ERRORS"] != 0 or fig["ANTENNA_NETS"] != 0 or worst > pitch + 1e-6
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
