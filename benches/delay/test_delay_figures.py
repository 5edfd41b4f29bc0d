#!/usr/bin/env python3
import io
import pathlib
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import delay_figures  # noqa: E402

SUPPLY = 0.7
STEP = 1e-12
EDGE = 8e-12
PAD_PERIOD = 80e-12
PERIOD = 160e-12


def square(time, rises, falls, low, high):
    """Trapezoid wave through the given 50 percent crossings."""
    points = [(time[0], low)]
    for rise, fall in zip(rises, falls):
        points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high), (fall - EDGE / 2, high), (fall + EDGE / 2, low)]
    points.append((time[-1], low))
    points = sorted(point for point in points if time[0] <= point[0] <= time[-1])
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def synthetic(delay_of_code, start=0, codes=128, warmup=1.2e-9, window=480e-12,
              quad=(0.0, 0.0, 0.0, 0.0), sclk_high=70e-12, fall_shift=0.0, div_delay=50e-12, sclk_quad=(0.0, 0.0, 0.0, 0.0)):
    """Waves of a known clock path: pad 12.5 GHz, ph0 launched 90 ps after a pad edge."""
    stop = warmup + codes * window
    time = np.arange(0.0, stop + STEP / 2, STEP)
    waves = {"time": time}

    # clock chain up to the spine
    pad_rise = np.arange(5e-12, stop, PAD_PERIOD)
    waves["pad"] = square(time, pad_rise, pad_rise + PAD_PERIOD / 2, -0.06, 0.06)
    waves["clkp"] = SUPPLY - 0.08 + waves["pad"] / 2
    waves["clkn"] = SUPPLY - 0.08 - waves["pad"] / 2
    waves["buf"] = square(time, pad_rise + 20e-12, pad_rise + 60e-12, -0.3, 0.3)
    div_rise = pad_rise[::2] + div_delay
    waves["div"] = square(time, div_rise, div_rise + PAD_PERIOD, -0.3, 0.3)
    ph0 = div_rise + 40e-12
    for k in range(4):
        rise = ph0 + k * 40e-12 + quad[k] * 1e-12
        waves[f"ph{k}"] = square(time, rise, rise + PERIOD / 2, 0.0, SUPPLY)

    # code of each launch, from the window in which it enters the line
    def code_at(moment):
        index = np.floor((moment - warmup) / window).astype(int)
        return (start + np.clip(index, 0, codes - 1)) % 128

    launch_code = code_at(ph0)
    total = np.array([delay_of_code(code) for code in launch_code]) * 1e-12
    for number, name in enumerate(delay_figures.NODES):
        share = (2 * number + 2) / 14
        rise = ph0 + share * total
        waves[name] = square(time, rise, rise + PERIOD / 2, 0.0, SUPPLY)
    sclk0 = ph0 + total
    for k in range(4):
        rise = sclk0 + k * 40e-12 + sclk_quad[k] * 1e-12
        fall = rise + sclk_high + fall_shift * launch_code * 1e-12
        waves[f"sclk{k}"] = square(time, rise, fall, 0.0, SUPPLY)

    # code pins, one step per window after the warm-up
    for bit in range(7):
        levels = [((code_at(np.array(t)) >> bit) & 1) * SUPPLY for t in time[::40]]
        waves[f"dly{bit}"] = np.interp(time, time[::40], levels)
    waves["iclk"] = np.full_like(time, 5e-3)
    waves["ilane"] = np.full_like(time, 0.6e-3)
    return waves


