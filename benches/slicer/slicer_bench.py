#!/usr/bin/env python3
"""Testbench of one slicer with its threshold and trim DACs.

Run it in a corner folder made by tools/corner_header.py; it writes its decks
there, runs ngspice on each and prints its figures as name = value.
"""
import argparse
import bisect
import concurrent.futures
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "common"))
import ngspice  # noqa: E402

CELLS = ["inv", "nor2", "nand2", "rx_term", "slicer", "slicer_thr", "slicer_trim", "rx_decode"]

PERIOD = 160e-12
VREF = 0.65
THR_LSB = 2.5e-3
TRIM_LSB = 3.0e-3
THR_CODES = [-64, -32, -1, 0, 1, 32, 63]
TRIM_CODES = [-32, -1, 1, 31]
SWEEP_HALF = 12e-3
SWEEP_SPREAD = 0.15
SWEEP_STEP = 0.4e-3
SETTLE_CYCLES = 3


class BenchError(Exception):
    pass


def code_bits(code, width):
    low, high = -(1 << (width - 1)), (1 << (width - 1)) - 1
    if not low <= code <= high:
        raise BenchError(f"code {code} is outside {low}..{high}")
    return [(code >> k) & 1 for k in range(width)]


# waveform tables

def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path.name} is empty")
    header = lines[0].split()
    columns = {}
    for name in ["time"] + names:
        if name not in header:
            raise BenchError(f"{path.name} has no column {name}")
        columns[name] = header.index(name)
    table = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path.name} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not numeric") from None
        for name, index in columns.items():
            table[name].append(values[index])
    if len(table["time"]) < 2:
        raise BenchError(f"{path.name} holds fewer than two points")
    if any(b <= a for a, b in zip(table["time"], table["time"][1:])):
        raise BenchError(f"{path.name} has time points out of order")
    return table


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise BenchError(f"time {when:.4g} is outside the waveform")
    index = bisect.bisect_left(times, when)
    if times[index] == when:
        return values[index]
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (when - t0) / (t1 - t0)


def crossings(times, values, level, direction):
    """Times where the waveform crosses level, rising (+1) or falling (-1)."""
    found = []
    for index in range(1, len(times)):
        a, b = values[index - 1] - level, values[index] - level
        if (direction > 0 and a < 0 <= b) or (direction < 0 and a > 0 >= b):
            found.append(times[index - 1] + (times[index] - times[index - 1]) * a / (a - b))
    return found


# figures

def threshold_from_sweep(edges, inputs, decisions, rising=True):
    """Input level at which the decisions change over a slow monotonic sweep.

    edges, inputs and decisions are per clock edge: the edge time, the input
    at the edge and the decision it made (0 or 1). The decisions must change
    exactly once; the threshold is the midpoint of the two inputs around it.
    """
    if not (len(edges) == len(inputs) == len(decisions)) or len(edges) < 2:
        raise BenchError("the sweep needs matching edges, inputs and decisions")
    before, after = (0, 1) if rising else (1, 0)
    changes = [k for k in range(1, len(decisions)) if decisions[k] != decisions[k - 1]]
    if not changes:
        raise BenchError("the decision never changed over the sweep")
    if len(changes) > 1:
        raise BenchError(f"the decision changed {len(changes)} times over the sweep")
    k = changes[0]
    if decisions[k - 1] != before or decisions[k] != after:
        raise BenchError("the decision changed the wrong way over the sweep")
    return 0.5 * (inputs[k - 1] + inputs[k])


def clock_to_output(clock_edges, output_edges, period):
    """Worst delay from a clock edge to the output edge that follows it within one period."""
    if not clock_edges or not output_edges:
        raise BenchError("no clock or output edges to pair")
    delays = []
    for edge in output_edges:
        index = bisect.bisect_right(clock_edges, edge) - 1
        if index < 0:
            continue
        delay = edge - clock_edges[index]
        if delay > period:
            raise BenchError(f"output edge at {edge:.4g} follows no clock edge within a period")
        delays.append(delay)
    if not delays:
        raise BenchError("no output edge follows a clock edge")
    return max(delays)


