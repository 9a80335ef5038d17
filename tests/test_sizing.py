"""Sizing study tests"""
import argparse
import math
import os
import re
import tomllib

import pytest

from jibeline import characterise, corners, measure
from jibeline.bench import ladder, link
from jibeline.study import sizing, sizingtables, stages

PS = 1e-12
NS = 1e-9
TT = "typ_1p20V_25C"
SS = "slow_1p08V_125C"
X1 = {"wn": "4u", "wp": "8u"}
X2 = {"wn": "8u", "wp": "16u"}
X4 = {"wn": "16u", "wp": "32u"}


def test_spice_numbers():
    print("value: scale suffixes and exponents parse, words and empty text fail")
    assert sizing.value("16u") == pytest.approx(16e-6, rel=1e-12)
    assert sizing.value("20k") == pytest.approx(20e3, rel=1e-12)
    assert sizing.value("10meg") == pytest.approx(10e6, rel=1e-12)
    assert sizing.value("10M") == pytest.approx(10e-3, rel=1e-12)
    assert sizing.value("0.5e-6") == pytest.approx(0.5e-6, rel=1e-12)
    for text in ("abc", "", "5x", "1e", "u"):
        with pytest.raises(sizing.SizingError, match="not a SPICE number"):
            sizing.value(text)


def test_spice_number_with_two_points_fails():
    print("value: a number with two decimal points, or a point alone, fails as a plan error")
    for text in ("1.2.3", "."):
        with pytest.raises(sizing.SizingError):
            sizing.value(text)


def test_committed_plan_loads():
    print("read_plan: the committed plan loads, every sweep on a known variant and grid")
    plan = sizing.read_plan()
    for sweep in plan["sweep"]:
        assert sweep["variant"] in plan["variant"]
        assert sweep["grid"] in plan["grid"]
    assert len({sweep["name"] for sweep in plan["sweep"]}) == len(plan["sweep"])


def plan_with(tmp_path, extra):
    # Append one sweep to the plan
    with open(sizing.PLAN) as handle:
        text = handle.read()
    path = tmp_path / "plan.toml"
    path.write_text(text + "\n" + extra + "\n")
    return str(path)


def sweep_text(name, variant, grid, settings):
    return f'[[sweep]]\nname = "{name}"\nvariant = "{variant}"\ngrid = "{grid}"\nsettings = [{settings}]'


def test_broken_plans_fail(tmp_path):
    print("read_plan: unknown variant, unknown grid, a size the variant lacks, a repeated name fail")
    plan = sizing.read_plan()
    variant = next(iter(plan["variant"]))
    grid = next(iter(plan["grid"]))
    taken = plan["sweep"][0]["name"]
    size = sorted(plan["variant"][variant]["nominal"])[0]
    lacking = size + "_none"

    # Load a valid extra sweep
    sizing.read_plan(plan_with(tmp_path, sweep_text("extra", variant, grid, "{}")))

    cases = [
        (sweep_text("extra", "nokind", grid, "{}"), "unknown variant 'nokind'"),
        (sweep_text("extra", variant, "nogrid", "{}"), "unknown grid 'nogrid'"),
        (sweep_text("extra", variant, grid, f'{{{lacking} = "1u"}}'), f"sets '{lacking}'"),
        (sweep_text(taken, variant, grid, "{}"), "two sweeps share a name"),
        (sweep_text("extra", variant, grid, f'{{{size} = "5x"}}'), "not a SPICE number"),
    ]
    for extra, message in cases:
        with pytest.raises(sizing.SizingError, match=message):
            sizing.read_plan(plan_with(tmp_path, extra))


def test_missing_or_garbled_plan_fails(tmp_path):
    print("read_plan: a missing file, garbled TOML and a plan without sweeps fail")
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.read_plan(str(tmp_path / "none.toml"))
    path = tmp_path / "garbled.toml"
    path.write_text('netlists = ["blocks.spice"\nconditions = [\n')
    with pytest.raises(sizing.SizingError, match="garbled.toml"):
        sizing.read_plan(str(path))
    path = tmp_path / "short.toml"
    path.write_text('netlists = []\nconditions = []\n[grid.one]\n[variant.low]\nnominal = {}\n')
    with pytest.raises(sizing.SizingError, match="no sweep"):
        sizing.read_plan(str(path))


SMALL_PLAN = """
netlists = ["blocks.spice"]
conditions = ["typ_1p20V_25C", "slow_1p08V_125C@-40"]

[grid.small]
segment_mm = [0.5, 1, 2]
gbps = [0.5, 1]
spacing = ["min", "wide"]
cases = ["prbs", "idle1"]

[grid.hot]
conditions = ["slow_1p08V_125C@85"]
segment_mm = [1]
gbps = [1]
spacing = ["min"]
cases = ["prbs"]

[variant.low]
cell = "jl_rep_low_1"
nominal = {rt = "20k", wdn = "64u"}

[[sweep]]
name = "drops"
variant = "low"
grid = "small"
settings = [{wdn = "16u"}, {wdn = "32u"}, {}]

[[sweep]]
name = "termination"
variant = "low"
grid = "small"
cases = ["idle0"]
settings = [{rt = "10k"}]

[[sweep]]
name = "hot"
variant = "low"
grid = "hot"
settings = [{}]
"""


def small_plan(tmp_path, text=SMALL_PLAN):
    path = tmp_path / "small.toml"
    path.write_text(text)
    return sizing.read_plan(str(path))


def test_points_count_and_contents(tmp_path):
    print("points: runs of a small plan match settings x conditions x spacings x lengths x rates x cases")
    plan = small_plan(tmp_path)
    table = corners.read()
    found = sizing.points(plan, table)

    # Count the runs as a product of the plan's lists
    drops = 3 * 2 * 2 * 3 * 2 * 2
    termination = 1 * 2 * 2 * 3 * 2 * 1
    hot = 1 * 1 * 1 * 1 * 1 * 1
    assert len(found) == drops + termination + hot == 169
    assert len(set(found)) == len(found)
    assert len(sizing.points(plan, table, only=["termination"])) == termination

    # Check one run of each sweep
    point = [item for item in found if item[0] == "termination" and item[6] == -40.0 and item[7] == "wide"
             and item[8] == 500.0 and item[9] == 0.5][0]
    assert point[1:5] == ("low", "jl_rep_low_1", "rt=10k wdn=64u", "rt=10k")
    assert point[5].name == SS and point[10] == "idle0"
    nominal = [item for item in found if item[0] == "drops" and item[4] == "nominal"]
    assert len(nominal) == 48 and nominal[0][3] == "rt=20k wdn=64u"
    hot_point = [item for item in found if item[0] == "hot"][0]
    assert (hot_point[5].name, hot_point[6], hot_point[8], hot_point[9]) == (SS, 85.0, 1000.0, 1)
    typical = [item for item in found if item[5].name == TT]
    assert {item[6] for item in typical} == {25.0}


