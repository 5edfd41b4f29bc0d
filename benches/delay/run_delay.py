#!/usr/bin/env python3
"""Delay bench: the RX clock path from the clock pads to the four slicer clocks over the 128 delay codes and
the 32 phase trim codes, on a short run of the whole shared path and a sweep on the lane's own clock path."""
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
import one_phase  # noqa: E402
import divider  # noqa: E402
import ngspice  # noqa: E402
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
# the time step; its first two inverters make the edges that clk_cmos's drivers see. The codes are placed
# by the delay from the divider to ph0 in the shared run, which the sine's slower crossing lengthens by a
# few ps, and the figures check every edge they use
SOURCE_START = 100e-12

# each code is set a lead before a ph0 edge and held until that edge has passed every load that the next
# change moves. A change of the upper bits comes half a period earlier than one of the binary bits alone, so
# that the falling edge ahead of the counted one meets settled segment lines too: with both 80 ps ahead, the
# first edge after a segment line on the first stage pair turned on read up to 1.5 ps more than the next
# edge of the same code at ss_hot
PERIOD = 160e-12
UI = 40e-12
LEAD = 80e-12
SEGMENT_LEAD = LEAD + PERIOD / 2
MARGIN = 10e-12
LANE_WARMUP = 0.64e-9
CODES = 128
TRIM_CODES = 32
TRIM_MIDDLE = 16
# the trims are swept at this delay code
TRIM_SWEEP_CODE = 64
# every sixteenth code and the last hold until the four slicer clocks have passed, for their quadrature
QUAD_EVERY = 16
# each phase's trim is set TRIM_LEAD and half a period before its edge is due at the trim pair and held two
# periods, so that the falling edge ahead of it meets the same trim: with one period a code, the trim pair's
# slow edges at high codes carried the previous code into the next and made steps of -1.2 and 2.6 ps at ss_hot
TRIM_LEAD = 60e-12
TRIM_HOLD = 2 * PERIOD
# the stage ahead of the trim pair already moves its first node, so the trim lines must settle that much earlier
STAGE = 15e-12

# largest time step; at 4 ps the lane deck stopped with a time step too small, and the sweep deck at ff_cold
# stopped at 3 and 4 ps on singular matrices, mostly at MOS capacitors' inner nodes. ngspice prints only six
# singular-matrix warnings a run and the operating point uses them up, so set ngdebug to see them
STEP = 2e-12
DONE = "delay_run_done"
CODE_LINES = [f"xlane.xdly.{name}" for name in ("cb0", "cb1", "cb2", *(f"c{segment}" for segment in range(1, 16)))]
TRIM_LINES = [f"xlane.xdly.xt0.{side}{bit}" for bit in range(5) for side in ("on", "off")]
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
    """One pwl source per delay code bit through 50 ohm, which keeps the code lines' settling within
    SETTLE_PS at the slow corners."""
    lines = []
    for bit in range(7):
        lines += [f"Vc{bit} code{bit} 0 pwl({pwl(step_points(schedule, bit, vdd))})", f"Rc{bit} code{bit} dly{bit} 50"]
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
             f".include {HERE / 'loads.sp'}", f".include {HERE / 'delay.sp'}",
             # the divider and the word clock start from a held state, as on the divider bench
             *divider.holds("a", vdd, "xrx.xdiv", [f"xrx.{port}" for port in divider.PORTS], "xrx.xcmos",
                            ["ph0", "ph1", "ph2", "ph3"])]
    probes = [name if name in ("pad", "buf", "div", "iclk", "ilane") else f"v({name})" for name in SHARED_COLUMNS]
    lets = ["let pad = v(clkp) - v(clkn)", "let buf = v(xrx.cp) - v(xrx.cn)", "let div = v(xrx.i) - v(xrx.ib)",
            "let iclk = -i(Vclk)", "let ilane = -i(Vlane)"]
    return "\n".join(lines + control(SHARED_STOP, output, probes, lets)) + "\n"


def phase_source(vdd, phase, delay):
    """Sine at the divider's rate into a spine driver, rising through mid-supply at SOURCE_START plus delay."""
    degrees = -360.0 * (SOURCE_START + delay) / PERIOD
    return [f"Vz{phase} zs{phase} 0 sin({vdd / 2:.4f} {vdd / 2:.4f} {1 / PERIOD:.6g} 0 0 {degrees:.4f})",
            f"Rz{phase} zs{phase} z{phase} 1k"]


