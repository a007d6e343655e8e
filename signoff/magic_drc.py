"""Magic DRC of the arrangements (flattened), and GDS of every cell and arrangement.

    python3 signoff/signoff.py drc

Zero errors are required in every arrangement. Magic is asked for drc(full) and must report that it
is the style in force before counting: drc(fast) skips rules (nwell.4, LU.2, LU.3, ...), and an unknown
style name leaves the previous one in force with only a message, so a zero from the wrong style would
look like a pass.
"""
import re
import shutil
import time
from pathlib import Path

from arrange import step_arrange
from tools import TAP, SignoffError, cell_list, magic

FULL = "drc(full)"

DRC_TCL = """
addpath {cells}
addpath {arr}
gds compress 0
set res {{}}
foreach top {{{tops}}} {{
    load $top -dereference
    # GDS of every cell and arrangement (hierarchical, subcells included)
    gds write {gds}/$top.gds
    # Flatten so errors inside subcells and at their abutments are all in one cell's DRC plane.
    select top cell
    flatten ${{top}}__flat
    load ${{top}}__flat
    # `drc check` only checks under the box: the box must cover the whole cell
    select top cell
    puts "SWALT_CHECKED $top [box values]"
    drc style {style}
    puts "SWALT_STYLE $top [drc list style]"
    drc check
    drc catchup
    set n 0
    foreach {{why boxes}} [drc listall why] {{
        incr n [llength $boxes]
        # first boxes in um (flattened top coordinates), to locate the error
        set at {{}}
        foreach b [lrange $boxes 0 3] {{
            set um {{}}
            foreach v $b {{ lappend um [format %.3f [expr {{$v * 0.005}}]] }}
            lappend at "([join $um ,])"
        }}
        puts "SWALT_WHY $top [llength $boxes] $why at [join $at {{ }}]"
    }}
    puts "SWALT_DRC $top $n"
}}
"""


def magic_drc(cells_dir, out, tops, style=FULL):
    """Magic DRC of each (flattened) top; returns {top: (count, [why lines])}.
    `style` is what Magic is asked for (only the test asks for another); the count is accepted
    only when Magic reports drc(full) in force, else SignoffError."""
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    job = out / "magic_drc"
    if job.exists():
        shutil.rmtree(job)
    txt = magic(DRC_TCL.format(cells=Path(cells_dir).resolve(), arr=(out / "arr").resolve(), style=style,
                               gds=(out / "gds").resolve(), tops=" ".join(tops)), job, "drc")
    res = {}
    for t in tops:
        m = re.search(rf"^SWALT_STYLE {re.escape(t)} (.*)$", txt, re.M)
        if not m or m.group(1).strip() != FULL:
            raise SignoffError(f"magic drc {t}: style in force is {m.group(1).strip() if m else 'unknown'!r}, "
                               f"not {FULL}; see {job / 'drc.log'}")
        m = re.search(rf"^SWALT_DRC {re.escape(t)} (\d+)$", txt, re.M)
        if not m:
            raise SignoffError(f"magic drc: no count for {t}")
        whys = re.findall(rf"^SWALT_WHY {re.escape(t)} (\d+ .*)$", txt, re.M)
        res[t] = (int(m.group(1)), whys)
    return res


def step_drc(cells_dir, out):
    arr = step_arrange(cells_dir, out)
    tops = cell_list(cells_dir) + [TAP] + arr
    t0 = time.time()
    res = magic_drc(cells_dir, out, tops)
    bad = 0
    # Lone cells are only written to GDS: a lone logic cell always shows nwell.4/LU.2/LU.3, so
    # the zero requirement applies to the arrangements, which contain every cell.
    for t in arr:
        n, whys = res[t]
        print(f"magic drc {t}: {n} error(s) ({FULL})")
        for w in whys:
            print(f"    {w}")
        bad += n != 0
    for t in tops:
        if t not in arr:
            print(f"magic drc (lone cell, not judged) {t}: {res[t][0]}")
    print(f"magic drc: {len(arr)} arrangement(s), {bad} with errors, {time.time() - t0:.1f} s")
    return bad == 0
