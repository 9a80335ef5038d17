"""Liberty writer and reader"""
import os
import re

from . import lef, logic, measure

LIBRARY = "jibeline_{corner}"
LOW_LIBRARY = "jibeline_low_{corner}"
POWER_PINS = {"VDD": "primary_power", "VSS": "primary_ground"}


class LibertyError(Exception):
    pass


def library_name(corner_name, swing):
    return (LOW_LIBRARY if swing == "low" else LIBRARY).format(corner=corner_name)


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def table_lines(kind, template, grid, values, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{row(grid.slews_ns)}");',
             f'{pad}  index_2 ("{row(grid.loads_pf)}");',
             f"{pad}  values ( \\"]
    body = [f'{pad}    "{row(line)}"' for line in values]
    lines += [text + (", \\" if k < len(body) - 1 else " \\") for k, text in enumerate(body)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def when(vector):
    return "&".join(name if level else f"!{name}" for name, level in vector)


def max_capacitance(grid, transitions, limit):
    # The load at which the slowest input's output transition reaches the library's largest slew
    slowest = [max(column) for column in zip(*transitions)]
    if slowest[0] >= limit:
        raise LibertyError(f"the output transition at the least load already reaches {limit} ns")
    try:
        return measure.crossing(list(grid.loads_pf), slowest, limit, True)
    except measure.MeasureError:
        return grid.loads_pf[-1]


def cell_lines(cell, entry, cell_logic, figures, area):
    grid = cell_logic.grid
    template = f"delay_{len(grid.slews_ns)}x{len(grid.loads_pf)}"
    power_template = f"energy_{len(grid.slews_ns)}x{len(grid.loads_pf)}"
    bias = dict(entry.bias)
    lines = [f"  cell ({cell}) {{", f"    area : {number(area)};"]

    states = sorted(figures["leakage"].items())
    if not states:
        raise LibertyError(f"{cell}: no leakage state was measured")
    lines.append(f"    cell_leakage_power : {number(sum(p for _, p in states) / len(states) * 1e12)};")
    for first, second in entry.pairs:
        lines.append(f'    pin_opposite ("{first}", "{second}");')
    for pin, kind in POWER_PINS.items():
        lines += [f"    pg_pin ({pin}) {{", f"      pg_type : {kind};", f"      voltage_name : {pin};", "    }"]
    for vector, power in states:
        lines += ["    leakage_power () {", f"      value : {number(power * 1e12)};",
                  f'      when : "{when(vector)}";', "    }"]

    # Inputs
    for pin in cell_logic.inputs:
        try:
            rise = figures["capacitance"][(pin, "rise")] * 1e12
            fall = figures["capacitance"][(pin, "fall")] * 1e12
        except KeyError:
            raise LibertyError(f"{cell}: no capacitance was measured on {pin}") from None
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};",
                  f"      max_transition : {number(grid.slews_ns[-1])};", "    }"]

    # Bias pins carry no signal
    for pin in bias:
        lines += [f"    pin ({pin}) {{", "      direction : inout;", "      is_analog : true;", "    }"]

    # Outputs
    for output, function in cell_logic.outputs.items():
        arcs = sorted((key, value) for key, value in figures["arcs"].items() if key[1] == output)
        if not arcs:
            raise LibertyError(f"{cell}: output {output} has no arc")
        rows = [line for _, figure in arcs for line in ns(figure["transition"])]
        limit = max_capacitance(grid, rows, grid.slews_ns[-1])
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{function}";',
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                  f"      max_capacitance : {number(limit)};"]
        for related in sorted({key[0] for key, _ in arcs}):
            sense = sense_of(cell_logic, entry, related, output)
            rise = figures["arcs"].get((related, output, "rise"))
            fall = figures["arcs"].get((related, output, "fall"))
            if rise is None or fall is None:
                raise LibertyError(f"{cell}: arc {related} to {output} lacks an edge")
            lines += ["      timing () {", f'        related_pin : "{related}";',
                      f"        timing_sense : {sense};", "        timing_type : combinational;"]
            lines += table_lines("cell_rise", template, grid, ns(rise["delay"]), 8)
            lines += table_lines("rise_transition", template, grid, ns(rise["transition"]), 8)
            lines += table_lines("cell_fall", template, grid, ns(fall["delay"]), 8)
            lines += table_lines("fall_transition", template, grid, ns(fall["transition"]), 8)
            lines.append("      }")
            lines += ["      internal_power () {", f'        related_pin : "{related}";']
            lines += table_lines("rise_power", power_template, grid, pj(rise["energy"]), 8)
            lines += table_lines("fall_power", power_template, grid, pj(fall["energy"]), 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def ns(table):
    return [[value * 1e9 for value in line] for line in table]


def pj(table):
    return [[value * 1e12 for value in line] for line in table]


def sense_of(cell_logic, entry, related, output):
    senses = {arc.sense for arc in logic.arcs(cell_logic, entry.pairs)
              if arc.related == related and arc.output == output}
    if len(senses) != 1:
        return "non_unate"
    return senses.pop()


def header_lines(name, corner, swing, grid):
    limits = logic.THRESHOLDS[swing]
    size = f"{len(grid.slews_ns)}x{len(grid.loads_pf)}"
    lines = [
        f"/* {name}: generated by jibeline.characterise from the extracted netlists; do not edit */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_max_transition : " + number(grid.slews_ns[-1]) + ";",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
    ]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {number(limits.delay_pct)};",
                  f"  output_threshold_pct_{edge} : {number(limits.delay_pct)};",
                  f"  slew_lower_threshold_pct_{edge} : {number(limits.slew_low_pct)};",
                  f"  slew_upper_threshold_pct_{edge} : {number(limits.slew_high_pct)};"]
    lines += [
        "  slew_derate_from_library : 1;",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VDD, {number(corner.vdd)});",
        "  voltage_map (VSS, 0);",
        f"  lu_table_template (delay_{size}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(grid.slews_ns)}");',
        f'    index_2 ("{row(grid.loads_pf)}");',
        "  }",
        f"  power_lut_template (energy_{size}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(grid.slews_ns)}");',
        f'    index_2 ("{row(grid.loads_pf)}");',
        "  }",
    ]
    return lines


