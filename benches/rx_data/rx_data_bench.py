#!/usr/bin/env python3
"""Testbench of the receiver data path from the pads to the 64-bit word.

Run it in a corner folder made by tools/corner_header.py; it writes its deck
there, runs ngspice and prints its figures as name = value.
"""
import argparse
import bisect
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "common"))
import ngspice  # noqa: E402

LEAVES = ["inv", "nand2", "nor2", "latch", "dff", "dffr", "rx_term", "slicer", "slicer_thr", "slicer_trim",
          "rx_decode", "rx_retime", "rx_ring", "rx_des"]
ASSEMBLIES = ["rx_phase", "rx_data"]

UI = 40e-12
PERIOD = 160e-12
VREF = 0.65
OUTER = 0.150
THRESHOLD_CODES = [-40, 0, 40]
SYMBOLS = 168
STOP = 6.6e-9
RESET_END = 0.5e-9
COMPARE_FROM = 1.4e-9
OVERLAP = 20e-12
# pads lag the source by the termination and pad RC, about 4 ps
CLOCK_LAG = 4e-12

GRAY_LEVEL = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
HALF_STABLE = {0: (4, 5, 6, 7), 1: (0, 1, 2, 3)}

# (flop, data node, clock node) of every retime step
RETIME = [("m0a", "msb0", "xret.c3"), ("m0b", "xret.m0a", "xret.c2"), ("m0c", "xret.m0b", "xret.c0"),
          ("l0a", "lsb0", "xret.c3"), ("l0b", "xret.l0a", "xret.c2"), ("l0c", "xret.l0b", "xret.c0"),
          ("m1a", "msb1", "xret.c0"), ("m1b", "xret.m1a", "xret.c0"),
          ("l1a", "lsb1", "xret.c0"), ("l1b", "xret.l1a", "xret.c0"),
          ("m2a", "msb2", "xret.c1"), ("m2b", "xret.m2a", "xret.c0"),
          ("l2a", "lsb2", "xret.c1"), ("l2b", "xret.l2a", "xret.c0"),
          ("m3a", "msb3", "xret.c2"), ("m3b", "xret.m3a", "xret.c0"),
          ("l3a", "lsb3", "xret.c2"), ("l3b", "xret.l3a", "xret.c0")]
STREAMS = [f"rmsb{i}" for i in range(4)] + [f"rlsb{i}" for i in range(4)]


class BenchError(Exception):
    pass


# pattern

