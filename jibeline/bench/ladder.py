"""Reference wire ladders"""
from dataclasses import dataclass

from .. import tomlfile

SECTIONS_PER_MM = 20


class LadderError(Exception):
    pass


@dataclass(frozen=True)
class Wire:
    """Per-micrometre figures of one line of the shielded Metal5 pair."""
    ohm_per_um: float
    ground_ff_per_um: float
    shield_ff_per_um: float
    partner_ff_per_um: float
    source: str = ""

    @property
    def to_ground_ff_per_um(self):
        # The shields are VSS, so they count as ground
        return self.ground_ff_per_um + self.shield_ff_per_um


FIGURES = ("ohm_per_um", "ohm_per_um_wcs", "ground_ff_per_um", "ground_ff_per_um_wcs", "shield_ff_per_um",
           "shield_ff_per_um_wcs", "partner_ff_per_um", "partner_ff_per_um_wcs")
# Resistance figure for each corner's res setting
RESISTANCE = {"typ": "ohm_per_um", "wcs": "ohm_per_um_wcs"}
# Ground, shield and partner figures for each corner's cap setting
CAPACITANCE = {
    "typ": ("ground_ff_per_um", "shield_ff_per_um", "partner_ff_per_um"),
    "wcs": ("ground_ff_per_um_wcs", "shield_ff_per_um_wcs", "partner_ff_per_um_wcs"),
}
# Table of each spacing's figures, None for the top level
SPACINGS = {"min": None, "wide": "wide"}


def read_wire(path, res="typ", cap="typ", spacing="min"):
    table = tomlfile.read(path, LadderError, "the wire figures are missing; run make wire first")

    # Check the corner's settings
    if res not in RESISTANCE:
        raise LadderError(f"{path}: no resistance figure for res '{res}'")
    if cap not in CAPACITANCE:
        raise LadderError(f"{path}: no capacitance figures for cap '{cap}'")

    # Pick the spacing's table
    if spacing not in SPACINGS:
        raise LadderError(f"{path}: no figures for spacing '{spacing}'")
    where = path
    if SPACINGS[spacing] is not None:
        where = f"{path} [{SPACINGS[spacing]}]"
        table = table.get(SPACINGS[spacing])
        if not isinstance(table, dict):
            raise LadderError(f"{path}: no table [{SPACINGS[spacing]}]; run make wire again")

    # Read every corner's figures
    # A file written before the wcs capacitances fails at every corner, not only at wcs.
    values = {}
    for name in FIGURES:
        if name not in table:
            again = "; run make wire again" if name.endswith("_wcs") else ""
            raise LadderError(f"{where}: no {name}{again}")
        value = table[name]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise LadderError(f"{where}: {name} = {value!r} is not a positive number")
        values[name] = float(value)

    ground, shield, partner = (values[name] for name in CAPACITANCE[cap])
    source = f"{path} (res {res}, cap {cap})" if spacing == "min" else f"{path} (res {res}, cap {cap}, {spacing})"
    return Wire(values[RESISTANCE[res]], ground, shield, partner, source=source)


def sections(length_um):
    count = round(length_um / 1000 * SECTIONS_PER_MM)
    if count < 1 or abs(count * 1000 / SECTIONS_PER_MM - length_um) > 1e-6:
        raise LadderError(f"a segment of {length_um:g} um is not a whole number of "
                          f"{1000 / SECTIONS_PER_MM:g} um sections")
    return count


def pair_subckt(name, wire, length_um):
    """Two lines of the pair between their shields, with coupling in every pi section."""
    count = sections(length_um)
    step = length_um / count
    resistance = wire.ohm_per_um * step
    ground = wire.to_ground_ff_per_um * step / 2
    coupling = wire.partner_ff_per_um * step / 2

    lines = [f"* {length_um:g} um of the shielded pair, {count} pi sections",
             f".subckt {name} PA NA PB NB VSS"]
    for k in range(count + 1):
        p = _node("P", k, count)
        n = _node("N", k, count)
        share = 1 if 0 < k < count else 0.5
        lines.append(f"cgp{k} {p} VSS {2 * ground * share:.6g}f")
        lines.append(f"cgn{k} {n} VSS {2 * ground * share:.6g}f")
        lines.append(f"ccc{k} {p} {n} {2 * coupling * share:.6g}f")
        if k < count:
            lines.append(f"rp{k} {p} {_node('P', k + 1, count)} {resistance:.6g}")
            lines.append(f"rn{k} {n} {_node('N', k + 1, count)} {resistance:.6g}")
    lines.append(f".ends {name}")
    return lines


def single_subckt(name, wire, length_um):
    """One line between two shields: the partner's place is a third VSS line."""
    count = sections(length_um)
    step = length_um / count
    resistance = wire.ohm_per_um * step
    ground = (wire.to_ground_ff_per_um + wire.partner_ff_per_um) * step / 2

    lines = [f"* {length_um:g} um of one shielded line, {count} pi sections",
             f".subckt {name} A B VSS"]
    for k in range(count + 1):
        node = _node("", k, count, first="A", last="B")
        share = 1 if 0 < k < count else 0.5
        lines.append(f"cg{k} {node} VSS {2 * ground * share:.6g}f")
        if k < count:
            lines.append(f"r{k} {node} {_node('', k + 1, count, first='A', last='B')} {resistance:.6g}")
    lines.append(f".ends {name}")
    return lines


def _node(line, k, count, first=None, last=None):
    if k == 0:
        return first if first else f"{line}A"
    if k == count:
        return last if last else f"{line}B"
    return f"{line.lower() or 'w'}{k}"


def totals(lines):
    # Sum the R and C of a written ladder, for tests and reports
    resistance = 0.0
    ground = 0.0
    coupling = 0.0
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        value = _value(fields[3])
        if fields[0].startswith("r"):
            resistance += value
        elif fields[0].startswith("cc"):
            coupling += value
        elif fields[0].startswith("c"):
            ground += value
        else:
            raise LadderError(f"unknown element '{line}'")
    return resistance, ground, coupling


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)
