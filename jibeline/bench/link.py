"""Link bench"""
import argparse
import glob
import math
import os
import re
import shlex
import sys
import time
import tomllib
from dataclasses import dataclass

from .. import characterise, corners, csvtable, measure
from . import ladder, linkmeasure

WIRE = "build/wire/m5_pair.toml"
EXTRACTED = "build/extracted/{cell}.spice"
JOINED = characterise.NETLIST
CASES = ("prbs", "idle0", "idle1")
SEGMENTS = 4
PRBS_ORDER = 7
RAMP_PS = 50
# Bits of the tail after the measured period, where the last bits reach the far end
TAIL_BITS = 16
# Bits of the period's end sent ahead of the measured period in the signoff bench, in place of a
# whole period, so the measured period starts from the state that the period leaves (document
# Study, section Bench runs and time)
BENCH_LEAD_BITS = 16
# Links of one point that the bench runs side by side: the most that a point runs (jl_rep_full_2,
# jl_rep_low_1 and the kit chain at tt and ss 125 C; jl_rep_low_1 and both senses of its offset link at
# ss 85 C), so that no point runs its links in series against signoff's 30 minutes a run
BENCH_WORKERS = 3
IDLE_LEAD_BITS = 3
IDLE_TAIL_BITS = 12
# Largest time steps, from the convergence runs of the document Study
MAX_STEP_PS = 12.5
FULL_STEP_PS = 25
# Every cell's input after the driver, where each edge is followed in turn
TAPS = (("s", 0),) + tuple(("f", tap) for tap in range(1, SEGMENTS + 1))
# Sampling shifts searched for the open window, per bit on each side of the median latency
WINDOW_STEPS = 100
DONE = "link run done"


class LinkError(Exception):
    pass


@dataclass(frozen=True)
class Link:
    name: str
    cell: str
    pair: bool
    # Instance parameters of a study schematic, and ngspice options it needs
    params: str = ""
    options: str = ""
    step_ps: float = MAX_STEP_PS
    # Supply ports of a study schematic after VSS, each on its own source in the measured cells
    supplies: tuple = ()
    # Further vectors that the run saves, such as a study cell's internal nodes
    probes: tuple = ()
    # A source in series with the true input of every cell after the driver, in volts
    offset_v: float = 0.0
    # A bias cell of a study, with its parameters, that drives VBN from its own supply
    bias: str = ""

    @property
    def instance(self):
        return f"{self.cell} {self.params}".strip()

    def ports(self, inputs, outputs, supply, measured=False):
        extra = "".join(f" {name if measured else supply}" for name in self.supplies)
        if self.pair:
            return f"{inputs[0]} {inputs[1]} {outputs[0]} {outputs[1]} VBN {supply} VSS{extra}"
        return f"{outputs[0]} {inputs[0]} {supply} VSS{extra}"


FULL = Link("full", "jl_rep_full_1", True, step_ps=FULL_STEP_PS)
FULL2 = Link("full2", "jl_rep_full_2", True, step_ps=FULL_STEP_PS)
LOW = Link("low", "jl_rep_low_1", True)
LINKS = {link.name: link for link in (FULL, FULL2, LOW)}
KIT_CELL = "sg13g2_buf_4"
# The ratio rows compare each low-swing link with the jl_rep_full_2 link and the kit chain
BASELINE = FULL2
LOW_SWING = (LOW,)


def kit_link(cell=KIT_CELL):
    return Link("kit", cell, False)


def link_named(name):
    if name in LINKS:
        return LINKS[name]
    if name == OFFSET_LINK:
        # The jl_rep_low_1 link with the bench's stated offset at every front end, in each sense
        return Link(OFFSET_LINK, LOW.cell, True)
    if re.fullmatch(r"sg13g2_buf_\d+", name):
        return kit_link(name)
    raise LinkError(f"unknown link '{name}'; the bench knows {', '.join(LINKS)} and sg13g2_buf_N chains")


def netlist_of(cell):
    # Our cells with their fingers joined, the kit's as Magic wrote them
    return EXTRACTED.format(cell=cell) if cell.startswith("sg13g2_") else JOINED.format(cell=cell)


def prbs(order=PRBS_ORDER):
    # Fibonacci LFSR x^7 + x^6 + 1 from all ones
    if order != 7:
        raise LinkError(f"only PRBS7 is written, not PRBS{order}")
    state = (1 << order) - 1
    bits = []
    for _ in range((1 << order) - 1):
        bits.append(state & 1)
        feedback = ((state >> 0) ^ (state >> 1)) & 1
        state = (state >> 1) | (feedback << (order - 1))
    return bits


