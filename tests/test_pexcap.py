"""Extraction that adds up: the R+C netlists carry, per net, the capacitance of the C-only ones.

The clean library is judged on the records (pex/, pexcap/). The fix of extresist's double count
(pex.fix_coupling) is tested on netlists written here, its error cases included; the check (pexcap.py) on
damaged copies of the real netlists in tmp_path, on its 1 % gate from both sides, and on Magic's own R+C
netlist of swalt_inv_1, which it must refuse.
"""
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, need_kit, rec

sys.path.insert(0, str(ROOT / "signoff"))
import pexcap  # noqa: E402
from pex import canonical_caps, fix_coupling, pex_cell  # noqa: E402
from tools import SignoffError, cell_list  # noqa: E402

CELLS = Path(os.environ.get("SWALT_CELLS", ROOT / "build" / "cells"))
HEAD = ".subckt t A Y Z VNB\nX0 Y.t0 A.t0 VNB.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=1 l=0.22\n"
RES = "R0 A A.n0 10\nR1 A.n0 A.t0 20\nR2 Y Y.t0 5\nR3 VNB VNB.t0 900\n"


def logic_cells():
    try:
        return cell_list(CELLS)
    except SignoffError:
        return ["swalt_inv_1"]


def netlist(caps):
    return HEAD + RES + "\n".join(f"C{i} {c}" for i, c in enumerate(caps)) + "\n.ends\n"


# The C-only view of a cell: A-Y and A-Z coupling, every net to the substrate node VNB. Z has no
# resistor node (extresist left it lumped).
C_ONLY = ["A Y 0.1f", "A Z 0.05f", "A VNB 0.2f", "Y VNB 0.3f", "Z VNB 0.4f"]
# What Magic's extresist writes for it: A's and Y's coupling added once more to their caps to VNB, spread
# over their resistor nodes (A: 0.2 + 0.15 = 0.35 fF; Y: 0.3 + 0.1 = 0.4 fF), the coupling kept as well.
MAGIC_RC = ["A Y 0.1f", "A Z 0.05f", "A VNB 0.25f", "A.t0 VNB 0.06f", "A.n0 VNB 0.04f",
            "Y VNB 0.1f", "Y.t0 VNB 0.3f", "Z VNB 0.4f"]


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def caps_of(text):
    """{(node, node): value}, the nodes in either order (canonical_caps sorts them)."""
    out = {}
    for l in text.splitlines():
        if l[:1] == "C":
            a, b, v = l.split()[1:4]
            out[(a, b)] = out[(b, a)] = v
    return out


def fixed(text):
    """The netlist as pex_cell writes it: sorted, fixed, sorted."""
    out, moved = fix_coupling(canonical_caps(text))
    return canonical_caps(out), moved


# ---------------------------------------------------------------- the fix, on netlists written here
def test_fix_takes_off_what_extresist_counts_twice(tmp_path):
    raw = netlist(MAGIC_RC)
    text, moved = fixed(raw)
    c = caps_of(text)
    # A's caps to VNB scaled by 0.2/0.35, Y's by 0.3/0.4; coupling, Z and the R/X lines as they were
    assert c[("A", "VNB")] == "0.14286f" and c[("A.t0", "VNB")] == "0.03429f" and c[("A.n0", "VNB")] == "0.02286f"
    assert c[("Y", "VNB")] == "0.075f" and c[("Y.t0", "VNB")] == "0.225f"
    assert c[("A", "Y")] == "0.1f" and c[("A", "Z")] == "0.05f" and c[("Z", "VNB")] == "0.4f"
    assert sorted(moved) == ["A", "Y"] and [float(x) for x in moved["A"]] == [0.35, 0.15, 0.2]
    assert text.startswith(HEAD + RES) and canonical_caps(text) == text
    assert all(float(v.rstrip("f")) >= 0 for v in c.values())
    # per net, what the C-only view carries; Magic's netlist as written does not
    good = pexcap.compare(write(tmp_path, "rc.spice", text), write(tmp_path, "c.spice", netlist(C_ONLY)))
    assert good["ok"], good
    bad = pexcap.compare(write(tmp_path, "raw.spice", raw), tmp_path / "c.spice")
    assert not bad["ok"] and bad["off"] == ["A", "VNB", "Y"] and bad["nets"]["A"] == [0.5, 0.35], bad


def test_fix_output_does_not_depend_on_magics_order():
    one, _ = fixed(netlist(MAGIC_RC))
    rng = random.Random(7)
    for _ in range(5):
        caps = MAGIC_RC[:]
        rng.shuffle(caps)
        assert fixed(netlist(caps))[0] == one


def test_fix_leaves_a_netlist_without_resistor_nodes_alone():
    text = netlist(C_ONLY)
    assert fix_coupling(text) == (text, {})


