import math
import os
import re

import pytest

from jibeline import characterise, corners, liberty, logic, measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDIN = os.path.join(ROOT, "tests", "cases", "rc_standin.spice")
GARBLED = os.path.join(ROOT, "tests", "cases", "garbled_standin.spice")
LIMITS = os.path.join(ROOT, "signoff", "jibeline.limits.toml")
PORTS = ("A", "A_N", "Z", "Z_N", "VBN", "VDD", "VSS")

# Stand-in values, as drawn in tests/cases/rc_standin.spice. Energies and capacitances are
# compared in fJ and fF, because pytest.approx's absolute tolerance of 1e-12 would pass any
# value in joules or farads.
RON = 2e3
C_INPUT = 10e-15
C_INNER = 20e-15
R_LEAK = 1.2e9

LOGIC = logic.Logic(title="ideal switched RC", inputs=("A", "A_N"), outputs={"Z": "!A_N", "Z_N": "!A"},
                    grid=logic.REPEATER_GRID)
ENTRY = characterise.CellEntry("rc_standin", PORTS, (("A", "A_N"),), (("VBN", "open"),), "", ())


def job(netlist=STANDIN, cell="rc_standin"):
    corner = corners.corner("typ_1p20V_25C", LIMITS)
    return characterise.Job(cell, corner, ("A", "A_N"), (), netlist, ENTRY, LOGIC)


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    print("characterise the ideal RC stand-in at the typical corner")
    folder = str(tmp_path_factory.mktemp("worker0"))
    return characterise.characterise_job(job(), folder)


def point(standin, i, j):
    figures, edges = standin["table"][(i, j)]
    return figures, edges


@pytest.mark.parametrize("figure, factor, keys", [
    ("delay", math.log(2), (("A_N", "Z", "rise"), ("A", "Z_N", "fall"))),
    ("transition", math.log(4), (("A_N", "Z", "rise"), ("A", "Z_N", "rise"))),
])
def test_standin_against_rc(standin, figure, factor, keys):
    figures, _ = point(standin, 0, 2)
    load = LOGIC.grid.loads_pf[2] * 1e-12
    for key, capacitance in zip(keys, (load + C_INNER, load)):
        expected = factor * RON * capacitance
        print(f"{key} {figure}: {figures[key][figure] * 1e12:.2f} ps against {factor:.3f} RC = "
              f"{expected * 1e12:.2f} ps")
        assert figures[key][figure] == pytest.approx(expected, rel=0.03)


def test_energy_into_load_is_cv2(standin):
    vdd = 1.2
    load = LOGIC.grid.loads_pf[2] * 1e-12
    _, edges = point(standin, 0, 2)
    leak = vdd * vdd / R_LEAK

    # Z rises on the first edge and charges the inner capacitor too
    for edge, output, capacitance in ((0, "Z", load + C_INNER), (1, "Z_N", load)):
        supply, window, switching, _ = edges[edge]
        assert (output, True) in switching
        print(f"edge {edge}: {(supply - leak * window) * 1e15:.2f} fJ against C V^2 = "
              f"{capacitance * vdd * vdd * 1e15:.2f} fJ")
        assert (supply - leak * window) * 1e15 == pytest.approx(capacitance * vdd * vdd * 1e15, rel=0.02)


def test_pair_energy_split(standin):
    vdd = 1.2
    figures = characterise.assemble([standin], LOGIC, ENTRY, vdd)
    rise = figures["arcs"][("A_N", "Z", "rise")]["energy"][0][2]
    fall = figures["arcs"][("A", "Z_N", "fall")]["energy"][0][2]
    expected = C_INNER * vdd * vdd
    print(f"the two arcs of the first edge hold {(rise + fall) * 1e15:.2f} fJ against "
          f"{expected * 1e15:.2f} fJ beyond the load")
    assert (rise + fall) * 1e15 == pytest.approx(expected * 1e15, rel=0.03)
    assert rise * 1e15 == pytest.approx(fall * 1e15)


