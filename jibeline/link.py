"""Link bench"""
import argparse
import glob
import math
import os
import re
import sys
import time
from dataclasses import dataclass

from . import characterise, corners, csvtable, ladder, linkmeasure, measure

WIRE = "build/wire/m5_pair.toml"
EXTRACTED = "build/extracted/{cell}.spice"
CASES = ("prbs", "idle0", "idle1")
SEGMENTS = 4
PRBS_ORDER = 7
RAMP_PS = 50
# Bits of the tail after the measured period, where the last bits reach the far end
TAIL_BITS = 16
IDLE_LEAD_BITS = 3
IDLE_TAIL_BITS = 12
STEPS_PER_BIT = 20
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

    @property
    def instance(self):
        return f"{self.cell} {self.params}".strip()

    def ports(self, inputs, outputs, supply):
        if self.pair:
            return f"{inputs[0]} {inputs[1]} {outputs[0]} {outputs[1]} VBN {supply} VSS"
        return f"{outputs[0]} {inputs[0]} {supply} VSS"


FULL = Link("full", "jl_rep_full_1", True)
KIT_CELL = "sg13g2_buf_4"


def kit_link(cell=KIT_CELL):
    return Link("kit", cell, False)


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
    for tap in (0, 1, SEGMENTS):
        prefix = "s" if tap == 0 else "f"
        names += [f"v({node(link, prefix, tap, line)})" for line in lines_of(link)]
    names.append("i(vvdd)")
    for segment in range(SEGMENTS):
        names += [f"i(va{segment}{line})" for line in lines_of(link)]
        names += [f"i(vb{segment}{line})" for line in lines_of(link)]
    return names


def deck(link, wire, length_um, bits, bit_time, vdd, header, netlist, waveform, stop):
    """A link of SEGMENTS segments: the source drives cell 0, cell k drives segment k, the last cell loads."""
    ramp = RAMP_PS * 1e-12
    title = f"* link {link.name} {link.cell} {length_um:g} um {1e-9 / bit_time:g} Gb/s"
    body = [title, f'.include "{header}"', f'.include "{netlist}"']
    writer = ladder.pair_subckt if link.pair else ladder.single_subckt
    body += writer(wire_name(link, length_um), wire, length_um)

    body += ["vvdd VDD 0 {vdd}", "vvddrx VDDRX 0 {vdd}", "vvss VSS 0 0"]
    # VBN reaches no device of the full-swing cells; the resistor only gives the node a DC path
    if link.pair:
        body.append("rvbn VBN VSS 1e9")
        body.append(f"vsp {node(link, 's', 0, 'p')} 0 {pwl(bits, bit_time, vdd, ramp)}")
        body.append(f"vsn {node(link, 's', 0, 'n')} 0 {pwl(bits, bit_time, vdd, ramp, invert=True)}")
    else:
        body.append(f"vs {node(link, 's', 0, '')} 0 {pwl(bits, bit_time, vdd, ramp)}")

    for index in range(SEGMENTS + 1):
        source = "s" if index == 0 else "f"
        inputs = [node(link, source, index, line) for line in lines_of(link)]
        last = index == SEGMENTS
        outputs = [node(link, "r" if last else "d", index, line) for line in lines_of(link)]
        supply = "VDDRX" if last else "VDD"
        body.append(f"x{index} {link.ports(inputs, outputs, supply)} {link.instance}")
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
             f"tran {bit_time / STEPS_PER_BIT * 1e9:.6g}n {stop * 1e9:.6g}n",
             f"wrdata {waveform} {' '.join(saved(link))}",
             f"echo {DONE}", "quit", ".endc", ".end"]
    return body


# A gmin stepping that ngspice finished, with the warnings of its steps
STEPPING = re.compile(r"^Note: Starting (?:dynamic|true) gmin stepping$.*?^Note: (?:Dynamic|True) gmin stepping "
                      r"completed$", re.MULTILINE | re.DOTALL)


def run_ngspice(path, folder, stepping=False):
    """The characteriser's launcher, with the link run's own end marker.

    With stepping, a singular matrix met inside a gmin stepping that ngspice
    then finished is a step of the operating point's search, not a failed run.
    """
    try:
        output = characterise.run_ngspice(path, folder)
    except characterise.CharacteriseError as error:
        raise LinkError(str(error)) from None
    log = os.path.splitext(path)[0] + ".log"
    check_run(output, log, DONE, LinkError, STEPPING.sub("", output) if stepping else output)
    return output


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


def edges(link, waveform, vdd):
    # Crossings at the source, after the first segment and at the far end
    time_axis, traces = waveform
    far = signal(link, traces, "f", SEGMENTS, vdd)
    found = [linkmeasure.crossings(time_axis, values, 0.0, 0.0, time_axis[-1])
             for values in (signal(link, traces, "s", 0, vdd), signal(link, traces, "f", 1, vdd), far)]
    return far, found


