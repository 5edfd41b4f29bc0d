"""The logic's offset trim loop, run on the slicer input that zero mode delivers.

A slicer decides one when its input lies above its threshold, raw offset plus step times code. A measurement
takes 8 symbols of the slicer's phase in each of 4 counted words, and its decision is above when more than 16
of those 32 samples are ones. The loop starts at code 0, steps the code away from its first decision, one code
a measurement, and stops at the first code where the decision toggles, or fails at +31 or -32.
"""
import numpy

PHASES = 4
SAMPLES = 32
MAJORITY = 16
LOWEST, HIGHEST = -32, 31
# the first decision, then one a code down to -32
MEASUREMENTS = 2 - LOWEST


class RuleError(Exception):
    pass


def phase_samples(period, starts):
    """The 32 samples of each measurement: period holds the input at one instant of every symbol of the
    repeating pattern, and a measurement starting at symbol s samples symbols s, s+4, ... of it."""
    period = numpy.asarray(period, dtype=float)
    if period.ndim != 1 or len(period) < PHASES or not numpy.all(numpy.isfinite(period)):
        raise RuleError("the input period must be a finite sequence of at least four samples")
    offsets = PHASES * numpy.arange(SAMPLES)
    return period[(numpy.asarray(starts)[..., None] + offsets) % len(period)]


def trim(period, raws, starts, step):
    """Final threshold of the loop for each raw offset, and whether it failed.

    raws has one raw offset per loop, starts the start symbol of each of its measurements (loops x at least
    MEASUREMENTS, so the longest run of the loop has a fresh measurement at every step)."""
    raws = numpy.asarray(raws, dtype=float)
    starts = numpy.asarray(starts)
    if step <= 0:
        raise RuleError("the trim step must be positive")
    if starts.shape != raws.shape + starts.shape[-1:] or starts.shape[-1] < MEASUREMENTS:
        raise RuleError("each loop needs a start symbol for every measurement it can take")
    samples = phase_samples(period, starts)

    def above(index, code):
        threshold = raws + step * code
        ones = numpy.sum(samples[..., index, :] > threshold[..., None], axis=-1)
        return ones > MAJORITY

    code = numpy.zeros(raws.shape, dtype=int)
    raise_ = above(0, code)
    code = numpy.where(raise_, 1, -1)
    busy = numpy.ones(raws.shape, dtype=bool)
    failed = numpy.zeros(raws.shape, dtype=bool)
    for index in range(1, starts.shape[-1]):
        decision = above(index, code)
        toggled = busy & (decision != raise_)
        busy &= ~toggled
        at_end = busy & numpy.where(raise_, code == HIGHEST, code == LOWEST)
        failed |= at_end
        busy &= ~at_end
        code = numpy.where(busy, code + numpy.where(raise_, 1, -1), code)
        if not busy.any():
            break
    if busy.any():
        raise RuleError("a loop neither toggled nor reached the end of its range")
    return raws + step * code, failed


def worst_offset(columns, raws, starts, step):
    """Largest distance from 0 V of a final threshold over every instant (one input period a column), with the
    instant, the raw offset, the count of failed loops and the largest distance among the loops that did not
    fail. A failed loop leaves the lane untrained, so it counts as the end of the trim range."""
    columns = numpy.asarray(columns, dtype=float)
    if columns.ndim != 2 or columns.shape[1] == 0:
        raise RuleError("the input needs at least one instant of one period")
    worst, where, failures, finished = -1.0, None, 0, 0.0
    for instant in range(columns.shape[1]):
        final, failed = trim(columns[:, instant], raws, starts, step)
        failures += int(failed.sum())
        if not failed.all():
            finished = max(finished, float(numpy.abs(final[~failed]).max()))
        offset = numpy.where(failed, step * -LOWEST, numpy.abs(final))
        index = numpy.unravel_index(numpy.argmax(offset), offset.shape)
        if offset[index] > worst:
            worst, where = float(offset[index]), (instant, float(numpy.asarray(raws)[index]))
    return worst, where, failures, finished
