import math
import os

import pytest

from jibeline import corners, measure
from jibeline.bench import ladder, link
from jibeline.study import equations, share

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.2
STEP = 1e-12


def waveform(stop, **shapes):
    """Traces of the share bench's probes on a 1 ps grid, each a function of time; unnamed ones at rest."""
    time_axis = [k * STEP for k in range(int(round(stop / STEP)) + 1)]
    rest = {"v(x1.xc.pgz)": VDD, "v(x1.xc.pgn)": VDD}
    traces = {}
    for name in share.PROBES:
        shape = shapes.get(name)
        traces[name] = [shape(t) if shape else rest.get(name, 0.0) for t in time_axis]
    return time_axis, traces


def box(start, stop, high=VDD, low=0.0, ramp=10e-12):
    # Ramps centred on start and stop, so the half-way crossings fall there
    def shape(t):
        if t <= start - ramp / 2 or t >= stop + ramp / 2:
            return low
        if t < start + ramp / 2:
            return low + (high - low) * (t - start + ramp / 2) / ramp
        if t > stop - ramp / 2:
            return high - (high - low) * (t - stop + ramp / 2) / ramp
        return high
    return shape


def decay(start, stop, initial, tau):
    # The near-end difference: held before the pulse, falling with tau inside it, held after it
    def shape(t):
        if t <= start:
            return initial
        return initial * math.exp(-(min(t, stop) - start) / tau)
    return shape


def one_share(on, off, tau, drive_off, drive_on, initial=0.6):
    # Z's pull-down NMOS conducts before the pulse and again after it
    def gate(t):
        return VDD if t < drive_off or t > drive_on else 0.0
    return {"v(x1.p1)": box(on, off), "v(d1p)": decay(on, off, initial, tau), "v(x1.xc.ngz)": gate}


def test_timing_of_one_clean_share():
    print("one pulse of 500 ps with tau 200 ps, the stage off 100 ps before and 150 ps after it")
    time_axis, traces = waveform(2e-9, **one_share(0.5e-9, 1.0e-9, 200e-12, 0.4e-9, 1.15e-9))
    figures = share.share_timing(time_axis, traces, VDD, 0.0, 2e-9)
    print(f"  {figures}")
    assert figures["pulses"] == 1
    assert figures["pulse_min_ps"] == pytest.approx(500, abs=2)
    assert figures["tau_max_ps"] == pytest.approx(200, rel=0.02)
    assert figures["over_tau_min"] == pytest.approx(2.5, rel=0.02)
    assert figures["equalised"] == pytest.approx(1 - math.exp(-2.5), abs=0.005)
    assert figures["lead_min_ps"] == pytest.approx(100, abs=2)
    assert figures["lag_min_ps"] == pytest.approx(150, abs=2)
    assert figures["overlap_ps"] == 0


def test_overlap_when_the_stage_drives_into_the_pulse():
    print("the stage turns off 50 ps after the pulse opens and on 30 ps before it closes: 80 ps of overlap")
    time_axis, traces = waveform(2e-9, **one_share(0.5e-9, 1.0e-9, 200e-12, 0.55e-9, 0.97e-9))
    figures = share.share_timing(time_axis, traces, VDD, 0.0, 2e-9)
    print(f"  lead {figures['lead_min_ps']:.1f} ps, lag {figures['lag_min_ps']:.1f} ps, "
          f"overlap {figures['overlap_ps']:.1f} ps")
    assert figures["lead_min_ps"] == pytest.approx(-50, abs=2)
    assert figures["lag_min_ps"] == pytest.approx(-30, abs=2)
    assert figures["overlap_ps"] == pytest.approx(80, abs=3)


def test_a_pmos_switch_counts_as_driving_while_its_gate_is_low():
    print("Z_N's pull-up PMOS, gate low, still conducts 20 ps into the pulse")
    shapes = one_share(0.5e-9, 1.0e-9, 200e-12, 0.3e-9, 1.2e-9)
    shapes["v(x1.xc.pgn)"] = box(0.52e-9, 1.1e-9)
    time_axis, traces = waveform(2e-9, **shapes)
    figures = share.share_timing(time_axis, traces, VDD, 0.0, 2e-9)
    print(f"  lead {figures['lead_min_ps']:.1f} ps, lag {figures['lag_min_ps']:.1f} ps")
    assert figures["lead_min_ps"] == pytest.approx(-20, abs=2)
    assert figures["lag_min_ps"] == pytest.approx(100, abs=2)


