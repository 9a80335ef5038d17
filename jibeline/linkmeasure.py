"""Link waveform measurements"""
import statistics

from .measure import MeasureError, inside, integrate, sample


def crossings(time, values, level, start, stop):
    # Every crossing of the level inside the window, as (time, rising)
    found = []
    for k in range(1, len(time)):
        if time[k] < start:
            continue
        if time[k - 1] > stop:
            break
        before, after = values[k - 1] - level, values[k] - level
        if before < 0 <= after or before > 0 >= after:
            at = time[k - 1] + before * (time[k] - time[k - 1]) / (before - after)
            if start <= at <= stop:
                found.append((at, after > before))
    return found


def difference(first, second):
    return [a - b for a, b in zip(first, second)]


def energy_per_bit(time, supply_current, vdd, start, stop, bits):
    # ngspice gives a source's current into its positive node, so a supply that delivers is negative
    if bits < 1:
        raise MeasureError(f"{bits} bits in the measured period")
    charge = -integrate(time, supply_current, start, stop)
    return charge * vdd / bits


def charge_in(time, current, start, stop):
    # Only the charge that flows into the wire, never the charge it returns
    return integrate(time, [max(value, 0.0) for value in current], start, stop)


def match(sent, received, start):
    """For each sent crossing after start, the first received crossing of the same sense after it."""
    pairs = []
    for at, rising in sent:
        if at < start:
            continue
        later = [other for other, sense in received if other > at and sense == rising]
        if later:
            pairs.append((at, later[0], rising))
    return pairs


def segment_delays(near, far, segments, start):
    # Delay per segment of each edge between two taps of the link, segments apart
    if segments < 1:
        raise MeasureError(f"{segments} segments between the taps")
    pairs = match(near, far, start)
    if not pairs:
        raise MeasureError(f"no crossing after {start:.4g} s reaches the far tap in the same sense")
    return [(received - sent) / segments for sent, received, _ in pairs]


def worst_swing(time, signal, edges, bit_time):
    """Least signal in the new bit's sense, half a bit after each crossing."""
    if not edges:
        raise MeasureError("no crossing to measure the swing after")
    worst = None
    for at, rising in edges:
        value = sample(time, signal, at + bit_time / 2)
        value = value if rising else -value
        worst = value if worst is None else min(worst, value)
    return worst


def latency(sent, received):
    # Median time from a sent crossing to its received one
    pairs = match(sent, received, float("-inf"))
    if not pairs:
        return None
    return statistics.median(received - at for at, received, _ in pairs)


def lost_bits(time, signal, bits, first_bit, bit_time, delay):
    """Bits whose received signal has the wrong sign at the middle of the bit, delayed by the latency.

    A link that never switches has no latency; it is sampled without one, so every bit that differs
    from its stuck level counts as lost.
    """
    shift = 0.0 if delay is None else delay
    lost = 0
    for k, bit in enumerate(bits):
        at = first_bit + (k + 0.5) * bit_time + shift
        if not inside(time, at):
            raise MeasureError(f"bit {k} is sampled at {at:.4g} s, outside the waveform "
                               f"({time[0]:.4g} s to {time[-1]:.4g} s)")
        value = sample(time, signal, at)
        if (value > 0) != bool(bit):
            lost += 1
    return lost
