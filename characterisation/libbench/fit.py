"""Limits and table fit: the library's default_max_* against the spec, every pin's limits against
the defaults, every table's last indices against the pins' limits, and the bench's simulated
transitions against the output pins' max_transition (compare.py states the rules).
"""
from . import compare
from .corner import spec_corners, spec_limits
from .liberty import LibertyError, axes
from .plan import DELAY_TABLES, POWER_TABLES

PIN_LIMITS = (("max_capacitance", "default_max_capacitance"), ("max_transition", "default_max_transition"))


def limit(lib, pin, attr):
    """A pin's max_capacitance / max_transition, or the library default."""
    if attr in pin.simple:
        return pin.num(attr)
    return lib.num(f"default_{attr}")


OWN_LIMITS = ("default_max_transition", "default_max_capacitance", "default_max_fanout")


def check_spec(plan, rep):
    """At a block corner the library's default_max_* are the spec's [limits]. At a lib corner that is no
    block corner (a low-supply one) the file states its own: each present and a positive number; what the
    cells drive against them is judged by check_pins, check_tables and check_transitions as anywhere."""
    path, lim = spec_limits()
    lib, u = plan.lib, plan.units
    block, shipped = spec_corners()
    name = plan.corner.name
    if name not in shipped:
        rep.error(f"corner {name} is not one of the spec's lib corners ({', '.join(shipped)})")
        return
    if name not in block:
        rep.out(f"{name} is a low-supply lib corner of {path}: the spec's [limits] hold at the block corners "
                "only; the file states its own")
        for attr in OWN_LIMITS:
            if attr not in lib.simple:
                rep.error(f"{attr} missing from the library (a low-supply corner states its own)")
                continue
            try:
                v = lib.num(attr)
            except LibertyError as e:
                rep.error(str(e))
                continue
            rep.check("limit", attr, v > 0, f"{v:g}, stated by the file, a positive number")
        return
    rep.out(f"spec limits from {path}")
    for attr, key, scale in (("default_max_transition", "max_transition_ns", 1e-9 / u.time),
                             ("default_max_capacitance", "max_capacitance_pf", 1e-12 / u.cap),
                             ("default_max_fanout", "max_fanout", 1.0)):
        if key not in lim:
            rep.error(f"spec [limits] has no {key}")
        elif attr not in lib.simple:
            rep.error(f"{attr} missing from the library (spec {key} = {lim[key]})")
        else:
            got, want = float(lib.simple[attr]), float(lim[key]) * scale
            rep.text("limit", attr, f"{got:g}", f"{want:g}")


def check_pins(plan, rep):
    """Every pin's own max_capacitance / max_transition at most the library default."""
    lib = plan.lib
    for cell in lib.groups("cell"):
        for pin in cell.groups("pin"):
            for attr, default in PIN_LIMITS:
                if attr not in pin.simple:
                    continue
                try:
                    v, d = pin.num(attr), lib.num(default)
                except LibertyError as e:
                    rep.error(f"{cell.name} {pin.name}: {e}")
                    continue
                rep.check("pin_limit", f"{cell.name} {pin.name} {attr}", compare.not_above(v, d),
                          f"{v!r} <= {default} {d!r}")


def tables(pin):
    """(group, kind, table) of every table of an output pin."""
    for g in pin.groups("timing"):
        for kind in DELAY_TABLES:
            for tab in g.groups(kind):
                yield g, kind, tab
    for g in pin.groups("internal_power"):
        for kind in POWER_TABLES:
            for tab in g.groups(kind):
                yield g, kind, tab


def check_tables(plan, rep):
    """Every table's last slew index is the related input's max_transition (or the default), its last
    load index the output pin's max_capacitance (or the default)."""
    lib = plan.lib
    for cell in lib.groups("cell"):
        pins = {p.name: p for p in cell.groups("pin")}
        for pin in pins.values():
            if pin.get("direction") != "output":
                continue
            for g, kind, tab in tables(pin):
                rel = g.get("related_pin")
                where = f"{cell.name} {rel}->{pin.name} {kind}"
                try:
                    s_idx, l_idx, _ = axes(lib, tab)
                    if rel not in pins:
                        raise LibertyError(f"related_pin {rel} is not a pin of the cell")
                    want_s, want_l = limit(lib, pins[rel], "max_transition"), limit(lib, pin, "max_capacitance")
                except LibertyError as e:
                    rep.error(f"{where}: {e}")
                    continue
                rep.check("table_fit", where + " slew", compare.same(s_idx[-1], want_s),
                          f"last slew index {s_idx[-1]!r} == max_transition of {rel} {want_s!r}")
                rep.check("table_fit", where + " load", compare.same(l_idx[-1], want_l),
                          f"last load index {l_idx[-1]!r} == max_capacitance of {pin.name} {want_l!r}")


def check_transitions(plan, cell, res, rep):
    """The bench's simulated transitions of each output pin against its max_transition; where its
    max_capacitance is below the default, the largest transition at that load near the limit."""
    lib = plan.lib
    for pin in cell.groups("pin"):
        if pin.get("direction") != "output" or not pin.groups("timing"):
            continue
        try:
            max_tr, max_c = limit(lib, pin, "max_transition"), limit(lib, pin, "max_capacitance")
            below = max_c < lib.num("default_max_capacitance")
        except LibertyError as e:
            rep.error(f"{cell.name} {pin.name}: {e}")
            continue
        seen = []           # (transition, where, load)
        for (rel, out), pts in res["arcs"].items():
            if out != pin.name:
                continue
            for (s, c), f in pts.items():
                if "error" not in f:
                    seen += [(f[k], f"{rel}->{out} {k} s={s:g} c={c:g}", c)
                             for k in ("rise_transition", "fall_transition")]
        where = f"{cell.name} {pin.name}"
        if not seen:
            rep.error(f"{where}: no simulated transition to hold against max_transition")
            continue
        top = max(seen)
        rep.check("max_transition", where, compare.within_limit(top[0], max_tr),
                  f"largest simulated {top[0]:.5g} ({top[1]}) <= {max_tr:g} x {1 + compare.REL:g}")
        if below:
            at = [x for x in seen if x[2] == max_c]
            if not at:
                rep.error(f"{where}: no simulated point at max_capacitance {max_c:g}")
                continue
            top = max(at)
            rep.check("limit_by_slew", where, compare.near_limit(top[0], max_tr),
                      f"max_capacitance {max_c:g} below the default: largest transition there {top[0]:.5g} "
                      f"({top[1]}) >= {compare.NEAR:g} x max_transition {max_tr:g}")
