#!/usr/bin/env python3
"""Plots a training trace of the model.

python3 benches/lane/plot_training.py build/lane/tt/training.csv tt doc/training_tt.png --run "make lane at commit 2bf6bb3"
"""
import argparse
import csv
import io
import pathlib

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

# the sequencer's state codes
STATES = {0: "reset", 1: "wake", 2: "trim", 3: "thresholds", 4: "deskew msb", 5: "centre", 6: "deskew all",
          7: "framing", 8: "active", 9: "sleep", 10: "idle", 11: "phase trims", 15: "failed"}


def read_trace(path):
    rows = []
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["word", "state", "code", "value", "errors"]:
            raise SystemExit(f"{path}: columns {reader.fieldnames} are not those of a training trace")
        for number, row in enumerate(reader, start=2):
            try:
                rows.append((int(row["word"]), int(row["state"]), row["code"], int(row["value"]), int(row["errors"])))
            except (TypeError, ValueError):
                raise SystemExit(f"{path} line {number} is not a trace row") from None
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return rows


def shown(path):
    root = pathlib.Path(__file__).resolve().parents[2]
    path = path.resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("trace", type=pathlib.Path, help="training.csv of the lane bench's run folder")
    parser.add_argument("corner")
    parser.add_argument("target", type=pathlib.Path, help="PNG to write")
    parser.add_argument("--run", required=True, help="the run that made the trace, for the caption")
    args = parser.parse_args()
    rows = read_trace(args.trace)
    corner, target = args.corner, args.target
    words = [row[0] for row in rows]

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 4.4), dpi=80, sharex=True)
    top.step(words, [row[1] for row in rows], where="post", color="tab:blue", linewidth=0.8)
    used = sorted({row[1] for row in rows})
    top.set_yticks(used, [STATES.get(state, str(state)) for state in used], fontsize=7)
    top.set_ylabel("sequencer state")
    top.grid(True, linewidth=0.3)

    # the swept code's value, in red where lane 0's last word held errors
    for code in sorted({row[2] for row in rows}):
        points = [(row[0], row[3] - 128 if row[2].startswith("thr") and row[3] > 63 else row[3], row[4]) for row in rows if row[2] == code]
        bottom.scatter([p[0] for p in points], [p[1] for p in points], s=1.5,
                       c=["tab:red" if p[2] else "tab:green" for p in points], linewidths=0)
    bottom.set_xlabel("ref_clk_b cycle (word clock)")
    bottom.set_ylabel("code being set")
    bottom.grid(True, linewidth=0.3)
    top.set_title(f"training of lane 0 on the model at {corner} (model, not transistors)", fontsize=10)
    figure.text(0.01, 0.01, f"benches/lane/plot_training.py, {shown(args.trace)} ({args.run}), model",
                fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    from PIL import Image
    Image.open(buffer).convert("RGB").quantize(colors=64).save(target, optimize=True)


if __name__ == "__main__":
    main()
