"""Front-end trade of jl_rep_low_1"""
import math
import os
import re
import sys
import time

from .. import characterise, corners, csvtable, measure
from ..bench import ladder, link, offset
from . import clone, runs, stages
from .runs import fmt, list_table

PLAN = "study/frontend.toml"
TABLE = "doc/study/frontend.csv"
DOCUMENT = "doc/study/frontend.rst"
OUT = "build/frontend"
DRAWN = "cells/jl_rep_low_1.spice"
CELL = link.LOW.cell
PARAMETERS = ("lt", "wan", "wap", "watn", "watp", "wrn", "wrp", "wsn", "wsp", "wdn", "wdp", "lan", "lap")
LENGTH = re.compile(r"^(\d+(?:\.\d+)?)u$")
PLAN_KEYS = ("form", "netlist", "cell", "reference", "base", "samples", "offset_conditions", "link_conditions",
             "tolerance_condition", "segment_mm", "gbps", "spacing", "offset_mv", "step_mv", "top_mv",
             "link_within_mv", "setting")
# The pin bench: capacitance at the fundamental of alternate bits at 0.5 Gb/s, and gain well below the
# amplifier's pole
CAPACITANCE_HZ = 250e6
GAIN_HZ = 1e6
# The held difference: the cell's DC swing into the next termination, 226 mV at tt and 167 mV at ss,
# as a straight line in vdd like the deck's common mode
HELD_V = (0.226, 0.167)
# The first amplifier's output, in the wrapper of the schematic form and in the extracted cell
GAIN_NODES = {"schematic": "xdut.xc.xc.op", "extracted": "xdut.op"}
PIN_DONE = "pin run done"
# The schematic form and the drawn schematic must agree to these bounds
SAME_V = 1e-6
SAME_A = 1e-9
SAME_DONE = "same run done"
KEYS = ("setting", "corner", "temp_c")
COLUMNS = ("mean_mv", "sigma_mv", "low_mv", "high_mv", "systematic_mv", "samples",
           "cin_cross_ff", "cin_held_ff", "current_ua", "gain",
           "delay_ps", "delay_max_ps", "swing_mv", "swing_idle_mv", "energy_fj", "lost_bits", "window_ps",
           "lost_pos_bits", "lost_neg_bits", "tolerated_pos_mv", "tolerated_neg_mv", "tolerated_mv",
           "offset_s", "pin_s", "link_s", "tolerance_s")
PARTS = ("offset", "pin", "link", "tolerance")
# The forms of the cell that a plan can size: the schematic form, whose parameters a wrapper sets, and
# clones of the extracted netlist of the drawn cell
FORMS = {"schematic": "its schematic form", "extracted": "extracted clones of the drawn cell"}
TARGETS = {"schematic": "make frontend", "extracted": "make frontend_extracted"}
TITLES = {**runs.CONDITION_TITLES, ("slow_1p08V_125C", 85.0): "ss 85 C"}


class FrontEndError(Exception):
    pass


def length_um(value, where):
    """A length or width of the plan, such as "0.52u", in um."""
    found = LENGTH.match(value) if isinstance(value, str) else None
    if found is None or float(found.group(1)) <= 0:
        raise FrontEndError(f"{where}: '{value}' is not a length in um such as \"0.52u\"")
    return float(found.group(1))


