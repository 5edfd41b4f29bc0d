"""ngspice runs and the measurement tools, with the bench's CPU and transistor-iteration count."""
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
MEASURE = ROOT / "build" / "measure"
sys.path.insert(0, str(ROOT / "benches" / "common"))
import mismatch  # noqa: E402
import ngspice  # noqa: E402


class BenchError(Exception):
    pass


# CPU and transistor-iterations of every ngspice run of this bench
COST = {"cpu_s": 0.0, "transistor_iterations": 0}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def iterations(output):
    """Newton iterations of a run, operating point and transient together, as ngspice's rusage prints them."""
    found = re.findall(r"(?m)^Total iterations = (\d+)", output)
    return sum(int(count) for count in found) if found else None


def with_mismatch(deck, text, sample):
    """The deck with every transistor's delvtrand set and printed back before its analysis.

    sample is (seed, vt_sigma); each device draws from the seed and its key, so a slicer keeps its
    offset in every deck that instantiates its phase under the lane's name."""
    seed, vt_sigma = sample
    try:
        return mismatch.with_mismatch(deck, text, seed, vt_sigma)
    except mismatch.MismatchError as error:
        raise BenchError(f"mismatch of {deck.name}: {error}") from None


def simulate(folder, name, text, sample=None):
    """One ngspice run, with the lane's mismatch sample when sample is given; the bench's own time limit
    is signoff's, so none is set here.

    Returns the log text, the CPU seconds and the transistor-iterations of the run."""
    deck = folder / f"{name}.sp"
    values = None
    if sample is not None:
        text, values = with_mismatch(deck, text, sample)
    deck.write_text(text)
    started = cpu_seconds()
    # the model warnings on stderr would break the printed values' lines in one file
    try:
        output = ngspice.run(folder, deck.name, "lane_run_done", errors=f"{name}.err")
    except ngspice.NgspiceError as error:
        raise BenchError(f"ngspice run {error}") from None
    if values is not None:
        try:
            mismatch.check_printed(values, output)
        except mismatch.MismatchError as error:
            raise BenchError(f"ngspice run {name}: {error}") from None
    seconds = cpu_seconds() - started
    count = iterations(output)
    devices = re.search(r"(?m)^\* transistors (\d+)", text)
    work = None
    if count is not None and devices:
        work = count * int(devices[1])
        COST["transistor_iterations"] += work
        print(f"note: {name} took {seconds:.0f} CPU seconds, {devices[1]} transistors over {count} Newton iterations")
    else:
        print(f"note: {name} took {seconds:.0f} CPU seconds")
    COST["cpu_s"] += seconds
    return output, seconds, work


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
        match = re.fullmatch(r"\s*([\w.]+)\s*=\s*(\S+)\s*", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def rising(time, wave, level):
    import numpy
    above = wave > level
    edges = numpy.nonzero(~above[:-1] & above[1:])[0]
    return time[edges] + (level - wave[edges]) * (time[edges + 1] - time[edges]) / (wave[edges + 1] - wave[edges])
