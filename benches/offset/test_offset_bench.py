import os
import pathlib
import statistics
import sys
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import offset_bench as bench  # noqa: E402

MV = 1e-3


def slicer(offset, lsb=3 * MV, sign=1):
    """A slicer whose decision is 1 when the input is above offset + sign * code * lsb."""
    calls = []

    def decide(code, volts):
        calls.append((code, volts))
        return 1 if volts > offset + sign * code * lsb else 0

    decide.calls = calls
    return decide


class TrimSearch(unittest.TestCase):
    def test_negative_offset_steps_up(self):
        decide = slicer(-10 * MV)
        self.assertEqual(bench.drive(bench.trim_search(), lambda code: decide(code, 0.0)), (4, 1))
        self.assertEqual([code for code, _ in decide.calls], [0, 1, 2, 3, 4])

    def test_positive_offset_steps_down(self):
        decide = slicer(10 * MV)
        self.assertEqual(bench.drive(bench.trim_search(), lambda code: decide(code, 0.0)), (-4, 0))

    def test_toggle_on_the_last_code_passes(self):
        # -92 mV + 31 * 3 mV = +1 mV
        decide = slicer(-92 * MV)
        self.assertEqual(bench.drive(bench.trim_search(), lambda code: decide(code, 0.0))[0], 31)

    def test_offset_beyond_the_top_code_fails(self):
        decide = slicer(-100 * MV)
        with self.assertRaises(bench.BenchError):
            bench.drive(bench.trim_search(), lambda code: decide(code, 0.0))

    def test_offset_beyond_the_bottom_code_fails(self):
        decide = slicer(100 * MV)
        with self.assertRaises(bench.BenchError):
            bench.drive(bench.trim_search(), lambda code: decide(code, 0.0))

    def test_swapped_trim_polarity_fails(self):
        decide = slicer(-10 * MV, sign=-1)
        with self.assertRaises(bench.BenchError):
            bench.drive(bench.trim_search(), lambda code: decide(code, 0.0))

    def test_garbled_decision_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.drive(bench.trim_search(), lambda code: None)


class TripSearch(unittest.TestCase):
    def test_known_trip_point(self):
        decide = slicer(1.234 * MV)
        found = bench.drive(bench.trip_search(0.0, 4.5 * MV, 0.2 * MV), lambda volts: decide(0, volts))
        self.assertAlmostEqual(found, 1.234 * MV, delta=0.1 * MV)

    def test_trip_outside_the_first_interval_is_found(self):
        decide = slicer(-7.3 * MV)
        found = bench.drive(bench.trip_search(0.0, 2 * MV, 0.2 * MV), lambda volts: decide(0, volts))
        self.assertAlmostEqual(found, -7.3 * MV, delta=0.1 * MV)
        decide = slicer(9.1 * MV)
        found = bench.drive(bench.trip_search(0.0, 2 * MV, 0.2 * MV), lambda volts: decide(0, volts))
        self.assertAlmostEqual(found, 9.1 * MV, delta=0.1 * MV)

    def test_trip_near_the_limit_is_found(self):
        decide = slicer(-0.2)
        found = bench.drive(bench.trip_search(-0.1, 0.1, 0.2 * MV), lambda volts: decide(0, volts))
        self.assertAlmostEqual(found, -0.2, delta=0.1 * MV)

    def test_trip_beyond_the_limit_fails(self):
        decide = slicer(0.3)
        with self.assertRaises(bench.BenchError):
            bench.drive(bench.trip_search(-0.1, 0.1, 0.2 * MV), lambda volts: decide(0, volts))

    def test_inverted_decision_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.drive(bench.trip_search(-1 * MV, 1 * MV, 0.2 * MV), lambda volts: 0 if volts > 0 else 1)

    def test_garbled_decision_inside_the_interval_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.drive(bench.trip_search(-1 * MV, 1 * MV, 0.2 * MV), lambda volts: None if volts == 0 else int(volts > 0))

    def test_decision_that_never_changes_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.drive(bench.trip_search(-1 * MV, 1 * MV, 0.2 * MV), lambda volts: 1)

    def test_empty_interval_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.drive(bench.trip_search(1 * MV, 1 * MV, 0.2 * MV), lambda volts: 1)

    def test_lockstep_finds_each_trip(self):
        trips = {"a": -20 * MV, "b": 3 * MV, "c": 41 * MV}
        searches = {name: bench.trip_search(-60 * MV, 60 * MV, 0.2 * MV) for name in trips}
        found, rounds = bench.lockstep(searches, lambda settings: {name: int(volts > trips[name])
                                                                   for name, volts in settings.items()})
        for name, trip in trips.items():
            self.assertAlmostEqual(found[name], trip, delta=0.1 * MV)
        self.assertLessEqual(rounds, 12)


class Seed(unittest.TestCase):
    def test_known_slicer(self):
        # -10.6 mV + 4 * 2.9 mV = +1.0 mV, and code 3 leaves -1.9 mV
        decide = slicer(-10.6 * MV, lsb=2.9 * MV)
        result = bench.seed_result(decide)
        self.assertEqual(result["code"], 4)
        self.assertAlmostEqual(result["residual"], 1.0 * MV, delta=0.1 * MV)
        self.assertAlmostEqual(result["raw"], -10.6 * MV, delta=0.25 * MV)

    def test_positive_offset_leaves_a_negative_residual(self):
        decide = slicer(7.9 * MV, lsb=3.1 * MV)
        result = bench.seed_result(decide)
        self.assertEqual(result["code"], -3)
        self.assertAlmostEqual(result["residual"], -1.4 * MV, delta=0.1 * MV)
        self.assertAlmostEqual(result["raw"], 7.9 * MV, delta=0.25 * MV)

    def test_no_setting_is_simulated_twice(self):
        decide = slicer(-10.6 * MV, lsb=2.9 * MV)
        bench.seed_result(decide)
        self.assertEqual(len(decide.calls), len(set(decide.calls)))

    def test_residual_is_measured_at_the_trimmed_code(self):
        decide = slicer(-10.6 * MV, lsb=2.9 * MV)
        bench.seed_result(decide)
        codes = {code for code, volts in decide.calls if volts != 0.0}
        self.assertEqual(codes, {0, 4})


