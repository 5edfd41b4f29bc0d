#!/usr/bin/env python3
"""Offset testbench: one slicer with its DACs over the mismatch seeds, the trim search and the residual.

The trim runs on an input of exactly 0 V. The offset that the trim leaves on the input that zero mode delivers
with the generators running is the zero-mode trim testbench's (benches/zero_trim).

Under signoff it runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. By hand:
python3 benches/offset/offset_bench.py --corner tt --dir build/offset/tt
"""
import argparse
import os
import pathlib
import re
import resource
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "common"))
sys.path.insert(0, str(ROOT / "tools"))

import mismatch  # noqa: E402
import ngspice  # noqa: E402

CELLS = ["inv", "nor2", "slicer", "slicer_thr", "slicer_trim", "rx_decode", "rx_term"]
# the lane's name of the slicer whose offset the bench draws
PHASE, SLICER = 1, 2
TRIM_BITS, THRESHOLD_BITS = 6, 7
TRIM_LSB = 3e-3
RESET_CODE = 0
VREF_RX = 0.65
# the data lane's common mode sits this far under vdd at the pads
COMMON_MODE_DROP = 0.16
RESIDUAL_RESOLUTION = 0.2e-3
RAW_RESOLUTION = 0.5e-3
TRIP_LIMIT = 0.25
# every decision is the first evaluation after an operating point, because the aux pair settles
# with about 5 ns (49 kohm against 105 fF) and a trim step inside one transient would take 20 ns
CLOCK = "pulse(0 {vdd} 10p 10p 10p 70p 160p)"
STOP = 100e-12


class BenchError(Exception):
    pass


def code_bits(code, width):
    low, high = -(1 << (width - 1)), (1 << (width - 1)) - 1
    if not low <= code <= high:
        raise BenchError(f"code {code} is outside {low}..{high}")
    return [(code >> bit) & 1 for bit in range(width)]


# searches, written as generators that yield a setting and receive the decision

def trim_search(reset=RESET_CODE, width=TRIM_BITS):
    """The trim loop: with zero input, step the code from reset until the decision toggles.

    Yields codes and receives the decision at zero input (1 when the input reads above the threshold).
    A decision of 1 steps the code up, which raises the threshold. Returns the code at which the
    decision toggled and the decision at the reset code.
    """
    low, high = -(1 << (width - 1)), (1 << (width - 1)) - 1
    if not low <= reset <= high:
        raise BenchError(f"reset code {reset} is outside {low}..{high}")
    first = yield reset
    if first not in (0, 1):
        raise BenchError(f"decision {first!r} is not 0 or 1")
    step = 1 if first else -1
    code = reset
    while True:
        if code == (high if step > 0 else low):
            raise BenchError(f"the trim search reached code {code} without a toggle")
        code += step
        decision = yield code
        if decision not in (0, 1):
            raise BenchError(f"decision {decision!r} is not 0 or 1")
        if decision != first:
            return code, first


def trip_search(low, high, resolution, limit=TRIP_LIMIT):
    """The input at which the decision changes from 0 to 1, to within resolution / 2.

    Yields inputs and receives decisions. The ends are checked first and widened by doubling while
    they do not hold, up to limit; then the interval is halved until it is narrower than resolution.
    """
    if not low < high or resolution <= 0:
        raise BenchError(f"no interval to search between {low} and {high}")
    if low < -limit or high > limit:
        raise BenchError(f"the interval {low * 1e3:.1f} to {high * 1e3:.1f} mV is beyond {limit * 1e3:.0f} mV")
    while True:
        decision = yield low
        if decision not in (0, 1):
            raise BenchError(f"decision {decision!r} is not 0 or 1")
        if decision == 0:
            break
        if low <= -limit:
            raise BenchError(f"the decision is still 1 at {low * 1e3:.1f} mV")
        low, high = max(low - 2 * (high - low), -limit), low
    while True:
        decision = yield high
        if decision not in (0, 1):
            raise BenchError(f"decision {decision!r} is not 0 or 1")
        if decision == 1:
            break
        if high >= limit:
            raise BenchError(f"the decision is still 0 at {high * 1e3:.1f} mV")
        low, high = high, min(high + 2 * (high - low), limit)
    while high - low > resolution:
        middle = 0.5 * (low + high)
        decision = yield middle
        if decision not in (0, 1):
            raise BenchError(f"decision {decision!r} is not 0 or 1")
        if decision:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def drive(search, decide):
    """Runs a search against decide(setting) -> 0 or 1, with every setting asked once."""
    known = {}
    try:
        setting = next(search)
        while True:
            if setting not in known:
                known[setting] = decide(setting)
            setting = search.send(known[setting])
    except StopIteration as done:
        return done.value


