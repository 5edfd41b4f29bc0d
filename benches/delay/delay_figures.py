#!/usr/bin/env python3
"""Delay, range and step of the RX clock path and of the phase trims, from the waveforms of the delay decks.

Reads shared_waves.txt, shared.log, sweep_waves.txt, sweep.log, delay_waves.txt and run.log from each run folder
given (or $SIGNOFF_DIR), and prints every figure as name = value. Any missing or unreadable input, or a code
window that holds no settled edge, stops it with exit status 1.
"""
import argparse
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches" / "common"))
from ngspice_table import TableError, as_arrays, read_table  # noqa: E402

UI_PS = 40.0
PERIOD_PS = 4 * UI_PS
SETTLE_PS = 60.0
# a trim edge counts when it reaches the trim pair this long after the trim changed
TRIM_SETTLE_PS = 45.0
# pins that a schedule changes at one moment cross mid-supply this close together
TOGETHER_PS = 20.0
LEAD_PS = 20.0
SHARED_WARMUP_PS = 1600.0
TRIM_MIDDLE = 16
TRIM_CODES = 32
# the sweep deck leaves out what phase 0 does not see, so over the codes that the lane deck also holds its
# delay must agree on average within a fraction of the smallest step. A single code can differ by more,
# because the first edge after a change still reads the code lines' last settling (up to 0.32 ps at
# ss_hot), and the two decks reach a code from different codes
SWEEP_OFFSET_PS = 0.1
PHASES = [f"ph{k}" for k in range(4)]
SCLKS = [f"sclk{k}" for k in range(4)]
CODE_PINS = [f"dly{k}" for k in range(7)]


def chain_nodes(phase):
    """Nodes of one phase's chain that an edge is traced through, odd stages and the trim pair's first."""
    return [f"xlane.xdly.n{stage}_{phase}" for stage in (1, 3, 5, 7, 9, 11)] + [f"xlane.phd{phase}"]


def trim_pins(phase):
    return [f"pt{phase}_{bit}" for bit in range(5)]


# the trim pair's first node n11 is the first past the segment loads, and n9 the first past the binary loads
# of the lower code bits. A code must hold until an edge has passed every load that its next change moves
SEGMENTS_PAST = 11
BINARY_PAST = 9
LOW_BITS = 3


def past_node(times, stage):
    """Time at chain node n{stage} of phase 0, from the times that trace() gives."""
    nodes = chain_nodes(0)
    return times[len(nodes) - nodes.index(f"xlane.xdly.n{stage}_0")]


def passed(code, following):
    """Chain node that an edge of code must have reached before the change to the code following."""
    if following is not None and (code ^ following) >> LOW_BITS == 0:
        return BINARY_PAST
    return SEGMENTS_PAST
SHARED_COLUMNS = ["pad", "buf", "div"] + PHASES + ["clkp", "clkn", "iclk"]
SWEEP_COLUMNS = ["ph0", *chain_nodes(0), "sclk0", *CODE_PINS, *trim_pins(0)]
LANE_COLUMNS = (PHASES + [node for phase in range(4) for node in chain_nodes(phase)] + SCLKS + CODE_PINS
                + [pin for phase in range(4) for pin in trim_pins(phase)] + ["ilane"])


class DelayError(Exception):
    pass


def read_waves(path, columns):
    try:
        return as_arrays(read_table(path, columns))
    except TableError as error:
        raise DelayError(str(error)) from None


