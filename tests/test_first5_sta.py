"""Static timing of the first5 block (block/first5/) at the spec's three block corners.

`make first5-sta` runs OpenRCX and OpenSTA (block/scripts/rcx.tcl, sta.tcl) at each block corner and
block/scripts/sta_check.py judges the run: record block-sta/swalt_first5.<corner>. Only the logic
region's ports `in` and `out` carry the spec's constraints (block/first5/constraint.sdc); the DUT ports
run on VDD_DUT, which no block corner describes, and must be exactly the ports OpenSTA finds untimed.
The spec's values on the timed ports: tests/test_spec.py::test_first5_matches_spec.

The gates' planted cases run sta.tcl and sta_check.py as the make rule does, on an SDC copy, with
another --untimed list or on an edited copy of a log, in the test's tmp_path; they read the flow's
results and the real run's SPEF in build/block/first5/ and write nothing there.
"""
import json
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, rec
from test_spec import first5_dut_ports

BUILD = ROOT / "build" / "block" / "first5"
RES = BUILD / "flow" / "results" / "swalt" / "swalt_first5" / "base"
SCRIPTS = ROOT / "block" / "scripts"
F5 = ROOT / "block" / "first5"
SDC = F5 / "constraint.sdc"
CORNERS = re.search(r"^STA_CORNERS\s*:=\s*(.*)$", (ROOT / "block" / "Makefile").read_text(), re.M).group(1).split()
# the ports the make rule tells sta_check.py are untimed
UNTIMED = re.search(r"--untimed\s+([\w ]+?)\s*\\$", (F5 / "first5.mk").read_text(), re.M).group(1).split()


@pytest.fixture(scope="module")
def sta():
    """{corner: readout} of the real run at every block corner (records block-sta/swalt_first5.<corner>)."""
    recs = {c: rec("block-sta", f"swalt_first5.{c}") for c in CORNERS}
    for c, r in recs.items():
        print(f"block-sta/swalt_first5.{c}: {r.verdict} {json.dumps(r.counts)}")
    assert all(r.passed for r in recs.values()), {c: r.data["failed"] for c, r in recs.items()}
    return {c: r.data["readout"] for c, r in recs.items()}


def check(corner, work, log, untimed=UNTIMED):
    """sta_check.py on `log` as the make rule runs it. Returns (passed, readout, output)."""
    cmd = [sys.executable, str(SCRIPTS / "sta_check.py"), "--corner", corner, "--log", str(log),
           "--rcx-log", str(BUILD / "sta" / corner / "rcx.log"), "--json", str(work / "readout.json")]
    if untimed:
        cmd += ["--untimed", *untimed]
    c = subprocess.run(cmd, capture_output=True, text=True)
    return c.returncode == 0, json.loads((work / "readout.json").read_text()), c.stdout + c.stderr


def run_sta(corner, base, work, sdc_text=None, untimed=UNTIMED):
    """OpenSTA and sta_check.py as `make first5-sta` runs them at `corner`, with another SDC or --untimed
    list; the Liberty, netlist and SPEF of the real run."""
    work.mkdir(parents=True, exist_ok=True)
    sdc = work / "constraint.sdc"
    sdc.write_text(SDC.read_text() if sdc_text is None else sdc_text)
    env = dict(os.environ, SWALT_TOP="swalt_first5", SWALT_LIB=base["libraries"][0]["file"],
               SWALT_NETLIST=str(RES / "6_final.v"), SWALT_SDC=str(sdc),
               SWALT_SPEF=str(BUILD / "sta" / corner / "swalt_first5.spef"))
    p = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPTS / "sta.tcl")], cwd=work, env=env,
                       capture_output=True, text=True)
    (work / "sta.log").write_text(p.stdout + p.stderr + f"\nSWALT_STA_EXIT={p.returncode}\n")
    return check(corner, work, work / "sta.log", untimed)


