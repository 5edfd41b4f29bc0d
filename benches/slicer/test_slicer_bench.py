import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import slicer_bench as bench


class Sweep(unittest.TestCase):
    inputs = [k * 1e-3 for k in range(-10, 11)]
    edges = [k * 160e-12 for k in range(21)]

    def test_rising_threshold(self):
        decisions = [1 if v > 3.2e-3 else 0 for v in self.inputs]
        self.assertAlmostEqual(bench.threshold_from_sweep(self.edges, self.inputs, decisions), 3.5e-3, delta=1e-9)

    def test_negative_threshold(self):
        decisions = [1 if v > -6.2e-3 else 0 for v in self.inputs]
        self.assertAlmostEqual(bench.threshold_from_sweep(self.edges, self.inputs, decisions), -6.5e-3, delta=1e-9)

    def test_falling_threshold(self):
        inputs = list(reversed(self.inputs))
        decisions = [1 if v > 3.2e-3 else 0 for v in inputs]
        self.assertAlmostEqual(bench.threshold_from_sweep(self.edges, inputs, decisions, rising=False),
                               3.5e-3, delta=1e-9)

    def test_wrong_way_fails(self):
        decisions = [0 if v > 3.2e-3 else 1 for v in self.inputs]
        with self.assertRaises(bench.BenchError):
            bench.threshold_from_sweep(self.edges, self.inputs, decisions)

    def test_no_change_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.threshold_from_sweep(self.edges, self.inputs, [0] * len(self.inputs))

    def test_chatter_fails(self):
        decisions = [1 if v > 3.2e-3 else 0 for v in self.inputs]
        decisions[-3] = 0
        with self.assertRaises(bench.BenchError):
            bench.threshold_from_sweep(self.edges, self.inputs, decisions)

    def test_short_input_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.threshold_from_sweep(self.edges, self.inputs[:-1], [0] * 20)


class ClockToOutput(unittest.TestCase):
    clocks = [0.0, 160e-12, 320e-12]

    def test_worst_last(self):
        self.assertAlmostEqual(bench.clock_to_output(self.clocks, [30e-12, 190e-12, 365e-12], 160e-12), 45e-12)

    def test_worst_first(self):
        self.assertAlmostEqual(bench.clock_to_output(self.clocks, [45e-12, 190e-12, 350e-12], 160e-12), 45e-12)

    def test_orphan_output_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.clock_to_output([0.0], [200e-12], 160e-12)

    def test_no_edges_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.clock_to_output(self.clocks, [], 160e-12)


class Linearity(unittest.TestCase):
    def test_gain_and_offset(self):
        codes = [-64, 0, 63]
        thresholds = [1.03 * 2.5e-3 * c + 0.1e-3 for c in codes]
        error, slope, fit_error = bench.linearity(codes, thresholds, 2.5e-3)
        self.assertAlmostEqual(slope, 1.03 * 2.5e-3, delta=1e-9)
        self.assertAlmostEqual(error, 0.03 * 2.5e-3 * 63 + 0.1e-3, delta=1e-9)
        self.assertAlmostEqual(fit_error, 0.0, delta=1e-9)

    def test_bow(self):
        codes = [-2, 0, 2]
        error, slope, fit_error = bench.linearity(codes, [-5e-3, 1e-3, 5e-3], 2.5e-3)
        self.assertAlmostEqual(slope, 2.5e-3, delta=1e-9)
        self.assertAlmostEqual(error, 1e-3, delta=1e-9)
        self.assertAlmostEqual(fit_error, 2e-3 / 3, delta=1e-9)

    def test_one_code_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.linearity([0], [0.0], 2.5e-3)


class Codes(unittest.TestCase):
    def test_twos_complement(self):
        self.assertEqual(bench.code_bits(-1, 7), [1] * 7)
        self.assertEqual(bench.code_bits(-64, 7), [0] * 6 + [1])
        self.assertEqual(bench.code_bits(63, 7), [1] * 6 + [0])
        self.assertEqual(bench.code_bits(5, 6), [1, 0, 1, 0, 0, 0])

    def test_out_of_range_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.code_bits(64, 7)
        with self.assertRaises(bench.BenchError):
            bench.code_bits(-33, 6)


class Waveforms(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_reads_columns(self):
        path = self.write(" time v(q) v(clk)\n 0 0.1 0.0\n 1e-12 0.2 0.7\n")
        table = bench.read_table(path, ["v(clk)", "v(q)"])
        self.assertEqual(table["v(clk)"], [0.0, 0.7])
        self.assertEqual(table["v(q)"], [0.1, 0.2])

    def test_missing_file_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_table("/nonexistent/none.txt", ["v(q)"])

    def test_missing_column_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_table(self.write(" time v(q)\n 0 0.1\n 1e-12 0.2\n"), ["v(clk)"])

    def test_garbled_line_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_table(self.write(" time v(q)\n 0 0.1\n 1e-12 nonsense\n"), ["v(q)"])

    def test_short_line_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_table(self.write(" time v(q)\n 0 0.1\n 1e-12\n"), ["v(q)"])

    def test_crossings_both_ways(self):
        times = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 1.0, 1.0, 0.0]
        self.assertEqual(bench.crossings(times, values, 0.5, +1), [0.5])
        self.assertEqual(bench.crossings(times, values, 0.5, -1), [2.5])

    def test_average_of_ramp(self):
        self.assertAlmostEqual(bench.average([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.5, 2.0), 1.25)

    def test_printed_value(self):
        self.assertAlmostEqual(bench.printed_value("x\ncin = 1.5e-16\n", "cin"), 1.5e-16)
        with self.assertRaises(bench.BenchError):
            bench.printed_value("cin = nan-ish\n", "cin")
        with self.assertRaises(bench.BenchError):
            bench.printed_value("nothing here\n", "cin")


if __name__ == "__main__":
    unittest.main()
