#!/usr/bin/env python3
"""Delay bench: the RX clock path from the clock pads to the four slicer clocks, over the 128 delay codes
and the 32 phase trim codes.

Two decks run per corner. The shared deck holds the whole path from the pads (rx_clock, the spine of eight
lanes and the lane's clock with its loads) for a short run, and gives the swing into clk_div, the spine's
quadrature, the shared path's power, the delay from the pads to the spine and one period of the four spine
phases. The lane deck holds the lane's clock path alone (rx_lane_clock with its slicer and flop loads, the
seven other lanes' loads on the spine) and drives each spine phase with that period, repeated, through the
spine driver's resistance. It sweeps the delay code with the trims at mid-code, then the four trims with the
delay code fixed, and gives every delay, step and slicer-clock figure and the lane's power.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "divider"))
sys.path.insert(0, str(ROOT / "benches" / "common"))
sys.path.insert(0, str(HERE))
import corner_header  # noqa: E402
import delay_figures  # noqa: E402
import divider  # noqa: E402
import numpy as np  # noqa: E402
from ngspice_table import TableError, as_arrays, read_table  # noqa: E402

CELLS = ["inv", "nand2", "nor2", "aoi21", "dffr", "rx_term", "clk_buf", "clk_div", "clk_cmos", "phase_trim", "dly_line",
         "clk_phbuf"]
ASSEMBLIES = ["rx_clock", "rx_lane_clock", "rx_lane_load"]

# forwarded clock at the RX clock pads, differential peak to peak, as the divider bench takes it
PAD_SWING = {"tt": 0.134, "ff": 0.134, "ss": 0.095}
PAD_DROP = 0.08

# shared deck: code 0 and trim 16 until PROBE_ZERO, then code 127 and trim 15, which flips every line
PROBE_ZERO = 0.9e-9
# the spine phases settle to 0.1 ps of quadrature by about 1.2 ns at tt
WARMUP = 1.6e-9
SHARED_STOP = 2.1e-9

# each spine driver's input is a sine at the divider's rate through 1 kohm, which has no corners to cut
# the time step; its first two inverters make the edges that clk_cmos's drivers see. The drivers' delay is
# only guessed for placing the codes, and the figures check every edge they use
SOURCE_START = 100e-12
DRIVER_DELAY = 30e-12

# lane deck: each code is set LEAD before a ph0 edge and held for whole periods, so the code lines have
# settled before that edge reaches the first loaded stage and stay until it has left the last
PERIOD = 160e-12
UI = 40e-12
LEAD = 80e-12
MARGIN = 10e-12
LANE_WARMUP = 0.64e-9
CODES = 128
TRIM_CODES = 32
TRIM_MIDDLE = 16
# the trims are swept at this delay code
TRIM_SWEEP_CODE = 64
# every sixteenth code and the last hold until the four slicer clocks have passed, for their quadrature
QUAD_EVERY = 16
# each phase's trim is set TRIM_LEAD before its edge is due at the trim pair and held one period
TRIM_LEAD = 60e-12
# the stage ahead of the trim pair already moves its first node, so the trim lines must settle that much earlier
STAGE = 15e-12

# largest time step; at 4 ps the transient stopped with a time step too small at a code pin
STEP = 2e-12
DONE = "delay_run_done"
CODE_LINES = ["xlane.xdly.cb0", "xlane.xdly.cb2", "xlane.xdly.c1", "xlane.xdly.c8", "xlane.xdly.c15"]
TRIM_LINES = [f"xlane.xdly.xt0.{side}{bit}" for bit in (0, 4) for side in ("on", "off")]
SHARED_COLUMNS = ["pad", "buf", "div", "ph0", "ph1", "ph2", "ph3", *delay_figures.chain_nodes(0), "sclk0", "dly6",
                  *CODE_LINES, *TRIM_LINES, "clkp", "clkn", "iclk", "ilane"]


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise BenchError(f"SIGNOFF_{name.upper()} is not set; give --corner to run by hand")
    return value


def prepare(args):
    """Run folder, header, netlist and corner values, from signoff or written here for a run by hand."""
    if args.corner:
        folder = pathlib.Path(args.dir or ROOT / "build" / "delay" / args.corner).resolve()
        corner_header.main_for(args.corner, folder)
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
        corner = corner_header.corners()[args.corner]
        values = {"name": args.corner, "process": corner["process"], "vdd": corner["vdd"],
                  "rfactor": corner["params"]["rfactor"]}
        return folder, folder / "header.spice", netlist, values
    folder = pathlib.Path(setting("dir"))
    values = {"name": setting("corner"), "process": setting("process").lower(), "vdd": float(setting("vdd")),
              "rfactor": float(setting("rfactor"))}
    return folder, pathlib.Path(setting("header")), pathlib.Path(setting("netlist")), values


def pwl(points):
    return " ".join(f"{time * 1e12:.3f}p {level:.5g}" for time, level in points)


def step_points(schedule, bit, vdd, edge=5e-12):
    """Points of one code bit for a schedule of (time, code), the first at time 0."""
    points = [(0.0, vdd * ((schedule[0][1] >> bit) & 1))]
    for (_, previous), (moment, code) in zip(schedule[:-1], schedule[1:]):
        before, after = (previous >> bit) & 1, (code >> bit) & 1
        if before != after:
            points += [(moment - edge, vdd * before), (moment + edge, vdd * after)]
    return points


def code_sources(schedule, vdd):
    """One pwl source per delay code bit through 1 kohm, as the logic's registers drive them."""
    lines = []
    for bit in range(7):
        lines += [f"Vc{bit} code{bit} 0 pwl({pwl(step_points(schedule, bit, vdd))})", f"Rc{bit} code{bit} dly{bit} 1k"]
    return lines


