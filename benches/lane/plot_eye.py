#!/usr/bin/env python3
"""Plots the eye at the slicer input from a lane run folder.

python3 benches/lane/plot_eye.py build/lane/tt tt doc/lane_eye_tt.png --run "make lane at commit 2bf6bb3"
"""
import argparse
import json
import pathlib
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decks  # noqa: E402
from characterise import read  # noqa: E402
from spice import rising  # noqa: E402

sys.path.insert(0, str(decks.ROOT / "benches" / "common"))
from ngspice_table import as_arrays  # noqa: E402


def shown(path):
    path = path.resolve()
    return str(path.relative_to(decks.ROOT)) if path.is_relative_to(decks.ROOT) else str(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=pathlib.Path, help="the lane bench's run folder at the corner")
    parser.add_argument("corner")
    parser.add_argument("target", type=pathlib.Path, help="PNG to write")
    parser.add_argument("--run", required=True, help="the run that made the folder, for the caption")
    args = parser.parse_args()
    folder, corner, target = args.folder, args.corner, args.target
    table = as_arrays(read(folder / "wave.txt"))
    codes = json.loads((folder / "codes.json").read_text())
    figures = json.loads((folder / "figures.json").read_text())
    time = table["time"]
    signal = table["inp"] - table["inn"]
    vdd = float(numpy.max(table["vsrcb"]))
    # the window of the compared symbols, as the lane bench's report placed it
    window = json.loads((folder / "eye_window.json").read_text())
    start, end = window["start_s"], window["end_s"]

    # two UI around every sampling instant of the compared window
    offsets = numpy.arange(-decks.UI, decks.UI, 0.5e-12)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=80)
    for index in range(4):
        instants = rising(time, table[f"sclk{index}"], vdd / 2)
        for instant in instants[(instants > start) & (instants < end)]:
            axes.plot(offsets * 1e12, numpy.interp(instant + offsets, time, signal) * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    for volts in codes["threshold_volts"][0]:
        axes.axhline(volts * 1e3, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time from the slicer clock edge (ps)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(f"slicer input at {corner}, schematic: smallest eye {figures['eye_height_mv']:.1f} mV, "
                   f"{figures['samples']:.0f} samples", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, f"benches/lane/plot_eye.py, lane run {shown(folder)} ({args.run}), schematic",
                fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # 64 colours keep the committed file small
    import io
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(target, optimize=True)


if __name__ == "__main__":
    main()
