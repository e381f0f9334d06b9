# Jitter budget

import math
import re
from pathlib import Path

import numpy as np

from model import linear_loop, spur

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e3, 100e6)
OFFSETS_HZ = np.logspace(3, 8, 401)

# The reference is outside the IP. -150 dBc/Hz flat at 250 MHz is taken for
# a clean crystal source; the pad's own 50 ohm noise on its 20 ps edges
# (kT/C of 10 fF, 0.64 mV rms over a 35 V/ns edge, 18 fs an edge) sits near
# -175 dBc/Hz, so the floor stands for the source and not the pad.
REFERENCE_FLOOR_DBC = -150.0

# The detector is a few kit gates on each edge. Its timing noise is taken
# as a flat floor of -160 dBc/Hz at the reference, about 0.1 ps rms an
# edge, instead of a noise run on a switching circuit.
DETECTOR_FLOOR_DBC = -160.0

# A kick whose lasting phase shift passes this is outside the linear range
LARGEST_KICK_RAD = 0.1

SOURCES = ("ring", "control", "filter", "pump", "reference", "detector")
LABELS = {"ring": "ring stages (ISF)", "control": "ring control path", "filter": "filter R1 and R2",
          "pump": "main and auxiliary pumps", "reference": "reference floor", "detector": "detector floor",
          "modulator": "modulator quantization noise"}


class JitterError(ValueError):
    pass


def _array(values, what, positive=False, allow_zero=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{what}: not numbers") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise JitterError(f"{what}: empty or not finite")
    if positive and np.any(array <= 0 if not allow_zero else array < 0):
        raise JitterError(f"{what}: must be {'non-negative' if allow_zero else 'positive'}")
    return array


def _rising(values, what):
    array = _array(values, what, positive=True)
    if array.ndim != 1 or len(array) < 2 or np.any(np.diff(array) <= 0):
        raise JitterError(f"{what}: needs two or more rising values")
    return array


def _offsets(values):
    array = _array(values, "offsets", positive=True)
    if array.ndim != 1 or np.any(np.diff(array) <= 0):
        raise JitterError("offsets: need one or more rising values")
    return array


# Spectra and integration

def psd_from_dbc(level_dbc):
    """One-sided phase PSD (rad^2/Hz) of a single-sideband level L (dBc/Hz)."""
    return 2.0 * 10.0 ** (level_dbc / 10.0)


def dbc_from_psd(psd):
    return 10.0 * np.log10(np.asarray(psd, dtype=float) / 2.0)


def integrate(frequencies, psd, band=BAND_HZ):
    """Integral of a one-sided PSD over the band, taking each segment as a power law.

    The power-law rule is exact for flat, 1/f and 1/f^2 segments, which a
    trapezoid on a log grid is not."""
    frequencies = _rising(frequencies, "integrate: frequencies")
    psd = _array(psd, "integrate: PSD", positive=True, allow_zero=True)
    if psd.shape != frequencies.shape:
        raise JitterError("integrate: PSD and frequencies differ in length")
    low, high = band
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise JitterError(f"integrate: the grid {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz "
                          f"does not cover {low:.3g} to {high:.3g} Hz")
    grid = np.unique(np.clip(np.concatenate([frequencies, [low, high]]), low, high))
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(psd, 1e-300))))
    values[values <= 1e-290] = 0.0
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 == 0.0 or s2 == 0.0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_s(variance, carrier_hz):
    """rms jitter (s) of a phase variance (rad^2) on a carrier."""
    if not (variance >= 0 and carrier_hz > 0):
        raise JitterError(f"jitter of variance {variance} on {carrier_hz} Hz")
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def log_interp(frequencies, values, at):
    """Log-log interpolation of a positive spectrum, held flat beyond its ends."""
    frequencies = _rising(frequencies, "spectrum frequencies")
    values = _array(values, "spectrum values", positive=True)
    if values.shape != frequencies.shape:
        raise JitterError("spectrum: values and frequencies differ in length")
    return np.exp(np.interp(np.log(at), np.log(frequencies), np.log(values)))


# Loop shaping

