#!/usr/bin/env python3
"""Delay bench: the RX clock path from the clock pads to one slicer clock, over the 128 delay codes in one transient."""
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

CELLS = ["inv", "nand2", "nor2", "aoi21", "dffr", "rx_term", "clk_buf", "clk_div", "clk_cmos", "phase_trim", "dly_line", "clk_phbuf"]
ASSEMBLIES = ["rx_clock", "rx_lane_clock", "rx_lane_load"]

# forwarded clock at the RX clock pads, differential peak to peak, as the divider bench takes it
PAD_SWING = {"tt": 0.134, "ff": 0.134, "ss": 0.095}
PAD_DROP = 0.08

# the first run holds code 0, then code 127, and gives the phase of ph0 and the longest delay
PROBE_ZERO = 0.9e-9
PROBE_STOP = 1.5e-9

# the spine phases settle to 0.1 ps of quadrature by about 1.2 ns at tt
WARMUP = 1.6e-9

# in the sweep each code is set LEAD before a ph0 edge and held for whole periods until that edge has left
# the line, so the code lines have settled and no edge in flight sees two codes
PERIOD = 160e-12
LEAD = 70e-12
MARGIN = 10e-12
CODES = 128

# largest time step; at 4 ps the transient stopped with a time step too small at a code pin
STEP = 2e-12
DONE = "delay_run_done"
CODE_LINES = ["xlane.xdly.cb0", "xlane.xdly.cb2", "xlane.xdly.c1", "xlane.xdly.c8", "xlane.xdly.c15"]
PROBES = ["pad", "buf", "div", "v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(xlane.xdly.n1_0)", "v(xlane.xdly.n3_0)",
          "v(xlane.xdly.n5_0)", "v(xlane.xdly.n7_0)", "v(xlane.xdly.n9_0)", "v(xlane.phd0)", "v(sclk0)", "v(sclk1)",
          "v(sclk2)", "v(sclk3)", *(f"v(dly{bit})" for bit in range(7)), "v(clkp)", "v(clkn)", "iclk", "ilane"]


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


def code_sources(changes, vdd):
    """One pwl source per code bit through 50 ohm; code k is set at changes[k - 1]."""
    lines = []
    codes = range(len(changes) + 1) if len(changes) > 1 else [0, 127]
    for bit in range(7):
        points = [(0.0, 0.0)]
        for place, code in enumerate(codes[1:]):
            previous = codes[place]
            if (code >> bit) & 1 != (previous >> bit) & 1:
                moment = changes[place]
                level = vdd * ((code >> bit) & 1)
                points += [(moment - 5e-12, vdd * ((previous >> bit) & 1)), (moment + 5e-12, level)]
        text = " ".join(f"{time * 1e12:.1f}p {level:.4g}" for time, level in points)
        lines += [f"Vc{bit} code{bit} 0 pwl({text})", f"Rc{bit} code{bit} dly{bit} 50"]
    return lines


def trim_sources(codes, vdd):
    """Static phase trim codes, one per phase, through 1 kohm as the logic drives them."""
    lines = []
    for phase, code in enumerate(codes):
        for bit in range(5):
            lines += [f"Vpt{phase}_{bit} pts{phase}_{bit} 0 {vdd * ((code >> bit) & 1):.4g}",
                      f"Rpt{phase}_{bit} pts{phase}_{bit} pt{phase}_{bit} 1k"]
    return lines