def lockstep(searches, decide_all):
    """Runs searches side by side; decide_all(settings by name) gives decisions by name for one round."""
    pending, results, rounds = {}, {}, 0
    for name, search in searches.items():
        try:
            pending[name] = (search, next(search))
        except StopIteration as done:
            results[name] = done.value
    while pending:
        rounds += 1
        decisions = decide_all({name: setting for name, (_, setting) in pending.items()})
        for name in list(pending):
            search = pending[name][0]
            try:
                pending[name] = (search, search.send(decisions[name]))
            except StopIteration as done:
                results[name] = done.value
                del pending[name]
    return results, rounds


def seed_result(simulate):
    """Trim search, residual after trim and raw offset of one slicer; simulate(code, volts) -> 0 or 1."""
    known = {}

    def decide(code, volts):
        if (code, volts) not in known:
            known[(code, volts)] = simulate(code, volts)
        return known[(code, volts)]

    code, first = drive(trim_search(), lambda code: decide(code, 0.0))
    # the code that toggled leaves the threshold on the far side of zero from the reset code
    margin = 1.5 * TRIM_LSB
    low, high = (0.0, margin) if first else (-margin, 0.0)
    residual = drive(trip_search(low, high, RESIDUAL_RESOLUTION), lambda volts: decide(code, volts))
    guess = residual - code * TRIM_LSB
    raw = drive(trip_search(guess - 0.15 * abs(code) * TRIM_LSB - 1e-3, guess + 0.15 * abs(code) * TRIM_LSB + 1e-3,
                            RAW_RESOLUTION), lambda volts: decide(RESET_CODE, volts))
    return {"code": code, "residual": residual, "raw": raw}


def summary(results):
    """Figures over the seeds, in volts: worst residual, raw sigma and largest raw, and the trim step."""
    if len(results) < 2:
        raise BenchError(f"{len(results)} seeds give no spread")
    residuals = [r["residual"] for r in results]
    raws = [r["raw"] for r in results]
    codes = [r["code"] for r in results]
    if any(code == 0 for code in codes):
        raise BenchError("a trimmed code equals the reset code, which the search never gives")
    worst = max(residuals, key=abs)
    largest = max(raws, key=abs)
    # the step is the least-squares slope through the origin of the threshold moved against the code
    moved = [r - w for r, w in zip(residuals, raws)]
    step = sum(c * m for c, m in zip(codes, moved)) / sum(c * c for c in codes)
    return {"residual": abs(worst), "residual_signed": worst, "raw_sigma": statistics.stdev(raws),
            "raw_max": abs(largest), "raw_mean": statistics.fmean(raws), "trim_lsb": step,
            "largest_code": max(abs(c) for c in codes)}


# decks

def front_subckt(phase, slicers):
    """Phase p of the receiver with the given slicers, each on its own input pair.

    The instance names are rx_phase's, so each device keeps the lane's key. A missing slicer's
    decoder inputs sit at the levels of a slicer held at full-scale threshold.
    """
    ports = []
    for slicer in slicers:
        ports += [f"inp{slicer}", f"inn{slicer}"]
        ports += [f"thr_{slicer}_{bit}" for bit in range(THRESHOLD_BITS)]
        ports += [f"trim_{slicer}_{bit}" for bit in range(TRIM_BITS)]
    lines = [f".subckt offset_front{phase} {' '.join(ports)} sclk vref_rx msb lsb vdd vss"]
    for slicer in slicers:
        thresholds = " ".join(f"thr_{slicer}_{bit}" for bit in range(THRESHOLD_BITS))
        trims = " ".join(f"trim_{slicer}_{bit}" for bit in range(TRIM_BITS))
        lines += [f"Xslc{slicer} inp{slicer} inn{slicer} auxp{slicer} auxn{slicer} sclk t{slicer} t{slicer}b vdd vss slicer",
                  f"Xthr{slicer} {thresholds} vref_rx auxp{slicer} auxn{slicer} vdd vss slicer_thr",
                  f"Xtrim{slicer} {trims} vref_rx auxp{slicer} auxn{slicer} vdd vss slicer_trim"]
        lines += [f"Cw_{net}{slicer} {net}{slicer} vss {{cwire}}" for net in ("auxp", "auxn")]
        lines += [f"Cw_t{slicer} t{slicer} vss {{cwire}}", f"Cw_t{slicer}b t{slicer}b vss {{cwire}}"]
    nets = {"t0": "vss", "t0b": "vdd", "t1b": "vdd", "t2": "vdd", "t2b": "vss"}
    for slicer in slicers:
        nets.update({f"t{slicer}": f"t{slicer}", f"t{slicer}b": f"t{slicer}b"})
    lines.append(f"Xdec {nets['t0']} {nets['t0b']} {nets['t1b']} {nets['t2']} {nets['t2b']} msb lsb vdd vss rx_decode")
    lines.append(".ends")
    return lines