def test_points_at_one_point(tmp_path):
    print("points: --at keeps the runs of one spacing, length and rate, and a garbled point fails")
    plan = small_plan(tmp_path)
    table = corners.read()
    found = sizing.points(plan, table, at=("wide", 0.5, 0.5))
    assert found and all(item[7:10] == ("wide", 500.0, 0.5) for item in found)
    assert len(found) == len([item for item in sizing.points(plan, table) if item[7:10] == ("wide", 500.0, 0.5)])
    assert sizing.points(plan, table, at=("min", 3.0, 0.5)) == []
    assert sizing.point_at("min:2:0.5") == ("min", 2.0, 0.5)
    with pytest.raises(argparse.ArgumentTypeError, match="SPACING:SEG_MM:GBPS"):
        sizing.point_at("min:2mm:0.5")


def test_points_with_unknown_case_or_corner_fail(tmp_path):
    print("points: an unknown case or corner in the plan fails")
    table = corners.read()
    plan = small_plan(tmp_path, SMALL_PLAN.replace('cases = ["idle0"]', 'cases = ["idle0", "nocase"]'))
    with pytest.raises(sizing.SizingError, match="unknown case 'nocase'"):
        sizing.points(plan, table)
    plan = small_plan(tmp_path, SMALL_PLAN.replace('"slow_1p08V_125C@85"', '"nocorner@85"'))
    with pytest.raises(sizing.SizingError, match="unknown corner 'nocorner'"):
        sizing.points(plan, table)


def test_points_with_garbled_temperature_fail(tmp_path):
    print("points: a condition whose temperature is not a number fails as a plan error")
    plan = small_plan(tmp_path, SMALL_PLAN.replace('"slow_1p08V_125C@85"', '"slow_1p08V_125C@hot"'))
    with pytest.raises(sizing.SizingError):
        sizing.points(plan, corners.read())


def point(sweep, setting, corner, temp, case="prbs", spacing="min", length_um=1000.0, gbps=1.0,
          variant="full", cell="jl_rep_full"):
    table = corners.read()
    return (sweep, variant, cell, sizing.params(X1, setting), sizing.label(setting), table[corner], temp,
            spacing, length_um, gbps, case)


def figures(lost=0, **values):
    found = {"energy_fj": 900.0, "energy_wire_fj": 600.0, "energy_cells_fj": 250.0, "energy_static_fj": 50.0,
             "delay_ps": 300.0, "delay_max_ps": 320.0, "swing_mv": 1150.0, "lost_bits": lost}
    found.update(values)
    return found


def test_sweep_table_round_trip(tmp_path):
    print("write_table and read_table: figures, an error row with empty figures and a merge come back")
    path = str(tmp_path / "sweep.csv")
    rows = [
        (point("baseline", X1, SS, -40.0, "idle1"), figures(lost=3, delay_ps=412.5), ""),
        (point("baseline", X2, TT, 25.0, spacing="wide", length_um=500.0, gbps=0.5), figures(), ""),
        (point("baseline", X4, SS, 125.0), {}, "low: ngspice reported 'timestep too small'"),
    ]
    sizing.write_table(rows, path)
    found = sizing.read_table(path)
    assert len(found) == 3
    by_setting = {row["setting"]: row for row in found}

    # Check the figures and keys
    first = by_setting["wn=4u wp=8u"]
    assert (first["sweep"], first["variant"], first["corner"], first["temp_c"], first["case"]) == \
           ("baseline", "full", SS, -40.0, "idle1")
    assert first["lost_bits"] == 3.0 and first["delay_ps"] == 412.5 and first["error"] == ""
    second = by_setting["wn=8u wp=16u"]
    assert (second["spacing"], second["segment_um"], second["gbps"]) == ("wide", 500.0, 0.5)
    broken = by_setting["wn=16u wp=32u"]
    assert broken["error"] == "low: ngspice reported 'timestep too small'"
    assert all(broken[key] is None for key in sizing.COLUMNS)

    # Merge one new figure
    sizing.write_table([(point("baseline", X1, SS, -40.0, "idle1"), figures(lost=0), "")], path, merge=True)
    merged = {row["setting"]: row for row in sizing.read_table(path)}
    assert len(merged) == 3 and merged["wn=4u wp=8u"]["lost_bits"] == 0.0
    assert merged["wn=16u wp=32u"]["error"] == broken["error"]


def test_table_before_lost_edges(tmp_path):
    print("read_table: a table written before lost edges were counted reads with none, and refuses a merge")
    path = tmp_path / "before.csv"
    sizing.write_table([(point("baseline", X1, SS, -40.0, "idle1"), figures(lost=3), "")], str(path))
    header, row = path.read_text().splitlines()[-2:]
    at = header.split(",").index("lost_edges")
    old = [",".join(line.split(",")[:at] + line.split(",")[at + 1:]) for line in (header, row)]
    path.write_text("\n".join(path.read_text().splitlines()[:-2] + old) + "\n")
    found = sizing.read_table(str(path))
    assert found[0]["lost_edges"] is None and found[0]["lost_bits"] == 3.0
    with pytest.raises(sizing.SizingError, match="before lost edges"):
        sizing.write_table([(point("baseline", X2, TT, 25.0), figures(), "")], str(path), merge=True)


def test_broken_sweep_tables_fail(tmp_path):
    print("read_table: a short row, a word for a number, a wrong header, no file, no figure nor error fail")
    path = tmp_path / "sweep.csv"
    sizing.write_table([(point("baseline", X1, TT, 25.0), figures(lost=2), "")], str(path))
    lines = path.read_text().splitlines()
    header, row = lines[1], lines[2]
    fields = row.split(",")
    lost_at = header.split(",").index("lost_bits")

    def broken(name, new_header, new_row):
        other = tmp_path / name
        other.write_text("\n".join([lines[0], new_header, new_row]) + "\n")
        return str(other)

    with pytest.raises(sizing.SizingError, match="row 2 has"):
        sizing.read_table(broken("short.csv", header, ",".join(fields[:-1])))
    word = list(fields)
    word[header.split(",").index("energy_fj")] = "lots"
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.read_table(broken("word.csv", header, ",".join(word)))
    with pytest.raises(sizing.SizingError, match="header"):
        sizing.read_table(broken("header.csv", header.replace("lost_bits", "bits"), row))
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.read_table(str(tmp_path / "none.csv"))
    empty = list(fields)
    empty[lost_at] = ""
    with pytest.raises(sizing.SizingError, match="neither lost bits nor an error"):
        sizing.read_table(broken("empty.csv", header, ",".join(empty)))

    # Accept zero lost bits
    empty[lost_at] = "0"
    assert sizing.read_table(broken("zero.csv", header, ",".join(empty)))[0]["lost_bits"] == 0.0


