import pytest

from jibeline import measure

RAMP = ([0.0, 1.0, 2.0, 3.0], [0.0, 0.4, 0.8, 1.2])


def test_crossing_interpolates():
    print("crossing inside a ramp")
    assert measure.crossing(*RAMP, 0.6, True) == pytest.approx(1.5)
    assert measure.crossing(*RAMP, 0.6, True, start=1.2) == pytest.approx(1.5)


def test_crossing_at_the_last_point():
    print("crossing reached at the last sample")
    assert measure.crossing(*RAMP, 1.2, True) == pytest.approx(3.0)


def test_crossing_past_the_end():
    print("crossing just past the last sample")
    with pytest.raises(measure.MeasureError, match="waveform ends at 3"):
        measure.crossing(*RAMP, 1.2001, True)


def test_crossing_sense():
    print("a rising ramp has no falling crossing")
    with pytest.raises(measure.MeasureError, match="no falling crossing"):
        measure.crossing(*RAMP, 0.6, False)


def test_transition_both_senses():
    print("20-80 transition of rising and falling ramps")
    assert measure.transition(*RAMP, 0.24, 0.96, True) == pytest.approx(1.8)
    falling = (RAMP[0], [1.2 - value for value in RAMP[1]])
    assert measure.transition(*falling, 0.24, 0.96, False) == pytest.approx(1.8)


def test_integrate_window():
    print("trapezoid over a window inside the samples")
    time, values = [0.0, 1.0, 2.0], [0.0, 2.0, 2.0]
    assert measure.integrate(time, values, 0.5, 2.0) == pytest.approx(2.75)
    with pytest.raises(measure.MeasureError, match="outside the waveform"):
        measure.integrate(time, values, 0.5, 2.1)


def test_settled_at_the_limit():
    print("settling just inside and just past the bound, on both edges")
    time = [0.0, 1.0]
    assert measure.settled(time, [1.1765, 1.1765], 1.176, True, 1.0) == 1.1765
    with pytest.raises(measure.MeasureError, match="not yet above"):
        measure.settled(time, [1.1755, 1.1755], 1.176, True, 1.0)
    assert measure.settled(time, [0.0235, 0.0235], 0.024, False, 1.0) == 0.0235
    with pytest.raises(measure.MeasureError, match="not yet below"):
        measure.settled(time, [0.0245, 0.0245], 0.024, False, 1.0)


def test_slowest_in_both_orders():
    print("the slower of two unequal arcs, in both orders")
    fast = {"delay": 10e-12, "transition": 30e-12}
    slow = {"delay": 12e-12, "transition": 20e-12}
    assert measure.slowest([fast, slow]) is slow
    assert measure.slowest([slow, fast]) is slow
    with pytest.raises(measure.MeasureError):
        measure.slowest([])


def write(path, text):
    path.write_text(text)
    return str(path)


def test_wrdata_reads_columns(tmp_path):
    print("read a two-column wrdata file")
    path = write(tmp_path / "ok.txt", " 0 0.1\n 1e-9 0.2\n")
    time, traces = measure.read_wrdata(path, ["v(z)"])
    assert time == [0.0, 1e-9] and traces["v(z)"] == [0.1, 0.2]


@pytest.mark.parametrize("text, message", [
    (" 0 0.1\n 1e-9 abc\n", "not a number"),
    (" 0 0.1\n 1e-9\n", "columns"),
    (" 0 0.1\n 0 0.2\n", "does not increase"),
    (" 0 0.1\n", "fewer than two points"),
    ("", "fewer than two points"),
    (" 0 0.1\n 1e-9 nan\n", "not finite"),
])
def test_wrdata_garbled(tmp_path, text, message):
    print(f"garbled waveform: {message}")
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(path, ["v(z)"])


def test_wrdata_missing(tmp_path):
    print("missing waveform")
    with pytest.raises(measure.MeasureError, match="no waveform"):
        measure.read_wrdata(str(tmp_path / "none.txt"), ["v(z)"])


def test_truncated_waveform(tmp_path):
    print("a waveform that ends before its stop time")
    path = write(tmp_path / "short.txt", " 0 0.1\n 5e-9 0.2\n")
    time, _ = measure.read_wrdata(path, ["v(z)"])
    measure.require_span(path, time, 5e-9)
    with pytest.raises(measure.MeasureError, match="before the stop time"):
        measure.require_span(path, time, 10e-9)


@pytest.mark.parametrize("output, message", [
    ("gain = 12.5\n", None), ("GAIN = 12.5\n", None), ("", "0 values"), ("gain = 1\ngain = 2\n", "2 values"),
    ("gain = fast\n", "'fast' is not a number"), ("gain = inf\n", "is not finite")])
def test_printed_figure(output, message):
    print(f"ngspice output {output!r}: {message or 'one figure'}")
    if message is None:
        assert measure.printed(output, "gain", "run.log") == 12.5
    else:
        with pytest.raises(measure.MeasureError, match=message):
            measure.printed(output, "gain", "run.log")