def sdc_set(text, prefix, value):
    """The SDC with the number after `prefix` (a regex for the start of one line) set to value."""
    new, n = re.subn(rf"^({prefix})\S+", rf"\g<1>{value}", text, flags=re.M)
    assert n == 1, prefix
    return new


def test_untimed_list_is_the_dut_ports():
    """The make rule's --untimed list is the DUT ports of the block's Verilog (an input and an output of
    each of the four DUTs), each once."""
    assert len(UNTIMED) == len(set(UNTIMED)) == 8
    assert sorted(UNTIMED) == first5_dut_ports()


def test_first5_sta(sta):
    """Every block corner passes; OpenSTA finds exactly the DUT ports untimed; how it treats each DUT:
    st6 and inv_1 have arcs at the block corners, so their path runs to their output port, delay
    computed with the block corner's Liberty and checked against nothing (unconstrained); tist_k5 and
    tist_k1 have no arc there, so the path from their input port ends at the cell's input pin."""
    for corner in CORNERS:
        r = rec("block-sta", f"swalt_first5.{corner}")
        w = r.data["readout"]["worst"]
        print(f"{corner}: setup slack {w['worst_slack_max_ns']} ns, hold slack {w['worst_slack_min_ns']} ns, "
              f"untimed {r.data['readout']['untimed']}")
        assert r.passed, r.data["failed"]
        assert r.counts["warnings"] == 0 and r.counts["untimed_ports"] == 8
        assert w["worst_slack_max_ns"] > 0 and w["worst_slack_min_ns"] > 0
        ro = sta[corner]
        assert ro["untimed"] == sorted(UNTIMED) and ro["inputs"] == ["in"] and ro["outputs"] == ["out"]
        paths = ro["untimed_paths"]
        print(f"  {paths}")
        assert sorted(paths) == ["inv_a", "k1_a", "k5_a", "st6_a"]
        for port, out in (("st6_a", "st6_y"), ("inv_a", "inv_y")):
            assert paths[port]["endpoint"] == out and paths[port]["endpoint_kind"] == "output port"
            assert paths[port]["arrival_ns"] > 0
        for port, pin in (("k5_a", "dut_k5/A"), ("k1_a", "dut_k1/A")):
            assert paths[port]["endpoint"] == pin and paths[port]["endpoint_kind"] == "internal pin"


def test_untimed_gate_sdc(sta, tmp_path):
    """The SDC as built passes; a copy giving one DUT port an input delay (OpenSTA's untimed set one
    short) fails, and so does one without `out`'s output delay (one too many)."""
    corner = CORNERS[0]
    ok, r, out = run_sta(corner, sta[corner], tmp_path / "inside")
    print(out)
    assert ok and r["untimed"] == sorted(UNTIMED)
    text = SDC.read_text() + "set_input_delay 4.0 -clock vclk [get_ports st6_a]\n"
    ok, r, out = run_sta(corner, sta[corner], tmp_path / "short", text)
    print(out)
    assert not ok and r["untimed"] == sorted(set(UNTIMED) - {"st6_a"})
    assert "untimed ports: OpenSTA finds" in out and "timed, expected untimed: ['st6_a']" in out
    text, n = re.subn(r"^set_output_delay .*\[get_ports out\]\n", "", SDC.read_text(), flags=re.M)
    assert n == 1
    ok, r, out = run_sta(corner, sta[corner], tmp_path / "extra", text)
    print(out)
    assert not ok and r["untimed"] == sorted(UNTIMED + ["out"])
    assert "not expected: ['out']" in out


def test_untimed_gate_list(sta, tmp_path):
    """The same run judged with an --untimed list one port longer (a timed port, or a name the block
    lacks) or one port shorter fails; with no list (as inv_chain's rule) it fails."""
    corner = CORNERS[0]
    ok, _, out = run_sta(corner, sta[corner], tmp_path / "run")
    assert ok, out
    log = tmp_path / "run" / "sta.log"
    for name, untimed in (("extra_timed", UNTIMED + ["in"]), ("extra_name", UNTIMED + ["k5_b"]),
                          ("missing", [p for p in UNTIMED if p != "st6_y"]), ("none", [])):
        work = tmp_path / name
        work.mkdir()
        ok, _, out = check(corner, work, log, untimed)
        print(name, out)
        assert not ok and "untimed ports: OpenSTA finds" in out, name


