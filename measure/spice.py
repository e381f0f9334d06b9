# ngspice runs

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FATAL = re.compile(
    r"(?i)(error|aborted|timestep too small|singular matrix|"
    r"no convergence|could not find|unknown (subckt|model|device)|fatal)")
IGNORED = re.compile(r"(?i)(errors?\s*=\s*0|reltol|abstol|warning)")
# Cheap first pass: a line that holds none of these words can't match FATAL
KEYWORDS = ("error", "abort", "timestep", "singular", "convergence", "could not", "unknown", "fatal")


class SimulationError(RuntimeError):
    """A run that failed; cpu holds its CPU seconds where it ran at all."""

    def __init__(self, message, cpu=0.0):
        super().__init__(message)
        self.cpu = cpu


def osdi_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "asap7/models/osdi/bsimcmg.osdi"
    if not path.is_file():
        raise SimulationError(f"no OSDI model at {path}")
    return path


def corner_header():
    """The corner's header from signoff, or None outside a signoff run."""
    path = os.environ.get("SIGNOFF_HEADER")
    return Path(path).read_text() if path else None


def fatal_lines(log):
    # Search line by line, because a multiline pattern over a log of several
    # megabytes of nodeset warnings took about a second a log
    lines = []
    for line in log.splitlines():
        lower = line.lower()
        if any(word in lower for word in KEYWORDS) and FATAL.search(line) and not IGNORED.search(line):
            lines.append(line.strip())
    return lines


def run(deck, folder, name="run"):
    """Run one deck in its own folder and return (log, cpu_seconds).

    ngspice can exit 0 after an abort, so the log is searched as well."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {osdi_path()}\n")
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    stdout_path = folder / f"{name}.stdout"
    with open(stdout_path, "w") as stdout:
        process = subprocess.Popen(["ngspice", "-b", "-o", log_path.name, deck_path.name],
                                   cwd=folder, stdout=stdout, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, also when runs go in parallel
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = (log_path.read_text() if log_path.exists() else "") + stdout_path.read_text()
    if process.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited {process.returncode}\n{log[-2000:]}", cpu)
    bad = fatal_lines(log)
    if bad:
        raise SimulationError(f"{deck_path}: ngspice reported: {bad[:5]}", cpu)
    return log, cpu


def read_wrdata(path, names):
    """Columns written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulation output {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise SimulationError(f"{path}: no header line of vector names")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise SimulationError(f"{path}: unreadable number ({exc})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: expected {len(header)} columns of data")
    columns = {key.lower(): data[:, index] for index, key in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise SimulationError(f"{path}: no vector {missing}")
    return columns


def distinct_times(columns):
    """The columns without the points whose printed time equals the next point's, and how many went.

    wrdata prints nine significant digits, so two time points less than
    about a femtosecond apart in a microsecond run print alike; the later
    of each such run of points is kept. Time that runs backwards is left
    for the measurements to refuse."""
    time = np.asarray(columns["time"], dtype=float)
    keep = np.append(np.diff(time) != 0, True)
    return {key: np.asarray(value)[keep] for key, value in columns.items()}, int(np.count_nonzero(~keep))


def check_end(time, stop, path="run"):
    """An aborted transient ends early; refuse it."""
    if len(time) == 0 or time[-1] < stop * (1 - 1e-6):
        end = time[-1] if len(time) else 0.0
        raise SimulationError(f"{path}: transient ended at {end:.4g} s, before {stop:.4g} s")


EVENT_LINE = re.compile(r"^\s*([0-9.]+e[+-][0-9]+)\s+([01UZ])[a-z]?\s*$")


def read_events(path):
    """Times and levels of one digital node from an eprint listing."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing event listing {path}")
    times, levels = [], []
    for line in path.read_text().splitlines():
        match = EVENT_LINE.match(line)
        if match:
            times.append(float(match.group(1)))
            levels.append(match.group(2))
    if len(times) < 2:
        raise SimulationError(f"{path}: no events")
    levels = np.array(levels)
    if np.any((levels != "0") & (levels != "1")):
        raise SimulationError(f"{path}: unknown logic level after start")
    return np.array(times), levels == "1"


def rising(times, high):
    """Times at which a digital node goes from 0 to 1."""
    return times[1:][high[1:] & ~high[:-1]]
