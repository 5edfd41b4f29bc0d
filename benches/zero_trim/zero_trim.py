#!/usr/bin/env python3
"""Zero-mode trim testbench: the slicer offset that the logic's trim loop leaves on the input that die A's zero
mode delivers through the driver line, the channel and the termination, with the generators running.

Under signoff it runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. By hand:
python3 benches/zero_trim/zero_trim.py --corner ss_hot --dir build/zero_trim/ss_hot
"""
import argparse
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "common"))
sys.path.insert(0, str(ROOT / "benches" / "driver"))
sys.path.insert(0, str(ROOT / "benches" / "lane"))

import trim_rule  # noqa: E402
import bench_setup  # noqa: E402
from driver import UI, copy_sources, phase_lines, run_ngspice, BenchError as DriverError  # noqa: E402
from decks import PRBS_PERIOD, generator_levels, lane_seed  # noqa: E402
from ngspice_table import TableError, read_table  # noqa: E402

CELLS = ["inv", "tx_term", "tx_gate", "tx_leg", "tx_bias", "tx_tapdac", "rx_term"]

# post-cursor codes that the lane bench chose at each corner (CI run on a clean clone of 6fd8750); TAPS is
# written before training, so the trim runs with them on the line
TAPS = {"tt": (8, 1), "ss_hot": (10, 1), "ss_cold": (7, 2), "ff_cold": (6, 2)}

LANE = 0
WARMUP_SYMBOLS = 64
MAX_STEP = "2p"
# neighbours quiet at the common mode of their launch
NEIGHBOUR_DROP = 0.32

TRIM_LSB = 3e-3
INSTANT_STEP = 1e-12
RAW_SPAN = 90e-3
RAW_STEP = 1e-3
# each loop's measurements start at random symbols of the pattern, because a step of the loop takes about
# 18 reference clocks whose count varies with the crossings
SEQUENCES = 8
SEED = 1


class BenchError(Exception):
    pass


def symbols():
    """The lane's PRBS7 levels from the warm-up on, one pattern period measured at the end."""
    period = generator_levels(lane_seed(LANE), PRBS_PERIOD)
    total = WARMUP_SYMBOLS + PRBS_PERIOD
    # whole slots, so every driver's copy covers the run
    total += -total % 4
    return [period[number % PRBS_PERIOD] for number in range(total)]


