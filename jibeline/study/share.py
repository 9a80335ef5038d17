"""Charge-recycling study of jl_rep_share_1"""
import math
import os
import sys
import time
import zlib

from .. import characterise, corners, csvtable, measure
from ..bench import ladder, link, linkmeasure
from . import runs, stages
from .runs import fmt, list_table, title

PLAN = "study/share.toml"
TABLE = "doc/study/share.csv"
DOCUMENT = "doc/study/share.rst"
SUPPLIES = ("VDDO", "VDDC")
VARIANTS = {"share": "jl_rep_share_cell", "cut": "jl_rep_share_cell_cut"}
BASELINE = "baseline"
# Near end, share pulses and stage gates of the link's cell 1, where each share is timed
NEAR = ("v(d1p)", "v(d1n)")
PULSES = ("v(x1.p1)", "v(x1.p2)")
NMOS_GATES = ("v(x1.xc.ngz)", "v(x1.xc.ngn)")
PMOS_GATES = ("v(x1.xc.pgz)", "v(x1.xc.pgn)")
PROBES = NEAR + PULSES + NMOS_GATES + PMOS_GATES
# Thresholds of the single-drop Liberty file, in percent of VDD
THRESHOLDS = {"slew_lower_pct": 10.0, "slew_upper_pct": 20.0, "delay_pct": 15.0}
# Static levels of jl_rep_half_1 that the thresholds must lie inside (design review, DR24)
HALF_LEVELS = (0.0, 0.3)
KEYS = ("setting", "variant", "corner", "temp_c", "segment_um", "gbps")
COLUMNS = ("energy_fj", "energy_vdd_fj", "energy_vddo_fj", "energy_vddc_fj", "energy_wire_fj", "energy_static_fj",
           "delay_ps", "delay_max_ps", "swing_mv", "lost_edges", "lost_bits", "high_v", "low_v", "pulses",
           "pulse_min_ps", "tau_max_ps", "over_tau_min", "equalised", "lead_min_ps", "lag_min_ps", "overlap_ps",
           "seconds")


class ShareError(Exception):
    pass


def read_plan(path=PLAN):
    return runs.read_plan(path, ShareError, ("netlist", "conditions", "points", "spacing", "setting"), BASELINE)


def above(time_axis, values, level, start, stop):
    """Time inside [start, stop] during which values lie above level."""
    total = 0.0
    for k in range(1, len(time_axis)):
        left, right = max(time_axis[k - 1], start), min(time_axis[k], stop)
        if right <= left:
            continue
        first = measure.sample(time_axis, values, left) - level
        second = measure.sample(time_axis, values, right) - level
        if first >= 0 and second >= 0:
            total += right - left
        elif first >= 0 or second >= 0:
            # The part on the high side of the crossing
            high, low = (first, second) if first >= 0 else (second, first)
            total += (right - left) * high / (high - low)
    return total


