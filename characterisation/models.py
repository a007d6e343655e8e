"""The kit's SKY130 models for our decks: one entry a corner section, without the legacy discrete models.

    python3 models.py --out DIR [--record ITEM] SECTION [SECTION ...]    write DIR/sky130_<section>.spice

Why: `.lib combined/sky130.lib.spice tt` costs about 8 s an ngspice start (9 s of a 9.1 s .op deck);
ngspice reads every section's includes, and most of the time goes on the legacy discrete models
(`corners/<c>.spice`, `rescap/...`: RF, SONOS, SRAM, vpp caps), which our devices (nfet_01v8,
pfet_01v8, pfet_01v8_hvt) do not use. An entry holds the section's own `.param` lines and its
`continuous/*.spice` includes, by absolute path into the kit (nothing of the kit is copied), and
drops the rest: 0.2 s a start. Every deck of characterisation/ (the Liberty writer, its independent
bench libbench/, func, slope, sizing, hysteresis, the ramp bench, mismatch) includes an entry.

An entry computes what the kit section computes, for every device it holds:
- the dropped files (followed through their own includes) define no parameter, subckt or model name
  that the kept files define, and set no option the kept files do not set: nothing dropped can
  change a kept device. Checked here on every entry written (`overlap`); an entry is not written
  otherwise;
- only `corners/` and `rescap/` includes may be dropped; a section with any other include (the `mc`
  section's process-variation parameters) or statement is refused;
- tests/test_models.py runs one deck both ways (op, DC, transient on an extracted cell; tt_mm
  mismatch samples with fixed seeds) and compares every printed digit; a device the entry lacks
  (special_nfet_01v8) stops ngspice with an error.

An entry names the kit file it was made from in its first lines: an entry of another kit ($PDK_ROOT)
is refused by `entry()`, as is a missing one (`make -C characterisation models`).
$SWALT_MODELS moves the entry folder (default build/models).
"""
import argparse
import os
import pathlib
import re
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
# The sections our decks use: the Liberty corners' processes, the slope corners, mismatch.
SECTIONS = ("tt", "ss", "ff", "sf", "fs", "tt_mm")
DROPPABLE = ("corners/", "rescap/")
USED = set()      # sections handed to decks in this process (their files go into the step's record)


class ModelError(Exception):
    pass


def kit_lib():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / \
        "sky130.lib.spice"


def folder():
    return pathlib.Path(os.environ.get("SWALT_MODELS", ROOT / "build" / "models"))


def path(section):
    return folder() / f"sky130_{section}.spice"


def _logical(p):
    """Statement lines of a SPICE file: comments and blanks out, '+' continuations joined."""
    out = []
    for raw in pathlib.Path(p).read_text(errors="replace").splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def _inc(line, base):
    f = line.split(None, 1)[1].strip().strip("\"'")
    return (base / f).resolve()


def section(name, lib=None):
    """(param lines, kept include paths, dropped include paths) of one section of the kit library."""
    lib = pathlib.Path(lib or kit_lib())
    if not lib.exists():
        raise ModelError(f"no SKY130 kit: model library {lib} not found (set PDK_ROOT)")
    params, kept, dropped, inside, found = [], [], [], False, False
    for s in _logical(lib):
        t = s.split()
        low = t[0].lower()
        if low == ".lib" and len(t) == 2:
            inside = t[1] == name
            found |= inside
            continue
        if low == ".endl":
            inside = False
            continue
        if not inside:
            continue
        if low == ".param":
            params.append(s)
        elif low in (".include", ".inc"):
            rel = s.split(None, 1)[1].strip().strip("\"'")
            if rel.startswith("continuous/"):
                kept.append(_inc(s, lib.parent))
            elif rel.startswith(DROPPABLE):
                dropped.append(_inc(s, lib.parent))
            else:
                raise ModelError(f"{lib} section {name}: include {rel} is neither continuous/ nor a legacy "
                                 f"discrete model ({', '.join(DROPPABLE)}): no entry for this section")
        else:
            raise ModelError(f"{lib} section {name}: statement {s[:60]!r} this script does not know")
    if not found:
        raise ModelError(f"{lib}: no section {name}")
    if not kept:
        raise ModelError(f"{lib} section {name}: no continuous/ include")
    return params, kept, dropped


_defs_cache = {}


