#!/usr/bin/env python3
"""Run the delay deck at one corner in slices of the code sweep, then print its figures.

Each slice is a copy of delay.sp with its own start code, warm-up and run folder,
so two slices can run side by side. A slice whose log does not reach the end of
the transient fails the whole run.
"""
import argparse
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
PARAMS = re.compile(r"^\.param warmup=\S+ window=\S+ start=\S+ codes=\S+$", re.M)


def write_slice(folder, corner, start, codes, window):
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "tools" / "corner_header.py"), corner, str(folder)], check=True)
    deck = (HERE / "delay.sp").read_text()
    if len(PARAMS.findall(deck)) != 1:
        raise SystemExit("run_delay: delay.sp has no single sweep .param line")
    deck = PARAMS.sub(f".param warmup=3n window={window} start={start} codes={codes}", deck)
    deck = deck.replace(".include ../../circuits/", f".include {ROOT}/circuits/")
    (folder / "delay.sp").write_text(deck)


def run_slice(folder):
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    if status != 0 or "rfactor = " not in text or re.search(r"^Error|aborted|timestep too small", text, re.M):
        return f"{folder}: ngspice did not finish the transient (status {status})"
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("corner")
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--slices", type=int, default=4, choices=[1, 2, 4, 8])
    parser.add_argument("--window", default="560p")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    size = 128 // args.slices
    folders = [args.folder / f"codes{start}" for start in range(0, 128, size)]
    for folder, start in zip(folders, range(0, 128, size)):
        write_slice(folder, args.corner, start, size, args.window)
    with ThreadPoolExecutor(args.jobs) as pool:
        failures = [message for message in pool.map(run_slice, folders) if message]
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1
    return subprocess.run([sys.executable, str(HERE / "delay_figures.py"), "--table", str(args.folder / "delay_table.txt")]
                          + [str(folder) for folder in folders]).returncode


if __name__ == "__main__":
    sys.exit(main())