def read_log(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DelayError(f"{path}: missing")
    text = path.read_text()
    values = {}
    for name in ("supply_v", "rfactor"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise DelayError(f"{path}: {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise DelayError(f"{path}: {name} = {found[0]} is not a number") from None
    return values


def crossings(time, value, level, rising=True):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cause(edge, upstream):
    # a latch can cross a few ps ahead of the clock that opens it, so a cause may follow its edge slightly
    position = np.searchsorted(upstream, edge + LEAD_PS * 1e-12) - 1
    if position < 0:
        return None
    return upstream[position]


def trace(edge, chain):
    times = [edge]
    for upstream in chain:
        edge = cause(edge, upstream)
        if edge is None:
            return None
        times.append(edge)
    return times


def code_windows(waves, level, pins):
    """(code, start, stop) for every stretch between changes of the given pins, and the times of the changes.

    Pins that change together cross mid-supply up to TOGETHER_PS apart, so crossings that close form one
    change, which opens the next stretch at its last crossing and closes the one before at its first.
    """
    time = waves["time"]
    crossed = np.sort(np.concatenate([crossings(time, waves[pin], level, rising)
                                      for pin in pins for rising in (True, False)]))
    groups = []
    for moment in crossed:
        if groups and moment - groups[-1][1] <= TOGETHER_PS * 1e-12:
            groups[-1][1] = moment
        else:
            groups.append([moment, moment])
    opens = [time[0]] + [last for _, last in groups]
    closes = [first for first, _ in groups] + [time[-1]]
    windows = []
    for start, stop in zip(opens, closes):
        if stop - start < 1e-12:
            continue
        windows.append((read_code(waves, pins, 0.5 * (start + stop), level), start, stop))
    return windows, np.array([first for first, _ in groups])


def read_code(waves, pins, moment, level):
    return sum(int(np.interp(moment, waves["time"], waves[pin]) > level) << k for k, pin in enumerate(pins))


def spacing_error(edges, period_ps):
    """Largest deviation from one UI of the spacing between successive phases."""
    worst, measured = 0.0, 0
    for start in edges[0][:-1]:
        times = [start]
        for phase in edges[1:]:
            later = phase[phase > times[-1]]
            if len(later) == 0:
                break
            times.append(later[0])
        else:
            times.append(start + period_ps * 1e-12)
            gaps = np.diff(times) * 1e12 - UI_PS
            worst = max(worst, float(np.max(np.abs(gaps))))
            measured += 1
    if not measured:
        raise DelayError("no period holds an edge of all four spine phases")
    return worst


def analyse_shared(waves, supply, rfactor):
    """Swing into clk_div, spine quadrature, shared path currents and the delay from the pads to ph0,
    after the warm-up of the shared run."""
    time = waves["time"]
    start = SHARED_WARMUP_PS * 1e-12
    span = time >= start
    if np.count_nonzero(span) < 2 or time[-1] - start < PERIOD_PS * 1e-12:
        raise DelayError("the shared run ends before a settled period")
    phase_edges = [crossings(time, waves[name], supply / 2) for name in PHASES]
    pad = crossings(time, waves["pad"], 0.0)
    buf = crossings(time, waves["buf"], 0.0)
    div = crossings(time, waves["div"], 0.0)
    latencies = []
    for edge in phase_edges[0][phase_edges[0] >= start]:
        times = trace(edge, [div, buf, pad])
        if times is not None:
            latencies.append((edge - times[-1]) * 1e12)
    if not latencies:
        raise DelayError("no ph0 edge of the shared run traces back to the pads")
    window_time = time[span]
    termination = (2 * supply - waves["clkp"] - waves["clkn"]) / (50 * rfactor)
    figures = {
        "clk_div_in_mvppd": 1e3 * (np.max(waves["buf"][span]) - np.min(waves["buf"][span])),
        "quad_error_ps": spacing_error([edges[edges >= start] for edges in phase_edges], PERIOD_PS),
        "pad_to_spine_ps": float(np.mean(latencies)),
        "i_term_ma": 1e3 * np.trapezoid(termination[span], window_time) / np.ptp(window_time),
    }
    figures["i_shared_ma"] = 1e3 * np.trapezoid(waves["iclk"][span], window_time) / np.ptp(window_time) - figures["i_term_ma"]
    return figures


def settle_time(previous, code):
    """How long after the change from previous to code an edge must leave the spine to count: SETTLE_PS, and
    after a change of the upper bits half a period more, so that the falling edge ahead of it met settled
    segment lines too."""
    if previous is None or passed(previous, code) == BINARY_PAST:
        return SETTLE_PS * 1e-12
    return (SETTLE_PS + PERIOD_PS / 2) * 1e-12


def settled(times, start, stop, stage=SEGMENTS_PAST, settle=SETTLE_PS * 1e-12):
    """A traced edge counts for a code window when it left the spine settle after the window opened and
    reached node n{stage}, past the loads that the window's closing change moves, before it closed."""
    return times[-1] - start >= settle and past_node(times, stage) <= stop


def code_delays(waves, supply, windows, first_change, last_change, trims=(0,)):
    """Delay of every settled sclk0 edge behind ph0, per window of a delay code that opens before last_change,
    and the largest spread of one window's edges. The first code is held through the warm-up, so only its
    last stretch, as long as the shortest whole window, counts."""
    time = waves["time"]
    half = supply / 2
    chain = [crossings(time, waves[name], half) for name in chain_nodes(0)[::-1]] + [crossings(time, waves["ph0"], half)]
    sclk = crossings(time, waves["sclk0"], half)
    lengths = [stop - start for _, start, stop in windows if first_change < start and stop < last_change]
    typical = float(min(lengths)) if lengths else time[-1] - first_change
    delays, spread, counted = {}, 0.0, []
    for index, (code, start, stop) in enumerate(windows):
        if start >= last_change:
            continue
        stage = passed(code, windows[index + 1][0] if index + 1 < len(windows) else None)
        settle = settle_time(windows[index - 1][0] if index else None, code)
        if stop <= first_change:
            start = max(start, first_change - typical)
        found = [read_code(waves, trim_pins(phase), 0.5 * (start + stop), half) for phase in trims]
        if any(value != TRIM_MIDDLE for value in found):
            raise DelayError(f"code {code}: the trims read {found}, not {TRIM_MIDDLE}")
        values = []
        for edge in sclk[sclk > start]:
            times = trace(edge, chain)
            if times is None:
                continue
            if times[-2] > stop:
                break
            if not settled(times, start, stop, stage, settle):
                continue
            values.append((edge - times[-1]) * 1e12)
            counted.append((code, start, stop, edge, stage, settle))
        if not values:
            raise DelayError(f"code {code}: no sclk0 edge passed the line with the code settled; lengthen the window")
        spread = max(spread, max(values) - min(values))
        delays.setdefault(code, []).append(float(np.mean(values)))
    return delays, spread, counted


def analyse_sweep(waves, supply):
    """Delay of sclk0 behind ph0 per delay code on the sweep deck, where phase 0's path alone is whole."""
    windows, changes = code_windows(waves, supply / 2, CODE_PINS)
    if len(changes) < 2:
        raise DelayError("the delay code never changes")
    delays, spread, _ = code_delays(waves, supply, windows, changes[0], waves["time"][-1] + 1.0)
    return delays, {"delay_spread_ps": spread}


def analyse_lane(waves, supply, partial=False):
    """Slicer-clock quadrature and sclk0's delay in the windows of the delay codes held for it, the lane's
    current over them, and the delay of each sclk behind its phase per trim code."""
    time = waves["time"]
    half = supply / 2
    windows, changes = code_windows(waves, half, CODE_PINS)
    if len(changes) < 2:
        raise DelayError("the delay code never changes")
    trim_changes = np.sort(np.concatenate([code_windows(waves, half, trim_pins(phase))[1] for phase in range(4)]))
    if len(trim_changes) == 0:
        raise DelayError("the trim codes never change")
    # the trims leave mid-code only after the delay code has gone to the trim sweep's value
    last_main = changes[-1]
    if trim_changes[0] < last_main:
        raise DelayError("the trims change before the delay code has stopped")

    phase_edges = [crossings(time, waves[name], half) for name in PHASES]
    node_edges = [[crossings(time, waves[name], half) for name in chain_nodes(phase)] for phase in range(4)]
    sclk_edges = [crossings(time, waves[name], half) for name in SCLKS]
    chains = [node_edges[phase][::-1] + [phase_edges[phase]] for phase in range(4)]

    # the four slicer clocks after every counted sclk0 edge, each traced to an edge with the code settled
    delays, spread, counted = code_delays(waves, supply, windows, changes[0], last_main, range(4))
    sclk_quad, sclk_sets, quad_codes = 0.0, 0, set()
    for code, start, stop, edge, stage, settle in counted:
        spacing = [edge]
        for phase in range(1, 4):
            later = sclk_edges[phase][sclk_edges[phase] > spacing[-1]]
            traced = trace(later[0], chains[phase]) if len(later) else None
            if traced is None or not settled(traced, start, stop, stage, settle):
                break
            spacing.append(later[0])
        else:
            spacing.append(edge + PERIOD_PS * 1e-12)
            sclk_quad = max(sclk_quad, float(np.max(np.abs(np.diff(spacing) * 1e12 - UI_PS))))
            sclk_sets += 1
            quad_codes.add(code)
    absent = sorted(set(delays) - quad_codes)
    if absent:
        raise DelayError(f"codes {absent} hold no settled edge of all four slicer clocks; lengthen the quadrature windows")

    # delay of every settled sclk edge per trim code, each phase on its own trims
    trim_delays = []
    fixed = read_code(waves, CODE_PINS, 0.5 * (last_main + time[-1]), half)
    for phase in range(4):
        found = {}
        trim_windows = code_windows(waves, half, trim_pins(phase))[0]
        for code, start, stop in trim_windows:
            if start < trim_changes[0] - 1e-12 or stop - start < 1e-12:
                continue
            values = []
            for edge in sclk_edges[phase][sclk_edges[phase] > start]:
                times = trace(edge, chains[phase])
                if times is None:
                    continue
                if times[1] > stop:
                    break
                # the falling edge ahead of it must meet the same trim
                reached = past_node(times, SEGMENTS_PAST) - start
                if reached >= (TRIM_SETTLE_PS + PERIOD_PS / 2) * 1e-12 and times[-1] - last_main >= SETTLE_PS * 1e-12:
                    values.append((edge - times[-1]) * 1e12)
            if not values and stop < time[-1]:
                raise DelayError(f"phase {phase} trim code {code}: no sclk edge passed the trim settled; lengthen the window")
            if values:
                found.setdefault(code, []).extend(values)
        if not partial and sorted(found) != list(range(TRIM_CODES)):
            absent = sorted(set(range(TRIM_CODES)) - set(found))
            raise DelayError(f"phase {phase} trim codes not measured: {absent[:8]}{' ...' if len(absent) > 8 else ''}")
        trim_delays.append({code: float(np.mean(values)) for code, values in found.items()})

    span = (time >= changes[0]) & (time <= last_main)
    window_time = time[span]
    current = 1e3 * np.trapezoid(waves["ilane"][span], window_time) / np.ptp(window_time)
    figures = {"sclk_quad_error_ps": sclk_quad, "delay_spread_ps": spread, "i_lane_ma": current,
               "lane_power_mw": supply * current, "ptrim_delay_code": fixed}
    return delays, trim_delays, figures


def summarise(delays, partial):
    codes = sorted(delays)
    delay = {code: float(np.mean(delays[code])) for code in codes}
    if not partial and codes != list(range(128)):
        absent = sorted(set(range(128)) - set(codes))
        raise DelayError(f"codes not measured: {absent[:8]}{' ...' if len(absent) > 8 else ''}")
    result = {}
    if 0 in delay and 127 in delay:
        result["range_ps"] = delay[127] - delay[0]
        result["mean_step_ps"] = (delay[127] - delay[0]) / 127
    steps = [delay[code + 1] - delay[code] for code in codes if code + 1 in delay]
    if steps:
        result["step_ps"] = max(abs(step) for step in steps)
        result["min_step_ps"] = min(steps)
    result["steps_measured"] = len(steps)
    return result, delay


def summarise_trims(trim_delays):
    """Smallest range and largest step over the four phases' trims."""
    ranges, steps, lowest = [], [], []
    for delay in trim_delays:
        if 0 in delay and TRIM_CODES - 1 in delay:
            ranges.append(delay[TRIM_CODES - 1] - delay[0])
        found = [delay[code + 1] - delay[code] for code in sorted(delay) if code + 1 in delay]
        if found:
            steps.append(max(abs(step) for step in found))
            lowest.append(min(found))
    result = {}
    if ranges:
        result["ptrim_range_ps"] = min(ranges)
    if steps:
        result["ptrim_step_ps"] = max(steps)
        result["ptrim_min_step_ps"] = min(lowest)
    return result


def sweep_offset(sweep, lane):
    """Mean difference of the sweep deck's delay less the lane deck's over the codes that both measure."""
    common = sorted(set(sweep) & set(lane))
    if not common:
        raise DelayError("the sweep deck and the lane deck measure no delay code in common")
    return float(np.mean([np.mean(sweep[code]) - np.mean(lane[code]) for code in common]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", nargs="*", type=pathlib.Path,
                        help="run folders holding the waves and logs of the three decks (default $SIGNOFF_DIR)")
    parser.add_argument("--partial", action="store_true", help="allow a sweep that leaves codes out")
    parser.add_argument("--table", type=pathlib.Path, help="write the delay of every code to this file")
    args = parser.parse_args(argv)
    runs = args.runs or ([pathlib.Path(os.environ["SIGNOFF_DIR"])] if os.environ.get("SIGNOFF_DIR") else [])
    try:
        if not runs:
            raise DelayError("no run folder given and SIGNOFF_DIR is not set")
        delays, trims, shared, lanes, offsets = {}, [{} for _ in range(4)], [], [], []
        for run in runs:
            log = read_log(run / "shared.log")
            shared.append(analyse_shared(read_waves(run / "shared_waves.txt", SHARED_COLUMNS), log["supply_v"], log["rfactor"]))
            log = read_log(run / "sweep.log")
            found, sweep = analyse_sweep(read_waves(run / "sweep_waves.txt", SWEEP_COLUMNS), log["supply_v"])
            log = read_log(run / "run.log")
            quad_delays, trim_found, figures = analyse_lane(read_waves(run / "delay_waves.txt", LANE_COLUMNS), log["supply_v"],
                                                            args.partial or len(runs) > 1)
            offsets.append(sweep_offset(found, quad_delays))
            figures["delay_spread_ps"] = max(figures["delay_spread_ps"], sweep["delay_spread_ps"])
            for code, values in found.items():
                delays.setdefault(code, []).extend(values)
            for phase in range(4):
                trims[phase].update(trim_found[phase])
            lanes.append(figures)
        result, delay = summarise(delays, args.partial)
        if not args.partial and any(sorted(trim) != list(range(TRIM_CODES)) for trim in trims):
            raise DelayError("trim codes not measured on every phase")
        worst = max(offsets, key=abs)
        if abs(worst) > SWEEP_OFFSET_PS:
            raise DelayError(f"the sweep deck's delay is {worst:+.3f} ps from the lane deck's on average over the codes "
                             f"that both measure, more than {SWEEP_OFFSET_PS} ps")
    except DelayError as error:
        print(f"delay_figures: {error}", file=sys.stderr)
        return 1
    figures = {"quad_error_ps": max(item["quad_error_ps"] for item in shared),
               "sclk_quad_error_ps": max(item["sclk_quad_error_ps"] for item in lanes),
               "delay_spread_ps": max(item["delay_spread_ps"] for item in lanes),
               "sweep_offset_ps": max(offsets, key=abs),
               "clk_div_in_mvppd": min(item["clk_div_in_mvppd"] for item in shared)}
    figures.update({name: float(np.mean([item[name] for item in shared])) for name in ("i_shared_ma", "i_term_ma", "pad_to_spine_ps")})
    figures.update({name: float(np.mean([item[name] for item in lanes])) for name in ("i_lane_ma", "lane_power_mw")})
    if 0 in delay:
        figures["t_clk0_ps"] = figures["pad_to_spine_ps"] + delay[0]
    figures.update(result)
    figures.update(summarise_trims(trims))
    figures["ptrim_delay_code"] = lanes[0]["ptrim_delay_code"]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if args.table:
        lines = [f"{code} {value:.4f}\n" for code, value in sorted(delay.items())]
        lines += [f"trim{phase} {code} {value:.4f}\n" for phase in range(4) for code, value in sorted(trims[phase].items())]
        args.table.write_text("".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
