"""Shared test set-up: where the kit is, the `nokit` outcome, and the records of the make steps.

A test that needs the SKY130 kit calls `need_kit()`. Without the kit it ends as `nokit`, never as a
pass; under CI (CI=true) every nokit fails the session.

A test of the clean library reads what `make` measured through `rec(step, item)` (record/record.py):
a record never written, or one whose inputs changed since, fails the test, naming the cause. Tests
never run a make step again; damage tests run their own flows on copies in their own tmp_path.
"""
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rules"))
sys.path.insert(0, str(ROOT / "record"))
import record  # noqa: E402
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


def rec(step, item, kit=True):
    """The fresh record of `item` of make step `step`; a missing or stale one fails the test.
    kit=False for steps that need no kit (their tests then run without it)."""
    if kit:
        need_kit()
    try:
        return record.load(step, item)
    except record.RecordError as e:
        pytest.fail(str(e), pytrace=False)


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