def loop_transfers(offsets, values, reference_hz):
    """Open loop G, low-pass G/(1+G) and high-pass 1/(1+G) at the offsets."""
    gain = np.array([linear_loop.open_loop(f, values, reference_hz) for f in offsets])
    return gain, gain / (1 + gain), 1 / (1 + gain)


def filter_transimpedances(frequency, values):
    """vctrl per ampere pushed into vc, into vx and into vctrl, from the filter's nodal equations."""
    r1, c1, c2, r2, c3 = (float(values[name]) for name in ("r1", "c1", "c2", "r2", "c3"))
    if min(r1, c1, c2, r2) <= 0 or c3 < 0:
        raise JitterError(f"filter values must be positive: {r1, c1, c2, r2, c3}")
    s = 2j * np.pi * frequency
    admittance = np.array([[s * c2 + 1 / r1 + 1 / r2, -1 / r1, -1 / r2],
                           [-1 / r1, s * c1 + 1 / r1, 0],
                           [-1 / r2, 0, s * c3 + 1 / r2]])
    return np.linalg.solve(admittance.T, [0, 0, 1])


# Ring: impulse sensitivity from kicks

def crossings(time, value, level, margin, edge="rise"):
    """Times at which value passes level in one direction, counted again only after it has gone back past margin.

    A kick near an edge can carry a node back and forth across its mid
    level; the margin keeps that to one crossing, at the first pass."""
    if edge not in ("rise", "fall"):
        raise JitterError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _array(time, "time"), _array(value, "value")
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise JitterError("crossings: time must rise and match the values")
    if not margin > 0:
        raise JitterError(f"crossings: margin {margin}")
    sign = 1.0 if edge == "rise" else -1.0
    above = sign * (value - level)
    found, armed = [], False
    for index in range(1, len(value)):
        if above[index - 1] < -margin:
            armed = True
        if armed and above[index - 1] < 0 <= above[index]:
            fraction = -above[index - 1] / (above[index] - above[index - 1])
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(found)


def crossing_delays(reference, kicked, period):
    """Reference crossing times and the kicked copy's delay on each, over every node and direction.

    reference and kicked are lists of crossing-time arrays, one per node and
    direction, in the same order. A delay beyond a quarter period means the
    copies lost each other, and fails."""
    if len(reference) != len(kicked) or not reference:
        raise JitterError("crossings: the copies have different or no series")
    times, delays = [], []
    for first, second in zip(reference, kicked):
        first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
        count = min(len(first), len(second))
        if count < 4 or abs(len(first) - len(second)) > 1:
            raise JitterError(f"crossings: {len(first)} against {len(second)} in one series")
        times.append(first[:count])
        delays.append(second[:count] - first[:count])
    times, delays = np.concatenate(times), np.concatenate(delays)
    if not np.all(np.isfinite(delays)) or np.max(np.abs(delays)) > period / 4:
        raise JitterError(f"crossings: the kicked copy drifts {np.max(np.abs(delays)) * 1e12:.1f} ps from "
                          f"the reference")
    order = np.argsort(times)
    return times[order], delays[order]


def kick_shifts(times, delays, kicks, period, settle=0.55):
    """Lasting delay (s) that each kick adds, from the mean delay over the end of each interval.

    The window after kick k runs from settle periods after it to the next
    kick (or as long again after the last one). The first window is the half
    period before the first kick. Part of a kick's shift arrives slowly,
    through the ring's supply node, and what is still to come when its
    window closes falls to the next kick, so the sum over the train is
    kept while neighbouring kicks share a little of each other's tail."""
    kicks = _rising(kicks, "kick times")
    spacing = float(np.min(np.diff(kicks)))
    if not 0 < settle < 0.9 * spacing / period:
        raise JitterError(f"kicks {spacing * 1e12:.1f} ps apart leave no window after {settle} periods")
    ends = np.append(kicks[1:], kicks[-1] + spacing)
    windows = [(kicks[0] - 0.5 * period, kicks[0])] + [(kick + settle * period, end)
                                                        for kick, end in zip(kicks, ends)]
    levels = []
    for low, high in windows:
        inside = (times > low) & (times < high)
        if np.count_nonzero(inside) < 3:
            raise JitterError(f"fewer than three crossings between {low * 1e9:.4f} and {high * 1e9:.4f} ns")
        levels.append(float(np.mean(delays[inside])))
    return np.diff(levels)


