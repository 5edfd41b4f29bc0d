#!/usr/bin/env python3
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import divider  # noqa: E402

SUPPLY = 0.7
STEP = 0.5e-12
STOP = 2.4e-9
PAD_PERIOD = 80e-12


def square(time, period, delay, low=0.0, high=SUPPLY, edge=6e-12):
    phase = np.mod(time - delay + edge / 2, period)
    return low + (high - low) * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


def pad_waves(divide=2, phase_offsets=(0.0, 40e-12, 80e-12, 123e-12), current=-4.3e-3, still=False):
    """Waves of a known clock path: 134 mVppd at the pads around 0.62 V, so 3.2 mA through rx_term at
    rfactor 1, 500 mVppd at clk_buf around 0.55 V, i rising 30 ps after every second pad rising edge,
    and the spine phases at phase_offsets."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    pad = 0.0335 * np.sin(2 * np.pi * time / PAD_PERIOD)
    buffer = 0.125 * np.sin(2 * np.pi * (time - 10e-12) / PAD_PERIOD)
    waves = {"time": time, "clkp": 0.62 + pad, "clkn": 0.62 - pad,
             "xrxclock.cp": 0.55 + buffer, "xrxclock.cn": 0.55 - buffer, "i(Vclk)": np.full_like(time, current)}
    period = divide * PAD_PERIOD
    outputs = {"i": 30e-12, "q": 70e-12, "ib": 30e-12 + period / 2, "qb": 70e-12 + period / 2}
    for port, delay in outputs.items():
        waves[f"xrxclock.{port}"] = np.full_like(time, SUPPLY) if still else square(time, period, delay)
    for index, offset in enumerate(phase_offsets):
        waves[f"rph{index}"] = square(time, 2 * PAD_PERIOD, 100e-12 + offset)
    return waves


class PadFigures(unittest.TestCase):
    def test_known_clock_path(self):
        found = divider.pad_figures(pad_waves(), SUPPLY, 1.0, clocked=True)
        self.assertEqual(found["toggles"], 1)
        self.assertAlmostEqual(found["pad_mvppd"], 134.0, delta=0.2)
        self.assertAlmostEqual(found["clk_buf_mvppd"], 500.0, delta=0.5)
        self.assertAlmostEqual(found["clk_buf_common"], 0.55, delta=1e-3)
        # ph3 3 ps late: errors 0, 0, 0, 3 less their mean of 0.75
        self.assertAlmostEqual(found["quadrature_error_ps"], 2.25, delta=0.05)
        # 20 to 80 percent of the phases' 6 ps edges
        self.assertAlmostEqual(found["spine_edge_ps"], 3.6, delta=0.05)

    def test_power_is_drawn_from_the_supply_less_the_termination(self):
        # ngspice gives a source's current into its positive node, so a drawn current is negative
        found = divider.pad_figures(pad_waves(current=-4.3e-3), SUPPLY, 1.0, clocked=True)
        self.assertAlmostEqual(found["power_mw"], 0.77, delta=0.005)
        found = divider.pad_figures(pad_waves(current=-5.0e-3), SUPPLY, 1.0, clocked=True)
        self.assertAlmostEqual(found["power_mw"], 1.26, delta=0.005)

    def test_termination_follows_rfactor(self):
        # 40 ohm a side carries 4 mA
        found = divider.pad_figures(pad_waves(current=-5.0e-3), SUPPLY, 0.8, clocked=True)
        self.assertAlmostEqual(found["power_mw"], 0.70, delta=0.005)

    def test_idle_path(self):
        found = divider.pad_figures(pad_waves(current=-3.25e-3, still=True), SUPPLY, 1.0, clocked=True, enabled=False)
        self.assertEqual(found["transitions"], 0)
        self.assertAlmostEqual(found["power_uw"], 35.0, delta=0.5)
        found = divider.pad_figures(pad_waves(current=-3.25e-3), SUPPLY, 1.0, clocked=True, enabled=False)
        self.assertGreaterEqual(found["transitions"], 42)

    def test_clock_rate_outputs_do_not_toggle(self):
        found = divider.pad_figures(pad_waves(divide=1), SUPPLY, 1.0, clocked=True)
        self.assertEqual(found["toggles"], 0)
        self.assertNotIn("quadrature_error_ps", found)

    def test_divide_by_four_does_not_toggle(self):
        found = divider.pad_figures(pad_waves(divide=4), SUPPLY, 1.0, clocked=True)
        self.assertEqual(found["toggles"], 0)

    def test_swapped_phases_are_far_off(self):
        found = divider.pad_figures(pad_waves(phase_offsets=(0.0, 120e-12, 80e-12, 40e-12)), SUPPLY, 1.0, clocked=True)
        self.assertAlmostEqual(found["quadrature_error_ps"], 80.0, delta=0.1)

    def test_quiet_path_counts_transitions(self):
        self.assertEqual(divider.pad_figures(pad_waves(still=True), SUPPLY, 1.0, clocked=False)["transitions"], 0)
        # 1.8 ns after the settling at 160 ps a period: about 22 swings on each of i and q
        found = divider.pad_figures(pad_waves(), SUPPLY, 1.0, clocked=False)
        self.assertGreaterEqual(found["transitions"], 42)
        self.assertLessEqual(found["transitions"], 46)


class WindowToggles(unittest.TestCase):
    def waves(self, frequency, divide):
        time = np.arange(0, 12 / frequency, STEP)
        clock = 0.0625 * np.sin(2 * np.pi * frequency * time)
        period = divide / frequency
        waves = {"time": time, "cp": 0.55 + clock, "cn": 0.55 - clock}
        for port, delay in {"i": 5e-12, "q": 5e-12 + period / 4, "ib": 5e-12 + period / 2, "qb": 5e-12 + 3 * period / 4}.items():
            waves[port] = square(time, period, delay)
        return waves

    def test_divides_at_both_ends_of_the_sweep(self):
        self.assertEqual(divider.window_toggles(self.waves(3e9, 2), SUPPLY, 3e9), 1)
        self.assertEqual(divider.window_toggles(self.waves(26e9, 2), SUPPLY, 26e9), 1)

    def test_clock_rate_and_quarter_rate_fail(self):
        self.assertEqual(divider.window_toggles(self.waves(12.5e9, 1), SUPPLY, 12.5e9), 0)
        self.assertEqual(divider.window_toggles(self.waves(12.5e9, 4), SUPPLY, 12.5e9), 0)


class ReadWaves(unittest.TestCase):
    def write(self, text):
        folder = pathlib.Path(tempfile.mkdtemp())
        path = folder / "waves.txt"
        path.write_text(text)
        return path

    def test_reads_the_probes(self):
        path = self.write(" time v(cp) v(cn)\n 0 0.5 0.6\n 1e-12 0.6 0.5\n")
        waves = divider.read_waves(path, ["v(cp)", "v(cn)"])
        self.assertEqual(list(waves["cp"]), [0.5, 0.6])

    def test_missing_file_fails(self):
        with self.assertRaises(divider.BenchError):
            divider.read_waves(pathlib.Path(tempfile.mkdtemp()) / "waves.txt", ["v(cp)"])

    def test_missing_column_fails(self):
        path = self.write(" time v(cp)\n 0 0.5\n 1e-12 0.6\n")
        with self.assertRaises(divider.BenchError):
            divider.read_waves(path, ["v(cp)", "v(cn)"])

    def test_garbled_line_fails(self):
        path = self.write(" time v(cp) v(cn)\n 0 0.5 0.6\n 1e-12 0.6 nan\n")
        with self.assertRaises(divider.BenchError):
            divider.read_waves(path, ["v(cp)", "v(cn)"])

    def test_cut_line_fails(self):
        path = self.write(" time v(cp) v(cn)\n 0 0.5 0.6\n 1e-12 0.6\n")
        with self.assertRaises(divider.BenchError):
            divider.read_waves(path, ["v(cp)", "v(cn)"])


class SeedFigures(unittest.TestCase):
    START = [{"toggles": 1, "quadrature_error_ps": 0.07}, {"toggles": 1, "quadrature_error_ps": 0.09}]

    def test_worst_seed_in_either_order(self):
        for sampled in ({11: {"toggles": 1, "quadrature_error_ps": 0.56}, 7: {"toggles": 1, "quadrature_error_ps": 1.06}},
                        {7: {"toggles": 1, "quadrature_error_ps": 1.06}, 11: {"toggles": 1, "quadrature_error_ps": 0.56}}):
            found = divider.seed_figures(self.START, sampled)
            self.assertEqual(found["toggles"], 1)
            self.assertEqual(found["quadrature_worst_seed"], 7)
            self.assertAlmostEqual(found["quadrature_error_ps"], 1.06)
            self.assertAlmostEqual(found["quadrature_nominal_ps"], 0.09)

    def test_nominal_start_runs_do_not_set_the_seed_figure(self):
        start = [{"toggles": 1, "quadrature_error_ps": 1.9}, {"toggles": 1, "quadrature_error_ps": 0.1}]
        found = divider.seed_figures(start, {11: {"toggles": 1, "quadrature_error_ps": 0.4}})
        self.assertAlmostEqual(found["quadrature_error_ps"], 0.4)
        self.assertAlmostEqual(found["quadrature_nominal_ps"], 1.9)

    def test_seed_that_does_not_divide_fails_toggles(self):
        sampled = {11: {"toggles": 1, "quadrature_error_ps": 0.56}, 3: {"toggles": 0}}
        found = divider.seed_figures(self.START, sampled)
        self.assertEqual((found["toggles"], found["toggles_seeds"]), (0, 0))
        self.assertNotIn("quadrature_error_ps", found)

    def test_start_run_that_does_not_divide_fails_toggles(self):
        found = divider.seed_figures([self.START[0], {"toggles": 0}], {11: {"toggles": 1, "quadrature_error_ps": 0.56}})
        self.assertEqual((found["toggles"], found["toggles_seeds"]), (0, 1))

    def test_no_seed_fails(self):
        with self.assertRaises(divider.BenchError):
            divider.seed_figures(self.START, {})


DECK = """divider mismatch test
.model nmos_lvt bsimcmg_va type=1
.model pmos_lvt bsimcmg_va type=-1
.subckt inv a y vdd vss nf=2
Nn y a vss vss nmos_lvt l=21n nfin={nf}
Np y a vdd vdd pmos_lvt l=21n nfin={nf}
.ends
xa in mid vdd 0 inv nf=4
xb mid out vdd 0 inv nf=1
.control
run
echo divider_run_done
.endc
.end
"""


class Mismatch(unittest.TestCase):
    def deck(self, text=DECK, seed=11):
        folder = pathlib.Path(tempfile.mkdtemp()) / "seed"
        folder.mkdir()
        return divider.with_mismatch(folder / "deck.sp", text, seed, 0.025)

    def test_every_device_is_set_and_printed_before_the_run(self):
        text, values = self.deck()
        self.assertEqual(sorted(values), ["n.xa.nn", "n.xa.np", "n.xb.nn", "n.xb.np"])
        lines = text.splitlines()
        place = lines.index("run")
        self.assertEqual(sum(line.startswith("alter @") for line in lines[:place]), 4)
        self.assertEqual(sum(line.startswith("print @") for line in lines[:place]), 4)
        self.assertIn(f"alter @n.xa.nn[delvtrand] = {values['n.xa.nn']:.9e}", lines)

    def test_sigma_follows_the_fins(self):
        # over many seeds a four-fin device spreads half as far as a one-fin device
        four = [self.deck(seed=seed)[1]["n.xa.nn"] for seed in range(1, 201)]
        one = [self.deck(seed=seed)[1]["n.xb.nn"] for seed in range(1, 201)]
        self.assertAlmostEqual(np.std(four) / np.std(one), 0.5, delta=0.1)

    def test_seeds_draw_apart_and_repeat(self):
        self.assertEqual(self.deck(seed=11)[1], self.deck(seed=11)[1])
        self.assertNotEqual(self.deck(seed=11)[1], self.deck(seed=1)[1])

    def test_transistor_count(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        (folder / "deck.sp").write_text(DECK)
        self.assertEqual(divider.transistor_count(folder / "deck.sp"), 4)
        (folder / "deck.sp").write_text(DECK.replace("xb mid out vdd 0 inv nf=1", "xb mid out vdd 0 nokit nf=1"))
        with self.assertRaises(divider.BenchError):
            divider.transistor_count(folder / "deck.sp")

    def test_deck_without_one_run_line_fails(self):
        with self.assertRaises(divider.BenchError):
            self.deck(DECK.replace("run\n", ""))
        with self.assertRaises(divider.BenchError):
            self.deck(DECK.replace("run\n", "run\nrun\n"))


class Iterations(unittest.TestCase):
    def test_count_from_rusage(self):
        log = "Total analysis time (seconds) = 16.4\nTotal iterations = 5712\nTransient iterations = 5533\n"
        self.assertEqual(divider.iterations(log), 5712)

    def test_missing_count_fails(self):
        with self.assertRaises(divider.BenchError):
            divider.iterations("Transient iterations = 5533\n")

    def test_garbled_count_fails(self):
        with self.assertRaises(divider.BenchError):
            divider.iterations("Total iterations = 57x2\n")

    def test_two_counts_fail(self):
        with self.assertRaises(divider.BenchError):
            divider.iterations("Total iterations = 5712\nTotal iterations = 10\n")


class Decks(unittest.TestCase):
    CORNER = {"name": "tt", "process": "tt", "vdd": 0.7, "rfactor": 1.0}

    def test_pad_source_gives_the_pad_swing(self):
        deck = divider.pad_deck(self.CORNER, "header.spice", "cells.spice", "a", clocked=True)
        line = next(line for line in deck.splitlines() if line.startswith("Vsp "))
        low, high = (float(value) for value in line.split("(")[1].split()[:2])
        # 50 ohm against 50 ohm halves the source: 134 mVppd differential is 134 mV a side at the source
        self.assertAlmostEqual(high - low, 0.134, delta=1e-4)
        self.assertAlmostEqual((high + low) / 2, 0.7 - 2 * 0.08, delta=1e-4)

    def test_pad_source_starts_halfway_up_its_first_edge(self):
        deck = divider.pad_deck(self.CORNER, "header.spice", "cells.spice", "a", clocked=True).splitlines()
        for name in ("Vsp ", "Vsn "):
            fields = next(line for line in deck if line.startswith(name)).split("(")[1].split()
            # delay, rise and fall: 20 ps edges, the first one half done at the start
            self.assertEqual(fields[2:5], ["-10.0p", "20.0p", "20.0p"])

    def test_spine_carries_eight_lanes(self):
        deck = divider.pad_deck(self.CORNER, "header.spice", "cells.spice", "a", clocked=True).splitlines()
        spine = [line for line in deck if line.startswith("xspine")]
        self.assertEqual(spine, ["xspine rph0 rph1 rph2 rph3 vdd_load 0 rx_lane_load lanes=8"])

    def test_start_states_are_opposite(self):
        first = divider.pad_deck(self.CORNER, "header.spice", "cells.spice", "a", clocked=True).splitlines()
        second = divider.pad_deck(self.CORNER, "header.spice", "cells.spice", "b", clocked=True).splitlines()
        self.assertIn(".ic v(xrxclock.i)=0.7", first)
        self.assertIn(".ic v(xrxclock.xdiv.ma)=0", first)
        self.assertIn(".ic v(xrxclock.i)=0", second)
        self.assertIn(".ic v(xrxclock.xdiv.ma)=0.7", second)

    def test_quiet_source_is_still(self):
        deck = divider.pad_deck(self.CORNER, "header.spice", "cells.spice", "a", clocked=False)
        line = next(line for line in deck.splitlines() if line.startswith("Vsp "))
        low, high = (float(value) for value in line.split("(")[1].split()[:2])
        self.assertEqual(low, high)

    def test_idle_deck_disables_the_path_and_frees_the_clock(self):
        lines = divider.pad_deck(self.CORNER, "header.spice", "cells.spice", "a", clocked=True, enabled=False).splitlines()
        self.assertIn("Ven ens 0 0", lines)
        self.assertFalse([line for line in lines if "xdiv.ck" in line])
        lines = divider.pad_deck(self.CORNER, "header.spice", "cells.spice", "a", clocked=True).splitlines()
        self.assertIn("Ven ens 0 0.7", lines)
        self.assertIn(".ic v(xrxclock.xdiv.ck)=0.7", lines)

    def test_window_source_gives_the_window_swing(self):
        deck = divider.window_deck(self.CORNER, "header.spice", "cells.spice", 15e9, 0.25, 0.55).splitlines()
        plus = next(line for line in deck if line.startswith("Vcp "))
        minus = next(line for line in deck if line.startswith("Vcn "))
        # 0.25 Vppd differential is 62.5 mV of amplitude a side, the sides in opposite phase
        self.assertEqual(plus.split("(")[1].split()[:3], ["0.55000", "0.06250", "1.5e+10"])
        self.assertEqual(minus.split("(")[1].split()[:3], ["0.55000", "0.06250", "1.5e+10"])
        self.assertTrue(plus.endswith(" 0)") and minus.endswith(" 180)"))
        self.assertIn("Rcp cps cp 1200.0", deck)

    def test_unknown_process_has_no_pad_swing(self):
        with self.assertRaises(KeyError):
            divider.pad_deck({**self.CORNER, "process": "nokit"}, "header.spice", "cells.spice", "a", clocked=True)


if __name__ == "__main__":
    unittest.main()
