"""Characterisation on partial decks: the drivers' pulses and the neighbours' crosstalk at the slicer input, t_0,
the slicer clocks' lags, the clock at the pads, and the clock path's delay per code and per phase trim code."""
import re
import sys

from decks import (DELAY_POINTS, DELAY_TRIM_POINTS, IDLE_WORDS, PRBS_PERIOD, SLOT, THRESHOLD_LSB, TRIM_LSB, UI, Lane,
                   delay_deck, delay_steps)
from spice import ROOT, BenchError, rising, simulate

sys.path.insert(0, str(ROOT / "benches" / "common"))
from ngspice_table import TableError, as_arrays, read_table  # noqa: E402


# pulse deck: every response is read from PRE_CURSORS UI ahead of driver 0's peak over WINDOW UI, against
# a baseline from BASELINE UI before that; each driver sends its pulse on a symbol of its own (index mod 4),
# WINDOW UI after the last
PRE_CURSORS = 2
BASELINE = 2
# the first SETTLE UI carry the supplies' ring from the clocks' start. With 16 UI the first pulse and the
# first slicer clock edges fell in it, and at ss_cold sclk0's edges still wandered by up to 6 ps there
SETTLE = 40
# the four drivers' hand-over leaves a ripple of about 8 mVpp at the slicer input that repeats every four
# symbols, as large as the crosstalk itself; it is averaged over three periods of the quiet line that end
# one period before the first pulse, and taken off every response
QUIET_PERIODS = 3
QUIET_FROM = SETTLE - 4 * (QUIET_PERIODS + 1)
# the model's fixed line latency in symbols, from its sampled slot to phase 0 (latency_symbols in the model's
# link options)
MODEL_LATENCY = 13
# the slicer clocks' settled edges may spread this far about their mean place on the grid
CLOCK_SPREAD = 10e-12
WINDOW = 11
DRIVER_ORDER = [0, 3, 2, 1]
NEIGHBOURS = ["agg1", "agg2"]
# the neighbours' sources have no driver ahead of their line, so their crosstalk reaches the slicer input
# about a UI ahead of the victim's pulse; it is read from this many UI before the frame, and the neighbours
# send their pulses as much later so the last driver's tail has died down before then
CROSSTALK_LEAD = 2
BACKGROUND, PULSE = 0b01, 0b10
# neighbour pulse from the quiet level, in level units
NEIGHBOUR_LEVEL = 3


def pulse_symbols():
    """Symbol index of each driver's pulse and of each neighbour's, in the order they are sent."""
    drivers = {driver: SETTLE + WINDOW * slot for slot, driver in enumerate(DRIVER_ORDER)}
    neighbours = {name: SETTLE + WINDOW * (len(DRIVER_ORDER) + slot) + CROSSTALK_LEAD for slot, name in enumerate(NEIGHBOURS)}
    return drivers, neighbours


def pulse_pattern():
    """The victim's symbols and the neighbours' levels of the pulse deck, and its length in UI."""
    drivers, neighbours = pulse_symbols()
    length = max(neighbours.values()) + WINDOW + 4
    symbols = [BACKGROUND] * length
    for number in drivers.values():
        symbols[number] = PULSE
    levels = {name: [NEIGHBOUR_LEVEL if index == number else 0 for index in range(length)] for name, number in neighbours.items()}
    return symbols, levels, length


def read(path, names=None):
    try:
        return read_table(path, names, min_rows=10)
    except TableError as error:
        raise BenchError(str(error)) from None


