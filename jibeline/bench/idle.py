"""Long idle against the operating point"""
import argparse
import multiprocessing
import os
import re
import sys
import time
from dataclasses import dataclass

from .. import corners, measure
from . import ladder, link, linkmeasure

IDLE_US = 10.0
# A short idle under the long run's step control, which must give the operating point's figures
CHECK_US = 0.05
DELAY_TOLERANCE_PS = 3.0
SWING_TOLERANCE_MV = 3.0
LEVEL_TOLERANCE_MV = 1.0
JOBS = 2
TRAN = re.compile(r"^tran (\S+) (\S+)$")
# The starts of each link and level, and how the table names them
STARTS = {
    "op": "from .op",
    "check": "short idle",
    "idle": "long idle",
    "prbs": "PRBS, long idle",
}


class IdleError(Exception):
    pass


def lead_bits(idle_s, bit_time):
    # The idle is a whole number of bits, so the pattern keeps its bit boundaries
    count = round(idle_s / bit_time)
    if count < 0 or abs(count * bit_time - idle_s) > 1e-6 * bit_time:
        raise IdleError(f"an idle of {idle_s * 1e6:g} us is not a whole number of {bit_time * 1e9:g} ns bits")
    return count


def pattern(level):
    # The bench's idle case: lead bits, the single bit, then the tail
    return [level] * link.IDLE_LEAD_BITS + [1 - level] + [level] * link.IDLE_TAIL_BITS


@dataclass(frozen=True)
class Run:
    """One transient of one link: the bits before the idle, the idle bits, and the pattern after them."""
    level: int
    before: tuple
    idle: int
    max_step: float = None

    @property
    def bits(self):
        return list(self.before) + [self.level] * self.idle + pattern(self.level)

    @property
    def first(self):
        # Index of the first bit of the measured window
        return len(self.before)


def written(chosen, run):
    # The long runs write only the voltages that are measured, so their waveforms stay small
    names = link.saved(chosen)
    return names if run.max_step is None else [name for name in names if name.startswith("v(")]


def pwl(bits, bit_time, vdd, invert=False):
    """The bench's source, with its times to a hundredth of a femtosecond.

    The bench writes six digits, which after 10 us rounds both corners of a 50 ps ramp to one time.
    """
    ramp = link.RAMP_PS * 1e-12
    points = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            points += [(k * bit_time - ramp / 2, bits[k - 1]), (k * bit_time + ramp / 2, bits[k])]
    return "pwl(" + " ".join(f"{at * 1e9:.12g}n {vdd * (bit ^ invert):.6g}" for at, bit in points) + ")"


def deck(chosen, run, wire, length_um, bit_time, vdd, header, netlist, waveform):
    """The bench's deck for the run's bits, with a largest internal step where the run has one."""
    bits = run.bits
    stop = len(bits) * bit_time
    lines = link.deck(chosen, wire, length_um, bits, bit_time, vdd, header, netlist, waveform, stop)
    if run.max_step is None:
        return lines, stop
    found = [index for index, line in enumerate(lines) if TRAN.match(line)]
    if len(found) != 1:
        raise IdleError(f"the bench's deck has {len(found)} tran lines where one was expected")
    step, stop_text = TRAN.match(lines[found[0]]).groups()
    lines[found[0]] = f"tran {step} {stop_text} 0 {run.max_step * 1e9:.6g}n"

    # Write the sources to the femtosecond, and fewer vectors, which leaves the solution as it is
    sources = {"vsp": False, "vsn": True} if chosen.pair else {"vs": False}
    names = " ".join(written(chosen, run))
    replaced = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in sources:
            lines[index] = f"{words[0]} {words[1]} 0 {pwl(bits, bit_time, vdd, sources[words[0]])}"
        elif line.startswith("save "):
            lines[index] = f"save {names}"
        elif line.startswith(f"wrdata {waveform} "):
            lines[index] = f"wrdata {waveform} {names}"
        else:
            continue
        replaced += 1
    if replaced != len(sources) + 2:
        raise IdleError(f"the bench's deck has {replaced} source, save and wrdata lines where "
                        f"{len(sources) + 2} were expected")
    return lines, stop


