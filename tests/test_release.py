"""`make release` refuses while UNMET.md lists a figure not yet met."""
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