@pytest.mark.parametrize("order", ["short first", "short last"])
def test_least_and_greatest_of_unequal_shares_in_both_orders(order):
    print(f"two shares, one of 400 ps with tau 250 ps and lead 60 ps, one of 700 ps with tau 150 ps, {order}")
    first = {"on": 0.5e-9, "off": 0.9e-9, "tau": 250e-12, "drive_off": 0.44e-9, "drive_on": 1.0e-9}
    second = {"on": 2.5e-9, "off": 3.2e-9, "tau": 150e-12, "drive_off": 2.3e-9, "drive_on": 3.25e-9}
    if order == "short last":
        first, second = ({**second, "on": 0.5e-9, "off": 1.2e-9, "drive_off": 0.3e-9, "drive_on": 1.25e-9},
                         {**first, "on": 2.5e-9, "off": 2.9e-9, "drive_off": 2.44e-9, "drive_on": 3.0e-9})
    one, two = one_share(**first), one_share(**second)

    # The second pulse is P2 on the opposite sense, so both pulse nodes and both edges are read
    def near(t):
        return one["v(d1p)"](t) if t < 1.8e-9 else -two["v(d1p)"](t)

    def gate(t):
        return one["v(x1.xc.ngz)"](t) if t < 1.8e-9 else two["v(x1.xc.ngz)"](t)
    time_axis, traces = waveform(4e-9, **{"v(x1.p1)": one["v(x1.p1)"], "v(x1.p2)": two["v(x1.p1)"],
                                          "v(d1p)": near, "v(x1.xc.ngz)": gate})
    figures = share.share_timing(time_axis, traces, VDD, 0.0, 4e-9)
    print(f"  {figures}")
    assert figures["pulses"] == 2
    assert figures["pulse_min_ps"] == pytest.approx(400, abs=2)
    assert figures["tau_max_ps"] == pytest.approx(250, rel=0.02)
    assert figures["over_tau_min"] == pytest.approx(400 / 250, rel=0.02)
    assert figures["equalised"] == pytest.approx(1 - (math.exp(-400 / 250) + math.exp(-700 / 150)) / 2, abs=0.005)
    assert figures["lead_min_ps"] == pytest.approx(60, abs=2)
    assert figures["lag_min_ps"] == pytest.approx(50, abs=2)


def test_no_pulse_fails():
    print("a run whose share gates never open gives no timing")
    time_axis, traces = waveform(1e-9)
    with pytest.raises(measure.MeasureError, match="no share pulse"):
        share.share_timing(time_axis, traces, VDD, 0.0, 1e-9)


def test_pulse_that_never_closes_fails():
    print("a pulse still open at the end of the run is not measured")
    time_axis, traces = waveform(1e-9, **{"v(x1.p1)": box(0.5e-9, 2e-9), "v(d1p)": lambda t: 0.6})
    with pytest.raises(measure.MeasureError, match="never closes"):
        share.share_timing(time_axis, traces, VDD, 0.0, 1e-9)


def test_near_end_that_changes_sign_or_does_not_fall_fails():
    print("a near-end difference that crosses zero or grows inside the pulse is no share")
    for near, message in ((lambda t: 0.6 - t * 1e9, "changes sign"), (lambda t: 0.3 + 0.1 * t * 1e9, "does not fall")):
        time_axis, traces = waveform(2e-9, **{"v(x1.p1)": box(0.5e-9, 1.0e-9), "v(d1p)": near})
        with pytest.raises(measure.MeasureError, match=message):
            share.share_timing(time_axis, traces, VDD, 0.0, 2e-9)


def test_cut_cell_is_timed_without_a_time_constant():
    print("the cut cell's pulses are timed, and its near end is not asked to fall")
    time_axis, traces = waveform(2e-9, **{"v(x1.p1)": box(0.5e-9, 1.0e-9), "v(d1p)": lambda t: 0.6})
    figures = share.share_timing(time_axis, traces, VDD, 0.0, 2e-9, equalise=False)
    assert figures["pulses"] == 1 and "tau_max_ps" not in figures


ROWS = {
    "share": {"energy_fj": 1500.0, "energy_vddo_fj": 700.0, "energy_vddc_fj": 260.0, "delay_ps": 1800.0},
    "cut": {"energy_fj": 1900.0, "energy_vddo_fj": 1150.0, "energy_vddc_fj": 210.0, "delay_ps": 1900.0},
    "baseline": {"energy_fj": 2400.0, "delay_ps": 900.0},
}


