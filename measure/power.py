# Supply power and the logic's estimate

import re

import numpy as np

from measure.signals import MeasureError

FLOP = re.compile(r"DFF", re.IGNORECASE)
STAT_LINE = re.compile(r"^\s*(\d+)\s+(\S+)\s*$")


def window_average(time, current, start, period, cycles=1):
    """Mean of a waveform, a supply current say, over whole periods from start."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise MeasureError("time and current must be equal-length 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("the waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    if not period > 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"need a positive period and whole cycles, not {period} and {cycles}")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] + 1e-15:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.union1d(np.linspace(start, stop, 4001), time[(time > start) & (time < stop)])
    return float(np.trapezoid(np.interp(grid, time, current), grid) / (stop - start))


def cell_counts(log_text, top):
    """Cell count by type in the last statistics of module top in a Yosys log, and the total it states."""
    blocks = re.split(rf"(?m)^=== {re.escape(top)} ===\s*$", log_text)
    if len(blocks) < 2:
        raise MeasureError(f"the Yosys log holds no statistics of {top}")
    counts, total = {}, None
    for line in blocks[-1].splitlines():
        if re.match(r"^\s*\d+\s+cells\s*$", line):
            total = int(line.split()[0])
            continue
        if total is None:
            continue
        match = STAT_LINE.match(line)
        if match and match.group(2).startswith("$"):
            counts[match.group(2)] = int(match.group(1))
        elif line.strip() and counts:
            break
    if total is None or not counts:
        raise MeasureError(f"the statistics of {top} list no cells")
    if sum(counts.values()) != total:
        raise MeasureError(f"the cell types of {top} add up to {sum(counts.values())}, not the {total} it states")
    return counts, total


def flops_and_gates(counts):
    """Flip-flops and other cells of a cell count."""
    flops = sum(number for name, number in counts.items() if FLOP.search(name))
    gates = sum(number for name, number in counts.items() if not FLOP.search(name))
    if flops == 0:
        raise MeasureError("the cell count holds no flip-flop")
    return flops, gates


def domain_counts(log_text, domains):
    """Flip-flops clocked by each named clock, from a 'DOMAIN name' marker followed, before the next marker,
    by 'N objects.'."""
    sections = re.split(r"(?m)^DOMAIN (\S+)\s*$", log_text)
    counts = {}
    for name, body in zip(sections[1::2], sections[2::2]):
        match = re.search(r"(?m)^(\d+) objects\.\s*$", body)
        if match:
            counts[name] = int(match.group(1))
    missing = [name for name in domains if name not in counts]
    if missing:
        raise MeasureError(f"the Yosys log gives no count for the domain of {', '.join(missing)}")
    found = {name: counts[name] for name in domains}
    if not all(number > 0 for number in found.values()):
        raise MeasureError(f"a clock domain holds no flip-flop: {found}")
    return found


def logic_power(flops, gates, rate_hz, clock_energy, toggle_energy, activity, leakage):
    """Power of a clock domain in watts: every flop's clock energy each cycle, a toggle energy for the
    share activity of flops and gates each cycle, and leakage of every cell."""
    values = (flops, gates, rate_hz, clock_energy, toggle_energy, activity, leakage)
    if not all(np.isfinite(value) and value >= 0 for value in values) or rate_hz <= 0:
        raise MeasureError(f"logic power needs finite values, none negative, and a positive rate: {values}")
    if activity > 1:
        raise MeasureError(f"activity is a share of cells toggling each cycle, not {activity}")
    dynamic = rate_hz * (flops * clock_energy + (flops + gates) * activity * toggle_energy)
    return dynamic + (flops + gates) * leakage
