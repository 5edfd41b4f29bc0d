#!/usr/bin/env python3
"""Writes a corner's header and .spiceinit for a deck run by hand, with the lines that signoff gives its benches."""
import argparse
import os
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"
CROSSED = ROOT / "tools" / "crossed_corners.toml"


def corners():
    table = {}
    for path in (LIMITS, CROSSED):
        with open(path, "rb") as handle:
            table.update({corner["name"]: corner for corner in tomllib.load(handle)["corner"]})
    return table


def header(corner, pdk_root):
    lines = [f".include {pdk_root}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(pdk_root):
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      f"osdi {pdk_root}/asap7/models/osdi/bsimcmg.osdi"]) + "\n"


def main_for(name, folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("corner_header: PDK_ROOT is not set")
    table = corners()
    if name not in table:
        sys.exit(f"corner_header: no corner {name} in {LIMITS.name} or {CROSSED.name}; corners are {', '.join(table)}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(table[name], pdk_root))
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("corner")
    parser.add_argument("folder", type=pathlib.Path)
    args = parser.parse_args()
    main_for(args.corner, args.folder)


if __name__ == "__main__":
    main()