def characterise(lane, path):
    """Each driver's pulse and each neighbour's far-end response at the slicer input per level unit, t_0 of
    sclk0's grid against driver 0's peak, the slicer clocks' lags, and the clock at the pads."""
    import numpy
    table = as_arrays(read(path, ["inp", "inn", "sclk0", "sclk1", "sclk2", "sclk3", "clkp_far", "clkn_far"]))
    time = table["time"]
    settled = lane.first_symbol + SETTLE * UI
    step = int(round(UI / 1e-12))
    span = WINDOW * step
    drivers, neighbours = pulse_symbols()
    signal = table["inp"] - table["inn"]

    # hand-over ripple, one period of four symbols on the 1 ps grid, without the line's drift
    period = 4 * step
    quiet = lane.symbol_time(QUIET_FROM)
    if quiet < time[0] or lane.symbol_time(QUIET_FROM + 4 * QUIET_PERIODS) > min(lane.symbol_time(drivers[0]), time[-1]):
        raise BenchError("the characterisation run has no quiet line ahead of its first pulse")
    ramp = numpy.arange(QUIET_PERIODS * period)
    stretch = numpy.interp(quiet + ramp * 1e-12, time, signal)
    # the drift from the means of whole periods, which a fitted line would mix with the ripple itself
    periods = stretch.reshape(QUIET_PERIODS, period)
    drift = (periods[-1].mean() - periods[0].mean()) / ((QUIET_PERIODS - 1) * period)
    ripple = (periods - drift * ramp.reshape(QUIET_PERIODS, period)).mean(axis=0)

    def window(origin):
        """The response from origin over WINDOW UI on a 1 ps grid, without the ripple and above the line
        through the ends of a piece that opens BASELINE UI earlier, where the signal is still quiet."""
        ahead = BASELINE * step
        grid = origin + numpy.arange(-ahead, span) * 1e-12
        if grid[0] < time[0] or grid[-1] > time[-1]:
            raise BenchError(f"the pulse window from {origin * 1e9:.3f} ns is not inside the characterisation run")
        piece = numpy.interp(grid, time, signal) - ripple[numpy.rint((grid - quiet) / 1e-12).astype(int) % period]
        piece -= numpy.linspace(numpy.mean(piece[:20]), numpy.mean(piece[-20:]), len(piece))
        return piece[ahead:]

    # driver 0's peak sets the frame of every response
    first = window(lane.symbol_time(drivers[0]))
    peak = int(numpy.argmax(first))
    if first[peak] / 2 <= 0.002:
        raise BenchError(f"the characterisation run shows no pulse at the slicer input (peak {first[peak] / 2 * 1e3:.2f} mV)")
    if not PRE_CURSORS * step <= peak < span - 2 * step:
        raise BenchError(f"driver 0's pulse peaks {peak} ps after its symbol, too near its window's ends to read its cursors")
    lead = peak * 1e-12 - PRE_CURSORS * UI
    peak_time = lane.symbol_time(drivers[0]) + peak * 1e-12

    pulses = [window(lane.symbol_time(drivers[driver]) + lead) / 2 for driver in range(4)]
    crosstalk = [window(lane.symbol_time(neighbours[name]) + lead - CROSSTALK_LEAD * UI) / NEIGHBOUR_LEVEL for name in NEIGHBOURS]
    cursors = []
    for driver, pulse in enumerate(pulses):
        top = int(numpy.argmax(pulse))
        if pulse[top] <= 0.002 or not step <= top < span - 2 * step:
            raise BenchError(f"driver {driver}'s pulse peaks at {pulse[top] * 1e3:.2f} mV, {top} ps into its window")
        cursors.append({"hm1": float(pulse[top - step]), "h0": float(pulse[top]), "h1": float(pulse[top + step]),
                        "h2": float(pulse[top + 2 * step]), "peak_s": top * 1e-12})

    clocks = rising(time, table["sclk0"], lane.vdd / 2)
    clocks = clocks[clocks > settled]
    if len(clocks) < 4:
        raise BenchError("sclk0 rose fewer than four times in the characterisation run")
    spacing = numpy.diff(clocks)
    if numpy.max(numpy.abs(spacing - 4 * UI)) > 10e-12:
        raise BenchError(f"sclk0 is not periodic at 160 ps: edges {numpy.round(spacing[:6] * 1e12, 1)} ps apart")
    lags = phase_lags(time, [table[f"sclk{phase}"] for phase in range(4)], lane.vdd / 2, settled)
    # the grid instant behind sclk0's edges, against the peak, from every settled edge rather than the first,
    # because the supplies still ring there. It is taken over a whole slicer period, because which driver's
    # symbols each phase samples follows from it; the model's phase 0 samples MODEL_LATENCY symbols after a
    # symbol of driver 0, so its t_0 is the rest
    t0_period = grid_offset(clocks - lags[0], peak_time, SLOT)
    t0 = (t0_period - MODEL_LATENCY * UI) % SLOT
    late = time > settled
    clock = (table["clkp_far"] - table["clkn_far"])[late]
    common = (table["clkp_far"] + table["clkn_far"])[late] / 2
    return {**{name: cursors[0][name] for name in ("h0", "h1", "h2", "hm1")}, "cursors": cursors, "t0": t0, "t0_period": t0_period, "lags": lags,
            "pulses": [[float(value) for value in pulse] for pulse in pulses],
            "crosstalk": [[float(value) for value in response] for response in crosstalk], "crosstalk_start_s": -CROSSTALK_LEAD * UI,
            "clock_swing": float(clock.max() - clock.min()), "clock_common": float(common.mean())}