def definitions(paths):
    """Names a file tree defines at top level: {'param', 'subckt', 'model', 'option'} -> set, and the
    files read. Includes are followed (relative to the including file)."""
    acc = {k: set() for k in ("param", "subckt", "model", "option")}
    seen = []
    todo = [pathlib.Path(p).resolve() for p in paths]
    while todo:
        p = todo.pop(0)
        if p in seen:
            continue
        seen.append(p)
        if not p.exists():
            raise ModelError(f"{p}: included, but there is no such file")
        if p not in _defs_cache:
            d = {k: set() for k in acc}
            inc, depth = [], 0
            for s in _logical(p):
                t = s.split()
                low = t[0].lower()
                if low in (".include", ".inc"):
                    inc.append(_inc(s, p.parent))
                elif low == ".lib":
                    raise ModelError(f"{p}: a .lib inside an included file ({s[:60]}) is not followed here")
                elif low == ".subckt":
                    if depth == 0:
                        d["subckt"].add(t[1].lower())
                    depth += 1
                elif low == ".ends":
                    depth -= 1
                elif depth == 0 and low == ".param":
                    d["param"] |= {m.lower() for m in re.findall(r"([^\s=]+)\s*=", s[len(t[0]):])}
                elif depth == 0 and low == ".model":
                    d["model"].add(t[1].lower())
                elif low.startswith(".opt"):
                    d["option"].add(" ".join(x.lower() for x in t[1:]))
            _defs_cache[p] = (d, inc)
        d, inc = _defs_cache[p]
        for k in acc:
            acc[k] |= d[k]
        todo += inc
    return acc, seen


def overlap(kept, dropped):
    """Why the dropped files could change what the kept ones compute ([] when they cannot)."""
    k, _ = definitions(kept)
    d, _ = definitions(dropped)
    errs = [f"{what} {', '.join(sorted(k[what] & d[what])[:5])} defined by a kept and a dropped file"
            for what in ("param", "subckt", "model") if k[what] & d[what]]
    if d["option"] - k["option"]:
        errs.append(f"dropped files set option(s) the kept ones do not: {sorted(d['option'] - k['option'])}")
    return errs


def text(name, lib=None):
    lib = pathlib.Path(lib or kit_lib())
    params, kept, dropped = section(name, lib)
    errs = overlap(kept, dropped)
    if errs:
        raise ModelError(f"section {name}: the legacy models cannot be left out: " + "; ".join(errs))
    n = {k: len(v) for k, v in definitions(kept)[0].items()}
    rel = lambda p: os.path.relpath(p, lib.parent)
    lines = [f"* SKY130 models: section {name} of {lib}",
             "* without its legacy discrete models. Made by characterisation/models.py: do not edit.",
             f"* kept: {n['param']} parameters, {n['subckt']} subckts, {n['model']} models; dropped (defining no",
             f"* name the kept files define): {', '.join(rel(p) for p in dropped)}"]
    lines += params
    lines += [f'.include "{p}"' for p in kept]
    return "\n".join(lines) + "\n"


def _source(p):
    """The kit library an entry file was made from (its first line), or None."""
    with open(p) as f:
        m = re.match(r"\* SKY130 models: section (\S+) of (.+)$", f.readline().rstrip("\n"))
    return m.group(2) if m else None


def entry(name):
    """The entry file of a section, checked: it exists and was made from this kit."""
    lib = kit_lib()
    if not lib.exists():
        raise ModelError(f"no SKY130 kit: model library {lib} not found (set PDK_ROOT)")
    p = path(name)
    if not p.exists():
        raise ModelError(f"no model entry {p}: run `make -C characterisation models`")
    src = _source(p)
    if src != str(lib):
        raise ModelError(f"model entry {p} was made from {src}, not from this kit's {lib}: run "
                         "`make -C characterisation models`")
    USED.add(name)
    return p


def line(name):
    """The deck line that loads the models of a section."""
    return f'.include "{entry(name)}"'


def files(name):
    """Every file ngspice reads for a section through its entry: the entry and the kit files it includes."""
    p = entry(name)
    kept = [_inc(s, p.parent) for s in _logical(p) if s.split()[0].lower() == ".include"]
    return [p] + definitions(kept)[1]


def used_files():
    out = []
    for s in sorted(USED):
        out += [f for f in files(s) if f not in out]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True)
    ap.add_argument("--record", help="record item (record/record.py) of step `models`")
    ap.add_argument("sections", nargs="+")
    a = ap.parse_args(argv)
    t0 = time.time()
    out = pathlib.Path(a.out)
    written, errs = [], []
    for s in a.sections:
        try:
            t = text(s)
        except ModelError as e:
            errs.append(str(e))
            continue
        out.mkdir(parents=True, exist_ok=True)
        dst = out / f"sky130_{s}.spice"
        tmp = dst.with_name(dst.name + ".part")
        tmp.write_text(t)
        os.replace(tmp, dst)
        written.append(dst)
        print(f"models: {dst}")
    if a.record:
        import recorded
        # the kit files each entry includes, and the dropped ones it was proved against
        kit = [kit_lib()]
        for s in a.sections:
            try:
                _, kept, dropped = section(s)
            except ModelError:
                continue
            kit += [f for f in definitions(kept)[1] + definitions(dropped)[1] if f not in kit]
        recorded.write("models", a.record, "fail" if errs else "pass",
                       {"sections": len(written), "errors": len(errs)}, kit, outputs=written,
                       data={"sections": list(a.sections), "errors": errs}, started=t0)
    if errs:
        sys.exit("models: " + "\n".join(errs))


if __name__ == "__main__":
    main()
