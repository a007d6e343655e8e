#!/usr/bin/env python3
"""Judge one corner's OpenSTA run of the block (sta.tcl) and write its readout.

Pass needs all of:
  * OpenSTA ran the whole script (SWALT_STA_DONE, exit status 0) and OpenRCX named the rules file it read;
  * no warning and no error in the OpenSTA or the OpenRCX log: no warning is expected, so none is allowed;
  * every driver annotated by the SPEF (0 unannotated, 0 partially annotated);
  * a constrained path, worst setup slack > 0 and worst hold slack > 0;
  * no max slew / max capacitance / max fanout violator: none in OpenSTA's list, and no pin whose value
    exceeds its limit in the per-pin report (OpenSTA's list forgives about 1 fF of capacitance);
  * the ports OpenSTA finds untimed (check_setup: an input without input delay, an output without
    output delay, an unconstrained endpoint) exactly the --untimed ones, none without it; check_setup
    reports nothing else (a loop, a register without clock); every other port is timed, its external
    delay read on every edge relative to a clock; how each untimed input is treated (its longest path)
    read. check_setup's lines are its findings, judged here, not warnings of the run.

The readout (--json) is what OpenSTA holds: libraries read, SPEF read, the RC rules file OpenRCX read,
clocks, external delays, uncertainty, input transitions, output loads, derates, and every pin's
slew/capacitance/fanout limit and value. tests/test_spec.py compares it with the spec.
Prints KEY=VALUE; exit 1 on failure. --record STEP ITEM writes the verdict, the counts, the worst
figures and the readout as a record (blockrec.py), listing the Liberty and RC rules the tools named.
"""
import argparse
import json
import pathlib
import re
import sys

import blockrec

NUM = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def reports(text):
    return {m.group(1): m.group(2) for m in re.finditer(
        r"^SWALT_REPORT_BEGIN (\S+)\n(.*?)^SWALT_REPORT_END \1$", text, re.M | re.S)}


def incr(report, label):
    """The Delay (increment) column of the path-report line ending in `label`."""
    m = re.search(rf"^\s*{NUM}\s+{NUM}\s+(?:[\^v]\s+)?{re.escape(label)}\s*$", report, re.M)
    return float(m.group(1)) if m else None


def pin_incr(report, pin):
    m = re.search(rf"^\s*{NUM}\s+{NUM}\s+[\^v]\s+{re.escape(pin)}\s+\(", report, re.M)
    return float(m.group(1)) if m else None


def limit_checks(report):
    """{kind: {pin: {"limit": L, "value": V}}} from report_check_types -verbose (worst edge per pin)."""
    out = {}
    for m in re.finditer(rf"^Pin (\S+)[^\n]*\nmax (slew|capacitance|fanout)\s+{NUM}\n\S+\s+{NUM}\n",
                         report, re.M):
        pin, kind, lim, val = m.group(1), m.group(2), float(m.group(3)), float(m.group(4))
        cur = out.setdefault(kind, {}).get(pin)
        if cur is None or lim - val < cur["limit"] - cur["value"]:
            out[kind][pin] = {"limit": lim, "value": val}
    return out


# check_setup's findings about ports, by kind (OpenSTA's CheckTiming wording, singular or plural).
UNTIMED_KINDS = {
    "no_input_delay": r"input ports? missing set_input_delay",
    "no_output_delay": r"output ports? missing set_output_delay",
    "unconstrained_endpoint": r"unconstrained endpoints?",
}


def parse_untimed(body):
    """({kind: [name]}, [problem]) from sta.tcl's `untimed` section (check_setup -verbose). Every line is
    a finding's header or one name it lists; anything else, or a count that is not the names listed,
    is a problem."""
    found, bad, cur, want = {}, [], None, {}
    for line in body.splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(r"Warning: There (?:is|are) (\d+) (.+)\.", line.strip())
        kind = next((k for k, rx in UNTIMED_KINDS.items() if m and re.fullmatch(rx, m.group(2))), None)
        if kind and not line.startswith(" "):
            if kind in found:
                bad.append(f"check_setup: {kind} reported twice")
            cur = kind
            found[kind], want[kind] = [], int(m.group(1))
        elif cur and re.fullmatch(r"\s+\S+\s*", line):
            found[cur].append(line.strip())
        else:
            bad.append(f"check_setup: {line.strip()}")
            cur = None
    for kind, names in found.items():
        if len(names) != want[kind] or len(set(names)) != len(names):
            bad.append(f"check_setup: {kind} says {want[kind]}, lists {len(names)} ({', '.join(names)})")
    return found, bad