def measure_prbs(link, waveform, bits, bit_time, vdd, period_bits):
    """Figures of the measured period, the second of the three periods sent."""
    time_axis, traces = waveform
    period = period_bits * bit_time
    start, stop = period, 2 * period
    far, (sent, near_edges, far_edges) = edges(link, waveform, vdd)
    delay = linkmeasure.latency(sent, far_edges)

    measured = [edge for edge in near_edges if start <= edge[0] < stop]
    shift = 0.0 if delay is None else delay
    window = [edge for edge in far_edges if start + shift <= edge[0] < stop + shift]
    figures = {
        "energy_fj": 1e15 * linkmeasure.energy_per_bit(time_axis, traces["i(vvdd)"], vdd, start, stop,
                                                       period_bits),
        "lost_bits": linkmeasure.lost_bits(time_axis, far, bits[period_bits:2 * period_bits], start,
                                           bit_time, delay),
    }
    delays = arrivals(measured, far_edges, start)
    if delays:
        figures["delay_ps"] = 1e12 * sum(delays) / len(delays)
        figures["delay_max_ps"] = 1e12 * max(delays)
    if window:
        figures["swing_mv"] = 1e3 * linkmeasure.worst_swing(time_axis, far, window, bit_time)

    # Energy in three parts: wire charge, static current and the cells' own switching
    wire = 0.0
    for segment in range(SEGMENTS):
        for line in lines_of(link):
            into = linkmeasure.difference(traces[f"i(va{segment}{line})"], traces[f"i(vb{segment}{line})"])
            wire += linkmeasure.charge_in(time_axis, into, start, stop)
    static = -traces["i(vvdd)"][0] * vdd * period
    figures["energy_wire_fj"] = 1e15 * wire * vdd / period_bits
    figures["energy_static_fj"] = 1e15 * static / period_bits
    figures["energy_cells_fj"] = figures["energy_fj"] - figures["energy_wire_fj"] - figures["energy_static_fj"]
    return figures


def measure_idle(link, waveform, bits, bit_time, vdd):
    time_axis = waveform[0]
    far, (sent, near_edges, far_edges) = edges(link, waveform, vdd)
    delay = linkmeasure.latency(sent, far_edges)
    figures = {"lost_bits": linkmeasure.lost_bits(time_axis, far, bits, 0.0, bit_time, delay)}
    delays = arrivals(near_edges, far_edges, 0.0)
    if delays:
        figures["delay_ps"] = 1e12 * max(delays)
    return figures


def arrivals(near_edges, far_edges, start):
    # A link that has stopped switching has no delay; its lost bits tell
    if not linkmeasure.match(near_edges, far_edges, start):
        return []
    return linkmeasure.segment_delays(near_edges, far_edges, SEGMENTS - 1, start)


def run_case(link, case, wire, length_um, gbps, vdd, header, netlist, folder):
    bit_time = 1e-9 / gbps
    os.makedirs(folder, exist_ok=True)
    label = f"{link.name}_{case}_{round(length_um)}um_{gbps:g}g"
    waveform = f"{label}.txt"
    if case == "prbs":
        period = prbs()
        bits = period * 3
        stop = (2 * len(period) + TAIL_BITS) * bit_time
    else:
        idle = 0 if case == "idle0" else 1
        bits = [idle] * IDLE_LEAD_BITS + [1 - idle] + [idle] * IDLE_TAIL_BITS
        stop = len(bits) * bit_time
    path = os.path.join(folder, f"{label}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck(link, wire, length_um, bits, bit_time, vdd, header, netlist,
                                    waveform, stop)) + "\n")
    data = os.path.join(folder, waveform)
    if os.path.exists(data):
        os.remove(data)

    started = time.monotonic()
    run_ngspice(path, folder, stepping="noopiter" in link.options)
    seconds = time.monotonic() - started
    try:
        result = measure.read_wrdata(data, saved(link))
        measure.require_span(data, result[0], stop)
        if case == "prbs":
            figures = measure_prbs(link, result, bits, bit_time, vdd, len(prbs()))
        else:
            figures = measure_idle(link, result, bits[:IDLE_LEAD_BITS + 4], bit_time, vdd)
    except measure.MeasureError as error:
        raise LinkError(f"{label}: {error}") from None
    return figures, seconds


def own_header(corner, temp, folder):
    # Models and conditions as signoff writes them, for runs outside signoff
    lines = [f"* {corner.name} at {temp:g} C"] + corners.model_lines(corner)
    lines += [f".temp {temp:g}", f".param vdd={corner.vdd:g}"]
    path = os.path.abspath(os.path.join(folder, "header.spice"))
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def kit_cell(netlist):
    # The bench's configuration names one kit buffer among its cells
    with open(netlist) as handle:
        found = sorted(set(re.findall(r"^\.subckt\s+(sg13g2_buf_\d+)\s", handle.read(), re.MULTILINE | re.IGNORECASE)))
    if len(found) != 1:
        raise LinkError(f"{netlist}: {len(found)} kit buffers among the cells, where the bench compares one")
    return found[0]


