"""Equations of the DesignCon paper on extracted layout"""
import argparse
import math
import multiprocessing
import os
import re
import sys
import time
from dataclasses import dataclass

from .. import characterise, corners, measure
from ..bench import ladder, link
from . import sizingtables, stages, tables

CELL = "jl_rep_low_1"
GATED = f"{CELL}_gated"
JOINED = characterise.NETLIST.format(cell=CELL)
EXTRACTED = link.EXTRACTED.format(cell=CELL)
SEGMENT_UM = 2000.0
GBPS = 0.5
CONDITIONS = (("typ_1p20V_25C", 25.0), ("slow_1p08V_125C", 125.0), ("slow_1p08V_125C", 85.0))
SHARE_CONDITIONS = CONDITIONS[:2]
STATES = (1, 0)
# Transitions of each line of each segment per bit of PRBS7
PER_BIT = sizingtables.TRANSITIONS / sizingtables.BITS * link.SEGMENTS
RUNS = "build/equations_run"
DONE = "equations run done"
MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
LINES = ("Z", "Z_N")

# Ideal share: conductances of the switch and of the stage's supply gate, in S
SHARE_SIEMENS = 0.1
GATE_SIEMENS = 1.0
SHARE_START_NS = 0.5
# Width of the share in time constants of the pair's differential mode
SHARE_TIME_CONSTANTS = 6
SETTLE_NS = 12.0
STEP_PS = 2
SWITCH_PS = 10
# Shortest equalisation of the far end, and farthest final difference from the static one
EQUALISED_MIN = 0.9
SETTLED_WITHIN = 0.02
VARIANTS = ("none", "isolated", "driven")
SHARE_TRACES = ("v(z)", "v(z_n)", "v(fp)", "v(fn)", "i(vdd)", "i(vout)", "v(en)")


class EquationError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str


