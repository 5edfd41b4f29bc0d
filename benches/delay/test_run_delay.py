#!/usr/bin/env python3
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import delay_figures  # noqa: E402
import run_delay  # noqa: E402

SUPPLY = 0.7
STEP = 1e-12
EDGE = 8e-12


def square(time, rises, half):
    points = [(time[0], 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, SUPPLY), (rise + half - EDGE / 2, SUPPLY),
                   (rise + half + EDGE / 2, 0.0)]
    points.append((time[-1], 0.0))
    points = sorted(point for point in points if time[0] <= point[0] <= time[-1])
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def probe(short=150e-12, long=200e-12, settles=(20e-12, 45e-12), phase=37e-12):
    """Probe waves: code 0 then 127 at PROBE_ZERO, ph0 at 160 ps, code lines falling with the given delays."""
    time = np.arange(0.0, run_delay.PROBE_STOP + STEP / 2, STEP)
    launches = np.arange(phase, run_delay.PROBE_STOP, run_delay.PERIOD)
    change = run_delay.PROBE_ZERO
    delay = np.where(launches > change, long, short)
    waves = {"time": time, "ph0": square(time, launches, 80e-12)}
    for number, name in enumerate(delay_figures.NODES):
        waves[name] = square(time, launches + delay * (number + 1) / (len(delay_figures.NODES) + 1), 80e-12)
    waves["sclk0"] = square(time, launches + delay, 80e-12)
    waves["dly6"] = np.interp(time, [0, change - 5e-12, change + 5e-12, time[-1]], [0, 0, SUPPLY, SUPPLY])
    for number, name in enumerate(run_delay.CODE_LINES):
        settle = settles[number % len(settles)]
        # falls to 10 percent of the supply exactly settle after the change
        waves[name] = np.interp(time, [0, change, change + settle, time[-1]], [SUPPLY, SUPPLY, 0.1 * SUPPLY, 0.0])
    return waves


def write(folder, waves, drop=None, garble=False):
    names = ["time", "ph0", *delay_figures.NODES, "sclk0", "dly6", *run_delay.CODE_LINES]
    names = [name for name in names if name != drop]
    path = pathlib.Path(folder) / "probe_waves.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(name if name == "time" else f"v({name})" for name in names) + "\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in names]), fmt="%.9e")
    if garble:
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    return path


class Plan(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_known_answer(self):
        first, window, settle = run_delay.plan(write(self.folder.name, probe()), SUPPLY)
        self.assertAlmostEqual(window, 320e-12, delta=1e-15)
        self.assertAlmostEqual(settle, 45e-12, delta=1.5e-12)
        self.assertGreaterEqual(first, run_delay.WARMUP)
        self.assertLess(first, run_delay.WARMUP + run_delay.PERIOD)
        self.assertAlmostEqual((first - 37e-12) / run_delay.PERIOD, round((first - 37e-12) / run_delay.PERIOD), delta=0.01)

    def test_long_line_takes_three_periods(self):
        window = run_delay.plan(write(self.folder.name, probe(long=250e-12)), SUPPLY)[1]
        self.assertAlmostEqual(window, 480e-12, delta=1e-15)

    def test_code_zero_delay_ignored(self):
        # a long delay at code 0 alone must not set the window
        window = run_delay.plan(write(self.folder.name, probe(short=250e-12, long=150e-12)), SUPPLY)[1]
        self.assertAlmostEqual(window, 320e-12, delta=1e-15)

    def test_slowest_line_either_order(self):
        for settles in ((20e-12, 52e-12), (52e-12, 20e-12)):
            settle = run_delay.plan(write(self.folder.name, probe(settles=settles)), SUPPLY)[2]
            self.assertAlmostEqual(settle, 52e-12, delta=1.5e-12)

    def test_slow_code_lines_fail(self):
        with self.assertRaises(run_delay.BenchError):
            run_delay.plan(write(self.folder.name, probe(settles=(20e-12, 75e-12))), SUPPLY)

    def test_missing_column(self):
        with self.assertRaises(run_delay.BenchError):
            run_delay.plan(write(self.folder.name, probe(), drop="sclk0"), SUPPLY)

    def test_garbled_line(self):
        with self.assertRaises(run_delay.BenchError):
            run_delay.plan(write(self.folder.name, probe(), garble=True), SUPPLY)

    def test_missing_file(self):
        with self.assertRaises(run_delay.BenchError):
            run_delay.plan(pathlib.Path(self.folder.name) / "none.txt", SUPPLY)


class Sources(unittest.TestCase):
    def test_code_counts_up(self):
        changes = [1e-9 + code * 320e-12 for code in range(127)]
        lines = run_delay.code_sources(changes, SUPPLY)
        levels = {}
        for bit in range(7):
            text = lines[2 * bit].split("pwl(")[1].rstrip(")").split()
            times = [float(value.rstrip("p")) * 1e-12 for value in text[0::2]]
            values = [float(value) for value in text[1::2]]
            levels[bit] = (times, values)
        for code in (0, 1, 2, 63, 64, 126, 127):
            moment = changes[code - 1] + 100e-12 if code else 0.5e-9
            found = sum(int(np.interp(moment, *levels[bit]) > SUPPLY / 2) << bit for bit in range(7))
            self.assertEqual(found, code)


if __name__ == "__main__":
    unittest.main()
