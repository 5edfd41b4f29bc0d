#!/usr/bin/env python3
"""Driver testbench: levels, level ratio, de-emphasis over post-1 codes, lowest output, supply current, forwarded clock."""
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

from measure_driver import crossings, deemphasis_db, edge_offset, largest_step, level_ratio, read_table, sample

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELLS = ["inv", "tx_term", "tx_gate", "tx_leg", "tx_bias", "tx_tapdac", "tx_clkfwd",
         "assembly/tx_line", "assembly/tx_clock"]
UI = 40e-12
EDGE = 5e-12
WARMUP = 36
RUN = 8
BITS = {-3: (0, 0), -1: (0, 1), 1: (1, 0), 3: (1, 1)}
COLUMNS = ["outp", "outn", "clkp", "clkn", "itx", "iclk", "ifar", "ifarclk"]


def levels_pattern():
    symbols = [3, -3] * (WARMUP // 2)
    for level in (-3, -1, 1, 3, 1, -1, -3, 3, -3):
        symbols += [level] * RUN
    symbols += [3, -3] * 8
    return symbols


def deemphasis_pattern():
    # runs of nine, so each driver in turn carries the first symbol of a run
    symbols = [-3] * WARMUP
    for level in (3, -3, 3, -3):
        symbols += [level] * (RUN + 1)
    return symbols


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
    return " ".join(f"{time * 1e12:.1f}p {value:.4g}" for time, value in points)


def deck(symbols, post1, post2, clock, vdd, zero=0):
    lines = ["* driver bench", ".include header.spice"]
    lines += [f".include {ROOT / 'circuits' / cell}.sp" for cell in CELLS]
    lines += ["vtx vddtx 0 {vdd}", "vbuf vddbuf 0 {vdd}", "vfar vddfar 0 {vdd}", "vclk vddclk 0 {vdd}",
              "vfarclk vddfarclk 0 {vdd}", ""]
    for i in range(4):
        delay = f"{40 * i}p"
        lines += [f"vph{i} phs{i} 0 pulse(0 {{vdd}} {delay} 10p 10p 70p 160p)",
                  f"rph{i} phs{i} phr{i} 50",
                  f"xph{i}a phr{i} phn{i} vddbuf 0 inv nf=4",
                  f"xph{i}b phn{i} ph{i} vddbuf 0 inv nf=16",
                  f"vphb{i} phbs{i} 0 pulse({{vdd}} 0 {delay} 10p 10p 70p 160p)",
                  f"rphb{i} phbs{i} phbr{i} 50",
                  f"xphb{i}a phbr{i} phbn{i} vddbuf 0 inv nf=4",
                  f"xphb{i}b phbn{i} phb{i} vddbuf 0 inv nf=16"]
    lines.append("")
    copies = []
    for i in range(4):
        for module, name in enumerate(("main", "post1", "post2")):
            for bit, label in ((0, "b1"), (1, "b0")):
                net = f"{name}_{label}_{i}"
                copies.append(net)
                lines += [f"v{net} s{net} 0 pwl({copy_pwl(symbols, i, module, bit, vdd)})",
                          f"r{net} s{net} {net} 200"]
    codes = [(post1 >> bit) & 1 for bit in range(4)] + [(post2 >> bit) & 1 for bit in range(3)]
    taps = [f"tap1_{bit}" for bit in range(4)] + [f"tap2_{bit}" for bit in range(3)]
    statics = {"zero": zero, "tx_en": 1, "clk_en": 1 if clock else 0}
    statics.update(dict(zip(taps, codes)))
    for net, value in statics.items():
        lines += [f"v{net} s{net} 0 {value * vdd:.4g}", f"r{net} s{net} {net} 1k"]
    lines += ["vref svref 0 0.42", "rref svref vref 1k", ""]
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
    lines += ["", f".tran 0.5p {stop * 1e12:.0f}p", ".control", "run",
              "wrdata wave.txt v(outp) v(outn) v(clkp) v(clkn) i(vtx) i(vclk) i(vfar) i(vfarclk)",
              "rusage all", "echo bench finished", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    for file in ("header.spice", ".spiceinit"):
        target = run / file
        target.write_text((folder / file).read_text())
    (run / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True)
    (run / "log.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "bench finished" not in result.stdout or "rror" in result.stdout + result.stderr:
        raise RuntimeError(f"{name}: ngspice failed, see {run / 'log.txt'}")
    cpu = [line for line in result.stdout.splitlines() if "Total analysis time" in line or "Total elapsed time" in line]
    waves = dict(zip(["time"] + COLUMNS, read_table(run / "wave.txt", len(COLUMNS))))
    if waves["time"][-1] < stop_time(text) * 0.999:
        raise RuntimeError(f"{name}: the analysis stopped at {waves['time'][-1]:.4g} s")
    return waves, cpu


def stop_time(text):
    match = re.search(r"^\.tran \S+ (\d+)p$", text, re.MULTILINE)
    if not match:
        raise ValueError("no .tran line in the deck")
    return float(match.group(1)) * 1e-12


def timing(waves, symbols):
    """Delay from a phase edge at the source to the line crossing, from outer transitions between settled runs."""
    time, diff = waves["time"], [p - n for p, n in zip(waves["outp"], waves["outn"])]
    delays = []
    for k in range(WARMUP, len(symbols) - 3):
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


def centres(waves, symbols, delay):
    time, diff = waves["time"], [p - n for p, n in zip(waves["outp"], waves["outn"])]
    return [sample(time, diff, k * UI + EDGE + delay + UI / 2) for k in range(len(symbols))]


def runs(symbols):
    start = WARMUP
    while start < len(symbols):
        stop = start
        while stop < len(symbols) and symbols[stop] == symbols[start]:
            stop += 1
        if stop - start >= RUN:
            yield symbols[start], start, stop
        start = stop


def average(values):
    return sum(values) / len(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="run folder holding header.spice and .spiceinit")
    parser.add_argument("--codes", default="0-15", help="post-1 codes of the sweep, e.g. 0-15")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--no-sweep", action="store_true", help="skip the post-1 sweep (a quick look at another corner)")
    args = parser.parse_args()
    folder = args.folder.resolve()
    for file in ("header.spice", ".spiceinit"):
        if not (folder / file).is_file():
            sys.exit(f"driver: {folder / file} is missing")
    match = re.search(r"^\.param vdd=([0-9.]+)$", (folder / "header.spice").read_text(), re.MULTILINE)
    if not match:
        sys.exit("driver: no vdd in header.spice")
    vdd = float(match.group(1))
    first, last = (int(part) for part in args.codes.split("-"))
    codes = list(range(first, last + 1))

    cases = {"levels": (levels_pattern(), 0, 0, True, 0), "full": (deemphasis_pattern(), 15, 7, False, 0),
             "zero": (deemphasis_pattern(), 8, 4, False, 1)}
    if args.no_sweep:
        codes = []
    cases.update({f"post1_{code}": (deemphasis_pattern(), code, 0, False, 0) for code in codes})
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {name: pool.submit(simulate, folder, name, deck(symbols, post1, post2, clock, vdd, zero))
                   for name, (symbols, post1, post2, clock, zero) in cases.items()}
        for name, future in futures.items():
            results[name] = future.result()
    for name, (_, cpu) in results.items():
        for line in cpu:
            print(f"# {name}: {line.strip()}")

    # levels and ratio
    symbols = cases["levels"][0]
    waves = results["levels"][0]
    delay = timing(waves, symbols)
    values = centres(waves, symbols, delay)
    found = {level: [] for level in BITS}
    for level, start, stop in runs(symbols[:-16]):
        found[level] += values[start + 2:stop - 2]
    levels = [average(found[level]) for level in sorted(BITS)]
    for level, value in zip(sorted(BITS), levels):
        bits = "".join(str(bit) for bit in BITS[level])
        print(f"driver.level_{bits}_mv = {value * 1e3:.2f}")
    print(f"driver.delay_ps = {delay * 1e12:.2f}")
    print(f"driver.level_ratio = {level_ratio(levels):.4f}")
    start, stop = WARMUP * UI, len(symbols) * UI
    supply = -mean_over(waves, "itx", start, stop)
    print(f"driver.supply_ma_taps_zero = {supply * 1e3:.3f}")
    print(f"driver.line_ma_taps_zero = {(supply - mean_over(waves, 'ifar', start, stop)) * 1e3:.3f}")

    # forwarded clock against the data edges of the alternating tail of the pattern
    time = waves["time"]
    diff = [p - n for p, n in zip(waves["outp"], waves["outn"])]
    clock = [p - n for p, n in zip(waves["clkp"], waves["clkn"])]
    tail = (len(symbols) - 16) * UI
    data_edges = [at for at, _ in crossings(time, diff, 0.0, tail + EDGE, len(symbols) * UI)]
    clock_edges = [at for at, _ in crossings(time, clock, 0.0, tail, (len(symbols) + 2) * UI)]
    mean, low, high = edge_offset(data_edges, clock_edges, UI)
    span = [v for t, v in zip(time, clock) if WARMUP * UI <= t <= len(symbols) * UI]
    print(f"clock.swing_mvppd = {(max(span) - min(span)) * 1e3:.1f}")
    print(f"clock.offset_ps = {mean * 1e12:.2f}")
    print(f"clock.offset_min_ps = {low * 1e12:.2f}")
    print(f"clock.offset_max_ps = {high * 1e12:.2f}")
    supply = -mean_over(waves, "iclk", start, stop)
    print(f"clock.supply_ma = {supply * 1e3:.3f}")
    print(f"clock.line_ma = {(supply - mean_over(waves, 'ifarclk', start, stop)) * 1e3:.3f}")

    # de-emphasis over post-1 codes
    curve = []
    for code in codes:
        symbols = cases[f"post1_{code}"][0]
        waves = results[f"post1_{code}"][0]
        values = centres(waves, symbols, timing(waves, symbols))
        peaks, steadies = [], []
        for level, start, stop in runs(symbols):
            sign = 1 if level > 0 else -1
            peaks.append(sign * values[start])
            steadies.append(sign * average(values[stop - 4:stop]))
        curve.append(deemphasis_db(average(peaks), average(steadies)))
        print(f"driver.deemphasis_code{code}_db = {curve[-1]:.3f}")
    if curve:
        print(f"driver.deemphasis_db = {max(curve) - min(curve):.3f}")
        print(f"driver.deemphasis_step_db = {largest_step(curve):.3f}")
    else:
        print("# de-emphasis sweep not run (--no-sweep)")

    # full tap codes
    symbols = cases["full"][0]
    waves = results["full"][0]
    start, stop = WARMUP * UI, len(symbols) * UI
    lowest = min(min(p, n) for t, p, n in zip(waves["time"], waves["outp"], waves["outn"]) if start <= t <= stop)
    print(f"driver.lowest_output_mv = {lowest * 1e3:.1f}")
    supply = -mean_over(waves, "itx", start, stop)
    print(f"driver.supply_ma_full_taps = {supply * 1e3:.3f}")
    print(f"driver.line_ma_full_taps = {(supply - mean_over(waves, 'ifar', start, stop)) * 1e3:.3f}")

    # zero mode, taps at 8 and 4
    symbols = cases["zero"][0]
    waves = results["zero"][0]
    start, stop = WARMUP * UI, len(symbols) * UI
    values = [(t, p - n, (p + n) / 2) for t, p, n in zip(waves["time"], waves["outp"], waves["outn"]) if start <= t <= stop]
    print(f"driver.zero_diff_mean_mv = {mean_over(waves, 'outp', start, stop) * 1e3 - mean_over(waves, 'outn', start, stop) * 1e3:.2f}")
    print(f"driver.zero_diff_peak_mv = {max(abs(diff) for _, diff, _ in values) * 1e3:.2f}")
    print(f"driver.zero_common_mode_mv = {(mean_over(waves, 'outp', start, stop) + mean_over(waves, 'outn', start, stop)) / 2 * 1e3:.1f}")


def mean_over(waves, column, start, stop):
    """Time average by the trapezoid rule over [start, stop]."""
    time, values = waves["time"], waves[column]
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left:
            total += (right - left) * (sample(time, values, left) + sample(time, values, right)) / 2
    return total / (stop - start)


if __name__ == "__main__":
    main()
