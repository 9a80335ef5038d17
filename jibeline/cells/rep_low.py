"""Low-swing differential repeater"""
import klayout.db as db

from .. import devices, template
from ..layers import GATPOLY, METAL1, METAL2
from . import draw

# Metal2 channels over the device rows, Via1 centres
NMOS_CHANNEL = 750
PMOS_CHANNEL = 2700
CHANNEL_HALF = 100

# Metal2 tracks across the band
TRACKS = {1: 1290, 2: 1700, 3: 2110}
TRACK_HALF = 100

# Metal1 levels in the band
LOW = (1180, 1340)
HIGH = (1710, 1870)
RAIL_LINE = (1580, 1740)
OUT_STRAP = (1520, 1680)
TRACK_PAD = {1: (1185, 1525), 2: (1530, 1870)}

# Poly around a contact at each level
POLY = {"low": (1110, 1410), "high": (1640, 1940), "rail": (1510, 1810), 1: (1140, 1440), 2: (1550, 1850)}
CONTACT_Y = {"low": 1260, "high": 1790, "rail": 1660, 1: 1290, 2: 1700}

# Drop gate buses and their tie contacts
NMOS_DROP_BUS = (1180, 1340)
PMOS_DROP_BUS = (1860, 2020)
NMOS_DROP_TIE_Y = 1260
PMOS_DROP_TIE_Y = 1940

VIA_HALF = draw.VIA // 2
VIA_PAD = VIA_HALF + 50
WIDE_STRIP = VIA_HALF + 10
CONNECTOR_HALF = 105

EDGE = 640
BLOCK_GAP = 900
TIE_PITCH = 600
CONNECTOR_PITCH = 600

# Termination: 3.9 kohm of rhigh at 0.5 um, from the kit model at tt and 25 C; its current lowers the
# drops' source impedance (document Study, section Resizing jl_rep_low_1)
TERMINATION_W = 500
TERMINATION_L = 1100
RESISTOR_Y = 690


class Side:
    """Local x runs from the cell edge towards the middle; the right half is mirrored."""

    def __init__(self, mirror, width):
        self.mirror = mirror
        self.width = width

    def x(self, local):
        return self.width - local if self.mirror else local

    def left(self, x, width):
        """Left edge of the span from local x to x + width."""
        return self.x(x + width) if self.mirror else x

    def box(self, x1, y1, x2, y2):
        a, b = self.x(x1), self.x(x2)
        return db.Box(min(a, b), y1, max(a, b), y2)


