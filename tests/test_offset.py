import os

import pytest

from jibeline import corners
from jibeline.bench import link, offset

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.mark.parametrize("name, planted", [("pos", 7.3), ("neg", -12.6)])
def test_search_finds_a_planted_offset(name, planted, tmp_path):
    print(f"the bench deck on an ideal front end with {planted} mV planted in its true input, at ss 125 C")
    corner = corners.corner("slow_1p08V_125C")
    netlist = os.path.join(CASES, f"offset_standin_{name}.spice")
    found = offset.run(netlist, corner, corner.temp, None, str(tmp_path), deck=os.path.join(ROOT, offset.DECK))
    print(f"  found {found:.3f} mV")
    assert found == pytest.approx(planted, abs=0.25)


@pytest.mark.parametrize("name", ["wide", "twice"])
def test_no_single_crossing_fails(name, tmp_path):
    print(f"offset_standin_{name}: an output that never changes sign in the sweep, or changes it three times, "
          "gives no offset")
    corner = corners.corner("slow_1p08V_125C")
    netlist = os.path.join(CASES, f"offset_standin_{name}.spice")
    with pytest.raises(offset.OffsetError, match="0 values|ngspice reported 'error'"):
        offset.run(netlist, corner, corner.temp, None, str(tmp_path), deck=os.path.join(ROOT, offset.DECK))


def test_missing_netlist_fails(tmp_path):
    print("a run whose cell is missing stops ngspice and gives no offset")
    corner = corners.corner("slow_1p08V_125C")
    with pytest.raises(offset.OffsetError):
        offset.run(str(tmp_path / "none.spice"), corner, corner.temp, None, str(tmp_path),
                   deck=os.path.join(ROOT, offset.DECK))


@pytest.mark.parametrize("output, message", [
    ("", "0 values"),
    ("low_mv = 1.2\nlow_mv = 1.3\n", "2 values"),
    ("low_mv = 1.2.3\n", "not a number"),
    ("low_mv = nan\n", "not finite"),
    ("low_mv = \n", "0 values"),
])
def test_garbled_or_missing_output_fails(output, message):
    print(f"ngspice output {output!r} gives no offset")
    with pytest.raises(offset.OffsetError, match=message):
        offset.parse(output, "test.log")


def test_output_read():
    assert offset.parse("Note: x\nlow_mv = -2.441410e-01\n", "test.log") == pytest.approx(-0.244141)


def test_spread_by_hand():
    print("offsets of -2, 0 and 2 mV: mean 0, sigma 2, mean plus and minus three sigma 6 mV")
    found = offset.spread([-2.0, 0.0, 2.0])
    assert found["mean_mv"] == pytest.approx(0)
    assert found["sigma_mv"] == pytest.approx(2)
    assert (found["low_mv"], found["high_mv"]) == (pytest.approx(-6), pytest.approx(6))
    with pytest.raises(offset.OffsetError):
        offset.spread([1.0])


def test_deck_takes_the_given_models(tmp_path):
    print("the deck's own .lib lines go, the given header and netlist follow its title")
    lines = offset.deck_lines("cells.spice", [".temp 85"], deck=os.path.join(ROOT, offset.DECK))
    assert lines[0].startswith("* offset")
    assert lines[1] == ".temp 85" and lines[2].endswith('cells.spice"')
    assert not any(line.lower().startswith(".lib") for line in lines)
    print("  and ngspice runs on one thread, so runs side by side share the cores")
    assert lines[lines.index(".control") + 1:].count("set num_threads=1") == 1
    with pytest.raises(offset.OffsetError, match="missing"):
        offset.deck_lines("cells.spice", [], deck=str(tmp_path / "none.sp"))


def test_mismatch_sections_only_with_a_seed():
    corner = corners.corner("slow_1p08V_125C")
    plain = offset.header_lines(corner, 125, None)
    drawn = offset.header_lines(corner, 125, 7)
    assert not any("_mismatch" in line for line in plain) and ".option seed=1" in plain
    assert any(line.endswith("mos_ss_mismatch") for line in drawn) and ".option seed=7" in drawn


