"""DEF reading for the block checks."""

import re


class BlockError(Exception):
    """A DEF or LEF that a block check can't read."""


def section(text, name):
    """The count and the body of a DEF section."""
    match = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\b",
                      text, re.S | re.M)
    if not match:
        raise BlockError(f"no {name} section")
    return int(match.group(1)), match.group(2)


def statements(body):
    """The '- NAME ...' statements of a DEF section, without their ';'."""
    parts = [p.strip() for p in body.split(";")]
    if parts[-1]:
        raise BlockError(f"statement without ';': {parts[-1][:60]!r}")
    found = [" ".join(p.split()) for p in parts[:-1]]
    for statement in found:
        if not statement.startswith("- "):
            raise BlockError(f"unparsed statement: {statement[:60]!r}")
    return found


def units(text):
    """DEF units per um."""
    match = re.search(r"^\s*UNITS DISTANCE MICRONS (\d+)\s*;", text, re.M)
    if not match:
        raise BlockError("no UNITS DISTANCE MICRONS")
    return int(match.group(1))


COMPONENT = re.compile(
    r"^- (\S+) (\S+)(?: \+ SOURCE \w+)? \+ (?:PLACED|FIXED|FIRM|COVER) \( (-?\d+) (-?\d+) \) (\w+)"
    r"(?: \+ SOURCE \w+)?$")


def components(text):
    """Placed components as {name: (master, (x, y), orient)}."""
    count, body = section(text, "COMPONENTS")
    found = {}
    for statement in statements(body):
        match = COMPONENT.match(statement)
        if not match:
            raise BlockError(f"unplaced or unparsed component: {statement[:80]!r}")
        name, master, x, y, orient = match.groups()
        found[name] = (master, (int(x), int(y)), orient)
    if len(found) != count:
        raise BlockError(f"COMPONENTS says {count} and holds {len(found)}")
    return found


def nets(text):
    """Ordinary nets as {name: (connections, routed)}, with each connection an
    (instance, pin) pair and PIN for a block pin."""
    _, body = section(text, "NETS")
    found = {}
    for statement in statements(body):
        name = statement.split()[1]
        head = statement.split(" + ", 1)[0]
        connections = re.findall(r"\( (\S+) (\S+) \)", head)
        found[name] = (connections, " + ROUTED " in statement)
    return found


PIN_BOX = re.compile(r"\+ LAYER (\w+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)")
PIN_PLACE = re.compile(r"\+ (?:PLACED|FIXED|FIRM|COVER) \( (-?\d+) (-?\d+) \) (\w+)")


def pins(text):
    """Placed block pins as {name: (net, [(layer, x1, y1, x2, y2)])}, in the
    die's frame. Only the orientation N is read."""
    _, body = section(text, "PINS")
    found = {}
    for statement in statements(body):
        name = statement.split()[1]
        net = re.search(r"\+ NET (\S+)", statement)
        if not net:
            raise BlockError(f"pin {name} has no net")
        boxes = []
        place = PIN_PLACE.search(statement)
        if place:
            x, y, orient = int(place.group(1)), int(place.group(2)), place.group(3)
            if orient != "N":
                raise BlockError(f"pin {name} has orientation {orient}; only N is read")
            for layer, x1, y1, x2, y2 in PIN_BOX.findall(statement):
                boxes.append((layer, x + int(x1), y + int(y1), x + int(x2), y + int(y2)))
        found[name] = (net.group(1), boxes)
    return found


PATH = re.compile(r"^(\w+) (\d+)(?: \+ SHAPE \w+)? \( (-?\d+) (-?\d+) \) \( (-?\d+|\*) (-?\d+|\*) \)$")
VIA = re.compile(r"^(\w+) (\d+)(?: \+ SHAPE \w+)? \( (-?\d+) (-?\d+) \) (\S+)$")


def wiring(name, routed):
    """Rectangles (layer, x1, y1, x2, y2) and vias (bottom layer, via, x, y)
    of one net's special wiring."""
    rects = []
    vias = []
    for group in routed.split(" + ROUTED "):
        for piece in group.split(" NEW "):
            piece = re.sub(r" \+ USE \w+$", "", piece.strip())
            path = PATH.match(piece)
            via = VIA.match(piece)
            if path:
                layer, width, x1, y1, x2, y2 = path.groups()
                x2 = x1 if x2 == "*" else x2
                y2 = y1 if y2 == "*" else y2
                x1, y1, x2, y2, half = int(x1), int(y1), int(x2), int(y2), int(width) // 2
                if y1 == y2:
                    rects.append((layer, min(x1, x2), y1 - half, max(x1, x2), y1 + half))
                elif x1 == x2:
                    rects.append((layer, x1 - half, min(y1, y2), x1 + half, max(y1, y2)))
                else:
                    raise BlockError(f"{name}: a diagonal wire: {piece!r}")
            elif via:
                layer, _, x, y, via_name = via.groups()
                vias.append((layer, via_name, int(x), int(y)))
            else:
                raise BlockError(f"{name}: unparsed wire: {piece[:80]!r}")
    return rects, vias


def special_nets(text):
    """Special nets as {name: (rects, vias)}; a net without special wiring
    has two empty lists."""
    _, body = section(text, "SPECIALNETS")
    found = {}
    for statement in statements(body):
        name = statement.split()[1]
        if " + ROUTED " not in statement:
            found[name] = ([], [])
            continue
        routed = statement.split(" + ROUTED ", 1)[1]
        routed = re.sub(r" \+ USE \w+(?= \+ | NEW |$)", "", routed)
        found[name] = wiring(name, routed)
    return found