def read_subckt(path, cell=CELL):
    """The lines of one subcircuit, without its .subckt and .ends lines."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise EquationError(f"{path}: the netlist is missing; run make extract netlist first") from None
    body, inside = None, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if line.startswith("+"):
            raise EquationError(f"{path}:{number}: a continuation line is not read here")
        if words[:2] == [".subckt", cell]:
            body, inside = [], True
        elif inside and words[:1] == [".ends"]:
            return body
        elif inside:
            body.append((number, line))
    raise EquationError(f"{path}: no complete subcircuit {cell}")


def devices(path):
    found = []
    for number, line in read_subckt(path):
        words = line.split()
        if not words or words[0][0] not in "Xx" or not any(word in MOS for word in words):
            continue
        if len(words) < 6 or words[5] not in MOS:
            raise EquationError(f"{path}:{number}: a MOS line without four nodes before its model: {line}")
        found.append(Device(words[0].lower(), *words[1:5], MOS[words[5]]))
    if not found:
        raise EquationError(f"{path}: no MOS device in {CELL}")
    return found


def drops(found):
    """Drop devices by kind and line: NMOS with its gate on VDD, PMOS with its gate on VSS, a channel end on a line."""
    groups = {}
    for device in found:
        rail = "VDD" if device.kind == "n" else "VSS"
        ends = {device.drain, device.source}
        for line in LINES:
            if device.gate == rail and line in ends:
                groups.setdefault((device.kind, line), []).append(device)
    for kind in MOS.values():
        for line in LINES:
            if (kind, line) not in groups:
                raise EquationError(f"no {kind.upper()}MOS drop device on {line}")
    return groups


def inner(device, line):
    # The channel end of a drop device away from its line
    return device.source if device.drain == line else device.drain


def switches(found, groups):
    """Output switches: a PMOS from VDD to an NMOS drop's inner node, an NMOS from VSS to a PMOS drop's."""
    inner_nodes = {}
    for (kind, line), members in groups.items():
        for device in members:
            inner_nodes[inner(device, line)] = "VDD" if kind == "n" else "VSS"
    dropping = {device.name for members in groups.values() for device in members}
    found_switches = {}
    for device in found:
        if device.name in dropping:
            continue
        for node, rail in inner_nodes.items():
            ends = {device.drain, device.source}
            if node not in ends:
                continue
            wanted = "p" if rail == "VDD" else "n"
            if device.kind != wanted or ends != {node, rail}:
                raise EquationError(f"{device.name} joins the drop node {node} but is not an output switch to {rail}")
            found_switches[device.name] = rail
    if set(found_switches.values()) != {"VDD", "VSS"}:
        raise EquationError("the output stage has no switch to one of the rails")
    return found_switches


def gated_netlist(path):
    """The cell with its output switches on rails of their own, VDDO and VSSO, as new last ports."""
    found = devices(path)
    moved = switches(found, drops(found))
    lines = [f".subckt {GATED} A A_N Z Z_N VBN VDD VSS VDDO VSSO"]
    for number, line in read_subckt(path):
        words = line.split()
        if words and words[0].lower() in moved:
            rail = moved[words[0].lower()]
            words = [word + "O" if index in (1, 3) and word == rail else word for index, word in enumerate(words)]
            line = " ".join(words)
        lines.append(line)
    return lines + [f".ends {GATED}"]


def parse_value(text, source):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)[fF]?", text)
    try:
        return float(match.group(1)) * scale.get(match.group(2), 1.0)
    except (AttributeError, ValueError):
        raise EquationError(f"{source}: '{text}' is not a capacitance") from None


def net_capacitance(path, net, partner):
    """Every C element of the cell on a net, in F, the one to the partner line counted twice."""
    total, count = 0.0, 0
    for number, line in read_subckt(path):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise EquationError(f"{path}:{number}: a capacitor line is not 'name node node value': {line}")
        if net not in words[1:3]:
            continue
        value = parse_value(words[3], f"{path}:{number}")
        total += value * (2 if partner in words[1:3] else 1)
        count += 1
    if count == 0:
        raise EquationError(f"{path}: no capacitor on {net}")
    return total


def pin_capacitance(path=EXTRACTED):
    # The driving cell's output and the receiving cell's input
    return net_capacitance(path, "Z", "Z_N") + net_capacitance(path, "A", "A_N")


def wire_capacitance(wire, length_um=SEGMENT_UM):
    # One line with its partner switching the other way
    return 1e-15 * length_um * (wire.to_ground_ff_per_um + 2 * wire.partner_ff_per_um)


def run(lines, folder, name):
    try:
        output = stages.run(lines, folder, name, stepping=True, done=DONE)
    except stages.StageError as error:
        raise EquationError(str(error)) from None
    # ngspice only warns of a vector that it cannot print
    missing = re.search(r"^Warning from checkvalid: (.*)$", output, re.MULTILINE)
    if missing:
        raise EquationError(f"{os.path.join(folder, name)}.sp: {missing.group(1)}")
    return output


def bench_lines(title, header, netlists, wire, vdd):
    lines = [f"* {title}", f'.include "{header}"'] + [f'.include "{os.path.abspath(path)}"' for path in netlists]
    lines += ladder.pair_subckt("segment", wire, SEGMENT_UM)
    # VBN reaches no device of the cells; the resistor only gives the node a DC path
    return lines + [f"vdd VDD 0 {vdd:g}", f"vrx VDDRX 0 {vdd:g}", "vss VSS 0 0", "rvbn VBN VSS 1e9"]


def operating_deck(header, netlist, wire, vdd, state, groups):
    high, low = (vdd, 0.0) if state else (0.0, vdd)
    lines = bench_lines(f"operating point of {CELL} with A at {high:g} V", header, [netlist], wire, vdd)
    lines += [f"va A 0 {high:g}", f"vb A_N 0 {low:g}",
              f"x0 A A_N Z Z_N VBN VDD VSS {CELL}",
              "xw Z Z_N FP FN VSS segment",
              f"x1 FP FN Y Y_N VBN VDDRX VSS {CELL}",
              ".control", "set num_threads=1", "op", "print v(z) v(z_n) v(fp) v(fn)"]
    for vector in drop_vectors(groups):
        lines.append(f"print {vector}")
    return lines + ["print i(vdd)", f"echo {DONE}", "quit", ".endc", ".end"]


def drop_vectors(groups):
    vectors = []
    for (kind, _), members in sorted(groups.items()):
        for device in members:
            vectors += [f"@n.x0.{device.name}.nsg13_lv_{kind}mos[{item}]" for item in ("vth", "ids")]
    return vectors


def threshold(output, groups, kind, line, source):
    """Threshold of one drop group at the operating point, weighted by each instance's current."""
    weighted, current = 0.0, 0.0
    for device in groups[(kind, line)]:
        vector = f"@n.x0.{device.name}.nsg13_lv_{kind}mos"
        value = abs(stages.printed(output, f"{vector}[vth]", source))
        ids = abs(stages.printed(output, f"{vector}[ids]", source))
        weighted += value * ids
        current += ids
    if not current > 0:
        raise EquationError(f"{source}: the {kind.upper()}MOS drops on {line} carry no current")
    return weighted / current, current


