#!/usr/bin/env python3
"""Driver testbench: main current, levels, de-emphasis over the post-1 codes, lowest output, zero mode,
bias settling and the forwarded clock.

Under signoff it runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. By hand:
python3 benches/driver/driver.py --corner tt --dir build/driver/tt
"""
import argparse
import os
import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "common"))
sys.path.insert(0, str(ROOT / "tools"))

from measure_driver import (common_mode_error, crossings, current_ratio, deemphasis_db, deemphasis_range,  # noqa: E402
                            edge_offset, largest_step, level_ratio, sample, settling_time, window_means)
import bench_setup  # noqa: E402
import ngspice  # noqa: E402
from ngspice_table import TableError, read_table  # noqa: E402

CELLS = ["inv", "tx_term", "tx_gate", "tx_leg", "tx_bias", "tx_tapdac", "tx_clkfwd"]
ASSEMBLIES = ["tx_line", "tx_clock"]
UI = 40e-12
EDGE = 5e-12
BITS = {-3: (0, 0), -1: (0, 1), 1: (1, 0), 3: (1, 1)}
COLUMNS = ["outp", "outn", "clkp", "clkn", "itx", "iclk", "ifar", "ifarclk"]
MAX_STEP = "3p"
# the forwarded clock's blends at eight times their first size stopped the levels run at ff_cold with a time
# step too small at 3 ps, so the runs that carry the clock take 2 ps
CLOCK_MAX_STEP = "2p"

# levels run: the enables rise at EN_TIME on a steady +3, then runs of six of each level
EN_TIME = 100e-12
SETTLE_SYMBOLS = 24
FINAL_SYMBOLS = 8
SETTLE_TOLERANCE = 0.02
RUN = 6
CLOCK_SYMBOLS = 12

# sweep run: alternating runs of thirteen, one for each block; the first symbol is the peak and symbols 3 and 4
# the steady level, because at ss_hot the line still moves by 5 percent in the second symbol of a run.
# The next block's codes are applied at symbol 6, after the last steady sample even with 1.5 UI of
# phase-to-line delay. A tap DAC gate charges from vbias through its own switch in about 6 UI at ss_cold,
# so runs of nine (4 UI to settle) read post-1 code 8 about 0.17 dB low; thirteen leave 8 UI.
# The run length moves the measured first symbol across the four drivers.
SWEEP_RUN = 13
STEADY_FROM = 3
MEASURED_SYMBOLS = 5
CODE_CHANGE = 6
FULL_POST1 = 15
FULL_POST2 = 7

# held run: driver 0's main window open at DC with +3, and the post-1 of driver 3 and the post-2 of driver 2,
# whose windows open with it, at -3, so every module pulls outn
HOLD_PHASE = 0
HOLD_MAIN_DRIVER = 0
HOLD_POST_DRIVERS = {"post1": 3, "post2": 2}
HOLD_LOW = "outn"
MAIN_TAILS = ["nt1_0", "nt0_0"]
HOLD_FIGURES = ["main", "tail_b1", "tail_b0", "vdsat_b1", "vdsat_b0", "low", "high"]


class BenchError(Exception):
    pass


# patterns

