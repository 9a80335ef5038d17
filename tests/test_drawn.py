import os

import klayout.db as db
import pytest

from jibeline import build, devices, drawn, template
from jibeline.cells import draw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "jl_rep_low_1"
SCHEMATIC = os.path.join(ROOT, "cells", f"{CELL}.spice")


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    return build.build_cell(CELL, str(folder))


def draw_xdpn(folder, width, fingers):
    """A jl_rep_low_1 that holds only a PMOS drop where RepLow places XDPN."""
    geometry = drawn.cell_geometry(CELL)
    layout = db.Layout()
    layout.dbu = template.DBU_UM
    cell = layout.create_cell(CELL)
    devices.pmos(layout, cell, width, fingers, geometry.width - geometry.drop_x, draw.PMOS_Y, mirror=True)
    path = os.path.join(folder, f"{CELL}.gds")
    layout.write(path)
    return path


def run(folder, device="XDPN"):
    return drawn.main(["--gds", str(folder), "--schematic", os.path.dirname(SCHEMATIC), CELL, device])


@pytest.mark.parametrize("device", sorted(drawn.DROPS))
def test_clean_layout_draws_the_schematic_width(clean, device):
    measured, schematic, widths = drawn.measure(clean, SCHEMATIC, CELL, device)
    print(f"{device}: drawn {measured} nm, schematic {schematic} nm, fingers {widths}")
    assert measured == schematic
    assert drawn.over_percent(measured, schematic) == 0
    report, over = drawn.check(clean, SCHEMATIC, CELL, device, 1.0)
    assert "0.00% over" in report and not over


def test_clean_layout_fails_the_check(clean, capsys):
    assert run(os.path.dirname(clean)) == 1
    assert "not more than 1% over" in capsys.readouterr().err


def test_just_past_one_percent_passes(tmp_path, monkeypatch, capsys):
    # Draw past the finger rule, as the fault does
    monkeypatch.setattr(template, "FINGER_GRID", 5)
    draw_xdpn(str(tmp_path), 150220, 148)
    assert run(tmp_path) == 0
    out = capsys.readouterr().out
    print(out)
    assert "jl_rep_low_1 XDPN drawn 150.22 um against 148 um in the schematic, 1.50% over" in out


def test_exactly_one_percent_fails(tmp_path, capsys):
    draw_xdpn(str(tmp_path), 149480, 148)
    assert run(tmp_path) == 1
    captured = capsys.readouterr()
    print(captured.out)
    assert "drawn 149.48 um against 148 um in the schematic, 1.00% over" in captured.out
    assert "not more than 1% over" in captured.err


def test_wrong_finger_count_fails(tmp_path, capsys):
    draw_xdpn(str(tmp_path), 146000, 146)
    assert run(tmp_path) == 1
    assert "146 fingers drawn against 148 in the schematic" in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    assert run(tmp_path) == 1
    assert "is missing" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / f"{CELL}.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    assert run(tmp_path) == 1
    assert "can not be read" in capsys.readouterr().err


def test_gds_without_the_cell_fails(clean, tmp_path):
    layout = db.Layout()
    layout.read(clean)
    layout.cell(CELL).name = "other"
    path = str(tmp_path / f"{CELL}.gds")
    layout.write(path)
    with pytest.raises(drawn.DrawnError, match="has no cell"):
        drawn.measure(path, SCHEMATIC, CELL, "XDPN")


def test_unknown_device_fails(clean):
    with pytest.raises(drawn.DrawnError, match="not a drop device"):
        drawn.measure(clean, SCHEMATIC, CELL, "XSPP")


def test_schematic_without_the_device_fails(clean, tmp_path):
    text = open(SCHEMATIC).read().replace("XDPN ", "XDPX ")
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text)
    with pytest.raises(drawn.DrawnError, match="no device XDPN"):
        drawn.measure(clean, str(path), CELL, "XDPN")


def test_spice_values():
    assert drawn.spice_value("129.92u") * 10 ** 9 == 129920
    assert drawn.spice_value("0.13u") * 10 ** 9 == 130
    assert drawn.spice_value("128") == 128
    with pytest.raises(drawn.DrawnError):
        drawn.spice_value("wide")
