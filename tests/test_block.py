"""The SWALT test block (block/): eight swalt_inv_1 in a chain through OpenROAD-flow-scripts on our
own platform, then STA, Magic and KLayout DRC, LVS and Icarus simulation.

Each test runs one target of block/Makefile (outputs in build/block/) and prints its figures.
The flow itself runs once (module fixture); make reruns it only when an input changed.
"""
import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import ROOT, need_kit

BUILD = ROOT / "build" / "block"
sys.path.insert(0, str(ROOT / "block" / "scripts"))


def make(target, timeout=1800):
    env = dict(os.environ)
    env.setdefault("NUM_CORES", "2")
    p = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT / "block"), target],
                       capture_output=True, text=True, timeout=timeout, env=env)
    print(p.stdout[-4000:])
    if p.returncode != 0:
        print(p.stderr[-4000:])
    return p


def result(name):
    text = (BUILD / f"{name}.result").read_text()
    print(f"--- {name}.result\n{text}")
    return dict(re.findall(r"^(\w+)=(.*)$", text, re.M))


@pytest.fixture(scope="module")
def flow():
    need_kit()
    p = make("flow")
    assert p.returncode == 0, "block flow failed (see build/block/flow.log)"
    return result("flow")


def test_tap_pitch_from_latchup_rule():
    """The tap interval is derived from latchup.max and stays within it with a site of margin."""
    from make_platform import tap_pitch
    from rules import Rules
    r = Rules()
    tap_w = r["site.width"]
    pitch, p_max = tap_pitch(r, tap_w)
    print(f"tap pitch {pitch} um, bound {p_max} um (latchup.max {r['latchup.max']})")
    # farthest logic diffusion sits midway between two taps
    worst = (pitch - tap_w) / 2 + r["edge.inset.diff"]
    assert worst <= r["latchup.max"] - r["site.width"] / 2 + 1e-9
    assert abs(pitch / r["site.width"] - round(pitch / r["site.width"])) < 1e-9
    assert pitch > p_max - 2 * r["site.width"]  # not needlessly dense


def test_flow_routes_clean(flow):
    print(flow)
    assert int(flow["ROUTE_DRC_ERRORS"]) == 0
    assert int(flow["ANTENNA_NETS"]) == 0
    assert float(flow["WIRELENGTH_UM"]) > 0
    assert float(flow["TAP_PITCH_MAX_UM"]) <= float(flow["TAP_PITCH_LIMIT_UM"])


def test_no_kit_cells(flow):
    p = make("kitcheck")
    fig = result("kitcheck")
    assert p.returncode == 0
    assert fig["FOREIGN_CELLS"] == "0"
    assert set(fig["MASTERS"].split(",")) == {"swalt_inv_1", "swalt_tap"}


def test_sta(flow):
    p = make("sta")
    fig = result("sta")
    assert p.returncode == 0
    assert fig["STA_WARNINGS"] == "0"
    assert fig["DRV_VIOLATIONS"] == "none"
    assert float(fig["SLACK_NS"]) > 0


def test_drc_magic(flow):
    p = make("drc-magic")
    fig = result("drc-magic")
    assert p.returncode == 0
    assert fig["MAGIC_DRC_ERRORS"] == "0"


def test_drc_klayout(flow):
    p = make("drc-klayout")
    fig = result("drc-klayout")
    assert p.returncode == 0
    assert fig["KLAYOUT_DRC_ERRORS"] == "0"


def test_drc_detects_injected_error(flow):
    """Negative control: a sub-minimum met1 square added to the block must be reported by both."""
    p = make("drc-inject")
    assert p.returncode == 0
    for tool, key in (("magic", "MAGIC"), ("klayout", "KLAYOUT")):
        fig = result(f"drc-{tool}-inject")
        assert int(fig[f"{key}_DRC_ERRORS"]) > 0
        text = (BUILD / f"drc-{tool}-inject.result").read_text()
        assert re.search(r"m1\.1|met1\.1", text), f"{tool}: the injected met1 width error is not named"


def test_lvs(flow):
    p = make("lvs")
    fig = result("lvs")
    assert p.returncode == 0
    assert fig["LVS"].startswith("PASS")
    assert fig["LVS_MUTANT_REJECTED"].startswith("yes")
    assert fig["LAYOUT_INV_INSTANCES"] == "8"


def test_simulation(flow):
    p = make("sim")
    fig = result("sim")
    assert p.returncode == 0
    assert fig["SIM_RTL"].startswith("PASS")
    assert fig["SIM_ROUTED"].startswith("PASS")
    assert fig["SIM_MUTANT_REJECTED"] == "yes"