def delay_per_code(lane, folder, header, netlist, found, sample=None):
    """Delay of the lane's clock path against its code (128 codes), and of one phase's trim against its code
    (32 codes, from code 0), with a clock source at the pads of the swing the lane delivers. Codes between
    the simulated points are interpolated."""
    import numpy
    if "rx_lane_clock" in lane.standins:
        # the stand-in's own delay and a trim of 1.2 ps a code, for bring-up of the bench only
        return [20e-12 + code * 0.87e-12 for code in range(128)], [code * 1.2e-12 for code in range(32)]
    output = simulate(folder, "lane_delay", delay_deck(lane, header, netlist, found), sample)[0]

    def edges(name, codes):
        found = []
        for code in codes:
            match = re.search(rf"(?m)^{name}_{code}\s*=\s*(\S+)", output)
            if not match:
                raise BenchError(f"the delay run found no sclk edge for {name} {code}; see {folder / 'lane_delay.log'}")
            try:
                found.append(float(match[1]))
            except ValueError:
                raise BenchError(f"the delay run printed {name}_{code} = {match[1]}; see {folder / 'lane_delay.log'}") from None
        return found

    opened = {name: at + read for at, _, _, names, read in delay_steps()[0] for name in names}
    points = delays_from_edges(edges("sample", DELAY_POINTS), [opened[f"sample_{code}"] for code in DELAY_POINTS])
    for code, value in zip(DELAY_POINTS, points):
        print(f"delay_code{code}_ps = {value * 1e12:.2f}")
    trims = delays_from_edges(edges("trim", DELAY_TRIM_POINTS), [opened[f"trim_{code}"] for code in DELAY_TRIM_POINTS])
    for code, value in zip(DELAY_TRIM_POINTS, trims):
        print(f"phase_trim_code{code}_ps = {value * 1e12:.2f}")
    return ([float(value) for value in numpy.interp(range(128), DELAY_POINTS, points)],
            [float(value) for value in numpy.interp(range(32), DELAY_TRIM_POINTS, trims)])


def delays_from_edges(edges, opened, slot=SLOT):
    """Delay of each stepped code against the first, from the first edge after each code's read opened.

    The reads open whole slicer clock periods apart, so an edge moves against its read's opening by the
    delay alone. The delay grows with the code, so a drop of more than half a period means an edge one
    period later was read for the code before."""
    if len(edges) != len(opened):
        raise BenchError(f"{len(edges)} edges for {len(opened)} reads")
    for start in opened:
        periods = (start - opened[0]) / slot
        if abs(periods - round(periods)) > 1e-3:
            raise BenchError(f"a read opens {(start - opened[0]) * 1e12:.1f} ps after the first, not a whole number of periods")
    points, previous = [], None
    for edge, start in zip(edges, opened):
        value = edge - start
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