def test_split_by_hand():
    print("recovered 450 fJ, share gates 50 fJ, control 210 fJ, ratios over 2400 fJ and 900 ps")
    parts = share.split(ROWS["share"], ROWS["cut"], ROWS["baseline"])
    assert parts["recovered_fj"] == pytest.approx(450)
    assert parts["gates_fj"] == pytest.approx(50)
    assert parts["control_fj"] == pytest.approx(210)
    assert parts["net_fj"] == pytest.approx(190)
    assert parts["share_ratio"] == pytest.approx(0.625)
    assert parts["cut_ratio"] == pytest.approx(1900 / 2400)
    assert parts["delay_ratio"] == pytest.approx(2.0)


def test_split_missing_or_bad_fails():
    print("a row without its supplies' energy, or a baseline of no energy, gives no split")
    with pytest.raises(share.ShareError, match="output stages and control"):
        share.split({**ROWS["share"], "energy_vddo_fj": ""}, ROWS["cut"], ROWS["baseline"])
    with pytest.raises(share.ShareError, match="no delay_ps"):
        share.split(ROWS["share"], {**ROWS["cut"], "delay_ps": ""}, ROWS["baseline"])
    with pytest.raises(share.ShareError, match="not positive"):
        share.split(ROWS["share"], ROWS["cut"], {**ROWS["baseline"], "energy_fj": 0.0})


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_energy_limit_between_worst_clean_and_least_cut_in_both_orders(order):
    print("clean 0.60 at tt and 0.66 at ss, cut 0.80 at tt and 0.74 at ss: the limit is 0.70")
    values = {"tt": (0.60, 0.80), "ss": (0.66, 0.74)}
    found = share.energy_limit({name: values[name] for name in order})
    print(f"  {found}")
    assert found["limit"] == pytest.approx(0.70)
    assert found["clean_margin"] == pytest.approx(0.04)
    assert found["cut_margin"] == pytest.approx(0.04)
    assert (found["clean_at"], found["cut_at"]) == ("ss", "ss")


def test_energy_limit_just_past_fails():
    print("a clean ratio equal to a cut ratio at another condition leaves no limit")
    with pytest.raises(share.ShareError, match="no limit lies between"):
        share.energy_limit({"tt": (0.70, 0.90), "ss": (0.65, 0.70)})
    with pytest.raises(share.ShareError, match="no limit lies between"):
        share.energy_limit({"tt": (0.701, 0.90), "ss": (0.65, 0.70)})
    with pytest.raises(share.ShareError, match="narrower than"):
        share.energy_limit({"tt": (0.7010, 0.7040)})
    with pytest.raises(share.ShareError, match="no condition"):
        share.energy_limit({})


def test_thresholds_inside_both_classes():
    print("10%, 15% and 20% of VDD lie inside 0.03 V to 0.57 V and inside 0 V to 0.3 V at 1.2 V and 1.08 V")
    found = share.threshold_margins({"tt": (1.2, 0.03, 0.60), "ss": (1.08, 0.03, 0.57)})
    print(f"  {found}")
    assert found["share"]["margin_v"] == pytest.approx(0.108 - 0.03)
    assert found["share"]["at"] == "ss"
    assert found["half"]["margin_v"] == pytest.approx(0.3 - 0.24)
    assert found["half"]["at"] == "tt"


@pytest.mark.parametrize("order", ["high first", "low first"])
def test_threshold_just_outside_the_share_levels_in_both_orders(order):
    print("a low level 1 mV above the lowest threshold gives a negative margin wherever it sits")
    levels = {"a": (1.2, 0.03, 0.60), "b": (1.08, 0.109, 0.57)}
    if order == "low first":
        levels = dict(reversed(list(levels.items())))
    found = share.threshold_margins(levels)
    assert found["share"]["margin_v"] == pytest.approx(-0.001)
    assert found["share"]["at"] == "b"
    with pytest.raises(share.ShareError, match="no swing"):
        share.threshold_margins({"a": (1.2, 0.5, 0.4)})


