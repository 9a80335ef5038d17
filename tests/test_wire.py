"""Reference wire tests"""
import os
import tomllib

import pytest

from jibeline import kit, template
from jibeline.bench import ladder, wire

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PLATFORM_RULES = ("IHP_rcx_patterns.rules",)
FACTOR = 1.6
TABLE_FACTOR = 1.35
SHEET_FACTOR = 1.002
# Tolerance between the two wcs methods, well inside the 10% that the wcs factors add
WCS_FACTOR = 1.03
THREE = ("R", "C to ground and shield", "C to partner")
SAMPLE_MAGIC = {"ohm_per_um": 0.44, "ohm_per_um_wcs": 0.515, "ground_ff_per_um": 0.0025, "ground_ff_per_um_wcs": 0.0028,
                "shield_ff_per_um": 0.231, "shield_ff_per_um_wcs": 0.2541, "partner_ff_per_um": 0.231,
                "partner_ff_per_um_wcs": 0.2541}
SAMPLE_RATIOS = {"ground_ff_per_um": 1.12, "shield_ff_per_um": 1.1, "partner_ff_per_um": 1.1}
SAMPLE_HAND = {"ohm_per_um": 0.515, "ground_ff_per_um": 0.014, "shield_ff_per_um": 0.0933,
               "partner_ff_per_um": 0.0933}
SAMPLE_RCX = {"distance_um": 0.21, "coupling_ff_per_um": 0.117766, "fringe_ff_per_um": 0.0160253}


@pytest.fixture(scope="session")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wire")
    print(f"run python -m jibeline.bench.wire --out {folder}")
    assert wire.main(["--out", str(folder)]) == 0
    return str(folder / "m5_pair.toml")


@pytest.fixture(scope="session")
def table(written):
    with open(written, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="session")
def hand():
    return wire.hand_estimate()


@pytest.fixture(scope="session")
def openrcx():
    return wire.rcx_table(wire.platform_file(template.KIT, *PLATFORM_RULES))


def three_figures(figures):
    return {"R": figures["ohm_per_um"],
            "C to ground and shield": figures["ground_ff_per_um"] + figures["shield_ff_per_um"],
            "C to partner": figures["partner_ff_per_um"]}


def compare(name, value, reference, factor=FACTOR):
    ratio = value / reference
    print(f"{name}: {value:.4g} against {reference:.4g}, ratio {ratio:.3f}, allowed factor {factor}")
    assert wire.within_factor(value, reference, factor), f"{name} is {ratio:.2f} times the reference"


def tech_value(start, variant):
    """The number after the words start on the one line of a variant of the kit's Magic extraction styles."""
    path = os.path.join(kit.kit_root(), "libs.tech", "magic", "ihp-sg13g2-extract.tech")
    active = set()
    values = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["variants"]:
                active = set("".join(words[1:]).split(","))
            elif words[:len(start)] == start and (variant in active or "*" in active):
                values.append(float(words[len(start)]))
    assert len(values) == 1, f"{path} gives {len(values)} lines '{' '.join(start)}' for variant {variant}"
    return values[0]


def tech_sheet(variant):
    """Metal5 sheet resistance (ohm/sq) of one variant of the kit's Magic extraction styles."""
    return tech_value(["resist", "(allm5)/metal5"], variant) / 1000


def tech_ratio(keyword):
    """A Metal5 capacitance coefficient of the hrhc variant over the typical one."""
    start = [keyword, "allm5", "metal5"]
    return tech_value(start, "(hrhc)") / tech_value(start, "()")


def line_load_ff(path, res, cap, length_um=wire.COMPARE_UM):
    """One line's capacitance summed from the pair ladder's capacitors, the partner switching the other way."""
    pair = ladder.read_wire(path, res=res, cap=cap)
    _, ground, coupling = ladder.totals(ladder.pair_subckt("pair", pair, length_um))
    return 1e15 * (ground / 2 + 2 * coupling)


