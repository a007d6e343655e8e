"""Without the SKY130 kit a kit test ends as `nokit`, never as a pass; under CI it fails the run."""
from conftest import inner_pytest

TARGET = "tests/test_views.py::test_lef_pins_lie_on_their_nets"


def run_without_kit(tmp_path, ci):
    env = {"PDK_ROOT": str(tmp_path / "no-kit-here"), **({"CI": "true"} if ci else {})}
    return inner_pytest(TARGET, env, drop=("CI",))


def test_unknown_kit_ends_as_nokit(tmp_path):
    r = run_without_kit(tmp_path, ci=False)
    print(r.stdout.splitlines()[-1])
    assert "1 nokit" in r.stdout and "passed" not in r.stdout, r.stdout


def test_nokit_fails_under_ci(tmp_path):
    r = run_without_kit(tmp_path, ci=True)
    assert r.returncode != 0 and "ended nokit" in r.stdout, r.stdout
