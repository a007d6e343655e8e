"""The block's LVS (block/scripts/lvs.py, `make -C block lvs`, record block-lvs/inv_chain) with any number
of CDLs, and a run that cannot be judged, which never passes.

lvs.py reads each CDL with its own netgen command. The comparison counts only when netgen ran it to its
final result on netlists it read whole; otherwise the check "could not run" (a failure). So the tests'
controls (deliberate test bugs on copies, tests/cases/*.patch), which must fail on netgen's own final
result, cannot be met by a run that stopped. Every case runs lvs.py on make's extraction of the block
and make's Verilog of its .odb (outputs of the fresh record block-lvs, so neither Magic nor OpenROAD
runs again) with CDL copies and a work folder in tmp_path; nothing is written under build/.
"""
import re
import shutil
import sys

import pytest

import blockrun
from conftest import ROOT, rec, record
from testbug import apply

BUILD = ROOT / "build" / "block"
LIB_CDL = ROOT / "views" / "cdl" / "swalt.cdl"


@pytest.fixture(scope="module")
def lay():
    """(make's extraction of the block's GDS, make's Verilog of its .odb), as the fresh record
    block-lvs wrote them."""
    lay, sch = BUILD / "lvs" / "inv_chain.lay.spice", BUILD / "lvs" / "inv_chain.pwr.v"
    r = rec("block-lvs", "inv_chain")
    assert record.key(lay) in r.outputs and record.key(sch) in r.outputs
    return lay, sch


def split_cdl(text):
    """{cell: its subckt with the comment lines above it}: one file a cell."""
    out, chunk = {}, []
    for line in text.splitlines(keepends=True):
        chunk.append(line)
        if re.match(r"\.ends\b", line, re.I):
            name = next(re.match(r"\.subckt\s+(\S+)", l, re.I).group(1) for l in chunk
                        if re.match(r"\.subckt\b", l, re.I))
            out[name], chunk = "".join(chunk), []
    assert not "".join(chunk).strip(), f"text after the last .ENDS: {chunk}"
    return out


def one_file_a_cell(folder, edit=None):
    """The committed library CDL (views/cdl/swalt.cdl) split into one file a cell in `folder`, with
    `edit` (a function of the text) applied to swalt_inv_1's; swalt_inv_1 first, so the others are
    the extra reads."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = split_cdl(LIB_CDL.read_text())
    order = ["swalt_inv_1"] + sorted(c for c in cells if c != "swalt_inv_1")
    paths = []
    for c in order:
        p = folder / f"{c}.cdl"
        p.write_text(edit(cells[c]) if edit and c == "swalt_inv_1" else cells[c])
        paths.append(p)
    return paths


def run_lvs(lay, work, cdls, path_prefix=None, schematic=None):
    """lvs.py as `make -C block lvs` runs it, on make's extraction and make's Verilog (or `schematic`);
    returns (exit status, {KEY: VALUE})."""
    return blockrun.lvs("inv_chain", work, cdls, layout=lay[0], schematic=schematic or lay[1],
                        path_prefix=path_prefix)


def readnet_lines(tcl):
    return [l for l in tcl.read_text().splitlines() if re.match(r"(set c2 \[)?readnet spice ", l)]


@pytest.mark.parametrize("source", ["views_cdl_split", "cells_cdl"])
def test_many_cdls_pass(lay, tmp_path, source):
    """Nine CDLs (every cell of the library, one file each) pass; the old script stopped on "wrong # args"
    from the third CDL on."""
    if source == "views_cdl_split":
        cdls = one_file_a_cell(tmp_path / "cdl")
    else:
        cdls = []
        for f in sorted((ROOT / "cells").glob("*.cdl")):
            cdls.append(tmp_path / "cdl" / f.name)
            cdls[-1].parent.mkdir(exist_ok=True)
            shutil.copy(f, cdls[-1])
    assert len(cdls) >= 3
    rc, out = run_lvs(lay, tmp_path / "lvs", cdls)
    assert out["LVS"] == "PASS (Circuits match uniquely.)"
    assert rc == 0
    assert len(readnet_lines(tmp_path / "lvs" / "lvs_block.tcl")) == len(cdls)  # one readnet command a CDL


def _cut_subckt(t):   # the .SUBCKT line cut after its second pin
    return re.sub(r"^(\.SUBCKT swalt_inv_1 A VGND)\b.*$", r"\1", t, count=1, flags=re.M)


def _no_subckt(t):    # the .SUBCKT line gone: devices and .ENDS outside any subcircuit
    return re.sub(r"^\.SUBCKT swalt_inv_1\b.*\n", "", t, count=1, flags=re.M)


def _cut_device(t):   # the NMOS line cut after its second node: no model, no bulk, no W/L
    return re.sub(r"^(XMN \S+ \S+)\b.*$", r"\1", t, count=1, flags=re.M)


def _comments_only(t):  # the file cut before its .SUBCKT line: swalt_inv_1 is defined nowhere
    return t[:t.index(".SUBCKT")]


@pytest.mark.parametrize("edit,why", [
    (_cut_subckt, "error(s) reading the netlists"),   # netgen: "Error:  Instance u0 has pin VNB which ..."
    (_no_subckt, "netgen exit status"),               # netgen crashes
    (_cut_device, "cells no netlist defines: A"),     # netgen makes an empty cell "A" and compares on
    (_comments_only, "cells no netlist defines: swalt_inv_1")])  # netgen: a placeholder, then "match"
@pytest.mark.parametrize("schematic", ["as written", "control"])
def test_garbled_cdl_could_not_run(lay, tmp_path, edit, why, schematic):
    """A garbled CDL among nine: the check could not run, a failure, on make's schematic and on the
    control's (tests/cases/inv_chain_lvs_swap.patch) alike. So the control, which must fail on
    netgen's own final result (tests/test_block.py::test_lvs), is never met by a broken run (netgen
    still prints "does not match" on such a schematic)."""
    cdls = one_file_a_cell(tmp_path / "cdl", edit)
    text = cdls[0].read_text()
    assert text != LIB_CDL.read_text() and text != split_cdl(LIB_CDL.read_text())["swalt_inv_1"]
    print(text)
    sch = None
    if schematic == "control":
        sch = apply(ROOT / "tests" / "cases" / "inv_chain_lvs_swap.patch", lay[1], tmp_path / "inv_chain.pwr.v")
    rc, out = run_lvs(lay, tmp_path / "lvs", cdls, schematic=sch)
    assert rc == 1
    assert out["LVS"].startswith("FAIL (could not run: ") and why in out["LVS"]


FAKE_NETGEN = """#!{python}
# netgen, damaged for lvs.py's run (the lvs_block.tcl script): {damage}
import pathlib, re, subprocess, sys
tcl = pathlib.Path(sys.argv[-1])
hit = tcl.name == "lvs_block.tcl"
text = tcl.read_text()
if hit and "{damage}" == "tcl_error":  # the old script: the extra CDL reads joined by a space
    reads = [l for l in text.splitlines() if l.startswith("readnet spice ")]
    assert len(reads) >= 2, reads
    tcl.write_text(text.replace("\\n".join(reads), " ".join(reads)))
