"""Without the SKY130 kit a kit test ends as `nokit`, never as a pass; under CI it fails the run."""
import os
import subprocess
import sys

from conftest import ROOT

TARGET = "tests/test_views.py::test_lef_pins_lie_on_their_nets"


def run_without_kit(tmp_path, ci):
    env = {k: v for k, v in os.environ.items() if k not in ("CI", "PYTEST_ADDOPTS")}
    env["PDK_ROOT"] = str(tmp_path / "no-kit-here")
    if ci:
        env["CI"] = "true"
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", TARGET],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_unknown_kit_ends_as_nokit(tmp_path):
    r = run_without_kit(tmp_path, ci=False)
    print(r.stdout.splitlines()[-1])
    assert "1 nokit" in r.stdout and "passed" not in r.stdout, r.stdout


def test_nokit_fails_under_ci(tmp_path):
    r = run_without_kit(tmp_path, ci=True)
    assert r.returncode != 0 and "ended nokit" in r.stdout, r.stdout
