import pathlib
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import characterise  # noqa: E402
import decks  # noqa: E402
import lane  # noqa: E402
import spice  # noqa: E402
import training  # noqa: E402

VDD = 0.7


def bench():
    return decks.Lane({"vdd": VDD, "corner": "tt"}, [])


def pulse_table(folder, cursors, peak_offset, clock_offset, sign=1.0, clock_period=4 * decks.UI, drop=None, skews=(0, 0, 0, 0)):
    """A wave table as ngspice writes it: isolated pulses every 16 UI on a flat baseline, and four slicer clocks."""
    owner = bench()
    time = numpy.arange(0, owner.first_symbol + 12 * 16 * decks.UI, 1e-12)
    signal = numpy.full_like(time, -0.05)
    for start in owner.first_symbol + numpy.arange(12) * 16 * decks.UI:
        for index, value in enumerate(cursors):
            centre = start + peak_offset + (index - 1) * decks.UI
            # a triangle one UI wide on each side, so the samples at the cursor times are exact
            signal += 2 * sign * value * numpy.clip(1 - numpy.abs(time - centre) / decks.UI, 0, None)
    columns = {"time": time, "v(inp)": VDD - 0.16 + signal / 2, "v(inn)": VDD - 0.16 - signal / 2}
    for phase in range(4):
        # a sine crosses half supply rising exactly at each edge, which a square wave on a 1 ps grid would not
        columns[f"v(sclk{phase})"] = VDD / 2 * (1 + numpy.sin(2 * numpy.pi * (time - clock_offset - phase * decks.UI - skews[phase]) / clock_period))
    columns["v(clkp_far)"] = VDD - 0.06 + 0.05 * numpy.sin(2 * numpy.pi * 12.5e9 * time)
    columns["v(clkn_far)"] = VDD - 0.06 - 0.05 * numpy.sin(2 * numpy.pi * 12.5e9 * time)
    if drop:
        del columns[drop]
    path = pathlib.Path(folder) / "wave_char.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        numpy.savetxt(handle, numpy.column_stack(list(columns.values())), fmt="%.6e")
    return path


class Crossings(unittest.TestCase):
    def test_rising_edge_at_known_time(self):
        time = numpy.arange(0, 100e-12, 1e-12)
        wave = numpy.clip((time - 30e-12) / 20e-12, 0, 1) * VDD
        edges = spice.rising(time, wave, VDD / 2)
        self.assertEqual(len(edges), 1)
        self.assertAlmostEqual(edges[0] * 1e12, 40.0, places=3)

    def test_falling_edge_is_not_taken(self):
        time = numpy.arange(0, 100e-12, 1e-12)
        wave = (1 - numpy.clip((time - 30e-12) / 20e-12, 0, 1)) * VDD
        self.assertEqual(len(spice.rising(time, wave, VDD / 2)), 0)


class Codes(unittest.TestCase):
    def test_twos_complement(self):
        self.assertEqual(decks.signed_code(-1, 7), 0b1111111)
        self.assertEqual(decks.signed_code(63, 7), 63)
        self.assertEqual(decks.signed_code(-64, 7), 0b1000000)
        self.assertEqual(decks.signed_code(5, 6), 5)

    def test_clipped_to_range(self):
        self.assertEqual(decks.signed_code(100, 7), 63)
        self.assertEqual(decks.signed_code(-100, 7), 0b1000000)

    def test_zero_forcing_taps(self):
        found = {"h0": 0.040, "h1": 0.008, "h2": 0.004, "hm1": 0.0, "t0": 10e-12}
        codes = training.choose_taps(found)
        self.assertEqual(codes["post1"], round(32 * 0.2))
        # post-2 cancels what post-1 leaves of the second cursor
        self.assertEqual(codes["post2"], round(32 * (0.004 - 6 / 32 * 0.008) / 0.040))

    def test_taps_clipped_to_their_codes(self):
        codes = training.choose_taps({"h0": 0.040, "h1": 0.040, "h2": 0.040, "hm1": 0.0, "t0": 0.0})
        self.assertEqual(codes["post1"], 15)
        self.assertEqual(codes["post2"], 7)

    def test_receiver_codes_left_for_training(self):
        codes = training.choose_taps({"h0": 0.040, "h1": 0.008, "h2": 0.004, "hm1": 0.0, "t0": 10e-12})
        self.assertEqual(codes["delay"], 0)
        self.assertEqual(codes["threshold"], [[0, 0, 0] for _ in range(4)])


