#!/usr/bin/env python3
"""The lane bench: characterise, choose codes, then carry PRBS7 through the whole lane on transistors.

Under signoff it runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. By hand:
python3 benches/lane/lane.py --corner tt --dir build/lane/tt
"""
import argparse
import json
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "standins"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import corner_header  # noqa: E402
import hierarchy  # noqa: E402

MEASURE = ROOT / "build" / "measure"
UI = 40e-12
SLOT = 160e-12
WORD = 1.28e-9
BIT_RATE = 50e9
ASSEMBLIES = ["tx_core", "tx_line", "tx_clock", "rx_clock", "rx_lane_clock", "rx_lane_load", "rx_data"]
THRESHOLD_LSB = 2.5e-3
# the lane starts from its operating point with supplies, codes and enables at their values, as after
# training; the bench phases start here
PHASE_START = 100e-12
# the receiver's slot ring leaves reset this long before the first symbol is launched, once the slicer clocks run
RX_RESET_LEAD = 0.7e-9
# the largest time step must stay below a deciding latch's regeneration time, because ngspice's charge
# tolerance (1e-14 C) is above every node's charge and never shortens the step; 2 ps lost a slicer decision
MAX_STEP = 1e-12
# the slicer DACs' reference (low impedance) and the driver's reference for its replica resistor
VREF_RX = 0.65
VREF_TX = 0.42
# PRBS run: idle words ahead of the PRBS, PRBS words sent, received words skipped before the comparison, and words compared
IDLE_WORDS = 0
# the serialiser's streams change this long after the bench phase that launches them
STREAM_DELAY = 50e-12
SENT_WORDS = 6
WARMUP_WORDS = 1
COMPARED_WORDS = 4


class BenchError(Exception):
    pass


# run folder and corner

def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise BenchError(f"SIGNOFF_{name.upper()} is not set; give --corner to run by hand")
    return value


def lane_cells():
    import tomllib
    with open(ROOT / "signoff" / "lane.toml", "rb") as handle:
        config = tomllib.load(handle)
    return next(bench["cell"] for bench in config["bench"] if bench["name"] == "lane")


def prepare(args):
    """Header, netlist and parameters, from signoff or written here for a run by hand."""
    if args.corner:
        folder = pathlib.Path(args.dir or ROOT / "build" / "lane" / args.corner).resolve()
        corner_header.main_for(args.corner, folder)
        files = [ROOT / "circuits" / f"{cell}.sp" for cell in lane_cells()]
        missing = [file.name for file in files if not file.exists()]
        if missing and not args.standin:
            raise BenchError(f"circuits/{missing[0]} is missing")
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join(file.read_text() for file in files if file.exists()))
        corner = corner_header.corners()[args.corner]
        params = {"vdd": corner["vdd"], "temp": corner["temp"], **corner["params"], "corner": args.corner}
        return folder, folder / "header.spice", netlist, params
    folder = pathlib.Path(setting("dir"))
    params = {"vdd": float(setting("vdd")), "temp": float(setting("temp")), "corner": setting("corner")}
    return folder, pathlib.Path(setting("header")), pathlib.Path(setting("netlist")), params


