import math


def sample(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise ValueError(f"sample time {at:.4g} outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    weight = (at - times[low]) / span
    return values[low] + weight * (values[high] - values[low])


def crossings(times, values, level=0.0, start=None, stop=None):
    """Interpolated times where values cross level, with +1 for rising and -1 for falling."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            at = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            if (start is None or at >= start) and (stop is None or at <= stop):
                found.append((at, 1 if after > before else -1))
    return found


def level_ratio(levels):
    """Three times the smallest eye over the full span, for the levels of -3, -1, +1, +3 in that order."""
    if len(levels) != 4:
        raise ValueError(f"expected four levels, got {len(levels)}")
    span = levels[3] - levels[0]
    if span <= 0:
        raise ValueError("outer levels in the wrong order")
    eyes = [upper - lower for lower, upper in zip(levels, levels[1:])]
    return 3 * min(eyes) / span


def deemphasis_db(peak, steady):
    if peak == 0 or steady == 0 or (peak > 0) != (steady > 0):
        raise ValueError(f"peak {peak:.4g} and steady {steady:.4g} must share a sign")
    return 20 * math.log10(peak / steady)


def deemphasis_range(curve, codes, full):
    """De-emphasis at the full post-1 code against 0 dB, so the line's own ISI at code 0 adds nothing."""
    if len(curve) != len(codes):
        raise ValueError(f"{len(curve)} de-emphasis figures for {len(codes)} codes")
    if full not in codes:
        raise ValueError(f"the sweep does not reach the full code {full}")
    return curve[codes.index(full)]


def current_ratio(loaded, free):
    """A current at a loaded operating point over the same current at its free one; both must flow the same way."""
    if free == 0 or loaded == 0 or (loaded > 0) != (free > 0):
        raise ValueError(f"currents {loaded:.4g} and {free:.4g} must share a sign")
    return loaded / free


def largest_step(values):
    if len(values) < 2:
        raise ValueError("need at least two values")
    return max(abs(later - earlier) for earlier, later in zip(values, values[1:]))


def edge_offset(data_edges, clock_edges, period):
    """Mean delay from each data edge to the first clock edge after it, each within one period."""
    if not data_edges or not clock_edges:
        raise ValueError("no edges")
    delays = []
    for edge in data_edges:
        later = [clock - edge for clock in clock_edges if 0 <= clock - edge < period]
        if not later:
            raise ValueError(f"no clock edge within {period:.4g} after the data edge at {edge:.4g}")
        delays.append(min(later))
    return sum(delays) / len(delays), min(delays), max(delays)


def window_means(times, values, start, width, count):
    """Mean of values over each of count windows of width from start, by the trapezoid rule."""
    if width <= 0 or count < 1:
        raise ValueError("windows need a positive width and count")
    if start < times[0] or start + count * width > times[-1]:
        raise ValueError("the windows run outside the waveform")
    means = []
    for window in range(count):
        left, right = start + window * width, start + (window + 1) * width
        points = [left] + [time for time in times if left < time < right] + [right]
        levels = [sample(times, values, time) for time in points]
        area = sum((later - earlier) * (low + high) / 2
                   for earlier, later, low, high in zip(points, points[1:], levels, levels[1:]))
        means.append(area / width)
    return means


def settling_time(means, start, width, final, tolerance):
    """End of the last window whose mean is off final by more than tolerance times final."""
    if final == 0:
        raise ValueError("the final value is zero")
    off = [index for index, mean in enumerate(means) if abs(mean - final) > tolerance * abs(final)]
    if not off:
        return start
    if off[-1] == len(means) - 1:
        raise ValueError("the last window is still off its final value")
    return start + (off[-1] + 1) * width


def common_mode_error(positive, negative, reference):
    """Common mode of a pair against a reference common mode, positive when the pair sits higher."""
    return (positive + negative) / 2 - reference
