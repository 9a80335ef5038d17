import os
import re

import pytest

from jibeline import corners
from jibeline.bench import ladder, link

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LENGTH_UM = 500
GBPS = 1.0
# Rising transitions of PRBS7 in one period, and all transitions
RISES = 32
TRANSITIONS = 64


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("link")
    corner = corners.corner("typ_1p20V_25C")
    header = link.own_header(corner, corner.temp, str(folder))
    netlist = folder / "cells.spice"
    texts = []
    for cell in (link.FULL.cell, link.KIT_CELL):
        path = link.netlist_of(cell)
        assert os.path.isfile(path), f"{path} is missing; make extract netlist writes it"
        with open(path) as handle:
            texts.append(handle.read())
    netlist.write_text("\n".join(texts))
    return folder, corner, header, str(netlist), ladder.read_wire(link.WIRE, corner.res)


RESULTS = {}


def run(setup, chosen, case="prbs"):
    # Every case of the link at once, because its lost bits come from their common window
    folder, corner, header, netlist, wire = setup
    if chosen not in RESULTS:
        RESULTS[chosen] = link.run_link(chosen, link.CASES, wire, LENGTH_UM, GBPS, corner.vdd, header, netlist,
                                        str(folder / chosen.name))[:2]
    figures, window = RESULTS[chosen]
    return {**figures[case], **window}


def test_full_link_energy_against_hand(setup):
    print("full-swing pair: wire energy against C_eff VDD^2 for each transition of each segment")
    wire, vdd = setup[4], setup[1].vdd
    figures = run(setup, link.FULL)
    # Each transition raises one line of every segment, and the falling partner doubles the coupling
    line = (wire.to_ground_ff_per_um + 2 * wire.partner_ff_per_um) * LENGTH_UM * 1e-15
    hand = TRANSITIONS * link.SEGMENTS * line * vdd * vdd / len(link.prbs())
    print(f"  wire {figures['energy_wire_fj']:.1f} fJ, hand {hand * 1e15:.1f} fJ, total {figures['energy_fj']:.1f} fJ")
    assert figures["energy_wire_fj"] == pytest.approx(hand * 1e15, rel=0.05)
    assert figures["energy_fj"] == pytest.approx(hand * 1e15, rel=0.25)
    assert figures["energy_fj"] > figures["energy_wire_fj"] > 0
    assert figures["lost_bits"] == 0
    # Half a bit after each crossing the short segment has settled to the full difference
    assert figures["swing_mv"] == pytest.approx(1000 * vdd, rel=0.03)


def test_kit_chain_energy_against_hand(setup):
    print("kit chain on one line: only rising edges draw the wire's charge from VDD")
    wire, vdd = setup[4], setup[1].vdd
    figures = run(setup, link.kit_link())
    line = (wire.to_ground_ff_per_um + wire.partner_ff_per_um) * LENGTH_UM * 1e-15
    hand = RISES * link.SEGMENTS * line * vdd * vdd / len(link.prbs())
    print(f"  wire {figures['energy_wire_fj']:.1f} fJ, hand {hand * 1e15:.1f} fJ")
    assert figures["energy_wire_fj"] == pytest.approx(hand * 1e15, rel=0.05)
    assert figures["swing_mv"] == pytest.approx(1000 * vdd, rel=0.03)


def second_run(setup, chosen, name, bits, control):
    # The bench's own deck with ngspice measures in place of the waveform dump
    folder, corner, header, netlist, wire = setup
    bit_time = 1e-9 / GBPS
    lines = link.deck(chosen, wire, LENGTH_UM, bits, bit_time, corner.vdd, header, netlist, "second.txt",
                      len(bits) * bit_time)
    done = lines.index(f"echo {link.DONE}")
    lines[done:done] = control
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    path = run_folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return link.run_ngspice(str(path), str(run_folder))