def trim_sources(schedules, vdd):
    """One pwl source per trim bit and phase through 1 kohm, as the logic's registers drive them."""
    lines = []
    for phase, schedule in enumerate(schedules):
        for bit in range(5):
            lines += [f"Vpt{phase}_{bit} pts{phase}_{bit} 0 pwl({pwl(step_points(schedule, bit, vdd))})",
                      f"Rpt{phase}_{bit} pts{phase}_{bit} pt{phase}_{bit} 1k"]
    return lines


def pad_levels(corner):
    if corner["process"] not in PAD_SWING:
        raise BenchError(f"no pad swing for process {corner['process']}")
    # each side is a 50 ohm source against rx_term's 50 ohm * rfactor to vdd
    gain = 50 * corner["rfactor"] / (50 + 50 * corner["rfactor"])
    return corner["vdd"] - PAD_DROP / gain, PAD_SWING[corner["process"]] / 2 / gain


def control(stop, output, probes, lets=()):
    return [".options klu method=trap reltol=1e-3",
            ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"tran 0.5p {stop * 1e12:.1f}p 0 {STEP * 1e12:.1f}p", *lets,
            f"wrdata {output} {' '.join(probes)}",
            "rusage all", 'echo "supply_v = $&supply"', 'echo "rfactor = $&rfactor"', f"echo {DONE}", ".endc", ".end"]


def shared_deck(corner, header, netlist, output):
    vdd = corner["vdd"]
    common, side = pad_levels(corner)
    code = [(0.0, 0), (PROBE_ZERO, CODES - 1)]
    trim = [(0.0, TRIM_MIDDLE), (PROBE_ZERO, TRIM_MIDDLE - 1)]
    lines = [f"shared rx clock path and one lane's clock at {corner['name']}",
             f".include {header}", f".include {netlist}",
             *(f".include {ROOT / 'circuits' / 'assembly' / name}.sp" for name in ASSEMBLIES),
             f".param padcm={common:.5f} padside={side:.5f}",
             ".csparam supply={vdd}", ".csparam rfactor={rfactor}",
             *code_sources(code, vdd), *trim_sources([trim] * 4, vdd),
             f".include {HERE / 'delay.sp'}", f".include {HERE / 'loads.sp'}",
             # the divider and the word clock start from a held state, as on the divider bench
             *divider.holds("a", vdd, "xrx.xdiv", [f"xrx.{port}" for port in divider.PORTS], "xrx.xcmos",
                            ["ph0", "ph1", "ph2", "ph3"])]
    probes = [name if name in ("pad", "buf", "div", "iclk", "ilane") else f"v({name})" for name in SHARED_COLUMNS]
    lets = ["let pad = v(clkp) - v(clkn)", "let buf = v(xrx.cp) - v(xrx.cn)", "let div = v(xrx.i) - v(xrx.ib)",
            "let iclk = -i(Vclk)", "let ilane = -i(Vlane)"]
    return "\n".join(lines + control(SHARED_STOP, output, probes, lets)) + "\n"