def share_timing(time_axis, traces, vdd, start, stop, equalise=True):
    """Pulses of cell 1 in [start, stop), the stage's drive around them and the share time constant.

    A pulse is either share gate above VDD/2. The stage drives while any switch conducts, an NMOS
    with its gate above VDD/2 or a PMOS with its gate below. Lead is the time from the stage's last
    switch turning off to the pulse opening, lag from the pulse closing to the first switch turning
    on, each negative where the stage still drives; overlap is the longest time in one pulse during
    which both hold. The time constant is the pulse width over the log of the near-end difference's
    fall across the pulse, and equalised the mean part of the near-end difference that a pulse
    removes, both measured only where equalise is set.
    """
    level = vdd / 2
    pulse = [max(values) for values in zip(*(traces[name] for name in PULSES))]
    driving = [max(max(traces[name][k] for name in NMOS_GATES), max(vdd - traces[name][k] for name in PMOS_GATES))
               for k in range(len(time_axis))]
    near = linkmeasure.difference(traces[NEAR[0]], traces[NEAR[1]])
    edges = linkmeasure.crossings(time_axis, pulse, level, start, time_axis[-1])
    drive_edges = linkmeasure.crossings(time_axis, driving, level, time_axis[0], time_axis[-1])
    opened = [at for at, rising in edges if rising and at < stop]
    if not opened:
        raise measure.MeasureError("no share pulse opens in the measured period")

    figures = {"pulses": 0, "pulse_min_ps": math.inf, "lead_min_ps": math.inf, "lag_min_ps": math.inf,
               "overlap_ps": 0.0}
    ratios = []
    for on in opened:
        off = next((at for at, rising in edges if not rising and at > on), None)
        if off is None:
            raise measure.MeasureError(f"the share pulse that opens at {1e9 * on:.3f} ns never closes")
        width = off - on
        if measure.sample(time_axis, driving, on) > level:
            lead = on - next((at for at, rising in drive_edges if not rising and at > on), off)
        else:
            lead = on - max((at for at, rising in drive_edges if not rising and at <= on), default=time_axis[0])
        if measure.sample(time_axis, driving, off) > level:
            lag = max((at for at, rising in drive_edges if rising and at <= off), default=on) - off
        else:
            lag = next((at for at, rising in drive_edges if rising and at > off), time_axis[-1]) - off
        figures["pulses"] += 1
        figures["pulse_min_ps"] = min(figures["pulse_min_ps"], 1e12 * width)
        figures["lead_min_ps"] = min(figures["lead_min_ps"], 1e12 * lead)
        figures["lag_min_ps"] = min(figures["lag_min_ps"], 1e12 * lag)
        figures["overlap_ps"] = max(figures["overlap_ps"], 1e12 * above_both(time_axis, pulse, driving, level, on,
                                                                             off))
        if equalise:
            initial, final = measure.sample(time_axis, near, on), measure.sample(time_axis, near, off)
            if initial == 0 or final / initial <= 0:
                raise measure.MeasureError(f"the near-end difference changes sign inside the pulse at "
                                           f"{1e9 * on:.3f} ns ({initial:.3g} V to {final:.3g} V)")
            if abs(final) >= abs(initial):
                raise measure.MeasureError(f"the near-end difference does not fall inside the pulse at "
                                           f"{1e9 * on:.3f} ns ({initial:.3g} V to {final:.3g} V)")
            ratios.append((width, math.log(initial / final)))
    if equalise:
        figures["over_tau_min"] = min(count for _, count in ratios)
        figures["tau_max_ps"] = max(1e12 * width / count for width, count in ratios)
        # Mean part of the near-end difference that the pulses remove
        figures["equalised"] = sum(1 - math.exp(-count) for _, count in ratios) / len(ratios)
    return figures


def above_both(time_axis, pulse, driving, level, start, stop):
    both = [min(a, b) for a, b in zip(pulse, driving)]
    return above(time_axis, both, level, start, stop)


def link_of(variant, setting):
    return link.Link(variant, VARIANTS[variant], True, params=runs.params(setting), options=stages.OPTIONS,
                     supplies=SUPPLIES, probes=PROBES)


def run_job(job):
    name, variant, setting, cells, corner, temp, point, wire_path, out = job
    length_um, gbps = 1000 * point[0], point[1]
    key = f"{runs.params(setting)} {variant}".encode()
    folder = os.path.join(out, f"{name}_{variant}_{zlib.crc32(key):08x}_{corner.name}_{temp:g}C_"
                               f"{length_um:g}um_{gbps:g}g")
    started = time.monotonic()
    try:
        wire = ladder.read_wire(wire_path, res=corner.res, cap=corner.cap, spacing="min")
        header = link.own_header(corner, temp, folder)
        if variant == BASELINE:
            chosen = link.BASELINE
            netlist = link.write_netlist([chosen], folder)
        else:
            chosen = link_of(variant, setting)
            netlist = cells
        found, sampling, _ = link.run_case(chosen, "prbs", wire, length_um, gbps, corner.vdd, header, netlist, folder)
        bit_time = 1e-9 / gbps
        found["lost_bits"] = linkmeasure.lost_bits(sampling.time, sampling.far, sampling.bits, sampling.first_bit,
                                                   bit_time, sampling.latency)
        data = os.path.join(folder, f"{chosen.name}_prbs_{round(length_um)}um_{gbps:g}g.txt")
        time_axis, traces = measure.read_wrdata(data, link.saved(chosen))
        found.update(link.static_levels(traces))
        if variant != BASELINE:
            period = len(link.prbs()) * bit_time
            found.update(share_timing(time_axis, traces, corner.vdd, period, 2 * period, variant == "share"))
        found["seconds"] = time.monotonic() - started
        return job, found, ""
    except (link.LinkError, ladder.LadderError, measure.MeasureError, stages.StageError) as error:
        return job, {}, str(error).splitlines()[0]


