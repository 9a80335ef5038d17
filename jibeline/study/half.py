"""Bias-set drop study of jl_rep_half_1 and jl_bias_1"""
import os
import sys
import time
import zlib

from .. import characterise, corners, csvtable, measure
from ..bench import ladder, link, linkmeasure
from . import runs, stages
from .runs import fmt, list_table, title

PLAN = "study/half.toml"
TABLE = "doc/study/half.csv"
DOCUMENT = "doc/study/half.rst"
CELL = "jl_rep_half_cell"
BIAS = "jl_bias_cell"
BASELINE = "baseline"
KEYS = ("setting", "corner", "temp_c", "segment_um", "gbps")
COLUMNS = ("energy_fj", "energy_wire_fj", "energy_cells_fj", "energy_static_fj", "energy_bias_fj", "delay_ps",
           "delay_max_ps", "swing_mv", "lost_edges", "lost_bits", "window_ps", "high_v", "low_v", "vbn_v", "bias_ua",
           "settle_ns", "vbn_end_v", "seconds")


class HalfError(Exception):
    pass


def read_plan(path=PLAN):
    return runs.read_plan(path, HalfError, ("netlist", "conditions", "points", "setting"), BASELINE)


def bias_instance(setting):
    return f"{BIAS} {runs.params({'params': setting.get('bias', {})})}".strip()


def link_of(setting):
    return link.Link("half", CELL, True, params=runs.params(setting), options=stages.OPTIONS,
                     bias=bias_instance(setting))


def bias_figures(traces):
    """VBN and the bias cell's current in uA, from the DC state at the start of the run."""
    return {"vbn_v": traces["v(vbn)"][0], "bias_ua": -1e6 * traces["i(vvddbias)"][0]}


# Power-up: the supply's ramp, the run's length and how close VBN must come to its end value
RAMP_NS = 10
POWER_UP_NS = 3000
SETTLED_MV = 5
LOADS = 5


def settling_time(time_axis, values, start, bound):
    """The time after start from which values stay within bound of their last value.

    A value that still moves in the last tenth of the run has not shown that it settled.
    """
    final = values[-1]
    last = None
    for at, value in zip(time_axis, values):
        if at >= start and abs(value - final) > bound:
            last = at
    if last is None:
        return 0.0
    if last > start + 0.9 * (time_axis[-1] - start):
        raise HalfError("the value still moves in the last tenth of the run")
    return last - start


def power_up(header, cells, setting, vdd, folder):
    """VBN's settling after the supply ramps up, with the drops of LOADS half cells on it."""
    lines = ["* power-up of the bias cell", f'.include "{header}"', f'.include "{cells}"',
             f"vvdd VDD 0 pwl(0 0 {RAMP_NS}n {vdd:g})", "vvss VSS 0 0",
             f"xbias VBN VDD VSS {bias_instance(setting)}"]
    # Half cells with their inputs held apart, each line's drop gate on VBN
    for index in range(LOADS):
        lines += [f"ra{index} VDD A{index} 10k", f"rb{index} A_N{index} VSS 10k",
                  f"x{index} A{index} A_N{index} Z{index} ZN{index} VBN VDD VSS {CELL} {runs.params(setting)}"]
    data = os.path.join(folder, "power_up.txt")
    lines += [f".option {stages.OPTIONS}", ".control", "set num_threads=1", "set wr_singlescale",
              f"tran 1n {POWER_UP_NS}n", "wrdata power_up.txt v(vbn)", f"echo {stages.DONE}", "quit", ".endc",
              ".end"]
    if os.path.exists(data):
        os.remove(data)
    stages.run(lines, folder, "power_up")
    time_axis, traces = measure.read_wrdata(data, ("v(vbn)",))
    measure.require_span(data, time_axis, POWER_UP_NS * 1e-9)
    return {"settle_ns": 1e9 * settling_time(time_axis, traces["v(vbn)"], RAMP_NS * 1e-9, SETTLED_MV / 1000),
            "vbn_end_v": traces["v(vbn)"][-1]}


def run_job(job):
    name, setting, cells, corner, temp, point, wire_path, out = job
    length_um, gbps = 1000 * point[0], point[1]
    key = f"{runs.params(setting)} {bias_instance(setting)}".encode()
    folder = os.path.join(out, f"{name}_{zlib.crc32(key):08x}_{corner.name}_{temp:g}C_{length_um:g}um_{gbps:g}g")
    started = time.monotonic()
    try:
        wire = ladder.read_wire(wire_path, res=corner.res, cap=corner.cap, spacing="min")
        header = link.own_header(corner, temp, folder)
        if name == BASELINE:
            chosen = link.BASELINE
            found, sampling, _ = link.run_case(chosen, "prbs", wire, length_um, gbps, corner.vdd, header,
                                               link.write_netlist([chosen], folder), folder)
            found["lost_bits"] = linkmeasure.lost_bits(sampling.time, sampling.far, sampling.bits, sampling.first_bit,
                                                       1e-9 / gbps, sampling.latency)
        else:
            chosen = link_of(setting)
            figures, window, _ = link.run_link(chosen, link.CASES, wire, length_um, gbps, corner.vdd, header, cells,
                                               folder)
            found = dict(figures["prbs"])
            found["lost_bits"] = max(figures[case]["lost_bits"] for case in link.CASES)
            found["window_ps"] = window["window_ps"]
        data = os.path.join(folder, f"{chosen.name}_prbs_{round(length_um)}um_{gbps:g}g.txt")
        time_axis, traces = measure.read_wrdata(data, link.saved(chosen))
        found.update(link.static_levels(traces))
        if name != BASELINE:
            found.update(bias_figures(traces))
            found.update(power_up(header, cells, setting, corner.vdd, folder))
        found["seconds"] = time.monotonic() - started
        return job, found, ""
    except (link.LinkError, ladder.LadderError, measure.MeasureError, stages.StageError) as error:
        return job, {}, str(error).splitlines()[0]


