import os

import pytest

from jibeline import corners
from jibeline.bench import ladder, link
from jibeline.study import equations, stages

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# The link sweep's table, which the project keeps beside the study
TABLE = os.environ.get("JIBELINE_LINK_TABLE", os.path.join(ROOT, "doc", "study", "link_sweep.csv"))
TT = ("typ_1p20V_25C", 25.0)
COLUMNS = "corner,temp_c,cell,case,segment_um,gbps," + ",".join(link.COLUMNS)


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("equations"))
    for path in (equations.JOINED, equations.EXTRACTED, link.WIRE):
        assert os.path.isfile(path), f"{path} is missing; make extract netlist wire writes it"
    jobs = equations.condition_jobs(folder, (TT,), (TT,), ("none", "isolated"))
    results = equations.run_all(folder, jobs)
    return equations.condition_figures(results, *TT)


def test_equation6_against_static_swing(tt):
    print("equation 6 at tt against the static swing at the far end of the extracted link")
    print(f"  VT,n {tt['vtn_v']:.3f} V, abs VT,p {tt['vtp_v']:.3f} V, equation 6 {1000 * tt['equation6_v']:.0f} mV, "
          f"measured {1000 * tt['far_swing_v']:.0f} mV")
    assert tt["equation6_v"] == pytest.approx(tt["far_swing_v"], rel=0.3)


def test_vdd_fed_energy_against_link_wire_energy(tt):
    print("C Vswing VDD per bit on the ladder's line at tt against the link sweep's measured wire energy")
    row = equations.measured_row(link.read_table(TABLE), *TT)
    hand = tt["wire"]["per_bit_fj"]
    print(f"  {hand:.0f} fJ from the equation at {1000 * tt['far_swing_v']:.0f} mV, {row['energy_wire_fj']:.0f} fJ "
          f"measured in the link at a far-end swing of {row['swing_mv']:.0f} mV")
    assert hand == pytest.approx(row["energy_wire_fj"], rel=0.3)


@pytest.mark.xfail(strict=True, reason="the ideal share with the stage isolated saves 172 fJ at tt against 87 fJ "
                                       "from equations 7 and 9 on 856 fF of wire and pins; without a share the output "
                                       "stage draws 283 fC a transition where the C elements of the lines take 145 fC "
                                       "at the static swing, and the isolated share halves the stage's charge to "
                                       "145 fC, so it saves half of a charge that the lines' C elements do not all "
                                       "hold (1692 fF a line)")
def test_equation9_saving_against_ideal_share(tt):
    print("VDD-fed saving of equations 7 and 9 at tt against an ideal share on the extracted cells")
    hand = tt["pins"]["saving_fj"]
    print(f"  equations {hand:.0f} fJ on {tt['pins']['capacitance_ff']:.0f} fF, ideal share "
          f"{tt['isolated_saving_fj']:.0f} fJ with {100 * tt['isolated_equalised']:.0f}% of the far end equalised, "
          f"{1e15 * tt['isolated_capacitance']:.0f} fF implied")
    assert hand == pytest.approx(tt["isolated_saving_fj"], rel=0.3)


def test_ideal_share_saves(tt):
    print("the ideal share saves charge from VDD and equalises the far end")
    assert tt["isolated_saving_fj"] > 0
    assert tt["isolated_equalised"] > equations.EQUALISED_MIN


def test_equations_for_equal_lines():
    print("equation 9 for equal lines is half of equation 7, and the saving half of C Vswing VDD")
    value = equations.equations(100e-15, 0.3, 1.2)
    assert value["equation7_fj"] == pytest.approx(9.0)
    assert value["equation9_fj"] == pytest.approx(4.5)
    assert value["from_vdd_fj"] == pytest.approx(36.0)
    assert value["saving_fj"] == pytest.approx(18.0)
    assert value["per_bit_fj"] == pytest.approx(36.0 * 64 / 127 * 4)


def test_drops_found_by_connectivity():
    print("the drops of the joined netlist: an NMOS and a PMOS group on each line, with their switches")
    found = equations.devices(equations.JOINED)
    groups = equations.drops(found)
    for line in equations.LINES:
        assert groups[("n", line)] and groups[("p", line)]
        assert all(device.gate == "VDD" for device in groups[("n", line)])
        assert all(device.gate == "VSS" for device in groups[("p", line)])
    moved = equations.switches(found, groups)
    assert set(moved.values()) == {"VDD", "VSS"}
    text = "\n".join(equations.gated_netlist(equations.JOINED))
    assert text.count("VDDO") == 1 + sum(1 for rail in moved.values() if rail == "VDD")
    assert text.count("VSSO") == 1 + sum(1 for rail in moved.values() if rail == "VSS")


def operating_output(groups, skip=None, garble=None):
    # The printed lines of a held state with Z high, as ngspice writes them
    values = {"v(z)": 0.75, "v(z_n)": 0.44, "v(fp)": 0.74, "v(fn)": 0.45, "i(vdd)": -1.4e-5}
    # The NMOS drops of Z and the PMOS drops of Z_N conduct
    conducting = [f"@n.x0.{device.name}." for key in (("n", "Z"), ("p", "Z_N")) for device in groups[key]]
    for vector in equations.drop_vectors(groups):
        if vector.endswith("[vth]"):
            values[vector] = 0.53
        else:
            values[vector] = 7e-6 if any(vector.startswith(prefix) for prefix in conducting) else 1e-9
    lines = []
    for name, value in values.items():
        if name == skip:
            continue
        lines.append(f"{name} = {'0.5x' if name == garble else f'{value:e}'}")
    return "\n".join(lines + [equations.DONE])


