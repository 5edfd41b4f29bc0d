import pathlib
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hierarchy  # noqa: E402

CELLS = """
.subckt inv a y vdd vss nf=2
Nn y a vss vss nmos_lvt l=21n nfin={nf} $ a comment with x words
.ends
.subckt latch d clk q vdd vss
Nni d clk x vss nmos_lvt l=21n nfin=2
.ends
.subckt pair d clk q vdd vss
* two latches in a row
Xa d clk mid vdd vss latch
Xb mid clk q
+ vdd vss latch
Xo q qn vdd vss inv nf=4
.ends
"""


DIVIDER = ".subckt clk_div cp cn en i ib q qb vdd vss\n.ends\n"


class Hierarchy(unittest.TestCase):
    def test_internal_nodes_take_the_instance_path(self):
        found = dict(hierarchy.holds(["xtop din ck dout vdda 0 pair"], [CELLS], 0.7))
        self.assertEqual(found["xtop.xa.x"], 0.0)
        self.assertEqual(found["xtop.xb.x"], 0.0)
        self.assertNotIn("xtop.xa.xb", found)

    def test_ports_take_the_parent_net(self):
        spine = CELLS + ".subckt clk_cmos i ib q qb en ph0 ph1 ph2 ph3 wclk_rx vdd vss\n.ends\n"
        found = dict(hierarchy.holds(["xrx i ib q qb en rph0 rph1 rph2 rph3 wclk vddb 0 clk_cmos"], [spine], 0.7))
        self.assertAlmostEqual(found["rph2"], 0.7)
        self.assertNotIn("xrx.ph2", found)

    def test_cells_without_storage_add_nothing(self):
        found = dict(hierarchy.holds(["xi a y vdda 0 inv nf=3"], [CELLS], 0.7))
        self.assertEqual(found, {})

    def test_value_scales_with_supply(self):
        found = dict(hierarchy.holds(["xf d ck q vdda 0 dff"], [CELLS + ".subckt dff d clk q vdd vss\n.ends\n"], 0.665))
        self.assertAlmostEqual(found["xf.s"], 0.665)
        self.assertEqual(found["xf.m"], 0.0)

    def test_stated_level_replaces_the_rest_level(self):
        found = dict(hierarchy.holds(["xtop din ck dout vdda 0 pair"], [CELLS], 0.7, states={"xtop.xb.x": 1.0}))
        self.assertAlmostEqual(found["xtop.xb.x"], 0.7)
        self.assertEqual(found["xtop.xa.x"], 0.0)

    def test_divider_held_in_each_loop(self):
        found = dict(hierarchy.holds(["xd cp cn en i ib q qb vddb 0 clk_div"], [DIVIDER], 0.7))
        self.assertEqual(sorted(found), ["xd.ck", "xd.ma", "xd.sa"])

    def test_divider_state_zero_by_default(self):
        found = dict(hierarchy.holds(["xd cp cn en i ib q qb vddb 0 clk_div"], [DIVIDER], 0.7))
        self.assertEqual((found["xd.ck"], found["xd.ma"], found["xd.sa"]), (0.0, 0.0, 0.0))

    def test_divider_state_one(self):
        found = dict(hierarchy.holds(["xd cp cn en i ib q qb vddb 0 clk_div"], [DIVIDER], 0.7, divider=1))
        self.assertEqual((found["xd.ck"], found["xd.ma"], found["xd.sa"]), (0.0, 0.7, 0.7))

    def test_lines(self):
        slicer = ".subckt slicer inp inn auxp auxn clk q qb vdd vss\n.ends\n"
        lines = hierarchy.ic_lines(hierarchy.holds(["xs p n ap an ck d db vddb 0 slicer"], [slicer], 0.7))
        self.assertEqual(lines, [".ic v(d)=0.7000", ".ic v(xs.xa)=0.0000"])