def deck(corner, header, netlist, changes, stop, output, probes):
    vdd, rfactor = corner["vdd"], corner["rfactor"]
    if corner["process"] not in PAD_SWING:
        raise BenchError(f"no pad swing for process {corner['process']}")

    # each side is a 50 ohm source against rx_term's 50 ohm * rfactor to vdd
    gain = 50 * rfactor / (50 + 50 * rfactor)
    common = vdd - PAD_DROP / gain
    side = PAD_SWING[corner["process"]] / 2 / gain
    lines = [f"delay of the rx clock path over the delay codes at {corner['name']}",
             f".include {header}", f".include {netlist}",
             *(f".include {ROOT / 'circuits' / 'assembly' / name}.sp" for name in ASSEMBLIES),
             f".param padcm={common:.5f} padside={side:.5f}",
             ".csparam supply={vdd}", ".csparam rfactor={rfactor}",
             *code_sources(changes, vdd), *trim_sources([16] * 4, vdd),
             f".include {HERE / 'delay.sp'}",
             # the divider and the word clock start from a held state, as on the divider bench
             *divider.holds("a", vdd, "xrx.xdiv", [f"xrx.{port}" for port in divider.PORTS], "xrx.xcmos",
                            ["ph0", "ph1", "ph2", "ph3"]),
             ".options klu method=trap reltol=1e-3",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"tran 0.5p {stop * 1e12:.1f}p 0 {STEP * 1e12:.1f}p",
             "let pad = v(clkp) - v(clkn)", "let buf = v(xrx.cp) - v(xrx.cn)", "let div = v(xrx.i) - v(xrx.ib)",
             "let iclk = -i(Vclk)", "let ilane = -i(Vlane)",
             f"wrdata {output} {' '.join(probes)}",
             "rusage all", 'echo "supply_v = $&supply"', 'echo "rfactor = $&rfactor"', f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def plan(path, vdd):
    """First ph0 edge of the sweep, window and code settling time, from the run that holds 0 then 127."""
    names = ["ph0", *delay_figures.NODES, "sclk0", "dly6", *CODE_LINES]
    try:
        waves = as_arrays(read_table(path, names))
    except TableError as error:
        raise BenchError(str(error)) from None
    time = waves["time"]
    edges = {name: delay_figures.crossings(time, waves[name], vdd / 2) for name in ("ph0", "sclk0", "dly6")}
    chain = [np.sort(np.concatenate([delay_figures.crossings(time, waves[name], vdd / 2, rising)
                                     for rising in (True, False)])) for name in delay_figures.NODES[::-1]]
    chain.append(np.sort(np.concatenate([delay_figures.crossings(time, waves["ph0"], vdd / 2, rising)
                                         for rising in (True, False)])))
    if len(edges["dly6"]) != 1 or len(edges["ph0"]) < 4 or len(edges["sclk0"]) < 4:
        raise BenchError("the probe run shows no steady clock at sclk0 or no code change")
    change = edges["dly6"][0]

    # the code lines are settled once every one stays within 10 percent of its final level
    # closer than that they only follow the kicks of the edges through the load gates
    settle = 0.0
    for name in CODE_LINES:
        final = waves[name][-1]
        moving = np.nonzero((np.abs(waves[name] - final) > 0.1 * vdd) & (time > change - 10e-12))[0]
        if len(moving):
            settle = max(settle, time[moving[-1]] - change)
    if settle > delay_figures.SETTLE_PS * 1e-12:
        raise BenchError(f"the code lines take {settle * 1e12:.0f} ps to settle, longer than the "
                         f"{delay_figures.SETTLE_PS:.0f} ps that the figures allow")

    # longest delay, ph0 to sclk0 at code 127
    longest = None
    for arrival in edges["sclk0"][edges["sclk0"] > change + 2 * PERIOD]:
        times = delay_figures.trace(arrival, chain)
        if times is not None and times[-1] > change + settle:
            longest = max(longest or 0.0, arrival - times[-1])
    if longest is None:
        raise BenchError("the probe run shows no sclk0 edge launched at code 127")
    window = PERIOD * np.ceil((LEAD + longest + MARGIN) / PERIOD)
    first = edges["ph0"][-1] + PERIOD * np.ceil((WARMUP - edges["ph0"][-1]) / PERIOD)
    return float(first), float(window), float(settle)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--dir", help="run folder for a run by hand")
    args = parser.parse_args()
    try:
        folder, header, netlist, corner = prepare(args)
        cpu = simulate(folder, "delay_probe", deck(corner, header, netlist, [PROBE_ZERO], PROBE_STOP, "probe_waves.txt",
                                                    ["v(ph0)", *(f"v({name})" for name in delay_figures.NODES), "v(sclk0)", "v(dly6)",
                                                     *(f"v({name})" for name in CODE_LINES)]))
        launch, window, settle = plan(folder / "probe_waves.txt", corner["vdd"])
        changes = [launch - LEAD + code * window for code in range(CODES - 1)]
        # code 127 is held two periods longer, so its window also holds the four slicer clocks
        stop = changes[-1] + window + 2 * PERIOD
        cpu += simulate(folder, "run", deck(corner, header, netlist, changes, stop, "delay_waves.txt", PROBES))
    except BenchError as error:
        print(f"run_delay: {error}", file=sys.stderr)
        return 1
    print(f"code_settle_ps = {settle * 1e12:.1f}")
    print(f"window_ps = {window * 1e12:.0f}")
    print(f"cpu_s = {cpu:.1f}")
    return subprocess.run([sys.executable, str(HERE / "delay_figures.py"), "--table", str(folder / "delay_table.txt"),
                           str(folder)]).returncode


if __name__ == "__main__":
    sys.exit(main())