STAGE_HEADER = ",".join(sizing.STAGE_KEYS)


def test_stage_table(tmp_path):
    print("read_stages: figures by key, an empty figure as None; a repeat, wrong header or a word fail")
    path = tmp_path / "stages.csv"
    rows = ["front_end,nominal,typ_1p20V_25C,25,0.6,gain,16.0161",
            "front_end,nominal,slow_1p08V_125C,-40,0.3,delay_ps,",
            "operating,low,slow_1p08V_125C,85,low,vtn_v,0.48"]
    path.write_text("\n".join(["# test table", STAGE_HEADER] + rows) + "\n")
    found = sizing.read_stages(str(path))
    assert found == {("front_end", "nominal", TT, 25.0, "0.6", "gain"): 16.0161,
                     ("front_end", "nominal", SS, -40.0, "0.3", "delay_ps"): None,
                     ("operating", "low", SS, 85.0, "low", "vtn_v"): 0.48}

    path.write_text("\n".join([STAGE_HEADER] + rows + ["front_end,nominal,typ_1p20V_25C,25.0,0.6,gain,15"]) + "\n")
    with pytest.raises(sizing.SizingError, match="row 5 repeats"):
        sizing.read_stages(str(path))
    path.write_text("\n".join([STAGE_HEADER.replace("figure", "name")] + rows) + "\n")
    with pytest.raises(sizing.SizingError, match="header"):
        sizing.read_stages(str(path))
    path.write_text("\n".join([STAGE_HEADER, rows[0].replace("16.0161", "high")]) + "\n")
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.read_stages(str(path))
    path.write_text("\n".join([STAGE_HEADER, rows[0].replace(",25,", ",warm,")]) + "\n")
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.read_stages(str(path))
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.read_stages(str(tmp_path / "none.csv"))


def baseline_rows(tmp_path, losses, order=None, errors=()):
    """A baseline sweep at one point, every setting at each condition and case, as the file gives it.

    losses maps a setting's label to the (corner, temp, case) where it loses a bit; order puts the
    settings' rows in the file in that order instead of write_table's.
    """
    sizes = {sizing.label(setting): setting for setting in (X1, X2, X4)}
    rows = []
    for name in losses:
        setting = sizes[name]
        for corner, temp in sizingtables.CONDITIONS:
            for case in link.CASES:
                where = (corner, temp, case)
                error = "ngspice reported 'aborted'" if (name, *where) in errors else ""
                lost = 1 if where in losses[name] else 0
                rows.append((point("baseline", setting, corner, temp, case), {} if error else figures(lost), error))
    path = tmp_path / "baseline.csv"
    sizing.write_table(rows, str(path))

    # Reorder the settings' rows
    if order:
        lines = path.read_text().splitlines()
        head, body = lines[:2], lines[2:]
        body = [line for name in order for line in body if line.split(",")[2] == name]
        path.write_text("\n".join(head + body) + "\n")
    return sizingtables.Rows(sizing.read_table(str(path)))


ONE_POINT = ("min", 1000.0, 1.0)


def test_baseline_choice_skips_a_drive_that_loses_a_bit(tmp_path):
    print("baseline_choice: x1 loses one bit at one condition, x2 none: x2, in both orders of the file")
    losses = {"wn=4u wp=8u": [(SS, -40.0, "idle1")], "wn=8u wp=16u": []}
    for order in (["wn=4u wp=8u", "wn=8u wp=16u"], ["wn=8u wp=16u", "wn=4u wp=8u"]):
        rows = baseline_rows(tmp_path, losses, order)
        assert rows.settings("baseline") == order
        assert sizingtables.baseline_choice(rows) == {ONE_POINT: "wn=8u wp=16u"}


def test_baseline_choice_none_when_all_lose(tmp_path):
    print("baseline_choice: every drive loses a bit somewhere: no choice")
    losses = {"wn=4u wp=8u": [(TT, 25.0, "prbs")], "wn=8u wp=16u": [(SS, 125.0, "idle0")]}
    assert sizingtables.baseline_choice(baseline_rows(tmp_path, losses)) == {ONE_POINT: None}


def test_baseline_choice_counts_an_error_as_lost(tmp_path):
    print("baseline_choice: a run with an error loses every bit; with both in error no choice")
    losses = {"wn=4u wp=8u": [], "wn=8u wp=16u": []}
    rows = baseline_rows(tmp_path, losses, errors=[("wn=4u wp=8u", SS, 125.0, "idle1")])
    broken = rows.get("baseline", "wn=4u wp=8u", SS, 125.0, *ONE_POINT, "idle1")
    assert sizingtables.lost(broken) == sizingtables.BITS == 127
    assert sizingtables.baseline_choice(rows) == {ONE_POINT: "wn=8u wp=16u"}
    rows = baseline_rows(tmp_path, losses, errors=[("wn=4u wp=8u", SS, 125.0, "idle1"),
                                                   ("wn=8u wp=16u", TT, 25.0, "prbs")])
    assert sizingtables.baseline_choice(rows) == {ONE_POINT: None}


def test_baseline_choice_takes_the_smallest_in_any_order(tmp_path):
    print("baseline_choice: x1 and x2 both lose none: x1, even with x2's rows first in the file")
    losses = {"wn=4u wp=8u": [], "wn=8u wp=16u": []}
    for order in (["wn=4u wp=8u", "wn=8u wp=16u"], ["wn=8u wp=16u", "wn=4u wp=8u"]):
        assert sizingtables.baseline_choice(baseline_rows(tmp_path, losses, order)) == {ONE_POINT: "wn=4u wp=8u"}


def test_baseline_choice_of_the_plan_settings(tmp_path):
    print("baseline_choice: the plan's x1, x2, x4 as write_table writes them; x1 loses, so x2")
    losses = {"wn=4u wp=8u": [(SS, 125.0, "prbs")], "wn=8u wp=16u": [], "wn=16u wp=32u": []}
    assert sizingtables.baseline_choice(baseline_rows(tmp_path, losses)) == {ONE_POINT: "wn=8u wp=16u"}


