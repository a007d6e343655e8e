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