def kick_phases(kicks, rising):
    """Phase (cycles, 0 to 1) of each kick after the last rising crossing of its node before it.

    The cycle is the one that holds the kick, or the one before where the
    run ends first."""
    rising = _rising(rising, "rising crossings")
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        index = int(np.searchsorted(rising, kick, side="right")) - 1
        if index < 0 or (index + 1 >= len(rising) and index < 1):
            raise JitterError(f"no whole cycle of the node around the kick at {kick * 1e9:.4f} ns")
        length = rising[index + 1] - rising[index] if index + 1 < len(rising) else rising[index] - rising[index - 1]
        phases.append((kick - rising[index]) / length)
    return np.mod(np.array(phases), 1.0)


def sensitivity(shifts, charge, period):
    """Phase sensitivity (rad/C) of each kick: a later crossing is a lagging phase."""
    if not (charge > 0 and period > 0):
        raise JitterError("kick charge and period must be positive")
    radians = -2 * np.pi * _array(shifts, "kick shifts") / period
    if np.max(np.abs(radians)) > LARGEST_KICK_RAD:
        raise JitterError(f"a kick moved the phase by {np.max(np.abs(radians)):.3f} rad, outside the linear range")
    return radians / charge


def periodic_grid(phases, values, points=360):
    """Values at phases (cycles) interpolated linearly around the cycle onto a uniform grid."""
    phases = np.mod(_array(phases, "phases"), 1.0)
    values = _array(values, "values")
    if phases.shape != values.shape or len(phases) < 3:
        raise JitterError("periodic grid: needs three or more phase and value pairs of equal length")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise JitterError("periodic grid: two samples at the same phase")
    grid = (np.arange(points) + 0.5) / points
    return np.interp(grid, phases, values, period=1.0)


def isf_moments(phases, values):
    """Mean and rms of a sampled sensitivity over the cycle."""
    grid = periodic_grid(phases, values)
    return float(np.mean(grid)), float(np.sqrt(np.mean(grid ** 2)))


# Ring: device noise at the bias points of the cycle

def white_and_flicker(frequencies, psd, carrier_hz, offsets):
    """White level at the carrier and the rest (flicker) at each offset, of one current PSD."""
    white = float(log_interp(frequencies, psd, [carrier_hz])[0])
    flicker = np.maximum(log_interp(frequencies, psd, offsets) - white, 0.0)
    return white, flicker


def ring_stage_noise(offsets, classes, carrier_hz):
    """Free-running phase PSD (rad^2/Hz) of the ring stages, Hajimiri's formula with sampled noise.

    Each class of like nodes holds count, the sensitivity h = Gamma/q_max
    (rad/C) at its kick phases, and the short-circuit noise PSD (A^2/Hz)
    of its representative node at the held bias points of the cycle. The
    noise is cyclostationary, so the sensitivity is weighted by its
    amplitude at each phase: white noise near every harmonic folds through
    Gamma_rms (L = Gamma_rms^2 i^2/df / (2 q_max^2 dw^2)), and flicker noise
    through Gamma_dc alone. Every node of a class is taken as its
    representative shifted in phase, which the mean over the cycle does
    not see."""
    offsets = _offsets(offsets)
    total = np.zeros(len(offsets))
    omega = 2 * np.pi * offsets
    for name, item in classes.items():
        missing = {"count", "isf_phase", "isf", "noise_phase", "noise_frequency", "noise"} - set(item)
        if missing:
            raise JitterError(f"class {name}: no {', '.join(sorted(missing))}")
        count = int(item["count"])
        if count < 1:
            raise JitterError(f"class {name}: count {count}")
        sensitivity_grid = periodic_grid(item["isf_phase"], item["isf"])
        noise = _array(item["noise"], f"class {name}: noise", positive=True)
        frequencies = _rising(item["noise_frequency"], f"class {name}: noise frequencies")
        if noise.ndim != 2 or noise.shape != (len(item["noise_phase"]), len(frequencies)):
            raise JitterError(f"class {name}: noise needs one spectrum a phase")
        whites, flickers = [], []
        for spectrum in noise:
            white, flicker = white_and_flicker(frequencies, spectrum, carrier_hz, offsets)
            whites.append(white)
            flickers.append(flicker)
        white_grid = periodic_grid(item["noise_phase"], whites)
        amplitudes = np.sqrt(np.array(flickers))
        white_part = np.mean(sensitivity_grid ** 2 * white_grid)
        flicker_dc = np.array([np.mean(sensitivity_grid * periodic_grid(item["noise_phase"], column))
                               for column in amplitudes.T])
        total += count * (white_part + flicker_dc ** 2) / omega ** 2
    return total


