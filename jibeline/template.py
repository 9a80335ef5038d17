"""jibeline template numbers"""

# Units are database units of 1 nm unless a name ends in _um.
DBU_UM = 0.001

SITE_NAME = "CoreSite"
SITE_WIDTH = 480
SITE_HEIGHT = 3780

RAIL_WIDTH = 440
RAIL_HALF = RAIL_WIDTH // 2

NWELL_BOTTOM = 1750
NWELL_TOP = SITE_HEIGHT + 390
NWELL_SIDE = 240

TAP_HEIGHT = 300
PSD_SIDE = 70
PSD_TIE_HALF = 180
PSD_ROW = (1760, 3600)

PIN_GRID_OFFSET = 240
PIN_GRID_PITCH = SITE_WIDTH
PIN_WIDTH = 200

BIAS_CENTRE = 1890
BIAS_WIDTH = 200
BIAS_NET = "VBN"

DEVICE_LENGTH = 130
FINGER_MIN = 300
FINGER_GRID = 10
NMOS_FINGER_MAX = 500
PMOS_FINGER_MAX = 1000

NMOS_MODEL = "sg13_lv_nmos"
PMOS_MODEL = "sg13_lv_pmos"
KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"


def pin_column_x(column):
    return PIN_GRID_OFFSET + column * PIN_GRID_PITCH


def finger_width(total_width, fingers, maximum=None):
    width = total_width // fingers
    if width * fingers != total_width:
        raise ValueError(f"width {total_width} nm does not split into {fingers} equal fingers")
    if width < FINGER_MIN or width % FINGER_GRID:
        raise ValueError(f"finger of {width} nm breaks the finger rule")
    if maximum is not None and width > maximum:
        raise ValueError(f"finger of {width} nm is wider than the row allows ({maximum} nm)")
    return width