def test_input_capacitance(standin):
    figures = characterise.assemble([standin], LOGIC, ENTRY, 1.2)
    for (pin, edge), value in sorted(figures["capacitance"].items()):
        print(f"{pin} {edge}: {value * 1e15:.3f} fF against {C_INPUT * 1e15:.0f} fF")
        assert value * 1e15 == pytest.approx(C_INPUT * 1e15, rel=0.02)


def test_leakage_is_v2_over_r(standin):
    figures = characterise.assemble([standin], LOGIC, ENTRY, 1.2)
    expected = 1.2 * 1.2 / R_LEAK
    for state, power in figures["leakage"].items():
        print(f"{state}: {power * 1e12:.1f} pW against V^2/R = {expected * 1e12:.1f} pW")
        assert power == pytest.approx(expected, rel=0.01)


def test_max_capacitance_by_hand(standin):
    figures = characterise.assemble([standin], LOGIC, ENTRY, 1.2)
    rows = [[value * 1e9 for value in line] for key, table in figures["arcs"].items() if key[1] == "Z"
            for line in table["transition"]]
    limit = LOGIC.grid.slews_ns[-1]
    found = liberty.max_capacitance(LOGIC.grid, rows, limit)
    expected = (limit * 1e-9 / (math.log(4) * RON) - C_INNER) * 1e12
    print(f"max_capacitance {found:.4f} pF against {expected:.4f} pF from the RC formula")
    assert found == pytest.approx(expected, rel=0.03)


def test_max_capacitance_worst_row_in_both_orders():
    print("the slower row sets the limit, in both orders")
    grid = logic.Grid(slews_ns=(0.1, 1.0), loads_pf=(0.1, 1.0), settle_ns=1)
    fast, slow = [0.1, 0.5], [0.2, 1.1]
    assert liberty.max_capacitance(grid, [fast, slow], 1.0) == pytest.approx(0.1 + 0.9 * 0.8 / 0.9)
    assert liberty.max_capacitance(grid, [slow, fast], 1.0) == pytest.approx(0.1 + 0.9 * 0.8 / 0.9)


def test_max_capacitance_at_the_least_load():
    print("a transition just under and at the limit on the least load")
    grid = logic.Grid(slews_ns=(0.1, 1.0), loads_pf=(0.1, 1.0), settle_ns=1)
    assert liberty.max_capacitance(grid, [[0.999, 1.5]], 1.0) == pytest.approx(0.1 + 0.9 * 0.001 / 0.501)
    with pytest.raises(liberty.LibertyError, match="least load"):
        liberty.max_capacitance(grid, [[1.0, 1.5]], 1.0)


def test_missing_netlist(tmp_path):
    print("a missing netlist")
    with pytest.raises(characterise.CharacteriseError, match="netlist is missing"):
        characterise.characterise_job(job(str(tmp_path / "none.spice")), str(tmp_path))


def test_garbled_netlist_fails(tmp_path):
    print("a netlist that ngspice can't read")
    with pytest.raises(characterise.CharacteriseError, match="ngspice"):
        characterise.characterise_job(job(GARBLED, "garbled_standin"), str(tmp_path))


def test_wrong_corner():
    print("a corner that the specification does not name")
    with pytest.raises(corners.CornerError, match="unknown corner 'nokit_1p20V_25C'"):
        corners.corner("nokit_1p20V_25C", LIMITS)
    with pytest.raises(corners.CornerError, match="unknown corner"):
        characterise.characterise(["jl_rep_full_1"], ["nokit_1p20V_25C"], 1, limits=LIMITS)


def test_output_stopped_early():
    print("ngspice output that stops before the table ends")
    output = "leak 0 vdd = -1e-9\npoint 0 done\n"
    with pytest.raises(characterise.CharacteriseError, match="stopped before the end"):
        characterise.check_output(output, job(), "deck.log")