# ngspice and the measurement tools

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, name, text):
    """One ngspice run; the bench's own time limit is signoff's, so none is set here."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    started = cpu_seconds()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    problems = [line for line in output.splitlines()
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                             r"Unable to open|Undefined parameter|Too (few|many) parameters", line)]
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice run {name} failed: {(problems or ['exit code %d' % done.returncode])[0]}; see {log}")
    if "lane_run_done" not in output:
        raise BenchError(f"ngspice run {name} ended before its analysis finished; see {log}")
    seconds = cpu_seconds() - started
    match = re.search(r"(?m)^Total iterations = (\d+)", output)
    devices = re.search(r"(?m)^\* transistors (\d+)", text)
    if match and devices:
        work = int(match[1]) * int(devices[1])
        COST["transistor_iterations"] += work
        print(f"note: {name} took {seconds:.0f} CPU seconds, {devices[1]} transistors over {match[1]} Newton iterations")
    else:
        print(f"note: {name} took {seconds:.0f} CPU seconds")
    COST["cpu_s"] += seconds
    return output, seconds


# CPU and transistor-iterations of every ngspice run of this bench
COST = {"cpu_s": 0.0, "transistor_iterations": 0}


def tool(name, *arguments):
    path = MEASURE / name
    if not path.exists():
        raise BenchError(f"{path} is missing; build the measurement tools with make measure")
    done = subprocess.run([str(path), *map(str, arguments)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{name} failed: {done.stderr.strip() or 'exit code %d' % done.returncode}")
    return done.stdout


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def read_table(path):
    import numpy
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = numpy.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path.name}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise BenchError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} columns under {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising(time, wave, level):
    import numpy
    above = wave > level
    edges = numpy.nonzero(~above[:-1] & above[1:])[0]
    return time[edges] + (level - wave[edges]) * (time[edges + 1] - time[edges]) / (wave[edges + 1] - wave[edges])


# stimulus

def words_from_tool(count, binary=False):
    text = tool("prbs_words", "--words", count, *(["--binary"] if binary else []))
    words = [int(line, 16) for line in text.split()]
    if len(words) != count:
        raise BenchError(f"prbs_words gave {len(words)} words, not {count}")
    return words


def symbols_of(words):
    """Binary level bits (b1 b0) of each symbol, symbol 0 of word 0 first."""
    return [((word >> (2 * k)) & 1) << 1 | ((word >> (2 * k + 1)) & 1) for word in words for k in range(32)]


def levels_of(gray_words):
    table = {0b00: -3, 0b01: -1, 0b11: 1, 0b10: 3}
    return [table[((word >> (2 * k)) & 1) << 1 | ((word >> (2 * k + 1)) & 1)] for word in gray_words for k in range(32)]


def words_from_symbols(symbols):
    words = []
    for start in range(0, len(symbols), 32):
        word = 0
        for k, symbol in enumerate(symbols[start:start + 32]):
            word |= ((symbol >> 1) & 1) << (2 * k) | (symbol & 1) << (2 * k + 1)
        words.append(word)
    return words


def pwl(points):
    return " ".join(f"{time * 1e12:.2f}p {value:.4g}" for time, value in points)


def bit_sources(words, initial, first_change, vdd, edge=20e-12):
    """One PWL source a word bit, through 200 ohm; word n holds from first_change + n*WORD."""
    lines = []
    for bit in range(64):
        level = vdd * ((initial >> bit) & 1)
        points = [(0.0, level)]
        for number, word in enumerate(words):
            value = vdd * ((word >> bit) & 1)
            if value != level:
                start = first_change + number * WORD
                points += [(start, level), (start + edge, value)]
                level = value
        lines.append(f"Vw{bit} ws{bit} 0 pwl({pwl(points)})")
        lines.append(f"Rw{bit} ws{bit} w{bit} 200")
    return lines


def aggressor_sources(name, levels, start, vdd):
    """A neighbour pair driven through 50 ohm per side at the victim's launch swing, 10 ps edges."""
    common = vdd - 0.32
    points_p, points_n, previous = [(0.0, common)], [(0.0, common)], 0
    for number, level in enumerate(levels):
        if level != previous:
            at = start + number * UI
            points_p += [(at, common + previous / 3 * 0.25), (at + 10e-12, common + level / 3 * 0.25)]
            points_n += [(at, common - previous / 3 * 0.25), (at + 10e-12, common - level / 3 * 0.25)]
            previous = level
    return [f"V{name}p {name}sp 0 pwl({pwl(points_p)})", f"R{name}p {name}sp {name}p 50",
            f"V{name}n {name}sn 0 pwl({pwl(points_n)})", f"R{name}n {name}sn {name}n 50"]


# decks

COPIES = " ".join(f"{kind}_b{bit}_{driver}" for driver in range(4) for kind in ("main", "post1", "post2") for bit in (1, 0))


