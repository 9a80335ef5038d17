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


def test_full_link_delay_against_ngspice_measure(setup):
    print("delay per segment: the PRBS figure against ngspice's own measure of one step")
    folder, corner, header, netlist, wire = setup
    figures = run(setup, link.FULL)
    bit_time = 1e-9 / GBPS
    bits = [0] * 3 + [1] * 12
    stop = len(bits) * bit_time
    lines = link.deck(link.FULL, wire, LENGTH_UM, bits, bit_time, corner.vdd, header, netlist, "step.txt", stop)
    done = lines.index(f"echo {link.DONE}")
    lines[done:done] = [
        "meas tran near when v(f1p)=v(f1n) cross=1",
        f"meas tran far when v(f{link.SEGMENTS}p)=v(f{link.SEGMENTS}n) cross=1",
        f"echo second delay = $&far $&near",
    ]
    step = folder / "step"
    step.mkdir(exist_ok=True)
    path = step / "step.sp"
    path.write_text("\n".join(lines) + "\n")
    output = link.run_ngspice(str(path), str(step))
    match = re.search(r"^second delay = (\S+) (\S+)$", output, re.MULTILINE)
    assert match, "ngspice printed no measured delay"
    far, near = float(match.group(1)), float(match.group(2))
    second = (far - near) / (link.SEGMENTS - 1) * 1e12
    print(f"  PRBS {figures['delay_ps']:.1f} ps, step {second:.1f} ps")
    assert figures["delay_ps"] == pytest.approx(second, rel=0.05)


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
