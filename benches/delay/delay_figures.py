#!/usr/bin/env python3
"""Delay, range and step of the RX clock path from the waveforms of the delay deck.

Reads delay_waves.txt and run.log from each run folder given (or $SIGNOFF_DIR),
and prints every figure as name = value. Any missing or unreadable input, or a
code window that holds no settled edge, stops it with exit status 1.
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
SETTLE_PS = 60.0
LEAD_PS = 20.0
NODES = ["xlane.xdly.n1_0", "xlane.xdly.n3_0", "xlane.xdly.n5_0", "xlane.xdly.n7_0", "xlane.xdly.n9_0",
         "xlane.phd0"]
PHASES = [f"ph{k}" for k in range(4)]
SCLKS = [f"sclk{k}" for k in range(4)]
CODE_PINS = [f"dly{k}" for k in range(7)]
COLUMNS = ["pad", "buf", "div"] + PHASES + NODES + SCLKS + CODE_PINS + ["clkp", "clkn", "iclk", "ilane"]


class DelayError(Exception):
    pass


def read_waves(path):
    try:
        return as_arrays(read_table(path, COLUMNS))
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


def code_windows(waves, level):
    time = waves["time"]
    changes = np.sort(np.concatenate([crossings(time, waves[pin], level, rising)
                                      for pin in CODE_PINS for rising in (True, False)]))
    bounds = np.concatenate([[time[0]], changes, [time[-1]]])
    windows = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if stop - start < 1e-12:
            continue
        middle = 0.5 * (start + stop)
        bits = [np.interp(middle, time, waves[pin]) > level for pin in CODE_PINS]
        windows.append((sum(int(bit) << k for k, bit in enumerate(bits)), start, stop))
    return windows, changes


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


def analyse(waves, supply, rfactor):
    time = waves["time"]
    half = supply / 2
    windows, changes = code_windows(waves, half)
    if len(changes) == 0:
        raise DelayError("the code never changes")
    first_change = changes[0]

    pad = crossings(time, waves["pad"], 0.0)
    buf = crossings(time, waves["buf"], 0.0)
    div = crossings(time, waves["div"], 0.0)
    phase_edges = [crossings(time, waves[name], half) for name in PHASES]
    node_edges = [crossings(time, waves[name], half) for name in NODES]
    sclk_edges = [crossings(time, waves[name], half) for name in SCLKS]
    chain = node_edges[::-1] + [phase_edges[0], div, buf, pad]

    # delay of every settled sclk0 edge, per code window
    # the first code is held through the warm-up, so only its last window counts
    delays = {}
    spread = 0.0
    sclk_quad, sclk_sets = 0.0, 0
    window = changes[1] - changes[0] if len(changes) > 1 else time[-1] - changes[0]
    for code, start, stop in windows:
        if stop <= first_change:
            start = max(start, first_change - window)
        settled = []
        for edge in sclk_edges[0][(sclk_edges[0] > start) & (sclk_edges[0] <= stop)]:
            times = trace(edge, chain)
            if times is None:
                continue
            launch = times[len(NODES) + 1]
            if launch - start >= SETTLE_PS * 1e-12:
                settled.append((edge - times[-1]) * 1e12)
                later = [edges[edges > edge] for edges in sclk_edges[1:]]
                if all(len(item) for item in later) and all(item[0] <= stop for item in later):
                    sclk_times = [edge] + [item[0] for item in later] + [edge + 4 * UI_PS * 1e-12]
                    sclk_quad = max(sclk_quad, float(np.max(np.abs(np.diff(sclk_times) * 1e12 - UI_PS))))
                    sclk_sets += 1
        if stop == time[-1] and not settled:
            continue
        if not settled:
            raise DelayError(f"code {code}: no sclk0 edge passed the line with the code settled; lengthen the window")
        spread = max(spread, max(settled) - min(settled))
        delays.setdefault(code, []).append(float(np.mean(settled)))

    if not sclk_sets:
        raise DelayError("no code window holds a settled edge of all four slicer clocks; lengthen the last window")

    # figures over the measured span
    span = time >= first_change
    period = 4 * UI_PS
    figures = {
        "clk_div_in_mvppd": 1e3 * (np.max(waves["buf"][span]) - np.min(waves["buf"][span])),
        "quad_error_ps": spacing_error([edges[edges >= first_change] for edges in phase_edges], period),
        "sclk_quad_error_ps": sclk_quad,
        "delay_spread_ps": spread,
    }
    termination = (2 * supply - waves["clkp"] - waves["clkn"]) / (50 * rfactor)
    window_time = time[span]
    figures["i_term_ma"] = 1e3 * np.trapezoid(termination[span], window_time) / np.ptp(window_time)
    figures["i_shared_ma"] = 1e3 * np.trapezoid(waves["iclk"][span], window_time) / np.ptp(window_time) - figures["i_term_ma"]
    figures["i_lane_ma"] = 1e3 * np.trapezoid(waves["ilane"][span], window_time) / np.ptp(window_time)
    figures["lane_power_mw"] = supply * figures["i_lane_ma"]
    return delays, figures


def summarise(delays, partial):
    codes = sorted(delays)
    delay = {code: float(np.mean(delays[code])) for code in codes}
    if not partial and codes != list(range(128)):
        absent = sorted(set(range(128)) - set(codes))
        raise DelayError(f"codes not measured: {absent[:8]}{' ...' if len(absent) > 8 else ''}")
    result = {}
    if 0 in delay:
        result["t_clk0_ps"] = delay[0]
    if 0 in delay and 127 in delay:
        result["range_ps"] = delay[127] - delay[0]
        result["mean_step_ps"] = (delay[127] - delay[0]) / 127
    steps = [delay[code + 1] - delay[code] for code in codes if code + 1 in delay]
    if steps:
        result["step_ps"] = max(abs(step) for step in steps)
        result["min_step_ps"] = min(steps)
    result["steps_measured"] = len(steps)
    return result, delay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", nargs="*", type=pathlib.Path,
                        help="run folders holding delay_waves.txt and run.log (default $SIGNOFF_DIR)")
    parser.add_argument("--partial", action="store_true", help="allow a sweep that leaves codes out")
    parser.add_argument("--table", type=pathlib.Path, help="write the delay of every code to this file")
    args = parser.parse_args(argv)
    runs = args.runs or ([pathlib.Path(os.environ["SIGNOFF_DIR"])] if os.environ.get("SIGNOFF_DIR") else [])
    try:
        if not runs:
            raise DelayError("no run folder given and SIGNOFF_DIR is not set")
        delays, shared = {}, []
        for run in runs:
            log = read_log(run / "run.log")
            found, figures = analyse(read_waves(run / "delay_waves.txt"), log["supply_v"], log["rfactor"])
            for code, values in found.items():
                delays.setdefault(code, []).extend(values)
            shared.append(figures)
        result, delay = summarise(delays, args.partial)
    except DelayError as error:
        print(f"delay_figures: {error}", file=sys.stderr)
        return 1
    figures = {name: max(item[name] for item in shared) for name in ("quad_error_ps", "sclk_quad_error_ps", "delay_spread_ps")}
    figures.update({name: min(item[name] for item in shared) for name in ("clk_div_in_mvppd",)})
    figures.update({name: float(np.mean([item[name] for item in shared])) for name in ("i_shared_ma", "i_term_ma", "i_lane_ma", "lane_power_mw")})
    figures.update(result)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if args.table:
        args.table.write_text("".join(f"{code} {value:.4f}\n" for code, value in sorted(delay.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