def positive(plan, key, path):
    value = plan[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise FrontEndError(f"{path}: '{key}' is {value!r}, not a positive number")
    return value


def on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-9


def read_plan(path=PLAN):
    plan = runs.read_plan(path, FrontEndError, PLAN_KEYS, None)
    if plan["form"] not in FORMS:
        raise FrontEndError(f"{path}: 'form' is {plan['form']!r}, not one of {', '.join(FORMS)}")
    for key in ("segment_mm", "gbps", "offset_mv", "step_mv", "top_mv", "link_within_mv"):
        positive(plan, key, path)
    if not on_grid(plan["offset_mv"], plan["step_mv"]) or not on_grid(plan["top_mv"], plan["step_mv"]) \
            or plan["offset_mv"] > plan["top_mv"]:
        raise FrontEndError(f"{path}: offset_mv and top_mv must be steps of step_mv, offset_mv at most top_mv")
    if isinstance(plan["samples"], bool) or not isinstance(plan["samples"], int) or plan["samples"] < 2:
        raise FrontEndError(f"{path}: 'samples' is {plan['samples']!r}, not a count of at least 2")
    for key in ("offset_conditions", "link_conditions"):
        if not isinstance(plan[key], list) or not plan[key] or not all(isinstance(one, str) for one in plan[key]):
            raise FrontEndError(f"{path}: '{key}' is not a list of conditions")
    if not isinstance(plan["tolerance_condition"], str):
        raise FrontEndError(f"{path}: 'tolerance_condition' is not a condition")
    base = plan["base"]
    if not isinstance(base, dict) or sorted(base) != sorted(PARAMETERS):
        raise FrontEndError(f"{path}: 'base' must give every parameter of the cell: {', '.join(PARAMETERS)}")
    for key, value in base.items():
        length_um(value, f"{path}: base {key}")
    for setting in plan["setting"]:
        params = setting.get("params", {})
        if not isinstance(params, dict):
            raise FrontEndError(f"{path}: setting '{setting['name']}' has params that are not a table")
        for key, value in params.items():
            if key not in PARAMETERS:
                raise FrontEndError(f"{path}: setting '{setting['name']}' sets '{key}', which the cell does not take")
            length_um(value, f"{path}: setting '{setting['name']}' {key}")
    if plan["reference"] not in [setting["name"] for setting in plan["setting"]]:
        raise FrontEndError(f"{path}: the reference '{plan['reference']}' is not a setting of the plan")
    return plan


def sizes(plan, setting):
    """Every parameter of a setting, the plan's base with the setting's own on top."""
    return {**plan["base"], **setting.get("params", {})}


def gate_area(plan, setting):
    """The input pairs' gate area over the base's, NMOS and PMOS together."""
    def area(values):
        return sum(length_um(values[w], w) * length_um(values[l], l) for w, l in (("wan", "lan"), ("wap", "lap")))
    return area(sizes(plan, setting)) / area(plan["base"])


def clone_text(plan, setting, source):
    """The extracted netlist of the drawn cell with the setting's sizes."""
    with open(source) as handle:
        text = handle.read()
    try:
        return clone.clone(text, plan["base"], setting.get("params", {}), source)
    except clone.CloneError as error:
        raise FrontEndError(f"setting '{setting['name']}': {error}") from None


def write_wrapper(plan, setting, source, folder):
    """A netlist that defines jl_rep_low_1 with the setting's sizes: a wrapper of the schematic form,
    or a clone of the extracted netlist."""
    if plan["form"] == "extracted":
        text = (f"* {CELL}, a clone of {os.path.abspath(source)} with the sizes of setting {setting['name']}, "
                f"written by python -m jibeline.study.frontend\n" + clone_text(plan, setting, source))
    else:
        params = " ".join(f"{key}={value}" for key, value in sizes(plan, setting).items())
        lines = [f"* {CELL} as {plan['cell']} with the sizes of setting {setting['name']}",
                 f'.include "{os.path.abspath(source)}"',
                 f".subckt {CELL} A A_N Z Z_N VBN VDD VSS",
                 f"XC A A_N Z Z_N VBN VDD VSS {plan['cell']} {params}",
                 f".ends {CELL}"]
        text = "\n".join(lines) + "\n"
    os.makedirs(folder, exist_ok=True)
    path = os.path.abspath(os.path.join(folder, "cells.spice"))
    with open(path, "w") as handle:
        handle.write(text)
    return path


def replace_once(lines, test, replacement, deck):
    found = [k for k, line in enumerate(lines) if test(line)]
    if len(found) != 1:
        raise FrontEndError(f"{deck}: {len(found)} lines to replace where one was expected")
    return lines[:found[0]] + replacement(lines[found[0]]) + lines[found[0] + 1:]


def held_v(vdd):
    return HELD_V[1] + (vdd - 1.08) * (HELD_V[0] - HELD_V[1]) / 0.12


def pin_lines(netlist, corner, temp, deck, form="schematic"):
    """The offset deck's sources, cell and load, with an AC source on the difference and an ammeter on the load."""
    lines = offset.deck_lines(netlist, offset.header_lines(corner, temp), deck)
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise FrontEndError(f"{deck}: {len(starts)} .control lines where one was expected")
    lines = lines[:starts[0]]
    lines = replace_once(lines, lambda line: line.split() == ["vd", "D", "0", "0"],
                         lambda line: ["vd D 0 dc 0 ac 1"], deck)
    lines = replace_once(lines, lambda line: line.startswith("xload Z Z_N "),
                         lambda line: ["vload Z ZL 0", line.replace("xload Z Z_N ", "xload ZL Z_N ", 1)], deck)
    cross = f"-imag(i(ea)) / (pi * {CAPACITANCE_HZ:g})"
    lines += [".control", "set num_threads=1",
              f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}", f"let gain = mag(v({GAIN_NODES[form]}))", "print gain",
              f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}", f"let cin_cross = {cross}", "print cin_cross",
              f"alter vd dc = {held_v(corner.vdd):.6g}",
              "op", "let current = -i(vdd) - i(vload)", "print current",
              f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}", f"let cin_held = {cross}", "print cin_held",
              f"echo {PIN_DONE}", "quit", ".endc", ".end"]
    return lines


