import pathlib
import random
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rx_data_bench as bench


class Pattern(unittest.TestCase):
    def test_prbs7_period_and_balance(self):
        bits = bench.prbs7(254)
        self.assertEqual(bits[:127], bits[127:])
        self.assertEqual(sum(bits[:127]), 64)
        self.assertNotEqual(bits[:126], bits[1:127])

    def test_gray_levels(self):
        self.assertEqual(bench.symbols_from_bits([0, 0, 0, 1, 1, 1, 1, 0]), [-3, -1, 1, 3])

    def test_odd_bits_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.symbols_from_bits([0, 1, 1])

    def test_word_order(self):
        bits = [0] * 64
        bits[0], bits[1] = 1, 0
        bits[62], bits[63] = 0, 1
        symbols = bench.word_symbols(bits)
        self.assertEqual(symbols[0], 3)
        self.assertEqual(symbols[31], -1)
        self.assertEqual(symbols[1:31], [-3] * 30)

    def test_short_word_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.word_symbols([0] * 62)


class Margins(unittest.TestCase):
    def test_known_margins(self):
        setup, hold = bench.capture_margins([100e-12, 260e-12], [70e-12, 150e-12, 250e-12, 300e-12], 0.0)
        self.assertAlmostEqual(setup, 10e-12)
        self.assertAlmostEqual(hold, 40e-12)

    def test_worst_in_other_order(self):
        setup, hold = bench.capture_margins([100e-12, 260e-12], [90e-12, 120e-12, 200e-12, 320e-12], 0.0)
        self.assertAlmostEqual(setup, 10e-12)
        self.assertAlmostEqual(hold, 20e-12)

    def test_start_skips_early_edges(self):
        setup, hold = bench.capture_margins([100e-12, 260e-12], [99e-12, 101e-12, 200e-12, 320e-12], 150e-12)
        self.assertAlmostEqual(setup, 60e-12)
        self.assertAlmostEqual(hold, 60e-12)

    def test_quiet_data_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.capture_margins([100e-12, 260e-12], [], 0.0)


class Rotation(unittest.TestCase):
    def test_offset_and_errors(self):
        generator = random.Random(3)
        sent = [generator.choice([-3, -1, 1, 3]) for _ in range(200)]
        received = sent[37:37 + 64]
        received[10] = -received[10]
        offset, errors, runner_up = bench.best_rotation(sent, received)
        self.assertEqual((offset, errors), (37, 1))
        self.assertGreater(runner_up, 20)

    def test_swapped_halves_are_errors(self):
        generator = random.Random(4)
        sent = [generator.choice([-3, -1, 1, 3]) for _ in range(200)]
        word = sent[64:96]
        received = word[16:] + word[:16]
        _, errors, _ = bench.best_rotation(sent, received)
        self.assertGreater(errors, 8)

    def test_nothing_received_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.best_rotation([1, 3], [])


class Slots(unittest.TestCase):
    times = [k * 10e-12 for k in range(49)]

    def slot_waves(self, overlap=0):
        waves = []
        for slot in range(8):
            start, stop = 40e-12 + slot * 50e-12, 90e-12 + slot * 50e-12 + overlap
            waves.append([1.0 if start <= t < stop else 0.0 for t in self.times])
        return waves

    def test_windows_in_order(self):
        windows = bench.slot_windows(self.slot_waves(), self.times, 0.5)
        self.assertEqual([w[0] for w in windows], list(range(8)))
        self.assertAlmostEqual(windows[3][1], 185e-12)

    def test_two_tokens_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.slot_windows(self.slot_waves(overlap=40e-12), self.times, 0.5)

    def test_changes_per_slot(self):
        windows = [(0, 0.0, 1.0), (1, 1.0, 2.0), (2, 2.5, 3.0)]
        counts = bench.changes_per_slot(windows, [0.5, 1.2, 1.4, 2.2, 2.7, 3.5], 0.0)
        self.assertEqual(counts[:3], [1, 2, 1])
        self.assertEqual(counts[8], 1)

    def test_changes_before_start_are_skipped(self):
        windows = [(0, 0.0, 1.0), (1, 1.0, 2.0)]
        counts = bench.changes_per_slot(windows, [0.2, 0.7, 1.5], 0.5)
        self.assertEqual(counts[:2], [1, 1])


class Tables(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_missing_file_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_table("/nonexistent/rx_data.txt", ["v(w0)"])

    def test_garbled_line_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_table(self.write(" time v(w0)\n 0 0.1\n 1e-12 0.2x\n"), ["v(w0)"])

    def test_missing_column_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_table(self.write(" time v(w0)\n 0 0.1\n 1e-12 0.2\n"), ["v(w1)"])

    def test_unprinted_figure_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.printed_value("no figures\n", "idd")


if __name__ == "__main__":
    unittest.main()