def print_figures(link, case, figures):
    for name, value in figures.items():
        # Lost bits of every case share one name, so one row judges them all
        prefix = f"{link.name}_" if case == "prbs" or name == "lost_bits" else f"{link.name}_idle_"
        print(f"{prefix}{name} = {value:.6g}", flush=True)


def bench(args):
    """The signoff command: every case of both links at the corner and point that signoff sets."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        length_um = 1000 * float(os.environ["SIGNOFF_SEG_MM"])
        gbps = float(os.environ["SIGNOFF_GBPS"])
        res = os.environ["SIGNOFF_RES"]
    except KeyError as error:
        raise LinkError(f"{error.args[0]} is not set; signoff sets it for each run") from None
    started = time.monotonic()
    wire = ladder.read_wire(args.wire, res)
    for link in (FULL, kit_link(kit_cell(netlist))):
        for case in CASES:
            figures, seconds = run_case(link, case, wire, length_um, gbps, vdd, header, netlist, folder)
            print(f"* {link.name} {case} {length_um:g} um {gbps:g} Gb/s: ngspice {seconds:.1f} s", flush=True)
            print_figures(link, case, figures)
    print(f"* link bench took {time.monotonic() - started:.1f} s", flush=True)


def sweep_point(point):
    corner, temp, link, case, length_um, gbps, wire, netlist, folder = point
    header = own_header(corner, temp, folder)
    figures, seconds = run_case(link, case, wire, length_um, gbps, corner.vdd, header, netlist, folder)
    return point, figures, seconds


def sweep(args):
    """Links over corners, temperatures, lengths and rates, outside signoff, into one table."""
    import multiprocessing

    table = corners.read(args.limits)
    links = [FULL] + [kit_link(cell) for cell in args.kit_cell]
    netlist = os.path.join(args.out, "cells.spice")
    os.makedirs(args.out, exist_ok=True)
    with open(netlist, "w") as handle:
        for cell in sorted({link.cell for link in links}):
            path = EXTRACTED.format(cell=cell)
            if not os.path.isfile(path):
                raise LinkError(f"{path}: the extracted netlist is missing; run signoff extract first")
            with open(path) as source:
                handle.write(source.read() + "\n")

    points = []
    for condition in args.at:
        name, _, temp = condition.partition("@")
        if name not in table:
            raise LinkError(f"unknown corner '{name}'; the specification has {', '.join(table)}")
        corner = table[name]
        temp = float(temp) if temp else corner.temp
        for link in links:
            for length_mm in args.seg_mm:
                for gbps in args.gbps:
                    for case in args.case:
                        label = f"{name}_{temp:g}C_{link.cell}_{case}_{length_mm:g}mm_{gbps:g}g"
                        points.append((corner, temp, link, case, 1000 * length_mm, gbps,
                                       ladder.read_wire(args.wire, corner.res),
                                       os.path.abspath(netlist), os.path.join(args.out, label)))

    rows = []
    started = time.monotonic()
    with multiprocessing.Pool(max(1, min(args.jobs, len(points)))) as pool:
        for point, figures, seconds in pool.imap(_sweep_run, points):
            corner, temp, link, case, length_um, gbps = point[:6]
            print(f"  {corner.name} {temp:g} C {link.cell} {case} {length_um:g} um {gbps:g} Gb/s "
                  f"in {seconds:.1f} s: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()),
                  flush=True)
            rows.append((corner.name, temp, link.cell, case, length_um, gbps, figures))
    print(f"swept {len(points)} runs in {time.monotonic() - started:.0f} s", flush=True)
    write_table(rows, args.table)


def _sweep_run(point):
    try:
        return sweep_point(point)
    except (LinkError, ladder.LadderError, measure.MeasureError) as error:
        raise LinkError(str(error)) from None


COLUMNS = ("energy_fj", "energy_wire_fj", "energy_cells_fj", "energy_static_fj", "delay_ps",
           "delay_max_ps", "swing_mv", "lost_bits")


def write_table(rows, path):
    lines = []
    for corner, temp, cell, case, length_um, gbps, figures in sorted(rows, key=lambda row: row[:6]):
        values = [f"{figures[key]:.6g}" if key in figures else "" for key in COLUMNS]
        lines.append(f"{corner},{temp:g},{cell},{case},{length_um:g},{gbps:g}," + ",".join(values))
    csvtable.write(path, "python -m jibeline.link sweep", ("corner", "temp_c", "cell", "case", "segment_um", "gbps")
                   + COLUMNS, lines)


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


def nearest_kit_cell(rows, full_cell=FULL.cell):
    """The kit buffer whose chain is nearest in delay per segment to the full-swing link.

    Only points where the full-swing link loses no bit in any case count. A buffer that loses a bit
    at one of them does not do the same job and is left out. The distance is the mean magnitude of
    the log of the delay ratio, so slower and faster buffers are judged alike.
    """
    def point(row):
        return (row["corner"], row["temp_c"], row["segment_um"], row["gbps"])

    lost = {}
    delays = {}
    for row in rows:
        key = (row["cell"], point(row))
        lost[key] = lost.get(key, 0) + row["lost_bits"]
        if row["case"] == "prbs":
            delays[key] = row["delay_ps"]
    served = [key[1] for key in delays if key[0] == full_cell and lost[key] == 0]
    if not served:
        raise LinkError(f"no point where {full_cell} loses no bit")
    kit_cells = sorted({cell for cell, _ in delays if cell != full_cell})
    if not kit_cells:
        raise LinkError("the table holds no kit buffer")
    distances = {}
    for cell in kit_cells:
        missing = [where for where in served if (cell, where) not in delays]
        if missing:
            raise LinkError(f"{cell} has no run at {missing[0]}")
        if any(lost[(cell, where)] != 0 for where in served):
            continue
        ratios = [math.log(delays[(cell, where)] / delays[(full_cell, where)]) for where in served]
        distances[cell] = sum(abs(ratio) for ratio in ratios) / len(ratios)
    if not distances:
        raise LinkError(f"every kit buffer loses bits where {full_cell} loses none")
    ranked = sorted(distances.items(), key=lambda item: item[1])
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise LinkError(f"{ranked[0][0]} and {ranked[1][0]} are equally near")
    return ranked[0][0], distances


TOOK = re.compile(r"^\* link bench took ([0-9.]+) s$", re.MULTILINE)
BENCH_BUDGET_S = 600
BUDGET_CORES = 2


def bench_times(folder, corner_names):
    """Seconds of each run of the bench under signoff, summed for each corner and temperature."""
    runs = sorted(glob.glob(os.path.join(folder, "*", "command.log")))
    if not runs:
        raise LinkError(f"{folder}: no run of the link bench")
    totals = {}
    for log in runs:
        run = os.path.basename(os.path.dirname(log))
        corner = next((name for name in corner_names if run == name or run.startswith(name + "_")), None)
        if corner is None:
            raise LinkError(f"{log}: the run {run} names no corner of the specification")
        temp = re.search(r"_temp_(-?[0-9.]+)$", run)
        key = corner if temp is None else f"{corner} at {temp.group(1)} C"
        with open(log) as handle:
            found = TOOK.findall(handle.read())
        if len(found) != 1:
            raise LinkError(f"{log}: the run printed {len(found)} times where one was expected")
        count, seconds = totals.get(key, (0, 0.0))
        totals[key] = (count + 1, seconds + float(found[0]))
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="the link bench of the reference wire")
    commands = parser.add_subparsers(dest="command", required=True)
    under = commands.add_parser("bench", help="run under signoff, with its SIGNOFF_ variables")
    under.add_argument("--wire", default=WIRE)
    alone = commands.add_parser("sweep", help="sweep corners, lengths and rates outside signoff")
    alone.add_argument("--wire", default=WIRE)
    alone.add_argument("--limits", default=corners.LIMITS)
    alone.add_argument("--kit-cell", action="append", default=[])
    alone.add_argument("--at", action="append", required=True, help="CORNER or CORNER@TEMP")
    alone.add_argument("--seg-mm", type=float, action="append", required=True)
    alone.add_argument("--gbps", type=float, action="append", required=True)
    alone.add_argument("--case", action="append", choices=CASES)
    alone.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    alone.add_argument("--out", default="build/link")
    alone.add_argument("--table", default="build/link/sweep.csv")
    choose = commands.add_parser("nearest", help="the kit buffer nearest in delay, from a sweep table")
    choose.add_argument("table")
    timing = commands.add_parser("times", help="the bench's time under signoff, for each corner")
    timing.add_argument("--limits", default=corners.LIMITS)
    timing.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            bench(args)
        elif args.command == "times":
            totals = bench_times(args.folder, list(corners.read(args.limits)))
            for key, (count, seconds) in totals.items():
                print(f"link bench at {key}: {count} runs, {seconds:.0f} s of run time")
            whole = sum(seconds for _, seconds in totals.values())
            print(f"link bench: {whole:.0f} s of run time in all, {whole / BUDGET_CORES:.0f} s on "
                  f"{BUDGET_CORES} cores (architecture's budget {BENCH_BUDGET_S} s)")
        elif args.command == "nearest":
            cell, distances = nearest_kit_cell(read_table(args.table))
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
