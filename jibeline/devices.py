"""Kit device wrappers"""
import klayout.db as db

from . import kit, template


def _um(nm):
    return f"{nm * template.DBU_UM:.3f}u"


def _place(layout, target, name, parameters, x, y):
    kit.load_device_library()
    device = layout.create_cell(name, "SG13_dev", parameters)
    if device is None:
        raise RuntimeError(f"the kit's PCell {name} could not be made with {parameters}")
    target.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))
    return device


def nmos(layout, target, width, fingers, x, y, length=template.DEVICE_LENGTH):
    template.finger_width(width, fingers)
    return _place(layout, target, "nmos",
                  {"model": template.NMOS_MODEL, "w": _um(width), "l": _um(length), "ng": str(fingers)}, x, y)


def pmos(layout, target, width, fingers, x, y, length=template.DEVICE_LENGTH):
    template.finger_width(width, fingers)
    return _place(layout, target, "pmos",
                  {"model": template.PMOS_MODEL, "w": _um(width), "l": _um(length), "ng": str(fingers)}, x, y)


def ntap(layout, target, width, height, x, y):
    return _place(layout, target, "ntap1", {"w": _um(width), "l": _um(height)}, x, y)


def ptap(layout, target, width, height, x, y):
    return _place(layout, target, "ptap1", {"w": _um(width), "l": _um(height)}, x, y)


def via_stack(layout, target, bottom, top, x, y, columns=1, rows=1):
    return _place(layout, target, "via_stack",
                  {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}, x, y)