def pwl(bits, bit_time, vdd, ramp, invert=False):
    # Straight ramps centred on each bit boundary
    def level(bit):
        return vdd * (bit ^ invert)

    points = [(0.0, level(bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edge = k * bit_time
            points.append((edge - ramp / 2, level(bits[k - 1])))
            points.append((edge + ramp / 2, level(bits[k])))
    text = " ".join(f"{at * 1e9:.6g}n {value:.6g}" for at, value in points)
    return f"pwl({text})"


def node(link, name, index, line):
    return f"{name}{index}{line}" if link.pair else f"{name}{index}"


def lines_of(link):
    return ("p", "n") if link.pair else ("",)


def wire_name(link, length_um):
    return f"wire_{'pair' if link.pair else 'single'}_{round(length_um)}"


def saved(link):
    names = []
    for prefix, tap in (("g", 0),) + TAPS:
        names += [f"v({node(link, prefix, tap, line)})" for line in lines_of(link)]
    names.append("i(vvdd)")
    names += [f"i(v{name.lower()})" for name in link.supplies]
    if link.bias:
        names += ["i(vvddbias)", "v(vbn)"]
    for segment in range(SEGMENTS):
        names += [f"i(va{segment}{line})" for line in lines_of(link)]
        names += [f"i(vb{segment}{line})" for line in lines_of(link)]
    return names + list(link.probes)


def deck(link, wire, length_um, bits, bit_time, vdd, header, netlist, waveform, stop, step=None):
    """A link of SEGMENTS segments: cell k drives segment k, and the last cell loads.

    The ideal source drives a cell of the same kind on its own supply, which drives cell 0 through a
    segment of its own, so the first measured cell sees the link's levels and edges.
    """
    ramp = RAMP_PS * 1e-12
    title = f"* link {link.name} {link.cell} {length_um:g} um {1e-9 / bit_time:g} Gb/s"
    body = [title, f'.include "{header}"', f'.include "{netlist}"']
    writer = ladder.pair_subckt if link.pair else ladder.single_subckt
    body += writer(wire_name(link, length_um), wire, length_um)

    body += ["vvdd VDD 0 {vdd}", "vvddrx VDDRX 0 {vdd}", "vvdddrv VDDDRV 0 {vdd}", "vvss VSS 0 0"]
    body += [f"v{name.lower()} {name} 0 {{vdd}}" for name in link.supplies]
    # Without a bias cell VBN reaches no device of the cells; the resistor only gives the node a DC path
    if link.bias:
        body += ["vvddbias VDDBIAS 0 {vdd}", f"xbias VBN VDDBIAS VSS {link.bias}"]
    if link.pair:
        body.append("rvbn VBN VSS 1e9")
        body.append(f"vsp {node(link, 'g', 0, 'p')} 0 {pwl(bits, bit_time, vdd, ramp)}")
        body.append(f"vsn {node(link, 'g', 0, 'n')} 0 {pwl(bits, bit_time, vdd, ramp, invert=True)}")
    else:
        body.append(f"vs {node(link, 'g', 0, '')} 0 {pwl(bits, bit_time, vdd, ramp)}")

    # Drive cell 0 from a cell of its own kind
    generator = [node(link, "g", 0, line) for line in lines_of(link)]
    driven = [node(link, "dg", 0, line) for line in lines_of(link)]
    body.append(f"xg {link.ports(generator, driven, 'VDDDRV')} {link.instance}")
    body.append(f"xwg {' '.join(driven)} {' '.join(node(link, 's', 0, line) for line in lines_of(link))} VSS "
                f"{wire_name(link, length_um)}")

    for index in range(SEGMENTS + 1):
        source = "s" if index == 0 else "f"
        inputs = [node(link, source, index, line) for line in lines_of(link)]
        last = index == SEGMENTS
        outputs = [node(link, "r" if last else "d", index, line) for line in lines_of(link)]
        supply = "VDDRX" if last else "VDD"
        if link.offset_v and link.pair:
            body.append(f"voff{index} o{index} {inputs[0]} {link.offset_v:.6g}")
            inputs = [f"o{index}"] + inputs[1:]
        body.append(f"x{index} {link.ports(inputs, outputs, supply, measured=not last)} {link.instance}")
        if last:
            break
        # Ammeters at both ends of each line, so the wire's own charge is known
        ends = []
        for line, output in zip(lines_of(link), outputs):
            start = node(link, "w", index, line)
            end = node(link, "e", index + 1, line)
            body.append(f"va{index}{line} {output} {start} 0")
            body.append(f"vb{index}{line} {end} {node(link, 'f', index + 1, line)} 0")
            ends.append((start, end))
        if link.pair:
            (pa, pb), (na, nb) = ends
            body.append(f"xw{index} {pa} {na} {pb} {nb} VSS {wire_name(link, length_um)}")
        else:
            (a, b), = ends
            body.append(f"xw{index} {a} {b} VSS {wire_name(link, length_um)}")

    body.append(f".option klu method=gear {link.options}".strip())
    body += [".control", "set num_threads=1", "set wr_singlescale",
             f"save {' '.join(saved(link))}",
             f"tran {(step or link.step_ps * 1e-12) * 1e9:.6g}n {stop * 1e9:.6g}n",
             f"wrdata {waveform} {' '.join(saved(link))}",
             f"echo {DONE}", "quit", ".endc", ".end"]
    return body


# A gmin stepping that ngspice finished, with the singular matrix that started it and the warnings of its steps
STEPPING = re.compile(r"^(?:Warning: singular matrix:[^\n]*\n\s*)?Note: Starting (?:dynamic|true) gmin stepping$"
                      r".*?^Note: (?:Dynamic|True) gmin stepping completed$", re.MULTILINE | re.DOTALL)


def run_ngspice(path, folder, stepping=False):
    """The characteriser's launcher, with the link run's own end marker.

    With stepping, a singular matrix that led to a gmin stepping which ngspice
    then finished is a step of the operating point's search, not a failed run.
    """
    try:
        output = characterise.run_ngspice(path, folder)
    except characterise.CharacteriseError as error:
        raise LinkError(str(error)) from None
    log = os.path.splitext(path)[0] + ".log"
    check_run(output, log, DONE, LinkError, STEPPING.sub("", output) if stepping else output)
    return output


def condition_at(table, condition):
    """The corner and temperature of 'CORNER' or 'CORNER@TEMP'; a corner alone keeps its own temperature."""
    name, _, temp = condition.partition("@")
    if name not in table:
        raise LinkError(f"unknown corner '{name}'; the specification has {', '.join(table)}")
    corner = table[name]
    try:
        return corner, float(temp) if temp else corner.temp
    except ValueError:
        raise LinkError(f"'{condition}': the temperature is not a number") from None


def check_run(output, source, done, error, text):
    """Fail a run without its end marker, or whose text names an ngspice failure."""
    if done not in output:
        raise error(f"{source}: ngspice stopped before the end of the run")
    for marker in ("error", "singular matrix", "timestep too small", "aborted"):
        if marker in text.lower():
            raise error(f"{source}: ngspice reported '{marker}'")


def signal(link, traces, prefix, tap, vdd):
    # A pair's difference; a single line against an ideal complement, so full swing is VDD either way
    if link.pair:
        return linkmeasure.difference(traces[f"v({node(link, prefix, tap, 'p')})"],
                                      traces[f"v({node(link, prefix, tap, 'n')})"])
    return [2 * value - vdd for value in traces[f"v({node(link, prefix, tap, '')})"]]


def edges(link, waveform, vdd, bits, bit_time):
    """Each sent edge by its bit's index, and the time at which it reached each tap.

    Returns the far-end signal, the source's edges as (index, time, rising) and, for each tap of
    TAPS, the arrival time of every edge that reached it by index.
    """
    time_axis, traces = waveform
    end = time_axis[-1]
    source = linkmeasure.crossings(time_axis, signal(link, traces, "g", 0, vdd), 0.0, 0.0, end)
    sent = linkmeasure.label_source(linkmeasure.sent_edges(bits, bit_time), source, RAMP_PS * 1e-12, end)
    taps = [linkmeasure.crossings(time_axis, signal(link, traces, prefix, tap, vdd), 0.0, 0.0, end)
            for prefix, tap in TAPS]
    return signal(link, traces, "f", SEGMENTS, vdd), sent, linkmeasure.follow_taps(sent, taps)


def edge_figures(reached, measured, bit_time, time_axis, far):
    """Delay per segment from the first tap after cell 0 to the far end, edges lost and worst swing.

    An edge that never reaches the far end counts as lost and has no delay. Its swing is sampled where
    the median edge would have arrived, so a lost edge also shows in the worst swing, and where that
    lies past the end of the waveform the swing is not measured. Returns the
    figures and the median latency of the measured edges from the source to the far end.
    """
    near_tap, far_tap = reached[1], reached[-1]
    delay = linkmeasure.latency(measured, far_tap)
    figures = {"lost_edges": sum(1 for index, _, _ in measured if index not in far_tap)}
    delays = linkmeasure.segment_delays(near_tap, far_tap, [index for index, _, _ in measured], SEGMENTS - 1)
    if delays:
        figures["delay_ps"] = 1e12 * sum(delays.values()) / len(delays)
        figures["delay_max_ps"] = 1e12 * max(delays.values())
    # A lost edge whose sample would fall past the waveform leaves the swing unmeasured
    if delay is not None and measured:
        arrivals = [(far_tap.get(index, at + delay), rising) for index, at, rising in measured]
        if all(measure.inside(time_axis, at + bit_time / 2) for at, _ in arrivals):
            figures["swing_mv"] = 1e3 * linkmeasure.worst_swing(time_axis, far, arrivals, bit_time)
    return figures, delay


def measure_prbs(link, waveform, bits, bit_time, vdd, period_bits, lead_bits=None):
    """Figures of the measured period, which follows lead_bits bits of the period's end (a whole period by default)."""
    time_axis, traces = waveform
    lead_bits = period_bits if lead_bits is None else lead_bits
    period = period_bits * bit_time
    start, stop = lead_bits * bit_time, lead_bits * bit_time + period
    far, sent, reached = edges(link, waveform, vdd, bits, bit_time)
    measured = [edge for edge in sent if start <= edge[1] < stop]
    supplies = ["vdd"] + [name.lower() for name in link.supplies]
    parts = {name: 1e15 * linkmeasure.energy_per_bit(time_axis, traces[f"i(v{name})"], vdd, start, stop,
                                                     period_bits) for name in supplies}
    figures = {"energy_fj": sum(parts.values())}
    if link.supplies:
        figures.update({f"energy_{name}_fj": part for name, part in parts.items()})
    # The bias cell serves a whole row, so its energy stands apart from the link's
    if link.bias:
        figures["energy_bias_fj"] = 1e15 * linkmeasure.energy_per_bit(time_axis, traces["i(vvddbias)"], vdd, start,
                                                                      stop, period_bits)
    found, delay = edge_figures(reached, measured, bit_time, time_axis, far)
    figures.update(found)

    # Energy in three parts: wire charge, static current and the cells' own switching
    wire = 0.0
    for segment in range(SEGMENTS):
        for line in lines_of(link):
            into = linkmeasure.difference(traces[f"i(va{segment}{line})"], traces[f"i(vb{segment}{line})"])
            wire += linkmeasure.charge_in(time_axis, into, start, stop)
    static = -sum(traces[f"i(v{name})"][0] for name in supplies) * vdd * period
    figures["energy_wire_fj"] = 1e15 * wire * vdd / period_bits
    figures["energy_static_fj"] = 1e15 * static / period_bits
    figures["energy_cells_fj"] = figures["energy_fj"] - figures["energy_wire_fj"] - figures["energy_static_fj"]
    return figures, Sampling(time_axis, far, bits[lead_bits:lead_bits + period_bits], start, delay)


def static_levels(traces):
    """The high and low level at the far end of the last measured segment, from the DC state at the start of the run."""
    values = [traces[f"v(f{SEGMENTS}{line})"][0] for line in ("p", "n")]
    return {"high_v": max(values), "low_v": min(values)}


def measure_idle(link, waveform, bits, bit_time, vdd):
    """Figures of the single bit; its delay is the slower of its two edges."""
    time_axis = waveform[0]
    far, sent, reached = edges(link, waveform, vdd, bits, bit_time)
    figures, delay = edge_figures(reached, sent, bit_time, time_axis, far)
    figures.pop("delay_ps", None)
    if "delay_max_ps" in figures:
        figures["delay_ps"] = figures.pop("delay_max_ps")
    # Sample from the second bit, so a window searched a bit early stays inside the run
    return figures, Sampling(time_axis, far, bits[1:IDLE_LEAD_BITS + 4], bit_time, delay)


@dataclass(frozen=True)
class Sampling:
    """The far-end difference of one case, the bits that it must carry and its median latency."""
    time: list
    far: list
    bits: list
    first_bit: float
    latency: float


def sample_window(samplings, bit_time):
    """The sampling window in which no case of a link loses a bit, and the lost bits at its centre.

    The shifts searched run a bit either side of the PRBS's median latency, or of the first case's
    where the PRBS is not among them. Returns the width in seconds, the centre's shift from the
    middle of each sent bit, and each case's lost bits there.
    """
    if not samplings:
        raise LinkError("no case to search a sampling window in")
    reference = samplings.get("prbs", next(iter(samplings.values()))).latency
    reference = 0.0 if reference is None else reference
    shifts = [reference + bit_time * (k / WINDOW_STEPS - 1) for k in range(2 * WINDOW_STEPS + 1)]
    counts = {case: linkmeasure.lost_at_shifts(one.time, one.far, one.bits, one.first_bit, bit_time, shifts)
              for case, one in samplings.items()}
    totals = [sum(values) for values in zip(*counts.values())]
    width, centre = linkmeasure.open_window(shifts, totals, reference)
    lost = {case: linkmeasure.lost_at_shifts(one.time, one.far, one.bits, one.first_bit, bit_time, [centre])[0]
            for case, one in samplings.items()}
    return width, centre, lost


def prbs_bits(lead_bits=None):
    """The bits of a PRBS run: the period's last lead_bits bits (a whole period by default), the
    measured period, and the next period, of which the run's tail takes TAIL_BITS."""
    period = prbs()
    lead_bits = len(period) if lead_bits is None else lead_bits
    if not 0 < lead_bits <= len(period):
        raise LinkError(f"a lead of {lead_bits} bits; it must lie between 1 and the period's {len(period)}")
    return period[len(period) - lead_bits:] + period * 2, lead_bits


def run_case(link, case, wire, length_um, gbps, vdd, header, netlist, folder, step=None, lead_bits=None):
    bit_time = 1e-9 / gbps
    os.makedirs(folder, exist_ok=True)
    label = f"{link.name}_{case}_{round(length_um)}um_{gbps:g}g"
    waveform = f"{label}.txt"
    if case == "prbs":
        bits, lead_bits = prbs_bits(lead_bits)
        stop = (lead_bits + len(prbs()) + TAIL_BITS) * bit_time
    else:
        idle = 0 if case == "idle0" else 1
        bits = [idle] * IDLE_LEAD_BITS + [1 - idle] + [idle] * IDLE_TAIL_BITS
        stop = len(bits) * bit_time
    path = os.path.join(folder, f"{label}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck(link, wire, length_um, bits, bit_time, vdd, header, netlist,
                                    waveform, stop, step)) + "\n")
    data = os.path.join(folder, waveform)
    if os.path.exists(data):
        os.remove(data)

    started = time.monotonic()
    run_ngspice(path, folder, stepping=True)
    seconds = time.monotonic() - started
    try:
        result = measure.read_wrdata(data, saved(link))
        measure.require_span(data, result[0], stop)
        if case == "prbs":
            figures, sampling = measure_prbs(link, result, bits, bit_time, vdd, len(prbs()), lead_bits)
        else:
            figures, sampling = measure_idle(link, result, bits, bit_time, vdd)
    except measure.MeasureError as error:
        raise LinkError(f"{label}: {error}") from None
    return figures, sampling, seconds


def run_link(link, cases, wire, length_um, gbps, vdd, header, netlist, folder, report=None, step=None,
             lead_bits=None):
    """Every case of one link, with the lost bits of each at the centre of their common window."""
    figures, samplings, seconds = {}, {}, {}
    for case in cases:
        figures[case], samplings[case], seconds[case] = run_case(link, case, wire, length_um, gbps, vdd, header,
                                                                 netlist, folder, step, lead_bits)
        if report:
            report(case, seconds[case])
    try:
        width, centre, lost = sample_window(samplings, 1e-9 / gbps)
    except measure.MeasureError as error:
        raise LinkError(f"{link.name} link on {length_um:g} um at {gbps:g} Gb/s: {error}") from None
    for case in cases:
        figures[case]["lost_bits"] = lost[case]
    window = {"window_ps": 1e12 * width, "sample_ps": 1e12 * centre}
    return figures, window, seconds


def own_header(corner, temp, folder):
    # Models and conditions as signoff writes them, for runs outside signoff
    lines = [f"* {corner.name} at {temp:g} C"] + corners.model_lines(corner)
    lines += [f".temp {temp:g}", f".param vdd={corner.vdd:g}"]
    path = os.path.abspath(os.path.join(folder, "header.spice"))
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def write_netlist(links, folder):
    """The cells' netlists of the links in one file, for runs outside signoff."""
    path = os.path.abspath(os.path.join(folder, "cells.spice"))
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        for cell in sorted({chosen.cell for chosen in links}):
            source = netlist_of(cell)
            if not os.path.isfile(source):
                raise LinkError(f"{source}: the cell's netlist is missing; run make extract netlist first")
            with open(source) as text:
                handle.write(text.read() + "\n")
    return path


def kit_cells_in(netlist):
    # The kit buffers among the cells that signoff gives the bench
    with open(netlist) as handle:
        return sorted(set(re.findall(r"^\.subckt\s+(sg13g2_buf_\d+)\s", handle.read(), re.MULTILINE | re.IGNORECASE)))


def figure_lines(link, case, figures):
    lines = []
    for name, value in figures.items():
        # Lost bits of every case share one name, so one row judges them all
        prefix = f"{link.name}_" if case == "prbs" or name == "lost_bits" else f"{link.name}_idle_"
        lines.append(f"{prefix}{name} = {value:.6g}")
    return lines


def ratios(results):
    """Energy and delay of each low-swing link over the baseline and over the kit chain, where both ran."""
    figures = {}
    kit = next((link for link in results if not link.pair), None)
    for low in LOW_SWING:
        if low not in results:
            continue
        for other, infix in ((BASELINE, ""), (kit, "kit_")):
            if other is None or other not in results:
                continue
            ours, theirs = results[low], results[other]
            for figure, name in (("energy_fj", "energy_ratio"), ("delay_ps", "delay_ratio")):
                if figure in ours and figure in theirs:
                    figures[f"{low.name}_{infix}{name}"] = ours[figure] / theirs[figure]
    return figures


# The link with an offset at every front end (row low_offset_lost_bits)
OFFSET_LINK = "low_offset"
SENSES = {"pos": 1, "neg": -1}
# The search of the series source stops where the pins' difference lies between the stated offset
# and this much past it, under 1% of the 6 mV that the row low_offset allows, so the pins never see
# less than the stated offset
PIN_TOLERANCE_V = 5e-5
PIN_STEPS = 6
PIN = "pin difference"


def pin_difference(chosen, wire, length_um, gbps, vdd, header, netlist, folder, name):
    """The DC difference at the pins of cell 1 with the link's inputs held high."""
    bit_time = 1e-9 / gbps
    lines = deck(chosen, wire, length_um, [1, 1], bit_time, vdd, header, netlist, "unused.txt", 2 * bit_time)
    true_pin = "o1" if chosen.offset_v else "f1p"
    lines = [line for line in lines if not line.startswith(("save ", "tran ", "wrdata "))]
    done = lines.index(f"echo {DONE}")
    lines[done:done] = ["op", f"let pin = v({true_pin}) - v(f1n)", f'echo "{PIN} = $&pin"']
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    output = run_ngspice(path, folder, stepping=True)
    return measure.printed(output, PIN, path, LinkError)


def search_source(target_v, measure_pin, tolerance=PIN_TOLERANCE_V, steps=PIN_STEPS):
    """The series source at which the pins' difference moves by target_v, or by up to tolerance more.

    measure_pin gives the pins' difference for a source value. The termination and the wire take
    part of the source, so each step scales the source by what it reached (a secant through zero),
    aiming at the middle of the accepted span so that the pins never see less than the target.
    """
    if target_v == 0:
        raise LinkError("an offset of 0 V needs no source")
    aim = target_v + math.copysign(tolerance / 2, target_v)
    base = measure_pin(0.0)
    source = aim
    for _ in range(steps):
        reached = measure_pin(source) - base
        if abs(reached - aim) <= tolerance / 2:
            return source, reached
        if reached == 0 or reached / target_v <= 0:
            raise LinkError(f"a source of {1e3 * source:.3f} mV moved the pins by {1e3 * reached:.3f} mV")
        source *= aim / reached
    raise LinkError(f"the pins did not reach {1e3 * target_v:.3f} mV within {steps} steps "
                    f"({1e3 * reached:.3f} mV at {1e3 * source:.3f} mV)")


def offset_link(base, offset_v, sense, wire, length_um, gbps, vdd, header, netlist, folder, report=None,
                lead_bits=None):
    """The link of base with offset_v at the pins of every front end after the driver, in the given sense.

    Returns the series source, the pins' difference that it gives and run_link's figures and window.
    """
    where = os.path.join(folder, f"offset_{sense}")

    def measure_pin(source):
        chosen = Link(f"{base.name}_{sense}", base.cell, base.pair, offset_v=source)
        started = time.monotonic()
        found = pin_difference(chosen, wire, length_um, gbps, vdd, header, netlist, where, f"pin_{source:+.6g}")
        if report:
            report("pin", time.monotonic() - started)
        return found

    source, reached = search_source(SENSES[sense] * offset_v, measure_pin)
    chosen = Link(f"{base.name}_{sense}", base.cell, base.pair, offset_v=source)
    figures, window, seconds = run_link(chosen, CASES, wire, length_um, gbps, vdd, header, netlist, where, report,
                                        lead_bits=lead_bits)
    return source, reached, figures, window, seconds


def offset_lost_bits(lost):
    """The larger count of lost bits of the two senses, each the sum over its cases.

    lost holds each sense's lost bits by case; both senses and every case must be there.
    """
    totals = {}
    for sense in SENSES:
        cases = lost.get(sense)
        if cases is None:
            raise LinkError(f"the offset link has no figures in the {sense} sense")
        missing = [case for case in CASES if case not in cases]
        if missing:
            raise LinkError(f"the offset link in the {sense} sense has no lost bits of the {missing[0]} case")
        for case in CASES:
            count = cases[case]
            if isinstance(count, bool) or not isinstance(count, int) or count < 0:
                raise LinkError(f"the offset link in the {sense} sense lost '{count}' bits in the {case} case")
        totals[sense] = sum(cases[case] for case in CASES)
    return max(totals.values())


def stated_offset_mv(config, bench_name="link"):
    """The offset that the named bench's command states with --offset-mv, from a signoff configuration."""
    try:
        with open(config, "rb") as handle:
            benches = tomllib.load(handle).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LinkError(f"{config}: {error}") from None
    commands = [one.get("command", "") for one in benches if one.get("name") == bench_name]
    if len(commands) != 1:
        raise LinkError(f"{config}: {len(commands)} benches named {bench_name} where one was expected")
    words = shlex.split(commands[0])
    stated = [words[k + 1] for k, word in enumerate(words[:-1]) if word == "--offset-mv"]
    if len(stated) != 1:
        raise LinkError(f"{config}: the {bench_name} bench states the offset {len(stated)} times where once was expected")
    return measure.finite(stated[0], "the stated offset", config, LinkError)


def offset_limit_mv(limits, row="low_offset"):
    """The largest offset that a row of the specification allows, in mV."""
    try:
        with open(limits, "rb") as handle:
            rows = [one for one in tomllib.load(handle).get("spec", []) if one.get("name") == row]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LinkError(f"{limits}: {error}") from None
    if len(rows) != 1 or "max" not in rows[0] or rows[0].get("unit") != "mV":
        raise LinkError(f"{limits}: no one row {row} with a max in mV")
    return float(rows[0]["max"])


def check_stated_offset(config, limits):
    """The bench's stated offset, which must be the limit of the row low_offset."""
    stated, limit = stated_offset_mv(config), offset_limit_mv(limits)
    if stated != limit:
        raise LinkError(f"{config}: the link bench states {stated:g} mV at every front end, and low_offset's limit "
                        f"in {limits} is {limit:g} mV")
    return stated


def named_temp(folder, temp):
    """The temperature that a point names in its run folder, or None where it keeps its corner's.

    signoff gives a row's own temperature and the corner's the same SIGNOFF_TEMP, and names a run
    folder from the point, with '_temp_T' at its end where the point changes the temperature.
    """
    found = re.search(r"_temp_([^_]*)$", os.path.basename(os.path.normpath(folder)))
    if found is None:
        return None
    try:
        named = float(found.group(1))
    except ValueError:
        raise LinkError(f"{folder}: the run folder names the temperature '{found.group(1)}'") from None
    if named != temp:
        raise LinkError(f"{folder}: the run folder names {found.group(1)} C and SIGNOFF_TEMP is {temp:g} C")
    return named


def parse_links(specs):
    """Links by segment length, and by temperature where one is given: '2=full2,low' or '2@85=low'."""
    table = {}
    for spec in specs:
        where, equals, names = spec.partition("=")
        length, _, temp = where.partition("@")
        try:
            key = (float(length), float(temp) if temp else None)
        except ValueError:
            raise LinkError(f"'{spec}': expected SEG_MM=LINK,... or SEG_MM@TEMP=LINK,...") from None
        if not equals or not names or key in table:
            raise LinkError(f"'{spec}': expected SEG_MM=LINK,... once for each length and temperature")
        table[key] = [link_named(name) for name in names.split(",")]
        if len([link for link in table[key] if not link.pair]) > 1 or len(set(table[key])) < len(table[key]):
            raise LinkError(f"'{spec}': a point runs each link once and one kit chain at most")
    return table


def links_at(table, length_mm, temp):
    """The links of a point; temp is the temperature that the point names, or None at the corner's own."""
    keys = ((length_mm, temp), (length_mm, None)) if temp is not None else ((length_mm, None),)
    for key in keys:
        if key in table:
            return table[key]
    where = "the corner's own temperature" if temp is None else f"{temp:g} C"
    raise LinkError(f"the bench has no links for {length_mm:g} mm segments at {where}")


def bench(args):
    """The signoff command: every case of the links of this point, at the corner that signoff sets."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        length_mm = float(os.environ["SIGNOFF_SEG_MM"])
        gbps = float(os.environ["SIGNOFF_GBPS"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        res = os.environ["SIGNOFF_RES"]
        cap = os.environ["SIGNOFF_CAP"]
    except KeyError as error:
        raise LinkError(f"{error.args[0]} is not set; signoff sets it for each run") from None
    links = links_at(parse_links(args.links), length_mm, named_temp(folder, temp))
    offset = [link for link in links if link.name == OFFSET_LINK]
    if offset and args.offset_mv is None:
        raise LinkError(f"the {OFFSET_LINK} link needs the offset stated with --offset-mv")
    kit_cells = [link.cell for link in links if not link.pair]
    present = kit_cells_in(netlist)
    for cell in kit_cells:
        if cell not in present:
            raise LinkError(f"{netlist}: {cell} is not among the bench's cells")

    started = time.monotonic()
    length_um = 1000 * length_mm
    wire = ladder.read_wire(args.wire, res, cap=cap)
    offset_v = None if args.offset_mv is None else args.offset_mv / 1000
    tasks = []
    for link in links:
        tasks += [(link, sense) for sense in SENSES] if link in offset else [(link, None)]
    common = (offset_v, wire, length_um, gbps, vdd, header, netlist, folder)
    outcomes = run_tasks(tasks, common, args.workers)

    # Print in the order of the links, whatever order the runs ended in
    results, lost = {}, {}
    run_time = 0.0
    for (link, sense), (lines, found, seconds) in zip(tasks, outcomes):
        run_time += seconds
        print("\n".join(lines), flush=True)
        if sense is None:
            results[link] = found
        else:
            lost.setdefault(link, {})[sense] = found
    for link, senses in lost.items():
        print(f"{link.name}_lost_bits = {offset_lost_bits(senses)}", flush=True)
    for name, value in ratios(results).items():
        print(f"{name} = {value:.6g}", flush=True)
    # The run time is the links' processor time, as if they ran in series on free cores; the bench ends sooner
    print(f"* link bench took {run_time:.1f} s", flush=True)
    print(f"* link bench ended {time.monotonic() - started:.1f} s after its start, {len(tasks)} links on up to "
          f"{min(args.workers, len(tasks))} workers", flush=True)


def run_tasks(tasks, common, workers):
    """Each task on a pool of at most workers processes, every ngspice run on one thread, in the tasks' order."""
    import multiprocessing

    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise LinkError(f"--workers {workers!r} is not a count of at least 1")
    work = [(task, common) for task in tasks]
    if workers == 1 or len(tasks) == 1:
        return [bench_task(one) for one in work]
    with multiprocessing.Pool(min(workers, len(tasks))) as pool:
        return pool.map(bench_task, work)


def cpu_seconds():
    """The processor time of this process and of its ended children, such as its ngspice runs."""
    import resource

    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def bench_task(work):
    """One link of a point, or one sense of its offset link: the lines to print, its figures and the processor
    time that it took, which waiting for a core while links run side by side does not count."""
    (link, sense), (offset_v, wire, length_um, gbps, vdd, header, netlist, folder) = work
    started = cpu_seconds()
    lines = []
    name = link.name if sense is None else f"{link.name}_{sense}"

    def report(case, seconds):
        lines.append(f"* {name} {case} {length_um:g} um {gbps:g} Gb/s: ngspice {seconds:.1f} s")

    if sense is None:
        # A folder of its own, as each sense of the offset link has, since every run copies .spiceinit to its folder
        figures, window, _ = run_link(link, CASES, wire, length_um, gbps, vdd, header, netlist,
                                      os.path.join(folder, link.name), report, lead_bits=BENCH_LEAD_BITS)
        for case in CASES:
            lines += figure_lines(link, case, figures[case])
        lines += figure_lines(link, "prbs", window)
        return lines, figures["prbs"], cpu_seconds() - started

    source, reached, figures, window, _ = offset_link(link, offset_v, sense, wire, length_um, gbps, vdd, header,
                                                      netlist, folder, report, lead_bits=BENCH_LEAD_BITS)
    lines.append(f"{name}_source_mv = {1e3 * source:.6g}")
    lines.append(f"{name}_pins_mv = {1e3 * reached:.6g}")
    for key in ("swing_mv", "delay_ps"):
        if key in figures["prbs"]:
            lines.append(f"{name}_{key} = {figures['prbs'][key]:.6g}")
    for key, value in window.items():
        lines.append(f"{name}_{key} = {value:.6g}")
    for case in CASES:
        lines.append(f"{name}_{case}_lost_bits = {figures[case]['lost_bits']}")
    return lines, {case: figures[case]["lost_bits"] for case in CASES}, cpu_seconds() - started


def sweep_point(point):
    corner, temp, link, length_um, gbps, cases, wire, netlist, folder, lead_bits = point
    header = own_header(corner, temp, folder)
    figures, window, seconds = run_link(link, cases, wire, length_um, gbps, corner.vdd, header, netlist, folder,
                                        lead_bits=lead_bits)
    return point, figures, window, seconds


def sweep(args):
    """Links over corners, temperatures, lengths and rates, outside signoff, into one table."""
    import multiprocessing

    table = corners.read(args.limits)
    links = [link_named(name) for name in args.link]
    netlist = write_netlist(links, args.out)

    points = []
    for condition in args.at:
        corner, temp = condition_at(table, condition)
        name = corner.name
        for link in links:
            for length_mm in args.seg_mm:
                for gbps in args.gbps:
                    label = f"{name}_{temp:g}C_{link.cell}_{length_mm:g}mm_{gbps:g}g"
                    points.append((corner, temp, link, 1000 * length_mm, gbps, tuple(args.case),
                                   ladder.read_wire(args.wire, corner.res, cap=corner.cap),
                                   netlist, os.path.join(args.out, label), args.lead_bits))

    rows = []
    started = time.monotonic()
    with multiprocessing.Pool(max(1, min(args.jobs, len(points)))) as pool:
        for point, figures, window, seconds in pool.imap(_sweep_run, points):
            corner, temp, link, length_um, gbps, cases = point[:6]
            for case in cases:
                print(f"  {corner.name} {temp:g} C {link.cell} {case} {length_um:g} um {gbps:g} Gb/s "
                      f"in {seconds[case]:.1f} s: " + ", ".join(f"{key} {value:.4g}"
                                                              for key, value in figures[case].items()),
                      flush=True)
                rows.append((corner.name, temp, link.cell, case, length_um, gbps, {**figures[case], **window}))
            print(f"  {corner.name} {temp:g} C {link.cell} {length_um:g} um {gbps:g} Gb/s: open window "
                  f"{window['window_ps']:.0f} ps at {window['sample_ps']:.0f} ps", flush=True)
    print(f"swept {len(points) * len(args.case)} runs in {time.monotonic() - started:.0f} s", flush=True)
    if args.merge:
        rows = merge_rows(read_table(args.table), rows, {link.cell for link in links})
        write_table(rows, args.table, "python -m jibeline.bench.link sweep --merge")
    else:
        write_table(rows, args.table)


def merge_rows(kept, rows, cells):
    """The rows of a new run, with the rows of a read table whose cells the run did not take."""
    merged = list(rows)
    for row in kept:
        if row["cell"] in cells:
            continue
        figures = {key: row[key] for key in COLUMNS if row[key] is not None}
        merged.append((row["corner"], row["temp_c"], row["cell"], row["case"], row["segment_um"], row["gbps"], figures))
    return merged


def _sweep_run(point):
    try:
        return sweep_point(point)
    except (LinkError, ladder.LadderError, measure.MeasureError) as error:
        raise LinkError(str(error)) from None


COLUMNS = ("energy_fj", "energy_wire_fj", "energy_cells_fj", "energy_static_fj", "delay_ps",
           "delay_max_ps", "swing_mv", "lost_edges", "lost_bits", "window_ps", "sample_ps")


def write_table(rows, path, generator="python -m jibeline.bench.link sweep"):
    lines = []
    for corner, temp, cell, case, length_um, gbps, figures in sorted(rows, key=lambda row: row[:6]):
        values = [f"{figures[key]:.6g}" if key in figures else "" for key in COLUMNS]
        lines.append(f"{corner},{temp:g},{cell},{case},{length_um:g},{gbps:g}," + ",".join(values))
    csvtable.write(path, generator, ("corner", "temp_c", "cell", "case", "segment_um", "gbps") + COLUMNS, lines)


def read_table(path):
    header, lines = csvtable.read(path, "sweep table", LinkError)
    rows = []
    for number, line in enumerate(lines, 2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise LinkError(f"{path}: row {number} has {len(fields)} fields where the header has {len(header)}")
        row = dict(zip(header, fields))
        try:
            for key in header[4:]:
                row[key] = float(row[key]) if row[key] else None
            row["temp_c"] = float(row["temp_c"])
        except ValueError:
            raise LinkError(f"{path}: row {number} holds a field that is not a number") from None
        rows.append(row)
    return rows


def nearest_kit_cell(rows, full_cell=FULL.cell, segment_um=None, gbps=None, min_window_bits=0.5):
    """The kit buffer whose chain is nearest in delay per segment to the full-swing link.

    Only points where the full-swing link loses no bit in any case count, at the given length and
    rate where one is given. A buffer that loses a bit at one of them, or whose open sampling window
    is narrower than min_window_bits there, does not do the same job and is left out. The distance is
    the mean magnitude of the log of the delay ratio, so slower and faster buffers are judged alike.
    """
    def point(row):
        return (row["corner"], row["temp_c"], row["segment_um"], row["gbps"])

    lost = {}
    delays = {}
    windows = {}
    for row in rows:
        if segment_um is not None and row["segment_um"] != segment_um:
            continue
        if gbps is not None and row["gbps"] != gbps:
            continue
        key = (row["cell"], point(row))
        lost[key] = lost.get(key, 0) + row["lost_bits"]
        if row["window_ps"] is None:
            raise LinkError(f"{row['cell']} has no sampling window at {point(row)}")
        windows[key] = row["window_ps"] * 1e-12 * row["gbps"] * 1e9
        if row["case"] == "prbs":
            delays[key] = row["delay_ps"]
    served = [key[1] for key in delays if key[0] == full_cell and lost[key] == 0]
    if not served:
        raise LinkError(f"no point where {full_cell} loses no bit")
    kit_cells = sorted({cell for cell, _ in delays if cell.startswith("sg13g2_buf_")})
    if not kit_cells:
        raise LinkError("the table holds no kit buffer")
    distances = {}
    for cell in kit_cells:
        missing = [where for where in served if (cell, where) not in delays]
        if missing:
            raise LinkError(f"{cell} has no run at {missing[0]}")
        if any(lost[(cell, where)] != 0 or windows[(cell, where)] < min_window_bits for where in served):
            continue
        ratios = [math.log(delays[(cell, where)] / delays[(full_cell, where)]) for where in served]
        distances[cell] = sum(abs(ratio) for ratio in ratios) / len(ratios)
    if not distances:
        raise LinkError(f"every kit buffer loses bits or has less than {min_window_bits:g} bit of open window "
                        f"where {full_cell} loses none")
    ranked = sorted(distances.items(), key=lambda item: item[1])
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise LinkError(f"{ranked[0][0]} and {ranked[1][0]} are equally near")
    return ranked[0][0], distances


TOOK = re.compile(r"^\* link bench took ([0-9.]+) s$", re.MULTILINE)
SIMULATED = re.compile(r"^\* \S+ \S+ \S+ um \S+ Gb/s: ngspice [0-9.]+ s$", re.MULTILINE)
BENCH_BUDGET_S = 1200
BUDGET_CORES = 2


def point_times(folder):
    """Each run of a command bench under signoff: its ngspice runs and the seconds that it printed."""
    runs = sorted(glob.glob(os.path.join(folder, "*", "command.log")))
    if not runs:
        raise LinkError(f"{folder}: no run of a command bench")
    found = {}
    for log in runs:
        with open(log) as handle:
            text = handle.read()
        took = TOOK.findall(text)
        if len(took) != 1:
            raise LinkError(f"{log}: the run printed its time {len(took)} times where once was expected")
        simulations = len(SIMULATED.findall(text))
        if simulations == 0:
            raise LinkError(f"{log}: the run names no ngspice run")
        found[os.path.basename(os.path.dirname(log))] = (simulations, float(took[0]))
    return found


def deck_times(folder):
    """Each run of a deck bench under signoff, with its seconds from the deck's writing to the log's last line.

    signoff writes run.sp before it starts ngspice, and ngspice writes run.log line by line to its end.
    """
    decks = sorted(glob.glob(os.path.join(folder, "*", "run.sp")))
    if not decks:
        raise LinkError(f"{folder}: no run of a deck bench")
    found = {}
    for deck_path in decks:
        log = os.path.join(os.path.dirname(deck_path), "run.log")
        if not os.path.isfile(log):
            raise LinkError(f"{log}: the run has no log")
        with open(log) as handle:
            lines = handle.read().split("\n")
        last = next((line.strip() for line in reversed(lines) if line.strip()), "")
        if not re.fullmatch(r"ngspice-\S+ done", last):
            raise LinkError(f"{log}: the run did not reach ngspice's end")
        seconds = os.path.getmtime(log) - os.path.getmtime(deck_path)
        if seconds < 0:
            raise LinkError(f"{log}: the log is older than its deck")
        found[os.path.basename(os.path.dirname(deck_path))] = (1, seconds)
    return found


def condition_of(run, corner_names):
    """The corner of a run folder, and the temperature that it names."""
    corner = next((name for name in corner_names if run == name or run.startswith(name + "_")), None)
    if corner is None:
        raise LinkError(f"the run {run} names no corner of the specification")
    temp = re.search(r"_temp_(-?[0-9.]+)(?:_sample_[0-9]+)?$", run)
    return corner if temp is None else f"{corner} at {temp.group(1)} C"


def bench_times(folder, corner_names):
    """Runs of a command bench under signoff, their ngspice runs and seconds, summed for each corner and temperature."""
    totals = {}
    for run, (simulations, seconds) in point_times(folder).items():
        key = condition_of(run, corner_names)
        count, runs_of_ngspice, total = totals.get(key, (0, 0, 0.0))
        totals[key] = (count + 1, runs_of_ngspice + simulations, total + seconds)
    return totals


def stage_times(folders, corner_names):
    """Each bench's runs by condition, as (bench, condition, runs, ngspice runs, seconds), and their sum."""
    rows = []
    for folder in folders:
        bench_name = os.path.basename(os.path.normpath(folder))
        if glob.glob(os.path.join(folder, "*", "command.log")):
            found = point_times(folder)
        else:
            found = deck_times(folder)
        totals = {}
        for run, (simulations, seconds) in found.items():
            key = condition_of(run, corner_names)
            count, runs_of_ngspice, total = totals.get(key, (0, 0, 0.0))
            totals[key] = (count + 1, runs_of_ngspice + simulations, total + seconds)
        rows += [(bench_name, key, *values) for key, values in totals.items()]
    return rows, sum(row[-1] for row in rows)


def print_times(folders, corner_names):
    for folder in folders:
        if glob.glob(os.path.join(folder, "*", "command.log")):
            for run, (simulations, seconds) in point_times(folder).items():
                print(f"{os.path.basename(os.path.normpath(folder))} at {run}: {simulations} ngspice runs, "
                      f"{seconds:.0f} s")
    rows, whole = stage_times(folders, corner_names)
    for bench_name, key, count, simulations, seconds in rows:
        print(f"{bench_name} bench at {key}: {count} runs, {simulations} ngspice runs, {seconds:.0f} s of run time")
    print(f"benches: {whole:.0f} s of run time in all, {whole / BUDGET_CORES:.0f} s on {BUDGET_CORES} cores "
          f"(architecture's budget {BENCH_BUDGET_S} s)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the link bench of the reference wire")
    commands = parser.add_subparsers(dest="command", required=True)
    under = commands.add_parser("bench", help="run under signoff, with its SIGNOFF_ variables")
    under.add_argument("--wire", default=WIRE)
    under.add_argument("--links", action="append", required=True,
                       help="SEG_MM=LINK,... or SEG_MM@TEMP=LINK,...; a link is full, full2, low, low_offset or "
                            "sg13g2_buf_N, and a temperature is one that the point names")
    under.add_argument("--workers", type=int, default=BENCH_WORKERS,
                       help="links of the point that run side by side, each ngspice run on one thread")
    under.add_argument("--offset-mv", type=float,
                       help="the offset at the pins of every front end of the low_offset link, in each sense")
    alone = commands.add_parser("sweep", help="sweep corners, lengths and rates outside signoff")
    alone.add_argument("--wire", default=WIRE)
    alone.add_argument("--limits", default=corners.LIMITS)
    alone.add_argument("--link", action="append", required=True, help="full, full2, low or sg13g2_buf_N")
    alone.add_argument("--at", action="append", required=True, help="CORNER or CORNER@TEMP")
    alone.add_argument("--seg-mm", type=float, action="append", required=True)
    alone.add_argument("--gbps", type=float, action="append", required=True)
    alone.add_argument("--case", action="append", choices=CASES)
    alone.add_argument("--lead-bits", type=int,
                       help="bits of the period's end sent ahead of the measured PRBS period; a whole period by default")
    alone.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    alone.add_argument("--out", default="build/link")
    alone.add_argument("--table", default="build/link/sweep.csv")
    alone.add_argument("--merge", action="store_true",
                       help="keep the table's rows of the cells that this run does not take, and replace the others")
    choose = commands.add_parser("nearest", help="the kit buffer nearest in delay, from a sweep table")
    choose.add_argument("table")
    choose.add_argument("--baseline", default=FULL.cell)
    choose.add_argument("--seg-mm", type=float)
    choose.add_argument("--gbps", type=float)
    choose.add_argument("--min-window-bits", type=float, default=0.5)
    timing = commands.add_parser("times", help="the benches' runs and time under signoff, for each point")
    timing.add_argument("--limits", default=corners.LIMITS)
    timing.add_argument("folder", nargs="+", help="a bench's folder of runs that signoff left, such as spec/link")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            bench(args)
        elif args.command == "times":
            print_times(args.folder, list(corners.read(args.limits)))
        elif args.command == "nearest":
            segment_um = None if args.seg_mm is None else 1000 * args.seg_mm
            cell, distances = nearest_kit_cell(read_table(args.table), args.baseline, segment_um, args.gbps,
                                               args.min_window_bits)
            for name, distance in sorted(distances.items(), key=lambda item: item[1]):
                print(f"  {name}: delay per segment off by a factor of {math.exp(distance):.3f} on average")
            print(f"nearest kit buffer: {cell}")
        else:
            args.case = args.case or list(CASES)
            sweep(args)
    except (LinkError, ladder.LadderError, measure.MeasureError, corners.CornerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
