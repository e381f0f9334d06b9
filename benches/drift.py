#!/usr/bin/env python3
# Ring drift against the room that calibration leaves

import argparse
import math
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import ring as ring_bench  # noqa: E402
from measure import mismatch, signals, spice  # noqa: E402

EXTREMES = [(-40, 0.665), (-40, 0.735), (125, 0.665), (125, 0.735)]
LEVELS = [0.2, 0.35, 0.5]
MOVED_BANDS = [0, 7]
V_LOW, V_HIGH = 0.2, 0.5
BANDS = list(range(8))
REFERENCE_HZ = 250e6
COUNTS_PER_RATIO = 256
RANGE_HZ = (2.0e9, 4.0e9)
GRID_HZ = 5e6

# The reference extreme runs every band at every level. The other extremes
# run the end bands, and every band there takes the reference curve times a
# drift interpolated by band code between theirs, because the higher bands,
# with less capacitor load, slow down more when hot. With --every-band every
# band ran at every level and extreme at ss (schematic): the drift ran from
# -1.1% in band 0 to -4.2% in band 7 between -40 C, 0.665 V and 125 C,
# 0.665 V, and the interpolation missed the measured drift by 0.64% at most.
# On the ring of the release the same run missed by 0.779% at most, so the
# room is reduced by BAND_BOUND_PCT of 0.8.
BAND_BOUND_PCT = 0.8


class BenchError(RuntimeError):
    pass


# Tuning curves

class Curve:
    """Frequency of one band against vctrl: a parabola in log frequency through the measured levels."""

    def __init__(self, volts, frequency):
        volts, frequency = np.asarray(volts, dtype=float), np.asarray(frequency, dtype=float)
        if len(volts) != len(frequency) or len(volts) < 3:
            raise BenchError(f"a curve needs three or more levels, got {len(volts)} and {len(frequency)}")
        if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise BenchError(f"frequency does not rise with vctrl: {frequency}")
        self.volts, self.frequency = volts, frequency
        self.fit = np.polyfit(volts, np.log(frequency), 2)

    def __call__(self, volt):
        return float(np.exp(np.polyval(self.fit, volt)))

    def voltage(self, target, low=0.0, high=0.8):
        """vctrl at which the band runs at target, by bisection on the fitted curve."""
        if not self(low) < target < self(high):
            return low if target <= self(low) else high
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if self(middle) < target else (low, middle)
        return (low + high) / 2

    def scaled(self, ratios):
        return Curve(self.volts, self.frequency * np.asarray(ratios, dtype=float))


def reference_curves(readings):
    """Curves of every band at the reference extreme, from readings {band: {volts: f}}."""
    return {band: Curve(LEVELS, [readings[band][volt] for volt in LEVELS]) for band in BANDS}


def moved_table(reference, readings):
    """Curves of every band at another extreme: the reference times a drift interpolated between the end bands."""
    low, high = MOVED_BANDS
    ratios = {band: np.array([readings[band][volt] / reference[band](volt) for volt in LEVELS]) for band in MOVED_BANDS}
    table = {}
    for band, curve in reference.items():
        share = (band - low) / (high - low)
        table[band] = curve.scaled((1 - share) * ratios[low] + share * ratios[high])
    return table


# Calibration as the logic makes it

def count(frequency):
    """Divider count of a gate at ratio 8, 2048 reference cycles, in the logic's units."""
    return math.floor(frequency * COUNTS_PER_RATIO / REFERENCE_HZ)


def target_count(ratio):
    return math.floor(quantized(ratio) * COUNTS_PER_RATIO)


def quantized(ratio):
    return round(ratio * 65536) / 65536


def calibrate(table, ladder, ratio):
    """Band that the logic's search and bracket checks pick, or None where calibration fails.

    A binary search at V_mid finds the highest band whose count lies at or
    below the target, the band whose count at V_mid lies nearer the target
    is tried first, and a band is taken when its counts at V_hi and V_lo
    bracket the target."""
    target = target_count(ratio)
    at = lambda band, level: count(table[band](ladder[level]))
    search, mask, probe = 0, 4, 4
    lower = upper = 0
    while True:
        value = at(probe, "mid")
        accept = value <= target
        search = probe if accept else search
        if accept:
            lower = value
        else:
            upper = value
        if mask != 1:
            mask >>= 1
            probe = search | mask
            continue
        if search == 0:
            lower = at(0, "mid")
        break
    nearer = 2 * target <= lower + upper
    upward = search != 7 and lower <= target and not nearer
    first = search + 1 if upward else search
    second = search if upward else search + 1
    choices = [first] + ([second] if search != 7 and lower <= target else [])
    for band in choices:
        if at(band, "hi") >= target and at(band, "lo") <= target:
            return band
    return None


