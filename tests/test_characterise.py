import math
import os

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


@pytest.mark.parametrize("value, expected", [(0.4, 0.4), ("vdd - 0.3", 0.9), ("vdd / 2", 0.6)])
def test_levels_read(value, expected):
    assert characterise.level(value, 1.2) == pytest.approx(expected)


@pytest.mark.parametrize("value", ["vss + 1", "vdd -", "__import__('os')"])
def test_levels_garbled(value):
    print(f"refuse level '{value}'")
    with pytest.raises(characterise.CharacteriseError):
        characterise.level(value, 1.2)


def test_swing_too_small_for_thresholds():
    print("a swing narrower than the slew thresholds")
    corner = corners.corner("typ_1p20V_25C", LIMITS)
    narrow = characterise.CellEntry("low_standin", PORTS, (("A", "A_N"),), (), "",
                                    (("A", (0.55, 0.65)), ("A_N", (0.55, 0.65))))
    job = characterise.Job("low_standin", corner, ("A", "A_N"), (), STANDIN, narrow, LOW_LOGIC)
    with pytest.raises(characterise.CharacteriseError, match="outside the swing"):
        characterise.ramp_ns(job, 0.1)
