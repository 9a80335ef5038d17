"""Full-swing differential repeater"""
import klayout.db as db

from .. import devices, template
from ..layers import (ACTIV, BOUNDARY, PSD, CONT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2,
                      METAL2_PIN, METAL2_TEXT, METAL3, METAL3_PIN, METAL3_TEXT, NWELL, VIA1)

# Device rows, bottom edges of the active areas
NMOS_Y = 500
PMOS_Y = 2200

# Drain straps and gate bus
NMOS_STRAP = (1180, 1340)
PMOS_STRAP = (1860, 2020)
GATE_PAD = (1450, 1750)
GATE_BUS = (1520, 1680)
PAD_METAL = (1430, 1770)

# Kit PCell geometry of a finger, from the S/D strip to the next
FINGER_PITCH = 510
SD_STRIP = (70, 230)
GATE_OFFSET = 340

CONTACT = 160
VIA = 190
PAD_HALF = 145
OUTPUT_VIA_Y = 1290

# Pin bar extents
INPUT_BAR = (1400, 3330)
OUTPUT_BAR = (700, 1450)
CROSS_BAR = (250, 450)

MARGIN = 395


class RepFull:
    """Geometry of jl_rep_full_<drive>: two inverters with crossed outputs."""

    def __init__(self, nmos_width, pmos_width, fingers):
        self.nmos_width = nmos_width
        self.pmos_width = pmos_width
        self.fingers = fingers
        self.nmos_finger = template.finger_width(nmos_width, fingers, template.NMOS_FINGER_MAX)
        self.pmos_finger = template.finger_width(pmos_width, fingers, template.PMOS_FINGER_MAX)
        self.active_width = GATE_OFFSET * 2 + 130 + FINGER_PITCH * (fingers - 1)

        # Pick columns: left connector, A, A_N, right connector and Z, Z_N
        last_strip_right = SD_STRIP[1] + FINGER_PITCH * fingers
        column = 0
        while template.pin_column_x(column) + PAD_HALF - last_strip_right < MARGIN:
            column += 1
        self.columns = {"ZN_CONN": column, "A": column + 1, "A_N": column + 2, "Z": column + 3,
                        "Z_N": column + 4}
        self.left_x = template.pin_column_x(column) + PAD_HALF - last_strip_right
        self.right_x = template.pin_column_x(column + 3) - PAD_HALF - SD_STRIP[0]
        right_edge = self.right_x + self.active_width + MARGIN
        sites = -(-right_edge // template.SITE_WIDTH)
        self.width = sites * template.SITE_WIDTH

    def pins(self):
        """Pin shapes by net: (layer, box) in nm."""
        x = {name: template.pin_column_x(col) for name, col in self.columns.items()}
        half = template.PIN_WIDTH // 2
        bar = lambda cx, y: db.Box(cx - half, y[0], cx + half, y[1])
        top = template.SITE_HEIGHT
        return {
            "A": [(METAL2, bar(x["A"], INPUT_BAR))],
            "A_N": [(METAL2, bar(x["A_N"], INPUT_BAR))],
            "Z": [(METAL2, bar(x["Z"], OUTPUT_BAR))],
            "Z_N": [(METAL2, bar(x["Z_N"], (CROSS_BAR[0], OUTPUT_BAR[1])))],
            "VBN": [(METAL3, db.Box(0, template.BIAS_CENTRE - template.BIAS_WIDTH // 2,
                                    self.width, template.BIAS_CENTRE + template.BIAS_WIDTH // 2))],
            "VDD": [(METAL1, db.Box(0, top - template.RAIL_HALF, self.width, top + template.RAIL_HALF))],
            "VSS": [(METAL1, db.Box(0, -template.RAIL_HALF, self.width, template.RAIL_HALF))],
        }

    def draw(self, layout, cell):
        shapes = lambda layer: cell.shapes(layout.layer(*layer))
        top = template.SITE_HEIGHT

        # Draw boundary, well and taps
        shapes(BOUNDARY).insert(db.Box(0, 0, self.width, top))
        shapes(NWELL).insert(db.Box(-template.NWELL_SIDE, template.NWELL_BOTTOM,
                                    self.width + template.NWELL_SIDE, template.NWELL_TOP))
        self._ties(layout, cell)

        # Place both inverters
        x = {name: template.pin_column_x(col) for name, col in self.columns.items()}
        self._inverter(layout, cell, self.left_x, x["ZN_CONN"], x["A"])
        self._inverter(layout, cell, self.right_x, x["Z"], x["A_N"])

        # Route Z_N across under the input bars
        half = template.PIN_WIDTH // 2
        metal2 = shapes(METAL2)
        metal2.insert(db.Box(x["ZN_CONN"] - half, CROSS_BAR[0], x["ZN_CONN"] + half,
                             OUTPUT_VIA_Y + VIA // 2 + 60))
        metal2.insert(db.Box(x["ZN_CONN"] - half, CROSS_BAR[0], x["Z_N"] + half, CROSS_BAR[1]))

        # Draw pins and labels
        text_layer = {METAL1: METAL1_TEXT, METAL2: METAL2_TEXT, METAL3: METAL3_TEXT}
        pin_layer = {METAL1: METAL1_PIN, METAL2: METAL2_PIN, METAL3: METAL3_PIN}
        for net, pieces in self.pins().items():
            for layer, box in pieces:
                shapes(layer).insert(box)
                shapes(pin_layer[layer]).insert(box)
                shapes(text_layer[layer]).insert(db.Text(net, db.Trans(box.center())))

    def _ties(self, layout, cell):
        shapes = lambda layer: cell.shapes(layout.layer(*layer))
        half = template.TAP_HEIGHT // 2
        contact = CONTACT // 2

        # Draw the ties under both rails on the kit's contact pitch
        for rail_y in (0, template.SITE_HEIGHT):
            shapes(ACTIV).insert(db.Box(0, rail_y - half, self.width, rail_y + half))
            for column in range(self.width // template.SITE_WIDTH):
                x = template.pin_column_x(column)
                shapes(CONT).insert(db.Box(x - contact, rail_y - contact, x + contact, rail_y + contact))

        # Implant the substrate tie and the PMOS row edge to edge, as the kit's cells do
        side = template.PSD_SIDE
        shapes(PSD).insert(db.Box(-side, -template.PSD_TIE_HALF, self.width + side, template.PSD_TIE_HALF))
        shapes(PSD).insert(db.Box(-side, template.PSD_ROW[0], self.width + side, template.PSD_ROW[1]))

    def _inverter(self, layout, cell, origin, connector_x, pad_x):
        shapes = lambda layer: cell.shapes(layout.layer(*layer))
        top = template.SITE_HEIGHT
        fingers = self.fingers

        # Place the devices
        devices.nmos(layout, cell, self.nmos_width, fingers, origin, NMOS_Y)
        devices.pmos(layout, cell, self.pmos_width, fingers, origin, PMOS_Y)
        nmos_top = NMOS_Y + self.nmos_finger
        pmos_top = PMOS_Y + self.pmos_finger

        # Tie sources to the rails and drains to the straps
        metal1 = shapes(METAL1)
        strips = [origin + SD_STRIP[0] + FINGER_PITCH * k for k in range(fingers + 1)]
        drains = [s for k, s in enumerate(strips) if k % 2 == 1]
        drain_set = set(drains)
        width = SD_STRIP[1] - SD_STRIP[0]
        for strip in strips:
            if strip in drain_set:
                metal1.insert(db.Box(strip, nmos_top - 10, strip + width, NMOS_STRAP[1]))
                metal1.insert(db.Box(strip, PMOS_STRAP[0], strip + width, PMOS_Y + 10))
            else:
                metal1.insert(db.Box(strip, template.RAIL_HALF - 10, strip + width, NMOS_Y + 10))
                metal1.insert(db.Box(strip, pmos_top - 10, strip + width, top - template.RAIL_HALF + 10))

        # Draw the straps and the output connector
        low = min(drains[0], connector_x - PAD_HALF)
        high = max(drains[-1] + width, connector_x + PAD_HALF)
        metal1.insert(db.Box(low, NMOS_STRAP[0], high, NMOS_STRAP[1]))
        metal1.insert(db.Box(low, PMOS_STRAP[0], high, PMOS_STRAP[1]))
        metal1.insert(db.Box(connector_x - PAD_HALF, NMOS_STRAP[0], connector_x + PAD_HALF, PMOS_STRAP[1]))
        via_y = OUTPUT_VIA_Y
        shapes(VIA1).insert(db.Box(connector_x - VIA // 2, via_y - VIA // 2, connector_x + VIA // 2,
                                   via_y + VIA // 2))

        # Join the gates and bring them to the pad
        poly = shapes(GATPOLY)
        gates = [origin + GATE_OFFSET + FINGER_PITCH * k for k in range(fingers)]
        for gate in gates:
            poly.insert(db.Box(gate, nmos_top + 180 - 10, gate + 130, PMOS_Y - 180 + 10))
        bus_low = min(gates[0], pad_x - 150)
        bus_high = max(gates[-1] + 130, pad_x + 150)
        poly.insert(db.Box(bus_low, GATE_BUS[0], bus_high, GATE_BUS[1]))
        poly.insert(db.Box(pad_x - 150, GATE_PAD[0], pad_x + 150, GATE_PAD[1]))
        centre_y = (GATE_PAD[0] + GATE_PAD[1]) // 2
        half = CONTACT // 2
        shapes(CONT).insert(db.Box(pad_x - half, centre_y - half, pad_x + half, centre_y + half))
        metal1.insert(db.Box(pad_x - PAD_HALF, PAD_METAL[0], pad_x + PAD_HALF, PAD_METAL[1]))
        shapes(VIA1).insert(db.Box(pad_x - VIA // 2, centre_y - VIA // 2, pad_x + VIA // 2, centre_y + VIA // 2))