@pytest.mark.parametrize("chosen", [link.FULL, link.kit_link()], ids=["full", "kit"])
def test_delay_against_ngspice_measure(setup, chosen):
    print(f"delay per segment of the {chosen.name} link: the PRBS figure against ngspice's measure of two edges")
    vdd = setup[1].vdd
    figures = run(setup, chosen)

    # A pair crosses where its lines meet, a single line at half VDD
    def at(tap):
        if chosen.pair:
            return f"v(f{tap}p)=v(f{tap}n)"
        return f"v(f{tap})={vdd / 2:g}"

    # One rising and one falling edge, so both senses enter the mean as in the PRBS
    output = second_run(setup, chosen, f"step_{chosen.name}", [0] * 3 + [1] * 6 + [0] * 6, [
        f"meas tran near1 when {at(1)} cross=1",
        f"meas tran far1 when {at(link.SEGMENTS)} cross=1",
        f"meas tran near2 when {at(1)} cross=2",
        f"meas tran far2 when {at(link.SEGMENTS)} cross=2",
        "echo second delay = $&far1 $&near1 $&far2 $&near2",
    ])
    match = re.search(r"^second delay = (\S+) (\S+) (\S+) (\S+)$", output, re.MULTILINE)
    assert match, "ngspice printed no measured delay"
    far1, near1, far2, near2 = (float(value) for value in match.groups())
    second = ((far1 - near1) + (far2 - near2)) / 2 / (link.SEGMENTS - 1) * 1e12
    print(f"  PRBS {figures['delay_ps']:.1f} ps, one rising and one falling edge {second:.1f} ps")
    assert figures["delay_ps"] == pytest.approx(second, rel=0.05)


def test_static_energy_against_operating_point(setup):
    print("static part: the first point of the run against ngspice's own operating point")
    vdd = setup[1].vdd
    figures = run(setup, link.FULL)
    # The PRBS starts with a one, so two ones give the same operating point in a short run
    output = second_run(setup, link.FULL, "op", link.prbs()[:2], ["op", "echo second supply = $&i(vvdd)"])
    match = re.search(r"^second supply = (\S+)$", output, re.MULTILINE)
    assert match, "ngspice printed no supply current"
    hand = -float(match.group(1)) * vdd / (GBPS * 1e9) * 1e15
    print(f"  static {figures['energy_static_fj']:.3g} fJ, operating point {hand:.3g} fJ a bit")
    assert figures["energy_static_fj"] == pytest.approx(hand, rel=0.05)


def test_idle_cases_arrive(setup):
    print("a single bit after an idle run at each level arrives, no slower than the PRBS edges by half")
    prbs = run(setup, link.FULL)
    for case in ("idle0", "idle1"):
        figures = run(setup, link.FULL, case)
        assert figures["lost_bits"] == 0
        assert figures["delay_ps"] == pytest.approx(prbs["delay_ps"], rel=0.5)


def test_missing_netlist_fails(setup, tmp_path):
    print("a link run on a netlist that does not exist fails")
    folder, corner, header, netlist, wire = setup
    with pytest.raises(link.LinkError, match="ngspice"):
        link.run_case(link.FULL, "idle0", wire, LENGTH_UM, GBPS, corner.vdd, header,
                      str(tmp_path / "none.spice"), str(tmp_path / "run"))


