import pytest

from jibeline.bench import ladder, linkmeasure
from jibeline.measure import MeasureError
from jibeline.study import stages, trade

BIT = 2e-9
DELAY = 3e-9
FIRST = 10e-9


def network(high_ohm, low_ohm, load_ohm, source=(0.75, 0.45), delta=2e-6):
    """Near-end voltages of two Thevenin lines joined by a load, as the DC bench reads them.

    The lines are sources of source[0] and source[1] behind high_ohm and low_ohm; a current
    pushed into a line is solved in closed form from the nodal equations of the two nodes."""
    g1, g2, gl = 1 / high_ohm, 1 / low_ohm, 1 / load_ohm

    def solve(i1, i2):
        # (g1 + gl) v1 - gl v2 = g1 s1 + i1 and -gl v1 + (g2 + gl) v2 = g2 s2 + i2
        a, b, c, d = g1 + gl, -gl, -gl, g2 + gl
        r1, r2 = g1 * source[0] + i1, g2 * source[1] + i2
        det = a * d - b * c
        return (r1 * d - b * r2) / det, (a * r2 - c * r1) / det

    base, high, low = solve(0, 0), solve(delta, 0), solve(0, delta)
    current = (base[0] - base[1]) * gl
    return base, high, low, current, delta


def test_source_impedances_in_closed_form():
    print("a 1 kohm and a 2 kohm line into 5 kohm give back 1 kohm and 2 kohm")
    high, low = trade.source_impedances(*network(1000, 2000, 5000))
    assert high == pytest.approx(1000, rel=1e-6)
    assert low == pytest.approx(2000, rel=1e-6)


def test_source_impedances_in_both_orders():
    print("unequal lines in both orders keep their own impedances")
    high, low = trade.source_impedances(*network(3000, 700, 2000))
    assert (high, low) == (pytest.approx(3000, rel=1e-6), pytest.approx(700, rel=1e-6))
    high, low = trade.source_impedances(*network(700, 3000, 2000))
    assert (high, low) == (pytest.approx(700, rel=1e-6), pytest.approx(3000, rel=1e-6))


def test_source_impedances_without_current_or_push_fail():
    print("no DC difference, no current or no pushed current is not a measurement")
    base, high, low, current, delta = network(1000, 2000, 5000)
    with pytest.raises(MeasureError):
        trade.source_impedances(base, high, low, current, 0)
    with pytest.raises(MeasureError):
        trade.source_impedances(base, high, low, 0.0, delta)
    with pytest.raises(MeasureError):
        trade.source_impedances((0.6, 0.6), high, low, current, delta)


def test_source_impedance_of_a_load_larger_than_measured_fails():
    print("a load taken 10% too small leaves a negative drop admittance on a stiff line, which fails")
    base, high, low, current, delta = network(100000, 100000, 5000)
    with pytest.raises(MeasureError):
        trade.source_impedances(base, high, low, current * 1.1, delta)


def waveform(bits, peaks):
    """A far-end difference that holds each bit's level over its slot, from peaks by run position."""
    time, signal = [], []
    position = 0
    for k, bit in enumerate(bits):
        position = position + 1 if k and bits[k - 1] == bit else 1
        level = peaks[min(position, len(peaks)) - 1] * (1 if bit else -1)
        start = FIRST + k * BIT + DELAY
        time += [start + 1e-12, start + BIT - 1e-12]
        signal += [level, level]
    return [FIRST] + time + [time[-1] + BIT], [0.0] + signal + [signal[-1]]


def test_run_levels_of_known_waveform():
    print("each run reaches the level of its length, and runs at the ends are left out")
    bits = [1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 1, 0]
    time, signal = waveform(bits, [0.10, 0.18, 0.24, 0.28, 0.30, 0.31, 0.32])
    levels = linkmeasure.run_levels(time, signal, bits, FIRST, BIT, DELAY, [1, 2, 3, 7])
    assert levels == {1: pytest.approx(0.10), 2: pytest.approx(0.18), 3: pytest.approx(0.24),
                      7: pytest.approx(0.32)}


