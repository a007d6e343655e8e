"""The stage-time table that .ci/run prints: the wall time of each build step, from the records `make`
wrote (first start to last end of the step's items, and their summed seconds), the wall time of each
test file, from the start and end of each test, and the totals.

    python3 record/times.py --since EPOCH [--spans build/test-spans.tsv] [--end EPOCH] [--json OUT]

EPOCH is when `make` started: records older than that (not re-made in this run) are listed apart.
"items" is the count of records (tests for a test file); "sum s" the seconds they took, each on
whichever core or worker ran it; "wall s" the span from the first of them starting to the last ending
(steps and files overlap in a parallel run; "from"/"to" place each span after EPOCH). Test times come
from the spans file conftest.py writes (`--test-spans`).
"""
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record  # noqa: E402


def step_times(since):
    """{step: (items, first start, last end, summed seconds)} of records written since `since`;
    and the names of steps with no record from this run."""
    rows, old = {}, set()
    for d in sorted(p for p in record.folder().glob("*") if p.is_dir()):
        for f in d.glob("*.json"):
            try:
                r = json.loads(f.read_text())
            except ValueError:
                continue
            s, e = r.get("started"), r.get("ended")
            if s is None or e is None:
                continue
            if e < since:
                old.add(d.name)
                continue
            n, a, b, t = rows.get(d.name, (0, s, e, 0.0))
            rows[d.name] = (n + 1, min(a, s), max(b, e), t + (e - s))
    return rows, sorted(old - set(rows))


def test_times(spans):
    """{file: [tests, summed seconds, first start, last end]} from the spans file conftest.py writes
    (one line a test: node id, start, end, seconds of its setup, call and teardown)."""
    files = {}
    if spans and Path(spans).exists():
        for line in Path(spans).read_text().splitlines():
            nodeid, a, b, t = line.split("\t")[:4]
            e = files.setdefault(nodeid.split("::")[0], [0, 0.0, None, None])
            a, b = float(a), float(b)
            e[0] += 1
            e[1] += float(t)
            e[2] = a if e[2] is None else min(e[2], a)
            e[3] = b if e[3] is None else max(e[3], b)
    return files


def table(since, end, spans):
    steps, old = step_times(since)
    files = test_times(spans)
    out = ["| stage | items | wall s | sum s | from s | to s |", "|---|---|---|---|---|---|"]
    for name, (n, a, b, t) in sorted(steps.items(), key=lambda kv: kv[1][1]):
        out.append(f"| make: {name} | {n} | {b - a:.1f} | {t:.1f} | {a - since:.1f} | {b - since:.1f} |")
    build_end = max([b for _, _, b, _ in steps.values()] + [since])
    starts = [e[2] for e in files.values() if e[2] is not None]
    test_start = min(starts) if starts else build_end
    out.append(f"| **make (all steps)** | {sum(n for n, *_ in steps.values())} | {test_start - since:.1f} | "
               f"{sum(t for *_, t in steps.values()):.1f} | 0.0 | {test_start - since:.1f} |")
    for f, (n, t, a, b) in sorted(files.items(), key=lambda kv: -kv[1][1]):
        wall = f"{b - a:.1f}" if a is not None else "-"
        fr = f"{a - since:.1f}" if a is not None else "-"
        to = f"{b - since:.1f}" if b is not None else "-"
        out.append(f"| test: {f} | {n} | {wall} | {t:.1f} | {fr} | {to} |")
    test_end = max([e[3] for e in files.values() if e[3] is not None] + [test_start])
    out.append(f"| **pytest (all files)** | {sum(e[0] for e in files.values())} | {test_end - test_start:.1f} | "
               f"{sum(e[1] for e in files.values()):.1f} | {test_start - since:.1f} | {test_end - since:.1f} |")
    out.append(f"| **total** | | {end - since:.1f} | | 0.0 | {end - since:.1f} |")
    if old:
        out.append(f"\n(steps with records from an earlier run only, not timed here: {', '.join(old)})")
    return "\n".join(out), {"steps": steps, "files": files, "total": end - since}


def main():
    import time
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--since", type=float, required=True)
    ap.add_argument("--end", type=float, default=None)
    ap.add_argument("--spans", default=str(record.ROOT / "build" / "test-spans.tsv"))
    ap.add_argument("--json")
    a = ap.parse_args()
    text, data = table(a.since, a.end or time.time(), a.spans)
    print(text)
    if a.json:
        Path(a.json).write_text(json.dumps(data, indent=1, default=str))


if __name__ == "__main__":
    main()