def energies(total, wire, cells, static, error="", lost=0.0):
    return {"energy_fj": total, "energy_wire_fj": wire, "energy_cells_fj": cells, "energy_static_fj": static,
            "error": error, "lost_bits": lost}


def test_share_split_both_senses():
    print("share_split: recovered, gates, control and net against a hand calculation, share cheaper and dearer than low")
    low = energies(1000.0, 700.0, 250.0, 50.0)
    cut = energies(1060.0, 700.0, 310.0, 50.0)

    # A 25.4 fJ pulse on each of 64 edges in 127 bits in 4 cells: 25.4 * 64 / 127 * 4 = 51.2 fJ per bit
    gate = 25.4

    # Cheaper: recovered 1060 - 900 + 51.2 = 211.2, control 1060 - 1000 = 60, net 100
    split = sizingtables.share_split(energies(900.0, 480.0, 370.0, 50.0), cut, low, gate)
    assert split["gates"] == pytest.approx(51.2, abs=1e-9)
    assert split["recovered"] == pytest.approx(211.2, abs=1e-9)
    assert split["control"] == 60.0 and split["net"] == 100.0

    # Dearer: recovered 1060 - 1130 + 51.2 = -18.8, net 1000 - 1130 = -130
    split = sizingtables.share_split(energies(1130.0, 680.0, 400.0, 50.0), cut, low, gate)
    assert split["recovered"] == pytest.approx(-18.8, abs=1e-9)
    assert split["net"] == -130.0
    assert split["net"] == pytest.approx(split["recovered"] - split["gates"] - split["control"])


def test_share_split_with_an_error_or_lost_bits_is_none():
    print("share_split: an error or a lost bit in the share, cut or low row gives no split")
    good = energies(1000.0, 700.0, 250.0, 50.0)
    broken = energies(None, None, None, None, "ngspice reported 'aborted'")
    losing = energies(900.0, 600.0, 250.0, 50.0, lost=1.0)
    for bad in (broken, losing):
        assert sizingtables.share_split(bad, good, good, 20.0) is None
        assert sizingtables.share_split(good, bad, good, 20.0) is None
        assert sizingtables.share_split(good, good, bad, 20.0) is None


def test_gate_energy_against_operating_capacitance(tmp_path):
    print("gate_energy: a 16 um share NMOS's gate charge against its small-signal capacitance at both gate levels")
    corner = corners.corner("typ_1p20V_25C")
    header = link.own_header(corner, 25.0, str(tmp_path))
    figures = stages.gate_energy(header, "share", 16.0, corner.vdd, 0.55, str(tmp_path))
    assert figures["gate_energy_fj"] == pytest.approx(figures["gate_charge_fc"] * corner.vdd)

    # The charge lies between the gate's capacitance at its low and its high level, times VDD
    # PSP's own cgg leaves out part of the device's gate capacitance, so an ac run gives it
    capacitances = []
    for gate in (0.0, corner.vdd):
        lines = ["* gate capacitance", f'.include "{header}"', f"vg G 0 dc {gate:g} ac 1", "vl L 0 0.55",
                 "xn L G L 0 sg13_lv_nmos w=16u l=0.13u ng=8", ".control", "ac lin 1 1meg 1meg",
                 "let capacitance = -imag(i(vg)) / (2 * pi * 1e6)", "print capacitance",
                 f"echo {stages.DONE}", "quit", ".endc", ".end"]
        output = stages.run(lines, str(tmp_path), f"gate_{gate:g}")
        capacitances.append(stages.printed(output, "capacitance", "gate capacitance"))
    low, high = sorted(capacitances)
    assert low * corner.vdd * 1e15 < figures["gate_charge_fc"] < high * corner.vdd * 1e15
    assert figures["gate_charge_fc"] > 0.5 * high * corner.vdd * 1e15


HAND_WIRE = ("ohm_per_um = 0.44\nohm_per_um_wcs = 0.515\nground_ff_per_um = 0.03\nground_ff_per_um_wcs = 0.033\n"
             "shield_ff_per_um = 0.12\nshield_ff_per_um_wcs = 0.132\npartner_ff_per_um = 0.12\n"
             "partner_ff_per_um_wcs = 0.132\n")


def test_energy_equations_hand_calculation(tmp_path):
    print("energy_equations: 1 mm at 0.3 V swing and 1.2 V against the hand figures")
    path = tmp_path / "wire.toml"
    path.write_text(HAND_WIRE)
    value = sizingtables.energy_equations(str(path), 1000.0, 0.3, 1.2)

    # C = 1000 um * (0.03 + 0.12 + 2 * 0.12) fF/um = 390 fF
    # Equation 7 = C Vswing^2 = 390 fF * 0.09 V^2 = 35.1 fJ; equation 9 is half, 17.55 fJ
    # C Vswing VDD = 390 fF * 0.3 V * 1.2 V = 140.4 fJ; shared half of it 70.2 fJ
    # Per bit = 4 segments * 64 / 127 transitions a bit * 140.4 fJ = 283.011 fJ; shared 141.506 fJ
    assert sizingtables.TRANSITIONS == 64 and sizingtables.BITS == 127
    hand = {"capacitance_ff": 390.0, "equation7_fj": 35.1, "equation9_fj": 17.55, "from_vdd_fj": 140.4,
            "shared_from_vdd_fj": 70.2, "per_bit_from_vdd_fj": 283.011, "per_bit_shared_fj": 141.506}
    for key, number in hand.items():
        assert value[key] == pytest.approx(number, rel=1e-5), key
    assert value["equation9_fj"] == pytest.approx(value["equation7_fj"] / 2, rel=1e-12)
    assert sizingtables.energy_equations(str(path), 1000.0, 0.3, 1.2, "wcs") == value

    # At wcs capacitance C = 1000 um * (0.033 + 0.132 + 2 * 0.132) fF/um = 429 fF, so equation 7 is 38.61 fJ
    worst = sizingtables.energy_equations(str(path), 1000.0, 0.3, 1.2, "wcs", "wcs")
    print(f"  at wcs C {worst['capacitance_ff']:.2f} fF, equation 7 {worst['equation7_fj']:.3f} fJ")
    assert worst["capacitance_ff"] == pytest.approx(429.0, rel=1e-9)
    assert worst["equation7_fj"] == pytest.approx(38.61, rel=1e-9)