def jobs(plan, table, cells, wire_path, out, only=None):
    found = []
    chosen = [setting for setting in plan["setting"] if not only or setting["name"] in only]
    if not chosen:
        raise ShareError("no setting of the plan was chosen")
    for point in plan["points"]:
        for text in plan["conditions"]:
            corner, temp = link.condition_at(table, text)
            found.append((BASELINE, BASELINE, {}, cells, corner, temp, point, wire_path, out))
            for setting in chosen:
                if point not in setting.get("points", plan["points"]):
                    continue
                for variant in VARIANTS:
                    found.append((setting["name"], variant, setting, cells, corner, temp, point, wire_path, out))
    return found


def job_key(job):
    name, variant, _, _, corner, temp, point = job[:7]
    return name, variant, corner.name, temp, tuple(point)


def write_table(results, path, generator):
    names = KEYS + COLUMNS + ("error",)
    lines = []
    for (name, variant, _, _, corner, temp, point, *_), figures, error in results:
        # A comma in ngspice's message would split the row
        row = {"setting": name, "variant": variant, "corner": corner.name, "temp_c": f"{temp:g}",
               "segment_um": f"{1000 * point[0]:g}", "gbps": f"{point[1]:g}", "error": error.replace(",", ";")}
        for column in COLUMNS:
            value = figures.get(column)
            row[column] = "" if value is None else f"{value:.6g}"
        lines.append(",".join(row[column] for column in names))
    csvtable.write(path, generator, names, lines)


def read_table(path=TABLE):
    return csvtable.rows(path, "share table", ShareError, KEYS + COLUMNS + ("error",),
                         text=("setting", "variant", "corner", "error"))[1]


def find(rows, setting, variant, corner, temp, segment_um, gbps):
    found = [row for row in rows if (row["setting"], row["variant"], row["corner"], row["temp_c"], row["segment_um"],
                                     row["gbps"]) == (setting, variant, corner, temp, segment_um, gbps)]
    if len(found) != 1:
        raise ShareError(f"{len(found)} rows of {setting} {variant} at {corner} {temp:g} C on {segment_um:g} um at "
                         f"{gbps:g} Gb/s where one was expected")
    if found[0]["error"]:
        raise ShareError(f"{setting} {variant} at {corner} {temp:g} C on {segment_um:g} um at {gbps:g} Gb/s gave no "
                         f"figures: {found[0]['error']}")
    return found[0]


def split(share, cut, baseline):
    """Energy per bit that the share recovers and what it costs, and the ratios over the baseline.

    The output stages and the gates that drive them draw from VDDO, the delay chain and the pulse
    gates from VDDC. The share recovers what the stages of the cut cell draw beyond the share
    cell's, its gates cost what the share cell's VDDC draws beyond the cut cell's, and the control
    costs the cut cell's VDDC.
    """
    for row, name in ((share, "share"), (cut, "cut"), (baseline, "baseline")):
        missing = [key for key in ("energy_fj", "delay_ps") if row.get(key, "") == ""]
        if missing:
            raise ShareError(f"the {name} row has no {', '.join(missing)}")
    for row, name in ((share, "share"), (cut, "cut")):
        if row.get("energy_vddo_fj", "") == "" or row.get("energy_vddc_fj", "") == "":
            raise ShareError(f"the {name} row has no energy of its output stages and control")
    if baseline["energy_fj"] <= 0 or baseline["delay_ps"] <= 0:
        raise ShareError("the baseline's energy or delay is not positive")
    recovered = cut["energy_vddo_fj"] - share["energy_vddo_fj"]
    gates = share["energy_vddc_fj"] - cut["energy_vddc_fj"]
    control = cut["energy_vddc_fj"]
    return {
        "recovered_fj": recovered,
        "gates_fj": gates,
        "control_fj": control,
        "net_fj": recovered - gates - control,
        "share_ratio": share["energy_fj"] / baseline["energy_fj"],
        "cut_ratio": cut["energy_fj"] / baseline["energy_fj"],
        "delay_ratio": share["delay_ps"] / baseline["delay_ps"],
        "cut_delay_ratio": cut["delay_ps"] / baseline["delay_ps"],
    }


