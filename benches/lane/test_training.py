import pathlib
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import characterise  # noqa: E402
import decks  # noqa: E402
import spice  # noqa: E402
import training  # noqa: E402


def found(pulse, crosstalk=None, neighbour_delay=0.0):
    pulses = [list(pulse)] + [[value * (2 + driver) for value in pulse] for driver in range(1, 4)]
    return {"pulses": pulses, "crosstalk": crosstalk or [[0.0, 1e-3, 0.0], [0.0, -2e-3, 0.0]], "crosstalk_start_s": -80e-12, "t0": 2e-12,
            "lags": [1e-12, 3e-12, -1e-12, -3e-12], "neighbour_delay_s": neighbour_delay}


class PulseAtTaps(unittest.TestCase):
    def test_taps_subtract_later_copies(self):
        # a unit pulse at 0 ps; post-1 at code 8 (a quarter) and post-2 at code 4 (an eighth)
        pulse = [0.0] * 200
        pulse[10] = 1.0
        total = characterise.pulse_at_taps(pulse, 8, 4)
        self.assertAlmostEqual(total[10], 1.0)
        self.assertAlmostEqual(total[50], -0.25)
        self.assertAlmostEqual(total[90], -0.125)
        self.assertAlmostEqual(sum(total), 1.0 - 0.25 - 0.125)

    def test_taps_off_leave_the_pulse(self):
        pulse = [0.0, 0.3, 1.0, 0.2] + [0.0] * 100
        self.assertEqual(list(characterise.pulse_at_taps(pulse, 0, 0)), pulse)


class ModelParameters(unittest.TestCase):
    def parameters(self, offsets=None, delays=None, trims=None, shifts=(41, 83), state1=None, pulse=None, post1=0, neighbour_delay=0.0):
        if pulse is None:
            pulse = [0.0] * 100
            pulse[40] = 0.05
        return characterise.model_parameters(found(pulse, neighbour_delay=neighbour_delay), delays or [code * 1e-12 for code in range(128)],
                                             trims or [code * 1.5e-12 for code in range(32)],
                                             offsets or [[0.001] * 12 for _ in range(8)],
                                             {"post1": post1, "post2": 0}, {"lane_seed": 11}, "tt", list(shifts), state1)

    def test_fields(self):
        parameters = self.parameters()
        self.assertEqual(parameters["seed"], 11)
        self.assertEqual(len(parameters["offsets_v"]), 8)
        self.assertEqual(parameters["t0_s"], 2e-12)
        self.assertEqual(parameters["neighbour_shift_symbols"], [41, 83])
        self.assertEqual(parameters["phase_trim_s"][31], 31 * 1.5e-12)
        self.assertNotIn("pulse", parameters)

    def test_four_pulses_in_driver_order(self):
        pulses = self.parameters()["pulses"]
        for pulse, wanted in zip(pulses, (0.05, 0.15, 0.2, 0.25)):
            self.assertAlmostEqual(pulse["values_v"][40], wanted)
        self.assertEqual({pulse["start_s"] for pulse in pulses}, {0.0})

    def test_each_pulse_with_the_taps(self):
        pulse = [0.0] * 200
        pulse[10] = 1.0
        pulses = self.parameters(pulse=pulse, post1=8)["pulses"]
        for entry, wanted in zip(pulses, (-0.25, -0.75, -1.0, -1.25)):
            self.assertAlmostEqual(entry["values_v"][50], wanted)

    def test_crosstalk_lower_lane_first(self):
        crosstalk = self.parameters()["crosstalk"]
        self.assertEqual(crosstalk[0]["values_v"], [0.0, 1e-3, 0.0])
        self.assertEqual(crosstalk[1]["values_v"], [0.0, -2e-3, 0.0])
        self.assertEqual({entry["start_s"] for entry in crosstalk}, {-80e-12})

    def test_crosstalk_later_by_the_neighbours_delay(self):
        # the PRBS run starts its neighbours 45 ps after the pulse deck does, so the responses arrive as much later
        crosstalk = self.parameters(neighbour_delay=45e-12)["crosstalk"]
        for entry in crosstalk:
            self.assertAlmostEqual(entry["start_s"], -35e-12)
        self.assertEqual(crosstalk[0]["values_v"], [0.0, 1e-3, 0.0])

    def test_lags_of_both_states(self):
        self.assertEqual(self.parameters()["phase_skew_s"], [[1e-12, 3e-12, -1e-12, -3e-12]] * 2)
        state1 = [-2e-12, 0.0, 4e-12, -2e-12]
        self.assertEqual(self.parameters(state1=state1)["phase_skew_s"], [[1e-12, 3e-12, -1e-12, -3e-12], state1])

    def test_wrong_offset_count_fails(self):
        with self.assertRaises(spice.BenchError):
            self.parameters(offsets=[[0.0] * 12 for _ in range(7)])

    def test_wrong_delay_count_fails(self):
        with self.assertRaises(spice.BenchError):
            self.parameters(delays=[0.0] * 64)

    def test_wrong_trim_count_fails(self):
        with self.assertRaises(spice.BenchError):
            self.parameters(trims=[0.0] * 16)

    def test_wrong_shifts_fail(self):
        for shifts in ((41,), (41, 83.5)):
            with self.assertRaises(spice.BenchError):
                self.parameters(shifts=shifts)


