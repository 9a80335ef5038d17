"""Reference wire figures"""
import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time

import klayout.db as db

from .. import kit, measure, template
from . import ladder

METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)

CELL = "m5_pair"
NETS = ("VSS", "P", "N", "VSS")
LENGTHS_UM = (100.0, 200.0)
EPSILON_0 = 8.8541878128e-3  # fF/um
MAGIC_TIMEOUT = 300
SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "wire_extract.tcl")
FIGURES = ("ohm_per_um", "ground_ff_per_um", "shield_ff_per_um", "partner_ff_per_um")
CAPACITANCES = ("ground_ff_per_um", "shield_ff_per_um", "partner_ff_per_um")
LADDER = ("ohm_per_um", "ohm_per_um_wcs", "ground_ff_per_um", "ground_ff_per_um_wcs", "shield_ff_per_um",
          "shield_ff_per_um_wcs", "partner_ff_per_um", "partner_ff_per_um_wcs")
# The wide pair's gaps in minimum spaces
WIDE_SPACES = 2
# Segment on which the two worst-case methods are compared
COMPARE_UM = 2000.0

# The high-resistance, high-capacitance variant hrhc has the Metal5 sheet of
# 103 mohm/sq, which is also the LEF's RPERSQ. Its resistance is taken as it
# stands, its capacitances only as ratios to the typical style's.
STYLES = {"typical": "ngspice()", "wcs": "ngspice(hrhc)"}
EXT_KEYWORDS = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "port", "node", "equiv",
                "substrate", "cap"}
RES_KEYWORDS = {"scale", "rnode", "resist"}
NUMBER = r"([-+0-9.eE]+)"


class WireError(RuntimeError):
    pass


def platform_file(kit_name, *parts):
    kit.kit_root(kit_name)
    return os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", kit_name, *parts)


def _read(path, what):
    if not os.path.isfile(path):
        raise WireError(f"{what} {path} is missing")
    with open(path) as handle:
        return handle.read()


def _float(text, where):
    return measure.finite(text, None, where, WireError)


def _floats(words, count, where):
    if len(words) < count:
        raise WireError(f"{where}: expected {count} numbers, found {len(words)}")
    return [_float(word, where) for word in words[:count]]


def _search(pattern, text, what, path):
    match = re.search(pattern, text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise WireError(f"{path} gives no {what}")
    return _float(match.group(1), f"{path}, {what}")


def geometry(kit_name=template.KIT):
    """Metal5 width, space and thickness (um) and sheet resistance (ohm/sq) from the tech LEF."""
    path = platform_file(kit_name, "lef", "sg13g2_tech.lef")
    text = _read(path, "technology LEF")
    block = re.search(r"^LAYER Metal5\s*$(.*?)^END Metal5", text, re.MULTILINE | re.DOTALL)
    if block is None:
        raise WireError(f"{path} has no LAYER Metal5")
    body = block.group(1)

    # Take the space at zero width and run length
    if "SPACINGTABLE" in body:
        space = _search(rf"SPACINGTABLE.*?^\s*WIDTH\s+0(?:\.0*)?\s+{NUMBER}", body, "Metal5 spacing table", path)
    else:
        space = _search(rf"^\s*SPACING\s+{NUMBER}\s*;", body, "Metal5 SPACING", path)
    return {
        "width_um": _search(rf"^\s*WIDTH\s+{NUMBER}\s*;", body, "Metal5 WIDTH", path),
        "space_um": space,
        "thickness_um": _search(rf"^\s*THICKNESS\s+{NUMBER}\s*;", body, "Metal5 THICKNESS", path),
        "sheet_ohm": _search(rf"RPERSQ\s+{NUMBER}\s*;", body, "Metal5 RPERSQ", path),
    }


def stack(kit_name=template.KIT):
    """Metal5 height over the substrate (um) and the permittivity around and below it, from the kit's ITF."""
    path = os.path.join(kit.kit_root(kit_name), "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
    layers = []
    for number, line in enumerate(_read(path, "ITF stack").splitlines(), 1):
        match = re.match(r"\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{(.*)\}\s*$", line)
        if match is None:
            continue
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(3)))
        where = f"{path}:{number}"
        if "THICKNESS" not in fields or (match.group(1) == "DIELECTRIC" and "ER" not in fields):
            raise WireError(f"{where}: {match.group(2)} lacks its thickness or permittivity")
        layers.append((match.group(1), match.group(2), _float(fields["THICKNESS"], where),
                       _float(fields["ER"], where) if "ER" in fields else None))

    # Sit Metal5 on the bottom of the dielectric listed above it
    names = [name for _, name, _, _ in layers]
    if "Metal5" not in names:
        raise WireError(f"{path} has no CONDUCTOR Metal5")
    index = names.index("Metal5")
    if index == 0 or layers[index - 1][0] != "DIELECTRIC":
        raise WireError(f"{path}: Metal5 has no dielectric listed above it")
    below = [(thickness, er) for kind, _, thickness, er in layers[index + 1:] if kind == "DIELECTRIC"]
    height = sum(thickness for thickness, _ in below)
    return {
        "height_um": height,
        "er_around": layers[index - 1][3],
        "er_below": height / sum(thickness / er for thickness, er in below),
        "source": path,
    }