class Lane:
    """Timing of the bench, from the serialiser's and deserialiser's documented behaviour.

    The TX slot ring takes its first token on the first ph0 edge after rst falls, and wclk_tx
    rises 4 slots later, about 50 ps after that ph0 edge. A word is taken when its bits change
    0 to 560 ps after wclk_tx rises, and symbol k of it opens its main window 960 ps + 40k ps
    after the ph0 edge that raised wclk_tx.
    """

    def __init__(self, params, standins):
        self.params = params
        self.vdd = params["vdd"]
        self.standins = standins
        self.phase_start = PHASE_START
        self.reset_end = self.phase_start + 100e-12
        word_clock_edge = self.phase_start + 5 * SLOT
        self.first_word_change = word_clock_edge + 50e-12 + 280e-12
        self.first_symbol = word_clock_edge + 960e-12
        self.rx_reset_end = self.first_symbol - RX_RESET_LEAD
        # the deserialiser holds the low half of its word during slots 4..7 and the high half during 0..3
        self.low_half_slot = 6
        self.high_half_slot = 2
        self.symbols = []
        self.aggressor_levels = []

    def symbol_time(self, number):
        return self.first_symbol + number * UI

    def includes(self, folder, header, netlist, codes):
        lines = [f".include {header}", f".include {netlist}"]
        if self.standins:
            import standins
            makers = {"tx_core": lambda: standins.tx_core(self.vdd, self.symbol_time, self.symbols),
                      "tx_line": lambda: standins.tx_line(self.vdd),
                      "tx_clock": lambda: standins.tx_clock(self.vdd),
                      "rx_clock": lambda: standins.rx_clock(self.vdd),
                      "rx_lane_clock": lambda: standins.rx_lane_clock(self.vdd, 20e-12 + codes["delay"] * 0.87e-12),
                      "rx_lane_load": standins.rx_lane_load,
                      "rx_data": lambda: standins.rx_data(self.vdd, codes["threshold_volts"])}
            written = folder / "standins.spice"
            written.write_text("\n".join(makers[name]() for name in self.standins))
            lines.append(f".include {written}")
        lines += [f".include {path}" for path in sorted((ROOT / "circuits" / "assembly").glob("*.sp")) if path.stem not in self.standins]
        lines.append(f".include {ROOT / 'channel' / 'channel.sp'}")
        return lines

    def deck(self, title, folder, header, netlist, symbols, initial, codes, stop, probes, output, quiet_neighbours=False):
        """The whole lane on transistors."""
        vdd = self.vdd
        self.symbols = symbols
        lines = [f"* {title}", *self.includes(folder, header, netlist, codes), ""]
        lines += self.supplies_and_phases(codes)
        for name, end in (("rst", self.reset_end), ("rst_rx", self.rx_reset_end)):
            lines.append(f"V{name} {name}s 0 pwl(0 {{vdd}} {end * 1e12:.1f}p {{vdd}} {end * 1e12 + 20:.1f}p 0)")
            lines.append(f"R{name} {name}s {name} 200")
        lines += bit_sources(words_from_symbols(symbols), initial, self.first_word_change, vdd)

        # die A
        wordbits = " ".join(f"w{bit}" for bit in range(64))
        lines.append(f"xtxcore ph_in0 ph_in1 ph_in2 ph_in3 rst {wordbits} ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 wclk_tx {COPIES} vdda 0 tx_core")
        lines += self.line_and_channel(quiet_neighbours)

        # die B
        thresholds = " ".join(f"thr_{p}_{s}_{b}" for p in range(4) for s in range(3) for b in range(7))
        trims = " ".join(f"trim_{p}_{s}_{b}" for p in range(4) for s in range(3) for b in range(6))
        received = " ".join(f"rw{bit}" for bit in range(64))
        slots = " ".join(f"slot{slot}" for slot in range(8))
        lines.append(f"xrxdata inp inn sclk0 sclk1 sclk2 sclk3 ring_clk rst_rx vref_rx {thresholds} {trims} {received} {slots} vddb 0 rx_data")
        return self.finish(lines, folder, header, netlist, codes, stop, probes, output)

    def pulse_deck(self, title, folder, header, netlist, symbols, background, stop, probes, output):
        """The analog path alone, for the characterisation: the driver line fed by its four retime blocks, the
        forwarded clock, both channels and the receiver's clock path down to the twelve slicers.

        The serialiser's streams come from sources through 2 kohm with 20 ps edges; each driver's stream
        carries its symbol from one slot before its window, as the serialiser launches it. The slicers' outputs
        and the ring clock see one gate each, as the retime flops and the slot ring load them.
        """
        vdd = self.vdd
        codes = default_codes()
        lines = [f"* {title}", *self.includes(folder, header, netlist, codes), ""]
        lines += self.supplies_and_phases(codes)

        # streams of the four drivers
        for driver in range(4):
            for bit, name in ((1, "b1"), (0, "b0")):
                level = vdd * ((background >> bit) & 1)
                points = [(0.0, level)]
                for number in range(driver, len(symbols), 4):
                    value = vdd * ((symbols[number] >> bit) & 1)
                    if value != level:
                        change = self.symbol_time(number) - SLOT + STREAM_DELAY
                        points += [(change, level), (change + 20e-12, value)]
                        level = value
                lines += [f"V{name}_{driver} {name}_{driver}s 0 pwl({pwl(points)})", f"R{name}_{driver} {name}_{driver}s {name}_{driver} 2k"]

        # die A
        lines.append("xtxclkbuf ph_in0 ph_in1 ph_in2 ph_in3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 clk0 clk1 clk2 clk3 vdda 0 tx_clkbuf")
        for driver in range(4):
            clocks = " ".join(f"clk{(driver + shift) % 4}" for shift in (2, 3, 0))
            copies = " ".join(f"{kind}_b{bit}_{driver}" for kind in ("main", "post1", "post2") for bit in (1, 0))
            lines.append(f"xretime{driver} b1_{driver} b0_{driver} {clocks} {copies} vdda 0 tx_retime")
        lines += self.line_and_channel(True)

        # die B: the slicers with their DACs, and one gate on each output
        for phase in range(4):
            dacs = " ".join(f"{' '.join(f'thr_{phase}_{slicer}_{bit}' for bit in range(7))} "
                            f"{' '.join(f'trim_{phase}_{slicer}_{bit}' for bit in range(6))}" for slicer in range(3))
            lines.append(f"xphase{phase} inp inn sclk{phase} {dacs} vref_rx msb{phase} lsb{phase} vddb 0 rx_phase")
            lines += [f"xmsbload{phase} msb{phase} msbl{phase} vddb 0 inv", f"xlsbload{phase} lsb{phase} lsbl{phase} vddb 0 inv"]
        lines.append("xringload ring_clk ring_clkb vddb 0 inv nf=4")
        return self.finish(lines, folder, header, netlist, codes, stop, probes, output)

    def supplies_and_phases(self, codes):
        """Both dies' supply networks, the four bench phases, and the static codes and references."""
        vdd = self.vdd
        lines = []
        for die in ("a", "b"):
            lines += [f"Vsup{die} vsrc{die} 0 {{vdd}}", f"Lpkg{die} vsrc{die} vdd{die} 0.3n",
                      f"Rdec{die} vdd{die} dec{die} {{0.1*rfactor}}", f"Cdec{die} dec{die} 0 {{20p*cfactor}}"]
        for index in range(4):
            lines.append(f"Vph{index} phs{index} 0 pulse(0 {{vdd}} {(self.phase_start + index * UI) * 1e12:.1f}p 10p 10p 70p 160p)")
            lines.append(f"Rph{index} phs{index} ph_in{index} 50")

        statics = {"zero": 0, "tx_en": vdd, "clk_en": vdd, "rx_clk_en": vdd, "rx_en": vdd}
        for bit in range(4):
            statics[f"tap1_{bit}"] = vdd * ((codes["post1"] >> bit) & 1)
        for bit in range(3):
            statics[f"tap2_{bit}"] = vdd * ((codes["post2"] >> bit) & 1)
        for bit in range(7):
            statics[f"dly{bit}"] = vdd * ((codes["delay"] >> bit) & 1)
        for phase in range(4):
            for slicer in range(3):
                for bit in range(7):
                    statics[f"thr_{phase}_{slicer}_{bit}"] = vdd * ((codes["threshold"][phase][slicer] >> bit) & 1)
                for bit in range(6):
                    statics[f"trim_{phase}_{slicer}_{bit}"] = vdd * ((codes["trim"][phase][slicer] >> bit) & 1)
        for node, value in statics.items():
            lines += [f"V{node} {node}s 0 {value:.4g}", f"R{node} {node}s {node} 1k"]
        lines += [f"Vvref vrefs 0 {VREF_TX}", "Rvref vrefs vref 10", f"Vvref_rx vref_rxs 0 {VREF_RX}", "Rvref_rx vref_rxs vref_rx 10"]
        return lines

    def line_and_channel(self, quiet_neighbours):
        """Driver line, forwarded clock, package channels with both neighbours, and die B's clock path with
        seven more lanes' loads on its spine."""
        taps = "tap1_0 tap1_1 tap1_2 tap1_3 tap2_0 tap2_1 tap2_2"
        lines = [f"xtxline ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 {COPIES} zero tx_en vref {taps} outp outn vdda 0 tx_line",
                 "xtxclock ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 clk_en vref clkp clkn vdda 0 tx_clock",
                 "xchannel agg1p agg1n outp outn agg2p agg2n agg1p_far agg1n_far inp inn agg2p_far agg2n_far 0 chan_lane",
                 "xclockchannel clkp clkn clkp_far clkn_far 0 chan_pair"]
        for name, shift in (("agg1", 41), ("agg2", 83)):
            neighbour = [] if quiet_neighbours else self.aggressor_levels[shift:] + self.aggressor_levels[:shift]
            lines += aggressor_sources(name, neighbour, self.first_symbol, self.vdd)
            lines.append(f"x{name}term {name}p_far {name}n_far vddb 0 rx_term")
        lines.append("xrxterm inp inn vddb 0 rx_term")
        lines.append("xrxclock clkp_far clkn_far rx_clk_en rph0 rph1 rph2 rph3 wclk_rx vddb 0 rx_clock")
        for index in range(1, 8):
            lines.append(f"xspine{index} rph0 rph1 rph2 rph3 vddb 0 rx_lane_load")
        delays = " ".join(f"dly{bit}" for bit in range(7))
        lines.append(f"xrxlaneclock rph0 rph1 rph2 rph3 {delays} rx_en sclk0 sclk1 sclk2 sclk3 ring_clk vddb 0 rx_lane_clock")
        return lines

    def finish(self, lines, folder, header, netlist, codes, stop, probes, output):
        """Holds on the bistable nodes through the operating point, and the analysis."""
        included = [pathlib.Path(line.split(None, 1)[1]) for line in self.includes(folder, header, netlist, codes)[1:]]
        texts = [path.read_text() for path in included]
        # with every assembly behavioural there is nothing to hold
        held = hierarchy.holds(lines, texts, self.vdd)
        lines += ["", *(hierarchy.ic_lines(held) if held or not self.standins else []), f"* transistors {hierarchy.transistors(lines, texts)}"]
        lines += ["", ".options klu method=trap reltol=1e-3 indverbosity=1",
                  f".tran 0.5p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:.1f}p", ".control", "set wr_singlescale", "set wr_vecnames",
                  "run", "rusage all", f"wrdata {output} {' '.join(probes)}", "echo lane_run_done", ".endc", ".end"]
        return "\n".join(lines) + "\n"


