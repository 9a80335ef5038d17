"""LEF abstract writer"""
import argparse
import os
import re
import sys

import klayout.db as db

from . import logic, template
from .layers import (ACTIV, BOUNDARY, CONT, GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL3,
                     METAL3_TEXT, VIA1, VIA2)

ROUTING = [("Metal1", METAL1, METAL1_TEXT), ("Metal2", METAL2, METAL2_TEXT), ("Metal3", METAL3, METAL3_TEXT)]

USES = {"VDD": "POWER", "VSS": "GROUND", template.BIAS_NET: "ANALOG"}
ABUTMENT = {"VDD", "VSS"}


def _boxes(region):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if db.Polygon(box).area() != piece.area():
                raise ValueError(f"shape {piece} is not a rectangle")
            boxes.append(box)
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def read_layout(gds_path, cell_name):
    if not os.path.isfile(gds_path):
        raise FileNotFoundError(f"layout {gds_path} is missing")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise ValueError(f"layout {gds_path} can not be read: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"layout {gds_path} has no cell {cell_name}")
    return layout, cell


def abstract(gds_path, cell_name):
    """Size, pins (net: [(layer, box)]) and obstructions of a drawn cell, in nm."""
    layout, cell = read_layout(gds_path, cell_name)

    # Take the size from the boundary
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*BOUNDARY)))
    if boundary.count() != 1:
        raise ValueError(f"{cell_name} needs exactly one boundary shape on {BOUNDARY}")
    size = boundary.bbox()
    if size.left != 0 or size.bottom != 0:
        raise ValueError(f"{cell_name} boundary does not start at the origin")

    # Collect the metal under each label
    pins = {}
    obstructions = []
    for name, metal, text in ROUTING:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*metal))).merged()
        taken = db.Region()
        for label in cell.begin_shapes_rec(layout.layer(*text)):
            if not label.shape().is_text():
                continue
            net = label.shape().text_string
            point = label.trans() * label.shape().text_pos
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            touched = region.interacting(probe)
            if touched.is_empty():
                raise ValueError(f"label {net} on {name} is on no metal")
            pins.setdefault(net, []).extend((name, box) for box in _boxes(touched))
            taken += touched
        rest = region - taken
        obstructions.extend((name, box) for box in _boxes(rest))
    return size, pins, obstructions


