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


def square(time, rises, high):
    points = [(time[0], 0.0)]
    for rise, length in zip(rises, np.broadcast_to(high, np.shape(rises))):
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, SUPPLY), (rise + length - EDGE / 2, SUPPLY),
                   (rise + length + EDGE / 2, 0.0)]
    points.append((time[-1], 0.0))
    points = sorted(point for point in points if time[0] <= point[0] <= time[-1])
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def shared(short=150e-12, long=200e-12, settles=(20e-12, 45e-12), trim_settles=(12e-12, 25e-12), phase=37e-12,
           spacing=(0.0, 40e-12, 80e-12, 120e-12), high=(80e-12, 80e-12, 80e-12, 80e-12)):
    """Shared waves: code 0 then 127 at PROBE_ZERO, ph0 at 160 ps, lines falling with the given delays."""
    time = np.arange(0.0, run_delay.SHARED_STOP + STEP / 2, STEP)
    waves = {"time": time}
    change = run_delay.PROBE_ZERO
    for index in range(4):
        launches = np.arange(phase + spacing[index], run_delay.SHARED_STOP, run_delay.PERIOD)
        waves[f"ph{index}"] = square(time, launches, high[index])
    launches = np.arange(phase, run_delay.SHARED_STOP, run_delay.PERIOD)
    # the divider rises 70 ps ahead of ph0 and falls half a period later
    waves["div"] = 2 * square(time, launches - 70e-12, 80e-12) - SUPPLY
    delay = np.where(launches > change, long, short)
    nodes = delay_figures.chain_nodes(0)
    for number, name in enumerate(nodes):
        waves[name] = square(time, launches + delay * (number + 1) / (len(nodes) + 1), 80e-12)
    waves["sclk0"] = square(time, launches + delay, 80e-12)
    waves["dly6"] = np.interp(time, [0, change - 5e-12, change + 5e-12, time[-1]], [0, 0, SUPPLY, SUPPLY])
    for group, delays in ((run_delay.CODE_LINES, settles), (run_delay.TRIM_LINES, trim_settles)):
        for number, name in enumerate(group):
            settle = delays[number % len(delays)]
            # falls to 10 percent of the supply exactly settle after the change
            waves[name] = np.interp(time, [0, change, change + settle, time[-1]], [SUPPLY, SUPPLY, 0.1 * SUPPLY, 0.0])
    return waves