def operating_figures(output, groups, vdd, state, source):
    """Levels, thresholds of the conducting drops and supply current of one held state."""
    value = {name: stages.printed(output, f"v({name})", source) for name in ("z", "z_n", "fp", "fn")}
    high, low = ("Z", "Z_N") if state else ("Z_N", "Z")
    near = {"Z": value["z"], "Z_N": value["z_n"]}
    far = {"Z": value["fp"], "Z_N": value["fn"]}
    if not near[high] > near[low] or not far[high] > far[low]:
        raise EquationError(f"{source}: {high} is not above {low}, so the cell does not hold the level it is given")
    vtn, conducting_n = threshold(output, groups, "n", high, source)
    vtp, conducting_p = threshold(output, groups, "p", low, source)

    # The drops of the other level must be the ones that are off
    for kind, line, conducting in (("n", low, conducting_n), ("p", high, conducting_p)):
        other = sum(abs(stages.printed(output, f"@n.x0.{device.name}.nsg13_lv_{kind}mos[ids]", source))
                    for device in groups[(kind, line)])
        if not other < conducting:
            raise EquationError(f"{source}: the {kind.upper()}MOS drops on {line} carry more current than those "
                                f"of the held level")
    return {
        "near_swing_v": near[high] - near[low],
        "far_swing_v": far[high] - far[low],
        "vtn_v": vtn,
        "vtp_v": vtp,
        "supply_ua": -1e6 * stages.printed(output, "i(vdd)", source),
    }


def operating_point(corner, temp, state, folder, netlist=JOINED, wire_path=link.WIRE):
    header = link.own_header(corner, temp, folder)
    wire = ladder.read_wire(wire_path, corner.res, corner.cap)
    groups = drops(devices(netlist))
    name = f"operating_{state}"
    output = run(operating_deck(header, netlist, wire, corner.vdd, state, groups), folder, name)
    return operating_figures(output, groups, corner.vdd, state, os.path.join(folder, f"{name}.log"))


def share_timing(wire):
    """Start and width of the share and the pair's differential time constant, in s."""
    resistance = wire.ohm_per_um * SEGMENT_UM
    tau = 4 / math.pi ** 2 * resistance * wire_capacitance(wire)
    start = SHARE_START_NS * 1e-9
    return start, SHARE_TIME_CONSTANTS * tau, tau


