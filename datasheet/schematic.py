"""What an oscillator's datasheet takes from its schematic (cells/<cell>.cdl, the LVS reference): the loops
of inverting stages, the node its MOS capacitors hang on, and every node's level with the enable low.

A stage output is a node that the channels of both an NMOS and a PMOS touch (rails apart); a device whose
gate is g drives the stage outputs its channel reaches through nodes that are neither (the inner nodes of
a series stack). A device with drain = source is a MOS capacitor on its gate's node.
The enable-low levels are switch level: a node is 1 when a path of PMOS whose gates are 0 joins it to
VPWR and no path of NMOS whose gates may be 1 joins it to VGND, and 0 the other way round; repeated until
nothing changes. A stage output left unresolved is an error: the page states every one at a rail.
"""
import pathlib
import re

RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


class SchematicError(Exception):
    pass


def devices(cdl, name):
    """[(kind 'n'|'p', drain, gate, source)] of .SUBCKT name, and its ports."""
    text = re.sub(r"\n\+", " ", pathlib.Path(cdl).read_text())
    out, ports, inside = [], None, False
    for line in text.splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].lower() == ".subckt" and len(f) > 1 and f[1] == name:
            inside, ports = True, [p for p in f[2:] if "=" not in p]
        elif inside and f[0].lower() == ".ends":
            break
        elif inside and f[0][0] in "xXmM" and len(f) >= 6:
            model = f[5].lower()
            kind = "n" if "nfet" in model else "p" if "pfet" in model else None
            if kind is None:
                raise SchematicError(f"{cdl}: {f[0]}: {f[5]} is no MOSFET")
            out.append((kind, f[1], f[2], f[3]))
    if ports is None:
        raise SchematicError(f"{cdl}: no .SUBCKT {name}")
    if not out:
        raise SchematicError(f"{cdl}: {name} has no devices")
    return out, ports


def stage_outputs(devs):
    touch = {}
    for k, d, _, s in devs:
        if d != s:
            for n in (d, s):
                touch.setdefault(n, set()).add(k)
    return {n for n, ks in touch.items() if ks == {"n", "p"} and n not in RAILS}


def drives(devs):
    """{gate node: {stage outputs it drives}}."""
    outs = stage_outputs(devs)
    chan = {}
    for i, (_, d, _, s) in enumerate(devs):
        if d != s:
            for n in (d, s):
                chan.setdefault(n, set()).add(i)
    edges = {}
    for i, (_, d, g, s) in enumerate(devs):
        if d == s:
            continue
        seen, todo, found = {i}, [d, s], set()
        visited = set()
        while todo:
            n = todo.pop()
            if n in visited or n in RAILS:
                continue
            visited.add(n)
            if n in outs:
                found.add(n)
                continue
            for j in chan.get(n, ()):        # an inner node of a stack: go on through its other devices
                if j not in seen:
                    seen.add(j)
                    todo += [devs[j][1], devs[j][3]]
        edges.setdefault(g, set()).update(found)
    return edges


def loops(edges):
    """Every simple cycle of the stage graph, each as a tuple of nodes starting at its least name."""
    found = set()

    def walk(start, node, path):
        for nxt in sorted(edges.get(node, ())):
            if nxt == start:
                found.add(tuple(path))
            elif nxt > start and nxt not in path:
                walk(start, nxt, path + [nxt])
    for s in sorted(edges):
        walk(s, s, [s])
    return sorted(found, key=lambda c: (-len(c), c))


def capacitor_nodes(devs):
    return sorted({g for _, d, g, s in devs if d == s and g not in RAILS})


def levels(devs, fixed):
    """{node: 0|1|None} at switch level with the nodes of `fixed` (rails and inputs) held."""
    val = dict(RAILS)
    val.update(fixed)
    nodes = {n for _, d, g, s in devs for n in (d, g, s)}
    for n in nodes:
        val.setdefault(n, None)

    def path(src, kind, on):
        """Nodes joined to src through devices of `kind` for which on(gate value) holds."""
        seen, todo = {src}, [src]
        while todo:
            n = todo.pop()
            for k, d, g, s in devs:
                if k != kind or d == s or not on(val[g]):
                    continue
                for a, b in ((d, s), (s, d)):
                    if a == n and b not in seen and b not in RAILS:
                        seen.add(b)
                        todo.append(b)
        return seen

    while True:
        up_sure, up_may = path("VPWR", "p", lambda v: v == 0), path("VPWR", "p", lambda v: v != 1)
        dn_sure, dn_may = path("VGND", "n", lambda v: v == 1), path("VGND", "n", lambda v: v != 0)
        changed = False
        for n in nodes:
            if n in RAILS or n in fixed:
                continue
            new = 1 if n in up_sure and n not in dn_may else 0 if n in dn_sure and n not in up_may else None
            if new != val[n]:
                val[n], changed = new, True
        if not changed:
            return val


def oscillator(cdl, name, enable="EN", output="Y"):
    """What the page says of the schematic: its loops, largest first, each {'stages', 'enable' (the enable
    drives one of its stages), 'capacitor' (a MOS capacitor's node is on it)}; whether the output is
    outside every loop; and the output's level with the enable low."""
    devs, ports = devices(cdl, name)
    for p in (enable, output):
        if p not in ports:
            raise SchematicError(f"{cdl}: {name} has no port {p}")
    edges = drives(devs)
    cyc = loops(edges)
    if not cyc:
        raise SchematicError(f"{cdl}: {name} has no loop of stages")
    caps = set(capacitor_nodes(devs))
    lv = levels(devs, {enable: 0})
    # the inner nodes of a stack may float between its off devices: the claim is for the stage outputs
    open_nodes = sorted(n for n in stage_outputs(devs) if lv[n] is None)
    if open_nodes:
        raise SchematicError(f"{cdl}: {name} with {enable} = 0 leaves the stage output(s) {open_nodes} at no rail")
    return {"loops": [{"stages": len(c), "enable": bool(edges.get(enable, set()) & set(c)),
                       "capacitor": bool(caps & set(c))} for c in cyc],
            "output_outside": output not in {n for c in cyc for n in c},
            "output_off": lv[output], "capacitor_nodes": sorted(caps)}