def pin_figures(netlist, corner, temp, folder, deck, form="schematic"):
    """Input capacitance of A at the crossing and held at the running swing, the front end's current held, and
    its gain at the crossing.

    A and A_N move by half the difference each in opposite senses, so the capacitance is the charge
    that A draws per volt of its own swing, with a capacitor from A to A_N counted twice. The current is
    the cell's supply current less the load's, so it holds the amplifiers and the restoring inverters.
    """
    output = stages.run(pin_lines(netlist, corner, temp, deck, form), folder, "pin", stepping=True, done=PIN_DONE)
    source = os.path.join(folder, "pin.log")
    found = {name: stages.printed(output, name, source) for name in ("gain", "cin_cross", "cin_held", "current")}
    for name, value in found.items():
        if not math.isfinite(value):
            raise FrontEndError(f"{source}: {name} is not finite")
    return {"cin_cross_ff": 1e15 * found["cin_cross"], "cin_held_ff": 1e15 * found["cin_held"],
            "current_ua": 1e6 * found["current"], "gain": found["gain"]}


def same_lines(plan, setting, source, header, drawn):
    """The drawn schematic and the schematic form side by side, each on its own sources and supply."""
    lines = ["* schematic form against the drawn cell", f'.include "{header}"',
             f'.include "{os.path.abspath(drawn)}"', f'.include "{os.path.abspath(source)}"',
             "vvss VSS 0 0", "vcm CM 0 {vdd / 2}", "vd D 0 dc 0 ac 1"]
    params = " ".join(f"{key}={value}" for key, value in sizes(plan, setting).items())
    for index, cell in ((1, CELL), (2, f"{plan['cell']} {params}")):
        lines += [f"vdd{index} VDD{index} 0 {{vdd}}", f"ea{index} A{index} CM D 0 0.5",
                  f"eb{index} AN{index} CM D 0 -0.5",
                  f"x{index} A{index} AN{index} Z{index} ZN{index} VSS VDD{index} VSS {cell}",
                  f"xload{index} Z{index} ZN{index} VSS rhigh w=0.5u l=1.1u b=0"]
    lines += [".control", "set num_threads=1", "dc vd -0.1 0.1 0.005",
              "let out = vecmax(abs((v(z1) - v(zn1)) - (v(z2) - v(zn2))))",
              "let supply = vecmax(abs(i(vdd1) - i(vdd2)))", "print out", "print supply",
              f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}", "let pin = mag(i(ea1) - i(ea2))", "print pin",
              f"echo {SAME_DONE}", "quit", ".endc", ".end"]
    return lines


def check_same(plan, setting, source, table, folder, drawn=DRAWN, condition="typ_1p20V_25C"):
    """The largest differences between the schematic form of a setting and the drawn schematic, which must be nil."""
    corner, temp = link.condition_at(table, condition)
    header = link.own_header(corner, temp, folder)
    output = stages.run(same_lines(plan, setting, source, header, drawn), folder, "same", done=SAME_DONE)
    where = os.path.join(folder, "same.log")
    found = {name: stages.printed(output, name, where) for name in ("out", "supply", "pin")}
    if not all(math.isfinite(value) for value in found.values()) or found["out"] > SAME_V \
            or found["supply"] > SAME_A or found["pin"] > SAME_A:
        raise FrontEndError(f"{where}: setting '{setting['name']}' is not {drawn}: outputs differ by up to "
                            f"{found['out']:.3g} V, supplies by {found['supply']:.3g} A and the AC current of A by "
                            f"{found['pin']:.3g} A")
    return found