class Transistors(unittest.TestCase):
    def test_count_through_the_hierarchy(self):
        # pair holds two latches of one device and an inverter of one device
        self.assertEqual(hierarchy.transistors(["xtop din ck dout vdda 0 pair"], [CELLS]), 3)

    def test_every_top_instance_counts(self):
        lines = ["xtop din ck dout vdda 0 pair", "xi a y vdda 0 inv", "Rload y 0 1k"]
        self.assertEqual(hierarchy.transistors(lines, [CELLS]), 4)

    def test_unknown_subcircuit_fails(self):
        with self.assertRaises(hierarchy.HierarchyError):
            hierarchy.transistors(["xtop a b c vdd 0 nosuchcell"], [CELLS])

    def test_subcircuit_defined_in_the_deck(self):
        # the wrapper's body is not a top-level instance; its two latches and inverter count once
        lines = [".subckt wrap d clk q vdd vss", "xl0 d clk m vdd vss latch", "xl1 m clk q vdd vss latch",
                 "xi q qb vdd vss inv", ".ends", "xw0 a ck b vdda 0 wrap"]
        self.assertEqual(hierarchy.transistors(lines, [CELLS, "\n".join(lines)]), 3)
        held = dict(hierarchy.holds(lines, [CELLS, "\n".join(lines)], 0.7))
        self.assertNotIn("xl0.x", held)


class Faults(unittest.TestCase):
    def test_unknown_subcircuit_fails(self):
        with self.assertRaises(hierarchy.HierarchyError):
            hierarchy.holds(["xtop a b c vdd 0 nosuchcell"], [CELLS], 0.7)

    def test_wrong_port_count_fails(self):
        with self.assertRaises(hierarchy.HierarchyError):
            hierarchy.holds(["xtop a b vdd 0 latch"], [CELLS], 0.7)

    def test_one_node_held_at_two_values_fails(self):
        # two cells hold their output port at opposite levels, on the same net
        storage = {"latch": {"q": 0}, "latchqb": {"qb": 1}}
        cells = CELLS + ".subckt latchqb d en enb qb vdd vss\n.ends\n"
        with mock.patch.dict(hierarchy.STORAGE, storage, clear=True), self.assertRaises(hierarchy.HierarchyError):
            hierarchy.holds(["xa d ck n vdda 0 latch", "xb d ck ckb n vdda 0 latchqb"], [cells], 0.7)

    def test_no_storage_gives_no_lines(self):
        with self.assertRaises(hierarchy.HierarchyError):
            hierarchy.ic_lines([])

    def test_stated_level_of_a_node_not_held_fails(self):
        with self.assertRaises(hierarchy.HierarchyError):
            hierarchy.holds(["xtop din ck dout vdda 0 pair"], [CELLS], 0.7, states={"xtop.xa.mid": 1.0})

    def test_divider_state_outside_the_two_fails(self):
        with self.assertRaises(hierarchy.divider_state.DividerStateError):
            hierarchy.holds(["xd cp cn en i ib q qb vddb 0 clk_div"], [DIVIDER], 0.7, divider=2)

    def test_stray_continuation_fails(self):
        with self.assertRaises(hierarchy.HierarchyError):
            hierarchy.holds(["xi a y vdda 0 inv"], ["+ a b\n" + CELLS], 0.7)