def hand_estimate(kit_name=template.KIT, space_um=None):
    """Per-micrometre figures of one line of the pair from the tech LEF and the ITF stack.

    All three gaps are space_um wide, the LEF minimum unless given.
    """
    shape = geometry(kit_name)
    layers = stack(kit_name)
    width, space, thickness = shape["width_um"], shape["space_um"], shape["thickness_um"]
    if space_um is not None:
        if not _positive(space_um):
            raise WireError(f"space {space_um!r} is not a positive number of um")
        space = space_um
    height = layers["height_um"]

    # Take resistance from the LEF sheet value
    ohm = shape["sheet_ohm"] / width

    # Couple through the sidewall plate and face fringes
    # Each face's field lines are taken as half circles from the line to its
    # nearer neighbour, so only the half of the face next to the gap counts.
    coupling = EPSILON_0 * layers["er_around"] * (thickness / space + 2 / math.pi * math.log(1 + width / space))

    # Share the group's capacitance to the substrate
    # The substrate lies more than ten pitches down and sees the four lines as
    # one strip. Sakurai's single-line formula gives the strip's capacitance,
    # and a line takes the charge that a thin strip carries over its part of
    # the width (the arcsine law), each gap split at its middle.
    group = 4 * width + 3 * space
    strip = EPSILON_0 * layers["er_below"] * (1.15 * group / height + 2.80 * (thickness / height) ** 0.222)
    half = group / 2
    lower = -half + width + space / 2
    upper = lower + width + space
    share = (math.asin(upper / half) - math.asin(lower / half)) / math.pi
    return {
        "ohm_per_um": ohm,
        "ground_ff_per_um": strip * share,
        "shield_ff_per_um": coupling,
        "partner_ff_per_um": coupling,
        "height_um": height,
        "er_around": layers["er_around"],
        "er_below": layers["er_below"],
        "thickness_um": thickness,
    }


