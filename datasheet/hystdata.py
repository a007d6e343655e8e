"""What a datasheet takes from the hysteresis bench on the RC-extracted cells (science/): per corner the
DC sweep (width against VDD), the onset by the DC bench and by the ramp, the prediction and n.

Reads the records only (record/record.py, each checked fresh), never a bench: hysteresis/extracted and
ramp/extracted at tt, hysteresis/extracted_<corner> and ramp/extracted_<corner> elsewhere.
"""
import sys

from paths import ROOT

sys.path.insert(0, str(ROOT / "record"))
sys.path.insert(0, str(ROOT / "science"))
import record  # noqa: E402

import hysteresis as hb  # noqa: E402  (which equation each cell's prediction is)

CORNERS = ("tt", "ss", "ff")


def item(corner):
    return "extracted" if corner == "tt" else f"extracted_{corner}"


def equation(cell):
    """'6' (TI-ST, eq. (6)), '1' (classical, eq. (1)) or None (no prediction)."""
    k = hb.CELLS[cell][1]
    return None if k is None else ("1" if k == "classical" else "6")


def load(corners=CORNERS):
    """({corner: {cell: {...}}}, [record files read]). Per cell: sweep [(vdd_mV, state, width_mV|None)],
    onset_dc, onset_ramp, predicted (mV or None), stuck [(from, to)]; per corner also its label, n and
    the VDD grid of the DC bench."""
    out, files = {}, []
    for corner in corners:
        dc = record.load("hysteresis", item(corner))
        rp = record.load("ramp", item(corner))
        files += [record.folder() / r["step"] / f"{r['item']}.json" for r in (dc, rp)]
        d = dc["data"]
        cells = {}
        for c, v in d["cells"].items():
            if c not in rp["data"]["onset_mV"]:
                raise record.RecordError(f"ramp/{item(corner)}: no onset of {c}")
            cells[c] = {"sweep": [(row[0], row[1], row[2]) for row in v["sweep"]],
                        "onset_dc": v["onset_mV"], "onset_ramp": rp["data"]["onset_mV"][c],
                        "predicted": v["predicted_mV"], "stuck": [tuple(x) for x in v["stuck_mV"]]}
        out[corner] = {"label": d["corner"], "n": d["n"], "grid": (d["vdd_mV"][0], d["vdd_mV"][-1]),
                       "cells": cells}
    return out, files