def test_prbs7():
    print("PRBS7: 127 bits, 64 ones, longest runs of seven ones and six zeros")
    bits = link.prbs()
    assert len(bits) == 127
    assert sum(bits) == 64
    text = "".join(map(str, bits * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_source_ramps_centre_on_the_boundary():
    print("a source edge is centred on its bit boundary, the complement inverted")
    text = link.pwl([0, 1, 1], 1e-9, 1.2, 50e-12)
    assert text == "pwl(0n 0 0.975n 0 1.025n 1.2)"
    text = link.pwl([0, 1, 1], 1e-9, 1.2, 50e-12, invert=True)
    assert text == "pwl(0n 1.2 0.975n 1.2 1.025n 0)"


def sweep_rows(delays, lost=None, windows=None, segment_um=1000.0):
    # One point at tt and 1 Gb/s for each cell, its window 800 ps unless given
    lost = lost or {}
    windows = windows or {}
    return [{"corner": "typ_1p20V_25C", "temp_c": 25.0, "cell": cell, "case": "prbs", "segment_um": segment_um,
             "gbps": 1.0, "delay_ps": delay, "lost_bits": lost.get(cell, 0), "window_ps": windows.get(cell, 800.0)}
            for cell, delay in delays.items()]


def test_nearest_buffer_in_both_orders():
    print("the kit buffer nearest in delay wins, slower or faster, in either order")
    for first, second in (("sg13g2_buf_4", "sg13g2_buf_8"), ("sg13g2_buf_8", "sg13g2_buf_4")):
        delays = {"jl_rep_full_1": 500.0, first: 400.0, second: 700.0}
        cell, distances = link.nearest_kit_cell(sweep_rows(delays))
        assert cell == first
        assert distances[second] > distances[first]


def test_nearest_buffer_must_not_lose_bits():
    print("a buffer that loses bits where the full-swing link does not is left out")
    delays = {"jl_rep_full_1": 500.0, "sg13g2_buf_2": 510.0, "sg13g2_buf_8": 300.0}
    cell, _ = link.nearest_kit_cell(sweep_rows(delays, {"sg13g2_buf_2": 1}))
    assert cell == "sg13g2_buf_8"
    with pytest.raises(link.LinkError, match="every kit buffer loses bits"):
        link.nearest_kit_cell(sweep_rows({"jl_rep_full_1": 500.0, "sg13g2_buf_2": 510.0}, {"sg13g2_buf_2": 2}))
    with pytest.raises(link.LinkError, match="loses no bit"):
        link.nearest_kit_cell(sweep_rows({"jl_rep_full_1": 500.0, "sg13g2_buf_2": 510.0}, {"jl_rep_full_1": 1}))


def test_nearest_buffer_needs_half_a_bit_of_window():
    print("a buffer whose open window is just under half a bit is left out; just over, it counts")
    delays = {"jl_rep_full_2": 500.0, "sg13g2_buf_8": 510.0, "sg13g2_buf_16": 300.0}
    for window, chosen in ((499.0, "sg13g2_buf_16"), (501.0, "sg13g2_buf_8")):
        rows = sweep_rows(delays, windows={"sg13g2_buf_8": window})
        assert link.nearest_kit_cell(rows, "jl_rep_full_2")[0] == chosen


def test_nearest_buffer_at_one_length():
    print("the choice at one length ignores the buffers' runs at another")
    rows = (sweep_rows({"jl_rep_full_2": 500.0, "sg13g2_buf_8": 510.0, "sg13g2_buf_16": 300.0}, segment_um=2000.0) +
            sweep_rows({"jl_rep_full_2": 100.0, "sg13g2_buf_8": 500.0, "sg13g2_buf_16": 110.0}, segment_um=500.0))
    assert link.nearest_kit_cell(rows, "jl_rep_full_2", segment_um=2000.0)[0] == "sg13g2_buf_8"
    assert link.nearest_kit_cell(rows, "jl_rep_full_2", segment_um=500.0)[0] == "sg13g2_buf_16"
    with pytest.raises(link.LinkError, match="no point"):
        link.nearest_kit_cell(rows, "jl_rep_full_2", segment_um=1000.0)


def test_sweep_table_garbled(tmp_path):
    print("a sweep table with a short row or a word for a number fails")
    path = tmp_path / "sweep.csv"
    path.write_text("corner,temp_c,cell,case,segment_um,gbps,delay_ps\ntt,25,a,prbs,1000,1\n")
    with pytest.raises(link.LinkError, match="row 2 has 6 fields"):
        link.read_table(str(path))
    path.write_text("corner,temp_c,cell,case,segment_um,gbps,delay_ps\ntt,25,a,prbs,1000,1,fast\n")
    with pytest.raises(link.LinkError, match="not a number"):
        link.read_table(str(path))
    with pytest.raises(link.LinkError, match="missing"):
        link.read_table(str(tmp_path / "none.csv"))


def test_bench_times(tmp_path):
    print("bench times summed by corner and temperature; a run without its time fails")
    for run, seconds in (("typ_1p20V_25C_gbps_1_seg_mm_0.5", 10), ("typ_1p20V_25C_gbps_0.5_seg_mm_0.5", 12),
                         ("slow_1p08V_125C_gbps_1_seg_mm_0.5_temp_-40", 7)):
        (tmp_path / run).mkdir()
        (tmp_path / run / "command.log").write_text(
            "* full prbs 500 um 1 Gb/s: ngspice 3.1 s\n* full idle0 500 um 1 Gb/s: ngspice 0.4 s\n"
            f"full_lost_bits = 0\n* link bench took {seconds}.0 s\n")
    totals = link.bench_times(str(tmp_path), ["typ_1p20V_25C", "slow_1p08V_125C"])
    assert totals == {"typ_1p20V_25C": (2, 4, 22.0), "slow_1p08V_125C at -40 C": (1, 2, 7.0)}
    (tmp_path / "slow_1p08V_125C_gbps_1_seg_mm_1").mkdir()
    (tmp_path / "slow_1p08V_125C_gbps_1_seg_mm_1" / "command.log").write_text("error: ngspice stopped\n")
    with pytest.raises(link.LinkError, match="printed its time 0 times"):
        link.bench_times(str(tmp_path), ["typ_1p20V_25C", "slow_1p08V_125C"])
    with pytest.raises(link.LinkError, match="no run"):
        link.bench_times(str(tmp_path / "none"), ["typ_1p20V_25C"])
    (tmp_path / "slow_1p08V_125C_gbps_1_seg_mm_1" / "command.log").write_text("* link bench took 1.0 s\n")
    with pytest.raises(link.LinkError, match="names no ngspice run"):
        link.bench_times(str(tmp_path), ["typ_1p20V_25C", "slow_1p08V_125C"])


def test_deck_times_by_hand(tmp_path):
    print("a deck written at t and a log ending 2.5 s later give 2.5 s; samples of one temperature add up")
    for run, seconds in (("slow_1p08V_125C_temp_85_sample_1", 2.5), ("slow_1p08V_125C_temp_85_sample_2", 0.75),
                         ("slow_1p08V_125C_temp_125_sample_1", 1.0)):
        (tmp_path / run).mkdir()
        (tmp_path / run / "run.sp").write_text("* offset\n")
        (tmp_path / run / "run.log").write_text("low_mv = 1.0\nngspice-45 done\n")
        os.utime(tmp_path / run / "run.sp", (1000.0, 1000.0))
        os.utime(tmp_path / run / "run.log", (1000.0 + seconds, 1000.0 + seconds))
    assert link.deck_times(str(tmp_path))["slow_1p08V_125C_temp_85_sample_1"] == (1, 2.5)
    rows, whole = link.stage_times([str(tmp_path)], ["typ_1p20V_25C", "slow_1p08V_125C"])
    name = tmp_path.name
    assert sorted(rows) == [(name, "slow_1p08V_125C at 125 C", 1, 1, 1.0), (name, "slow_1p08V_125C at 85 C", 2, 2, 3.25)]
    assert whole == 4.25


@pytest.mark.parametrize("log, message", [("low_mv = 1.0\n", "did not reach"), (None, "has no log"),
                                          ("low_mv = 1.0\nngspice-45 done\n", "older than its deck")])
def test_deck_times_unfinished_or_missing(tmp_path, log, message):
    print(f"a deck run whose log is {log!r} fails")
    run = tmp_path / "slow_1p08V_125C_temp_85_sample_1"
    run.mkdir()
    (run / "run.sp").write_text("* offset\n")
    if log is not None:
        (run / "run.log").write_text(log)
        os.utime(run / "run.log", (1000.0, 1000.0))
        written = 1000.0 + (message == "older than its deck")
        os.utime(run / "run.sp", (written, written))
    with pytest.raises(link.LinkError, match=message):
        link.deck_times(str(tmp_path))
    with pytest.raises(link.LinkError, match="no run of a deck bench"):
        link.deck_times(str(tmp_path / "none"))


def test_kit_cells_from_the_netlist(tmp_path):
    print("the bench lists the kit buffers among its cells")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt jl_rep_full_1 A A_N Z Z_N VBN VDD VSS\n.ends\n.subckt sg13g2_buf_8 X A VDD VSS\n"
                       ".ends\n.subckt sg13g2_buf_4 X A VDD VSS\n.ends\n")
    assert link.kit_cells_in(str(netlist)) == ["sg13g2_buf_4", "sg13g2_buf_8"]
    netlist.write_text(".subckt jl_rep_full_1 A A_N Z Z_N VBN VDD VSS\n.ends\n")
    assert link.kit_cells_in(str(netlist)) == []


def test_links_by_length_and_temperature():
    print("a point's links come from its length, and from the temperature that the point names where given")
    table = link.parse_links(["0.5=full,sg13g2_buf_4", "2=full2,low,sg13g2_buf_8", "2@85=low,low_offset",
                              "2@125=low_offset"])
    assert link.links_at(table, 0.5, None) == [link.FULL, link.kit_link("sg13g2_buf_4")]
    assert link.links_at(table, 0.5, -40.0) == [link.FULL, link.kit_link("sg13g2_buf_4")]
    assert link.links_at(table, 2.0, None) == [link.FULL2, link.LOW, link.kit_link("sg13g2_buf_8")]
    assert link.links_at(table, 2.0, 85.0) == [link.LOW, link.link_named("low_offset")]
    print("  the slow corner's own point at 125 C and the point that names 125 C run different links")
    assert link.links_at(table, 2.0, 125.0) == [link.link_named("low_offset")]
    with pytest.raises(link.LinkError, match="no links for 1 mm"):
        link.links_at(table, 1.0, None)


@pytest.mark.parametrize("folder, temp, named", [
    ("spec/link/slow_1p08V_125C_gbps_0.5_seg_mm_2", 125.0, None),
    ("spec/link/slow_1p08V_125C_gbps_0.5_seg_mm_2_temp_125", 125.0, 125.0),
    ("spec/link/slow_1p08V_125C_gbps_0.5_seg_mm_2_temp_-40/", -40.0, -40.0),
    ("spec/link/typ_1p20V_25C_gbps_0.5_seg_mm_2", 25.0, None)])
def test_named_temperature_from_the_run_folder(folder, temp, named):
    print(f"{folder} at SIGNOFF_TEMP {temp:g}: names {named}")
    assert link.named_temp(folder, temp) == named


@pytest.mark.parametrize("folder, temp, message", [
    ("spec/link/slow_1p08V_125C_gbps_0.5_seg_mm_2_temp_85", 125.0, "names 85 C and SIGNOFF_TEMP is 125"),
    ("spec/link/slow_1p08V_125C_gbps_0.5_seg_mm_2_temp_hot", 125.0, "names the temperature 'hot'")])
def test_named_temperature_garbled_or_inconsistent(folder, temp, message):
    print(f"{folder} at SIGNOFF_TEMP {temp:g} fails")
    with pytest.raises(link.LinkError, match=message):
        link.named_temp(folder, temp)


@pytest.mark.parametrize("first, second", [(3, 5), (5, 3)])
def test_offset_lost_bits_takes_the_larger_sense(first, second):
    print(f"one sense loses {first} bits in its PRBS and 1 in idle0, the other {second} in its PRBS; "
          "then the same counts in idle cases")
    lost = {"pos": {"prbs": first, "idle0": 1, "idle1": 0}, "neg": {"prbs": second, "idle0": 0, "idle1": 0}}
    assert link.offset_lost_bits(lost) == max(first + 1, second)
    lost = {"pos": {"prbs": 0, "idle0": 0, "idle1": second}, "neg": {"prbs": 0, "idle0": first, "idle1": 0}}
    assert link.offset_lost_bits(lost) == max(first, second)


def test_offset_lost_bits_just_past_none():
    print("one bit lost in one case of one sense is one bit")
    lost = {"pos": {"prbs": 0, "idle0": 0, "idle1": 0}, "neg": {"prbs": 0, "idle0": 0, "idle1": 1}}
    assert link.offset_lost_bits(lost) == 1
    lost["neg"]["idle1"] = 0
    assert link.offset_lost_bits(lost) == 0


@pytest.mark.parametrize("lost, message", [
    ({"pos": {"prbs": 0, "idle0": 0, "idle1": 0}}, "neg sense"),
    ({"pos": {"prbs": 0, "idle0": 0}, "neg": {"prbs": 0, "idle0": 0, "idle1": 0}}, "idle1 case"),
    ({"pos": {"prbs": "x", "idle0": 0, "idle1": 0}, "neg": {"prbs": 0, "idle0": 0, "idle1": 0}}, "lost 'x'"),
    ({"pos": {"prbs": 0.5, "idle0": 0, "idle1": 0}, "neg": {"prbs": 0, "idle0": 0, "idle1": 0}}, "lost '0.5'"),
    ({"pos": {"prbs": None, "idle0": 0, "idle1": 0}, "neg": {"prbs": 0, "idle0": 0, "idle1": 0}}, "lost 'None'"),
    ({"pos": {"prbs": -1, "idle0": 0, "idle1": 0}, "neg": {"prbs": 0, "idle0": 0, "idle1": 0}}, "lost '-1'")])
def test_offset_lost_bits_missing_or_garbled(lost, message):
    print(f"missing or garbled lost bits fail: {lost}")
    with pytest.raises(link.LinkError, match=message):
        link.offset_lost_bits(lost)


def test_stated_offset_is_the_locked_limit():
    print("the link bench states low_offset's limit in the locked specification at every front end")
    stated = link.check_stated_offset(os.path.join(ROOT, "signoff", "jibeline.toml"),
                                      os.path.join(ROOT, "signoff", "jibeline.limits.toml"))
    print(f"  {stated:g} mV")
    assert stated == 6


@pytest.mark.parametrize("case, message", [
    ("offset_stated_5p4.toml", "states 5.4 mV"), ("offset_stated_none.toml", "0 times"),
    ("offset_stated_garbled.toml", "not a number"), ("offset_stated_two_benches.toml", "2 benches")])
def test_stated_offset_differs_or_is_garbled(case, message):
    print(f"{case}: the check fails")
    with pytest.raises(link.LinkError, match=message):
        link.check_stated_offset(os.path.join(CASES, case), os.path.join(ROOT, "signoff", "jibeline.limits.toml"))


def test_offset_limit_missing(tmp_path):
    print("a specification without the row low_offset, or a garbled one, gives no limit")
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "low_swing"\nmin = 60\nunit = "mV"\n')
    with pytest.raises(link.LinkError, match="no one row low_offset"):
        link.offset_limit_mv(str(path))
    path.write_text('[[spec]\nname = "low_offset"\n')
    with pytest.raises(link.LinkError):
        link.offset_limit_mv(str(path))


@pytest.mark.parametrize("spec, message", [
    ("2=full2,nokit_buf_4", "unknown link"), ("2", "expected"), ("two=low", "expected"),
    ("2=low,low", "each link once"), ("2=sg13g2_buf_4,sg13g2_buf_8", "one kit chain")])
def test_links_garbled(spec, message):
    print(f"a garbled list of links fails: {spec}")
    with pytest.raises(link.LinkError, match=message):
        link.parse_links([spec])


def test_ratio_of_low_swing_to_baseline_and_kit():
    print("each ratio is the low-swing figure over the other link's, and needs both links")
    kit = link.kit_link("sg13g2_buf_8")
    results = {link.FULL2: {"energy_fj": 2000.0, "delay_ps": 600.0},
               link.LOW: {"energy_fj": 1500.0, "delay_ps": 900.0},
               kit: {"energy_fj": 750.0, "delay_ps": 450.0}}
    assert link.ratios(results) == {"low_energy_ratio": 0.75, "low_delay_ratio": 1.5,
                                    "low_kit_energy_ratio": 2.0, "low_kit_delay_ratio": 2.0}
    del results[kit]
    assert set(link.ratios(results)) == {"low_energy_ratio", "low_delay_ratio"}
    assert link.ratios({link.FULL2: results[link.FULL2]}) == {}


def test_condition_at():
    print("a corner alone keeps its temperature, CORNER@TEMP sets one, and an unknown corner or a garbled temperature fails")
    table = corners.read(corners.LIMITS)
    corner, temp = link.condition_at(table, "slow_1p08V_125C")
    assert (corner.name, temp) == ("slow_1p08V_125C", 125)
    assert link.condition_at(table, "slow_1p08V_125C@-40")[1] == -40
    with pytest.raises(link.LinkError, match="unknown corner 'nokit'"):
        link.condition_at(table, "nokit@25")
    with pytest.raises(link.LinkError, match="not a number"):
        link.condition_at(table, "slow_1p08V_125C@cold")


def test_sweep_merge_replaces_only_the_cells_run(tmp_path):
    print("a merged sweep keeps the other cells' rows as they were and replaces the rows of the cells it ran")
    path = str(tmp_path / "sweep.csv")
    old = [("typ_1p20V_25C", 25.0, "jl_rep_low_1", "prbs", 2000.0, 0.5, {"energy_fj": 1631.0, "swing_mv": 179.5}),
           ("typ_1p20V_25C", 25.0, "jl_rep_full_2", "prbs", 2000.0, 0.5, {"energy_fj": 2423.8, "delay_ps": 648.0}),
           ("typ_1p20V_25C", 25.0, "jl_rep_full_2", "idle0", 2000.0, 0.5, {"lost_bits": 0.0})]
    link.write_table(old, path)
    new = [("typ_1p20V_25C", 25.0, "jl_rep_low_1", "prbs", 2000.0, 0.5, {"energy_fj": 1670.0, "swing_mv": 141.7})]
    merged = link.merge_rows(link.read_table(path), new, {"jl_rep_low_1"})
    link.write_table(merged, path, "python -m jibeline.bench.link sweep --merge")
    rows = link.read_table(path)
    assert open(path).readline().strip() == "# written by python -m jibeline.bench.link sweep --merge"
    low = [row for row in rows if row["cell"] == "jl_rep_low_1"]
    assert len(low) == 1 and low[0]["energy_fj"] == 1670.0 and low[0]["swing_mv"] == 141.7
    full = {row["case"]: row for row in rows if row["cell"] == "jl_rep_full_2"}
    assert full["prbs"]["energy_fj"] == 2423.8 and full["prbs"]["delay_ps"] == 648.0
    assert full["prbs"]["swing_mv"] is None and full["idle0"]["lost_bits"] == 0.0


def slow_task(work):
    """A stand-in for one link of a point: the first task ends last."""
    import time as clock
    (name, sense), common = work
    clock.sleep(0.3 if name == "first" else 0.0)
    return [f"{name} ran"], name, 1.5


def test_point_tasks_keep_their_order(monkeypatch):
    print("links of a point that run side by side come back in the order of the links, the first ending last")
    monkeypatch.setattr(link, "bench_task", slow_task)
    tasks = [("first", None), ("second", "pos"), ("third", "neg")]
    for workers in (3, 2, 1):
        outcomes = link.run_tasks(tasks, (), workers)
        assert [found for _, found, _ in outcomes] == ["first", "second", "third"]


@pytest.mark.parametrize("workers", [0, -1, "2", True, 1.5])
def test_point_workers_garbled_fail(workers):
    with pytest.raises(link.LinkError, match="not a count"):
        link.run_tasks([("first", None)], (), workers)


def test_task_time_counts_the_processor_not_the_wait():
    print("a child that computes for 0.4 s is counted, a child that sleeps 0.4 s is not")
    import subprocess
    import sys
    started = link.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"],
                   check=True)
    busy = link.cpu_seconds() - started
    started = link.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(0.4)"], check=True)
    idle = link.cpu_seconds() - started
    assert busy >= 0.35
    assert idle < busy / 2
