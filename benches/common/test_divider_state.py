import pathlib
import sys
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import divider_state  # noqa: E402

VDD = 0.7
STEP = 0.5e-12
HALF = 40e-12


def square(time, start, delay, low, high, first_low=True):
    """A clock of 80 ps period from start + delay, its first half low when first_low; mid-level before."""
    wave = numpy.full_like(time, (low + high) / 2)
    running = time >= start + delay
    halves = numpy.floor((time[running] - start - delay) / HALF).astype(int)
    wave[running] = numpy.where(halves % 2 == (0 if first_low else 1), low, high)
    return wave


def run(initial, slip_at=None, pad_delay=0.0, cp_delay=25e-12, ck_delay=15e-12, i_delay=20e-12, spine_delay=50e-12,
        first_low=True, stop=2.0e-9):
    """A table as a lane run writes it: the pads start with a negative half at 0.3 ns, and i toggles on every rising
    edge of ck from its initial level."""
    time = numpy.arange(0.0, stop, STEP)
    start = 0.3e-9 + pad_delay
    plus = square(time, start, 0.0, 0.55, 0.65, first_low)
    minus = square(time, start, 0.0, 0.65, 0.55, first_low)
    # no clock before start: both pads at the same level
    plus[time < start], minus[time < start] = 0.6, 0.6
    cp = square(time, start, cp_delay, 0.4, 0.7, first_low)
    cn = square(time, start, cp_delay, 0.7, 0.4, first_low)
    cp[time < start + cp_delay], cn[time < start + cp_delay] = 0.55, 0.55
    ck = square(time, start, cp_delay + ck_delay, 0.0, VDD, first_low)
    ck[time < start + cp_delay + ck_delay] = 0.0
    rises = start + cp_delay + ck_delay + (HALF if first_low else 0.0) + 2 * HALF * numpy.arange(200)
    level, divided, spine = initial, numpy.empty_like(time), numpy.empty_like(time)
    divided[:] = VDD * initial
    for number, edge in enumerate(rises):
        if slip_at is not None and number == slip_at:
            continue
        level = 1 - level
        divided[time >= edge + i_delay] = VDD * level
    spine[:] = VDD * initial
    shift = int(round(spine_delay / STEP))
    spine[shift:] = divided[:-shift]
    return {"time": time, "clkp_far": plus, "clkn_far": minus, "xrxclock.cp": cp, "xrxclock.cn": cn,
            "xrxclock.xdiv.ck": ck, "xrxclock.i": divided, "rph0": spine}


class Holds(unittest.TestCase):
    def test_state_zero_starts_with_i_and_q_high(self):
        held = divider_state.storage(0)
        self.assertEqual((held["ck"], held["ma"], held["sa"]), (0.0, 0.0, 0.0))

    def test_state_one_swaps_the_storage(self):
        held = divider_state.storage(1)
        self.assertEqual((held["ck"], held["ma"], held["sa"]), (0.0, 1.0, 1.0))

    def test_no_third_state(self):
        for state in (2, -1, "0", None):
            with self.assertRaises(divider_state.DividerStateError):
                divider_state.storage(state)


class Reading(unittest.TestCase):
    def test_i_high_at_start_is_state_zero(self):
        # edge 0 takes i low, so i and rph0 rise on the odd edges
        self.assertEqual(divider_state.seen_state(run(initial=1), VDD, settled=0.8e-9), 0)

    def test_i_low_at_start_is_state_one(self):
        self.assertEqual(divider_state.seen_state(run(initial=0), VDD, settled=0.8e-9), 1)

    def test_swapped_pads_read_the_other_state(self):
        table = run(initial=1)
        table["clkp_far"], table["clkn_far"] = table["clkn_far"], table["clkp_far"].copy()
        table["xrxclock.cp"], table["xrxclock.cn"] = table["xrxclock.cn"], table["xrxclock.cp"].copy()
        # the swapped clock's rising edges are the true falling ones, so i pairs with the edge half a period earlier
        self.assertEqual(divider_state.seen_state(table, VDD, settled=0.8e-9), 1)

    def test_clock_starting_high_moves_the_numbering(self):
        # a first positive half is no edge: edge 0 comes after the first negative half
        self.assertEqual(divider_state.seen_state(run(initial=1, first_low=False), VDD, settled=0.8e-9), 1)

    def test_long_spine_delay_is_traced(self):
        # 110 ps from i to rph0 is more than one forwarded period and still pairs with the right i edge
        self.assertEqual(divider_state.seen_state(run(initial=1, spine_delay=110e-12), VDD, settled=0.8e-9), 0)

    def test_check_passes_the_stated_state(self):
        self.assertEqual(divider_state.check(run(initial=0), 1, VDD, settled=0.8e-9), 1)

    def test_probes_name_every_column(self):
        names = [name[2:-1] for name in divider_state.probes()]
        self.assertEqual(sorted(names), sorted(key for key in run(initial=1) if key != "time"))


class Faults(unittest.TestCase):
    def test_wrong_state_fails(self):
        with self.assertRaises(divider_state.DividerStateError):
            divider_state.check(run(initial=0), 0, VDD, settled=0.8e-9)
        with self.assertRaises(divider_state.DividerStateError):
            divider_state.check(run(initial=1), 1, VDD, settled=0.8e-9)

    def test_slip_fails(self):
        with self.assertRaises(divider_state.DividerStateError):
            divider_state.seen_state(run(initial=1, slip_at=12), VDD, settled=0.8e-9)

    def test_missing_column_fails(self):
        table = run(initial=1)
        del table["xrxclock.xdiv.ck"]
        with self.assertRaises(divider_state.DividerStateError):
            divider_state.seen_state(table, VDD, settled=0.8e-9)

    def test_still_pads_fail(self):
        table = run(initial=1)
        table["clkp_far"] = numpy.full_like(table["time"], 0.6)
        table["clkn_far"] = numpy.full_like(table["time"], 0.6)
        with self.assertRaises(divider_state.DividerStateError):
            divider_state.seen_state(table, VDD, settled=0.8e-9)

    def test_still_spine_fails(self):
        table = run(initial=1)
        table["rph0"] = numpy.full_like(table["time"], VDD)
        with self.assertRaises(divider_state.DividerStateError):
            divider_state.seen_state(table, VDD, settled=0.8e-9)

    def test_delay_past_half_a_forwarded_period_fails(self):
        # 70 ps from the pads to clk_buf's output cannot be told from 70 - 80 ps, so the pairing refuses it
        with self.assertRaises(divider_state.DividerStateError):
            divider_state.seen_state(run(initial=1, cp_delay=70e-12), VDD, settled=0.8e-9)

    def test_settled_after_the_run_fails(self):
        with self.assertRaises(divider_state.DividerStateError):
            divider_state.seen_state(run(initial=1), VDD, settled=3e-9)

    def test_stated_state_outside_the_two_fails(self):
        with self.assertRaises(divider_state.DividerStateError):
            divider_state.check(run(initial=1), 2, VDD, settled=0.8e-9)


if __name__ == "__main__":
    unittest.main()
