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


def cycle_frequency(edge_times, reference_edges):
    """Mean frequency over each reference cycle, from the interpolated edge count."""
    edge_times = np.asarray(edge_times, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if len(edge_times) < 2:
        raise MeasureError("cycle frequency needs at least two edges")
    inside = reference_edges[(reference_edges > edge_times[0]) & (reference_edges < edge_times[-1])]
    if len(inside) < 2:
        raise MeasureError("reference edges do not overlap the clock edges")
    phase = np.interp(inside, edge_times, np.arange(len(edge_times), dtype=float))
    return inside[:-1], np.diff(phase) / np.diff(inside)


def window_frequency(edge_times, centres, half_width):
    """Least-squares frequency over a window centred on each time that fits in the run."""
    edge_times = np.asarray(edge_times, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if len(edge_times) < 3:
        raise MeasureError("window frequency needs at least three edges")
    inside = centres[(centres - half_width > edge_times[0]) & (centres + half_width < edge_times[-1])]
    if len(inside) == 0:
        raise MeasureError("no window fits inside the run")
    fits = []
    for centre in inside:
        chosen = edge_times[(edge_times >= centre - half_width) & (edge_times < centre + half_width)]
        fits.append(frequency(chosen))
    return inside, np.array(fits)


def settling_time(times, errors_ppm, step_time, limit_ppm):
    """Time from the step until the error stays within the limit to the end."""
    times = np.asarray(times, dtype=float)
    errors_ppm = np.asarray(errors_ppm, dtype=float)
    after = times > step_time
    if not np.any(after):
        raise MeasureError("no samples after the step")
    outside = np.nonzero(after & (np.abs(errors_ppm) > limit_ppm))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError(f"still outside {limit_ppm:g} ppm at the end of the run")
    return times[last + 1] - step_time


def phase_at(edge_times, times):
    """Cycle count of an edge train, interpolated at the given times."""
    edge_times = np.asarray(edge_times, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(edge_times) < 2 or np.any(np.diff(edge_times) <= 0):
        raise MeasureError("phase needs at least two increasing edge times")
    if times.min() < edge_times[0] or times.max() > edge_times[-1]:
        raise MeasureError("phase asked outside the edge train")
    return np.interp(times, edge_times, np.arange(len(edge_times), dtype=float))


def window_errors_regressed(times, phase, target, wander, start, length, count):
    """Frequency error in ppm of each window, with a known wander shape removed.

    phase (cycles) is sampled at times. Each window fits phase to an offset,
    a frequency and a free multiple of wander, so a phase wander of that shape
    (the modulator's, through the loop) moves the frequency far less than in
    a plain fit."""
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    wander = np.asarray(wander, dtype=float)
    if not (times.shape == phase.shape == wander.shape) or times.ndim != 1:
        raise MeasureError("times, phase and wander must be equal-length 1-D arrays")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(wander))):
        raise MeasureError("phase or wander holds NaN or infinite values")
    if length <= 0 or count < 1:
        raise MeasureError("windows need a positive length and count")
    errors = []
    for number in range(count):
        low = start + number * length
        inside = (times >= low) & (times < low + length)
        if np.count_nonzero(inside) < 8:
            raise MeasureError(f"window {number} ({low:.4g} s) holds fewer than 8 samples")
        basis = np.vstack([np.ones(np.count_nonzero(inside)), times[inside] - low, wander[inside]]).T
        coefficients = np.linalg.lstsq(basis, phase[inside], rcond=None)[0]
        errors.append(ppm(coefficients[1], target))
    return errors


def grid_offsets(edge_times, period):
    """Offset of each edge from a grid of the given period through the first edge.

    One edge a period: a gap outside half to one and a half periods is a
    missing or extra edge and fails."""
    edge_times = np.asarray(edge_times, dtype=float)
    if period <= 0:
        raise MeasureError("the grid needs a positive period")
    if edge_times.ndim != 1 or len(edge_times) < 2:
        raise MeasureError("grid offsets need at least two edges")
    if not np.all(np.isfinite(edge_times)):
        raise MeasureError("edge times hold NaN or infinite values")
    gaps = np.diff(edge_times)
    if np.any((gaps < 0.5 * period) | (gaps > 1.5 * period)):
        raise MeasureError(f"edges are not one a period: gaps {gaps[(gaps < 0.5 * period) | (gaps > 1.5 * period)][:3]}")
    return edge_times - edge_times[0] - np.arange(len(edge_times)) * period


def cycle_counts(clock_edges, divider_edges, low, high):
    """Clock cycles in each divider period, which must be whole numbers from low to high."""
    counts = np.diff(phase_at(clock_edges, divider_edges))
    whole = np.round(counts)
    bad = (np.abs(counts - whole) > 0.1) | (whole < low) | (whole > high)
    if len(counts) == 0:
        raise MeasureError("cycle counts need at least two divider edges")
    if np.any(bad):
        raise MeasureError(f"divider periods are not whole clock cycles of {low} to {high}: {counts[bad][:5]}")
    return whole.astype(int)


def pattern_period(ratios, longest=16):
    """Shortest period with which a ratio sequence repeats over its whole length.

    The sequence must hold the pattern at least twice."""
    ratios = np.asarray(ratios)
    if ratios.ndim != 1 or len(ratios) < 2:
        raise MeasureError("a pattern needs a sequence of at least two ratios")
    for period in range(1, min(longest, len(ratios) // 2) + 1):
        if np.array_equal(ratios[period:], ratios[:-period]):
            return period
    raise MeasureError(f"the ratios do not repeat twice with a period of {longest} or less: {list(ratios[:12])}")


def window_errors_pattern(times, phase, target, period, start, length, count):
    """Frequency error in ppm of each window, with a repeating pattern removed.

    times are consecutive reference edges and phase (cycles) is sampled at
    them. While the modulator repeats a pattern of period reference cycles,
    its phase wander, and the loop's answer to it, repeat with it, so each
    window fits phase to a frequency and a free offset for each place in the
    pattern. Each window must hold the pattern at least twice."""
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if times.shape != phase.shape or times.ndim != 1:
        raise MeasureError("times and phase must be equal-length 1-D arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(phase))):
        raise MeasureError("times or phase hold NaN or infinite values")
    if period < 1 or length <= 0 or count < 1:
        raise MeasureError("windows need a positive pattern period, length and count")
    gaps = np.diff(times)
    if len(gaps) == 0 or np.any(np.abs(gaps / np.median(gaps) - 1) > 0.01):
        raise MeasureError("times are not consecutive reference edges")
    place = np.arange(len(times)) % period
    errors = []
    for number in range(count):
        low = start + number * length
        inside = (times >= low) & (times < low + length)
        if np.count_nonzero(inside) < 2 * period:
            raise MeasureError(f"window {number} ({low:.4g} s) holds the pattern less than twice")
        columns = [times[inside] - low] + [(place[inside] == index).astype(float) for index in range(period)]
        coefficients = np.linalg.lstsq(np.vstack(columns).T, phase[inside], rcond=None)[0]
        errors.append(ppm(coefficients[0], target))
    return errors


def window_errors_phase(times, phase, target, start, length, count):
    """Frequency error in ppm of each window, from a straight-line fit of phase (cycles) sampled at times."""
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if times.shape != phase.shape or times.ndim != 1:
        raise MeasureError("times and phase must be equal-length 1-D arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(phase))):
        raise MeasureError("times or phase hold NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times must increase")
    if length <= 0 or count < 1:
        raise MeasureError("windows need a positive length and count")
    errors = []
    for number in range(count):
        low = start + number * length
        inside = (times >= low - 1e-15) & (times < low + length - 1e-15)
        if np.count_nonzero(inside) < 3 or times[inside][-1] - times[inside][0] < 0.8 * length:
            raise MeasureError(f"window {number} ({low:.4g} s) holds too few samples")
        slope = np.polyfit(times[inside] - low, phase[inside], 1)[0]
        errors.append(ppm(slope, target))
    return errors


def step_error_pct(measured, model):
    """Largest difference of two step answers, as a percentage of the measured answer's peak."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.ndim != 1 or measured.shape != model.shape or len(measured) < 2:
        raise MeasureError("step answers must be equal-length 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise MeasureError("step answers hold NaN or infinite values")
    peak = np.max(np.abs(measured))
    if peak == 0:
        raise MeasureError("the measured step answer is zero throughout")
    return float(np.max(np.abs(measured - model)) / peak * 100)


def following(times, later, most):
    """The first of the later times after each of times, which must come within most of it."""
    times = np.asarray(times, dtype=float)
    later = np.asarray(later, dtype=float)
    if times.ndim != 1 or later.ndim != 1 or len(times) == 0:
        raise MeasureError("following needs 1-D arrays and at least one time")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(later))):
        raise MeasureError("times hold NaN or infinite values")
    if np.any(np.diff(later) <= 0):
        raise MeasureError("later times must increase")
    index = np.searchsorted(later, times, side="right")
    if np.any(index >= len(later)):
        raise MeasureError(f"no later time after {times[index >= len(later)][0]:.6g}")
    found = later[index]
    if np.any(found - times > most):
        raise MeasureError(f"the next time after {times[found - times > most][0]:.6g} is more than {most:.3g} later")
    return found
