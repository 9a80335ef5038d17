"""Corners and model sections"""
import os
from dataclasses import dataclass, replace

from . import kit, tomlfile

LIMITS = "signoff/jibeline.limits.toml"

# The kit's model sections per process corner
PROCESS_SECTIONS = {
    "tt": ("mos_tt", "dio_tt"),
    "ss": ("mos_ss", "dio_ss"),
    "ff": ("mos_ff", "dio_ff"),
}
RC_SECTIONS = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: tuple = ()


def read(path=LIMITS):
    table = tomlfile.read(path, CornerError, "the specification is missing")

    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except KeyError as error:
            raise CornerError(f"{path}: a corner has no {error.args[0]}") from None
        corner = replace(corner, params=read_params(path, corner.name, entry.get("params", {})))
        if corner.process not in PROCESS_SECTIONS:
            raise CornerError(f"{path}: corner {corner.name} has process '{corner.process}', "
                              f"which has no model section here")
        for key in ("res", "cap"):
            if getattr(corner, key) not in RC_SECTIONS:
                raise CornerError(f"{path}: corner {corner.name} has {key} '{getattr(corner, key)}'")
        found[corner.name] = corner
    if not found:
        raise CornerError(f"{path}: the specification names no corner")
    return found


def read_params(path, name, params):
    # Corner params are numbers that levels and bias expressions may name
    if not isinstance(params, dict):
        raise CornerError(f"{path}: params of corner {name} are not a table")
    found = []
    for key, value in sorted(params.items()):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CornerError(f"{path}: param {key} of corner {name} is '{value}', not a number")
        found.append((key, float(value)))
    return tuple(found)


def corner(name, path=LIMITS):
    table = read(path)
    if name not in table:
        raise CornerError(f"unknown corner '{name}'; the specification has {', '.join(table)}")
    return table[name]


def model_lines(corner, mismatch=False):
    # The kit's statistical sections draw one mismatch sample for each seed
    models = os.path.join(kit.kit_root(), "libs.tech", "ngspice", "models")
    mos, diode = PROCESS_SECTIONS[corner.process]
    end = "_mismatch" if mismatch else ""
    sections = [
        ("cornerMOSlv.lib", mos + end),
        ("cornerMOShv.lib", mos + end),
        ("cornerRES.lib", f"res_{RC_SECTIONS[corner.res]}{end}"),
        ("cornerCAP.lib", f"cap_{RC_SECTIONS[corner.cap]}{end}"),
        ("cornerHBT.lib", f"hbt_typ{end}"),
        ("cornerDIO.lib", diode),
    ]
    lines = [f".lib {os.path.join(models, file)} {section}" for file, section in sections]
    lines.append(f".include {os.path.join(models, 'sg13g2_bondpad.lib')}")
    return lines
