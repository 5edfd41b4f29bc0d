import math
import os
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "common"))

import driver  # noqa: E402
from measure_driver import (common_mode_error, crossings, current_ratio, deemphasis_db, deemphasis_range,  # noqa: E402
                            edge_offset, largest_step, level_ratio, sample, settling_time, window_means)
from ngspice_table import TableError, read_table  # noqa: E402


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

    def test_range_from_zero_db(self):
        # code 0 at -1 dB of the line's own ISI adds nothing: the range is the full code's figure, 7.85 dB
        codes = list(range(16))
        curve = [-1.0 + 0.59 * code for code in codes]
        self.assertAlmostEqual(deemphasis_range(curve, codes, 15), 7.85)

    def test_range_of_a_known_peak(self):
        # a first symbol twice the steady level is 6.02 dB, never 3.01 (10 log10) or 12.04 (20 log10 of the square)
        codes = [0, 15]
        curve = [0.0, deemphasis_db(0.2, 0.1)]
        self.assertAlmostEqual(deemphasis_range(curve, codes, 15), 6.0206, places=4)

    def test_range_keeps_its_sign(self):
        # taps that add to the tail instead of cancelling it give a negative range, not its magnitude
        codes = list(range(16))
        curve = [-0.4 * code for code in codes]
        self.assertAlmostEqual(deemphasis_range(curve, codes, 15), -6.0)

    def test_range_in_code_order(self):
        codes = [15, 14, 0]
        self.assertAlmostEqual(deemphasis_range([7.5, 7.0, 0.2], codes, 15), 7.5)
        self.assertAlmostEqual(deemphasis_range([0.2, 7.0, 7.5], [0, 14, 15], 15), 7.5)

    def test_range_without_the_full_code(self):
        with self.assertRaises(ValueError):
            deemphasis_range([0.0, 0.5], [0, 1], 15)
        with self.assertRaises(ValueError):
            deemphasis_range([0.0], [0, 15], 15)

    def test_largest_step_in_both_orders(self):
        self.assertAlmostEqual(largest_step([0.0, 0.5, 0.6, 1.3]), 0.7)
        self.assertAlmostEqual(largest_step([1.3, 0.6, 0.5, 0.0]), 0.7)
        self.assertAlmostEqual(largest_step([0.0, 0.7, 0.8, 0.9]), 0.7)

    def test_largest_step_needs_two(self):
        with self.assertRaises(ValueError):
            largest_step([1.0])


class Currents(unittest.TestCase):
    def test_known_ratio(self):
        self.assertAlmostEqual(current_ratio(10.62e-3, 12.02e-3), 0.88353, places=5)
        self.assertAlmostEqual(current_ratio(-6e-3, -12e-3), 0.5)

    def test_order_matters(self):
        self.assertAlmostEqual(current_ratio(12e-3, 6e-3), 2.0)
        self.assertAlmostEqual(current_ratio(6e-3, 12e-3), 0.5)

    def test_sign_mismatch(self):
        with self.assertRaises(ValueError):
            current_ratio(6e-3, -12e-3)
        with self.assertRaises(ValueError):
            current_ratio(6e-3, 0.0)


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


