"""Sizing study"""
import argparse
import multiprocessing
import os
import re
import sys
import time
import zlib

from .. import characterise, corners, csvtable, measure, tomlfile
from ..bench import ladder, link, linkmeasure
from . import stages

PLAN = "study/sizing.toml"
TABLE = "doc/study/sizing_sweep.csv"
STAGES = "doc/study/sizing_stages.csv"
STAGE_KEYS = ("bench", "setting", "corner", "temp_c", "point", "figure", "value")
KEYS = ("sweep", "variant", "setting", "corner", "temp_c", "spacing", "segment_um", "gbps", "case")
# Figures of each run, with its lost bits counted at the median latency
COLUMNS = ("energy_fj", "energy_wire_fj", "energy_cells_fj", "energy_static_fj", "delay_ps", "delay_max_ps",
           "swing_mv", "lost_edges", "lost_bits")
# The columns of a table written before lost edges were counted
BEFORE_EDGES = tuple(name for name in COLUMNS if name != "lost_edges")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class SizingError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix, as the plan writes sizes."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", str(text).strip().lower())
    if match is None:
        raise SizingError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def read_plan(path=PLAN):
    plan = tomlfile.read(path, SizingError, "the study plan is missing")
    for key in ("netlists", "conditions", "grid", "variant", "sweep"):
        if key not in plan:
            raise SizingError(f"{path}: no {key}")

    # Check every sweep against its variant and grid
    for sweep in plan["sweep"]:
        for key in ("name", "variant", "grid", "settings"):
            if key not in sweep:
                raise SizingError(f"{path}: a sweep has no {key}")
        if sweep["variant"] not in plan["variant"] or "nominal" not in plan["variant"][sweep["variant"]]:
            raise SizingError(f"{path}: sweep {sweep['name']} names the unknown variant '{sweep['variant']}'")
        if sweep["grid"] not in plan["grid"]:
            raise SizingError(f"{path}: sweep {sweep['name']} names the unknown grid '{sweep['grid']}'")
        nominal = plan["variant"][sweep["variant"]]["nominal"]
        for setting in sweep["settings"]:
            for name, size in setting.items():
                if name not in nominal:
                    raise SizingError(f"{path}: sweep {sweep['name']} sets '{name}', which "
                                      f"{sweep['variant']} does not have")
                value(size)
    names = [sweep["name"] for sweep in plan["sweep"]]
    if len(set(names)) != len(names):
        raise SizingError(f"{path}: two sweeps share a name")
    return plan


def params(nominal, setting):
    merged = dict(nominal, **setting)
    return " ".join(f"{name}={merged[name]}" for name in sorted(merged))


def label(setting):
    return " ".join(f"{name}={setting[name]}" for name in sorted(setting)) or "nominal"


def condition(text, table):
    try:
        return link.condition_at(table, text)
    except link.LinkError as error:
        raise SizingError(str(error)) from None


def points(plan, table, only=None, at=None):
    """Every run of the plan, as tuples for the pool; at keeps only one (spacing, segment_mm, gbps) point."""
    found = []
    for sweep in plan["sweep"]:
        if only and sweep["name"] not in only:
            continue
        grid = plan["grid"][sweep["grid"]]
        variant = plan["variant"][sweep["variant"]]
        cases = sweep.get("cases", grid["cases"])
        for case in cases:
            if case not in link.CASES:
                raise SizingError(f"sweep {sweep['name']} names the unknown case '{case}'")
        for setting in sweep["settings"]:
            for text in grid.get("conditions", plan["conditions"]):
                corner, temp = condition(text, table)
                for spacing in grid["spacing"]:
                    for length_mm in grid["segment_mm"]:
                        for gbps in grid["gbps"]:
                            if at is not None and (spacing, float(length_mm), float(gbps)) != at:
                                continue
                            for case in cases:
                                found.append((sweep["name"], sweep["variant"], variant["cell"],
                                              params(variant["nominal"], setting), label(setting),
                                              corner, temp, spacing, 1000 * length_mm, gbps, case))
    return found


def point_at(text):
    """A point of the grids as 'SPACING:SEG_MM:GBPS'."""
    spacing, _, rest = text.partition(":")
    length, _, gbps = rest.partition(":")
    try:
        return spacing, float(length), float(gbps)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}': expected SPACING:SEG_MM:GBPS, such as min:2:0.5") from None