def write_run(folder, waves, log="supply_v = 0.7\nrfactor = 1\n", drop=None, garble=False):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = ["time"] + [name for name in delay_figures.COLUMNS if name != drop]
    table = np.column_stack([waves[name] for name in names])
    with open(folder / "delay_waves.txt", "w") as handle:
        handle.write(" ".join(name if name in ("time", "pad", "buf", "div", "iclk", "ilane") else f"v({name})" for name in names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    if garble:
        lines = (folder / "delay_waves.txt").read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        (folder / "delay_waves.txt").write_text("\n".join(lines) + "\n")
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def run(*folders, partial=False):
    out, err = io.StringIO(), io.StringIO()
    args = [str(folder) for folder in folders] + (["--partial"] if partial else [])
    with redirect_stdout(out), redirect_stderr(err):
        status = delay_figures.main(args)
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, err.getvalue()


def linear(code):
    return 120.0 + 0.9 * code


def with_step(at, size):
    return lambda code: linear(code) + (size - 0.9 if code > at else 0.0)


class KnownAnswers(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.base = pathlib.Path(cls.folder.name)
        cls.status, cls.figures, cls.error = run(write_run(cls.base / "linear", synthetic(linear)))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_linear_line(self):
        self.assertEqual(self.status, 0, self.error)
        self.assertAlmostEqual(self.figures["t_clk0_ps"], 120.0 + 90.0, delta=0.05)
        self.assertAlmostEqual(self.figures["range_ps"], 0.9 * 127, delta=0.05)
        self.assertAlmostEqual(self.figures["mean_step_ps"], 0.9, delta=0.001)
        self.assertAlmostEqual(self.figures["step_ps"], 0.9, delta=0.02)
        self.assertAlmostEqual(self.figures["min_step_ps"], 0.9, delta=0.02)
        self.assertEqual(self.figures["steps_measured"], 127)

    def test_spine_figures(self):
        self.assertAlmostEqual(self.figures["clk_div_in_mvppd"], 600.0, delta=1.0)
        self.assertLess(self.figures["quad_error_ps"], 0.02)
        self.assertLess(self.figures["sclk_quad_error_ps"], 0.02)
        self.assertAlmostEqual(self.figures["i_term_ma"], 2 * 0.08 / 50 * 1e3, delta=0.01)
        self.assertAlmostEqual(self.figures["i_shared_ma"], 5.0 - 3.2, delta=0.01)
        self.assertAlmostEqual(self.figures["i_lane_ma"], 0.6, delta=0.01)
        self.assertAlmostEqual(self.figures["lane_power_mw"], 0.7 * 0.6, delta=0.01)

    def test_largest_step_either_order(self):
        early = run(write_run(self.base / "early", synthetic(with_step(20, 2.4))))[1]
        late = run(write_run(self.base / "late", synthetic(with_step(110, 2.4))))[1]
        for figures in (early, late):
            self.assertAlmostEqual(figures["step_ps"], 2.4, delta=0.02)
            self.assertAlmostEqual(figures["range_ps"], 0.9 * 126 + 2.4, delta=0.05)

    def test_backward_step(self):
        figures = run(write_run(self.base / "back", synthetic(with_step(64, -1.5))))[1]
        self.assertAlmostEqual(figures["step_ps"], 1.5, delta=0.02)
        self.assertAlmostEqual(figures["min_step_ps"], -1.5, delta=0.02)

    def test_quadrature_either_phase_and_sign(self):
        one = run(write_run(self.base / "q1", synthetic(linear, codes=4, start=0, quad=(0, 1.5, 0, -0.5))), partial=True)
        two = run(write_run(self.base / "q2", synthetic(linear, codes=4, start=0, quad=(0, 0.5, 0, -1.5))), partial=True)
        for status, figures, error in (one, two):
            self.assertEqual(status, 0, error)
            self.assertAlmostEqual(figures["quad_error_ps"], 1.5, delta=0.02)

    def test_quadrature_closing_gap(self):
        status, figures, error = run(write_run(self.base / "q3", synthetic(linear, codes=4, quad=(0, 0.6, 1.2, 1.8))), partial=True)
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["quad_error_ps"], 1.8, delta=0.02)

    def test_slicer_clock_quadrature_either_order(self):
        for name, quad in (("s1", (0, 0.8, -0.4, 0)), ("s2", (0, -0.4, 0.8, 0))):
            status, figures, error = run(write_run(self.base / name, synthetic(linear, codes=4, sclk_quad=quad)), partial=True)
            self.assertEqual(status, 0, error)
            self.assertAlmostEqual(figures["sclk_quad_error_ps"], 1.2, delta=0.02)

    def test_falling_edges_ignored(self):
        status, figures, error = run(write_run(self.base / "fall", synthetic(linear, fall_shift=0.3)))
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["range_ps"], 0.9 * 127, delta=0.05)

    def test_line_longer_than_a_period(self):
        status, figures, error = run(write_run(self.base / "long", synthetic(lambda code: 150.0 + 1.2 * code, window=560e-12)))
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["t_clk0_ps"], 150.0 + 90.0, delta=0.05)
        self.assertAlmostEqual(figures["range_ps"], 1.2 * 127, delta=0.05)

    def test_divider_ahead_of_its_clock(self):
        waves = synthetic(linear, codes=4, div_delay=17e-12)
        status, figures, error = run(write_run(self.base / "ahead", waves), partial=True)
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["t_clk0_ps"], 120.0 + 57.0, delta=0.05)

    def test_two_runs_joined(self):
        low = write_run(self.base / "low", synthetic(linear, start=0, codes=64))
        high = write_run(self.base / "high", synthetic(linear, start=64, codes=64))
        status, figures, error = run(low, high)
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["range_ps"], 0.9 * 127, delta=0.05)
        self.assertEqual(figures["steps_measured"], 127)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.base = pathlib.Path(self.folder.name)
        self.waves = synthetic(linear, codes=4)

    def tearDown(self):
        self.folder.cleanup()

    def test_clean_short_run_passes(self):
        status, figures, error = run(write_run(self.base / "clean", self.waves), partial=True)
        self.assertEqual(status, 0, error)
        self.assertEqual(figures["steps_measured"], 3)

    def test_missing_folder(self):
        self.assertEqual(run(self.base / "none")[0], 1)

    def test_missing_column(self):
        self.assertEqual(run(write_run(self.base / "a", self.waves, drop="sclk0"), partial=True)[0], 1)

    def test_garbled_line(self):
        self.assertEqual(run(write_run(self.base / "b", self.waves, garble=True), partial=True)[0], 1)

    def test_missing_log(self):
        self.assertEqual(run(write_run(self.base / "c", self.waves, log=None), partial=True)[0], 1)

    def test_log_without_supply(self):
        self.assertEqual(run(write_run(self.base / "d", self.waves, log="rfactor = 1\n"), partial=True)[0], 1)

    def test_slicer_clock_missing(self):
        self.waves["sclk2"] = np.zeros_like(self.waves["time"])
        status, _, error = run(write_run(self.base / "g", self.waves), partial=True)
        self.assertEqual(status, 1)
        self.assertIn("four slicer clocks", error)

    def test_spine_phase_missing(self):
        self.waves["ph3"] = np.zeros_like(self.waves["time"])
        status, _, error = run(write_run(self.base / "h", self.waves), partial=True)
        self.assertEqual(status, 1)
        self.assertIn("four spine phases", error)

    def test_codes_left_out(self):
        self.assertEqual(run(write_run(self.base / "e", self.waves))[0], 1)

    def test_window_too_short(self):
        waves = synthetic(lambda code: 380.0, codes=4, window=320e-12)
        status, _, error = run(write_run(self.base / "f", waves), partial=True)
        self.assertEqual(status, 1)
        self.assertIn("lengthen the window", error)


if __name__ == "__main__":
    unittest.main()