def grid_offset(instants, reference, period=UI):
    """Mean place of the instants after reference, modulo period. The mean is taken on the circle, so
    instants on either side of a multiple of the period do not average to half a period."""
    import numpy
    instants = numpy.asarray(instants, dtype=float)
    if not numpy.all(numpy.isfinite(instants)):
        raise BenchError("a clock edge to place on the grid is not a finite time")
    if len(instants) < 3:
        raise BenchError(f"{len(instants)} clock edges to place on the grid, fewer than three")
    angles = 2 * numpy.pi * (instants - reference) / period
    mean = float(numpy.angle(numpy.mean(numpy.exp(1j * angles))) / (2 * numpy.pi) * period)
    spread = (instants - reference - mean + period / 2) % period - period / 2
    if numpy.max(numpy.abs(spread)) > CLOCK_SPREAD:
        raise BenchError(f"the clock edges spread by {numpy.max(numpy.abs(spread)) * 1e12:.1f} ps about their mean place")
    return mean % period


def phase_lags(time, clocks, level, settled):
    """Lag of each slicer clock's rising edges behind its nominal instant, averaged over the edges after
    settled. The nominal instants are the quadrature grid that fits the four clocks best, so the four lags
    add up to zero."""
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
    grid = sum(skews) / 4
    return [skew - grid for skew in skews]


def pulse_at_taps(pulse, post1, post2, step=1e-12):
    """A driver's pulse response per level unit with the post-cursor modules on: each module carries the
    symbol one and two UI later at code/32 of the main current, with the opposite sign."""
    import numpy
    pulse = numpy.asarray(pulse)
    shift = int(round(UI / step))
    total = pulse.copy()
    for code, delay in ((post1, shift), (post2, 2 * shift)):
        total[delay:] -= code / 32 * pulse[:-delay]
    return total


def neighbour_shifts(lane, own):
    """Symbols by which the lower and the upper neighbour's sequence in the lane deck leads the lane's own
    (own, its levels from the first symbol on), read back from the sources that line_and_channel writes."""
    import numpy
    period = PRBS_PERIOD
    if len(own) < period or any(level != own[number % period] for number, level in enumerate(own)):
        raise BenchError(f"the lane's own {len(own)} levels do not repeat every {period} symbols")
    probe = Lane(lane.params, [])
    probe.neighbour_delay = lane.neighbour_delay
    probe.symbols = [0] * len(own)
    lines = probe.line_and_channel(False)
    start = probe.symbol_time(32 * IDLE_WORDS) + probe.neighbour_delay
    shifts = []
    for name in NEIGHBOURS:
        source = next((line for line in lines if line.split()[0] == f"V{name}p"), None)
        if source is None:
            raise BenchError(f"the lane deck has no source V{name}p")
        points = numpy.array([float(word.rstrip("p")) for word in source[source.index("pwl(") + 4:source.rindex(")")].split()])
        times, volts = points[0::2] * 1e-12, points[1::2]
        middles = start + (numpy.arange(len(own)) + 0.5) * UI
        sent = numpy.rint((numpy.interp(middles, times, volts) - (probe.vdd - 0.32)) / 0.25 * 3).astype(int).tolist()
        found = [shift for shift in range(period) if all(level == own[(number + shift) % period] for number, level in enumerate(sent))]
        if len(found) != 1:
            raise BenchError(f"the lane deck's {name} carries no shifted copy of the lane's own levels from its first symbol on")
        shifts.append(found[0])
    return shifts