def sweep_deck(corner, header, netlist, cells, replay, code, stop, output):
    vdd = corner["vdd"]
    lines = [f"phase 0 of one lane's clock path over the delay codes at {corner['name']}",
             f".include {header}", f".include {netlist}", f".include {cells}",
             f".include {ROOT / 'circuits' / 'assembly' / 'rx_lane_load.sp'}",
             ".csparam supply={vdd}", ".csparam rfactor={rfactor}",
             *(line for phase, delay in enumerate(replay) for line in phase_source(vdd, phase, delay)),
             *code_sources(code, vdd), *trim_sources([[(0.0, TRIM_MIDDLE)]], vdd),
             *(f".include {HERE / name}" for name in ("spine.sp", "loads.sp", "sweep.sp"))]
    probes = [f"v({name})" for name in delay_figures.SWEEP_COLUMNS]
    return "\n".join(lines + control(stop, output, probes)) + "\n"


def lane_deck(corner, header, netlist, replay, code, trims, stop, output):
    vdd = corner["vdd"]
    lines = [f"one lane's clock path over the delay and trim codes at {corner['name']}",
             f".include {header}", f".include {netlist}",
             *(f".include {ROOT / 'circuits' / 'assembly' / name}.sp" for name in ASSEMBLIES),
             ".csparam supply={vdd}", ".csparam rfactor={rfactor}"]
    for phase, delay in enumerate(replay):
        lines += phase_source(vdd, phase, delay)
    lines += [*code_sources(code, vdd), *trim_sources(trims, vdd),
              *(f".include {HERE / name}" for name in ("spine.sp", "loads.sp", "lane.sp"))]
    probes = [name if name == "ilane" else f"v({name})" for name in delay_figures.LANE_COLUMNS]
    return "\n".join(lines + control(stop, output, probes, ["let ilane = -i(Vlane)"])) + "\n"


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    try:
        log = ngspice.run(folder, f"{name}.sp", DONE)
    except ngspice.NgspiceError as error:
        raise BenchError(f"ngspice did not finish the transient: {error}") from None
    cpu = re.search(r"^Total analysis time \(seconds\) = (\S+)", log, re.M)
    if not cpu:
        raise BenchError(f"{name}.log gives no analysis time")
    return float(cpu[1])


def read_shared(path):
    try:
        return as_arrays(read_table(path, SHARED_COLUMNS))
    except TableError as error:
        raise BenchError(str(error)) from None


def loaded_stages(text):
    """First stage of phase 0's chain that each code line loads, from the load devices of dly_line."""
    stages = {}
    for line in text.splitlines():
        match = re.match(r"^Nl0_\S+\s+(\S+)\s+n(\d+)_0\s+(\S+)\s", line)
        if match:
            if match[1] != match[3]:
                raise BenchError(f"dly_line: {line.split()[0]} has its source and drain on different nets")
            stages[match[1]] = min(stages.get(match[1], int(match[2])), int(match[2]))
    found = {name.split(".")[-1] for name in CODE_LINES}
    if set(stages) != found:
        raise BenchError(f"dly_line's loads sit on {sorted(stages)}, the bench probes {sorted(found)}")
    return {f"xlane.xdly.{name}": stage for name, stage in stages.items()}


def ahead(stage):
    """Index in a trace() list of the traced node at least two stages ahead of a stage, ph0 for the first."""
    nodes = delay_figures.chain_nodes(0)
    numbers = [int(re.search(r"\.n(\d+)_0$", name)[1]) if re.search(r"\.n(\d+)_0$", name) else None for name in nodes]
    before = [index for index, number in enumerate(numbers) if number is not None and number <= stage - 2]
    return len(nodes) - before[-1] if before else len(nodes) + 1