# codes

def default_codes():
    return {"post1": 0, "post2": 0, "delay": 0,
            "threshold": [[0, 0, 0] for _ in range(4)], "trim": [[0, 0, 0] for _ in range(4)],
            "threshold_volts": [[-0.1, 0.0, 0.1] for _ in range(4)]}


def signed_code(value, bits):
    """Two's complement code of a signed integer, clipped to the DAC's range."""
    top = (1 << (bits - 1)) - 1
    value = max(-top - 1, min(top, value))
    return value & ((1 << bits) - 1)


def characterise(lane, path):
    """Pulse response at the slicer input, the main cursor's time, t_0 against sclk0 at code 0, and the clock at the pads."""
    import numpy
    table = read_table(path)
    time = table["time"]
    # whole pulse periods after the lane has settled
    # the first pulse period still carries the supply's ring from the clocks' start
    settled = lane.first_symbol + 16 * UI
    first = settled
    grid = numpy.arange(first, time[-1], 1e-12)
    signal = numpy.interp(grid, time, table["v(inp)"] - table["v(inn)"])

    # one pulse every 16 UI: take each period's response above the line through its ends
    period = int(round(16 * UI / 1e-12))
    pieces = []
    for start in range(0, len(grid) - period, period):
        piece = signal[start:start + period]
        line = numpy.linspace(numpy.mean(piece[:20]), numpy.mean(piece[-20:]), period)
        pieces.append(piece - line)
    if len(pieces) < 3:
        raise BenchError("the characterisation run holds fewer than three pulse periods")
    response = numpy.mean(pieces, axis=0) / 2
    peak = int(numpy.argmax(response))
    step = int(round(UI / 1e-12))
    if peak < step or peak + 2 * step >= period:
        raise BenchError(f"the pulse peak falls {peak} ps into its 640 ps period, too near an end to read its cursors")

    def cursor(offset):
        return float(response[peak + offset * step])

    if cursor(0) <= 0.002:
        raise BenchError(f"the characterisation run shows no pulse at the slicer input (peak {cursor(0) * 1e3:.2f} mV)")
    peak_time = first + peak * 1e-12
    clocks = rising(time, table["v(sclk0)"], lane.vdd / 2)
    clocks = clocks[clocks > settled]
    if len(clocks) < 4:
        raise BenchError("sclk0 rose fewer than four times in the characterisation run")
    spacing = numpy.diff(clocks)
    if numpy.max(numpy.abs(spacing - 4 * UI)) > 10e-12:
        raise BenchError(f"sclk0 is not periodic at 160 ps: edges {numpy.round(spacing[:6] * 1e12, 1)} ps apart")
    t0 = float((clocks[0] - peak_time) % UI)
    late = time > settled
    clock = (table["v(clkp_far)"] - table["v(clkn_far)"])[late]
    common = (table["v(clkp_far)"] + table["v(clkn_far)"])[late] / 2
    return {"h0": cursor(0), "h1": cursor(1), "h2": cursor(2), "hm1": cursor(-1), "t0": t0,
            "clock_swing": float(clock.max() - clock.min()), "clock_common": float(common.mean())}


