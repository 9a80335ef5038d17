import klayout.db as db
import pytest

from jibeline import build, kit, template
from jibeline.cells.rep_full import RepFull


def test_size_on_site_grid(each_cell):
    name, _, (size, pins, _) = each_cell
    print(f"{name} size {size}")
    assert size.width() % template.SITE_WIDTH == 0
    assert size.height() == template.SITE_HEIGHT


def test_pins_on_metal2_grid_in_pairs(each_cell):
    _, _, (_, pins, _) = each_cell
    columns = {}
    for net in ("A", "A_N", "Z", "Z_N"):
        bars = [box for layer, box in pins[net] if layer == "Metal2" and box.height() > box.width()]
        assert bars, f"{net} has no vertical Metal2 bar"
        on_grid = [box.center().x for box in bars if (box.center().x - template.PIN_GRID_OFFSET) % template.PIN_GRID_PITCH == 0]
        assert on_grid, f"{net} is off the Metal2 grid"
        columns[net] = set(on_grid)
    for true, complement in (("A", "A_N"), ("Z", "Z_N")):
        assert any(c + template.PIN_GRID_PITCH in columns[complement] for c in columns[true]), \
            f"{true} is not on the column left of {complement}"


def test_bias_strip_full_width(each_cell):
    _, _, (size, pins, _) = each_cell
    strips = [box for layer, box in pins["VBN"] if layer == "Metal3"]
    assert len(strips) == 1
    strip = strips[0]
    assert strip.left == 0 and strip.right == size.width()
    assert strip.center().y == template.BIAS_CENTRE and strip.height() == template.BIAS_WIDTH


def test_rails(each_cell):
    _, _, (size, pins, _) = each_cell
    for net, y in (("VSS", 0), ("VDD", template.SITE_HEIGHT)):
        rail = db.Box(0, y - template.RAIL_HALF, size.width(), y + template.RAIL_HALF)
        assert ("Metal1", rail) in pins[net]


def test_wrong_kit_refused(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        build.build_cell("jl_rep_full_1", str(tmp_path), kit_name="nokit")


def test_unknown_cell_refused(tmp_path):
    with pytest.raises(ValueError, match="unknown cell"):
        build.build_cell("jl_rep_none_1", str(tmp_path))
    assert build.main(["--out", str(tmp_path), "jl_rep_none_1"]) == 1


def test_missing_kit_folder(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(RuntimeError, match="missing"):
        kit.kit_root()


def test_pcell_library_registers():
    from jibeline import library

    lib = library.register()
    assert db.Library.library_by_name("jibeline") is not None
    layout = db.Layout()
    layout.technology_name = template.TECHNOLOGY
    cell = layout.create_cell("jl_rep_full", "jibeline", {"wn": 4.0, "wp": 8.0, "ng": 8})
    assert cell is not None
    geometry_class, sizes = library.CELLS["jl_rep_full_1"]
    assert cell.bbox().width() >= geometry_class(**sizes).width
    print(f"PCell from library {lib.name()} gives {cell.bbox()}")


def test_device_wrappers_place_kit_pcells():
    from jibeline import devices

    layout = db.Layout()
    layout.technology_name = template.TECHNOLOGY
    top = layout.create_cell("T")
    for place, arguments in ((devices.ntap, (1000, 1000, 0, 0)), (devices.ptap, (780, 780, 0, 0)),
                             (devices.via_stack, ("Metal1", "Metal3", 0, 0))):
        cell = place(layout, top, *arguments)
        assert not cell.bbox().empty(), place.__name__


def test_wide_finger_refused():
    with pytest.raises(ValueError, match="wider than the row"):
        RepFull(nmos_width=4080, pmos_width=8000, fingers=8)


def test_builds_at_once(tmp_path):
    print("six builds at once load the kit's PCells without removing each other's files")
    import subprocess
    import sys

    runs = [subprocess.Popen([sys.executable, "-m", "jibeline.build", "--out", str(tmp_path / str(index)),
                              "jl_rep_full_1"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
            for index in range(6)]
    outputs = [(run.wait(), run.communicate()[0].decode()) for run in runs]
    failed = [output for code, output in outputs if code != 0]
    assert not failed, failed[0][-400:] if failed else ""