def check_clone(plan, setting, source):
    """The reference's clone must be the extracted netlist itself."""
    with open(source) as handle:
        text = handle.read()
    if clone_text(plan, setting, source).splitlines() != text.splitlines():
        raise FrontEndError(f"{source}: the clone of setting '{setting['name']}' is not the extracted netlist")


def largest_kept(lost_at, first_mv, step_mv, top_mv):
    """The largest offset on the grid of step_mv up to top_mv at which lost_at gives no lost bit.

    first_mv is tried first. Lost bits are taken to grow with the offset, so a bisection then runs
    between the largest offset that kept every bit and the least that lost one; 0 is taken to keep
    them and top_mv plus a step to lose them. Returns the offset, 0 where one step already loses bits,
    and the lost bits at each offset tried.
    """
    if not step_mv > 0 or not on_grid(first_mv, step_mv) or not on_grid(top_mv, step_mv) \
            or not 0 < first_mv <= top_mv:
        raise FrontEndError(f"offsets of {first_mv:g} mV and {top_mv:g} mV are not on a grid of {step_mv:g} mV")
    tried = {}

    def kept(index):
        offset_mv = index * step_mv
        lost = lost_at(offset_mv)
        if isinstance(lost, bool) or not isinstance(lost, int) or lost < 0:
            raise FrontEndError(f"the link with {offset_mv:g} mV lost '{lost}' bits")
        tried[offset_mv] = lost
        return lost == 0

    first = round(first_mv / step_mv)
    low, high = (first, round(top_mv / step_mv) + 1) if kept(first) else (0, first)
    while high - low > 1:
        middle = (low + high) // 2
        if kept(middle):
            low = middle
        else:
            high = middle
    return low * step_mv, tried


def tolerated(found):
    """The largest offset kept in both senses, from each sense's largest."""
    missing = [sense for sense in link.SENSES if sense not in found]
    if missing:
        raise FrontEndError(f"the offset search has no result in the {missing[0]} sense")
    for sense in link.SENSES:
        value = found[sense]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            raise FrontEndError(f"the {sense} sense kept '{value}' mV")
    return min(found[sense] for sense in link.SENSES)


def link_figures(figures, window):
    """Delay, worst swing of the PRBS and of the idle cases, energy and the lost bits of every case."""
    prbs = figures["prbs"]
    idle = [figures[case]["swing_mv"] for case in link.CASES if case != "prbs" and "swing_mv" in figures[case]]
    found = {key: prbs.get(key) for key in ("delay_ps", "delay_max_ps", "swing_mv", "energy_fj")}
    found["swing_idle_mv"] = min(idle) if idle else None
    found["lost_bits"] = sum(figures[case]["lost_bits"] for case in link.CASES)
    found["window_ps"] = window["window_ps"]
    return found


def condition_name(condition):
    return condition.replace("@", "_at_")


def run_job(job):
    kind, name, condition, seed, context = job
    plan, table = context["plan"], corners.read(context["limits"])
    corner, temp = link.condition_at(table, condition)
    folder = os.path.join(context["out"], name, kind, condition_name(condition))
    netlist = context["netlists"][name]
    started = time.monotonic()
    try:
        if kind == "offset":
            where = os.path.join(folder, "nominal" if seed is None else f"seed{seed}")
            found = {"offset_mv": offset.run(netlist, corner, temp, seed, where, deck=context["deck"])}
        elif kind == "pin":
            found = pin_figures(netlist, corner, temp, folder, context["deck"], plan["form"])
        else:
            wire = ladder.read_wire(context["wire"], res=corner.res, cap=corner.cap, spacing=plan["spacing"])
            header = link.own_header(corner, temp, folder)
            length = 1000 * plan["segment_mm"]
            if kind == "link":
                figures, window, _ = link.run_link(link.LOW, link.CASES, wire, length, plan["gbps"], corner.vdd,
                                                   header, netlist, folder, lead_bits=link.BENCH_LEAD_BITS)
                found = link_figures(figures, window)
            else:
                found = tolerance(name, seed, plan, wire, length, corner.vdd, header, netlist, folder)
        found["seconds"] = time.monotonic() - started
        return job, found, ""
    except (offset.OffsetError, link.LinkError, ladder.LadderError, measure.MeasureError, stages.StageError,
            FrontEndError) as error:
        return job, {"seconds": time.monotonic() - started}, str(error).splitlines()[0]


