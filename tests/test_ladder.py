"""Reference wire ladder tests"""
import os
import tomllib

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
    good.write_text("ohm_per_um = 0.5\nohm_per_um_wcs = 0.6\nground_ff_per_um = 0.1\nground_ff_per_um_wcs = 0.11\n"
                    "shield_ff_per_um = 0.12\nshield_ff_per_um_wcs = 0.13\npartner_ff_per_um = 0.11\n"
                    "partner_ff_per_um_wcs = 0.125\n")
    assert ladder.read_wire(str(good)).to_ground_ff_per_um == pytest.approx(0.22)
    assert ladder.read_wire(str(good)).ohm_per_um == 0.5
    assert ladder.read_wire(str(good), "wcs").ohm_per_um == 0.6
    assert ladder.read_wire(str(good), "wcs").partner_ff_per_um == 0.11
    worst = ladder.read_wire(str(good), "typ", "wcs")
    assert (worst.ohm_per_um, worst.ground_ff_per_um, worst.shield_ff_per_um, worst.partner_ff_per_um) == \
        (0.5, 0.11, 0.13, 0.125)
    assert worst.source.endswith("(res typ, cap wcs)")
    with pytest.raises(ladder.LadderError, match="no resistance figure for res 'bcs'"):
        ladder.read_wire(str(good), "bcs")
    with pytest.raises(ladder.LadderError, match="no capacitance figures for cap 'bcs'"):
        ladder.read_wire(str(good), "wcs", "bcs")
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
    wide = ladder.read_wire(path, res="wcs", spacing="wide")
    print(f"wide {wide}")
    assert wide.ohm_per_um == 0.515
    assert (wide.ground_ff_per_um, wide.shield_ff_per_um, wide.partner_ff_per_um) == (0.0238158, 0.0720469, 0.0720469)
    assert wide.source.endswith("(res wcs, cap typ, wide)")
    worst = ladder.read_wire(path, res="wcs", cap="wcs", spacing="wide")
    print(f"wide at wcs {worst}")
    assert (worst.ground_ff_per_um, worst.shield_ff_per_um, worst.partner_ff_per_um) == (0.0270677, 0.079549, 0.079549)
    assert worst.source.endswith("(res wcs, cap wcs, wide)")


@pytest.mark.parametrize("case, cap, spacing, message", [
    ("wire_no_wide.toml", "typ", "wide", r"wire_no_wide.toml: no table \[wide\]"),
    ("wire_wide_short.toml", "typ", "wide", r"wire_wide_short.toml \[wide\]: no shield_ff_per_um$"),
    ("wire_wide_garbled.toml", "typ", "wide",
     r"wire_wide_garbled.toml \[wide\]: partner_ff_per_um = '0.07z0469' is not"),
    ("wire_wide.toml", "typ", "narrow", "wire_wide.toml: no figures for spacing 'narrow'"),
    ("wire_no_wcs_cap.toml", "wcs", "min", "wire_no_wcs_cap.toml: no ground_ff_per_um_wcs; run make wire again"),
    ("wire_no_wcs_cap.toml", "typ", "min", "wire_no_wcs_cap.toml: no ground_ff_per_um_wcs; run make wire again"),
    ("wire_wide_no_wcs_cap.toml", "wcs", "wide",
     r"wire_wide_no_wcs_cap.toml \[wide\]: no partner_ff_per_um_wcs; run make wire again"),
    ("wire_wide.toml", "max", "min", "wire_wide.toml: no capacitance figures for cap 'max'"),
    ("wire_wide.toml", "", "wide", "wire_wide.toml: no capacitance figures for cap ''"),
])
def test_wide_wire_file_fails(case, cap, spacing, message):
    print(f"read {case} with cap '{cap}' at spacing {spacing}")
    with pytest.raises(ladder.LadderError, match=message):
        ladder.read_wire(os.path.join(CASES, case), cap=cap, spacing=spacing)


@pytest.mark.parametrize("spacing, table", [("min", None), ("wide", "wide")])
def test_wcs_ladder_heavier_by_the_file_ratio(spacing, table):
    print(f"2 mm ladders at typ and wcs capacitance, spacing {spacing}, against the ratios of wire_wide.toml")
    path = os.path.join(CASES, "wire_wide.toml")
    with open(path, "rb") as handle:
        figures = tomllib.load(handle)
    if table is not None:
        figures = figures[table]
    sums = {}
    for cap in ("typ", "wcs"):
        sums[cap] = ladder.totals(ladder.pair_subckt("w", ladder.read_wire(path, cap=cap, spacing=spacing), 2000))
    ground_ratio = (figures["ground_ff_per_um_wcs"] + figures["shield_ff_per_um_wcs"]) / \
        (figures["ground_ff_per_um"] + figures["shield_ff_per_um"])
    coupling_ratio = figures["partner_ff_per_um_wcs"] / figures["partner_ff_per_um"]
    print(f"  to VSS {sums['typ'][1] * 1e15:.2f} fF and {sums['wcs'][1] * 1e15:.2f} fF, file ratio {ground_ratio:.5f}")
    print(f"  coupling {sums['typ'][2] * 1e15:.2f} fF and {sums['wcs'][2] * 1e15:.2f} fF, "
          f"file ratio {coupling_ratio:.5f}")
    assert ground_ratio > 1.05 and coupling_ratio > 1.05
    assert sums["wcs"][1] / sums["typ"][1] == pytest.approx(ground_ratio, rel=1e-5)
    assert sums["wcs"][2] / sums["typ"][2] == pytest.approx(coupling_ratio, rel=1e-5)
    assert sums["wcs"][0] == sums["typ"][0]
