#!/usr/bin/env python3
"""Tests of check_tx_core.py on waveform tables built here with known timing."""
import os
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import check_tx_core
import make_words

VDD = 0.7
PS = 1e-12
STEP = 2 * PS
EDGE = 10 * PS
WORD_EDGE = 20 * PS
PHASE0 = 100 * PS
RING_START = PHASE0 + 4 * 160 * PS
WCLK_LAG = 30 * PS
STOP = 6600 * PS
GRID = [index * STEP for index in range(int(STOP / STEP) + 1)]
WORDS = make_words.words()


def ramp(changes, initial=0, edge=EDGE):
    """Sample a logic signal whose changes (start time, new value) ramp over edge."""
    values = []
    changes = sorted(changes)
    position = 0
    level = initial * VDD
    previous = level
    for time in GRID:
        while position < len(changes) and changes[position][0] + edge <= time:
            previous = level = changes[position][1] * VDD
            position += 1
        if position < len(changes) and changes[position][0] <= time:
            start, value = changes[position]
            fraction = (time - start) / edge
            values.append(previous + fraction * (value * VDD - previous))
        else:
            values.append(level)
    return values


def symbol_bit(period, driver, bit, words):
    word, slot = divmod(period - 2, 8)
    if period < 2 or word >= len(words):
        return 0
    symbol = 4 * slot + driver
    return words[word][2 * symbol + (0 if bit == "b1" else 1)]


def build(delay=25 * PS, extra=None, words=WORDS, wclk=True, word_offsets=(0.0, 540 * PS)):
    """A tx_core output as it should be, each copy changing delay after its capture edge."""
    extra = extra or {}
    waves = {}
    periods = range(0, 40)
    for phase in range(4):
        rise = [PHASE0 + 40 * PS * phase + 160 * PS * n for n in range(42)]
        waves[f"ph{phase}"] = ramp([(t, 1) for t in rise] + [(t + 80 * PS, 0) for t in rise])
        waves[f"phb{phase}"] = ramp([(t + 80 * PS, 1) for t in rise] + [(t + 160 * PS, 0) for t in rise])
    wclk_rises = [RING_START + 4 * 160 * PS + WCLK_LAG + 1280 * PS * j for j in range(5)]
    # a pulse while reset is held, as the supply ramp makes one
    waves["rst"] = ramp([(660 * PS, 0)], initial=1)
    startup = [(30 * PS, 1), (60 * PS, 0)]
    if wclk:
        waves["wclk_tx"] = ramp(startup + [(t, 1) for t in wclk_rises] + [(t + 640 * PS, 0) for t in wclk_rises])
    else:
        waves["wclk_tx"] = ramp(startup)
    for bit in range(64):
        changes = []
        for word in range(1, len(words)):
            offset = word_offsets[word % 2]
            changes.append((wclk_rises[word - 1] + offset, words[word][bit]))
        waves[f"w{bit}"] = ramp(changes, initial=words[0][bit], edge=WORD_EDGE)
    for driver in range(4):
        for copy, shift in check_tx_core.COPIES:
            for bit in ("b1", "b0"):
                name = check_tx_core.copy_name(copy, bit, driver)
                late = delay + extra.get(name, 0.0)
                changes = []
                for period in periods:
                    opens = RING_START + period * 160 * PS + 40 * PS * (driver + shift)
                    changes.append((opens - 80 * PS + late, symbol_bit(period, driver, bit, words)))
                waves[name] = ramp(changes)
    return waves


def write(waves, path, drop=None, garble=None):
    names = [name for name in waves if name != drop]
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(f"v({name})" for name in names) + "\n")
        for row, time in enumerate(GRID):
            fields = [f"{time:.10e}"] + [f"{waves[name][row]:.10e}" for name in names]
            if garble is not None and row == garble:
                fields[3] = "1.2.3"
            handle.write(" " + " ".join(fields) + "\n")


