import math
import os
import pathlib
import re
import statistics
import sys
import tempfile
import unittest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches" / "offset"))
import mismatch  # noqa: E402
import ngspice  # noqa: E402
import offset_bench  # noqa: E402

MODELS = "\n".join(f".model {kind}_{flavour} bsimcmg_va type={1 if kind == 'nmos' else -1}"
                   for kind in ("nmos", "pmos") for flavour in ("lvt", "rvt", "slvt", "sram"))
HEADER = MODELS + "\n.param vdd=0.7 rfactor=1 cfactor=1 cwire=1.5e-16 vt_sigma=0.025\n"


def write(folder, name, text):
    path = pathlib.Path(folder) / name
    path.write_text(text)
    return path


class Draws(unittest.TestCase):
    def test_same_key_and_seed_give_the_same_value(self):
        self.assertEqual(mismatch.draw(7, "xph1.xslc2.nin1", 8, 0.025), mismatch.draw(7, "xph1.xslc2.nin1", 8, 0.025))

    def test_different_keys_differ(self):
        values = {mismatch.draw(7, f"xph1.xslc2.{name}", 8, 0.025) for name in ("nin1", "nin2", "naux1", "naux2")}
        self.assertEqual(len(values), 4)

    def test_different_seeds_differ(self):
        self.assertNotEqual(mismatch.draw(7, "xph1.xslc2.nin1", 8, 0.025), mismatch.draw(8, "xph1.xslc2.nin1", 8, 0.025))

    def test_sigma_is_vt_sigma_over_root_fins(self):
        # 4000 keys leave a standard error of 1.1 % on sigma, so 4 % catches a factor of 2 or a missing root
        for fins in (1, 4, 16):
            values = [mismatch.draw(3, f"xph0.xslc0.n{k}", fins, 0.025) for k in range(4000)]
            expected = 0.025 / math.sqrt(fins)
            self.assertAlmostEqual(statistics.pstdev(values) / expected, 1.0, delta=0.04)
            self.assertLess(abs(statistics.fmean(values)), 3 * expected / math.sqrt(4000))

    def test_fins_scale_one_draw_exactly(self):
        one = mismatch.draw(5, "xph2.xslc1.nin2", 1, 0.025)
        self.assertAlmostEqual(mismatch.draw(5, "xph2.xslc1.nin2", 4, 0.025), one / 2, delta=1e-15)

    def test_fractional_seed_fails(self):
        with self.assertRaises(mismatch.MismatchError):
            mismatch.draw(11.5, "xph0.n1", 4, 0.025)

    def test_bad_fins_or_sigma_fail(self):
        with self.assertRaises(mismatch.MismatchError):
            mismatch.draw(1, "xph0.n1", 0, 0.025)
        with self.assertRaises(mismatch.MismatchError):
            mismatch.draw(1, "xph0.n1", 4, -0.025)


class Keys(unittest.TestCase):
    def test_front_end_path_drops_what_is_above(self):
        self.assertEqual(mismatch.key_of(["xrxdata", "xph1", "xslc2", "nin1"]), "xph1.xslc2.nin1")
        self.assertEqual(mismatch.key_of(["XPH1", "Xslc2", "Nin1"]), "xph1.xslc2.nin1")

    def test_devices_outside_a_front_end_keep_their_whole_path(self):
        self.assertEqual(mismatch.key_of(["xrxdata", "xret", "xff0", "nn"]), "xrxdata.xret.xff0.nn")
        # tx_clkbuf's buffers are not front ends
        self.assertEqual(mismatch.key_of(["xtxcore", "xclkbuf", "xph0a", "nn"]), "xtxcore.xclkbuf.xph0a.nn")

    def test_spice_names(self):
        self.assertEqual(mismatch.spice_name(["xph1", "xslc2", "Nin1"]), "n.xph1.xslc2.nin1")
        self.assertEqual(mismatch.spice_name(["N1"]), "n1")


