"""Reader of the SWALT rule table (rules/sky130_swalt.rules) for the Python scripts.

The C++ generator has its own reader of the same format (generator/src/tech.cpp); both stop with an
error that names the entry when the table is broken.
"""
import os
import re
import sys

DEFAULT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "sky130_swalt.rules")
_LINE = re.compile(r"^(?P<name>[A-Za-z][\w.]*)\s+(?P<value>\S+)\s+(?P<rule>[A-Za-z][\w.]*)\s*(#.*)?$")


class RuleError(Exception):
    pass


class Rules(dict):
    """name -> float value; .rule_id(name) gives the DRM tag."""

    def __init__(self, path=DEFAULT):
        super().__init__()
        self.path = path
        self.ids = {}
        if not os.path.exists(path):
            raise RuleError(f"rule table {path} not found")
        with open(path) as f:
            for n, raw in enumerate(f, 1):
                line = raw.strip()
                if not line or line.startswith("#"):
                    continue
                m = _LINE.match(line)
                if not m:
                    raise RuleError(f"{path}:{n}: entry '{line.split()[0]}' is not 'name value rule-id'")
                name = m["name"]
                if name in self:
                    raise RuleError(f"{path}:{n}: entry '{name}' is defined twice")
                try:
                    self[name] = float(m["value"])
                except ValueError:
                    raise RuleError(f"{path}:{n}: entry '{name}' has non-numeric value '{m['value']}'")
                self.ids[name] = m["rule"]

    def __missing__(self, name):
        raise RuleError(f"{self.path}: entry '{name}' is missing")

    def rule_id(self, name):
        self[name]
        return self.ids[name]


if __name__ == "__main__":
    # `python3 rules/rules.py NAME...` prints values, for Makefiles and Tcl.
    try:
        r = Rules(os.environ.get("SWALT_RULES", DEFAULT))
        print(" ".join(f"{r[n]:g}" for n in sys.argv[1:]))
    except RuleError as e:
        sys.exit(f"rules: {e}")
