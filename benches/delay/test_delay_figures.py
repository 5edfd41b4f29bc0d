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
MAIN_WINDOW = 320e-12
QUAD_WINDOW = 640e-12
FIRST_CHANGE = 0.6e-9
TRIM_SPAN = 165e-12


def square(time, rises, falls, low, high):
    """Trapezoid wave through the given 50 percent crossings."""
    points = [(time[0], low)]
    for rise, fall in zip(rises, falls):
        points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high), (fall - EDGE / 2, high), (fall + EDGE / 2, low)]
    points.append((time[-1], low))
    points = sorted(point for point in points if time[0] <= point[0] <= time[-1])
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def steps(time, schedule, bit):
    """Level of one code bit for a schedule of (time, code)."""
    moments = np.array([moment for moment, _ in schedule])
    codes = np.array([code for _, code in schedule])
    index = np.searchsorted(moments, time, side="right") - 1
    return ((codes[np.maximum(index, 0)] >> bit) & 1) * SUPPLY


def code_at(schedule, moment):
    found = schedule[0][1]
    for when, code in schedule:
        if when <= moment:
            found = code
    return found


QUAD_CODES = list(range(0, 128, 16)) + [127]


def lead(code, following):
    return 80e-12 if delay_figures.passed(code, following) == delay_figures.BINARY_PAST else 160e-12


def lane_schedule(codes, windows, trim_codes=32, fixed=64, spacing=(0.0, 40e-12, 80e-12, 120e-12), trim_hold=2 * PERIOD,
                  trim_lead=140e-12):
    """Each code of codes after the first set 80 ps ahead of a ph0 edge, 160 ps where the upper bits change,
    its edge a window after the last, then with trim_codes the trims two periods apart per phase, as the bench
    writes them."""
    code = [(0.0, codes[0])]
    edge = FIRST_CHANGE + 80e-12
    for previous, value, window in zip(codes, codes[1:], windows[1:]):
        code.append((edge - lead(previous, value), value))
        edge += window
    if not trim_codes:
        return code, [[(0.0, 16)]] * 4, edge - 80e-12 + windows[-1]
    moment = edge - lead(codes[-1], fixed)
    code.append((moment, fixed))
    launch = edge + MAIN_WINDOW + PERIOD
    trims = []
    for offset in spacing:
        trim = [(0.0, 16), (moment + MAIN_WINDOW, 0)]
        for value in range(1, trim_codes):
            trim.append((launch + offset + TRIM_SPAN - trim_lead + (value - 1) * trim_hold, value))
        trims.append(trim)
    return code, trims, launch + trim_codes * trim_hold + MAIN_WINDOW


def lane_waves(delay_of_code, trim_of_code=None, codes=QUAD_CODES, trim_codes=32, sclk_quad=(0.0, 0.0, 0.0, 0.0),
               fall_shift=0.0, spread=0.0, window=QUAD_WINDOW, **trim_timing):
    """Waves of the lane deck (or with trim_codes=0 of the sweep deck): ph0 rises 80 ps after each code change,
    each phase's chain delay follows the code of the launch, and trim_of_code(phase, code) adds after the
    trim pair."""
    trim_of_code = trim_of_code or (lambda phase, code: 1.2 * code)
    windows = list(window) if np.ndim(window) else [window] * len(codes)
    code, trims, stop = lane_schedule(list(codes), windows, trim_codes, **trim_timing)
    time = np.arange(0.0, stop + STEP / 2, STEP)
    waves = {"time": time}
    for phase in range(4):
        launches = np.arange(FIRST_CHANGE + 80e-12 - 4 * PERIOD + phase * 40e-12, stop, PERIOD)
        waves[f"ph{phase}"] = square(time, launches, launches + PERIOD / 2, 0.0, SUPPLY)
        main = np.array([delay_of_code(code_at(code, launch)) for launch in launches]) * 1e-12
        main += spread * 1e-12 * (np.arange(len(launches)) % 2)
        trim = np.array([trim_of_code(phase, code_at(trims[phase], launch + TRIM_SPAN - 30e-12)) for launch in launches]) * 1e-12
        nodes = delay_figures.chain_nodes(phase)
        for number, name in enumerate(nodes[:-1]):
            rise = launches + main * (2 * number + 1) / 12
            waves[name] = square(time, rise, rise + PERIOD / 2, 0.0, SUPPLY)
        phd = launches + main + 20e-12 + trim
        waves[nodes[-1]] = square(time, phd, phd + PERIOD / 2, 0.0, SUPPLY)
        sclk = phd + 10e-12 + sclk_quad[phase] * 1e-12
        waves[f"sclk{phase}"] = square(time, sclk, sclk + PERIOD / 2 + fall_shift * 1e-12 * (np.arange(len(sclk)) % 7), 0.0, SUPPLY)
        for bit in range(5):
            waves[f"pt{phase}_{bit}"] = steps(time, trims[phase], bit)
    for bit in range(7):
        waves[f"dly{bit}"] = steps(time, code, bit)
    waves["ilane"] = np.full_like(time, 0.6e-3)
    return waves


