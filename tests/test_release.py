"""`make release` refuses while UNMET.md lists a figure not yet met."""
import re
import shutil
import subprocess

from conftest import ROOT

HEADER = "| figure | target | measured | issue |\n|---|---|---|---|\n"


def release(tmp_path, unmet):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "UNMET.md").write_text(unmet)
    return subprocess.run(["make", "-s", "release"], cwd=tmp_path, capture_output=True, text=True)


def test_release_refused_with_a_row(tmp_path):
    r = release(tmp_path, HEADER + "| inv_1 switching at 100 mV | switches | no | #2 |\n")
    assert r.returncode != 0 and "refused" in r.stdout


def test_release_allowed_with_empty_list(tmp_path):
    r = release(tmp_path, HEADER)
    assert r.returncode == 0, r.stdout + r.stderr


def test_unmet_list_is_well_formed():
    """Every row of UNMET.md names a figure, its target, what was measured and the issue that owns it."""
    lines = (ROOT / "UNMET.md").read_text().splitlines()
    assert lines[:2] == HEADER.splitlines()
    rows = [l for l in lines[2:] if l.strip()]
    for row in rows:
        cells = [c.strip() for c in row.strip().strip("|").split("|")]
        assert len(cells) == 4 and all(cells), row
        assert cells[3] == "not filed" or cells[3].startswith("#"), row
    print(f"UNMET.md: {len(rows)} row(s)")


# ---------------------------------------------------------------- every core cell built or listed
# The request's words for its core cells, each with the cell name(s) we give it. A name the request
# adds or changes that is not here fails the test: the list is kept whole by editing it here.
MISSION_CELLS = {
    "TI-ST K5": ["tist_k5"], "TI-ST K1": ["tist_k1"], "classical ST": ["st6"], "inv_1": ["inv_1"],
    "tap": ["tap"], "TI-ST K1/5": ["tist_k1o5"], "inv_2 and inv_4": ["inv_2", "inv_4"], "buf_2": ["buf_2"],
    "relaxation-oscillator cell": ["relosc"], "transmission-gate select": ["tgsel"], "nand2": ["nand2_1"],
    "nor2": ["nor2_1"], "nand3": ["nand3_1"], "tie high and low": ["tiehi", "tielo"],
    "fill 1/2/4": ["fill_1", "fill_2", "fill_4"], "decap": ["decap"],
}
MISSION = ROOT.parent / "shared" / "MISSION.md"


def mission_core_cells(text):
    """The phrases of the request's 'Core cells' list (its 'First five:' and 'Then:' lines)."""
    block = text.split("Core cells", 1)[1].split("\n\n", 1)[0]
    out = []
    for line in block.splitlines():
        m = re.match(r"\s*-\s*(First five|Then):\s*(.*)$", line)
        if m:
            out += [p.strip().rstrip(".") for p in m.group(2).split(",") if p.strip()]
    return out


def built_cells(makefile_text):
    m = re.search(r"^CELLS\s*:=\s*(.*)$", makefile_text, re.M)
    return m.group(1).split()


def unlisted_core_cells(mission_text, makefile_text, unmet_text):
    """Core cells of the request neither in the Makefile's cell list nor the figure of a row of the unmet
    list (`Core cell swalt_<name>`); and phrases of the request this test has no name for."""
    rows = [l.strip().strip("|").split("|")[0] for l in unmet_text.splitlines()[2:] if l.strip()]
    built = built_cells(makefile_text)
    missing, unknown = [], []
    for phrase in mission_core_cells(mission_text):
        if phrase not in MISSION_CELLS:
            unknown.append(phrase)
            continue
        for c in MISSION_CELLS[phrase]:
            if c not in built and not any(re.fullmatch(rf"\s*Core cell swalt_{re.escape(c)}\s*", r) for r in rows):
                missing.append(c)
    return missing, unknown


def test_every_core_cell_is_built_or_in_the_unmet_list():
    mission = MISSION.read_text()
    assert len(mission_core_cells(mission)) == len(MISSION_CELLS), mission_core_cells(mission)
    missing, unknown = unlisted_core_cells(mission, (ROOT / "Makefile").read_text(), (ROOT / "UNMET.md").read_text())
    assert not unknown, f"core cells of the request with no cell name here: {unknown}"
    assert not missing, f"core cells neither built nor in UNMET.md: {missing}"


def test_a_core_cell_left_out_of_both_is_caught():
    """Damage: the row of one undrawn cell removed, and a drawn cell taken out of the Makefile's list."""
    mission, make = MISSION.read_text(), (ROOT / "Makefile").read_text()
    unmet = (ROOT / "UNMET.md").read_text()
    cut = "\n".join(l for l in unmet.splitlines() if "swalt_inv_2" not in l) + "\n"
    assert unlisted_core_cells(mission, make, cut)[0] == ["inv_2"]
    unbuilt = re.sub(r"^(CELLS\s*:=.*)\bst6\b", r"\1", make, flags=re.M)
    assert unlisted_core_cells(mission, unbuilt, unmet)[0] == ["st6"]
    # a name that only contains the cell's name is not a row for it
    near = cut + "| Core cell swalt_inv_20 | drawn | not drawn | not filed |\n"
    assert "inv_2" in unlisted_core_cells(mission, make, near)[0]
    assert unlisted_core_cells(mission.replace("decap", "decap, flux capacitor"), make, unmet)[1] == ["flux capacitor"]
