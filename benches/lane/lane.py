#!/usr/bin/env python3
"""The lane bench: characterise, choose codes, then carry PRBS7 through the whole lane on transistors.

Under signoff it runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. By hand:
python3 benches/lane/lane.py --corner tt --dir build/lane/tt
"""
import argparse
import json
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import hierarchy  # noqa: E402
from characterise import (BACKGROUND, NEIGHBOURS, characterise, delay_per_code, launch_delay, model_parameters,  # noqa: E402
                          neighbour_shifts, pulse_pattern, read)
from decks import (ASSEMBLIES, BIT_RATE, COMPARED_WORDS, IDLE_WORDS, PRBS_PHASE_START, RX_TOKEN_LAG, SENT_WORDS, SLOT, UI,  # noqa: E402
                   WARMUP_WORDS, WORD, Lane, default_codes, levels_of, symbols_of, words_from_symbols, words_from_tool)
from spice import COST, ROOT, BenchError, cpu_seconds, figures, rising, simulate, tool  # noqa: E402
from training import choose_taps, train_on_model  # noqa: E402

sys.path.insert(0, str(ROOT / "benches" / "offset"))
import offset_bench  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
import corner_header  # noqa: E402


# run folder and corner

# the corner parameters that the bench reads, from signoff's environment or the limits file
CORNER_PARAMETERS = ["rfactor", "cfactor", "cwire", "vt_sigma", "lane_seed"]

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
    for name in CORNER_PARAMETERS:
        params[name] = float(setting(name))
    return folder, pathlib.Path(setting("header")), pathlib.Path(setting("netlist")), params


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
    lane = Lane(params, standins, PRBS_PHASE_START)
    print(f"note: lane bench at {params['corner']}, stand-ins: {', '.join(standins) or 'none'}")
    gray = words_from_tool(SENT_WORDS)
    if not args.report_only:
        codes, model = train(lane, folder, header, netlist, levels_of(gray))
        run_prbs(lane, folder, header, netlist, gray, codes)
    else:
        model = json.loads((folder / "model.json").read_text())
    (folder / "model.json").write_text(json.dumps(model, indent=1))
    report(lane, folder, gray, model)
    if not args.report_only:
        print(f"cpu_s = {COST['cpu_s']:.0f}")
        print(f"transistor_iterations = {COST['transistor_iterations']:.4g}")


def mismatch_sample(lane):
    """The lane's mismatch sample (seed, vt_sigma); the stand-ins carry none."""
    if lane.standins:
        return None
    return int(lane.params["lane_seed"]), float(lane.params["vt_sigma"])


def slicer_offsets(lane, folder, header, netlist):
    """Offsets of the twelve slicers of each of the model's eight lanes, in volts.

    Lane 0 carries the lane deck's own sample, found on a deck of the four phases' slicers with their DACs.
    Lanes 1 to 7 carry the same twelve offsets rotated by the lane's index, so every lane trains on
    transistor offsets without seven more decks."""
    if lane.standins:
        own = [0.0] * 12
    else:
        seed, vt_sigma = mismatch_sample(lane)
        started = cpu_seconds()
        try:
            found = offset_bench.lane_offsets(folder, header, netlist, lane.vdd, vt_sigma, seed)
        except offset_bench.BenchError as error:
            raise BenchError(f"slicer offsets: {error}") from None
        seconds = cpu_seconds() - started
        COST["cpu_s"] += seconds
        print(f"note: lane_offsets took {seconds:.0f} CPU seconds")
        own = [found[(phase, slicer)] for phase in range(4) for slicer in range(3)]
    return [own[index:] + own[:index] for index in range(8)]