@pytest.mark.parametrize("output, message", [
    ("leak 0 vdd = -1e-9\n", "no leakage"),
    ("leak 0 vdd = abc\nleak 0 A = 0\nleak 0 A_N = 0\nleak 1 vdd = 0\nleak 1 A = 0\nleak 1 A_N = 0\n",
     "not a number"),
])
def test_leakage_garbled(output, message):
    print(f"garbled leakage: {message}")
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_leakage(output, job(), "deck.log")


def test_missing_point_waveform(tmp_path):
    print("a point whose waveform was never written")
    with pytest.raises(measure.MeasureError, match="no waveform"):
        measure.read_wrdata(str(tmp_path / characterise.point_file(3)), characterise.saved_names(job()))


LOW_LEVELS = (("A", (0.4, 0.8)), ("A_N", (0.4, 0.8)), ("Z", (0.45, 0.75)), ("Z_N", (0.45, 0.75)))
LOW_LOGIC = logic.Logic(title="ideal low-swing switched RC", inputs=("A", "A_N"),
                        outputs={"Z": "!A_N", "Z_N": "!A"}, grid=logic.REPEATER_GRID, swing="low")
LOW_ENTRY = characterise.CellEntry("low_standin", PORTS, (("A", "A_N"),), (("VBN", "open"),), "", LOW_LEVELS)


@pytest.fixture(scope="module")
def low_standin(tmp_path_factory):
    print("characterise the low-swing stand-in at the typical corner")
    folder = str(tmp_path_factory.mktemp("worker1"))
    corner = corners.corner("typ_1p20V_25C", LIMITS)
    netlist = os.path.join(ROOT, "tests", "cases", "low_standin.spice")
    job = characterise.Job("low_standin", corner, ("A", "A_N"), (), netlist, LOW_ENTRY, LOW_LOGIC)
    return characterise.characterise_job(job, folder)


def test_low_swing_delay_and_slew(low_standin):
    figures, _ = low_standin["table"][(0, 2)]
    rc = RON * LOGIC.grid.loads_pf[2] * 1e-12
    delay = math.log(2) * rc
    slew = math.log(0.26 / 0.14) * rc
    result = figures[("A_N", "Z", "rise")]
    print(f"delay {result['delay'] * 1e12:.2f} ps against {delay * 1e12:.2f} ps, "
          f"45-55 slew {result['transition'] * 1e12:.2f} ps against {slew * 1e12:.2f} ps")
    assert result["delay"] == pytest.approx(delay, rel=0.03)
    assert result["transition"] == pytest.approx(slew, rel=0.03)


def test_low_swing_capacitance_over_its_swing(low_standin):
    figures = characterise.assemble([low_standin], LOW_LOGIC, LOW_ENTRY, 1.2)
    for (pin, edge), value in sorted(figures["capacitance"].items()):
        print(f"{pin} {edge}: {value * 1e15:.3f} fF over a 0.4 V swing")
        assert value * 1e15 == pytest.approx(C_INPUT * 1e15, rel=0.02)


def test_low_swing_cell_goes_to_its_own_file(low_standin, tmp_path, monkeypatch):
    print("a low-swing cell is written to the low library with thresholds inside the swing")
    monkeypatch.setitem(logic.CELLS, "low_standin", LOW_LOGIC)
    corner = corners.corner("typ_1p20V_25C", LIMITS)
    figures = {(corner.name, "low_standin"): characterise.assemble([low_standin], LOW_LOGIC, LOW_ENTRY, 1.2)}
    lef = os.path.join(ROOT, "lef", "jl_rep_full_1.lef")
    written = liberty.write_all([corner], {"low_standin": LOW_ENTRY}, figures, ["low_standin"], lef,
                                str(tmp_path))
    assert [os.path.basename(path) for path in written] == ["jibeline_low_typ_1p20V_25C.lib"]
    text = open(written[0]).read()
    assert "slew_lower_threshold_pct_rise : 45;" in text and "slew_upper_threshold_pct_fall : 55;" in text


