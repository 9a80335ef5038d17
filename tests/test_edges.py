"""Edge following of the link bench"""
import pytest

from jibeline import measure
from jibeline.bench import link, linkmeasure

PS = 1e-12
NS = 1e-9
BIT = 2 * NS
VDD = 1.2
RAMP = 100 * PS
PERIOD = len(link.prbs())


def arrival(index, rising, tap, per_segment, first, rise_extra=0.0):
    # Tap 0 is the input of cell 0, one driver and one segment after the source
    return index * BIT + first + tap * per_segment + (rise_extra * (tap + 1) if rising else 0.0)


def edge_points(bits, when, lost=()):
    """Corners of a difference that swings between -VDD and VDD, a straight ramp centred on each arrival."""
    points = [(0.0, VDD if bits[0] else -VDD)]
    for index, at, rising in linkmeasure.sent_edges(bits, BIT):
        if index in lost:
            continue
        centre = when(index, rising)
        before, after = (-VDD, VDD) if rising else (VDD, -VDD)
        points += [(centre - RAMP / 2, before), (centre + RAMP / 2, after)]
    return points


def waveform(per_segment, first=3 * NS, rise_extra=0.0, lost_from=None, lost=(), lead_bits=None):
    """A PRBS run of the bench as ngspice would write it, with every tap a delayed copy of the source.

    Edges in lost vanish from tap lost_from on, as an isolated bit that a stage can't pass.
    """
    bits, lead_bits = link.prbs_bits(lead_bits)
    stop = (lead_bits + PERIOD + link.TAIL_BITS) * BIT
    sources = {"g": edge_points(bits, lambda index, rising: index * BIT)}
    for tap, (prefix, number) in enumerate(link.TAPS):
        gone = lost if lost_from is not None and tap >= lost_from else ()
        sources[f"{prefix}{number}"] = edge_points(
            bits, lambda index, rising, tap=tap: arrival(index, rising, tap, per_segment, first, rise_extra), gone)

    # Sample every tap on the union of all corners, cut at the stop time
    grid = sorted({at for points in sources.values() for at, _ in points if 0.0 <= at <= stop} | {stop})
    traces = {}
    for name in link.saved(link.LOW):
        traces[name] = [0.0] * len(grid)
    for key, points in sources.items():
        tap = "g0" if key == "g" else key
        values = [measure.sample([at for at, _ in points] + [stop + 100 * NS],
                                 [value for _, value in points] + [points[-1][1]], at) for at in grid]
        traces[f"v({tap}p)"] = [VDD / 2 + value / 2 for value in values]
        traces[f"v({tap}n)"] = [VDD / 2 - value / 2 for value in values]
    return bits, (grid, traces)


def measured(per_segment, lead_bits=None, **options):
    bits, result = waveform(per_segment, lead_bits=lead_bits, **options)
    figures, sampling = link.measure_prbs(link.LOW, result, bits, BIT, VDD, PERIOD, lead_bits)
    return figures, sampling


def test_prbs_bits_after_a_lead():
    print("a lead of 16 bits is the period's last 16, then the period twice; a whole period by default")
    bits, lead = link.prbs_bits(16)
    assert lead == 16 and bits[:16] == link.prbs()[-16:] and bits[16:16 + PERIOD] == link.prbs()
    assert link.prbs_bits() == (link.prbs() * 3, PERIOD)
    for wrong in (0, PERIOD + 1):
        with pytest.raises(link.LinkError, match="lead"):
            link.prbs_bits(wrong)


@pytest.mark.parametrize("lead_bits", [16, None])
def test_measured_period_after_a_lead(lead_bits):
    print(f"the measured period follows a lead of {lead_bits or PERIOD} bits: the same delay, edges and bits")
    per_segment = 1300 * PS
    figures, sampling = measured(per_segment, lead_bits=lead_bits)
    assert sampling.first_bit == pytest.approx((lead_bits or PERIOD) * BIT)
    assert sampling.bits == link.prbs()
    assert figures["delay_ps"] == pytest.approx(per_segment / PS, abs=0.01)
    assert figures["lost_edges"] == 0
    assert linkmeasure.lost_bits(sampling.time, sampling.far, sampling.bits, sampling.first_bit, BIT,
                                 sampling.latency) == 0