def train(lane, folder, header, netlist, own):
    sample = mismatch_sample(lane)

    # isolated +1 pulses on -1, one on each driver, then one on each neighbour with the victim quiet; taps
    # off, delay code 0; the stand-ins have no analog path of their own
    pattern, neighbours, length = pulse_pattern()
    probes = ["v(inp)", "v(inn)", *(f"v(sclk{index})" for index in range(4)), "v(clkp_far)", "v(clkn_far)"]
    if not lane.standins:
        probes += [name for name in hierarchy.divider_state.probes() if name not in probes]
        probes += ["v(outp)", "v(outn)", *(f"v({name}{side})" for name in NEIGHBOURS for side in "pn")]
    title = f"lane characterisation at {lane.params['corner']}"
    if lane.standins:
        timing = lane
        initial = words_from_symbols([BACKGROUND] * 32)[0]
        stop = timing.first_symbol + (length + 1) * UI
        text = lane.deck(title, folder, header, netlist, pattern, initial, default_codes(), stop, probes, "wave_char.txt",
                         quiet_neighbours=True)
    else:
        timing = Lane(lane.params, [])
        timing.first_symbol = timing.phase_start + 2 * SLOT
        stop = timing.first_symbol + (length + 1) * UI
        text = timing.pulse_deck(title, folder, header, netlist, pattern, BACKGROUND, stop, probes, "wave_char.txt", neighbours)
    simulate(folder, "lane_char", text, sample)
    if not lane.standins:
        # the lags and t0 belong to the state that the PRBS run holds, so the pulse deck's state is checked too
        print(f"char_divider_state = {divider_state_of(timing, folder / 'wave_char.txt', timing.first_symbol + 16 * UI, 'pulse deck')}")
    found = characterise(timing, folder / "wave_char.txt")
    # the neighbours' sources carry no driver, so they start as much later as the lane's own driver takes
    found["neighbour_delay_s"] = 0.0 if lane.standins else launch_delay(timing, folder / "wave_char.txt")
    lane.neighbour_delay = found["neighbour_delay_s"]
    delays, trims = delay_per_code(lane, folder, header, netlist, found, sample)
    codes = choose_taps(found)
    offsets = slicer_offsets(lane, folder, header, netlist)
    (folder / "characterisation.json").write_text(json.dumps({**found, "delays": delays, "trims": trims, "offsets": offsets}, indent=1))

    for driver, cursors in enumerate(found["cursors"]):
        for name in ("h0", "h1", "h2", "hm1"):
            print(f"pulse{driver}_{name}_mv = {cursors[name] * 1e3:.2f}")
        print(f"pulse{driver}_peak_ps = {cursors['peak_s'] * 1e12:.2f}")
    print(f"pulse_h0_mv = {found['h0'] * 1e3:.2f}")
    print(f"pulse_h1_mv = {found['h1'] * 1e3:.2f}")
    print(f"pulse_h2_mv = {found['h2'] * 1e3:.2f}")
    print(f"pulse_hm1_mv = {found['hm1'] * 1e3:.2f}")
    for name, response in zip(("lower", "upper"), found["crosstalk"]):
        print(f"crosstalk_{name}_max_mv = {max(response) * 1e3:.3f}")
        print(f"crosstalk_{name}_min_mv = {min(response) * 1e3:.3f}")
    print(f"neighbour_delay_ps = {found['neighbour_delay_s'] * 1e12:.2f}")
    print(f"sclk0_after_driver0_ps = {found['t0_period'] * 1e12:.2f}")
    print(f"t0_ps = {found['t0'] * 1e12:.2f}")
    for phase in range(4):
        print(f"sclk{phase}_lag_ps = {found['lags'][phase] * 1e12:.2f}")
    print(f"clock_pad_swing_mv = {found['clock_swing'] * 1e3:.1f}")
    print(f"delay_mean_step_ps = {(delays[127] - delays[0]) / 127 * 1e12:.3f}")
    print(f"phase_trim_range_ps = {(trims[31] - trims[0]) * 1e12:.2f}")
    print(f"offset_largest_mv = {max(abs(value) for value in offsets[0]) * 1e3:.2f}")
    print(f"post1_code = {codes['post1']}")
    print(f"post2_code = {codes['post2']}")

    # the logic trains lane 0 on the model, with this corner's parameters; the decks run in divider state 0
    print("note: no lags of divider state 1 yet, so the model takes state 0's lags for both states")
    shifts = neighbour_shifts(lane, own)
    for name, shift in zip(("lower", "upper"), shifts):
        print(f"neighbour_{name}_lead_symbols = {shift}")
    parameters = model_parameters(found, delays, trims, offsets, codes, lane.params, lane.params["corner"], shifts)
    codes, model = train_on_model(folder, parameters, codes)
    print(f"delay_code = {codes['delay']}")
    for phase in range(4):
        print(f"ptrim{phase}_code = {codes['ptrim'][phase]}")
    print(f"threshold_high_mv = {max(codes['threshold_volts'][phase][2] for phase in range(4)) * 1e3:.2f}")
    print(f"threshold_low_mv = {min(codes['threshold_volts'][phase][0] for phase in range(4)) * 1e3:.2f}")
    print(f"train_words = {model['model.train_words']:.0f}")
    print(f"model_eye_height_mv = {model['model.eye_height_mv']:.2f}")
    print(f"model_eye_width_ui = {model['model.eye_width_ui']:.3f}")
    (folder / "codes.json").write_text(json.dumps(codes, indent=1))
    return codes, model


