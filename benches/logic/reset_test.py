#!/usr/bin/env python3
"""Icarus reset test of both dies: counts the output bits that are X or Z in reset and after its release."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
REPORT = re.compile(r"^reset_report unknown_outputs (\d+) checked (\d+)$")
UNKNOWN = re.compile(r"^unknown (in_reset|after_release) (\S+)\[(\d+)\] ([xz])$")
TIME_LIMIT = 300


class ReportError(Exception):
    pass


def parse_report(text):
    """The unknown bits as (when, output, bit, value); the log must hold exactly one report that agrees with them."""
    unknown = []
    reports = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("unknown"):
            match = UNKNOWN.match(line)
            if not match:
                raise ReportError(f"line {number} is not an unknown-bit line: {line!r}")
            unknown.append((match[1], match[2], int(match[3]), match[4]))
        elif line.startswith("reset_report"):
            match = REPORT.match(line)
            if not match:
                raise ReportError(f"line {number} is not a reset report: {line!r}")
            reports.append((int(match[1]), int(match[2])))
    if not reports:
        raise ReportError("the log holds no reset report")
    if len(reports) > 1:
        raise ReportError(f"the log holds {len(reports)} reset reports")
    count, checked = reports[0]
    if checked == 0:
        raise ReportError("the reset report checked no output bit")
    if count != len(unknown):
        raise ReportError(f"the report counts {count} unknown bits but the log lists {len(unknown)}")
    return unknown


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ReportError("rtl/ holds no SystemVerilog source")
    compile_command = ["iverilog", "-g2012", "-o", str(folder / "reset.vvp"), "-s", "reset_tb",
                       str(HERE / "reset_tb.sv"), *sources]
    steps = [("iverilog", compile_command, folder / "compile.log"),
             ("vvp", ["vvp", "-n", str(folder / "reset.vvp")], folder / "reset.log")]
    for name, command, log in steps:
        try:
            with open(log, "w") as output:
                status = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                        timeout=TIME_LIMIT).returncode
        except FileNotFoundError:
            raise ReportError(f"{name} is not on PATH")
        except subprocess.TimeoutExpired:
            raise ReportError(f"{name} ran longer than {TIME_LIMIT} s")
        if status != 0:
            raise ReportError(f"{name} failed with status {status}, see {log}")
    return parse_report((folder / "reset.log").read_text())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_reset")))
    parser.add_argument("--bare", action="store_true",
                        help="print the figure without its bench's name, as a command of the logic bench must")
    args = parser.parse_args()
    try:
        unknown = run(args.dir.resolve())
    except ReportError as error:
        print(f"reset_test: {error}", file=sys.stderr)
        return 1
    for when, output, bit, value in unknown:
        print(f"unknown {when} {output}[{bit}] = {value}")
    print(f"{'' if args.bare else 'logic.'}unknown_outputs = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