def lane_deck(corner, header, netlist, replay, code, trims, stop, output):
    vdd = corner["vdd"]
    lines = [f"one lane's clock path over the delay and trim codes at {corner['name']}",
             f".include {header}", f".include {netlist}",
             *(f".include {ROOT / 'circuits' / 'assembly' / name}.sp" for name in ASSEMBLIES),
             ".csparam supply={vdd}", ".csparam rfactor={rfactor}"]
    for phase, (delay, _) in enumerate(replay):
        # rising through mid-supply at SOURCE_START plus the phase's spacing
        degrees = -360.0 * (SOURCE_START + delay) / PERIOD
        lines += [f"Vz{phase} zs{phase} 0 sin({vdd / 2:.4f} {vdd / 2:.4f} {1 / PERIOD:.6g} 0 0 {degrees:.4f})",
                  f"Rz{phase} zs{phase} z{phase} 1k"]
    lines += [*code_sources(code, vdd), *trim_sources(trims, vdd),
              f".include {HERE / 'lane.sp'}", f".include {HERE / 'loads.sp'}"]
    probes = [name if name == "ilane" else f"v({name})" for name in delay_figures.LANE_COLUMNS]
    return "\n".join(lines + control(stop, output, probes, ["let ilane = -i(Vlane)"])) + "\n"


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    log = (folder / f"{name}.log").read_text()
    # an aborted transient can still reach the echo lines and exit 0
    if status != 0 or DONE not in log or re.search(r"aborted|timestep too small|^Error", log, re.M | re.I):
        raise BenchError(f"ngspice did not finish the transient (status {status}); see {folder / name}.log")
    cpu = re.search(r"^Total analysis time \(seconds\) = (\S+)", log, re.M)
    if not cpu:
        raise BenchError(f"{name}.log gives no analysis time")
    return float(cpu[1])


def read_shared(path):
    try:
        return as_arrays(read_table(path, SHARED_COLUMNS))
    except TableError as error:
        raise BenchError(str(error)) from None


def plan(waves, vdd):
    """Settling time of the code lines and of the trim lines, the span from ph0 to the first node past the
    segment loads at codes 0 and 127, and the longest delay to sclk0 at code 127, from the shared run that
    changes code and trim at PROBE_ZERO."""
    time = waves["time"]
    nodes = delay_figures.chain_nodes(0)
    edges = {name: delay_figures.crossings(time, waves[name], vdd / 2) for name in ("ph0", "sclk0", "dly6")}
    chain = [np.sort(np.concatenate([delay_figures.crossings(time, waves[name], vdd / 2, rising)
                                     for rising in (True, False)])) for name in [*nodes[::-1], "ph0"]]
    if len(edges["dly6"]) != 1 or len(edges["ph0"]) < 4 or len(edges["sclk0"]) < 4:
        raise BenchError("the shared run shows no steady clock at sclk0 or no code change")
    change = edges["dly6"][0]

    # the lines are settled once every one stays within 10 percent of its final level
    # closer than that they only follow the kicks of the edges through the load gates
    settles = []
    for group in (CODE_LINES, TRIM_LINES):
        settle = 0.0
        for name in group:
            final = waves[name][-1]
            moving = np.nonzero((np.abs(waves[name] - final) > 0.1 * vdd) & (time > change - 10e-12))[0]
            if len(moving):
                settle = max(settle, time[moving[-1]] - change)
        if settle > delay_figures.SETTLE_PS * 1e-12:
            raise BenchError(f"the code or trim lines take {settle * 1e12:.0f} ps to settle, longer than the "
                             f"{delay_figures.SETTLE_PS:.0f} ps that the figures allow")
        settles.append(settle)

    # spans before and after the change, and the longest delay to sclk0 at code 127
    spans, longest = {0: [], 127: []}, None
    for arrival in edges["sclk0"]:
        times = delay_figures.trace(arrival, chain)
        if times is None or times[-1] < 2 * PERIOD:
            continue
        if arrival < change:
            spans[0].append(delay_figures.past_segments(times) - times[-1])
        elif times[-1] > change + settles[0]:
            longest = max(longest or 0.0, arrival - times[-1])
            spans[127].append(delay_figures.past_segments(times) - times[-1])
    if longest is None or not spans[0]:
        raise BenchError("the shared run shows no sclk0 edge launched at code 0 or at code 127")
    return settles[0], settles[1], float(np.mean(spans[0])), float(max(spans[127])), float(longest)