def test_table_missing_or_garbled_fails(tmp_path):
    print("a missing share table, a garbled number and a short line all fail")
    with pytest.raises(share.ShareError):
        share.read_table(str(tmp_path / "none.csv"))
    header = ",".join(share.KEYS + share.COLUMNS + ("error",))
    good = ["s", "share", "typ_1p20V_25C", "25", "2000", "0.5"] + ["1"] * len(share.COLUMNS) + [""]
    path = tmp_path / "share.csv"
    path.write_text("# written by a test\n" + header + "\n" + ",".join(good) + "\n")
    assert share.read_table(str(path))[0]["energy_fj"] == 1.0
    garbled = list(good)
    garbled[6] = "1.2.3"
    path.write_text("# written by a test\n" + header + "\n" + ",".join(garbled) + "\n")
    with pytest.raises(share.ShareError, match="not a number"):
        share.read_table(str(path))
    path.write_text("# written by a test\n" + header + "\n" + ",".join(good[:-2]) + "\n")
    with pytest.raises(share.ShareError, match="fields"):
        share.read_table(str(path))


def test_plan_garbled_fails(tmp_path):
    print("a plan without points, with a duplicate or reserved setting name, or a bad point fails")
    cases = {
        "no points": 'netlist = "x"\nconditions = []\nspacing = "min"\n[[setting]]\nname = "a"\n',
        "duplicate": 'netlist = "x"\nconditions = []\npoints = [[2, 0.5]]\nspacing = "min"\n'
                     '[[setting]]\nname = "a"\n[[setting]]\nname = "a"\n',
        "reserved": 'netlist = "x"\nconditions = []\npoints = [[2, 0.5]]\nspacing = "min"\n'
                    '[[setting]]\nname = "baseline"\n',
        "bad point": 'netlist = "x"\nconditions = []\npoints = [[2]]\nspacing = "min"\n[[setting]]\nname = "a"\n',
        "foreign point": 'netlist = "x"\nconditions = []\npoints = [[2, 0.5]]\nspacing = "min"\n'
                         '[[setting]]\nname = "a"\npoints = [[1, 1]]\n',
    }
    for name, text in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.toml"
        path.write_text(text)
        with pytest.raises(share.ShareError):
            share.read_plan(str(path))
    with pytest.raises(share.ShareError):
        share.read_plan(str(tmp_path / "none.toml"))


def test_committed_plan_reads():
    plan = share.read_plan(os.path.join(ROOT, share.PLAN))
    assert plan["setting"]


@pytest.fixture(scope="module")
def supplies(tmp_path_factory):
    folder = tmp_path_factory.mktemp("supplies")
    corner = corners.corner("typ_1p20V_25C")
    header = link.own_header(corner, corner.temp, str(folder))
    assert os.path.isfile(link.WIRE), f"{link.WIRE} is missing; make wire writes it"
    wire = ladder.read_wire(link.WIRE, corner.res)
    chosen = link.Link("standin", "supplies_standin", True, supplies=share.SUPPLIES, step_ps=link.FULL_STEP_PS,
                       bias="bias_standin")
    netlist = os.path.join(ROOT, "tests", "cases", "supplies_standin.spice")
    figures, _, _ = link.run_case(chosen, "prbs", wire, 500, 1.0, corner.vdd, header, netlist, str(folder))
    return figures, wire, corner.vdd


def test_supplies_measured_apart(supplies):
    print("a stand-in with 24 uW on VDDC and 12 uW on VDDO: only the four measured cells' supplies count, "
          "and a bias stand-in's 60 uW stands apart")
    figures, wire, vdd = supplies
    bit_time = 1e-9
    line = (wire.to_ground_ff_per_um + 2 * wire.partner_ff_per_um) * 500 * 1e-15
    wire_hand = 64 * link.SEGMENTS * line * vdd * vdd / 127
    vddc = link.SEGMENTS * vdd * vdd / 60e3 * bit_time
    vddo = link.SEGMENTS * vdd * vdd / 120e3 * bit_time + wire_hand
    print(f"  VDD {figures['energy_vdd_fj']:.2f} fJ, VDDO {figures['energy_vddo_fj']:.1f} fJ against "
          f"{1e15 * vddo:.1f} fJ, VDDC {figures['energy_vddc_fj']:.2f} fJ against {1e15 * vddc:.2f} fJ")
    assert figures["energy_vddc_fj"] == pytest.approx(1e15 * vddc, rel=0.01)
    assert figures["energy_vddo_fj"] == pytest.approx(1e15 * vddo, rel=0.05)
    assert abs(figures["energy_vdd_fj"]) < 0.5
    assert figures["energy_fj"] == pytest.approx(figures["energy_vdd_fj"] + figures["energy_vddo_fj"]
                                                 + figures["energy_vddc_fj"])
    assert figures["energy_static_fj"] == pytest.approx(1e15 * link.SEGMENTS * vdd * vdd * (1 / 60e3 + 1 / 120e3)
                                                        * bit_time, rel=0.01)
    # The bias stand-in's 24 kohm divider stands apart, once for the whole link
    assert figures["energy_bias_fj"] == pytest.approx(1e15 * vdd * vdd / 24e3 * bit_time, rel=0.01)