def parse_untimed_path(body):
    """How OpenSTA treats one untimed input: None (no path) or its longest path's endpoint and arrival.
    Raises ValueError on a report of any other form."""
    if re.fullmatch(r"\s*No paths found\.\s*", body):
        return None
    start = re.search(r"^Startpoint: (\S+) \(([^)]*)\)$", body, re.M)
    end = re.search(r"^Endpoint: (\S+) \(([^)]*)\)$", body, re.M)
    arr = re.search(rf"^\s+{NUM}\s+data arrival time$", body, re.M)
    if not (start and end and arr and re.search(r"^\(Path is unconstrained\)$", body, re.M)):
        raise ValueError(body.strip()[:300])
    return {"startpoint": start.group(1), "endpoint": end.group(1), "endpoint_kind": end.group(2),
            "arrival_ns": float(arr.group(1))}


def readout(text, rcx_text):
    reads = re.findall(r"^SWALT_READ (\S+?)=(.*)$", text, re.M)
    kv = dict(reads)
    rep = reports(text)
    r = {"libraries": [], "clocks": {}, "input_delay": {}, "output_delay": {}, "input_transition": {},
         "output_load_pf": {}, "uncertainty": {"setup": [], "hold": []}, "delay_clocks": [], "derate": {}}
    for k, v in reads:
        if k == "LIBRARY":
            r["libraries"].append({"name": v})
        elif k.startswith("LIBRARY_"):
            r["libraries"][-1][k[len("LIBRARY_"):].lower()] = v if k == "LIBRARY_FILE" else float(v)
        elif k == "CLOCK":
            r["clocks"][v] = {"period_ns": float(kv[f"CLOCK_PERIOD.{v}"]),
                              "virtual": kv[f"CLOCK_VIRTUAL.{v}"] == "1"}
        elif k.startswith("INPUT_TRANSITION."):
            _, port, edge = k.split(".")
            r["input_transition"].setdefault(port, {})[edge] = float(v)
        elif k.startswith("OUTPUT_LOAD_PF."):
            _, port, mm = k.split(".")
            r["output_load_pf"].setdefault(port, {})[mm] = float(v)
    r["inputs"] = [p for p in kv.get("INPUTS", "").split(",") if p]
    r["outputs"] = [p for p in kv.get("OUTPUTS", "").split(",") if p]
    r["ports"] = [p for p in kv["PORTS"].split(",") if p] if "PORTS" in kv else None
    # what OpenSTA finds untimed (None: the report is missing) and how it treats each untimed input
    r["untimed"] = r["untimed_by_kind"] = None
    r["untimed_problems"] = []
    if "untimed" in rep:
        found, r["untimed_problems"] = parse_untimed(rep["untimed"])
        r["untimed_by_kind"] = found
        r["untimed"] = sorted(set().union(*found.values()))
    r["untimed_paths"] = {}
    r["spef_file"] = kv.get("SPEF_FILE")
    for name, body in rep.items():
        kind, _, rest = name.partition(".")
        if kind in ("input_delay", "output_delay"):
            port, edge = rest.split(".")
            r["delay_clocks"] += re.findall(r"clocked by (\S+)\)", body)
            if kind == "input_delay":
                d = incr(body, "input external delay")
                r["input_delay"].setdefault(port, {})[edge] = d
            else:
                d = incr(body, "output external delay")
                r["output_delay"].setdefault(port, {})[edge] = None if d is None else -d
            u = incr(body, "clock uncertainty")
            if edge.startswith("max"):
                r["uncertainty"]["setup"].append(None if u is None else -u)
            else:
                r["uncertainty"]["hold"].append(u)
        elif kind == "untimed_path":
            try:
                r["untimed_paths"][rest] = parse_untimed_path(body)
            except ValueError as e:
                r["untimed_problems"].append(f"path from untimed {rest} not read: {e}")
        elif kind == "derate":
            mm, rf = rest.split("_")
            a, y, load = kv["DERATE_PROBE"].split(",")
            side = "late" if mm == "max" else "early"
            # assigned delays are 1 ns, so the delay on the path is the derate itself
            r["derate"][f"{side}.cell.{rf}"] = pin_incr(body, y)
            r["derate"][f"{side}.net.{rf}"] = pin_incr(body, load)
    r["derate_probe"] = kv.get("DERATE_PROBE")
    r["limits"] = limit_checks(rep.get("limits", ""))
    m = re.search(rf"Wire capacitance:\s*{NUM}", rep.get("wire_out", ""))
    r["out_wire_cap_pf"] = float(m.group(1)) if m else None
    m = re.search(r"Reading extraction model file (\S+)", rcx_text)
    r["rc_rules"] = m.group(1) if m else None
    m = re.search(r"^SWALT_SPEF_WRITTEN=(\S+)", rcx_text, re.M)
    r["spef_written"] = m.group(1) if m else None
    ann = rep.get("annotation", "")
    un = re.search(r"Found (\d+) unannotated drivers", ann)
    part = re.search(r"Found (\d+) partially unannotated drivers", ann)
    r["unannotated_drivers"] = int(un.group(1)) if un else None
    r["partially_annotated_drivers"] = int(part.group(1)) if part else None
    worst = {}
    for key in ("ARRIVAL_NS", "WORST_SLACK_MAX_NS", "WORST_SLACK_MIN_NS", "TNS_MAX_NS"):
        if key in kv:
            worst[key.lower()] = float(kv[key])
    for kind in ("slew", "capacitance", "fanout"):
        pins = r["limits"].get(kind, {})
        if pins:
            pin = max(pins, key=lambda p: pins[p]["value"])
            worst[f"{kind}_pin"], worst[kind] = pin, pins[pin]["value"]
    r["worst"] = worst
    return r


