"""Cell characteriser"""
import argparse
import ast
import multiprocessing
import operator
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass

from . import corners, kit, logic, measure, template, tomlfile

CONFIG = "signoff/jibeline.toml"
NETLIST = "build/netlist/{cell}.spice"
RUNS = "build/characterise"
START_NS = 0.2
STEP_NS = 0.05
SETTLE_TOLERANCE = 0.02
DONE = "characterise done"
PROJECTED_CELLS = 20
PROJECTED_CORES = 2
BUDGET_S = 720
ARITHMETIC = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
SIGNS = {ast.UAdd: operator.pos, ast.USub: operator.neg}


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class CellEntry:
    name: str
    ports: tuple
    pairs: tuple
    bias: tuple
    fixture: str
    levels: tuple


@dataclass(frozen=True)
class Job:
    cell: str
    corner: corners.Corner
    group: tuple
    side: tuple
    netlist: str
    entry: CellEntry
    logic: logic.Logic

    @property
    def label(self):
        side = "".join(f"_{name}{level}" for name, level in self.side)
        return f"{self.cell}.{self.corner.name}.{self.group[0]}{side}"


def read_entry(cell, config=CONFIG):
    table = tomlfile.read(config, CharacteriseError, "the configuration is missing")
    library = table.get("library", {})
    for entry in table.get("cell", []):
        if entry.get("name") == cell:
            break
    else:
        raise CharacteriseError(f"{config}: no [[cell]] entry for {cell}")
    if "ports" not in entry:
        raise CharacteriseError(f"{config}: [[cell]] {cell} has no ports")
    ports = tuple(entry["ports"].split())

    # Refuse the configuration's corner params
    for corner in table.get("corner", []):
        if "params" in corner:
            raise CharacteriseError(f"{config}: corner {corner.get('name', '')} has params here; corners and "
                                    f"their params are read from the specification only")

    def setting(key, default):
        return entry.get(key, library.get(key, default))

    bias = setting("bias", {})
    try:
        pairs = logic.pairs_from_legal(setting("legal", ""))
    except logic.LogicError as error:
        raise CharacteriseError(f"{config}: {cell}: {error}") from None
    return CellEntry(cell, ports, tuple(pairs), tuple(sorted(bias.items())), setting("fixture", ""),
                     read_levels(setting("levels", {}), ports, f"{config}: {cell}"))


def read_levels(levels, ports, source):
    # Each pin's levels are [low, high], each a number or arithmetic on vdd and the corner's params
    if not isinstance(levels, dict):
        raise CharacteriseError(f"{source}: levels must be a table of pins")
    found = []
    for pin, pair in sorted(levels.items()):
        if pin not in ports:
            raise CharacteriseError(f"{source}: levels name {pin}, which is not among the ports {' '.join(ports)}")
        if not isinstance(pair, list) or len(pair) != 2 or \
                not all(isinstance(value, (int, float, str)) and not isinstance(value, bool) for value in pair):
            raise CharacteriseError(f"{source}: levels of {pin} must be [low, high], each a number or "
                                    f"arithmetic on vdd and the corner's params, not {pair!r}")
        found.append((pin, tuple(pair)))
    return tuple(found)


def plan(cell, corner, netlist, entry):
    if cell not in logic.CELLS:
        raise CharacteriseError(f"{cell} has no logic table in jibeline.logic")
    cell_logic = logic.CELLS[cell]
    for name in list(cell_logic.inputs) + list(cell_logic.outputs):
        if name not in entry.ports:
            raise CharacteriseError(f"{cell}: pin {name} is not among the ports {' '.join(entry.ports)}")
    check_levels(cell, entry, cell_logic, corner)
    jobs = {}
    for arc in logic.arcs(cell_logic, entry.pairs):
        key = (arc.group, arc.side)
        jobs.setdefault(key, Job(cell, corner, arc.group, arc.side, netlist, entry, cell_logic))
    if not jobs:
        raise CharacteriseError(f"{cell}: its functions give no arc")
    return list(jobs.values())