@pytest.mark.parametrize("value, expected", [(0.4, 0.4), ("vdd - 0.3", 0.9), ("vdd / 2", 0.6),
                                             ("low_drive_0 + 0.01", 0.452), ("-(0.1 - vdd) * 0.5", 0.55)])
def test_levels_read(value, expected):
    assert characterise.level(value, 1.2, (("low_drive_0", 0.442),)) == pytest.approx(expected)


@pytest.mark.parametrize("value", ["vss + 1", "vdd -", "__import__('os')", "vdd ** 2", "temp / 100", True])
def test_levels_garbled(value):
    print(f"refuse level '{value}'")
    with pytest.raises(characterise.CharacteriseError, match=f"level '{re.escape(str(value))}'"):
        characterise.level(value, 1.2, (("low_drive_0", 0.442),))


def test_output_thresholds_outside_levels():
    print("output levels that hold the thresholds at the typical corner but not at the slow one")
    entry = characterise.CellEntry("low_standin", PORTS, (("A", "A_N"),), (), "",
                                   (("Z", (0.5, 0.7)), ("Z_N", (0.5, 0.7))))
    characterise.check_levels("low_standin", entry, LOW_LOGIC, corners.corner("typ_1p20V_25C", LIMITS))
    with pytest.raises(characterise.CharacteriseError,
                       match=r"45% of VDD \(0.486 V\) lies outside the levels of Z at slow_1p08V_125C"):
        characterise.check_levels("low_standin", entry, LOW_LOGIC, corners.corner("slow_1p08V_125C", LIMITS))


@pytest.mark.parametrize("swing, ramp", [("full", 0.1 / 0.6), ("low", 0.1 / 0.1)])
def test_ramp_spans_the_input_swing(swing, ramp):
    print(f"a {swing}-swing input's ramp, whose slew thresholds are shares of its own levels")
    corner = corners.corner("typ_1p20V_25C", LIMITS)
    cell_logic = LOW_LOGIC if swing == "low" else LOGIC
    entry = LOW_ENTRY if swing == "low" else ENTRY
    job = characterise.Job("low_standin", corner, ("A", "A_N"), (), STANDIN, entry, cell_logic)
    assert characterise.ramp_ns(job, 0.1) == pytest.approx(ramp)


# A stand-in whose input carries a 20 kohm termination and levels centred below half of VDD
TERMINATED_LOGIC = logic.Logic(title="ideal switched RC behind a termination", inputs=("A", "A_N"),
                               outputs={"Z": "A", "Z_N": "A_N"}, grid=logic.REPEATER_GRID, swing="low")
TERMINATED_ENTRY = characterise.CellEntry(
    "terminated_standin", PORTS, (("A", "A_N"),), (("VBN", "open"),), "",
    (("A", (0.35, 0.75)), ("A_N", (0.35, 0.75)), ("Z", (0.38, 0.72)), ("Z_N", (0.38, 0.72))))


@pytest.fixture(scope="module")
def terminated_standin(tmp_path_factory):
    print("characterise the terminated stand-in at the typical corner")
    folder = str(tmp_path_factory.mktemp("worker2"))
    corner = corners.corner("typ_1p20V_25C", LIMITS)
    netlist = os.path.join(ROOT, "tests", "cases", "terminated_standin.spice")
    job = characterise.Job("terminated_standin", corner, ("A", "A_N"), (), netlist, TERMINATED_ENTRY,
                           TERMINATED_LOGIC)
    return characterise.characterise_job(job, folder)


def test_terminated_input_capacitance(terminated_standin):
    figures = characterise.assemble([terminated_standin], TERMINATED_LOGIC, TERMINATED_ENTRY, 1.2)
    for (pin, edge), value in sorted(figures["capacitance"].items()):
        print(f"{pin} {edge}: {value * 1e15:.3f} fF beside the termination, against {C_INPUT * 1e15:.0f} fF")
        assert value * 1e15 == pytest.approx(C_INPUT * 1e15, rel=0.02)