def energy_limit(cases, step=0.01):
    """The share_energy_ratio limit between the clean and the cut ratios at every condition.

    cases maps a condition's name to (share ratio, cut ratio). The limit is the midpoint of the gap
    between the greatest clean ratio and the least cut ratio, rounded to step, and must lie inside it.
    Returns the limit and its margins to the worst clean and the least cut ratio.
    """
    if not cases:
        raise ShareError("no condition to set the share energy limit from")
    clean_name, (clean, _) = max(cases.items(), key=lambda item: item[1][0])
    cut_name, (_, cut) = min(cases.items(), key=lambda item: item[1][1])
    if clean >= cut:
        raise ShareError(f"no limit lies between the clean and the cut ratio: the share link takes {clean:.3f} of "
                         f"the baseline at {clean_name} and the cut link {cut:.3f} at {cut_name}")
    limit = round((clean + cut) / 2 / step) * step
    if not clean < limit < cut:
        raise ShareError(f"the gap from {clean:.3f} ({clean_name}) to {cut:.3f} ({cut_name}) is narrower than the "
                         f"limit's step of {step:g}")
    return {"limit": limit, "clean_margin": limit - clean, "cut_margin": cut - limit, "clean_at": clean_name,
            "cut_at": cut_name}


def round_down(value, step):
    return math.floor(value / step + 1e-9) * step


def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def propose(rows, setting, point):
    """Proposed rows of the share cell from one setting at one point, over every condition of the table.

    The swing's limit is 0.8 of the least worst swing, rounded down to 10 mV, the delay ratio's 1.1
    times the greatest, rounded up to 0.05, and the energy ratio's lies between the clean and the cut
    link (energy_limit). Each row carries its margin to the worst measured value and where that was.
    """
    cases, swings, delays, lost = {}, {}, {}, {}
    levels_at = {}
    for corner, temp, share_row, cut_row, baseline, error in point_rows(rows, setting, point):
        name = title(corner, temp)
        if error:
            raise ShareError(f"{setting} can't be proposed from: {error}")
        parts = split(share_row, cut_row, baseline)
        cases[name] = (parts["share_ratio"], parts["cut_ratio"])
        if share_row["swing_mv"] == "" or share_row["lost_bits"] == "":
            raise ShareError(f"{setting} at {name} has no worst swing or lost bits")
        swings[name] = share_row["swing_mv"]
        delays[name] = parts["delay_ratio"]
        lost[name] = share_row["lost_bits"]
        vdd = corners.corner(corner).vdd
        levels_at[name] = (vdd, share_row["low_v"], share_row["high_v"])
    if not cases:
        raise ShareError(f"no rows of {setting} at {point[0] / 1000:g} mm and {point[1]:g} Gb/s")
    least_swing = min(swings.items(), key=lambda item: item[1])
    worst_delay = max(delays.items(), key=lambda item: item[1])
    worst_lost = max(lost.items(), key=lambda item: item[1])
    proposed = []
    swing_limit = round_down(0.8 * least_swing[1], 10)
    proposed.append({"row": "share_swing", "figure": "link.share_swing_mv", "sense": "min", "limit": swing_limit,
                     "worst": least_swing[1], "at": least_swing[0], "margin": least_swing[1] - swing_limit})
    try:
        energy = energy_limit(cases)
        clean_at = max(cases.items(), key=lambda item: item[1][0])
        proposed.append({"row": "share_energy", "figure": "link.share_energy_ratio", "sense": "max",
                         "limit": energy["limit"], "worst": clean_at[1][0], "at": clean_at[0],
                         "margin": energy["clean_margin"], "cut_margin": energy["cut_margin"],
                         "cut_at": energy["cut_at"]})
    except ShareError as error:
        proposed.append({"row": "share_energy", "figure": "link.share_energy_ratio", "sense": "max", "limit": None,
                         "failure": str(error)})
    delay_limit = round_up(1.1 * worst_delay[1], 0.05)
    proposed.append({"row": "share_delay", "figure": "link.share_delay_ratio", "sense": "max", "limit": delay_limit,
                     "worst": worst_delay[1], "at": worst_delay[0], "margin": delay_limit - worst_delay[1]})
    proposed.append({"row": "share_lost_bits", "figure": "link.lost_bits", "sense": "max", "limit": 0,
                     "worst": worst_lost[1], "at": worst_lost[0], "margin": 0 - worst_lost[1]})
    # A row held at fewer corners, one for each condition
    for name, case in cases.items():
        try:
            energy = energy_limit({name: case})
            proposed.append({"row": f"share_energy at {name} alone", "figure": "link.share_energy_ratio",
                             "sense": "max", "limit": energy["limit"], "worst": case[0], "at": name,
                             "margin": energy["clean_margin"], "cut_margin": energy["cut_margin"], "cut_at": name})
        except ShareError as error:
            proposed.append({"row": f"share_energy at {name} alone", "figure": "link.share_energy_ratio",
                             "sense": "max", "limit": None, "failure": str(error)})
    return proposed, threshold_margins(levels_at)