def test_geometry_from_lef():
    shape = wire.geometry()
    print(f"Metal5 {shape}")
    assert shape == {"width_um": 0.2, "space_um": 0.21, "thickness_um": 0.45, "sheet_ohm": 0.103}


def test_hand_resistance_is_sheet_over_width(hand):
    print(f"hand R {hand['ohm_per_um']:.4f} ohm/um")
    assert hand["ohm_per_um"] == pytest.approx(0.103 / 0.2)


def test_resistance_is_sheet_over_width(table):
    shape = wire.geometry()
    for corner, key in (("typical", "ohm_per_um"), ("wcs", "ohm_per_um_wcs")):
        variant = wire.STYLES[corner][len("ngspice"):]
        sheet = tech_sheet(variant)
        print(f"{corner}: Magic's Metal5 sheet in variant {variant} is {sheet} ohm/sq")
        compare(f"extracted {corner} R", table["magic"][key], sheet / shape["width_um"], SHEET_FACTOR)
    print(f"the LEF sheet {shape['sheet_ohm']} ohm/sq should be the high-resistance one")
    assert tech_sheet("(hrhc)") == shape["sheet_ohm"] != tech_sheet("()")


def test_wcs_resistance_above_typical(table):
    print(f"R typical {table['ohm_per_um']:.4g}, wcs {table['ohm_per_um_wcs']:.4g} ohm/um")
    assert table["ohm_per_um_wcs"] > table["ohm_per_um"]
    for key in ("ohm_per_um", "ohm_per_um_wcs"):
        compare(f"{key} against hand R", table[key], table["hand"]["ohm_per_um"])


def test_ladder_takes_magic_r_and_openrcx_c(table):
    top = {key: value for key, value in table.items() if not isinstance(value, dict)}
    print(f"top level {top}")
    assert set(top) == set(wire.LADDER) | {"resistance_source", "capacitance_source"}
    assert (top["resistance_source"], top["capacitance_source"]) == ("magic", "openrcx")
    assert top["ohm_per_um"] == table["magic"]["ohm_per_um"]
    assert top["ohm_per_um_wcs"] == table["magic"]["ohm_per_um_wcs"]
    assert top["ground_ff_per_um"] == pytest.approx(2 * table["openrcx"]["fringe_ff_per_um"], rel=1e-5)
    assert top["shield_ff_per_um"] == top["partner_ff_per_um"] == table["openrcx"]["coupling_ff_per_um"]


def test_wcs_capacitance_is_openrcx_times_magic_ratio(table):
    for key in wire.CAPACITANCES:
        magic = table["magic"][f"{key}_wcs"] / table["magic"][key]
        print(f"{key}: Magic hrhc over typical {magic:.5f}, written {table['magic_wcs_ratio'][key]}")
        assert table["magic_wcs_ratio"][key] == pytest.approx(magic, rel=1e-5)
        for part in (table, table["wide"]):
            assert part[f"{key}_wcs"] == pytest.approx(part[key] * magic, rel=1e-5)


def test_wcs_capacitance_above_typical(table):
    for part, name in ((table, "top level"), (table["wide"], "[wide]"), (table["magic"], "[magic]")):
        for key in wire.CAPACITANCES:
            print(f"{name} {key}: typical {part[key]:.5g}, wcs {part[key + '_wcs']:.5g}")
            assert part[f"{key}_wcs"] > part[key]
    for key in wire.CAPACITANCES:
        print(f"[openrcx_max] {key} {table['openrcx_max'][key]:.5g} against typical {table[key]:.5g}")
        assert table["openrcx_max"][key] > table[key]


