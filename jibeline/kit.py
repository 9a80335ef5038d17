"""Kit loading"""
import os
import sys

from . import template


def kit_root(kit=template.KIT):
    if kit != template.KIT:
        raise ValueError(f"unknown kit '{kit}': jibeline is drawn for {template.KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    root = os.path.join(pdk_root, kit)
    if not os.path.isdir(root):
        raise RuntimeError(f"kit folder {root} is missing")
    return root


def load_device_library(kit=template.KIT):
    import klayout.db as db

    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library

    # The kit's PCells import the cni API, which lives beside them
    python = os.path.join(kit_root(kit), "libs.tech", "klayout", "python")
    for folder in (os.path.join(python, "pycell4klayout-api", "source", "python"), python):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    import sg13g2_pycell_lib  # noqa: F401

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("the kit's SG13_dev library did not register")
    return library
