#!/usr/bin/env python3
import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import divider_figures as measure  # noqa: E402

STEP = 0.25e-12
CLOCK_PERIOD = 80e-12
SUPPLY = 0.7


def clock(time, period=CLOCK_PERIOD, amplitude=0.06, delay=0.0):
    return amplitude * np.sin(2 * np.pi * (time - delay) / period)


def square(time, period, delay, low=0.0, high=SUPPLY, edge=6e-12):
    """Trapezoid with rising 50 percent crossings at delay + k * period, high for half a period."""
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


class RisingEdges(unittest.TestCase):
    def test_sine_crossings_known(self):
        time = np.arange(0, 400e-12, STEP)
        edges = measure.rising_edges(time, clock(time, delay=10e-12), 0.0, 0.01)
        # the wave starts below the band, so its first crossing at 10 ps counts
        np.testing.assert_allclose(edges, [10e-12, 90e-12, 170e-12, 250e-12, 330e-12], atol=0.05e-12)

    def test_falling_edges_are_not_rising(self):
        time = np.arange(0, 400e-12, STEP)
        edges = measure.rising_edges(time, -clock(time, delay=10e-12), 0.0, 0.01)
        np.testing.assert_allclose(edges, [50e-12, 130e-12, 210e-12, 290e-12, 370e-12], atol=0.05e-12)

    def test_ripple_inside_hysteresis_is_ignored(self):
        time = np.arange(0, 400e-12, STEP)
        ripple = 0.005 * np.sin(2 * np.pi * time / 7e-12)
        self.assertEqual(len(measure.rising_edges(time, ripple, 0.0, 0.01)), 0)

    def test_hysteresis_must_be_positive(self):
        time = np.arange(0, 100e-12, STEP)
        with self.assertRaises(measure.MeasureError):
            measure.rising_edges(time, clock(time), 0.0, 0.0)


class Transitions(unittest.TestCase):
    def test_counts_both_directions(self):
        time = np.arange(0, 1e-9, STEP)
        wave = clock(time, period=200e-12, amplitude=0.3)
        # starts high at 10 ps: falls at 100, 300, 500, 700 and 900 ps, rises at 200, 400, 600 and 800 ps
        self.assertEqual(measure.transitions(time, wave, 0.0, 0.07, 10e-12, 990e-12), 9)

    def test_still_output_has_none(self):
        time = np.arange(0, 1e-9, STEP)
        wave = 0.35 + 0.02 * np.sin(2 * np.pi * time / 30e-12)
        self.assertEqual(measure.transitions(time, wave, 0.0, 0.07, 0, 1e-9), 0)

    def test_empty_window_fails(self):
        time = np.arange(0, 1e-9, STEP)
        with self.assertRaises(measure.MeasureError):
            measure.transitions(time, clock(time), 0.0, 0.01, 2e-9, 3e-9)


class DividesByTwo(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0, 1.6e-9, STEP)
        self.clock = clock(self.time)

    def differential(self, period, delay):
        wave = square(self.time, period, delay)
        return wave - (SUPPLY - wave)

    def check(self, outputs):
        return measure.divides_by_two(self.time, self.clock, outputs, 0.2e-9, 1.6e-9, 0.015, 0.07)

    def test_half_rate_divides(self):
        self.assertEqual(self.check([self.differential(160e-12, 30e-12), self.differential(160e-12, 70e-12)]), 1)

    def test_output_edges_on_clock_edges_divide(self):
        # a divider whose delay is exactly one clock period puts every output edge on a clock edge
        self.assertEqual(self.check([self.differential(160e-12, 80e-12), self.differential(160e-12, 160e-12)]), 1)

    def test_clock_rate_output_fails(self):
        self.assertEqual(self.check([self.differential(80e-12, 30e-12)]), 0)

    def test_quarter_rate_output_fails(self):
        self.assertEqual(self.check([self.differential(320e-12, 30e-12)]), 0)

    def test_still_output_fails(self):
        self.assertEqual(self.check([np.full_like(self.time, SUPPLY)]), 0)

    def test_one_bad_output_fails_in_either_place(self):
        good, bad = self.differential(160e-12, 30e-12), self.differential(80e-12, 30e-12)
        self.assertEqual(self.check([good, bad]), 0)
        self.assertEqual(self.check([bad, good]), 0)

    def test_one_missed_period_fails(self):
        wave = self.differential(160e-12, 30e-12)
        # hold the output high across one rising edge, so one output period spans four clock edges
        hold = (self.time > 0.75e-9) & (self.time < 0.95e-9)
        wave[hold] = SUPPLY
        self.assertEqual(self.check([wave]), 0)

    def test_extra_edge_fails(self):
        wave = self.differential(160e-12, 30e-12)
        # a short glitch low and high again inside one high half-period
        glitch = (self.time > 0.86e-9) & (self.time < 0.87e-9)
        wave[glitch] = -SUPPLY
        self.assertEqual(self.check([wave]), 0)

    def test_still_clock_fails(self):
        outputs = [self.differential(160e-12, 30e-12)]
        self.assertEqual(measure.divides_by_two(self.time, np.zeros_like(self.time), outputs, 0.2e-9, 1.6e-9, 0.015, 0.07), 0)

    def test_too_few_periods_fail(self):
        wave = self.differential(160e-12, 30e-12)
        self.assertEqual(measure.divides_by_two(self.time, self.clock, [wave], 1.2e-9, 1.6e-9, 0.015, 0.07), 0)


