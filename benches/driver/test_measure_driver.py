import math
import pathlib
import tempfile
import unittest

from measure_driver import crossings, deemphasis_db, edge_offset, largest_step, level_ratio, read_table, sample


class LevelRatio(unittest.TestCase):
    def test_even_levels(self):
        self.assertAlmostEqual(level_ratio([-0.25, -0.25 / 3, 0.25 / 3, 0.25]), 1.0)

    def test_half_eye(self):
        # the middle eye is half the others: 3 * 0.1 / 0.5
        self.assertAlmostEqual(level_ratio([-0.25, -0.05, 0.05, 0.25]), 0.6)

    def test_worst_eye_in_either_place(self):
        self.assertAlmostEqual(level_ratio([-0.3, -0.1, 0.1, 0.2]), 3 * 0.1 / 0.5)
        self.assertAlmostEqual(level_ratio([-0.2, -0.1, 0.1, 0.3]), 3 * 0.1 / 0.5)

    def test_swapped_inner_levels(self):
        self.assertLess(level_ratio([-0.25, 0.0833, -0.0833, 0.25]), 0)

    def test_swapped_outer_levels(self):
        with self.assertRaises(ValueError):
            level_ratio([0.25, 0.0833, -0.0833, -0.25])

    def test_missing_level(self):
        with self.assertRaises(ValueError):
            level_ratio([-0.25, 0.0, 0.25])


class Deemphasis(unittest.TestCase):
    def test_known_ratio(self):
        self.assertAlmostEqual(deemphasis_db(0.2, 0.1), 20 * math.log10(2))
        self.assertAlmostEqual(deemphasis_db(-0.2, -0.1), 20 * math.log10(2))

    def test_full_code_of_the_plan(self):
        self.assertAlmostEqual(deemphasis_db(3 * 14.6875, 3 * 5.3125), 8.833, places=3)

    def test_sign_mismatch(self):
        with self.assertRaises(ValueError):
            deemphasis_db(0.2, -0.1)
        with self.assertRaises(ValueError):
            deemphasis_db(0.2, 0.0)

    def test_largest_step_in_both_orders(self):
        self.assertAlmostEqual(largest_step([0.0, 0.5, 0.6, 1.3]), 0.7)
        self.assertAlmostEqual(largest_step([1.3, 0.6, 0.5, 0.0]), 0.7)
        self.assertAlmostEqual(largest_step([0.0, 0.7, 0.8, 0.9]), 0.7)

    def test_largest_step_needs_two(self):
        with self.assertRaises(ValueError):
            largest_step([1.0])


class Waveforms(unittest.TestCase):
    def test_sample_between_points(self):
        self.assertAlmostEqual(sample([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5), 20.0)

    def test_sample_outside(self):
        with self.assertRaises(ValueError):
            sample([0.0, 1.0], [0.0, 1.0], 1.5)

    def test_crossing_times_and_edges(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [-1.0, 1.0, 3.0, -1.0, -3.0]
        found = crossings(times, values)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0][0], 0.5)
        self.assertEqual(found[0][1], 1)
        self.assertAlmostEqual(found[1][0], 2.75)
        self.assertEqual(found[1][1], -1)

    def test_edge_offset(self):
        mean, low, high = edge_offset([0.0, 40.0, 80.0], [20.0, 62.0, 98.0], 40.0)
        self.assertAlmostEqual(mean, 20.0)
        self.assertAlmostEqual(low, 18.0)
        self.assertAlmostEqual(high, 22.0)

    def test_edge_offset_takes_the_clock_edge_after(self):
        # a clock 20 ps early is 20 ps late against the next data edge, never -20
        mean, _, _ = edge_offset([40.0, 80.0], [20.0, 60.0, 100.0], 40.0)
        self.assertAlmostEqual(mean, 20.0)

    def test_edge_offset_without_clock(self):
        with self.assertRaises(ValueError):
            edge_offset([0.0], [], 40.0)
        with self.assertRaises(ValueError):
            edge_offset([0.0], [50.0], 40.0)


class Tables(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = pathlib.Path(folder) / "wave.txt"
        path.write_text(text)
        return path

    def test_two_columns(self):
        columns = read_table(self.write("0 1 0 2\n1e-12 3 1e-12 4\n"), 2)
        self.assertEqual(columns, [[0.0, 1e-12], [1.0, 3.0], [2.0, 4.0]])

    def test_missing_file(self):
        with self.assertRaises(FileNotFoundError):
            read_table(pathlib.Path(tempfile.mkdtemp()) / "none.txt", 2)

    def test_short_line(self):
        with self.assertRaises(ValueError):
            read_table(self.write("0 1 0 2\n1e-12 3 1e-12\n"), 2)

    def test_garbled_number(self):
        with self.assertRaises(ValueError):
            read_table(self.write("0 1 0 2\n1e-12 3 1e-12 nan?\n"), 2)

    def test_time_backwards(self):
        with self.assertRaises(ValueError):
            read_table(self.write("1e-12 1 1e-12 2\n0 3 0 4\n"), 2)


if __name__ == "__main__":
    unittest.main()


class Bench(unittest.TestCase):
    """The sampling of driver.py on a made-up line whose delay and levels are known."""

    def line(self, symbols, delay, scale=0.0833):
        import driver
        step = 1e-12
        times = [index * step for index in range(int((len(symbols) + 2) * driver.UI / step))]
        diff = []
        for time in times:
            k = min(max(int((time - driver.EDGE - delay) // driver.UI), 0), len(symbols) - 1)
            diff.append(symbols[k] * scale)
        return {"time": times, "outp": [0.6 + value / 2 for value in diff], "outn": [0.6 - value / 2 for value in diff]}

    def test_delay_longer_than_a_symbol(self):
        import driver
        symbols = driver.deemphasis_pattern()
        self.assertAlmostEqual(driver.timing(self.line(symbols, 47e-12), symbols) * 1e12, 47.0, delta=1.0)
        self.assertAlmostEqual(driver.timing(self.line(symbols, 12e-12), symbols) * 1e12, 12.0, delta=1.0)

    def test_levels_at_the_centres(self):
        import driver
        symbols = driver.levels_pattern()
        waves = self.line(symbols, 30e-12)
        values = driver.centres(waves, symbols, driver.timing(waves, symbols))
        self.assertTrue(all(abs(value - symbol * 0.0833) < 1e-9 for value, symbol in zip(values, symbols)))

    def test_no_transition(self):
        import driver
        symbols = [3] * 40
        with self.assertRaises(ValueError):
            driver.timing(self.line(symbols, 30e-12), symbols)

    def test_runs(self):
        import driver
        symbols = [1] * driver.WARMUP + [3] * 9 + [-3] * 3 + [-1] * 8
        self.assertEqual(list(driver.runs(symbols)), [(3, driver.WARMUP, driver.WARMUP + 9),
                                                      (-1, driver.WARMUP + 12, driver.WARMUP + 20)])

    def test_time_average(self):
        import driver
        waves = {"time": [0.0, 1.0, 2.0, 4.0], "i": [0.0, 2.0, 2.0, 6.0]}
        self.assertAlmostEqual(driver.mean_over(waves, "i", 0.0, 4.0), (1.0 + 2.0 + 8.0) / 4)
        self.assertAlmostEqual(driver.mean_over(waves, "i", 1.0, 2.0), 2.0)