def tolerance(name, sense, plan, wire, length, vdd, header, netlist, folder):
    """The largest offset at every front end, in one sense, that keeps every bit."""
    def lost_at(offset_mv):
        started = time.monotonic()
        _, reached, figures, _, _ = link.offset_link(link.LOW, offset_mv / 1000, sense, wire, length, plan["gbps"],
                                                     vdd, header, netlist, os.path.join(folder, f"{offset_mv:g}mV"),
                                                     lead_bits=link.BENCH_LEAD_BITS)
        lost = sum(figures[case]["lost_bits"] for case in link.CASES)
        print(f"  {name} {link.SENSES[sense] * offset_mv:+g} mV at every front end (pins {1e3 * reached:+.3f} mV): "
              f"{lost} lost bits in {time.monotonic() - started:.0f} s", flush=True)
        return lost

    largest, tried = largest_kept(lost_at, plan["offset_mv"], plan["step_mv"], plan["top_mv"])
    return {"tolerated_mv": largest, "lost_bits": tried[plan["offset_mv"]]}


def job_key(job):
    return job[:4]


# Offset runs between two reports of progress
OFFSET_REPORT = 200
done = {"offset": 0}


def report(result):
    (kind, name, condition, seed, _), found, error = result
    what = f"seed {seed}" if kind == "offset" and seed is not None else ("nominal" if kind == "offset" else seed)
    if kind == "offset" and not error:
        done["offset"] += 1
        if done["offset"] % OFFSET_REPORT == 0:
            print(f"  {done['offset']} offset runs done", flush=True)
        return
    print(f"  {name} {kind} {condition}{'' if what is None else ' ' + str(what)}: "
          + (error or ", ".join(f"{key} {value:.4g}" for key, value in found.items() if value is not None)),
          flush=True)


def spreads(results):
    """The offset figures of each setting and condition from its samples and its run without mismatch."""
    groups = {}
    for (kind, name, condition, seed, _), found, error in results:
        if kind != "offset":
            continue
        group = groups.setdefault((name, condition), {"values": [], "errors": [], "seconds": 0.0})
        group["seconds"] += found["seconds"]
        if error:
            group["errors"].append(error)
        elif seed is None:
            group["systematic"] = found["offset_mv"]
        else:
            group["values"].append(found["offset_mv"])
    figures = {}
    for key, group in groups.items():
        row = {"offset_s": group["seconds"]}
        if group["errors"]:
            row["error"] = f"{len(group['errors'])} offset runs gave no figure: {group['errors'][0]}"
        else:
            row.update(offset.spread(group["values"]))
            row["samples"] = len(group["values"])
            row["systematic_mv"] = group.get("systematic")
        figures[key] = row
    return figures


def worst_offset(figures, plan, name):
    """The larger magnitude of mean minus and plus three standard deviations over the offset conditions."""
    found = []
    for condition in plan["offset_conditions"]:
        row = figures.get((name, condition))
        if row is None or "error" in row:
            return None
        found += [abs(row["low_mv"]), abs(row["high_mv"])]
    return max(found)


def conditions_of(plan, table):
    """The corner and temperature of every condition of the plan, each once."""
    found = []
    for condition in plan["link_conditions"] + plan["offset_conditions"] + [plan["tolerance_condition"]]:
        corner, temp = link.condition_at(table, condition)
        if (corner.name, temp) not in found:
            found.append((corner.name, temp))
    return found


def rows_of(plan, settings, table, offsets, results):
    """One row for each setting and condition, with every part that ran there."""
    rows = {}
    for setting in settings:
        for corner, temp in conditions_of(plan, table):
            rows[(setting["name"], corner, temp)] = {"setting": setting["name"], "corner": corner, "temp_c": temp,
                                                     "errors": []}

    def row_at(name, condition):
        corner, temp = link.condition_at(table, condition)
        return rows[(name, corner.name, temp)]

    for (name, condition), found in offsets.items():
        row = row_at(name, condition)
        row.update({key: value for key, value in found.items() if key != "error"})
        if "error" in found:
            row["errors"].append(found["error"])
    senses = {}
    for (kind, name, condition, seed, _), found, error in results:
        if kind == "offset":
            continue
        row = row_at(name, condition)
        row[f"{kind}_s"] = row.get(f"{kind}_s", 0.0) + found["seconds"]
        if error:
            row["errors"].append(f"{kind}{'' if seed is None else ' ' + seed}: {error}")
        elif kind == "tolerance":
            row[f"lost_{seed}_bits"] = found["lost_bits"]
            row[f"tolerated_{seed}_mv"] = found["tolerated_mv"]
            senses.setdefault(name, {})[seed] = found["tolerated_mv"]
        else:
            row.update({key: value for key, value in found.items() if key != "seconds"})
    for name, found in senses.items():
        if len(found) == len(link.SENSES):
            row_at(name, plan["tolerance_condition"])["tolerated_mv"] = tolerated(found)
    return list(rows.values())