def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def symbols_from_bits(bits):
    if len(bits) % 2:
        raise BenchError("an odd count of bits makes no symbols")
    return [GRAY_LEVEL[(bits[2 * k], bits[2 * k + 1])] for k in range(len(bits) // 2)]


def code_bits(code, width):
    low, high = -(1 << (width - 1)), (1 << (width - 1)) - 1
    if not low <= code <= high:
        raise BenchError(f"code {code} is outside {low}..{high}")
    return [(code >> k) & 1 for k in range(width)]


# waveforms

def read_table(path, names):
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


def crossings(times, values, level, direction=0):
    """Times where the waveform crosses level: rising (+1), falling (-1) or both (0)."""
    found = []
    for index in range(1, len(times)):
        a, b = values[index - 1] - level, values[index] - level
        rising, falling = a < 0 <= b, a > 0 >= b
        if (direction >= 0 and rising) or (direction <= 0 and falling):
            found.append(times[index - 1] + (times[index] - times[index - 1]) * a / (a - b))
    return found


# figures

def capture_margins(clock_edges, data_edges, start):
    """Worst time from a data change to the capturing edge after it (setup side)
    and from the edge to the next data change (hold side), over edges after start."""
    setup, hold = None, None
    for edge in clock_edges:
        if edge < start:
            continue
        index = bisect.bisect_left(data_edges, edge)
        if index > 0:
            before = edge - data_edges[index - 1]
            setup = before if setup is None else min(setup, before)
        if index < len(data_edges):
            after = data_edges[index] - edge
            hold = after if hold is None else min(hold, after)
    if setup is None or hold is None:
        raise BenchError("the data never changed on both sides of a capturing edge")
    return setup, hold


def slot_windows(slot_tables, times, level):
    """(slot, start, stop) of every complete slot, from the slot waveforms."""
    windows = []
    for slot, values in enumerate(slot_tables):
        rises = crossings(times, values, level, +1)
        falls = crossings(times, values, level, -1)
        for rise in rises:
            later = [fall for fall in falls if fall > rise]
            if later:
                windows.append((slot, rise, later[0]))
    windows.sort(key=lambda window: window[1])
    for (_, _, stop), (_, start, _) in zip(windows, windows[1:]):
        # neighbouring slots cross mid-rail a few ps apart; more is a second token
        if start < stop - OVERLAP:
            raise BenchError(f"two slots are high together near {start:.4g} s")
    return windows


def changes_per_slot(windows, change_times, start):
    """Changes counted in the slot that was high at the time; the ninth count
    holds changes that fell in no slot before the last slot closed."""
    counts = [0] * 9
    end = max(stop for _, _, stop in windows)
    for change in change_times:
        # the slot still open when the run ends has no window yet
        if change < start or change >= end:
            continue
        for slot, rise, fall in windows:
            if rise <= change < fall:
                counts[slot] += 1
                break
        else:
            counts[8] += 1
    return counts


def best_rotation(sent, received):
    """Offset into sent where received fits with fewest symbol errors, the errors there,
    and the fewest errors at any other offset."""
    if not received:
        raise BenchError("no symbols were received")
    if len(received) > len(sent):
        raise BenchError("more symbols received than sent")
    scores = []
    for offset in range(len(sent) - len(received) + 1):
        errors = sum(1 for k, symbol in enumerate(received) if sent[offset + k] != symbol)
        scores.append((errors, offset))
    scores.sort()
    runner_up = scores[1][0] if len(scores) > 1 else len(received)
    return scores[0][1], scores[0][0], runner_up


def word_symbols(bits):
    if len(bits) != 64:
        raise BenchError(f"a word has 64 bits, not {len(bits)}")
    return [GRAY_LEVEL[(bits[2 * k], bits[2 * k + 1])] for k in range(32)]


# deck

def deck(symbols):
    lines = ["receiver data path from pads to word", ".include header.spice"]
    lines += [f".include {ROOT}/circuits/{cell}.sp" for cell in LEAVES]
    lines += [f".include {ROOT}/circuits/assembly/{cell}.sp" for cell in ASSEMBLIES]
    # no node may share a name with a parameter: on a long continued instance line
    # ngspice turns the node vdd into a separate node {vdd}
    lines += ["Vdd vddc 0 {vdd}", "Vddl vddl 0 {vdd}", f"Vrefs vrefs 0 {VREF}", "Rref vrefs vref_rx 10"]

    # pam4 through 50 ohm per side into the termination; pads sit at vdd - 0.16 V
    plus, minus = [], []
    for k, level in enumerate(symbols):
        volts = level * OUTER / 3
        # flat from 5 ps after the boundary to 5 ps before the next: 10 ps edges
        for t in (k * UI + 5e-12 if k else 0, (k + 1) * UI - 5e-12):
            plus.append(f"{t:.5g} {{vdd-0.32+{volts:.5g}}}")
            minus.append(f"{t:.5g} {{vdd-0.32-{volts:.5g}}}")
    lines += ["Vsp sp 0 pwl(" + " ".join(plus) + ")", "Vsn sn 0 pwl(" + " ".join(minus) + ")",
              "Rsp sp inp 50", "Rsn sn inn 50", "Xterm inp inn vddl 0 rx_term"]

    # clocks rise at the eye centres of their symbols
    for phase in range(4):
        delay = UI / 2 + CLOCK_LAG + phase * UI - 5e-12
        lines += [f"Vck{phase} ck{phase} 0 pulse(0 {{vdd}} {delay:.4g} 10p 10p 70p 160p)",
                  f"Rck{phase} ck{phase} sclk{phase} 50"]
    delay = UI / 2 + CLOCK_LAG - 5e-12
    lines += [f"Vring ringck 0 pulse(0 {{vdd}} {delay:.4g} 10p 10p 70p 160p)", "Rring ringck ring_clk 50",
              f"Vrst rstin 0 pwl(0 {{vdd}} {RESET_END - 5e-12:.4g} {{vdd}} {RESET_END + 5e-12:.4g} 0)",
              "Rrst rstin rst 50"]

    codes, names = [], []
    for phase in range(4):
        for slicer, code in enumerate(THRESHOLD_CODES):
            for bit, value in enumerate(code_bits(code, 7)):
                names.append(f"thr_{phase}_{slicer}_{bit}")
                codes.append(value)
    for phase in range(4):
        for slicer in range(3):
            for bit in range(6):
                names.append(f"trim_{phase}_{slicer}_{bit}")
                codes.append(0)
    for name, value in zip(names, codes):
        lines.append(f"V{name} {name} 0 {'{vdd}' if value else '0'}")

    ports = ["inp", "inn"] + [f"sclk{p}" for p in range(4)] + ["ring_clk", "rst", "vref_rx"] + names
    ports += [f"w{k}" for k in range(64)] + [f"slot{s}" for s in range(8)] + ["vddc", "0", "rx_data"]
    line = "Xrx"
    for port in ports:
        if len(line) + len(port) + 1 > 100:
            lines.append(line)
            line = "+"
        line += " " + port
    lines.append(line)

    # the logic's input flops load the word and the slots
    for k in range(64):
        lines.append(f"Xload{k} w{k} wl{k} vddl 0 inv nf=1")
    for s in range(8):
        lines.append(f"Xsload{s} slot{s} sl{s} vddl 0 inv nf=1")

    vectors = table_vectors()
    saved = ["v(inp)", "v(inn)"] + [vector for vector in vectors if vector != "v(inp,inn)"]
    lines += [".save " + " ".join(saved + ["vdd#branch"]),
              ".option klu",
              f".tran 1p {STOP:.4g}",
              ".control",
              "run",
              "rusage time",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata rx_data.txt " + " ".join(vectors),
              f"meas tran idd avg vdd#branch from={COMPARE_FROM:.4g} to={STOP:.4g}",
              "echo \"bench_done = 1\"",
              ".endc",
              ".end"]
    return lines


def table_vectors():
    vectors = ["v(inp,inn)", "v(sclk0)", "v(ring_clk)"]
    vectors += [f"v(w{k})" for k in range(64)] + [f"v(slot{s})" for s in range(8)]
    nodes = {data for _, data, _ in RETIME} | {clock for _, _, clock in RETIME}
    nodes |= set(STREAMS) | {f"xdes.en{s}" for s in range(8)}
    vectors += [f"v(xrx.{node})" for node in sorted(nodes)]
    return vectors


def run(folder, lines):
    (folder / "rx_data.sp").write_text("\n".join(lines) + "\n")
    try:
        # stderr apart, so that its warnings cannot split the printed values' lines
        return ngspice.run(folder, "rx_data.sp", "bench_done = 1", errors="rx_data.err")
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


def printed_value(log, name):
    values = []
    for line in log.splitlines():
        fields = line.split("=")
        if len(fields) >= 2 and fields[0].strip() == name:
            try:
                values.append(float(fields[1].split()[0]))
            except (ValueError, IndexError):
                raise BenchError(f"{name} is printed but not a number: {line!r}") from None
    if len(values) != 1:
        raise BenchError(f"{name} is printed {len(values)} times, not once")
    return values[0]


def analyse(table, symbols, vdd):
    times = table["time"]
    level = vdd / 2
    slots = [table[f"v(slot{s})"] for s in range(8)]
    windows = slot_windows(slots, times, level)

    # stability of each half, counted per slot
    stable = {}
    for half in (0, 1):
        changes = []
        for k in range(32 * half, 32 * half + 32):
            changes += crossings(times, table[f"v(w{k})"], level)
        counts = changes_per_slot(windows, changes, COMPARE_FROM)
        for slot in range(8):
            print(f"rx_data.half{half}_changes_slot{slot} = {counts[slot]}")
        print(f"rx_data.half{half}_changes_outside_slots = {counts[8]}")
        stable[half] = [slot for slot in range(8) if counts[slot] == 0]
        print(f"rx_data.half{half}_quiet_slots = {len(stable[half])}")
        missing = [slot for slot in HALF_STABLE[half] if slot not in stable[half]]
        if missing:
            print(f"rx_data.half{half}_changes_in_stable_slots = {len(missing)}")

    # sample each half in the middle of its third stable slot and assemble the words
    received = []
    turns = [window for window in windows if window[0] == 0 and window[1] >= COMPARE_FROM]
    for turn, (_, start, _) in enumerate(turns):
        first = [w for w in windows if w[0] == HALF_STABLE[0][2] and w[1] > start]
        later = [w for w in windows if w[0] == HALF_STABLE[1][2] and first and w[1] > first[0][1]]
        if not first or not later:
            break
        when0 = 0.5 * (first[0][1] + first[0][2])
        when1 = 0.5 * (later[0][1] + later[0][2])
        bits = [1 if value_at(times, table[f"v(w{k})"], when0 if k < 32 else when1) > level else 0
                for k in range(64)]
        received += word_symbols(bits)
    words = len(received) // 32
    if words < 2:
        raise BenchError(f"only {words} whole words were received after warm-up")
    offset, errors, runner_up = best_rotation(symbols, received)
    print(f"rx_data.words = {words}")
    print(f"rx_data.symbols_compared = {len(received)}")
    print(f"rx_data.symbol_errors = {errors}")
    print(f"rx_data.rotation_symbols = {offset % 32}")
    print(f"rx_data.next_best_errors = {runner_up}")

    # retime steps
    worst_setup, worst_hold = None, None
    for flop, data, clock in RETIME:
        clock_edges = crossings(times, table[f"v(xrx.{clock})"], level, +1)
        data_edges = crossings(times, table[f"v(xrx.{data})"], level)
        setup, hold = capture_margins(clock_edges, data_edges, COMPARE_FROM)
        print(f"rx_data.retime_{flop}_setup_ps = {setup * 1e12:.1f}")
        print(f"rx_data.retime_{flop}_hold_ps = {hold * 1e12:.1f}")
        worst_setup = setup if worst_setup is None else min(worst_setup, setup)
        worst_hold = hold if worst_hold is None else min(worst_hold, hold)
    print(f"rx_data.retime_setup_ps = {worst_setup * 1e12:.1f}")
    print(f"rx_data.retime_hold_ps = {worst_hold * 1e12:.1f}")

    # slot latches close on the falling edge of their enable
    worst_setup, worst_hold = None, None
    for slot in range(8):
        closing = crossings(times, table[f"v(xrx.xdes.en{slot})"], level, -1)
        for stream in STREAMS:
            data_edges = crossings(times, table[f"v(xrx.{stream})"], level)
            setup, hold = capture_margins(closing, data_edges, COMPARE_FROM)
            worst_setup = setup if worst_setup is None else min(worst_setup, setup)
            worst_hold = hold if worst_hold is None else min(worst_hold, hold)
    print(f"rx_data.latch_setup_ps = {worst_setup * 1e12:.1f}")
    print(f"rx_data.latch_hold_ps = {worst_hold * 1e12:.1f}")
    return errors


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=pathlib.Path, help="corner folder with header.spice and .spiceinit")
    parser.add_argument("--reuse", action="store_true", help="analyse the last run's waveforms again")
    args = parser.parse_args()
    folder = args.folder.resolve()
    for needed in ("header.spice", ".spiceinit"):
        if not (folder / needed).exists():
            sys.exit(f"rx_data_bench: {folder / needed} is missing")
    symbols = symbols_from_bits(prbs7(2 * SYMBOLS))
    if args.reuse:
        log = (folder / "rx_data.log").read_text()
        try:
            ngspice.check_log(log, "bench_done = 1")
        except ngspice.NgspiceError as error:
            raise BenchError(f"the last run: {error}") from None
    else:
        log = run(folder, deck(symbols))
    table = read_table(folder / "rx_data.txt", table_vectors())
    vdd = max(table["v(sclk0)"])
    print(f"rx_data.supply_ma = {-printed_value(log, 'idd') * 1e3:.3f}")
    analyse(table, symbols, vdd)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"rx_data_bench: {error}")
