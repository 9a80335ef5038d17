"""Kit loading"""
import os
import shutil
import sys
import tempfile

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

    # The kit writes each preprocessed PCell module under a fixed name in the temp folder and removes it,
    # so two builds at once delete each other's file. Each import gets a folder of its own.
    shared = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="jibeline-kit-")
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("the kit's SG13_dev library did not register")
    return library