def write_table(rows, path, generator):
    names = KEYS + COLUMNS + ("error",)
    lines = []
    for row in rows:
        cells = {"setting": row["setting"], "corner": row["corner"], "temp_c": f"{row['temp_c']:g}",
                 "error": "; ".join(row["errors"]).replace(",", ";")}
        for column in COLUMNS:
            value = row.get(column)
            cells[column] = "" if value is None else f"{value:.6g}"
        lines.append(",".join(cells[name] for name in names))
    csvtable.write(path, generator, names, lines)


def read_table(path=TABLE):
    return csvtable.rows(path, "front-end table", FrontEndError, KEYS + COLUMNS + ("error",),
                         text=("setting", "corner", "error"))[1]


def merged(rows, kept, plan):
    """The rows of this run, with the rows of a read table whose settings this run did not take, in the plan's order."""
    ran = {row["setting"] for row in rows}
    found = list(rows)
    for row in kept:
        if row["setting"] in ran:
            continue
        found.append({**{key: None if value == "" else value for key, value in row.items() if key != "error"},
                      "errors": [row["error"]] if row["error"] else []})
    order = {setting["name"]: k for k, setting in enumerate(plan["setting"])}
    missing = [row["setting"] for row in found if row["setting"] not in order]
    if missing:
        raise FrontEndError(f"the table's setting '{missing[0]}' is not in the plan")
    return sorted(found, key=lambda row: order[row["setting"]])


def run_generator(args, merged_into=None):
    """The table's first line: this run's command and commit, after the kept table's own where it merges."""
    this = "python -m jibeline.study.frontend run" + (" --merge" if args.merge else "") + \
        "".join(f" --only {name}" for name in args.only or []) + \
        (f" on the tree of commit {args.commit}" if args.commit else "")
    if merged_into is None:
        return this
    try:
        with open(merged_into) as handle:
            first = handle.readline().rstrip("\n")
    except OSError:
        raise FrontEndError(f"{merged_into}: the table to merge into is missing") from None
    if not first.startswith("# written by "):
        raise FrontEndError(f"{merged_into}: the first line does not say what wrote the table")
    return f"{first[len('# written by '):]}, then {this[len('python -m jibeline.study.frontend '):]}"


def run_phase(work, jobs, label):
    started = time.monotonic()
    results = runs.run_all(work, run_job, report, jobs, job_key) if work else []
    seconds = time.monotonic() - started
    print(f"  {label}: {len(work)} runs in {seconds:.0f} s", flush=True)
    return results