def test_energy_equations_on_the_wire_file():
    print("energy_equations: the line capacitance of 0.5 mm from the wire file's own figures")
    with open(link.WIRE, "rb") as handle:
        wire = tomllib.load(handle)

    # With the figures there now, 500 um * (0.0364269 + 0.130029 + 2 * 0.130029) = 213.26 fF at wcs
    per_um = wire["ground_ff_per_um_wcs"] + wire["shield_ff_per_um_wcs"] + 2 * wire["partner_ff_per_um_wcs"]
    capacitance = 500 * per_um
    value = sizingtables.energy_equations(link.WIRE, 500.0, 0.35, 1.08, "wcs", "wcs")
    print(f"  {value['capacitance_ff']:.2f} fF against {capacitance:.2f} fF")
    assert value["capacitance_ff"] == pytest.approx(capacitance, rel=1e-9)
    assert value["per_bit_from_vdd_fj"] == pytest.approx(4 * 64 / 127 * capacitance * 0.35 * 1.08, rel=1e-9)
    assert value["equation7_fj"] == pytest.approx(capacitance * 0.35 ** 2, rel=1e-9)


def test_energy_equations_without_wire_file_fail(tmp_path):
    print("energy_equations: a missing or garbled wire file fails")
    with pytest.raises(ladder.LadderError, match="missing"):
        sizingtables.energy_equations(str(tmp_path / "none.toml"), 1000.0, 0.3, 1.2)
    path = tmp_path / "garbled.toml"
    path.write_text("ohm_per_um = \n")
    with pytest.raises(ladder.LadderError):
        sizingtables.energy_equations(str(path), 1000.0, 0.3, 1.2)


def sweep_row(sweep, corner, temp, spacing="min", segment=1000.0, gbps=1.0, error="", **values):
    row = {"sweep": sweep, "setting": "nominal", "corner": corner, "temp_c": temp, "spacing": spacing,
           "segment_um": segment, "gbps": gbps, "case": "prbs", "error": error, "lost_bits": 0.0}
    row.update(values)
    return row


def test_equation_table_takes_each_corner_capacitance(tmp_path):
    print("equation_table: C per line of 1 mm at tt from the typical figures, at ss from the wcs figures")
    path = tmp_path / "wire.toml"
    path.write_text(HAND_WIRE)
    rows, stages = [], {}
    for corner, temp in sizingtables.CONDITIONS:
        for sweep in ("low", "share"):
            rows.append(sweep_row(sweep, corner, temp, gbps=0.5, energy_wire_fj=40.0))
        stages[("operating", "low", corner, temp, "low", "far_high_v")] = 0.75
        stages[("operating", "low", corner, temp, "low", "far_low_v")] = 0.45
    text = "\n".join(sizingtables.equation_table(sizingtables.Rows(rows), stages, str(path)))

    # 1000 um * (0.03 + 0.12 + 2 * 0.12) = 390 fF typical, 1000 um * (0.033 + 0.132 + 2 * 0.132) = 429 fF at wcs
    for label, capacitance in (("tt 25 C", 390), ("ss 125 C", 429), ("ss -40 C", 429)):
        row = f"   * - {label}\n     - 1 mm, 0.5 Gb/s\n     - {capacitance}\n     - 300\n"
        print(f"  {label}: {capacitance} fF")
        assert row in text, text


def test_ratio_both_ways():
    print("ratio: a figure over the chosen baseline's, above and below one; no choice or an error gives '-'")
    rows = sizingtables.Rows([
        sweep_row("baseline", TT, 25.0, energy_fj=400.0, setting="wn=8u wp=16u"),
        sweep_row("baseline", TT, 25.0, energy_fj=400.0, setting="wn=4u wp=8u"),
    ])
    for energy, text in ((100.0, "0.25"), (1000.0, "2.50")):
        row = sweep_row("low", TT, 25.0, energy_fj=energy)
        assert sizingtables.ratio(rows, {ONE_POINT: "wn=8u wp=16u"}, row, "energy_fj", ONE_POINT, TT, 25.0) == text
    row = sweep_row("low", TT, 25.0, energy_fj=100.0)
    assert sizingtables.ratio(rows, {ONE_POINT: None}, row, "energy_fj", ONE_POINT, TT, 25.0) == "-"
    row = sweep_row("low", TT, 25.0, energy_fj=None, error="ngspice reported 'aborted'")
    assert sizingtables.ratio(rows, {ONE_POINT: "wn=8u wp=16u"}, row, "energy_fj", ONE_POINT, TT, 25.0) == "-"


def test_break_even_hand_calculation():
    print("break_even_table: static current per repeater at which the low-swing link costs the kit chain's")
    rows, kit_rows = [], []
    for corner, temp in sizingtables.CONDITIONS:
        for spacing in ("min", "wide"):
            rows.append(sweep_row("low", corner, temp, spacing, energy_wire_fj=40.0, energy_cells_fj=20.0,
                                  energy_static_fj=9.6))
        kit_rows.append({"cell": link.KIT_CELL, "case": "prbs", "corner": corner, "temp_c": temp,
                         "segment_um": 1000.0, "gbps": 1.0, "energy_fj": 100.0 if corner == TT else 50.0,
                         "lost_bits": 0.0 if temp > 0 else 3.0})
    rows[-2]["lost_bits"] = 5.0
    lines = sizingtables.break_even_table(sizingtables.Rows(rows), kit_rows)

    # At tt, 4 repeaters * 1.2 V * 1 ns = 4.8 fJ per uA: (100 - 60) / 4.8 = 8.3 uA, static 9.6 / 4.8 = 2.0 uA
    # At ss the kit chain's 50 fJ is below the dynamic 60 fJ, so there is none
    text = "\n".join(lines)
    assert "   * - tt 25 C\n     - 1 mm, 1 Gb/s\n     - 100\n     - 60\n     - 8.3\n     - 2.0" in text
    assert "   * - ss 125 C\n     - 1 mm, 1 Gb/s\n     - 50\n     - 60\n     - none\n     - 2.2" in text
    assert "wide" not in text

    # A link that loses bits has no break-even, and a kit chain that loses bits says so
    assert "   * - ss -40 C\n     - 1 mm, 1 Gb/s\n     - 50 (3 lost)\n     - loses 5 bits\n     - -\n     - -" in text