def rcx_table(path, layer=5, over=0, width=0.2, distance=0.21):
    """Coupling and fringe of one row of an OpenRCX pattern table, in fF/um.

    Each row holds the distance to both neighbours, the coupling to one
    neighbour, the fringe of one edge to ground and the resistance, per um in
    pF and kohm. OpenRCX adds the fringe once for each edge of a wire, and it
    takes resistance from the RESOVER tables, so the last column is not read.
    """
    lines = _read(path, "OpenRCX rules").splitlines()
    title = f"Metal {layer} OVER {over}".split()
    starts = [index for index, line in enumerate(lines) if line.split() == title]
    if len(starts) != 1:
        raise WireError(f"{path} has {len(starts)} sections '{' '.join(title)}', expected one")

    # Walk the distance tables of the section
    index = starts[0] + 1
    while index < len(lines) and lines[index].split()[:1] == ["DIST"]:
        where = f"{path}:{index + 1}"
        header = lines[index].split()
        if len(header) != 5 or header[1] != "count" or header[3] != "width":
            raise WireError(f"{where}: expected 'DIST count N width W', found '{lines[index].strip()}'")
        count = _float(header[2], where)
        if count != int(count) or count < 1:
            raise WireError(f"{where}: count {header[2]} is not a positive whole number")
        count = int(count)
        rows = []
        for offset in range(1, count + 1):
            row_where = f"{path}:{index + offset + 1}"
            words = lines[index + offset].split() if index + offset < len(lines) else []
            if len(words) != 4:
                raise WireError(f"{row_where}: expected 4 numbers, found '{' '.join(words)}'")
            rows.append(_floats(words, 4, row_where))
        end = index + count + 1
        if end >= len(lines) or lines[end].strip() != "END DIST":
            raise WireError(f"{path}:{end + 1}: the table of {count} rows does not end with END DIST")
        if abs(_float(header[4], where) - width) < 1e-9:
            for row_distance, coupling, fringe, _ in rows:
                if abs(row_distance - distance) < 1e-9:
                    return {"distance_um": row_distance, "coupling_ff_per_um": coupling * 1e3,
                            "fringe_ff_per_um": fringe * 1e3}
            raise WireError(f"{where}: no row at distance {distance:g} um")
        index = end + 1
    raise WireError(f"{path}: section '{' '.join(title)}' has no table for width {width:g} um")


def draw(length_um, folder, kit_name=template.KIT):
    """Write the four Metal5 lines of the given length and return the GDS path."""
    shape = geometry(kit_name)
    width = round(shape["width_um"] / template.DBU_UM)
    space = round(shape["space_um"] / template.DBU_UM)
    length = round(length_um / template.DBU_UM)
    if length <= 2 * width:
        raise ValueError(f"a wire of {length_um:g} um is too short for its end pins")

    layout = db.Layout()
    layout.dbu = template.DBU_UM
    layout.technology_name = template.TECHNOLOGY
    cell = layout.create_cell(CELL)

    # Draw the lines bottom up
    # Both ends of a line carry the same name. Magic 8.3.629's resistance
    # extraction crashes on a net with two port names (P_A and P_B).
    for index, net in enumerate(NETS):
        bottom = index * (width + space)
        cell.shapes(layout.layer(*METAL5)).insert(db.Box(0, bottom, length, bottom + width))
        for left in (0, length - width):
            pin = db.Box(left, bottom, left + width, bottom + width)
            cell.shapes(layout.layer(*METAL5_PIN)).insert(pin)
            cell.shapes(layout.layer(*METAL5_TEXT)).insert(db.Text(net, db.Trans(pin.center())))

    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{CELL}.gds")
    layout.write(path)
    return path


def _scale(words, where):
    rscale, cscale, lscale = _floats(words[1:], 3, where)
    return {"ohm": rscale / 1000, "af": cscale, "um": lscale / 100}


def _records(path, what):
    # Split each non-empty line of a Magic output into its words
    for number, line in enumerate(_read(path, what).splitlines(), 1):
        where = f"{path}:{number}"
        try:
            words = shlex.split(line)
        except ValueError:
            raise WireError(f"{where}: can't split '{line}'") from None
        if words:
            yield where, line, words


def read_ext(path):
    """Nodes and coupling capacitors of a Magic .ext file of a bare wire, in ohm, aF and um."""
    scale = None
    style = None
    nodes = {}
    couplings = {}
    for where, line, words in _records(path, "extraction output"):
        keyword = words[0]
        if keyword not in EXT_KEYWORDS:
            raise WireError(f"{where}: unexpected '{keyword}' in the extraction of a bare wire")
        if keyword == "scale":
            scale = _scale(words, where)
        elif keyword == "style":
            style = " ".join(words[1:])
        elif keyword == "node":
            if scale is None:
                raise WireError(f"{where}: node before the scale line")
            if len(words) < 6:
                raise WireError(f"{where}: node line is cut short")
            if words[1] in nodes:
                raise WireError(f"{where}: a second node named {words[1]}")
            ohm, af, x, y = _floats(words[2:], 4, where)
            nodes[words[1]] = {"ohm": ohm * scale["ohm"], "af": af * scale["af"],
                               "x_um": x * scale["um"], "y_um": y * scale["um"]}
        elif keyword == "cap":
            if scale is None:
                raise WireError(f"{where}: cap before the scale line")
            if len(words) != 4:
                raise WireError(f"{where}: expected 'cap node node value', found '{line.strip()}'")
            pair = frozenset(words[1:3])
            couplings[pair] = couplings.get(pair, 0.0) + _float(words[3], where) * scale["af"]
    if scale is None or not nodes:
        raise WireError(f"{path} has no scale line or no nodes")
    return {"style": style, "nodes": nodes, "couplings": couplings}


