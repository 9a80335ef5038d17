"""Extracted clones of jl_rep_low_1

A clone is the extracted netlist of the drawn cell with the sizes of a setting of the front-end
trade: each device of the schematic is found among the extracted instances by its model, gate and
the pair of nets on its channel, its finger count is scaled by the instance multiplier m, and the
input pairs take their length. The drawn cell's wiring stays as it was extracted, so a clone shows
what the resized devices do among the drawn cell's parasitics before any of it is drawn.
"""
import math
import re

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
# Schematic parameter of each device class's width, by model and gate net
WIDTHS = {
    (NMOS, ("A", "A_N")): "wan", (PMOS, ("A", "A_N")): "wap",
    (NMOS, ("biasp", "biasn")): "watn", (PMOS, ("biasp", "biasn")): "watp",
    (NMOS, ("op", "on")): "wrn", (PMOS, ("op", "on")): "wrp",
    (NMOS, ("rp", "rn")): "wsn", (PMOS, ("rp", "rn")): "wsp",
    (NMOS, ("VDD",)): "wdn", (PMOS, ("VSS",)): "wdp",
}
LENGTHS = {(NMOS, ("A", "A_N")): "lan", (PMOS, ("A", "A_N")): "lap"}
TERMINATION = "lt"
SIZE = re.compile(r"^(\d+(?:\.\d+)?)(u|n)$")
SCALE = {"u": 1.0, "n": 1e-3}


class CloneError(Exception):
    pass


def um(value, where):
    """A size such as 0.5u or 130n, in um."""
    found = SIZE.match(value) if isinstance(value, str) else None
    if found is None:
        raise CloneError(f"{where}: '{value}' is not a size in um or nm")
    return float(found.group(1)) * SCALE[found.group(2)]


def parameters(words, where):
    found = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise CloneError(f"{where}: '{word}' is not a parameter")
        found[name] = value
    return found


def device_class(model, gate):
    for (kind, gates), name in WIDTHS.items():
        if kind == model and gate in gates:
            return (kind, gates)
    return None


def read(text, source):
    """The instances of the cell: (line index, words, parameters, class) of every MOS, and the termination."""
    lines = text.splitlines()
    devices, resistors = [], []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        where = f"{source}:{index + 1}"
        if words[-1].startswith("+") or line.startswith("+"):
            raise CloneError(f"{where}: a continuation line is not read here")
        if len(words) >= 6 and words[5] in (NMOS, PMOS):
            found = parameters(words[6:], where)
            if "w" not in found or "l" not in found:
                raise CloneError(f"{where}: a MOS instance without w and l")
            kind = device_class(words[5], words[2])
            if kind is None:
                raise CloneError(f"{where}: a {words[5]} with its gate on '{words[2]}', which no size of the "
                                 f"cell names")
            devices.append((index, words, found, kind))
        elif len(words) >= 5 and words[4] == "rhigh":
            resistors.append((index, words, parameters(words[5:], where)))
        else:
            raise CloneError(f"{where}: an instance that is neither a MOS of the cell nor its rhigh termination")
    if not devices:
        raise CloneError(f"{source}: no MOS instance of the cell was found")
    if len(resistors) != 1:
        raise CloneError(f"{source}: {len(resistors)} rhigh terminations where the cell has one")
    return lines, devices, resistors[0]


def groups(devices):
    """The instances of each schematic device: same class, gate and pair of channel nets."""
    found = {}
    for device in devices:
        _, words, _, kind = device
        key = (kind, words[2], frozenset((words[1], words[3])))
        found.setdefault(key, []).append(device)
    return found


def fingers(device, where):
    value = device[2].get("m", "1")
    if not re.match(r"^\d+$", value) or int(value) < 1:
        raise CloneError(f"{where}: m={value} is not a count of fingers")
    return int(value)


def share(counts, total):
    """Whole finger counts in the proportions of counts that add up to total, each at least 1 where it can be."""
    if total < len(counts):
        raise CloneError(f"{total} fingers can't fill {len(counts)} instances of one device")
    whole = sum(counts)
    exact = [total * count / whole for count in counts]
    found = [max(1, math.floor(value)) for value in exact]
    order = sorted(range(len(counts)), key=lambda k: exact[k] - found[k], reverse=True)
    k = 0
    while sum(found) < total:
        found[order[k % len(order)]] += 1
        k += 1
    order = sorted(range(len(counts)), key=lambda k: found[k], reverse=True)
    k = 0
    while sum(found) > total:
        if found[order[k % len(order)]] > 1:
            found[order[k % len(order)]] -= 1
        k += 1
    return found


def clone(text, base, sizes, source="netlist"):
    """The extracted netlist text with the sizes in place of the base's.

    base and sizes map the schematic's parameters (wan, lan, ..., lt) to sizes such as "3u". Each
    device's fingers in the extracted netlist must add up to its base width, so a netlist that is not
    the base's drawing is refused.
    """
    lines, devices, resistor = read(text, source)
    for key in list(base) + list(sizes):
        if key not in set(WIDTHS.values()) | set(LENGTHS.values()) | {TERMINATION}:
            raise CloneError(f"'{key}' is not a size of the cell")
    lines = list(lines)
    for key, members in groups(devices).items():
        kind = key[0]
        width_name = WIDTHS[kind]
        finger = {um(device[2]["w"], f"{source}:{device[0] + 1}") for device in members}
        if len(finger) != 1:
            raise CloneError(f"{source}: the fingers of {width_name} on {key[1]} differ in width")
        finger = finger.pop()
        counts = [fingers(device, f"{source}:{device[0] + 1}") for device in members]
        base_fingers = um(base[width_name], width_name) / finger
        if abs(sum(counts) - base_fingers) > 1e-6:
            raise CloneError(f"{source}: {width_name} on {key[1]} has {sum(counts)} fingers of {finger:g} um, "
                             f"where the base's {base[width_name]} takes {base_fingers:g}")
        target = um(sizes.get(width_name, base[width_name]), width_name) / finger
        if abs(target - round(target)) > 1e-6:
            raise CloneError(f"{width_name}={sizes[width_name]} is not a whole number of the drawn "
                             f"{finger:g} um fingers")
        new_counts = share(counts, round(target))
        length_name = LENGTHS.get(kind)
        for device, count in zip(members, new_counts):
            index, words, found, _ = device
            changed = dict(found)
            changed["m"] = str(count)
            if length_name is not None:
                drawn = um(found["l"], f"{source}:{index + 1}")
                if abs(drawn - um(base[length_name], length_name)) > 1e-6:
                    raise CloneError(f"{source}:{index + 1}: l={found['l']}, where the base's {length_name} is "
                                     f"{base[length_name]}")
                changed["l"] = f"{um(sizes.get(length_name, base[length_name]), length_name):g}u"
            lines[index] = " ".join(words[:6] + [f"{name}={value}" for name, value in changed.items()])
    index, words, found = resistor
    drawn = um(found["l"], f"{source}:{index + 1}")
    if abs(drawn - um(base[TERMINATION], TERMINATION)) > 1e-6:
        raise CloneError(f"{source}:{index + 1}: the termination is l={found['l']}, where the base's is "
                         f"{base[TERMINATION]}")
    changed = dict(found)
    changed["l"] = f"{um(sizes.get(TERMINATION, base[TERMINATION]), TERMINATION):g}u"
    lines[index] = " ".join(words[:5] + [f"{name}={value}" for name, value in changed.items()])
    return "\n".join(lines) + "\n"