def share_waves(pulse_on, pulse_off, enable_off, enable_on, tau, start_difference=0.3, vdd=1.2, drift=0.0):
    # Traces on a 1 ps grid, each edge 10 ps long and centred on its time, with a decoy share before 1 ns
    time = [k * PS for k in range(3001)]

    def edge(t, at):
        return min(1.0, max(0.0, (t - at) / (10 * PS) + 0.5))

    def window(t, opens, closes):
        return edge(t, opens) - edge(t, closes)

    def difference(t):
        if t < pulse_on:
            return start_difference
        inside = min(t, pulse_off) - pulse_on
        return start_difference * math.exp(-inside / tau) - drift * inside / (pulse_off - pulse_on)

    pulse = [vdd * (window(t, pulse_on, pulse_off) + window(t, 0.3 * NS, 0.4 * NS)) for t in time]
    enable = [vdd * (1 - window(t, enable_off, enable_on) - window(t, 0.28 * NS, 0.42 * NS)) for t in time]
    near = [difference(t) for t in time]
    return time, {"v(z)": [0.6 + d / 2 for d in near], "v(z_n)": [0.6 - d / 2 for d in near],
                  "v(x0.p2)": pulse, "v(x0.xc.en)": enable}


def test_share_figures_of_a_known_waveform():
    print("share_figures: pulse width, time constant, lead and lag of a made-up share, both signs")
    tau = 70 * PS
    cases = [
        # Times of pulse on, pulse off, enable off and enable on in ns, then lead and lag in ps
        ((1.13, 1.33, 1.10, 1.41), 30, 80),
        ((1.10, 1.30, 1.13, 1.41), -30, 110),
        ((1.13, 1.41, 1.10, 1.33), 30, -80),
    ]
    for times, lead, lag in cases:
        pulse_on, pulse_off, enable_off, enable_on = (at * NS for at in times)
        time, traces = share_waves(pulse_on, pulse_off, enable_off, enable_on, tau)
        value = stages.share_figures(time, traces, 1.2, 1 * NS)
        width = (pulse_off - pulse_on) / PS
        print(f"  pulse {value['pulse_ps']:.1f} ps, tau {value['tau_ps']:.2f} ps, lead {value['lead_ps']:.1f} ps, "
              f"lag {value['lag_ps']:.1f} ps")
        assert value["pulse_ps"] == pytest.approx(width, abs=0.01)
        assert value["tau_ps"] == pytest.approx(70, rel=0.02)
        assert value["pulse_over_tau"] == pytest.approx(width / 70, rel=0.02)
        assert value["equalised"] == pytest.approx(1 - math.exp(-width / 70), rel=0.01)
        assert value["lead_ps"] == pytest.approx(lead, abs=0.01)
        assert value["lag_ps"] == pytest.approx(lag, abs=0.01)


def test_share_figures_without_a_share_fail():
    print("share_figures: a difference not above zero at the opening, or crossing zero inside, fails")
    times = (1.13 * NS, 1.33 * NS, 1.10 * NS, 1.41 * NS)
    for start_difference in (-0.3, 0.0):
        time, traces = share_waves(*times, 70 * PS, start_difference=start_difference)
        with pytest.raises(stages.StageError, match="nothing is shared"):
            stages.share_figures(time, traces, 1.2, 1 * NS)

    # Accept a tiny positive difference
    time, traces = share_waves(*times, 70 * PS, start_difference=1e-6)
    assert stages.share_figures(time, traces, 1.2, 1 * NS)["pulse_ps"] == pytest.approx(200, abs=0.01)

    time, traces = share_waves(*times, 70 * PS, drift=0.2)
    with pytest.raises(stages.StageError, match="crosses zero"):
        stages.share_figures(time, traces, 1.2, 1 * NS)
    time, traces = share_waves(*times, 70 * PS)
    traces["v(x0.p2)"] = [0.0] * len(time)
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        stages.share_figures(time, traces, 1.2, 1 * NS)


# Lines as ngspice-45 writes a measure that finds no crossing
FAILED_LOG = """No. of Data Rows : 2226

Error: measure  rise_ps  trig(TARG) : out of interval
 meas tran rise_ps trig v(d) val=0 rise=1 targ v(r) val=0.54 fall=1 failed!

rise_ps = 2.1e-10
stage run done
ngspice-45 done
"""


def test_failed_measure_allowed_by_name(tmp_path, monkeypatch):
    print("run and failed: a failed measure passes where the bench allows its name, and fails elsewhere")
    monkeypatch.setattr(characterise, "run_ngspice", lambda path, folder: FAILED_LOG)
    output = stages.run(["* bench"], str(tmp_path), "allowed", may_fail=("rise_ps", "fall_ps"))
    assert stages.failed(output, "rise_ps")
    assert not stages.failed(output, "fall_ps")
    assert not stages.failed(output, "rise")
    for allowed in ((), ("fall_ps",), ("rise",)):
        with pytest.raises(stages.StageError, match="reported 'error'"):
            stages.run(["* bench"], str(tmp_path), "refused", may_fail=allowed)

    # Check the other markers
    monkeypatch.setattr(characterise, "run_ngspice", lambda path, folder: FAILED_LOG.replace(stages.DONE, ""))
    with pytest.raises(stages.StageError, match="stopped before the end"):
        stages.run(["* bench"], str(tmp_path), "short", may_fail=("rise_ps",))
    log = "doAnalyses: TRAN:  Timestep too small\n" + stages.DONE + "\n"
    monkeypatch.setattr(characterise, "run_ngspice", lambda path, folder: log)
    with pytest.raises(stages.StageError, match="timestep too small"):
        stages.run(["* bench"], str(tmp_path), "step")


def front_end_log(rise, fall):
    # Lines as ngspice-45 writes the front-end bench, a missing delay as its failed measure
    lines = ["gain_mid            =  1.601610e+01", "out_high            =  9.768709e-01",
             "out_low             =  2.422280e-01", "supply              =  -3.976686e-05"]
    for name, delay in (("rise_ps", rise), ("fall_ps", fall)):
        if delay is None:
            lines += [f"Error: measure  {name}  trig(TARG) : out of interval",
                      f" meas tran {name} trig v(d) val=0 rise=1 targ v(r) val=0.6 fall=1 failed!"]
        else:
            lines += [f"{name}             =  {delay:e} targ=  {delay + 2.1e-10:e} trig=  2.100000e-10",
                      f"{name} = {delay:e}"]
    return "\n".join(lines + [stages.DONE, "ngspice-45 done"]) + "\n"