def linearity(codes, thresholds, lsb):
    """Largest distance of the thresholds from code times lsb, the fitted step
    and the largest distance from the fitted line."""
    if len(codes) != len(thresholds) or len(codes) < 2:
        raise BenchError("linearity needs two or more codes")
    n = len(codes)
    mean_code, mean_thr = sum(codes) / n, sum(thresholds) / n
    slope = (sum((c - mean_code) * (t - mean_thr) for c, t in zip(codes, thresholds))
             / sum((c - mean_code) ** 2 for c in codes))
    error = max(abs(t - c * lsb) for c, t in zip(codes, thresholds))
    fit_error = max(abs(t - mean_thr - slope * (c - mean_code)) for c, t in zip(codes, thresholds))
    return error, slope, fit_error


def average(times, values, start, stop):
    if not times[0] <= start < stop <= times[-1]:
        raise BenchError("averaging window is outside the waveform")
    grid = [start] + [t for t in times if start < t < stop] + [stop]
    points = [value_at(times, values, t) for t in grid]
    area = sum((grid[k + 1] - grid[k]) * (points[k + 1] + points[k]) / 2 for k in range(len(grid) - 1))
    return area / (stop - start)


# decks

def deck_head(title, thr_code, trim_code):
    lines = [title, ".include header.spice"]
    lines += [f".include {ROOT}/circuits/{cell}.sp" for cell in CELLS]
    lines += ["Vdds vdds 0 {vdd}", "Vddd vddd 0 {vdd}", "Vddl vddl 0 {vdd}",
              f"Vrefs vrefs 0 {VREF}", "Rref vrefs vref 10"]
    for k, bit in enumerate(code_bits(thr_code, 7)):
        lines.append(f"Vthr{k} thr{k} 0 {'{vdd}' if bit else '0'}")
    for k, bit in enumerate(code_bits(trim_code, 6)):
        lines.append(f"Vtrim{k} trim{k} 0 {'{vdd}' if bit else '0'}")
    lines += ["Xthr " + " ".join(f"thr{k}" for k in range(7)) + " vref auxp auxn vddd 0 slicer_thr",
              "Xtrim " + " ".join(f"trim{k}" for k in range(6)) + " vref auxp auxn vddd 0 slicer_trim",
              "Vck ck 0 pulse(0 {vdd} 155p 10p 10p 70p 160p)",
              "Rck ck clk 50",
              "Xs inp inn auxp auxn clk q qb vdds 0 slicer",
              "* the decoder is the real load of q and qb",
              "Xdec q qb vddl 0 vddl msb lsb vddl 0 rx_decode",
              "Xterm inp inn vddl 0 rx_term",
              "Rsp sp inp 50",
              "Rsn sn inn 50"]
    return lines


def pads(points):
    """Sources for a differential input given as (time, volts at the pads)."""
    # the source and termination halve the differential, and the pads sit at vdd - 0.16 V
    plus = " ".join(f"{t:.4g} {{vdd-0.32+{v:.6g}}}" for t, v in points)
    minus = " ".join(f"{t:.4g} {{vdd-0.32-{v:.6g}}}" for t, v in points)
    return [f"Vsp sp 0 pwl({plus})", f"Vsn sn 0 pwl({minus})"]


def deck_tail(stop, vectors, table):
    return [f".tran 1p {stop:.4g}",
            ".control",
            "run",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {table} " + " ".join(vectors),
            "echo \"bench_done = 1\"",
            ".endc",
            ".end"]


def sweep_deck(name, thr_code, trim_code, centre, rising):
    # the window widens with the code so that a gain error of 15 % stays inside it
    half = SWEEP_HALF + SWEEP_SPREAD * abs(centre)
    cycles = math.ceil(2 * half / SWEEP_STEP)
    start = (SETTLE_CYCLES + 0.5) * PERIOD
    stop = start + cycles * PERIOD
    low, high = centre - half, centre + half
    first, last = (low, high) if rising else (high, low)
    lines = deck_head(f"slicer threshold sweep {name}", thr_code, trim_code)
    lines += pads([(0, first), (start, first), (stop, last), (stop + 2 * PERIOD, last)])
    lines += deck_tail(stop + PERIOD, ["v(clk)", "v(inp,inn)", "v(q)"], f"{name}.txt")
    return lines