def run_prbs(lane, folder, header, netlist, gray, codes):
    symbols = [0] * (32 * IDLE_WORDS) + symbols_of(words_from_tool(SENT_WORDS, binary=True))
    # the receiver's ring takes its first step about 0.5 ns after the phases start, at ss_hot about 0.1 ns
    # later, and from its held token it reads the last compared word's high half in slot 0 of its sixth
    # turn; from slot 5 that strobe ended about 0.2 ns before this stop at tt and 0.1 ns at ss_hot
    stop = lane.first_symbol + (IDLE_WORDS + WARMUP_WORDS + COMPARED_WORDS - 1) * WORD + (6 + RX_TOKEN_LAG) * SLOT
    probes = ["v(inp)", "v(inn)", *(f"v(sclk{index})" for index in range(4)), *(f"v(rw{bit})" for bit in range(64)),
              *(f"v(slot{slot})" for slot in range(8)), "i(vsupa)", "i(vsupb)", "v(vsrca)", "v(vsrcb)", "v(vdda)", "v(vddb)",
              *(f"v({node})" for pair in THRESHOLD_NODES for node in pair if "rx_data" not in lane.standins)]
    if "rx_clock" not in lane.standins:
        probes += hierarchy.divider_state.probes()
    text = lane.deck(f"lane at {lane.params['corner']}", folder, header, netlist, symbols, 0, codes, stop, probes, "wave.txt")
    _, seconds, work = simulate(folder, "lane", text, mismatch_sample(lane))
    print(f"prbs_cpu_s = {seconds:.0f}")
    if work is None:
        raise BenchError("the PRBS run printed no count of Newton iterations or of transistors")
    print(f"prbs_transistor_iterations = {work:.4g}")
    if "rx_clock" not in lane.standins:
        print(f"divider_state = {divider_state_of(lane, folder / 'wave.txt', lane.first_symbol, 'PRBS run')}")


def divider_state_of(lane, path, settled, run):
    """The RX divider's state after settled, which must be the state the deck held."""
    try:
        table = read(path, [name[2:-1] for name in hierarchy.divider_state.probes()])
        return hierarchy.divider_state.check(table, lane.divider_state, lane.vdd, settled=settled)
    except hierarchy.divider_state.DividerStateError as error:
        raise BenchError(f"{run}: {error}") from None


# the threshold pair of every slicer, as the lane deck names it
THRESHOLD_NODES = [(f"xrxdata.xph{phase}.auxp{slicer}", f"xrxdata.xph{phase}.auxn{slicer}") for phase in range(4) for slicer in range(3)]