class LaneDeck(unittest.TestCase):
    """The PRBS deck's holds, sources and spine, built from the project's own circuits."""

    @classmethod
    def setUpClass(cls):
        import decks
        sys.path.insert(0, str(decks.ROOT / "tools"))
        import corner_header
        cls.decks = decks
        cls.folder = tempfile.TemporaryDirectory()
        folder = pathlib.Path(cls.folder.name)
        corner_header.main_for("tt", folder)
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join(path.read_text() for path in sorted((decks.ROOT / "circuits").glob("*.sp"))))
        cls.lane = decks.Lane({"vdd": 0.7, "corner": "tt"}, [])
        cls.symbols = ([0, 1, 3, 2, 2, 0, 1] * 40)[:256]
        cls.initial = decks.words_from_symbols(([3, 2, 0, 1, 1] * 7)[:32])[0]
        cls.stop = 2e-9
        cls.text = cls.lane.deck("lane", folder, folder / "header.spice", netlist, cls.symbols, cls.initial, decks.default_codes(), cls.stop,
                                 ["v(inp)"], "wave.txt")
        cls.lines = cls.text.splitlines()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def source(self, name):
        line = next(line for line in self.lines if line.split()[:1] == [name])
        values = [float(word) for word in line[line.index("pwl(time,") + 9:line.rindex(")")].split(",")]
        return values[0::2], values[1::2]

    def test_no_pwl_source_left(self):
        self.assertFalse([line for line in self.lines if line.startswith("V") and "pwl(" in line.lower()])
        self.assertEqual(len([line for line in self.lines if line.startswith("Bw")]), 64)

    def test_phase_pulses_kept(self):
        for index in range(4):
            times, values = self.source(f"Bph{index}")
            start = self.lane.phase_start + index * self.decks.UI
            # a rising edge of 10 ps every 160 ps, the next one after the stop, at the pulse source's levels
            rising = [at for at, before, after in zip(times[1:], values, values[1:]) if after > before]
            self.assertAlmostEqual(rising[0], start + 10e-12)
            self.assertAlmostEqual(rising[1] - rising[0], self.decks.SLOT)
            self.assertGreaterEqual(rising[-1] - 10e-12 + self.decks.SLOT, self.stop)
            self.assertLess(rising[-1], self.stop)
            self.assertEqual(sorted(set(values)), [0.0, 0.7])
            self.assertEqual(values[-1], values[-2])

    def test_rings_run_from_their_held_tokens(self):
        self.assertIn("Vrst rsts 0 0", self.lines)
        self.assertIn("Vrst_rx rst_rxs 0 0", self.lines)
        held = self.held()
        # the token's slave holds it and the next slot's master has taken it
        for ring, place in (("xtxcore.xring", 0), ("xrxdata.xring", self.decks.RX_TOKEN_SLOT)):
            for slot in range(8):
                self.assertEqual(held[f"{ring}.xs{slot}.s"], 0.0 if slot == place else 0.7, f"{ring} slot {slot}")
                self.assertEqual(held[f"{ring}.xs{slot}.m"], 0.7 if slot == place + 1 else 0.0, f"{ring} slot {slot}")

    def test_receiver_slots_held_with_the_token(self):
        held = self.held()
        self.assertEqual([held[f"slot{slot}"] for slot in range(8)],
                         [0.7 if slot == self.decks.RX_TOKEN_SLOT else 0.0 for slot in range(8)])

    def test_warm_up_turn_has_a_low_half_strobe(self):
        # the ring's first turn starts from the held token, and the low half must still be strobed in it
        self.assertGreater(self.lane.low_half_slot, self.decks.RX_TOKEN_SLOT)
        self.assertIn(self.lane.high_half_slot, range(0, 4))
        self.assertIn(self.lane.low_half_slot, range(4, 8))

    def test_late_select_of_slot_zero_set(self):
        held = self.held()
        for slot in range(8):
            self.assertEqual(held[f"xtxcore.xser.xlate{slot}.s"], 0.0 if slot == 0 else 0.7, slot)
            self.assertEqual(held[f"xtxcore.xser.xlate{slot}.m"], 0.7 if slot == 0 else 0.0, slot)

    def test_stream_masters_hold_the_first_symbols(self):
        held = self.held()
        first = self.decks.words_from_symbols(self.symbols)[0]
        levels = [held[f"xtxcore.xser.xf{half}_{driver}.m"] for driver in range(4) for half in (1, 0)]
        self.assertEqual(levels[:6], [0.7 * ((first >> number) & 1) for number in range(6)])
        self.assertEqual(levels[6:], [0.7 * ((self.initial >> number) & 1) for number in (62, 63)])
        self.assertNotIn(levels[:6], ([0.0] * 6, [0.7] * 6))

    def test_first_word_held_in_the_low_bank(self):
        held = self.held()
        first = self.decks.words_from_symbols(self.symbols)[0]
        self.assertNotIn(first & 0xffffffff, (0, 0xffffffff))
        for bit in range(32):
            self.assertEqual(held[f"xtxcore.xser.xl{bit}.x"], 0.7 * ((first >> bit) & 1), bit)
        self.assertNotIn(self.initial >> 32, (0, 0xffffffff))
        for bit in range(32, 64):
            self.assertEqual(held[f"xtxcore.xser.xl{bit}.x"], 0.7 * ((self.initial >> bit) & 1), bit)

    def test_word_bits_start_at_the_first_word(self):
        first, second = self.decks.words_from_symbols(self.symbols)[:2]
        changed = [bit for bit in range(64) if (first ^ second) >> bit & 1]
        self.assertTrue(changed)
        for bit in range(64):
            times, values = self.source(f"Bw{bit}")
            self.assertEqual(values[0], 0.7 * ((first >> bit) & 1), bit)
            if bit in changed:
                self.assertAlmostEqual(times[1], self.lane.second_word_change)
                self.assertEqual(values[2], 0.7 * ((second >> bit) & 1))

    def test_second_word_follows_the_word_clock(self):
        # the token reaches slot 4 on the phases' fourth ph0 edge, which raises wclk_tx, and the word must
        # change 0 to 560 ps after it
        self.assertGreater(self.lane.second_word_change, self.lane.phase_start + 3 * self.decks.SLOT + 50e-12)
        self.assertLess(self.lane.second_word_change, self.lane.phase_start + 3 * self.decks.SLOT + 560e-12)
        self.assertAlmostEqual(self.lane.first_symbol, self.lane.phase_start + self.decks.SLOT)

    def test_supply_preload_off_before_the_compared_symbols(self):
        for die, current in zip("ab", self.decks.SUPPLY_PRELOAD["tt"]):
            times, values = self.source(f"Bpre{die}")
            self.assertAlmostEqual(values[0], current * 1e-3)
            self.assertEqual(values[-2:], [0.0, 0.0])
            self.assertEqual(values, sorted(values, reverse=True))
            self.assertEqual(times, sorted(times))
            self.assertGreater(times[1], self.lane.phase_start)
            self.assertLessEqual(times[-2], self.lane.preload_end + 1e-15)
            self.assertLess(self.lane.preload_end, self.lane.first_symbol + self.decks.WORD)

    def test_die_b_keeps_a_share_until_its_slicer_clocks_run(self):
        times, values = self.source("Bpreb")
        current = self.decks.SUPPLY_PRELOAD["tt"][1] * 1e-3
        self.assertAlmostEqual(values[2], 0.17 * current, places=6)
        self.assertAlmostEqual(values[3], 0.17 * current, places=6)
        self.assertAlmostEqual(times[3], self.lane.phase_start + 0.38e-9)

    def test_preload_steps_that_miss_the_load_fail(self):
        from unittest import mock
        with mock.patch.dict(self.decks.PRELOAD_OFF, {"b": [(0.83, 0.10e-9, 0.22e-9)]}):
            with self.assertRaises(self.decks.BenchError):
                self.lane.supply_preload()

    def held(self):
        import re
        return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^\.ic v\(([^)]+)\)=(\S+)$", self.text)}

    def test_source_stepping(self):
        options = next(line for line in self.lines if line.startswith(".options"))
        self.assertIn("gminsteps=0", options.split())