class Settling(unittest.TestCase):
    def test_window_means_of_a_ramp(self):
        times = [0.0, 10.0, 20.0, 30.0, 40.0]
        self.assertEqual(window_means(times, times, 0.0, 10.0, 4), [5.0, 15.0, 25.0, 35.0])
        self.assertEqual(window_means(times, [2.0] * 5, 5.0, 10.0, 3), [2.0, 2.0, 2.0])

    def test_window_means_outside(self):
        with self.assertRaises(ValueError):
            window_means([0.0, 10.0], [0.0, 1.0], 0.0, 10.0, 2)

    def test_settles_in_the_third_window(self):
        # 0, 0.5, 0.97 then 1.0: the second window is the last one off by more than 2 percent
        self.assertEqual(settling_time([0.0, 0.5, 0.99, 1.0, 1.0], 0.0, 40.0, 1.0, 0.02), 80.0)
        self.assertEqual(settling_time([0.0, 0.5, 0.97, 1.0, 1.0], 0.0, 40.0, 1.0, 0.02), 120.0)

    def test_settling_of_a_negative_level(self):
        self.assertEqual(settling_time([0.0, -0.5, -1.0, -1.0], 100.0, 40.0, -1.0, 0.02), 180.0)

    def test_late_excursion_counts(self):
        # a dip after the first arrival is still unsettled, in either order of the excursions
        self.assertEqual(settling_time([1.0, 0.9, 1.0, 1.0], 0.0, 40.0, 1.0, 0.02), 80.0)
        self.assertEqual(settling_time([0.9, 1.0, 1.1, 1.0], 0.0, 40.0, 1.0, 0.02), 120.0)

    def test_never_settles(self):
        with self.assertRaises(ValueError):
            settling_time([0.0, 0.5, 0.8], 0.0, 40.0, 1.0, 0.02)
        with self.assertRaises(ValueError):
            settling_time([0.0, 0.0], 0.0, 40.0, 0.0, 0.02)

    def test_common_mode_error_sign(self):
        self.assertAlmostEqual(common_mode_error(0.60, 0.50, 0.53), 0.02)
        self.assertAlmostEqual(common_mode_error(0.50, 0.60, 0.57), -0.02)


