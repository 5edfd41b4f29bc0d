import pathlib
import sys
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

    def test_divider_state_outside_the_two_fails(self):
        with self.assertRaises(hierarchy.divider_state.DividerStateError):
            hierarchy.holds(["xd cp cn en i ib q qb vddb 0 clk_div"], [DIVIDER], 0.7, divider=2)

    def test_stray_continuation_fails(self):
        with self.assertRaises(hierarchy.HierarchyError):
            hierarchy.holds(["xi a y vdda 0 inv"], ["+ a b\n" + CELLS], 0.7)


if __name__ == "__main__":
    unittest.main()
