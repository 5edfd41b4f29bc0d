import pathlib
import sys
import tempfile
import unittest
from unittest import mock

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import characterise  # noqa: E402
import decks  # noqa: E402
import lane  # noqa: E402
import spice  # noqa: E402
import training  # noqa: E402

sys.path.insert(0, str(spice.ROOT / "benches" / "common"))
import mismatch  # noqa: E402

sys.path.insert(0, str(spice.ROOT / "tools"))
import corner_header  # noqa: E402

VDD = 0.7


def bench():
    return decks.Lane({"vdd": VDD, "corner": "tt"}, [])


def pulse_table(folder, cursors, peak_offset, clock_offset, sign=1.0, clock_period=4 * decks.UI, drop=None, skews=(0, 0, 0, 0),
                scales=(1, 1, 1, 1), shifts=(0, 0, 0, 0), neighbours=(0.0, 0.0), neighbour_offset=150e-12, ripple=0.0):
    """A wave table as ngspice writes it: the pulse deck's isolated pulses on a baseline with a drift and a
    ripple of four symbols' period, each driver's pulse scaled and shifted, a triangle of the given height per
    level unit for each neighbour, and four slicer clocks."""
    owner = bench()
    drivers, others = characterise.pulse_symbols()
    length = characterise.pulse_pattern()[2]
    time = numpy.arange(0, owner.first_symbol + (length + 1) * decks.UI, 1e-12)
    signal = -0.05 + 0.002 * time / time[-1]
    phase = 2 * numpy.pi * (time - owner.first_symbol) / (4 * decks.UI)
    signal += ripple * (numpy.sin(4 * phase) + 0.5 * numpy.cos(phase + 0.3) + 0.3 * numpy.sin(2 * phase))

    def triangle(centre, height):
        # one UI wide on each side, so the samples at the cursor times are exact
        return height * numpy.clip(1 - numpy.abs(time - centre) / decks.UI, 0, None)

    for driver, number in drivers.items():
        start = owner.symbol_time(number)
        for index, value in enumerate(cursors):
            signal += triangle(start + peak_offset + shifts[driver] + (index - 1) * decks.UI, 2 * sign * scales[driver] * value)
    for name, height in zip(characterise.NEIGHBOURS, neighbours):
        signal += triangle(owner.symbol_time(others[name]) + neighbour_offset, characterise.NEIGHBOUR_LEVEL * height)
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
        path = pulse_table(self.folder.name, [0.004, 0.040, 0.010, 0.005], 120e-12, 13e-12, ripple=0.004)
        found = characterise.characterise(bench(), path)
        self.assertAlmostEqual(found["h0"] * 1e3, 40.0, delta=0.4)
        self.assertAlmostEqual(found["h1"] * 1e3, 10.0, delta=0.4)
        self.assertAlmostEqual(found["h2"] * 1e3, 5.0, delta=0.4)
        self.assertAlmostEqual(found["hm1"] * 1e3, 4.0, delta=0.4)
        # the model's pulses start two UI ahead of driver 0's peak
        for driver in range(4):
            pulse = numpy.asarray(found["pulses"][driver])
            self.assertEqual(int(numpy.argmax(pulse)), 80)
            self.assertAlmostEqual(pulse[120] * 1e3, 10.0, delta=0.4)
            self.assertAlmostEqual(pulse[40] * 1e3, 4.0, delta=0.4)
        for response in found["crosstalk"]:
            self.assertAlmostEqual(max(abs(value) for value in response) * 1e3, 0.0, delta=0.05)

    def test_ripple_is_no_crosstalk(self):
        # a ripple of 8 mV over four symbols, which the neighbours' windows would show at up to 3 mV a level unit
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 13e-12, ripple=0.004)
        found = characterise.characterise(bench(), path)
        self.assertLess(max(abs(value) for response in found["crosstalk"] for value in response), 5e-5)

    def test_each_driver_in_the_frame_of_driver_0(self):
        # driver 1 peaks 4 ps late, driver 3 at half height; the other drivers would show a swap
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 13e-12, scales=(1, 1, 1.5, 0.5),
                           shifts=(0, 4e-12, 0, 0))
        found = characterise.characterise(bench(), path)
        peaks = [cursors["peak_s"] * 1e12 for cursors in found["cursors"]]
        self.assertEqual(peaks, [80.0, 84.0, 80.0, 80.0])
        heights = [cursors["h0"] * 1e3 for cursors in found["cursors"]]
        for got, wanted in zip(heights, (40.0, 40.0, 60.0, 20.0)):
            self.assertAlmostEqual(got, wanted, delta=0.4)
        self.assertEqual(int(numpy.argmax(found["pulses"][1])), 84)

    def test_early_driver_0_moves_the_frame(self):
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 13e-12, shifts=(-3e-12, 0, 0, 0))
        found = characterise.characterise(bench(), path)
        self.assertEqual([cursors["peak_s"] * 1e12 for cursors in found["cursors"]], [80.0, 83.0, 83.0, 83.0])

    def test_neighbours_per_level_unit(self):
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 13e-12, neighbours=(0.0015, -0.0008),
                           neighbour_offset=90e-12, ripple=0.004)
        found = characterise.characterise(bench(), path)
        lower, upper = (numpy.asarray(response) for response in found["crosstalk"])
        self.assertAlmostEqual(lower.max() * 1e3, 1.5, delta=0.02)
        self.assertAlmostEqual(upper.min() * 1e3, -0.8, delta=0.02)
        self.assertAlmostEqual(abs(upper).max() * 1e3, 0.8, delta=0.02)
        # both in the victim's frame, which opens 40 ps after the symbol, read from two UI before it
        self.assertEqual(found["crosstalk_start_s"], -80e-12)
        self.assertEqual(int(numpy.argmax(lower)), 130)
        self.assertEqual(int(numpy.argmin(upper)), 130)

    def test_t0_is_clock_after_peak(self):
        owner = bench()
        peak = 120e-12
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], peak, 13e-12)
        found = characterise.characterise(owner, path)
        after = (13e-12 - (owner.symbol_time(characterise.pulse_symbols()[0][0]) + peak)) % decks.SLOT
        self.assertAlmostEqual(found["t0_period"] * 1e12, after * 1e12, delta=1.0)
        expected = (after - characterise.MODEL_LATENCY * decks.UI) % decks.SLOT
        self.assertAlmostEqual(found["t0"] * 1e12, expected * 1e12, delta=1.0)

    def test_later_clock_gives_later_t0(self):
        early = characterise.characterise(bench(), pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 13e-12))
        late = characterise.characterise(bench(), pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 23e-12))
        self.assertAlmostEqual(((late["t0"] - early["t0"]) % decks.SLOT) * 1e12, 10.0, delta=1.0)

    def test_clocks_a_symbol_later_sample_the_next_driver(self):
        # every slicer clock 40 ps later puts phase 0 on the symbols that phase 1 sampled, which a t_0 taken
        # within one UI would not tell apart
        early = characterise.characterise(bench(), pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 13e-12))
        late = characterise.characterise(bench(), pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 53e-12))
        self.assertAlmostEqual(((late["t0"] - early["t0"]) % decks.SLOT) * 1e12, 40.0, delta=1.0)
        later = characterise.characterise(bench(), pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 93e-12))
        self.assertAlmostEqual(((later["t0"] - early["t0"]) % decks.SLOT) * 1e12, 80.0, delta=1.0)

    def test_model_latency_is_the_models(self):
        text = (spice.ROOT / "model" / "include" / "model" / "link.hpp").read_text()
        self.assertIn(f"long latency_symbols = {characterise.MODEL_LATENCY};", text)

    def test_inverted_pulse_fails(self):
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 13e-12, sign=-1.0)
        with self.assertRaises(spice.BenchError):
            characterise.characterise(bench(), path)

    def test_clock_at_the_wrong_rate_fails(self):
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 13e-12, clock_period=8 * decks.UI)
        with self.assertRaises(spice.BenchError):
            characterise.characterise(bench(), path)

    def test_missing_column_fails(self):
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 13e-12, drop="v(sclk0)")
        with self.assertRaisesRegex(spice.BenchError, "sclk0"):
            characterise.characterise(bench(), path)

    def test_slicer_clocks_in_quadrature_have_no_lag(self):
        found = characterise.characterise(bench(), pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 13e-12))
        for lag in found["lags"]:
            self.assertAlmostEqual(lag * 1e12, 0.0, delta=0.05)

    def test_known_lags_of_either_sign(self):
        skews = (1e-12, 3e-12, -2e-12, -2e-12)
        found = characterise.characterise(bench(), pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 13e-12,
                                                                skews=skews))
        for phase in range(4):
            self.assertAlmostEqual(found["lags"][phase] * 1e12, skews[phase] * 1e12, delta=0.05)

    def test_late_sclk0_against_the_grid(self):
        # sclk0 late by 4 ps moves the grid 1 ps and leaves the other three 1 ps early on it
        plain = characterise.characterise(bench(), pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 13e-12))
        found = characterise.characterise(bench(), pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 13e-12,
                                                                skews=(4e-12, 0, 0, 0)))
        for phase, wanted in enumerate((3.0, -1.0, -1.0, -1.0)):
            self.assertAlmostEqual(found["lags"][phase] * 1e12, wanted, delta=0.05)
        self.assertAlmostEqual(((found["t0"] - plain["t0"]) % decks.UI) * 1e12, 1.0, delta=0.05)

    def test_clock_beyond_half_a_ui_fails(self):
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 13e-12, skews=(0, 0, 25e-12, 0))
        with self.assertRaisesRegex(spice.BenchError, "sclk2"):
            characterise.characterise(bench(), path)

    def test_missing_slicer_clock_fails(self):
        path = pulse_table(self.folder.name, [0.0, 0.040, 0.0, 0.0], 120e-12, 13e-12, drop="v(sclk3)")
        with self.assertRaisesRegex(spice.BenchError, "sclk3"):
            characterise.characterise(bench(), path)

    def test_garbled_table_fails(self):
        path = pathlib.Path(self.folder.name) / "wave_char.txt"
        path.write_text("time v(inp)\n0 0.5\n1e-12 abc\n")
        with self.assertRaises(spice.BenchError):
            characterise.read(path)