def read_res_ext(path):
    """Resistors of a Magic .res.ext file by net name, in ohm."""
    scale = None
    resistors = {}
    for where, line, words in _records(path, "resistance output"):
        if words[0] not in RES_KEYWORDS:
            raise WireError(f"{where}: unexpected '{words[0]}' in the resistance of a bare wire")
        if words[0] == "scale":
            scale = _scale(words, where)
        elif words[0] == "rnode":
            _floats(words[2:], 4, where)
        elif words[0] == "resist":
            if scale is None:
                raise WireError(f"{where}: resist before the scale line")
            if len(words) != 4 or words[1] != words[2]:
                raise WireError(f"{where}: expected one resistor from end to end, found '{line.strip()}'")
            resistors.setdefault(words[1], []).append(_float(words[3], where) * scale["ohm"])
    if not resistors:
        raise WireError(f"{path} has no resistors")
    return resistors


def _positive(number):
    return isinstance(number, (int, float)) and not isinstance(number, bool) and math.isfinite(number) \
        and number > 0


def within_factor(value, reference, factor):
    """Whether two positive figures lie within the given factor of each other, either way."""
    for name, number in (("value", value), ("reference", reference), ("factor", factor)):
        if not _positive(number):
            raise ValueError(f"{name} {number!r} is not a positive number, so no ratio can be judged")
    if factor < 1:
        raise ValueError(f"factor {factor:g} is below 1")
    return 1 / factor <= value / reference <= factor


def extract(length_um, folder, kit_name=template.KIT, corner="typical"):
    """Draw and extract one length with the kit's Magic set-up in one style; return the parsed output."""
    style = STYLES[corner]
    root = kit.kit_root(kit_name)
    magic = shutil.which("magic")
    if magic is None:
        raise WireError("magic is not on PATH, so the wire can't be extracted")
    rcfile = os.path.join(root, "libs.tech", "magic", f"{kit_name}.magicrc")
    if not os.path.isfile(rcfile):
        raise WireError(f"the kit's Magic set-up {rcfile} is missing")

    # Draw into a clean folder
    work = os.path.join(folder, f"{CELL}_{corner}_{length_um:g}um")
    shutil.rmtree(work, ignore_errors=True)
    gds = draw(length_um, work, kit_name)

    # Run Magic on the extraction script
    environment = dict(os.environ, PDK=kit_name, PDK_ROOT=os.path.dirname(root),
                       WIRE_GDS=os.path.basename(gds), WIRE_CELL=CELL, WIRE_STYLE=style)
    start = time.monotonic()
    try:
        run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", rcfile, SCRIPT], cwd=work,
                             env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                             timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise WireError(f"magic did not finish {length_um:g} um within {MAGIC_TIMEOUT} s") from None
    seconds = time.monotonic() - start
    log = os.path.join(work, "magic.log")
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise WireError(f"magic stopped with code {run.returncode} on {length_um:g} um, see {log}")
    if "WIRE EXTRACTED" not in run.stdout:
        raise WireError(f"magic did not reach the end of {SCRIPT}, see {log}")

    # Read both outputs
    ext = read_ext(os.path.join(work, f"{CELL}.ext"))
    if ext["style"] != style:
        raise WireError(f"magic extracted {length_um:g} um in style {ext['style']}, not {style}, see {log}")
    resistors = read_res_ext(os.path.join(work, f"{CELL}.res.ext"))
    return {"length_um": length_um, "seconds": seconds, "ext": ext, "resistors": resistors}