class RepLow:
    """Geometry of jl_rep_low_<drive>: termination, two amplifiers, restoring inverters and
    the double-drop output stage of each line."""

    def __init__(self, amp_nmos=3000, amp_pmos=6000, tail_nmos=6000, tail_pmos=12000, inverter_nmos=1000,
                 inverter_pmos=2000, switch_nmos=4000, switch_pmos=8000, drop_nmos=74000, drop_pmos=148000):
        self.amp = {"pair_n": amp_nmos, "pair_p": amp_pmos, "tail_n": tail_nmos, "tail_p": tail_pmos}
        self.inverter = (inverter_nmos, inverter_pmos)
        self.switch = (switch_nmos, switch_pmos)
        self.drop = (drop_nmos, drop_pmos)

        # Fingers at the template's widest finger, NMOS and PMOS columns aligned
        self.pair_fingers = self._fingers(amp_nmos, amp_pmos)
        self.tail_fingers = self._fingers(tail_nmos, tail_pmos)
        self.inverter_fingers = self._fingers(inverter_nmos, inverter_pmos)
        self.switch_fingers = self._fingers(switch_nmos, switch_pmos)
        self.drop_fingers = self._fingers(drop_nmos, drop_pmos)
        self.amp_fingers = 2 * self.pair_fingers + self.tail_fingers

        # Lay out the half cell from the edge inwards
        x = EDGE
        self.tie_outer = x + CONNECTOR_HALF
        self.tie_inner = self.tie_outer + TIE_PITCH
        self.drop_x = self.tie_inner + CONNECTOR_HALF + 400
        x = self.drop_x + draw.active_width(self.drop_fingers)
        self.connector_d = x + 500
        self.connector_u = self.connector_d + CONNECTOR_PITCH
        self.switch_x = self.connector_u + CONNECTOR_HALF + 500
        x = self.switch_x + draw.active_width(self.switch_fingers)
        self.inverter_x = x + BLOCK_GAP
        x = self.inverter_x + draw.active_width(self.inverter_fingers)
        self.amp_x = x + BLOCK_GAP
        self.half = self.amp_x + draw.active_width(self.amp_fingers) + BLOCK_GAP

        # Middle: the termination under the four pin columns
        resistor_span = TERMINATION_L + 2 * 610
        middle = resistor_span + 2 * 900
        sites = -(-(2 * self.half + middle) // template.SITE_WIDTH)
        self.width = sites * template.SITE_WIDTH
        centre_column = (self.width // 2 - template.PIN_GRID_OFFSET) // template.PIN_GRID_PITCH
        self.columns = {"A": centre_column - 1, "A_N": centre_column, "Z": centre_column + 1,
                        "Z_N": centre_column + 2}
        self.resistor_x = self.width // 2 - TERMINATION_L // 2

    @staticmethod
    def _fingers(nmos_width, pmos_width):
        fingers = max(-(-nmos_width // template.NMOS_FINGER_MAX), -(-pmos_width // template.PMOS_FINGER_MAX))
        template.finger_width(nmos_width, fingers, template.NMOS_FINGER_MAX)
        template.finger_width(pmos_width, fingers, template.PMOS_FINGER_MAX)
        return fingers

    def pins(self):
        """Pin shapes by net: (layer, box) in nm."""
        found = {
            "A": [draw.pin_bar(self.columns["A"], (TRACKS[2] - TRACK_HALF, 3400))],
            "A_N": [draw.pin_bar(self.columns["A_N"], (300, TRACKS[1] + TRACK_HALF))],
            "Z": [draw.pin_bar(self.columns["Z"], (TRACKS[3] - TRACK_HALF, 3400))],
            "Z_N": [draw.pin_bar(self.columns["Z_N"], (TRACKS[3] - TRACK_HALF, 3400))],
        }
        found.update(draw.rails_and_bias(self.width))
        return found

    def draw(self, layout, cell):
        draw.frame(layout, cell, self.width)

        # True line on the left, complement line mirrored on the right
        for side in (Side(False, self.width), Side(True, self.width)):
            self._stage(layout, cell, side)
            self._inverter(layout, cell, side)
            self._amplifier(layout, cell, side)
            self._tracks(layout, cell, side)

        self._middle(layout, cell)
        draw.pins(layout, cell, self.pins())

    # Drawing helpers in local coordinates
    def _m1(self, layout, cell, side, x1, y1, x2, y2):
        draw.shapes(layout, cell, METAL1).insert(side.box(x1, y1, x2, y2))

    def _m2(self, layout, cell, side, x1, y1, x2, y2):
        draw.shapes(layout, cell, METAL2).insert(side.box(x1, y1, x2, y2))

    def _poly(self, layout, cell, side, x1, y1, x2, y2):
        draw.shapes(layout, cell, GATPOLY).insert(side.box(x1, y1, x2, y2))

    def _via1(self, layout, cell, side, x, y):
        draw.via1(layout, cell, side.x(x), y)

    def _contact(self, layout, cell, side, x, y):
        draw.contact(layout, cell, side.x(x), y)

    def _device(self, layout, cell, side, kind, width, fingers, x):
        # Both halves keep strip k at the same local x
        place = devices.nmos if kind == "n" else devices.pmos
        row = draw.NMOS_Y if kind == "n" else draw.PMOS_Y
        place(layout, cell, width, fingers, side.x(x), row, mirror=side.mirror)

    def _strip_via(self, layout, cell, side, strip, y, across=False):
        """A Via1 on an S/D strip, with the strip's Metal1 widened around it."""
        centre = strip + draw.STRIP_WIDTH // 2
        # In the band the pad ends short of the next level, so its endcap lies across the strip
        if across:
            self._m1(layout, cell, side, centre - VIA_PAD, y - WIDE_STRIP, centre + VIA_PAD, y + WIDE_STRIP)
        else:
            self._m1(layout, cell, side, centre - WIDE_STRIP, y - VIA_PAD, centre + WIDE_STRIP, y + VIA_PAD)
        self._via1(layout, cell, side, centre, y)
        return centre

    def _channel(self, layout, cell, side, y, first, last):
        self._m2(layout, cell, side, first - VIA_PAD, y - CHANNEL_HALF, last + VIA_PAD, y + CHANNEL_HALF)

    def _track(self, layout, cell, side, number, first, last):
        y = TRACKS[number]
        self._m2(layout, cell, side, first, y - TRACK_HALF, last, y + TRACK_HALF)

    def _through(self, layout, cell, side, strip):
        """Metal1 that carries a drain strip across the band from row to row."""
        self._m1(layout, cell, side, strip, draw.NMOS_Y + 490, strip + draw.STRIP_WIDTH, draw.PMOS_Y + 10)

    def _gate_column(self, layout, cell, side, gate_lefts):
        draw.gate_fingers(layout, cell, [side.left(gate, draw.GATE_LENGTH) for gate in gate_lefts],
                          draw.NMOS_Y + template.NMOS_FINGER_MAX + draw.ENDCAP - 10, draw.PMOS_Y - draw.ENDCAP + 10)

    def _tie(self, layout, cell, side, strip, pmos_top):
        """A source strip tied to both rails, VSS below and VDD above."""
        left = side.left(strip, draw.STRIP_WIDTH)
        draw.tie_nmos(layout, cell, left)
        draw.tie_pmos(layout, cell, left, pmos_top)

    def _gate_bar(self, layout, cell, side, gate_lefts, level, contacts):
        """Poly across a group of fingers at a level, with contacts at the given x."""
        low, high = POLY[level]
        left = min([gate_lefts[0]] + [x - draw.POLY_PAD_HALF for x in contacts])
        right = max([gate_lefts[-1] + draw.GATE_LENGTH] + [x + draw.POLY_PAD_HALF for x in contacts])
        self._poly(layout, cell, side, left, low, right, high)
        for x in contacts:
            self._contact(layout, cell, side, x, CONTACT_Y[level])

    def _track_pad(self, layout, cell, side, x, number):
        low, high = TRACK_PAD[number]
        self._m1(layout, cell, side, x - draw.PAD_HALF, low, x + draw.PAD_HALF, high)
        self._via1(layout, cell, side, x, TRACKS[number])

    # Blocks of one line
    def _stage(self, layout, cell, side):
        drop_n, drop_p = self.drop
        switch_n, switch_p = self.switch

        # Place the drops and the switches
        self._device(layout, cell, side, "n", drop_n, self.drop_fingers, self.drop_x)
        self._device(layout, cell, side, "p", drop_p, self.drop_fingers, self.drop_x)
        self._device(layout, cell, side, "n", switch_n, self.switch_fingers, self.switch_x)
        self._device(layout, cell, side, "p", switch_p, self.switch_fingers, self.switch_x)

        # Join the drop drains across the band and along the strap
        strips = draw.strips(self.drop_x, self.drop_fingers)
        sources, drains = strips[0::2], strips[1::2]
        for strip in drains:
            self._through(layout, cell, side, strip)
        self._m1(layout, cell, side, drains[0], OUT_STRAP[0], drains[-1] + draw.STRIP_WIDTH, OUT_STRAP[1])

        # Take the drop sources to their channels
        centres = [self._strip_via(layout, cell, side, strip, NMOS_CHANNEL) for strip in sources]
        for strip in sources:
            self._strip_via(layout, cell, side, strip, PMOS_CHANNEL)
        self._channel(layout, cell, side, NMOS_CHANNEL, centres[0], self.connector_u)
        self._channel(layout, cell, side, PMOS_CHANNEL, centres[0], self.connector_d)

        # Tie the drop gates: NMOS to VDD, PMOS to VSS
        gate_lefts = draw.gates(self.drop_x, self.drop_fingers)
        right = gate_lefts[-1] + draw.GATE_LENGTH
        self._poly(layout, cell, side, self.tie_inner - draw.POLY_PAD_HALF, NMOS_DROP_BUS[0], right, NMOS_DROP_BUS[1])
        self._poly(layout, cell, side, self.tie_inner - draw.POLY_PAD_HALF, NMOS_DROP_TIE_Y - 150,
                   self.tie_inner + draw.POLY_PAD_HALF, NMOS_DROP_TIE_Y + 150)
        self._contact(layout, cell, side, self.tie_inner, NMOS_DROP_TIE_Y)
        self._m1(layout, cell, side, self.tie_inner - CONNECTOR_HALF, NMOS_DROP_TIE_Y - 130,
                 self.tie_inner + CONNECTOR_HALF, template.SITE_HEIGHT - template.RAIL_HALF + 10)
        self._poly(layout, cell, side, self.tie_outer - draw.POLY_PAD_HALF, PMOS_DROP_BUS[0], right, PMOS_DROP_BUS[1])
        self._poly(layout, cell, side, self.tie_outer - draw.POLY_PAD_HALF, PMOS_DROP_TIE_Y - 150,
                   self.tie_outer + draw.POLY_PAD_HALF, PMOS_DROP_TIE_Y + 150)
        self._contact(layout, cell, side, self.tie_outer, PMOS_DROP_TIE_Y)
        self._m1(layout, cell, side, self.tie_outer - CONNECTOR_HALF, template.RAIL_HALF - 10,
                 self.tie_outer + CONNECTOR_HALF, PMOS_DROP_TIE_Y + 130)

        # Carry the output to track 3 on every eighth drain
        tapped = drains[::8]
        tap_centres = [self._strip_via(layout, cell, side, strip, TRACKS[3]) for strip in tapped]
        self._track(layout, cell, side, 3, tap_centres[0] - VIA_PAD, self.switch_x)

        # Switch gates across the band, with the rail line on their bar
        switch_strips = draw.strips(self.switch_x, self.switch_fingers)
        switch_gates = draw.gates(self.switch_x, self.switch_fingers)
        self._gate_column(layout, cell, side, switch_gates)
        contacts = [strip + draw.STRIP_WIDTH // 2 for strip in switch_strips[0::4]]
        self._gate_bar(layout, cell, side, switch_gates, "rail", contacts)
        switch_pmos_top = draw.PMOS_Y + template.finger_width(switch_p, self.switch_fingers)
        for strip in switch_strips[0::2]:
            self._tie(layout, cell, side, strip, switch_pmos_top)

        # Switch drains: PMOS to the U channel, NMOS up to the D track
        u_centres = [self._strip_via(layout, cell, side, strip, PMOS_CHANNEL) for strip in switch_strips[1::2]]
        d_centres = []
        for strip in switch_strips[1::2]:
            self._m1(layout, cell, side, strip, draw.NMOS_Y + 490, strip + draw.STRIP_WIDTH, TRACKS[1])
            d_centres.append(self._strip_via(layout, cell, side, strip, TRACKS[1], across=True))
        self._channel(layout, cell, side, PMOS_CHANNEL, self.connector_u, u_centres[-1])
        self._track(layout, cell, side, 1, self.connector_d - VIA_PAD, d_centres[-1] + VIA_PAD)

        # Connectors: U from the PMOS channel down to the NMOS channel, D from track 1 up
        for x, low, high in ((self.connector_u, NMOS_CHANNEL, PMOS_CHANNEL),
                             (self.connector_d, TRACKS[1], PMOS_CHANNEL)):
            self._m1(layout, cell, side, x - CONNECTOR_HALF, low - VIA_PAD, x + CONNECTOR_HALF, high + VIA_PAD)
            self._via1(layout, cell, side, x, low)
            self._via1(layout, cell, side, x, high)


    def _inverter(self, layout, cell, side):
        nmos_width, pmos_width = self.inverter
        fingers = self.inverter_fingers
        self._device(layout, cell, side, "n", nmos_width, fingers, self.inverter_x)
        self._device(layout, cell, side, "p", pmos_width, fingers, self.inverter_x)
        pmos_top = draw.PMOS_Y + template.finger_width(pmos_width, fingers)
        strips = draw.strips(self.inverter_x, fingers)
        for strip in strips[0::2]:
            self._tie(layout, cell, side, strip, pmos_top)
        for strip in strips[1::2]:
            self._through(layout, cell, side, strip)

        # Gate bar out to the input contact over the last strip
        gate_lefts = draw.gates(self.inverter_x, fingers)
        self._gate_column(layout, cell, side, gate_lefts)
        pad = strips[-1] + draw.STRIP_WIDTH // 2
        level = "high" if not side.mirror else "low"
        self._gate_bar(layout, cell, side, gate_lefts, level, [pad])

        # Rail line from the output to the switch contacts
        switch_strips = draw.strips(self.switch_x, self.switch_fingers)
        first_contact = switch_strips[0] + draw.STRIP_WIDTH // 2
        self._m1(layout, cell, side, first_contact - draw.PAD_HALF, RAIL_LINE[0], strips[1] + draw.STRIP_WIDTH,
                 RAIL_LINE[1])
        self.inverter_pad = pad

    def _amplifier(self, layout, cell, side):
        pair = self.pair_fingers
        fingers = self.amp_fingers
        self._device(layout, cell, side, "n", 2 * self.amp["pair_n"] + self.amp["tail_n"], fingers, self.amp_x)
        self._device(layout, cell, side, "p", 2 * self.amp["pair_p"] + self.amp["tail_p"], fingers, self.amp_x)
        pmos_top = draw.PMOS_Y + template.finger_width(2 * self.amp["pair_p"] + self.amp["tail_p"], fingers)
        strips = draw.strips(self.amp_x, fingers)
        gate_lefts = draw.gates(self.amp_x, fingers)
        self._gate_column(layout, cell, side, gate_lefts)

        # Groups from the outside in: second input, first input, tail
        second = range(0, pair)
        first = range(pair, 2 * pair)
        tail = range(2 * pair, fingers)

        # Tails' sources on the rails, every even strip on the tail channels
        for k in range(2 * pair + 1, fingers + 1, 2):
            strip = strips[k]
            self._tie(layout, cell, side, strip, pmos_top)
        evens = strips[0:2 * pair + 1:2] + strips[2 * pair::2]
        evens = sorted(set(evens))
        centres = [self._strip_via(layout, cell, side, strip, NMOS_CHANNEL) for strip in evens]
        for strip in evens:
            self._strip_via(layout, cell, side, strip, PMOS_CHANNEL)
        self._channel(layout, cell, side, NMOS_CHANNEL, centres[0], centres[-1])
        self._channel(layout, cell, side, PMOS_CHANNEL, centres[0], centres[-1])

        # Drains of both pairs across the band
        for k in list(range(1, 2 * pair, 2)):
            self._through(layout, cell, side, strips[k])

        # The left amplifier's output strap is high and its bias strap low; the right one swaps them
        if not side.mirror:
            out_level, bias_level, second_track, first_track = HIGH, LOW, 1, 2
            bias_contact = "low"
        else:
            out_level, bias_level, second_track, first_track = LOW, HIGH, 2, 1
            bias_contact = "high"

        # Output strap over the second pair's drains, out to the inverter's input
        out_drains = [strips[k] for k in range(1, pair, 2)]
        self._m1(layout, cell, side, self.inverter_pad - draw.PAD_HALF, out_level[0],
                 out_drains[-1] + draw.STRIP_WIDTH, out_level[1])

        # Bias strap over the first pair's drains and on over the tail's gates
        bias_drains = [strips[k] for k in range(pair + 1, 2 * pair, 2)]
        tail_gates = [gate_lefts[k] for k in tail]
        tail_contacts = [strips[k] + draw.STRIP_WIDTH // 2 for k in range(2 * pair + 1, fingers, 4)]
        self._m1(layout, cell, side, bias_drains[0], bias_level[0], tail_contacts[-1] + draw.PAD_HALF, bias_level[1])
        self._gate_bar(layout, cell, side, tail_gates, bias_contact, tail_contacts)

        # Input pads between the drains, each on its track
        middle = pair // 4 * 2
        second_pad = strips[middle] + draw.STRIP_WIDTH // 2
        first_pad = strips[pair + middle] + draw.STRIP_WIDTH // 2
        self._gate_bar(layout, cell, side, [gate_lefts[k] for k in second], second_track, [second_pad])
        self._gate_bar(layout, cell, side, [gate_lefts[k] for k in first], first_track, [first_pad])
        self._track_pad(layout, cell, side, second_pad, second_track)
        self._track_pad(layout, cell, side, first_pad, first_track)
        self.input_pads = {second_track: second_pad, first_track: first_pad}

    def _tracks(self, layout, cell, side):
        """Inputs on tracks 1 and 2 and the output on track 3, from the amplifier to the middle."""
        for number, pad in self.input_pads.items():
            self._track(layout, cell, side, number, pad - VIA_PAD, self._middle_end(side, number))
        self._track(layout, cell, side, 3, self.switch_x, self._middle_end(side, 3))

    def _middle_end(self, side, number):
        """Local x where a track from this side ends in the middle."""
        x = {name: template.pin_column_x(column) for name, column in self.columns.items()}
        half = template.PIN_WIDTH // 2
        if not side.mirror:
            ends = {1: x["A_N"] + half, 2: x["A"] + half, 3: x["A"] - template.PIN_GRID_PITCH + VIA_PAD}
            return ends[number]
        ends = {1: x["A_N"] - half, 2: x["A"] - half, 3: x["Z_N"] - half}
        return self.width - ends[number]

    def _middle(self, layout, cell):
        x = {name: template.pin_column_x(column) for name, column in self.columns.items()}
        plain = Side(False, self.width)

        # Hop the true output under the A bar on Metal1
        hop_left = x["A"] - template.PIN_GRID_PITCH
        hop_right = x["A_N"]
        y = TRACKS[3]
        self._m1(layout, cell, plain, hop_left - VIA_PAD, y - WIDE_STRIP, hop_right + VIA_PAD, y + WIDE_STRIP)
        self._via1(layout, cell, plain, hop_left, y)
        self._via1(layout, cell, plain, hop_right, y)
        self._m2(layout, cell, plain, hop_right - VIA_PAD, y - TRACK_HALF, x["Z"], y + TRACK_HALF)

        # Termination between the inputs, turned along the row
        devices.rhigh(layout, cell, TERMINATION_W, TERMINATION_L, self.resistor_x + TERMINATION_L,
                      RESISTOR_Y, rotation=1)
        heads = (self.resistor_x - 280, self.resistor_x + TERMINATION_L + 280)
        head_y = (RESISTOR_Y + 20, RESISTOR_Y + 480)
        # Left head up to track 1 (A_N), right head up to track 2 (A)
        self._m1(layout, cell, plain, heads[0] - 130, head_y[0], heads[0] + 130, TRACK_PAD[1][1] - 130)
        self._m1(layout, cell, plain, heads[0] - draw.PAD_HALF, TRACKS[1] - WIDE_STRIP, heads[0] + draw.PAD_HALF,
                 TRACKS[1] + WIDE_STRIP + 130)
        self._via1(layout, cell, plain, heads[0], TRACKS[1])
        self._m1(layout, cell, plain, heads[1] - 130, head_y[0], heads[1] + 130, TRACKS[2] + VIA_PAD)
        self._via1(layout, cell, plain, heads[1], TRACKS[2])