def netlist(plan, folder, out):
    path = os.path.join(out, "cells.spice")
    os.makedirs(out, exist_ok=True)
    with open(path, "w") as handle:
        for name in plan["netlists"]:
            source = os.path.join(folder, name)
            if not os.path.isfile(source):
                raise SizingError(f"{source}: a study netlist is missing")
            with open(source) as text:
                handle.write(text.read() + "\n")
    return os.path.abspath(path)


def run_point(job):
    point, wire_path, cells, out = job
    sweep, variant, cell, sizes, setting, corner, temp, spacing, length_um, gbps, case = point
    folder = os.path.join(out, f"{sweep}_{zlib.crc32(setting.encode()):08x}_{corner.name}_{temp:g}C_"
                               f"{spacing}_{length_um:g}um_{gbps:g}g_{case}")
    try:
        wire = ladder.read_wire(wire_path, res=corner.res, cap=corner.cap, spacing=spacing)
        header = link.own_header(corner, temp, folder)
        study_link = link.Link(variant, cell, True, params=sizes, options=stages.OPTIONS)
        figures, sampling, seconds = link.run_case(study_link, case, wire, length_um, gbps, corner.vdd, header,
                                                   cells, folder)

        # Sample each case on its own, as the study's table was made, without the bench's window search
        figures["lost_bits"] = linkmeasure.lost_bits(sampling.time, sampling.far, sampling.bits, sampling.first_bit,
                                                     1e-9 / gbps, sampling.latency)
        return point, figures, seconds, ""
    except (link.LinkError, ladder.LadderError, measure.MeasureError) as error:
        # A link too slow to measure is a result of the study, kept with its reason
        return point, {}, 0.0, str(error).splitlines()[0]


def sweep(args):
    plan = read_plan(args.plan)
    table = corners.read(args.limits)
    cells = netlist(plan, os.path.dirname(args.plan), args.out)
    found = points(plan, table, args.only, args.at)
    if args.retry:
        broken = {tuple(row["raw"][name] for name in KEYS) for row in read_table(args.table) if "ngspice" in row["error"]}
        found = [point for point in found if row_key(point) in broken]
        print(f"sizing study: {len(found)} runs that ngspice did not finish, again", flush=True)
    if not found:
        raise SizingError("the plan gives no run")
    print(f"sizing study: {len(found)} runs on {args.jobs} workers", flush=True)
    # Start the long runs of the share cells first, so no worker idles at the end
    found.sort(key=lambda point: not point[0].startswith("share"))
    jobs = [(point, args.wire, cells, args.out) for point in found]
    rows = []
    started = time.monotonic()
    with multiprocessing.Pool(max(1, min(args.jobs, len(jobs)))) as pool:
        for done, (point, figures, seconds, error) in enumerate(pool.imap_unordered(run_point, jobs), 1):
            sweep_name, _, _, _, setting, corner, temp, spacing, length_um, gbps, case = point
            text = error or ", ".join(f"{key} {number:.4g}" for key, number in figures.items())
            print(f"  [{done}/{len(jobs)}] {sweep_name} {setting} {corner.name} {temp:g} C {spacing} "
                  f"{length_um:g} um {gbps:g} Gb/s {case} in {seconds:.1f} s: {text}", flush=True)
            rows.append((point, figures, error))
    print(f"swept {len(jobs)} runs in {time.monotonic() - started:.0f} s", flush=True)
    write_table(rows, args.table, merge=bool(args.only or args.retry))

    # A run that ngspice did not finish is no result of the study
    broken = [error for _, _, error in rows if "ngspice" in error]
    if broken:
        raise SizingError(f"{len(broken)} runs did not finish in ngspice, the first: {broken[0]}")


def row_key(point):
    sweep_name, variant, _, _, setting, corner, temp, spacing, length_um, gbps, case = point
    return (sweep_name, variant, setting, corner.name, f"{temp:g}", spacing, f"{length_um:g}", f"{gbps:g}", case)


