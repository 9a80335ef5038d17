"""Sizing study tables"""
import argparse
import sys

from .. import corners
from ..bench import ladder, link
from . import sizing, tables

BITS = len(link.prbs())
TRANSITIONS = sum(1 for k in range(BITS) if link.prbs()[k] != link.prbs()[k - 1])
CONDITIONS = (("typ_1p20V_25C", 25.0), ("slow_1p08V_125C", 125.0), ("slow_1p08V_125C", -40.0))
VDD = {"typ_1p20V_25C": 1.2, "slow_1p08V_125C": 1.08}
NOMINAL = "nominal"


class Rows:
    """The sweep table, looked up by its keys."""

    def __init__(self, rows):
        self.rows = {}
        for row in rows:
            key = (row["sweep"], row["setting"], row["corner"], row["temp_c"], row["spacing"], row["segment_um"],
                   row["gbps"], row["case"])
            if key in self.rows:
                raise sizing.SizingError(f"two rows for {key}")
            self.rows[key] = row

    def get(self, sweep, setting, corner, temp, spacing, segment, gbps, case="prbs"):
        key = (sweep, setting, corner, temp, spacing, segment, gbps, case)
        if key not in self.rows:
            raise sizing.SizingError(f"no row for {' '.join(str(part) for part in key)}")
        return self.rows[key]

    def settings(self, sweep):
        found = []
        for key in self.rows:
            if key[0] == sweep and key[1] not in found:
                found.append(key[1])
        if not found:
            raise sizing.SizingError(f"the table has no row of the sweep {sweep}")
        return found

    def points(self, sweep):
        return sorted({(key[4], key[5], key[6]) for key in self.rows if key[0] == sweep},
                      key=lambda point: (point[0] != "min", point[1], point[2]))


def lost(row):
    # A run too broken to measure counts as losing every bit
    return BITS if row["error"] else row["lost_bits"]


def text(row, figure, digits=0):
    if row["error"]:
        return "not measured"
    number = row[figure]
    return "none" if number is None else f"{number:.{digits}f}"


def condition_label(corner, temp):
    return tables.label(corner, temp)


def point_label(spacing, segment, gbps):
    return f"{segment / 1000:g} mm, {gbps:g} Gb/s" + (", wide" if spacing == "wide" else "")


def drive(setting):
    # Total width of a full-swing setting, to order the drives
    return sum(sizing.value(part.partition("=")[2]) for part in setting.split())


def baseline_choice(rows):
    """The smallest full-swing drive that loses no bit in any case at any condition, for each point."""
    choice = {}
    for point in rows.points("baseline"):
        spacing, segment, gbps = point
        for setting in sorted(rows.settings("baseline"), key=drive):
            total = 0
            for corner, temp in CONDITIONS:
                for case in link.CASES:
                    total += lost(rows.get("baseline", setting, corner, temp, spacing, segment, gbps, case))
            if total == 0:
                choice[point] = setting
                break
        else:
            choice[point] = None
    return choice


def baseline_table(rows, choice):
    header = ["Point", "Baseline"] + [f"{condition_label(*item)} energy (fJ)" for item in CONDITIONS] + \
             [f"{condition_label(*item)} delay (ps)" for item in CONDITIONS] + ["x1 bits lost at ss 125 C"]
    body = []
    for point, setting in choice.items():
        smallest = min(rows.settings("baseline"), key=drive)
        x1 = lost(rows.get("baseline", smallest, "slow_1p08V_125C", 125.0, *point))
        if setting is None:
            body.append([point_label(*point), "none loses no bit"] + [""] * 6 + [f"{x1:.0f}"])
            continue
        energies = [text(rows.get("baseline", setting, corner, temp, *point), "energy_fj") for corner, temp in CONDITIONS]
        delays = [text(rows.get("baseline", setting, corner, temp, *point), "delay_ps") for corner, temp in CONDITIONS]
        body.append([point_label(*point), setting] + energies + delays + [f"{x1:.0f}"])
    return tables.table("Full-swing baseline, the smallest drive with no bit lost in any case", header, body)


def ratio(rows, choice, row, figure, point, corner, temp):
    setting = choice.get(point)
    if row["error"] or setting is None or row[figure] is None:
        return "-"
    base = rows.get("baseline", setting, corner, temp, *point)
    if base[figure] is None:
        return "-"
    return f"{row[figure] / base[figure]:.2f}"