class GridOffset(unittest.TestCase):
    def edges(self, offset, ringing=()):
        edges = 1e-9 + offset + numpy.arange(12) * 4 * decks.UI
        edges[:len(ringing)] += numpy.asarray(ringing)
        return edges

    def test_known_offset(self):
        found = characterise.grid_offset(self.edges(13e-12, (6e-12, -6e-12, 3e-12, -3e-12)), 1e-9)
        self.assertAlmostEqual(found * 1e12, 13.0, delta=0.01)

    def test_one_late_edge_moves_the_mean_by_its_share(self):
        # the first settled edge 6 ps late, as the supplies' ring left it, over twelve edges
        found = characterise.grid_offset(self.edges(13e-12, (6e-12,)), 1e-9)
        self.assertAlmostEqual(found * 1e12, 13.5, delta=0.1)

    def test_twice_the_offset(self):
        self.assertAlmostEqual(characterise.grid_offset(self.edges(10e-12), 1e-9) * 1e12, 10.0, delta=0.01)
        self.assertAlmostEqual(characterise.grid_offset(self.edges(20e-12), 1e-9) * 1e12, 20.0, delta=0.01)

    def test_early_edges_wrap_to_the_end_of_the_ui(self):
        self.assertAlmostEqual(characterise.grid_offset(self.edges(-5e-12), 1e-9) * 1e12, 35.0, delta=0.01)

    def test_edges_across_the_wrap_average_on_the_circle(self):
        # half the edges 1 ps early and half 1 ps late on a multiple of the UI: the mean is 0, not 20 ps
        found = characterise.grid_offset(self.edges(0.0, (-1e-12, 1e-12) * 6), 1e-9)
        self.assertAlmostEqual(min(found, decks.UI - found) * 1e12, 0.0, delta=0.01)

    def test_spread_edges_fail(self):
        with self.assertRaisesRegex(spice.BenchError, "spread"):
            characterise.grid_offset(self.edges(13e-12, (15e-12,)), 1e-9)

    def test_too_few_edges_fail(self):
        with self.assertRaisesRegex(spice.BenchError, "fewer than three"):
            characterise.grid_offset(self.edges(13e-12)[:2], 1e-9)

    def test_garbled_edge_fails(self):
        edges = self.edges(13e-12)
        edges[3] = numpy.nan
        with self.assertRaisesRegex(spice.BenchError, "finite"):
            characterise.grid_offset(edges, 1e-9)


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

    def starts(self, count):
        return [1e-9 + index * self.HOLD for index in range(count)]

    def edges(self, delays, phase=30e-12):
        return [start + phase + delay for start, delay in zip(self.starts(len(delays)), delays)]

    def test_known_delays(self):
        delays = [0.0, 12e-12, 25e-12, 41e-12]
        found = characterise.delays_from_edges(self.edges(delays), self.starts(4), decks.SLOT)
        for wanted, got in zip(delays, found):
            self.assertAlmostEqual(got * 1e12, wanted * 1e12, places=6)

    def test_twice_the_delays(self):
        once = characterise.delays_from_edges(self.edges([0.0, 10e-12, 20e-12]), self.starts(3), decks.SLOT)
        twice = characterise.delays_from_edges(self.edges([0.0, 20e-12, 40e-12]), self.starts(3), decks.SLOT)
        self.assertAlmostEqual(twice[2] / once[2], 2.0, places=6)

    def test_steps_of_unequal_length(self):
        # two periods, then four: each edge is taken against its own step's start
        starts = [1e-9, 1e-9 + 2 * decks.SLOT, 1e-9 + 6 * decks.SLOT]
        edges = [start + 150e-12 + delay for start, delay in zip(starts, [0.0, 7e-12, 13e-12])]
        found = characterise.delays_from_edges(edges, starts, decks.SLOT)
        self.assertAlmostEqual(found[1] * 1e12, 7.0, places=6)
        self.assertAlmostEqual(found[2] * 1e12, 13.0, places=6)

    def test_edge_that_wrapped_to_the_next_period(self):
        # 150 ps of delay pushes the edge out of its window, so the edge one period earlier is read
        edges = self.edges([0.0, 100e-12, 150e-12 - decks.SLOT])
        found = characterise.delays_from_edges(edges, self.starts(3), decks.SLOT)
        self.assertAlmostEqual(found[2] * 1e12, 150.0, places=6)

    def test_delay_grows_in_order_of_code(self):
        found = characterise.delays_from_edges(self.edges([0.0, 30e-12, 20e-12]), self.starts(3), decks.SLOT)
        self.assertLess(found[2], found[1])

    def test_step_off_the_clock_grid_fails(self):
        starts = self.starts(3)
        starts[2] += 30e-12
        with self.assertRaisesRegex(spice.BenchError, "whole number of periods"):
            characterise.delays_from_edges(self.edges([0.0, 1e-12, 2e-12]), starts, decks.SLOT)

    def test_missing_edge_fails(self):
        with self.assertRaises(spice.BenchError):
            characterise.delays_from_edges(self.edges([0.0, 1e-12]), self.starts(3), decks.SLOT)