def test_magic_wcs_ratios_against_the_tech(table):
    ratios = table["magic_wcs_ratio"]
    sidewall, area, perimeter = (tech_ratio(keyword) for keyword in
                                 ("defaultsidewall", "defaultareacap", "defaultperimeter"))
    fringe = wire.rule_ratios(wire.kit_rules("max"), wire.kit_rules("nom"))["fringe_ff_per_um"]
    print(f"tech hrhc over typical: sidewall {sidewall:.5f}, area {area:.5f}, perimeter {perimeter:.5f}; "
          f"kit max over nom fringe {fringe:.5f}; extracted {ratios}")
    assert sidewall == pytest.approx(58.661 / 53.129)
    for key in ("shield_ff_per_um", "partner_ff_per_um"):
        assert ratios[key] == pytest.approx(sidewall, rel=1e-4)

    # Magic's ground on a line between neighbours is the area term and a shielded fringe's residue
    print("the ground ratio lies above the area and perimeter ratios and near the kit's max over nom fringe")
    assert ratios["ground_ff_per_um"] > max(area, perimeter)
    assert ratios["ground_ff_per_um"] == pytest.approx(fringe, rel=0.01)


def test_wcs_methods_agree_on_two_millimetres(written, table):
    second = table["openrcx_max"]
    print(f"second method {second}")
    assert second["length_um"] == wire.COMPARE_UM == 2000.0
    assert second["line_ff"] == pytest.approx(wire.per_line_load(second) * 2000.0, rel=1e-5)
    loads = {cap: line_load_ff(written, "wcs", cap) for cap in ("typ", "wcs")}
    compare("2 mm ladder at wcs against the kit's max over nom", loads["wcs"], second["line_ff"], WCS_FACTOR)
    print(f"2 mm ladder at typical {loads['typ']:.1f} fF must fall outside, so the tolerance sees a missing factor")
    assert not wire.within_factor(loads["typ"], second["line_ff"], WCS_FACTOR)


@pytest.mark.parametrize("figure", THREE)
def test_ladder_to_hand(table, figure):
    compare(f"ladder {figure}", three_figures(table)[figure], three_figures(table["hand"])[figure])


@pytest.mark.parametrize("figure", [
    pytest.param("C to ground and shield", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="Magic gives 0.2335 fF/um (ground 0.0025 plus shield 0.231), 2.2 times the hand estimate's 0.107")),
    pytest.param("C to partner", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="Magic gives 0.231 fF/um, 2.48 times the hand estimate's 0.0933")),
])
def test_magic_capacitance_to_hand(table, figure):
    compare(f"Magic {figure}", three_figures(table["magic"])[figure], three_figures(table["hand"])[figure])


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "Magic's coupling is 0.231 fF/um, 1.96 times OpenRCX's 0.1178 at 0.21 um"))
def test_magic_coupling_to_openrcx(table):
    compare("Magic coupling against OpenRCX", table["magic"]["partner_ff_per_um"],
            table["openrcx"]["coupling_ff_per_um"])


def test_hand_coupling_to_openrcx(hand, openrcx):
    compare("hand coupling against OpenRCX", hand["partner_ff_per_um"], openrcx["coupling_ff_per_um"], TABLE_FACTOR)


@pytest.mark.parametrize("value, inside", [
    (1.59, True), (1.61, False), (1 / 1.59, True), (1 / 1.61, False), (1.6, True), (1 / 1.6, True)])
def test_within_factor_edges(value, inside):
    print(f"{2 * value:.5g} against 2 within a factor of {FACTOR}: expect {inside}")
    assert wire.within_factor(2 * value, 2.0, FACTOR) is inside


@pytest.mark.parametrize("value, reference, factor", [(0.0, 1.0, FACTOR), (1.0, -1.0, FACTOR),
                                                      (float("nan"), 1.0, FACTOR), (1.0, 1.0, 0.5)])
def test_within_factor_refuses(value, reference, factor):
    print(f"judge {value} against {reference} with factor {factor}")
    with pytest.raises(ValueError):
        wire.within_factor(value, reference, factor)


def test_hand_estimate_at_minimum_unchanged(hand):
    print(f"hand coupling {hand['partner_ff_per_um']:.6g}, ground {hand['ground_ff_per_um']:.6g} fF/um")
    assert wire.hand_estimate(space_um=0.21) == hand
    assert hand["partner_ff_per_um"] == pytest.approx(0.0932526, rel=1e-5)
    assert hand["ground_ff_per_um"] == pytest.approx(0.0139994, rel=1e-5)


