"""Parallel fingers of an extracted netlist"""
import argparse
import os
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


class ParallelError(Exception):
    pass


def merge(text, source="netlist"):
    """Join identical MOS fingers into one instance with m, keeping every other line as it is.

    Fingers are identical when their nodes, in order, their model and every parameter agree,
    so the merged netlist is the same circuit and only runs faster."""
    kept = []
    counts = {}
    order = []
    first_device = None
    fingers = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if line.startswith("+"):
            raise ParallelError(f"{source}:{number}: a continuation line is not read here")
        if not words or words[0][0] not in "Xx" or len(words) < 6 or words[5] not in MOS_MODELS:
            if words and words[0][0] in "Xx" and any(word in MOS_MODELS for word in words[1:]):
                raise ParallelError(f"{source}:{number}: a MOS line without four nodes before its model: {line}")
            kept.append(line)
            continue
        parameters = words[6:]
        for parameter in parameters:
            name, equals, value = parameter.partition("=")
            if not equals or not name or not value:
                raise ParallelError(f"{source}:{number}: '{parameter}' is not a parameter")
            if name.lower() == "m":
                raise ParallelError(f"{source}:{number}: the finger already has m={value}")
        if first_device is None:
            first_device = len(kept)
        key = tuple(words[1:])
        if key not in counts:
            counts[key] = 0
            order.append((words[0], key))
        counts[key] += 1
        fingers += 1
    if first_device is None:
        raise ParallelError(f"{source}: no MOS device was found")

    # Put the merged devices where the first finger stood
    devices = [f"{name} {' '.join(key)} m={counts[key]}" for name, key in order]
    merged = kept[:first_device] + devices + kept[first_device:]
    return "\n".join(merged) + "\n", fingers, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description="join identical fingers of an extracted netlist with m")
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, fingers, devices = merge(text, args.netlist)
    except FileNotFoundError:
        print(f"error: {args.netlist}: the extracted netlist is missing", file=sys.stderr)
        return 1
    except ParallelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(merged)
    print(f"{args.netlist}: {fingers} fingers in {devices} instances, wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
