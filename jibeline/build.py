"""Cell layout build"""
import argparse
import os
import sys

import klayout.db as db

from . import kit, library, template


def build_cell(name, out_dir, kit_name=template.KIT):
    kit.kit_root(kit_name)
    if name not in library.CELLS:
        raise ValueError(f"unknown cell '{name}'")
    kit.load_device_library(kit_name)
    geometry_class, parameters = library.CELLS[name]
    layout = db.Layout()
    layout.dbu = template.DBU_UM
    layout.technology_name = template.TECHNOLOGY
    cell = layout.create_cell(name)
    geometry_class(**parameters).draw(layout, cell)
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, f"{name}.gds")
    layout.write(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the GDS of jibeline cells")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--kit", default=template.KIT)
    parser.add_argument("cells", nargs="*", default=list(library.CELLS))
    args = parser.parse_args(argv)
    try:
        for name in args.cells:
            print(f"build {name}", flush=True)
            print(f"  wrote {build_cell(name, args.out, args.kit)}", flush=True)
    except (ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