def test_wide_split_by_hand():
    # The OpenRCX row at 0.42 um gives coupling 0 and fringe 0.0840 fF/um, so 0.0840 an edge in all.
    # The hand coupling is eps0 * 4.1 * (0.45/0.42 + 2/pi * ln(1 + 0.2/0.42)) = 0.0363 * 1.3194 = 0.0479.
    # The hand ground is Sakurai's 0.0770 for the 2.06 um group times the share asin(0.62/1.03)/pi = 0.2056,
    # which is 0.01583, or 0.0079 an edge. The neighbour takes 0.0840 * 0.0479 / 0.0558 = 0.0721 and the
    # ground 2 * 0.0840 * 0.0079 / 0.0558 = 0.0238.
    hand = wire.hand_estimate(space_um=0.42)
    print(f"hand at 0.42 um: coupling {hand['partner_ff_per_um']:.5g}, ground {hand['ground_ff_per_um']:.5g} fF/um")
    assert hand["partner_ff_per_um"] == pytest.approx(0.0479, rel=1e-3)
    assert hand["ground_ff_per_um"] == pytest.approx(0.01583, rel=1e-3)
    rules = wire.platform_file(template.KIT, *PLATFORM_RULES)
    wide = wire.spaced_figures(0.42, SAMPLE_MAGIC, rules)
    print(f"wide figures {wide}, load {wire.per_line_load(wide):.4f} pF/mm")
    assert wide["shield_ff_per_um"] == wide["partner_ff_per_um"] == pytest.approx(0.0721, rel=2e-3)
    assert wide["ground_ff_per_um"] == pytest.approx(0.0238, rel=2e-3)
    assert (wide["ohm_per_um"], wide["ohm_per_um_wcs"]) == (0.44, 0.515)
    for key, ratio in SAMPLE_RATIOS.items():
        assert wide[f"{key}_wcs"] == pytest.approx(wide[key] * ratio, rel=1e-9)


def test_wcs_ratios_of_sample():
    print(f"Magic sample ratios {wire.wcs_ratios(SAMPLE_MAGIC)}")
    assert wire.wcs_ratios(SAMPLE_MAGIC) == pytest.approx(SAMPLE_RATIOS, rel=1e-9)
    just_above = dict(SAMPLE_MAGIC, ground_ff_per_um_wcs=0.0025 * (1 + 1e-9))
    assert wire.wcs_ratios(just_above)["ground_ff_per_um"] == pytest.approx(1 + 1e-9, rel=1e-12)


@pytest.mark.parametrize("key, value, message", [
    ("ground_ff_per_um_wcs", 0.0025, "ground_ff_per_um at wcs, 0.0025, is not above the typical 0.0025"),
    ("shield_ff_per_um_wcs", 0.2309, "shield_ff_per_um at wcs, 0.2309, is not above the typical 0.231"),
    ("partner_ff_per_um", 0.2542, "partner_ff_per_um at wcs, 0.2541, is not above the typical 0.2542"),
    ("partner_ff_per_um_wcs", None, "partner_ff_per_um is 0.231 typical and None at wcs"),
    ("ground_ff_per_um_wcs", "0.0028", "ground_ff_per_um is 0.0025 typical and '0.0028' at wcs"),
    ("shield_ff_per_um", float("nan"), "shield_ff_per_um is nan typical"),
])
def test_wcs_ratios_refuse(key, value, message):
    print(f"take the wcs ratios with Magic's {key} = {value!r}")
    magic = dict(SAMPLE_MAGIC, **{key: value})
    if value is None:
        del magic[key]
    with pytest.raises(wire.WireError, match=message):
        wire.wcs_ratios(magic)