def line_values(run):
    """Totals of the true and complement lines of one extracted length."""
    nodes = run["ext"]["nodes"]
    if len(nodes) != len(NETS):
        raise WireError(f"{run['length_um']:g} um: expected {len(NETS)} nodes, found {sorted(nodes)}")
    order = sorted(nodes, key=lambda name: nodes[name]["y_um"])
    for name, net in zip(order, NETS):
        if name != net and not name.startswith(net + "_"):
            raise WireError(f"{run['length_um']:g} um: line {net} came out as node {name}")
    couplings = run["ext"]["couplings"]
    coupling = lambda a, b: couplings.get(frozenset((a, b)), 0.0)

    values = {}
    for index, shield, far in ((1, 0, 3), (2, 3, 0)):
        name = order[index]
        resistors = run["resistors"].get(name, [])
        if len(resistors) != 1:
            raise WireError(f"{run['length_um']:g} um: line {name} has {len(resistors)} resistors, expected one")
        values[name] = {
            "ohm": resistors[0],
            "ground_af": nodes[name]["af"],
            "shield_af": coupling(name, order[shield]),
            "partner_af": coupling(name, order[3 - index]),
            "far_shield_af": coupling(name, order[far]),
        }
    return values


def corner_figures(folder, kit_name, corner, lengths):
    """Per-micrometre figures of the true line in one style, from two lengths so end effects cancel."""
    short, long = sorted(lengths)
    if long - short < 10:
        raise ValueError(f"lengths {short:g} um and {long:g} um are too close to difference")
    runs = []
    for length in (short, long):
        run = extract(length, folder, kit_name, corner)
        print(f"  extracted {length:g} um in style {STYLES[corner]} in {run['seconds']:.1f} s", flush=True)
        runs.append(run)
    totals = [line_values(run) for run in runs]
    span = long - short

    # Difference the two lengths per line
    per_line = {}
    for name in totals[0]:
        first, second = totals[0][name], totals[1][name]
        step = lambda key, unit: (second[key] - first[key]) / span * unit
        per_line[name] = {
            "ohm_per_um": step("ohm", 1),
            "ground_ff_per_um": step("ground_af", 1e-3),
            "shield_ff_per_um": step("shield_af", 1e-3),
            "partner_ff_per_um": step("partner_af", 1e-3),
            "far_shield_ff_per_um": step("far_shield_af", 1e-3),
        }

    # Check that both lines agree
    true, complement = per_line["P"], per_line["N"]
    for key in FIGURES:
        if abs(true[key] - complement[key]) > 0.01 * abs(true[key]):
            raise WireError(f"lines P and N disagree on {key}: {true[key]:.6g} and {complement[key]:.6g}")
    for key in FIGURES:
        if not true[key] > 0:
            raise WireError(f"extracted {key} in style {STYLES[corner]} is {true[key]:.6g}, not positive")
    return dict(true, seconds=sum(run["seconds"] for run in runs))


def figures(folder, kit_name=template.KIT, lengths=LENGTHS_UM):
    """Magic's figures in the typical style and again in the high-resistance, high-capacitance style."""
    typical = corner_figures(folder, kit_name, "typical", lengths)
    wcs = corner_figures(folder, kit_name, "wcs", lengths)
    return {
        "ohm_per_um": typical["ohm_per_um"],
        "ohm_per_um_wcs": wcs["ohm_per_um"],
        "ground_ff_per_um": typical["ground_ff_per_um"],
        "ground_ff_per_um_wcs": wcs["ground_ff_per_um"],
        "shield_ff_per_um": typical["shield_ff_per_um"],
        "shield_ff_per_um_wcs": wcs["shield_ff_per_um"],
        "partner_ff_per_um": typical["partner_ff_per_um"],
        "partner_ff_per_um_wcs": wcs["partner_ff_per_um"],
        "far_shield_ff_per_um": typical["far_shield_ff_per_um"],
        "style": STYLES["typical"],
        "style_wcs": STYLES["wcs"],
        "lengths_um": sorted(lengths),
        "seconds": typical["seconds"] + wcs["seconds"],
    }