def room(curve, frequency):
    """Margin in percent of frequency between the locked vctrl and the nearer of 0.2 and 0.5 V."""
    return min(frequency / curve(V_LOW) - 1, curve(V_HIGH) / frequency - 1) * 100


def targets(low=RANGE_HZ[0], high=RANGE_HZ[1], grid=GRID_HZ):
    """Ratios on a grid of frequencies from low to high, quantized as the registers hold them."""
    count_steps = int(round((high - low) / grid))
    return sorted({quantized((low + step * grid) / REFERENCE_HZ) for step in range(count_steps + 1)})


def evaluate(tables, ladders, ratios):
    """Least room over every target, calibration extreme and moved extreme, and its case."""
    worst, worst_calibration, failures = None, None, []
    for calibrated in tables:
        for ratio in ratios:
            frequency = ratio * REFERENCE_HZ
            band = calibrate(tables[calibrated], ladders[calibrated], ratio)
            if band is None:
                failures.append((ratio, calibrated))
                continue
            for moved in tables:
                value = room(tables[moved][band], frequency)
                case = dict(room=value, ratio=ratio, band=band, calibrated=calibrated, moved=moved,
                            vc=tables[moved][band].voltage(frequency),
                            vc_calibrated=tables[calibrated][band].voltage(frequency))
                if worst is None or value < worst["room"]:
                    worst = case
                if moved == calibrated and (worst_calibration is None or value < worst_calibration["room"]):
                    worst_calibration = case
    return worst, worst_calibration, failures


def largest_drift(tables):
    """Largest spread of one band's frequency at one vctrl over the extremes, in percent."""
    largest = (0.0, None, None)
    for band in BANDS:
        for volt in LEVELS:
            values = [table[band](volt) for table in tables.values()]
            spread = (max(values) / min(values) - 1) * 100
            if spread > largest[0]:
                largest = (spread, band, volt)
    return largest


def label(key):
    temp, vdd = key
    return f"{temp:g} C and {vdd:g} V"


# Measurement

def measure(env, every_band=False):
    folder = Path(env["SIGNOFF_DIR"])
    tables, ladders, runs, measured, readings = {}, {}, [], {}, {}
    guide = None
    for index, (temp, vdd) in enumerate(EXTREMES):
        key = (temp, vdd)
        setup = ring_bench.Setup(env, folder / f"temp{temp}_vdd{vdd}", temp, vdd)
        try:
            bias_start, currents = ring_bench.settle_bias(setup)
            if guide is None:
                guide = ring_bench.probe(setup, bias_start, 0)
            if every_band or index == 0:
                windows = ring_bench.serpentine(BANDS, LEVELS)
            else:
                windows = ring_bench.serpentine(MOVED_BANDS, LEVELS)
            found, ladder = ring_bench.sweep(setup, windows, bias_start, "bands", guide)
        finally:
            runs += [(f"{setup.folder.name}/{name}", cpu) for name, cpu in setup.runs]
        ladders[key] = ladder
        readings[key] = found
        if every_band:
            measured[key] = {band: Curve(LEVELS, [found[band][volt] for volt in LEVELS]) for band in BANDS}
        if index == 0:
            tables[key] = reference_curves(found)
        else:
            tables[key] = moved_table(tables[EXTREMES[0]], found)
        print(f"{label(key)}: V_lo {ladder['lo']:.4f} V, V_mid {ladder['mid']:.4f} V, V_hi {ladder['hi']:.4f} V, "
              f"iring {currents['iring'] * 1e6:.2f} uA", flush=True)
        for band in sorted(found):
            print(f"  band {band}: " + " ".join(f"{v:.2f}:{f / 1e9:.4f}" for v, f in sorted(found[band].items())),
                  flush=True)
    return tables, ladders, runs, measured, readings