def judge_untimed(r, expected):
    """Every failed condition on what is untimed: OpenSTA's list against `expected`, the rest timed."""
    bad = list(r["untimed_problems"])
    if r["untimed"] is None:
        return bad + ["check_setup report (untimed) missing"]
    got, want = set(r["untimed"]), set(expected)
    if got != want:
        bad.append(f"untimed ports: OpenSTA finds {sorted(got)}, the block's rule {sorted(want)} "
                   f"(not expected: {sorted(got - want)}; timed, expected untimed: {sorted(want - got)})")
    inputs = set(r["untimed_by_kind"].get("no_input_delay", []))
    if r["ports"] is None:
        bad.append("port list (PORTS) not read")
    else:
        timed = r["inputs"] + r["outputs"]
        if sorted(timed + sorted(got)) != sorted(r["ports"]) or not timed:
            bad.append(f"ports {r['ports']}: timed {timed} and untimed {sorted(got)} do not part them")
    for port in r["inputs"]:
        if len(r["input_delay"].get(port, {})) != 4 or None in r["input_delay"][port].values():
            bad.append(f"timed input {port}: input delay relative to a clock not read ({r['input_delay'].get(port)})")
    for port in r["outputs"]:
        if len(r["output_delay"].get(port, {})) != 4 or None in r["output_delay"][port].values():
            bad.append(f"timed output {port}: output delay relative to a clock not read ({r['output_delay'].get(port)})")
    if set(r["untimed_paths"]) != inputs:
        bad.append(f"paths read from untimed inputs {sorted(r['untimed_paths'])}, untimed inputs {sorted(inputs)}")
    return bad