def choose_codes(found, delays):
    """Zero-forcing taps, thresholds at 0 and +-2/3 of the outer level, and the delay code that samples the main cursor."""
    codes = default_codes()
    weight1 = found["h1"] / found["h0"]
    codes["post1"] = max(0, min(15, round(32 * weight1)))
    weight1 = codes["post1"] / 32
    weight2 = (found["h2"] - weight1 * found["h1"]) / found["h0"]
    codes["post2"] = max(0, min(7, round(32 * weight2)))
    outer = 3 * (found["h0"] - weight1 * found["hm1"])
    for phase in range(4):
        volts = [-2 / 3 * outer, 0.0, 2 / 3 * outer]
        codes["threshold_volts"][phase] = volts
        codes["threshold"][phase] = [signed_code(round(value / THRESHOLD_LSB), 7) for value in volts]

    # the sample must move by (UI - t_0) modulo one UI; take the code nearest the middle of the line that does it
    wanted = (UI - found["t0"]) % UI
    best = None
    for code, delay in enumerate(delays):
        error = (delay - delays[0] - wanted + UI / 2) % UI - UI / 2
        score = abs(error) * 1e12 + 0.01 * abs(code - 64)
        if best is None or score < best[0]:
            best = (score, code)
    codes["delay"] = best[1]
    return codes