def range_ends(readings):
    """Lowest band at 0.2 V, hot at the low supply, and highest band at 0.5 V, cold at the high supply."""
    hot, cold = (125, 0.665), (-40, 0.735)
    try:
        return readings[hot][BANDS[0]][LEVELS[0]], readings[cold][BANDS[-1]][LEVELS[-1]]
    except KeyError as error:
        raise BenchError(f"the range ends were not measured ({error})") from None


def band_spread(measured):
    """Largest miss, in percent, of the drift interpolated between the end bands, over extremes, bands and levels."""
    base = EXTREMES[0]
    reference = measured[base]
    largest = 0.0
    for key in EXTREMES[1:]:
        readings = {band: {volt: measured[key][band](volt) for volt in LEVELS} for band in MOVED_BANDS}
        interpolated = moved_table(reference, readings)
        for band in BANDS:
            for volt in LEVELS:
                largest = max(largest, abs(interpolated[band](volt) / measured[key][band](volt) - 1) * 100)
    return largest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--every-band", action="store_true",
                        help="run every band at every extreme and report the error of the interpolated drift")
    options = parser.parse_args(argv)
    env = ring_bench.environment()
    start = clock.process_time()
    print(f"drift bench: {env['SIGNOFF_CORNER']} process and passives, extremes "
          f"{', '.join(label(key) for key in EXTREMES)}, vctrl {', '.join(str(v) for v in LEVELS)} V", flush=True)

    # Measure the ring at each extreme
    tables, ladders, runs, measured, readings = measure(env, options.every_band)
    low_hot, high_cold = range_ends(readings)
    for name, cpu in runs:
        print(f"cpu {name}: {cpu / 60:.3f} minutes")
    simulated = sum(cpu for _, cpu in runs)
    spread = BAND_BOUND_PCT
    if options.every_band:
        spread = band_spread(measured)
        print(f"every band measured: the interpolated drift misses by {spread:.3f} % at most")
        tables = measured

    # Calibrate at each extreme, then move to the others
    ratios = targets()
    worst, worst_calibration, failures = evaluate(tables, ladders, ratios)
    drift, drift_band, drift_volt = largest_drift(tables)
    print(f"targets: {len(ratios)} from {ratios[0]:.4f} to {ratios[-1]:.4f} times {REFERENCE_HZ / 1e6:.0f} MHz")
    for ratio, key in failures[:10]:
        print(f"calibration fails: {ratio * REFERENCE_HZ / 1e9:.4f} GHz at {label(key)}")
    if worst is None:
        raise BenchError("no target calibrated at any extreme")
    print(f"least room at calibration: {worst_calibration['room']:.2f} % "
          f"({worst_calibration['ratio'] * REFERENCE_HZ / 1e9:.4f} GHz, band {worst_calibration['band']}, "
          f"{label(worst_calibration['calibrated'])}, vc {worst_calibration['vc']:.4f} V)")
    print(f"largest drift: {drift:.2f} % (band {drift_band}, vctrl {drift_volt} V, over the four extremes)")
    print(f"worst case: {worst['ratio'] * REFERENCE_HZ / 1e9:.4f} GHz in band {worst['band']}, calibrated at "
          f"{label(worst['calibrated'])} (vc {worst['vc_calibrated']:.4f} V), moved to {label(worst['moved'])} "
          f"(vc {worst['vc']:.4f} V), room {worst['room']:.2f} %")
    room_pct = -100.0 if failures else worst["room"] - spread
    if failures:
        print(f"{len(failures)} calibrations fail, so the room is printed as -100")
    print(f"CPU time: {simulated / 60:.2f} minutes in ngspice, "
          f"{(simulated + clock.process_time() - start) / 60:.2f} in all")

    # Figures that signoff judges
    print(f"room_pct = {room_pct:.3f}")
    print(f"room_calibration_pct = {worst_calibration['room']:.3f}")
    print(f"drift_pct = {drift:.3f}")
    print(f"band_spread_pct = {spread:.3f}")
    print(f"cal_failures = {len(failures)}")
    print(f"f_low_hot_ghz = {low_hot / 1e9:.4f}")
    print(f"f_high_cold_ghz = {high_cold / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ring_bench.BenchError, spice.SimulationError, signals.MeasureError,
            mismatch.MismatchError) as error:
        sys.exit(f"drift bench failed: {error}")