def measure_bit(chosen, waveform, run, bit_time, vdd):
    """Delay per segment, worst far-end swing and the sampling of the single bit after the idle.

    The delay is the bench's, the slowest of the bit's two edges between the first segment and the
    far end. The lost bits are counted over the idle and the bench's bits around the single bit.
    """
    time_axis = waveform[0]
    far, sent, reached = link.edges(chosen, waveform, vdd, run.bits, bit_time)
    # Take the edges from half a bit before the single bit, clear of a PRBS's last edge
    edge = (run.first + run.idle + link.IDLE_LEAD_BITS) * bit_time
    found, delay = link.edge_figures(reached, [sent_edge for sent_edge in sent if sent_edge[1] >= edge - bit_time / 2],
                                     bit_time, time_axis, far)
    figures = {}
    if "delay_max_ps" in found:
        figures["delay_ps"] = found["delay_max_ps"]

    # Sample the far end as the bit leaves the source
    figures["level_mv"] = 1e3 * measure.sample(time_axis, far, edge)
    if found["lost_edges"] == 0 and "swing_mv" in found:
        figures["swing_mv"] = found["swing_mv"]
    # Sample from the second bit, as the bench does, so a window searched a bit early stays inside the run
    bits = run.bits[run.first + 1:run.first + run.idle + link.IDLE_LEAD_BITS + 4]
    return figures, link.Sampling(time_axis, far, bits, (run.first + 1) * bit_time, delay)