def test_supply_ports_of_each_cell():
    print("measured cells take their own supplies, the driver and the receiver their rails")
    chosen = link.Link("standin", "supplies_standin", True, supplies=share.SUPPLIES, probes=("v(x1.p1)",))
    wire = ladder.Wire(0.5, 0.1, 0.1, 0.1)
    lines = link.deck(chosen, wire, 100, [1, 0], 1e-9, 1.2, "h", "n", "w.txt", 2e-9)
    names = link.saved(chosen)
    assert "i(vvddo)" in names and "i(vvddc)" in names and names[-1] == "v(x1.p1)"
    assert "vvddo VDDO 0 {vdd}" in lines and "vvddc VDDC 0 {vdd}" in lines
    cells = {line.split()[0]: line for line in lines if line.startswith("x") and "supplies_standin" in line}
    assert " VDD VSS VDDO VDDC supplies_standin" in cells["x0"]
    assert " VDDDRV VSS VDDDRV VDDDRV supplies_standin" in cells["xg"]
    assert f" VDDRX VSS VDDRX VDDRX supplies_standin" in cells[f"x{link.SEGMENTS}"]
    assert not any(line.startswith("xbias") for line in lines)
    biased = link.Link("standin", "supplies_standin", True, supplies=share.SUPPLIES, bias="bias_standin lt=2u")
    lines = link.deck(biased, wire, 100, [1, 0], 1e-9, 1.2, "h", "n", "w.txt", 2e-9)
    assert "xbias VBN VDDBIAS VSS bias_standin lt=2u" in lines and "vvddbias VDDBIAS 0 {vdd}" in lines
    assert "i(vvddbias)" in link.saved(biased) and "v(vbn)" in link.saved(biased)


def rows_for(order):
    # Share, cut and baseline rows of one setting at two conditions, in the order given
    values = {
        ("typ_1p20V_25C", 25.0): {"share": (1600.0, 30.0, 1300.0), "cut": 2000.0, "baseline": (2400.0, 650.0),
                                  "levels": (0.03, 0.67)},
        ("slow_1p08V_125C", 125.0): {"share": (1300.0, 20.0, 2100.0), "cut": 1500.0, "baseline": (1950.0, 1000.0),
                                     "levels": (0.03, 0.57)},
    }
    rows = []
    for corner, temp in order:
        given = values[(corner, temp)]
        common = {"corner": corner, "temp_c": temp, "segment_um": 2000.0, "gbps": 0.5, "error": ""}
        energy, swing, delay = given["share"]
        rows.append({**common, "setting": "s", "variant": "share", "energy_fj": energy, "energy_vddo_fj": 700.0,
                     "energy_vddc_fj": 200.0, "delay_ps": delay, "swing_mv": swing, "lost_bits": 0.0,
                     "low_v": given["levels"][0], "high_v": given["levels"][1]})
        rows.append({**common, "setting": "s", "variant": "cut", "energy_fj": given["cut"], "energy_vddo_fj": 1000.0,
                     "energy_vddc_fj": 150.0, "delay_ps": delay, "swing_mv": swing, "lost_bits": 0.0,
                     "low_v": given["levels"][0], "high_v": given["levels"][1]})
        rows.append({**common, "setting": share.BASELINE, "variant": share.BASELINE, "energy_fj": given["baseline"][0],
                     "delay_ps": given["baseline"][1], "swing_mv": 1000.0, "lost_bits": 0.0})
    return rows