class PhaseTrim(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.found = {"clock_swing": 0.1, "clock_common": 0.64}

    def tearDown(self):
        self.folder.cleanup()

    def printed(self, trims, skip=None, garble=None):
        """ngspice's printed edges: the delay line 0.5 ps a code, the trim as given per stepped code."""
        lines = []
        steps = decks.delay_steps()[0]
        for at, _, _, names, read in steps:
            for name in names:
                # the first edge after the read opens, on a grid that the first step's start sets
                code = int(name.split("_")[1])
                delay = 30e-12 + (code * 0.5e-12 if name.startswith("sample") else trims[code])
                value = at + read + (steps[0][0] + delay - at - read) % decks.SLOT
                lines.append(f"{name} = {garble.split(':')[1] if name == f'trim_{garble_code(garble)}' else f'{value:.6e}'}")
        return "\n".join(line for line in lines if not (skip and line.startswith(skip))) + "\n"

    def run_with(self, output):
        with mock.patch.object(characterise, "simulate", return_value=(output, 1.0, 1)), \
                mock.patch.object(characterise, "delay_deck", return_value="* deck\n"):
            return characterise.delay_per_code(bench(), pathlib.Path(self.folder.name), "header.spice", "cells.spice", self.found)

    def test_known_trim_interpolated(self):
        trims = {0: 0.0, 8: 10e-12, 15: 19e-12, 16: 20e-12, 24: 31e-12, 31: 40e-12}
        delays, found = self.run_with(self.printed(trims))
        self.assertEqual(len(delays), 128)
        self.assertAlmostEqual(delays[127] * 1e12, 63.5, places=3)
        self.assertEqual(len(found), 32)
        self.assertEqual(found[0], 0.0)
        for code, wanted in ((4, 5.0), (8, 10.0), (12, 15.143), (16, 20.0), (20, 25.5), (31, 40.0)):
            self.assertAlmostEqual(found[code] * 1e12, wanted, places=2)

    def test_falling_trim_is_kept(self):
        trims = {0: 0.0, 8: 10e-12, 15: 21e-12, 16: 19e-12, 24: 31e-12, 31: 40e-12}
        found = self.run_with(self.printed(trims))[1]
        self.assertLess(found[16], found[15])

    def test_missing_trim_edge_fails(self):
        trims = dict.fromkeys(decks.DELAY_TRIM_POINTS, 0.0)
        with self.assertRaisesRegex(spice.BenchError, "trim 24"):
            self.run_with(self.printed(trims, skip="trim_24"))

    def test_garbled_trim_edge_fails(self):
        trims = dict.fromkeys(decks.DELAY_TRIM_POINTS, 0.0)
        with self.assertRaisesRegex(spice.BenchError, "trim_16"):
            self.run_with(self.printed(trims, garble="16:2.0e-9x"))

    def deck(self):
        netlist = pathlib.Path(self.folder.name) / "cells.spice"
        netlist.write_text("\n".join(path.read_text() for path in sorted((spice.ROOT / "circuits").glob("*.sp"))))
        return decks.delay_deck(bench(), "header.spice", netlist, self.found)

    def test_slicer_clocks_carry_the_slicers_gates(self):
        loads = [line for line in self.deck().splitlines() if line.startswith("xph")]
        self.assertEqual(loads, ["xph0 sclk0 vddb 0 slicer_clock_gates"])

    def test_spine_carries_seven_lanes_loads(self):
        spine = [line for line in self.deck().splitlines() if line.startswith("xspine")]
        self.assertEqual(spine, ["xspine1 rph0 rph1 rph2 rph3 vddb 0 rx_lane_load lanes=7"])

    def test_clock_path_draws_the_lane_decks_mismatch(self):
        folder = pathlib.Path(self.folder.name)
        corner_header.main_for("tt", folder)
        text = self.deck()
        whole = decks.Lane({"vdd": VDD, "corner": "tt"}, [])
        lane_text = whole.deck("lane", folder, folder / "header.spice", folder / "cells.spice", [0] * 64, 0, decks.default_codes(),
                               1e-9, ["v(inp)"], "wave.txt")
        # a slicer's key starts at its phase, below rx_data in the lane deck
        delay, lane_deck = ({key[key.find(".xph"):] if ".xph" in key else key: value for key, value in offsets(folder, deck, name).items()}
                            for deck, name in ((text, "delay.sp"), (lane_text, "lane.sp")))
        for part in (".xrxclock.xdiv.", ".xrxclock.xcmos.", ".xrxlaneclock.xdly.", ".xrxlaneclock.xbuf."):
            own = {name: value for name, value in delay.items() if part in name}
            self.assertGreater(len(own), 8, part)
            self.assertEqual(own, {name: lane_deck[name] for name in own})

    def test_deck_steps_one_phase(self):
        text = self.deck()
        sources = {line.split()[0]: line for line in text.splitlines() if line.startswith(("Vptrim_", "Vdly"))}
        # phase 0's path alone is whole, so only its trim has sources
        self.assertEqual(len(sources), 12)
        # phase 0 sits at 16 through the delay steps and steps 0, 8, 15, 24 and 31 at delay code 64
        steps = decks.delay_steps()[0]
        trims = [step for step in steps if step[2] != decks.DELAY_TRIM_PRESET]
        self.assertEqual([step[2] for step in trims], [0, 8, 15, 24, 31])
        for at, code, trim, names, read in steps:
            for source, wanted in (("Vptrim_0_", trim), ("Vdly", code)):
                got = sum(pwl_value(sources[f"{source}{bit}"], at + read) / VDD * (1 << bit) for bit in range(5 if source == "Vptrim_0_" else 7))
                self.assertAlmostEqual(got, wanted, msg=names)
            for name in names:
                self.assertIn(f"meas tran {name} when v(sclk0)={VDD / 2:.4f} rise=1 td={(at + read) * 1e12:.0f}p", text)
        self.assertEqual(sorted(name for step in steps for name in step[3] if name.startswith("trim")),
                         sorted(f"trim_{code}" for code in decks.DELAY_TRIM_POINTS))
        self.assertEqual(next(step for step in steps if "trim_16" in step[3])[3], ["sample_64", "trim_16"])
        # every step is a whole number of periods long, and one that changes the delay code at least four
        ends = [step[0] for step in steps[1:]] + [decks.delay_steps()[1]]
        for index, ((at, code, *_), end) in enumerate(zip(steps, ends)):
            if index < len(steps) - 1:
                self.assertAlmostEqual((end - at) / decks.SLOT, round((end - at) / decks.SLOT))
            if index == 0 or code != steps[index - 1][1]:
                self.assertGreaterEqual(end - at, 4 * decks.SLOT - 1e-15)
        line = next(line for line in text.splitlines() if line.startswith("xrxlaneclock"))
        self.assertIn("dly6 ptrim_0_0 ptrim_0_1", line)
        self.assertIn("ptrim_0_4 en sclk0 ring_clk vddb 0 lane_phase0", line)
        self.assertIn("meas tran trim_31 when v(sclk0)", text)


def offsets(folder, text, name):
    deck = pathlib.Path(folder) / name
    deck.write_text(text)
    return mismatch.offsets(mismatch.read_deck(deck), 11, 0.02)


def garble_code(garble):
    return int(garble.split(":")[0]) if garble else None


def pwl_value(line, at):
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times = [float(word.rstrip("p")) * 1e-12 for word in words[0::2]]
    return float(numpy.interp(at, times, [float(word) for word in words[1::2]]))


class PulseDeck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        folder = pathlib.Path(self.folder.name)
        corner_header.main_for("tt", folder)
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.netlist.write_text("\n".join(path.read_text() for path in sorted((spice.ROOT / "circuits").glob("*.sp"))))
        self.owner = decks.Lane({"vdd": VDD, "corner": "tt"}, [])
        self.owner.first_symbol = self.owner.phase_start + 2 * decks.SLOT
        pattern, self.neighbours, length = characterise.pulse_pattern()
        self.text = self.owner.pulse_deck("pulse deck", folder, self.header, self.netlist, pattern, characterise.BACKGROUND,
                                          self.owner.symbol_time(length), ["v(inp)"], "wave.txt", self.neighbours)

    def tearDown(self):
        self.folder.cleanup()

    def devices(self, text, name):
        deck = pathlib.Path(self.folder.name) / name
        deck.write_text(text)
        return mismatch.offsets(mismatch.read_deck(deck), 11, 0.02)

    def test_clock_buffer_draws_the_lane_decks_mismatch(self):
        lane_deck = decks.Lane({"vdd": VDD, "corner": "tt"}, [])
        text = lane_deck.deck("lane", pathlib.Path(self.folder.name), self.header, self.netlist, [0] * 64, 0,
                              decks.default_codes(), 1e-9, ["v(inp)"], "wave.txt")
        pulse = {name: value for name, value in self.devices(self.text, "pulse.sp").items() if ".xtxcore.xclkbuf." in name}
        whole = {name: value for name, value in self.devices(text, "lane.sp").items() if ".xtxcore.xclkbuf." in name}
        self.assertGreater(len(pulse), 10)
        self.assertEqual(pulse, {name: whole[name] for name in pulse})

    def test_neighbours_pulse_on_their_own_symbols(self):
        drivers, others = characterise.pulse_symbols()
        for name in characterise.NEIGHBOURS:
            source = next(line for line in self.text.splitlines() if line.startswith(f"V{name}p "))
            for number in (others[name] - 1, others[name], others[name] + 1):
                # the differential level is 2 x 0.25 V x level / 3 at the source, on the common mode vdd - 0.32
                at = self.owner.symbol_time(number) + 20e-12
                level = (pwl_value(source, at) - (VDD - 0.32)) / 0.25 * 3
                self.assertAlmostEqual(level, characterise.NEIGHBOUR_LEVEL if number == others[name] else 0.0, places=3)

    def test_spine_carries_seven_lanes_loads(self):
        spine = [line for line in self.text.splitlines() if line.startswith("xspine")]
        self.assertEqual(spine, ["xspine1 rph0 rph1 rph2 rph3 vddb 0 rx_lane_load lanes=7"])
        self.assertIn("gminsteps=0", self.text)

    def test_every_driver_sends_one_pulse(self):
        drivers = characterise.pulse_symbols()[0]
        self.assertEqual(sorted(number % 4 for number in drivers.values()), [0, 1, 2, 3])
        self.assertEqual({driver: number % 4 for driver, number in drivers.items()}, {0: 0, 1: 1, 2: 2, 3: 3})
        for driver, number in drivers.items():
            source = next(line for line in self.text.splitlines() if line.startswith(f"Vmain_b1_{driver} "))
            change = self.owner.symbol_time(number) - 60e-12
            self.assertAlmostEqual(pwl_value(source, change - 1e-12), 0.0)
            self.assertAlmostEqual(pwl_value(source, change + 25e-12), VDD)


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
    """The state check of the PRBS run and the pulse deck on a written table, with the divider's edges of the common tests."""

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
            self.assertEqual(lane.divider_state_of(bench(), self.write(folder, initial=1), bench().first_symbol, "PRBS run"), 0)

    def test_other_state_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.BenchError):
                lane.divider_state_of(bench(), self.write(folder, initial=0), bench().first_symbol, "PRBS run")

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.BenchError):
                lane.divider_state_of(bench(), pathlib.Path(folder) / "wave.txt", bench().first_symbol, "PRBS run")

    def test_settled_after_the_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.BenchError):
                lane.divider_state_of(bench(), self.write(folder, initial=1), 2.4e-9, "pulse deck")


