import os
import re

import pytest

from jibeline import characterise, corners, liberty, logic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "jl_rep_full_1"
TYPICAL = os.path.join(ROOT, "lib", "jibeline_typ_1p20V_25C.lib")
SLOW = os.path.join(ROOT, "lib", "jibeline_slow_1p08V_125C.lib")
VERILOG = os.path.join(ROOT, "cells", f"{CELL}.v")
EXTRACTED = os.path.join(ROOT, "build", "extracted", f"{CELL}.spice")
LIMITS = os.path.join(ROOT, "signoff", "jibeline.limits.toml")


def specify_delays(path):
    with open(path) as handle:
        text = handle.read()
    found = {}
    for related, output, rise, fall in re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text):
        found[(related, output)] = (float(rise), float(fall))
    return found


def test_specify_is_the_typical_entry():
    i, j = logic.CELLS[CELL].specify_point
    delays = specify_delays(VERILOG)
    assert set(delays) == {("A_N", "Z"), ("A", "Z_N")}
    for (related, output), (rise, fall) in sorted(delays.items()):
        _, _, typical_rise = liberty.read_table(TYPICAL, CELL, output, related, "cell_rise")
        _, _, typical_fall = liberty.read_table(TYPICAL, CELL, output, related, "cell_fall")
        _, _, slow_rise = liberty.read_table(SLOW, CELL, output, related, "cell_rise")
        print(f"{related} => {output}: ({rise}, {fall}) against typical ({typical_rise[i][j]:.4f}, "
              f"{typical_fall[i][j]:.4f}), slow rise {slow_rise[i][j]:.4f}")
        assert rise == pytest.approx(typical_rise[i][j], abs=5e-5)
        assert fall == pytest.approx(typical_fall[i][j], abs=5e-5)
        assert abs(rise - slow_rise[i][j]) > 1e-3


def second_simulation(folder, corner_name, slew_ns, load_pf):
    corner = corners.corner(corner_name, LIMITS)
    half = corner.vdd / 2
    ramp = slew_ns / 0.6
    lines = ["* jl_rep_full_1 one table point measured by ngspice"]
    lines += corners.model_lines(corner)
    lines += [
        f".temp {corner.temp:g}",
        f'.include "{EXTRACTED}"',
        f"xdut A A_N Z Z_N VBN VDD VSS {CELL}",
        f"vvdd VDD 0 {corner.vdd}",
        "vvss VSS 0 0",
        f"vA A 0 pwl(0 0 1n 0 {1 + ramp}n {corner.vdd})",
        f"vA_N A_N 0 pwl(0 {corner.vdd} 1n {corner.vdd} {1 + ramp}n 0)",
        f"cz Z 0 {load_pf}p",
        f"czn Z_N 0 {load_pf}p",
        ".option klu method=gear reltol=1e-4 trtol=1",
        ".control",
        "set num_threads=1",
        "op",
        f"let leak = -i(vvdd) * {corner.vdd}",
        "echo leak_w = $&leak",
        "tran 2p 9n",
        f"meas tran delay trig v(A_N) val={half} fall=1 targ v(Z) val={half} rise=1",
        f"let power = -i(vvdd) * {corner.vdd}",
        "meas tran energy integ power from=1n to=9n",
        "echo delay_s = $&delay",
        "echo energy_j = $&energy",
        "quit",
        ".endc",
        ".end",
    ]
    deck = os.path.join(folder, "point.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    output = characterise.run_ngspice(deck, folder)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
    for name in ("leak_w", "delay_s", "energy_j"):
        assert name in figures, f"ngspice printed no {name}"
    return {name: float(value) for name, value in figures.items()}


# Both Liberty files, so a factor in either file's energies is caught
@pytest.mark.parametrize("corner_name, path", [("typ_1p20V_25C", TYPICAL), ("slow_1p08V_125C", SLOW)],
                         ids=["typical", "slow"])
def test_pair_against_second_simulation(tmp_path, corner_name, path):
    if not os.path.isfile(EXTRACTED):
        pytest.fail(f"{EXTRACTED} is missing; run make first")
    i, j = 2, 3
    grid = logic.CELLS[CELL].grid
    slew, load = grid.slews_ns[i], grid.loads_pf[j]
    print(f"simulate {CELL} once at {corner_name}, slew {slew} ns and load {load} pF with ngspice's own measures")
    figures = second_simulation(str(tmp_path), corner_name, slew, load)
    vdd = corners.corner(corner_name, LIMITS).vdd

    _, _, delay = liberty.read_table(path, CELL, "Z", "A_N", "cell_rise")
    print(f"delay {figures['delay_s'] * 1e12:.1f} ps against the table's {delay[i][j] * 1e3:.1f} ps")
    assert figures["delay_s"] * 1e9 == pytest.approx(delay[i][j], rel=0.02)

    # Both arcs fire on one edge of the pair, so their energies add to the edge's
    _, _, rise = liberty.read_table(path, CELL, "Z", "A_N", "rise_power", "internal_power")
    _, _, fall = liberty.read_table(path, CELL, "Z_N", "A", "fall_power", "internal_power")
    internal = figures["energy_j"] - figures["leak_w"] * 8e-9 - load * 1e-12 * vdd * vdd
    print(f"edge energy beyond the load {internal * 1e15:.2f} fJ against rise_power plus fall_power "
          f"{(rise[i][j] + fall[i][j]) * 1e3:.2f} fJ")
    # In fJ, so that pytest.approx's absolute tolerance of 1e-12 can't swallow the comparison
    assert (rise[i][j] + fall[i][j]) * 1e3 == pytest.approx(internal * 1e15, rel=0.05)