def replay_period(waves, vdd):
    """Spacing of each spine phase's rising edge behind ph0's and its high time, averaged over the
    settled periods of the shared run."""
    time = waves["time"]
    after = WARMUP
    rises = [delay_figures.crossings(time, waves[f"ph{phase}"], vdd / 2) for phase in range(4)]
    falls = [delay_figures.crossings(time, waves[f"ph{phase}"], vdd / 2, False) for phase in range(4)]
    reference = rises[0][rises[0] >= after]
    if len(reference) < 2:
        raise BenchError("the shared run holds fewer than two settled periods of ph0")
    replay = []
    for phase in range(4):
        spacing, high = [], []
        for edge in reference[:-1]:
            rise = rises[phase][rises[phase] >= edge]
            if not len(rise):
                break
            fall = falls[phase][falls[phase] > rise[0]]
            if not len(fall):
                break
            spacing.append(rise[0] - edge)
            high.append(fall[0] - rise[0])
        if not spacing:
            raise BenchError(f"the shared run holds no settled period of ph{phase}")
        replay.append((float(np.mean(spacing)), float(np.mean(high))))
    return replay


def schedules(replay, window_main, window_quad, trim_span):
    """Delay code and trim schedules of the lane deck, and its stop time.

    Code k > 0 is set LEAD before a ph0 edge; a code that QUAD_EVERY divides, and 127, is held for
    window_quad. Then the delay code goes to TRIM_SWEEP_CODE, a main window later every trim goes to 0, and each
    phase's trim steps through its codes one period apart, set TRIM_LEAD before that phase's edge is due at
    the trim pair, trim_span after it leaves the spine.
    """
    offset = SOURCE_START + DRIVER_DELAY
    first = offset + PERIOD * np.ceil((LANE_WARMUP + LEAD - offset) / PERIOD)
    code = [(0.0, 0)]
    moment = first - LEAD
    for value in range(1, CODES):
        code.append((moment, value))
        moment += window_quad if value % QUAD_EVERY == 0 or value == CODES - 1 else window_main
    code.append((moment, TRIM_SWEEP_CODE))
    launch = moment + LEAD + window_main + PERIOD
    trims = []
    for spacing, _ in replay:
        trim = [(0.0, TRIM_MIDDLE), (moment + window_main, 0)]
        for value in range(1, TRIM_CODES):
            trim.append((launch + spacing + trim_span - TRIM_LEAD + (value - 1) * PERIOD, value))
        trims.append(trim)
    stop = launch + TRIM_CODES * PERIOD + window_main
    return code, trims, float(stop)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--dir", help="run folder for a run by hand")
    args = parser.parse_args()
    try:
        folder, header, netlist, corner = prepare(args)
        vdd = corner["vdd"]
        cpu = simulate(folder, "shared", shared_deck(corner, header, netlist, "shared_waves.txt"))
        waves = read_shared(folder / "shared_waves.txt")
        settle, trim_settle, span_low, span_high, longest = plan(waves, vdd)
        replay = replay_period(waves, vdd)
        window_main = PERIOD * np.ceil((LEAD + span_high + MARGIN) / PERIOD)
        window_quad = PERIOD * np.ceil((LEAD + 3 * UI + longest + MARGIN) / PERIOD)
        # the trim pair's first node is reached at about this span at the trim sweep's code
        trim_span = span_low + (span_high - span_low) * TRIM_SWEEP_CODE / (CODES - 1)
        if trim_settle + STAGE > delay_figures.TRIM_SETTLE_PS * 1e-12:
            raise BenchError(f"the trim lines take {trim_settle * 1e12:.0f} ps to settle, longer than the "
                             f"{delay_figures.TRIM_SETTLE_PS:.0f} ps that the figures allow less a stage")
        code, trims, stop = schedules(replay, window_main, window_quad, trim_span)
        cpu += simulate(folder, "run", lane_deck(corner, header, netlist, replay, code, trims, stop, "delay_waves.txt"))
    except BenchError as error:
        print(f"run_delay: {error}", file=sys.stderr)
        return 1
    print(f"code_settle_ps = {settle * 1e12:.1f}")
    print(f"trim_settle_ps = {trim_settle * 1e12:.1f}")
    print(f"window_ps = {window_main * 1e12:.0f}")
    print(f"cpu_s = {cpu:.1f}")
    return subprocess.run([sys.executable, str(HERE / "delay_figures.py"), "--table", str(folder / "delay_table.txt"),
                           str(folder)]).returncode


if __name__ == "__main__":
    sys.exit(main())