def toggle_deck(name, amplitude, cycles):
    points = [(0, amplitude)]
    for k in range(1, cycles + 1):
        # change mid-period, far from the sampling edge
        t = k * PERIOD + 0.5 * PERIOD - 5e-12
        sign = 1 if k % 2 == 0 else -1
        points += [(t, -sign * amplitude), (t + 10e-12, sign * amplitude)]
    lines = deck_head("slicer toggling input", 0, 0)
    lines += pads(points)
    lines += deck_tail((cycles + 1) * PERIOD, ["v(clk)", "v(q)", "v(qb)", "i(vdds)", "i(vddd)", "i(vrefs)",
                                               "v(auxp)", "v(auxn)"], f"{name}.txt")
    return lines


def cap_deck(name, clock_high, port="vin"):
    clock = "{vdd}" if clock_high else "0"
    data_ac, clock_ac = ("ac 1", "ac 0") if port == "vin" else ("ac 0", "ac 1")
    return ["slicer input capacitance",
            ".include header.spice",
            *[f".include {ROOT}/circuits/{cell}.sp" for cell in CELLS],
            "Vdd vddc 0 {vdd}",
            f"Vin inp 0 dc {{vdd-0.16}} {data_ac}",
            "Vinn inn 0 {vdd-0.16}",
            "Va auxp 0 {vdd-0.16}",
            "Vb auxn 0 {vdd-0.16}",
            f"Vck clk 0 dc {clock} {clock_ac}",
            "Xs inp inn auxp auxn clk q qb vddc 0 slicer",
            ".ac lin 1 1e9 1e9",
            ".control",
            "run",
            f"let cin = imag(-i({port}))/(2*pi*1e9)",
            "print cin",
            "echo \"bench_done = 1\"",
            ".endc",
            ".end"]


# running