def test_front_end_takes_the_slower_step(tmp_path, monkeypatch):
    print("front_end: the delay is the slower of the two steps in either order, none where one fails")
    sizes = {"amp": "jls_amp wn=4u", "inverter": "wn=1u wp=2u"}
    for rise, fall in ((3.8e-10, 3.6e-10), (3.6e-10, 3.8e-10)):
        monkeypatch.setattr(characterise, "run_ngspice", lambda path, folder: front_end_log(rise, fall))
        value = stages.front_end("header.spice", "cells.spice", sizes, 1.2, 0.6, str(tmp_path))
        assert value["delay_ps"] == pytest.approx(380.0, rel=1e-6)
        assert value["gain"] == pytest.approx(16.0161, rel=1e-6)
        assert (value["out_high_v"], value["out_low_v"]) == (pytest.approx(0.9768709), pytest.approx(0.242228))
        assert value["current_ua"] == pytest.approx(39.76686, rel=1e-6)
    for rise, fall in ((None, 3.6e-10), (3.6e-10, None)):
        monkeypatch.setattr(characterise, "run_ngspice", lambda path, folder: front_end_log(rise, fall))
        assert stages.front_end("header.spice", "cells.spice", sizes, 1.2, 0.6, str(tmp_path))["delay_ps"] is None

    # Check a log without the gain
    text = front_end_log(3.8e-10, 3.6e-10).replace("gain_mid", "gain")
    monkeypatch.setattr(characterise, "run_ngspice", lambda path, folder: text)
    with pytest.raises(stages.StageError, match="0 values of gain_mid"):
        stages.front_end("header.spice", "cells.spice", sizes, 1.2, 0.6, str(tmp_path))


def test_printed_figures(tmp_path):
    print("printed: one value by name; none, two or a word fail")
    source = str(tmp_path / "bench.log")
    assert stages.printed("gain_mid = 1.6e+01\nsupply = -7.9e-05\n", "gain_mid", source) == 16.0
    assert stages.printed("V(Z) = 7.67e-01\nv(z_n) = 4.41e-01\n", "v(z)", source) == 0.767
    for text, message in (("supply = 1\n", "0 values"), ("gain_mid = 1\ngain_mid = 2\n", "2 values"),
                          ("gain_mid = high\n", "not a number")):
        with pytest.raises(stages.StageError, match=message):
            stages.printed(text, "gain_mid", source)


def test_real_failed_measure(tmp_path):
    print("run and failed: ngspice's own log of a measure that never crosses, allowed and not")
    lines = ["* measure that never crosses", "v1 a 0 pulse(0 1 1n 10p 10p 1n 4n)", "r1 a b 1k", "c1 b 0 1p",
             ".control", "set num_threads=1", "tran 10p 3n",
             "meas tran never trig v(a) val=0.5 rise=1 targ v(b) val=2 rise=1",
             "meas tran half when v(b)=0.5 rise=1", f"echo {stages.DONE}", "quit", ".endc", ".end"]
    output = stages.run(lines, str(tmp_path / "allowed"), "never", may_fail=("never",))
    assert stages.failed(output, "never")
    assert not stages.failed(output, "half")

    # The RC output reaches 0.5 V ln 2 ns after the middle of the input edge
    half = stages.printed(output, "half", "never.log")
    assert half == pytest.approx(1.005e-9 + math.log(2) * 1e-9, rel=0.01)
    with pytest.raises(stages.StageError, match="reported 'error'"):
        stages.run(lines, str(tmp_path / "refused"), "never", may_fail=("half",))


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stages")
    plan = sizing.read_plan()
    table = corners.read()
    corner = table[TT]
    cells = sizing.netlist(plan, os.path.dirname(sizing.PLAN), str(folder))
    header = link.own_header(corner, corner.temp, str(folder))
    jobs = [work[0] for work in sizing.stage_jobs(plan, table, link.WIRE, cells, str(folder))]
    return folder, plan, corner, cells, header, jobs


def job_of(jobs, bench_name, setting, corner, point):
    found = [job for job in jobs if job[0] == bench_name and job[1] == setting and job[2].name == corner.name
             and job[3] == corner.temp and job[4] == point]
    assert len(found) == 1
    return found[0]