DELAY_POINTS = [0, 32, 64, 96, 127]


def delay_per_code(lane, folder, header, netlist, found):
    """Delay of the lane's clock path against its code, with a clock source at the pads of the swing the lane delivers.

    The path is loaded as in the lane: seven dummy lanes on the spine, the twelve slicers on the
    slicer clocks and a slot ring on the ring clock. Codes between the simulated points are interpolated.
    """
    if "rx_lane_clock" in lane.standins:
        return [20e-12 + code * 0.87e-12 for code in range(128)]
    vdd = lane.vdd
    swing, common = found["clock_swing"], found["clock_common"]
    low, high = 2 * common - vdd - swing / 2, 2 * common - vdd + swing / 2
    start = PHASE_START
    lines = [f"* clock delay per code at {lane.params['corner']}", f".include {header}", f".include {netlist}"]
    assemblies = sorted((ROOT / "circuits" / "assembly").glob("*.sp"))
    lines += [f".include {path}" for path in assemblies]
    lines += ["Vsupb vddb 0 {vdd}",
              f"Vclkp cps 0 pulse({low:.4f} {high:.4f} {start * 1e12:.0f}p 10p 10p 30p 80p)",
              f"Vclkn cns 0 pulse({high:.4f} {low:.4f} {start * 1e12:.0f}p 10p 10p 30p 80p)",
              "Rclkp cps clkp 50", "Rclkn cns clkn 50",
              "Ven ens 0 {vdd}", "Ren ens en 1k", f"Vcmp cmps 0 {vdd - 0.14:.4f}", "Rcmp cmps cmp 50", f"Vcmn cmns 0 {vdd - 0.18:.4f}", "Rcmn cmns cmn 50", "Vrst rsts 0 0", "Rrst rsts rst 200",
              f"Vvref_rx vref_rxs 0 {VREF_RX}", "Rvref_rx vref_rxs vref_rx 10", "Vcode codes 0 0", "Rcode codes code 1k"]
    # an ideal source straight onto many gates slows every Newton step, so each static input sees a resistor
    for bit in range(7):
        lines += [f"Vdly{bit} dly{bit}s 0 0", f"Rdly{bit} dly{bit}s dly{bit} 1k"]
    lines.append("xrxclock clkp clkn en rph0 rph1 rph2 rph3 wclk_rx vddb 0 rx_clock")
    for index in range(1, 8):
        lines.append(f"xspine{index} rph0 rph1 rph2 rph3 vddb 0 rx_lane_load")
    delays = " ".join(f"dly{bit}" for bit in range(7))
    lines.append(f"xrxlaneclock rph0 rph1 rph2 rph3 {delays} en sclk0 sclk1 sclk2 sclk3 ring_clk vddb 0 rx_lane_clock")
    # the slicers see 40 mV, so none of them sits in a metastable decision at every clock
    codes = " ".join(["code"] * (3 * 7 + 3 * 6))
    for phase in range(4):
        lines.append(f"xphase{phase} cmp cmn sclk{phase} {codes} vref_rx msb{phase} lsb{phase} vddb 0 rx_phase")
    lines.append("xring ring_clk rst " + " ".join(f"slot{slot}" for slot in range(8)) + " vddb 0 rx_ring")
    texts = [pathlib.Path(netlist).read_text()] + [path.read_text() for path in assemblies]
    lines += hierarchy.ic_lines(hierarchy.holds(lines, texts, vdd)) + [f"* transistors {hierarchy.transistors(lines, texts)}"]
    lines += [".options klu method=trap reltol=1e-3", ".control"]
    # the divider runs from the first clock edges, so 0.6 ns leave the path settled
    measure_from = start + 0.6e-9
    for code in DELAY_POINTS:
        for bit in range(7):
            lines.append(f"alter vdly{bit} dc = {vdd * ((code >> bit) & 1):.4g}")
        lines.append(f"tran 0.5p {(measure_from + 0.4e-9) * 1e12:.0f}p 0 {MAX_STEP * 1e12:.1f}p")
        lines.append(f"meas tran sample_{code} when v(sclk0)={vdd / 2:.4f} rise=1 td={measure_from * 1e12:.0f}p")
        lines.append(f"print sample_{code}")
        lines.append("destroy all")
    lines += ["rusage all", "echo lane_run_done", ".endc", ".end"]
    output, _ = simulate(folder, "lane_delay", "\n".join(lines) + "\n")
    samples = {}
    for code in DELAY_POINTS:
        match = re.search(rf"(?m)^sample_{code}\s*=\s*(\S+)", output)
        if not match:
            raise BenchError(f"the delay run found no sclk0 edge at code {code}; see {folder / 'lane_delay.log'}")
        samples[code] = float(match[1])

    # the line only adds delay, so a drop means the next edge was taken
    points, previous = [], None
    for code in DELAY_POINTS:
        value = samples[code]
        while previous is not None and value < previous - SLOT / 2:
            value += SLOT
        points.append(value)
        previous = value
    import numpy
    for code, value in zip(DELAY_POINTS, points):
        print(f"delay_code{code}_ps = {(value - points[0]) * 1e12:.2f}")
    return [float(value) for value in numpy.interp(range(128), DELAY_POINTS, points)]


