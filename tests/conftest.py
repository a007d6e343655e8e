"""Shared test set-up: where the kit is, and the `nokit` outcome.

A test that needs the SKY130 kit calls `need_kit()`. Without the kit it ends as `nokit`, never as a
pass; under CI (CI=true) every nokit fails the session.
"""
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rules"))
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A"
NOKIT = "nokit:"
_nokit_seen = []


def kit_present():
    return (KIT / "libs.tech" / "magic" / "sky130A.magicrc").exists() and \
        (KIT / "libs.tech" / "combined" / "sky130.lib.spice").exists()


def need_kit():
    if not kit_present():
        pytest.skip(f"{NOKIT} no SKY130 kit at {KIT}")


@pytest.fixture
def kit():
    need_kit()
    return KIT


def pytest_report_teststatus(report, config):
    if report.skipped and isinstance(report.longrepr, tuple) and NOKIT in str(report.longrepr[2]):
        if report.when in ("setup", "call"):
            _nokit_seen.append(report.nodeid)
        return "nokit", "K", "NOKIT"
    return None


def pytest_sessionfinish(session, exitstatus):
    if _nokit_seen and os.environ.get("CI") == "true":
        print(f"\nCI has the kit, yet {len(_nokit_seen)} test(s) ended nokit")
        session.exitstatus = 1