def test_rule_ratios_from_the_kit():
    # Metal 5 OVER 0, width 0.2, distance 0.21: coupling 0.000515248 max and 0.000466658 nom,
    # fringe 1.72775e-06 max and 1.52922e-06 nom, so 1.10412 and 1.12982
    ratios = wire.rule_ratios(wire.kit_rules("max"), wire.kit_rules("nom"))
    print(f"kit max over nom {ratios}")
    assert ratios["coupling_ff_per_um"] == pytest.approx(0.000515248 / 0.000466658, rel=1e-9)
    assert ratios["fringe_ff_per_um"] == pytest.approx(1.72775e-06 / 1.52922e-06, rel=1e-9)


def test_max_figures_by_hand():
    # Ground 2 * 0.0160253 * 1.2 = 0.0384607, shield and partner 0.117766 * 1.1 = 0.129543,
    # one line on 2 mm 2000 * (0.0384607 + 3 * 0.129543) = 854.177 fF
    figures = wire.max_figures(SAMPLE_RCX, {"coupling_ff_per_um": 1.1, "fringe_ff_per_um": 1.2})
    print(f"second method on the sample row {figures}")
    assert figures["ground_ff_per_um"] == pytest.approx(0.0384607, rel=1e-6)
    assert figures["shield_ff_per_um"] == figures["partner_ff_per_um"] == pytest.approx(0.1295426, rel=1e-6)
    assert figures["line_ff"] == pytest.approx(854.177, rel=1e-6)
    assert (figures["coupling_ratio"], figures["fringe_ratio"], figures["length_um"]) == (1.1, 1.2, 2000.0)


@pytest.mark.parametrize("maximum, nominal, distance, message", [
    ("no_such.rules", "nom", 0.21, "is missing"),
    ("max", "no_such.rules", 0.21, "is missing"),
    ("rcx_garbled.rules", "nom", 0.21, "is not a number"),
    ("rcx_no_fringe.rules", "nom", 0.21, "fringe_ff_per_um is 0 in .*rcx_no_fringe.rules and 0.00152922 in "),
    ("max", "rcx_no_fringe.rules", 0.21, "fringe_ff_per_um is 0.00172775 in .* and 0 in .*rcx_no_fringe"),
    ("max", "nom", 2.52, "coupling_ff_per_um is 0 in .* and 0 in .* at 2.52 um"),
])
def test_rule_ratios_fail(maximum, nominal, distance, message):
    print(f"take max over nom from {maximum} and {nominal} at {distance} um")
    paths = [wire.kit_rules(name) if name in ("max", "nom") else os.path.join(CASES, name)
             for name in (maximum, nominal)]
    with pytest.raises(wire.WireError, match=message):
        wire.rule_ratios(*paths, distance=distance)


def test_spaced_figures_at_minimum_are_ladder_figures(openrcx):
    print("the pair at 0.21 um takes the OpenRCX row as it stands")
    rules = wire.platform_file(template.KIT, *PLATFORM_RULES)
    assert wire.spaced_figures(0.21, SAMPLE_MAGIC, rules) == wire.ladder_figures(SAMPLE_MAGIC, openrcx)
    assert wire.per_line_load(wire.ladder_figures(SAMPLE_MAGIC, openrcx)) == pytest.approx(0.385, rel=1e-3)

    # 0.0320506 * 1.12 + 3 * 0.117766 * 1.1 = 0.035897 + 0.388628 = 0.424525
    assert wire.per_line_load(wire.ladder_figures(SAMPLE_MAGIC, openrcx), "_wcs") == pytest.approx(0.424525, rel=1e-5)
    with pytest.raises(wire.WireError, match="below the Metal5 minimum"):
        wire.spaced_figures(0.2, SAMPLE_MAGIC, rules)


def test_rcx_platform_row(openrcx):
    print(f"OpenRCX Metal5 over substrate at 0.21 um: {openrcx}")
    assert openrcx["coupling_ff_per_um"] == pytest.approx(0.117766)
    assert openrcx["fringe_ff_per_um"] == pytest.approx(0.0160253)