def threshold_volts(vdd, thresholds=THRESHOLDS):
    return {name: vdd * pct / 100 for name, pct in thresholds.items()}


def threshold_margins(levels_at, thresholds=THRESHOLDS):
    """The least distance from any threshold to each class's levels, at each condition.

    levels_at maps a condition's name to (vdd, low level, high level) of the share cell. Returns,
    for the share cell and for jl_rep_half_1's 0 V to 0.3 V, the least margin and where it falls;
    a negative margin is a threshold outside the levels.
    """
    if not levels_at:
        raise ShareError("no levels to place the thresholds in")
    result = {}
    for cell in ("share", "half"):
        worst = None
        for name, (vdd, low, high) in levels_at.items():
            if cell == "half":
                low, high = HALF_LEVELS
            if high <= low:
                raise ShareError(f"the {cell} levels at {name} have no swing ({low:.3g} V to {high:.3g} V)")
            volts = threshold_volts(vdd, thresholds)
            margin = min(min(value - low, high - value) for value in volts.values())
            if worst is None or margin < worst[0]:
                worst = (margin, name)
        result[cell] = {"margin_v": worst[0], "at": worst[1]}
    return result


def point_rows(rows, setting, point):
    """Each condition's share, cut and baseline rows of one setting at one point."""
    found = []
    for corner, temp in runs.distinct(rows, ("corner", "temp_c")):
        try:
            share = find(rows, setting, "share", corner, temp, *point)
            cut = find(rows, setting, "cut", corner, temp, *point)
            baseline = find(rows, BASELINE, BASELINE, corner, temp, *point)
        except ShareError as error:
            found.append((corner, temp, None, None, None, str(error)))
            continue
        found.append((corner, temp, share, cut, baseline, ""))
    return found


def energy_lines(rows, setting, point):
    lines = []
    for corner, temp, share, cut, baseline, error in point_rows(rows, setting, point):
        if error:
            lines.append([title(corner, temp), f"not measured: {error}"] + [""] * 10)
            continue
        parts = split(share, cut, baseline)
        lines.append([title(corner, temp), fmt(share["energy_fj"]), fmt(cut["energy_fj"]), fmt(baseline["energy_fj"]),
                      fmt(parts["recovered_fj"]), fmt(parts["gates_fj"]), fmt(parts["control_fj"]),
                      fmt(parts["net_fj"]), fmt(parts["share_ratio"], 3), fmt(parts["cut_ratio"], 3),
                      fmt(parts["delay_ratio"], 2), f"{fmt(share['lost_bits'])} / {fmt(cut['lost_bits'])} / "
                                                    f"{fmt(baseline['lost_bits'])}"])
    return lines


def timing_lines(rows, setting, point):
    lines = []
    for corner, temp, share, cut, baseline, error in point_rows(rows, setting, point):
        if error:
            lines.append([title(corner, temp), f"not measured: {error}"] + [""] * 8)
            continue
        lines.append([title(corner, temp), fmt(share["delay_ps"]), fmt(share["swing_mv"]),
                      f"{fmt(share['low_v'], 3)} / {fmt(share['high_v'], 3)}", fmt(share["pulse_min_ps"]),
                      fmt(share["tau_max_ps"]), fmt(share["over_tau_min"], 2), fmt(share["lead_min_ps"]),
                      fmt(share["lag_min_ps"]), fmt(share["overlap_ps"])])
    return lines


