"""Termination trade of jl_rep_low_1 on the cell's own schematic form

For each termination of the plan and each condition, a DC bench gives the running levels, the
termination's current, each drop's source impedance and the cell's own current at the running
levels, and the link bench's PRBS case on the operating point gives the far-end level after runs
of equal bits, the slowest edge, the worst swing and the energy.
"""
import os
import sys
import time
import zlib

from .. import characterise, corners, csvtable, measure, tomlfile
from ..bench import ladder, link, linkmeasure
from . import runs, stages

PLAN = "study/trade.toml"
TABLE = "doc/study/trade.csv"
DOCUMENT = "doc/study/trade.rst"
# Current pushed into each line of the DC bench, small against the termination's
INJECT_A = 2e-6
KEYS = ("setting", "corner", "temp_c")
COLUMNS = ("rt_kohm", "current_ua", "zs_high_kohm", "zs_low_kohm", "near_high_v", "near_low_v", "cell_ua",
           "delay_ps", "delay_max_ps", "swing_mv", "lost_bits", "lost_edges", "energy_fj", "energy_static_fj",
           "seconds")
DONE = "trade run done"


class TradeError(Exception):
    pass


def read_plan(path=PLAN):
    plan = tomlfile.read(path, TradeError, "the plan is missing")
    for key in ("netlist", "conditions", "segment_mm", "gbps", "spacing", "runs", "setting"):
        if key not in plan:
            raise TradeError(f"{path}: the plan has no '{key}'")
    names = [setting.get("name") for setting in plan["setting"]]
    if None in names or len(set(names)) != len(names):
        raise TradeError(f"{path}: every [[setting]] needs a name of its own")
    for setting in plan["setting"]:
        if "cell" not in setting:
            raise TradeError(f"{path}: setting '{setting['name']}' names no cell")
    return plan


def instance(setting):
    return f"{setting['cell']} {runs.params(setting)}".strip()


def source_impedances(base, high, low, current, delta):
    """Each line's own source impedance from three DC points of the driver and its load.

    base, high and low are the near-end voltages (true line, complement line) with no current pushed,
    with delta pushed into the true line and with delta pushed into the complement line. current is
    the base current from the true line into the load, whose DC path is a two-terminal resistance
    between the lines. The bench's admittance matrix less the load's leaves the driver's, whose
    diagonal gives the true (high) line's and the complement (low) line's impedance in ohms.
    """
    if delta <= 0:
        raise measure.MeasureError(f"{delta:g} A pushed into the lines")
    swing = base[0] - base[1]
    if swing == 0 or current == 0:
        raise measure.MeasureError("the lines carry no DC difference or no current, so the load is not known")
    load = current / swing
    z11, z21 = (high[0] - base[0]) / delta, (high[1] - base[1]) / delta
    z12, z22 = (low[0] - base[0]) / delta, (low[1] - base[1]) / delta
    det = z11 * z22 - z12 * z21
    if det == 0:
        raise measure.MeasureError("the lines' impedance matrix is singular")
    y11, y22 = z22 / det - load, z11 / det - load
    if y11 <= 0 or y22 <= 0:
        raise measure.MeasureError(f"a drop's admittance is not positive ({y11:.4g} S, {y22:.4g} S)")
    return 1 / y11, 1 / y22


