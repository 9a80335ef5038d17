"""jibeline PCell library"""
import klayout.db as db

from . import template
from .cells.rep_full import RepFull
from .cells.rep_low import RepLow

LIBRARY_NAME = "jibeline"

# Cell name, geometry class and its fixed parameters
CELLS = {
    "jl_rep_full_1": (RepFull, {"nmos_width": 4000, "pmos_width": 8000, "fingers": 8}),
    "jl_rep_full_2": (RepFull, {"nmos_width": 8000, "pmos_width": 16000, "fingers": 16}),
    "jl_rep_low_1": (RepLow, {}),
}

# Cell name, pair pins and level classes
# A pair input accepts the classes in "accepts" and a pair output drives the
# class in "drives". "double" and "single" are the levels of the double and
# the single drop.
LEVELS = {
    "jl_rep_full_1": {"inputs": ("A", "A_N"), "outputs": ("Z", "Z_N"),
                      "accepts": ("full",), "drives": "full"},
    "jl_rep_full_2": {"inputs": ("A", "A_N"), "outputs": ("Z", "Z_N"),
                      "accepts": ("full",), "drives": "full"},
    # The complementary front end of jl_rep_low_1 takes a full-swing pair and
    # the double drop, and loses bits at the single drop's 0.3 V common mode.
    "jl_rep_low_1": {"inputs": ("A", "A_N"), "outputs": ("Z", "Z_N"),
                     "accepts": ("full", "double"), "drives": "double"},

    # Not drawn yet. The PMOS-input front end takes a full-swing pair too,
    # because the sizing study's links fed their first cell from one.
    "jl_rep_half_1": {"inputs": ("A", "A_N"), "outputs": ("Z", "Z_N"),
                      "accepts": ("full", "single"), "drives": "single"},
    "jl_rep_share_1": {"inputs": ("A", "A_N"), "outputs": ("Z", "Z_N"),
                       "accepts": ("full", "single"), "drives": "single"},
    "jl_rx_1": {"inputs": ("A", "A_N"), "outputs": (), "accepts": ("full", "single"), "drives": None},
    "jl_rx_2": {"inputs": ("A", "A_N"), "outputs": (), "accepts": ("full", "single"), "drives": None},
    "jl_rx_low_1": {"inputs": ("A", "A_N"), "outputs": (), "accepts": ("full", "double"),
                    "drives": None},
    "jl_split_1": {"inputs": (), "outputs": ("Z", "Z_N"), "accepts": (), "drives": "full"},
}


class RepFullCell(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        _, sizes = CELLS["jl_rep_full_1"]
        self.param("wn", self.TypeDouble, "NMOS width per inverter (um)",
                   default=sizes["nmos_width"] * template.DBU_UM)
        self.param("wp", self.TypeDouble, "PMOS width per inverter (um)",
                   default=sizes["pmos_width"] * template.DBU_UM)
        self.param("ng", self.TypeInt, "Fingers per device", default=sizes["fingers"])

    def display_text_impl(self):
        return f"jl_rep_full(wn={self.wn}, wp={self.wp}, ng={self.ng})"

    def produce_impl(self):
        geometry = RepFull(round(self.wn / template.DBU_UM), round(self.wp / template.DBU_UM), self.ng)
        geometry.draw(self.layout, self.cell)


class JibelineLibrary(db.Library):
    def __init__(self):
        self.description = "jibeline differential repeater cells for IHP SG13G2"
        self.layout().dbu = template.DBU_UM
        self.layout().register_pcell("jl_rep_full", RepFullCell())
        self.register(LIBRARY_NAME)


def register():
    from . import kit

    kit.load_device_library()
    existing = db.Library.library_by_name(LIBRARY_NAME)
    return existing if existing is not None else JibelineLibrary()


def low_swing_cells():
    """The cells whose pair outputs drive a low-swing class."""
    return [name for name, level in LEVELS.items() if level["drives"] not in (None, "full")]


if __name__ == "__main__":
    print(" ".join(low_swing_cells()))