def deck(levels, vdd, header, netlist, taps):
    lines = ["* zero-mode trim bench", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'circuits' / 'assembly' / 'tx_line.sp'}", f".include {ROOT / 'channel' / 'channel.sp'}",
             "vtx vddtx 0 {vdd}", "vbuf vddbuf 0 {vdd}", "vrx vddrx 0 {vdd}", "vfar vddfar 0 {vdd}", ""]

    # phases through two kit inverters and the copies as in the driver testbench, the generator running
    lines += phase_lines()
    copies, sources = copy_sources(levels, vdd)
    lines += sources

    post1, post2 = taps
    statics = {f"tap1_{bit}": (post1 >> bit) & 1 for bit in range(4)}
    statics.update({f"tap2_{bit}": (post2 >> bit) & 1 for bit in range(3)})
    statics.update({"zero": 1, "tx_en": 1})
    for net, value in statics.items():
        lines += [f"v{net} s{net} 0 {value * vdd:.4g}", f"r{net} s{net} {net} 1k"]
    lines += ["vref svref 0 0.42", "rref svref vref 1k", ""]

    phases = " ".join(f"ph{i}" for i in range(4)) + " " + " ".join(f"phb{i}" for i in range(4))
    lines += [f"xline {phases}"] + ["+ " + " ".join(copies[6 * i:6 * i + 6]) for i in range(4)]
    lines += [f"+ zero tx_en vref {' '.join(net for net in statics if net.startswith('tap'))} outp outn vddtx 0 tx_line",
              "xchannel agg1p agg1n outp outn agg2p agg2n agg1p_far agg1n_far inp inn agg2p_far agg2n_far 0 chan_lane",
              "xrxterm inp inn vddrx 0 rx_term"]
    for name in ("agg1", "agg2"):
        lines += [f"v{name} s{name} 0 {vdd - NEIGHBOUR_DROP:.4g}", f"r{name}p s{name} {name}p 50",
                  f"r{name}n s{name} {name}n 50", f"x{name}term {name}p_far {name}n_far vddfar 0 rx_term"]

    stop = len(levels) * UI
    lines += ["", ".options klu method=trap reltol=1e-3", f".tran 0.5p {stop * 1e12:.0f}p 0 {MAX_STEP}", ".control",
              "run", "set wr_singlescale", "set wr_vecnames", "wrdata wave.txt v(inp) v(inn)", "rusage all",
              "echo driver_run_done", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def period_columns(time, difference, stop):
    """The input over the last pattern period: one row a symbol, one column an instant of the UI."""
    start = stop - PRBS_PERIOD * UI
    instants = numpy.arange(0.0, UI - INSTANT_STEP / 2, INSTANT_STEP)
    at = start + numpy.arange(PRBS_PERIOD)[:, None] * UI + instants[None, :]
    if time[0] > start or time[-1] < at.max():
        raise BenchError("the waves do not cover the last pattern period")
    return numpy.interp(at, time, difference)


def taps_for(corner, given):
    if given:
        return given
    if corner not in TAPS:
        raise BenchError(f"no post-cursor codes for corner {corner}; give --taps POST1 POST2")
    return TAPS[corner]


def run_bench(args):
    corner, folder, header, netlist, vdd = bench_setup.prepare(args.corner, args.dir, "zero_trim", CELLS)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    taps = taps_for(corner, args.taps)
    levels = symbols()
    text, stop = deck(levels, vdd, header, netlist, taps)
    try:
        run, _ = run_ngspice(folder, "zero_trim", text)
        table = read_table(run / "wave.txt", ["inp", "inn"])
    except (DriverError, TableError) as error:
        raise BenchError(str(error)) from None
    time = numpy.asarray(table["time"])
    if time[-1] < stop * 0.999:
        raise BenchError(f"the analysis stopped at {time[-1]:.4g} s")
    difference = numpy.asarray(table["inp"]) - numpy.asarray(table["inn"])
    columns = period_columns(time, difference, stop)

    raws = numpy.arange(-RAW_SPAN, RAW_SPAN + RAW_STEP / 2, RAW_STEP)
    generator = numpy.random.default_rng(SEED)
    loops = numpy.repeat(raws, SEQUENCES)
    starts = generator.integers(0, PRBS_PERIOD, size=(len(loops), trim_rule.MEASUREMENTS))
    worst, (instant, raw), failures, finished = trim_rule.worst_offset(columns, loops, starts, TRIM_LSB)

    print(f"post1_code = {taps[0]}")
    print(f"post2_code = {taps[1]}")
    print(f"input_mean_mv = {columns.mean() * 1e3:.2f}")
    print(f"input_pp_mv = {numpy.ptp(columns, axis=0).max() * 1e3:.2f}")
    print(f"input_pp_least_mv = {numpy.ptp(columns, axis=0).min() * 1e3:.2f}")
    print(f"offset_after_trim_mv = {worst * 1e3:.2f}")
    print(f"worst_instant_ps = {instant * INSTANT_STEP * 1e12:.0f}")
    print(f"worst_raw_mv = {raw * 1e3:.0f}")
    print(f"failed_loops = {failures}")
    print(f"offset_finished_loops_mv = {finished * 1e3:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="run by hand at this corner of the limits or of tools/crossed_corners.toml")
    parser.add_argument("--dir", type=pathlib.Path, help="run folder for a run by hand")
    parser.add_argument("--taps", type=int, nargs=2, metavar=("POST1", "POST2"),
                        help="post-cursor codes, for a corner without codes of its own")
    args = parser.parse_args()
    try:
        run_bench(args)
    except (BenchError, bench_setup.SetupError, trim_rule.RuleError, ValueError, OSError) as error:
        sys.exit(f"zero_trim: {error}")


if __name__ == "__main__":
    main()
