"""Front-end offset bench"""
import argparse
import multiprocessing
import os
import re
import statistics
import sys
import time

from .. import characterise, corners, measure
from . import ladder, link

DECK = "benches/offset.sp"
NETLIST = link.JOINED.format(cell="jl_rep_low_1")
FIGURE = "low_mv"
# The conditions of the row low_offset
CONDITIONS = ("slow_1p08V_125C@85", "slow_1p08V_125C@125")
KIT_LIB = re.compile(r"^\.lib\s", re.IGNORECASE)


class OffsetError(Exception):
    pass


def deck_lines(netlist, header_lines, deck=DECK):
    """The bench deck with its own title, the given models and conditions, and the cells' netlist.

    The deck's .lib lines name the kit's models, which signoff supplies in their place, so they go.
    """
    try:
        with open(deck) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise OffsetError(f"{deck}: the bench deck is missing") from None
    if not lines or not lines[0].startswith("*"):
        raise OffsetError(f"{deck}: the deck has no title line")
    body = [line for line in lines[1:] if not KIT_LIB.match(line)]
    return [lines[0]] + header_lines + [f'.include "{os.path.abspath(netlist)}"'] + body


def header_lines(corner, temp, seed=None):
    """Models, temperature and vdd as signoff writes them; a seed draws one mismatch sample."""
    lines = corners.model_lines(corner, mismatch=seed is not None)
    lines += [f".option seed={seed or 1}", f".temp {temp:g}", f".param vdd={corner.vdd:g}"]
    return lines


def printed(output, name, source):
    """The one finite number that a run prints under name."""
    return measure.printed(output, name, source, OffsetError)


def parse(output, source):
    """The one figure that a run prints, in mV."""
    return printed(output, FIGURE, source)


def run(netlist, corner, temp, seed, folder, deck=DECK):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "offset.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck_lines(netlist, header_lines(corner, temp, seed), deck)) + "\n")
    try:
        output = characterise.run_ngspice(path, folder)
    except characterise.CharacteriseError as error:
        raise OffsetError(str(error)) from None
    for marker in ("error", "singular matrix", "aborted"):
        if marker in output.lower():
            raise OffsetError(f"{os.path.join(folder, 'offset.log')}: ngspice reported '{marker}'")
    return parse(output, os.path.join(folder, "offset.log"))


def spread(values):
    """Mean, standard deviation and mean plus and minus three of them, as the row's statistic takes them."""
    if len(values) < 2:
        raise OffsetError(f"{len(values)} samples give no spread")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return {"mean_mv": mean, "sigma_mv": sigma, "low_mv": mean - 3 * sigma, "high_mv": mean + 3 * sigma}


def _sample(job):
    netlist, condition, seed, out = job
    corner, temp = link.condition_at(corners.read(corners.LIMITS), condition)
    folder = os.path.join(out, f"{corner.name}_{temp:g}C_{seed}")
    try:
        return job, run(netlist, corner, temp, seed, folder), ""
    except OffsetError as error:
        return job, None, str(error)


def draw(args):
    """One draw of samples at each condition, with seeds from the given one up."""
    work = [(args.netlist, condition, args.seed + sample, args.out)
            for condition in args.conditions for sample in range(args.samples)]
    started = time.monotonic()
    with multiprocessing.Pool(max(1, min(args.jobs, len(work)))) as pool:
        results = pool.map(_sample, work)
    failed = [error for _, value, error in results if error]
    if failed:
        raise OffsetError(f"{len(failed)} of {len(results)} samples gave no offset: {failed[0]}")
    for condition in args.conditions:
        values = [value for (_, where, _, _), value, _ in results if where == condition]
        found = spread(values)
        print(f"  {condition}, seeds {args.seed} to {args.seed + args.samples - 1}: mean {found['mean_mv']:.3f} mV, "
              f"sigma {found['sigma_mv']:.3f} mV, mean - 3 sigma {found['low_mv']:.3f} mV, "
              f"mean + 3 sigma {found['high_mv']:.3f} mV", flush=True)
    print(f"  {len(work)} samples in {time.monotonic() - started:.0f} s", flush=True)


# The link of the row: 2 mm segments at 0.5 Gb/s
LINK_UM = 2000
LINK_GBPS = 0.5


def _offset_link(job):
    condition, sense, offset_mv, netlist, out = job
    corner, temp = link.condition_at(corners.read(corners.LIMITS), condition)
    folder = os.path.join(out, f"{corner.name}_{temp:g}C")
    try:
        wire = ladder.read_wire(link.WIRE, res=corner.res, cap=corner.cap, spacing="min")
        header = link.own_header(corner, temp, os.path.join(folder, f"offset_{sense}"))
        base = link.link_named(link.OFFSET_LINK)
        source, reached, figures, window, _ = link.offset_link(base, offset_mv / 1000, sense, wire, LINK_UM, LINK_GBPS,
                                                               corner.vdd, header, netlist, folder,
                                                               lead_bits=link.BENCH_LEAD_BITS)
        found = {"source_mv": 1e3 * source, "pins_mv": 1e3 * reached, **window,
                 "swing_mv": figures["prbs"].get("swing_mv"),
                 **{f"lost_bits_{case}": figures[case]["lost_bits"] for case in link.CASES}}
        return job, found, ""
    except (link.LinkError, ladder.LadderError) as error:
        return job, {}, str(error).splitlines()[0]


def offset_link(args):
    """The link of jl_rep_low_1 with the offset at every front end, in each sense, at each condition."""
    netlist = link.write_netlist([link.LOW], args.out)
    work = [(condition, sense, args.offset_mv, netlist, args.out) for condition in args.conditions
            for sense in link.SENSES]
    started = time.monotonic()
    with multiprocessing.Pool(max(1, min(args.jobs, len(work)))) as pool:
        results = pool.map(_offset_link, work)
    for (condition, sense, offset_mv, _, _), found, error in results:
        print(f"  {condition}, {link.SENSES[sense] * offset_mv:+g} mV at the front end: "
              + (error or ", ".join(f"{key} {value:.4g}" for key, value in found.items() if value is not None)),
              flush=True)
    print(f"  {len(work)} links in {time.monotonic() - started:.0f} s", flush=True)
    if any(error for _, _, error in results):
        raise OffsetError("a link gave no figures")


def main(argv=None):
    parser = argparse.ArgumentParser(description="front-end offsets of jl_rep_low_1 outside signoff")
    commands = parser.add_subparsers(dest="command", required=True)
    sample = commands.add_parser("draw", help="a draw of offsets with seeds of your own")
    sample.add_argument("--seed", type=int, required=True, help="the first seed of the draw")
    sample.add_argument("--samples", type=int, default=200)
    sample.add_argument("--conditions", nargs="+", default=list(CONDITIONS))
    sample.add_argument("--netlist", default=NETLIST)
    sample.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    sample.add_argument("--out", default="build/offset")
    with_link = commands.add_parser("link", help="the link with an offset at every front end, in each sense")
    with_link.add_argument("--offset-mv", type=float, required=True, help="the offset at each front end's pins")
    with_link.add_argument("--conditions", nargs="+", default=list(CONDITIONS))
    with_link.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    with_link.add_argument("--out", default="build/offset_link")
    args = parser.parse_args(argv)
    try:
        if args.command == "draw":
            draw(args)
        else:
            offset_link(args)
    except (OffsetError, corners.CornerError, link.LinkError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
