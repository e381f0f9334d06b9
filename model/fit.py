# Block fits for the model

import math
import re

import numpy as np
from scipy.interpolate import PchipInterpolator

BANDS = 8
GRID_STEP = 0.025
PUMP_KEYS = ("main_up", "main_dn", "aux_up", "aux_dn")
FILTER_PARTS = {
    "r1": ("R1", {"vc", "vx"}, "rscale"),
    "c1": ("C1", {"vx", "vss"}, "cscale"),
    "c2": ("C2", {"vc", "vss"}, "cscale"),
    "r2": ("R2", {"vc", "vctrl"}, "rscale"),
    "c3": ("C3", {"vctrl", "vss"}, "cscale"),
}
SUFFIX = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


class FitError(ValueError):
    pass


def _finite_positive(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{what}: not numbers ({values!r})") from None
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise FitError(f"{what}: every value must be a finite positive number ({values!r})")
    return array


def _rising(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) < 2 or np.any(np.diff(array) <= 0) or not np.all(np.isfinite(array)):
        raise FitError(f"{what}: needs two or more rising values ({values!r})")
    return array


# Ring

def ring_grid(vdd):
    """Control voltages of the model's table, GRID_STEP apart from 0 V up to vdd."""
    count = int(math.floor(vdd / GRID_STEP + 1e-9))
    grid = [round(index * GRID_STEP, 6) for index in range(count + 1)]
    if vdd - grid[-1] > 1e-6:
        grid.append(vdd)
    return np.array(grid)


def _log_curve(volts, frequencies, what):
    volts = _rising(volts, f"{what} control voltages")
    frequencies = _finite_positive(frequencies, f"{what} frequencies")
    if len(frequencies) != len(volts):
        raise FitError(f"{what}: {len(frequencies)} frequencies for {len(volts)} voltages")
    return PchipInterpolator(volts, np.log(frequencies), extrapolate=False), volts


def _clipped(curve, volts, at):
    return curve(np.clip(at, volts[0], volts[-1]))


def ring_table(measured, vdd, shape_band=BANDS - 1):
    """The model's per-band f(vc) table from the ring measurements.

    measured maps each band to {"vc": [...], "f": [...]}. shape_band holds
    the whole staircase from 0 V to vdd, limited top included, and gives the
    shape of log f against vc. Every other band takes that shape, scaled and
    tilted to pass exactly through its own points and held at the nearest
    point's correction beyond them. Returns the table and the largest
    departure of any band from a plain scaling of the shape (a fraction of
    frequency), which the correction takes up."""
    if sorted(measured) != list(range(BANDS)):
        raise FitError(f"ring: need bands 0 to {BANDS - 1}, got {sorted(measured)}")
    curve, volts = _log_curve(measured[shape_band]["vc"], measured[shape_band]["f"], f"ring band {shape_band}")
    if volts[0] > 1e-9 or abs(volts[-1] - vdd) > 1e-6:
        raise FitError(f"ring band {shape_band}: the staircase must run from 0 V to vdd ({vdd} V)")

    grid = ring_grid(vdd)
    shape = _clipped(curve, volts, grid)
    table, worst = [], 0.0
    for band in range(BANDS):
        if band == shape_band:
            table.append(np.exp(shape))
            continue
        points = _rising(measured[band]["vc"], f"ring band {band} control voltages")
        values = np.log(_finite_positive(measured[band]["f"], f"ring band {band} frequencies"))
        if len(values) != len(points):
            raise FitError(f"ring band {band}: {len(values)} frequencies for {len(points)} voltages")
        residual = values - _clipped(curve, volts, points)
        worst = max(worst, float(np.max(np.abs(np.expm1(residual - residual.mean())))))
        inside = np.clip(grid, points[0], points[-1])
        if len(points) > 2:
            correction = PchipInterpolator(points, residual)(inside)
        else:
            correction = np.interp(inside, points, residual)
        table.append(np.exp(shape + correction))
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise FitError("ring: the fitted table holds values that are not finite")
    return {"vc": [float(v) for v in grid], "f": [[float(f) for f in row] for row in table]}, worst


def ring_frequency(ring, band, vc):
    """Frequency of one band at vc, from the table."""
    grid, row = _table_row(ring, band)
    return float(np.exp(PchipInterpolator(grid, np.log(row))(vc)))


def kvco_per_volt(ring, band, vc):
    """K_VCO/f (per volt) of one band at vc, the slope of log f in the table."""
    grid, row = _table_row(ring, band)
    return float(PchipInterpolator(grid, np.log(row)).derivative()(vc))


def band_control(ring, band, target):
    """Control voltage at which a band runs at target, or None outside its rising part."""
    grid, row = _table_row(ring, band)
    top = int(np.argmax(row))
    if not (row[0] <= target <= row[top]) or np.any(np.diff(row[:top + 1]) <= 0):
        return None
    grid, row = grid[:top + 1], row[:top + 1]
    fine = np.linspace(grid[0], grid[-1], 2801)
    curve = PchipInterpolator(grid, np.log(row))(fine)
    return float(np.interp(math.log(target), curve, fine))


def _table_row(ring, band):
    try:
        grid = _rising(ring["vc"], "ring table voltages")
        row = _finite_positive(ring["f"][band], f"ring table band {band}")
    except (KeyError, IndexError, TypeError):
        raise FitError(f"ring table has no band {band}") from None
    if len(row) != len(grid):
        raise FitError(f"ring table band {band}: {len(row)} values for {len(grid)} voltages")
    return grid, row


# Pumps

def pump_entry(measured, seed, level):
    """The four currents (signed, A) and the two nets of one seed at one vc level."""
    try:
        entry = measured[seed][level]
        values = {key: float(entry[key]) for key in PUMP_KEYS + ("net_up", "net_dn")}
    except (KeyError, TypeError, ValueError):
        raise FitError(f"pump: no complete measurement for seed {seed} at {level} V") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise FitError(f"pump: seed {seed} at {level} V holds a value that is not finite")
    return values


def pump_table(measured, seed, levels):
    """The model's pump table for one seed: magnitudes at each vc level, at trim 3."""
    levels = _rising(levels, "pump levels")
    table = {"vc": [float(level) for level in levels]}
    for key in PUMP_KEYS:
        table[key] = [abs(pump_entry(measured, seed, level)[key]) for level in levels]
        _finite_positive(table[key], f"pump seed {seed} {key}")
    return table


def net_current(measured, seed, levels):
    """Mean magnitude of the net up and net down currents of one seed over the levels."""
    values = []
    for level in levels:
        entry = pump_entry(measured, seed, level)
        values += [abs(entry["net_up"]), abs(entry["net_dn"])]
    return float(np.mean(values))


def extreme_seeds(measured, seeds, levels):
    """The seeds with the highest and the lowest net current, in that order."""
    seeds = list(seeds)
    if len(seeds) < 2:
        raise FitError("pump: picking extremes needs two or more seeds")
    nets = {seed: net_current(measured, seed, levels) for seed in seeds}
    return max(seeds, key=nets.get), min(seeds, key=nets.get), nets


def trim_scale(currents):
    """Current of each trim code over code 3, from the eight measured currents."""
    currents = _finite_positive(currents, "trim currents")
    if len(currents) != 8:
        raise FitError(f"trim: need eight codes, got {len(currents)}")
    if np.any(np.diff(currents) <= 0):
        raise FitError(f"trim: the current must rise with the code ({currents})")
    return [float(value / currents[3]) for value in currents]


# Filter

def _value(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf]?)[a-z]*", text.strip().lower())
    if not match:
        raise FitError(f"filter: cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def filter_values(netlist_text, rscale, cscale):
    """R1, C1, C2, R2 and C3 of the filter leaf, times the corner's rscale and cscale."""
    match = re.search(r"(?ims)^\.subckt\s+lpf\s.*?^\.ends", netlist_text)
    if not match:
        raise FitError("filter: no .subckt lpf in the netlists")
    body = match.group(0)
    scales = {"rscale": float(rscale), "cscale": float(cscale)}
    values = {}
    for key, (name, nodes, scale) in FILTER_PARTS.items():
        found = re.findall(rf"(?im)^{name}\s+(\S+)\s+(\S+)\s+[rc]\s*=\s*\{{\s*([^*}}]+?)\s*\*\s*{scale}\s*\}}",
                           body)
        if len(found) != 1:
            raise FitError(f"filter: expected one {name} scaled by {scale} in the lpf leaf, found {len(found)}")
        first, second, text = found[0]
        if {first.lower(), second.lower()} != nodes:
            raise FitError(f"filter: {name} joins {first} and {second}, not {' and '.join(sorted(nodes))}")
        values[key] = _value(text) * scales[scale]
    return values


# Levels

def levels(lo, mid, hi, vdd):
    """The search levels, checked for order and range."""
    lo, mid, hi = (float(value) for value in (lo, mid, hi))
    if not (0 < lo < mid < hi < vdd):
        raise FitError(f"levels: need 0 < V_lo < V_mid < V_hi < vdd, got {lo}, {mid}, {hi}, {vdd}")
    return {"lo": lo, "mid": mid, "hi": hi}


# Whole parameter set

def build_params(corner, vdd, f_ref, ring, divider_fmax, pump, trim, filter_, level_set, pfd_reset_s):
    """The model's params dict, every entry checked."""
    vdd = float(_finite_positive([vdd], "vdd")[0])
    grid = _rising(ring["vc"], "ring table voltages")
    if len(ring["f"]) != BANDS:
        raise FitError(f"ring table: need {BANDS} bands, got {len(ring['f'])}")
    for band in range(BANDS):
        _table_row(ring, band)
    if grid[0] > 1e-9 or abs(grid[-1] - vdd) > 1e-6:
        raise FitError("ring table must run from 0 V to vdd")
    pump_levels = _rising(pump["vc"], "pump table voltages")
    for key in PUMP_KEYS:
        values = _finite_positive(pump[key], f"pump {key}")
        if len(values) != len(pump_levels):
            raise FitError(f"pump {key}: {len(values)} values for {len(pump_levels)} voltages")
    if len(trim) != 8:
        raise FitError("trim scale needs eight codes")
    _finite_positive(trim, "trim scale")
    _finite_positive([filter_[key] for key in FILTER_PARTS], "filter values")
    levels(level_set["lo"], level_set["mid"], level_set["hi"], vdd)
    return {
        "corner": str(corner),
        "vdd": vdd,
        "f_ref": float(_finite_positive([f_ref], "f_ref")[0]),
        "ring": {"vc": [float(v) for v in ring["vc"]], "f": [[float(f) for f in row] for row in ring["f"]]},
        "divider_fmax": float(_finite_positive([divider_fmax], "divider_fmax")[0]),
        "pump": {"vc": [float(v) for v in pump["vc"]], **{key: [float(v) for v in pump[key]] for key in PUMP_KEYS}},
        "trim_scale": [float(value) for value in trim],
        "filter": {key: float(filter_[key]) for key in FILTER_PARTS},
        "levels": {key: float(level_set[key]) for key in ("lo", "mid", "hi")},
        "pfd_reset_s": float(_finite_positive([pfd_reset_s], "pfd_reset_s")[0]),
    }