def write_table(rows, path, merge=False):
    lines = {}
    if merge and os.path.exists(path):
        for row in read_table(path):
            if "lost_edges" not in row["raw"]:
                raise SizingError(f"{path} was written before lost edges were counted, so no row can join it")
            key = tuple(row["raw"][name] for name in KEYS)
            lines[key] = row["line"]
    for point, figures, error in rows:
        key = row_key(point)
        numbers = [f"{figures[name]:.6g}" if name in figures else "" for name in COLUMNS]
        lines[key] = ",".join(list(key) + numbers + [error.replace(",", ";")])
    csvtable.write(path, "python -m jibeline.study.sizing sweep", KEYS + COLUMNS + ("error",),
                   [lines[key] for key in sorted(lines)])


def read_table(path):
    header, lines = csvtable.read(path, "sizing table", SizingError)
    header = tuple(header)
    if header not in (KEYS + COLUMNS + ("error",), KEYS + BEFORE_EDGES + ("error",)):
        raise SizingError(f"{path}: the header is not the sizing table's")
    rows = []
    for number, line in enumerate(lines, 2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise SizingError(f"{path}: row {number} has {len(fields)} fields where the header has {len(header)}")
        raw = dict(zip(header, fields))
        row = dict(raw, raw=raw, line=line)
        try:
            for key in ("temp_c", "segment_um", "gbps"):
                row[key] = float(raw[key])
            for key in COLUMNS:
                row[key] = float(raw[key]) if raw.get(key) else None
        except ValueError:
            raise SizingError(f"{path}: row {number} holds a field that is not a number") from None
        if not raw["error"] and row["lost_bits"] is None:
            raise SizingError(f"{path}: row {number} has neither lost bits nor an error")
        rows.append(row)
    return rows


# Each front end's amplifier and the cell's sizes of it, by the amplifier's own names
AMPLIFIERS = {
    "low": ("jls_amp", {"wan": "wn", "wap": "wp", "watn": "wtn", "watp": "wtp", "la": "l", "lat": "lt"}),
    "half_p": ("jls_pamp", {"wpn": "wn", "wpp": "wp", "wpt": "wt", "lpt": "lt"}),
}


def stage_jobs(plan, table, wire_path, cells, out):
    """Front end over common mode, operating points and share timing, as jobs for the pool."""
    found = []
    benches = plan.get("stages")
    if not benches:
        raise SizingError("the plan has no [stages] table")
    conditions = [condition(text, table) for text in plan["conditions"]]
    low = plan["variant"]["low"]
    for variant, settings in (("low", benches["front_end_settings"]), ("half_p", benches["front_end_pmos_settings"])):
        amplifier, names = AMPLIFIERS[variant]
        for setting in settings:
            merged = dict(plan["variant"][variant]["nominal"], **setting)
            amp = " ".join([amplifier] + [f"{name}={merged[key]}" for key, name in names.items() if key in merged])
            sizes = {"amp": amp, "inverter": f"wn={merged['wrn']} wp={merged['wrp']}"}
            for corner, temp in conditions:
                for common_mode in benches["common_mode_v"]:
                    found.append(("front_end", f"{amplifier} {label(setting)}", corner, temp, f"{common_mode:g}",
                                  sizes, None))
    temperatures = [condition(text, table) for text in benches["operating_conditions"]]
    for variant in benches["operating_variants"]:
        entry = plan["variant"][variant]
        instance = f"{entry['cell']} {params(entry['nominal'], {})}"
        for corner, temp in conditions + temperatures:
            found.append(("operating", variant, corner, temp, variant, instance, None))
    share = plan["variant"]["share"]
    load = f"{low['cell']} {params(low['nominal'], {})}"
    for variant, setting in [(item["variant"], item["setting"]) for item in benches["share_settings"]]:
        entry = plan["variant"][variant]
        instance = f"{entry['cell']} {params(entry['nominal'], setting)}"
        for corner, temp in conditions:
            for length_mm in benches["share_segment_mm"]:
                found.append(("share_timing", f"{variant} {label(setting)}", corner, temp, f"{length_mm:g} mm",
                              instance, load))
    for variant, setting in [(item["variant"], item["setting"]) for item in benches["share_settings"]]:
        merged = dict(plan["variant"][variant]["nominal"], **setting)
        for corner, temp in conditions:
            found.append(("share_gate", f"{variant} {label(setting)}", corner, temp,
                          f"{benches['share_level_v']:g} V", variant, f"{value(merged['wsh']) * 1e6:g}"))
    return [(job, wire_path, cells, out, benches) for job in found]


def run_stage(work):
    job, wire_path, cells, out, benches = work
    bench, setting, corner, temp, point, instance, load = job
    folder = os.path.join(out, f"{bench}_{zlib.crc32((setting + point).encode()):08x}_{corner.name}_{temp:g}C")
    header = link.own_header(corner, temp, folder)
    if bench == "front_end":
        figures = stages.front_end(header, cells, instance, corner.vdd, float(point), folder)
    elif bench == "operating":
        wire = ladder.read_wire(wire_path, corner.res, corner.cap)
        figures = stages.operating(header, cells, setting, instance, wire, 1000 * benches["operating_segment_mm"],
                                   corner.vdd, folder)
    elif bench == "share_gate":
        figures = stages.gate_energy(header, instance, float(load), corner.vdd, float(point.split()[0]), folder)
    else:
        wire = ladder.read_wire(wire_path, corner.res, corner.cap)
        length_um = 1000 * float(point.split()[0])
        figures = stages.share_timing(header, cells, instance, load, wire, length_um, benches["share_gbps"],
                                      corner.vdd, folder)
    return job, figures


def run_stages(args):
    plan = read_plan(args.plan)
    table = corners.read(args.limits)
    cells = netlist(plan, os.path.dirname(args.plan), args.out)
    jobs = stage_jobs(plan, table, args.wire, cells, args.out)
    print(f"stage benches: {len(jobs)} runs on {args.jobs} workers", flush=True)
    rows = []
    with multiprocessing.Pool(max(1, min(args.jobs, len(jobs)))) as pool:
        for done, (job, figures) in enumerate(pool.imap_unordered(run_stage, jobs), 1):
            bench, setting, corner, temp, point = job[:5]
            print(f"  [{done}/{len(jobs)}] {bench} {setting} {corner.name} {temp:g} C {point}: " +
                  ", ".join(f"{key} {number:.4g}" for key, number in figures.items() if number is not None),
                  flush=True)
            for key, number in figures.items():
                rows.append((bench, setting, corner.name, f"{temp:g}", point, key,
                             "" if number is None else f"{number:.6g}"))
    csvtable.write(args.table, "python -m jibeline.study.sizing stages", STAGE_KEYS,
                   [",".join(row) for row in sorted(rows)])


def read_stages(path):
    header, lines = csvtable.read(path, "stage table", SizingError)
    if tuple(header) != STAGE_KEYS:
        raise SizingError(f"{path}: the header is not the stage table's")
    found = {}
    for number, line in enumerate(lines, 2):
        fields = line.split(",")
        if len(fields) != len(STAGE_KEYS):
            raise SizingError(f"{path}: row {number} has {len(fields)} fields where the header has {len(STAGE_KEYS)}")
        bench, setting, corner, temp, point, figure, text = fields
        try:
            number_value = float(text) if text else None
            key = (bench, setting, corner, float(temp), point, figure)
        except ValueError:
            raise SizingError(f"{path}: row {number} holds a field that is not a number") from None
        if key in found:
            raise SizingError(f"{path}: row {number} repeats {bench} {setting} {corner} {temp} {point} {figure}")
        found[key] = number_value
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="the sizing study of the low-swing repeaters")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("sweep", help="run the plan's sweeps on the link bench")
    run.add_argument("--plan", default=PLAN)
    run.add_argument("--wire", default=link.WIRE)
    run.add_argument("--limits", default=corners.LIMITS)
    run.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    run.add_argument("--only", action="append", help="run only this sweep and keep the table's other rows")
    run.add_argument("--retry", action="store_true", help="run again only the table's rows that ngspice did not finish")
    run.add_argument("--at", type=point_at, help="run only the point SPACING:SEG_MM:GBPS, such as min:2:0.5")
    run.add_argument("--out", default="build/sizing")
    run.add_argument("--table", default=TABLE)
    bench = commands.add_parser("stages", help="run the front-end, operating-point and share-timing benches")
    bench.add_argument("--plan", default=PLAN)
    bench.add_argument("--wire", default=link.WIRE)
    bench.add_argument("--limits", default=corners.LIMITS)
    bench.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    bench.add_argument("--out", default="build/sizing/stages")
    bench.add_argument("--table", default=STAGES)
    args = parser.parse_args(argv)
    try:
        if args.command == "sweep":
            sweep(args)
        else:
            run_stages(args)
    except (SizingError, stages.StageError, ladder.LadderError, measure.MeasureError, corners.CornerError,
            characterise.CharacteriseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
