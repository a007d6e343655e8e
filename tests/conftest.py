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


UNMET = ROOT / "UNMET.md"


def unmet_not_run(text):
    """The records UNMET.md names as checks that do not run yet: every `not run: STEP/ITEM` in a row's text."""
    import re
    rows = [l for l in text.splitlines() if l.startswith("|")]
    return {m for l in rows for m in re.findall(r"not run: (\S+/[^\s|;,]+)", l)}


def judge_not_run(r, unmet_text):
    """A record whose check did not run is never a pass: the test fails, or, where UNMET.md names it
    (`not run: STEP/ITEM`), it is reported as expected to fail with the record's reason."""
    if r["verdict"] != "not run":
        return
    why = (r.get("data") or {}).get("not_run_reason", "no reason recorded")
    key = f"{r['step']}/{r['item']}"
    if key in unmet_not_run(unmet_text):
        pytest.xfail(f"{key} did not run (named in UNMET.md): {why}")
    pytest.fail(f"{key} did not run, and UNMET.md does not name it (`not run: {key}`): {why}", pytrace=False)


def rec(step, item, kit=True):
    """The fresh record of `item` of make step `step`; a missing or stale one fails the test, and so does
    one whose check did not run (verdict 'not run') unless UNMET.md names it, which makes it an xfail.
    kit=False for steps that need no kit (their tests then run without it)."""
    if kit:
        need_kit()
    try:
        r = record.load(step, item)
    except record.RecordError as e:
        pytest.fail(str(e), pytrace=False)
    judge_not_run(r, UNMET.read_text())
    return r


def inner_pytest(target, env=None, drop=()):
    """One plain pytest process on `target` (a test id from the project root), whatever runs this one:
    no xdist, no cache, none of the outer run's PYTEST_ADDOPTS or xdist settings. `env` sets variables,
    `drop` unsets them."""
    import subprocess
    e = {k: v for k, v in os.environ.items()
         if k not in ("PYTEST_ADDOPTS", *drop) and not k.startswith("PYTEST_XDIST")}
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist", target],
                          cwd=ROOT, env=e, capture_output=True, text=True)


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
    _write_spans(session.config)
    if _nokit_seen and os.environ.get("CI") == "true":
        print(f"\nCI has the kit, yet {len(_nokit_seen)} test(s) ended nokit")
        session.exitstatus = 1


# ---------------------------------------------------------------- parallel runs: order and spans
# pytest-xdist hands tests out one at a time (make test: --dist load --maxschedchunk 1), so the order
# of collection is the order of dispatch: the longest tests go first and the short ones fill the end,
# and the workers finish together. tests/durations.json holds each test's seconds from an earlier run
# (`make test-durations` rewrites it from build/test-spans.tsv); it only orders, never judges. A test it
# does not know counts as the median.
DURATIONS = ROOT / "tests" / "durations.json"
_spans = {}


def pytest_addoption(parser):
    parser.addoption("--test-spans", default=None,
                     help="write each test's node id, start, end and seconds (tab-separated) to this file")


def pytest_collection_modifyitems(session, config, items):
    import json
    import statistics
    try:
        known = json.loads(DURATIONS.read_text())
    except (OSError, ValueError):
        return
    if not known:
        return
    typical = statistics.median(known.values())
    order = {it.nodeid: k for k, it in enumerate(items)}
    items.sort(key=lambda it: (-known.get(it.nodeid, typical), order[it.nodeid]))


def pytest_runtest_logreport(report):
    # Called in the controller for every worker's report, and in a plain run in the one process.
    s = _spans.setdefault(report.nodeid, [report.start, report.stop, 0.0])
    s[0], s[1] = min(s[0], report.start), max(s[1], report.stop)
    s[2] += report.duration


def _write_spans(config):
    path = config.getoption("--test-spans")
    if not path or hasattr(config, "workerinput"):   # only the controller writes
        return
    p = pathlib.Path(path)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("".join(f"{n}\t{a:.3f}\t{b:.3f}\t{t:.3f}\n" for n, (a, b, t) in sorted(_spans.items())))