def link_table(rows, choice, sweep, title):
    header = ["Condition", "Point", "Energy (fJ)", "Wire", "Cells", "Static", "Delay (ps)", "Worst swing (mV)",
              "Bits lost (PRBS, idle 0, idle 1)", "Energy over baseline", "Delay over baseline"]
    body = []
    for corner, temp in CONDITIONS:
        for point in rows.points(sweep):
            row = rows.get(sweep, NOMINAL, corner, temp, *point)
            losses = ", ".join(f"{lost(rows.get(sweep, NOMINAL, corner, temp, *point, case)):.0f}"
                               for case in link.CASES)
            body.append([condition_label(corner, temp), point_label(*point), text(row, "energy_fj"),
                         text(row, "energy_wire_fj"), text(row, "energy_cells_fj"), text(row, "energy_static_fj"),
                         text(row, "delay_ps"), text(row, "swing_mv"), losses,
                         ratio(rows, choice, row, "energy_fj", point, corner, temp),
                         ratio(rows, choice, row, "delay_ps", point, corner, temp)])
    return tables.table(title, header, body)


def one_factor_table(rows, sweep, nominal_sweep, title):
    """Each setting of a sweep beside its variant's nominal sizes, at the sweep's points."""
    header = ["Setting", "Condition", "Point", "Energy (fJ)", "Static", "Delay (ps)", "Worst swing (mV)",
              "Bits lost"]
    cases = sorted({key[7] for key in rows.rows if key[0] == sweep}, key=link.CASES.index)
    body = []
    for setting in [NOMINAL] + rows.settings(sweep):
        source = nominal_sweep if setting == NOMINAL else sweep
        for corner, temp in CONDITIONS:
            for point in rows.points(sweep):
                row = rows.get(source, setting, corner, temp, *point)
                losses = ", ".join(f"{lost(rows.get(source, setting, corner, temp, *point, case)):.0f}"
                                   for case in cases)
                body.append([setting, condition_label(corner, temp), point_label(*point), text(row, "energy_fj"),
                             text(row, "energy_static_fj"), text(row, "delay_ps"), text(row, "swing_mv"), losses])
    note = " (PRBS, idle 0, idle 1)" if len(cases) > 1 else ""
    header[-1] += note
    return tables.table(title, header, body)


def share_rows(rows):
    """Energy of each share setting split against the low-swing link and the share cell with its gates cut."""
    cut_of = {"share": {NOMINAL: NOMINAL, "wsh=32u": NOMINAL, "ldly=0.25u": "ldly=0.25u"},
              "share_tg": {NOMINAL: NOMINAL}, "share_fast": {"ldly=0.13u": "ldly=0.13u"}}
    cut_sweep = {"share": "share_cut", "share_tg": "share_cut", "share_fast": "share_fast_cut"}
    found = []
    for sweep, settings in cut_of.items():
        for setting, cut_setting in settings.items():
            for corner, temp in CONDITIONS:
                for point in rows.points(sweep):
                    share = rows.get(sweep, setting, corner, temp, *point)
                    cut = rows.get(cut_sweep[sweep], cut_setting, corner, temp, *point)
                    low = rows.get("low", NOMINAL, corner, temp, *point)
                    found.append((sweep, setting, corner, temp, point, share, cut, low))
    return found


def share_split(share, cut, low, gate_fj):
    """Recovered energy, the share gates' cost, the control's cost and the net saving, per bit.

    The wire part of the bench counts the charge that the share device moves
    between the lines as charge into the wire, so the recovered energy is taken
    from the supply: what the cut cell draws beyond the share cell, plus the
    energy of the share gates that only the share cell drives. Only links that
    lose no bit are compared.
    """
    if any(row["error"] or row["lost_bits"] for row in (share, cut, low)):
        return None
    gates = gate_fj * TRANSITIONS / BITS * link.SEGMENTS
    return {
        "recovered": cut["energy_fj"] - share["energy_fj"] + gates,
        "gates": gates,
        "control": cut["energy_fj"] - low["energy_fj"],
        "net": low["energy_fj"] - share["energy_fj"],
    }