def job_key(job):
    name, _, _, corner, temp, point = job[:6]
    return name, corner.name, temp, tuple(point)


def jobs(plan, table, cells, wire_path, out, only=None):
    found = []
    chosen = [setting for setting in plan["setting"] if not only or setting["name"] in only]
    if not chosen:
        raise HalfError("no setting of the plan was chosen")
    for point in plan["points"]:
        for text in plan["conditions"]:
            corner, temp = link.condition_at(table, text)
            found.append((BASELINE, {}, cells, corner, temp, point, wire_path, out))
            for setting in chosen:
                if point in setting.get("points", plan["points"]):
                    found.append((setting["name"], setting, cells, corner, temp, point, wire_path, out))
    return found


def write_table(results, path, generator):
    names = KEYS + COLUMNS + ("error",)
    lines = []
    for (name, _, _, corner, temp, point, *_), figures, error in results:
        row = {"setting": name, "corner": corner.name, "temp_c": f"{temp:g}", "segment_um": f"{1000 * point[0]:g}",
               "gbps": f"{point[1]:g}", "error": error.replace(",", ";")}
        for column in COLUMNS:
            value = figures.get(column)
            row[column] = "" if value is None else f"{value:.6g}"
        lines.append(",".join(row[column] for column in names))
    csvtable.write(path, generator, names, lines)


def read_table(path=TABLE):
    return csvtable.rows(path, "half table", HalfError, KEYS + COLUMNS + ("error",),
                         text=("setting", "corner", "error"))[1]


def ratios(row, baseline):
    """Energy without the bias cell's, and delay, over the baseline link's."""
    for figure in ("energy_fj", "delay_ps"):
        if row.get(figure, "") == "" or baseline.get(figure, "") in ("", 0):
            raise HalfError(f"no {figure} to set against the baseline")
    return row["energy_fj"] / baseline["energy_fj"], row["delay_ps"] / baseline["delay_ps"]


def document_text(plan, rows, commit, seconds):
    described = {setting["name"]: setting.get("about", setting["name"]) for setting in plan["setting"]}
    out = [".. Generated by python -m jibeline.study.half table from doc/study/half.csv; do not edit.", ""]
    for point in runs.distinct(rows, ("segment_um", "gbps")):
        baselines = {(row["corner"], row["temp_c"]): row for row in rows
                     if row["setting"] == BASELINE and (row["segment_um"], row["gbps"]) == point}
        lines = []
        for row in rows:
            if row["setting"] == BASELINE or (row["segment_um"], row["gbps"]) != point:
                continue
            where = title(row["corner"], row["temp_c"])
            if row["error"]:
                lines.append([described[row["setting"]], where, f"not measured: {row['error']}"] + [""] * 12)
                continue
            baseline = baselines.get((row["corner"], row["temp_c"]))
            energy_ratio, delay_ratio = ratios(row, baseline) if baseline and not baseline["error"] else ("", "")
            lines.append([described[row["setting"]], where, fmt(row["energy_fj"]),
                          fmt(row["energy_wire_fj"]), fmt(row["energy_cells_fj"]),
                          fmt(row["energy_static_fj"]), fmt(row["energy_bias_fj"]),
                          fmt(energy_ratio, 3), fmt(delay_ratio, 2), fmt(row["swing_mv"]),
                          f"{fmt(row['low_v'], 3)} / {fmt(row['high_v'], 3)}",
                          fmt(row["lost_bits"]), fmt(row["vbn_v"], 3), fmt(row["bias_ua"], 1),
                          fmt(row["settle_ns"], 1)])
        heads = ["Setting", "Condition", "energy (fJ)", "wire (fJ)", "cells (fJ)", "static (fJ)", "bias cell (fJ)",
                 "energy ratio", "delay ratio", "worst swing (mV)", "levels (V)", "lost bits", "VBN (V)",
                 "bias current (uA)", "VBN settles (ns)"]
        out += list_table(f"Half link with VBN from the replica on {point[0] / 1000:g} mm at {point[1]:g} Gb/s, "
                          f"make half on the tree of commit {commit}", heads, lines)
    out.append(f"The runs took {seconds:.0f} s of run time in all.")
    return "\n".join(out)


def document(args):
    runs.document(args, read_plan, read_table, document_text)


def report(result):
    job, figures, error = result
    name, _, _, corner, temp, point = job[:6]
    print(f"  {name} {corner.name} {temp:g} C {point[0]:g} mm {point[1]:g} Gb/s: "
          + (error or ", ".join(f"{key} {value:.4g}" for key, value in figures.items())), flush=True)


def run(args):
    runs.run_plan(args, read_plan(args.plan), jobs, run_job, report, job_key,
                  lambda results: write_table(results, args.table, "python -m jibeline.study.half run"), HalfError)


def main(argv=None):
    defaults = {"plan": PLAN, "table": TABLE, "out": "build/half", "document": DOCUMENT}
    errors = (HalfError, stages.StageError, ladder.LadderError, measure.MeasureError,
              corners.CornerError, characterise.CharacteriseError, link.LinkError)
    return runs.command(argv, "the bias-set drop study of jl_rep_half_1 and jl_bias_1", defaults, run, document,
                        errors)


if __name__ == "__main__":
    sys.exit(main())
