#!/usr/bin/env python3
"""The divider bench: clk_buf, clk_div and clk_cmos with its spine loads, fed from a 50 ohm pad source.

Under signoff it runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. By hand:
python3 benches/divider/divider.py --corner x_ss_cold_rc_high --dir /tmp/divider
"""
import argparse
import os
import pathlib
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches" / "common"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(HERE))

import corner_header  # noqa: E402
import divider_figures as measure  # noqa: E402
import mismatch  # noqa: E402
import ngspice  # noqa: E402
from ngspice_table import TableError, as_arrays, read_table  # noqa: E402

CELLS = ["inv", "nand2", "dffr", "rx_term", "clk_buf", "clk_div", "clk_cmos"]
ASSEMBLIES = [ROOT / "circuits" / "assembly" / "rx_clock.sp", ROOT / "circuits" / "assembly" / "rx_lane_load.sp"]
CLOCK = 12.5e9
SPINE_LANES = 8
# mismatch seeds run besides the lane's own, at every corner
SEEDS = [1, 2, 3, 4, 5, 6, 7, 8]

# forwarded clock at the RX clock pads, differential peak to peak
# tt is the first lane's figure; ss takes the first lane's ss_cold estimate with the bias that lost a
# quarter of its current, which a held bias can only raise; ff launches as tt
PAD_SWING = {"tt": 0.134, "ff": 0.134, "ss": 0.095}
PAD_DROP = 0.08

SETTLE = 0.6e-9
MEASURED = 1.0e-9
QUIET = 0.3e-9
IDLE = 0.3e-9
WINDOW_GHZ = [6, 10, 12.5, 15, 18, 22, 26, 30]
WINDOW_SETTLE_PERIODS = 2
WINDOW_MEASURED_PERIODS = 9

# held through the operating point and released at the start: ck, the master (i side) and the slave (q side)
STATES = {
    "a": {"ck": 1, "ckb": 0, "i": 1, "ib": 0, "q": 0, "qb": 1, "ma": 0, "mb": 1, "sa": 1, "sb": 0},
    "b": {"ck": 1, "ckb": 0, "i": 0, "ib": 1, "q": 1, "qb": 0, "ma": 1, "mb": 0, "sa": 0, "sb": 1},
}
PORTS = ("i", "ib", "q", "qb")
PAD_PROBES = ["v(clkp)", "v(clkn)", "v(xrxclock.cp)", "v(xrxclock.cn)", *(f"v(xrxclock.{port})" for port in PORTS),
              *(f"v(rph{index})" for index in range(4)), "i(Vclk)"]
WINDOW_PROBES = ["v(cp)", "v(cn)", *(f"v({port})" for port in PORTS)]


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
        folder = pathlib.Path(args.dir or ROOT / "build" / "divider" / args.corner).resolve()
        corner_header.main_for(args.corner, folder)
        files = [ROOT / "circuits" / f"{cell}.sp" for cell in CELLS]
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join(file.read_text() for file in files))
        corner = corner_header.corners()[args.corner]
        values = {"name": args.corner, "process": corner["process"], "vdd": corner["vdd"],
                  "rfactor": corner["params"]["rfactor"], "vt_sigma": corner["params"]["vt_sigma"],
                  "lane_seed": int(corner["params"]["lane_seed"])}
        return folder, folder / "header.spice", netlist, values
    folder = pathlib.Path(setting("dir"))
    values = {"name": setting("corner"), "process": setting("process").lower(), "vdd": float(setting("vdd")),
              "rfactor": float(setting("rfactor")), "vt_sigma": float(setting("vt_sigma")),
              "lane_seed": int(float(setting("lane_seed")))}
    return folder, pathlib.Path(setting("header")), pathlib.Path(setting("netlist")), values