# the bench

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner instead of under signoff")
    parser.add_argument("--dir", help="run folder for a run by hand")
    parser.add_argument("--standin", default="", help="comma-separated assemblies replaced by behavioural stand-ins")
    parser.add_argument("--report-only", action="store_true", help="measure the last PRBS run's waveforms again")
    args = parser.parse_args()
    standins = [name for name in args.standin.split(",") if name]
    if unknown := [name for name in standins if name not in ASSEMBLIES]:
        raise BenchError(f"no assembly {unknown[0]}; assemblies are {', '.join(ASSEMBLIES)}")
    folder, header, netlist, params = prepare(args)
    folder.mkdir(parents=True, exist_ok=True)
    lane = Lane(params, standins)
    print(f"note: lane bench at {params['corner']}, stand-ins: {', '.join(standins) or 'none'}")
    gray = words_from_tool(SENT_WORDS)
    lane.aggressor_levels = levels_of(gray)
    if not args.report_only:
        codes = train(lane, folder, header, netlist)
        run_prbs(lane, folder, header, netlist, gray, codes)
    report(lane, folder, gray)
    if not args.report_only:
        print(f"cpu_s = {COST['cpu_s']:.0f}")
        print(f"transistor_iterations = {COST['transistor_iterations']:.4g}")


def train(lane, folder, header, netlist):
    # isolated +1 pulses on -1, taps off, delay code 0; the stand-ins have no analog path of their own
    background, pulse = 0b01, 0b10
    pattern = [pulse if number % 16 == 8 else background for number in range(2 * 32)]
    probes = ["v(inp)", "v(inn)", *(f"v(sclk{index})" for index in range(4)), "v(clkp_far)", "v(clkn_far)"]
    title = f"lane characterisation at {lane.params['corner']}"
    if lane.standins:
        timing = lane
        initial = words_from_symbols([background] * 32)[0]
        stop = timing.first_symbol + len(pattern) * UI + 4 * SLOT
        text = lane.deck(title, folder, header, netlist, pattern, initial, default_codes(), stop, probes, "wave_char.txt",
                         quiet_neighbours=True)
    else:
        timing = Lane(lane.params, [])
        timing.first_symbol = timing.phase_start + 2 * SLOT
        stop = timing.first_symbol + len(pattern) * UI + 4 * SLOT
        text = timing.pulse_deck(title, folder, header, netlist, pattern, background, stop, probes, "wave_char.txt")
    simulate(folder, "lane_char", text)
    found = characterise(timing, folder / "wave_char.txt")
    delays = delay_per_code(lane, folder, header, netlist, found)
    codes = choose_codes(found, delays)

    print(f"pulse_h0_mv = {found['h0'] * 1e3:.2f}")
    print(f"pulse_h1_mv = {found['h1'] * 1e3:.2f}")
    print(f"pulse_h2_mv = {found['h2'] * 1e3:.2f}")
    print(f"pulse_hm1_mv = {found['hm1'] * 1e3:.2f}")
    print(f"t0_ps = {found['t0'] * 1e12:.2f}")
    print(f"clock_pad_swing_mv = {found['clock_swing'] * 1e3:.1f}")
    print(f"delay_mean_step_ps = {(delays[127] - delays[0]) / 127 * 1e12:.3f}")
    print(f"post1_code = {codes['post1']}")
    print(f"post2_code = {codes['post2']}")
    print(f"delay_code = {codes['delay']}")
    print(f"threshold_high_mv = {codes['threshold_volts'][0][2] * 1e3:.2f}")
    (folder / "codes.json").write_text(json.dumps(codes, indent=1))
    return codes


def run_prbs(lane, folder, header, netlist, gray, codes):
    symbols = [0] * (32 * IDLE_WORDS) + symbols_of(words_from_tool(SENT_WORDS, binary=True))
    # the last compared word's high half is taken about 0.3 ns before the eye window ends
    stop = lane.first_symbol + (IDLE_WORDS + 1 + COMPARED_WORDS) * WORD + 0.25e-9
    probes = ["v(inp)", "v(inn)", *(f"v(sclk{index})" for index in range(4)), *(f"v(rw{bit})" for bit in range(64)),
              *(f"v(slot{slot})" for slot in range(8)), "i(vsupa)", "i(vsupb)", "v(vsrca)", "v(vsrcb)", "v(vdda)", "v(vddb)",
              *(f"v({node})" for pair in THRESHOLD_NODES for node in pair if "rx_data" not in lane.standins)]
    text = lane.deck(f"lane at {lane.params['corner']}", folder, header, netlist, symbols, 0, codes, stop, probes, "wave.txt")
    simulate(folder, "lane", text)


