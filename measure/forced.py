# Forced-level figures

import numpy as np

from measure.signals import MeasureError

LEVELS = ("lo", "mid", "hi")
SEGMENTS = LEVELS + ("sink",)
POINTS = 400


def window_mean(time, value, start, stop, settled=None):
    """Mean of a waveform over start to stop, linear between its points.

    With settled given, the means of the two halves of the window must agree
    within it, so that a node still moving is refused rather than measured."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("time and value must be equal-length 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    if not stop > start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    if np.count_nonzero((time > start) & (time < stop)) < 3:
        raise MeasureError(f"fewer than three time points in {start:.4g} to {stop:.4g} s")

    # Average on a fine grid, half by half
    grid = np.linspace(start, stop, POINTS + 1)
    samples = np.interp(grid, time, value)
    middle = POINTS // 2
    first = np.trapezoid(samples[:middle + 1], grid[:middle + 1]) / (grid[middle] - start)
    second = np.trapezoid(samples[middle:], grid[middle:]) / (stop - grid[middle])
    if settled is not None and abs(first - second) > settled:
        raise MeasureError(f"not settled in {start * 1e9:.1f} to {stop * 1e9:.1f} ns: halves "
                           f"{first * 1e3:.3f} and {second * 1e3:.3f} mV apart by more than {settled * 1e3:.2f} mV")
    return float((first + second) / 2)


def segment_means(runs, windows, level_nodes, settled):
    """Means of vx, vc and the selected level over the window of each segment.

    runs maps a segment to its waveforms, windows to its (start, stop) and
    level_nodes to the vector of the bias leaf's output that it selects."""
    missing = [segment for segment in SEGMENTS
               if segment not in runs or segment not in windows or segment not in level_nodes]
    if missing:
        raise MeasureError(f"no run, window or level for {', '.join(missing)}")
    means = {}
    for segment in SEGMENTS:
        data = runs[segment]
        start, stop = windows[segment]
        nodes = {"vx": "v(vx)", "vc": "v(vc)", "level": level_nodes[segment]}
        absent = [node for node in ["time"] + list(nodes.values()) if node not in data]
        if absent:
            raise MeasureError(f"{segment}: no vector {', '.join(absent)}")
        means[segment] = {name: window_mean(data["time"], data[node], start, stop, settled)
                          for name, node in nodes.items()}
    return means


def figures(means):
    """Errors of vx against its levels, vx while it sinks I_CPM, and the step of vc, all in mV.

    Each error is signed as vx less its level; level_error_mv and
    sink_error_mv are magnitudes.  step_mv is vc with cal high less vc with
    cal low, both at V_mid, so its sign is that of the step."""
    for segment in SEGMENTS:
        values = means.get(segment)
        if values is None or any(name not in values for name in ("vx", "vc", "level")):
            raise MeasureError(f"segment {segment} lacks vx, vc or its level")
        if not all(np.isfinite(float(values[name])) for name in ("vx", "vc", "level")):
            raise MeasureError(f"segment {segment} holds a value that is not finite")
    errors = {segment: (means[segment]["vx"] - means[segment]["level"]) * 1e3 for segment in SEGMENTS}
    worst = max(LEVELS, key=lambda segment: abs(errors[segment]))
    return {
        "errors_mv": errors,
        "worst_level": worst,
        "level_error_mv": abs(errors[worst]),
        "sink_error_mv": abs(errors["sink"]),
        "step_mv": (means["sink"]["vc"] - means["mid"]["vc"]) * 1e3,
    }