def frequency_noise_to_phase(offsets, frequencies, voltage_psd, kvco_hz_per_volt):
    """Free-running phase PSD (rad^2/Hz) of a voltage noise (V^2/Hz) on the ring's control input."""
    offsets = _offsets(offsets)
    voltage = log_interp(frequencies, voltage_psd, offsets)
    return (kvco_hz_per_volt / offsets) ** 2 * voltage


# Noise listings from ngspice

def read_noise_table(path, columns=("frequency", "onoise_spectrum")):
    """Columns of a wrdata listing of a noise plot (wr_singlescale, wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"missing noise listing {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != list(columns):
        raise JitterError(f"{path}: expected the header {' '.join(columns)}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise JitterError(f"{path}: unreadable number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(columns):
        raise JitterError(f"{path}: expected {len(columns)} columns over two or more rows")
    _rising(data[:, 0], f"{path}: frequencies")
    _array(data[:, 1:], f"{path}: noise", positive=True)
    return {name: data[:, index] for index, name in enumerate(columns)}


def read_ascii_raw(path):
    """Every vector of one plot in an ASCII raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"missing raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1].lower() for index in range(count)]
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise JitterError(f"{path}: unreadable raw header") from None
    words = " ".join(lines[start:]).split()
    if len(words) != points * (count + 1):
        raise JitterError(f"{path}: {len(words)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise JitterError(f"{path}: unreadable number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise JitterError(f"{path}: points out of order")
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index + 1])
    return vectors


def device_noise(vectors, devices):
    """Sum of the output noise powers of the named devices, and the names missing from the listing."""
    total, missing = None, []
    for device in devices:
        values = vectors.get(f"onoise_{device.lower()}")
        if values is None:
            missing.append(device)
            continue
        total = values ** 2 if total is None else total + values ** 2
    return total, missing


# Pumps

def detector_duty(phase, ratios, mean_ratio, reference_hz, reset_s, skip=0):
    """Share of each reference period with the up and with the down sources on, and the mean lag (s).

    The lag at each edge is the divider's lead over the output clock,
    recovered from the whole phase sequence of model/spur.py from its
    start, of which the first skip edges are left out of the means. Every
    cycle runs both sources for the reset overlap, and one of them for the
    lag."""
    phase = _array(phase, "phase sequence")
    ratios = _array(ratios, "ratios")
    if phase.shape != ratios.shape or phase.ndim != 1 or len(phase) < skip + 2:
        raise JitterError("duty: phase and ratio sequences must be one-dimensional, of equal length and longer "
                          "than the part left out")
    if not (reset_s >= 0 and reference_hz > 0 and mean_ratio > 0):
        raise JitterError("duty: reset, reference and ratio must be positive")
    target = np.concatenate([[0.0], np.cumsum(ratios[:-1])])
    lag = ((target - mean_ratio * np.arange(len(phase)) - phase) / (mean_ratio * reference_hz))[skip:]
    up = reference_hz * (reset_s + np.mean(np.maximum(lag, 0.0)))
    down = reference_hz * (reset_s + np.mean(np.maximum(-lag, 0.0)))
    return up, down, float(np.mean(lag))


