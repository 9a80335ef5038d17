"""Routed-shield check of a block."""

import argparse
import sys
from pathlib import Path

from jibeline import library
from jibeline.blockcheck import deffile
from jibeline.blockcheck.deffile import BlockError

SHIELD_NET = "VSS"
LINE_LAYER = "Metal5"
# Reference wire and rules, in um
SPACING_UM = 0.21
SPACING_TOLERANCE_UM = 0.005
ESCAPE_UM = 5.0
TIE_PITCH_UM = 50.0
END_TIE_UM = 5.0
ROUTING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def _above(layer):
    """The routing layer above a via's bottom layer."""
    if layer not in ROUTING[:-1]:
        raise BlockError(f"a via on {layer}, which has no routing layer above")
    return ROUTING[ROUTING.index(layer) + 1]


def _inside(rect, x, y):
    return rect[1] <= x <= rect[3] and rect[2] <= y <= rect[4]


def _merge(spans):
    """Overlapping or touching (x1, x2) spans merged, in order."""
    merged = []
    for x1, x2 in sorted(spans):
        if merged and x1 <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], x2)
        else:
            merged.append([x1, x2])
    return [tuple(span) for span in merged]


def low_swing_nets(components, nets):
    """The low-swing nets as {net: (driver, partner net)}, from the level
    table: every net on a pair output of a cell that drives a low-swing class."""
    found = {}
    low = set(library.low_swing_cells())
    outputs = {}
    for net, (connections, _) in nets.items():
        for instance, pin in connections:
            if instance == "PIN":
                continue
            if instance not in components:
                raise BlockError(f"net {net} names {instance}, which is not in COMPONENTS")
            master = components[instance][0]
            if master in low and pin in library.LEVELS[master]["outputs"]:
                outputs.setdefault(instance, {})[pin] = net
    for instance, by_pin in outputs.items():
        master = components[instance][0]
        expected = library.LEVELS[master]["outputs"]
        if sorted(by_pin) != sorted(expected):
            raise BlockError(f"{instance} ({master}) drives {sorted(by_pin)}, not its pair {list(expected)}")
        true_net, complement_net = (by_pin[pin] for pin in expected)
        found[true_net] = (instance, complement_net)
        found[complement_net] = (instance, true_net)
    return found


def _line(net, rects):
    """The one Metal5 line of a low-swing net as (y1, y2, x1, x2)."""
    lines = [r for r in rects if r[0] == LINE_LAYER]
    if not lines:
        raise BlockError(f"{net} has no {LINE_LAYER} line")
    heights = {(r[2], r[4]) for r in lines}
    if len(heights) != 1:
        raise BlockError(f"{net} has {LINE_LAYER} at {len(heights)} heights; only one straight line is traced")
    y1, y2 = heights.pop()
    if y2 - y1 >= min(r[3] - r[1] for r in lines):
        raise BlockError(f"{net}: a {LINE_LAYER} piece is not along the row")
    spans = _merge((r[1], r[3]) for r in lines)
    if len(spans) != 1:
        raise BlockError(f"{net}: its {LINE_LAYER} line is broken into {len(spans)} pieces")
    return y1, y2, spans[0][0], spans[0][1]


def _escape(net, rects, vias, x, y):
    """The length of the pin escape from a via onto the line at (x, y) down to
    the via onto the cell pin, over the via points."""
    length = 0
    layer = "Metal4"
    while layer != "Metal2":
        metal = [r for r in rects if r[0] == layer and _inside(r, x, y)]
        if not metal:
            raise BlockError(f"{net}: no {layer} under its via at ({x}, {y})")
        below = ROUTING[ROUTING.index(layer) - 1]
        down = [(vx, vy) for bottom, _, vx, vy in vias
                if bottom == below and any(_inside(m, vx, vy) for m in metal)]
        if len(down) != 1:
            raise BlockError(f"{net}: {len(down)} vias from {layer} down at its escape near ({x}, {y})")
        length += abs(down[0][0] - x) + abs(down[0][1] - y)
        x, y = down[0]
        layer = below
    return length