@pytest.mark.parametrize("case, arguments, message", [
    ("rcx_garbled.rules", {}, "is not a number"),
    ("rcx_missing.rules", {}, "0 sections 'Metal 5 OVER 0'"),
    ("rcx_short.rules", {}, "expected 4 numbers"),
    ("rcx_missing.rules", {"over": 1, "width": 0.3}, "no table for width"),
    ("no_such.rules", {}, "is missing"),
])
def test_rcx_reader_fails(case, arguments, message):
    print(f"read {case} {arguments}")
    with pytest.raises(wire.WireError, match=message):
        wire.rcx_table(os.path.join(CASES, case), **arguments)


def test_rcx_missing_distance():
    print("ask the platform table for a distance it lacks")
    with pytest.raises(wire.WireError, match="no row at distance 0.3"):
        wire.rcx_table(wire.platform_file(template.KIT, *PLATFORM_RULES), distance=0.3)


@pytest.mark.parametrize("reader, case, message", [
    (wire.read_ext, "wire_garbled.ext", r"wire_garbled.ext:8: '258.7#1' is not a number"),
    (wire.read_res_ext, "wire_garbled.res.ext", r"wire_garbled.res.ext:4: '43.9l2' is not a number"),
    (wire.read_ext, "no_such.ext", "is missing"),
])
def test_extraction_parser_fails(reader, case, message):
    print(f"read {case}")
    with pytest.raises(wire.WireError, match=message):
        reader(os.path.join(CASES, case))


def test_wrong_kit(tmp_path):
    print("draw, extract and estimate for the kit 'nokit'")
    for call in (lambda: wire.extract(100, str(tmp_path), "nokit"), lambda: wire.hand_estimate("nokit"),
                 lambda: wire.draw(100, str(tmp_path), "nokit")):
        with pytest.raises(ValueError, match="unknown kit 'nokit'"):
            call()