def holds(state, vdd, divider, ports, cmos, phases, clock=True):
    """.ic lines for a start state: divider is the clk_div instance path, ports the nets on its i, ib, q
    and qb, cmos the clk_cmos instance path and phases the spine nets. clock False leaves ck and ckb free."""
    lines = []
    for node, level in STATES[state].items():
        if node in ("ck", "ckb") and not clock:
            continue
        name = ports[PORTS.index(node)] if node in PORTS else f"{divider}.{node}"
        lines.append(f".ic v({name})={level * vdd:.4g}")
    for port, net in zip(("i", "q", "ib", "qb"), phases):
        lines.append(f".ic v({net})={STATES[state][port] * vdd:.4g}")
    for flop in (1, 2, 3):
        lines.append(f".ic v({cmos}.f{flop})=0")
        for node, level in (("m", 0), ("mb", 1), ("s", 1), ("sb", 0)):
            lines.append(f".ic v({cmos}.xw{flop}.{node})={level * vdd:.4g}")
    return lines


def head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", *(f".include {path}" for path in ASSEMBLIES),
            ".csparam supply={vdd}"]


def spine_loads(phases, supply):
    # the lanes' loads as one instance, which drops only their own mismatch
    return [f"xspine {' '.join(phases)} {supply} 0 rx_lane_load lanes={SPINE_LANES}",
            f"xword wclk_rx wclk_load {supply} 0 inv nf=2"]


def tail(stop, step, probes, output):
    # at a 2 ps largest step trap stopped with a time step too small as the divider's pass gates switched
    # (ff_cold and ss_cold, with gear too), so every run takes 1 ps
    return [".options klu method=trap reltol=1e-3",
            f".tran 0.5p {stop * 1e12:.1f}p 0 {step * 1e12:.2f}p",
            ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
            f"wrdata {output} {' '.join(probes)}", "echo divider_run_done", ".endc", ".end"]


def pad_deck(corner, header, netlist, state, clocked, enabled=True):
    """The shared clock path from the pads; clocked False leaves the pads at their common mode, and
    enabled False holds the path in idle."""
    vdd, rfactor = corner["vdd"], corner["rfactor"]
    swing = PAD_SWING[corner["process"]]
    # each side is a 50 ohm source against rx_term's 50 ohm * rfactor to vdd
    gain = 50 * rfactor / (50 + 50 * rfactor)
    common = vdd - PAD_DROP / gain
    side = swing / 2 / gain if clocked else 0.0
    period = 1 / CLOCK
    # the channel leaves the 12.5 GHz clock rounded, so the source has quarter-period edges
    edge = period / 4
    # the source starts halfway up its first edge, so the operating point sees the clock's mean and the
    # ac coupled converter starts centred; from its low level it took the first 0.6 ns to settle
    delay = -edge / 2
    phases = ["rph0", "rph1", "rph2", "rph3"]
    stop = SETTLE + (IDLE if not enabled else MEASURED if clocked else QUIET)
    mode = "idle" if not enabled else "clocked" if clocked else "quiet"
    lines = head(f"divider at {corner['name']}, start {state}, {mode}", header, netlist)
    lines += [f"Vclk vdd_clk 0 {vdd}", f"Vload vdd_load 0 {vdd}", f"Ven ens 0 {vdd if enabled else 0}", "Ren ens en 1k",
              f"Vsp srcp 0 pulse({common - side / 2:.5f} {common + side / 2:.5f} {delay * 1e12:.1f}p {edge * 1e12:.1f}p {edge * 1e12:.1f}p "
              f"{(period / 2 - edge) * 1e12:.1f}p {period * 1e12:.1f}p)",
              f"Vsn srcn 0 pulse({common + side / 2:.5f} {common - side / 2:.5f} {delay * 1e12:.1f}p {edge * 1e12:.1f}p {edge * 1e12:.1f}p "
              f"{(period / 2 - edge) * 1e12:.1f}p {period * 1e12:.1f}p)",
              "Rsp srcp clkp 50", "Rsn srcn clkn 50",
              f"xrxclock clkp clkn en {' '.join(phases)} wclk_rx vdd_clk 0 rx_clock"]
    lines += spine_loads(phases, "vdd_load")
    lines += holds(state, vdd, "xrxclock.xdiv", [f"xrxclock.{port}" for port in PORTS], "xrxclock.xcmos", phases,
                   clock=enabled)
    return "\n".join(lines + tail(stop, 1e-12, PAD_PROBES, "waves.txt")) + "\n"


