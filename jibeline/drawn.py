"""Drawn device widths"""
import argparse
import os
import re
import sys
from decimal import Decimal, InvalidOperation

import klayout.db as db

from . import lef, library, template
from .cells import draw
from .cells.rep_low import RepLow
from .layers import ACTIV, GATPOLY

# Drop devices of a RepLow cell: row and whether the device sits on the mirrored right half
DROPS = {
    "XDNP": ("n", False),
    "XDPP": ("p", False),
    "XDNN": ("n", True),
    "XDPN": ("p", True),
}

SCALE = {"f": Decimal("1e-15"), "p": Decimal("1e-12"), "n": Decimal("1e-9"), "u": Decimal("1e-6"),
         "m": Decimal("1e-3"), "k": Decimal("1e3"), "meg": Decimal("1e6"), "": Decimal(1)}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*$", re.I)


class DrawnError(Exception):
    """A layout or schematic that this check can't read."""


def drop_region(geometry, device):
    """Box in nm around a drop device's active area, both halves of the row's height."""
    if device not in DROPS:
        raise DrawnError(f"{device} is not a drop device ({', '.join(DROPS)})")
    row, mirrored = DROPS[device]
    left = geometry.drop_x
    right = left + draw.active_width(geometry.drop_fingers)
    if mirrored:
        left, right = geometry.width - right, geometry.width - left
    if row == "n":
        bottom, top = template.TAP_HEIGHT // 2, template.NWELL_BOTTOM
    else:
        bottom, top = template.NWELL_BOTTOM, template.SITE_HEIGHT - template.TAP_HEIGHT // 2
    return db.Box(left, bottom, right, top)


def cell_geometry(cell_name):
    if cell_name not in library.CELLS:
        raise DrawnError(f"unknown cell '{cell_name}'")
    geometry_class, parameters = library.CELLS[cell_name]
    if geometry_class is not RepLow:
        raise DrawnError(f"{cell_name} is no RepLow cell and has no drop devices")
    return geometry_class(**parameters)


def fingers(gds_path, cell_name, region):
    """Gate fingers (GatPoly over Activ) inside the region, as boxes in nm, left to right."""
    try:
        layout, cell = lef.read_layout(gds_path, cell_name)
    except (FileNotFoundError, ValueError) as error:
        raise DrawnError(str(error)) from None
    if abs(layout.dbu - template.DBU_UM) > 1e-12:
        raise DrawnError(f"GDS {gds_path} has a unit of {layout.dbu} um, not {template.DBU_UM} um")

    # Flatten both layers and cut the gates out of the region
    found = {}
    for name, (number, datatype) in (("Activ", ACTIV), ("GatPoly", GATPOLY)):
        index = layout.find_layer(number, datatype)
        if index is None:
            raise DrawnError(f"GDS {gds_path} has no {name} layer ({number}/{datatype})")
        found[name] = db.Region(cell.begin_shapes_rec(index))
    gates = (found["Activ"] & found["GatPoly"] & db.Region(region)).merged()

    # Take each finger as one rectangle
    boxes = []
    for polygon in gates.each():
        if not polygon.is_box():
            raise DrawnError(f"gate at {polygon.bbox()} in {cell_name} is not a rectangle")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def spice_value(text):
    match = VALUE.match(text.strip())
    if not match:
        raise DrawnError(f"'{text}' is not a SPICE number")
    try:
        number = Decimal(match.group(1))
    except InvalidOperation:
        raise DrawnError(f"'{text}' is not a SPICE number") from None
    return number * SCALE[(match.group(2) or "").lower()]


def schematic_device(spice_path, cell_name, device):
    """w and l in nm and the finger count of one device of a subcircuit."""
    if not os.path.isfile(spice_path):
        raise DrawnError(f"schematic {spice_path} is missing")

    # Join continuation lines and find the subcircuit
    lines = []
    for raw in open(spice_path):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell_name
        elif keyword == ".ends":
            inside = False
        elif inside and words[0].upper() == device.upper():
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            missing = [key for key in ("w", "l", "ng") if key not in parameters]
            if missing:
                raise DrawnError(f"{device} in {spice_path} has no {', '.join(missing)}")
            count = spice_value(parameters["ng"])
            if count != count.to_integral_value() or count < 1:
                raise DrawnError(f"{device} in {spice_path} has ng={parameters['ng']}")
            nm = Decimal("1e9")
            return spice_value(parameters["w"]) * nm, spice_value(parameters["l"]) * nm, int(count)
    raise DrawnError(f"{spice_path} has no device {device} in subcircuit {cell_name}")


def _um(nm):
    return format((Decimal(nm) / 1000).normalize(), "f")


def measure(gds_path, spice_path, cell_name, device):
    """Drawn and schematic width in nm of a drop device and its finger widths, after checking the fingers."""
    width, length, count = schematic_device(spice_path, cell_name, device)
    region = drop_region(cell_geometry(cell_name), device)
    boxes = fingers(gds_path, cell_name, region)
    if len(boxes) != count:
        raise DrawnError(f"{cell_name} {device} has {len(boxes)} fingers drawn against {count} in the schematic")
    lengths = sorted({box.width() for box in boxes})
    if lengths != [length]:
        raise DrawnError(f"{cell_name} {device} has gates {', '.join(_um(value) for value in lengths)} um long "
                         f"against {_um(length)} um in the schematic")
    return sum(box.height() for box in boxes), width, sorted({box.height() for box in boxes})


def over_percent(drawn, schematic):
    return (Decimal(drawn) / Decimal(schematic) - 1) * 100


def check(gds_path, spice_path, cell_name, device, above):
    """Report of a device's drawn width and whether it lies more than the given percent over."""
    drawn, schematic, widths = measure(gds_path, spice_path, cell_name, device)
    excess = over_percent(drawn, schematic)
    per_finger = _um(widths[0]) if len(widths) == 1 else f"{_um(widths[0])} to {_um(widths[-1])}"
    report = (f"{cell_name} {device} drawn {_um(drawn)} um against {_um(schematic)} um in the schematic, "
              f"{excess:.2f}% over ({per_finger} um a finger)")
    return report, excess > Decimal(str(above))


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure a drop device's drawn width against its schematic")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--schematic", default="cells")
    parser.add_argument("--above", type=float, default=1.0,
                        help="percent by which the drawn width must exceed the schematic's")
    parser.add_argument("cell")
    parser.add_argument("device")
    args = parser.parse_args(argv)
    gds_path = os.path.join(args.gds, f"{args.cell}.gds")
    spice_path = os.path.join(args.schematic, f"{args.cell}.spice")
    print(f"drawn: {args.device} of {gds_path} against {spice_path}", flush=True)
    try:
        report, over = check(gds_path, spice_path, args.cell, args.device, args.above)
    except DrawnError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report, flush=True)
    if not over:
        print(f"error: {args.device} is not more than {args.above:g}% over its schematic width", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