def test_input_delay_from_mid_swing(terminated_standin):
    figures, _ = terminated_standin["table"][(1, 2)]
    rc = RON * LOGIC.grid.loads_pf[2] * 1e-12

    # Z rises from 0.35 V to 0.75 V as the pair crosses at 0.55 V, and is timed at 0.6 V
    expected = math.log(0.4 / 0.15) * rc
    found = figures[("A", "Z", "rise")]["delay"]
    print(f"delay from the input's mid-swing {found * 1e12:.2f} ps against {expected * 1e12:.2f} ps")
    assert found == pytest.approx(expected, rel=0.03)


# The DC levels of a jl_rep_low_1 output into the next cell's termination drive A and A_N, and Z
# and Z_N must pass a level about a tenth of the swing inside them
LOW_PARAMS = {
    "typ_1p20V_25C": {"low_drive_0": 0.442, "low_drive_1": 0.748, "low_out_0": 0.47, "low_out_1": 0.72},
    "slow_1p08V_125C": {"low_drive_0": 0.403, "low_drive_1": 0.656, "low_out_0": 0.43, "low_out_1": 0.63},
}
LOW_NAMED = ('{A = ["low_drive_0", "low_drive_1"], A_N = ["low_drive_0", "low_drive_1"], '
             'Z = ["low_out_0", "low_out_1"], Z_N = ["low_out_0", "low_out_1"]}')
LOW_LINES = ('{A = ["0.442 + (vdd - 1.2) * 0.039 / 0.12", "0.748 + (vdd - 1.2) * 0.092 / 0.12"], '
             'A_N = ["0.442 + (vdd - 1.2) * 0.039 / 0.12", "0.748 + (vdd - 1.2) * 0.092 / 0.12"], '
             'Z = ["0.47 + (vdd - 1.2) * 0.04 / 0.12", "0.72 + (vdd - 1.2) * 0.09 / 0.12"], '
             'Z_N = ["0.47 + (vdd - 1.2) * 0.04 / 0.12", "0.72 + (vdd - 1.2) * 0.09 / 0.12"]}')


def low_config(folder, levels, corner_params=""):
    text = "\n".join([
        corner_params,
        "[[cell]]",
        'name = "jl_rep_low_1"',
        'ports = "A A_N Z Z_N VBN VDD VSS"',
        'legal = "A ^ A_N"',
        'bias = {VBN = "open"}',
        'fixture = "XR Z Z_N VSS rhigh w=0.5u l=6.05u b=0"',
        f"levels = {levels}",
    ])
    path = folder / "config.toml"
    path.write_text(text + "\n")
    return str(path)


def low_limits(folder, params):
    lines = []
    for corner in corners.read(LIMITS).values():
        lines += ["[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"', f"vdd = {corner.vdd}",
                  f"temp = {corner.temp}", f'res = "{corner.res}"', f'cap = "{corner.cap}"']
        if corner.name in params:
            pairs = ", ".join(f"{key} = {value}" for key, value in params[corner.name].items())
            lines.append(f"params = {{{pairs}}}")
    path = folder / "limits.toml"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "slow_1p08V_125C"])
@pytest.mark.parametrize("form", ["lines in vdd", "corner params"])
def test_levels_per_corner(tmp_path, corner_name, form):
    print(f"levels of jl_rep_low_1 at {corner_name}, written as {form}")
    named = form == "corner params"
    config = low_config(tmp_path, LOW_NAMED if named else LOW_LINES)
    limits = low_limits(tmp_path, LOW_PARAMS if named else {})
    entry = characterise.read_entry("jl_rep_low_1", config)
    corner = corners.corner(corner_name, limits)
    levels = characterise.corner_levels("jl_rep_low_1", entry, corner)
    params = LOW_PARAMS[corner_name]
    expected = {"A": ("low_drive_0", "low_drive_1"), "Z": ("low_out_0", "low_out_1")}
    for pin, (low, high) in expected.items():
        partner = f"{pin}_N"
        print(f"  {pin} and {partner}: {levels[pin][0]:.4f} V and {levels[pin][1]:.4f} V")
        assert levels[pin] == levels[partner] == pytest.approx((params[low], params[high]), abs=1e-9)
    jobs = characterise.plan("jl_rep_low_1", corner, str(tmp_path / "none.spice"), entry)
    assert [job.group for job in jobs] == [("A", "A_N")]


