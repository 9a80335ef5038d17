import os

import pytest

from jibeline import lef, template

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_lef_reads_back_as_layout(built, tmp_path):
    gds, (size, pins, _) = built
    path = tmp_path / "cell.lef"
    path.write_text(lef.write_lef(gds, "jl_rep_full_1"))
    lef_size, lef_pins = lef.read_lef(str(path))
    assert lef_size == pytest.approx((size.width() * template.DBU_UM, size.height() * template.DBU_UM))
    assert set(lef_pins) == set(pins)
    for net, pieces in pins.items():
        drawn = sorted((layer, box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                       for layer, box in pieces)
        got = sorted(lef_pins[net])
        assert [piece[0] for piece in got] == [piece[0] for piece in drawn], net
        assert [piece[1:] for piece in got] == pytest.approx([piece[1:] for piece in drawn]), net


def test_committed_lef_matches(built, tmp_path):
    gds, _ = built
    with open(os.path.join(ROOT, "lef", "jl_rep_full_1.lef")) as handle:
        assert handle.read() == lef.write_lef(gds, "jl_rep_full_1")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lef.write_lef(str(tmp_path / "none.gds"), "jl_rep_full_1")
    assert lef.main(["--gds", str(tmp_path), "--out", str(tmp_path), "jl_rep_full_1"]) == 1


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "jl_rep_full_1.gds"
    path.write_bytes(b"not a layout at all")
    with pytest.raises(ValueError, match="can not be read"):
        lef.write_lef(str(path), "jl_rep_full_1")


def test_wrong_cell_name_fails(built):
    gds, _ = built
    with pytest.raises(ValueError, match="no cell"):
        lef.write_lef(gds, "jl_rep_none_1")


def test_truncated_lef_fails(built, tmp_path):
    gds, _ = built
    text = lef.write_lef(gds, "jl_rep_full_1")
    path = tmp_path / "cut.lef"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError, match="truncated"):
        lef.read_lef(str(path))


def test_garbled_lef_fails(built, tmp_path):
    gds, _ = built
    text = lef.write_lef(gds, "jl_rep_full_1").replace("RECT 0 1.79", "RECT zero 1.79")
    path = tmp_path / "bad.lef"
    path.write_text(text)
    with pytest.raises(ValueError, match="can not read"):
        lef.read_lef(str(path))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lef.read_lef(str(tmp_path / "none.lef"))
