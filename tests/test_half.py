import os

import pytest

from jibeline.bench import link
from jibeline.study import half

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_bias_figures_from_the_dc_state():
    print("VBN and the bias cell's current come from the first point of the run, the DC state")
    traces = {"v(vbn)": [0.72, 0.70, 0.69], "i(vvddbias)": [-95e-6, -120e-6, -90e-6]}
    found = half.bias_figures(traces)
    assert found["vbn_v"] == pytest.approx(0.72)
    assert found["bias_ua"] == pytest.approx(95)


def test_ratios_by_hand():
    print("1200 fJ and 900 ps against 2400 fJ and 600 ps: 0.5 and 1.5")
    assert half.ratios({"energy_fj": 1200.0, "delay_ps": 900.0}, {"energy_fj": 2400.0, "delay_ps": 600.0}) == \
        (pytest.approx(0.5), pytest.approx(1.5))
    with pytest.raises(half.HalfError):
        half.ratios({"energy_fj": "", "delay_ps": 900.0}, {"energy_fj": 2400.0, "delay_ps": 600.0})
    with pytest.raises(half.HalfError):
        half.ratios({"energy_fj": 1200.0, "delay_ps": 900.0}, {"energy_fj": 0.0, "delay_ps": 600.0})


def test_half_link_takes_its_bias_cell():
    print("the half link's VBN comes from the bias cell with the setting's own parameters")
    chosen = half.link_of({"params": {"lpt": "1u"}, "bias": {"lt": "4u"}})
    assert chosen.cell == half.CELL and chosen.params == "lpt=1u"
    assert chosen.bias == f"{half.BIAS} lt=4u"
    assert "i(vvddbias)" in link.saved(chosen)


def test_plan_garbled_fails(tmp_path):
    print("a plan without points, with a duplicate or reserved name, or a bad point fails")
    cases = {
        "no_points": 'netlist = "x"\nconditions = []\n[[setting]]\nname = "a"\n',
        "duplicate": 'netlist = "x"\nconditions = []\npoints = [[2, 0.5]]\n'
                     '[[setting]]\nname = "a"\n[[setting]]\nname = "a"\n',
        "reserved": 'netlist = "x"\nconditions = []\npoints = [[2, 0.5]]\n[[setting]]\nname = "baseline"\n',
        "bad_point": 'netlist = "x"\nconditions = []\npoints = [[2, -1]]\n[[setting]]\nname = "a"\n',
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.toml"
        path.write_text(text)
        with pytest.raises(half.HalfError):
            half.read_plan(str(path))
    assert half.read_plan(os.path.join(ROOT, half.PLAN))["setting"]


def test_table_missing_or_garbled_fails(tmp_path):
    print("a missing half table and a garbled number fail")
    with pytest.raises(half.HalfError):
        half.read_table(str(tmp_path / "none.csv"))
    header = ",".join(half.KEYS + half.COLUMNS + ("error",))
    row = ["nominal", "typ_1p20V_25C", "25", "2000", "0.5"] + ["1"] * len(half.COLUMNS) + [""]
    path = tmp_path / "half.csv"
    path.write_text("# written by a test\n" + header + "\n" + ",".join(row) + "\n")
    assert half.read_table(str(path))[0]["vbn_v"] == 1.0
    row[5] = "x"
    path.write_text("# written by a test\n" + header + "\n" + ",".join(row) + "\n")
    with pytest.raises(half.HalfError, match="not a number"):
        half.read_table(str(path))


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_settling_time_by_hand(order):
    print(f"a {order} value that comes within 5 mV of its end 40 ns after the start")
    time_axis = [k * 1e-9 for k in range(101)]
    sign = 1 if order == "rising" else -1
    values = [0.7 - sign * (0.1 if t < 50e-9 else 0.004) for t in time_axis]
    assert half.settling_time(time_axis, values, 10e-9, 0.005) == pytest.approx(39e-9)


def test_settling_that_never_ends_fails():
    print("a value still moving at the end of the run has not settled")
    time_axis = [k * 1e-9 for k in range(101)]
    values = [0.001 * k for k in range(100)] + [0.1]
    with pytest.raises(half.HalfError, match="last tenth"):
        half.settling_time(time_axis, values, 0.0, 0.005)
