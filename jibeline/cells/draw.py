"""Shared drawing of the cell template"""
import klayout.db as db

from .. import devices, template
from ..layers import (ACTIV, BOUNDARY, CONT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN,
                      METAL2_TEXT, METAL3, METAL3_PIN, METAL3_TEXT, NWELL, PSD, VIA1)

# Device rows, bottom edges of the active areas
NMOS_Y = 500
PMOS_Y = 2200

# Kit PCell geometry of a finger, from the S/D strip to the next
FINGER_PITCH = 510
SD_STRIP = (70, 230)
STRIP_WIDTH = SD_STRIP[1] - SD_STRIP[0]
GATE_OFFSET = 340
GATE_LENGTH = template.DEVICE_LENGTH
ENDCAP = 180

CONTACT = 160
VIA = 190
PAD_HALF = 145
POLY_PAD_HALF = 150

# Gate band between the rows
NMOS_STRAP = (1180, 1340)
PMOS_STRAP = (1860, 2020)
GATE_PAD = (1450, 1750)
GATE_BUS = (1520, 1680)
PAD_METAL = (1430, 1770)

TEXT = {METAL1: METAL1_TEXT, METAL2: METAL2_TEXT, METAL3: METAL3_TEXT}
PIN = {METAL1: METAL1_PIN, METAL2: METAL2_PIN, METAL3: METAL3_PIN}


def shapes(layout, cell, layer):
    return cell.shapes(layout.layer(*layer))


def active_width(fingers):
    return GATE_OFFSET * 2 + GATE_LENGTH + FINGER_PITCH * (fingers - 1)


def strips(origin, fingers):
    """Left edges of the S/D strips of a device placed at origin."""
    return [origin + SD_STRIP[0] + FINGER_PITCH * k for k in range(fingers + 1)]


def gates(origin, fingers):
    """Left edges of the gate fingers of a device placed at origin."""
    return [origin + GATE_OFFSET + FINGER_PITCH * k for k in range(fingers)]


def frame(layout, cell, width):
    """Boundary, NWell, rail ties and implants of a cell of the given width."""
    top = template.SITE_HEIGHT
    shapes(layout, cell, BOUNDARY).insert(db.Box(0, 0, width, top))
    shapes(layout, cell, NWELL).insert(db.Box(-template.NWELL_SIDE, template.NWELL_BOTTOM,
                                              width + template.NWELL_SIDE, template.NWELL_TOP))

    # Draw the ties under both rails on the kit's contact pitch
    half = template.TAP_HEIGHT // 2
    contact = CONTACT // 2
    for rail_y in (0, top):
        shapes(layout, cell, ACTIV).insert(db.Box(0, rail_y - half, width, rail_y + half))
        for column in range(width // template.SITE_WIDTH):
            x = template.pin_column_x(column)
            shapes(layout, cell, CONT).insert(db.Box(x - contact, rail_y - contact, x + contact, rail_y + contact))

    # Implant the substrate tie and the PMOS row edge to edge, as the kit's cells do
    side = template.PSD_SIDE
    shapes(layout, cell, PSD).insert(db.Box(-side, -template.PSD_TIE_HALF, width + side, template.PSD_TIE_HALF))
    shapes(layout, cell, PSD).insert(db.Box(-side, template.PSD_ROW[0], width + side, template.PSD_ROW[1]))


def rails_and_bias(width):
    """Pin shapes of the rails and the bias strip, which every cell carries edge to edge."""
    top = template.SITE_HEIGHT
    return {
        template.BIAS_NET: [(METAL3, db.Box(0, template.BIAS_CENTRE - template.BIAS_WIDTH // 2,
                                            width, template.BIAS_CENTRE + template.BIAS_WIDTH // 2))],
        "VDD": [(METAL1, db.Box(0, top - template.RAIL_HALF, width, top + template.RAIL_HALF))],
        "VSS": [(METAL1, db.Box(0, -template.RAIL_HALF, width, template.RAIL_HALF))],
    }


def pins(layout, cell, found):
    """Draw pin shapes with their pin layer and label, net: [(layer, box)]."""
    for net, pieces in found.items():
        for layer, box in pieces:
            shapes(layout, cell, layer).insert(box)
            shapes(layout, cell, PIN[layer]).insert(box)
            shapes(layout, cell, TEXT[layer]).insert(db.Text(net, db.Trans(box.center())))


def pin_bar(column, span, layer=METAL2):
    x = template.pin_column_x(column)
    half = template.PIN_WIDTH // 2
    return layer, db.Box(x - half, span[0], x + half, span[1])


def contact(layout, cell, x, y):
    half = CONTACT // 2
    shapes(layout, cell, CONT).insert(db.Box(x - half, y - half, x + half, y + half))


def via1(layout, cell, x, y):
    half = VIA // 2
    shapes(layout, cell, VIA1).insert(db.Box(x - half, y - half, x + half, y + half))


def place_nmos(layout, cell, width, fingers, origin):
    devices.nmos(layout, cell, width, fingers, origin, NMOS_Y)
    return NMOS_Y + template.finger_width(width, fingers, template.NMOS_FINGER_MAX)


def place_pmos(layout, cell, width, fingers, origin):
    devices.pmos(layout, cell, width, fingers, origin, PMOS_Y)
    return PMOS_Y + template.finger_width(width, fingers, template.PMOS_FINGER_MAX)


def tie_nmos(layout, cell, strip):
    """Metal1 from an NMOS S/D strip down to the VSS rail."""
    shapes(layout, cell, METAL1).insert(db.Box(strip, template.RAIL_HALF - 10, strip + STRIP_WIDTH, NMOS_Y + 10))


def tie_pmos(layout, cell, strip, pmos_top):
    """Metal1 from a PMOS S/D strip up to the VDD rail."""
    top = template.SITE_HEIGHT
    shapes(layout, cell, METAL1).insert(db.Box(strip, pmos_top - 10, strip + STRIP_WIDTH,
                                               top - template.RAIL_HALF + 10))


def gate_fingers(layout, cell, gate_lefts, bottom, top):
    """Poly that carries gate fingers across the band."""
    for gate in gate_lefts:
        shapes(layout, cell, GATPOLY).insert(db.Box(gate, bottom, gate + GATE_LENGTH, top))


def gate_contact(layout, cell, x, bus, pad=GATE_PAD, metal=PAD_METAL, via=True):
    """A poly bus with a contact pad at x, its Metal1 and, if asked, a Via1 up to Metal2."""
    low = min(bus[0], x - POLY_PAD_HALF)
    high = max(bus[1], x + POLY_PAD_HALF)
    bus_y = GATE_BUS
    shapes(layout, cell, GATPOLY).insert(db.Box(low, bus_y[0], high, bus_y[1]))
    shapes(layout, cell, GATPOLY).insert(db.Box(x - POLY_PAD_HALF, pad[0], x + POLY_PAD_HALF, pad[1]))
    centre_y = (pad[0] + pad[1]) // 2
    contact(layout, cell, x, centre_y)
    shapes(layout, cell, METAL1).insert(db.Box(x - PAD_HALF, metal[0], x + PAD_HALF, metal[1]))
    if via:
        via1(layout, cell, x, centre_y)
    return centre_y