def test_missing_magic(tmp_path, monkeypatch):
    print("extract with no magic on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(wire.WireError, match="magic is not on PATH"):
        wire.extract(100, str(tmp_path))


@pytest.mark.parametrize("corner, body, message", [
    ("typical", "kill -SEGV $$", "magic stopped with code"),
    ("typical", "echo reading", "did not reach the end"),
    ("typical", "echo WIRE EXTRACTED", r"extraction output .*m5_pair.ext is missing"),
    ("wcs", "printf 'style ngspice()\\nscale 1000 1 0.5\\nnode P 44 258.7 0 82 m5\\n' > m5_pair.ext; "
            "echo WIRE EXTRACTED", r"in style ngspice\(\), not ngspice\(hrhc\)"),
])
def test_broken_magic(tmp_path, monkeypatch, corner, body, message):
    print(f"extract {corner} with a stand-in magic that runs '{body}'")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "magic").write_text(f"#!/bin/sh\n{body}\n")
    (bin_folder / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(wire.WireError, match=message):
        wire.extract(100, str(tmp_path / "work"), corner=corner)


@pytest.mark.parametrize("part, key, value, message", [
    ("rcx", "coupling_ff_per_um", 0.0, "shield_ff_per_um = 0.0 is not a positive number"),
    ("rcx", "fringe_ff_per_um", float("nan"), "ground_ff_per_um = nan is not a positive number"),
    ("magic", "ohm_per_um_wcs", -0.5, "ohm_per_um_wcs = -0.5 is not a positive number"),
    ("magic", "ohm_per_um", "0.44", "ohm_per_um = '0.44' is not a positive number"),
    ("magic", "ground_ff_per_um_wcs", 0.0, "ground_ff_per_um is 0.0025 typical and 0.0 at wcs"),
])
def test_writer_refuses_non_positive(tmp_path, part, key, value, message):
    print(f"write the figures with {part} {key} = {value!r}")
    parts = {"magic": dict(SAMPLE_MAGIC), "rcx": dict(SAMPLE_RCX)}
    parts[part][key] = value
    path = tmp_path / "m5_pair.toml"
    with pytest.raises(wire.WireError, match=message):
        wire.write_figures(str(path), parts["magic"], SAMPLE_HAND, parts["rcx"])
    assert not path.exists()


def test_writer_output_reads_into_ladder(tmp_path):
    print("write sample figures and read them with the ladder's reader")
    path = wire.write_figures(str(tmp_path / "m5_pair.toml"), SAMPLE_MAGIC, SAMPLE_HAND, SAMPLE_RCX)
    with open(path) as handle:
        print(handle.readline().strip())
    figures = ladder.read_wire(path)
    assert figures.ohm_per_um == 0.44
    assert figures.to_ground_ff_per_um == pytest.approx(2 * 0.0160253 + 0.117766)
    assert figures.partner_ff_per_um == 0.117766
    assert ladder.read_wire(path, "wcs").ohm_per_um == 0.515
    worst = ladder.read_wire(path, res="wcs", cap="wcs")
    print(f"at wcs {worst}")
    assert worst.ohm_per_um == 0.515
    assert worst.to_ground_ff_per_um == pytest.approx(2 * 0.0160253 * 1.12 + 0.117766 * 1.1, rel=1e-5)
    assert worst.partner_ff_per_um == pytest.approx(0.117766 * 1.1, rel=1e-5)


def test_writer_wide_table_reads_into_ladder(tmp_path):
    print("write sample figures with a wide table and read both spacings")
    wide = {"space_um": 0.42, "ohm_per_um": 0.44, "ohm_per_um_wcs": 0.515, "ground_ff_per_um": 0.0238,
            "ground_ff_per_um_wcs": 0.0267, "shield_ff_per_um": 0.0721, "shield_ff_per_um_wcs": 0.0793,
            "partner_ff_per_um": 0.0721, "partner_ff_per_um_wcs": 0.0793}
    path = wire.write_figures(str(tmp_path / "m5_pair.toml"), SAMPLE_MAGIC, SAMPLE_HAND, SAMPLE_RCX, wide=wide)
    plain = wire.write_figures(str(tmp_path / "plain.toml"), SAMPLE_MAGIC, SAMPLE_HAND, SAMPLE_RCX)
    with open(path) as handle, open(plain) as reference:
        assert handle.read().startswith(reference.read())
    figures = ladder.read_wire(path, spacing="wide")
    assert (figures.ground_ff_per_um, figures.partner_ff_per_um) == (0.0238, 0.0721)
    with pytest.raises(wire.WireError, match="partner_ff_per_um = 0.0 is not a positive number"):
        wire.write_figures(str(tmp_path / "bad.toml"), SAMPLE_MAGIC, SAMPLE_HAND, SAMPLE_RCX,
                           wide=dict(wide, partner_ff_per_um=0.0))


def test_cli_writes_figures(table):
    print(f"command line output: magic {table['magic']['lengths_um']} um in {table['magic']['seconds']:.1f} s")
    assert table["magic"]["lengths_um"] == list(wire.LENGTHS_UM)
    assert table["magic"]["style"] == wire.STYLES["typical"] and table["magic"]["style_wcs"] == wire.STYLES["wcs"]
    assert set(table["hand"]) >= set(wire.FIGURES) and "coupling_ff_per_um" in table["openrcx"]
    assert set(table["magic"]) >= set(wire.LADDER)
    assert set(table["magic_wcs_ratio"]) == set(wire.CAPACITANCES)
    assert set(table["openrcx_max"]) == set(wire.CAPACITANCES) | {"coupling_ratio", "fringe_ratio", "distance_um",
                                                                 "length_um", "line_ff"}


def test_cli_writes_wide_figures(table):
    print(f"command line wide table {table['wide']}")
    assert set(table["wide"]) == set(wire.LADDER) | {"space_um"}
    assert table["wide"]["space_um"] == 0.42
    assert table["wide"]["ohm_per_um"] == table["ohm_per_um"]
    assert table["wide"]["partner_ff_per_um"] == pytest.approx(0.0721, rel=2e-3)