def source_name(kind, phase, slicer, bit=None):
    return f"v{kind}_{phase}_{slicer}" + ("" if bit is None else f"_{bit}")


def deck(title, header, netlist, fronts):
    """Deck of the front ends {phase: [slicers]}, every input at zero and every code at zero."""
    lines = [title, f".include {header}", f".include {netlist}", ""]
    for phase, slicers in sorted(fronts.items()):
        lines += front_subckt(phase, slicers)
    # the supply net is not named vdd, because a long instance line joins a port named as a
    # .param to a node of its own
    lines += ["", "Vdd vddc 0 {vdd}", f"Vref vrefs 0 {VREF_RX}", "Rref vrefs vref_rx 10", ""]
    for phase, slicers in sorted(fronts.items()):
        lines += [f"Vck{phase} ck{phase} 0 {CLOCK}", f"Rck{phase} ck{phase} sclk{phase} 50"]
        nets = []
        for slicer in slicers:
            tag = f"{phase}_{slicer}"
            # the source and termination halve the source's swing and put the pads at vdd - 0.16 V
            for side in ("p", "n"):
                lines += [f"{source_name('s' + side, phase, slicer)} s{side}_{tag} 0 {{vdd-{2 * COMMON_MODE_DROP}}}",
                          f"Rs{side}_{tag} s{side}_{tag} in{side}_{tag} {{50*rfactor}}"]
            lines.append(f"Xterm_{tag} inp_{tag} inn_{tag} vddc 0 rx_term")
            nets += [f"inp_{tag}", f"inn_{tag}"]
            for kind, width in (("thr", THRESHOLD_BITS), ("trim", TRIM_BITS)):
                for bit in range(width):
                    lines += [f"{source_name(kind, phase, slicer, bit)} {kind}s_{tag}_{bit} 0 0",
                              f"R{kind}_{tag}_{bit} {kind}s_{tag}_{bit} {kind}_{tag}_{bit} 1k"]
                    nets.append(f"{kind}_{tag}_{bit}")
        lines.append(f"xph{phase} {' '.join(nets)} sclk{phase} vref_rx msb{phase} lsb{phase} vddc 0 offset_front{phase}")
        lines += [f"Cw_msb{phase} msb{phase} 0 {{cwire}}", f"Cw_lsb{phase} lsb{phase} 0 {{cwire}}"]
    # the direct Newton solve and dynamic gmin stepping spent about 300 iterations of each operating point on
    # the devices' inner nodes before they converged; source stepping alone converges in about 75
    lines += ["", ".options gminsteps=0 noopiter", ".end"]
    return "\n".join(lines) + "\n"


# ngspice

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# the operating point may pass through singular matrices on the devices' thermal nodes before source
# stepping converges, so warnings and notes are counted, not taken as faults; every decision run must
# still reach its stop time
FAULT = re.compile(r"error|too small|aborted|failed|cannot|unknown|not found|no such", re.IGNORECASE)
WARNING = re.compile(r"^\s*(warning|note):", re.IGNORECASE)


def fault_lines(lines):
    """Lines of ngspice's output that report a fault; prompts echoing a command are not read."""
    return [line for line in lines if "->" not in line and not WARNING.match(line) and FAULT.search(line)]


