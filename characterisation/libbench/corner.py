"""The corner a Liberty file claims, read from the file alone and cross-checked inside it.

The process comes from the operating_conditions name (<process>_<temp>C_<volts>, e.g. tt_025C_1v80,
ff_n40C_1v95); temperature and voltage come from the file and must agree with that name, with
nom_temperature/nom_voltage and with the voltage_map of every power pin.
"""
import os
import pathlib
import tomllib

from .liberty import LibertyError

ROOT = pathlib.Path(__file__).resolve().parents[2]
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def parse_name(name):
    """'ff_n40C_1v95' -> ('ff', -40.0, 1.95)"""
    parts = name.split("_")
    if len(parts) != 3 or parts[0] not in PROCESSES or not parts[1].endswith("C") or "v" not in parts[2]:
        raise LibertyError(f"operating condition {name!r} is not <process>_<temp>C_<volts>")
    t = parts[1][:-1]
    temp = -float(t[1:]) if t.startswith("n") else float(t)
    whole, frac = parts[2].split("v", 1)
    return parts[0], temp, float(f"{whole}.{frac}")


class Corner:
    def __init__(self, lib):
        conds = lib.groups("operating_conditions")
        if len(conds) != 1:
            raise LibertyError(f"{len(conds)} operating_conditions groups, expected one")
        oc = conds[0]
        self.name = oc.name
        self.process, temp_n, volt_n = parse_name(oc.name)
        self.temp, self.vdd = oc.num("temperature"), oc.num("voltage")
        errs = []
        if not lib.name.endswith(oc.name):
            errs.append(f"library name {lib.name} does not carry the corner {oc.name}")
        if lib.get("default_operating_conditions") != oc.name:
            errs.append(f"default_operating_conditions {lib.get('default_operating_conditions')} != {oc.name}")
        for what, got, want in (("temperature", self.temp, temp_n), ("voltage", self.vdd, volt_n),
                                ("nom_temperature", lib.num("nom_temperature"), temp_n),
                                ("nom_voltage", lib.num("nom_voltage"), volt_n)):
            if abs(got - want) > 1e-9:
                errs.append(f"{what} {got:g} disagrees with the name {oc.name} ({want:g})")
        # every named supply level of the file
        self.levels = {}
        for a in lib.complex.get("voltage_map", []):
            if len(a) != 2:
                raise LibertyError(f"voltage_map {a}")
            self.levels[a[0]] = float(a[1])
        for net, v in self.levels.items():
            if v not in (0.0, self.vdd):
                errs.append(f"voltage_map {net} = {v:g}, neither 0 nor {self.vdd:g}")
        if errs:
            raise LibertyError("corner: " + "; ".join(errs))

    def __str__(self):
        return f"{self.name} ({self.process} models, {self.temp:g} C, {self.vdd:g} V)"


def spec():
    path = pathlib.Path(os.environ.get("SWALT_SPEC", ROOT.parent / "shared" / "spec" / "swalt.toml"))
    if not path.exists():
        raise LibertyError(f"spec {path} not found (set SWALT_SPEC)")
    with open(path, "rb") as f:
        return path, tomllib.load(f)


def spec_limits():
    path, s = spec()
    lim = s.get("limits")
    if not lim:
        raise LibertyError(f"{path}: no [limits]")
    return path, lim


def spec_corners():
    """(block corner names, lib corner names) of the spec: [limits] hold at the first; a lib corner that
    is no block corner states its own limits."""
    path, s = spec()
    return ([c["name"] for c in s.get("block_corner", [])], [c["name"] for c in s.get("lib_corner", [])])
