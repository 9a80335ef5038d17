"""Study tables"""
import argparse
import math
import sys

from ..bench import link

FULL = link.FULL.cell
OURS = (link.FULL.cell, link.FULL2.cell, link.LOW.cell)
OPERATING = (2000.0, 0.5)


def conditions(rows):
    # Corner and temperature, typical first
    found = sorted({(row["corner"], row["temp_c"]) for row in rows},
                   key=lambda item: (not item[0].startswith("typ"), -item[1]))
    if not found:
        raise link.LinkError("the sweep table has no row")
    return found


def label(corner, temp):
    process = "tt" if corner.startswith("typ") else "ss"
    return f"{process} {temp:g} C"


def pick(rows, cell, case, corner, temp, segment, gbps):
    found = [row for row in rows if row["cell"] == cell and row["case"] == case and row["corner"] == corner
             and row["temp_c"] == temp and row["segment_um"] == segment and row["gbps"] == gbps]
    if len(found) != 1:
        raise link.LinkError(f"{len(found)} rows for {cell} {case} at {corner} {temp:g} C, "
                             f"{segment:g} um, {gbps:g} Gb/s")
    return found[0]


def table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def points(rows):
    return sorted({(row["segment_um"], row["gbps"]) for row in rows})


def link_table(rows, cell, title):
    header = ["Condition", "Segment", "Rate", "Energy per bit (fJ)", "Wire", "Cells", "Static",
              "Delay per segment (ps)", "Slowest edge (ps)", "Worst swing (mV)", "Open window (ps)",
              "Bits lost (PRBS, idle 0, idle 1)", "Edges lost (PRBS)"]
    body = []
    for corner, temp in conditions(rows):
        for segment, gbps in points(rows):
            prbs = pick(rows, cell, "prbs", corner, temp, segment, gbps)
            lost = [pick(rows, cell, case, corner, temp, segment, gbps)["lost_bits"] for case in link.CASES]
            body.append([label(corner, temp), f"{segment / 1000:g} mm", f"{gbps:g} Gb/s",
                         f"{prbs['energy_fj']:.0f}", f"{prbs['energy_wire_fj']:.0f}",
                         f"{prbs['energy_cells_fj']:.0f}", f"{prbs['energy_static_fj']:.2g}",
                         number(prbs, "delay_ps"), number(prbs, "delay_max_ps"), number(prbs, "swing_mv"),
                         f"{prbs['window_ps']:.0f}", ", ".join(f"{value:.0f}" for value in lost),
                         number(prbs, "lost_edges")])
    return table(title, header, body)


def number(row, figure, digits=0):
    # A link too slow to match its crossings has no delay or swing
    return "not measured" if row[figure] is None else f"{row[figure]:.{digits}f}"


def kit_cells(rows):
    return sorted({row["cell"] for row in rows if row["cell"].startswith("sg13g2_buf_")},
                  key=lambda name: int(name.rsplit("_", 1)[1]))


def kit_table(rows, figure, title, digits=0):
    ours = [cell for cell in OURS if any(row["cell"] == cell for row in rows)]
    cells = ours + kit_cells(rows)
    header = ["Condition", "Segment", "Rate"] + cells
    body = []
    for corner, temp in conditions(rows):
        for segment, gbps in points(rows):
            values = []
            for cell in cells:
                row = pick(rows, cell, "prbs", corner, temp, segment, gbps)
                lost = sum(pick(rows, cell, case, corner, temp, segment, gbps)["lost_bits"] for case in link.CASES)
                text = number(row, figure, digits)
                values.append(text if lost == 0 else f"{text} ({lost:.0f} lost)")
            body.append([label(corner, temp), f"{segment / 1000:g} mm", f"{gbps:g} Gb/s"] + values)
    return table(title, header, body)


def nearest_table(rows, baseline=FULL, segment_um=None, gbps=None):
    cell, distances = link.nearest_kit_cell(rows, baseline, segment_um, gbps)
    body = [[name, f"{math.exp(distance):.3f}", "nearest" if name == cell else ""]
            for name, distance in sorted(distances.items(), key=lambda item: item[1])]
    where = "" if segment_um is None else f" on {segment_um / 1000:g} mm at {gbps:g} Gb/s"
    return table(f"Kit buffers that lose no bit, with at least half a bit of open window, where {baseline} "
                 f"loses none{where}", ["Buffer", f"Mean delay factor against {baseline}", ""], body)


def operating_table(rows, segment_um=OPERATING[0], gbps=OPERATING[1]):
    """The low-swing link at the operating point against the jl_rep_full_2 link and the chosen kit chain."""
    kit, _ = link.nearest_kit_cell(rows, link.BASELINE.cell, segment_um, gbps)
    header = ["Condition", "Link", "Energy per bit (fJ)", "Wire", "Cells", "Static", "Delay per segment (ps)",
              "Slowest edge (ps)", "Worst swing (mV)", "Open window (ps)", "Bits lost", "Energy over jl_rep_full_2",
              "Delay over jl_rep_full_2", f"Energy over {kit}", f"Delay over {kit}"]
    body = []
    for corner, temp in conditions(rows):
        found = {cell: pick(rows, cell, "prbs", corner, temp, segment_um, gbps)
                 for cell in (link.LOW.cell, link.BASELINE.cell, kit)}
        base, chain = found[link.BASELINE.cell], found[kit]
        for cell, row in found.items():
            lost = sum(pick(rows, cell, case, corner, temp, segment_um, gbps)["lost_bits"] for case in link.CASES)
            ratios = ["", "", "", ""]
            if cell == link.LOW.cell:
                ratios = [ratio(row, base, "energy_fj"), ratio(row, base, "delay_ps"),
                          ratio(row, chain, "energy_fj"), ratio(row, chain, "delay_ps")]
            body.append([label(corner, temp), cell, f"{row['energy_fj']:.0f}", f"{row['energy_wire_fj']:.0f}",
                         f"{row['energy_cells_fj']:.0f}", f"{row['energy_static_fj']:.0f}",
                         number(row, "delay_ps"), number(row, "delay_max_ps"), number(row, "swing_mv"),
                         f"{row['window_ps']:.0f}", f"{lost:.0f}"] + ratios)
    return table(f"Links at the operating point, {segment_um / 1000:g} mm segments at {gbps:g} Gb/s", header, body)


def ratio(row, other, figure):
    if row[figure] is None or other[figure] is None:
        return "not measured"
    return f"{row[figure] / other[figure]:.2f}"


def write(table_path, out):
    rows = link.read_table(table_path)
    lines = [f".. Generated by python -m jibeline.study.tables from {table_path}; do not edit.", ""]
    lines += operating_table(rows)
    for cell, title in ((link.FULL.cell, "Full-swing link of jl_rep_full_1, four segments"),
                        (link.FULL2.cell, "Full-swing link of jl_rep_full_2, four segments"),
                        (link.LOW.cell, "Low-swing link of jl_rep_low_1, four segments")):
        if any(row["cell"] == cell for row in rows):
            lines += link_table(rows, cell, title)
    lines += kit_table(rows, "delay_ps", "Delay per segment (ps), our links and kit buffer chains")
    lines += kit_table(rows, "energy_fj", "Energy per bit (fJ), our links and kit buffer chains")
    lines += nearest_table(rows)
    lines += nearest_table(rows, link.BASELINE.cell, *OPERATING)
    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"  wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the link study for the study document")
    parser.add_argument("table")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        write(args.table, args.out)
    except link.LinkError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
