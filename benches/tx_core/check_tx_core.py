#!/usr/bin/env python3
"""Check every retimed copy of the tx_core testbench against the words sent.

Reads the waveform table that the testbench writes with wrdata (one time
column, named vectors) and prints its figures as name = value. Exits non-zero
when a copy is wrong, an input word differs from make_words.py, or the table
can't be read.
"""
import argparse
import sys

import make_words

UI = 40e-12
PERIOD = 4 * UI
DRIVERS = 4
COPIES = (("main", 0), ("post1", 1), ("post2", 2))
CHECKED_WORDS = (1, 2, 3)

# the ring loads slot 0 four periods before wclk_tx rises, and the first
# symbol of a word reaches the line two periods after slot 0
WCLK_SLOT = 4
FIRST_SYMBOL_PERIOD = 2

# word pins are read this long before each wclk_tx rise
WORD_SAMPLE_LEAD = 10e-12


class CheckError(Exception):
    pass


def copy_name(copy, bit, driver):
    return f"{copy}_{bit}_{driver}"


def required_names():
    names = [f"ph{i}" for i in range(DRIVERS)] + [f"phb{i}" for i in range(DRIVERS)] + ["wclk_tx", "rst"]
    names += [f"w{bit}" for bit in range(64)]
    names += [copy_name(copy, bit, driver) for driver in range(DRIVERS)
              for copy, _ in COPIES for bit in ("b1", "b0")]
    return names


def read_waves(path):
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise CheckError(f"can't read {path}: {error}")
    if len(lines) < 3:
        raise CheckError(f"{path} holds no waveform")
    header = lines[0].split()
    if header[0] != "time":
        raise CheckError(f"{path} does not start with a time column")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise CheckError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CheckError(f"{path} line {number}: not a number")
        if any(value != value or abs(value) == float("inf") for value in values):
            raise CheckError(f"{path} line {number}: not a finite number")
        for column, value in zip(columns, values):
            column.append(value)
    times = columns[0]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise CheckError(f"{path}: time runs backwards")
    waves = dict(zip(names[1:], columns[1:]))
    missing = [name for name in required_names() if name not in waves]
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing[:4])}" + (" ..." if len(missing) > 4 else ""))
    return times, waves


def crossings(times, values, level, direction=0):
    """Interpolated times where values cross level; direction +1 rising, -1 falling, 0 both."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (rising and direction >= 0) or (falling and direction <= 0):
            fraction = before / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def value_at(times, values, time):
    low, high = 0, len(times) - 1
    if time <= times[0]:
        return values[0]
    if time >= times[high]:
        return values[high]
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[high]
    fraction = (time - times[low]) / span
    return values[low] + fraction * (values[high] - values[low])


def first_after(edges, time):
    for edge in edges:
        if edge >= time:
            return edge
    raise CheckError(f"no edge after {time * 1e12:.1f} ps")


def last_before(edges, time):
    earlier = [edge for edge in edges if edge < time]
    if not earlier:
        raise CheckError(f"no edge before {time * 1e12:.1f} ps")
    return earlier[-1]


def wrong_in_window(times, values, start, end, level, expected):
    samples = [value_at(times, values, start), value_at(times, values, end)]
    samples += [value for time, value in zip(times, values) if start < time < end]
    return any((value > level) != bool(expected) for value in samples)


def analyse(path, vdd, words):
    times, waves = read_waves(path)
    level = vdd / 2
    rises = {name: crossings(times, waves[name], level, +1) for name in [f"ph{i}" for i in range(DRIVERS)]}
    falls = {name: crossings(times, waves[name], level, -1) for name in [f"phb{i}" for i in range(DRIVERS)]}
    released = crossings(times, waves["rst"], level, -1)
    if not released:
        raise CheckError("rst is never released")
    wclk_rises = [edge for edge in crossings(times, waves["wclk_tx"], level, +1) if edge > released[-1]]
    if not wclk_rises:
        raise CheckError("wclk_tx never rises after reset")

    # period numbering from the first word clock
    ph0 = rises["ph0"]
    slot4 = last_before(ph0, wclk_rises[0])
    start_index = ph0.index(slot4) - WCLK_SLOT

    def period_start(period):
        index = start_index + period
        if index < 0 or index >= len(ph0):
            raise CheckError(f"the run does not reach period {period}")
        return ph0[index]

    # input words, read just before each word clock
    input_errors = 0
    for word in range(max(CHECKED_WORDS) + 1):
        if word >= len(wclk_rises):
            raise CheckError(f"the run ends before word {word} is replaced")
        moment = wclk_rises[word] - WORD_SAMPLE_LEAD
        for bit in range(64):
            if (value_at(times, waves[f"w{bit}"], moment) > level) != bool(words[word][bit]):
                input_errors += 1

    offsets = []
    for bit in range(64):
        for edge in crossings(times, waves[f"w{bit}"], level):
            if edge > wclk_rises[0]:
                offsets.append(edge - last_before(wclk_rises, edge))
    if not offsets:
        raise CheckError("the word pins never change")

    # every copy of every symbol of the checked words
    checked = wrong = transitions = 0
    setup_worst = hold_worst = None
    edges = {}
    for word in CHECKED_WORDS:
        for slot in range(8):
            period = 8 * word + FIRST_SYMBOL_PERIOD + slot
            base = period_start(period)
            for driver in range(DRIVERS):
                symbol = 4 * slot + driver
                expected = {"b1": words[word][2 * symbol], "b0": words[word][2 * symbol + 1]}
                for copy, delay in COPIES:
                    phase = (driver + delay) % DRIVERS
                    opens = first_after(rises[f"ph{phase}"], base + (driver + delay - 0.5) * UI)
                    closes = first_after(falls[f"phb{(phase + 1) % DRIVERS}"], opens)
                    checked += 1
                    bad = False
                    for bit in ("b1", "b0"):
                        name = copy_name(copy, bit, driver)
                        values = waves[name]
                        if wrong_in_window(times, values, opens, closes, level, expected[bit]):
                            bad = True
                        if name not in edges:
                            edges[name] = crossings(times, values, level)
                        before = [edge for edge in edges[name] if opens - 3 * UI < edge <= closes]
                        after = [edge for edge in edges[name] if opens <= edge < closes + 3 * UI]
                        transitions += bool(before)
                        setup = opens - before[-1] if before else 3 * UI
                        hold = after[0] - closes if after else 3 * UI
                        setup_worst = setup if setup_worst is None else min(setup_worst, setup)
                        hold_worst = hold if hold_worst is None else min(hold_worst, hold)
                    wrong += bad
    if transitions == 0:
        raise CheckError("no copy changes next to a window, so no margin was measured")
    return {
        "copies_checked": checked,
        "wrong_copies": wrong,
        "copy_transitions": transitions,
        "setup_margin_min_ps": setup_worst * 1e12,
        "hold_margin_min_ps": hold_worst * 1e12,
        "word_change_after_wclk_min_ps": min(offsets) * 1e12,
        "word_change_after_wclk_max_ps": max(offsets) * 1e12,
        "input_word_errors": input_errors,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("waves", help="wrdata table of the testbench")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the corner, volts")
    args = parser.parse_args(argv)
    try:
        figures = analyse(args.waves, args.vdd, make_words.words())
    except CheckError as error:
        print(f"check_tx_core: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if figures["wrong_copies"] or figures["input_word_errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
