import math
import pathlib


def read_table(path, columns):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise ValueError(f"{path.name} line {number}: expected {2 * columns} fields, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path.name} line {number}: not a number") from None
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise ValueError(f"{path.name}: fewer than two rows")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path.name}: time does not increase")
    return [list(column) for column in zip(*rows)]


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