def test_operating_output_read():
    print("a complete operating-point output gives the swing and equation 6")
    groups = equations.drops(equations.devices(equations.JOINED))
    figures = equations.operating_figures(operating_output(groups), groups, 1.2, 1, "test")
    assert figures["far_swing_v"] == pytest.approx(0.29)
    assert figures["vtn_v"] == pytest.approx(0.53)


def test_missing_or_garbled_vth_fails():
    print("an operating-point output without one drop's vth, or with a value that is no number, fails")
    groups = equations.drops(equations.devices(equations.JOINED))
    vector = next(vector for vector in equations.drop_vectors(groups) if vector.endswith("[vth]"))
    with pytest.raises(stages.StageError, match="0 values"):
        equations.operating_figures(operating_output(groups, skip=vector), groups, 1.2, 1, "test")
    with pytest.raises(stages.StageError, match="not a number"):
        equations.operating_figures(operating_output(groups, garble=vector), groups, 1.2, 1, "test")
    with pytest.raises(stages.StageError, match="0 values"):
        equations.operating_figures(operating_output(groups, skip="v(fn)"), groups, 1.2, 1, "test")


def test_level_not_held_fails():
    print("a held state whose lines sit the wrong way round fails")
    groups = equations.drops(equations.devices(equations.JOINED))
    with pytest.raises(equations.EquationError, match="does not hold"):
        equations.operating_figures(operating_output(groups), groups, 1.2, 0, "test")


def test_unfinished_or_failed_run_fails(tmp_path):
    print("an ngspice run that stops early, cannot print a vector or reports an error fails")
    with pytest.raises(equations.EquationError, match="before the end"):
        equations.run(["* no end marker", "v1 a 0 1", "r1 a 0 1k", ".control", "op", "quit", ".endc", ".end"],
                      str(tmp_path), "early")
    with pytest.raises(equations.EquationError, match="not available"):
        equations.run(["* unknown vector", "v1 a 0 1", "r1 a 0 1k", ".control", "op", "print v(nothing)",
                       f"echo {equations.DONE}", "quit", ".endc", ".end"], str(tmp_path), "unknown")
    with pytest.raises(equations.EquationError, match="ngspice"):
        equations.run(["* unknown model", "v1 a 0 1", "x1 a 0 none_such", ".control", "op",
                       f"echo {equations.DONE}", "quit", ".endc", ".end"], str(tmp_path), "model")


def test_capacitor_lines_read(tmp_path):
    print("capacitors on a net add up, the one to the partner twice; a value that is no number fails")
    path = tmp_path / "cell.spice"
    path.write_text("\n".join([f".subckt {equations.CELL} A A_N Z Z_N VBN VDD VSS", "C0 Z Z_N 1f", "C1 Z VSS 2e-15",
                               "C2 A VSS 1f", f".ends {equations.CELL}"]) + "\n")
    assert equations.net_capacitance(str(path), "Z", "Z_N") == pytest.approx(4e-15)
    with pytest.raises(equations.EquationError, match="no capacitor"):
        equations.net_capacitance(str(path), "A_N", "A")
    path.write_text(path.read_text().replace("2e-15", "2x"))
    with pytest.raises(equations.EquationError, match="not a capacitance"):
        equations.net_capacitance(str(path), "Z", "Z_N")


def test_extracted_pins_read():
    print("Magic's raw netlist gives the driving cell's Z and the receiving cell's A some tens of fF")
    driving = equations.net_capacitance(equations.EXTRACTED, "Z", "Z_N")
    receiving = equations.net_capacitance(equations.EXTRACTED, "A", "A_N")
    print(f"  Z {1e15 * driving:.1f} fF, A {1e15 * receiving:.1f} fF")
    assert 10e-15 < driving < 200e-15
    assert 10e-15 < receiving < 200e-15


def test_missing_netlist_or_subckt_fails(tmp_path):
    print("a netlist that is missing or holds no subcircuit of the cell fails")
    with pytest.raises(equations.EquationError, match="missing"):
        equations.devices(str(tmp_path / "none.spice"))
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(equations.EquationError, match="no complete subcircuit"):
        equations.devices(str(path))


def test_table_without_the_row_fails(tmp_path):
    print("a link table without the jl_rep_low_1 row, or with a row that has no wire energy, fails")
    path = tmp_path / "sweep.csv"
    other = "typ_1p20V_25C,25,jl_rep_full_2,prbs,2000,0.5,900,600,300,0,300,300,1200,0,0,1900,900"
    path.write_text("\n".join(["# test table", COLUMNS, other]) + "\n")
    with pytest.raises(link.LinkError, match="0 rows"):
        equations.measured_row(link.read_table(str(path)), *TT)
    empty = "typ_1p20V_25C,25,jl_rep_low_1,prbs,2000,0.5,,,,,,,,,3,,"
    path.write_text("\n".join(["# test table", COLUMNS, other, empty]) + "\n")
    with pytest.raises(equations.EquationError, match="no wire energy"):
        equations.measured_row(link.read_table(str(path)), *TT)


def test_unknown_share_variant_fails():
    print("a share bench of a variant it does not know fails")
    corner = corners.corner(TT[0])
    wire = ladder.read_wire(link.WIRE, corner.res, corner.cap)
    with pytest.raises(equations.EquationError, match="unknown share variant"):
        equations.share_deck("header.spice", [], wire, corner.vdd, "half")
