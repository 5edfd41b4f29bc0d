"""Run folder, header, netlist and corner values of a command bench, from signoff or written for a run by hand."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import corner_header  # noqa: E402


class SetupError(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise SetupError(f"SIGNOFF_{name.upper()} is not set; give --corner to run by hand")
    return value


def prepare(corner, folder, bench, cells):
    """(corner, folder, header, netlist, vdd). With a corner, the header, .spiceinit and the netlist of cells
    are written into folder (build/BENCH/CORNER by default); without one, signoff's are used."""
    if corner:
        folder = pathlib.Path(folder or ROOT / "build" / bench / corner).resolve()
        corner_header.main_for(corner, folder)
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in cells))
        vdd = corner_header.corners()[corner]["vdd"]
        return corner, folder, folder / "header.spice", netlist, float(vdd)
    return (setting("corner"), pathlib.Path(setting("dir")).resolve(), pathlib.Path(setting("header")).resolve(),
            pathlib.Path(setting("netlist")).resolve(), float(setting("vdd")))