def pump_input_noise(offsets, values, states):
    """Pump noise as a phase PSD at the detector input (rad^2/Hz of the reference).

    Each state (up, dn) holds duty, its share of the period, and the
    short-circuit noise PSDs (A^2/Hz) at vc, at vx and of their sum, over
    its frequencies. The sum gives the correlation of the two outputs,
    which share the pumps' bias; the cross spectrum is taken as real,
    because every device's transfer to vc and vx is flat far below its own
    poles. The noise flows only while its sources are on, so its PSD is
    scaled by the duty. The detector's gain is I/(2 pi) into vc and -I_S/(2 pi)
    into vx, so a noise current i is a phase error
    2 pi (i_vc Z_vc + i_vx Z_vx) / (I_M Z_vc - I_S Z_vx)."""
    offsets = _offsets(offsets)
    main, aux = linear_loop.pump_currents(values)
    total = np.zeros(len(offsets))
    for name, state in states.items():
        missing = {"duty", "frequency", "vc", "vx", "sum"} - set(state)
        if missing:
            raise JitterError(f"pump state {name}: no {', '.join(sorted(missing))}")
        duty = float(state["duty"])
        if not 0 <= duty <= 1:
            raise JitterError(f"pump state {name}: duty {duty}")
        frequencies = state["frequency"]
        vc = log_interp(frequencies, state["vc"], offsets)
        vx = log_interp(frequencies, state["vx"], offsets)
        both = log_interp(frequencies, state["sum"], offsets)
        cross = 0.5 * (both - vc - vx)
        for index, frequency in enumerate(offsets):
            into_vc, into_vx, _ = filter_transimpedances(frequency, values)
            power = (abs(into_vc) ** 2 * vc[index] + abs(into_vx) ** 2 * vx[index]
                     + 2 * (into_vc * np.conj(into_vx)).real * cross[index])
            signal = abs(main * into_vc - aux * into_vx) ** 2
            total[index] += duty * (2 * np.pi) ** 2 * max(power, 0.0) / signal
    return total


# Filter resistors

def resistor_noise(offsets, values, temperature_k):
    """Voltage PSD (V^2/Hz) at vctrl from the thermal noise of R1 and of R2, each as a current across it."""
    offsets = _offsets(offsets)
    if not temperature_k > 0:
        raise JitterError(f"temperature {temperature_k} K")
    parts = {"r1": np.zeros(len(offsets)), "r2": np.zeros(len(offsets))}
    for index, frequency in enumerate(offsets):
        into_vc, into_vx, into_vctrl = filter_transimpedances(frequency, values)
        parts["r1"][index] = 4 * BOLTZMANN * temperature_k / values["r1"] * abs(into_vc - into_vx) ** 2
        parts["r2"][index] = 4 * BOLTZMANN * temperature_k / values["r2"] * abs(into_vc - into_vctrl) ** 2
    return parts


# Modulator

def modulator_lines(phase, reference_hz):
    """One-sided line powers (rad^2) and their frequencies of a phase sequence (cycles) at the reference edges.

    The sequence is taken as one whole period of a repeating pattern, so
    the lines of its transform are exact."""
    phase = _array(phase, "modulator phase")
    if phase.ndim != 1 or len(phase) < 16:
        raise JitterError("modulator: needs a phase sequence of at least 16 samples")
    radians = 2 * np.pi * (phase - phase.mean())
    spectrum = np.fft.rfft(radians) / len(radians)
    power = 2 * np.abs(spectrum) ** 2
    if len(radians) % 2 == 0:
        power[-1] /= 2
    frequencies = np.arange(len(power)) * reference_hz / len(radians)
    return frequencies[1:], power[1:]


def band_power(frequencies, power, band=BAND_HZ):
    frequencies = np.asarray(frequencies, dtype=float)
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    return float(np.sum(np.asarray(power, dtype=float)[inside]))


def modulator_sequence(loop, reference_hz, ratios, mean):
    """Output phase (cycles) at the reference edges of the loop driven by the ratios."""
    return spur.phase_sequence(ratios, loop, reference_hz, mean)


# Budget

def output_spectra(offsets, values, reference_hz, ratio, inputs):
    """Output phase PSD of each source (rad^2/Hz), shaped by the loop.

    The reference, detector and pump noise enter at the detector and see
    N G/(1+G); the ring, its control path and the filter enter at the ring
    and see 1/(1+G)."""
    _, low, high = loop_transfers(offsets, values, reference_hz)
    shaped = {}
    for name in ("reference", "detector", "pump"):
        shaped[name] = ratio ** 2 * np.abs(low) ** 2 * inputs[name]
    for name in ("ring", "control", "filter"):
        shaped[name] = np.abs(high) ** 2 * inputs[name]
    return shaped


