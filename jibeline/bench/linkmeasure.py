"""Link waveform measurements"""
import bisect
import statistics

from ..measure import MeasureError, inside, integrate, sample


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


def sent_edges(bits, bit_time, first=0.0):
    """Each change of the sent bits as (index, time, rising), the index being that of the new bit."""
    return [(k, first + k * bit_time, bool(bits[k])) for k in range(1, len(bits)) if bits[k] != bits[k - 1]]


def label_source(sent, crossings, tolerance, end):
    """The source's crossings labelled with the index of the edge that each one is.

    The source is ideal, so every edge sent before the end of the waveform must cross within the
    tolerance of its time and in its sense, and no other crossing may come.
    """
    expected = [edge for edge in sent if edge[1] < end - tolerance]
    found = [crossing for crossing in crossings if crossing[0] < end - tolerance]
    labelled = []
    for (index, at, rising), (when, sense) in zip(expected, found):
        if sense != rising or abs(when - at) > tolerance:
            raise MeasureError(f"the source crosses {'rising' if sense else 'falling'} at {when:.4g} s where "
                               f"the edge of bit {index} is sent {'rising' if rising else 'falling'} at {at:.4g} s")
        labelled.append((index, when, rising))
    if len(found) != len(expected):
        raise MeasureError(f"the source crosses {len(found)} times where {len(expected)} edges are sent")
    return labelled


def follow(previous, crossings):
    """Each edge of the previous tap followed to its crossing at the next tap.

    previous holds (index, time, rising) in order and crossings holds (time, rising) in order. An
    edge keeps its place in the order and takes only a crossing of its own sense after it passed the
    previous tap. Of the matchings that follow most edges, the one with the least total delay wins,
    so a pulse that vanishes loses its two edges instead of moving each later edge onto an earlier
    edge's crossing. A hop shorter than two bits can't carry an edge past the next edge of its sense,
    so no edge can take a later edge's crossing there. A longer hop can shift its last edges by two
    where the waveform ends before they arrive. Returns (index, time, rising) of the edges that arrived.
    """
    rows, columns = len(previous), len(crossings)
    count = [[0] * (columns + 1) for _ in range(rows + 1)]
    total = [[0.0] * (columns + 1) for _ in range(rows + 1)]
    step = [[2] * (columns + 1) for _ in range(rows + 1)]
    for i in range(1, rows + 1):
        step[i][0] = 1

    # Fill the table of best prefixes
    for i in range(1, rows + 1):
        _, at, rising = previous[i - 1]
        above, here = count[i - 1], count[i]
        above_total, here_total = total[i - 1], total[i]
        for j in range(1, columns + 1):
            best, delay, choice = above[j], above_total[j], 1
            if here[j - 1] > best or here[j - 1] == best and here_total[j - 1] < delay:
                best, delay, choice = here[j - 1], here_total[j - 1], 2
            when, sense = crossings[j - 1]
            if sense == rising and when > at:
                matched, matched_total = above[j - 1] + 1, above_total[j - 1] + when - at
                if matched > best or matched == best and matched_total < delay:
                    best, delay, choice = matched, matched_total, 3
            here[j], here_total[j], step[i][j] = best, delay, choice

    # Walk back through the choices
    arrived = []
    i, j = rows, columns
    while i > 0 and j > 0:
        choice = step[i][j]
        if choice == 3:
            index, _, rising = previous[i - 1]
            arrived.append((index, crossings[j - 1][0], rising))
            i, j = i - 1, j - 1
        elif choice == 1:
            i -= 1
        else:
            j -= 1
    return arrived[::-1]


def follow_taps(sent, taps):
    """The sent edges followed from tap to tap; for each tap, the time of each edge that reached it by index."""
    reached = []
    previous = sent
    for crossings in taps:
        previous = follow(previous, crossings)
        reached.append({index: at for index, at, _ in previous})
    return reached


def segment_delays(near, far, indices, segments):
    """Delay per segment of each edge that reached both taps, segments apart, by index."""
    if segments < 1:
        raise MeasureError(f"{segments} segments between the taps")
    return {index: (far[index] - near[index]) / segments for index in indices if index in far and index in near}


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


def latency(sent, far):
    """Median time from each sent edge to its arrival at the far tap, or None where none arrived."""
    times = [far[index] - at for index, at, _ in sent if index in far]
    if not times:
        return None
    return statistics.median(times)


def lost_bits(time, signal, bits, first_bit, bit_time, delay, value=None):
    """Bits whose received signal has the wrong sign at the middle of the bit, delayed by the latency.

    A link that never switches has no latency; it is sampled without one, so every bit that differs
    from its stuck level counts as lost.
    """
    shift = 0.0 if delay is None else delay
    value = value or sampler(time, signal)
    lost = 0
    for k, bit in enumerate(bits):
        at = first_bit + (k + 0.5) * bit_time + shift
        if not inside(time, at):
            raise MeasureError(f"bit {k} is sampled at {at:.4g} s, outside the waveform "
                               f"({time[0]:.4g} s to {time[-1]:.4g} s)")
        if (value(at) > 0) != bool(bit):
            lost += 1
    return lost


