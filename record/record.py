"""What one make step found: its verdict, the tool's own counts, and a hash of every file it read and wrote.

Each step of `make` writes one record per item, build/record/<step>/<item>.json, through `write()`.
The tests read records through `load()`, which hashes every listed file again: a file changed or gone
since the step ran makes the record stale (`Stale`), and a record never written is `Missing`. So a
test of the clean library asserts on what make measured and never runs the step a second time, and
an old result can never pass for a new one.

    python3 record/record.py show STEP [ITEM]    print records, stale ones marked
    python3 record/record.py check               exit 1 if any record is stale
    python3 record/record.py write STEP ITEM --verdict pass|fail [--started T] --in F.. [--out F..]
                                  [--count NAME=NUMBER ..]   for steps run from a Makefile recipe

$SWALT_RECORD moves the record folder (tests use it on copies).
"""
import hashlib
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VERDICTS = ("pass", "fail", "not run")  # "not run": the check could not be made; never a pass


class RecordError(Exception):
    """A record that cannot be trusted: never written, unreadable, or stale."""


class Missing(RecordError):
    pass


class Stale(RecordError):
    pass


def folder():
    return Path(os.environ.get("SWALT_RECORD", ROOT / "build" / "record"))


def key(path):
    """A file's name in a record: relative to the project when inside it, else absolute."""
    p = Path(path).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


def _path(k):
    p = Path(k)
    return p if p.is_absolute() else ROOT / p


_cache = {}


def digest(path):
    """sha256 of a file's bytes (kept per process while size and mtime stay the same)."""
    p = Path(path)
    st = p.stat()
    sig = (str(p.resolve()), st.st_size, st.st_mtime_ns)
    if sig not in _cache:
        h = hashlib.sha256()
        with open(p, "rb") as f:
            for block in iter(lambda: f.read(1 << 20), b""):
                h.update(block)
        _cache[sig] = h.hexdigest()
    return _cache[sig]


def _files(paths):
    out = {}
    for p in paths:
        p = Path(p)
        if p.is_dir():
            raise RecordError(f"{p}: a record lists files, not folders")
        if not p.exists():
            raise RecordError(f"{p}: listed as read or written, but there is no such file")
        out[key(p)] = digest(p)
    return dict(sorted(out.items()))


def loaded_code(within=(ROOT,), leave_out=(ROOT / "record", ROOT / ".venv")):
    """The project's Python files this process has loaded, under the folders `within` and not under
    `leave_out`: a step lists them among its inputs, so an edit to its code makes its records stale."""
    out = set()
    for m in list(sys.modules.values()):
        f = getattr(m, "__file__", None)
        if not f:
            continue
        p = Path(f).resolve()
        if p.suffix == ".py" and any(d in p.parents for d in within) and not any(d in p.parents for d in leave_out):
            out.add(p)
    return sorted(out)


def write(step, item, verdict, counts, inputs, outputs=(), data=None, started=None):
    """Record one item of one step. `verdict` is 'pass' or 'fail' as the step judged it, or 'not run'
    when the check could not be made (a test reading it fails unless UNMET.md names it); `counts`
    the tool's own numbers; `inputs`/`outputs` every file read/written (hashed now); `data` any
    further figures the tests assert on; `started` the time.time() at which the step began (the
    stage-time table of .ci/run is built from it). Written whole or not at all (temporary file,
    then rename)."""
    if verdict not in VERDICTS:
        raise RecordError(f"{step}/{item}: verdict {verdict!r} is not one of {VERDICTS}")
    ended = time.time()
    rec = {"step": step, "item": item, "verdict": verdict, "counts": counts, "data": data or {},
           "inputs": _files(inputs), "outputs": _files(outputs),
           "started": None if started is None else round(float(started), 3), "ended": round(ended, 3),
           "seconds": None if started is None else round(ended - float(started), 2)}
    path = folder() / step / f"{item}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    tmp.write_text(json.dumps(rec, indent=1, sort_keys=False) + "\n")
    os.replace(tmp, path)
    return path


class Record(dict):
    """A loaded record: a dict with attribute access to step, item, verdict, counts, data."""

    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError:
            raise AttributeError(name)

    @property
    def passed(self):
        return self["verdict"] == "pass"


def changed(rec):
    """The files of a record whose bytes differ from when it was written (or that are gone)."""
    bad = []
    for k, h in list(rec["inputs"].items()) + list(rec["outputs"].items()):
        p = _path(k)
        if not p.exists():
            bad.append(f"{k} (gone)")
        elif digest(p) != h:
            bad.append(k)
    return bad


def load(step, item):
    """The record of `item` of `step`, checked fresh: raises Missing or Stale, naming the cause."""
    path = folder() / step / f"{item}.json"
    if not path.exists():
        raise Missing(f"no record {path}: `make` has not run step {step} for {item}")
    try:
        rec = Record(json.loads(path.read_text()))
    except ValueError as e:
        raise RecordError(f"{path}: unreadable ({e})")
    if (rec.get("step"), rec.get("item")) != (step, item) or rec.get("verdict") not in VERDICTS:
        raise RecordError(f"{path}: not a record of {step}/{item}")
    if not rec["inputs"]:
        raise RecordError(f"{path}: lists no input, so it cannot be judged fresh")
    bad = changed(rec)
    if bad:
        raise Stale(f"{step}/{item} is stale: changed since the step ran: {', '.join(bad[:5])}"
                    f"{' ...' if len(bad) > 5 else ''}; run `make` again")
    return rec


def items(step):
    """Names of the items that have a record for `step` (fresh or not)."""
    return sorted(p.stem for p in (folder() / step).glob("*.json"))


def _cli_write(argv):
    import argparse
    ap = argparse.ArgumentParser(prog="record.py write")
    ap.add_argument("step")
    ap.add_argument("item")
    ap.add_argument("--verdict", required=True, choices=VERDICTS)
    ap.add_argument("--started", type=float)
    ap.add_argument("--in", dest="inputs", nargs="+", required=True)
    ap.add_argument("--out", dest="outputs", nargs="*", default=[])
    ap.add_argument("--count", nargs="*", default=[], help="NAME=NUMBER")
    a = ap.parse_args(argv)
    counts = {}
    for c in a.count:
        name, _, v = c.partition("=")
        counts[name] = float(v) if "." in v or "e" in v.lower() else int(v)
    write(a.step, a.item, a.verdict, counts, a.inputs, a.outputs, started=a.started)
    return 0


def main(argv):
    if argv and argv[0] == "write":
        try:
            return _cli_write(argv[1:])
        except (RecordError, ValueError) as e:
            print(f"record: {e}", file=sys.stderr)
            return 1
    if len(argv) >= 2 and argv[0] == "show":
        names = argv[2:] or items(argv[1])
        for n in names:
            try:
                r = load(argv[1], n)
                print(f"{argv[1]}/{n}: {r.verdict} {json.dumps(r.counts)}")
            except RecordError as e:
                print(f"{argv[1]}/{n}: {e}")
        return 0
    if argv == ["check"]:
        bad = 0
        for d in sorted(p for p in folder().glob("*") if p.is_dir()):
            for n in items(d.name):
                try:
                    load(d.name, n)
                except RecordError as e:
                    print(e)
                    bad += 1
        print(f"record: {bad} record(s) not fresh")
        return 1 if bad else 0
    print(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