class Summary(unittest.TestCase):
    def results(self, residuals, raws, codes):
        return [{"residual": r, "raw": w, "code": c} for r, w, c in zip(residuals, raws, codes)]

    def test_known_figures(self):
        raws = [-10 * MV, 4 * MV, 12 * MV]
        codes = [4, -1, -4]
        # every code moves the threshold by exactly 3 mV
        residuals = [w + 3 * MV * c for w, c in zip(raws, codes)]
        figures = bench.summary(self.results(residuals, raws, codes))
        self.assertAlmostEqual(figures["residual"], 2 * MV, delta=1e-12)
        self.assertAlmostEqual(figures["raw_max"], 12 * MV, delta=1e-12)
        self.assertAlmostEqual(figures["raw_sigma"], statistics.stdev(raws), delta=1e-12)
        self.assertAlmostEqual(figures["trim_lsb"], 3 * MV, delta=1e-12)
        self.assertEqual(figures["largest_code"], 4)

    def test_worst_residual_in_both_orders(self):
        for residuals in ([1 * MV, -2.5 * MV], [-2.5 * MV, 1 * MV]):
            raws = [r - 3 * MV for r in residuals]
            figures = bench.summary(self.results(residuals, raws, [1, 1]))
            self.assertAlmostEqual(figures["residual"], 2.5 * MV, delta=1e-12)
            self.assertAlmostEqual(figures["residual_signed"], -2.5 * MV, delta=1e-12)

    def test_largest_raw_in_both_orders(self):
        for raws in ([-20 * MV, 7 * MV], [7 * MV, -20 * MV]):
            figures = bench.summary(self.results([1 * MV, 1 * MV], raws, [7, -2]))
            self.assertAlmostEqual(figures["raw_max"], 20 * MV, delta=1e-12)

    def test_one_seed_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.summary(self.results([1 * MV], [-2 * MV], [1]))

    def test_untrimmed_code_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.summary(self.results([1 * MV, 1 * MV], [1 * MV, -2 * MV], [0, 1]))


class Decisions(unittest.TestCase):
    places = [(1, 2)]

    def test_high_and_low_outputs(self):
        self.assertEqual(bench.read_decisions("offset_end = 1.000000e-10\nq_1_2 = 6.99e-01\n", self.places, 0.7), {(1, 2): 1})
        self.assertEqual(bench.read_decisions("offset_end = 1.000000e-10\nq_1_2 = 3.1e-04\n", self.places, 0.7), {(1, 2): 0})

    def test_missing_decision_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_decisions("offset_end = 1.000000e-10\n", self.places, 0.7)

    def test_garbled_decision_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_decisions("offset_end = 1.000000e-10\nq_1_2 = nan(ind)x\n", self.places, 0.7)
        with self.assertRaises(bench.BenchError):
            bench.read_decisions("offset_end = 1.000000e-10\nq_1_2 = 5.0\n", self.places, 0.7)

    def test_short_transient_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_decisions("offset_end = 4.0e-11\nq_1_2 = 6.99e-01\n", self.places, 0.7)
        with self.assertRaises(bench.BenchError):
            bench.read_decisions("q_1_2 = 6.99e-01\n", self.places, 0.7)


class Faults(unittest.TestCase):
    def test_recovered_operating_point_is_no_fault(self):
        lines = ["Note: Starting dynamic gmin stepping\n", "Warning: Dynamic gmin stepping failed\n",
                 "Warning: singular matrix:  check node n.xph1.xthr2.npa2#t\n", "Note: Source stepping completed\n",
                 "ngspice 12 -> alter vtrim_1_2_0 = 0\n"]
        self.assertEqual(bench.fault_lines(lines), [])

    def test_errors_and_aborts_are_faults(self):
        lines = ["Error: no such vector q_1_2\n", "doAnalyses: TRAN:  Timestep too small; time = 4.1e-11\n",
                 "tran simulation(s) aborted\n"]
        self.assertEqual(bench.fault_lines(lines), lines)


class Setup(unittest.TestCase):
    def test_code_bits_are_twos_complement(self):
        self.assertEqual(bench.code_bits(-1, 6), [1] * 6)
        self.assertEqual(bench.code_bits(5, 6), [1, 0, 1, 0, 0, 0])
        self.assertEqual(bench.code_bits(-32, 6), [0, 0, 0, 0, 0, 1])
        with self.assertRaises(bench.BenchError):
            bench.code_bits(32, 6)

    def test_missing_signoff_setting_fails(self):
        args = type("Args", (), {"corner": None, "dir": None})()
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                                          "SIGNOFF_VDD": "0.7", "SIGNOFF_OFFSET_SAMPLES": "30"}, clear=True):
            with self.assertRaises(bench.BenchError):
                bench.corner_setup(args)

    def test_deck_names_the_lane_instances(self):
        text = bench.deck("* offset", "header.spice", "cells.spice", {1: [2]})
        for line in ("Xslc2 inp2 inn2 auxp2 auxn2 sclk t2 t2b vdd vss slicer", "Xdec vss vdd vdd t2 t2b msb lsb vdd vss rx_decode"):
            self.assertIn(line, text)
        self.assertRegex(text, r"(?m)^xph1 .* offset_front1$")


if __name__ == "__main__":
    unittest.main()