def threshold_drift(table, start, end, pairs=THRESHOLD_NODES):
    """Largest change of any slicer's threshold voltage (auxp - auxn) over the compared window, and the largest
    distance of any threshold from its value at the operating point, in volts.

    A static code network that is still settling moves the thresholds while the words are compared."""
    import numpy
    time = numpy.asarray(table["time"])
    if start < time[0] or end > time[-1] or end <= start:
        raise BenchError(f"the window {start * 1e9:.3f} to {end * 1e9:.3f} ns is not inside the run")
    drift, distance = 0.0, 0.0
    inside = (time >= start) & (time <= end)
    for plus, minus in pairs:
        missing = [name for name in (plus, minus) if name not in table]
        if missing:
            raise BenchError(f"the wave table has no column {missing[0]}")
        threshold = numpy.asarray(table[plus]) - numpy.asarray(table[minus])
        window = threshold[inside]
        drift = max(drift, float(numpy.max(window) - numpy.min(window)))
        distance = max(distance, float(numpy.max(numpy.abs(window - threshold[0]))))
    return drift, distance


# every phase's slicers decide for this long before the first compared symbol, so that no compared symbol
# is a slicer's first decision
SETTLE_PERIODS = 2
# the supply ring's period, about 1.9 GHz
RING_PERIOD = 0.53e-9


def first_edges(table, vdd):
    """First rising edge of each slicer clock in the run."""
    import numpy
    time = numpy.asarray(table["time"])
    edges = []
    for phase in range(4):
        name = f"sclk{phase}"
        if name not in table:
            raise BenchError(f"the wave table has no column {name}")
        found = rising(time, numpy.asarray(table[name]), vdd / 2)
        if not len(found):
            raise BenchError(f"sclk{phase} never rises in the PRBS run")
        edges.append(float(found[0]))
    return edges