def run(args):
    plan = read_plan(args.plan)
    table = corners.read(args.limits)
    source = os.path.join(os.path.dirname(args.plan), plan["netlist"])
    if not os.path.isfile(source):
        raise FrontEndError(f"{source}: the study netlist is missing")
    settings = [setting for setting in plan["setting"] if not args.only or setting["name"] in args.only]
    if not settings:
        raise FrontEndError("no setting of the plan was chosen")
    conditions_of(plan, table)
    samples = args.samples or plan["samples"]
    generator = run_generator(args, args.table if args.merge else None)
    kept = read_table(args.table) if args.merge else []

    # Check the reference against the drawn cell
    reference = next(setting for setting in plan["setting"] if setting["name"] == plan["reference"])
    if plan["form"] == "extracted":
        check_clone(plan, reference, source)
        print(f"  setting {reference['name']} is {source} unchanged", flush=True)
    else:
        found = check_same(plan, reference, source, table, os.path.join(args.out, "same"))
        print(f"  setting {reference['name']} is {DRAWN}: outputs within {found['out']:.2g} V, supplies within "
              f"{found['supply']:.2g} A, AC current of A within {found['pin']:.2g} A", flush=True)

    # Write each setting's cell and the deck
    context = {"plan": plan, "limits": args.limits, "out": args.out, "wire": args.wire,
               "deck": os.path.abspath(offset.DECK),
               "netlists": {setting["name"]: write_wrapper(plan, setting, source, os.path.join(args.out,
                                                                                               setting["name"]))
                            for setting in settings}}

    # Run the offsets and pins of every setting
    work = []
    for setting in settings:
        for condition in plan["offset_conditions"]:
            seeds = [None] + list(range(1, samples + 1))
            work += [("offset", setting["name"], condition, seed, context) for seed in seeds]
        work += [("pin", setting["name"], condition, None, context) for condition in plan["link_conditions"]]
    results = run_phase(work, args.jobs, "offsets and pins")
    offsets = spreads(results)
    for setting in settings:
        for condition in plan["offset_conditions"]:
            row = offsets[(setting["name"], condition)]
            text = row.get("error") or (f"mean {row['mean_mv']:.3f} mV, sigma {row['sigma_mv']:.3f} mV, "
                                        f"mean - 3 sigma {row['low_mv']:.2f} mV, "
                                        f"mean + 3 sigma {row['high_mv']:.2f} mV, "
                                        f"without mismatch {row['systematic_mv']:.3f} mV")
            print(f"  {setting['name']} {condition}: {text}", flush=True)
    write_table(merged(rows_of(plan, settings, table, offsets, results), kept, plan), args.table, generator)

    # Run the links of the reference and of the settings near the limit
    linked = [setting for setting in settings if not args.no_link and (
        setting["name"] == plan["reference"]
        or (worst_offset(offsets, plan, setting["name"]) or math.inf) <= plan["link_within_mv"])]
    print(f"  links of {', '.join(setting['name'] for setting in linked) or 'no setting'}", flush=True)
    work = [("tolerance", setting["name"], plan["tolerance_condition"], sense, context)
            for setting in linked for sense in link.SENSES]
    work += [("link", setting["name"], condition, None, context)
             for setting in linked for condition in plan["link_conditions"]]
    results += run_phase(work, args.jobs, "links and offset searches")
    rows = rows_of(plan, settings, table, offsets, results)
    write_table(merged(rows, kept, plan), args.table, generator)
    if any(row["errors"] for row in rows):
        raise FrontEndError("a run gave no figures; the table keeps its reason")


def sizes_text(plan, setting):
    values = sizes(plan, setting)
    return (f"{length_um(values['wan'], 'wan'):g}/{length_um(values['lan'], 'lan'):g}, "
            f"{length_um(values['wap'], 'wap'):g}/{length_um(values['lap'], 'lap'):g}")


def title(corner, temp):
    return TITLES.get((corner, temp), f"{corner} {temp:g} C")


def kept_text(row, key, plan):
    value = row.get(key, "")
    if value == "":
        return ""
    if value >= plan["top_mv"]:
        return f">= {value:g}"
    return f"< {plan['step_mv']:g}" if value == 0 else f"{value:g}"