def cell_area(lef_pattern, cell):
    path = lef_pattern.format(cell=cell)
    try:
        size, _ = lef.read_lef(path)
    except (FileNotFoundError, ValueError) as error:
        raise LibertyError(f"{path}: {error}") from None
    if size is None:
        raise LibertyError(f"{path}: the LEF has no SIZE")
    return size[0] * size[1]


def write_all(chosen, entries, figures, cells, lef_pattern, out):
    os.makedirs(out, exist_ok=True)
    written = []
    for corner in chosen:
        for swing in ("full", "low"):
            members = [cell for cell in cells if logic.CELLS[cell].swing == swing]
            if not members:
                continue
            grids = {logic.CELLS[cell].grid for cell in members}
            if len(grids) != 1:
                raise LibertyError(f"cells of one library file must share a table grid: {', '.join(members)}")
            name = library_name(corner.name, swing)
            lines = header_lines(name, corner, swing, grids.pop())
            for cell in members:
                lines += cell_lines(cell, entries[cell], logic.CELLS[cell], figures[(corner.name, cell)],
                                    cell_area(lef_pattern, cell))
            lines.append("}")
            path = os.path.join(out, f"{name}.lib")
            with open(path, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            written.append(path)
    return written


def read_table(path, cell, pin, related, kind, group="timing"):
    # Reads back what write_all wrote: one table of one arc
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise LibertyError(f"{path}: the Liberty file is missing") from None
    cell_match = re.search(rf"\n  cell \({re.escape(cell)}\) \{{\n(.*?)\n  \}}\n", text, re.DOTALL)
    if not cell_match:
        raise LibertyError(f"{path}: no cell {cell}")
    pin_match = re.search(rf"\n    pin \({re.escape(pin)}\) \{{\n(.*?)\n    \}}(\n|$)", cell_match.group(1), re.DOTALL)
    if not pin_match:
        raise LibertyError(f"{path}: {cell} has no pin {pin}")
    for found in re.finditer(rf"      {group} \(\) \{{\n(.*?)\n      \}}", pin_match.group(1), re.DOTALL):
        body = found.group(1)
        if f'related_pin : "{related}";' not in body:
            continue
        table = re.search(rf"{kind} \(\w+\) \{{\n\s*index_1 \(\"(.*?)\"\);\n\s*index_2 \(\"(.*?)\"\);\n"
                          rf"\s*values \( \\\n(.*?)\n\s*\);", body, re.DOTALL)
        if not table:
            raise LibertyError(f"{path}: {cell} {related} to {pin} has no {kind}")
        slews = [float(value) for value in table.group(1).split(",")]
        loads = [float(value) for value in table.group(2).split(",")]
        values = [[float(value) for value in line.strip().strip('\\').strip().strip(',').strip('"').split(",")]
                  for line in table.group(3).splitlines()]
        return slews, loads, values
    raise LibertyError(f"{path}: {cell} has no arc from {related} to {pin}")