class Neighbours(unittest.TestCase):
    def test_generator_gives_the_documented_first_word(self):
        # word 0 of prbs_words (5f2b9a278a18207f) comes from the seven bits ahead of seven ones
        self.assertEqual(decks.generator_levels(42, 32), decks.levels_of([0x5F2B9A278A18207F]))

    def test_each_seed_repeats_every_127_symbols(self):
        for lane_number in range(8):
            levels = decks.generator_levels(decks.lane_seed(lane_number), 3 * 127)
            self.assertEqual(levels[127:254], levels[:127])
            self.assertNotEqual(levels[1:128], levels[:127])
            self.assertEqual(sorted(set(levels)), [-3, -1, 1, 3])

    def test_seeds_are_the_logics(self):
        text = (spice.ROOT / "rtl" / "die_a.sv").read_text()
        self.assertIn("prbs_gen #(.SEED(7'((l * 19) % 127 + 1)))", text)
        self.assertEqual([decks.lane_seed(number) for number in (0, 1, 7)], [1, 20, 7])

    def test_zero_seed_fails(self):
        for seed in (0, 128):
            with self.assertRaises(spice.BenchError):
                decks.generator_levels(seed, 8)

    def test_neighbours_wrap_at_their_period(self):
        levels = decks.neighbour_levels(300)
        for name, lane_number in decks.NEIGHBOUR_LANES.items():
            period = decks.generator_levels(decks.lane_seed(lane_number), 127)
            self.assertEqual(levels[name], (period * 3)[:300])

    def deck(self, delay):
        owner = bench()
        owner.neighbour_delay = delay
        owner.symbols = [0] * 192
        return owner, owner.line_and_channel(False)

    def test_neighbours_start_at_the_lanes_launch(self):
        for delay in (0.0, 45e-12, 90e-12):
            owner, lines = self.deck(delay)
            for name in characterise.NEIGHBOURS:
                source = next(line for line in lines if line.startswith(f"V{name}p "))
                first = decks.neighbour_levels(1)[name][0]
                start = owner.first_symbol + delay
                self.assertAlmostEqual(pwl_value(source, start - 1e-12), VDD - 0.32)
                self.assertAlmostEqual(pwl_value(source, start + 20e-12), VDD - 0.32 + first / 3 * 0.25, places=3)

    def test_neighbours_terminated_off_the_lanes_supplies(self):
        _, lines = self.deck(0.0)
        terms = {line.split()[0]: line.split()[3] for line in lines if line.endswith(" rx_term")}
        self.assertEqual(terms, {"xagg1term": "vddn", "xagg2term": "vddn", "xrxterm": "vddb"})
        self.assertIn("Vsupn vddn 0 {vdd}", lines)