p = subprocess.run([{real!r}, *sys.argv[1:]])
rep = pathlib.Path(re.search(r"^lvs .*\\{{([^{{}}]*)\\}}\\s*$", text, re.M).group(1))
if hit and "{damage}" == "no_final_result":
    rep.write_text(rep.read_text().split("Final result:")[0])
if hit and "{damage}" == "final_result_empty":
    rep.write_text(rep.read_text().split("Final result:")[0] + "Final result: \\n")
if hit and "{damage}" == "no_report":
    rep.unlink()
sys.exit(1 if hit and "{damage}" == "exit_1" else p.returncode)
"""


@pytest.mark.parametrize("damage,why", [
    ("tcl_error", "Tcl error: wrong # args"),
    ("no_final_result", "no final result in the report"),
    ("final_result_empty", "no final result in the report"),
    ("no_report", "no report"),
    ("exit_1", "netgen exit status 1")])
def test_netgen_without_final_result(lay, tmp_path, damage, why):
    """netgen (a wrapper first on PATH, damaging its run) ends without its final result: the check
    could not run, a failure."""
    real = shutil.which("netgen")
    assert real, "netgen not found"
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "netgen"
    fake.write_text(FAKE_NETGEN.format(python=sys.executable, real=real, damage=damage))
    fake.chmod(0o755)
    rc, out = run_lvs(lay, tmp_path / "lvs", one_file_a_cell(tmp_path / "cdl"), path_prefix=bin_dir)
    assert rc == 1
    assert out["LVS"].startswith("FAIL (could not run: ") and why in out["LVS"]


def test_netgen_missing(lay, tmp_path):
    """No netgen on PATH (only an empty folder): the check could not run, a failure."""
    empty = tmp_path / "empty"
    empty.mkdir()
    rc, out = blockrun.lvs("inv_chain", tmp_path / "lvs", [ROOT / "cells" / "inv_1.cdl", ROOT / "cells" / "tap.cdl"],
                           layout=lay[0], schematic=lay[1], path=empty)
    assert rc == 1
    assert out["LVS"].startswith("FAIL (could not run: netgen cannot be started")


def test_layout_without_top_cell(lay, tmp_path):
    """An extraction that holds no .subckt of the top cell (cut before it): could not run, a failure."""
    text = lay[0].read_text()
    cut = tmp_path / "inv_chain.lay.spice"
    cut.write_text(text[:text.index(".subckt inv_chain")])
    rc, out = blockrun.lvs("inv_chain", tmp_path / "lvs", [ROOT / "cells" / "inv_1.cdl", ROOT / "cells" / "tap.cdl"],
                           layout=cut, schematic=lay[1])
    assert rc == 1
    assert out["LVS"].startswith("FAIL (could not run: no .subckt inv_chain in the layout netlist")