class Tables(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = pathlib.Path(folder) / "wave.txt"
        path.write_text(text)
        return path

    def test_columns_by_name(self):
        table = read_table(self.write("time v(outp) v(outn)\n0 1 2\n1e-12 3 4\n"), ["outp", "outn"])
        self.assertEqual(table["outn"], [2.0, 4.0])

    def test_missing_file(self):
        with self.assertRaises(TableError):
            read_table(pathlib.Path(tempfile.mkdtemp()) / "none.txt", ["outp"])

    def test_short_line(self):
        with self.assertRaises(TableError):
            read_table(self.write("time outp outn\n0 1 2\n1e-12 3\n"), ["outp"])

    def test_garbled_number(self):
        with self.assertRaises(TableError):
            read_table(self.write("time outp\n0 1\n1e-12 nan?\n"), ["outp"])

    def test_missing_column(self):
        with self.assertRaises(TableError):
            read_table(self.write("time outp\n0 1\n1e-12 2\n"), ["outp", "outn"])


class Bench(unittest.TestCase):
    """The sampling of driver.py on a made-up line whose delay and levels are known."""

    def line(self, symbols, delay, main=0.0833, post1=0.0, slow=0.0):
        # slow adds a tail on the symbol after a transition only, as a line that settles late
        step = 1e-12
        times = [index * step for index in range(int((len(symbols) + 2) * driver.UI / step))]
        diff = []
        for time in times:
            k = min(max(int((time - driver.EDGE - delay) // driver.UI), 0), len(symbols) - 1)
            value = symbols[k] * main - (symbols[k - 1] if k else symbols[0]) * post1
            if k >= 2:
                value += slow * (symbols[k - 1] - symbols[k - 2])
            diff.append(value)
        return {"time": times, "outp": [0.6 + value / 2 for value in diff], "outn": [0.6 - value / 2 for value in diff]}

    def test_delay_longer_than_a_symbol(self):
        symbols = driver.levels_pattern()
        self.assertAlmostEqual(driver.timing(self.line(symbols, 47e-12), symbols, driver.SETTLE_SYMBOLS) * 1e12,
                               47.0, delta=1.0)
        self.assertAlmostEqual(driver.timing(self.line(symbols, 12e-12), symbols, driver.SETTLE_SYMBOLS) * 1e12,
                               12.0, delta=1.0)

    def test_levels_at_the_centres(self):
        symbols = driver.levels_pattern()
        waves = self.line(symbols, 30e-12)
        values = driver.centres(waves, len(symbols), driver.timing(waves, symbols, driver.SETTLE_SYMBOLS))
        self.assertTrue(all(abs(value - symbol * 0.0833) < 1e-9 for value, symbol in zip(values, symbols)))

    def test_no_transition(self):
        symbols = [3] * 40
        with self.assertRaises(ValueError):
            driver.timing(self.line(symbols, 30e-12), symbols, 0)

    def test_runs(self):
        symbols = [1] * 10 + [3] * 9 + [-3] * 3 + [-1] * 6
        self.assertEqual(list(driver.runs(symbols, 10)), [(3, 10, 19), (-1, 22, 28)])

    def test_deemphasis_of_a_known_post_cursor(self):
        # main 1 and post-1 1/3 give a first symbol of 4/3 against a steady 2/3, so 6.02 dB; the steady
        # symbols come from the end of the measured part, so a slow settling line is not taken for the steady level
        blocks = driver.sweep_blocks([0, 1])
        symbols = driver.sweep_pattern(blocks)
        waves = self.line(symbols, 30e-12, main=1.0, post1=1.0 / 3)
        values = driver.centres(waves, len(symbols), 30e-12)
        self.assertAlmostEqual(driver.deemphasis_block(values, symbols, 0), 20 * math.log10(2), places=6)
        self.assertAlmostEqual(driver.deemphasis_block(values, symbols, 1), 20 * math.log10(2), places=6)
        flat = driver.centres(self.line(symbols, 30e-12, main=1.0), len(symbols), 30e-12)
        self.assertAlmostEqual(driver.deemphasis_block(flat, symbols, 0), 0.0, places=6)

    def test_deemphasis_ignores_a_late_settling_second_symbol(self):
        blocks = driver.sweep_blocks([0, 1])
        symbols = driver.sweep_pattern(blocks)
        waves = self.line(symbols, 30e-12, main=1.0, post1=1.0 / 3, slow=0.05)
        values = driver.centres(waves, len(symbols), 30e-12)
        self.assertAlmostEqual(driver.deemphasis_block(values, symbols, 1), 20 * math.log10(2), places=6)

    def test_deemphasis_sampled_a_symbol_late_is_wrong(self):
        # a delay off by one symbol takes the last symbol of the run before as the peak
        blocks = driver.sweep_blocks([0, 1])
        symbols = driver.sweep_pattern(blocks)
        values = driver.centres(self.line(symbols, 30e-12, main=1.0, post1=1.0 / 3), len(symbols), -10e-12)
        with self.assertRaises(ValueError):
            driver.deemphasis_block(values, symbols, 0)

    def test_measured_runs_alternate_and_cover_every_driver(self):
        blocks = driver.sweep_blocks(list(range(16)))
        symbols = driver.sweep_pattern(blocks)
        self.assertEqual(len(symbols), driver.SWEEP_RUN * (len(blocks) + 1))
        drivers, signs = set(), []
        for index in range(len(blocks)):
            for start, stop in driver.measured_runs(index):
                self.assertEqual(len(set(symbols[start:stop])), 1)
                self.assertEqual(symbols[start - 1], -symbols[start])
                self.assertGreaterEqual(start - driver.block_start(index), 3)
                self.assertGreaterEqual(driver.block_start(index + 1), stop)
                drivers.add(start % 4)
                signs.append(symbols[start])
        self.assertEqual(drivers, {0, 1, 2, 3})
        self.assertTrue(all(later == -earlier for earlier, later in zip(signs, signs[1:])))

    def test_codes_change_ahead_of_their_block(self):
        points = driver.static_pwl([0, 1, 1, 0], 0.7).split()
        self.assertEqual(points[0:2], ["0.0p", "0"])
        change = driver.block_start(1) * driver.UI * 1e12
        self.assertEqual(points[2:6], [f"{change:.1f}p", "0", f"{change + 20:.1f}p", "0.7"])
        back = driver.block_start(3) * driver.UI * 1e12
        self.assertEqual(points[6:10], [f"{back:.1f}p", "0.7", f"{back + 20:.1f}p", "0"])

    def test_lowest_output_on_either_side(self):
        waves = {"time": [0.0, 1.0, 2.0, 3.0], "outp": [0.6, 0.3, 0.6, 0.2], "outn": [0.6, 0.5, 0.25, 0.6]}
        self.assertAlmostEqual(driver.lowest_output(waves, 0.0, 2.5), 0.25)
        swapped = {"time": waves["time"], "outp": waves["outn"], "outn": waves["outp"]}
        self.assertAlmostEqual(driver.lowest_output(swapped, 0.0, 2.5), 0.25)
        self.assertAlmostEqual(driver.lowest_output(waves, 0.0, 3.0), 0.2)
        with self.assertRaises(ValueError):
            driver.lowest_output(waves, 3.5, 4.0)

    def test_peak_difference_of_either_sign(self):
        waves = {"time": [0.0, 1.0, 2.0], "outp": [0.6, 0.5, 0.6], "outn": [0.6, 0.6, 0.52]}
        self.assertAlmostEqual(driver.peak_difference(waves, 0.0, 2.0), 0.1)
        swapped = {"time": waves["time"], "outp": waves["outn"], "outn": waves["outp"]}
        self.assertAlmostEqual(driver.peak_difference(swapped, 0.0, 2.0), 0.1)
        self.assertAlmostEqual(driver.peak_difference(waves, 1.5, 2.0), 0.08)

    def test_time_average(self):
        waves = {"time": [0.0, 1.0, 2.0, 4.0], "i": [0.0, 2.0, 2.0, 6.0]}
        self.assertAlmostEqual(driver.mean_over(waves, "i", 0.0, 4.0), (1.0 + 2.0 + 8.0) / 4)
        self.assertAlmostEqual(driver.mean_over(waves, "i", 1.0, 2.0), 2.0)

    def held_output(self):
        values = {"main": 0.012, "tail_b1": 0.2, "tail_b0": 0.21, "vdsat_b1": 0.13, "vdsat_b0": 0.12, "low": 0.42,
                  "high": 0.66}
        lines = ["Note: Dynamic gmin stepping completed"]
        for case, scale in (("zero", 1.0), ("full", 0.9)):
            lines += [f"{case}_{name} = {value * scale:.10e}" for name, value in values.items()]
        return "\n".join(lines) + "\n"

    def test_held_figures(self):
        found = driver.hold_figures(self.held_output())
        self.assertAlmostEqual(found["zero", "main"], 0.012)
        self.assertAlmostEqual(found["full", "main"], 0.0108)
        self.assertAlmostEqual(found["full", "tail_b0"], 0.189)

    def test_held_figure_missing(self):
        text = "\n".join(line for line in self.held_output().splitlines() if not line.startswith("full_main"))
        with self.assertRaises(ValueError):
            driver.hold_figures(text)
        with self.assertRaises(ValueError):
            driver.hold_figures("")

    def test_held_figure_garbled(self):
        with self.assertRaises(ValueError):
            driver.hold_figures(self.held_output().replace("full_main = 1.08", "full_main = x1.08"))
        with self.assertRaises(ValueError):
            driver.hold_figures(self.held_output() + "zero_main = 1.0e-02\n")

    def test_held_window_pulls_one_side(self):
        # driver 0's main at +3 and the post modules that share its window at -3 all pull outn
        text = driver.hold_deck(0.7, pathlib.Path("header.spice"), pathlib.Path("cells.spice"), 0.25)
        levels = {}
        for line in text.splitlines():
            words = line.split()
            if len(words) == 4 and words[0].startswith("v") and words[2] == "0" and "{" not in words[3]:
                levels[words[0][1:]] = float(words[3])
        self.assertEqual((levels["main_b1_0"], levels["main_b0_0"]), (0.7, 0.7))
        self.assertEqual((levels["post1_b1_3"], levels["post1_b0_3"]), (0.0, 0.0))
        self.assertEqual((levels["post2_b1_2"], levels["post2_b0_2"]), (0.0, 0.0))
        self.assertEqual((levels["ph0"], levels["phb1"], levels["ph1"], levels["phb0"]), (0.7, 0.7, 0.0, 0.0))
        self.assertIn("vhold shold 0 0.25", text)
        self.assertIn("rhold shold outn", text)

    def test_header_without_rfactor_fails(self):
        saved = os.environ.pop("SIGNOFF_RFACTOR", None)
        try:
            path = pathlib.Path(tempfile.mkdtemp()) / "header.spice"
            path.write_text(".param vdd=0.7\n")
            with self.assertRaises(driver.BenchError):
                driver.rfactor_of(path)
            path.write_text(".param vdd=0.7\n.param rfactor=0.8\n")
            self.assertEqual(driver.rfactor_of(path), 0.8)
        finally:
            if saved is not None:
                os.environ["SIGNOFF_RFACTOR"] = saved


if __name__ == "__main__":
    unittest.main()
