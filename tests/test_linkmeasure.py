import math

import pytest

from jibeline import measure
from jibeline.bench import linkmeasure

PS = 1e-12
NS = 1e-9


def ramp(start, stop, low, high):
    # A straight edge from low to high between start and stop, flat elsewhere
    time = [0.0, start, stop, 10 * NS]
    return time, [low, low, high, high]


def pair(start, stop, vdd=1.2, rising=True):
    time, true = ramp(start, stop, 0.0, vdd)
    complement = [vdd - value for value in true]
    if not rising:
        true, complement = complement, true
    return time, linkmeasure.difference(true, complement)


def test_energy_of_an_ideal_switch():
    print("an ideal switch charges 100 fF to 0.3 V from 1.2 V; the supply gives C Vswing VDD")
    capacitance, swing, vdd, tau = 100e-15, 0.3, 1.2, 20 * PS
    # The switch closes at 100 ps and the capacitor charges through 200 ohm towards the swing
    time = [0.0, 99.999 * PS] + [100 * PS + k * 0.5 * PS for k in range(0, 3801)]
    current = [0.0, 0.0] + [-(swing / 200.0) * math.exp(-(t - 100 * PS) / tau) for t in time[2:]]
    energy = linkmeasure.energy_per_bit(time, current, vdd, 0.0, 2 * NS, 2)
    # In femtojoules, so that approx's absolute floor does not hide the figure
    assert energy * 1e15 == pytest.approx(capacitance * swing * vdd / 2 * 1e15, rel=2e-3)
    assert energy * 1e15 != pytest.approx(capacitance * swing * swing / 2 * 1e15, rel=0.5)


def test_energy_needs_bits():
    print("energy per bit over no bits fails")
    with pytest.raises(measure.MeasureError, match="0 bits"):
        linkmeasure.energy_per_bit([0.0, 1.0], [0.0, 0.0], 1.2, 0.0, 1.0, 0)


def test_charge_into_the_wire_only():
    print("returned charge is not counted")
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    current = [0.0, 2.0, 0.0, -2.0, 0.0]
    assert linkmeasure.charge_in(time, current, 0.0, 4.0) == pytest.approx(2.0)


def test_crossing_of_a_pair():
    print("a pair of ramps crosses halfway")
    time, signal = pair(1 * NS, 2 * NS)
    for rising in (True, False):
        time, signal = pair(1 * NS, 2 * NS, rising=rising)
        found = linkmeasure.crossings(time, signal, 0.0, 0.0, 5 * NS)
        assert [(at / NS, sense) for at, sense in found] == [(pytest.approx(1.5, rel=1e-9), rising)]