def sampler(time, signal):
    """Linear interpolation of a waveform by bisection, for the many samples of a window search."""
    def at(when):
        if not inside(time, when):
            raise MeasureError(f"{when:.4g} s lies outside the waveform ({time[0]:.4g} s to {time[-1]:.4g} s)")
        k = bisect.bisect_left(time, when)
        if k <= 0:
            return signal[0]
        if k >= len(time):
            return signal[-1]
        share = (when - time[k - 1]) / (time[k] - time[k - 1])
        return signal[k - 1] + share * (signal[k] - signal[k - 1])

    return at


def lost_at_shifts(time, signal, bits, first_bit, bit_time, shifts):
    """Lost bits for each sampling shift, the shift counted from the middle of each sent bit.

    A shift that samples a bit outside the waveform is undecided, and every bit counts as lost there.
    """
    value = sampler(time, signal)
    counts = []
    for shift in shifts:
        ends = (first_bit + 0.5 * bit_time + shift, first_bit + (len(bits) - 0.5) * bit_time + shift)
        if not all(inside(time, at) for at in ends):
            counts.append(len(bits))
            continue
        counts.append(lost_bits(time, signal, bits, first_bit, bit_time, shift, value))
    return counts


def open_window(shifts, lost, reference):
    """The widest run of sampling shifts at which no bit is lost, as (width, centre).

    Without such a run the width is 0 and the centre is that of the widest run of the least loss,
    so its count stands for the link. Of equally wide runs, the one nearest the reference wins. A run
    that reaches either end of the searched shifts is undecided, because the window may go on beyond.
    """
    if not shifts or len(shifts) != len(lost):
        raise MeasureError(f"{len(shifts)} sampling shifts for {len(lost)} counts of lost bits")
    least = min(lost)
    runs = []
    start = None
    for k, count in enumerate(lost + [None]):
        if count == least and start is None:
            start = k
        elif count != least and start is not None:
            runs.append((start, k - 1))
            start = None
    if least == 0 and any(first == 0 or last == len(shifts) - 1 for first, last in runs):
        raise MeasureError(f"the open window reaches the end of the searched shifts "
                           f"({shifts[0]:.4g} s to {shifts[-1]:.4g} s)")

    def rank(run):
        first, last = run
        centre = (shifts[first] + shifts[last]) / 2
        return (-(shifts[last] - shifts[first]), abs(centre - reference))

    ranked = sorted(runs, key=rank)
    if len(ranked) > 1 and rank(ranked[0]) == rank(ranked[1]):
        raise MeasureError(f"two sampling windows are equally wide and equally near {reference:.4g} s")
    first, last = ranked[0]
    width = shifts[last] - shifts[first] if least == 0 else 0.0
    return width, (shifts[first] + shifts[last]) / 2


def runs_of(bits):
    """Each run of equal bits that is bounded by other bits on both sides, as (first index, length, bit)."""
    found = []
    start = 0
    for k in range(1, len(bits) + 1):
        if k == len(bits) or bits[k] != bits[start]:
            # A run that touches either end of the list may go on beyond it
            if start > 0 and k < len(bits):
                found.append((start, k - start, bits[start]))
            start = k
    return found


def run_levels(time, signal, bits, first_bit, bit_time, delay, lengths, within=None):
    """The far-end level reached after runs of equal bits, the least over the runs of each length.

    A run's level is the greatest signal in its sense while its bits are at the far end, from
    first_bit + k * bit_time + delay for its first bit k to the same time after its last bit,
    so it is the level that the run has built by the time the next edge starts to undo it. Only
    runs that start at an index in within, (first, stop), count where it is given. A length with no
    such bounded run among the bits, or a link that never switches, gives no level.
    """
    if delay is None:
        raise MeasureError("the link never switches, so no run reaches the far end")
    value = sampler(time, signal)
    found = {}
    first, stop = within if within is not None else (0, len(bits))
    for start, length, bit in runs_of(bits):
        if length not in lengths or not first <= start < stop:
            continue
        begin = first_bit + start * bit_time + delay
        end = begin + length * bit_time
        samples = [begin, end] + [at for at in time if begin < at < end]
        sense = 1.0 if bit else -1.0
        level = max(sense * value(at) for at in samples)
        found[length] = level if length not in found else min(found[length], level)
    missing = [length for length in lengths if length not in found]
    if missing:
        raise MeasureError(f"no bounded run of {', '.join(str(length) for length in missing)} bits among "
                           f"the {len(bits)} bits")
    return {length: found[length] for length in lengths}
