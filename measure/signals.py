# Edges, frequency and band overlap

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be equal-length 1-D arrays")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    return time, value


def edges(time, value, level, edge="rise"):
    """Interpolated times at which value crosses level in the given direction."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _waveform(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edge_times):
    """Least-squares frequency of a train of edges, one per cycle.

    The slope of cycle index against time uses every edge, so the phase
    wander of any one edge moves it far less than a first-to-last count."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.ndim != 1 or len(edge_times) < 3:
        raise MeasureError("frequency needs at least three edges")
    if np.any(np.diff(edge_times) <= 0):
        raise MeasureError("edge times must increase")
    index = np.arange(len(edge_times), dtype=float)
    slope = np.polyfit(edge_times - edge_times[0], index, 1)[0]
    return slope


def ppm(measured, target):
    if target <= 0:
        raise MeasureError("target frequency must be positive")
    return (measured / target - 1.0) * 1e6


def window_errors(edge_times, target, start, length, count):
    """Frequency error in ppm of each of count windows from start, each length long."""
    if length <= 0 or count < 1:
        raise MeasureError("windows need a positive length and count")
    edge_times = np.asarray(edge_times, dtype=float)
    errors = []
    for number in range(count):
        low = start + number * length
        high = low + length
        inside = edge_times[(edge_times >= low) & (edge_times < high)]
        if len(inside) < 3 or inside[-1] - inside[0] < 0.9 * length:
            raise MeasureError(f"window {number} ({low:.4g} to {high:.4g} s) holds too few edges")
        errors.append(ppm(frequency(inside), target))
    return errors


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=abs)


def band_overlap(bands, low=2.0e9, high=4.0e9):
    """Least overlap in percent of adjacent bands whose meeting lies in low..high.

    bands lists (f_low, f_high) by band code.  The overlap of bands k and
    k + 1 is f_high[k] / f_low[k + 1] - 1, negative for a gap."""
    bands = [(float(a), float(b)) for a, b in bands]
    if len(bands) < 2:
        raise MeasureError("overlap needs at least two bands")
    for code, (f_low, f_high) in enumerate(bands):
        if not (0 < f_low < f_high):
            raise MeasureError(f"band {code}: need 0 < f_low < f_high, got {f_low:.4g}, {f_high:.4g}")
    overlaps = []
    for code in range(len(bands) - 1):
        top, bottom = bands[code][1], bands[code + 1][0]
        if bands[code + 1][0] <= bands[code][0]:
            raise MeasureError(f"band {code + 1} does not start above band {code}")
        if max(top, bottom) >= low and min(top, bottom) <= high:
            overlaps.append((code, (top / bottom - 1.0) * 100.0))
    if not overlaps:
        raise MeasureError("no adjacent bands meet between the range limits")
    return overlaps
