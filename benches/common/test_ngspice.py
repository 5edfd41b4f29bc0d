import os
import pathlib
import tempfile
import unittest
from unittest import mock

from ngspice import NgspiceError, check_log, check_threads, run

RC_DECK = """* rc step
v1 in 0 pulse(0 1 0 10p 10p 1n 2n)
r1 in out 1k
c1 out 0 1p
.tran 10p 4n
.control
run
meas tran settled find v(out) at=0.9n
echo rc_done
.endc
.end
"""

# the quit line makes ngspice exit with 0 after the aborted transient, as the lane decks have done
ABORTED_DECK = """* square-law sink that runs away
c1 out 0 1p
b1 0 out i = 1e-3*v(out)*v(out)
i1 0 out pulse(0 1m 1n 1p 1p 1n 4n)
.ic v(out)=0
.tran 1p 4n
.control
run
echo rc_done
quit
.endc
.end
"""

ABORTED_LOG = """Initial Transient Solution
doAnalyses: TRAN:  Timestep too small; time = 2.64188e-09, timestep = 6.51855e-24: trouble with node "out"
run simulation(s) aborted
No. of Data Rows : 2804
rc_done
"""


class Runs(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.scratch.name)
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")

    def tearDown(self):
        self.scratch.cleanup()

    def deck(self, text, name="deck.sp"):
        (self.folder / name).write_text(text)
        return name

    def test_finished_run_returns_its_output(self):
        output = run(self.folder, self.deck(RC_DECK), "rc_done")
        settled = float(output.split("settled")[1].split("=")[1].split()[0])
        # 1 - exp(-0.9 ns / 1 ns)
        self.assertAlmostEqual(settled, 0.593, delta=0.01)
        self.assertIn("rc_done", (self.folder / "deck.log").read_text())

    def test_stderr_in_its_own_file(self):
        run(self.folder, self.deck(RC_DECK), "rc_done", log="run.log", errors="run.err")
        self.assertTrue((self.folder / "run.log").is_file())
        self.assertTrue((self.folder / "run.err").is_file())

    def test_deck_that_fails(self):
        broken = RC_DECK.replace("r1 in out 1k", ".include no_such_file.sp\nr1 in out 1k")
        with self.assertRaises(NgspiceError):
            run(self.folder, self.deck(broken), "rc_done")
        unknown = RC_DECK.replace("r1 in out 1k", "q1 in out")
        with self.assertRaises(NgspiceError):
            run(self.folder, self.deck(unknown), "rc_done")

    def test_aborted_analysis_fails_though_ngspice_exits_0(self):
        with self.assertRaisesRegex(NgspiceError, "(?i)timestep too small"):
            run(self.folder, self.deck(ABORTED_DECK), "rc_done")

    def test_missing_end_marker_fails(self):
        with self.assertRaisesRegex(NgspiceError, "before its analysis finished"):
            run(self.folder, self.deck(RC_DECK), "other_done")

    def test_missing_deck_fails(self):
        with self.assertRaisesRegex(NgspiceError, "missing"):
            run(self.folder, "none.sp", "rc_done")

    def test_missing_program_fails(self):
        self.deck(RC_DECK)
        with mock.patch.dict(os.environ, {"PATH": str(self.folder)}), self.assertRaisesRegex(NgspiceError, "PATH"):
            run(self.folder, "deck.sp", "rc_done")


class Logs(unittest.TestCase):
    def test_finished_log_passes(self):
        check_log("No. of Data Rows : 409\nrc_done\n", "rc_done")

    def test_aborted_log_with_exit_0_fails(self):
        with self.assertRaisesRegex(NgspiceError, "(?i)timestep too small"):
            check_log(ABORTED_LOG, "rc_done", 0)

    def test_error_line_fails(self):
        with self.assertRaisesRegex(NgspiceError, "Error"):
            check_log("Error: unknown subckt: x1 a b nocell\nrc_done\n", "rc_done")

    def test_exit_code_fails(self):
        with self.assertRaisesRegex(NgspiceError, "exit code 1"):
            check_log("rc_done\n", "rc_done", 1)

    def test_warnings_and_names_pass(self):
        check_log("Warning: singular matrix:  check node n.x1.a#di\nerrors = 0\nrc_done\n", "rc_done")


class Threads(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.scratch.name)
        self.elsewhere = self.folder / "elsewhere"
        self.elsewhere.mkdir()
        self.environment = mock.patch.dict(os.environ, {"SPICE_USERINIT_DIR": str(self.elsewhere)})
        self.environment.start()

    def tearDown(self):
        self.environment.stop()
        self.scratch.cleanup()

    def test_folder_start_up_file(self):
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
        check_threads(self.folder)

    def test_start_up_file_of_the_environment(self):
        (self.elsewhere / ".spiceinit").write_text("set num_threads=1\n")
        check_threads(self.folder)

    def test_folder_file_comes_first(self):
        (self.elsewhere / ".spiceinit").write_text("set num_threads=1\n")
        (self.folder / ".spiceinit").write_text("set num_threads=4\n")
        with self.assertRaisesRegex(NgspiceError, "num_threads"):
            check_threads(self.folder)

    def test_no_start_up_file_fails(self):
        with self.assertRaisesRegex(NgspiceError, "no .spiceinit"):
            check_threads(self.folder)


if __name__ == "__main__":
    unittest.main()