@pytest.mark.parametrize("order", ["tt first", "ss first"])
def test_proposed_rows_in_both_orders(order):
    print("swing 30 mV and 20 mV, delay ratios 2.0 and 2.1, share 0.667 and 0.667 against cut 0.833 and 0.769")
    conditions = [("typ_1p20V_25C", 25.0), ("slow_1p08V_125C", 125.0)]
    if order == "ss first":
        conditions.reverse()
    proposed, margins = share.propose(rows_for(conditions), "s", (2000.0, 0.5))
    found = {row["row"]: row for row in proposed}
    print(f"  {found['share_swing']}\n  {found['share_energy']}\n  {found['share_delay']}")
    assert found["share_swing"]["limit"] == 10 and found["share_swing"]["at"] == "ss 125 C"
    assert found["share_swing"]["margin"] == pytest.approx(10)
    assert found["share_energy"]["limit"] == pytest.approx(0.72)
    assert found["share_energy"]["cut_at"] == "ss 125 C"
    assert found["share_delay"]["limit"] == pytest.approx(2.35)
    assert found["share_delay"]["at"] == "ss 125 C"
    assert found["share_lost_bits"]["worst"] == 0
    assert margins["share"]["at"] == "ss 125 C"


def test_proposal_without_a_row_fails():
    print("a condition whose cut row is missing can't be proposed from")
    rows = [row for row in rows_for([("typ_1p20V_25C", 25.0)]) if row["variant"] != "cut"]
    with pytest.raises(share.ShareError, match="can't be proposed"):
        share.propose(rows, "s", (2000.0, 0.5))


# The share link at tt on the operating point, from the committed study table
TT = ("typ_1p20V_25C", 25.0)


def test_share_split_against_equations_7_and_9():
    print("the recovered energy at tt on 2 mm at 0.5 Gb/s against C Vswing VDD and equation 9's half")
    plan = share.read_plan(os.path.join(ROOT, share.PLAN))
    rows = share.read_table(os.path.join(ROOT, share.TABLE))
    assert os.path.isfile(link.WIRE), f"{link.WIRE} is missing; make wire writes it"
    corner = corners.corner(TT[0])
    wire = ladder.read_wire(link.WIRE, corner.res, corner.cap)
    chosen = plan["chosen"]
    share_row = share.find(rows, chosen, "share", *TT, 2000.0, 0.5)
    cut_row = share.find(rows, chosen, "cut", *TT, 2000.0, 0.5)
    swing = cut_row["high_v"] - cut_row["low_v"]
    capacitance = equations.wire_capacitance(wire, 2000.0)
    hand = equations.equations(capacitance, swing, corner.vdd)
    recovered = cut_row["energy_vddo_fj"] - share_row["energy_vddo_fj"]
    # Equation 9 saves half of C Vswing VDD where the share equalises the lines; this one removes
    # only the part of the near-end difference that the bench measured
    saving = share_row["equalised"] * hand["per_bit_fj"] / 2
    print(f"  C {1e15 * capacitance:.0f} fF a line, static swing {1000 * swing:.0f} mV: C Vswing VDD "
          f"{hand['per_bit_fj']:.0f} fJ a bit against {cut_row['energy_wire_fj']:.0f} fJ in the cut link's wire; "
          f"equation 9 saves {hand['per_bit_fj'] / 2:.0f} fJ, {saving:.0f} fJ at "
          f"{100 * share_row['equalised']:.0f}% equalised, against {recovered:.0f} fJ recovered")
    assert cut_row["energy_wire_fj"] == pytest.approx(hand["per_bit_fj"], rel=0.3)
    assert recovered == pytest.approx(saving, rel=0.3)


def test_run_without_the_cell_gives_no_figures(tmp_path):
    print("a run whose netlist lacks the share cell ends in ngspice's error, kept as the row's reason")
    corner = corners.corner("typ_1p20V_25C")
    netlist = os.path.join(ROOT, "tests", "cases", "supplies_standin.spice")
    job = ("s", "share", {"params": {"wsh": "16u"}}, netlist, corner, corner.temp, [0.5, 1], link.WIRE,
           str(tmp_path))
    _, figures, error = share.run_job(job)
    print(f"  {error}")
    assert figures == {} and error


@pytest.mark.parametrize("high_line", ["p", "n"])
def test_static_levels_from_the_dc_state(high_line):
    print(f"the far end's levels at the start of the run, the high one on line {high_line}")
    low_line = "n" if high_line == "p" else "p"
    traces = {f"v(f{link.SEGMENTS}{high_line})": [0.57, 0.1], f"v(f{link.SEGMENTS}{low_line})": [0.03, 0.5]}
    assert link.static_levels(traces) == {"high_v": 0.57, "low_v": 0.03}


def test_distinct_keeps_the_order_of_the_rows():
    from jibeline.study import runs
    rows = [{"a": 2, "b": 1}, {"a": 1, "b": 1}, {"a": 2, "b": 1}]
    assert runs.distinct(rows, ("a", "b")) == [(2, 1), (1, 1)]