def shared_waves(div_delay=50e-12, quad=(0.0, 0.0, 0.0, 0.0), stop=2.2e-9):
    """Waves of the shared deck: pad 12.5 GHz, ph0 launched 40 ps after the divider."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    waves = {"time": time}
    pad_rise = np.arange(5e-12, stop, PAD_PERIOD)
    waves["pad"] = square(time, pad_rise, pad_rise + PAD_PERIOD / 2, -0.06, 0.06)
    waves["clkp"] = SUPPLY - 0.08 + waves["pad"] / 2
    waves["clkn"] = SUPPLY - 0.08 - waves["pad"] / 2
    waves["buf"] = square(time, pad_rise + 20e-12, pad_rise + 60e-12, -0.3, 0.3)
    div_rise = pad_rise[::2] + div_delay
    waves["div"] = square(time, div_rise, div_rise + PAD_PERIOD, -0.3, 0.3)
    for k in range(4):
        rise = div_rise + 40e-12 + k * 40e-12 + quad[k] * 1e-12
        waves[f"ph{k}"] = square(time, rise, rise + PERIOD / 2, 0.0, SUPPLY)
    waves["iclk"] = np.full_like(time, 5e-3)
    return waves


def write_table(path, waves, columns, drop=None, garble=False):
    names = ["time"] + [name for name in columns if name != drop]
    plain = ("time", "pad", "buf", "div", "iclk", "ilane")
    with open(path, "w") as handle:
        handle.write(" ".join(name if name in plain else f"v({name})" for name in names) + "\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in names]), fmt="%.9e")
    if garble:
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")


def sweep_waves(delay_of_code, codes=128, **options):
    """Waves of the sweep deck: every code held for the main window, 480 ps where the upper bits change next,
    the trims at 16."""
    windows = [MAIN_WINDOW if delay_figures.passed(code, code + 1) == delay_figures.BINARY_PAST else 480e-12
               for code in range(codes)]
    return lane_waves(delay_of_code, codes=range(codes), trim_codes=0, window=windows, **options)


def write_run(folder, lane, shared=None, log="supply_v = 0.7\nrfactor = 1\n", drop=None, garble=None, no_log=None,
              sweep=None):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_table(folder / "delay_waves.txt", lane, delay_figures.LANE_COLUMNS, drop, garble == "lane")
    write_table(folder / "sweep_waves.txt", sweep or sweep_waves(linear), delay_figures.SWEEP_COLUMNS, drop,
                garble == "sweep")
    write_table(folder / "shared_waves.txt", shared or shared_waves(), delay_figures.SHARED_COLUMNS, drop,
                garble == "shared")
    for name in ("run.log", "shared.log", "sweep.log"):
        if name != no_log:
            (folder / name).write_text(log)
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
        cls.status, cls.figures, cls.error = run(write_run(cls.base / "linear", lane_waves(linear)))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_linear_line(self):
        self.assertEqual(self.status, 0, self.error)
        self.assertAlmostEqual(self.figures["t_clk0_ps"], 90.0 + 120.0 + 30.0 + 1.2 * 16, delta=0.05)
        self.assertAlmostEqual(self.figures["range_ps"], 0.9 * 127, delta=0.05)
        self.assertAlmostEqual(self.figures["mean_step_ps"], 0.9, delta=0.001)
        self.assertAlmostEqual(self.figures["step_ps"], 0.9, delta=0.02)
        self.assertAlmostEqual(self.figures["min_step_ps"], 0.9, delta=0.02)
        self.assertEqual(self.figures["steps_measured"], 127)
        self.assertLess(abs(self.figures["sweep_offset_ps"]), 0.02)

    def test_trim(self):
        self.assertAlmostEqual(self.figures["ptrim_range_ps"], 1.2 * 31, delta=0.05)
        self.assertAlmostEqual(self.figures["ptrim_step_ps"], 1.2, delta=0.02)
        self.assertAlmostEqual(self.figures["ptrim_min_step_ps"], 1.2, delta=0.02)
        self.assertEqual(self.figures["ptrim_delay_code"], 64)

    def test_spine_and_power(self):
        self.assertAlmostEqual(self.figures["clk_div_in_mvppd"], 600.0, delta=1.0)
        self.assertAlmostEqual(self.figures["pad_to_spine_ps"], 90.0, delta=0.05)
        self.assertLess(self.figures["quad_error_ps"], 0.02)
        self.assertLess(self.figures["sclk_quad_error_ps"], 0.02)
        self.assertAlmostEqual(self.figures["i_term_ma"], 2 * 0.08 / 50 * 1e3, delta=0.01)
        self.assertAlmostEqual(self.figures["i_shared_ma"], 5.0 - 3.2, delta=0.01)
        self.assertAlmostEqual(self.figures["i_lane_ma"], 0.6, delta=0.01)
        self.assertAlmostEqual(self.figures["lane_power_mw"], 0.7 * 0.6, delta=0.01)

    def test_largest_step_either_order(self):
        for at in (20, 110):
            line = with_step(at, 1.8)
            status, figures, error = run(write_run(self.base / f"step{at}", lane_waves(line), sweep=sweep_waves(line)))
            self.assertEqual(status, 0, error)
            self.assertAlmostEqual(figures["step_ps"], 1.8, delta=0.02)
            self.assertAlmostEqual(figures["range_ps"], 0.9 * 126 + 1.8, delta=0.05)

    def test_backward_step(self):
        line = with_step(64, -1.5)
        figures = run(write_run(self.base / "back", lane_waves(line), sweep=sweep_waves(line)))[1]
        self.assertAlmostEqual(figures["step_ps"], 1.5, delta=0.02)
        self.assertAlmostEqual(figures["min_step_ps"], -1.5, delta=0.02)

    def test_trim_worst_phase_either_order(self):
        for worse in (1, 3):
            def trim(phase, code, worse=worse):
                return 1.2 * code + (1.2 if phase == worse and code > 15 else 0.0) - (6.0 if phase == 4 - worse else 0.0) * (code / 31)
            status, figures, error = run(write_run(self.base / f"trim{worse}", lane_waves(linear, trim)))
            self.assertEqual(status, 0, error)
            self.assertAlmostEqual(figures["ptrim_step_ps"], 2.4, delta=0.02)
            self.assertAlmostEqual(figures["ptrim_range_ps"], 1.2 * 31 - 6.0, delta=0.05)

    def test_trim_backward_step(self):
        def trim(phase, code):
            return 1.2 * code - (2.0 if code > 15 else 0.0)
        status, figures, error = run(write_run(self.base / "trimback", lane_waves(linear, trim), sweep=sweep_waves(linear, trim_of_code=trim)))
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["ptrim_min_step_ps"], -0.8, delta=0.02)

    def test_slicer_clock_quadrature_either_order(self):
        for name, quad in (("s1", (0, 0.8, -0.4, 0)), ("s2", (0, -0.4, 0.8, 0))):
            status, figures, error = run(write_run(self.base / name, lane_waves(linear, sclk_quad=quad)))
            self.assertEqual(status, 0, error)
            self.assertAlmostEqual(figures["sclk_quad_error_ps"], 1.2, delta=0.02)

    def test_spine_quadrature_either_phase_and_sign(self):
        for name, quad in (("q1", (0, 1.5, 0, -0.5)), ("q2", (0, 0.5, 0, -1.5))):
            status, figures, error = run(write_run(self.base / name, lane_waves(linear), shared_waves(quad=quad)))
            self.assertEqual(status, 0, error)
            self.assertAlmostEqual(figures["quad_error_ps"], 1.5, delta=0.02)

    def test_falling_edges_ignored(self):
        status, figures, error = run(write_run(self.base / "fall", lane_waves(linear, fall_shift=3.0),
                                               sweep=sweep_waves(linear, fall_shift=3.0)))
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["step_ps"], 0.9, delta=0.02)

    def test_divider_ahead_of_its_clock(self):
        status, figures, error = run(write_run(self.base / "ahead", lane_waves(linear), shared_waves(div_delay=17e-12)))
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["pad_to_spine_ps"], 57.0, delta=0.05)

    def test_spread(self):
        # the quadrature windows hold two edges, one of them later by the spread
        status, figures, error = run(write_run(self.base / "spread", lane_waves(linear, spread=0.16)))
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["delay_spread_ps"], 0.16, delta=0.02)

    def test_sweep_offset_either_sign(self):
        for name, offset in (("above", 0.06), ("below", -0.06)):
            status, figures, error = run(write_run(self.base / name, lane_waves(linear),
                                                   sweep=sweep_waves(lambda code, offset=offset: linear(code) + offset)))
            self.assertEqual(status, 0, error)
            self.assertAlmostEqual(figures["sweep_offset_ps"], offset, delta=0.01)
            self.assertAlmostEqual(figures["t_clk0_ps"], 90.0 + 120.0 + 30.0 + 1.2 * 16 + offset, delta=0.05)

    def test_one_code_apart_passes(self):
        # 0.36 ps at code 96 alone is 0.04 ps over the nine codes that both decks hold
        def line(code):
            return linear(code) + (0.36 if code == 96 else 0.0)
        status, figures, error = run(write_run(self.base / "one", lane_waves(linear), sweep=sweep_waves(line)))
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["sweep_offset_ps"], 0.04, delta=0.005)

    def test_sweep_far_from_lane_deck_fails(self):
        for name, offset in (("far_above", 0.3), ("far_below", -0.3)):
            status, _, error = run(write_run(self.base / name, lane_waves(linear),
                                             sweep=sweep_waves(lambda code, offset=offset: linear(code) + offset)))
            self.assertEqual(status, 1)
            self.assertIn("sweep deck", error)


class BadInput(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.waves = lane_waves(linear, codes=[0, 16, 32], trim_codes=4)
        cls.sweep = sweep_waves(linear, codes=6)

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.base = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, waves=None, **options):
        return write_run(self.base / name, waves or self.waves, sweep=options.pop("sweep", self.sweep), **options)

    def test_clean_short_run_passes(self):
        status, figures, error = run(self.write("clean"), partial=True)
        self.assertEqual(status, 0, error)
        self.assertEqual(figures["steps_measured"], 5)

    def test_missing_folder(self):
        self.assertEqual(run(self.base / "none")[0], 1)

    def test_missing_lane_column(self):
        self.assertEqual(run(self.write("a", drop="sclk0"), partial=True)[0], 1)
        self.assertEqual(run(self.write("a1", drop="sclk3"), partial=True)[0], 1)

    def test_missing_shared_column(self):
        self.assertEqual(run(self.write("a2", drop="buf"), partial=True)[0], 1)

    def test_garbled_lines(self):
        for deck in ("lane", "shared", "sweep"):
            self.assertEqual(run(self.write(deck, garble=deck), partial=True)[0], 1)

    def test_missing_logs(self):
        for name in ("run.log", "shared.log", "sweep.log"):
            self.assertEqual(run(self.write(name, no_log=name), partial=True)[0], 1)

    def test_log_without_supply(self):
        self.assertEqual(run(self.write("d", log="rfactor = 1\n"), partial=True)[0], 1)

    def test_slicer_clock_missing(self):
        waves = dict(self.waves)
        waves["sclk2"] = np.zeros_like(waves["time"])
        status, _, error = run(self.write("g", waves), partial=True)
        self.assertEqual(status, 1)

    def test_spine_phase_missing(self):
        shared = shared_waves()
        shared["ph3"] = np.zeros_like(shared["time"])
        status, _, error = run(self.write("h", shared=shared), partial=True)
        self.assertEqual(status, 1)
        self.assertIn("four spine phases", error)

    def test_short_shared_run(self):
        status, _, error = run(self.write("s", shared=shared_waves(stop=1.65e-9)), partial=True)
        self.assertEqual(status, 1)

    def test_codes_left_out(self):
        status, _, error = run(self.write("e"))
        self.assertEqual(status, 1)
        self.assertIn("not measured", error)

    def test_trims_never_change(self):
        waves = dict(self.waves)
        for phase in range(4):
            for bit in range(5):
                waves[f"pt{phase}_{bit}"] = np.full_like(waves["time"], SUPPLY * ((16 >> bit) & 1))
        status, _, error = run(self.write("t", waves), partial=True)
        self.assertEqual(status, 1)
        self.assertIn("never change", error)

    def test_window_too_short(self):
        status, _, error = run(self.write("f", sweep=sweep_waves(lambda code: 330.0, codes=6)), partial=True)
        self.assertEqual(status, 1)
        self.assertIn("lengthen the window", error)

    def test_lower_bits_wait_for_the_binary_loads_alone(self):
        # 290 ps puts n9 inside a two-period window and n11 outside it, which only a change of the upper bits
        # (code 7 to 8) must wait for
        delays, _ = delay_figures.analyse_sweep(sweep_waves(lambda code: 290.0, codes=6), SUPPLY)
        self.assertEqual(sorted(delays), list(range(6)))
        # code 0 at 80 ps fits the 240 ps left of code 7's window, which the warm-up's last stretch is cut to
        short = lane_waves(lambda code: 290.0 if code else 80.0, codes=range(10), trim_codes=0, window=MAIN_WINDOW)
        with self.assertRaisesRegex(delay_figures.DelayError, "^code 7:"):
            delay_figures.analyse_sweep(short, SUPPLY)

    def test_passed_node_either_order(self):
        for code, following in ((5, 6), (6, 5), (8, 15), (120, 127)):
            self.assertEqual(delay_figures.passed(code, following), delay_figures.BINARY_PAST)
        for code, following in ((7, 8), (8, 7), (127, 64), (0, 16), (127, None)):
            self.assertEqual(delay_figures.passed(code, following), delay_figures.SEGMENTS_PAST)

    def test_trim_with_its_falling_edge_on_the_old_code_fails(self):
        # one period a trim code leaves the falling edge ahead of each counted edge on the code before
        waves = lane_waves(linear, codes=[0, 16, 32], trim_codes=4, trim_hold=PERIOD, trim_lead=60e-12)
        status, _, error = run(self.write("o", waves), partial=True)
        self.assertEqual(status, 1)
        self.assertIn("trim code", error)

    def test_quadrature_window_too_short(self):
        # three periods hold sclk0's edge at 220 ps but not sclk3's, 120 ps later
        waves = lane_waves(lambda code: 220.0, codes=[0, 16, 32], trim_codes=4, window=480e-12)
        status, _, error = run(self.write("q", waves, sweep=sweep_waves(lambda code: 220.0, codes=6)), partial=True)
        self.assertEqual(status, 1)
        self.assertIn("quadrature", error)


if __name__ == "__main__":
    unittest.main()
