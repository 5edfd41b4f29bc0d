#!/usr/bin/env python3
import pathlib
import re
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import one_phase  # noqa: E402

CIRCUITS = one_phase.ROOT / "circuits"


def lines_of(text, name):
    return one_phase.body(text, name)[1]


class Cut(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.text = one_phase.cells()
        cls.dly = lines_of(cls.text, "dly_line_phase0")
        cls.phbuf = lines_of(cls.text, "clk_phbuf_phase0")
        cls.full = lines_of((CIRCUITS / "dly_line.sp").read_text(), "dly_line")

    def names(self, lines):
        return {line.split()[0] for line in lines}

    def test_phase_zero_and_code_lines_kept_as_written(self):
        kept = set(self.dly)
        for line in self.full:
            name = line.split()[0]
            if not re.match(r"^(Xi|Xs|Xo|Xt|Nl|Cw_a|Cw_n\d+_)[123]", name):
                self.assertIn(line, kept, name)

    def test_other_phases_up_to_the_last_loaded_stage(self):
        names = self.names(self.dly)
        for phase in (1, 2, 3):
            self.assertIn(f"Xi{phase}", names)
            for stage in range(1, 12):
                self.assertIn(f"Xs{phase}_{stage}", names)
            for name in (f"Xs{phase}_12", f"Xo{phase}", f"Xt{phase}", f"Cw_n12_{phase}"):
                self.assertNotIn(name, names)
            loads = [line for line in self.full if line.startswith(f"Nl{phase}_")]
            self.assertEqual(len(loads), 36)
            for line in loads:
                self.assertIn(line, self.dly)

    def test_phbuf_phase_zero_only(self):
        self.assertEqual(self.names(self.phbuf), {"Xg0", "Xd0", "Xr0", "Xrd", "Cw_g0", "Cw_r0"})

    def test_lane_keeps_the_assembly_names(self):
        # the lane's mismatch is drawn from the instance path, so the kept parts keep their names
        assembly = {line.split()[0] for line in lines_of((CIRCUITS / "assembly" / "rx_lane_clock.sp").read_text(), "rx_lane_clock")}
        lane = lines_of(self.text, "lane_phase0")
        self.assertEqual([line.split()[-1] for line in lane[:2]], ["dly_line_phase0", "clk_phbuf_phase0"])
        self.assertTrue(self.names(lane) <= assembly)

    def test_ports(self):
        header = one_phase.body(self.text, "dly_line_phase0")[0]
        self.assertEqual(header[2:6], ["ph0", "ph1", "ph2", "ph3"])
        self.assertIn("unit=6", header)
        self.assertNotIn("phd1", header)


class Faults(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.folder.name)
        (self.root / "circuits" / "assembly").mkdir(parents=True)
        for name in ("dly_line.sp", "clk_phbuf.sp"):
            (self.root / "circuits" / name).write_text((CIRCUITS / name).read_text())

    def tearDown(self):
        self.folder.cleanup()

    def edit(self, name, old, new):
        path = self.root / "circuits" / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new, 1))

    def test_copy_cuts(self):
        self.assertEqual(one_phase.cells(self.root), one_phase.cells())

    def test_kept_line_on_a_cut_net(self):
        # a code line buffer that another phase's trim drives is left without its driver
        self.edit("dly_line.sp", "Xb0 dly0 cb0", "Xb0 pt1_0 cb0")
        with self.assertRaises(one_phase.CutError):
            one_phase.cells(self.root)

    def test_phbuf_line_on_another_phase(self):
        self.edit("clk_phbuf.sp", "Xrd r0 ring_clk", "Xrd r1 ring_clk")
        with self.assertRaises(one_phase.CutError):
            one_phase.cells(self.root)

    def test_missing_port(self):
        self.edit("dly_line.sp", ".subckt dly_line ph0", ".subckt dly_line phx")
        with self.assertRaises(one_phase.CutError):
            one_phase.cells(self.root)

    def test_missing_subcircuit(self):
        (self.root / "circuits" / "clk_phbuf.sp").write_text("* empty\n")
        with self.assertRaises(one_phase.CutError):
            one_phase.cells(self.root)


if __name__ == "__main__":
    unittest.main()