class Characterise(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_known_pulse(self):
        path = pulse_table(self.folder.name, [0.004, 0.040, 0.010, 0.005], 200e-12, 13e-12)
        found = characterise.characterise(bench(), path)
        self.assertAlmostEqual(found["h0"] * 1e3, 40.0, delta=0.4)
        self.assertAlmostEqual(found["h1"] * 1e3, 10.0, delta=0.4)
        self.assertAlmostEqual(found["h2"] * 1e3, 5.0, delta=0.4)
        self.assertAlmostEqual(found["hm1"] * 1e3, 4.0, delta=0.4)
        # the model's pulse starts two UI ahead of its peak
        pulse = numpy.asarray(found["pulse"])
        self.assertEqual(int(numpy.argmax(pulse)), 80)
        self.assertAlmostEqual(pulse[120] * 1e3, 10.0, delta=0.4)
        self.assertAlmostEqual(pulse[40] * 1e3, 4.0, delta=0.4)

    def test_t0_is_clock_after_peak(self):
        owner = bench()
        peak = 200e-12
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], peak, 13e-12)
        found = characterise.characterise(owner, path)
        expected = (13e-12 - (owner.first_symbol + peak)) % decks.UI
        self.assertAlmostEqual(found["t0"] * 1e12, expected * 1e12, delta=1.0)

    def test_later_clock_gives_later_t0(self):
        early = characterise.characterise(bench(), pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 200e-12, 13e-12))
        late = characterise.characterise(bench(), pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 200e-12, 23e-12))
        self.assertAlmostEqual(((late["t0"] - early["t0"]) % decks.UI) * 1e12, 10.0, delta=1.0)

    def test_inverted_pulse_fails(self):
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 200e-12, 13e-12, sign=-1.0)
        with self.assertRaises(spice.BenchError):
            characterise.characterise(bench(), path)

    def test_clock_at_the_wrong_rate_fails(self):
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 200e-12, 13e-12, clock_period=8 * decks.UI)
        with self.assertRaises(spice.BenchError):
            characterise.characterise(bench(), path)

    def test_missing_column_fails(self):
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 200e-12, 13e-12, drop="v(sclk0)")
        with self.assertRaisesRegex(spice.BenchError, "sclk0"):
            characterise.characterise(bench(), path)

    def test_slicer_clocks_in_quadrature_have_no_skew(self):
        found = characterise.characterise(bench(), pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 200e-12, 13e-12))
        self.assertEqual(found["skews"][0], 0.0)
        for skew in found["skews"][1:]:
            self.assertAlmostEqual(skew * 1e12, 0.0, delta=0.05)

    def test_known_skews_of_either_sign(self):
        skews = (0.0, 3e-12, -2e-12, 6e-12)
        found = characterise.characterise(bench(), pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 200e-12, 13e-12,
                                                                skews=skews))
        for phase in range(4):
            self.assertAlmostEqual(found["skews"][phase] * 1e12, skews[phase] * 1e12, delta=0.05)

    def test_skew_of_sclk0_moves_the_others(self):
        # sclk0 late by 4 ps leaves the other three early against it
        found = characterise.characterise(bench(), pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 200e-12, 13e-12,
                                                                skews=(4e-12, 0, 0, 0)))
        for skew in found["skews"][1:]:
            self.assertAlmostEqual(skew * 1e12, -4.0, delta=0.05)

    def test_clock_beyond_half_a_ui_fails(self):
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 200e-12, 13e-12, skews=(0, 0, 25e-12, 0))
        with self.assertRaisesRegex(spice.BenchError, "sclk2"):
            characterise.characterise(bench(), path)

    def test_missing_slicer_clock_fails(self):
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 200e-12, 13e-12, drop="v(sclk3)")
        with self.assertRaisesRegex(spice.BenchError, "sclk3"):
            characterise.characterise(bench(), path)

    def test_garbled_table_fails(self):
        path = pathlib.Path(self.folder.name) / "wave_char.txt"
        path.write_text("time v(inp)\n0 0.5\n1e-12 abc\n")
        with self.assertRaises(spice.BenchError):
            characterise.read(path)



class ModelError(unittest.TestCase):
    def test_known_difference_either_side(self):
        self.assertAlmostEqual(lane.model_error(0.060, 0.050), 20.0)
        self.assertAlmostEqual(lane.model_error(0.040, 0.050), 20.0)
        self.assertAlmostEqual(lane.model_error(0.050, 0.025), 100.0)

    def test_closed_transistor_eye_fails(self):
        for height in (0.0, -0.01):
            with self.assertRaises(spice.BenchError):
                lane.model_error(0.05, height)