def share_table(rows, stages):
    header = ["Share path", "Condition", "Point", "Energy (fJ)", "Delay (ps)", "Worst swing (mV)", "Bits lost",
              "Energy recovered", "Share gates", "Control", "Saving over low swing", "Share over low"]
    body = []
    levels = {key[4] for key in stages if key[0] == "share_gate"}
    if len(levels) != 1:
        raise sizing.SizingError(f"the share gates were measured at {len(levels)} channel levels, not one")
    level = levels.pop()
    for sweep, setting, corner, temp, point, share, cut, low in share_rows(rows):
        variant = "share_tg" if sweep == "share_tg" else "share"
        gate_setting = f"{variant} {NOMINAL if setting.startswith('ldly') else setting}"
        gate = stage_value(stages, "share_gate", gate_setting, corner, temp, level, "gate_energy_fj")
        split = share_split(share, cut, low, gate)
        name = ("NMOS" if sweep != "share_tg" else "transmission gate") + ("" if setting == NOMINAL else f", {setting}")
        figures = ["-"] * 5 if split is None else [
            f"{split['recovered']:.0f}", f"{split['gates']:.0f}", f"{split['control']:.0f}", f"{split['net']:.0f}",
            f"{share['energy_fj'] / low['energy_fj']:.2f}"]
        body.append([name, condition_label(corner, temp), point_label(*point), text(share, "energy_fj"),
                     text(share, "delay_ps"), text(share, "swing_mv"), f"{lost(share):.0f}"] + figures)
    return tables.table("Charge recycling against the low-swing link, energies per bit in fJ, compared only where "
                       "the share, cut and low-swing links lose no bit", header, body)


def stage_value(stages, bench, setting, corner, temp, point, figure):
    key = (bench, setting, corner, temp, point, figure)
    if key not in stages:
        raise sizing.SizingError(f"no stage figure for {' '.join(str(part) for part in key)}")
    return stages[key]


def front_end_table(stages):
    settings = sorted({key[1] for key in stages if key[0] == "front_end"}, key=lambda name: (not name.endswith(NOMINAL), name))
    modes = sorted({key[4] for key in stages if key[0] == "front_end"}, key=float)
    header = ["Front end", "Condition"] + [f"{mode} V" for mode in modes]
    body = []
    for setting in settings:
        for corner, temp in CONDITIONS:
            cells = []
            for mode in modes:
                gain = stage_value(stages, "front_end", setting, corner, temp, mode, "gain")
                delay = stage_value(stages, "front_end", setting, corner, temp, mode, "delay_ps")
                current = stage_value(stages, "front_end", setting, corner, temp, mode, "current_ua")
                cells.append(f"{gain:.1f}, {'no switch' if delay is None else f'{delay:.0f} ps'}, {current:.0f} uA")
            body.append([setting, condition_label(corner, temp)] + cells)
    return tables.table("Front end over input common mode: gain, delay of a 100 mV step, supply current", header, body)


def operating_table(stages):
    conditions = sorted({(key[2], key[3]) for key in stages if key[0] == "operating"},
                        key=lambda item: (not item[0].startswith("typ"), -item[1]))
    header = ["Cell", "Condition", "Far high (V)", "Far low (V)", "Static swing (mV)", "VT,n (V)", "abs VT,p (V)",
              "Equation 6 (mV)", "Supply per cell (uA), two cells averaged"]
    body = []
    for variant in ("low", "half", "half_p"):
        for corner, temp in conditions:
            value = {figure: stage_value(stages, "operating", variant, corner, temp, variant, figure)
                     for figure in ("far_high_v", "far_low_v", "vtn_v", "vtp_v", "equation6_v", "supply_ua")}
            body.append([variant, condition_label(corner, temp), f"{value['far_high_v']:.3f}",
                         f"{value['far_low_v']:.3f}", f"{1000 * (value['far_high_v'] - value['far_low_v']):.0f}",
                         f"{value['vtn_v']:.3f}", f"{value['vtp_v']:.3f}", f"{1000 * value['equation6_v']:.0f}",
                         f"{value['supply_ua'] / 2:.1f}"])
    return tables.table("Operating point of a cell holding one level on 1 mm, with the drop devices' thresholds",
                       header, body)