@pytest.mark.parametrize("bits_of_latency", [1.9, 2.1, 3.5])
def test_delay_past_two_bits(bits_of_latency):
    print(f"edges {bits_of_latency} bits apart between the first tap and the far end")
    per_segment = bits_of_latency * BIT / (link.SEGMENTS - 1)
    figures, sampling = measured(per_segment)
    print(f"  {figures['delay_ps']:.2f} ps a segment, slowest {figures['delay_max_ps']:.2f} ps, "
          f"{figures['lost_edges']} edges lost")
    assert figures["delay_ps"] == pytest.approx(per_segment / PS, abs=0.01)
    assert figures["delay_max_ps"] == pytest.approx(per_segment / PS, abs=0.01)
    assert figures["lost_edges"] == 0
    # The source to the far end is the driver, cell 0 and four segments
    assert sampling.latency == pytest.approx(3 * NS + link.SEGMENTS * per_segment, abs=1 * PS)
    assert linkmeasure.lost_bits(sampling.time, sampling.far, sampling.bits, sampling.first_bit, BIT,
                                 sampling.latency) == 0


def test_delay_by_hand():
    print("3.5 bits of 2 ns over three segments give 2333.3 ps a segment")
    figures, _ = measured(3.5 * 2000 / 3 * PS)
    assert round(figures["delay_ps"], 1) == 2333.3


@pytest.mark.parametrize("rise_extra", [150 * PS, -150 * PS])
def test_unequal_edges_in_both_orders(rise_extra):
    print(f"rising edges {rise_extra / PS:+.0f} ps a segment against falling ones: the mean and the slowest")
    per_segment = 1300 * PS
    figures, _ = measured(per_segment, rise_extra=rise_extra)
    rising = per_segment + rise_extra
    # The measured period of a PRBS7 holds 32 rising and 32 falling edges
    assert figures["delay_ps"] == pytest.approx((rising + per_segment) / 2 / PS, abs=0.01)
    assert figures["delay_max_ps"] == pytest.approx(max(rising, per_segment) / PS, abs=0.01)
    assert figures["lost_edges"] == 0


def isolated_bits(bits, start, stop):
    # Indices of the rising and falling edge of each single one inside the period
    return [index for index in range(start + 1, stop - 1)
            if bits[index] and not bits[index - 1] and not bits[index + 1]]


def test_an_edge_that_never_arrives():
    print("an isolated one that vanishes at the third tap loses its two edges, and no other edge moves")
    bits = link.prbs() * 3
    first = isolated_bits(bits, PERIOD + 10, 2 * PERIOD)[0]
    per_segment = 2600 * PS
    figures, sampling = measured(per_segment, lost_from=2, lost=(first, first + 1))
    print(f"  bit {first}: {figures['lost_edges']} edges lost, {figures['delay_ps']:.2f} ps a segment")
    assert figures["lost_edges"] == 2
    assert figures["delay_ps"] == pytest.approx(per_segment / PS, abs=0.01)
    assert figures["delay_max_ps"] == pytest.approx(per_segment / PS, abs=0.01)
    # Sampled where the median edge would have arrived, the lost bit reads the wrong sense
    assert figures["swing_mv"] < 0
    assert linkmeasure.lost_bits(sampling.time, sampling.far, sampling.bits, sampling.first_bit, BIT,
                                 sampling.latency) == 1


def test_follow_keeps_order_past_a_lost_pulse():
    print("two taps 2.5 bits apart: a lost pulse drops its own edges, whatever comes later")
    bits = [0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0]
    sent = linkmeasure.sent_edges(bits, BIT)
    delay = 2.5 * BIT
    kept = [(at + delay, rising) for index, at, rising in sent if index not in (2, 3)]
    reached = linkmeasure.follow(sent, kept)
    assert [index for index, _, _ in reached] == [index for index, _, _ in sent if index not in (2, 3)]
    assert all(at == pytest.approx(dict((i, t) for i, t, _ in sent)[index] + delay) for index, at, _ in reached)


def test_follow_takes_no_crossing_of_the_other_sense_or_before():
    print("a crossing of the other sense, or one before the edge passed the previous tap, is not followed")
    sent = [(1, 1 * NS, True)]
    assert linkmeasure.follow(sent, [(2 * NS, False)]) == []
    assert linkmeasure.follow(sent, [(0.5 * NS, True)]) == []
    assert linkmeasure.follow(sent, [(0.5 * NS, True), (1.5 * NS, True)]) == [(1, 1.5 * NS, True)]