class Quadrature(unittest.TestCase):
    PERIOD = 160e-12

    def phases(self, offsets, late_cycle=None, late=0.0):
        time = np.arange(0, 1.2e-9, STEP)
        waves = [square(time, self.PERIOD, 20e-12 + offset) for offset in offsets]
        if late_cycle is not None:
            # one cycle of ph2 comes late
            start = 20e-12 + offsets[2] + late_cycle * self.PERIOD
            window = (time > start - 30e-12) & (time < start + 60e-12)
            waves[2][window] = square(time[window], self.PERIOD, 20e-12 + offsets[2] + late)
        return time, waves

    def error(self, time, waves):
        return measure.quadrature_error(time, waves, SUPPLY / 2, 0.1e-9, 1.2e-9, self.PERIOD)

    def test_exact_quadrature_is_zero(self):
        time, waves = self.phases([0, 40e-12, 80e-12, 120e-12])
        self.assertAlmostEqual(self.error(time, waves) * 1e12, 0.0, delta=0.02)

    def test_one_late_phase_known_answer(self):
        # ph1 4 ps late: errors 0, 4, 0, 0 less their mean of 1 leave 3 ps
        time, waves = self.phases([0, 44e-12, 80e-12, 120e-12])
        self.assertAlmostEqual(self.error(time, waves) * 1e12, 3.0, delta=0.05)

    def test_early_phase_gives_the_same_size(self):
        time, waves = self.phases([0, 36e-12, 80e-12, 120e-12])
        self.assertAlmostEqual(self.error(time, waves) * 1e12, 3.0, delta=0.05)

    def test_swapped_phases_are_far_off(self):
        # errors 0, 80, 0, -80 with a mean of 0
        time, waves = self.phases([0, 120e-12, 80e-12, 40e-12])
        self.assertAlmostEqual(self.error(time, waves) * 1e12, 80.0, delta=0.1)

    def test_half_spacing_is_caught(self):
        # phases 20 ps apart, as a divider at twice the rate would leave them
        time, waves = self.phases([0, 20e-12, 40e-12, 60e-12])
        self.assertAlmostEqual(self.error(time, waves) * 1e12, 30.0, delta=0.1)

    def test_worst_cycle_wins_in_either_order(self):
        # the late cycle has errors 0, 1, 6, 0 less their mean of 1.75; the others leave 0.75
        time, first = self.phases([0, 41e-12, 80e-12, 120e-12], late_cycle=5, late=6e-12)
        self.assertAlmostEqual(self.error(time, first) * 1e12, 4.25, delta=0.05)
        time, second = self.phases([0, 41e-12, 80e-12, 120e-12], late_cycle=1, late=6e-12)
        self.assertAlmostEqual(self.error(time, second) * 1e12, 4.25, delta=0.05)

    def test_missing_phase_fails(self):
        time, waves = self.phases([0, 40e-12, 80e-12, 120e-12])
        waves[3] = np.zeros_like(time)
        with self.assertRaises(measure.MeasureError):
            self.error(time, waves)

    def test_three_phases_fail(self):
        time, waves = self.phases([0, 40e-12, 80e-12, 120e-12])
        with self.assertRaises(measure.MeasureError):
            self.error(time, waves[:3])