def share_deck(header, netlists, wire, vdd, variant):
    """One transition of the driving cell after its lines start from the held state.

    With the stage isolated, the output switches lose their rails while the
    switch is closed and the input flips halfway through, as a share cell's
    enable does. With the stage driving, the cell holds its level against the
    switch until the switch opens and the input then flips. Without a share
    the input flips where the isolated case flips it.
    """
    if variant not in VARIANTS:
        raise EquationError(f"unknown share variant '{variant}'; the bench knows {', '.join(VARIANTS)}")
    start, width, _ = share_timing(wire)
    stop = start + width
    flip = stop + link.RAMP_PS * 1e-12 / 2 if variant == "driven" else start + width / 2
    ramp = link.RAMP_PS * 1e-12
    switch = SWITCH_PS * 1e-12
    closed = 0 if variant == "none" else 1
    isolated = 0 if variant == "isolated" else 1
    end_ps = round(1e12 * stop + 1000 * SETTLE_NS)
    lines = bench_lines(f"ideal share on {CELL}, {variant}", header, netlists, wire, vdd)
    lines += [f"vout VDDOUT 0 {vdd:g}",
              f"va A 0 pwl(0 {vdd:g} {flip - ramp / 2:.6g} {vdd:g} {flip + ramp / 2:.6g} 0)",
              f"vb A_N 0 pwl(0 0 {flip - ramp / 2:.6g} 0 {flip + ramp / 2:.6g} {vdd:g})",
              f"vc CTL 0 pwl(0 0 {start:.6g} 0 {start + switch:.6g} {closed} {stop - switch:.6g} {closed} "
              f"{stop:.6g} 0)",
              f"ve EN 0 pwl(0 1 {start - switch:.6g} 1 {start:.6g} {isolated} {stop:.6g} {isolated} "
              f"{stop + switch:.6g} 1)",
              f"bshare Z Z_N i=v(z,z_n)*v(ctl)*{SHARE_SIEMENS:g}",
              f"bgateup VDDOUT VDDO i=v(vddout,vddo)*v(en)*{GATE_SIEMENS:g}",
              f"bgatedown VSSO VSS i=v(vsso,vss)*v(en)*{GATE_SIEMENS:g}",
              "rfloatup VDDO VDD 1e9", "rfloatdown VSSO VSS 1e9",
              f"x0 A A_N Z Z_N VBN VDD VSS VDDO VSSO {GATED}",
              "xw Z Z_N FP FN VSS segment",
              f"x1 FP FN Y Y_N VBN VDDRX VSS {CELL}",
              ".option klu method=gear",
              ".control", "set num_threads=1", "set wr_singlescale",
              f"tran {STEP_PS}p {end_ps}p",
              f"wrdata share.txt {' '.join(SHARE_TRACES)}",
              f"echo {DONE}", "quit", ".endc", ".end"]
    # The window ends a step short of the run, so it lies inside the waveform
    return lines, (start - 0.1e-9, stop, 1e-12 * (end_ps - STEP_PS))


def share_charge(time_axis, traces, window):
    """Charge from the driving cell's supplies over the window, less the static current while the stage is on."""
    begin, stop, end = window
    front_static = -traces["i(vdd)"][0]
    stage_static = -traces["i(vout)"][0]
    drawn = [-front - front_static - stage - stage_static * enable
             for front, stage, enable in zip(traces["i(vdd)"], traces["i(vout)"], traces["v(en)"])]
    stage = [-value - stage_static * enable for value, enable in zip(traces["i(vout)"], traces["v(en)"])]
    return measure.integrate(time_axis, drawn, begin, end), measure.integrate(time_axis, stage, begin, end)


def share_run(corner, temp, variant, folder, netlist=JOINED, wire_path=link.WIRE):
    """Charge of one transition from the driving cell's supplies, with the far end's equalisation."""
    header = link.own_header(corner, temp, folder)
    wire = ladder.read_wire(wire_path, corner.res, corner.cap)
    gated = os.path.join(folder, f"{GATED}.spice")
    with open(gated, "w") as handle:
        handle.write("\n".join(gated_netlist(netlist)) + "\n")
    lines, window = share_deck(header, [netlist, gated], wire, corner.vdd, variant)
    data = os.path.join(folder, "share.txt")
    if os.path.exists(data):
        os.remove(data)
    run(lines, folder, f"share_{variant}")
    try:
        time_axis, traces = measure.read_wrdata(data, SHARE_TRACES)
        measure.require_span(data, time_axis, window[2])
        total, stage = share_charge(time_axis, traces, window)
        far = [p - n for p, n in zip(traces["v(fp)"], traces["v(fn)"])]
        initial = far[0]
        opened = measure.sample(time_axis, far, window[1])
        final = measure.sample(time_axis, far, window[2])
    except measure.MeasureError as error:
        raise EquationError(f"{data}: {error}") from None
    if not initial > 0:
        raise EquationError(f"{data}: the far end starts at {initial:.3g} V, not from the held level")
    if abs(final + initial) > SETTLED_WITHIN * initial:
        raise EquationError(f"{data}: the far end ends at {final:.4g} V, not within {100 * SETTLED_WITHIN:g}% of "
                            f"the held level's {-initial:.4g} V")
    figures = {"charge_fc": 1e15 * total, "stage_charge_fc": 1e15 * stage}
    if variant == "none":
        return figures
    figures["equalised"] = 1 - opened / initial
    if figures["equalised"] < EQUALISED_MIN:
        raise EquationError(f"{data}: the share equalised the far end by {100 * figures['equalised']:.0f}% only")
    return figures


