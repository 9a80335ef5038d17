"""Waveform measurements"""
import math
import re


class MeasureError(Exception):
    pass


def finite(text, what, source, error=MeasureError):
    """The finite number that text spells, or error naming where, and what where it is given."""
    named = f"{what} = '{text}'" if what else f"'{text}'"
    try:
        value = float(text)
    except ValueError:
        raise error(f"{source}: {named} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{source}: {named} is not finite")
    return value


def printed(output, name, source, error=MeasureError):
    """The one finite number that an ngspice run prints as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise error(f"{source}: {len(found)} values of {name} where one was expected")
    return finite(found[0], name, source, error)


def read_wrdata(path, names):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: ngspice wrote no waveform") from None

    columns = 1 + len(names)
    time = []
    traces = [[] for _ in names]
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns where {columns} were written")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        if time and values[0] <= time[-1]:
            raise MeasureError(f"{path}:{number}: time does not increase")
        time.append(values[0])
        for trace, value in zip(traces, values[1:]):
            trace.append(value)

    if len(time) < 2:
        raise MeasureError(f"{path}: the waveform has fewer than two points")
    return time, dict(zip(names, traces))


def require_span(path, time, stop):
    # ngspice cut short leaves a file that parses but ends early
    if not inside(time, stop):
        raise MeasureError(f"{path}: the waveform ends at {time[-1]:.4g} s, before the stop time {stop:.4g} s")


def crossing(time, values, level, rising, start=None):
    begin = time[0] if start is None else start
    for k in range(1, len(time)):
        if time[k] < begin:
            continue
        before, after = values[k - 1], values[k]
        if rising and before < level <= after or not rising and before > level >= after:
            return time[k - 1] + (level - before) * (time[k] - time[k - 1]) / (after - before)
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4g} V after {begin:.4g} s; "
                       f"the waveform ends at {time[-1]:.4g} s")


def transition(time, values, low, high, rising, start=None):
    if rising:
        return crossing(time, values, high, True, start) - crossing(time, values, low, True, start)
    return crossing(time, values, low, False, start) - crossing(time, values, high, False, start)


def inside(time, at):
    # ngspice ends a run within rounding of its stop time
    slack = (time[-1] - time[0]) * 1e-6
    return time[0] - slack <= at <= time[-1] + slack


def sample(time, values, at):
    if at >= time[-1] and inside(time, at):
        return values[-1]
    if not inside(time, at):
        raise MeasureError(f"{at:.4g} s lies outside the waveform ({time[0]:.4g} s to {time[-1]:.4g} s)")
    for k in range(1, len(time)):
        if time[k] >= at:
            share = (at - time[k - 1]) / (time[k] - time[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def integrate(time, values, start, stop):
    if not (inside(time, start) and inside(time, stop) and start < stop):
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the waveform "
                           f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    points = [(start, sample(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    stop = min(stop, time[-1])
    points.append((stop, sample(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def settled(time, values, bound, rising, at):
    # A rising output must be at or above its bound, a falling one at or below
    value = sample(time, values, at)
    if rising and value < bound or not rising and value > bound:
        side = "above" if rising else "below"
        raise MeasureError(f"the output is at {value:.4g} V at {at:.4g} s, not yet {side} {bound:.4g} V")
    return value


def slowest(candidates):
    # Several side states can sensitise one arc; the table keeps the slowest
    if not candidates:
        raise MeasureError("no measurement to choose from")
    return max(candidates, key=lambda candidate: candidate["delay"])
