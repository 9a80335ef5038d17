import os
import re

import pytest

from jibeline import characterise, corners
from jibeline.bench import idle, ladder, link

BIT = 2e-9
GBPS = 0.5
LENGTH_UM = 500
RAMP = link.RAMP_PS * 1e-12


@pytest.fixture(scope="module")
def wire():
    return ladder.read_wire(link.WIRE, "typ")


def source_points(lines, name):
    # The corners of a source's PWL, in seconds and volts
    found = [line for line in lines if line.startswith(f"{name} ")]
    assert len(found) == 1, f"the deck has {len(found)} {name} lines"
    text = re.search(r"pwl\((.*)\)", found[0]).group(1).split()
    return [(float(at.rstrip("n")) * 1e-9, float(value)) for at, value in zip(text[::2], text[1::2])]


def same_points(got, want):
    assert len(got) == len(want), f"{len(got)} corners where {len(want)} were expected"
    for one, other in zip(got, want):
        assert one == pytest.approx(other, abs=1e-15)


def test_long_deck_holds_the_idle_then_the_pattern(wire):
    print("the 10 us deck holds each level for 10 us, then sends the bench's single bit, with the largest step")
    lead = idle.lead_bits(10e-6, BIT)
    assert lead == 5000
    for level in (0, 1):
        run = idle.Run(level, (), lead, BIT / 20)
        lines, stop = idle.deck(link.LOW, run, wire, 2000, BIT, 1.2, "header.spice", "cells.spice", "wave.txt")
        edge = 10e-6 + link.IDLE_LEAD_BITS * BIT
        high, low = 1.2 * level, 1.2 * (1 - level)
        expected = [(0.0, high), (edge - RAMP / 2, high), (edge + RAMP / 2, low), (edge + BIT - RAMP / 2, low),
                    (edge + BIT + RAMP / 2, high)]
        same_points(source_points(lines, "vsp"), expected)
        same_points(source_points(lines, "vsn"), [(at, 1.2 - value) for at, value in expected])
        assert stop == pytest.approx(10e-6 + 16 * BIT)
        assert f"tran {link.MAX_STEP_PS / 1000:g}n 10032n 0 0.1n" in lines
        assert "wrdata wave.txt v(g0p) v(g0n) v(s0p) v(s0n) v(f1p) v(f1n) v(f2p) v(f2n) v(f3p) v(f3n) v(f4p) v(f4n)" in lines


def test_prbs_deck_goes_quiet_before_the_idle(wire):
    print("after a PRBS7 period the source holds the idle level for the whole idle, then sends the bit")
    run = idle.Run(0, tuple(link.prbs()), idle.lead_bits(1e-6, BIT), BIT / 4)
    lines, stop = idle.deck(link.LOW, run, wire, 2000, BIT, 1.2, "header.spice", "cells.spice", "wave.txt")
    points = source_points(lines, "vsp")
    period = len(link.prbs()) * BIT
    settled = [value for at, value in points if at <= period + RAMP / 2]
    after = [(at, value) for at, value in points if at > period + RAMP / 2]
    assert settled[-1] == 0
    assert after[0] == pytest.approx((period + 1e-6 + link.IDLE_LEAD_BITS * BIT - RAMP / 2, 0), abs=1e-15)
    assert stop == pytest.approx(period + 1e-6 + 16 * BIT)
    assert f"tran {link.MAX_STEP_PS / 1000:g}n {stop * 1e9:.6g}n 0 0.5n" in lines


def test_op_deck_is_the_bench_deck(wire):
    print("the start from .op writes the bench's own idle deck, tran line and vectors unchanged")
    lines, stop = idle.deck(link.LOW, idle.Run(1, (), 0), wire, 2000, BIT, 1.2, "h.spice", "c.spice", "w.txt")
    bench = link.deck(link.LOW, wire, 2000, [1, 1, 1, 0] + [1] * 12, BIT, 1.2, "h.spice", "c.spice", "w.txt",
                      16 * BIT)
    assert lines == bench and stop == pytest.approx(16 * BIT)


def test_idle_not_a_whole_number_of_bits():
    print("an idle that is not a whole number of bits fails")
    assert idle.lead_bits(0.05e-6, BIT) == 25
    with pytest.raises(idle.IdleError, match="whole number"):
        idle.lead_bits(0.0501e-6, BIT)


def fake_ngspice(monkeypatch, output, waveform=None):
    # The launcher that a run calls, writing the given waveform and printing the given output
    def run(path, folder):
        if waveform is not None:
            name = os.path.splitext(os.path.basename(path))[0] + ".txt"
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(waveform)
        with open(os.path.splitext(path)[0] + ".log", "w") as handle:
            handle.write(output)
        return output

    monkeypatch.setattr(characterise, "run_ngspice", run)


def run_fake(tmp_path, wire):
    run = idle.Run(0, (), idle.lead_bits(0.05e-6, BIT), BIT / 20)
    return idle.run_one(link.FULL, run, "fake", wire, LENGTH_UM, GBPS, 1.2, "header.spice", "cells.spice",
                        str(tmp_path))


def test_run_without_its_end_marker_fails(tmp_path, monkeypatch, wire):
    print("a run that stops before the end marker fails")
    fake_ngspice(monkeypatch, "Note: transient started\n", "0 0 1.2 0 1.2 0 1.2 0 1.2 0 1.2 0 1.2\n1e-9 0 1.2 0 1.2 0 1.2 0 1.2 0 1.2 0 1.2\n")
    with pytest.raises(idle.IdleError, match="stopped before the end"):
        run_fake(tmp_path, wire)