def test_source_search_on_a_divider():
    print("pins that see 0.45 of the source plus a standing 0.2 V: 10.8 mV at the pins needs 24 mV, "
          "and the search aims half its tolerance past the target")
    source, reached = link.search_source(10.8e-3, lambda value: 0.2 + 0.45 * value)
    print(f"  source {1e3 * source:.4f} mV, pins {1e3 * reached:.4f} mV")
    assert source == pytest.approx((10.8e-3 + link.PIN_TOLERANCE_V / 2) / 0.45, rel=1e-3)
    assert 10.8e-3 <= reached <= 10.8e-3 + link.PIN_TOLERANCE_V


@pytest.mark.parametrize("target", [10.8e-3, -10.8e-3])
def test_source_search_on_a_bent_divider_in_each_sense(target):
    print(f"pins that take less of a larger source, {1e3 * target:+.1f} mV; the pins never see less than the target")
    source, reached = link.search_source(target, lambda value: 0.45 * value - 2.0 * value * abs(value))
    assert abs(target) <= abs(reached) <= abs(target) + link.PIN_TOLERANCE_V
    assert reached * target > 0
    assert abs(source) > abs(target) / 0.45


def test_source_search_that_can_not_reach_fails():
    print("pins that move the other way, or never far enough, stop the search")
    with pytest.raises(link.LinkError, match="moved the pins"):
        link.search_source(10e-3, lambda value: -0.5 * value)
    with pytest.raises(link.LinkError, match="within"):
        link.search_source(10e-3, lambda value: min(0.5 * value, 4e-3), steps=3)
    with pytest.raises(link.LinkError, match="needs no source"):
        link.search_source(0.0, lambda value: value)


def test_pin_difference_by_hand(tmp_path):
    print("a resistive stand-in: 0.4 V through 2 kohm and a 2 mm line of 0.05 ohm/um on each side into 3.9 kohm, "
          "so the pins see 3.9 / (2 + 0.1 + 3.9 + 0.1 + 2) of the series source")
    from jibeline.bench import ladder
    corner = corners.corner("typ_1p20V_25C")
    header = link.own_header(corner, corner.temp, str(tmp_path))
    netlist = os.path.join(CASES, "pin_standin.spice")
    wire = ladder.Wire(0.05, 0.1, 0.1, 0.1)
    share = 3.9 / (2 + 0.1 + 3.9 + 0.1 + 2)
    found = {}
    for source in (0.0, 0.02):
        chosen = link.Link("low", "jl_rep_low_1", True, offset_v=source)
        found[source] = link.pin_difference(chosen, wire, 2000, 0.5, corner.vdd, header, netlist, str(tmp_path),
                                            f"pin_{source:g}")
    print(f"  {1e3 * found[0.0]:.3f} mV with none, {1e3 * (found[0.02] - found[0.0]):.3f} mV moved by 20 mV")
    assert found[0.0] == pytest.approx(0.4 * share, rel=1e-4)
    assert found[0.02] - found[0.0] == pytest.approx(0.02 * share, rel=1e-4)


def test_offset_sources_in_the_link_deck():
    print("every cell after the driver takes the source in series with its true input")
    from jibeline.bench import ladder
    chosen = link.Link("low", "jl_rep_low_1", True, offset_v=0.0123)
    lines = link.deck(chosen, ladder.Wire(0.5, 0.1, 0.1, 0.1), 100, [1, 0], 1e-9, 1.2, "h", "n", "w.txt", 2e-9)
    sources = [line for line in lines if line.startswith("voff")]
    assert sources == [f"voff{k} o{k} {'s' if k == 0 else 'f'}{k}p 0.0123" for k in range(link.SEGMENTS + 1)]
    assert not any(line.startswith("voff") for line in link.deck(link.LOW, ladder.Wire(0.5, 0.1, 0.1, 0.1), 100,
                                                                      [1, 0], 1e-9, 1.2, "h", "n", "w.txt", 2e-9))
    cells = [line for line in lines if line.startswith("x1 ")]
    assert cells[0].startswith("x1 o1 f1n ")