def operating(header, cells, setting, wire, length_um, vdd, folder):
    """Levels, termination current, source impedances and the cell's own supply current at the running levels."""
    cell = instance(setting)
    lines = [f"* trade operating point of {setting['name']}", f'.include "{header}"', f'.include "{cells}"']
    lines += ladder.pair_subckt("segment", wire, length_um)
    # A cell of the same kind drives the cell under test through a segment, so its inputs sit at the
    # running levels and its front end draws its running current
    lines += [f"vdd VDD 0 {vdd:g}", f"vdut VDDT 0 {vdd:g}", "vss VSS 0 0", f"va G 0 {vdd:g}", "vb G_N 0 0",
              f"xd G G_N D D_N VSS VDD VSS {cell}", "xwd D D_N A A_N VSS segment",
              f"x0 A A_N Z Z_N VSS VDDT VSS {cell}",
              "vmz Z ZW 0", "vmn Z_N NW 0", "iz 0 Z dc 0", "izn 0 Z_N dc 0",
              "xw ZW NW FP FN VSS segment",
              f"x1 FP FN Y Y_N VSS VDD VSS {cell}",
              f".option {stages.OPTIONS}", ".control", "set num_threads=1",
              "op", f"alter iz dc={INJECT_A:g}", "op", "alter iz dc=0", f"alter izn dc={INJECT_A:g}", "op"]
    names = []
    for plot in (1, 2, 3):
        for node in ("z", "z_n"):
            names.append(f"{node}{plot}")
            lines.append(f"let {node}{plot} = op{plot}.{node}")
    lines += ["let current = op1.vmz#branch", "let cell = op1.vdut#branch"]
    names += ["current", "cell"]
    lines += [f"print {name}" for name in names]
    lines += [f"echo {DONE}", "quit", ".endc", ".end"]
    output = stages.run(lines, folder, "operating", stepping=True, done=DONE)
    source = os.path.join(folder, "operating.log")
    value = {name: stages.printed(output, name, source) for name in names}
    base, high, low = ((value[f"z{k}"], value[f"z_n{k}"]) for k in (1, 2, 3))
    zs_high, zs_low = source_impedances(base, high, low, value["current"], INJECT_A)
    return {
        # The load: the termination and both lines' wire; source_impedances has refused no current
        "rt_kohm": 1e-3 * (base[0] - base[1]) / value["current"],
        "current_ua": 1e6 * value["current"],
        "zs_high_kohm": 1e-3 * zs_high,
        "zs_low_kohm": 1e-3 * zs_low,
        "near_high_v": base[0],
        "near_low_v": base[1],
        "cell_ua": -1e6 * value["cell"],
    }


def run_job(job):
    setting, cells, corner, temp, plan, wire_path, out = job
    folder = os.path.join(out, f"{setting['name']}_{zlib.crc32(instance(setting).encode()):08x}_{corner.name}_"
                               f"{temp:g}C")
    length_um = 1000 * plan["segment_mm"]
    started = time.monotonic()
    try:
        wire = ladder.read_wire(wire_path, res=corner.res, cap=corner.cap, spacing=plan["spacing"])
        header = link.own_header(corner, temp, folder)
        figures = operating(header, cells, setting, wire, length_um, corner.vdd, folder)
        # The operating bench measures the load; the termination alone is the load less both lines' wire
        figures["rt_kohm"] -= 2e-3 * wire.ohm_per_um * length_um
        chosen = link.Link("trade", setting["cell"], True, params=runs.params(setting))
        found, sampling, _ = link.run_case(chosen, "prbs", wire, length_um, plan["gbps"], corner.vdd, header, cells,
                                           folder)
        bit_time = 1e-9 / plan["gbps"]
        found["lost_bits"] = linkmeasure.lost_bits(sampling.time, sampling.far, sampling.bits, sampling.first_bit,
                                                   bit_time, sampling.latency)
        # The measured period's runs, bounded by the periods sent before and after it
        period = len(sampling.bits)
        levels = linkmeasure.run_levels(sampling.time, sampling.far, sampling.bits * 3,
                                        sampling.first_bit - period * bit_time, bit_time, sampling.latency,
                                        plan["runs"], within=(period, 2 * period))
        figures.update(found)
        figures.update({f"level{length}_mv": 1e3 * level for length, level in levels.items()})
        figures["seconds"] = time.monotonic() - started
        return job, figures, ""
    except (link.LinkError, ladder.LadderError, measure.MeasureError, stages.StageError) as error:
        return job, {}, str(error).splitlines()[0]


def job_key(job):
    setting, _, corner, temp = job[:4]
    return setting["name"], corner.name, temp


def jobs(plan, table, cells, wire_path, out, only=None):
    found = []
    for setting in plan["setting"]:
        if only and setting["name"] not in only:
            continue
        for text in plan["conditions"]:
            corner, temp = link.condition_at(table, text)
            found.append((setting, cells, corner, temp, plan, wire_path, out))
    if not found:
        raise TradeError("no setting of the plan was chosen")
    return found


def header(plan):
    return KEYS + COLUMNS[:7] + tuple(f"level{length}_mv" for length in plan["runs"]) + COLUMNS[7:] + ("error",)


