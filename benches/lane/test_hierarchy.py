import pathlib
import sys
import unittest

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


class Hierarchy(unittest.TestCase):
    def test_internal_nodes_take_the_instance_path(self):
        found = dict(hierarchy.holds(["xtop din ck dout vdda 0 pair"], [CELLS], 0.7))
        self.assertEqual(found["xtop.xa.x"], 0.0)
        self.assertAlmostEqual(found["xtop.xa.xb"], 0.7)
        self.assertAlmostEqual(found["xtop.xb.xb"], 0.7)

    def test_ports_take_the_parent_net(self):
        found = dict(hierarchy.holds(["xtop din ck dout vdda 0 pair"], [CELLS], 0.7))
        # xa's output is pair's internal net mid, xb's output is the top net dout
        self.assertEqual(found["xtop.mid"], 0.0)
        self.assertEqual(found["dout"], 0.0)
        self.assertNotIn("xtop.xb.q", found)

    def test_cells_without_storage_add_nothing(self):
        found = dict(hierarchy.holds(["xi a y vdda 0 inv nf=3"], [CELLS], 0.7))
        self.assertEqual(found, {})

    def test_value_scales_with_supply(self):
        found = dict(hierarchy.holds(["xl d ck q vdda 0 latch"], [CELLS], 0.665))
        self.assertAlmostEqual(found["xl.xb"], 0.665)

    def test_divider_held_in_one_whole_state(self):
        divider = ".subckt clk_div cp cn en i ib q qb vdd vss\n.ends\n"
        found = dict(hierarchy.holds(["xd cp cn en i ib q qb vddb 0 clk_div"], [divider], 0.7))
        self.assertAlmostEqual(found["i"], 0.7)
        self.assertAlmostEqual(found["ib"], 0.0)
        self.assertAlmostEqual(found["xd.ck"] + found["xd.ckb"], 0.7)

    def test_lines(self):
        lines = hierarchy.ic_lines(hierarchy.holds(["xl d ck q vdda 0 latch"], [CELLS], 0.7))
        self.assertIn(".ic v(xl.xb)=0.7000", lines)
        self.assertIn(".ic v(q)=0.0000", lines)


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
        # the latch holds its q low and the latchqb its qb high, on the same net
        cells = CELLS + ".subckt latchqb d en enb qb vdd vss\n.ends\n"
        with self.assertRaises(hierarchy.HierarchyError):
            hierarchy.holds(["xa d ck n vdda 0 latch", "xb d ck ckb n vdda 0 latchqb"], [cells], 0.7)

    def test_no_storage_gives_no_lines(self):
        with self.assertRaises(hierarchy.HierarchyError):
            hierarchy.ic_lines([])

    def test_stray_continuation_fails(self):
        with self.assertRaises(hierarchy.HierarchyError):
            hierarchy.holds(["xi a y vdda 0 inv"], ["+ a b\n" + CELLS], 0.7)


if __name__ == "__main__":
    unittest.main()