def test_setup_slack_gate_first5(sta, tmp_path):
    """On the first5 netlist at the tt corner: the clock period moved so that the worst setup slack is
    1 ps (passes) and -1 ps (fails)."""
    corner = CORNERS[0]
    base = sta[corner]
    period = base["clocks"]["vclk"]["period_ns"]
    s = base["worst"]["worst_slack_max_ns"]
    bad = []
    for d in (0.001, -0.001):
        text = sdc_set(SDC.read_text(), r"create_clock .*-period ", f"{period - s + d:.6f}")
        ok, r, out = run_sta(corner, base, tmp_path / f"slack{d}", text)
        got = r["worst"].get("worst_slack_max_ns")
        print(f"period {period - s + d:.6f}: worst setup slack {got} -> {'PASS' if ok else 'FAIL'}")
        if ok != (d > 0):
            bad.append(f"period {period - s + d:.6f}: sta_check {'passed' if ok else 'failed'}\n{out}")
        if got is None or abs(got - d) > 2e-6:
            bad.append(f"period {period - s + d:.6f}: worst setup slack {got}, meant {d}")
    assert not bad, "\n".join(bad)


def _section(text, name):
    m = re.search(rf"^SWALT_REPORT_BEGIN {re.escape(name)}\n.*?^SWALT_REPORT_END {re.escape(name)}\n",
                  text, re.M | re.S)
    assert m, name
    return m


def test_untimed_report_damaged(sta, tmp_path):
    """A log whose check_setup report is removed, emptied, cut by one name, given a line it cannot read,
    or whose names lost their heading fails; so does an untimed input's path report garbled, and a
    check_setup line outside its section counts as a warning."""
    corner = CORNERS[0]
    ok, _, out = run_sta(corner, sta[corner], tmp_path / "run")
    assert ok, out
    text = (tmp_path / "run" / "sta.log").read_text()
    m = _section(text, "untimed")
    body = m.group(0).split("\n", 1)[1].rsplit("SWALT_REPORT_END", 1)[0]
    assert "  st6_a\n" in body and body.startswith("Warning: There are 4 input ports")
    head, tail = text[:m.start()], text[m.end():]
    p = _section(text, "untimed_path.st6_a")
    cases = {
        "removed": (head + tail, "check_setup report (untimed) missing"),
        "emptied": (head + "SWALT_REPORT_BEGIN untimed\nSWALT_REPORT_END untimed\n" + tail,
                    "untimed ports: OpenSTA finds []"),
        "name_cut": (text.replace("  st6_a\n", "", 1), "says 4, lists 3"),
        "unread_line": (text.replace(body, body + "Warning: There are 2 combinational loops.\n"),
                        "check_setup: Warning: There are 2 combinational loops."),
        "no_heading": (text.replace(body, body.split("\n", 1)[1]), "check_setup: inv_a"),
        "path_garbled": (text[:p.start()] + p.group(0).replace("(Path is unconstrained)", "(Path is ?)")
                         + text[p.end():], "path from untimed st6_a not read"),
        "outside": (text.replace("SWALT_REPORT_END untimed\n",
                                 "SWALT_REPORT_END untimed\nWarning: There are 4 unconstrained endpoints.\n"),
                    "1 warning/error line(s)"),
    }
    bad = []
    for name, (log, reason) in cases.items():
        work = tmp_path / name
        work.mkdir()
        (work / "sta.log").write_text(log)
        ok, _, out = check(corner, work, work / "sta.log")
        print(name, out.splitlines()[-3:])
        if ok or reason not in out:
            bad.append(f"{name}: {'passed' if ok else 'failed without: ' + reason}\n{out}")
    assert not bad, "\n".join(bad)
