"""Rewrite tests/durations.json (each test's seconds, which conftest.py uses to hand out the longest
tests first) from the spans file of a whole test run:

    python3 tests/durations.py build/test-spans.tsv tests/durations.json     (make test-durations)

Only the order of dispatch depends on it; a stale file costs time, never a verdict.
"""
import json
import sys
from pathlib import Path


def main(spans, out):
    d = {}
    for line in Path(spans).read_text().splitlines():
        nodeid, _, _, t = line.split("\t")[:4]
        d[nodeid] = round(float(t), 2)
    if not d:
        sys.exit(f"durations: no test in {spans}")
    Path(out).write_text(json.dumps(dict(sorted(d.items())), indent=0) + "\n")
    print(f"durations: {len(d)} tests, {sum(d.values()):.0f} s in all -> {out}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