def launch_delay(lane, path):
    """How much later the lane's own symbols reach the line's near end than the neighbours' do, when both
    start on the same symbol: each driver's pulse and each neighbour's, taken half way up its rising edge."""
    import numpy
    names = ["outp", "outn", *(f"{name}{side}" for name in NEIGHBOURS for side in "pn")]
    table = as_arrays(read(path, names))
    time = table["time"]
    drivers, neighbours = pulse_symbols()

    def rise(signal, number, what):
        origin = lane.symbol_time(number)
        grid = origin + numpy.arange(-2 * UI, 4 * UI, 0.25e-12)
        if grid[0] < time[0] or grid[-1] > time[-1]:
            raise BenchError(f"{what}'s pulse is not inside the characterisation run")
        piece = numpy.interp(grid, time, signal)
        base = numpy.mean(piece[grid < origin])
        top = int(numpy.argmax(piece))
        height = piece[top] - base
        if not height > 0.01:
            raise BenchError(f"{what} shows no pulse at the line's near end ({height * 1e3:.2f} mV)")
        above = numpy.nonzero(piece[:top + 1] - base >= height / 2)[0]
        first = int(above[0])
        if first == 0 or grid[first] < origin:
            raise BenchError(f"{what}'s pulse rises before its own symbol")
        low, high = piece[first - 1] - base, piece[first] - base
        return grid[first - 1] + (height / 2 - low) / (high - low) * (grid[first] - grid[first - 1]) - origin

    own = [rise(table["outp"] - table["outn"], drivers[driver], f"driver {driver}") for driver in range(4)]
    others = [rise(table[f"{name}p"] - table[f"{name}n"], neighbours[name], name) for name in NEIGHBOURS]
    delay = float(numpy.mean(own) - numpy.mean(others))
    if not -UI < delay < 4 * UI:
        raise BenchError(f"the lane's symbols reach the line {delay * 1e12:.1f} ps after the neighbours'")
    return delay


def model_parameters(found, delays, trims, offsets, codes, params, corner, shifts, state1_lags=None):
    """The parameter file of the model at this corner, from the partial decks of this run.

    The decks run in divider state 0; state 1's lags come from state1_lags, or are state 0's when none are given."""
    pulses = [pulse_at_taps(pulse, codes["post1"], codes["post2"]) for pulse in found["pulses"]]
    if len(pulses) != 4 or len(found["crosstalk"]) != 2:
        raise BenchError(f"the model needs four drivers' pulses and two neighbours' crosstalk, not {len(pulses)} and {len(found['crosstalk'])}")
    if len(offsets) != 8 or any(len(lane) != 12 for lane in offsets):
        raise BenchError("the model needs twelve offsets for each of eight lanes")
    if len(delays) != 128:
        raise BenchError(f"the model needs the delay of 128 codes, not {len(delays)}")
    if len(trims) != 32:
        raise BenchError(f"the model needs the phase trim's delay at 32 codes, not {len(trims)}")
    if len(found["lags"]) != 4 or (state1_lags is not None and len(state1_lags) != 4):
        raise BenchError("the model needs the lags of four slicer clocks in each divider state")
    if len(shifts) != 2 or any(shift != int(shift) for shift in shifts):
        raise BenchError(f"the model needs two whole neighbour shifts, not {shifts}")
    lags = [float(value) for value in found["lags"]]
    return {
        "source": f"lane bench at {corner}: pulse deck, delay deck and offset deck of this run, schematic",
        "ui_s": UI,
        "pulses": [{"start_s": 0.0, "step_s": 1e-12, "values_v": [float(value) for value in pulse]} for pulse in pulses],
        # the PRBS run starts its neighbours later by the lane's launch delay than the pulse deck does
        "crosstalk": [{"start_s": float(found["crosstalk_start_s"] + found["neighbour_delay_s"]), "step_s": 1e-12,
                       "values_v": [float(value) for value in response]} for response in found["crosstalk"]],
        "levels": [-3.0, -1.0, 1.0, 3.0],
        "thr_lsb_v": THRESHOLD_LSB,
        "trim_lsb_v": TRIM_LSB,
        "offsets_v": [[float(value) for value in lane] for lane in offsets],
        "delay_s": [float(value) for value in delays],
        "t0_s": float(found["t0"]),
        "phase_skew_s": [lags, [float(value) for value in state1_lags] if state1_lags is not None else list(lags)],
        "phase_trim_s": [float(value) for value in trims],
        "neighbour_shift_symbols": [int(shift) for shift in shifts],
        "noise_v": NOISE,
        "jitter_s": JITTER,
        "ref_clock_ppm": REF_CLOCK_PPM,
        "seed": int(params.get("lane_seed", 11)),
        "wake": dict(WAKE),
    }