def launch_table(folder, driver_launch, neighbour_launch, drop=None, height=0.25):
    """The pulse deck's near ends: each driver's pulse rising at its symbol plus driver_launch, each neighbour's
    at its symbol plus neighbour_launch, both 20 ps edges centred there."""
    owner = bench()
    drivers, others = characterise.pulse_symbols()
    length = characterise.pulse_pattern()[2]
    time = numpy.arange(0, owner.symbol_time(length + 2), 0.5e-12)

    def pulse(start, top):
        rise = numpy.clip((time - start) / 20e-12 + 0.5, 0, 1)
        fall = numpy.clip((time - start - decks.UI) / 20e-12 + 0.5, 0, 1)
        return top * (rise - fall)

    victim = -height / 3 + sum(pulse(owner.symbol_time(number) + driver_launch, 2 * height / 3) for number in drivers.values())
    columns = {"time": time, "v(outp)": 0.5 + victim / 2, "v(outn)": 0.5 - victim / 2}
    for name in characterise.NEIGHBOURS:
        wave = pulse(owner.symbol_time(others[name]) + neighbour_launch, height)
        columns[f"v({name}p)"] = VDD - 0.32 + wave / 2
        columns[f"v({name}n)"] = VDD - 0.32 - wave / 2
    if drop:
        del columns[drop]
    path = pathlib.Path(folder) / "wave_char.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        numpy.savetxt(handle, numpy.column_stack(list(columns.values())), fmt="%.6e")
    return path