def share_timing_table(stages):
    keys = sorted({(key[1], key[4]) for key in stages if key[0] == "share_timing"})
    header = ["Share path", "Segment", "Condition", "Pulse (ps)", "Time constant (ps)", "Pulse in time constants",
              "Equalised", "Stage off before pulse (ps)", "Stage on after pulse (ps)"]
    body = []
    for setting, point in keys:
        for corner, temp in CONDITIONS:
            value = {figure: stage_value(stages, "share_timing", setting, corner, temp, point, figure)
                     for figure in ("pulse_ps", "tau_ps", "pulse_over_tau", "equalised", "lead_ps", "lag_ps")}
            # A difference that grows during the pulse was not shared at all
            shared = value["pulse_over_tau"] > 0
            body.append([setting, point, condition_label(corner, temp), f"{value['pulse_ps']:.0f}",
                         f"{value['tau_ps']:.0f}" if shared else "no sharing",
                         f"{value['pulse_over_tau']:.2f}" if shared else "-",
                         f"{100 * value['equalised']:.0f}%", f"{value['lead_ps']:.0f}", f"{value['lag_ps']:.0f}"])
    return tables.table("Share pulse and enable after one edge, share cell on one segment at 0.5 Gb/s", header, body)


def energy_equations(wire_path, length_um, swing, vdd, res="typ", cap="typ"):
    """Equations 7 and 9 of the DesignCon paper on the ladder's line, per transition and per bit, in fJ."""
    wire = ladder.read_wire(wire_path, res, cap)
    # One line with its partner switching the other way
    capacitance = 1e-15 * length_um * (wire.to_ground_ff_per_um + 2 * wire.partner_ff_per_um)
    per_bit = TRANSITIONS / BITS * (link.SEGMENTS)
    equation7 = capacitance * swing ** 2
    supplied = capacitance * swing * vdd
    return {
        "capacitance_ff": 1e15 * capacitance,
        "equation7_fj": 1e15 * equation7,
        "equation9_fj": 1e15 * equation7 / 2,
        "from_vdd_fj": 1e15 * supplied,
        "shared_from_vdd_fj": 1e15 * supplied / 2,
        "per_bit_from_vdd_fj": 1e15 * supplied * per_bit,
        "per_bit_shared_fj": 1e15 * supplied / 2 * per_bit,
    }


def equation_table(rows, stages, wire_path):
    header = ["Condition", "Point", "C per line (fF)", "Static swing (mV)", "Eq. 7 (fJ)", "Eq. 9 (fJ)",
              "C Vswing VDD (fJ)", "Half of it (fJ)", "Per bit from VDD (fJ)", "Low-swing wire, measured",
              "Share wire, measured"]
    body = []
    for corner, temp in CONDITIONS:
        swing = (stage_value(stages, "operating", "low", corner, temp, "low", "far_high_v") -
                 stage_value(stages, "operating", "low", corner, temp, "low", "far_low_v"))
        settings = corners.corner(corner)
        for point in rows.points("share"):
            spacing, segment, gbps = point
            value = energy_equations(wire_path, segment, swing, VDD[corner], settings.res, settings.cap)
            low = rows.get("low", NOMINAL, corner, temp, *point)
            share = rows.get("share", NOMINAL, corner, temp, *point)
            body.append([condition_label(corner, temp), point_label(*point), f"{value['capacitance_ff']:.0f}",
                         f"{1000 * swing:.0f}", f"{value['equation7_fj']:.1f}", f"{value['equation9_fj']:.1f}",
                         f"{value['from_vdd_fj']:.1f}", f"{value['shared_from_vdd_fj']:.1f}",
                         f"{value['per_bit_from_vdd_fj']:.0f}", text(low, "energy_wire_fj"),
                         text(share, "energy_wire_fj")])
    return tables.table("Equations 7 and 9 per transition of one line on the ladder, beside the measured wire "
                       "energy per bit", header, body)


