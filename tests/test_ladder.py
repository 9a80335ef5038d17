import pytest

from jibeline import ladder, link

WIRE = ladder.Wire(ohm_per_um=0.5, ground_ff_per_um=0.1, shield_ff_per_um=0.12, partner_ff_per_um=0.11)


def test_pair_ladder_totals():
    print("1 mm of pair: 20 sections, 500 ohm a line, ground and coupling in full")
    lines = ladder.pair_subckt("w", WIRE, 1000)
    assert sum(1 for line in lines if line.startswith("rp")) == 20
    resistance, ground, coupling = ladder.totals(lines)
    assert resistance == pytest.approx(2 * 500)
    assert ground * 1e15 == pytest.approx(2 * 220, rel=1e-6)
    assert coupling * 1e15 == pytest.approx(110, rel=1e-6)


def test_pair_ladder_couples_in_every_section():
    print("every node of the pair has its coupling capacitor")
    lines = ladder.pair_subckt("w", WIRE, 500)
    coupling = [line for line in lines if line.startswith("ccc")]
    assert len(coupling) == 11
    assert coupling[0].split()[1:3] == ["PA", "NA"]
    assert coupling[-1].split()[1:3] == ["PB", "NB"]


def test_single_line_takes_the_partner_as_a_shield():
    print("one line between shields: the partner's capacitance goes to VSS")
    resistance, ground, coupling = ladder.totals(ladder.single_subckt("w", WIRE, 2000))
    assert resistance == pytest.approx(1000)
    assert ground * 1e15 == pytest.approx(2000 * 0.33, rel=1e-6)
    assert coupling == 0


def test_length_off_the_section_grid_fails():
    print("a length that is no whole number of sections fails")
    with pytest.raises(ladder.LadderError, match="whole number"):
        ladder.pair_subckt("w", WIRE, 1010)
    with pytest.raises(ladder.LadderError, match="whole number"):
        ladder.sections(20)


def test_wire_file(tmp_path):
    print("wire figures: read, missing, garbled and not positive")
    good = tmp_path / "wire.toml"
    good.write_text("ohm_per_um = 0.5\nohm_per_um_wcs = 0.6\nground_ff_per_um = 0.1\nshield_ff_per_um = 0.12\n"
                    "partner_ff_per_um = 0.11\n")
    assert ladder.read_wire(str(good)).to_ground_ff_per_um == pytest.approx(0.22)
    assert ladder.read_wire(str(good)).ohm_per_um == 0.5
    assert ladder.read_wire(str(good), "wcs").ohm_per_um == 0.6
    with pytest.raises(ladder.LadderError, match="no resistance figure for res 'bcs'"):
        ladder.read_wire(str(good), "bcs")
    with pytest.raises(ladder.LadderError, match="missing"):
        ladder.read_wire(str(tmp_path / "none.toml"))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("ohm_per_um = = 0.5\n")
    with pytest.raises(ladder.LadderError, match="garbled.toml"):
        ladder.read_wire(str(garbled))
    short = tmp_path / "short.toml"
    short.write_text("ohm_per_um = 0.5\n")
    with pytest.raises(ladder.LadderError, match="no ohm_per_um_wcs"):
        ladder.read_wire(str(short))
    negative = tmp_path / "negative.toml"
    negative.write_text(good.read_text().replace("0.11", "-0.11"))
    with pytest.raises(ladder.LadderError, match="not a positive number"):
        ladder.read_wire(str(negative))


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


def sweep_rows(delays, lost=None):
    # One point at tt, 1 mm and 1 Gb/s for each cell
    lost = lost or {}
    return [{"corner": "typ_1p20V_25C", "temp_c": 25.0, "cell": cell, "case": "prbs", "segment_um": 1000.0,
             "gbps": 1.0, "delay_ps": delay, "lost_bits": lost.get(cell, 0)} for cell, delay in delays.items()]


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
        (tmp_path / run / "command.log").write_text(f"full_lost_bits = 0\n* link bench took {seconds}.0 s\n")
    totals = link.bench_times(str(tmp_path), ["typ_1p20V_25C", "slow_1p08V_125C"])
    assert totals == {"typ_1p20V_25C": (2, 22.0), "slow_1p08V_125C at -40 C": (1, 7.0)}
    (tmp_path / "slow_1p08V_125C_gbps_1_seg_mm_1").mkdir()
    (tmp_path / "slow_1p08V_125C_gbps_1_seg_mm_1" / "command.log").write_text("error: ngspice stopped\n")
    with pytest.raises(link.LinkError, match="printed 0 times"):
        link.bench_times(str(tmp_path), ["typ_1p20V_25C", "slow_1p08V_125C"])
    with pytest.raises(link.LinkError, match="no run"):
        link.bench_times(str(tmp_path / "none"), ["typ_1p20V_25C"])


def test_kit_cell_from_the_netlist(tmp_path):
    print("the bench finds its one kit buffer among the cells; none or two fail")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt jl_rep_full_1 A A_N Z Z_N VBN VDD VSS\n.ends\n.subckt sg13g2_buf_4 X A VDD VSS\n.ends\n")
    assert link.kit_cell(str(netlist)) == "sg13g2_buf_4"
    netlist.write_text(".subckt jl_rep_full_1 A A_N Z Z_N VBN VDD VSS\n.ends\n")
    with pytest.raises(link.LinkError, match="0 kit buffers"):
        link.kit_cell(str(netlist))
    netlist.write_text(".subckt sg13g2_buf_4 X A VDD VSS\n.ends\n.subckt sg13g2_buf_8 X A VDD VSS\n.ends\n")
    with pytest.raises(link.LinkError, match="2 kit buffers"):
        link.kit_cell(str(netlist))
