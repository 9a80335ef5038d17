"""Full-swing differential repeater"""
import klayout.db as db

from .. import template
from ..layers import METAL1, METAL2
from . import draw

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
        self.active_width = draw.active_width(fingers)

        # Pick columns: left connector, A, A_N, right connector and Z, Z_N
        last_strip_right = draw.SD_STRIP[1] + draw.FINGER_PITCH * fingers
        column = 0
        while template.pin_column_x(column) + draw.PAD_HALF - last_strip_right < MARGIN:
            column += 1
        self.columns = {"ZN_CONN": column, "A": column + 1, "A_N": column + 2, "Z": column + 3,
                        "Z_N": column + 4}
        self.left_x = template.pin_column_x(column) + draw.PAD_HALF - last_strip_right
        self.right_x = template.pin_column_x(column + 3) - draw.PAD_HALF - draw.SD_STRIP[0]
        right_edge = self.right_x + self.active_width + MARGIN
        sites = -(-right_edge // template.SITE_WIDTH)
        self.width = sites * template.SITE_WIDTH

    def pins(self):
        """Pin shapes by net: (layer, box) in nm."""
        found = {
            "A": [draw.pin_bar(self.columns["A"], INPUT_BAR)],
            "A_N": [draw.pin_bar(self.columns["A_N"], INPUT_BAR)],
            "Z": [draw.pin_bar(self.columns["Z"], OUTPUT_BAR)],
            "Z_N": [draw.pin_bar(self.columns["Z_N"], (CROSS_BAR[0], OUTPUT_BAR[1]))],
        }
        found.update(draw.rails_and_bias(self.width))
        return found

    def draw(self, layout, cell):
        draw.frame(layout, cell, self.width)

        # Place both inverters
        x = {name: template.pin_column_x(col) for name, col in self.columns.items()}
        self._inverter(layout, cell, self.left_x, x["ZN_CONN"], x["A"])
        self._inverter(layout, cell, self.right_x, x["Z"], x["A_N"])

        # Route Z_N across under the input bars
        half = template.PIN_WIDTH // 2
        metal2 = draw.shapes(layout, cell, METAL2)
        metal2.insert(db.Box(x["ZN_CONN"] - half, CROSS_BAR[0], x["ZN_CONN"] + half,
                             OUTPUT_VIA_Y + draw.VIA // 2 + 60))
        metal2.insert(db.Box(x["ZN_CONN"] - half, CROSS_BAR[0], x["Z_N"] + half, CROSS_BAR[1]))

        draw.pins(layout, cell, self.pins())

    def _inverter(self, layout, cell, origin, connector_x, pad_x):
        fingers = self.fingers

        # Place the devices
        nmos_top = draw.place_nmos(layout, cell, self.nmos_width, fingers, origin)
        pmos_top = draw.place_pmos(layout, cell, self.pmos_width, fingers, origin)

        # Tie sources to the rails and drains to the straps
        metal1 = draw.shapes(layout, cell, METAL1)
        strips = draw.strips(origin, fingers)
        drains = strips[1::2]
        for strip in strips[0::2]:
            draw.tie_nmos(layout, cell, strip)
            draw.tie_pmos(layout, cell, strip, pmos_top)
        width = draw.STRIP_WIDTH
        for strip in drains:
            metal1.insert(db.Box(strip, nmos_top - 10, strip + width, draw.NMOS_STRAP[1]))
            metal1.insert(db.Box(strip, draw.PMOS_STRAP[0], strip + width, draw.PMOS_Y + 10))

        # Draw the straps and the output connector
        low = min(drains[0], connector_x - draw.PAD_HALF)
        high = max(drains[-1] + width, connector_x + draw.PAD_HALF)
        metal1.insert(db.Box(low, draw.NMOS_STRAP[0], high, draw.NMOS_STRAP[1]))
        metal1.insert(db.Box(low, draw.PMOS_STRAP[0], high, draw.PMOS_STRAP[1]))
        metal1.insert(db.Box(connector_x - draw.PAD_HALF, draw.NMOS_STRAP[0], connector_x + draw.PAD_HALF,
                             draw.PMOS_STRAP[1]))
        draw.via1(layout, cell, connector_x, OUTPUT_VIA_Y)

        # Join the gates and bring them to the pad
        gate_lefts = draw.gates(origin, fingers)
        draw.gate_fingers(layout, cell, gate_lefts, nmos_top + draw.ENDCAP - 10, draw.PMOS_Y - draw.ENDCAP + 10)
        draw.gate_contact(layout, cell, pad_x, (gate_lefts[0], gate_lefts[-1] + draw.GATE_LENGTH))