def levels_pattern():
    symbols = [3] * SETTLE_SYMBOLS
    for level in (-3, -1, 1, 3):
        symbols += [level] * RUN
    symbols += [-3, 3] * (CLOCK_SYMBOLS // 2)
    return symbols


def sweep_blocks(codes):
    """(post-1, post-2, zero) of each block: the post-1 codes, then full codes, then zero mode at code zero."""
    return [(code, 0, 0) for code in codes] + [(FULL_POST1, FULL_POST2, 0), (0, 0, 1)]


def sweep_pattern(blocks):
    symbols = []
    for index in range(len(blocks) + 1):
        symbols += [3 if index % 2 else -3] * SWEEP_RUN
    return symbols


def block_start(index):
    """The symbol at which a block's codes are applied."""
    return SWEEP_RUN * index + CODE_CHANGE


def measured_runs(index):
    first = SWEEP_RUN * (index + 1)
    return [(first, first + MEASURED_SYMBOLS)]


# deck

def copy_pwl(symbols, driver, module, bit, vdd):
    points = []
    previous = None
    for slot in range(len(symbols) // 4):
        value = BITS[symbols[4 * slot + driver]][bit] * vdd
        opens = (4 * slot + driver + module) * UI
        if previous is None:
            points.append((0.0, value))
        elif value != previous:
            points.append((opens - 60e-12, previous))
            points.append((opens - 40e-12, value))
        previous = value
    return pwl(points)


def pwl(points):
    return " ".join(f"{time * 1e12:.1f}p {value:.4g}" for time, value in points)


def static_pwl(values, vdd):
    """A static input that takes each block's value at symbol CODE_CHANGE of the run before the block's own."""
    points = [(0.0, values[0] * vdd)]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            change = block_start(index) * UI
            points += [(change, values[index - 1] * vdd), (change + 20e-12, values[index] * vdd)]
    return pwl(points)


def phase_lines():
    """The four phases and their complements from pulse sources through two kit inverters on vddbuf."""
    # without the source's 5 fF the buffer input behind 50 ohm has a time constant of femtoseconds, and ngspice
    # stopped there with a time step too small at ff_cold
    lines = []
    for i in range(4):
        delay = f"{40 * i}p"
        lines += [f"vph{i} phs{i} 0 pulse(0 {{vdd}} {delay} 10p 10p 70p 160p)",
                  f"rph{i} phs{i} phr{i} 50",
                  f"cph{i} phr{i} 0 5f",
                  f"xph{i}a phr{i} phn{i} vddbuf 0 inv nf=4",
                  f"xph{i}b phn{i} ph{i} vddbuf 0 inv nf=16",
                  f"vphb{i} phbs{i} 0 pulse({{vdd}} 0 {delay} 10p 10p 70p 160p)",
                  f"rphb{i} phbs{i} phbr{i} 50",
                  f"cphb{i} phbr{i} 0 5f",
                  f"xphb{i}a phbr{i} phbn{i} vddbuf 0 inv nf=4",
                  f"xphb{i}b phbn{i} phb{i} vddbuf 0 inv nf=16"]
    return lines


def copy_sources(symbols, vdd):
    """The copy nets in tx_line's port order, and a PWL source behind 200 ohm for each."""
    copies, lines = [], []
    for i in range(4):
        for module, name in enumerate(("main", "post1", "post2")):
            for bit, label in ((0, "b1"), (1, "b0")):
                net = f"{name}_{label}_{i}"
                copies.append(net)
                lines += [f"v{net} s{net} 0 pwl({copy_pwl(symbols, i, module, bit, vdd)})",
                          f"r{net} s{net} {net} 200"]
    return copies, lines


def deck(symbols, vdd, header, netlist, clock=False, enable_step=False, blocks=None):
    lines = ["* driver bench", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'circuits' / 'assembly' / name}.sp" for name in ASSEMBLIES]
    lines += ["vtx vddtx 0 {vdd}", "vbuf vddbuf 0 {vdd}", "vfar vddfar 0 {vdd}", "vclk vddclk 0 {vdd}",
              "vfarclk vddfarclk 0 {vdd}", ""]

    lines += phase_lines() + [""]
    copies, sources = copy_sources(symbols, vdd)
    lines += sources

    # static inputs behind 1 kohm
    taps = [f"tap1_{bit}" for bit in range(4)] + [f"tap2_{bit}" for bit in range(3)]
    blocks = blocks or [(0, 0, 0)]
    statics = {}
    for bit in range(4):
        statics[f"tap1_{bit}"] = [(post1 >> bit) & 1 for post1, _, _ in blocks]
    for bit in range(3):
        statics[f"tap2_{bit}"] = [(post2 >> bit) & 1 for _, post2, _ in blocks]
    statics["zero"] = [zero for _, _, zero in blocks]
    for net, values in statics.items():
        lines += [f"v{net} s{net} 0 pwl({static_pwl(values, vdd)})", f"r{net} s{net} {net} 1k"]
    enable = pwl([(0.0, 0.0), (EN_TIME, 0.0), (EN_TIME + 20e-12, vdd)]) if enable_step else pwl([(0.0, vdd)])
    lines += [f"vtx_en stx_en 0 pwl({enable})", "rtx_en stx_en tx_en 1k"]
    if clock:
        lines += [f"vclk_en sclk_en 0 pwl({enable})", "rclk_en sclk_en clk_en 1k"]
    lines += ["vref svref 0 0.42", "rref svref vref 1k", ""]

    # line and clock under test
    phases = " ".join(f"ph{i}" for i in range(4)) + " " + " ".join(f"phb{i}" for i in range(4))
    lines += [f"xline {phases}"]
    lines += ["+ " + " ".join(copies[6 * i:6 * i + 6]) for i in range(4)]
    lines += ["+ zero tx_en vref " + " ".join(taps) + " outp outn vddtx 0 tx_line",
              "rloadp vddfar outp {50*rfactor}", "rloadn vddfar outn {50*rfactor}"]
    if clock:
        lines += [f"xclock {phases} clk_en vref clkp clkn vddclk 0 tx_clock",
                  "rloadcp vddfarclk clkp {50*rfactor}", "rloadcn vddfarclk clkn {50*rfactor}"]
    else:
        lines += ["rclkp vddfarclk clkp 1k", "rclkn vddfarclk clkn 1k"]

    stop = (len(symbols) + 2) * UI
    lines += ["", f".tran 1p {stop * 1e12:.0f}p 0 {CLOCK_MAX_STEP if clock else MAX_STEP}", ".control", "run",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata wave.txt v(outp) v(outn) v(clkp) v(clkn) i(vtx) i(vclk) i(vfar) i(vfarclk)",
              "rusage all", "echo driver_run_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_deck(vdd, header, netlist, low):
    """Two operating points of one window held open: taps at zero on a free line, then full taps with the low
    side held at low by a bench source, as the sweep's lowest output puts it."""
    lines = ["* driver bench, held window", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'circuits' / 'assembly' / 'tx_line'}.sp",
             "vtx vddtx 0 {vdd}", "vbuf vddbuf 0 {vdd}", "vfar vddfar 0 {vdd}", ""]
    for i in range(4):
        high = i == HOLD_PHASE
        lines += [f"vph{i} phs{i} 0 {vdd if high else 0}", f"rph{i} phs{i} phr{i} 50",
                  f"xph{i}a phr{i} phn{i} vddbuf 0 inv nf=4", f"xph{i}b phn{i} ph{i} vddbuf 0 inv nf=16",
                  f"vphb{i} phbs{i} 0 {0 if high else vdd}", f"rphb{i} phbs{i} phbr{i} 50",
                  f"xphb{i}a phbr{i} phbn{i} vddbuf 0 inv nf=4", f"xphb{i}b phbn{i} phb{i} vddbuf 0 inv nf=16"]
    copies = []
    for i in range(4):
        for name in ("main", "post1", "post2"):
            for bit, label in ((0, "b1"), (1, "b0")):
                net = f"{name}_{label}_{i}"
                copies.append(net)
                level = 3 if name == "main" and i == HOLD_MAIN_DRIVER else -3
                lines += [f"v{net} s{net} 0 {BITS[level][bit] * vdd}", f"r{net} s{net} {net} 200"]
    taps = [f"tap1_{bit}" for bit in range(4)] + [f"tap2_{bit}" for bit in range(3)]
    for net in taps + ["zero"]:
        lines += [f"v{net} s{net} 0 0", f"r{net} s{net} {net} 1k"]
    lines += [f"vtx_en stx_en 0 {vdd}", "rtx_en stx_en tx_en 1k", "vref svref 0 0.42", "rref svref vref 1k", ""]
    phases = " ".join(f"ph{i}" for i in range(4)) + " " + " ".join(f"phb{i}" for i in range(4))
    lines += [f"xline {phases}"]
    lines += ["+ " + " ".join(copies[6 * i:6 * i + 6]) for i in range(4)]
    lines += ["+ zero tx_en vref " + " ".join(taps) + " outp outn vddtx 0 tx_line",
              "rloadp vddfar outp {50*rfactor}", "rloadn vddfar outn {50*rfactor}",
              f"vhold shold 0 {low:.5g}", f"rhold shold {HOLD_LOW} 1e12", ""]

    device = "@n.xline.xbias.{}[{}]"
    probes = {"main": " + ".join(device.format(name, "ids") for name in MAIN_TAILS),
              "tail_b1": "v(xline.tail_b1_0)", "tail_b0": "v(xline.tail_b0_0)",
              "vdsat_b1": device.format(MAIN_TAILS[0], "vdssat"), "vdsat_b0": device.format(MAIN_TAILS[1], "vdssat"),
              "low": f"v({HOLD_LOW})", "high": "v(outp)" if HOLD_LOW == "outn" else "v(outn)"}
    lines += [".control"]
    for case in ("zero", "full"):
        if case == "full":
            lines += [f"alter v{net} dc = {vdd}" for net in taps] + ["alter rhold = 1e-3"]
        lines += ["op"] + [f"let {case}_{name} = {probe}" for name, probe in probes.items()]
        lines += ["print " + " ".join(f"{case}_{name}" for name in probes)]
    lines += ["echo driver_run_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_figures(text):
    """The held run's printed values by name; every one of both cases must be there exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(zero|full)_(\w+) = (\S+)$", line.strip())
        if match:
            key = (match.group(1), match.group(2))
            if key in found:
                raise ValueError(f"{key[0]}_{key[1]} printed twice")
            found[key] = float(match.group(3))
    missing = [f"{case}_{name}" for case in ("zero", "full") for name in HOLD_FIGURES if (case, name) not in found]
    if missing:
        raise ValueError(f"the held run printed no {', '.join(missing)}")
    return found


# runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder, name, text):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    spiceinit = folder / ".spiceinit"
    if spiceinit.is_file():
        (run / ".spiceinit").write_text(spiceinit.read_text())
    (run / "deck.sp").write_text(text)
    started = cpu_seconds()
    try:
        output = ngspice.run(run, "deck.sp", "driver_run_done", log="log.txt")
    except ngspice.NgspiceError as error:
        raise BenchError(f"{name}: {error}") from None
    print(f"note: {name} took {cpu_seconds() - started:.1f} CPU seconds")
    return run, output


def simulate(folder, name, text):
    run, _ = run_ngspice(folder, name, text)
    try:
        table = read_table(run / "wave.txt", ["outp", "outn", "clkp", "clkn", "i(vtx)", "i(vclk)", "i(vfar)",
                                              "i(vfarclk)"])
    except TableError as error:
        raise BenchError(f"{name}: {error}") from None
    waves = {"time": table["time"]}
    waves.update(zip(COLUMNS, (table[key] for key in ["outp", "outn", "clkp", "clkn", "i(vtx)", "i(vclk)",
                                                     "i(vfar)", "i(vfarclk)"])))
    if waves["time"][-1] < stop_time(text) * 0.999:
        raise BenchError(f"{name}: the analysis stopped at {waves['time'][-1]:.4g} s")
    return waves


def stop_time(text):
    match = re.search(r"^\.tran \S+ (\d+)p", text, re.MULTILINE)
    if not match:
        raise ValueError("no .tran line in the deck")
    return float(match.group(1)) * 1e-12


# measurements on the waves

def differential(waves):
    return [p - n for p, n in zip(waves["outp"], waves["outn"])]


def timing(waves, symbols, first):
    """Delay from a phase edge at the source to the line crossing, from outer transitions between settled runs."""
    time, diff = waves["time"], differential(waves)
    delays = []
    for k in range(max(first, 4), len(symbols) - 3):
        settled = len(set(symbols[k - 4:k])) == 1 and len(set(symbols[k:k + 3])) == 1
        if settled and symbols[k] * symbols[k - 1] == -9:
            boundary = k * UI + EDGE
            found = crossings(time, diff, 0.0, boundary, boundary + 3 * UI)
            if len(found) != 1:
                raise ValueError(f"{len(found)} crossings after the boundary of symbol {k}, expected one")
            delays.append(found[0][0] - boundary)
    if not delays:
        raise ValueError("no outer transitions between settled runs in the pattern")
    return sum(delays) / len(delays)


def centres(waves, count, delay, values=None):
    """Samples at the centre of every UI, of the differential unless other values are given."""
    time, values = waves["time"], values or differential(waves)
    return [sample(time, values, k * UI + EDGE + delay + UI / 2) for k in range(count)]


def common_mode(waves):
    return [(p + n) / 2 for p, n in zip(waves["outp"], waves["outn"])]


def runs(symbols, first):
    start = first
    while start < len(symbols):
        stop = start
        while stop < len(symbols) and symbols[stop] == symbols[start]:
            stop += 1
        if stop - start >= RUN:
            yield symbols[start], start, stop
        start = stop


def average(values):
    return sum(values) / len(values)


def mean_over(waves, column, start, stop):
    """Time average by the trapezoid rule over [start, stop]."""
    time, values = waves["time"], waves[column]
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left:
            total += (right - left) * (sample(time, values, left) + sample(time, values, right)) / 2
    return total / (stop - start)


def lowest_output(waves, start, stop):
    """Lowest single-ended output on either side over [start, stop]."""
    found = [min(p, n) for t, p, n in zip(waves["time"], waves["outp"], waves["outn"]) if start <= t <= stop]
    if not found:
        raise ValueError("no time points in the window")
    return min(found)


def peak_difference(waves, start, stop):
    """Largest magnitude of outp - outn over [start, stop]."""
    found = [abs(p - n) for t, p, n in zip(waves["time"], waves["outp"], waves["outn"]) if start <= t <= stop]
    if not found:
        raise ValueError("no time points in the window")
    return max(found)


def deemphasis_block(values, symbols, index):
    peaks, steadies = [], []
    for start, stop in measured_runs(index):
        sign = 1 if symbols[start] > 0 else -1
        if symbols[start - 1] != -symbols[start]:
            raise ValueError(f"the run at symbol {start} does not follow a run of the other sign")
        peaks.append(sign * values[start])
        steadies.append(sign * average(values[start + STEADY_FROM:stop]))
    return deemphasis_db(average(peaks), average(steadies))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="run by hand at this corner of the limits or of tools/crossed_corners.toml")
    parser.add_argument("--dir", type=pathlib.Path, help="run folder for a run by hand")
    parser.add_argument("--codes", default="0-15", help="post-1 codes of the sweep, e.g. 0-15")
    args = parser.parse_args()
    try:
        run_bench(args)
    except (BenchError, bench_setup.SetupError, ValueError, OSError) as error:
        sys.exit(f"driver: {error}")


def run_bench(args):
    _, folder, header, netlist, vdd = bench_setup.prepare(args.corner, args.dir, "driver", CELLS)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    first, last = (int(part) for part in args.codes.split("-"))
    codes = list(range(first, last + 1))
    if len(codes) < 2:
        raise BenchError("the sweep needs at least two post-1 codes")

    levels_symbols = levels_pattern()
    blocks = sweep_blocks(codes)
    sweep_symbols = sweep_pattern(blocks)
    levels = simulate(folder, "levels", deck(levels_symbols, vdd, header, netlist, clock=True, enable_step=True))
    sweep = simulate(folder, "sweep", deck(sweep_symbols, vdd, header, netlist, blocks=blocks))

    # bias settling on the steady +3 after the enable
    means = window_means(levels["time"], differential(levels), 0.0, UI, SETTLE_SYMBOLS)
    final = average(means[-FINAL_SYMBOLS:])
    settle = settling_time(means, 0.0, UI, final, SETTLE_TOLERANCE) - (EN_TIME + 10e-12)
    print(f"settle_ps = {settle * 1e12:.0f}")

    # levels and ratio
    delay = timing(levels, levels_symbols, SETTLE_SYMBOLS)
    values = centres(levels, len(levels_symbols), delay)
    modes = centres(levels, len(levels_symbols), delay, common_mode(levels))
    found = {level: [] for level in BITS}
    data_modes = []
    for level, start, stop in runs(levels_symbols[:-CLOCK_SYMBOLS], SETTLE_SYMBOLS):
        found[level] += values[start + 1:stop - 1]
        data_modes += modes[start + 1:stop - 1]
    level_values = [average(found[level]) for level in sorted(BITS)]
    for level, value in zip(sorted(BITS), level_values):
        bits = "".join(str(bit) for bit in BITS[level])
        print(f"level_{bits}_mv = {value * 1e3:.2f}")
    print(f"delay_ps = {delay * 1e12:.2f}")
    print(f"level_ratio = {level_ratio(level_values):.4f}")

    # main current from the outer swing: each side sees tx_term and the far-end load in parallel
    rfactor = rfactor_of(header)
    swing = (level_values[3] - level_values[0]) / 2
    print(f"outer_swing_mv = {swing * 1e3:.1f}")
    print(f"main_ma = {swing / (25 * rfactor) * 1e3:.3f}")
    print(f"main_target_ma = {10 / rfactor:.3f}")

    start, stop = (SETTLE_SYMBOLS + 4) * UI, (len(levels_symbols) - CLOCK_SYMBOLS) * UI
    supply = -mean_over(levels, "itx", start, stop)
    print(f"supply_ma_taps_zero = {supply * 1e3:.3f}")
    print(f"line_ma_taps_zero = {(supply - mean_over(levels, 'ifar', start, stop)) * 1e3:.3f}")
    # the slicers sample at the centres, so the common mode is taken there
    data_cm = average(data_modes)
    print(f"data_common_mode_mv = {data_cm * 1e3:.1f}")

    # forwarded clock against the data edges of the alternating tail
    time = levels["time"]
    diff = differential(levels)
    clock = [p - n for p, n in zip(levels["clkp"], levels["clkn"])]
    tail = (len(levels_symbols) - CLOCK_SYMBOLS) * UI
    data_edges = [at for at, _ in crossings(time, diff, 0.0, tail + EDGE, len(levels_symbols) * UI)]
    clock_edges = [at for at, _ in crossings(time, clock, 0.0, tail, (len(levels_symbols) + 2) * UI)]
    mean, low, high = edge_offset(data_edges, clock_edges, UI)
    span = [v for t, v in zip(time, clock) if SETTLE_SYMBOLS * UI <= t <= len(levels_symbols) * UI]
    print(f"clock_swing_mvppd = {(max(span) - min(span)) * 1e3:.1f}")
    print(f"clock_offset_ps = {mean * 1e12:.2f}")
    print(f"clock_offset_min_ps = {low * 1e12:.2f}")
    print(f"clock_offset_max_ps = {high * 1e12:.2f}")
    supply = -mean_over(levels, "iclk", SETTLE_SYMBOLS * UI, len(levels_symbols) * UI)
    print(f"clock_supply_ma = {supply * 1e3:.3f}")

    # de-emphasis over the post-1 codes, post-2 at zero
    values = centres(sweep, len(sweep_symbols), delay)
    curve = []
    for index, code in enumerate(codes):
        curve.append(deemphasis_block(values, sweep_symbols, index))
        print(f"deemphasis_code{code}_db = {curve[-1]:.3f}")
    print(f"deemphasis_db = {deemphasis_range(curve, codes, FULL_POST1):.3f}")
    print(f"deemphasis_step_db = {largest_step(curve):.3f}")

    # full tap codes
    runs_full = measured_runs(len(codes))
    start, stop = runs_full[0][0] * UI, runs_full[-1][1] * UI
    lowest = lowest_output(sweep, start, stop)
    print(f"lowest_output_mv = {lowest * 1e3:.1f}")
    supply = -mean_over(sweep, "itx", start, stop)
    print(f"supply_ma_full_taps = {supply * 1e3:.3f}")

    # zero mode with the taps at zero, at the centres, against the common mode of the data in the levels run
    runs_zero = measured_runs(len(codes) + 1)
    first, last = runs_zero[0][0], runs_zero[-1][1]
    positive = centres(sweep, last, delay, sweep["outp"])[first:]
    negative = centres(sweep, last, delay, sweep["outn"])[first:]
    start, stop = first * UI, last * UI
    print(f"zero_diff_mv = {(average(positive) - average(negative)) * 1e3:.2f}")
    print(f"zero_diff_peak_mv = {peak_difference(sweep, start, stop) * 1e3:.2f}")
    print(f"zero_common_mode_mv = {(average(positive) + average(negative)) / 2 * 1e3:.1f}")
    print(f"zero_cm_error_mv = {common_mode_error(average(positive), average(negative), data_cm) * 1e3:.1f}")

    # main tails of one held window at the lowest output with full taps, against taps at zero
    _, output = run_ngspice(folder, "held", hold_deck(vdd, header, netlist, lowest))
    held = hold_figures(output)
    print(f"main_held_ma = {held['zero', 'main'] * 1e3:.3f}")
    print(f"main_full_taps_ma = {held['full', 'main'] * 1e3:.3f}")
    print(f"main_full_taps_ratio = {current_ratio(held['full', 'main'], held['zero', 'main']):.4f}")
    print(f"held_low_mv = {held['full', 'low'] * 1e3:.1f}")
    print(f"tail_full_taps_mv = {min(held['full', 'tail_b1'], held['full', 'tail_b0']) * 1e3:.1f}")
    print(f"tail_vdsat_mv = {max(held['full', 'vdsat_b1'], held['full', 'vdsat_b0']) * 1e3:.1f}")
    print(f"tail_taps_zero_mv = {min(held['zero', 'tail_b1'], held['zero', 'tail_b0']) * 1e3:.1f}")


def rfactor_of(header):
    match = re.search(r"^\.param rfactor=([0-9.eE+-]+)\s*$", header.read_text(), re.MULTILINE)
    if match:
        return float(match.group(1))
    value = os.environ.get("SIGNOFF_RFACTOR")
    if value is None:
        raise BenchError(f"no rfactor in {header.name} and SIGNOFF_RFACTOR is not set")
    return float(value)


if __name__ == "__main__":
    main()