class Decks(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)
        write(self.path, "header.spice", HEADER)
        write(self.path, "cells.spice", "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text()
                                                  for cell in offset_bench.CELLS))

    def tearDown(self):
        self.folder.cleanup()

    def deck(self, body):
        return write(self.path, "deck.sp", "* title\n.include header.spice\n.include cells.spice\n" + body + "\n.end\n")

    def test_instance_parameters_set_the_fins(self):
        found = mismatch.transistors(mismatch.read_deck(self.deck("xph3 a b y 1 0 nor2 nf=3\nxbuf a c 1 0 inv")))
        fins = {key: count for _, key, count in found}
        self.assertEqual(fins, {"xph3.nna": 3, "xph3.nnb": 3, "xph3.npa": 6, "xph3.npb": 6, "xbuf.nn": 2, "xbuf.np": 2})

    def test_a_repeated_equal_definition_is_read_once(self):
        text = (ROOT / "circuits" / "inv.sp").read_text()
        found = mismatch.transistors(mismatch.read_deck(self.deck(text + "\nxph0 a b 1 0 inv")))
        self.assertEqual(len(found), 2)

    def control(self, run_lines):
        return ("* title\n.include header.spice\n.include cells.spice\nxbuf a c 1 0 inv\n"
                ".control\n" + "run\n" * run_lines + "echo done\n.endc\n.end\n")

    def test_mismatch_set_and_printed_ahead_of_the_run(self):
        text, values = mismatch.with_mismatch(self.path / "deck.sp", self.control(1), 5, 0.025)
        lines = text.splitlines()
        self.assertEqual(sorted(values), ["n.xbuf.nn", "n.xbuf.np"])
        self.assertEqual(lines[lines.index("run") - 4:lines.index("run")],
                         mismatch.alter_lines(values) + mismatch.check_lines(values))
        self.assertEqual(values["n.xbuf.nn"], mismatch.draw(5, "xbuf.nn", 2, 0.025))

    def test_mismatch_needs_exactly_one_run_line(self):
        for count in (0, 2):
            with self.assertRaises(mismatch.MismatchError):
                mismatch.with_mismatch(self.path / "deck.sp", self.control(count), 5, 0.025)

    def assert_fails(self, body, words):
        with self.assertRaises(mismatch.MismatchError) as caught:
            mismatch.transistors(mismatch.read_deck(self.deck(body)))
        self.assertIn(words, str(caught.exception))

    def test_unknown_subcircuit_fails(self):
        self.assert_fails("xph0 a b 1 0 nokit_inv", "no known subcircuit")

    def test_missing_fins_fail(self):
        self.assert_fails(".subckt bare d g s\nN1 d g s s nmos_lvt l=21n\n.ends\nxph0 a b 0 bare", "gives no nfin")

    def test_unreadable_fins_fail(self):
        self.assert_fails(".subckt odd d g s\nN1 d g s s nmos_lvt l=21n nfin={width}\n.ends\nxph0 a b 0 odd",
                          "width is not a parameter")

    def test_unknown_model_fails(self):
        self.assert_fails(".subckt odd d g s\nN1 d g s s nokit_nmos l=21n nfin=2\n.ends\nxph0 a b 0 odd",
                          "no .model line")

    def test_mosfet_element_fails(self):
        self.assert_fails("M1 a b 0 0 nmos_lvt l=21n nfin=2", "MOSFET element")

    def test_a_differing_definition_fails(self):
        self.assert_fails(".subckt inv a y vdd vss nf=2\nNn y a vss vss nmos_lvt l=21n nfin=1\n.ends\n"
                          "xph0 a b 1 0 inv", "differently")

    def test_a_shared_key_fails(self):
        self.assert_fails(".subckt pair a b vdd vss\nxph0 a b vdd vss inv\n.ends\nxa a b 1 0 pair\nxb a c 1 0 pair",
                          "share the key")

    def test_missing_include_fails(self):
        self.assert_fails(".include nothing_here.sp", "missing")

    def test_lib_section_fails(self):
        self.assert_fails(".lib models.lib tt", ".lib")

    def test_unclosed_subcircuit_fails(self):
        self.assert_fails(".subckt open a\nN1 a a 0 0 nmos_lvt nfin=1", "no .ends")

    def test_port_count_mismatch_fails(self):
        self.assert_fails("xph0 a b 1 inv", "ports")

    def test_empty_deck_fails(self):
        self.assert_fails("R1 a 0 1k", "no transistor")