def write_table(plan, results, path, generator):
    names = header(plan)
    lines = []
    for (setting, _, corner, temp, *_), figures, error in results:
        # A comma in ngspice's message would split the row
        row = {"setting": setting["name"], "corner": corner.name, "temp_c": f"{temp:g}",
               "error": error.replace(",", ";")}
        for name in names[len(KEYS):-1]:
            found = figures.get(name)
            row[name] = "" if found is None else f"{found:.6g}"
        lines.append(",".join(row[name] for name in names))
    csvtable.write(path, generator, names, lines)


def read_table(path):
    return csvtable.rows(path, "trade table", TradeError, KEYS + COLUMNS, text=("setting", "corner", "error"))


CONDITION_TITLES = {("typ_1p20V_25C", 25.0): "tt, 1.2 V, 25 C", ("slow_1p08V_125C", 125.0): "ss, 1.08 V, 125 C",
                    ("slow_1p08V_125C", 85.0): "ss, 1.08 V, 85 C"}


def rst(plan, names, rows, commit, seconds):
    """The trade table of the document Study, one table per condition."""
    levels = [name for name in names if name.startswith("level")]
    out = [".. Generated by python -m jibeline.study.trade table from doc/study/trade.csv; do not edit.", ""]
    conditions = []
    for row in rows:
        key = (row["corner"], row["temp_c"])
        if key not in conditions:
            conditions.append(key)
    described = {setting["name"]: setting.get("about", setting["name"]) for setting in plan["setting"]}
    for corner, temp in conditions:
        title = CONDITION_TITLES.get((corner, temp), f"{corner} at {temp:g} C")
        out += [f".. list-table:: Termination trade at {title}, {plan['segment_mm']:g} mm at {plan['gbps']:g} Gb/s, "
                f"make trade on the tree of commit {commit} ({seconds:.0f} s of run time)", "   :header-rows: 1", ""]
        heads = ["Setting", "R_T (kohm)", "I_T (uA)", "Z_s high / low (kohm)"]
        heads += [f"after {name[5:-3]} bit{'s' if name[5:-3] != '1' else ''} (mV)" for name in levels]
        heads += ["slowest edge (ps)", "mean delay (ps)", "worst swing (mV)", "lost bits", "static energy (fJ)",
                  "energy (fJ)"]
        out.append("   * - " + heads[0])
        out += [f"     - {head}" for head in heads[1:]]
        for row in rows:
            if (row["corner"], row["temp_c"]) != (corner, temp):
                continue
            if row["error"]:
                cells = [described[row["setting"]], f"not measured: {row['error']}"] + [""] * (len(heads) - 2)
            else:
                def fmt(name, digits=0):
                    return f"{row[name]:.{digits}f}" if row[name] != "" else ""
                cells = [described[row["setting"]], fmt("rt_kohm", 1), fmt("current_ua", 1),
                         f"{fmt('zs_high_kohm', 2)} / {fmt('zs_low_kohm', 2)}"]
                cells += [fmt(name) for name in levels]
                cells += [fmt("delay_max_ps"), fmt("delay_ps"), fmt("swing_mv", 1), fmt("lost_bits"),
                          fmt("energy_static_fj"), fmt("energy_fj")]
            out.append("   * - " + cells[0])
            out += [f"     - {cell}" for cell in cells[1:]]
        out.append("")
    return "\n".join(out)


def report(result):
    job, figures, error = result
    setting, _, corner, temp = job[:4]
    print(f"  {setting['name']} {corner.name} {temp:g} C: "
          + (error or ", ".join(f"{key} {value:.4g}" for key, value in figures.items())), flush=True)


def run(args):
    plan = read_plan(args.plan)
    runs.run_plan(args, plan, jobs, run_job, report, job_key,
                  lambda results: write_table(plan, results, args.table, "python -m jibeline.study.trade run"),
                  TradeError)


def document(args):
    plan = read_plan(args.plan)
    names, rows = read_table(args.table)
    seconds = sum(row["seconds"] for row in rows if row["seconds"] != "")
    runs.write_document(args.out, rst(plan, names, rows, args.commit, seconds))


def main(argv=None):
    defaults = {"plan": PLAN, "table": TABLE, "out": "build/trade", "document": DOCUMENT}
    errors = (TradeError, stages.StageError, ladder.LadderError, measure.MeasureError, corners.CornerError,
              characterise.CharacteriseError, link.LinkError)
    return runs.command(argv, "the termination trade of jl_rep_low_1", defaults, run, document, errors)


if __name__ == "__main__":
    sys.exit(main())