def test_fix_refuses_more_coupling_than_substrate():
    caps = [c for c in MAGIC_RC if not c.startswith("A")] + ["A Y 0.1f", "A Z 0.05f", "A VNB 0.1f", "A.t0 VNB 0.049f"]
    with pytest.raises(SignoffError, match=r"net A: its coupling capacitors sum to 0\.15 fF, more than its "
                                           r"0\.149 fF to the substrate node VNB"):
        fix_coupling(netlist(caps))
    # the same with substrate just enough: no error, A's caps to VNB end at 0
    text, _ = fix_coupling(netlist(caps[:-1] + ["A.t0 VNB 0.05f"]))
    assert caps_of(text)[("A", "VNB")] == "0" and caps_of(text)[("A.t0", "VNB")] == "0"


def test_fix_refuses_resistor_nodes_with_caps_to_two_nets():
    with pytest.raises(SignoffError, match=r"no one substrate node"):
        fix_coupling(netlist(MAGIC_RC + ["A.t0 Z 0.01f"]))
    with pytest.raises(SignoffError, match=r"between two resistor nodes"):
        fix_coupling(netlist(MAGIC_RC + ["A.t0 Y.t0 0.01f"]))


# ---------------------------------------------------------------- the check's gate, each side of 1 %
@pytest.mark.parametrize("factor,ok", [(0.9899, False), (0.9901, True), (1.0099, True), (1.0101, False)])
def test_check_gate(tmp_path, factor, ok):
    """A's total (2 fF in the C-only netlist) at `factor` in the R+C one; VNB is big, so only A moves."""
    c = write(tmp_path, "c.spice", netlist(["A Y 1f", "A VNB 1f", "Y VNB 100f"]))
    rc = write(tmp_path, "rc.spice", netlist(["A Y 1f", f"A.t0 VNB {2 * factor - 1:.6f}f", "Y VNB 100f"]))
    r = pexcap.compare(rc, c)
    assert r["ok"] is ok and r["off"] == ([] if ok else ["A"]), r
    if not ok:
        assert f"pexcap t: net A: R+C {2 * factor:.5f} fF, C-only 2.00000 fF (x{factor:.4f}), more than 1% apart" \
            in pexcap.lines("t", r)


def test_check_net_without_capacitance(tmp_path):
    c = write(tmp_path, "c.spice", netlist(["A Y 1f", "Y VNB 1f"]))
    r = pexcap.compare(write(tmp_path, "rc.spice", netlist(["A Y 1f", "Y VNB 1f", "Z VNB 0.00001f"])), c)
    assert not r["ok"] and r["off"] == ["Z"] and r["extra"] == [["VNB", "Z"]], r
    assert pexcap.compare(write(tmp_path, "same.spice", netlist(["A Y 1f", "Y VNB 1f"])), c)["ok"]


# ---------------------------------------------------------------- the clean library (records)
@pytest.mark.parametrize("cell", logic_cells())
def test_extraction_adds_up(cell):
    r = rec("pexcap", cell)
    assert r.passed and r.counts["nets_off"] == 0 and r.counts["pairs_missing"] == r.counts["pairs_extra"] == 0, \
        (r.counts, r.data["off"], r.data["missing"], r.data["extra"])
    p = rec("pex", cell)
    assert sorted(k for k in r.inputs if k.endswith(".spice")) == sorted(p.outputs), (r.inputs, p.outputs)
    assert r.counts["nets"] >= 6 and r.counts["pairs"] >= r.counts["nets"] - 1
    for n, (rc, c) in r.data["nets"].items():
        assert c > 0 and abs(rc / c - 1) <= pexcap.LIMIT, (n, rc, c)
    # the fix ran: every net extresist networked lost exactly its coupling, and kept some substrate
    fix = p.data["coupling_fix_fF"]
    assert p.counts["fixed_nets"] == len(fix) >= 4, fix
    for n, (before, coupling, after) in fix.items():
        assert 0 < after < before and after == pytest.approx(before - coupling, abs=1e-9), (n, fix[n])


def netlists(cell):
    """Copies' sources: sign-off's two netlists of `cell` (its pex record fresh)."""
    p = rec("pex", cell)
    rc, c = (ROOT / k for k in sorted(p.outputs, key=lambda k: k.endswith(".c.spice")))
    assert rc.name == f"{cell}.pex.spice" and c.name == f"{cell}.c.spice"
    return rc, c


def node_net(n):
    return re.sub(r"\.[tn][0-9]+$", "", n)


def damaged(tmp_path, cell, keep):
    """A copy of the R+C netlist of `cell` whose capacitor lines go through keep(nets, line) -> line or None."""
    rc, _ = netlists(cell)
    out = []
    for l in rc.read_text().splitlines():
        if l[:1] == "C":
            l = keep({node_net(x) for x in l.split()[1:3]}, l)
            if l is None:
                continue
        out.append(l)
    return write(tmp_path, f"{cell}.pex.spice", "\n".join(out) + "\n")