class CheckTxCore(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.nominal = build()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_check(self, waves, **options):
        path = os.path.join(self.folder.name, "waves.txt")
        write(waves, path, **options)
        return check_tx_core.analyse(path, VDD, WORDS)

    def test_known_margins(self):
        figures = self.run_check(self.nominal)
        self.assertEqual(figures["copies_checked"], 3 * 32 * 3)
        self.assertEqual(figures["wrong_copies"], 0)
        self.assertEqual(figures["input_word_errors"], 0)
        self.assertAlmostEqual(figures["setup_margin_min_ps"], 55.0, delta=0.5)
        self.assertAlmostEqual(figures["hold_margin_min_ps"], 65.0, delta=0.5)

    def test_word_change_offsets(self):
        figures = self.run_check(self.nominal)
        # 20 ps word edges cross at their middle, the word clock at its own
        self.assertAlmostEqual(figures["word_change_after_wclk_min_ps"], 5.0, delta=0.5)
        self.assertAlmostEqual(figures["word_change_after_wclk_max_ps"], 545.0, delta=0.5)

    def test_worst_setup_in_both_orders(self):
        for name in ("main_b1_0", "post2_b0_3"):
            figures = self.run_check(build(extra={name: 16 * PS}))
            self.assertAlmostEqual(figures["setup_margin_min_ps"], 39.0, delta=0.5, msg=name)
            self.assertAlmostEqual(figures["hold_margin_min_ps"], 65.0, delta=0.5, msg=name)

    def test_worst_hold_in_both_orders(self):
        for name in ("main_b0_0", "post2_b1_3"):
            figures = self.run_check(build(extra={name: -14 * PS}))
            self.assertAlmostEqual(figures["hold_margin_min_ps"], 51.0, delta=0.5, msg=name)
            self.assertAlmostEqual(figures["setup_margin_min_ps"], 55.0, delta=0.5, msg=name)

    def test_change_inside_window_is_negative_and_wrong(self):
        figures = self.run_check(build(extra={"post1_b1_2": 80 * PS}))
        self.assertAlmostEqual(figures["setup_margin_min_ps"], -25.0, delta=0.5)
        self.assertGreater(figures["wrong_copies"], 0)

    def test_one_wrong_symbol(self):
        waves = dict(self.nominal)
        name = "post1_b0_1"
        period = 8 * 2 + 2 + 5
        opens = RING_START + period * 160 * PS + 40 * PS * 2
        flipped = list(waves[name])
        for row, time in enumerate(GRID):
            if opens - 30 * PS <= time <= opens + 70 * PS:
                flipped[row] = VDD - flipped[row]
        waves[name] = flipped
        self.assertEqual(self.run_check(waves)["wrong_copies"], 1)

    def test_swapped_bits(self):
        waves = dict(self.nominal)
        waves["main_b1_2"], waves["main_b0_2"] = waves["main_b0_2"], waves["main_b1_2"]
        self.assertGreater(self.run_check(waves)["wrong_copies"], 10)

    def test_swapped_drivers(self):
        waves = dict(self.nominal)
        for copy, _ in check_tx_core.COPIES:
            for bit in ("b1", "b0"):
                one, two = f"{copy}_{bit}_1", f"{copy}_{bit}_2"
                waves[one], waves[two] = waves[two], waves[one]
        self.assertGreater(self.run_check(waves)["wrong_copies"], 10)

    def test_symbols_one_word_late(self):
        late = build(words=[WORDS[0]] + WORDS[:-1])
        figures = self.run_check(late)
        self.assertGreater(figures["wrong_copies"], 10)
        self.assertGreater(figures["input_word_errors"], 0)

    def test_missing_vector_fails(self):
        with self.assertRaises(check_tx_core.CheckError):
            self.run_check(self.nominal, drop="post2_b0_3")

    def test_garbled_line_fails(self):
        with self.assertRaises(check_tx_core.CheckError):
            self.run_check(self.nominal, garble=100)

    def test_empty_file_fails(self):
        path = os.path.join(self.folder.name, "empty.txt")
        open(path, "w").close()
        with self.assertRaises(check_tx_core.CheckError):
            check_tx_core.analyse(path, VDD, WORDS)

    def test_missing_file_fails(self):
        with self.assertRaises(check_tx_core.CheckError):
            check_tx_core.analyse(os.path.join(self.folder.name, "none.txt"), VDD, WORDS)

    def test_no_reset_release_fails(self):
        waves = dict(self.nominal)
        waves["rst"] = ramp([], initial=1)
        with self.assertRaises(check_tx_core.CheckError):
            self.run_check(waves)

    def test_no_word_clock_fails(self):
        with self.assertRaises(check_tx_core.CheckError):
            self.run_check(build(wclk=False))

    def test_main_exit_codes(self):
        path = os.path.join(self.folder.name, "main.txt")
        write(self.nominal, path)
        self.assertEqual(check_tx_core.main([path, "--vdd", str(VDD)]), 0)
        write(build(extra={"main_b1_1": 100 * PS}), path)
        self.assertEqual(check_tx_core.main([path, "--vdd", str(VDD)]), 1)
        write(self.nominal, path, drop="wclk_tx")
        self.assertEqual(check_tx_core.main([path, "--vdd", str(VDD)]), 2)


if __name__ == "__main__":
    unittest.main()
