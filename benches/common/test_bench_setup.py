import os
import pathlib
import tempfile
import unittest
from unittest import mock

import bench_setup

SIGNOFF = {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "/tmp/run/header.spice",
           "SIGNOFF_NETLIST": "/tmp/run/netlist.spice", "SIGNOFF_VDD": "0.665"}


class PrepareTest(unittest.TestCase):
    def test_signoff_values(self):
        with mock.patch.dict(os.environ, SIGNOFF, clear=True):
            corner, folder, header, netlist, vdd = bench_setup.prepare(None, None, "driver", ["inv"])
        self.assertEqual(corner, "ss_hot")
        self.assertEqual((folder, header.name, netlist.name), (pathlib.Path("/tmp/run"), "header.spice", "netlist.spice"))
        self.assertAlmostEqual(vdd, 0.665)

    def test_missing_setting_fails(self):
        values = dict(SIGNOFF)
        del values["SIGNOFF_VDD"]
        with mock.patch.dict(os.environ, values, clear=True):
            with self.assertRaises(bench_setup.SetupError):
                bench_setup.prepare(None, None, "driver", ["inv"])

    def test_by_hand_writes_the_cells_in_order(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PDK_ROOT": "/pdk"}):
            corner, where, header, netlist, vdd = bench_setup.prepare("tt", folder, "driver", ["tx_term", "inv"])
            text = netlist.read_text()
            self.assertTrue(header.is_file())
            self.assertTrue((where / ".spiceinit").is_file())
        self.assertEqual(corner, "tt")
        self.assertLess(text.index(".subckt tx_term"), text.index(".subckt inv"))
        self.assertGreater(vdd, 0.6)

    def test_unknown_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PDK_ROOT": "/pdk"}):
            with self.assertRaises(SystemExit):
                bench_setup.prepare("nokit", folder, "driver", ["inv"])


if __name__ == "__main__":
    unittest.main()
