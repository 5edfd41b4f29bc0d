"""Figures of the divider bench, measured on ngspice waveform tables."""
import numpy as np


class MeasureError(Exception):
    pass


def span(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the table holds no samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return inside


def rising_edges(time, values, threshold, hysteresis):
    """Times where values rise through threshold, counted once the signal has been below
    threshold - hysteresis and then goes above threshold + hysteresis."""
    if hysteresis <= 0:
        raise MeasureError("hysteresis must be positive")
    edges, armed, crossing = [], False, None
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            crossing = time[index - 1] + (threshold - before) / (after - before) * (time[index] - time[index - 1])
        if after < threshold - hysteresis:
            armed, crossing = True, None
        elif armed and after > threshold + hysteresis and crossing is not None:
            edges.append(crossing)
            armed, crossing = False, None
    return np.asarray(edges)


def transitions(time, values, threshold, hysteresis, start, stop):
    """Count of swings through threshold +- hysteresis, both ways, inside the window."""
    inside = span(time, start, stop)
    state, count = None, 0
    for value in values[inside]:
        level = 1 if value > threshold + hysteresis else 0 if value < threshold - hysteresis else None
        if level is None:
            continue
        if state is not None and level != state:
            count += 1
        state = level
    return count


def divides_by_two(time, clock, outputs, start, stop, clock_hysteresis, output_hysteresis, least_periods=3):
    """1 when every output has at least least_periods whole periods in the window and each of them lasts
    two clock periods within a quarter of a clock period, else 0. Signals are differential, so 0 V is the
    threshold. Periods are compared rather than edges counted, because an output edge may fall on a clock edge."""
    clock_edges = rising_edges(time, clock, 0.0, clock_hysteresis)
    clock_edges = clock_edges[(clock_edges >= start) & (clock_edges <= stop)]
    if len(clock_edges) < 3:
        return 0
    clock_period = float(np.median(np.diff(clock_edges)))
    for output in outputs:
        edges = rising_edges(time, output, 0.0, output_hysteresis)
        edges = edges[(edges >= start) & (edges <= stop)]
        if len(edges) < least_periods + 1:
            return 0
        if np.any(np.abs(np.diff(edges) - 2 * clock_period) > clock_period / 4):
            return 0
    return 1


def quadrature_error(time, phases, threshold, start, stop, period):
    """Largest distance, over the cycles in the window, of a phase's rising edge from a grid of
    period/4 spacing fitted to the four edges of its cycle (ph0 opens each cycle)."""
    if len(phases) != 4:
        raise MeasureError(f"quadrature needs four phases, not {len(phases)}")
    hysteresis = 0.1 * threshold
    edges = [rising_edges(time, phase, threshold, hysteresis) for phase in phases]
    spacing = period / 4
    worst, cycles = 0.0, 0
    for opening in edges[0][(edges[0] >= start) & (edges[0] + period <= stop)]:
        offsets = [0.0]
        for later in edges[1:]:
            found = later[(later >= opening) & (later < opening + period)]
            if len(found) != 1:
                raise MeasureError(f"{len(found)} edges of a phase in the cycle from {opening * 1e12:.1f} ps")
            offsets.append(found[0] - opening)
        errors = np.asarray(offsets) - spacing * np.arange(4)
        worst = max(worst, float(np.max(np.abs(errors - errors.mean()))))
        cycles += 1
    if cycles < 2:
        raise MeasureError(f"only {cycles} whole cycles of the phases in the window")
    return worst


def transition_times(time, values, low, high, start, stop):
    """Durations of the rises from low to high inside the window, each timed from the last upward
    crossing of low before the crossing of high. A rise that falls back below low is dropped."""
    inside = span(time, start, stop)
    time, values = time[inside], values[inside]
    durations, since = [], None
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before < low <= after:
            since = time[index - 1] + (low - before) / (after - before) * (time[index] - time[index - 1])
        if after < low:
            since = None
        elif since is not None and before < high <= after:
            reached = time[index - 1] + (high - before) / (after - before) * (time[index] - time[index - 1])
            durations.append(reached - since)
            since = None
    return durations


def slowest_edge(time, values, low, high, start, stop):
    """Longest rise from low to high or fall from high to low inside the window."""
    if not low < high:
        raise MeasureError(f"the edge levels {low} and {high} are not in order")
    rises = transition_times(time, values, low, high, start, stop)
    falls = transition_times(time, -values, -high, -low, start, stop)
    if not rises or not falls:
        raise MeasureError(f"{len(rises)} whole rises and {len(falls)} whole falls between {low:.3f} and {high:.3f} V")
    return float(max(max(rises), max(falls)))


def worst_seed(errors):
    """Seed and value of the largest error in a mapping of seed to error; the first seed wins a tie."""
    if not errors:
        raise MeasureError("no seed has a quadrature error")
    for seed, value in errors.items():
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"seed {seed} has the quadrature error {value!r}")
    seed = max(errors, key=lambda key: errors[key])
    return seed, float(errors[seed])


def peak_to_peak(time, values, start, stop):
    inside = span(time, start, stop)
    return float(np.max(values[inside]) - np.min(values[inside]))


def average(time, values, start, stop):
    inside = span(time, start, stop)
    duration = time[inside][-1] - time[inside][0]
    return float(np.trapezoid(values[inside], time[inside]) / duration)


def window(divided, centre):
    """Lowest and highest frequency of the unbroken run of dividing frequencies around centre.

    divided maps each tried frequency to its toggle figure (1 or 0). When the centre itself fails
    there is no window, and both ends are the centre."""
    if centre not in divided:
        raise MeasureError(f"the window sweep holds no run at {centre / 1e9:g} GHz")
    if any(value not in (0, 1) for value in divided.values()):
        raise MeasureError("a toggle figure is neither 0 nor 1")
    tried = sorted(divided)
    place = tried.index(centre)
    if not divided[centre]:
        return centre, centre
    low = place
    while low > 0 and divided[tried[low - 1]]:
        low -= 1
    high = place
    while high < len(tried) - 1 and divided[tried[high + 1]]:
        high += 1
    return tried[low], tried[high]