class DelayEdges(unittest.TestCase):
    HOLD = 4 * decks.SLOT

    def edges(self, delays, phase=30e-12):
        return [1e-9 + index * self.HOLD + phase + delay for index, delay in enumerate(delays)]

    def test_known_delays(self):
        delays = [0.0, 12e-12, 25e-12, 41e-12]
        found = characterise.delays_from_edges(self.edges(delays), self.HOLD, decks.SLOT)
        for wanted, got in zip(delays, found):
            self.assertAlmostEqual(got * 1e12, wanted * 1e12, places=6)

    def test_edge_that_wrapped_to_the_next_period(self):
        # 150 ps of delay pushes the edge out of its window, so the edge one period earlier is read
        edges = self.edges([0.0, 100e-12, 150e-12 - decks.SLOT])
        found = characterise.delays_from_edges(edges, self.HOLD, decks.SLOT)
        self.assertAlmostEqual(found[2] * 1e12, 150.0, places=6)

    def test_delay_grows_in_order_of_code(self):
        found = characterise.delays_from_edges(self.edges([0.0, 30e-12, 20e-12]), self.HOLD, decks.SLOT)
        self.assertLess(found[2], found[1])


class ThresholdDrift(unittest.TestCase):
    PAIRS = [("a.p0", "a.n0"), ("a.p1", "a.n1")]

    def table(self, slope0, slope1):
        time = numpy.arange(0, 2e-9, 1e-12)
        return {"time": time,
                "a.p0": 0.54 + slope0 * time, "a.n0": numpy.full_like(time, 0.54),
                "a.p1": numpy.full_like(time, 0.64), "a.n1": 0.54 + slope1 * time}

    def test_ramp_over_the_window(self):
        # 10 mV/ns on the first pair over a 1 ns window
        drift, distance = lane.threshold_drift(self.table(10e6, 0.0), 0.5e-9, 1.5e-9, self.PAIRS)
        self.assertAlmostEqual(drift * 1e3, 10.0, places=3)
        # 15 mV from the operating point at the window's end
        self.assertAlmostEqual(distance * 1e3, 15.0, places=3)

    def test_distance_of_a_falling_threshold(self):
        _, distance = lane.threshold_drift(self.table(0.0, 6e6), 0.5e-9, 1.5e-9, self.PAIRS)
        self.assertAlmostEqual(distance * 1e3, 9.0, places=3)

    def test_worst_pair_in_either_order(self):
        first, _ = lane.threshold_drift(self.table(4e6, -9e6), 0.5e-9, 1.5e-9, self.PAIRS)
        second, _ = lane.threshold_drift(self.table(9e6, -4e6), 0.5e-9, 1.5e-9, self.PAIRS)
        self.assertAlmostEqual(first * 1e3, 9.0, places=3)
        self.assertAlmostEqual(second * 1e3, 9.0, places=3)

    def test_only_the_window_counts(self):
        table = self.table(0.0, 0.0)
        table["a.p0"] = numpy.where(table["time"] < 0.4e-9, 0.3, 0.54)
        drift, distance = lane.threshold_drift(table, 0.5e-9, 1.5e-9, self.PAIRS)
        self.assertAlmostEqual(drift, 0.0)
        # the threshold left its operating-point value before the window
        self.assertAlmostEqual(distance * 1e3, 240.0, places=3)

    def test_missing_column_fails(self):
        table = self.table(0.0, 0.0)
        del table["a.n1"]
        with self.assertRaises(spice.BenchError):
            lane.threshold_drift(table, 0.5e-9, 1.5e-9, self.PAIRS)

    def test_window_outside_the_run_fails(self):
        with self.assertRaises(spice.BenchError):
            lane.threshold_drift(self.table(0.0, 0.0), 1.5e-9, 2.5e-9, self.PAIRS)


class DividerState(unittest.TestCase):
    """The PRBS run's state check on a written table, with the divider's edges of the common tests."""

    def write(self, folder, initial):
        sys.path.insert(0, str(spice.ROOT / "benches" / "common"))
        import test_divider_state
        table = test_divider_state.run(initial=initial, stop=2.5e-9)
        names = ["time", *(name for name in table if name != "time")]
        rows = numpy.column_stack([table[name] for name in names])
        path = pathlib.Path(folder) / "wave.txt"
        header = " ".join(name if name == "time" else f"v({name})" for name in names)
        numpy.savetxt(path, rows, header=header, comments="")
        return path

    def test_stated_state_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(lane.divider_state_of(bench(), self.write(folder, initial=1)), 0)

    def test_other_state_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.BenchError):
                lane.divider_state_of(bench(), self.write(folder, initial=0))

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.BenchError):
                lane.divider_state_of(bench(), pathlib.Path(folder) / "wave.txt")


if __name__ == "__main__":
    unittest.main()
