import os
import re

import pytest

from jibeline import corners, ladder, link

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
        path = link.EXTRACTED.format(cell=cell)
        assert os.path.isfile(path), f"{path} is missing; make extract writes it"
        with open(path) as handle:
            texts.append(handle.read())
    netlist.write_text("\n".join(texts))
    return folder, corner, header, str(netlist), ladder.read_wire(link.WIRE, corner.res)


RESULTS = {}


def run(setup, chosen, case="prbs"):
    folder, corner, header, netlist, wire = setup
    if (chosen, case) not in RESULTS:
        RESULTS[(chosen, case)] = link.run_case(chosen, case, wire, LENGTH_UM, GBPS, corner.vdd, header, netlist,
                                                str(folder / f"{chosen.name}_{case}"))[0]
    return RESULTS[(chosen, case)]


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