def window_deck(corner, header, netlist, frequency, swing, common):
    """clk_div loaded by clk_cmos, driven as clk_buf drives it, at swing (differential peak to peak)
    through the stage's load resistance. The spine loads sit behind clk_cmos's drivers and are left out."""
    vdd, rfactor = corner["vdd"], corner["rfactor"]
    period = 1 / frequency
    stop = (WINDOW_SETTLE_PERIODS + WINDOW_MEASURED_PERIODS) * period
    phases = ["ph0", "ph1", "ph2", "ph3"]
    lines = head(f"divider window at {corner['name']}, {frequency / 1e9:g} GHz", header, netlist)
    lines += [f"Vclk vdd_clk 0 {vdd}", f"Ven ens 0 {vdd}", "Ren ens en 1k",
              f"Vcp cps 0 sin({common:.5f} {swing / 4:.5f} {frequency:.6g} 0 0 0)",
              f"Vcn cns 0 sin({common:.5f} {swing / 4:.5f} {frequency:.6g} 0 0 180)",
              f"Rcp cps cp {1200 * rfactor:.1f}", f"Rcn cns cn {1200 * rfactor:.1f}",
              "xdiv cp cn en i ib q qb vdd_clk 0 clk_div",
              f"xcmos i ib q qb en {' '.join(phases)} wclk_rx vdd_clk 0 clk_cmos"]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("cp", "cn", *PORTS)]
    lines += holds("a", vdd, "xdiv", list(PORTS), "xcmos", phases)
    step = min(1e-12, period / 40)
    return "\n".join(lines + tail(stop, step, WINDOW_PROBES, "waves.txt")) + "\n"


def read_waves(path, probes):
    try:
        return as_arrays(read_table(path, probes))
    except TableError as error:
        raise BenchError(f"{path.parent.name}: {error}") from None


def with_mismatch(deck, text, seed, vt_sigma):
    try:
        return mismatch.with_mismatch(deck, text, seed, vt_sigma)
    except mismatch.MismatchError as error:
        raise BenchError(f"{deck.parent.name}: mismatch: {error}") from None


def iterations(output):
    """Newton iterations of a run, operating point and transient together, from rusage all."""
    found = re.findall(r"(?m)^Total iterations = (\d+)\s*$", output)
    if len(found) != 1:
        raise BenchError(f"the log gives {len(found)} counts of Newton iterations, not one")
    return int(found[0])


def transistor_count(deck):
    try:
        return len(mismatch.transistors(mismatch.read_deck(deck)))
    except mismatch.MismatchError as error:
        raise BenchError(f"{deck.parent.name}: {error}") from None