def _checked(values):
    for key, value in values.items():
        if not _positive(value):
            raise WireError(f"{key} = {value!r} is not a positive number, so the wire figures are not written")
    return values


def wcs_ratios(magic):
    """Magic's capacitance in style hrhc over its typical one, for each component of the ladder."""
    # The ground ratio (1.137 with Magic 8.3.629) is above the kit's area and perimeter coefficient ratios
    # (1.091 and 1.100), because a line between neighbours keeps only about 2% of its fringe under Magic's
    # shielding model. It is used as extracted: it agrees within 1% with the kit's own max over nom fringe
    # ratio (1.130), and it is the larger figure, on the safe side for a slow corner.
    ratios = {}
    for key in CAPACITANCES:
        typical = magic.get(key)
        worst = magic.get(f"{key}_wcs")
        if not (_positive(typical) and _positive(worst)):
            raise WireError(f"Magic's {key} is {typical!r} typical and {worst!r} at wcs, so it gives no wcs ratio")
        if not worst > typical:
            raise WireError(f"Magic's {key} at wcs, {worst:.6g}, is not above the typical {typical:.6g}")
        ratios[key] = worst / typical
    return ratios


def _with_wcs(figures, ratios):
    # Add each capacitance at wcs
    ordered = {}
    for key, value in figures.items():
        ordered[key] = value
        if key in ratios:
            ordered[f"{key}_wcs"] = value * ratios[key]
    return _checked(ordered)


def ladder_figures(magic, rcx):
    """Figures the ladder reads: R from Magic, C from the OpenRCX table, and C at wcs scaled by Magic's ratios."""
    # Count the OpenRCX fringe once per edge
    # It lumps the second neighbours, which are VSS or the partner's far side here.
    return _with_wcs({
        "ohm_per_um": magic["ohm_per_um"],
        "ohm_per_um_wcs": magic["ohm_per_um_wcs"],
        "ground_ff_per_um": 2 * rcx["fringe_ff_per_um"],
        "shield_ff_per_um": rcx["coupling_ff_per_um"],
        "partner_ff_per_um": rcx["coupling_ff_per_um"],
    }, wcs_ratios(magic))


def split_figures(magic, rcx, hand):
    """Ladder figures with each edge's OpenRCX total split between neighbour and ground as the hand estimate does."""
    for key in ("partner_ff_per_um", "ground_ff_per_um"):
        if not _positive(hand[key]):
            raise WireError(f"hand {key} = {hand[key]!r} is not a positive number, so it can't split the table")

    # Split each edge in the hand estimate's proportion
    edge = rcx["coupling_ff_per_um"] + rcx["fringe_ff_per_um"]
    neighbour = hand["partner_ff_per_um"]
    ground = hand["ground_ff_per_um"] / 2
    coupling = edge * neighbour / (neighbour + ground)

    # Take the minimum space's wcs ratios
    # Magic extracts the pair at the minimum space only.
    return _with_wcs({
        "ohm_per_um": magic["ohm_per_um"],
        "ohm_per_um_wcs": magic["ohm_per_um_wcs"],
        "ground_ff_per_um": 2 * (edge - coupling),
        "shield_ff_per_um": coupling,
        "partner_ff_per_um": coupling,
    }, wcs_ratios(magic))


def spaced_figures(space_um, magic, rules, kit_name=template.KIT):
    """Ladder figures of the pair with all three gaps space_um wide, R from Magic at the minimum space."""
    minimum = geometry(kit_name)["space_um"]
    if space_um < minimum - 1e-9:
        raise WireError(f"a space of {space_um:g} um is below the Metal5 minimum of {minimum:g} um")
    rcx = rcx_table(rules, distance=space_um)
    if abs(space_um - minimum) < 1e-9:
        return ladder_figures(magic, rcx)

    # Beyond the minimum distance the table lumps the neighbour into the fringe
    # and gives no coupling, so only its total per edge is used.
    return split_figures(magic, rcx, hand_estimate(kit_name, space_um))