def run_one(chosen, run, label, wire, length_um, gbps, vdd, header, netlist, folder):
    """Write, run and measure one transient; returns its figures, sampling and ngspice seconds."""
    bit_time = 1e-9 / gbps
    os.makedirs(folder, exist_ok=True)
    waveform = f"{label}.txt"
    lines, stop = deck(chosen, run, wire, length_um, bit_time, vdd, header, netlist, waveform)
    path = os.path.join(folder, f"{label}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    data = os.path.join(folder, waveform)
    if os.path.exists(data):
        os.remove(data)

    started = time.monotonic()
    try:
        link.run_ngspice(path, folder, stepping=True)
    except link.LinkError as error:
        raise IdleError(str(error)) from None
    seconds = time.monotonic() - started
    try:
        result = measure.read_wrdata(data, written(chosen, run))
        measure.require_span(data, result[0], stop)
        figures, sampling = measure_bit(chosen, result, run, bit_time, vdd)
    except measure.MeasureError as error:
        raise IdleError(f"{label}: {error}") from None
    figures["points"] = len(result[0])
    return figures, sampling, seconds


@dataclass(frozen=True)
class Task:
    """One run of the plan, with what its worker needs."""
    corner: corners.Corner
    temp: float
    chosen: link.Link
    length_um: float
    gbps: float
    start: str
    run: Run
    wire: object
    netlist: str
    folder: str

    @property
    def key(self):
        return (self.corner.name, self.temp, self.chosen.name, self.start, self.run.level)


def runs_of(start, level, bit_time, idle_us, check_us, max_step_ps):
    # The bench's own case keeps the bench's tran line
    max_step = max_step_ps * 1e-12
    if start == "op":
        return Run(level, (), 0)
    if start == "check":
        return Run(level, (), lead_bits(check_us * 1e-6, bit_time), max_step)
    before = tuple(link.prbs()) if start == "prbs" else ()
    return Run(level, before, lead_bits(idle_us * 1e-6, bit_time), max_step)


def plan(args, table, netlist):
    tasks = []
    for condition in args.at:
        corner, temp = link.condition_at(table, condition)
        name = corner.name
        wire = ladder.read_wire(args.wire, corner.res, cap=corner.cap)
        for chosen in args.links:
            bit_time = 1e-9 / args.gbps
            folder = os.path.join(args.out, f"{name}_{temp:g}C_{chosen.cell}_{args.seg_mm:g}mm_{args.gbps:g}g")
            for start in args.starts:
                for level in (0, 1):
                    run = runs_of(start, level, bit_time, args.idle_us, args.check_us,
                                  args.max_step_ps or chosen.step_ps)
                    tasks.append(Task(corner, temp, chosen, 1000 * args.seg_mm, args.gbps, start, run, wire,
                                      netlist, folder))
    # Start the long runs first, so no worker waits alone at the end
    return sorted(tasks, key=lambda task: -len(task.run.bits))


def run_task(task):
    header = link.own_header(task.corner, task.temp, task.folder)
    label = f"{task.chosen.name}_{task.start}{task.run.level}"
    try:
        figures, sampling, seconds = run_one(task.chosen, task.run, label, task.wire, task.length_um, task.gbps,
                                             task.corner.vdd, header, task.netlist, task.folder)
    except (IdleError, ladder.LadderError) as error:
        raise IdleError(str(error)) from None
    return task.key, figures, sampling, seconds


def named(key, level=True):
    corner, temp, name, start = key[:4]
    text = f"{corner} at {temp:g} C, {name} link, {STARTS[start]}"
    return f"{text} at {key[4]}" if level else text


def lost_bits(figures, samplings, bit_time):
    """Each run's lost bits at the centre of the window that both levels of its start share."""
    groups = {}
    for key, sampling in samplings.items():
        groups.setdefault(key[:4], {})[key[4]] = sampling
    for group, by_level in groups.items():
        if sorted(by_level) != [0, 1]:
            raise IdleError(f"{named(group, False)}: levels {sorted(by_level)} ran, where 0 and 1 were planned")
        try:
            width, centre, lost = link.sample_window(by_level, bit_time)
        except (link.LinkError, measure.MeasureError) as error:
            raise IdleError(f"{named(group, False)}: {error}") from None
        for level, count in lost.items():
            figures[group + (level,)].update(lost_bits=count, window_ps=1e12 * width, sample_ps=1e12 * centre)


COMPARED = (("delay_ps", "delay (ps)", ".1f"), ("swing_mv", "swing (mV)", ".1f"), ("lost_bits", "lost bits", "d"),
            ("level_mv", "level before the bit (mV)", ".1f"), ("window_ps", "open window (ps)", ".0f"))


def difference(first, second, name):
    # A figure that one run lacks has no difference; the table says so
    if name not in first or name not in second:
        return None
    return second[name] - first[name]


def step_control(op, check, where):
    """Complaints where the short idle under the long runs' step control differs from the bench's run."""
    complaints = []
    for name, tolerance, unit in (("delay_ps", DELAY_TOLERANCE_PS, "ps"), ("swing_mv", SWING_TOLERANCE_MV, "mV"),
                                  ("level_mv", LEVEL_TOLERANCE_MV, "mV"), ("lost_bits", 0, "bits")):
        if (name in op) != (name in check):
            complaints.append(f"{where}: {name} is in only one of the .op run and the short idle")
            continue
        change = difference(op, check, name)
        if change is not None and abs(change) > tolerance:
            complaints.append(f"{where}: the short idle moves {name} by {change:+.2f} {unit} "
                              f"(tolerance {tolerance:g} {unit})")
    return complaints


def cell(value, style):
    if value is None:
        return "none"
    text = format(round(value) if style == "d" else value, style)
    # A change that rounds to nothing has no sign
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def table_lines(figures, seconds, starts):
    """One block for each condition, link and level: the figures of each start and their change from .op."""
    header = ["start"] + [label for _, label, _ in COMPARED] + ["ngspice (s)"]
    widths = [22] + [max(len(label), 8) for label in header[1:]]

    def row(fields):
        return "  " + "  ".join(field.ljust(width) if index == 0 else field.rjust(width)
                                for index, (field, width) in enumerate(zip(fields, widths))).rstrip()

    lines = []
    for corner, temp, name in sorted({key[:3] for key in figures}):
        for level in (0, 1):
            lines += [f"{corner} at {temp:g} C, {name} link, idle at {level}", row(header)]
            op = figures[(corner, temp, name, "op", level)]
            for start in starts:
                key = (corner, temp, name, start, level)
                lines.append(row([STARTS[start]] + [cell(figures[key].get(figure), style)
                                                    for figure, _, style in COMPARED] + [f"{seconds[key]:.1f}"]))
            for start in starts[1:]:
                ours = figures[(corner, temp, name, start, level)]
                lines.append(row([f"{STARTS[start]} - .op"] + [cell(difference(op, ours, figure), style)
                                                               for figure, _, style in COMPARED] + [""]))
            lines.append("")
    return lines


def compare(args):
    table = corners.read(args.limits)
    netlist = link.write_netlist(args.links, args.out)
    tasks = plan(args, table, netlist)
    step = "each link's own" if args.max_step_ps is None else f"{args.max_step_ps:g} ps"
    print(f"idle against .op: {len(tasks)} runs, {args.jobs} at once; short idle {args.check_us:g} us, "
          f"long idle {args.idle_us:g} us, largest step {step} in both", flush=True)

    figures, samplings, seconds = {}, {}, {}
    started = time.monotonic()
    with multiprocessing.Pool(max(1, min(args.jobs, len(tasks)))) as pool:
        for key, ours, sampling, took in pool.imap_unordered(run_task, tasks):
            figures[key], samplings[key], seconds[key] = ours, sampling, took
            print(f"  {named(key)}: ngspice {took:.1f} s, {ours['points']} points", flush=True)
    lost_bits(figures, samplings, 1e-9 / args.gbps)

    for line in table_lines(figures, seconds, args.starts):
        print(line, flush=True)
    print(f"idle against .op took {time.monotonic() - started:.0f} s", flush=True)

    complaints = []
    if "check" in args.starts:
        for key in sorted(figures):
            if key[3] == "check":
                complaints += step_control(figures[key[:3] + ("op", key[4])], figures[key], named(key))
    if complaints:
        raise IdleError("the step control, not the idle, moves the figures:\n  " + "\n  ".join(complaints))


def main(argv=None):
    parser = argparse.ArgumentParser(description="a long idle against the bench's start from .op")
    parser.add_argument("--at", action="append", required=True, help="CORNER or CORNER@TEMP")
    parser.add_argument("--link", action="append", required=True, help="full, full2 or low")
    parser.add_argument("--seg-mm", type=float, required=True)
    parser.add_argument("--gbps", type=float, required=True)
    parser.add_argument("--idle-us", type=float, default=IDLE_US)
    parser.add_argument("--check-us", type=float, default=CHECK_US)
    parser.add_argument("--max-step-ps", type=float,
                        help="largest internal step of the idle runs, in ps; the bench's own for each link if not given")
    parser.add_argument("--prbs", action="store_true", help="also run the long idle after a PRBS7 period")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--wire", default=link.WIRE)
    parser.add_argument("--limits", default=corners.LIMITS)
    parser.add_argument("--out", default="build/idle_run")
    args = parser.parse_args(argv)
    try:
        args.links = [link.link_named(name) for name in args.link]
        if args.max_step_ps is not None and args.max_step_ps <= 0:
            raise IdleError(f"a largest step of {args.max_step_ps:g} ps")
        args.starts = ["op", "check", "idle"] + (["prbs"] if args.prbs else [])
        compare(args)
    except (IdleError, link.LinkError, ladder.LadderError, measure.MeasureError, corners.CornerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
