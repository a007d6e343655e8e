"""The record (record/record.py) of one block check, written by the script that judged it.

A check script takes `--record STEP ITEM` (make passes it; tests running the script on copies do not),
`--started T` (when the make step began, if before the script) and `--also-read F..` (files its tools
read that the script is not told of: the kit's Magic tech file, the SDC, the routed netlist ...).
The record lists as inputs those files, the ones the script names itself, and the project's own Python
modules the script loaded (so an edit to a helper in signoff/ or rules/ makes the record stale too).
"""
import pathlib
import sys
import time

T0 = time.time()
ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "record"))
import record  # noqa: E402


def add_args(ap):
    ap.add_argument("--record", nargs=2, metavar=("STEP", "ITEM"), help="write this record")
    ap.add_argument("--started", type=float, help="time.time() at which the make step began")
    ap.add_argument("--also-read", nargs="*", default=[], metavar="FILE",
                    help="further files the step's tools read")


def write(a, ok, counts, inputs, outputs=(), data=None):
    """Write the record named by --record (nothing without it); returns its path or None."""
    if not a.record:
        return None
    step, item = a.record
    files = {pathlib.Path(f).resolve() for f in [*inputs, *a.also_read]} | set(record.loaded_code())
    return record.write(step, item, "pass" if ok else "fail", counts, sorted(files),
                        [pathlib.Path(f) for f in outputs], data,
                        started=a.started if a.started is not None else T0)