def first_sample(table, vdd, start, end):
    """The first slicer clock edge inside the compared window, which samples the first compared symbol."""
    import numpy
    time = numpy.asarray(table["time"])
    inside = []
    for phase in range(4):
        found = rising(time, numpy.asarray(table[f"sclk{phase}"]), vdd / 2)
        inside += [edge for edge in found if start <= edge <= end]
    if not inside:
        raise BenchError(f"no slicer clock rises between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return float(min(inside))


def settled_margin(sampled, edges, periods=SETTLE_PERIODS):
    """How long after the last phase's slicers have run the given slicer periods the first compared symbol is
    sampled. A compared symbol sampled earlier stops the bench."""
    margins = [sampled - (edge + periods * SLOT) for edge in edges]
    worst = min(range(4), key=lambda phase: margins[phase])
    if margins[worst] < 0:
        raise BenchError(f"the first compared symbol is sampled at {sampled * 1e9:.3f} ns, {-margins[worst] * 1e12:.0f} ps before "
                         f"phase {worst}'s slicers have run {periods} periods from their first edge at {edges[worst] * 1e9:.3f} ns")
    return margins[worst]


def ring_at(table, start, columns=("vdda", "vddb"), period=RING_PERIOD):
    """Largest peak-to-peak supply voltage over one ring period from start."""
    import numpy
    time = numpy.asarray(table["time"])
    if start < time[0] or start + period > time[-1]:
        raise BenchError(f"one ring period from {start * 1e9:.3f} ns is not inside the run")
    grid = numpy.linspace(start, start + period, 1061)
    worst = 0.0
    for name in columns:
        if name not in table:
            raise BenchError(f"the wave table has no column {name}")
        piece = numpy.interp(grid, time, numpy.asarray(table[name]))
        worst = max(worst, float(piece.max() - piece.min()))
    return worst


def preload_error(table, power, vdd, die):
    """The die's running current over the compared symbols less the current that its supply carried at the
    operating point, bench load included. The step between them rings the supply."""
    name = f"i(vsup{die})"
    if name not in table:
        raise BenchError(f"the wave table has no column {name}")
    return power / vdd + table[name][0]


LEVEL_NAMES = ("m3", "m1", "p1", "p3")


def phase_figures(eye, model):
    """Each phase's own eye and level means at its trained instant, on transistors and in the model."""
    for phase in range(4):
        for source, prefix, key in ((eye, "", "phase{phase}_{what}"), (model, "model_", "model.phase{phase}_{what}")):
            names = [key.format(phase=phase, what="eye_height_mv")] + [key.format(phase=phase, what=f"mean_{level}_mv") for level in LEVEL_NAMES]
            missing = [name for name in names if name not in source]
            if missing:
                raise BenchError(f"no figure {missing[0]} from {'the model' if prefix else 'eye_measure'}")
            print(f"{prefix}phase{phase}_eye_height_mv = {source[names[0]]:.2f}")
            for level, name in zip(LEVEL_NAMES, names[1:]):
                print(f"{prefix}phase{phase}_level_{level}_mv = {source[name]:.2f}")
    for source, prefix, key in ((eye, "", "phase_eye_"), (model, "model_", "model.phase_eye_")):
        for what in ("height_min_mv", "worst"):
            if key + what not in source:
                raise BenchError(f"no figure {key + what}")
        print(f"{prefix}phase_eye_height_min_mv = {source[key + 'height_min_mv']:.2f}")
        print(f"{prefix}phase_eye_worst = {source[key + 'worst']:.0f}")


def model_error(model_height, transistor_height):
    """Difference of the model's eye height from the transistors', in percent of the transistors'."""
    if not transistor_height > 0:
        raise BenchError(f"the transistors' eye height is {transistor_height * 1e3:.2f} mV, so the model cannot be compared")
    return 100 * abs(model_height - transistor_height) / transistor_height


def compared_window(lane, compared):
    """Launch times of the first compared symbol and of the one after the last. Received symbol m holds sent
    symbol m - delay, and the comparison starts at the first received symbol after the warm-up words."""
    delay = round(compared["latency_words"]) * 32 + round(compared["rotation"])
    first = max(WARMUP_WORDS * 32 - delay, 0)
    if not compared["symbols"] > 0 or not 0 <= compared["rotation"] < 32:
        raise BenchError(f"the comparison gave {compared['symbols']} symbols at rotation {compared['rotation']}")
    start = lane.symbol_time(IDLE_WORDS * 32 + first)
    return start, start + compared["symbols"] * UI


def report(lane, folder, gray, model):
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

    # eye, energy and ripple over the sent symbols that the compared words hold
    (folder / "levels.txt").write_text("".join(f"{level}\n" for level in levels_of(gray)))

    def eye_over(start, end, *scan):
        return figures(tool("eye_measure", "--wave", folder / "wave.txt", "--plus", "v(inp)", "--minus", "v(inn)",
                            "--clocks", "v(sclk0),v(sclk1),v(sclk2),v(sclk3)", "--vth", lane.vdd / 2,
                            "--levels", folder / "levels.txt", "--from", start, "--to", end, *scan))

    start, end = compared_window(lane, compared)
    first = round((start - lane.symbol_time(IDLE_WORDS * 32)) / UI)
    # the slicer clocks sample each symbol a few UI after its launch, so the window moves by that flight
    # time, which the eye's own alignment gives, less half a UI to keep the edges off the window's ends
    flight = (first - eye_over(start, end)["offset_symbols"]) * UI - UI / 2
    start, end = start + flight, end + flight
    # with the phases' own lags and trims a window edge can fall within a few ps of a sample, and in the
    # first nanosecond the slicer clocks' edges still wander, so the first sample may still be a neighbouring
    # symbol; the window then moves by a quarter of a UI at a time, up to a UI and a half either way
    for shift in sorted((step * UI / 4 for step in range(-6, 7)), key=abs):
        if round(eye_over(start + shift, end + shift)["offset_symbols"]) == first:
            start, end = start + shift, end + shift
            break
    if start < lane.preload_end:
        raise BenchError(f"the compared symbols start at {start * 1e9:.3f} ns, before the supplies' bench load is off "
                         f"at {lane.preload_end * 1e9:.3f} ns")
    (folder / "eye_window.json").write_text(json.dumps({"start_s": start, "end_s": end}) + "\n")
    eye = eye_over(start, end, "--scan", folder / "eye_scan.csv")
    if round(eye["offset_symbols"]) != first:
        raise BenchError(f"the eye's first sample is sent symbol {eye['offset_symbols']:.0f}, not the first compared one, {first}")
    scan = figures(tool("eye_scan_compare", "--transistors", folder / "eye_scan.csv", "--model", folder / "model_scan.csv"))
    table = read(folder / "wave.txt")
    edges = first_edges(table, lane.vdd)
    sampled = first_sample(table, lane.vdd, start, end)
    energy = figures(tool("supply_energy", "--wave", folder / "wave.txt", "--supplies", "i(vsupa):v(vsrca),i(vsupb):v(vsrcb)",
                          "--from", start, "--to", end, "--bit-rate", BIT_RATE, "--ripple", "v(vdda),v(vddb)"))
    print(f"rotation_symbols = {compared['rotation']:.0f}")
    print(f"latency_words = {compared['latency_words']:.0f}")
    print(f"level_m3_mv = {eye['mean_m3_mv']:.2f}")
    print(f"level_m1_mv = {eye['mean_m1_mv']:.2f}")
    print(f"level_p1_mv = {eye['mean_p1_mv']:.2f}")
    print(f"level_p3_mv = {eye['mean_p3_mv']:.2f}")
    print(f"power_mw = {energy['power_mw']:.3f}")
    for die, number in (("a", 1), ("b", 2)):
        print(f"preload_error_{die}_ma = {preload_error(table, energy[f'power_{number}_mw'] * 1e-3, lane.vdd, die) * 1e3:.2f}")
    print(f"ripple_mv = {energy['ripple_mv']:.2f}")
    if "rx_data" not in lane.standins:
        drift, distance = threshold_drift(table, start, end)
        print(f"threshold_drift_mv = {drift * 1e3:.2f}")
        print(f"dac_settle_mv = {distance * 1e3:.2f}")
    print(f"first_compared_sample_ns = {sampled * 1e9:.3f}")
    for phase, edge in enumerate(edges):
        print(f"phase{phase}_first_edge_ns = {edge * 1e9:.3f}")
    print(f"settled_margin_ps = {settled_margin(sampled, edges) * 1e12:.1f}")
    print(f"ripple_first_period_mv = {ring_at(table, sampled) * 1e3:.2f}")
    phase_figures(eye, model)
    print(f"errors = {compared['errors']:.0f}")
    print(f"symbols = {compared['symbols']:.0f}")
    print(f"eye_height_mv = {eye['eye_height_mv']:.2f}")
    print(f"model_error_pct = {model_error(model['model.eye_height_mv'] * 1e-3, eye['eye_height_mv'] * 1e-3):.1f}")
    print(f"eye_scan_difference_mv = {scan['eye_scan_difference_mv']:.2f}")
    print(f"eye_scan_worst_offset_ps = {scan['eye_scan_worst_offset_ps']:.0f}")
    print(f"model_scan_error_pct = {scan['model_scan_error_pct']:.1f}")
    print(f"eye_width_ui = {eye['eye_width_ui']:.3f}")
    print(f"energy_pj = {energy['energy_pj']:.4f}")
    (folder / "figures.json").write_text(json.dumps({**compared, **eye, **energy, **scan}, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, hierarchy.HierarchyError) as error:
        print(f"lane bench: {error}", file=sys.stderr)
        sys.exit(1)