def document_text(plan, rows, commit, seconds, source=TABLE):
    """The trade tables of the document Study from the study's table."""
    described = {setting["name"]: setting for setting in plan["setting"]}
    for row in rows:
        if row["setting"] not in described:
            raise FrontEndError(f"the table's setting '{row['setting']}' is not in the plan")
    names = [name for name in described if any(row["setting"] == name for row in rows)]
    by_key = {(row["setting"], row["corner"], row["temp_c"]): row for row in rows}
    table = corners.read()

    def at(name, condition):
        corner, temp = link.condition_at(table, condition)
        return by_key.get((name, corner.name, temp), {})

    out = [f".. Generated by python -m jibeline.study.frontend table from {source}; do not edit.", ""]
    target = TARGETS[plan["form"]]
    heads = ["Setting", "Input pairs NMOS, PMOS (W/L, um)", "Gate area"]
    for condition in plan["offset_conditions"]:
        corner, temp = link.condition_at(table, condition)
        where = title(corner.name, temp)
        heads += [f"sigma, {where} (mV)", f"mean -/+ 3 sigma, {where} (mV)", f"without mismatch, {where} (mV)"]
    lines = []
    for name in names:
        cells = [described[name].get("about", name), sizes_text(plan, described[name]),
                 f"{gate_area(plan, described[name]):.2f}"]
        for condition in plan["offset_conditions"]:
            row = at(name, condition)
            cells += [fmt(row.get("sigma_mv", ""), 2),
                      f"{fmt(row.get('low_mv', ''), 2)} / {fmt(row.get('high_mv', ''), 2)}",
                      fmt(row.get("systematic_mv", ""), 2)]
        lines.append(cells)
    out += list_table(f"Front-end offset of jl_rep_low_1 on {FORMS[plan['form']]} over {plan['samples']} mismatch samples "
                      f"(seeds 1 to {plan['samples']}), {target} on the tree of commit {commit}", heads, lines)

    heads = ["Setting", "Condition", "C_in of A, crossing / held (fF)", "front-end current (uA)", "gain",
             "mean delay (ps)", "slowest edge (ps)", "worst swing, PRBS / idle (mV)", "energy (fJ)", "lost bits"]
    lines = []
    for name in names:
        for condition in plan["link_conditions"]:
            row = at(name, condition)
            corner, temp = link.condition_at(table, condition)
            lines.append([described[name].get("about", name), title(corner.name, temp),
                          f"{fmt(row.get('cin_cross_ff', ''))} / {fmt(row.get('cin_held_ff', ''))}",
                          fmt(row.get("current_ua", ""), 1), fmt(row.get("gain", ""), 1),
                          fmt(row.get("delay_ps", "")), fmt(row.get("delay_max_ps", "")),
                          f"{fmt(row.get('swing_mv', ''), 1)} / {fmt(row.get('swing_idle_mv', ''), 1)}",
                          fmt(row.get("energy_fj", "")), fmt(row.get("lost_bits", ""))])
    out += list_table(f"Pins and link of jl_rep_low_1 on {FORMS[plan['form']]}, {plan['segment_mm']:g} mm at "
                      f"{plan['gbps']:g} Gb/s, {target} on the tree of commit {commit}", heads, lines)

    corner, temp = link.condition_at(table, plan["tolerance_condition"])
    where = title(corner.name, temp)
    heads = ["Setting", f"lost bits with {plan['offset_mv']:g} mV, + / -", "largest kept, + (mV)",
             "largest kept, - (mV)", "largest kept, both senses (mV)"]
    lines = []
    for name in names:
        row = at(name, plan["tolerance_condition"])
        if row.get("lost_pos_bits", "") == "" and row.get("lost_neg_bits", "") == "":
            continue
        lines.append([described[name].get("about", name),
                      f"{fmt(row.get('lost_pos_bits', ''))} / {fmt(row.get('lost_neg_bits', ''))}",
                      kept_text(row, "tolerated_pos_mv", plan), kept_text(row, "tolerated_neg_mv", plan),
                      kept_text(row, "tolerated_mv", plan)])
    out += list_table(f"Offset at every front end of the link at {where} in steps of {plan['step_mv']:g} mV up to "
                      f"{plan['top_mv']:g} mV, {target} on the tree of commit {commit}", heads, lines)

    failed = [row for row in rows if row["error"]]
    for row in failed:
        out.append(f"* {row['setting']} at {title(row['corner'], row['temp_c'])} was not measured: {row['error']}")
    if failed:
        out.append("")
    out.append("The runs took " + ", ".join(f"{seconds[part]:.0f} s ({part})" for part in PARTS) + " of run time.")
    return "\n".join(out)


def document(args):
    plan = read_plan(args.plan)
    rows = read_table(args.table)
    seconds = {part: sum(row[f"{part}_s"] for row in rows if row[f"{part}_s"] != "") for part in PARTS}
    runs.write_document(args.out, document_text(plan, rows, args.commit, seconds, args.table))


def options(go):
    go.add_argument("--samples", type=int, help="mismatch samples in place of the plan's")
    go.add_argument("--no-link", action="store_true", help="run the offsets and pins only")
    go.add_argument("--commit", help="the commit of the tree that runs, for the table's first line")
    go.add_argument("--merge", action="store_true",
                    help="keep the table's rows of the settings that this run does not take, and replace the others")


def main(argv=None):
    return runs.command(argv, "the front-end trade of jl_rep_low_1",
                        {"plan": PLAN, "out": OUT, "table": TABLE, "document": DOCUMENT}, run, document,
                        (FrontEndError, offset.OffsetError, stages.StageError, ladder.LadderError,
                         measure.MeasureError, corners.CornerError, characterise.CharacteriseError, link.LinkError),
                        options)


if __name__ == "__main__":
    sys.exit(main())
