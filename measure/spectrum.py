# Ripple harmonics, reference spurs and charge balance

import numpy as np

from measure.signals import MeasureError

POINTS_PER_HARMONIC = 8


def _samples(time, value, what):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError(f"{what}: time and value must be equal-length 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{what}: NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what}: time must increase")
    return time, value


def harmonics(time, value, period, start, cycles, count):
    """Peak amplitude of the first count harmonics of value over whole periods from start.

    A constant and a straight line are fitted together with the harmonics,
    so a linear drift over the window leaves the amplitudes alone. Returns
    the amplitudes (harmonic 1 first), the slope of the line per second and
    the rms of what the fit leaves."""
    time, value = _samples(time, value, "ripple")
    if not (period > 0 and cycles >= 1 and count >= 1) or int(cycles) != cycles or int(count) != count:
        raise MeasureError(f"ripple: need a positive period and whole cycles and count, not {period}, {cycles}, "
                           f"{count}")
    stop = start + cycles * period
    slack = 1e-9 * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"ripple window {start:.4g} to {stop:.4g} s lies outside the run "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 2 * count + 2:
        raise MeasureError(f"ripple window holds {inside} points, too few for {count} harmonics")

    # Fit on an even grid of whole periods
    points = int(cycles * max(64, POINTS_PER_HARMONIC * count))
    grid = start + np.arange(points) * (stop - start) / points
    samples = np.interp(grid, time, value)
    phase = 2 * np.pi * (grid - start) / period
    columns = [np.ones(points), grid - (start + stop) / 2]
    for harmonic in range(1, int(count) + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    basis = np.vstack(columns).T
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    amplitudes = np.hypot(coefficients[2::2], coefficients[3::2])
    residual = float(np.sqrt(np.mean((samples - basis @ coefficients) ** 2)))
    return amplitudes, float(coefficients[1]), residual


def spur_dbc(kvco_hz_per_volt, amplitudes, reference_hz):
    """Sideband of each ripple harmonic in dBc, from narrow-band FM: 20 log10(K_VCO A_n / (2 n f_ref))."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if not (np.isfinite(kvco_hz_per_volt) and kvco_hz_per_volt > 0):
        raise MeasureError(f"K_VCO must be a positive number of Hz/V, not {kvco_hz_per_volt}")
    if not (np.isfinite(reference_hz) and reference_hz > 0):
        raise MeasureError(f"the reference frequency must be positive, not {reference_hz}")
    if amplitudes.ndim != 1 or len(amplitudes) == 0:
        raise MeasureError("no ripple amplitudes")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise MeasureError(f"ripple amplitudes must be finite and positive: {amplitudes}")
    harmonic = np.arange(1, len(amplitudes) + 1)
    return 20 * np.log10(kvco_hz_per_volt * amplitudes / (2 * harmonic * reference_hz))


def largest(levels):
    """Harmonic number (from 1) and level of the largest spur."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) == 0 or not np.all(np.isfinite(levels)):
        raise MeasureError(f"spur levels must be a non-empty list of numbers: {levels}")
    index = int(np.argmax(levels))
    return index + 1, float(levels[index])


def cycle_charges(time, current, edges, period, begin=None):
    """Charge of the cycle around each edge, from half a period before it to half a period after it.

    The first window may start no earlier than begin (the run's start by
    default), and every window must end inside the run."""
    time, current = _samples(time, current, "current")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("cycle charges need at least one edge")
    if not period > 0:
        raise MeasureError(f"the period must be positive, not {period}")
    begin = time[0] if begin is None else begin
    charges = []
    for edge in edges:
        low, high = max(edge - period / 2, begin), edge + period / 2
        if low < time[0] - 1e-15 or high > time[-1] + 1e-15 or edge < begin:
            raise MeasureError(f"the cycle around {edge:.4g} s does not lie inside the run")
        grid = np.linspace(low, high, 2001)
        inside = time[(time > low) & (time < high)]
        grid = np.union1d(grid, inside)
        charges.append(float(np.trapezoid(np.interp(grid, time, current), grid)))
    return np.array(charges)


def balance_offset(points, span=2e-12):
    """Offset at which the charge per cycle is zero, on the line through the point of least charge and the
    next least whose offset lies at least span from it, and that line's slope.

    points are (offset, charge) pairs. A later divider edge widens the up
    pulse, so the charge must rise with the offset; a line that falls means
    a swapped edge or sign, and fails."""
    points = [(float(offset), float(charge)) for offset, charge in points]
    if len(points) < 2:
        raise MeasureError("the balance needs two points")
    if not all(np.isfinite(value) for point in points for value in point):
        raise MeasureError(f"balance points must be numbers: {points}")
    ordered = sorted(points, key=lambda point: abs(point[1]))
    first = ordered[0]
    others = [point for point in ordered[1:] if abs(point[0] - first[0]) >= span]
    if not others:
        raise MeasureError(f"no two balance points lie {span:.3g} apart: {points}")
    second = others[0]
    slope = (second[1] - first[1]) / (second[0] - first[0])
    if not slope > 0:
        raise MeasureError(f"the charge does not rise with the divider's lag: {points}")
    return first[0] - first[1] / slope, slope