class WithoutBreakpoints(unittest.TestCase):
    def test_same_corners(self):
        import decks
        line = decks.without_breakpoints("Vw3 ws3 0 pwl(0.00p 0 100.00p 0 120.00p 0.7)", 0.7)
        self.assertEqual(line, "Bw3 ws3 0 v = pwl(time, 0, 0, 1e-10, 0, 1.2e-10, 0.7, 1, 0.7)")

    def test_supply_parameter_and_plain_times(self):
        import decks
        line = decks.without_breakpoints("Vrst rsts 0 pwl(0 {vdd} 40.0p {vdd} 60.0p 0)", 0.665)
        self.assertEqual(line, "Brst rsts 0 v = pwl(time, 0, 0.665, 4e-11, 0.665, 6e-11, 0, 1, 0)")

    def test_other_lines_unchanged(self):
        import decks
        for line in ("Vvref vrefs 0 0.42", "Rw0 ws0 w0 200", "Vph0 phs0 0 pulse(0 {vdd} 100.0p 10p 10p 70p 160p)"):
            self.assertEqual(decks.without_breakpoints(line, 0.7), line)

    def test_odd_list_fails(self):
        import decks
        with self.assertRaises(decks.BenchError):
            decks.without_breakpoints("Vw0 ws0 0 pwl(0 0 100p)", 0.7)


if __name__ == "__main__":
    unittest.main()
