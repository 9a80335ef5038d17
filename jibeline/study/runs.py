"""Runs of a study plan"""
import argparse
import multiprocessing
import os
import sys
import time

from .. import corners, tomlfile
from ..bench import link


def params(setting):
    """A setting's instance parameters as ngspice takes them."""
    return " ".join(f"{key}={value}" for key, value in setting.get("params", {}).items())


def run_all(work, run_job, report, jobs, key):
    """Every job on a pool of workers, reported as each ends, in the order of work."""
    results = []
    with multiprocessing.Pool(max(1, min(jobs, len(work)))) as pool:
        for result in pool.imap_unordered(run_job, work):
            report(result)
            results.append(result)
    order = {key(job): k for k, job in enumerate(work)}
    results.sort(key=lambda result: order[key(result[0])])
    return results


def command(argv, description, defaults, run, document, errors, options=None):
    """The study's run and table commands; an error of the study ends it with status 1.

    options, where given, adds a study's own arguments to its run command.
    """
    parser = argparse.ArgumentParser(description=description)
    commands = parser.add_subparsers(dest="command", required=True)
    go = commands.add_parser("run", help="run the plan's settings at its conditions")
    go.add_argument("--plan", default=defaults["plan"])
    go.add_argument("--wire", default=link.WIRE)
    go.add_argument("--limits", default=corners.LIMITS)
    go.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    go.add_argument("--only", action="append", help="run only this setting")
    go.add_argument("--out", default=defaults["out"])
    go.add_argument("--table", default=defaults["table"])
    if options:
        options(go)
    doc = commands.add_parser("table", help="write the document Study's tables from the study's table")
    doc.add_argument("--plan", default=defaults["plan"])
    doc.add_argument("--table", default=defaults["table"])
    doc.add_argument("--commit", required=True, help="the commit at which the table was run")
    doc.add_argument("--out", default=defaults["document"])
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            run(args)
        else:
            document(args)
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def read_plan(path, error, keys, reserved):
    """A study plan with the given keys, settings of names of their own, and points of [segment_mm, gbps]."""
    plan = tomlfile.read(path, error, "the plan is missing")
    for key in keys:
        if key not in plan:
            raise error(f"{path}: the plan has no '{key}'")
    names = [setting.get("name") for setting in plan["setting"]]
    if None in names or len(set(names)) != len(names) or reserved in names:
        raise error(f"{path}: every [[setting]] needs a name of its own, other than '{reserved}'")
    for point in plan.get("points", []):
        if len(point) != 2 or not all(isinstance(value, (int, float)) and value > 0 for value in point):
            raise error(f"{path}: a point is [segment_mm, gbps], not {point}")
    for setting in plan["setting"]:
        for point in setting.get("points", plan.get("points", [])):
            if point not in plan["points"]:
                raise error(f"{path}: setting '{setting['name']}' runs {point}, which is not a point of the plan")
    return plan


def run_plan(args, plan, jobs, run_job, report, key, write, error):
    """Every job of the plan on its study netlist, written by write; a run without figures fails after it."""
    table = corners.read(args.limits)
    source = os.path.join(os.path.dirname(args.plan), plan["netlist"])
    if not os.path.isfile(source):
        raise error(f"{source}: the study netlist is missing")
    work = jobs(plan, table, os.path.abspath(source), args.wire, args.out, args.only)
    started = time.monotonic()
    results = run_all(work, run_job, report, args.jobs, key)
    write(results)
    print(f"  {len(work)} runs in {time.monotonic() - started:.0f} s", flush=True)
    if any(failed for _, _, failed in results):
        raise error("a run gave no figures; the table keeps its reason")


def write_document(path, text):
    with open(path, "w") as handle:
        handle.write(text + "\n")
    print(f"  wrote {path}")


def document(args, read_plan, read_table, text_of):
    """The document's tables from the study's table, with the run time of its rows."""
    rows = read_table(args.table)
    seconds = sum(row["seconds"] for row in rows if row["seconds"] != "")
    write_document(args.out, text_of(read_plan(args.plan), rows, args.commit, seconds))


# Names of the study's conditions in its tables
CONDITION_TITLES = {("typ_1p20V_25C", 25.0): "tt 25 C", ("slow_1p08V_125C", 125.0): "ss 125 C",
                    ("slow_1p08V_125C", -40.0): "ss -40 C"}


def title(corner, temp):
    return CONDITION_TITLES.get((corner, temp), f"{corner} {temp:g} C")


def distinct(rows, keys):
    """The values of keys in the rows, each once, in the order of the rows."""
    found = []
    for row in rows:
        value = tuple(row[key] for key in keys)
        if value not in found:
            found.append(value)
    return found


def fmt(value, digits=0):
    return "" if value == "" or value is None else f"{value:.{digits}f}"


def list_table(caption, heads, lines):
    out = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for cells in [heads] + lines:
        out.append("   * - " + cells[0])
        out += [f"     - {cell}" for cell in cells[1:]]
    return out + [""]