def first_input(cell):
    """The cell's first port in its CDL that is not a supply: A, or EN of the oscillators."""
    text = (ROOT / "cells" / f"{cell.replace('swalt_', '', 1)}.cdl").read_text()
    ports = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*)$", text, re.M | re.I).group(1).split()
    return next(p for p in ports if p not in ("VGND", "VNB", "VPB", "VPWR"))


def doubling(name):
    """keep() for damaged(): every capacitor on net `name` at twice its value."""
    def keep(nets, line):
        f = line.split()
        return line if name not in nets else " ".join(f[:3] + [f"{2 * pexcap.farads(f[3]) * 1e15:.6f}f"])
    return keep


@pytest.mark.parametrize("cell", logic_cells())
def test_check_fails_on_a_net_doubled(tmp_path, cell):
    rc, c = netlists(cell)
    a = first_input(cell)
    before = pexcap.compare(rc, c)["nets"][a][0]  # within 1 % of the C-only total, not always equal to it
    r = pexcap.compare(damaged(tmp_path, cell, doubling(a)), c)
    rc_a, c_a = r["nets"][a]
    assert not r["ok"] and a in r["off"] and rc_a == pytest.approx(2 * before, rel=1e-4), r
    assert f"pexcap {cell}: net {a}: R+C {rc_a:.5f} fF, C-only {c_a:.5f} fF (x{rc_a / c_a:.4f}), more than 1% apart" \
        in pexcap.lines(cell, r)


@pytest.mark.parametrize("cell", logic_cells())
def test_check_fails_on_a_coupling_pair_missing(tmp_path, cell):
    """The smallest coupling pair of the first input (A; EN of the oscillators) with another signal or supply
    net gone from the copy: named, even where their totals move by less than 1 %."""
    rc, c = netlists(cell)
    _, pairs = pexcap.net_caps(rc)
    sub, pin = "VNB", first_input(cell)
    (a, b), v = min(((k, v) for k, v in pairs.items() if pin in k and sub not in k and v > 0), key=lambda kv: kv[1])
    r = pexcap.compare(damaged(tmp_path, cell, lambda nets, l: None if nets == {a, b} else l), c)
    assert not r["ok"] and r["missing"] == [[a, b]] and not r["extra"], r
    assert f"pexcap {cell}: coupling {a}-{b} in the C-only netlist, missing in the R+C one" in pexcap.lines(cell, r)


def test_step_fails_and_exits_1_on_a_damaged_copy(tmp_path):
    """The step itself (signoff.py pexcap): exit 1, a fail record, the net named with both totals."""
    cell = "swalt_inv_1"
    out = tmp_path / "out"
    out.mkdir()
    _, c = netlists(cell)
    shutil.copy(c, out / c.name)
    shutil.move(damaged(tmp_path, cell, doubling("Y")), out / f"{cell}.pex.spice")
    env = dict(os.environ, SWALT_RECORD=str(tmp_path / "record"))
    p = subprocess.run([sys.executable, str(ROOT / "signoff" / "signoff.py"), "pexcap", cell, "--cells", str(CELLS),
                        "--out", str(out)], capture_output=True, text=True, env=env)
    assert p.returncode == 1, p.stdout + p.stderr
    assert re.search(r"pexcap swalt_inv_1: net Y: R\+C 0\.8[0-9]{4} fF, C-only 0\.4[0-9]{4} fF \(x2\.000[0-9]\), "
                     r"more than 1% apart", p.stdout), p.stdout
    assert '"verdict": "fail"' in (tmp_path / "record" / "pexcap" / f"{cell}.json").read_text()


def test_magics_own_netlist_fails_the_check_and_the_fix_is_repeatable(tmp_path):
    """Magic's R+C netlist as written (fix off) carries A's coupling twice: 0.868 fF against 0.543 fF; the
    fixed one passes, byte for byte the netlist sign-off wrote."""
    need_kit()
    cell = "swalt_inv_1"
    ok, _ = pex_cell(CELLS, tmp_path / "raw", cell, fix=False)
    assert ok
    r = pexcap.compare(tmp_path / "raw" / f"{cell}.pex.spice", tmp_path / "raw" / f"{cell}.c.spice")
    assert not r["ok"] and set(r["off"]) == {"A", "Y", "VGND", "VPWR", "VPB", "VNB"} and not r["missing"], r
    assert r["nets"]["A"][0] > 1.5 * r["nets"]["A"][1] > 0.8, r["nets"]["A"]
    ok, res = pex_cell(CELLS, tmp_path / "fixed", cell)
    assert ok and sorted(res[tmp_path.resolve() / "fixed" / f"{cell}.pex.spice"]["fixed"]) == \
        ["A", "VGND", "VPB", "VPWR", "Y"]
    rc, c = netlists(cell)
    assert (tmp_path / "fixed" / rc.name).read_text() == rc.read_text()
    assert (tmp_path / "fixed" / c.name).read_text() == c.read_text()
    assert pexcap.compare(tmp_path / "fixed" / rc.name, tmp_path / "fixed" / c.name)["ok"]