def pulse_train(levels, bit_time, delay, edge):
    # Far-end signal of a bit list, each edge a straight ramp of the given length after the delay
    time = [0.0]
    values = [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            at = k * bit_time + delay
            time += [at - edge / 2, at + edge / 2]
            values += [levels[k - 1], levels[k]]
    time.append(len(levels) * bit_time + delay + bit_time)
    values.append(levels[-1])
    return time, values


def test_worst_swing_in_both_orders():
    print("the smaller of two unequal swings is the worst, whichever edge comes first")
    bit_time = 1 * NS
    for first, second in ((0.5, 0.3), (0.3, 0.5)):
        # A rising edge to +first, then a falling edge to -second
        time = [0.0, 1.0 * NS, 1.2 * NS, 3.0 * NS, 3.2 * NS, 6.0 * NS]
        values = [-second, -second, first, first, -second, -second]
        edges = linkmeasure.crossings(time, values, 0.0, 0.0, 6 * NS)
        assert [rising for _, rising in edges] == [True, False]
        assert linkmeasure.worst_swing(time, values, edges, bit_time) == pytest.approx(min(first, second))


def test_swing_of_a_short_bit_is_negative():
    print("a bit that ends before half a bit gives a negative swing")
    time = [0.0, 1.0 * NS, 1.1 * NS, 1.3 * NS, 1.4 * NS, 4 * NS]
    values = [-1.0, -1.0, 1.0, 1.0, -1.0, -1.0]
    edges = linkmeasure.crossings(time, values, 0.0, 0.0, 4 * NS)
    assert linkmeasure.worst_swing(time, values, edges[:1], 1 * NS) == pytest.approx(-1.0)


def test_no_bit_lost_just_inside_the_limit():
    print("an edge late by just under half a bit loses nothing; just over, one bit")
    bit_time = 1 * NS
    bits = [0, 0, 1, 0, 0, 1, 1, 0, 0, 0]
    levels = [1.0 if bit else -1.0 for bit in bits]
    late = 200 * PS
    for extra, lost in ((0.49 * bit_time, 0), (0.51 * bit_time, 1)):
        far_time, far = pulse_train(levels, bit_time, late, 10 * PS)
        # Delay only the rising edge of the isolated bit
        shifted = list(far_time)
        shifted[1] += extra
        shifted[2] += extra
        sent = linkmeasure.sent_edges(bits, bit_time)
        reached = linkmeasure.follow_taps(sent, [linkmeasure.crossings(shifted, far, 0.0, 0.0, 20 * NS)])
        delay = linkmeasure.latency(sent[2:], reached[-1])
        assert delay / PS == pytest.approx(late / PS, rel=1e-6)
        assert linkmeasure.lost_bits(shifted, far, bits, 0.0, bit_time, delay) == lost


def test_a_stuck_link_loses_the_other_bits():
    print("a far end that never moves loses every bit of the other level")
    bits = [0, 1, 1, 0, 1]
    time, values = [0.0, 10 * NS], [-1.0, -1.0]
    sent = linkmeasure.sent_edges(bits, 1 * NS)
    reached = linkmeasure.follow_taps(sent, [[]])
    assert reached == [{}]
    assert linkmeasure.latency(sent, reached[-1]) is None
    assert linkmeasure.lost_bits(time, values, bits, 0.0, 1 * NS, None) == 3


def test_sample_past_the_waveform_fails():
    print("a bit sampled after the waveform ends is an error")
    with pytest.raises(measure.MeasureError, match="outside the waveform"):
        linkmeasure.lost_bits([0.0, 1 * NS], [1.0, 1.0], [1, 1], 0.0, 1 * NS, 0.2 * NS)


def test_garbled_waveform_fails(tmp_path):
    print("a garbled or missing waveform fails with its line")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.2 0\n1e-9 1.2 nan?\n")
    with pytest.raises(measure.MeasureError, match="garbled.txt:2: not a number"):
        measure.read_wrdata(str(garbled), ["v(a)", "v(b)"])
    with pytest.raises(measure.MeasureError, match="wrote no waveform"):
        measure.read_wrdata(str(tmp_path / "missing.txt"), ["v(a)"])


def test_sampler_agrees_with_the_linear_sample():
    print("the bisecting sampler gives the same value as the linear scan, and fails outside")
    time, values = [0.0, 1 * NS, 1.5 * NS, 4 * NS], [0.0, 1.0, -0.5, 0.25]
    value = linkmeasure.sampler(time, values)
    for at in (0.0, 0.3 * NS, 1 * NS, 1.2 * NS, 3.9 * NS, 4 * NS):
        assert value(at) == pytest.approx(measure.sample(time, values, at), abs=1e-12)
    with pytest.raises(measure.MeasureError, match="outside the waveform"):
        value(4.1 * NS)


def test_open_window_of_known_edges():
    print("rising edges 100 ps later than falling ones leave a window of a bit less 100 ps")
    bit_time, delay, late = 1 * NS, 200 * PS, 100 * PS
    bits = [0, 0, 1, 0, 1, 1, 0, 0, 1, 0]
    time, far = [0.0], [-1.0]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            at = k * bit_time + delay + (late if bits[k] else 0.0)
            time += [at - 5 * PS, at + 5 * PS]
            far += [far[-1], 1.0 if bits[k] else -1.0]
    time.append((len(bits) + 2) * bit_time)
    far.append(far[-1])
    shifts = [delay + bit_time * (k / 100 - 1) for k in range(201)]
    # From the second bit, as the bench samples its idle cases
    lost = linkmeasure.lost_at_shifts(time, far, bits[1:], bit_time, bit_time, shifts)
    width, centre = linkmeasure.open_window(shifts, lost, delay)
    # The grid's 10 ps step can lose one step at each side
    assert bit_time - late - 20 * PS <= width <= bit_time - late
    assert centre == pytest.approx(delay + late / 2, abs=10 * PS)
    assert linkmeasure.lost_bits(time, far, bits[1:], bit_time, bit_time, centre) == 0


def test_widest_window_in_both_orders():
    print("of two open runs of unequal width the wider wins, whichever comes first")
    shifts = [float(k) for k in range(12)]
    for lost, centre in (([3, 0, 0, 1, 0, 0, 0, 0, 2, 0, 0, 3], 5.5), ([3, 0, 0, 0, 0, 1, 0, 0, 2, 0, 0, 3], 2.5)):
        assert linkmeasure.open_window(shifts, lost, 6.0) == (3.0, centre)


def test_equal_windows_nearest_the_reference():
    print("of two equally wide open runs the one nearer the latency wins; a tie fails")
    shifts = [float(k) for k in range(9)]
    lost = [2, 0, 0, 1, 1, 1, 0, 0, 2]
    assert linkmeasure.open_window(shifts, lost, 1.0) == (1.0, 1.5)
    assert linkmeasure.open_window(shifts, lost, 7.0) == (1.0, 6.5)
    with pytest.raises(measure.MeasureError, match="equally wide"):
        linkmeasure.open_window(shifts, lost, 4.0)


def test_closed_window_counts_the_least_loss():
    print("with no open shift the width is 0 and the centre lies in the widest run of the least loss")
    shifts = [float(k) for k in range(8)]
    assert linkmeasure.open_window(shifts, [5, 2, 2, 2, 3, 2, 4, 5], 3.0) == (0.0, 2.0)


def test_window_at_the_search_end_is_undecided():
    print("an open run that reaches either end of the searched shifts fails")
    shifts = [float(k) for k in range(6)]
    for lost in ([0, 0, 1, 2, 2, 2], [2, 2, 2, 1, 0, 0]):
        with pytest.raises(measure.MeasureError, match="reaches the end"):
            linkmeasure.open_window(shifts, lost, 2.5)
    with pytest.raises(measure.MeasureError, match="sampling shifts"):
        linkmeasure.open_window(shifts, [0, 0], 2.5)


def test_shift_outside_the_waveform_loses_every_bit():
    print("a shift that samples outside the waveform counts every bit as lost")
    time, values = [0.0, 4 * NS], [1.0, 1.0]
    bits = [1, 1, 1]
    counts = linkmeasure.lost_at_shifts(time, values, bits, 0.0, 1 * NS, [-0.6 * NS, 0.0, 1.4 * NS, 1.6 * NS])
    assert counts == [3, 0, 0, 3]