# the threshold pair of every slicer, as the lane deck names it
THRESHOLD_NODES = [(f"xrxdata.xph{phase}.auxp{slicer}", f"xrxdata.xph{phase}.auxn{slicer}") for phase in range(4) for slicer in range(3)]


def threshold_drift(table, start, end, pairs=THRESHOLD_NODES):
    """Largest change of any slicer's threshold voltage (auxp - auxn) over the compared window, in volts.

    A static code network that is still settling moves the thresholds while the words are compared."""
    import numpy
    time = table["time"]
    if start < time[0] or end > time[-1] or end <= start:
        raise BenchError(f"the window {start * 1e9:.3f} to {end * 1e9:.3f} ns is not inside the run")
    worst = 0.0
    for plus, minus in pairs:
        names = [f"v({plus})", f"v({minus})"]
        if any(name not in table for name in names):
            raise BenchError(f"the wave table has no column {next(name for name in names if name not in table)}")
        inside = (time >= start) & (time <= end)
        threshold = (table[names[0]] - table[names[1]])[inside]
        worst = max(worst, float(numpy.max(threshold) - numpy.min(threshold)))
    return worst


def report(lane, folder, gray):
    (folder / "sent.txt").write_text("".join(f"{word:016x}\n" for word in gray))
    received = tool("word_sample", "--wave", folder / "wave.txt", "--prefix", "rw",
                    "--strobe-low", f"v(slot{lane.low_half_slot})", "--strobe-high", f"v(slot{lane.high_half_slot})",
                    "--vth", lane.vdd / 2, "--order", "low-first")
    (folder / "received.txt").write_text(received)
    if len(received.split()) < WARMUP_WORDS + COMPARED_WORDS:
        raise BenchError(f"the PRBS run gave {len(received.split())} received words, fewer than {WARMUP_WORDS + COMPARED_WORDS}")
    # the comparison takes exactly the compared words after the warm-up
    (folder / "received_compared.txt").write_text("\n".join(received.split()[:WARMUP_WORDS + COMPARED_WORDS]) + "\n")
    compared = figures(tool("lane_compare", "--sent", folder / "sent.txt", "--received", folder / "received_compared.txt",
                            "--warmup", WARMUP_WORDS))

    # eye, energy and ripple over the sent words that the compared words hold
    start = lane.first_symbol + (IDLE_WORDS + 1) * WORD
    end = lane.first_symbol + (IDLE_WORDS + 1 + COMPARED_WORDS) * WORD
    (folder / "levels.txt").write_text("".join(f"{level}\n" for level in levels_of(gray)))
    eye = figures(tool("eye_measure", "--wave", folder / "wave.txt", "--plus", "v(inp)", "--minus", "v(inn)",
                       "--clocks", "v(sclk0),v(sclk1),v(sclk2),v(sclk3)", "--vth", lane.vdd / 2,
                       "--levels", folder / "levels.txt", "--from", start, "--to", end))
    energy = figures(tool("supply_energy", "--wave", folder / "wave.txt", "--supplies", "i(vsupa):v(vsrca),i(vsupb):v(vsrcb)",
                          "--from", start, "--to", end, "--bit-rate", BIT_RATE, "--ripple", "v(vdda),v(vddb)"))
    print(f"rotation_symbols = {compared['rotation']:.0f}")
    print(f"latency_words = {compared['latency_words']:.0f}")
    print(f"level_m3_mv = {eye['mean_m3_mv']:.2f}")
    print(f"level_m1_mv = {eye['mean_m1_mv']:.2f}")
    print(f"level_p1_mv = {eye['mean_p1_mv']:.2f}")
    print(f"level_p3_mv = {eye['mean_p3_mv']:.2f}")
    print(f"power_mw = {energy['power_mw']:.3f}")
    print(f"ripple_mv = {energy['ripple_mv']:.2f}")
    if "rx_data" not in lane.standins:
        print(f"threshold_drift_mv = {threshold_drift(read_table(folder / 'wave.txt'), start, end) * 1e3:.2f}")
    print(f"errors = {compared['errors']:.0f}")
    print(f"symbols = {compared['symbols']:.0f}")
    print(f"eye_height_mv = {eye['eye_height_mv']:.2f}")
    print(f"eye_width_ui = {eye['eye_width_ui']:.3f}")
    print(f"energy_pj = {energy['energy_pj']:.4f}")
    (folder / "figures.json").write_text(json.dumps({**compared, **eye, **energy}, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, hierarchy.HierarchyError) as error:
        print(f"lane bench: {error}", file=sys.stderr)
        sys.exit(1)
