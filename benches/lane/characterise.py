"""Characterisation on partial decks: the pulse response at the slicer input, t_0, the clock at the pads and
the clock path's delay per code."""
import re
import sys

from decks import SLOT, UI, DELAY_POINTS, delay_deck
from spice import ROOT, BenchError, rising, simulate

sys.path.insert(0, str(ROOT / "benches" / "common"))
from ngspice_table import TableError, as_arrays, read_table  # noqa: E402


def read(path, names=None):
    try:
        return read_table(path, names, min_rows=10)
    except TableError as error:
        raise BenchError(str(error)) from None


def characterise(lane, path):
    """Pulse response at the slicer input, the main cursor's time, t_0 against sclk0 at code 0, and the clock at the pads."""
    import numpy
    table = as_arrays(read(path, ["inp", "inn", "sclk0", "clkp_far", "clkn_far"]))
    time = table["time"]
    # whole pulse periods after the lane has settled
    # the first pulse period still carries the supply's ring from the clocks' start
    settled = lane.first_symbol + 16 * UI
    first = settled
    grid = numpy.arange(first, time[-1], 1e-12)
    signal = numpy.interp(grid, time, table["inp"] - table["inn"])

    # one pulse every 16 UI: take each period's response above the line through its ends
    period = int(round(16 * UI / 1e-12))
    pieces = []
    for start in range(0, len(grid) - period, period):
        piece = signal[start:start + period]
        line = numpy.linspace(numpy.mean(piece[:20]), numpy.mean(piece[-20:]), period)
        pieces.append(piece - line)
    if len(pieces) < 3:
        raise BenchError("the characterisation run holds fewer than three pulse periods")
    response = numpy.mean(pieces, axis=0) / 2
    peak = int(numpy.argmax(response))
    step = int(round(UI / 1e-12))
    if peak < step or peak + 2 * step >= period:
        raise BenchError(f"the pulse peak falls {peak} ps into its 640 ps period, too near an end to read its cursors")

    def cursor(offset):
        return float(response[peak + offset * step])

    if cursor(0) <= 0.002:
        raise BenchError(f"the characterisation run shows no pulse at the slicer input (peak {cursor(0) * 1e3:.2f} mV)")
    peak_time = first + peak * 1e-12
    clocks = rising(time, table["sclk0"], lane.vdd / 2)
    clocks = clocks[clocks > settled]
    if len(clocks) < 4:
        raise BenchError("sclk0 rose fewer than four times in the characterisation run")
    spacing = numpy.diff(clocks)
    if numpy.max(numpy.abs(spacing - 4 * UI)) > 10e-12:
        raise BenchError(f"sclk0 is not periodic at 160 ps: edges {numpy.round(spacing[:6] * 1e12, 1)} ps apart")
    t0 = float((clocks[0] - peak_time) % UI)
    late = time > settled
    clock = (table["clkp_far"] - table["clkn_far"])[late]
    common = (table["clkp_far"] + table["clkn_far"])[late] / 2
    return {"h0": cursor(0), "h1": cursor(1), "h2": cursor(2), "hm1": cursor(-1), "t0": t0,
            "pulse": [float(value) for value in response], "pulse_peak": peak,
            "clock_swing": float(clock.max() - clock.min()), "clock_common": float(common.mean())}


def delay_per_code(lane, folder, header, netlist, found):
    """Delay of the lane's clock path against its code, with a clock source at the pads of the swing the lane
    delivers. Codes between the simulated points are interpolated."""
    if "rx_lane_clock" in lane.standins:
        return [20e-12 + code * 0.87e-12 for code in range(128)]
    output = simulate(folder, "lane_delay", delay_deck(lane, header, netlist, found))[0]
    samples = {}
    for code in DELAY_POINTS:
        match = re.search(rf"(?m)^sample_{code}\s*=\s*(\S+)", output)
        if not match:
            raise BenchError(f"the delay run found no sclk0 edge at code {code}; see {folder / 'lane_delay.log'}")
        samples[code] = float(match[1])

    # the line only adds delay, so a drop means the next edge was taken
    points, previous = [], None
    for code in DELAY_POINTS:
        value = samples[code]
        while previous is not None and value < previous - SLOT / 2:
            value += SLOT
        points.append(value)
        previous = value
    import numpy
    for code, value in zip(DELAY_POINTS, points):
        print(f"delay_code{code}_ps = {(value - points[0]) * 1e12:.2f}")
    return [float(value) for value in numpy.interp(range(128), DELAY_POINTS, points)]


