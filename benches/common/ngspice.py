"""Batch runs of ngspice for the benches, with the checks that every run must pass."""
import os
import pathlib
import re
import shutil
import subprocess

# an aborted analysis still reaches the echo lines after its run command and can exit with 0, so the
# log is searched for these as well as for the deck's own end marker
FAULT = re.compile(r"^\s*(error|fatal)\b|timestep too small|\baborted\b|simulation interrupted|unable to open|"
                   r"undefined parameter|too (few|many) parameters", re.IGNORECASE)
THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.MULTILINE)


class NgspiceError(Exception):
    pass


def start_up_file(folder):
    """The .spiceinit that ngspice reads when started in folder, or None."""
    places = [pathlib.Path(folder)]
    for variable in ("SPICE_USERINIT_DIR", "HOME"):
        if os.environ.get(variable):
            places.append(pathlib.Path(os.environ[variable]))
            break
    for place in places:
        if (place / ".spiceinit").is_file():
            return place / ".spiceinit"
    return None


def check_threads(folder):
    path = start_up_file(folder)
    if path is None:
        raise NgspiceError(f"no .spiceinit for a run in {folder}; it must set num_threads=1")
    if not THREADS.search(path.read_text(errors="replace")):
        raise NgspiceError(f"{path} does not set num_threads=1")


def faults(text):
    return [line.strip() for line in text.splitlines() if FAULT.search(line)]


def check_log(text, done, code=0):
    """Raises unless the run exited with 0, reported no fault and printed its end marker done."""
    found = faults(text)
    if code != 0 or found:
        raise NgspiceError((found or [f"exit code {code}"])[0])
    if done not in text:
        raise NgspiceError(f"the run ended before its analysis finished (no {done!r} in its log)")


def run(folder, deck, done, log=None, errors=None):
    """Runs ngspice -b on the deck in folder and returns what it printed on stdout.

    stdout goes to log (the deck's name with .log by default), stderr to errors, or into the log when
    errors is None. done is the text that the deck's control block echoes after its last command."""
    folder = pathlib.Path(folder)
    deck = pathlib.Path(deck).name
    log = folder / (log or pathlib.Path(deck).stem + ".log")
    program = shutil.which("ngspice")
    if program is None:
        raise NgspiceError("ngspice is not on PATH")
    if not (folder / deck).is_file():
        raise NgspiceError(f"{folder / deck} is missing")
    check_threads(folder)

    with open(log, "w") as out:
        if errors is None:
            code = subprocess.run([program, "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
            stderr = ""
        else:
            with open(folder / errors, "w") as err:
                code = subprocess.run([program, "-b", deck], cwd=folder, stdout=out, stderr=err).returncode
            stderr = (folder / errors).read_text(errors="replace")
    output = log.read_text(errors="replace")

    try:
        check_log(output + "\n" + stderr, done, code)
    except NgspiceError as error:
        where = f"{log} and {folder / errors}" if errors else str(log)
        raise NgspiceError(f"{deck}: {error}; see {where}") from None
    return output
