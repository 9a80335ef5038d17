"""Kit device wrappers"""
import klayout.db as db

from . import kit, template


def _um(nm):
    return f"{nm * template.DBU_UM:.3f}u"


def _place(layout, target, name, parameters, x, y, mirror=False, rotation=0):
    kit.load_device_library()
    device = layout.create_cell(name, "SG13_dev", parameters)
    if device is None:
        raise RuntimeError(f"the kit's PCell {name} could not be made with {parameters}")
    target.insert(db.CellInstArray(device.cell_index(), db.Trans(rotation, mirror, x, y)))
    return device


# A mirrored device is turned about the y axis, so it runs from x - width to x
def nmos(layout, target, width, fingers, x, y, length=template.DEVICE_LENGTH, mirror=False):
    template.finger_width(width, fingers)
    return _place(layout, target, "nmos",
                  {"model": template.NMOS_MODEL, "w": _um(width), "l": _um(length), "ng": str(fingers)}, x, y,
                  mirror, 2 if mirror else 0)


def pmos(layout, target, width, fingers, x, y, length=template.DEVICE_LENGTH, mirror=False):
    template.finger_width(width, fingers)
    return _place(layout, target, "pmos",
                  {"model": template.PMOS_MODEL, "w": _um(width), "l": _um(length), "ng": str(fingers)}, x, y,
                  mirror, 2 if mirror else 0)


def rhigh(layout, target, width, length, x, y, rotation=0):
    return _place(layout, target, "rhigh", {"w": _um(width), "l": _um(length), "b": 0, "Calculate": "R"}, x, y,
                  rotation=rotation)


def ntap(layout, target, width, height, x, y):
    return _place(layout, target, "ntap1", {"w": _um(width), "l": _um(height)}, x, y)


def ptap(layout, target, width, height, x, y):
    return _place(layout, target, "ptap1", {"w": _um(width), "l": _um(height)}, x, y)


def via_stack(layout, target, bottom, top, x, y, columns=1, rows=1):
    return _place(layout, target, "via_stack",
                  {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}, x, y)