def judge(r, text, rcx_text, expected_untimed=()):
    """(ok, reasons): every reason is one failed condition."""
    bad = []
    if "SWALT_STA_DONE" not in text or not re.search(r"^SWALT_STA_EXIT=0$", text, re.M):
        bad.append("OpenSTA did not run the script to its end")
    if not r["rc_rules"] or not r["spef_written"]:
        bad.append("OpenRCX did not report its rules file and SPEF")
    # check_setup's findings are judged by judge_untimed, line by line; every other line is scanned
    scan = re.sub(r"^(SWALT_REPORT_BEGIN untimed\n).*?^(SWALT_REPORT_END untimed)$", r"\1\2", text,
                  count=1, flags=re.M | re.S)
    warn = [l for l in (scan + "\n" + rcx_text).splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    if warn:
        bad.append(f"{len(warn)} warning/error line(s)")
    if r["unannotated_drivers"] != 0 or r["partially_annotated_drivers"] != 0:
        bad.append(f"SPEF annotation: {r['unannotated_drivers']} unannotated, "
                   f"{r['partially_annotated_drivers']} partially")
    w = r["worst"]
    if "arrival_ns" not in w:
        bad.append("no constrained path: no data arrival read")
    for key in ("worst_slack_max_ns", "worst_slack_min_ns"):
        if key not in w or not w[key] > 0:
            bad.append(f"{key}={w.get(key)} is not > 0")
    viol = reports(text).get("violators")
    if viol is None or viol.strip():
        bad.append("max slew/capacitance/fanout violators: "
                   + ("report missing" if viol is None else viol.strip().replace("\n", " | ")))
    # OpenSTA's violator list compares with a fuzz (about 1 fF on capacitance, seen here): judge every
    # pin's value against its limit ourselves, exactly, from the per-pin report.
    for kind in ("slew", "capacitance", "fanout"):
        pins = r["limits"].get(kind)
        if not pins:
            bad.append(f"no max {kind} check read")
            continue
        over = [f"{p} {v['value']} > {v['limit']}" for p, v in pins.items() if v["value"] > v["limit"]]
        if over:
            bad.append(f"max {kind} exceeded: " + ", ".join(over))
    bad += judge_untimed(r, expected_untimed)
    return not bad, bad, warn


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", required=True)
    ap.add_argument("--log", required=True)
    ap.add_argument("--rcx-log", required=True)
    ap.add_argument("--json")
    ap.add_argument("--spef", help="the SPEF the run read (a record output)")
    ap.add_argument("--untimed", nargs="+", default=[], metavar="PORT",
                    help="the ports the block leaves untimed (none if not given)")
    blockrec.add_args(ap)
    a = ap.parse_args()
    text = pathlib.Path(a.log).read_text()
    rcx_text = pathlib.Path(a.rcx_log).read_text()
    r = readout(text, rcx_text)
    r["corner"] = a.corner
    r["untimed_expected"] = sorted(a.untimed)
    ok, bad, warn = judge(r, text, rcx_text, a.untimed)
    if a.json:
        pathlib.Path(a.json).write_text(json.dumps(r, indent=1) + "\n")
    w = r["worst"]
    lines = [f"CORNER={a.corner}",
             f"LIBERTY={','.join(l.get('file', '?') for l in r['libraries'])}",
             f"RC_RULES={r['rc_rules']}",
             f"OUT_WIRE_CAP_PF={r['out_wire_cap_pf']}",
             f"UNTIMED={','.join(r['untimed']) if r['untimed'] is not None else 'not read'}"]
    for port, path in sorted(r["untimed_paths"].items()):
        lines.append(f"UNTIMED_PATH.{port}=" + ("none" if path is None else
                     f"{path['endpoint']} ({path['endpoint_kind']}) {path['arrival_ns']} ns unconstrained"))
    lines += [f"{k.upper()}={v}" for k, v in w.items()]
    lines.append(f"STA_WARNINGS={len(warn)}")
    lines += [f"  {x}" for x in warn]
    lines.append(f"STA={'PASS' if ok else 'FAIL'}")
    lines += [f"  {x}" for x in bad]
    print("\n".join(lines))
    # what the tools say they read, beside what make named
    named = [l["file"] for l in r["libraries"] if l.get("file")] + ([r["rc_rules"]] if r["rc_rules"] else [])
    blockrec.write(a, ok, {"warnings": len(warn), "libraries": len(r["libraries"]),
                           "unannotated_drivers": r["unannotated_drivers"],
                           "partially_annotated_drivers": r["partially_annotated_drivers"],
                           "untimed_ports": None if r["untimed"] is None else len(r["untimed"])},
                   named, [a.log, a.rcx_log, *([a.json] if a.json else []), *([a.spef] if a.spef else [])],
                   {"readout": r, "warnings": warn, "failed": bad})
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