def per_line_load(figures, suffix=""):
    """Load of one line in pF/mm with the partner switching the other way; suffix "_wcs" takes the wcs figures."""
    return figures[f"ground_ff_per_um{suffix}"] + figures[f"shield_ff_per_um{suffix}"] + \
        2 * figures[f"partner_ff_per_um{suffix}"]


def kit_rules(corner, kit_name=template.KIT):
    """The kit's OpenRCX rules of one corner (max, nom or min)."""
    return os.path.join(kit.kit_root(kit_name), "libs.tech", "librelane", "openrcx", f"{kit_name}.{corner}.magic.rules")


def rule_ratios(maximum, nominal, distance=0.21):
    """Coupling and fringe of the max rules over the nom rules, each on its own, at one distance."""
    high = rcx_table(maximum, distance=distance)
    low = rcx_table(nominal, distance=distance)
    ratios = {}
    for key in ("coupling_ff_per_um", "fringe_ff_per_um"):
        if not (_positive(high[key]) and _positive(low[key])):
            raise WireError(f"{key} is {high[key]:.6g} in {maximum} and {low[key]:.6g} in {nominal} at "
                            f"{distance:g} um, so it gives no max over nom ratio")
        ratios[key] = high[key] / low[key]
    return ratios


def max_figures(rcx, ratios, length_um=COMPARE_UM):
    """C at the slow corner by the second method: the platform's typical row scaled by the kit's max over nom."""
    figures = _checked({
        "coupling_ratio": ratios["coupling_ff_per_um"],
        "fringe_ratio": ratios["fringe_ff_per_um"],
        "ground_ff_per_um": 2 * rcx["fringe_ff_per_um"] * ratios["fringe_ff_per_um"],
        "shield_ff_per_um": rcx["coupling_ff_per_um"] * ratios["coupling_ff_per_um"],
        "partner_ff_per_um": rcx["coupling_ff_per_um"] * ratios["coupling_ff_per_um"],
    })
    return dict(figures, distance_um=rcx["distance_um"], length_um=length_um,
                line_ff=per_line_load(figures) * length_um)


def ladder_line_ff(path, length_um=COMPARE_UM):
    """Capacitance of one line of the pair in a wcs ladder, summed from its capacitors, with the partner
    switching the other way."""
    pair = ladder.read_wire(path, res="wcs", cap="wcs")
    _, ground, coupling = ladder.totals(ladder.pair_subckt("pair", pair, length_um))
    return 1e15 * (ground / 2 + 2 * coupling)


def _toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, float):
        text = f"{value:.6g}"
        return text if any(mark in text for mark in ".en") else text + ".0"
    return str(value)


def _table(values):
    return [f"{key} = {_toml_value(value)}" for key, value in values.items()]


