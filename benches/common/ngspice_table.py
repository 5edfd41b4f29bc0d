"""Reader of the tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""
import math
import pathlib


class TableError(Exception):
    pass


def read_table(path, names=None, min_rows=2):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path.name} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path.name} is empty")

    header = [strip_probe(name) for name in lines[0].split()]
    if not header or header[0] != "time":
        raise TableError(f"{path.name} does not start with a time column")
    wanted = header if names is None else ["time"] + [strip_probe(name) for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise TableError(f"{path.name} has no column {', '.join(missing)}")

    columns = {name: [] for name in wanted}
    places = {name: header.index(name) for name in wanted}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TableError(f"{path.name} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path.name} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path.name} line {number} holds a value that is not finite")
        for name, place in places.items():
            columns[name].append(values[place])

    time = columns["time"]
    if len(time) < min_rows:
        raise TableError(f"{path.name} holds {len(time)} rows, fewer than {min_rows}")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise TableError(f"{path.name}: time does not increase")
    return columns


def strip_probe(name):
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def as_arrays(table):
    import numpy
    return {name: numpy.asarray(values) for name, values in table.items()}