def temperature_table(rows, stages, point=("min", 1000.0, 1.0), suffix=""):
    temps = sorted({key[3] for key in rows.rows if key[0] == "temperature" + suffix} | {125.0, -40.0},
                   reverse=True)
    header = ["Cell", "Temperature at ss", "Static swing (mV)", "Worst swing (mV)", "Delay (ps)", "Energy (fJ)",
              "Bits lost (PRBS, idle 0, idle 1 where run)"]
    body = []
    variants = (("low", "temperature", "low"), ("half", "half_temperature", "half"),
                ("half_p", "half_p_temperature", "half_p"))
    for variant, sweep, nominal in variants:
        sweep += suffix
        if not any(key[0] == sweep for key in rows.rows):
            continue
        for temp in temps:
            source = nominal if temp in (125.0, -40.0) else sweep
            row = rows.get(source, NOMINAL, "slow_1p08V_125C", temp, *point)
            static = (stage_value(stages, "operating", variant, "slow_1p08V_125C", temp, variant, "far_high_v") -
                      stage_value(stages, "operating", variant, "slow_1p08V_125C", temp, variant, "far_low_v"))
            losses = ", ".join(f"{lost(rows.get(source, NOMINAL, 'slow_1p08V_125C', temp, *point, case)):.0f}"
                               for case in link.CASES if ("slow_1p08V_125C", temp, point, case) in cases(rows, source))
            body.append([variant, f"{temp:g} C", f"{1000 * static:.0f}", text(row, "swing_mv"),
                         text(row, "delay_ps"), text(row, "energy_fj"), losses])
    return tables.table(f"Double and single drop at ss over temperature, {point_label(*point)}", header, body)


def cases(rows, sweep):
    return {(key[2], key[3], key[4:7], key[7]) for key in rows.rows if key[0] == sweep}


def break_even_table(rows, kit_rows):
    """Static current per repeater at which the low-swing link costs as much as the kit chain."""
    header = ["Condition", "Point", "Kit chain (fJ)", "Low swing without static (fJ)", "Break-even static (uA)",
              "Low-swing static (uA)"]
    body = []
    for corner, temp in CONDITIONS:
        for point in rows.points("low"):
            spacing, segment, gbps = point
            if spacing != "min":
                continue
            kit = tables.pick(kit_rows, link.KIT_CELL, "prbs", corner, temp, segment, gbps)
            kit_text = f"{kit['energy_fj']:.0f}" + (f" ({kit['lost_bits']:.0f} lost)" if kit["lost_bits"] else "")
            row = rows.get("low", NOMINAL, corner, temp, *point)
            if lost(row):
                body.append([condition_label(corner, temp), point_label(*point), kit_text,
                             f"loses {lost(row):.0f} bits", "-", "-"])
                continue
            dynamic = row["energy_wire_fj"] + row["energy_cells_fj"]
            spare = (kit["energy_fj"] - dynamic) / static_fj_per_ua(corner, gbps)
            body.append([condition_label(corner, temp), point_label(*point), kit_text, f"{dynamic:.0f}",
                         f"{spare:.1f}" if spare > 0 else "none",
                         f"{row['energy_static_fj'] / static_fj_per_ua(corner, gbps):.1f}"])
    return tables.table("Static current per repeater at which the low-swing link breaks even with the "
                       f"{link.KIT_CELL} chain", header, body)


def static_fj_per_ua(corner, gbps):
    # Energy per bit of 1 uA in each of the four measured repeaters
    return link.SEGMENTS * VDD[corner] * 1e-6 / (gbps * 1e9) * 1e15