def summary(offsets, shaped, carrier_hz, modulator_variance):
    """Integrated jitter (s) of each source, the modulator and the total."""
    result = {name: jitter_s(integrate(offsets, psd), carrier_hz) for name, psd in shaped.items()}
    result["modulator"] = jitter_s(modulator_variance, carrier_hz)
    result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
    return result


def worst_set(results):
    """Label and total of the pump set with the largest total jitter."""
    if not results:
        raise JitterError("no pump set has a jitter figure")
    for label, result in results.items():
        if not np.isfinite(result.get("total", np.nan)) or result["total"] <= 0:
            raise JitterError(f"{label}: no finite total jitter")
    label = max(results, key=lambda key: results[key]["total"])
    return label, results[label]["total"]


def binned_density(frequencies, power, bins=60, band=BAND_HZ):
    """Line powers (rad^2) summed in log-spaced bins over the band, as a density (rad^2/Hz) at each bin's centre."""
    frequencies = _array(frequencies, "line frequencies")
    power = _array(power, "line powers", positive=True, allow_zero=True)
    edges = np.logspace(np.log10(band[0]), np.log10(band[1]), bins + 1)
    index = np.digitize(frequencies, edges) - 1
    inside = (index >= 0) & (index < bins)
    sums = np.bincount(index[inside], weights=power[inside], minlength=bins)
    return np.sqrt(edges[:-1] * edges[1:]), sums / np.diff(edges)


def plot(path, offsets, shaped, modulator, title):
    """Single-sideband phase noise of each source and the total against offset."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 6), dpi=100)
    total = np.zeros(len(offsets))
    for name in SOURCES:
        axes.semilogx(offsets, dbc_from_psd(np.maximum(shaped[name], 1e-30)), linewidth=1, label=LABELS[name])
        total += shaped[name]
    centres, density = binned_density(*modulator, bins=60)
    density = np.where(density > 0, density, np.nan)
    axes.semilogx(centres, dbc_from_psd(density), linewidth=1, color="grey", marker=".", markersize=3,
                  label=LABELS["modulator"] + " (lines in bands of 1/12 decade)")
    axes.semilogx(offsets, dbc_from_psd(total), color="black", linewidth=1.6, label="total without the modulator")
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_ylim(-190, -60)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return Path(path)


def signature_classes(text, nodes):
    """Stage nodes grouped by what touches them, with other nets left out of the picture.

    Each node's signature lists, for every element with a terminal on it,
    the element's kind, its values and the terminal. Nodes with the same
    signature are alike, and one kick and one noise output stand for all."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        lines.append(words)
    signatures = {node: [] for node in nodes}
    for words in lines:
        kind = words[0][0].lower()
        count = 4 if kind == "n" else 2
        terminals, rest = words[1:1 + count], words[1 + count:]
        for node in nodes:
            for index, terminal in enumerate(terminals):
                if terminal == node:
                    signatures[node].append((kind, index, " ".join(rest)))
    classes = {}
    for node in nodes:
        key = tuple(sorted(signatures[node]))
        if not key:
            raise JitterError(f"stage node {node} touches nothing")
        classes.setdefault(key, []).append(node)
    return list(classes.values())


def stage_nodes(text):
    """Stage nodes of the ring (p0, n0, ...) and the net that supplies them, from its subcircuit."""
    nodes = sorted({word for line in text.splitlines() for word in line.split()[1:5]
                    if re.fullmatch(r"[pn]\d+", word)}, key=lambda node: (int(node[1:]), node[0] != "p"))
    if len(nodes) < 4:
        raise JitterError(f"ring: found stage nodes {nodes}, expected p0, n0 and the like")
    supplies = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Nn" and "pmos" in words[5].lower() and words[1] in nodes:
            supplies.add(words[3])
    if len(supplies) != 1:
        raise JitterError(f"ring: the stages' p-devices draw from {sorted(supplies)}, not one net")
    return nodes, supplies.pop()