def trapezoid(time, period, rise, fall, delay=20e-12, low=0.0, high=SUPPLY):
    """Linear rise from delay and linear fall from delay + period / 2, each over its own time."""
    phase = np.mod(time - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return low + (high - low) * (up - down)


class SlowestEdge(unittest.TestCase):
    PERIOD = 160e-12

    def edge(self, wave, time):
        return measure.slowest_edge(time, wave, 0.2 * SUPPLY, 0.8 * SUPPLY, 0.1e-9, 1.1e-9)

    def test_known_rise(self):
        # 20 to 80 percent of a 50 ps linear rise takes 30 ps
        time = np.arange(0, 1.2e-9, STEP)
        self.assertAlmostEqual(self.edge(trapezoid(time, self.PERIOD, 50e-12, 20e-12), time) * 1e12, 30.0, delta=0.1)

    def test_slow_fall_wins_in_either_order(self):
        time = np.arange(0, 1.2e-9, STEP)
        self.assertAlmostEqual(self.edge(trapezoid(time, self.PERIOD, 20e-12, 50e-12), time) * 1e12, 30.0, delta=0.1)
        self.assertAlmostEqual(self.edge(trapezoid(time, self.PERIOD, 50e-12, 20e-12), time) * 1e12, 30.0, delta=0.1)

    def test_one_slow_cycle_wins(self):
        time = np.arange(0, 1.2e-9, STEP)
        wave = trapezoid(time, self.PERIOD, 20e-12, 20e-12)
        cycle = (time >= 500e-12) & (time < 660e-12)
        wave[cycle] = trapezoid(time[cycle], self.PERIOD, 40e-12, 20e-12)
        self.assertAlmostEqual(self.edge(wave, time) * 1e12, 24.0, delta=0.1)

    def test_short_swing_fails(self):
        # the far end of a slow spine swinging from 0.3 to 0.7 of the supply never falls to 0.2
        time = np.arange(0, 1.2e-9, STEP)
        wave = trapezoid(time, self.PERIOD, 20e-12, 20e-12, low=0.3 * SUPPLY, high=0.7 * SUPPLY)
        with self.assertRaises(measure.MeasureError):
            self.edge(wave, time)

    def test_still_wave_fails(self):
        time = np.arange(0, 1.2e-9, STEP)
        with self.assertRaises(measure.MeasureError):
            self.edge(np.full_like(time, SUPPLY), time)

    def test_levels_out_of_order_fail(self):
        time = np.arange(0, 1.2e-9, STEP)
        with self.assertRaises(measure.MeasureError):
            measure.slowest_edge(time, trapezoid(time, self.PERIOD, 20e-12, 20e-12), 0.8 * SUPPLY, 0.2 * SUPPLY, 0.1e-9, 1.1e-9)


class WorstSeed(unittest.TestCase):
    def test_largest_error_in_either_order(self):
        self.assertEqual(measure.worst_seed({11: 0.56, 1: 1.06, 2: 0.88}), (1, 1.06))
        self.assertEqual(measure.worst_seed({2: 0.88, 1: 1.06, 11: 0.56}), (1, 1.06))
        self.assertEqual(measure.worst_seed({11: 1.06, 1: 0.56}), (11, 1.06))

    def test_tie_goes_to_the_first_seed(self):
        self.assertEqual(measure.worst_seed({11: 0.9, 3: 0.9}), (11, 0.9))

    def test_no_seed_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst_seed({})

    def test_garbled_error_fails(self):
        for value in (float("nan"), float("inf"), -0.5):
            with self.assertRaises(measure.MeasureError):
                measure.worst_seed({11: 0.5, 1: value})


class Levels(unittest.TestCase):
    def test_peak_to_peak_and_average(self):
        time = np.arange(0, 1e-9, STEP)
        wave = 0.4 + 0.25 * np.sin(2 * np.pi * time / 80e-12)
        self.assertAlmostEqual(measure.peak_to_peak(time, wave, 0, 1e-9), 0.5, delta=1e-4)
        self.assertAlmostEqual(measure.average(time, wave, 0, 0.96e-9), 0.4, delta=1e-3)

    def test_average_of_a_step_in_either_order(self):
        time = np.arange(0, 1e-9 + STEP / 2, STEP)
        rising = np.where(time < 0.25e-9, 0.0, 1.0)
        self.assertAlmostEqual(measure.average(time, rising, 0, 1e-9), 0.75, delta=1e-3)
        self.assertAlmostEqual(measure.average(time, 1.0 - rising, 0, 1e-9), 0.25, delta=1e-3)


class Window(unittest.TestCase):
    TRIED = [3e9, 5e9, 8e9, 10e9, 12.5e9, 15e9, 18e9, 22e9, 26e9, 30e9]

    def divided(self, passing):
        return {frequency: int(frequency in passing) for frequency in self.TRIED}

    def test_unbroken_run(self):
        passing = [8e9, 10e9, 12.5e9, 15e9, 18e9, 22e9]
        self.assertEqual(measure.window(self.divided(passing), 12.5e9), (8e9, 22e9))

    def test_run_ends_at_the_first_gap(self):
        passing = [3e9, 8e9, 10e9, 12.5e9, 15e9, 22e9, 26e9]
        self.assertEqual(measure.window(self.divided(passing), 12.5e9), (8e9, 15e9))

    def test_order_of_the_runs_does_not_matter(self):
        passing = [10e9, 12.5e9, 15e9, 18e9]
        forward = self.divided(passing)
        backward = dict(reversed(list(forward.items())))
        self.assertEqual(measure.window(forward, 12.5e9), (10e9, 18e9))
        self.assertEqual(measure.window(backward, 12.5e9), (10e9, 18e9))

    def test_failing_centre_has_no_window(self):
        passing = [3e9, 5e9, 8e9, 10e9, 15e9]
        self.assertEqual(measure.window(self.divided(passing), 12.5e9), (12.5e9, 12.5e9))

    def test_missing_centre_fails(self):
        divided = self.divided(self.TRIED)
        del divided[12.5e9]
        with self.assertRaises(measure.MeasureError):
            measure.window(divided, 12.5e9)

    def test_garbled_figure_fails(self):
        divided = self.divided(self.TRIED)
        divided[15e9] = 0.5
        with self.assertRaises(measure.MeasureError):
            measure.window(divided, 12.5e9)


if __name__ == "__main__":
    unittest.main()
