"""VBN strip check of a routed block."""

import argparse
import re
import sys
from pathlib import Path

from jibeline import lef, template
from jibeline.blockcheck import deffile
from jibeline.blockcheck.deffile import BlockError


def read_strip(path):
    """The cell's name, its size and the rectangle of its VBN strip, in um,
    from a one-macro LEF."""
    if not Path(path).is_file():
        raise BlockError(f"{path}: no such LEF")
    names = re.findall(r"^MACRO (\S+)", Path(path).read_text(), re.M)
    if len(names) != 1:
        raise BlockError(f"{path}: not a one-macro LEF")
    try:
        size, pins = lef.read_lef(str(path))
    except (OSError, ValueError) as error:
        raise BlockError(str(error)) from None
    rects = [r[1:] for r in pins.get(template.BIAS_NET, []) if r[0] == "Metal3"]
    if len(rects) != 1:
        raise BlockError(f"{path}: {template.BIAS_NET} is not one Metal3 rectangle")
    return names[0], size, rects[0]


def place(rect, size, origin, orient):
    """A rectangle of a cell, placed at origin (lower left) in a DEF orientation."""
    x1, y1, x2, y2 = rect
    w, h = size
    if orient == "N":
        box = (x1, y1, x2, y2)
    elif orient == "FS":
        box = (x1, h - y2, x2, h - y1)
    elif orient == "S":
        box = (w - x2, h - y2, w - x1, h - y1)
    elif orient == "FN":
        box = (w - x2, y1, w - x1, y2)
    else:
        raise BlockError(f"orientation {orient} is not one of a row cell")
    ox, oy = origin
    return (box[0] + ox, box[1] + oy, box[2] + ox, box[3] + oy)


def read_def(text):
    """Components, the VBN wires and the router's net names of a DEF.

    Returns (units, components, wires, nets): units per um; components as
    (name, master, (x, y), orient) in DEF units; VBN wires as (layer, x1, y1,
    x2, y2) in DEF units; the names in NETS.
    """
    units = deffile.units(text)
    components = [(name, master, origin, orient)
                  for name, (master, origin, orient) in deffile.components(text).items()]

    _, pins = deffile.section(text, "PINS")
    if not any(s.startswith(f"- {template.BIAS_NET} ") and f"+ NET {template.BIAS_NET} " in s
               and "+ SPECIAL" in s for s in deffile.statements(pins)):
        raise BlockError(f"no special block pin of {template.BIAS_NET}")

    special = deffile.special_nets(text)
    if template.BIAS_NET not in special:
        raise BlockError(f"{template.BIAS_NET} is not in SPECIALNETS")
    wires, vias = special[template.BIAS_NET]
    if not wires and not vias:
        raise BlockError(f"{template.BIAS_NET} has no special wiring")
    return units, components, wires, list(deffile.nets(text))


def unreached(def_text, strips):
    """The jibeline cells whose VBN strip does not lie on VBN Metal3 wiring.

    strips maps each jibeline cell name to (size, rect), from read_strip. The
    router's NETS must not hold VBN.
    """
    units, components, wires, nets = read_def(def_text)
    if template.BIAS_NET in nets:
        raise BlockError(f"{template.BIAS_NET} is routed as an ordinary net")
    metal3 = [w[1:] for w in wires if w[0] == "Metal3"]
    missing = []
    checked = 0
    for name, master, origin, orient in components:
        if not master.startswith("jl_"):
            continue
        if master not in strips:
            raise BlockError(f"{name}: no LEF strip for {master}")
        size, rect = strips[master]
        scaled = tuple(round(v * units) for v in rect)
        x1, y1, x2, y2 = place(scaled, (round(size[0] * units), round(size[1] * units)),
                               origin, orient)
        # The x-ranges of wires that hold the strip's whole height, merged
        spans = sorted((wx1, wx2) for wx1, wy1, wx2, wy2 in metal3 if wy1 <= y1 and wy2 >= y2)
        reach = x1
        for wx1, wx2 in spans:
            if wx1 <= reach:
                reach = max(reach, wx2)
        checked += 1
        if reach < x2:
            missing.append(name)
    if checked == 0:
        raise BlockError("no jibeline cell in COMPONENTS")
    return checked, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--def", dest="def_path", required=True, help="the block's final DEF")
    parser.add_argument("lefs", nargs="+", help="LEF files of the jibeline cells")
    args = parser.parse_args(argv)
    try:
        strips = {}
        for path in args.lefs:
            cell, size, rect = read_strip(path)
            strips[cell] = (size, rect)
        checked, missing = unreached(Path(args.def_path).read_text(), strips)
    except (OSError, BlockError) as error:
        print(f"blockcheck: {error}", file=sys.stderr)
        return 1
    if missing:
        print(f"blockcheck: {len(missing)} of {checked} jibeline cells are off the "
              f"{template.BIAS_NET} strips: {' '.join(missing)}", file=sys.stderr)
        return 1
    print(f"blockcheck: all {checked} jibeline cells lie on {template.BIAS_NET} strips, "
          f"and {template.BIAS_NET} is special wiring only")
    return 0


if __name__ == "__main__":
    sys.exit(main())
