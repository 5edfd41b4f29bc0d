import unittest

import numpy

import trim_rule
import zero_trim

MV = 1e-3


def fixed_starts(loops):
    return numpy.zeros((loops, trim_rule.MEASUREMENTS), dtype=int)


class TrimTest(unittest.TestCase):
    def test_zero_input_stops_at_first_code_past_zero(self):
        final, failed = trim_rule.trim(numpy.zeros(8), [-10 * MV], fixed_starts(1), 4 * MV)
        self.assertAlmostEqual(final[0] / MV, 2.0)
        self.assertFalse(failed[0])

    def test_zero_input_from_a_positive_offset(self):
        final, _ = trim_rule.trim(numpy.zeros(8), [10 * MV], fixed_starts(1), 4 * MV)
        self.assertAlmostEqual(final[0] / MV, -2.0)

    def test_step_of_twice_the_size(self):
        final, _ = trim_rule.trim(numpy.zeros(8), [-10 * MV], fixed_starts(1), 8 * MV)
        self.assertAlmostEqual(final[0] / MV, 6.0)

    def test_constant_input_is_trimmed_into_the_threshold(self):
        final, _ = trim_rule.trim(numpy.full(8, 20 * MV), [0.0], fixed_starts(1), 3 * MV)
        self.assertAlmostEqual(final[0] / MV, 21.0)
        final, _ = trim_rule.trim(numpy.full(8, -20 * MV), [0.0], fixed_starts(1), 3 * MV)
        self.assertAlmostEqual(final[0] / MV, -21.0)

    def test_majority_of_the_phase_samples(self):
        # 17 of the phase's 32 samples at +50 mV: the decision stays above until the threshold passes them
        period = numpy.full(128, -50 * MV)
        period[0:4 * 17:4] = 50 * MV
        final, _ = trim_rule.trim(period, [0.0], fixed_starts(1), 3 * MV)
        self.assertAlmostEqual(final[0] / MV, 51.0)
        period[0:4 * 16:4] = 50 * MV
        period[4 * 16:128:4] = -50 * MV
        final, _ = trim_rule.trim(period, [0.0], fixed_starts(1), 3 * MV)
        self.assertAlmostEqual(final[0] / MV, -51.0)

    def test_loop_at_the_end_of_its_range_fails(self):
        final, failed = trim_rule.trim(numpy.zeros(8), [100 * MV, 0.0], fixed_starts(2), 3 * MV)
        self.assertEqual(list(failed), [True, False])
        self.assertAlmostEqual(final[0] / MV, 4.0)

    def test_samples_every_fourth_symbol_around_the_period(self):
        samples = trim_rule.phase_samples(numpy.arange(127.0), [125])
        self.assertEqual(list(samples[0][:3]), [125.0, 2.0, 6.0])
        self.assertEqual(len(samples[0]), 32)


class WorstTest(unittest.TestCase):
    def test_worst_instant_in_both_orders(self):
        raws = [0.0]
        for columns, instant in (([5 * MV, 20 * MV], 1), ([20 * MV, 5 * MV], 0)):
            block = numpy.tile(columns, (8, 1))
            worst, where, failures, finished = trim_rule.worst_offset(block, raws, fixed_starts(1), 3 * MV)
            self.assertAlmostEqual(worst / MV, 21.0)
            self.assertAlmostEqual(finished / MV, 21.0)
            self.assertEqual(where[0], instant)
            self.assertEqual(failures, 0)

    def test_failed_loop_counts_at_the_end_of_the_range(self):
        worst, where, failures, finished = trim_rule.worst_offset(numpy.zeros((8, 1)), [100 * MV, 0.0],
                                                                  fixed_starts(2), 3 * MV)
        self.assertAlmostEqual(worst / MV, 96.0)
        self.assertAlmostEqual(finished / MV, 3.0)
        self.assertAlmostEqual(where[1] / MV, 100.0)
        self.assertEqual(failures, 1)


class InputTest(unittest.TestCase):
    def test_garbled_period_fails(self):
        period = numpy.zeros(8)
        period[3] = numpy.nan
        with self.assertRaises(trim_rule.RuleError):
            trim_rule.trim(period, [0.0], fixed_starts(1), 3 * MV)

    def test_missing_input_fails(self):
        with self.assertRaises(trim_rule.RuleError):
            trim_rule.worst_offset(numpy.zeros((8, 0)), [0.0], fixed_starts(1), 3 * MV)
        with self.assertRaises(trim_rule.RuleError):
            trim_rule.trim([], [0.0], fixed_starts(1), 3 * MV)

    def test_too_few_measurements_fail(self):
        with self.assertRaises(trim_rule.RuleError):
            trim_rule.trim(numpy.zeros(8), [0.0], numpy.zeros((1, 5), dtype=int), 3 * MV)


class PeriodTest(unittest.TestCase):
    def test_columns_of_the_last_period(self):
        ui = zero_trim.UI
        stop = 200 * ui
        time = numpy.linspace(0.0, stop, 200001)
        # a ramp of 1 V per UI, so a sample's value names its time
        columns = zero_trim.period_columns(time, time / ui, stop)
        first = stop / ui - zero_trim.PRBS_PERIOD
        self.assertEqual(columns.shape, (zero_trim.PRBS_PERIOD, round(ui / zero_trim.INSTANT_STEP)))
        self.assertAlmostEqual(columns[0, 0], first, places=3)
        self.assertAlmostEqual(columns[1, 10], first + 1.25, places=3)

    def test_waves_short_of_the_period_fail(self):
        ui = zero_trim.UI
        time = numpy.linspace(0.0, 100 * ui, 1001)
        with self.assertRaises(zero_trim.BenchError):
            zero_trim.period_columns(time, numpy.zeros_like(time), 200 * ui)

    def test_corner_without_codes_fails(self):
        with self.assertRaises(zero_trim.BenchError):
            zero_trim.taps_for("nokit", None)
        self.assertEqual(zero_trim.taps_for("ss_hot", None), (10, 1))


if __name__ == "__main__":
    unittest.main()