def write_figures(path, magic, hand, rcx, kit_name=template.KIT, wide=None, maximum=None):
    """Write the ladder's figures at the top level, with Magic's, the hand and the OpenRCX figures beside them.

    The figures of a wider pair, with their space_um, go into the table [wide] if given, and the second
    method's figures at the slow corner into [openrcx_max].
    """
    figures = ladder_figures(magic, rcx)
    ratios = wcs_ratios(magic)
    if wide is not None:
        _checked(wide)
    if maximum is not None:
        _checked(maximum)
    to_table = magic["partner_ff_per_um"] / rcx["coupling_ff_per_um"]
    to_hand = magic["partner_ff_per_um"] / hand["partner_ff_per_um"]
    lines = [f"# Generated by `python -m jibeline.bench.wire`, with C from OpenRCX because Magic's Metal5 coupling is "
             f"{to_table:.2f} times OpenRCX's and {to_hand:.2f} times the hand estimate's"]
    lines += ["# C at wcs is OpenRCX's times Magic's hrhc over typical for the same component, from [magic_wcs_ratio]"]
    lines += _table(figures) + ['resistance_source = "magic"', 'capacitance_source = "openrcx"']
    lines += ["", "[magic]", f"kit = {_toml_value(kit_name)}"] + _table(magic)
    lines += ["", "[magic_wcs_ratio]"] + _table(ratios)
    lines += ["", "[hand]"] + _table(hand)
    lines += ["", "[openrcx]"] + _table(rcx)
    if wide is not None:
        lines += ["", f"# R from Magic at the minimum space, C from the OpenRCX row at {wide['space_um']:g} um split "
                      "between neighbour and ground as the hand estimate splits it there, C at wcs scaled by the "
                      "minimum space's [magic_wcs_ratio]", "[wide]"] + _table(wide)
    if maximum is not None:
        lines += ["", f"# C at wcs by a second method: [openrcx] scaled by the kit's max over nom OpenRCX rules at "
                      f"{maximum['distance_um']:g} um, coupling and fringe each by its own ratio; line_ff is one "
                      f"line's load on {maximum['length_um']:g} um with the partner switching the other way",
                  "[openrcx_max]"] + _table(maximum)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="extract the reference wire's figures per micrometre")
    parser.add_argument("--out", default="build/wire")
    parser.add_argument("--kit", default=template.KIT)
    args = parser.parse_args(argv)
    try:
        print(f"draw and extract the Metal5 pair at {LENGTHS_UM[0]:g} um and {LENGTHS_UM[1]:g} um", flush=True)
        extracted = figures(args.out, args.kit)
        print("hand estimate from the tech LEF and the ITF stack", flush=True)
        hand = hand_estimate(args.kit)
        rules = platform_file(args.kit, "IHP_rcx_patterns.rules")
        print(f"OpenRCX row from {rules}", flush=True)
        rcx = rcx_table(rules)
        space = WIDE_SPACES * geometry(args.kit)["space_um"]
        print(f"wide pair at {space:g} um from the OpenRCX row there and the hand estimate's split", flush=True)
        wide = dict(space_um=space, **spaced_figures(space, extracted, rules, args.kit))
        maximum_rules, nominal_rules = kit_rules("max", args.kit), kit_rules("nom", args.kit)
        print(f"second method at wcs from {maximum_rules} over {nominal_rules}", flush=True)
        maximum = max_figures(rcx, rule_ratios(maximum_rules, nominal_rules, rcx["distance_um"]))
        path = write_figures(os.path.join(args.out, f"{CELL}.toml"), extracted, hand, rcx, args.kit, wide, maximum)
        ladder_ff = ladder_line_ff(path)
    except (ValueError, RuntimeError, OSError, ladder.LadderError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print the figures side by side
    top = ladder_figures(extracted, rcx)
    print(f"{'figure':<22} {'ladder':>10} {'magic':>10} {'hand':>10} {'magic/hand':>11}")
    for key in LADDER:
        hand_value = hand[key.removesuffix("_wcs")]
        print(f"{key:<22} {top[key]:10.4g} {extracted[key]:10.4g} {hand_value:10.4g} "
              f"{extracted[key] / hand_value:11.2f}")
    for key in LADDER:
        print(f"{key:<22} {wide[key]:10.4g} at {wide['space_um']:g} um")
    ratios = wcs_ratios(extracted)
    print("magic hrhc over typical: " + ", ".join(f"{key} {value:.4f}" for key, value in ratios.items()))
    for suffix, name in (("", "typical"), ("_wcs", "wcs")):
        print(f"per-line load at {name} with the partner switching the other way: "
              f"{per_line_load(top, suffix):.4f} pF/mm at {rcx['distance_um']:g} um, "
              f"{per_line_load(wide, suffix):.4f} pF/mm at {wide['space_um']:g} um")
    print(f"kit max over nom at {maximum['distance_um']:g} um: coupling {maximum['coupling_ratio']:.4f}, "
          f"fringe {maximum['fringe_ratio']:.4f}")

    # Compare both wcs methods on one line
    print(f"one line on {COMPARE_UM:g} um at wcs: {ladder_ff:.1f} fF from the ladder's capacitors, "
          f"{maximum['line_ff']:.1f} fF from the kit's max over nom rules, ratio {ladder_ff / maximum['line_ff']:.4f}")
    print(f"magic coupling over OpenRCX {extracted['partner_ff_per_um'] / rcx['coupling_ff_per_um']:.2f}, "
          f"magic far shield {extracted['far_shield_ff_per_um']:.4g} fF/um")
    print(f"magic took {extracted['seconds']:.1f} s; wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