class Session:
    """One ngspice process in pipe mode on a deck; each decision is an operating point and one clock edge."""

    def __init__(self, folder, deck_name, vdd, log_name):
        self.vdd = vdd
        self.count = 0
        self.runs = 0
        self.warnings = 0
        try:
            ngspice.check_threads(folder)
        except ngspice.NgspiceError as error:
            raise BenchError(str(error)) from None
        self.log = open(folder / log_name, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck_name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command(["echo loaded"], check=False)

    def command(self, lines, check=True):
        self.count += 1
        token = f"offset_bench_step_{self.count}"
        try:
            for line in lines + [f"echo {token}"]:
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError("ngspice stopped") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise BenchError(f"ngspice stopped before {token}; see {self.log.name}")
            if line.strip() == token:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.warnings += sum(1 for line in output if line.lower().lstrip().startswith("warning:"))
        if check:
            faults = fault_lines(output)
            if faults:
                raise BenchError(f"ngspice: {faults[0].strip()}; see {self.log.name}")
        return text

    def set_mismatch(self, values):
        self.command(mismatch.alter_lines(values))
        output = self.command(mismatch.check_lines(values))
        try:
            mismatch.check_printed(values, output)
        except mismatch.MismatchError as error:
            raise BenchError(str(error)) from None

    def decide(self, settings):
        """Decisions of the slicers {(phase, slicer): (trim code, input volts)}, threshold codes at zero."""
        lines = []
        for (phase, slicer), (code, volts) in sorted(settings.items()):
            for bit, value in enumerate(code_bits(code, TRIM_BITS)):
                lines.append(f"alter {source_name('trim', phase, slicer, bit)} = {value * self.vdd:.6g}")
            base = self.vdd - 2 * COMMON_MODE_DROP
            lines += [f"alter {source_name('sp', phase, slicer)} = {base + volts:.9f}",
                      f"alter {source_name('sn', phase, slicer)} = {base - volts:.9f}"]
        lines.append(f"tran 1p {STOP * 1e12:.0f}p")
        lines.append("let offset_end = time[length(time)-1]")
        lines.append("print offset_end")
        for phase, slicer in sorted(settings):
            lines.append(f"let q_{phase}_{slicer} = v(xph{phase}.t{slicer})[length(time)-1]")
            lines.append(f"print q_{phase}_{slicer}")
        lines.append("destroy all")
        output = self.command(lines)
        self.runs += 1
        try:
            return read_decisions(output, settings, self.vdd)
        except BenchError as error:
            raise BenchError(f"{error}; see {self.log.name}") from None

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


def read_decisions(output, places, vdd):
    """Decisions {(phase, slicer): 0 or 1} from what one decision run printed."""
    values = {}
    for name, text in re.findall(r"(?m)^(offset_end|q_\d+_\d+)\s*=\s*(\S+)", output):
        if name in values:
            raise BenchError(f"{name} is printed twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise BenchError(f"{name} is printed as {text!r}") from None
    if "offset_end" not in values:
        raise BenchError("the transient printed no end time")
    if values["offset_end"] < STOP * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {values['offset_end']:.4g} s")
    decisions = {}
    for phase, slicer in places:
        name = f"q_{phase}_{slicer}"
        if name not in values:
            raise BenchError(f"no decision was printed for slicer {slicer} of phase {phase}")
        if not -0.2 * vdd < values[name] < 1.2 * vdd:
            raise BenchError(f"{name} is {values[name]:.4g} V, outside the supply")
        decisions[(phase, slicer)] = 1 if values[name] > vdd / 2 else 0
    return decisions


# run folder and corner

def corner_setup(args):
    """Folder, header, netlist and corner parameters, from signoff or written here for a run by hand."""
    if args.corner:
        import corner_header
        folder = pathlib.Path(args.dir or ROOT / "build" / "offset" / args.corner).resolve()
        corner_header.main_for(args.corner, folder)
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
        corner = corner_header.corners()[args.corner]
        params = {"vdd": corner["vdd"], **corner["params"]}
        return folder, folder / "header.spice", netlist, params
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "vdd": "SIGNOFF_VDD",
             "vt_sigma": "SIGNOFF_VT_SIGMA", "offset_samples": "SIGNOFF_OFFSET_SAMPLES"}
    missing = [variable for variable in names.values() if variable not in os.environ]
    if missing:
        raise BenchError(f"{missing[0]} is not set; give --corner to run by hand")
    params = {"vdd": float(os.environ["SIGNOFF_VDD"]), "vt_sigma": float(os.environ["SIGNOFF_VT_SIGMA"]),
              "offset_samples": float(os.environ["SIGNOFF_OFFSET_SAMPLES"])}
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve(), pathlib.Path(os.environ["SIGNOFF_HEADER"]),
            pathlib.Path(os.environ["SIGNOFF_NETLIST"]), params)