def trace(net, rects, vias, pin_boxes):
    """A low-swing net as (y1, y2, x_start, x_end, escape_start, escape_end) in
    DEF units: its line, where its route leaves the line at each end, and the
    escape length there. A block pin on the line's end has no escape."""
    y1, y2, x1, x2 = _line(net, rects)
    ups = sorted(vx for bottom, _, vx, vy in vias if bottom == "Metal4" and x1 <= vx <= x2 and y1 <= vy <= y2)
    ends = []
    for x in ups:
        ends.append((x, _escape(net, rects, vias, x, (y1 + y2) // 2)))
    for layer, bx1, by1, bx2, by2 in pin_boxes:
        if layer == LINE_LAYER and by1 <= y2 and by2 >= y1 and bx1 <= x2 and bx2 >= x1:
            ends.append((x2 if bx2 >= x2 else x1, 0))
    if len(ends) != 2:
        raise BlockError(f"{net}: its line has {len(ends)} ends at pins, not 2")
    (start, escape_start), (end, escape_end) = sorted(ends)
    return y1, y2, start, end, escape_start, escape_end


def shield_pieces(rects):
    """VSS Metal5 pieces along the row, merged, as {(y1, y2): [(x1, x2)]}."""
    rows = {}
    for layer, x1, y1, x2, y2 in rects:
        if layer == LINE_LAYER and x2 - x1 > y2 - y1:
            rows.setdefault((y1, y2), []).append((x1, x2))
    return {key: _merge(spans) for key, spans in rows.items()}


def tie_points(rects, vias, piece):
    """The x of each VSS via onto a shield piece (y1, y2, x1, x2) that reaches
    a VSS Metal1 shape through VSS metal and vias."""
    y1, y2, x1, x2 = piece
    found = []
    for bottom, _, x, y in vias:
        if bottom != "Metal4" or not (x1 <= x <= x2 and y1 <= y <= y2):
            continue
        try:
            _down_to_metal1(rects, vias, x, y)
        except BlockError:
            continue
        found.append(x)
    return sorted(found)


def _down_to_metal1(rects, vias, x, y):
    layer = "Metal4"
    points = [(x, y)]
    while layer != "Metal1":
        metal = [r for r in rects if r[0] == layer and any(_inside(r, px, py) for px, py in points)]
        below = ROUTING[ROUTING.index(layer) - 1]
        points = [(vx, vy) for bottom, _, vx, vy in vias
                  if bottom == below and any(_inside(m, vx, vy) for m in metal)]
        if not points:
            raise BlockError(f"no {below} via under ({x}, {y})")
        layer = below
    if not any(r[0] == "Metal1" and _inside(r, px, py) for r in rects for px, py in points):
        raise BlockError(f"no Metal1 under ({x}, {y})")


def _covered(span, spans):
    """The length of span that spans cover."""
    x1, x2 = span
    return sum(max(0, min(x2, b) - max(x1, a)) for a, b in spans)


def _beyond_escapes(runs, start, end, escape_start, escape_end, allowed):
    """The unshielded length of a route beyond the allowed length from each
    pin, measured along the route: the escape at the start, the line from
    start to end with its unshielded runs, and the escape at the end."""
    total = escape_start + (end - start) + escape_end
    pieces = [(0, escape_start)] + [(escape_start + a - start, escape_start + b - start) for a, b in runs]
    pieces.append((total - escape_end, total))
    counted = 0
    for a, b in pieces:
        a, b = max(a, allowed), min(b, total - allowed)
        counted += max(0, b - a)
    return counted


def judge(def_text):
    """Per low-swing net the unshielded length beyond its escapes, and each
    shield piece whose ties are too far apart, both in um.

    Returns (nets, pieces): nets as {net: um}; pieces as a list of
    (y_um, x1_um, x2_um, reason) for the faulty shield pieces.
    """
    unit = deffile.units(def_text)
    components = deffile.components(def_text)
    nets = deffile.nets(def_text)
    special = deffile.special_nets(def_text)
    pins = deffile.pins(def_text)
    low = low_swing_nets(components, nets)
    if not low:
        raise BlockError("no low-swing net in the block")
    if SHIELD_NET not in special or not special[SHIELD_NET][0]:
        raise BlockError(f"{SHIELD_NET} has no special wiring")
    shield_rects, shield_vias = special[SHIELD_NET]
    pieces = shield_pieces(shield_rects)
    spacing = round(SPACING_UM * unit)
    tolerance = round(SPACING_TOLERANCE_UM * unit)

    # Trace every line and find the shield on its outer side
    traced = {}
    for net in sorted(low):
        if nets.get(net, ([], False))[1]:
            raise BlockError(f"{net} carries the router's wiring")
        if net not in special or not special[net][0]:
            raise BlockError(f"{net} has no special wiring")
        boxes = [box for pin_net, pin_boxes in pins.values() if pin_net == net for box in pin_boxes]
        traced[net] = trace(net, *special[net], boxes)
    unshielded = {}
    used = set()
    for net, (y1, y2, start, end, escape_start, escape_end) in traced.items():
        partner = low[net][1]
        above = traced[partner][0] > y1
        shielded = []
        for (sy1, sy2), spans in pieces.items():
            gap = y1 - sy2 if above else sy1 - y2
            if spacing <= gap <= spacing + tolerance:
                shielded.extend(spans)
                used.add((sy1, sy2))
        shielded = _merge(shielded)

        # Split the line into unshielded runs and forgive the escapes
        runs = []
        x = start
        for a, b in shielded:
            if b <= x or a >= end:
                continue
            if a > x:
                runs.append((x, a))
            x = max(x, b)
        if x < end:
            runs.append((x, end))
        unshielded[net] = _beyond_escapes(runs, start, end, escape_start, escape_end, ESCAPE_UM * unit)
        unshielded[net] /= unit

    # Check the ties of every shield piece beside a line
    faults = []
    for key in sorted(used):
        sy1, sy2 = key
        for x1, x2 in pieces[key]:
            points = tie_points(shield_rects, shield_vias, (sy1, sy2, x1, x2))
            where = ((sy1 + sy2) / 2 / unit, x1 / unit, x2 / unit)
            if len(points) < 2:
                faults.append((*where, f"{len(points)} ties"))
                continue
            widest = max(b - a for a, b in zip(points, points[1:]))
            if widest > TIE_PITCH_UM * unit:
                faults.append((*where, f"ties {widest / unit:.3f} um apart"))
            overhang = max(points[0] - x1, x2 - points[-1])
            if overhang > END_TIE_UM * unit:
                faults.append((*where, f"an end {overhang / unit:.3f} um from its tie"))
    return unshielded, faults


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--def", dest="def_path", required=True, help="the block's final DEF")
    parser.add_argument("--figures", action="store_true",
                        help="exit 0 once every net and shield is traced, and leave the figures to be judged")
    args = parser.parse_args(argv)
    try:
        print(f"shields: reading {args.def_path}")
        nets, faults = judge(Path(args.def_path).read_text())
    except (OSError, BlockError) as error:
        print(f"shields: {error}", file=sys.stderr)
        return 1
    for net, length in sorted(nets.items()):
        print(f"shields: {net} runs {length:.3f} um unshielded beyond its escapes")
    for y, x1, x2, reason in faults:
        print(f"shields: shield at y {y:.3f} um from {x1:.3f} to {x2:.3f} um has {reason}")
    worst = max(nets.values())
    print(f"unshielded_um = {worst:.3f}")
    print(f"badly_tied = {len(faults)}")
    if worst > 0 or faults:
        print(f"shields: {sum(1 for v in nets.values() if v > 0)} of {len(nets)} low-swing nets run "
              f"unshielded and {len(faults)} shield pieces are badly tied", file=sys.stderr)
        return 0 if args.figures else 1
    print(f"shields: all {len(nets)} low-swing nets are shielded and every shield is tied")
    return 0


if __name__ == "__main__":
    sys.exit(main())