def antennas(gds_path, cell_name):
    """Gate area and drain diffusion area (um2) that each labelled net reaches inside the cell.

    The nets are traced from the labels down through Via2, Via1 and Cont. The
    gate area is the net's GatPoly over Activ; the diffusion area is the net's
    Activ outside GatPoly, which is the drain area of the devices it touches.
    """
    layout, cell = read_layout(gds_path, cell_name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    make = lambda layer, name: l2n.make_layer(layout.layer(*layer), name)
    activ = make(ACTIV, "activ")
    poly = make(GATPOLY, "poly")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    stack = [diffusion, make(CONT, "cont"), make(METAL1, "metal1"), make(VIA1, "via1"),
             make(METAL2, "metal2"), make(VIA2, "via2"), make(METAL3, "metal3")]
    for layer in stack + [poly]:
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(poly, stack[1])
    for metal, text, name in ((stack[2], METAL1_TEXT, "m1text"), (stack[4], METAL2_TEXT, "m2text"),
                              (stack[6], METAL3_TEXT, "m3text")):
        label = l2n.make_text_layer(layout.layer(*text), name)
        l2n.connect(metal, label)
    l2n.extract_netlist()

    top = l2n.netlist().circuit_by_name(cell_name)
    all_activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
    um2 = template.DBU_UM ** 2
    areas = {}
    for net in top.each_net():
        if not net.name:
            continue
        gate = l2n.shapes_of_net(net, poly, True).merged() & all_activ
        drain = l2n.shapes_of_net(net, diffusion, True).merged()
        areas[net.name] = (gate.area() * um2, drain.area() * um2)
    return areas


def _um(value):
    text = f"{value * template.DBU_UM:.3f}".rstrip("0").rstrip(".")
    return text if text not in ("-0", "") else "0"


def _rects(pieces, indent):
    lines = []
    layer = None
    for name, box in pieces:
        if name != layer:
            lines.append(f"{indent}LAYER {name} ;")
            layer = name
        lines.append(f"{indent}  RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;")
    return lines


def _area(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def _antenna_lines(net, direction, pieces, areas):
    """ANTENNADIFFAREA and ANTENNAGATEAREA of a signal pin, in the kit's LEF style."""
    if USES.get(net) in ("POWER", "GROUND"):
        return []
    if net not in areas:
        raise ValueError(f"pin {net} is not one net of its own inside the cell")
    gate, drain = areas[net]
    if direction == "INPUT" and gate <= 0:
        raise ValueError(f"input {net} reaches no gate inside the cell")
    if direction == "OUTPUT" and drain <= 0:
        raise ValueError(f"output {net} touches no drain diffusion inside the cell")
    layers = sorted({layer for layer, _ in pieces})
    if len(layers) != 1 and (gate > 0 or drain > 0):
        raise ValueError(f"pin {net} lies on {', '.join(layers)}; its antenna areas need one layer")
    lines = []
    if drain > 0:
        lines.append(f"    ANTENNADIFFAREA {_area(drain)} LAYER {layers[0]} ;")
    if gate > 0:
        lines.append("    ANTENNAMODEL OXIDE1 ;")
        lines.append(f"      ANTENNAGATEAREA {_area(gate)} LAYER {layers[0]} ;")
    return lines


def write_lef(gds_path, cell_name):
    size, pins, obstructions = abstract(gds_path, cell_name)
    if cell_name not in logic.CELLS:
        raise ValueError(f"{cell_name} has no logic table in jibeline.logic")
    cell_logic = logic.CELLS[cell_name]
    directions = dict.fromkeys(cell_logic.inputs, "INPUT") | dict.fromkeys(cell_logic.outputs, "OUTPUT")
    missing = [net for net in list(directions) + list(USES) if net not in pins]
    if missing:
        raise ValueError(f"{cell_name} has no label for {', '.join(missing)}")
    areas = antennas(gds_path, cell_name)
    lines = [
        "# Generated by jibeline.lef from the cell's layout; do not edit.",
        'VERSION 5.8 ;',
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {_um(size.width())} BY {_um(size.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.SITE_NAME} ;",
    ]
    for net in sorted(pins):
        lines.append(f"  PIN {net}")
        lines.append(f"    DIRECTION {directions.get(net, 'INOUT')} ;")
        lines.append(f"    USE {USES.get(net, 'SIGNAL')} ;")
        if net in ABUTMENT:
            lines.append("    SHAPE ABUTMENT ;")
        lines.extend(_antenna_lines(net, directions.get(net), pins[net], areas))
        lines.append("    PORT")
        lines.extend(_rects(pins[net], "      "))
        lines.append("    END")
        lines.append(f"  END {net}")
    if obstructions:
        lines.append("  OBS")
        lines.extend(_rects(obstructions, "    "))
        lines.append("  END")
    lines.append(f"END {cell_name}")
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


RECT = re.compile(r"^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;$")


def read_lef(path):
    """Size (um) and pin rectangles (net: [(layer, x1, y1, x2, y2)]) of a one-macro LEF."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"LEF {path} is missing")
    size = None
    pins = {}
    net = None
    layer = None
    in_obs = False
    ended = False
    for number, raw in enumerate(open(path), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        try:
            if words[0] == "SIZE":
                size = (float(words[1]), float(words[3]))
            elif words[0] == "PIN":
                net = words[1]
                pins[net] = []
            elif words[0] == "OBS":
                in_obs = True
            elif words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT":
                match = RECT.match(line)
                if not match:
                    raise ValueError
                if net is not None and not in_obs:
                    pins[net].append((layer,) + tuple(float(v) for v in match.groups()))
            elif words[0] == "END" and len(words) == 2 and words[1] == net:
                net = None
            elif words[0] == "END" and in_obs and len(words) == 1:
                in_obs = False
            elif line == "END LIBRARY":
                ended = True
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: can not read '{line}'") from None
    if size is None or not ended:
        raise ValueError(f"LEF {path} is truncated or has no SIZE")
    return size, pins


def main(argv=None):
    parser = argparse.ArgumentParser(description="write LEF abstracts of jibeline cells")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    try:
        for name in args.cells:
            text = write_lef(os.path.join(args.gds, f"{name}.gds"), name)
            path = os.path.join(args.out, f"{name}.lef")
            with open(path, "w") as handle:
                handle.write(text)
            print(f"lef {name}: wrote {path}", flush=True)
    except (ValueError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
