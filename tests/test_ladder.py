"""Reference wire ladder tests"""
import os

import pytest

from jibeline.bench import ladder

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
WIRE = ladder.Wire(ohm_per_um=0.5, ground_ff_per_um=0.1, shield_ff_per_um=0.12, partner_ff_per_um=0.11)


def test_pair_ladder_totals():
    print("1 mm of pair: 20 sections, 500 ohm a line, ground and coupling in full")
    lines = ladder.pair_subckt("w", WIRE, 1000)
    assert sum(1 for line in lines if line.startswith("rp")) == 20
    resistance, ground, coupling = ladder.totals(lines)
    assert resistance == pytest.approx(2 * 500)
    assert ground * 1e15 == pytest.approx(2 * 220, rel=1e-6)
    assert coupling * 1e15 == pytest.approx(110, rel=1e-6)


def test_pair_ladder_couples_in_every_section():
    print("every node of the pair has its coupling capacitor")
    lines = ladder.pair_subckt("w", WIRE, 500)
    coupling = [line for line in lines if line.startswith("ccc")]
    assert len(coupling) == 11
    assert coupling[0].split()[1:3] == ["PA", "NA"]
    assert coupling[-1].split()[1:3] == ["PB", "NB"]


def test_single_line_takes_the_partner_as_a_shield():
    print("one line between shields: the partner's capacitance goes to VSS")
    resistance, ground, coupling = ladder.totals(ladder.single_subckt("w", WIRE, 2000))
    assert resistance == pytest.approx(1000)
    assert ground * 1e15 == pytest.approx(2000 * 0.33, rel=1e-6)
    assert coupling == 0


def test_length_off_the_section_grid_fails():
    print("a length that is no whole number of sections fails")
    with pytest.raises(ladder.LadderError, match="whole number"):
        ladder.pair_subckt("w", WIRE, 1010)
    with pytest.raises(ladder.LadderError, match="whole number"):
        ladder.sections(20)


def test_wire_file(tmp_path):
    print("wire figures: read, missing, garbled and not positive")
    good = tmp_path / "wire.toml"
    good.write_text("ohm_per_um = 0.5\nohm_per_um_wcs = 0.6\nground_ff_per_um = 0.1\nshield_ff_per_um = 0.12\n"
                    "partner_ff_per_um = 0.11\n")
    assert ladder.read_wire(str(good)).to_ground_ff_per_um == pytest.approx(0.22)
    assert ladder.read_wire(str(good)).ohm_per_um == 0.5
    assert ladder.read_wire(str(good), "wcs").ohm_per_um == 0.6
    with pytest.raises(ladder.LadderError, match="no resistance figure for res 'bcs'"):
        ladder.read_wire(str(good), "bcs")
    with pytest.raises(ladder.LadderError, match="missing"):
        ladder.read_wire(str(tmp_path / "none.toml"))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("ohm_per_um = = 0.5\n")
    with pytest.raises(ladder.LadderError, match="garbled.toml"):
        ladder.read_wire(str(garbled))
    short = tmp_path / "short.toml"
    short.write_text("ohm_per_um = 0.5\n")
    with pytest.raises(ladder.LadderError, match="no ohm_per_um_wcs"):
        ladder.read_wire(str(short))
    negative = tmp_path / "negative.toml"
    negative.write_text(good.read_text().replace("0.11", "-0.11"))
    with pytest.raises(ladder.LadderError, match="not a positive number"):
        ladder.read_wire(str(negative))


def test_wide_wire_file():
    print("wire figures at both spacings from one file")
    path = os.path.join(CASES, "wire_wide.toml")
    minimum = ladder.read_wire(path)
    assert ladder.read_wire(path, spacing="min") == minimum
    assert (minimum.ground_ff_per_um, minimum.partner_ff_per_um) == (0.0320506, 0.117766)
    wide = ladder.read_wire(path, "wcs", "wide")
    print(f"wide {wide}")
    assert wide.ohm_per_um == 0.515
    assert (wide.ground_ff_per_um, wide.shield_ff_per_um, wide.partner_ff_per_um) == (0.0238158, 0.0720469, 0.0720469)
    assert wide.source.endswith("(wcs, wide)")


@pytest.mark.parametrize("case, spacing, message", [
    ("wire_no_wide.toml", "wide", r"wire_no_wide.toml: no table \[wide\]"),
    ("wire_wide_short.toml", "wide", r"wire_wide_short.toml \[wide\]: no shield_ff_per_um"),
    ("wire_wide_garbled.toml", "wide", r"wire_wide_garbled.toml \[wide\]: partner_ff_per_um = '0.07z0469' is not"),
    ("wire_wide.toml", "narrow", "wire_wide.toml: no figures for spacing 'narrow'"),
])
def test_wide_wire_file_fails(case, spacing, message):
    print(f"read {case} at spacing {spacing}")
    with pytest.raises(ladder.LadderError, match=message):
        ladder.read_wire(os.path.join(CASES, case), spacing=spacing)
