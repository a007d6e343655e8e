"""What a datasheet takes from the oscillator stage (oscillators/, `make oscillators`) on the RC-extracted
cells: per corner (tt, ss, ff) the VDD grid with frequency, swing and supply current, the stated lowest
VDD and swing bound, the temperature, and the current at the stated supplies (records osc/<cell>_<corner>);
for a cell with a MOS capacitor, the capacitor's gate area and its capacitance against VDD at each corner
(record osc/<cell>_cap).

Reads the records only (record/record.py, each checked fresh), never a bench. A record that is missing,
stale, not a pass, or short of a field the page prints is an error naming it.
"""
import math
import sys

from paths import ROOT

sys.path.insert(0, str(ROOT / "record"))
import record  # noqa: E402

CORNERS = ("tt", "ss", "ff")
STEP = "osc"
# every point's fields, and those of a point that oscillates (the bench leaves them out of one that does not)
POINT_KEYS = ("vdd_v", "oscillates", "periods")
MEASURED = ("freq_hz", "swing_v", "swing_frac", "idd_a")
CAP_KEYS = ("cap_mean_f", "node_mean_f")


class OscError(Exception):
    pass


def item(cell, corner):
    return f"{cell}_{corner}"


def cap_item(cell):
    return f"{cell}_cap"


def items(cell, capacitor):
    """The items of the records a cell's page reads (`capacitor`: the cell has a MOS capacitor)."""
    return [item(cell, k) for k in CORNERS] + ([cap_item(cell)] if capacitor else [])


def _num(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise OscError(f"{what}: {x!r} is not a number")
    return float(x)


def _need(d, keys, where):
    miss = [k for k in keys if k not in d]
    if miss:
        raise OscError(f"{where}: no {miss}")


def check(cell, corner, d, where):
    """The record's data as the page uses it, points by rising VDD; any field missing or of the wrong kind
    is an error."""
    _need(d, ("cell", "corner", "netlist", "temp_c", "lowest_vdd_v", "swing_bound", "points", "current_a"), where)
    if d["cell"] != cell or d["corner"] != corner:
        raise OscError(f"{where}: the record is of {d['cell']} at {d['corner']}, not {cell} at {corner}")
    pts = []
    for n, p in enumerate(d["points"]):
        w = f"{where} point {n}"
        _need(p, POINT_KEYS, w)
        if not isinstance(p["oscillates"], bool):
            raise OscError(f"{w}: oscillates {p['oscillates']!r} is not true or false")
        q = {"vdd_v": _num(p["vdd_v"], f"{w} vdd_v"), "oscillates": p["oscillates"],
             "periods": _num(p["periods"], f"{w} periods")}
        if p["oscillates"]:
            _need(p, MEASURED, w)
            q.update({k: _num(p[k], f"{w} {k}") for k in MEASURED})
        pts.append(q)
    vdds = [p["vdd_v"] for p in pts]
    if not pts or len(set(vdds)) != len(vdds):
        raise OscError(f"{where}: the points' VDDs {vdds} are not one grid")
    pts.sort(key=lambda p: p["vdd_v"])
    low = _num(d["lowest_vdd_v"], f"{where} lowest_vdd_v")
    at_low = [p for p in pts if p["vdd_v"] == low]
    if len(at_low) != 1 or not at_low[0]["oscillates"]:
        raise OscError(f"{where}: no oscillating point at the stated lowest VDD {low} V")
    if not isinstance(d["current_a"], dict) or not d["current_a"]:
        raise OscError(f"{where}: current_a {d['current_a']!r} holds no supply")
    cur = {}
    for k, v in d["current_a"].items():
        try:
            vdd = float(k)
        except ValueError:
            raise OscError(f"{where}: current_a key {k!r} is not a VDD") from None
        cur[vdd] = None if v is None else _num(v, f"{where} current_a[{k}]")
    return {"netlist": str(d["netlist"]), "temp_c": _num(d["temp_c"], f"{where} temp_c"), "lowest": low,
            "bound": _num(d["swing_bound"], f"{where} swing_bound"), "points": pts,
            "current": dict(sorted(cur.items()))}


def check_cap(cell, d, where):
    """The capacitor record's data: gate area (total and per kind), temperature, netlist and per corner
    {vdd: {capacitor mean, node mean}} by rising VDD."""
    _need(d, ("cell", "netlist", "node", "temp_c", "corners", "gate_area_um2", "gate_area_by_kind_um2"), where)
    if d["cell"] != cell:
        raise OscError(f"{where}: the record is of {d['cell']}, not {cell}")
    if not isinstance(d["corners"], dict) or sorted(d["corners"]) != sorted(CORNERS):
        raise OscError(f"{where}: corners {sorted(d['corners']) if isinstance(d['corners'], dict) else d['corners']}, "
                       f"not {list(CORNERS)}")
    corners = {}
    for k in CORNERS:
        rows = {}
        for v, s in d["corners"][k].items():
            try:
                vdd = float(v)
            except ValueError:
                raise OscError(f"{where} {k}: {v!r} is not a VDD") from None
            _need(s, CAP_KEYS, f"{where} {k} {v} V")
            rows[vdd] = {c: _num(s[c], f"{where} {k} {v} V {c}") for c in CAP_KEYS}
        if not rows:
            raise OscError(f"{where} {k}: no VDD")
        corners[k] = dict(sorted(rows.items()))
    grids = {tuple(r) for r in corners.values()}
    if len(grids) != 1:
        raise OscError(f"{where}: the corners' VDDs differ")
    kinds = d["gate_area_by_kind_um2"]
    if not isinstance(kinds, dict) or not kinds:
        raise OscError(f"{where}: gate_area_by_kind_um2 {kinds!r}")
    return {"netlist": str(d["netlist"]), "node": str(d["node"]), "temp_c": _num(d["temp_c"], f"{where} temp_c"),
            "area": _num(d["gate_area_um2"], f"{where} gate_area_um2"),
            "by_kind": {k: _num(v, f"{where} gate_area_by_kind_um2[{k}]") for k, v in sorted(kinds.items())},
            "corners": corners}


def _load(it):
    r = record.load(STEP, it)
    if r["verdict"] != "pass":
        raise OscError(f"{STEP}/{it}: verdict {r['verdict']!r}, not pass")
    return r["data"], record.folder() / STEP / f"{it}.json"


def load(cell, capacitor, corners=CORNERS):
    """({corner: data as check() gives it}, the capacitor's as check_cap() gives it or None, [record files
    read]). `capacitor`: the cell has a MOS capacitor, whose record it must then have."""
    out, files = {}, []
    for corner in corners:
        d, f = _load(item(cell, corner))
        out[corner] = check(cell, corner, d, f"{STEP}/{item(cell, corner)}")
        files.append(f)
    cap = None
    if capacitor:
        d, f = _load(cap_item(cell))
        cap = check_cap(cell, d, f"{STEP}/{cap_item(cell)}")
        files.append(f)
    return out, cap, files