@pytest.mark.parametrize("first, second", [(0.12, 0.16), (0.16, 0.12)])
def test_run_levels_take_the_least_run_in_both_orders(first, second):
    print(f"two runs of two bits at {first} V and {second} V give the lesser")
    bits = [0, 1, 1, 0, 0, 1, 0]
    time, signal = waveform(bits, [0.1, 0.2])
    # Scale the two runs of two bits apart: bits 1 and 2 are ones, bits 3 and 4 zeros
    for k, at in enumerate(time):
        slot = int((at - FIRST - DELAY) // BIT) if at >= FIRST + DELAY else -1
        if slot in (1, 2):
            signal[k] = first if signal[k] > 0 else signal[k]
        elif slot in (3, 4):
            signal[k] = -second if signal[k] < 0 else signal[k]
    levels = linkmeasure.run_levels(time, signal, bits, FIRST, BIT, DELAY, [2])
    assert levels[2] == pytest.approx(min(first, second))


def test_run_levels_of_a_missing_length_or_a_dead_link_fail():
    print("a run length that the bits do not hold, or a link with no latency, gives no level")
    bits = [0, 1, 0, 0, 1, 1, 0]
    time, signal = waveform(bits, [0.1, 0.2])
    with pytest.raises(MeasureError, match="3"):
        linkmeasure.run_levels(time, signal, bits, FIRST, BIT, DELAY, [1, 3])
    with pytest.raises(MeasureError):
        linkmeasure.run_levels(time, signal, bits, FIRST, BIT, None, [1])


def test_run_levels_outside_the_waveform_fail():
    print("a run whose far-end slot lies past the waveform is not measured")
    bits = [0, 1, 0, 0, 1]
    time, signal = waveform(bits, [0.1, 0.2])
    with pytest.raises(MeasureError):
        linkmeasure.run_levels(time[:4], signal[:4], bits, FIRST, BIT, DELAY, [1, 2])


STAND_IN = """* stand-in of a low-swing cell: each line a source behind a resistor, and a resistor termination
.subckt stand A A_N Z Z_N VBN VDD VSS
RT A A_N 5k
VH ZH VSS 0.75
RH ZH Z 1k
VL ZL VSS 0.45
RL ZL Z_N 2k
RS VDD VSS 12k
.ends stand
"""


def setup(tmp_path, cells_text):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(cells_text)
    wire = ladder.Wire(ohm_per_um=0.25, ground_ff_per_um=0.03, shield_ff_per_um=0.12, partner_ff_per_um=0.12)
    return str(header), str(cells), wire


def test_operating_bench_against_a_stand_in(tmp_path):
    print("the DC bench reads a stand-in's 1 kohm and 2 kohm lines, its 5 kohm load and its 100 uA")
    header, cells, wire = setup(tmp_path, STAND_IN)
    figures = trade.operating(header, cells, {"name": "stand", "cell": "stand"}, wire, 2000, 1.2, str(tmp_path))
    assert figures["zs_high_kohm"] == pytest.approx(1.0, rel=1e-3)
    assert figures["zs_low_kohm"] == pytest.approx(2.0, rel=1e-3)
    # The load is the termination and 500 ohm of wire in each line
    assert figures["rt_kohm"] == pytest.approx(6.0, rel=1e-3)
    assert figures["current_ua"] == pytest.approx(1e6 * 0.3 / 9000, rel=1e-3)
    # Only the cell under test is on its own supply: 1.2 V over 12 kohm
    assert figures["cell_ua"] == pytest.approx(100, rel=1e-3)


def test_operating_bench_with_a_missing_cell_fails(tmp_path):
    print("ngspice without the cell's netlist stops the bench")
    header, cells, wire = setup(tmp_path, "* no cell here\n")
    with pytest.raises(stages.StageError):
        trade.operating(header, cells, {"name": "stand", "cell": "stand"}, wire, 2000, 1.2, str(tmp_path))


def test_garbled_or_missing_table_fails(tmp_path):
    print("a trade table with a word for a number, or no table, fails")
    with pytest.raises(trade.TradeError, match="missing"):
        trade.read_table(str(tmp_path / "none.csv"))
    names = list(trade.KEYS + trade.COLUMNS) + ["error"]
    good = ["nominal", "typ_1p20V_25C", "25"] + ["1"] * len(trade.COLUMNS) + [""]
    path = tmp_path / "trade.csv"
    path.write_text("# test\n" + ",".join(names) + "\n" + ",".join(good) + "\n")
    assert trade.read_table(str(path))[1][0]["rt_kohm"] == 1.0
    bad = list(good)
    bad[3] = "fast"
    path.write_text("# test\n" + ",".join(names) + "\n" + ",".join(bad) + "\n")
    with pytest.raises(trade.TradeError, match="not a number"):
        trade.read_table(str(path))


def test_plan_without_a_cell_fails(tmp_path):
    print("a setting without a cell, or two settings of one name, fail")
    base = 'netlist = "x.spice"\nconditions = ["typ_1p20V_25C"]\nsegment_mm = 2\ngbps = 0.5\nspacing = "min"\n' \
           'runs = [1]\n'
    path = tmp_path / "plan.toml"
    path.write_text(base + '[[setting]]\nname = "a"\n')
    with pytest.raises(trade.TradeError, match="names no cell"):
        trade.read_plan(str(path))
    path.write_text(base + '[[setting]]\nname = "a"\ncell = "c"\n[[setting]]\nname = "a"\ncell = "c"\n')
    with pytest.raises(trade.TradeError, match="name of its own"):
        trade.read_plan(str(path))
    with pytest.raises(trade.TradeError, match="missing"):
        trade.read_plan(str(tmp_path / "none.toml"))


def test_run_levels_count_only_runs_that_start_within():
    print("a run that starts outside the window is left out, and one across the window's end counts")
    bits = [1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0]
    time, signal = waveform(bits, [0.10, 0.20, 0.30])
    levels = linkmeasure.run_levels(time, signal, bits, FIRST, BIT, DELAY, [3], within=(4, 8))
    assert levels == {3: pytest.approx(0.30)}
    with pytest.raises(MeasureError):
        linkmeasure.run_levels(time, signal, bits, FIRST, BIT, DELAY, [3], within=(2, 7))


def test_error_with_a_comma_keeps_its_row(tmp_path):
    print("a run's reason with a comma in it is written so the table still reads back")
    plan = {"runs": [1, 2, 3, 7]}
    corner = type("Corner", (), {"name": "typ_1p20V_25C"})()
    job = ({"name": "drawn"}, None, corner, 25.0)
    path = str(tmp_path / "trade.csv")
    trade.write_table(plan, [(job, {}, "ngspice stopped, at 3 ns")], path, "test")
    names, rows = trade.read_table(path)
    assert rows[0]["error"] == "ngspice stopped; at 3 ns" and rows[0]["rt_kohm"] == ""