# the lane's own levels as prbs_words gives them: die A's generator from the seven bits ahead of seven ones
OWN = decks.generator_levels(42, 192)


class NeighbourShifts(unittest.TestCase):
    def test_lane_deck_shifts(self):
        # lane 7 (seed 7) leads the lane's own levels by 69 symbols and lane 1 (seed 20) by 15
        lane = decks.Lane({"vdd": 0.7, "corner": "tt"}, [])
        self.assertEqual(characterise.neighbour_shifts(lane, OWN), [69, 15])

    def test_read_back_after_the_neighbours_delay(self):
        lane = decks.Lane({"vdd": 0.7, "corner": "tt"}, [])
        lane.neighbour_delay = 47e-12
        self.assertEqual(characterise.neighbour_shifts(lane, OWN), [69, 15])

    def test_other_shift_is_read_back(self):
        lane = decks.Lane({"vdd": 0.7, "corner": "tt"}, [])
        with mock.patch.dict(decks.NEIGHBOUR_LANES, {"agg1": 1, "agg2": 7}):
            self.assertEqual(characterise.neighbour_shifts(lane, OWN), [15, 69])

    def test_own_levels_that_do_not_repeat_fail(self):
        lane = decks.Lane({"vdd": 0.7, "corner": "tt"}, [])
        for own in (OWN[:100], OWN[:130] + [-OWN[130]] + OWN[131:]):
            with self.assertRaisesRegex(spice.BenchError, "repeat"):
                characterise.neighbour_shifts(lane, own)

    def test_quiet_neighbours_fail(self):
        lane = decks.Lane({"vdd": 0.7, "corner": "tt"}, [])
        original = decks.Lane.line_and_channel
        with mock.patch.object(decks.Lane, "line_and_channel", lambda self, quiet: original(self, True)):
            with self.assertRaisesRegex(spice.BenchError, "agg1"):
                characterise.neighbour_shifts(lane, OWN)


class Codes(unittest.TestCase):
    def test_bus_value_and_signed_value_agree(self):
        self.assertEqual(training.bus_code(86, 7, "thr"), 86)
        self.assertEqual(training.bus_code(-42, 7, "thr"), 86)
        self.assertEqual(training.signed_value(86, 7), -42)
        self.assertEqual(training.signed_value(41, 7), 41)

    def test_out_of_range_code_fails(self):
        for value in (128, -65, 3.5):
            with self.assertRaises(spice.BenchError):
                training.bus_code(value, 7, "thr")