def plan(waves, vdd, stages):
    """Settling of the code lines and of the trim lines, and the spans from ph0 to the first node past the
    segment loads at codes 0 and 127 and past the binary loads at code 127, from the shared run that changes
    code and trim at PROBE_ZERO.

    A code line must settle before the edge that left the spine SETTLE_PS after the change reaches the
    traced node ahead of the first stage it loads, that node's arrival taken at code 0, where it comes
    earliest. The trim lines must settle within TRIM_SETTLE_PS less a stage.
    """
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
    settles = {}
    for name in CODE_LINES + TRIM_LINES:
        final = waves[name][-1]
        moving = np.nonzero((np.abs(waves[name] - final) > 0.1 * vdd) & (time > change - 10e-12))[0]
        settles[name] = time[moving[-1]] - change if len(moving) else 0.0
    code_settle = max(settles[name] for name in CODE_LINES)
    trim_settle = max(settles[name] for name in TRIM_LINES)
    if trim_settle + STAGE > delay_figures.TRIM_SETTLE_PS * 1e-12:
        raise BenchError(f"the trim lines take {trim_settle * 1e12:.0f} ps to settle, longer than the "
                         f"{delay_figures.TRIM_SETTLE_PS:.0f} ps that the figures allow less a stage")

    traces = {0: [], 127: []}
    for arrival in edges["sclk0"]:
        times = delay_figures.trace(arrival, chain)
        if times is None or times[-1] < 2 * PERIOD:
            continue
        if arrival < change:
            traces[0].append(times)
        elif times[-1] > change + code_settle:
            traces[127].append(times)
    if not traces[0] or not traces[127]:
        raise BenchError("the shared run shows no sclk0 edge launched at code 0 or at code 127")

    margin = np.inf
    for name in CODE_LINES:
        reach = float(np.mean([times[ahead(stages[name])] - times[-1] for times in traces[0]]))
        allowed = delay_figures.SETTLE_PS * 1e-12 + reach
        if settles[name] > allowed:
            raise BenchError(f"code line {name} takes {settles[name] * 1e12:.0f} ps to settle, longer than the "
                             f"{allowed * 1e12:.0f} ps before an edge reaches the stages it loads")
        margin = min(margin, allowed - settles[name])

    def span(code, stage):
        found = [delay_figures.past_node(times, stage) - times[-1] for times in traces[code]]
        return float(np.mean(found)) if code == 0 else float(max(found))

    return {"code_settle": code_settle, "trim_settle": trim_settle, "code_margin": float(margin),
            "span_low": span(0, delay_figures.SEGMENTS_PAST), "span_high": span(127, delay_figures.SEGMENTS_PAST),
            "span_binary": span(127, delay_figures.BINARY_PAST)}


def replay_period(waves, vdd):
    """Spacing of each spine phase's rising edge behind ph0's, averaged over the settled periods of the
    shared run."""
    time = waves["time"]
    rises = [delay_figures.crossings(time, waves[f"ph{phase}"], vdd / 2) for phase in range(4)]
    reference = rises[0][rises[0] >= WARMUP]
    if len(reference) < 2:
        raise BenchError("the shared run holds fewer than two settled periods of ph0")
    spacings = []
    for phase in range(4):
        found = []
        for edge in reference[:-1]:
            later = rises[phase][rises[phase] >= edge]
            if not len(later):
                break
            found.append(later[0] - edge)
        if not found:
            raise BenchError(f"the shared run holds no settled period of ph{phase}")
        spacings.append(float(np.mean(found)))
    return spacings


def spine_delay(waves, vdd):
    """Delay of each rising edge of ph0 behind the divider's rising crossing before it, averaged over the
    settled periods of the shared run."""
    time = waves["time"]
    divider = delay_figures.crossings(time, waves["div"], 0.0)
    found = [edge - divider[divider < edge][-1] for edge in delay_figures.crossings(time, waves["ph0"], vdd / 2)
             if edge >= WARMUP and np.any(divider < edge)]
    if not found:
        raise BenchError("the shared run shows no settled ph0 edge behind a divider edge")
    return float(np.mean(found))


def lead(code, following):
    return LEAD if delay_figures.passed(code, following) == delay_figures.BINARY_PAST else SEGMENT_LEAD


def code_schedule(codes, driver_delay, reach):
    """Delay code schedule from codes[0] at the start, and the moment the last code's counted edge has
    passed its loads. Each later code is set lead() ahead of a ph0 edge, the first after the warm-up, each
    next one as many whole periods after the last as reach(code, following) plus MARGIN and the next lead
    take; reach is the span from ph0 to the node that the change to following must wait for."""
    offset = SOURCE_START + driver_delay
    early = lead(codes[0], codes[1])
    edge = offset + PERIOD * np.ceil((LANE_WARMUP + early - offset) / PERIOD)
    schedule = [(0.0, codes[0]), (float(edge - early), codes[1])]
    for code, following in zip(codes[1:-1], codes[2:]):
        early = lead(code, following)
        edge += PERIOD * np.ceil((reach(code, following) + MARGIN + early) / PERIOD)
        schedule.append((float(edge - early), following))
    return schedule, float(edge + reach(codes[-1], None) + MARGIN)