def document_text(plan, rows, commit, seconds):
    """The share tables of the document Study, one pair for each setting and point."""
    described = {setting["name"]: setting.get("about", setting["name"]) for setting in plan["setting"]}
    out = [".. Generated by python -m jibeline.study.share table from doc/study/share.csv; do not edit.", ""]
    for setting in plan["setting"]:
        name = setting["name"]
        for point in runs.distinct(rows, ("segment_um", "gbps")):
            if not any(row["setting"] == name and (row["segment_um"], row["gbps"]) == point for row in rows):
                continue
            where = f"{point[0] / 1000:g} mm at {point[1]:g} Gb/s"
            heads = ["Condition", "share (fJ)", "cut (fJ)", "jl_rep_full_2 (fJ)", "recovered (fJ)", "share gates (fJ)",
                     "control (fJ)", "net (fJ)", "share ratio", "cut ratio", "delay ratio",
                     "lost bits share / cut / full"]
            out += list_table(f"Energy per bit of {described[name]} on {where}, make share on the tree of commit "
                              f"{commit}", heads, energy_lines(rows, name, point))
            heads = ["Condition", "delay (ps)", "worst swing (mV)", "levels (V)", "least pulse (ps)",
                     "greatest tau (ps)", "least pulse over tau", "least lead (ps)", "least lag (ps)",
                     "overlap (ps)"]
            out += list_table(f"Timing of {described[name]} on {where}", heads, timing_lines(rows, name, point))
    chosen = plan.get("chosen")
    if chosen:
        point = tuple(float(value) for value in (1000 * plan["points"][0][0], plan["points"][0][1]))
        proposed, margins = propose(rows, chosen, point)
        lines = []
        for row in proposed:
            if row["limit"] is None:
                lines.append([row["row"], row["figure"], "none", row["failure"], ""])
                continue
            digits = 0 if row["row"] in ("share_swing", "share_lost_bits") else 2
            if row["row"] == "share_lost_bits":
                row["margin"] = abs(row["margin"])
            bound = "at least" if row["sense"] == "min" else "at most"
            margin = fmt(row["margin"], 0 if digits == 0 else 3)
            if "cut_margin" in row:
                margin += f" (cut link {fmt(row['cut_margin'], 3)} above, {row['cut_at']})"
            lines.append([row["row"], row["figure"], f"{bound} {fmt(row['limit'], digits)}",
                          f"{fmt(row['worst'], 0 if digits == 0 else 3)} ({row['at']})", margin])
        out += list_table(f"Proposed rows of jl_rep_share_1 from {described[chosen]} on "
                          f"{point[0] / 1000:g} mm at {point[1]:g} Gb/s",
                          ["Row", "Figure", "Proposed limit", "Worst measured", "Margin"], lines)
        pct = THRESHOLDS
        lines = [[cell, f"{pct['slew_lower_pct']:g}% / {pct['slew_upper_pct']:g}% / {pct['delay_pct']:g}%",
                  f"{1000 * margins[cell]['margin_v']:.0f} mV ({margins[cell]['at']})"] for cell in ("share", "half")]
        lines[0][0] = "jl_rep_share_1, its levels at the far end"
        lines[1][0] = "jl_rep_half_1, 0 V to 0.3 V"
        out += list_table("Thresholds of the single-drop Liberty file", ["Levels", "Slew lower / upper / delay",
                                                                          "Least margin"], lines)
    out.append(f"The runs took {seconds:.0f} s of run time in all.")
    return "\n".join(out)


def document(args):
    runs.document(args, read_plan, read_table, document_text)


def report(result):
    job, figures, error = result
    name, variant, _, _, corner, temp, point = job[:7]
    print(f"  {name} {variant} {corner.name} {temp:g} C {point[0]:g} mm {point[1]:g} Gb/s: "
          + (error or ", ".join(f"{key} {value:.4g}" for key, value in figures.items())), flush=True)


def run(args):
    runs.run_plan(args, read_plan(args.plan), jobs, run_job, report, job_key,
                  lambda results: write_table(results, args.table, "python -m jibeline.study.share run"), ShareError)


def main(argv=None):
    defaults = {"plan": PLAN, "table": TABLE, "out": "build/share", "document": DOCUMENT}
    errors = (ShareError, stages.StageError, ladder.LadderError, measure.MeasureError, corners.CornerError,
              characterise.CharacteriseError, link.LinkError)
    return runs.command(argv, "the charge-recycling study of jl_rep_share_1", defaults, run, document, errors)


if __name__ == "__main__":
    sys.exit(main())