class TrainOnModel(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.codes = {"post1": 6, "post2": 1, "delay": 0, "threshold": [[0, 0, 0] for _ in range(4)],
                      "trim": [[0, 0, 0] for _ in range(4)], "threshold_volts": [[0, 0, 0] for _ in range(4)]}

    def tearDown(self):
        self.folder.cleanup()

    def run_with(self, stdout, returncode=0):
        done = mock.Mock(stdout=stdout, stderr="", returncode=returncode)
        with mock.patch.object(training.subprocess, "run", return_value=done), \
                mock.patch.object(training, "MODEL", pathlib.Path(__file__)):
            return training.train_on_model(pathlib.Path(self.folder.name), {"seed": 1}, self.codes)

    def printed(self, skip=None):
        lines = [f"code.{name}_{phase}_{slicer} = {value}" for phase in range(4) for slicer in range(3)
                 for name, value in (("thr", 86 if slicer == 0 else 41 if slicer == 2 else 0), ("trim", 63))]
        lines += ["code.delay = 57", "model.eye_height_mv = 40.5", "model.eye_width_ui = 0.4", "model.train_words = 7000"]
        # state 1's set first, so that the order of the lines decides nothing
        lines += [f"code.ptrim_state1_{phase} = {value}" for phase, value in enumerate((19, 3, 28, 12))]
        lines += [f"code.ptrim_state0_{phase} = {value}" for phase, value in enumerate((16, 0, 31, 9))]
        return "\n".join(line for line in lines if not (skip and line.startswith(skip))) + "\n"

    def test_codes_taken(self):
        trained, figures = self.run_with(self.printed())
        self.assertEqual(trained["delay"], 57)
        self.assertEqual(trained["threshold"][2][0], 86)
        self.assertEqual(trained["trim"][1][1], 63)
        self.assertAlmostEqual(trained["threshold_volts"][0][0], -42 * 2.5e-3)
        self.assertAlmostEqual(trained["threshold_volts"][0][2], 41 * 2.5e-3)
        self.assertEqual(trained["post1"], 6)
        self.assertEqual(figures["model.eye_height_mv"], 40.5)
        self.assertEqual(trained["ptrim"], [16, 0, 31, 9])

    def test_state_0_set_taken(self):
        self.assertEqual(training.phase_trims(self.printed(), 0), [16, 0, 31, 9])
        self.assertEqual(training.phase_trims(self.printed(), 1), [19, 3, 28, 12])

    def test_missing_phase_trim_fails(self):
        for state in (0, 1):
            with self.assertRaisesRegex(spice.BenchError, f"code.ptrim_state{state}_2"):
                self.run_with(self.printed(skip=f"code.ptrim_state{state}_2"))

    def test_garbled_phase_trim_fails(self):
        for wrong in ("code.ptrim_state0_1 = 1x", "code.ptrim_state0_1 = 32", "code.ptrim_state0_1 = -1",
                      "code.ptrim_state0_1 = 3.5", "code.ptrim_state0_4 = 3", "code.ptrim_state2_1 = 3", "code.ptrim_state0_1 =",
                      "code.ptrim_1 = 3"):
            with self.assertRaises(spice.BenchError, msg=wrong):
                self.run_with(self.printed(skip="code.ptrim_state0_1") + wrong + "\n")

    def test_single_set_fails(self):
        # the form of one set only, as a model without the sets per state printed it
        text = self.printed(skip="code.ptrim_state") + "".join(f"code.ptrim_{phase} = 16\n" for phase in range(4))
        with self.assertRaises(spice.BenchError):
            self.run_with(text)

    def test_phase_trim_printed_twice_fails(self):
        with self.assertRaisesRegex(spice.BenchError, "twice"):
            self.run_with(self.printed() + "code.ptrim_state0_3 = 4\n")

    def test_missing_code_fails(self):
        with self.assertRaisesRegex(spice.BenchError, "code.trim_3_2"):
            self.run_with(self.printed(skip="code.trim_3_2"))

    def test_failed_training_fails(self):
        with self.assertRaisesRegex(spice.BenchError, "training on the model failed"):
            self.run_with(self.printed(), returncode=1)

    def test_missing_model_fails(self):
        with mock.patch.object(training, "MODEL", pathlib.Path(self.folder.name) / "none"):
            with self.assertRaisesRegex(spice.BenchError, "missing"):
                training.train_on_model(pathlib.Path(self.folder.name), {}, self.codes)


if __name__ == "__main__":
    unittest.main()
