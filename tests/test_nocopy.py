"""No-copy check (signoff/nocopy.py via signoff/nocopy_check.py): kit cells moved, mirrored, rotated and
renamed are flagged; our own cells and kit cells one grid step away are not, with the exact XOR reported.

Damaged kit cells are made at test time in tmp folders by tests/nocopy_damage.py (klayout), never kept.
Our own cells are judged on make's records nocopy/<cell>.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import KIT, ROOT, need_kit, rec

sys.path.insert(0, str(ROOT / "signoff"))
import record  # noqa: E402
from nocopy_check import kit_gds, nocopy_check, summary  # noqa: E402

HD = KIT / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
HDP = "sky130_fd_sc_hd__"
MAGS = Path(os.environ.get("SWALT_CELLS", ROOT / "build" / "cells"))
GRID = 0.005  # um
ROW_UP = 2.72 + 0.68  # a mirrored (MX) 2.72 um kit cell whose box then starts 0.68 um up

# name -> (kit cell, our name, orientation, dx um, dy um)
COPIES = {
    "a_inv_1_MX_up_0.68": ("inv_1", "swalt_inv_1", "MX", 0.0, ROW_UP),
    "a_inv_1_MX_then_up_0.68": ("inv_1", "swalt_inv_1", "MX", 0.0, 0.68),
    "inv_1_up_0.68": ("inv_1", "swalt_inv_1", "R0", 0.0, 0.68),  # the one that passed the old xor check
    "b_nand2_1_right_half_site": ("nand2_1", "swalt_nand2_1", "R0", 0.23, 0.0),
    "c_inv_1_own_origin": ("inv_1", "swalt_inv_1", "R0", 0.0, 0.0),
    "nand2_1_MYR90_odd_shift": ("nand2_1", "swalt_nand2_1", "MYR90", 10.005, -3.335),
    "a21oi_1_R90": ("a21oi_1", "swalt_a21oi_1", "R90", 1.38, 0.17),
    "dfxtp_1_R180": ("dfxtp_1", "swalt_dfxtp_1", "R180", -0.46, 4.08),
    "xor2_1_R270": ("xor2_1", "swalt_xor2_1", "R270", 0.0, 0.0),
    "mux2_1_MY": ("mux2_1", "swalt_mux2_1", "MY", 0.92, 0.68),
    "o21ai_0_MXR90": ("o21ai_0", "swalt_o21ai_0", "MXR90", 2.5, 2.5),
    # diff and poly empty on both sides, li1 equal: still a copy (li1 is drawn)
    "tapvpwrvgnd_1_up_0.68": ("tapvpwrvgnd_1", "swalt_tap", "R0", 0.0, 0.68),
}
# one grid step added to one shape of the kit inv_1 (kit coordinates, um), then MX and ROW_UP as case a.
# Each sliver touches one edge from outside, so the XOR is exactly its area: GRID x edge length.
# The diff and poly slivers move that layer's bbox corner, so only the other layers' bboxes line up.
ONE_STEP = {
    "li1": (["67/20", 0.650, 1.075, 0.655, 1.315], GRID * 0.240),  # A pin box, right edge
    "diff": (["65/20", 0.340, 0.230, 1.010, 0.235], GRID * 0.670),  # nmos diff, bottom edge
    "poly": (["66/20", 0.600, 0.100, 0.750, 0.105], GRID * 0.150),  # gate, bottom end
}


def our_cells():
    names = sorted(p.stem for p in MAGS.glob("swalt_*.mag"))
    return names or ["swalt_inv_1", "swalt_tap"]


@pytest.fixture(scope="session")
def damaged(tmp_path_factory):
    """All damaged kit cells, made by one klayout run a worker (session: the workers take tests of
    every file in turn, and a module fixture would be made again at each return): name -> GDS path."""
    need_kit()
    d = tmp_path_factory.mktemp("nocopy_damage")
    spec = [{"cell": HDP + k, "name": n, "orient": o, "dx": dx, "dy": dy, "out": str(d / f"{key}.gds")}
            for key, (k, n, o, dx, dy) in COPIES.items()]
    spec += [{"cell": HDP + "inv_1", "name": "swalt_inv_1", "orient": "MX", "dy": ROW_UP, "add": [box],
              "out": str(d / f"step_{layer}.gds")} for layer, (box, _) in ONE_STEP.items()]
    # nothing on diff/poly/li1: only met1 rails and nwell, equal to many kit cells' met1
    spec.append({"cell": HDP + "inv_1", "name": "swalt_rails", "keep": ["68/20", "64/20"],
                 "out": str(d / "rails.gds")})
    (d / "spec.json").write_text(json.dumps(spec))
    p = subprocess.run(["klayout", "-b", "-r", str(ROOT / "tests" / "nocopy_damage.py"), "-rd", f"src={HD}",
                        "-rd", f"spec={d / 'spec.json'}"], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    for s in spec:
        assert Path(s["out"]).exists(), p.stdout + p.stderr
    return d


def run_make(gds, cell, out):
    return subprocess.run(["make", "-s", "-C", str(ROOT / "signoff"), "nocopy", f"GDS={gds}", f"CELL={cell}",
                           f"OUT={out}", f"PYTHON={sys.executable}"], capture_output=True, text=True)


def test_every_fd_sc_library_is_globbed():
    need_kit()
    kits = kit_gds()
    assert HD in kits
    assert all(k.parent.parent.name.startswith("sky130_fd_sc_") for k in kits)
    # and nothing else under libs.ref that is a standard-cell library is left out
    libs = {p.name for p in (KIT / "libs.ref").glob("sky130_fd_sc_*") if list(p.glob("gds/*.gds"))}
    assert libs == {k.parent.parent.name for k in kits}


@pytest.mark.parametrize("case", list(COPIES))
def test_moved_kit_cell_is_a_copy(damaged, tmp_path, case):
    kcell, name, orient, dx, dy = COPIES[case]
    p = run_make(damaged / f"{case}.gds", name, tmp_path)
    print(p.stdout)
    assert p.returncode != 0, p.stdout
    assert f"COPY of sky130_fd_sc_hd/{HDP}{kcell} orientation {orient}" in p.stdout, p.stdout + p.stderr
    r = json.loads((tmp_path / "nocopy" / f"{name}.nocopy.json").read_text())
    assert r["verdict"] == "copy" and r["best_xor_dbu2"] == 0
    assert r["kits"] == [str(k) for k in kit_gds()] and r["kit_cells"] > 400
    assert any(m["kit"] == HDP + kcell and m["orient"] == orient and
               (round(m["dx_um"], 3), round(m["dy_um"], 3)) == (round(dx, 3), round(dy, 3))
               for m in r["matches"]), r["matches"]


def test_item_records_a_copy(damaged, tmp_path):
    # make's item nocopy/<cell> on a kit inv_1 put in the place of our cell's GDS: exit 1, verdict fail
    import shutil
    out = tmp_path / "out"
    (out / "gds").mkdir(parents=True)
    shutil.copy(damaged / "c_inv_1_own_origin.gds", out / "gds" / "swalt_inv_1.gds")
    recs = tmp_path / "record"
    p = subprocess.run([sys.executable, str(ROOT / "signoff" / "signoff.py"), "nocopy", "swalt_inv_1", "--cells",
                        str(MAGS), "--out", str(out)], env=dict(os.environ, SWALT_RECORD=str(recs)),
                       capture_output=True, text=True)
    print(p.stdout, p.stderr)
    r = json.loads((recs / "nocopy" / "swalt_inv_1.json").read_text())
    assert p.returncode == 1 and r["verdict"] == "fail" and r["data"]["verdict"] == "copy", p.stdout
    assert r["data"]["best_xor_dbu2"] == 0 and r["data"]["matches"][0]["kit"] == HDP + "inv_1"


def test_kit_cell_read_in_place_is_a_copy(tmp_path):
    # replaces test_xor_catches_a_copy: the kit inv_1 under its own name, in the kit GDS itself
    need_kit()
    r = nocopy_check(HD, HDP + "inv_1", tmp_path / "self.json")
    print(summary(r))
    assert r["verdict"] == "copy"
    assert {"kit": HDP + "inv_1", "orient": "R0", "dx_um": 0.0, "dy_um": 0.0} in \
        [{k: m[k] for k in ("kit", "orient", "dx_um", "dy_um")} for m in r["matches"]]


@pytest.mark.parametrize("layer", list(ONE_STEP))
def test_one_grid_step_off_is_not_a_copy(damaged, tmp_path, layer):
    """Just inside the gate (XOR == 0 is a copy): one grid step on one shape gives exactly that sliver."""
    _, want = ONE_STEP[layer]
    r = nocopy_check(damaged / f"step_{layer}.gds", "swalt_inv_1", tmp_path / "r.json")
    print(summary(r))
    assert r["verdict"] == "not a copy"
    assert r["best_xor_dbu2"] == round(want / r["dbu_um"] ** 2)  # exact, in integer database units
    m = r["matches"][0]
    assert (m["kit"], m["orient"], round(m["dy_um"], 3)) == (HDP + "inv_1", "MX", round(ROW_UP, 3))
    assert m["per_dbu2"] == {n: (r["best_xor_dbu2"] if n == layer else 0) for n in ("diff", "poly", "li1", "met1")}
    # the diff/poly sliver moves one edge of that layer's bbox: only the two corners away from it line up
    assert len([a for a in m["align"] if a.startswith(layer)]) == (4 if layer == "li1" else 2), m["align"]


def test_nothing_drawn_is_not_judged(damaged, tmp_path):
    # met1 rails + nwell only: equal to the kit on every layer it has, yet neither a copy nor a pass
    r = nocopy_check(damaged / "rails.gds", "swalt_rails", tmp_path / "r.json")
    assert r["verdict"] == "empty"
    p = run_make(damaged / "rails.gds", "swalt_rails", tmp_path)
    assert p.returncode != 0 and "EMPTY" in p.stdout, p.stdout


@pytest.mark.parametrize("cell", our_cells())
def test_our_cell_is_not_a_copy(cell):
    """Replaces test_xor_not_a_copy: every kit cell, 8 orientations, bbox-aligned shifts, not just R0/same
    width. Read from make's record nocopy/<cell>, which ran on the GDS of the cell's Magic run."""
    r = rec("nocopy", cell)
    print(f"nocopy {cell}: {r.data['verdict']}, smallest XOR {r.data['best_xor_um2']} um2, {r.counts}")
    assert rec("drc", cell).outputs.items() <= r.inputs.items()
    assert sorted(k for k in r.inputs if k.endswith(".gds") and "libs.ref" in k) == \
        sorted(record.key(k) for k in kit_gds())  # every kit library, as globbed now
    # a tap equal to a kit tap on li1 would land here too, and must be redrawn, not excused
    assert r.passed and r.data["verdict"] == "not a copy", r.data
    assert r.data["best_xor_dbu2"] > 0 and r.data["kit_cells"] > 400


def test_branch_and_bound_keeps_the_minimum(tmp_path):
    """The pruned search (make's record nocopy/swalt_inv_1) and the exhaustive one (every kit cell,
    orientation and alignment, run here on the same GDS) agree."""
    fast = rec("nocopy", "swalt_inv_1").data
    gds = next(ROOT / k if not Path(k).is_absolute() else Path(k)
               for k in rec("drc", "swalt_inv_1").outputs if k.endswith(".gds"))
    full = nocopy_check(gds, "swalt_inv_1", tmp_path / "full.json", exhaustive=True)
    print(fast["visited_kit_cells"], full["alignments_evaluated"])
    assert full["visited_kit_cells"] == full["kit_cells"] and fast["visited_kit_cells"] < full["kit_cells"]
    assert fast["best_xor_dbu2"] == full["best_xor_dbu2"]
    assert fast["matches"] == full["matches"]