def simulate(folder, text, probes, sample=None):
    """One ngspice run in its own folder, with the mismatch of sample (seed, vt_sigma) when given.
    Returns its table and its transistor-iterations."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    (folder / ".spiceinit").write_text(corner_header.spiceinit(pdk_root))
    deck = folder / "deck.sp"
    values = None
    if sample is not None:
        text, values = with_mismatch(deck, text, *sample)
    deck.write_text(text)
    # stderr goes to a file of its own, because its warnings break the printed values' lines in one file
    try:
        output = ngspice.run(folder, "deck.sp", "divider_run_done", log="run.log", errors="run.err")
    except ngspice.NgspiceError as error:
        raise BenchError(f"{folder.name}: ngspice {error}") from None
    if values is not None:
        try:
            mismatch.check_printed(values, output)
        except mismatch.MismatchError as error:
            raise BenchError(f"{folder.name}: {error}") from None
    try:
        work = iterations(output) * transistor_count(deck)
    except BenchError as error:
        raise BenchError(f"{folder.name}: {error}") from None
    return read_waves(folder / "waves.txt", probes), work


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def pad_figures(waves, vdd, rfactor, clocked, enabled=True):
    """Figures of one run from the pads. The forwarded clock's current through rx_term is the clock
    driver's and is taken out of the path's power."""
    time = waves["time"]
    start, stop = SETTLE, time[-1]
    pad = waves["clkp"] - waves["clkn"]
    outputs = [waves["xrxclock.i"] - waves["xrxclock.ib"], waves["xrxclock.q"] - waves["xrxclock.qb"]]
    termination = (2 * vdd - waves["clkp"] - waves["clkn"]) / (50 * rfactor)
    drawn = -waves["i(Vclk)"] - termination
    found = {}
    if not enabled:
        found["transitions"] = sum(measure.transitions(time, output, 0.0, 0.1 * vdd, start, stop) for output in outputs)
        found["power_uw"] = 1e6 * vdd * measure.average(time, drawn, start, stop)
        return found
    if not clocked:
        found["transitions"] = sum(measure.transitions(time, output, 0.0, 0.1 * vdd, start, stop) for output in outputs)
        return found
    pad_swing = measure.peak_to_peak(time, pad, start, stop)
    found["pad_mvppd"] = 1e3 * pad_swing
    found["toggles"] = measure.divides_by_two(time, pad, outputs, start, stop, pad_swing / 8, 0.1 * vdd)
    buffer = waves["xrxclock.cp"] - waves["xrxclock.cn"]
    found["clk_buf_mvppd"] = 1e3 * measure.peak_to_peak(time, buffer, start, stop)
    found["clk_buf_common"] = measure.average(time, (waves["xrxclock.cp"] + waves["xrxclock.cn"]) / 2, start, stop)
    found["power_mw"] = 1e3 * vdd * measure.average(time, drawn, start, stop)
    if found["toggles"]:
        phases = [waves[f"rph{index}"] for index in range(4)]
        found["quadrature_error_ps"] = 1e12 * measure.quadrature_error(time, phases, vdd / 2, start, stop, 2 / CLOCK)
        found["spine_edge_ps"] = 1e12 * max(measure.slowest_edge(time, phase, 0.2 * vdd, 0.8 * vdd, start, stop)
                                            for phase in phases)
    return found


def seed_figures(clocked, sampled):
    """Toggling and quadrature over the start runs without mismatch (clocked, a list) and the runs of the
    mismatch seeds (sampled, by seed). Quadrature is given only when every run divides."""
    if not clocked or not sampled:
        raise BenchError("the summary needs the start runs and at least one mismatch seed")
    figures = {"toggles_seeds": min(item["toggles"] for item in sampled.values())}
    figures["toggles"] = min(figures["toggles_seeds"], *(item["toggles"] for item in clocked))
    if figures["toggles"]:
        figures["quadrature_nominal_ps"] = max(item["quadrature_error_ps"] for item in clocked)
        seed, error = measure.worst_seed({seed: item["quadrature_error_ps"] for seed, item in sampled.items()})
        figures["quadrature_error_ps"], figures["quadrature_worst_seed"] = error, seed
    return figures


def window_toggles(waves, vdd, frequency):
    time = waves["time"]
    start = WINDOW_SETTLE_PERIODS / frequency
    clock = waves["cp"] - waves["cn"]
    swing = measure.peak_to_peak(time, clock, start, time[-1])
    outputs = [waves["i"] - waves["ib"], waves["q"] - waves["qb"]]
    return measure.divides_by_two(time, clock, outputs, start, time[-1], swing / 8, 0.1 * vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="run by hand at this corner of the limits or the crossed corners")
    parser.add_argument("--dir", help="run folder for a run by hand")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    folder, header, netlist, corner = prepare(args)
    vdd = corner["vdd"]
    if corner["process"] not in PAD_SWING:
        raise BenchError(f"no pad swing for process {corner['process']}")

    # the idle run keeps the pads clocked, so nothing but the enable stops the path
    runs = {"start_a": ("a", True, True), "start_b": ("b", True, True), "quiet": ("a", False, True), "idle": ("a", True, False)}
    seeds = list(dict.fromkeys([corner["lane_seed"], *SEEDS]))
    started = cpu_seconds()
    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = {name: pool.submit(simulate, folder / name, pad_deck(corner, header, netlist, *setup), PAD_PROBES)
                for name, setup in runs.items()}
        jobs.update({seed: pool.submit(simulate, folder / f"seed{seed}", pad_deck(corner, header, netlist, "a", True),
                                       PAD_PROBES, (seed, corner["vt_sigma"]))
                     for seed in seeds})
        results = {key: job.result() for key, job in jobs.items()}
    work = sum(result[1] for result in results.values())
    found = {name: pad_figures(results[name][0], vdd, corner["rfactor"], *runs[name][1:]) for name in runs}
    sampled = {seed: pad_figures(results[seed][0], vdd, corner["rfactor"], True) for seed in seeds}
    clocked = [found["start_a"], found["start_b"]]

    swing = 0.5 * min(item["clk_buf_mvppd"] for item in clocked) / 1e3
    common = found["start_a"]["clk_buf_common"]
    frequencies = [value * 1e9 for value in WINDOW_GHZ]
    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = {frequency: pool.submit(simulate, folder / f"window_{frequency / 1e9:g}ghz",
                                       window_deck(corner, header, netlist, frequency, swing, common), WINDOW_PROBES)
                for frequency in frequencies}
        results = {frequency: job.result() for frequency, job in jobs.items()}
    work += sum(result[1] for result in results.values())
    divided = {frequency: window_toggles(result[0], vdd, frequency) for frequency, result in results.items()}
    low, high = measure.window(divided, CLOCK)
    cpu = cpu_seconds() - started

    summary = seed_figures(clocked, sampled)
    toggles = summary["toggles"]
    print(f"note: divider bench at {corner['name']} from the schematic, pads at {PAD_SWING[corner['process']] * 1e3:.0f} mVppd, "
          f"mismatch seeds {', '.join(map(str, seeds))} at vt_sigma {corner['vt_sigma'] * 1e3:g} mV for one fin, start state a")
    print("note: window runs divided at " + ", ".join(f"{frequency / 1e9:g}" for frequency in frequencies if divided[frequency])
          + f" GHz of {', '.join(f'{value:g}' for value in WINDOW_GHZ)}")
    for seed, item in sampled.items():
        error = f"{item['quadrature_error_ps']:.3f} ps" if item["toggles"] else "none, no division"
        print(f"note: seed {seed}: toggles {item['toggles']}, quadrature error {error}")
    print(f"toggles = {toggles}")
    print(f"toggles_start_a = {found['start_a']['toggles']}")
    print(f"toggles_start_b = {found['start_b']['toggles']}")
    print(f"toggles_seeds = {summary['toggles_seeds']}")
    print(f"quiet_transitions = {found['quiet']['transitions']}")
    print(f"idle_transitions = {found['idle']['transitions']}")
    print(f"idle_power_uw = {found['idle']['power_uw']:.2f}")
    if toggles:
        print(f"quadrature_nominal_ps = {summary['quadrature_nominal_ps']:.3f}")
        print(f"quadrature_error_ps = {summary['quadrature_error_ps']:.3f}")
        print(f"quadrature_worst_seed = {summary['quadrature_worst_seed']}")
        print(f"spine_edge_ps = {max(item['spine_edge_ps'] for item in clocked):.1f}")
    print(f"pad_mvppd = {min(item['pad_mvppd'] for item in clocked):.1f}")
    print(f"clk_buf_mvppd = {min(item['clk_buf_mvppd'] for item in clocked):.1f}")
    print(f"power_mw = {found['start_a']['power_mw']:.3f}")
    print(f"window_swing_mvppd = {swing * 1e3:.1f}")
    print(f"window_low_ghz = {low / 1e9:g}")
    print(f"window_high_ghz = {high / 1e9:g}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"transistor_iterations = {work:.4g}")
    if not toggles:
        print("divider: no division by two at 12.5 GHz in every run, so the phases have no quadrature figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