def quad_codes():
    return [code for code in range(CODES) if code % QUAD_EVERY == 0] + [CODES - 1]


def schedules(replay, driver_delay, span, window_main, trim_span):
    """Delay code and trim schedules of the lane deck, and its stop time.

    The codes of quad_codes() follow code_schedule() with code 0 from the start, each held until the four
    slicer clocks' edges have passed their loads, span from ph0 at the slowest code. Then the delay code goes
    to TRIM_SWEEP_CODE, a main window later every trim goes to 0, and each phase's trim steps through its
    codes TRIM_HOLD apart, set TRIM_LEAD and half a period before that phase's edge is due at the trim pair,
    trim_span after it leaves the spine.
    """
    code, _ = code_schedule(quad_codes() + [TRIM_SWEEP_CODE], driver_delay, lambda *_: 3 * UI + span)
    moment = code[-1][0]
    launch = moment + lead(quad_codes()[-1], TRIM_SWEEP_CODE) + window_main + PERIOD
    trims = []
    for spacing in replay:
        trim = [(0.0, TRIM_MIDDLE), (moment + window_main, 0)]
        for value in range(1, TRIM_CODES):
            trim.append((launch + spacing + trim_span - TRIM_LEAD - PERIOD / 2 + (value - 1) * TRIM_HOLD, value))
        trims.append(trim)
    stop = launch + TRIM_CODES * TRIM_HOLD + window_main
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
        found = plan(waves, vdd, loaded_stages((ROOT / "circuits" / "dly_line.sp").read_text()))
        replay = replay_period(waves, vdd)
        driver_delay = spine_delay(waves, vdd)
        span = max(found["span_low"], found["span_high"])
        window_main = PERIOD * np.ceil((SEGMENT_LEAD + span + MARGIN) / PERIOD)
        window_binary = PERIOD * np.ceil((LEAD + found["span_binary"] + MARGIN) / PERIOD)
        window_quad = PERIOD * np.ceil((SEGMENT_LEAD + 3 * UI + span + MARGIN) / PERIOD)
        # the trim pair's first node is reached at about this span at the trim sweep's code
        trim_span = found["span_low"] + (found["span_high"] - found["span_low"]) * TRIM_SWEEP_CODE / (CODES - 1)
        try:
            (folder / "phase0.spice").write_text(one_phase.cells())
        except one_phase.CutError as error:
            raise BenchError(f"phase 0's cut of the lane clock: {error}") from None
        # the last code's edge reaches sclk0 after it has passed the loads, so the run goes on for one more period
        reach = lambda code, following: found["span_binary"] if lead(code, following) == LEAD else span  # noqa: E731
        code, end = code_schedule(list(range(CODES)), driver_delay, reach)
        stop = end + PERIOD
        cpu += simulate(folder, "sweep", sweep_deck(corner, header, netlist, folder / "phase0.spice", replay, code, stop,
                                                    "sweep_waves.txt"))
        code, trims, stop = schedules(replay, driver_delay, span, window_main, trim_span)
        cpu += simulate(folder, "run", lane_deck(corner, header, netlist, replay, code, trims, stop, "delay_waves.txt"))
    except BenchError as error:
        print(f"run_delay: {error}", file=sys.stderr)
        return 1
    print(f"code_settle_ps = {found['code_settle'] * 1e12:.1f}")
    print(f"code_margin_ps = {found['code_margin'] * 1e12:.1f}")
    print(f"trim_settle_ps = {found['trim_settle'] * 1e12:.1f}")
    print(f"window_ps = {window_main * 1e12:.0f}")
    print(f"binary_window_ps = {window_binary * 1e12:.0f}")
    print(f"spine_delay_ps = {driver_delay * 1e12:.1f}")
    print(f"quad_window_ps = {window_quad * 1e12:.0f}")
    print(f"cpu_s = {cpu:.1f}")
    return subprocess.run([sys.executable, str(HERE / "delay_figures.py"), "--table", str(folder / "delay_table.txt"),
                           str(folder)]).returncode


if __name__ == "__main__":
    sys.exit(main())