def run_deck(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    try:
        # stderr apart, so that its warnings cannot split the printed values' lines
        return ngspice.run(folder, deck.name, "bench_done = 1", errors=f"{name}.err")
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


def printed_value(log, name):
    values = []
    for line in log.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                values.append(float(fields[1].split()[0]))
            except (ValueError, IndexError):
                raise BenchError(f"{name} is printed but not a number: {line!r}") from None
    if len(values) != 1:
        raise BenchError(f"{name} is printed {len(values)} times, not once")
    return values[0]


def sampled_decisions(table):
    times, clock = table["time"], table["v(clk)"]
    vdd = max(clock)
    edges = crossings(times, clock, vdd / 2, +1)
    edges = [e for e in edges if e + 0.75 * PERIOD <= times[-1]]
    inputs = [value_at(times, table["v(inp,inn)"], e) for e in edges]
    # read each decision three quarters of a period after its edge
    decisions = [1 if value_at(times, table["v(q)"], e + 0.75 * PERIOD) > vdd / 2 else 0 for e in edges]
    return edges, inputs, decisions


def sweep_threshold(folder, name, thr_code, trim_code, rising=True):
    centre = thr_code * THR_LSB + trim_code * TRIM_LSB
    run_deck(folder, name, sweep_deck(name, thr_code, trim_code, centre, rising))
    table = read_table(folder / f"{name}.txt", ["v(clk)", "v(inp,inn)", "v(q)"])
    edges, inputs, decisions = sampled_decisions(table)
    start = (SETTLE_CYCLES + 0.5) * PERIOD
    keep = [k for k, e in enumerate(edges) if e >= start]
    return threshold_from_sweep([edges[k] for k in keep], [inputs[k] for k in keep],
                                [decisions[k] for k in keep], rising)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=pathlib.Path, help="corner folder with header.spice and .spiceinit")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    folder = args.folder.resolve()
    for needed in ("header.spice", ".spiceinit"):
        if not (folder / needed).exists():
            sys.exit(f"slicer_bench: {folder / needed} is missing")

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for code in THR_CODES:
            jobs[("thr", code)] = pool.submit(sweep_threshold, folder, f"thr_{code}", code, 0)
        for code in TRIM_CODES:
            jobs[("trim", code)] = pool.submit(sweep_threshold, folder, f"trim_{code}", 0, code)
        jobs["down"] = pool.submit(sweep_threshold, folder, "thr_0_down", 0, 0, False)
        jobs["toggle"] = pool.submit(run_deck, folder, "toggle", toggle_deck("toggle", 5e-3, 24))
        jobs["cin_low"] = pool.submit(run_deck, folder, "cin_low", cap_deck("cin_low", False))
        jobs["cin_high"] = pool.submit(run_deck, folder, "cin_high", cap_deck("cin_high", True))
        jobs["cclk_low"] = pool.submit(run_deck, folder, "cclk_low", cap_deck("cclk_low", False, "vck"))
        jobs["cclk_high"] = pool.submit(run_deck, folder, "cclk_high", cap_deck("cclk_high", True, "vck"))
        results = {key: job.result() for key, job in jobs.items()}

    thresholds = [results[("thr", c)] for c in THR_CODES]
    for code, value in zip(THR_CODES, thresholds):
        print(f"slicer.threshold_code_{code}_mv = {value * 1e3:.3f}")
    error, slope, fit_error = linearity(THR_CODES, thresholds, THR_LSB)
    print(f"slicer.threshold_lsb_mv = {slope * 1e3:.4f}")
    print(f"slicer.threshold_error_mv = {error * 1e3:.3f}")
    print(f"slicer.threshold_fit_error_mv = {fit_error * 1e3:.3f}")

    trim_codes = [0] + TRIM_CODES
    trims = [results[("thr", 0)]] + [results[("trim", c)] for c in TRIM_CODES]
    for code, value in zip(TRIM_CODES, trims[1:]):
        print(f"slicer.trim_code_{code}_mv = {value * 1e3:.3f}")
    error, slope, fit_error = linearity(trim_codes, trims, TRIM_LSB)
    print(f"slicer.trim_lsb_mv = {slope * 1e3:.4f}")
    print(f"slicer.trim_error_mv = {error * 1e3:.3f}")
    print(f"slicer.trim_fit_error_mv = {fit_error * 1e3:.3f}")
    print(f"slicer.hysteresis_mv = {(results[('thr', 0)] - results['down']) * 1e3:.3f}")

    table = read_table(folder / "toggle.txt", ["v(clk)", "v(q)", "v(qb)", "i(vdds)", "i(vddd)", "i(vrefs)",
                                               "v(auxp)", "v(auxn)"])
    times = table["time"]
    vdd = max(table["v(clk)"])
    clock_edges = crossings(times, table["v(clk)"], vdd / 2, +1)
    q_edges = sorted(crossings(times, table["v(q)"], vdd / 2, +1) + crossings(times, table["v(q)"], vdd / 2, -1))
    q_edges = [e for e in q_edges if e > clock_edges[SETTLE_CYCLES]]
    if len(q_edges) < 10:
        raise BenchError(f"q toggled {len(q_edges)} times under a toggling 5 mV input")
    print(f"slicer.clk_to_q_5mv_ps = {clock_to_output(clock_edges, q_edges, PERIOD) * 1e12:.2f}")
    start, stop = clock_edges[SETTLE_CYCLES], clock_edges[SETTLE_CYCLES + 16]
    print(f"slicer.supply_ua = {-average(times, table['i(vdds)'], start, stop) * 1e6:.2f}")
    print(f"slicer.dac_supply_ua = {-average(times, table['i(vddd)'], start, stop) * 1e6:.2f}")
    print(f"slicer.dac_reference_ua = {-average(times, table['i(vrefs)'], start, stop) * 1e6:.2f}")
    ripple = [n - p for n, p in zip(table["v(auxn)"], table["v(auxp)"])]
    window = [r for t, r in zip(times, ripple) if start <= t <= stop]
    print(f"slicer.aux_ripple_mv = {(max(window) - min(window)) * 1e3:.3f}")

    print(f"slicer.input_cap_precharge_ff = {printed_value(results['cin_low'], 'cin') * 1e15:.3f}")
    print(f"slicer.input_cap_evaluate_ff = {printed_value(results['cin_high'], 'cin') * 1e15:.3f}")
    print(f"slicer.clock_cap_low_ff = {printed_value(results['cclk_low'], 'cin') * 1e15:.3f}")
    print(f"slicer.clock_cap_high_ff = {printed_value(results['cclk_high'], 'cin') * 1e15:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"slicer_bench: {error}")
