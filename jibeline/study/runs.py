"""Runs of a study plan"""
import argparse
import multiprocessing
import os
import sys

from .. import corners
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


def command(argv, description, defaults, run, document, errors):
    """The study's run and table commands; an error of the study ends it with status 1."""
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