def equations(capacitance, swing, vdd):
    """Equations 7 and 9 for two equal lines, per transition of one line and per bit, in fJ."""
    equation7 = capacitance * swing ** 2
    # Equation 9 with C_p = C_n
    equation9 = capacitance * swing ** 2 * capacitance / (capacitance + capacitance)
    supplied = capacitance * swing * vdd
    shared = supplied * capacitance / (capacitance + capacitance)
    return {
        "capacitance_ff": 1e15 * capacitance,
        "equation7_fj": 1e15 * equation7,
        "from_vdd_fj": 1e15 * supplied,
        "equation9_fj": 1e15 * equation9,
        "shared_from_vdd_fj": 1e15 * shared,
        "per_bit_fj": 1e15 * supplied * PER_BIT,
        "saving_fj": 1e15 * (supplied - shared),
    }


def measured_row(rows, corner, temp):
    row = tables.pick(rows, CELL, "prbs", corner, temp, SEGMENT_UM, GBPS)
    if row["energy_wire_fj"] is None:
        raise EquationError(f"the {CELL} row at {corner} {temp:g} C has no wire energy")
    return row


def condition_jobs(folder, conditions=CONDITIONS, share_conditions=SHARE_CONDITIONS, variants=VARIANTS):
    jobs = []
    for name, temp in conditions:
        for state in STATES:
            jobs.append(("operating", name, temp, state, os.path.join(folder, f"{name}_{temp:g}C", f"op{state}")))
    for name, temp in share_conditions:
        for variant in variants:
            jobs.append(("share", name, temp, variant, os.path.join(folder, f"{name}_{temp:g}C", variant)))
    return jobs


def run_job(job):
    bench, name, temp, which, folder = job
    started = time.monotonic()
    corner = corners.corner(name)
    if bench == "operating":
        figures = operating_point(corner, temp, which, folder)
    else:
        figures = share_run(corner, temp, which, folder)
    return job, figures, time.monotonic() - started


def run_all(folder, jobs, processes=2):
    """Every bench, at most two ngspice runs at once, with a line of progress for each."""
    results = {}
    with multiprocessing.Pool(max(1, min(processes, len(jobs)))) as pool:
        for job, figures, seconds in pool.imap_unordered(run_job, jobs):
            bench, name, temp, which = job[:4]
            print(f"  {tables.label(name, temp)} {bench} {which} in {seconds:.1f} s: "
                  + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()), flush=True)
            results[(bench, name, temp, which)] = figures
    return results


def condition_figures(results, name, temp, wire_path=link.WIRE):
    """The operating point, the equations and the ideal share of one condition."""
    corner = corners.corner(name)
    vdd = corner.vdd
    held = [results[("operating", name, temp, state)] for state in STATES]
    figures = {key: sum(one[key] for one in held) / len(held)
               for key in ("vtn_v", "vtp_v", "far_swing_v", "near_swing_v", "supply_ua")}
    figures["equation6_v"] = vdd - figures["vtn_v"] - figures["vtp_v"]
    wire = wire_capacitance(ladder.read_wire(wire_path, corner.res, corner.cap))
    pins = pin_capacitance()
    for part, capacitance in (("wire", wire), ("pins", wire + pins)):
        figures[part] = equations(capacitance, figures["far_swing_v"], vdd)
        figures[f"{part}_equation6"] = equations(capacitance, figures["equation6_v"], vdd)
    for variant in VARIANTS[1:]:
        key = ("share", name, temp, variant)
        if key in results:
            none = results[("share", name, temp, "none")]
            figures[f"{variant}_saving_fj"] = vdd * (none["charge_fc"] - results[key]["charge_fc"])
            figures[f"{variant}_stage_saving_fj"] = vdd * (none["stage_charge_fc"] - results[key]["stage_charge_fc"])
            figures[f"{variant}_equalised"] = results[key]["equalised"]
    if "isolated_saving_fj" in figures:
        figures["isolated_capacitance"] = implied_capacitance(figures["isolated_saving_fj"], figures["far_swing_v"],
                                                              vdd)
    return figures