class LaunchDelay(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_known_delay(self):
        self.assertAlmostEqual(characterise.launch_delay(bench(), launch_table(self.folder.name, 52e-12, 7e-12)), 45e-12, delta=0.2e-12)

    def test_twice_the_delay(self):
        self.assertAlmostEqual(characterise.launch_delay(bench(), launch_table(self.folder.name, 97e-12, 7e-12)), 90e-12, delta=0.2e-12)

    def test_neighbours_later_than_the_lane(self):
        self.assertAlmostEqual(characterise.launch_delay(bench(), launch_table(self.folder.name, 12e-12, 27e-12)), -15e-12, delta=0.2e-12)

    def test_missing_near_end_fails(self):
        for column in ("v(outn)", "v(agg2p)"):
            with self.assertRaises(spice.BenchError):
                characterise.launch_delay(bench(), launch_table(self.folder.name, 52e-12, 7e-12, drop=column))

    def test_no_pulse_fails(self):
        with self.assertRaisesRegex(spice.BenchError, "no pulse"):
            characterise.launch_delay(bench(), launch_table(self.folder.name, 52e-12, 7e-12, height=0.001))

    def test_garbled_table_fails(self):
        path = launch_table(self.folder.name, 52e-12, 7e-12)
        text = path.read_text().splitlines()
        text[40] = text[40].replace("e", "x", 1)
        path.write_text("\n".join(text) + "\n")
        with self.assertRaises(spice.BenchError):
            characterise.launch_delay(bench(), path)


def clock_table(first_edges, stop=3e-9, ring=0.0, ring_decay=0.0):
    """Slicer clocks of 160 ps period that start at their first rising edges, low before, and both supplies
    ringing at 1.9 GHz from 0.2 ns."""
    time = numpy.arange(0, stop, 0.5e-12)
    table = {"time": time}
    for phase, first in enumerate(first_edges):
        into = numpy.mod(time - first + 5e-12, decks.SLOT)
        table[f"sclk{phase}"] = numpy.where((time >= first - 5e-12) & (into < 80e-12), VDD * numpy.clip(into / 10e-12, 0, 1), 0.0)
    swing = ring * numpy.exp(-numpy.clip(time - 0.2e-9, 0, None) * ring_decay) * numpy.sin(2 * numpy.pi * 1.9e9 * time)
    table["vdda"] = VDD + swing
    table["vddb"] = VDD - 0.5 * swing
    return table


class SteadyState(unittest.TestCase):
    EDGES = [0.53e-9, 0.57e-9, 0.61e-9, 0.65e-9]

    def test_first_edges(self):
        edges = lane.first_edges(clock_table(self.EDGES), VDD)
        for found, wanted in zip(edges, self.EDGES):
            self.assertAlmostEqual(found, wanted, delta=0.1e-12)

    def test_clock_that_never_rises_fails(self):
        table = clock_table(self.EDGES)
        table["sclk2"] = numpy.zeros_like(table["time"])
        with self.assertRaisesRegex(spice.BenchError, "sclk2"):
            lane.first_edges(table, VDD)
        del table["sclk2"]
        with self.assertRaisesRegex(spice.BenchError, "sclk2"):
            lane.first_edges(table, VDD)

    def test_first_sample_in_the_window(self):
        table = clock_table(self.EDGES)
        # sclk1 rises at 0.57 + 2 x 0.16 ns, the first edge after 0.88 ns
        self.assertAlmostEqual(lane.first_sample(table, VDD, 0.88e-9, 2e-9), 0.89e-9, delta=0.1e-12)
        self.assertAlmostEqual(lane.first_sample(table, VDD, 0.90e-9, 2e-9), 0.93e-9, delta=0.1e-12)
        with self.assertRaises(spice.BenchError):
            lane.first_sample(table, VDD, 0.90e-9, 0.92e-9)

    def test_margin_against_the_last_phase(self):
        # phase 3 starts last, at 0.65 ns, so it has run two periods at 0.97 ns
        self.assertAlmostEqual(lane.settled_margin(1.01e-9, self.EDGES), 40e-12)
        self.assertAlmostEqual(lane.settled_margin(1.17e-9, self.EDGES), 200e-12)
        self.assertAlmostEqual(lane.settled_margin(0.97e-9, self.EDGES), 0.0)

    def test_early_sample_fails_on_its_phase_in_either_order(self):
        with self.assertRaisesRegex(spice.BenchError, "phase 3's"):
            lane.settled_margin(0.93e-9, self.EDGES)
        with self.assertRaisesRegex(spice.BenchError, "phase 0's"):
            lane.settled_margin(0.93e-9, list(reversed(self.EDGES)))
        with self.assertRaisesRegex(spice.BenchError, "phase 1's"):
            lane.settled_margin(0.93e-9, [0.53e-9, 0.66e-9, 0.57e-9, 0.61e-9])

    def test_ring_over_one_period(self):
        table = clock_table(self.EDGES, ring=0.004)
        self.assertAlmostEqual(lane.ring_at(table, 1.0e-9), 0.008, delta=0.05e-3)
        table = clock_table(self.EDGES, ring=0.008)
        self.assertAlmostEqual(lane.ring_at(table, 1.0e-9), 0.016, delta=0.1e-3)
        # the ring decays by a factor of e in a nanosecond, so it is smaller a nanosecond later
        table = clock_table(self.EDGES, ring=0.008, ring_decay=1e9)
        ratio = lane.ring_at(table, 2.0e-9) / lane.ring_at(table, 1.0e-9)
        self.assertGreater(ratio, 0.3)
        self.assertLess(ratio, 0.5)

    def test_ring_on_either_supply(self):
        table = clock_table(self.EDGES, ring=0.004)
        table["vdda"], table["vddb"] = table["vddb"], table["vdda"]
        self.assertAlmostEqual(lane.ring_at(table, 1.0e-9), 0.008, delta=0.05e-3)

    def test_ring_outside_the_run_or_without_a_supply_fails(self):
        table = clock_table(self.EDGES, ring=0.004)
        with self.assertRaises(spice.BenchError):
            lane.ring_at(table, 2.8e-9)
        del table["vddb"]
        with self.assertRaisesRegex(spice.BenchError, "vddb"):
            lane.ring_at(table, 1.0e-9)


class PreloadError(unittest.TestCase):
    def test_running_current_above_the_operating_point(self):
        # 20 mA at the operating point (bench load included), 14 mW running at 0.7 V
        table = {"time": [0.0, 1e-9], "i(vsupa)": [-0.020, -0.021], "i(vsupb)": [-0.010, -0.012]}
        self.assertAlmostEqual(lane.preload_error(table, 0.014, VDD, "a"), 0.0)
        self.assertAlmostEqual(lane.preload_error(table, 0.0154, VDD, "a"), 0.002)
        self.assertAlmostEqual(lane.preload_error(table, 0.0056, VDD, "b"), -0.002)

    def test_missing_supply_fails(self):
        with self.assertRaisesRegex(spice.BenchError, "vsupb"):
            lane.preload_error({"time": [0.0], "i(vsupa)": [-0.02]}, 0.014, VDD, "b")


def phase_sources(shift=0.0):
    eye, model = {}, {}
    for phase in range(4):
        for source, key in ((eye, "phase{}_{}"), (model, "model.phase{}_{}")):
            offset = shift if source is model else 0.0
            source[key.format(phase, "eye_height_mv")] = 50.0 + phase + offset
            for index, level in enumerate(lane.LEVEL_NAMES):
                source[key.format(phase, f"mean_{level}_mv")] = (2 * index - 3) * 50.0 + phase + offset
    eye.update({"phase_eye_height_min_mv": 50.0, "phase_eye_worst": 0})
    model.update({"model.phase_eye_height_min_mv": 50.0 + shift, "model.phase_eye_worst": 0})
    return eye, model


class PhaseFigures(unittest.TestCase):
    def printed(self, eye, model):
        with mock.patch("builtins.print") as printer:
            lane.phase_figures(eye, model)
        return spice.figures("\n".join(call.args[0] for call in printer.call_args_list))

    def test_both_sides_printed(self):
        found = self.printed(*phase_sources(shift=4.0))
        self.assertEqual(found["phase2_eye_height_mv"], 52.0)
        self.assertEqual(found["model_phase2_eye_height_mv"], 56.0)
        self.assertEqual(found["phase3_level_p3_mv"], 153.0)
        self.assertEqual(found["model_phase0_level_m3_mv"], -146.0)
        self.assertEqual(found["model_phase_eye_height_min_mv"], 54.0)

    def test_missing_figure_fails(self):
        for side, name in ((0, "phase1_mean_p1_mv"), (1, "model.phase3_eye_height_mv"), (1, "model.phase_eye_worst")):
            sources = phase_sources()
            del sources[side][name]
            with self.assertRaisesRegex(spice.BenchError, name):
                self.printed(*sources)


class ComparedWindow(unittest.TestCase):
    def test_rotation_zero_is_the_word_after_the_warm_up(self):
        owner = bench()
        start, end = lane.compared_window(owner, {"latency_words": 0, "rotation": 0, "symbols": 128})
        self.assertAlmostEqual(start, owner.first_symbol + decks.WORD)
        self.assertAlmostEqual(end - start, 128 * decks.UI)

    def test_rotation_moves_the_window_earlier(self):
        # received symbol 32 holds sent symbol 9
        owner = bench()
        start, _ = lane.compared_window(owner, {"latency_words": 0, "rotation": 23, "symbols": 128})
        self.assertAlmostEqual(start, owner.first_symbol + 9 * decks.UI)

    def test_delay_past_the_warm_up_starts_at_the_first_symbol(self):
        owner = bench()
        start, end = lane.compared_window(owner, {"latency_words": 1, "rotation": 5, "symbols": 123})
        self.assertAlmostEqual(start, owner.first_symbol)
        self.assertAlmostEqual(end - start, 123 * decks.UI)

    def test_garbled_comparison_fails(self):
        for compared in ({"latency_words": 0, "rotation": 32, "symbols": 128},
                         {"latency_words": 0, "rotation": -1, "symbols": 128},
                         {"latency_words": 0, "rotation": 3, "symbols": 0}):
            with self.assertRaises(spice.BenchError):
                lane.compared_window(bench(), compared)


if __name__ == "__main__":
    unittest.main()