def write(folder, waves, drop=None, garble=False):
    names = ["time", *(name for name in run_delay.SHARED_COLUMNS if name != drop)]
    for name in names:
        waves.setdefault(name, np.zeros_like(waves["time"]))
    path = pathlib.Path(folder) / "shared_waves.txt"
    plain = ("time", "pad", "buf", "div", "iclk", "ilane")
    with open(path, "w") as handle:
        handle.write(" ".join(name if name in plain else f"v({name})" for name in names) + "\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in names]), fmt="%.9e")
    if garble:
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    return path


FIRST = {name: 1 for name in run_delay.CODE_LINES}


class Plan(unittest.TestCase):
    def test_known_answer(self):
        found = run_delay.plan(shared(), SUPPLY, FIRST)
        self.assertAlmostEqual(found["code_settle"], 45e-12, delta=1.5e-12)
        self.assertAlmostEqual(found["code_margin"], 15e-12, delta=1.5e-12)
        self.assertAlmostEqual(found["trim_settle"], 25e-12, delta=1.5e-12)
        self.assertAlmostEqual(found["span_low"], 150e-12 * 6 / 8, delta=0.1e-12)
        self.assertAlmostEqual(found["span_high"], 200e-12 * 6 / 8, delta=0.1e-12)
        self.assertAlmostEqual(found["span_binary"], 200e-12 * 5 / 8, delta=0.1e-12)

    def test_spans_either_order(self):
        # a longer delay at code 0 than at code 127 comes back as it is, not sorted
        found = run_delay.plan(shared(short=220e-12, long=150e-12), SUPPLY, FIRST)
        self.assertAlmostEqual(found["span_low"], 220e-12 * 6 / 8, delta=0.1e-12)
        self.assertAlmostEqual(found["span_high"], 150e-12 * 6 / 8, delta=0.1e-12)

    def test_slowest_line_either_order(self):
        for settles in ((20e-12, 52e-12), (52e-12, 20e-12)):
            self.assertAlmostEqual(run_delay.plan(shared(settles=settles), SUPPLY, FIRST)["code_settle"], 52e-12, delta=1.5e-12)
        for settles in ((10e-12, 28e-12), (28e-12, 10e-12)):
            self.assertAlmostEqual(run_delay.plan(shared(trim_settles=settles), SUPPLY, FIRST)["trim_settle"], 28e-12,
                                   delta=1.5e-12)

    def test_slow_lines_fail(self):
        with self.assertRaises(run_delay.BenchError):
            run_delay.plan(shared(settles=(20e-12, 75e-12)), SUPPLY, FIRST)
        with self.assertRaises(run_delay.BenchError):
            run_delay.plan(shared(trim_settles=(20e-12, 75e-12)), SUPPLY, FIRST)

    def test_late_stage_allows_the_edge_time(self):
        # n3 is reached 150 * 2 / 8 = 37.5 ps after ph0 at code 0, so a line on stage 5 may take 97.5 ps
        slow = run_delay.CODE_LINES[1]
        for stage, fails in ((5, False), (3, True), (1, True)):
            stages = dict(FIRST, **{slow: stage})
            waves = shared(settles=(20e-12,))
            time, change = waves["time"], run_delay.PROBE_ZERO
            waves[slow] = np.interp(time, [0, change, change + 90e-12, time[-1]], [SUPPLY, SUPPLY, 0.1 * SUPPLY, 0.0])
            if fails:
                with self.assertRaises(run_delay.BenchError):
                    run_delay.plan(waves, SUPPLY, stages)
            else:
                self.assertAlmostEqual(run_delay.plan(waves, SUPPLY, stages)["code_margin"], 7.5e-12, delta=1.5e-12)

    def test_no_code_change_fails(self):
        waves = shared()
        waves["dly6"] = np.zeros_like(waves["time"])
        with self.assertRaises(run_delay.BenchError):
            run_delay.plan(waves, SUPPLY, FIRST)


class Stages(unittest.TestCase):
    def test_line_circuit(self):
        stages = run_delay.loaded_stages((run_delay.ROOT / "circuits" / "dly_line.sp").read_text())
        self.assertEqual(stages["xlane.xdly.c1"], 1)
        self.assertEqual(stages["xlane.xdly.c15"], 9)
        self.assertEqual(stages["xlane.xdly.cb2"], 7)

    def test_lower_bits_move_binary_loads_alone(self):
        # a window that only the lower bits close need last only until the edge has passed every binary load
        text = (run_delay.ROOT / "circuits" / "dly_line.sp").read_text()
        lower = [f"dly{bit}" for bit in range(delay_figures.LOW_BITS)]
        driven = {line.split()[-5] for line in text.splitlines() if line.startswith("X") and set(line.split()[1:-4]) & set(lower)}
        self.assertEqual(driven, {f"cb{bit}" for bit in range(delay_figures.LOW_BITS)})
        for line in text.splitlines():
            words = line.split()
            if line.startswith("Nl") and words[1] in driven:
                self.assertLess(int(words[2].split("_")[0][1:]), delay_figures.BINARY_PAST)
            elif line.startswith("Nl"):
                self.assertLess(int(words[2].split("_")[0][1:]), delay_figures.SEGMENTS_PAST)

    def test_ahead_of_a_stage(self):
        self.assertEqual(run_delay.ahead(1), len(delay_figures.chain_nodes(0)) + 1)
        self.assertEqual(run_delay.ahead(3), len(delay_figures.chain_nodes(0)))
        self.assertEqual(run_delay.ahead(9), len(delay_figures.chain_nodes(0)) - 3)

    def test_split_nets_fail(self):
        with self.assertRaises(run_delay.BenchError):
            run_delay.loaded_stages("Nl0_1_1 c1 n1_0 c2 vss nmos_lvt l=21n nfin=24\n")

    def test_missing_line_fails(self):
        text = (run_delay.ROOT / "circuits" / "dly_line.sp").read_text()
        with self.assertRaises(run_delay.BenchError):
            run_delay.loaded_stages("\n".join(line for line in text.splitlines() if not line.startswith("Nl0_15_")))


class SpineDelay(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(run_delay.spine_delay(shared(), SUPPLY), 70e-12, delta=0.1e-12)

    def test_rising_crossing_alone(self):
        # a divider that rises 90 ps ahead gives 90, not the 10 ps to its falling crossing
        waves = shared()
        waves["div"] = np.interp(waves["time"] + 20e-12, waves["time"], waves["div"])
        self.assertAlmostEqual(run_delay.spine_delay(waves, SUPPLY), 90e-12, delta=0.1e-12)

    def test_still_divider_fails(self):
        waves = shared()
        waves["div"] = np.full_like(waves["time"], -SUPPLY)
        with self.assertRaises(run_delay.BenchError):
            run_delay.spine_delay(waves, SUPPLY)


class Replay(unittest.TestCase):
    def test_known_answer(self):
        spacing = (0.0, 40.5e-12, 79.0e-12, 120.2e-12)
        replay = run_delay.replay_period(shared(spacing=spacing, high=(80e-12, 82e-12, 78e-12, 80e-12)), SUPPLY)
        for found, want in zip(replay, spacing):
            self.assertAlmostEqual(found, want, delta=0.02e-12)

    def test_either_order(self):
        for spacing in ((0.0, 41e-12, 80e-12, 119e-12), (0.0, 39e-12, 80e-12, 121e-12)):
            replay = run_delay.replay_period(shared(spacing=spacing), SUPPLY)
            for found, want in zip(replay, spacing):
                self.assertAlmostEqual(found, want, delta=0.02e-12)

    def test_missing_phase_fails(self):
        waves = shared()
        waves["ph2"] = np.zeros_like(waves["time"])
        with self.assertRaises(run_delay.BenchError):
            run_delay.replay_period(waves, SUPPLY)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_reads_back(self):
        waves = run_delay.read_shared(write(self.folder.name, shared()))
        self.assertAlmostEqual(run_delay.plan(waves, SUPPLY, FIRST)["span_high"], 200e-12 * 6 / 8, delta=0.1e-12)

    def test_missing_column(self):
        with self.assertRaises(run_delay.BenchError):
            run_delay.read_shared(write(self.folder.name, shared(), drop="sclk0"))

    def test_garbled_line(self):
        with self.assertRaises(run_delay.BenchError):
            run_delay.read_shared(write(self.folder.name, shared(), garble=True))

    def test_missing_file(self):
        with self.assertRaises(run_delay.BenchError):
            run_delay.read_shared(pathlib.Path(self.folder.name) / "none.txt")


def element_lines(path, subcircuit):
    """Element lines of one subcircuit by instance name, without their comments."""
    found, inside = {}, False
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", subcircuit]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return found
        elif inside and words and not words[0].startswith("*"):
            found[words[0]] = words
    raise AssertionError(f"no subcircuit {subcircuit} in {path}")


class Spine(unittest.TestCase):
    def test_driver_follows_the_shared_path(self):
        # the sweep and lane decks drive each spine phase through a copy of clk_cmos's path and rx_clock's wire
        copy = element_lines(run_delay.HERE / "spine.sp", "spine_driver")
        cmos = element_lines(run_delay.ROOT / "circuits" / "clk_cmos.sp", "clk_cmos")
        clock = element_lines(run_delay.ROOT / "circuits" / "assembly" / "rx_clock.sp", "rx_clock")
        for name in ("Xa", "Xb", "Xg", "Xd"):
            self.assertEqual(copy[name][-2:], cmos[f"{name}0"][-2:], name)
        self.assertEqual(copy["Xm"][-2:], cmos["Xm1"][-2:])
        for name in ("Cs", "Rs", "Cf"):
            self.assertEqual(copy[name][-1], clock[f"{name}0"][-1], name)
        self.assertEqual(cmos["Xd0"][2], "ph0")
        self.assertEqual([clock["Rs0"][1], clock["Rs0"][2]], [clock["Xcmos"][6], "ph0"])


def levels(lines, prefix):
    """Times and levels of each pwl source whose name starts with prefix."""
    found = {}
    for line in lines:
        name = line.split()[0]
        if name.startswith(prefix) and "pwl(" in line:
            text = line.split("pwl(")[1].rstrip(")").split()
            found[name] = ([float(value.rstrip("p")) * 1e-12 for value in text[0::2]], [float(value) for value in text[1::2]])
    return found


class Schedules(unittest.TestCase):
    def setUp(self):
        self.replay = [0.0, 40e-12, 80e-12, 120e-12]
        self.code, self.trims, self.stop = run_delay.schedules(self.replay, 45e-12, 250e-12, 480e-12, 150e-12)

    def reach(self, code, following):
        return 200e-12 if run_delay.lead(code, following) == run_delay.LEAD else 250e-12

    def test_sweep_counts_up(self):
        code, end = run_delay.code_schedule(list(range(128)), 45e-12, self.reach)
        sources = levels(run_delay.code_sources(code, SUPPLY), "Vc")
        for index, (moment, value) in enumerate(code):
            after = moment + 20e-12 if index else 0.0
            found = sum(int(np.interp(after, *sources[f"Vc{bit}"]) > SUPPLY / 2) << bit for bit in range(7))
            self.assertEqual(found, value)
        self.assertEqual([value for _, value in code], list(range(128)))
        # the first change comes LEAD ahead of a ph0 edge, after the warm-up
        edge = code[1][0] + run_delay.LEAD - run_delay.SOURCE_START - 45e-12
        self.assertAlmostEqual(edge / run_delay.PERIOD, round(edge / run_delay.PERIOD), delta=1e-9)
        self.assertGreaterEqual(code[1][0], run_delay.LANE_WARMUP)
        self.assertAlmostEqual(end, code[-1][0] + run_delay.LEAD + 260e-12, delta=1e-18)

    def test_leads_and_windows(self):
        # binary changes 80 ps ahead of an edge two periods after the last, changes of the upper bits 160 ps
        # ahead of an edge three periods after it
        code, _ = run_delay.code_schedule(list(range(128)), 45e-12, self.reach)
        edges = [moment + run_delay.lead(previous, value) for (_, previous), (moment, value) in zip(code, code[1:])]
        for (_, value), gap in zip(code[1:], np.diff(edges) * 1e12):
            self.assertAlmostEqual(gap, 480.0 if value % 8 == 7 else 320.0, delta=1e-6, msg=value)
        for (_, previous), (moment, value), edge in zip(code, code[1:], edges):
            self.assertAlmostEqual(edge - moment, 80e-12 if value % 8 else 160e-12, delta=1e-18, msg=value)

    def test_quadrature_codes_then_trim_code(self):
        values = [value for _, value in self.code]
        self.assertEqual(values, [0, 16, 32, 48, 64, 80, 96, 112, 127, run_delay.TRIM_SWEEP_CODE])
        # 160 ps ahead, 120 ps for the other phases' edges and 250 ps with the margin take four periods
        lengths = np.diff([moment for moment, _ in self.code[1:]]) * 1e12
        self.assertTrue(np.allclose(lengths, 640.0))

    def test_trims_per_phase(self):
        sources = levels(run_delay.trim_sources(self.trims, SUPPLY), "Vpt")
        last_main = self.code[-1][0]
        for phase, trim in enumerate(self.trims):
            self.assertEqual([code for _, code in trim], [16] + list(range(32)))
            self.assertGreater(trim[1][0], last_main)
            # each phase's trim moves two periods apart, its own spacing after phase 0's
            self.assertAlmostEqual(trim[3][0] - trim[2][0], 2 * run_delay.PERIOD, delta=1e-18)
            self.assertAlmostEqual(trim[2][0] - self.trims[0][2][0], self.replay[phase], delta=1e-18)
            for moment, code in trim[1:]:
                found = sum(int(np.interp(moment + 10e-12, *sources[f"Vpt{phase}_{bit}"]) > SUPPLY / 2) << bit for bit in range(5))
                self.assertEqual(found, code)
        self.assertGreater(self.stop, self.trims[3][-1][0] + run_delay.PERIOD)


if __name__ == "__main__":
    unittest.main()
