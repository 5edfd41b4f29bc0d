"""Characterisation on partial decks: the pulse response at the slicer input, t_0, the clock at the pads and
the clock path's delay per code."""
import re
import sys

from decks import DELAY_HOLD, DELAY_POINTS, SLOT, THRESHOLD_LSB, TRIM_LSB, UI, delay_deck
from spice import ROOT, BenchError, rising, simulate

sys.path.insert(0, str(ROOT / "benches" / "common"))
from ngspice_table import TableError, as_arrays, read_table  # noqa: E402


# unit intervals of the characterised pulse ahead of its peak
PRE_CURSORS = 2


def read(path, names=None):
    try:
        return read_table(path, names, min_rows=10)
    except TableError as error:
        raise BenchError(str(error)) from None


def characterise(lane, path):
    """Pulse response at the slicer input, the main cursor's time, t_0 against sclk0 at code 0, the slicer clocks'
    skews, and the clock at the pads."""
    import numpy
    table = as_arrays(read(path, ["inp", "inn", "sclk0", "sclk1", "sclk2", "sclk3", "clkp_far", "clkn_far"]))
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
    skews = phase_skews(time, [table[f"sclk{phase}"] for phase in range(4)], lane.vdd / 2, settled)
    late = time > settled
    clock = (table["clkp_far"] - table["clkn_far"])[late]
    common = (table["clkp_far"] + table["clkn_far"])[late] / 2
    # the period repeats every 16 UI, so the pulse is read from 2 UI before its peak to 14 UI after it; a
    # tail longer than that would fold onto the pre-cursors of the next pulse
    pulse = numpy.roll(response, -(peak - PRE_CURSORS * step))
    return {"h0": cursor(0), "h1": cursor(1), "h2": cursor(2), "hm1": cursor(-1), "t0": t0, "skews": skews,
            "pulse": [float(value) for value in pulse],
            "clock_swing": float(clock.max() - clock.min()), "clock_common": float(common.mean())}


def delay_per_code(lane, folder, header, netlist, found, sample=None):
    """Delay of the lane's clock path against its code, with a clock source at the pads of the swing the lane
    delivers. Codes between the simulated points are interpolated."""
    if "rx_lane_clock" in lane.standins:
        return [20e-12 + code * 0.87e-12 for code in range(128)]
    output = simulate(folder, "lane_delay", delay_deck(lane, header, netlist, found), sample)[0]
    edges = []
    for code in DELAY_POINTS:
        match = re.search(rf"(?m)^sample_{code}\s*=\s*(\S+)", output)
        if not match:
            raise BenchError(f"the delay run found no sclk0 edge at code {code}; see {folder / 'lane_delay.log'}")
        edges.append(float(match[1]))
    points = delays_from_edges(edges)
    import numpy
    for code, value in zip(DELAY_POINTS, points):
        print(f"delay_code{code}_ps = {value * 1e12:.2f}")
    return [float(value) for value in numpy.interp(range(128), DELAY_POINTS, points)]


def delays_from_edges(edges, hold=DELAY_HOLD, slot=SLOT):
    """Delay of each stepped code against the first, from the sclk0 edge read in each code's own hold.

    Each hold is a whole number of slicer clock periods, so an edge moves within its window by the
    delay alone. The line only adds delay, so a drop of more than half a period means the next edge was read."""
    points, previous = [], None
    for index, edge in enumerate(edges):
        value = edge - index * hold
        while previous is not None and value < previous - slot / 2:
            value += slot
        points.append(value)
        previous = value
    return [value - points[0] for value in points]


# the model's parameter file

# assumed, since ngspice's devices are silent in transient; the model states both wherever it gives a rate
NOISE = 1.0e-3
JITTER = 0.5e-12
REF_CLOCK_PPM = 100.0
# the wake budget's settling times in word clocks, until a wake bench on transistors gives them
WAKE = {"bias_words": 2, "clock_path_words": 10, "lane_rx_words": 1, "driver_words": 1}


def phase_skews(time, clocks, level, settled):
    """Lag of each slicer clock's rising edges from their place in quadrature, sclk0 + p*UI, averaged over
    the edges after settled; sclk0's is zero by definition."""
    import numpy
    reference = rising(time, clocks[0], level)
    reference = reference[reference > settled]
    if len(reference) < 3:
        raise BenchError("sclk0 rose fewer than three times after the lane settled")
    skews = [0.0]
    for phase in range(1, 4):
        edges = rising(time, clocks[phase], level)
        if len(edges) < 3:
            raise BenchError(f"sclk{phase} rose fewer than three times")
        found = []
        for edge in reference:
            nominal = edge + phase * UI
            nearest = edges[numpy.argmin(numpy.abs(edges - nominal))]
            if abs(nearest - nominal) < UI / 2:
                found.append(nearest - nominal)
        if len(found) < len(reference) - 1:
            raise BenchError(f"sclk{phase} has no edge within half a UI of quadrature on {len(reference) - len(found)} of sclk0's")
        skews.append(float(numpy.mean(found)))
    return skews


def pulse_at_taps(found, post1, post2, step=1e-12):
    """The pulse response per level unit with the post-cursor modules on: each module carries the symbol one
    and two UI later at code/32 of the main current, with the opposite sign."""
    import numpy
    pulse = numpy.asarray(found["pulse"])
    shift = int(round(UI / step))
    total = pulse.copy()
    for code, delay in ((post1, shift), (post2, 2 * shift)):
        total[delay:] -= code / 32 * pulse[:-delay]
    return total


def model_parameters(found, delays, offsets, codes, params, corner):
    """The parameter file of the model at this corner, from the partial decks of this run."""
    pulse = pulse_at_taps(found, codes["post1"], codes["post2"])
    if len(offsets) != 8 or any(len(lane) != 12 for lane in offsets):
        raise BenchError("the model needs twelve offsets for each of eight lanes")
    if len(delays) != 128:
        raise BenchError(f"the model needs the delay of 128 codes, not {len(delays)}")
    return {
        "source": f"lane bench at {corner}: pulse deck, delay deck and offset deck of this run, schematic",
        "ui_s": UI,
        "pulse": {"start_s": 0.0, "step_s": 1e-12, "values_v": [float(value) for value in pulse]},
        "crosstalk": [{"start_s": 0.0, "step_s": 1e-12, "values_v": [0.0, 0.0]} for _ in range(2)],
        "levels": [-3.0, -1.0, 1.0, 3.0],
        "thr_lsb_v": THRESHOLD_LSB,
        "trim_lsb_v": TRIM_LSB,
        "offsets_v": [[float(value) for value in lane] for lane in offsets],
        "delay_s": [float(value) for value in delays],
        "t0_s": float(found["t0"]),
        "phase_skew_s": [float(value) for value in found["skews"]],
        "noise_v": NOISE,
        "jitter_s": JITTER,
        "ref_clock_ppm": REF_CLOCK_PPM,
        "seed": int(params.get("lane_seed", 11)),
        "wake": dict(WAKE),
    }