def write(sweep_path, stages_path, link_path, wire_path, out):
    rows = Rows(sizing.read_table(sweep_path))
    stages = sizing.read_stages(stages_path)
    kit_rows = link.read_table(link_path)
    choice = baseline_choice(rows)
    lines = [f".. Generated by python -m jibeline.study.sizingtables from {sweep_path} and {stages_path}; do not edit.",
             ""]
    sections = [
        ("baseline", baseline_table(rows, choice)),
        ("front_end", front_end_table(stages)),
        ("operating", operating_table(stages)),
        ("low", link_table(rows, choice, "low", "Low-swing link of jl_rep_low_1 at its nominal sizes")),
        ("half", link_table(rows, choice, "half", "Single-drop link of jl_rep_half_1 at its nominal sizes")),
        ("half_p", link_table(rows, choice, "half_p", "Single-drop link of jl_rep_half_p_1, PMOS-input front end")),
        ("drops", one_factor_table(rows, "drops", "low", "Drop devices of jl_rep_low_1")),
        ("switches", one_factor_table(rows, "switches", "low", "Switching devices of jl_rep_low_1")),
        ("front_end_link", one_factor_table(rows, "front_end", "low", "Front end of jl_rep_low_1 on the link")),
        ("termination", one_factor_table(rows, "termination", "low", "Termination of jl_rep_low_1")),
        ("half_drops", one_factor_table(rows, "half_drops", "half", "Drop device of jl_rep_half_1")),
        ("half_p_tail", one_factor_table(rows, "half_p_tail", "half_p", "Tail of the PMOS-input front end")),
        ("temperature", temperature_table(rows, stages)),
        ("temperature_point", temperature_table(rows, stages, ("min", 2000.0, 0.5), "_point")),
        ("share_timing", share_timing_table(stages)),
        ("share", share_table(rows, stages)),
        ("equations", equation_table(rows, stages, wire_path)),
        ("break_even", break_even_table(rows, kit_rows)),
    ]
    for name, table in sections:
        lines += [f".. _sizing_{name}:", ""] + table
    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"  wrote {out}", flush=True)


RERUN_FIGURES = (("energy_fj", 0), ("delay_ps", 0), ("delay_max_ps", 0), ("swing_mv", 0))


def changed(before, after, figure, digits):
    # The new figure, with the old one where the table would show another number
    new, old = text(after, figure, digits), text(before, figure, digits)
    return new if new == old else f"{new} (was {old})"


def rerun_table(before, after):
    """Each PRBS row of a re-run beside the same row of the earlier sweep, with every changed figure marked."""
    header = ["Sweep", "Setting", "Condition", "Energy per bit (fJ)", "Delay per segment (ps)", "Slowest edge (ps)",
              "Worst swing (mV)", "Bits lost (PRBS, idle 0, idle 1)"]
    body = []
    keys = sorted({key[:4] + key[4:7] for key in after.rows if key[7] == "prbs"},
                  key=lambda key: (key[0], key[1], not key[2].startswith("typ"), -key[3]))
    if not keys:
        raise sizing.SizingError("the re-run has no PRBS row")
    for sweep, setting, corner, temp, spacing, segment, gbps in keys:
        point = (spacing, segment, gbps)
        new = after.get(sweep, setting, corner, temp, *point)
        old = before.get(sweep, setting, corner, temp, *point)
        cells = [changed(old, new, figure, digits) for figure, digits in RERUN_FIGURES]
        cases = [case for case in link.CASES if (sweep, setting, corner, temp, *point, case) in after.rows]
        losses = []
        for case in cases:
            ours, theirs = lost(after.get(sweep, setting, corner, temp, *point, case)), \
                lost(before.get(sweep, setting, corner, temp, *point, case))
            losses.append(f"{ours:.0f}" if ours == theirs else f"{ours:.0f} (was {theirs:.0f})")
        body.append([sweep, setting, condition_label(corner, temp)] + cells + [", ".join(losses)])
    return tables.table("Sizing study re-run at one point with the edge-followed delay, the 12.5 ps step and the "
                        "slow corner's worst-case wire capacitance, against the earlier sweep", header, body)


def write_rerun(before_path, after_path, out):
    lines = [f".. Generated by python -m jibeline.study.sizingtables --rerun {after_path} from it and {before_path}; "
             "do not edit.", ""]
    lines += rerun_table(Rows(sizing.read_table(before_path)), Rows(sizing.read_table(after_path)))
    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"  wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the sizing study for the study document")
    parser.add_argument("--sweep", default=sizing.TABLE)
    parser.add_argument("--stages", default=sizing.STAGES)
    parser.add_argument("--link", default="doc/study/link_sweep.csv")
    parser.add_argument("--wire", default=link.WIRE)
    parser.add_argument("--out", default="doc/study/sizing_tables.rst")
    parser.add_argument("--rerun", help="a sweep table of a re-run, written against --sweep into --out instead")
    args = parser.parse_args(argv)
    try:
        if args.rerun:
            write_rerun(args.sweep, args.rerun, args.out)
        else:
            write(args.sweep, args.stages, args.link, args.wire, args.out)
    except (sizing.SizingError, link.LinkError, ladder.LadderError, corners.CornerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