def open_session(folder, header, netlist, fronts, vdd, name):
    text = deck(f"* offset testbench {name}", header, netlist, fronts)
    (folder / f"{name}.sp").write_text(text)
    try:
        devices = mismatch.transistors(mismatch.read_deck(folder / f"{name}.sp"))
    except mismatch.MismatchError as error:
        raise BenchError(f"mismatch: {error}") from None
    return Session(folder, f"{name}.sp", vdd, f"{name}.log"), devices


def offset_seeds(folder, header, netlist, vdd, vt_sigma, seeds):
    """Trim search, residual and raw offset of the bench's slicer at each seed."""
    session, devices = open_session(folder, header, netlist, {PHASE: [SLICER]}, vdd, "offset")
    results = []
    try:
        for seed in seeds:
            session.set_mismatch({name: mismatch.draw(seed, key, fins, vt_sigma) for name, key, fins in devices})
            result = seed_result(lambda code, volts: session.decide({(PHASE, SLICER): (code, volts)})[(PHASE, SLICER)])
            result["seed"] = seed
            print(f"note: seed {seed} trims at code {result['code']}, raw {result['raw'] * 1e3:.2f} mV, "
                  f"residual {result['residual'] * 1e3:.3f} mV")
            results.append(result)
    finally:
        session.close()
    if session.warnings:
        print(f"note: ngspice gave {session.warnings} warnings on the way to its operating points; see {session.log.name}")
    return results, session.runs, len(devices)


def lane_offsets(folder, header, netlist, vdd, vt_sigma, seed, name="lane_offsets"):
    """Raw offsets in volts of the lane's twelve slicers {(phase, slicer): volts} at the lane's seed.

    One deck holds the four phases' slicers with their DACs and decoders under the lane's names, each
    slicer on its own input pair, at zero threshold and trim codes. The twelve trip points are found
    side by side, one operating point and clock edge per round.
    """
    fronts = {phase: [0, 1, 2] for phase in range(4)}
    session, devices = open_session(folder, header, netlist, fronts, vdd, name)
    try:
        session.set_mismatch({name: mismatch.draw(seed, key, fins, vt_sigma) for name, key, fins in devices})
        searches = {(phase, slicer): trip_search(-0.1, 0.1, RESIDUAL_RESOLUTION)
                    for phase in range(4) for slicer in range(3)}
        offsets, _ = lockstep(searches, lambda settings: session.decide(
            {place: (RESET_CODE, volts) for place, volts in settings.items()}))
    finally:
        session.close()
    return offsets


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="corner of a run by hand")
    parser.add_argument("--dir", type=pathlib.Path, help="run folder of a run by hand")
    parser.add_argument("--samples", type=int, help="seeds of a run by hand, in place of offset_samples")
    parser.add_argument("--lane-seed", type=int, help="print the raw offsets of the lane's twelve slicers at this seed")
    args = parser.parse_args()
    folder, header, netlist, params = corner_setup(args)
    started = cpu_seconds()

    if args.lane_seed is not None:
        found = lane_offsets(folder, header, netlist, params["vdd"], params["vt_sigma"], args.lane_seed)
        for (phase, slicer), volts in sorted(found.items()):
            print(f"lane_raw_{phase}_{slicer}_mv = {volts * 1e3:.3f}")
        print(f"cpu_s = {cpu_seconds() - started:.1f}")
        return

    count = args.samples if args.samples is not None and args.corner else params["offset_samples"]
    if count != int(count) or count < 2:
        raise BenchError(f"offset_samples is {count}, not a count of two or more")
    results, runs, devices = offset_seeds(folder, header, netlist, params["vdd"], params["vt_sigma"],
                                          range(1, int(count) + 1))
    figures = summary(results)
    print(f"note: {len(results)} seeds, {runs} operating points with one clock edge each, {devices} transistors")
    print(f"residual_mv = {figures['residual'] * 1e3:.3f}")
    print(f"raw_sigma_mv = {figures['raw_sigma'] * 1e3:.3f}")
    print(f"raw_max_mv = {figures['raw_max'] * 1e3:.3f}")
    print(f"trim_lsb_mv = {figures['trim_lsb'] * 1e3:.4f}")
    print(f"largest_code = {figures['largest_code']}")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"offset_bench: {error}")