def number(value, digits=0):
    return "not measured" if value is None else f"{value:.{digits}f}"


def implied_capacitance(saving_fj, swing, vdd):
    # The capacitance per line whose VDD-fed half the measured saving is
    return 2e-15 * saving_fj / (swing * vdd)


def equation_table(figures):
    header = ["Condition", "C counted", "VT,n (V)", "abs VT,p (V)", "Equation 6 (mV)", "Static swing (mV)",
              "Link far-end swing (mV)", "C per line (fF)", "Eq. 7 (fJ)", "C Vswing VDD (fJ)", "Eq. 9 (fJ)",
              "Its VDD-fed half (fJ)", "Per bit from VDD (fJ)", "Link wire energy per bit (fJ)",
              "Saving from the equations (fJ)", "Ideal share saving, stage isolated (fJ)",
              "C implied by that saving (fF)", "Ideal share saving, stage driving (fJ)"]
    body = []
    for (name, temp), value in figures.items():
        for part, label in (("wire", "wire"), ("pins", "wire and pins")):
            at_static, at_equation6 = value[part], value[f"{part}_equation6"]

            def both(key, digits=1):
                # Equation 6 can leave no swing at all
                bracket = f"{at_equation6[key]:.{digits}f}" if value["equation6_v"] > 0 else "no swing"
                return f"{at_static[key]:.{digits}f} ({bracket})"

            if "isolated_saving_fj" in value:
                isolated = f"{value['isolated_saving_fj']:.0f}"
                implied = f"{1e15 * value['isolated_capacitance']:.0f}"
            else:
                isolated = implied = "not run"
            driven = f"{value['driven_saving_fj']:.0f}" if "driven_saving_fj" in value else "not run"
            body.append([tables.label(name, temp), label, f"{value['vtn_v']:.3f}", f"{value['vtp_v']:.3f}",
                         f"{1000 * value['equation6_v']:.0f}", f"{1000 * value['far_swing_v']:.0f}",
                         number(value["link_swing_mv"]), f"{at_static['capacitance_ff']:.0f}",
                         both("equation7_fj"), both("from_vdd_fj"), both("equation9_fj"),
                         both("shared_from_vdd_fj"), both("per_bit_fj", 0), number(value["link_wire_fj"]),
                         both("saving_fj", 0), isolated, implied, driven])
    return tables.table(f"Equations 6, 7 and 9 on the extracted {CELL} driving {SEGMENT_UM / 1000:g} mm into a second "
                       f"one, per transition of one line, with the static swing measured at the far end and, in "
                       f"brackets, with equation 6's swing", header, body)


def write(table_path, out, folder=RUNS, processes=2):
    rows = link.read_table(table_path)
    for name, temp in CONDITIONS:
        measured_row(rows, name, temp)
    started = time.monotonic()
    results = run_all(folder, condition_jobs(folder), processes)
    print(f"  ran {len(results)} benches in {time.monotonic() - started:.0f} s", flush=True)
    figures = {}
    for name, temp in CONDITIONS:
        row = measured_row(rows, name, temp)
        figures[(name, temp)] = dict(condition_figures(results, name, temp), link_swing_mv=row["swing_mv"],
                                     link_wire_fj=row["energy_wire_fj"])
    lines = [f".. Generated by python -m jibeline.study.equations {table_path} --out {out}; do not edit.", "",
             ".. _equations_extracted:", ""]
    lines += equation_table(figures)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"  wrote {out}", flush=True)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="equations 6, 7 and 9 of the DesignCon paper on the extracted "
                                                 f"{CELL}, beside the link sweep's figures")
    parser.add_argument("table", help="the link sweep table")
    parser.add_argument("--out", required=True)
    parser.add_argument("--runs", default=RUNS)
    args = parser.parse_args(argv)
    try:
        write(args.table, args.out, args.runs)
    except (EquationError, stages.StageError, link.LinkError, ladder.LadderError, corners.CornerError,
            measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
