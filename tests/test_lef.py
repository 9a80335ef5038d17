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


def test_committed_lef_matches(each_cell):
    name, gds, _ = each_cell
    with open(os.path.join(ROOT, "lef", f"{name}.lef")) as handle:
        assert handle.read() == lef.write_lef(gds, name)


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


# Hand calculation of the antenna areas of jl_rep_full_1 (eight fingers per device,
# NMOS 4 um and PMOS 8 um wide, all 0.13 um long):
# - A and A_N each drive one inverter's gates: (4 + 8) um * 0.13 um = 1.56 um2.
# - Z and Z_N each touch one inverter's drains. With eight fingers, the four inner
#   source/drain strips of odd index are drains; each is the gate pitch 0.51 um less
#   the gate length 0.13 um, so 0.38 um long, and one finger wide: 4 um / 8 = 0.5 um
#   for the NMOS and 8 um / 8 = 1.0 um for the PMOS. 4 * 0.38 um * (0.5 + 1.0) um = 2.28 um2.
HAND_GATE = 1.56
HAND_DRAIN = 2.28


def _antenna_values(text):
    """Antenna lines of each pin of one LEF text: {net: {keyword: value}}."""
    values = {}
    net = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            net = words[1]
            values[net] = {}
        elif words[:1] == ["END"] and words[1:] == [net]:
            net = None
        elif net and words and words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            assert words[2:] == ["LAYER", "Metal2", ";"], line
            values[net][words[0]] = float(words[1])
    return values


def _check_hand(text):
    values = _antenna_values(text)
    for net in ("A", "A_N"):
        assert values[net] == {"ANTENNAGATEAREA": pytest.approx(HAND_GATE, rel=0.01)}, net
    for net in ("Z", "Z_N"):
        assert values[net] == {"ANTENNADIFFAREA": pytest.approx(HAND_DRAIN, rel=0.01)}, net
    for net in ("VBN", "VDD", "VSS"):
        assert values[net] == {}, net


def test_antenna_areas_match_hand_calculation(built):
    gds, _ = built
    areas = lef.antennas(gds, "jl_rep_full_1")
    for net in ("A", "A_N"):
        assert areas[net] == pytest.approx((HAND_GATE, 0.0), rel=0.01)
    for net in ("Z", "Z_N"):
        assert areas[net] == pytest.approx((0.0, HAND_DRAIN), rel=0.01)
    _check_hand(lef.write_lef(gds, "jl_rep_full_1"))


def _double_gate(text):
    return text.replace("ANTENNAGATEAREA 1.56", "ANTENNAGATEAREA 3.12")


def _halve_drain(text):
    return text.replace("ANTENNADIFFAREA 2.28", "ANTENNADIFFAREA 1.14")


def _swap_sides(text):
    text = text.replace("ANTENNAGATEAREA", "SWAP").replace("ANTENNADIFFAREA", "ANTENNAGATEAREA")
    return text.replace("SWAP", "ANTENNADIFFAREA")


@pytest.mark.parametrize("spoil", [_double_gate, _halve_drain, _swap_sides])
def test_hand_check_catches_a_factor_of_two_and_a_swap(built, spoil):
    gds, _ = built
    text = lef.write_lef(gds, "jl_rep_full_1")
    spoilt = spoil(text)
    assert spoilt != text
    with pytest.raises(AssertionError):
        _check_hand(spoilt)


def test_antennas_of_missing_or_garbled_layout_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="is missing"):
        lef.antennas(str(tmp_path / "none.gds"), "jl_rep_full_1")
    path = tmp_path / "jl_rep_full_1.gds"
    path.write_bytes(b"not a layout at all")
    with pytest.raises(ValueError, match="can not be read"):
        lef.antennas(str(path), "jl_rep_full_1")


def test_input_without_gate_fails(built, tmp_path):
    import klayout.db as db

    from jibeline.layers import CONT

    # Take every contact away, so no pin reaches a gate or a drain
    gds, _ = built
    layout = db.Layout()
    layout.read(gds)
    layout.clear_layer(layout.layer(*CONT))
    path = tmp_path / "jl_rep_full_1.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match="input A reaches no gate"):
        lef.write_lef(str(path), "jl_rep_full_1")


def test_output_without_drain_fails():
    pieces = [("Metal2", None)]
    with pytest.raises(ValueError, match="output Z touches no drain"):
        lef._antenna_lines("Z", "OUTPUT", pieces, {"Z": (0.0, 0.0)})
    with pytest.raises(ValueError, match="not one net"):
        lef._antenna_lines("Z", "OUTPUT", pieces, {"A,Z": (1.56, 2.28)})


# Hand calculation of the antenna areas of jl_rep_low_1 (all devices 0.13 um long):
# - A drives the first input pair of the true line's amplifier (PMOS 6 um, NMOS 3 um) and
#   the second input pair of the complement line's (the same sizes), so 18 um * 0.13 um =
#   2.34 um2. A_N drives the other two pairs, the same area.
# - Z touches the drains of its line's two drops, one PCell each of 148 fingers. The 74
#   strips of odd index are drains, all inner, each 0.38 um long: 74 * 0.38 um * (0.5 +
#   1.0) um = 42.18 um2.
LOW_HAND_GATE = 2.34
LOW_HAND_DRAIN = 42.18


@pytest.fixture(scope="module")
def low_gds(tmp_path_factory):
    from jibeline import build

    return build.build_cell("jl_rep_low_1", str(tmp_path_factory.mktemp("low")))


def test_low_antenna_areas_match_hand_calculation(low_gds):
    areas = lef.antennas(low_gds, "jl_rep_low_1")
    for net in ("A", "A_N"):
        print(f"{net}: {areas[net][0]:.3f} um2 of gate against {LOW_HAND_GATE} in the hand calculation")
        assert areas[net] == pytest.approx((LOW_HAND_GATE, 0.0), rel=0.01)
    for net in ("Z", "Z_N"):
        print(f"{net}: {areas[net][1]:.3f} um2 of drain against {LOW_HAND_DRAIN} in the hand calculation")
        assert areas[net] == pytest.approx((0.0, LOW_HAND_DRAIN), rel=0.01)