def test_source_must_cross_at_every_boundary():
    print("a source crossing that is missing, of the wrong sense or extra fails")
    bits = [0, 1, 0, 0, 1]
    sent = linkmeasure.sent_edges(bits, BIT)
    good = [(at, rising) for _, at, rising in sent]
    assert [index for index, _, _ in linkmeasure.label_source(sent, good, 50 * PS, 10 * NS)] == [1, 2, 4]
    with pytest.raises(measure.MeasureError, match="2 times where 3 edges"):
        linkmeasure.label_source(sent, good[:2], 50 * PS, 10 * NS)
    with pytest.raises(measure.MeasureError, match="where the edge of bit 2"):
        linkmeasure.label_source(sent, [good[0], (good[1][0], True), good[2]], 50 * PS, 10 * NS)
    with pytest.raises(measure.MeasureError, match="4 times where 3 edges"):
        linkmeasure.label_source(sent, good + [(9 * NS, False)], 50 * PS, 10 * NS)


@pytest.mark.parametrize("text, message", [
    (None, "wrote no waveform"),
    ("0 1.2 0\n1e-9 garbled\n", "columns where"),
    ("0 " + " ".join(["0"] * len(link.saved(link.LOW))) + "\n", "fewer than two points"),
    ("".join(f"{k}e-10 " + " ".join(["0"] * len(link.saved(link.LOW))) + "\n" for k in range(3)), "before the stop"),
])
def test_missing_or_garbled_waveform_fails(tmp_path, monkeypatch, text, message):
    print(f"a link run whose waveform is {'missing' if text is None else 'garbled'} fails")

    def fake_run(path, folder, stepping=False):
        if text is not None:
            name = [line.split()[1] for line in open(path) if line.startswith("wrdata ")][0]
            (tmp_path / "run" / name).write_text(text)
        return link.DONE

    monkeypatch.setattr(link, "run_ngspice", fake_run)
    wire = link.ladder.Wire(0.44, 0.03, 0.12, 0.12)
    with pytest.raises(link.LinkError, match=message):
        link.run_case(link.LOW, "idle0", wire, 500, 1.0, VDD, "header.spice", "cells.spice", str(tmp_path / "run"))


def test_swing_of_a_lost_edge_past_the_waveform_is_not_measured():
    print("20 bits of latency against 16 bits of tail: the period's last edges never arrive, and the swing of a")
    print("  lost edge would be sampled after the waveform ends, so it is not measured rather than read as zero")
    per_segment = 20 * BIT / (link.SEGMENTS + 1)
    figures, _ = measured(per_segment, first=per_segment)
    print(f"  {figures['lost_edges']} edges lost")
    assert figures["lost_edges"] >= 1
    assert "swing_mv" not in figures


@pytest.mark.xfail(strict=True, reason="listed miss: a hop of two bits or more can carry an edge past the next edge "
                   "of its sense, and where the waveform ends before the last edges arrive the matching of least "
                   "total delay shifts edges onto the crossings of edges two earlier (signoff/pending, "
                   "plan:bench:long_hop)")
def test_edges_cut_off_by_the_end_do_not_shift_the_others():
    print("a hop of 5.5 bits whose last two edges never arrive before the waveform ends; the others keep theirs")
    bits = [0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 0]
    sent = linkmeasure.sent_edges(bits, BIT)
    delay = 5.5 * BIT
    arrived = [(at + delay, rising) for _, at, rising in sent[:-2]]
    reached = linkmeasure.follow_taps(sent, [arrived])[0]
    assert sorted(reached) == [index for index, _, _ in sent[:-2]]
    assert all(reached[index] == pytest.approx(at + delay) for index, at, _ in sent[:-2])


def test_pulse_lost_among_the_first_edges_of_a_short_hop():
    print("a hop of 1.5 bits loses an isolated bit among its first edges; the other edges keep their crossings")
    bits = [1, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0]
    sent = linkmeasure.sent_edges(bits, BIT)
    delay = 1.5 * BIT
    lost = (sent[1][0], sent[2][0])
    arrived = [(at + delay, rising) for index, at, rising in sent if index not in lost]
    reached = linkmeasure.follow_taps(sent, [arrived])[0]
    assert sorted(reached) == [index for index, _, _ in sent if index not in lost]
