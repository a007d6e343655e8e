#!/usr/bin/env python3
"""Judge the OpenSTA log: no error, no warning other than the expected 'virtual clock can not be
propagated' (there is no clock net), no slew/cap/fanout violator, positive slack."""
import re
import sys

log = open(sys.argv[1]).read()
figs = dict(re.findall(r"^SWALT_(\w+)=(\S+)", log, re.M))
warn = [l for l in log.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
viol = log.split("SWALT_CHECK_TYPES_BEGIN")[1].split("SWALT_CHECK_TYPES_END")[0].strip()
for k, v in figs.items():
    print(f"{k}={v}")
print(f"STA_WARNINGS={len(warn)}")
for w in warn:
    print(f"  {w}")
print(f"DRV_VIOLATIONS={'none' if not viol else viol.replace(chr(10), ' | ')}")
ok = not warn and not viol and "SLACK_NS" in figs and float(figs["SLACK_NS"]) > 0
sys.exit(0 if ok else 1)