def points(grid):
    return [(i, j, slew, load) for i, slew in enumerate(grid.slews_ns) for j, load in enumerate(grid.loads_pf)]


def thresholds(job):
    return logic.THRESHOLDS[job.logic.swing]


def level(value, vdd, params=()):
    # A level is a number, or arithmetic on vdd and the corner's params, as signoff reads it
    if isinstance(value, bool):
        raise CharacteriseError(f"level '{value}' is not a voltage")
    if isinstance(value, (int, float)):
        return float(value)
    names = dict(params, vdd=vdd)

    def evaluate(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise CharacteriseError(f"level '{value}' names {node.id}, which is neither vdd nor a param "
                                        f"of the corner ({', '.join(sorted(names))})")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in ARITHMETIC:
            return ARITHMETIC[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in SIGNS:
            return SIGNS[type(node.op)](evaluate(node.operand))
        raise CharacteriseError(f"level '{value}' is neither a number nor arithmetic on vdd and the corner's params")

    try:
        return evaluate(ast.parse(str(value).strip(), mode="eval").body)
    except (SyntaxError, ValueError):
        raise CharacteriseError(f"level '{value}' can't be read") from None
    except ZeroDivisionError:
        raise CharacteriseError(f"level '{value}' divides by zero") from None


def corner_levels(cell, entry, corner):
    # Each pin's two levels at one corner
    found = {}
    for pin, pair in entry.levels:
        if len(pair) != 2:
            raise CharacteriseError(f"{cell}: levels of {pin} must be two values")
        try:
            low, high = (level(value, corner.vdd, corner.params) for value in pair)
        except CharacteriseError as error:
            raise CharacteriseError(f"{cell}: levels of {pin} at {corner.name}: {error}") from None
        if not 0 <= low < high <= corner.vdd:
            raise CharacteriseError(f"{cell}: levels of {pin} at {corner.name} ({low:.4g} V, {high:.4g} V) are "
                                    f"not two rising values within the rails")
        found[pin] = (low, high)
    return found


def pin_levels(job, pin):
    # Low and high level of an input, or highest 0 and lowest 1 of an output, at the job's corner
    return corner_levels(job.cell, job.entry, job.corner).get(pin, (0.0, job.corner.vdd))


def check_levels(cell, entry, cell_logic, corner):
    # Output thresholds are shares of VDD, so they must lie between an output's levels
    levels = corner_levels(cell, entry, corner)
    limits = logic.THRESHOLDS[cell_logic.swing]
    for first, second in entry.pairs:
        if levels.get(first) != levels.get(second):
            raise CharacteriseError(f"{cell}: the pair {first} and {second} has unequal levels at {corner.name}")
    for pin in cell_logic.outputs:
        if pin not in levels:
            continue
        low, high = levels[pin]
        for share in (limits.delay_pct, limits.slew_low_pct, limits.slew_high_pct):
            threshold = corner.vdd * share / 100
            if not low < threshold < high:
                raise CharacteriseError(f"{cell}: the threshold at {share:g}% of VDD ({threshold:.4g} V) lies "
                                        f"outside the levels of {pin} at {corner.name} ({low:.4g} V to {high:.4g} V)")
    return levels


def input_threshold(job, pin, share):
    # signoff takes an input's thresholds as shares of its own swing
    low, high = pin_levels(job, pin)
    return low + share / 100 * (high - low)


def settle_bounds(job, pin):
    # A full-swing output must come within 2% of its rail
    if pin in dict(job.entry.levels):
        return pin_levels(job, pin)
    vdd = job.corner.vdd
    return SETTLE_TOLERANCE * vdd, (1 - SETTLE_TOLERANCE) * vdd


def ramp_ns(job, slew_ns):
    # A straight ramp between the input's levels, whose slew spans the thresholds' share of that swing
    limits = thresholds(job)
    return slew_ns * 100 / (limits.slew_high_pct - limits.slew_low_pct)


def timing(job, slew_ns):
    ramp = ramp_ns(job, slew_ns)
    first = START_NS
    second = first + ramp + job.logic.grid.settle_ns
    stop = second + ramp + job.logic.grid.settle_ns
    return first, second, stop


def pwl(name):
    start, after = f"{{s0_{name}}}", f"{{s1_{name}}}"
    return f"pwl(0 {start} {{t1}} {start} {{t1+ramp}} {after} {{t2}} {after} {{t2+ramp}} {start})"


def group_levels(job, state):
    # Level of each group pin before the first edge, for state 0 or 1 of the first pin
    found = {}
    for position, name in enumerate(job.group):
        low, high = pin_levels(job, name)
        rising = (position == 0) == (state == 0)
        found[name] = (low, high) if rising else (high, low)
    return found


def deck(job, folder):
    corner = job.corner
    grid = job.logic.grid
    inputs = list(job.logic.inputs)
    outputs = list(job.logic.outputs)
    side = dict(job.side)
    first_slew = grid.slews_ns[0]
    t1, t2, stop = timing(job, first_slew)

    lines = [f"* characterise {job.label}"]
    lines += corners.model_lines(corner)
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    lines += [f".param {name}={value:.9g}" for name, value in corner.params]
    for name, (start, after) in group_levels(job, 0).items():
        lines.append(f".param s0_{name}={start:.9g} s1_{name}={after:.9g}")
    lines.append(f".param ramp={ramp_ns(job, first_slew):.9g}n cl={grid.loads_pf[0]:.9g}p "
                 f"t1={t1:.9g}n t2={t2:.9g}n")
    lines.append(f'.include "{os.path.abspath(job.netlist)}"')
    lines.append(f"xdut {' '.join(job.entry.ports)} {job.cell}")
    lines.append("vvdd VDD 0 {vdd}")
    lines.append("vvss VSS 0 0")

    # Drive the switching group and hold the side inputs
    for name in inputs:
        if name in job.group:
            lines.append(f"v{name} {name} 0 {pwl(name)}")
        elif name in side:
            lines.append(f"v{name} {name} 0 {pin_levels(job, name)[side[name]]:.9g}")
        else:
            raise CharacteriseError(f"{job.cell}: input {name} has no level in {job.label}")

    # Bias pins and the cell's fixture
    for name, value in job.entry.bias:
        if value != "open":
            lines.append(f"vbias_{name} {name} 0 {{{value}}}")
    if job.entry.fixture:
        lines += job.entry.fixture.splitlines()

    for name in outputs:
        lines.append(f"cload_{name} {name} 0 {{cl}}")
    lines.append(".option klu method=gear reltol=1e-4 trtol=1")

    saved = saved_names(job)
    control = [".control", "set num_threads=1", "set wr_singlescale"]

    # Leakage of both states
    for state in (0, 1):
        control += [f"alterparam s0_{name}={start:.9g}" for name, (start, _) in group_levels(job, state).items()]
        control += ["reset", "op", "let leak = i(vvdd)", f"echo leak {state} vdd = $&leak"]
        for name in job.group:
            control += [f"let leak = i(v{name})", f"echo leak {state} {name} = $&leak"]
        control.append("destroy all")
    control += [f"alterparam s0_{name}={start:.9g}" for name, (start, _) in group_levels(job, 0).items()]

    # Loop the table inside one process
    for index, (i, j, slew, load) in enumerate(points(grid)):
        t1, t2, stop = timing(job, slew)
        control += [
            f"alterparam ramp={ramp_ns(job, slew):.9g}n",
            f"alterparam cl={load:.9g}p",
            f"alterparam t1={t1:.9g}n",
            f"alterparam t2={t2:.9g}n",
            "reset",
            f"tran {min(STEP_NS, stop / 50):.9g}n {stop:.9g}n",
            f"wrdata {point_file(index)} {' '.join(saved)}",
            f"echo point {index} done",
            "destroy all",
        ]
    control += [f"echo {DONE}", "quit", ".endc", ".end"]

    path = os.path.join(folder, f"{job.label}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines + control) + "\n")
    return path


def point_file(index):
    return f"point_{index}.txt"


def saved_names(job):
    names = [f"v({name})" for name in list(job.logic.inputs) + list(job.logic.outputs)] + ["i(vvdd)"]
    return names + [f"i(v{name})" for name in job.group]


def run_ngspice(path, folder):
    shutil.copy(os.path.join(kit.kit_root(), "libs.tech", "ngspice", ".spiceinit"), folder)
    environment = dict(os.environ, PDK=template.KIT, OMP_NUM_THREADS="1")
    log = os.path.splitext(path)[0] + ".log"
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise CharacteriseError(f"{log}: ngspice exited with {result.returncode}")
    return output


def read_leakage(output, job, source):
    found = {}
    for state in ("0", "1"):
        for name in ["vdd"] + list(job.group):
            match = re.search(rf"^leak {state} {re.escape(name)} = (\S+)\s*$", output, re.MULTILINE)
            if not match:
                raise CharacteriseError(f"{source}: no leakage of {name} in state {state}")
            try:
                found[(state, name)] = float(match.group(1))
            except ValueError:
                raise CharacteriseError(f"{source}: leakage '{match.group(1)}' is not a number") from None
    return found


def check_output(output, job, source):
    if DONE not in output:
        raise CharacteriseError(f"{source}: ngspice stopped before the end of the table")
    for marker in ("Error", "error:", "singular matrix, aborting", "timestep too small"):
        if marker in output:
            raise CharacteriseError(f"{source}: ngspice reported '{marker}'")
    for index in range(len(points(job.logic.grid))):
        if f"point {index} done" not in output:
            raise CharacteriseError(f"{source}: point {index} did not finish")


def edge_directions(job, first_rising):
    # The first pin of the group rises on the first edge
    directions = {job.group[0]: first_rising}
    if len(job.group) == 2:
        directions[job.group[1]] = not first_rising
    return directions


def standing_current(job, leakage, pin):
    # The DC current of a pin at each voltage, straight between its two DC states, as a termination draws it
    points = []
    for state in ("0", "1"):
        voltage = group_levels(job, int(state))[pin][0]
        points.append((voltage, leakage[(state, pin)]))
    (v0, i0), (v1, i1) = points
    return lambda voltage: i0 + (i1 - i0) * (voltage - v0) / (v1 - v0)


def measure_point(job, waveform, slew, load, vdd, leakage):
    time_axis, traces = waveform
    limits = thresholds(job)
    delay_level = vdd * limits.delay_pct / 100
    low_level = vdd * limits.slew_low_pct / 100
    high_level = vdd * limits.slew_high_pct / 100
    t1, t2, stop = (value * 1e-9 for value in timing(job, slew))
    side = dict(job.side)
    results = {}
    energies = {}

    for edge, (start, end, first_rising) in enumerate(((t1, t2, True), (t2, stop, False))):
        directions = edge_directions(job, first_rising)
        vector = logic.vector(job.group, 1 if first_rising else 0, side)
        switching = []
        for output, function in job.logic.outputs.items():
            before = logic.evaluate(function, logic.vector(job.group, 0 if first_rising else 1, side))
            after = logic.evaluate(function, vector)
            if before == after:
                continue
            rising = after == 1
            switching.append((output, rising))
            trace = traces[f"v({output})"]
            highest_low, lowest_high = settle_bounds(job, output)
            measure.settled(time_axis, trace, lowest_high if rising else highest_low, rising, end)
            out_time = measure.crossing(time_axis, trace, delay_level, rising, start)
            if out_time > end:
                raise measure.MeasureError(f"{output} did not switch before {end:.4g} s")
            out_slew = measure.transition(time_axis, trace, low_level, high_level, rising, start)
            for related in job.group:
                if related not in logic.names_in(function):
                    continue
                in_time = measure.crossing(time_axis, traces[f"v({related})"],
                                           input_threshold(job, related, limits.delay_pct),
                                           directions[related], start)
                results[(related, output, "rise" if rising else "fall")] = {
                    "delay": out_time - in_time, "transition": out_slew}

        # The supply's charge into each rising load, at VDD
        supply = [-current * vdd for current in traces["i(vvdd)"]]
        into_loads = 0.0
        for output, rising in switching:
            if rising:
                trace = traces[f"v({output})"]
                swing = measure.sample(time_axis, trace, end) - measure.sample(time_axis, trace, start)
                into_loads += load * 1e-12 * swing * vdd
        energies[edge] = (measure.integrate(time_axis, supply, start, end), end - start, switching, into_loads)

        # Charge less the standing current, which a termination would add over the whole window
        for pin in job.group:
            standing = standing_current(job, leakage, pin)
            current = [amperes - standing(volts) for amperes, volts in zip(traces[f"i(v{pin})"], traces[f"v({pin})"])]
            charge = -measure.integrate(time_axis, current, start, end)
            low, high = pin_levels(job, pin)
            results[("capacitance", pin, "rise" if directions[pin] else "fall")] = {
                "charge": charge if directions[pin] else -charge, "swing": high - low}

    return results, energies


def characterise_job(job, folder):
    netlist = job.netlist
    if not os.path.isfile(netlist):
        raise CharacteriseError(f"{netlist}: the netlist is missing; run make netlist first")
    path = deck(job, folder)
    for index in range(len(points(job.logic.grid))):
        stale = os.path.join(folder, point_file(index))
        if os.path.exists(stale):
            os.remove(stale)
    started = time.monotonic()
    output = run_ngspice(path, folder)
    seconds = time.monotonic() - started
    source = os.path.splitext(path)[0] + ".log"
    check_output(output, job, source)
    leakage = read_leakage(output, job, source)
    vdd = job.corner.vdd

    table = {}
    for index, (i, j, slew, load) in enumerate(points(job.logic.grid)):
        file = os.path.join(folder, point_file(index))
        try:
            waveform = measure.read_wrdata(file, saved_names(job))
            measure.require_span(file, waveform[0], timing(job, slew)[2] * 1e-9)
            table[(i, j)] = measure_point(job, waveform, slew, load, vdd, leakage)
        except measure.MeasureError as error:
            raise CharacteriseError(f"{job.label} point {index} (slew {slew} ns, load {load} pF): {error}") \
                from None
    return {"job": job, "leakage": leakage, "table": table, "seconds": seconds}


def assemble(job_results, cell_logic, entry, vdd):
    # Merge the jobs of one cell at one corner into Liberty figures
    grid = cell_logic.grid
    arcs = {}
    energy = {}
    capacitance = {}
    leakage = {}
    for result in job_results:
        job = result["job"]
        side = dict(job.side)
        for state in ("0", "1"):
            power = -result["leakage"][(state, "vdd")] * vdd
            vector = logic.vector(job.group, int(state), side)
            leakage[tuple(sorted(vector.items()))] = power
        for (i, j), (figures, edges) in result["table"].items():
            for key, value in figures.items():
                if key[0] == "capacitance":
                    continue
                arcs.setdefault(key, {}).setdefault((i, j), []).append(value)
            for edge, (supply, window, switching, into_loads) in edges.items():
                state = "1" if edge == 0 else "0"
                leak = -result["leakage"][(state, "vdd")] * vdd
                internal = supply - leak * window - into_loads
                for output, rising in switching:
                    share = internal / len(switching)
                    for related in job.group:
                        if related in logic.names_in(cell_logic.outputs[output]):
                            key = (related, output, "rise" if rising else "fall")
                            energy.setdefault(key, {}).setdefault((i, j), []).append(share)
            if (i, j) == cell_logic.specify_point:
                for key, value in figures.items():
                    if key[0] != "capacitance":
                        continue
                    _, pin, direction = key
                    capacitance[(pin, direction)] = value["charge"] / value["swing"]

    tables = {}
    for key, cells in arcs.items():
        chosen = {point: measure.slowest(candidates) for point, candidates in cells.items()}
        tables[key] = {
            "delay": [[chosen[(i, j)]["delay"] for j in range(len(grid.loads_pf))]
                      for i in range(len(grid.slews_ns))],
            "transition": [[chosen[(i, j)]["transition"] for j in range(len(grid.loads_pf))]
                           for i in range(len(grid.slews_ns))],
            "energy": [[max(energy[key][(i, j)]) for j in range(len(grid.loads_pf))]
                       for i in range(len(grid.slews_ns))],
        }
    return {"arcs": tables, "capacitance": capacitance, "leakage": leakage}


_worker_folder = None


def _start_worker(folders):
    global _worker_folder
    _worker_folder = folders.get()


def _run(job):
    try:
        return characterise_job(job, _worker_folder)
    except (CharacteriseError, measure.MeasureError, logic.LogicError) as error:
        return CharacteriseError(str(error))


def characterise(cells, corner_names, workers, config=CONFIG, limits=corners.LIMITS, runs=RUNS):
    table = corners.read(limits)
    chosen = []
    for name in corner_names:
        if name not in table:
            raise corners.CornerError(f"unknown corner '{name}'; the specification has {', '.join(table)}")
        chosen.append(table[name])

    jobs = []
    entries = {}
    for cell in cells:
        entries[cell] = read_entry(cell, config)
        netlist = NETLIST.format(cell=cell)
        if not os.path.isfile(netlist):
            raise CharacteriseError(f"{netlist}: the netlist is missing; run make netlist first")
        for corner in chosen:
            jobs += plan(cell, corner, netlist, entries[cell])

    # One run folder for each worker
    workers = max(1, min(workers, len(jobs)))
    results = []
    with multiprocessing.Manager() as manager:
        folders = manager.Queue()
        for index in range(workers):
            folder = os.path.join(runs, f"worker{index}")
            os.makedirs(folder, exist_ok=True)
            folders.put(folder)
        with multiprocessing.Pool(workers, initializer=_start_worker, initargs=(folders,)) as pool:
            for result in pool.imap(_run, jobs):
                if isinstance(result, Exception):
                    pool.terminate()
                    raise result
                print(f"  characterised {result['job'].label} in {result['seconds']:.1f} s", flush=True)
                results.append(result)

    figures = {}
    for corner in chosen:
        for cell in cells:
            mine = [result for result in results
                    if result["job"].cell == cell and result["job"].corner == corner]
            figures[(corner.name, cell)] = assemble(mine, logic.CELLS[cell], entries[cell], corner.vdd)
    seconds = sum(result["seconds"] for result in results)
    return chosen, entries, figures, seconds


def projection(seconds, cells, cores, library_cells=PROJECTED_CELLS):
    # ngspice runs one thread each, so the cores share the summed run time
    return seconds / cells * library_cells / cores


def main(argv=None):
    from . import liberty

    parser = argparse.ArgumentParser(description="characterise jibeline cells into Liberty")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--lef", default="lef/{cell}.lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        chosen, entries, figures, seconds = characterise(args.cells, args.corner, args.jobs)
        for path in liberty.write_all(chosen, entries, figures, args.cells, args.lef, args.out):
            print(f"  wrote {path}", flush=True)
    except (CharacteriseError, corners.CornerError, logic.LogicError, measure.MeasureError,
            liberty.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - started
    print(f"characterised {len(args.cells)} cells at {len(chosen)} corners on {args.jobs} workers "
          f"in {elapsed:.0f} s; ngspice ran {seconds:.0f} s in all", flush=True)
    projected = projection(seconds, len(args.cells), PROJECTED_CORES)
    print(f"projected for {PROJECTED_CELLS} such cells at these corners on {PROJECTED_CORES} cores: "
          f"{projected:.0f} s (budget {BUDGET_S} s)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