def test_front_end_against_small_signal(bench):
    print("front_end at tt and 0.6 V: DC gain against an ac run, levels, current and delay against a second deck")
    folder, plan, corner, cells, header, jobs = bench
    sizes = job_of(jobs, "front_end", "jls_amp nominal", corner, "0.6")[5]
    assert sizes["amp"] == "jls_amp wn=4u wp=8u wtn=8u wtp=16u"
    vdd = corner.vdd
    value = stages.front_end(header, cells, sizes, vdd, 0.6, str(folder / "front_end"))

    # Run the amplifier again
    half = stages.GAIN_MV / 2000
    step = stages.STEP_MV / 2000
    lines = ["* front end second deck", f'.include "{header}"', f'.include "{cells}"',
             f"vdd VDD 0 {vdd:g}", "vss VSS 0 0", "vcm CM 0 0.6",
             f"vd D 0 dc 0 ac 1 pulse({-step:g} {step:g} 0.2n 20p 20p 1.98n 4n)",
             "ea INA CM D 0 0.5", "eb INB CM D 0 -0.5",
             f"xa INA INB OUT VDD VSS {sizes['amp']}",
             f"xr OUT R VDD VSS jls_inv {sizes['inverter']}",
             "cl R 0 20f", f".option {stages.OPTIONS}",
             ".control", "set num_threads=1", "set wr_singlescale",
             "ac lin 1 1k 1k", "let ac_real = real(v(out))", "let ac_imag = imag(v(out))", "print ac_real ac_imag",
             f"dc vd {-half:g} {half:g} {2 * half:g}", "let dc_high = v(out)[1]", "let dc_low = v(out)[0]",
             "let dc_supply = i(vdd)[1]", "print dc_high dc_low dc_supply",
             "tran 2p 4.4n", "wrdata second_step.txt v(d) v(r)",
             f"echo {stages.DONE}", "quit", ".endc", ".end"]
    second = folder / "second"
    output = stages.run(lines, str(second), "second")
    numbers = {name: float(re.search(rf"^{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE).group(1))
               for name in ("ac_real", "ac_imag", "dc_high", "dc_low", "dc_supply")}
    gain = math.hypot(numbers["ac_real"], numbers["ac_imag"])
    print(f"  gain {value['gain']:.3f} against ac {gain:.3f}; high {value['out_high_v']:.4f} V against "
          f"{numbers['dc_high']:.4f} V; low {value['out_low_v']:.4f} V against {numbers['dc_low']:.4f} V")
    assert numbers["ac_real"] > 0 and abs(numbers["ac_imag"]) < 0.01 * numbers["ac_real"]
    assert value["gain"] == pytest.approx(gain, rel=0.05)
    assert value["out_high_v"] == pytest.approx(numbers["dc_high"], abs=0.01)
    assert value["out_low_v"] == pytest.approx(numbers["dc_low"], abs=0.01)
    assert value["out_high_v"] - value["out_low_v"] > 0.1
    assert value["current_ua"] == pytest.approx(-1e6 * numbers["dc_supply"], rel=0.02)
    assert value["current_ua"] > 0

    # Measure both step delays
    time, traces = measure.read_wrdata(str(second / "second_step.txt"), ("v(d)", "v(r)"))
    difference, restored = traces["v(d)"], traces["v(r)"]
    rising = measure.crossing(time, difference, 0.0, True)
    falling = measure.crossing(time, difference, 0.0, False, rising)
    rise_delay = measure.crossing(time, restored, vdd / 2, False, rising) - rising
    fall_delay = measure.crossing(time, restored, vdd / 2, True, falling) - falling
    print(f"  delay {value['delay_ps']:.1f} ps against {rise_delay / PS:.1f} ps and {fall_delay / PS:.1f} ps")
    assert value["delay_ps"] == pytest.approx(max(rise_delay, fall_delay) / PS, rel=0.02)


def test_operating_point_against_second_deck(bench):
    print("operating: low cell on 1 mm at tt, levels and supply against a second op deck, equation 6 against its terms")
    folder, plan, corner, cells, header, jobs = bench
    instance = job_of(jobs, "operating", "low", corner, "low")[5]
    wire = ladder.read_wire(link.WIRE, corner.res, corner.cap)
    length_um = 1000 * plan["stages"]["operating_segment_mm"]
    value = stages.operating(header, cells, "low", instance, wire, length_um, corner.vdd, str(folder / "operating"))

    # Run the cells again in op
    lines = ["* operating point second deck", f'.include "{header}"', f'.include "{cells}"']
    lines += ladder.pair_subckt("line", wire, length_um)
    lines += [f"vdd VDD 0 {corner.vdd:g}", "vss VSS 0 0", f"va A 0 {corner.vdd:g}", "vb A_N 0 0",
              f"x0 A A_N Z Z_N VSS VDD VSS {instance}", "xw Z Z_N FP FN VSS line",
              f"x1 FP FN Y Y_N VSS VDD VSS {instance}", f".option {stages.OPTIONS}",
              ".control", "set num_threads=1", "op",
              "let near_high = v(z)", "let near_low = v(z_n)", "let far_high = v(fp)", "let far_low = v(fn)",
              "let supply = i(vdd)", "print near_high near_low far_high far_low supply",
              f"echo {stages.DONE}", "quit", ".endc", ".end"]
    output = stages.run(lines, str(folder / "operating_second"), "operating_second")
    numbers = {name: float(re.search(rf"^{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE).group(1))
               for name in ("near_high", "near_low", "far_high", "far_low", "supply")}
    print(f"  far {value['far_high_v']:.4f} V and {value['far_low_v']:.4f} V, VT,n {value['vtn_v']:.3f} V, "
          f"VT,p {value['vtp_v']:.3f} V, equation 6 {value['equation6_v']:.3f} V")
    for figure, name in (("near_high_v", "near_high"), ("near_low_v", "near_low"), ("far_high_v", "far_high"),
                         ("far_low_v", "far_low")):
        assert value[figure] == pytest.approx(numbers[name], abs=1e-4), figure
    assert value["supply_ua"] == pytest.approx(-1e6 * numbers["supply"], rel=1e-3)
    assert value["near_high_v"] > value["far_high_v"] > value["far_low_v"] > value["near_low_v"]

    # Check equation 6 and the thresholds' range
    assert value["equation6_v"] == pytest.approx(corner.vdd - value["vtn_v"] - value["vtp_v"], abs=1e-12)
    assert 0.2 < value["vtn_v"] < 0.8 and 0.2 < value["vtp_v"] < 0.8


def test_operating_unknown_variant_fails(bench, tmp_path):
    print("operating: a variant without known drop devices fails before ngspice")
    folder, plan, corner, cells, header, jobs = bench
    wire = ladder.read_wire(link.WIRE, corner.res, corner.cap)
    with pytest.raises(stages.StageError, match="no drop devices"):
        stages.operating(header, cells, "full", "jl_rep_full", wire, 1000.0, corner.vdd, str(tmp_path))


def test_run_point_counts_lost_bits_at_the_latency(tmp_path, monkeypatch):
    print("run_point takes the bench's figures and sampling, and counts each case's lost bits at its median latency")
    bit = 1e-9
    # A far end that carries 1, 0, 1 with 0.3 bit of latency, and a stand-in that sends 1, 1, 1
    time_axis = [k * bit / 10 for k in range(41)]
    sent = [1, 0, 1]
    far = [0.1 if sent[min(max(int(at / bit - 0.3), 0), 2)] else -0.1 for at in time_axis]

    def run_case(study_link, case, wire, length_um, gbps, vdd, header, cells, folder):
        sampling = link.Sampling(time_axis, far, [1, 1, 1], 0.0, 0.3 * bit)
        return {"delay_ps": 100.0}, sampling, 1.5

    monkeypatch.setattr(link, "run_case", run_case)
    job = (point("baseline", X1, SS, 125.0), link.WIRE, "cells.spice", str(tmp_path))
    found, figures_found, seconds, error = sizing.run_point(job)
    assert error == "" and seconds == 1.5
    assert figures_found == {"delay_ps": 100.0, "lost_bits": 1}


def test_rerun_marks_each_changed_figure(tmp_path):
    print("a re-run table marks a changed figure with the old one, leaves an equal one bare, and needs the old row")
    before, after = str(tmp_path / "before.csv"), str(tmp_path / "after.csv")
    where = dict(length_um=2000.0, gbps=0.5)
    old = [(point("baseline", X2, TT, 25.0, case, **where), figures(lost=0), "") for case in ("prbs", "idle0")]
    new = [(point("baseline", X2, TT, 25.0, "prbs", **where), figures(delay_ps=312.4, swing_mv=1150.2), ""),
           (point("baseline", X2, TT, 25.0, "idle0", **where), figures(lost=2), "")]
    sizing.write_table(old, before)
    sizing.write_table(new, after)
    lines = sizingtables.rerun_table(sizingtables.Rows(sizing.read_table(before)),
                                     sizingtables.Rows(sizing.read_table(after)))
    text = "\n".join(lines)
    print(text)
    assert "     - 312 (was 300)" in text
    assert "     - 1150\n" in text and "(was 1150)" not in text
    assert "     - 0, 2 (was 0)" in text
    sizing.write_table(old[:1], before)
    with pytest.raises(sizing.SizingError, match="no row for"):
        sizingtables.rerun_table(sizingtables.Rows(sizing.read_table(before)),
                                 sizingtables.Rows(sizing.read_table(after)))