def test_missing_waveform_fails(tmp_path, monkeypatch, wire):
    print("a run that wrote no waveform fails")
    fake_ngspice(monkeypatch, f"{link.DONE}\n")
    with pytest.raises(idle.IdleError, match="wrote no waveform"):
        run_fake(tmp_path, wire)


@pytest.mark.parametrize("what, waveform, message", [
    ("a value that is not finite", "0 0 1.2 0 1.2 0 1.2 0 1.2 0 1.2 0 1.2\n1e-9 0 1.2 nan 1.2 0 1.2 0 1.2 0 1.2 0 1.2\n", "not finite"),
    ("a word for a number", "0 0 1.2 0 1.2 0 1.2 0 1.2 0 1.2 0 1.2\n1e-9 0 1.2 zero 1.2 0 1.2 0 1.2 0 1.2 0 1.2\n", "not a number"),
    ("a short row", "0 0 1.2 0 1.2 0 1.2 0 1.2 0 1.2 0 1.2\n1e-9 0 1.2 0 1.2\n", "columns"),
    ("an early end", "0 0 1.2 0 1.2 0 1.2 0 1.2 0 1.2 0 1.2\n1e-9 0 1.2 0 1.2 0 1.2 0 1.2 0 1.2 0 1.2\n", "before the stop time"),
], ids=["nan", "word", "short row", "cut short"])
def test_garbled_waveform_fails(tmp_path, monkeypatch, wire, what, waveform, message):
    print(f"a waveform with {what} fails")
    fake_ngspice(monkeypatch, f"{link.DONE}\n", waveform)
    with pytest.raises(idle.IdleError, match=message):
        run_fake(tmp_path, wire)


def test_step_control_complaints():
    print("the short idle fails the comparison when it moves a figure beyond its tolerance or lacks one")
    op = {"delay_ps": 980.0, "swing_mv": 180.0, "level_mv": -285.6, "lost_bits": 0}
    assert idle.step_control(op, dict(op, delay_ps=982.9), "here") == []
    assert "delay_ps by +3.50 ps" in idle.step_control(op, dict(op, delay_ps=983.5), "here")[0]
    assert "lost_bits" in idle.step_control(op, dict(op, lost_bits=1), "here")[0]
    lacking = {key: value for key, value in op.items() if key != "swing_mv"}
    assert "only one" in idle.step_control(op, lacking, "here")[0]


def test_window_needs_both_levels():
    print("lost bits need both levels of a start; one level alone fails")
    sampling = link.Sampling([0.0, 1e-8], [-1.0, -1.0], [0], BIT, None)
    key = ("typ_1p20V_25C", 25.0, "full", "idle", 0)
    with pytest.raises(idle.IdleError, match="levels \\[0\\] ran"):
        idle.lost_bits({key: {}}, {key: sampling}, BIT)


def test_short_idle_agrees_with_op(tmp_path, wire):
    print("jl_rep_full_1 on 0.5 mm: a 0.2 us idle under the long runs' step control against the start from .op")
    corner = corners.corner("typ_1p20V_25C")
    path = link.netlist_of(link.FULL.cell)
    assert os.path.isfile(path), f"{path} is missing; make netlist writes it"
    header = link.own_header(corner, corner.temp, str(tmp_path))
    figures, samplings = {}, {}
    for start, lead in (("op", None), ("idle", idle.lead_bits(0.2e-6, BIT))):
        for level in (0, 1):
            run = idle.Run(level, (), 0) if lead is None else idle.Run(level, (), lead, link.FULL.step_ps * 1e-12)
            key = ("typ_1p20V_25C", 25.0, "full", start, level)
            figures[key], samplings[key], seconds = idle.run_one(
                link.FULL, run, f"{start}{level}", wire, LENGTH_UM, GBPS, corner.vdd, header,
                os.path.abspath(path), str(tmp_path))
            print(f"  {idle.named(key)}: {figures[key]['delay_ps']:.2f} ps, {figures[key]['swing_mv']:.1f} mV, "
                  f"ngspice {seconds:.1f} s")
    idle.lost_bits(figures, samplings, BIT)
    for level in (0, 1):
        op = figures[("typ_1p20V_25C", 25.0, "full", "op", level)]
        ours = figures[("typ_1p20V_25C", 25.0, "full", "idle", level)]
        assert ours["delay_ps"] == pytest.approx(op["delay_ps"], abs=3)
        assert ours["swing_mv"] == pytest.approx(op["swing_mv"], abs=3)
        assert ours["level_mv"] == pytest.approx(op["level_mv"], abs=1)
        assert ours["lost_bits"] == op["lost_bits"] == 0
        assert idle.step_control(op, ours, "full") == []


def test_source_as_the_bench_writes_it():
    print("the source written to the femtosecond is the bench's where six digits suffice, and keeps its ramp later")
    bits = idle.pattern(0)
    assert idle.pwl(bits, BIT, 1.2) == link.pwl(bits, BIT, 1.2, RAMP)
    assert idle.pwl(bits, BIT, 1.2, invert=True) == link.pwl(bits, BIT, 1.2, RAMP, invert=True)
    late = [0] * 5000 + bits
    assert "10005.975n 0 10006.025n 1.2" in idle.pwl(late, BIT, 1.2)
    assert "10006n 0 10006n 1.2" in link.pwl(late, BIT, 1.2, RAMP)