class LaneKeys(unittest.TestCase):
    """A slicer keeps every device's delvtrand between the offset testbench and the lane's receiver."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)
        write(self.path, "header.spice", HEADER)
        cells = sorted((ROOT / "circuits").glob("*.sp"))
        write(self.path, "cells.spice", "\n".join(path.read_text() for path in cells))

    def tearDown(self):
        self.folder.cleanup()

    def lane_values(self, seed):
        assembly = ROOT / "circuits" / "assembly"
        ports = re.search(r"(?ms)^\.subckt rx_data (.*?)\n(?!\+)", (assembly / "rx_data.sp").read_text())[1]
        nets = " ".join(word for word in ports.replace("\n+", " ").split())
        deck = write(self.path, "lane.sp", f"* lane receiver\n.include header.spice\n.include cells.spice\n"
                                           f".include {assembly / 'rx_phase.sp'}\n.include {assembly / 'rx_data.sp'}\n"
                                           f"xrxdata {nets} rx_data\n.end\n")
        return mismatch.offsets(mismatch.read_deck(deck), seed, 0.025)

    def bench_values(self, fronts, seed):
        deck = write(self.path, "bench.sp", offset_bench.deck("* offset", self.path / "header.spice",
                                                              self.path / "cells.spice", fronts))
        return mismatch.offsets(mismatch.read_deck(deck), seed, 0.025)

    def test_offset_bench_slicer_matches_the_lane(self):
        lane = self.lane_values(11)
        bench = self.bench_values({offset_bench.PHASE: [offset_bench.SLICER]}, 11)
        self.assertEqual(len(bench), 87)
        for name, value in bench.items():
            lane_name = name.replace("n.xph", "n.xrxdata.xph", 1)
            self.assertIn(lane_name, lane)
            self.assertEqual(lane[lane_name], value, name)

    def test_lane_offsets_deck_matches_the_lane(self):
        lane = self.lane_values(11)
        bench = self.bench_values({phase: [0, 1, 2] for phase in range(4)}, 11)
        front = {name: value for name, value in lane.items() if name.startswith("n.xrxdata.xph")}
        self.assertEqual(len(bench), len(front))
        for name, value in bench.items():
            self.assertEqual(front[name.replace("n.xph", "n.xrxdata.xph", 1)], value, name)

    def test_another_seed_moves_every_slicer_device(self):
        first = self.bench_values({1: [2]}, 11)
        second = self.bench_values({1: [2]}, 12)
        self.assertTrue(all(first[name] != second[name] for name in first))


class Printed(unittest.TestCase):
    values = {"n.xph1.xslc2.nin1": 1.25e-3, "n.xph1.xslc2.nin2": -2.5e-3}

    def test_values_printed_back_pass(self):
        output = "@n.xph1.xslc2.nin1[delvtrand] = 1.250000e-03\n@n.xph1.xslc2.nin2[delvtrand] = -2.500000e-03\n"
        mismatch.check_printed(self.values, output)

    def test_a_value_not_taken_fails(self):
        output = "@n.xph1.xslc2.nin1[delvtrand] = 1.250000e-03\n@n.xph1.xslc2.nin2[delvtrand] = 0.000000e+00\n"
        with self.assertRaises(mismatch.MismatchError):
            mismatch.check_printed(self.values, output)

    def test_a_missing_or_garbled_value_fails(self):
        with self.assertRaises(mismatch.MismatchError):
            mismatch.check_printed(self.values, "@n.xph1.xslc2.nin1[delvtrand] = 1.250000e-03\n")
        with self.assertRaises(mismatch.MismatchError):
            mismatch.check_printed(self.values, "@n.xph1.xslc2.nin1[delvtrand] = 1.25e-03x\n"
                                                "@n.xph1.xslc2.nin2[delvtrand] = -2.5e-03\n")


class Simulator(unittest.TestCase):
    """ngspice takes delvtrand through an alter line on a device inside subcircuits."""

    def test_alter_moves_the_drain_current(self):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        with tempfile.TemporaryDirectory() as folder:
            write(folder, ".spiceinit", f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
            write(folder, "alter.sp", f"""* delvtrand through alter
.include {pdk}/asap7/models/ngspice/7nm_TT.pm
.subckt cell d g vss
Nin1 d g vss vss nmos_lvt l=21n nfin=8
.ends
.subckt front d g vss
xslc2 d g vss cell
.ends
Vd d 0 0.7
Vg g 0 0.35
xph1 d g 0 front
.control
op
print -i(vd)
{mismatch.alter_lines({'n.xph1.xslc2.nin1': 0.05})[0]}
op
print -i(vd)
{mismatch.alter_lines({'n.xph1.xslc2.nin1': -0.05})[0]}
op
print -i(vd)
{mismatch.check_lines({'n.xph1.xslc2.nin1': -0.05})[0]}
echo alter_done
.endc
.end
""")
            output = ngspice.run(folder, "alter.sp", "alter_done", errors="alter.err")
        currents = [float(value) for value in re.findall(r"-i\(vd\)\s*=\s*(\S+)", output)]
        self.assertEqual(len(currents), 3, output[-2000:])
        nominal, raised, lowered = currents
        # a 50 mV step near threshold moves the current by far more than 30 %
        self.assertGreater(raised, 1.3 * nominal)
        self.assertLess(lowered, nominal / 1.3)
        mismatch.check_printed({"n.xph1.xslc2.nin1": -0.05}, output)


if __name__ == "__main__":
    unittest.main()
