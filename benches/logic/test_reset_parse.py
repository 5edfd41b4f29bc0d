import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from reset_test import ReportError, parse_report  # noqa: E402


class ParseReport(unittest.TestCase):

    def test_none_unknown(self):
        log = "reset_report unknown_outputs 0 checked 3974\nreset_tb.sv:110: $finish called at 30321 (1ps)\n"
        self.assertEqual(parse_report(log), [])

    def test_known_x(self):
        log = ("unknown after_release die_b.thr[13] x\n"
               "reset_report unknown_outputs 1 checked 3974\n")
        self.assertEqual(parse_report(log), [("after_release", "die_b.thr", 13, "x")])

    def test_x_and_z_in_both_checks(self):
        log = ("unknown in_reset die_a.tx_word[0] z\n"
               "unknown after_release die_a.tx_word[511] x\n"
               "reset_report unknown_outputs 2 checked 3974\n")
        self.assertEqual([entry[2] for entry in parse_report(log)], [0, 511])

    def test_missing_report(self):
        with self.assertRaises(ReportError):
            parse_report("unknown in_reset die_a.zero[3] x\n")

    def test_empty_log(self):
        with self.assertRaises(ReportError):
            parse_report("")

    def test_garbled_report(self):
        with self.assertRaises(ReportError):
            parse_report("reset_report unknown_outputs two checked 3974\n")

    def test_garbled_unknown_line(self):
        with self.assertRaises(ReportError):
            parse_report("unknown die_a.zero 3\nreset_report unknown_outputs 1 checked 3974\n")

    def test_count_disagrees(self):
        with self.assertRaises(ReportError):
            parse_report("reset_report unknown_outputs 3 checked 3974\n")

    def test_nothing_checked(self):
        with self.assertRaises(ReportError):
            parse_report("reset_report unknown_outputs 0 checked 0\n")

    def test_two_reports(self):
        log = "reset_report unknown_outputs 0 checked 10\nreset_report unknown_outputs 0 checked 10\n"
        with self.assertRaises(ReportError):
            parse_report(log)


if __name__ == "__main__":
    unittest.main()