def test_level_param_missing_at_one_corner(tmp_path):
    print("a level that names a param which only the typical corner holds")
    config = low_config(tmp_path, LOW_NAMED)
    limits = low_limits(tmp_path, {"typ_1p20V_25C": LOW_PARAMS["typ_1p20V_25C"]})
    entry = characterise.read_entry("jl_rep_low_1", config)
    characterise.plan("jl_rep_low_1", corners.corner("typ_1p20V_25C", limits), "none.spice", entry)
    with pytest.raises(characterise.CharacteriseError,
                       match="levels of A at slow_1p08V_125C: level 'low_drive_0' names low_drive_0, "
                             "which is neither vdd nor a param"):
        characterise.plan("jl_rep_low_1", corners.corner("slow_1p08V_125C", limits), "none.spice", entry)


@pytest.mark.parametrize("levels, message", [
    ('{A = {typ_1p20V_25C = [0.442, 0.748]}}', r"levels of A must be \[low, high\]"),
    ("{A = [0.442, 0.6, 0.748]}", r"levels of A must be \[low, high\]"),
    ("{A = [true, 0.748]}", r"levels of A must be \[low, high\]"),
    ("[0.442, 0.748]", "levels must be a table of pins"),
    ("{B = [0.442, 0.748]}", "levels name B, which is not among the ports"),
])
def test_levels_garbled_in_entry(tmp_path, levels, message):
    print(f"refuse the entry's levels {levels}")
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_entry("jl_rep_low_1", low_config(tmp_path, levels))


@pytest.mark.parametrize("levels, message", [
    ('{A = ["vdd -", 0.748], A_N = ["vdd -", 0.748]}', "levels of A at typ_1p20V_25C: level 'vdd -' can't be read"),
    ('{A = ["temp / 1000", 0.748], A_N = ["temp / 1000", 0.748]}', "names temp, which is neither vdd nor a param"),
    ("{A = [0.748, 0.442], A_N = [0.748, 0.442]}", "not two rising values within the rails"),
    ("{A = [0.442, 1.3], A_N = [0.442, 1.3]}", "not two rising values within the rails"),
    ("{A = [0.442, 0.748], A_N = [0.44, 0.748]}", "the pair A and A_N has unequal levels at typ_1p20V_25C"),
])
def test_levels_garbled_at_a_corner(tmp_path, levels, message):
    print(f"refuse the levels {levels} at the typical corner")
    entry = characterise.read_entry("jl_rep_low_1", low_config(tmp_path, levels))
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.plan("jl_rep_low_1", corners.corner("typ_1p20V_25C", LIMITS), "none.spice", entry)


def test_corner_params_only_in_the_specification(tmp_path):
    print("corner params in the configuration, where signoff refuses them on an included corner")
    corner_params = '[[corner]]\nname = "typ_1p20V_25C"\nparams = {low_drive_0 = 0.442}\n'
    with pytest.raises(characterise.CharacteriseError, match="corner typ_1p20V_25C has params here"):
        characterise.read_entry("jl_rep_low_1", low_config(tmp_path, LOW_NAMED, corner_params))


def test_corner_param_garbled(tmp_path):
    print("a corner param that is not a number")
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
                    'params = {low_drive_0 = "0.442"}\n')
    with pytest.raises(corners.CornerError, match="param low_drive_0 of corner typ_1p20V_25C is '0.442'"):
        corners.read(str(path))
